`timescale 1ns/1ps

module cal_logic_tb;

    localparam real PERIOD        = 50.0;
    localparam int  FIRST_EDGE    = 7;
    localparam int  DONE_EDGE     = 62;
    localparam int  CYCLES        = 9;
    localparam int  QUIET_CYCLES  = 100;
    localparam int  TIMEOUT_EDGES = 200;
    localparam int  CYCLE_LIMIT   = 64;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       dec;
    logic [5:0] code;
    logic       inj, pre, hold, store, store_latch, latch, det_en, done;

    real null_level;
    real first_level;
    real comparator_null;
    int  abort_edge;
    int  restart;
    real release_fraction = 0.66;
    real fall_delay = 10.0;
    real release_time;
    real done_time;
    int  seed = 12345;
    int  failures = 0;
    logic noise = 1'b0;

    cal_logic dut (.*);

    always #(PERIOD / 2.0) clk = ~clk;

    // COMPARATOR MODEL
    // The decision is only valid while latch is high, so it is random otherwise
    // to catch a sample taken on the wrong edge.
    function automatic real applied_level(input logic [5:0] value);
        return value;
    endfunction

    always @(negedge clk) noise = $random(seed);

    assign dec = latch ? (applied_level(code) < comparator_null) : noise;

    // CHECKS
    typedef struct packed {
        logic [5:0] code;
        logic       inj, pre, hold, store, store_latch, latch, det_en, done;
    } outputs_t;

    function automatic outputs_t observed();
        return {code, inj, pre, hold, store, store_latch, latch, det_en, done};
    endfunction

    function automatic outputs_t reset_state();
        return {6'd32, 1'b0, 1'b0, 1'b0, 1'b0, 1'b0, 1'b0, 1'b0, 1'b0};
    endfunction

    task automatic fail(input string message);
        failures++;
        $display("FAIL: at %t: %s", $realtime, message);
    endtask

    function automatic string describe(input outputs_t value);
        return $sformatf("code=%0d inj=%b pre=%b hold=%b store=%b store_latch=%b latch=%b det_en=%b done=%b",
                         value.code, value.inj, value.pre, value.hold, value.store,
                         value.store_latch, value.latch, value.det_en, value.done);
    endfunction

    task automatic compare(input outputs_t expected, input string where);
        outputs_t actual;
        actual = observed();
        if (actual !== expected)
            fail($sformatf("%s: got %s, expected %s", where, describe(actual), describe(expected)));
    endtask

    // Outputs must never be X or Z once reset has been applied. The reduction
    // is used because $isunknown of a concatenation is wrong in Icarus 13.
    logic armed = 1'b0;

    always @(code, inj, pre, hold, store, store_latch, latch, det_en, done)
        if (armed && (^observed()) === 1'bx) fail("output is X or Z");

    // REFERENCE SEQUENCE
    // Expected outputs after rising edge number edge_number, counted from the first
    // edge that sees rst_n high; decided holds the code bits settled so far.
    task automatic expected_after(input int edge_number, inout logic [5:0] decided, input real level,
                                  output outputs_t expected);
        int       offset, decision, phase;
        logic [5:0] trial;

        expected = reset_state();
        if (edge_number < 3) return;

        if (edge_number < FIRST_EDGE) begin
            expected.det_en      = 1'b1;
            expected.store       = 1'b1;
            expected.store_latch = 1'b1;
            return;
        end

        // The previous decision's bit is kept on the edge that starts the next one.
        if (edge_number < FIRST_EDGE + 6 * CYCLES) begin
            offset   = edge_number - FIRST_EDGE;
            decision = offset / CYCLES;
            phase    = offset % CYCLES;
            if (phase == 0 && decision > 0) begin
                trial = decided | (6'd1 << (6 - decision));
                if (applied_level(trial) < level) decided = trial;
            end
            trial           = decided | (6'd1 << (5 - decision));
            expected.code   = trial;
            expected.hold   = (phase != 0);
            expected.store  = (phase <= 2);
            expected.store_latch = (phase <= 4);
            expected.pre    = (phase >= 2);
            expected.inj    = (phase >= 6);
            expected.latch  = (phase == 8);
            expected.det_en = 1'b1;
            return;
        end

        if (edge_number == FIRST_EDGE + 6 * CYCLES) begin
            trial = decided | 6'd1;
            if (applied_level(trial) < level) decided = trial;
        end
        expected.code   = decided;
        expected.hold   = (edge_number >= DONE_EDGE);
        expected.done   = (edge_number >= DONE_EDGE);
    endtask

    always @(posedge done) done_time = $realtime;

    // Rising clock edges from the release of rst_n up to and including the one that raised done.
    // An edge at the very time of the release counts, as the synchroniser may miss it.
    function automatic int edges_to_done();
        return $rtoi($floor((done_time - PERIOD / 2.0) / PERIOD))
             - $rtoi($ceil((release_time - PERIOD / 2.0) / PERIOD)) + 1;
    endfunction

    // Releases rst_n release_fraction of a period before an edge and, when check is set, checks
    // every cycle up to edge last against the reference; returns the edge at which done was
    // first seen high, or 0. A release at an edge races with it, so it is not checked per cycle.
    task automatic calibrate(input real level, input int last, input bit check,
                             output int done_edge, output logic [5:0] decided);
        outputs_t expected;

        decided   = 6'd0;
        done_edge = 0;
        comparator_null = level;

        @(posedge clk);
        #((1.0 - release_fraction) * PERIOD) rst_n = 1'b1;
        release_time = $realtime;

        for (int edge_number = 1; edge_number <= last; edge_number++) begin
            @(posedge clk);
            #1;
            if (check) begin
                expected_after(edge_number, decided, level, expected);
                compare(expected, $sformatf("edge %0d", edge_number));
            end
            if (done === 1'b1 && done_edge == 0) done_edge = edge_number;
        end
    endtask

    task automatic apply_reset(input real width);
        rst_n = 1'b0;
        #1;
        armed = 1'b1;
        compare(reset_state(), "during rst_n low");
        #(width - 1.0);
    endtask

    // SCENARIO
    initial begin
        int         done_edge;
        int         release_edges;
        bit         check;
        int         expected_code;
        logic [5:0] decided;
        outputs_t   final_state;
        logic [5:0] final_step;

        $timeformat(-9, 1, " ns", 10);
        if (!$value$plusargs("null=%f", null_level)) begin
            $display("FAIL: no +null=<level> given");
            $finish;
        end
        if ($value$plusargs("release=%f", release_fraction)
            && (release_fraction < 0.0 || release_fraction >= 1.0)) begin
            $display("FAIL: +release must lie in [0, 1) of a period");
            $finish;
        end
        check = (release_fraction > 0.0);
        restart = $value$plusargs("first=%f", first_level);
        if (restart && !$value$plusargs("abort=%d", abort_edge)) begin
            $display("FAIL: +first needs +abort=<edge>");
            $finish;
        end
        if ($value$plusargs("fall=%f", fall_delay) && (fall_delay < 1.0 || fall_delay >= PERIOD)) begin
            $display("FAIL: +fall must lie from 1 ns to a period after the edge");
            $finish;
        end

        expected_code = $floor(null_level);
        if (expected_code < 0) expected_code = 0;
        if (expected_code > 63) expected_code = 63;

        // First reset
        // rst_n starts high so that its fall at 3 ns is an edge the logic sees.
        #3;
        apply_reset(3.0 * PERIOD);

        // Interrupted calibration
        // The rst_n pulse is shorter than one clock period and falls fall_delay after edge abort_edge,
        // which may lie after done. The calibration up to that edge is checked as well.
        if (restart) begin
            calibrate(first_level, abort_edge, check, done_edge, decided);
            #(fall_delay - 1.0);
            apply_reset(0.4 * PERIOD);
        end

        // Full calibration
        calibrate(null_level, DONE_EDGE + 1, check, done_edge, decided);
        release_edges = edges_to_done();
        if (code !== expected_code[5:0])
            fail($sformatf("final code %0d, expected %0d", code, expected_code));
        if (check && done_edge != DONE_EDGE)
            fail($sformatf("done rose at edge %0d, expected %0d", done_edge, DONE_EDGE));
        if (check && release_edges != DONE_EDGE)
            fail($sformatf("done rose %0d edges after the release, expected %0d", release_edges, DONE_EDGE));
        if (release_edges < DONE_EDGE || release_edges > CYCLE_LIMIT)
            fail($sformatf("done rose %0d edges after the release, outside %0d to %0d",
                           release_edges, DONE_EDGE, CYCLE_LIMIT));

        // Quiet after done
        final_state = observed();
        final_step  = dut.step;
        fork
            begin : watch
                @(code, inj, pre, hold, store, store_latch, latch, det_en, done, dut.step)
                    fail("output or step counter toggled after done");
            end
            begin
                repeat (QUIET_CYCLES) @(posedge clk);
                #1;
                disable watch;
            end
        join
        compare(final_state, "after quiet window");
        if (dut.step !== final_step) fail("step counter moved after done");

        $display("RESULT null=%0.4f code=%0d expected=%0d done_edge=%0d release_edges=%0d failures=%0d",
                 null_level, code, expected_code, done_edge, release_edges, failures);
        if (failures == 0) $display("PASS");
        else $display("FAIL: %0d failures", failures);
        $finish;
    end

    initial begin
        repeat (TIMEOUT_EDGES + 3 * DONE_EDGE) @(posedge clk);
        $display("FAIL: timeout");
        $finish;
    end

endmodule
