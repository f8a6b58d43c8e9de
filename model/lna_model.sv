// Real-number model of the LNA's gain and of the test step that its detector decides on.
`timescale 1ns/1ps

module lna_model (
    input  logic       latch,
    input  logic       inj,
    input  logic [5:0] code,
    output logic       dec
);

    localparam real PI = 3.14159265358979;
    localparam int  CODES = 64;
    localparam int  SCALARS = 20;
    string scalar_names [SCALARS] = '{"gm1", "gmbs1", "gds1", "rin", "rsource", "rcg", "rcg_step",
        "pole_p", "rcs", "pole_n", "eta", "eta_step", "itest", "offset", "noise", "half_unit", "line", "rline",
        "rs1", "rs2"};

    // PARAMETERS
    // Every value is in SI units and comes from block runs at one corner.
    real gm1;              // M1 gate transconductance
    real gmbs1;            // M1 body transconductance
    real gds1;             // M1 output conductance
    real rin;              // Rin, input node to vss
    real rsource;          // source resistance during calibration
    real rcg;              // outp to ac ground without M1: Rcg, the balance resistor, the injector's drain
    real rcg_step;         // outp to ac ground without M1 as the test step sees it in a trial
    real pole_p;           // outp pole with its whole load, M1 included
    real rcs;              // outn to ac ground: Rcs and the cascode's output
    real pole_n;           // outn pole with its load
    real eta;              // M2's gate against the input node at 400 MHz
    real eta_step;         // the same at 1 MHz, for the test step
    real itest;            // floating test current
    real offset;           // detector offset, added to the step at the latch
    real noise;            // detector noise per decision, rms
    real half_unit;        // the half DAC unit that comes on after done, in codes
    real line_ratio;       // input node against the pad at 400 MHz, through the pad's line (line)
    real rline;            // the pad's line at low frequency, pad to input node
    real rs1;              // M1's source resistance to the input node: contacts, strips and bus
    real rs2;              // M2's source resistance to vss, and what else degenerates the CS stage
    real gm2 [0:CODES-1];  // CS stage through its cascode at each trial code, half unit off

    // DRAW
    // A mismatch draw moves every code by null_shift codes, so the null moves by -null_shift.
    real    null_shift = 0.0;
    integer noise_seed = 1;

    // PARAMETER FILE
    // One "name value" pair a line; blank lines and lines starting with # are skipped.
    task automatic load(input string path);
        integer handle, count, index, slot;
        string  line, name;
        real    value;
        bit     seen_scalar [1:SCALARS];
        bit     seen_code [0:CODES-1];

        foreach (seen_code[i]) seen_code[i] = 1'b0;
        foreach (seen_scalar[i]) seen_scalar[i] = 1'b0;
        handle = $fopen(path, "r");
        if (handle == 0) $fatal(1, "lna_model: cannot read parameter file %s", path);
        while ($fgets(line, handle) > 0) begin
            count = $sscanf(line, "%s %f", name, value);
            if (count <= 0 || name.len() == 0 || name.substr(0, 0) == "#") continue;
            if (count != 2) $fatal(1, "lna_model: %s: no value in line '%s'", path, line);
            if (value != value) $fatal(1, "lna_model: %s: %s is not a number", path, name);
            if ($sscanf(name, "gm2_%d", index) == 1) begin
                if (index < 0 || index >= CODES) $fatal(1, "lna_model: %s: no code %0d", path, index);
                gm2[index] = value;
                seen_code[index] = 1'b1;
                continue;
            end
            slot = 0;
            for (int i = 1; i <= SCALARS; i++) if (name == scalar_names[i - 1]) slot = i;
            case (slot)
                1:  gm1 = value;
                2:  gmbs1 = value;
                3:  gds1 = value;
                4:  rin = value;
                5:  rsource = value;
                6:  rcg = value;
                7:  rcg_step = value;
                8:  pole_p = value;
                9:  rcs = value;
                10: pole_n = value;
                11: eta = value;
                12: eta_step = value;
                13: itest = value;
                14: offset = value;
                15: noise = value;
                16: half_unit = value;
                17: line_ratio = value;
                18: rline = value;
                19: rs1 = value;
                20: rs2 = value;
                default: $fatal(1, "lna_model: %s: unknown parameter %s", path, name);
            endcase
            seen_scalar[slot] = 1'b1;
        end
        $fclose(handle);

        foreach (seen_scalar[i])
            if (!seen_scalar[i]) $fatal(1, "lna_model: %s has no %s", path, scalar_names[i - 1]);
        foreach (seen_code[i])
            if (!seen_code[i]) $fatal(1, "lna_model: %s has no gm2_%0d", path, i);
        if (gm1 <= 0.0 || rin <= 0.0 || rsource <= 0.0 || rcg <= 0.0 || rcg_step <= 0.0 || rcs <= 0.0 || pole_p <= 0.0
            || pole_n <= 0.0 || itest <= 0.0 || noise < 0.0 || line_ratio <= 0.0 || rline < 0.0)
            $fatal(1, "lna_model: %s: a conductance, resistance, pole, current, ratio or noise is not positive", path);
    endtask

    // CS TRANSCONDUCTANCE
    // Linear between codes, and along the end steps beyond them.
    function automatic real gm2_at(input real position);
        int  low;
        real fraction;
        low = $floor(position);
        if (low < 0) low = 0;
        if (low > CODES - 2) low = CODES - 2;
        fraction = position - low;
        return gm2[low] + fraction * (gm2[low + 1] - gm2[low]);
    endfunction

    // M1 from the input node, and the CS stage, each through its source resistance
    function automatic real cg_conductance();
        real g;
        g = gm1 + gmbs1 + gds1;
        return g / (1.0 + g * rs1);
    endfunction

    function automatic real cs_transconductance(input real position);
        real g;
        g = gm2_at(position);
        return g / (1.0 + g * rs2);
    endfunction

    // TEST STEP
    // The floating current enters the input node, where M1's sources meet Rin, Cc and the pad's line,
    // and leaves outp. The input node's conductance is G = 1/(Rs + Rline) + 1/Rin, and outp moves by
    // -G v_in Rcg, while outn moves by -eta gm2 Rcs v_in, with the load on outp in a trial (rcg_step)
    // and the coupling at low frequency (eta_step).
    function automatic real input_conductance();
        return 1.0 / (rsource + rline) + 1.0 / rin;
    endfunction

    function automatic real input_step();
        real g;
        g = input_conductance();
        return itest / (cg_conductance() + g + gds1 * g * rcg_step);
    endfunction

    // The step at the detector, outn less outp, for a trial code. It is positive while the
    // CS gain is short of the null.
    function automatic real residual(input real position);
        return input_step() * (input_conductance() * rcg_step - eta_step * cs_transconductance(position + null_shift) * rcs);
    endfunction

    // The fractional trial code at which the residual crosses zero, or the end of the range
    // beyond which it lies.
    function automatic real null_position();
        real here, next;
        if (residual(0.0) <= 0.0) return 0.0;
        for (int trial = 0; trial < CODES - 1; trial++) begin
            here = residual(trial);
            next = residual(trial + 1);
            if (next <= 0.0) return trial + here / (here - next);
        end
        return CODES - 1;
    endfunction

    // GAIN
    // Pad to differential output in normal operation, half unit on, with v_in = line_ratio v_pad:
    //   outp / v_in = g1 / ((1/Rcg + gds1) (1 + j f/pole_p)), g1 = (gm1 + gmbs1 + gds1) through rs1
    //   outn / v_in = -eta g2 Rcs / (1 + j f/pole_n), g2 = gm2 through rs2
    function automatic real gain(input real frequency, input real position);
        real cg, cs, cg_angle, cs_angle, real_part, imaginary_part;
        cg = cg_conductance() / (1.0 / rcg + gds1) / $sqrt(1.0 + (frequency / pole_p) ** 2);
        cs = eta * cs_transconductance(position + half_unit + null_shift) * rcs / $sqrt(1.0 + (frequency / pole_n) ** 2);
        cg_angle = -$atan2(frequency, pole_p);
        cs_angle = -$atan2(frequency, pole_n);
        real_part = cg * $cos(cg_angle) + cs * $cos(cs_angle);
        imaginary_part = cg * $sin(cg_angle) + cs * $sin(cs_angle);
        return line_ratio * $hypot(real_part, imaginary_part);
    endfunction

    function automatic real gain_db(input real frequency, input real position);
        return 20.0 * $log10(gain(frequency, position));
    endfunction

    // DETECTOR
    // Gaussian values by the Box-Muller method from the model's own seed.
    function automatic real gaussian();
        real first, second;
        first = (($random(noise_seed) & 32'h7fffffff) + 1.0) / 2147483649.0;
        second = ($random(noise_seed) & 32'h7fffffff) / 2147483648.0;
        return $sqrt(-2.0 * $ln(first)) * $cos(2.0 * PI * second);
    endfunction

    // The latch decides once on its rising edge and holds dec until the next. Without the
    // test current it sees its offset and noise alone.
    function automatic real decision_level(input real position);
        return (inj ? residual(position) : 0.0) + offset + noise * gaussian();
    endfunction

    initial dec = 1'b0;

    always @(posedge latch) dec <= (decision_level(code) > 0.0);

endmodule
