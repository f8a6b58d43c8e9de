// Calibrations of the LNA model by the SAR logic, one a mismatch draw, with their results printed.
`timescale 1ns/1ps

module model_run;

    localparam real PERIOD = 50.0;     // 20 MHz clock
    localparam real FREQUENCY = 400e6; // gain figure
    localparam int  DONE_LIMIT = 70;   // edges after the release before done counts as missing

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       dec;
    logic [5:0] code;
    logic       inj, pre, hold, store, store_latch, latch, det_en, done;

    cal_logic logic_block (.*);
    lna_model model (.latch(latch), .inj(inj), .code(code), .dec(dec));

    always #(PERIOD / 2.0) clk = ~clk;

    // DRAWS
    string  path;
    integer draws = 1;
    integer seed = 1;
    integer mismatch_seed;
    real    null_sigma = 0.0;     // codes
    real    offset_sigma = 0.0;   // V
    real    optimum_mean = 0.0;   // codes
    real    optimum_sigma = 0.0;  // codes
    real    optimum_offset = 0.0;
    real    nominal_offset;

    function automatic real gaussian();
        real first, second;
        first = (($random(mismatch_seed) & 32'h7fffffff) + 1.0) / 2147483649.0;
        second = ($random(mismatch_seed) & 32'h7fffffff) / 2147483648.0;
        return $sqrt(-2.0 * $ln(first)) * $cos(2.0 * 3.14159265358979 * second);
    endfunction

    // The least-noise code: the code nearest the null once the half unit is on, less the distance
    // by which the transistors' least-noise code lies below their decision null in this draw.
    function automatic int ideal_code(input real null_code);
        int nearest;
        nearest = $floor(null_code - model.half_unit - optimum_offset + 0.5);
        if (nearest < 0) nearest = 0;
        if (nearest > 63) nearest = 63;
        return nearest;
    endfunction

    task automatic calibrate(output int edges);
        rst_n = 1'b0;
        repeat (3) @(posedge clk);
        #(PERIOD / 4.0) rst_n = 1'b1;
        edges = 0;
        while (done !== 1'b1 && edges < DONE_LIMIT) begin
            @(posedge clk);
            edges++;
        end
        #1;
        if (done !== 1'b1) $fatal(1, "model_run: done did not rise within %0d edges", DONE_LIMIT);
    endtask

    initial begin
        int  edges;
        real null_code;

        if (!$value$plusargs("params=%s", path)) $fatal(1, "model_run: no +params=<file> given");
        void'($value$plusargs("draws=%d", draws));
        void'($value$plusargs("seed=%d", seed));
        void'($value$plusargs("null_sigma=%f", null_sigma));
        void'($value$plusargs("offset_sigma=%f", offset_sigma));
        void'($value$plusargs("optimum_mean=%f", optimum_mean));
        void'($value$plusargs("optimum_sigma=%f", optimum_sigma));
        if (draws < 1 || null_sigma < 0.0 || offset_sigma < 0.0 || optimum_sigma < 0.0)
            $fatal(1, "model_run: draws must be positive and sigmas not negative");

        model.load(path);
        nominal_offset = model.offset;
        mismatch_seed = seed;
        model.noise_seed = seed + 1000000;

        for (int draw = 1; draw <= draws; draw++) begin
            if (draws > 1) begin
                model.null_shift = null_sigma * gaussian();
                model.offset = nominal_offset + offset_sigma * gaussian();
                optimum_offset = optimum_mean + optimum_sigma * gaussian();
            end
            null_code = model.null_position();
            calibrate(edges);
            $display("draw %0d code %0d ideal %0d null %0.4f shift %0.4f offset %0.4e optimum %0.4f edges %0d",
                     draw, code, ideal_code(null_code), null_code, model.null_shift, model.offset,
                     optimum_offset, edges);
        end

        // FIGURES
        // The last draw's, which is the nominal model when draws is 1.
        $display("code = %0d", code);
        $display("null_code = %0.4f", null_code);
        $display("residual_uv = %0.4f", 1e6 * model.residual(code));
        $display("input_step_mv = %0.5f", 1e3 * model.input_step());
        $display("gain_db = %0.4f", model.gain_db(FREQUENCY, code));
        $finish;
    end

endmodule
