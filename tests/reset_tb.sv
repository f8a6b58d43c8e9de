// Reset testbench: every input starts unknown and no output may stay unknown once rst_n is low.
`timescale 1ns/1ps

module reset_tb;

    localparam real PERIOD       = 50.0;
    localparam real CLOCK_START  = 100.0;
    localparam int  UNKNOWN_RESET_CYCLES = 2;
    localparam int  UNKNOWN_DEC_CYCLES   = 3;
    localparam int  RESET_CYCLES = 6;
    localparam int  AFTER_DONE   = 20;
    localparam int  EDGE_LIMIT   = 200;
    localparam real NULL_LEVEL   = 41.3;

    logic       clk;
    logic       rst_n;
    logic       dec;
    logic [5:0] code;
    logic       inj, pre, hold, store, store_latch, latch, det_en, done;

    int  unknowns = 0;
    int  checks = 0;
    int  edges_after_release = 0;
    int  done_edge = 0;
    bit  checking = 1'b0;
    bit  dec_known = 1'b0;
    int  seed = 7;
    logic noise = 1'b0;

    cal_logic dut (.*);

    // INPUTS
    // Every input is unknown from time zero, the clock included.
    initial begin
        clk   = 1'bx;
        rst_n = 1'bx;
        #(CLOCK_START);
        forever begin
            clk = 1'b0;
            #(PERIOD / 2.0);
            clk = 1'b1;
            #(PERIOD / 2.0);
        end
    end

    // The comparator answers only while latch is high and is random otherwise.
    always @(negedge clk) noise = $random(seed);

    assign dec = !dec_known ? 1'bx
               : latch === 1'b1 ? (code < NULL_LEVEL)
               : noise;

    // CHECKS
    // Each output bit is tested on its own, because $isunknown of a concatenation is wrong in Icarus 13.
    task automatic check_outputs(input string where);
        logic [13:0] bits;
        bits = {code, inj, pre, hold, store, store_latch, latch, det_en, done};
        checks++;
        for (int index = 0; index < $bits(bits); index++) begin
            if (bits[index] !== 1'b0 && bits[index] !== 1'b1) begin
                unknowns++;
                $display("UNKNOWN at %0t ps (%s): bit %0d of {code, inj, pre, hold, store, store_latch, latch, det_en, done} is %b",
                         $time, where, $bits(bits) - 1 - index, bits[index]);
            end
        end
    endtask

    always @(posedge clk) if (checking) #1 check_outputs("rising edge");
    always @(negedge clk) if (checking) #1 check_outputs("falling edge");

    // SCENARIO
    initial begin
        repeat (UNKNOWN_RESET_CYCLES) @(posedge clk);

        // Reset asserted between edges, with the clock running and dec still unknown
        #(PERIOD / 4.0) rst_n = 1'b0;
        #1;
        checking = 1'b1;
        check_outputs("reset asserted");
        repeat (UNKNOWN_DEC_CYCLES) @(posedge clk);
        #(PERIOD / 4.0) dec_known = 1'b1;
        repeat (RESET_CYCLES - UNKNOWN_DEC_CYCLES) @(posedge clk);

        // Release and calibration
        #(PERIOD / 3.0) rst_n = 1'b1;
        while (edges_after_release < EDGE_LIMIT && done_edge == 0) begin
            @(posedge clk);
            edges_after_release++;
            #2;
            if (done === 1'b1) done_edge = edges_after_release;
        end
        repeat (AFTER_DONE) @(posedge clk);
        #2;

        $display("reset_checks = %0d", checks);
        $display("done_edge = %0d", done_edge);
        $display("unknown_outputs = %0d", unknowns);
        $finish;
    end

endmodule
