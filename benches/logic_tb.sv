// Self-checking testbench of the calibration logic around the LNA model.
`timescale 1ns/1ps

module logic_tb;

    localparam real PERIOD      = 50.0;
    localparam int  FIRST_EDGE  = 7;    // edge after the release that starts the first decision
    localparam int  CYCLES      = 9;
    localparam int  DECISIONS   = 6;
    localparam int  DONE_EDGE   = 62;
    localparam int  QUIET_EDGES = 40;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       dec;
    logic [5:0] code;
    logic       inj, pre, hold, store, store_latch, latch, det_en, done;

    cal_logic dut (.*);
    lna_model model (.latch(latch), .inj(inj), .code(code), .dec(dec));

    always #(PERIOD / 2.0) clk = ~clk;

    int failures = 0;
    int checks = 0;

    task automatic check(input bit condition, input string message);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL at %0.1f ns: %s", $realtime, message);
        end
    endtask

    // CALIBRATION TABLE
    // Each control is high from its start cycle up to, not including, its stop cycle of a decision.
    localparam int CONTROLS = 6;
    string control_names [CONTROLS] = '{"hold", "store", "store_latch", "pre", "inj", "latch"};
    int    starts [CONTROLS]        = '{1, 0, 0, 2, 6, 8};
    int    stops [CONTROLS]         = '{9, 3, 5, 9, 9, 9};

    // Icarus compares a string case item by width, so the controls are told apart by if.
    function automatic logic control(input string name);
        if (name == "hold")        return hold;
        if (name == "store")       return store;
        if (name == "store_latch") return store_latch;
        if (name == "pre")         return pre;
        if (name == "inj")         return inj;
        if (name == "latch")       return latch;
        if (name == "det_en")      return det_en;
        if (name == "done")        return done;
        return 1'bx;
    endfunction

    task automatic expect_control(input string name, input logic expected, input string where);
        logic actual;
        actual = control(name);
        check(actual === expected, $sformatf("%s: %s is %b, expected %b", where, name, actual, expected));
    endtask

    task automatic expect_reset_state(input string where);
        check(code === 6'd32, $sformatf("%s: code is %0d, expected 32", where, code));
        for (int i = 0; i < CONTROLS; i++) expect_control(control_names[i], 1'b0, where);
        expect_control("det_en", 1'b0, where);
        expect_control("done", 1'b0, where);
    endtask

    // REFERENCE
    // The model's own decision at a trial code with no noise, and the search that a correct SAR
    // makes on it: the largest code whose decision is high, kept bit by bit from the MSB.
    function automatic bit decision_at(input int trial);
        return model.residual(trial) + model.offset > 0.0;
    endfunction

    function automatic logic [5:0] trial_code(input logic [5:0] kept, input int decision);
        return kept | (6'd1 << (5 - decision));
    endfunction

    // One calibration from the release of rst_n, checking every edge against the table, until
    // the edge limit, or with abort_edge above 0, until rst_n falls abort_delay after that edge.
    task automatic calibrate(input string label, input int expected_code, input int abort_edge,
                             input real abort_delay);
        logic [5:0] kept;
        logic [5:0] trial;
        int         decision, phase, done_edge;
        string      where;

        kept = 6'd0;
        done_edge = 0;
        @(negedge clk);
        rst_n = 1'b1;
        for (int edge_number = 1; edge_number <= DONE_EDGE + QUIET_EDGES; edge_number++) begin
            @(posedge clk);
            #1;
            where = $sformatf("%s, edge %0d", label, edge_number);

            if (edge_number < 3) begin
                expect_reset_state(where);
            end else if (edge_number < FIRST_EDGE) begin
                for (int i = 0; i < CONTROLS; i++)
                    expect_control(control_names[i], control_names[i] == "store" || control_names[i] == "store_latch", where);
                expect_control("det_en", 1'b1, where);
                expect_control("done", 1'b0, where);
                check(code === 6'd32, $sformatf("%s: code %0d during start-up", where, code));
            end else if (edge_number < FIRST_EDGE + DECISIONS * CYCLES) begin
                decision = (edge_number - FIRST_EDGE) / CYCLES;
                phase = (edge_number - FIRST_EDGE) % CYCLES;
                if (phase == 0 && decision > 0) begin
                    trial = trial_code(kept, decision - 1);
                    if (decision_at(trial)) kept = trial;
                end
                trial = trial_code(kept, decision);
                check(code === trial, $sformatf("%s: decision %0d cycle %0d code %0d, expected %0d",
                                               where, decision, phase, code, trial));
                for (int i = 0; i < CONTROLS; i++)
                    expect_control(control_names[i],
                                   phase >= starts[i] && phase < stops[i],
                                   $sformatf("%s, decision %0d cycle %0d", where, decision, phase));
                expect_control("det_en", 1'b1, where);
                expect_control("done", 1'b0, where);
            end else begin
                if (edge_number == FIRST_EDGE + DECISIONS * CYCLES) begin
                    trial = trial_code(kept, DECISIONS - 1);
                    if (decision_at(trial)) kept = trial;
                end
                check(code === kept, $sformatf("%s: code %0d after the last decision, expected %0d", where, code, kept));
                for (int i = 0; i < CONTROLS; i++)
                    expect_control(control_names[i], control_names[i] == "hold" && edge_number >= DONE_EDGE, where);
                expect_control("det_en", 1'b0, where);
                expect_control("done", edge_number >= DONE_EDGE, where);
                if (done === 1'b1 && done_edge == 0) done_edge = edge_number;
            end

            if (edge_number == abort_edge) begin
                #(abort_delay) rst_n = 1'b0;
                #1;
                expect_reset_state($sformatf("%s: rst_n low after edge %0d", label, abort_edge));
                return;
            end
        end
        check(done_edge == DONE_EDGE, $sformatf("%s: done rose on edge %0d, expected %0d", label, done_edge, DONE_EDGE));
        check(kept == expected_code, $sformatf("%s: the reference search ends on %0d, expected %0d",
                                              label, kept, expected_code));
        check(code === expected_code[5:0], $sformatf("%s: calibrated to %0d, expected %0d", label, code, expected_code));
        $display("case %s: code %0d, expected %0d, null %0.3f", label, code, expected_code, model.null_position());
    endtask

    // CASES
    // The null is placed with the model's draw shift, since a linear gm2 table moves it exactly.
    real unshifted_null;

    task automatic place_null(input real target);
        model.null_shift = 0.0;
        unshifted_null = model.null_position();
        model.null_shift = unshifted_null - target;
    endtask

    function automatic real code_step();
        return model.residual(31) - model.residual(32);
    endfunction

    function automatic int floor_code(input real position);
        int value;
        value = $floor(position);
        if (value < 0) return 0;
        if (value > 63) return 63;
        return value;
    endfunction

    task automatic null_case(input string label, input real target, input real offset_codes);
        place_null(target);
        model.offset = offset_codes * code_step();
        if (target > 0.0 && target < 63.0)
            check(model.null_position() > target - 1e-3 && model.null_position() < target + 1e-3,
                  $sformatf("%s: model null at %0.4f, placed at %0.4f", label, model.null_position(), target));
        calibrate(label, floor_code(target + offset_codes), 0, 0.0);
        rst_n = 1'b0;
        #(2 * PERIOD);
    endtask

    initial begin
        string path;
        if (!$value$plusargs("params=%s", path)) begin
            $display("FAIL: no +params=<file> given");
            $display("failures = 1");
            $finish;
        end
        model.load(path);
        model.noise = 0.0;
        check(code_step() > 0.0, "the model's residual does not fall with the code");

        rst_n = 1'b0;
        #(3 * PERIOD);
        expect_reset_state("first reset");

        // Nulls on either side of whole codes, and fractional ones. The search ends on the
        // largest code short of the null.
        null_case("null just above code 27", 27.0 + 1e-4, 0.0);
        null_case("null just below code 27", 27.0 - 1e-4, 0.0);
        null_case("null just above code 40", 40.0 + 1e-4, 0.0);
        null_case("fractional null 18.3", 18.3, 0.0);
        null_case("fractional null 44.8", 44.8, 0.0);
        null_case("fractional null 31.5", 31.5, 0.0);

        // Both rails and their neighbours.
        null_case("null below code 0", -2.0, 0.0);
        null_case("null at 0.6", 0.6, 0.0);
        null_case("null at 1.4", 1.4, 0.0);
        null_case("null at 62.6", 62.6, 0.0);
        null_case("null above code 63", 66.0, 0.0);

        // Detector offset of both signs, in codes of the step.
        null_case("offset +0.7 code", 20.5, 0.7);
        null_case("offset -0.7 code", 20.5, -0.7);
        null_case("offset +2.2 codes", 36.4, 2.2);
        null_case("offset -2.2 codes", 36.4, -2.2);

        // Reset in the middle of a decision, between edges and on the far side of each control's
        // change, then a full calibration from the release.
        place_null(23.7);
        model.offset = 0.0;
        calibrate("reset in decision 2, cycle 4", 23, FIRST_EDGE + 2 * CYCLES + 4, 0.3 * PERIOD);
        #(0.4 * PERIOD);
        calibrate("after the reset in decision 2", 23, 0, 0.0);
        rst_n = 1'b0;
        #(2 * PERIOD);
        place_null(50.2);
        calibrate("reset in decision 5, latch cycle", 50, FIRST_EDGE + 5 * CYCLES + 8, 0.6 * PERIOD);
        #(0.2 * PERIOD);
        calibrate("after the reset in the latch cycle", 50, 0, 0.0);
        rst_n = 1'b0;
        #(2 * PERIOD);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #(400 * 70 * PERIOD);
        $display("FAIL: timeout");
        $display("failures = %0d", failures + 1);
        $finish;
    end

endmodule
