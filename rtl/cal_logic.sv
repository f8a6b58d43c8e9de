// Successive-approximation sequencer that trims the bias of the LNA common-source stage.
`timescale 1ns/1ps

module cal_logic (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       dec,
    output logic [5:0] code,
    output logic       inj,
    output logic       pre,
    output logic       hold,
    output logic       store,
    output logic       store_latch,
    output logic       latch,
    output logic       det_en,
    output logic       done
);

    // SEQUENCE STEPS
    // Step 0 is the reset state, then four start-up steps, 54 decision steps of
    // nine cycles each, one final settling step and the terminal done step.
    // The start-up steps keep the detector enabled and storing for 200 ns before the
    // first decision. The trim DAC's dump switches and the pre-bias follow done, not
    // det_en, so they have settled during reset.
    localparam logic [5:0] DECISION_FIRST = 6'd5;
    localparam logic [5:0] DECISION_LAST  = 6'd58;
    localparam logic [5:0] FINAL          = 6'd59;
    localparam logic [5:0] FINISHED       = 6'd60;
    localparam logic [5:0] CYCLES         = 6'd9;

    localparam logic [5:0] CODE_RESET = 6'd32;

    // RESET SYNCHRONISER
    // Reset is asserted at once and released two clock edges later.
    logic [1:0] reset_pipe;
    logic       reset_sync_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_pipe <= 2'b00;
        else        reset_pipe <= {reset_pipe[0], 1'b1};
    end

    assign reset_sync_n = reset_pipe[1];

    // NEXT STEP DECODE
    logic [5:0] step;
    logic [5:0] step_next;
    logic [5:0] offset;
    logic [5:0] decision_wide;
    logic [5:0] phase_wide;
    logic [2:0] decision;
    logic [3:0] phase;
    logic [2:0] bit_index;
    logic       deciding;

    assign step_next     = (step == FINISHED) ? step : step + 6'd1;
    assign deciding      = (step_next >= DECISION_FIRST) && (step_next <= DECISION_LAST);
    assign offset        = step_next - DECISION_FIRST;
    assign decision_wide = offset / CYCLES;
    assign phase_wide    = offset % CYCLES;
    assign decision      = decision_wide[2:0];
    assign phase         = phase_wide[3:0];
    assign bit_index     = 3'd5 - decision;

    // REGISTERED OUTPUTS
    always_ff @(posedge clk or negedge reset_sync_n) begin
        if (!reset_sync_n) begin
            step   <= 6'd0;
            code   <= CODE_RESET;
            inj    <= 1'b0;
            pre    <= 1'b0;
            hold   <= 1'b0;
            store  <= 1'b0;
            store_latch <= 1'b0;
            latch  <= 1'b0;
            det_en <= 1'b0;
            done   <= 1'b0;
        end else begin
            step <= step_next;

            // dec is taken without a synchroniser because the detector holds
            // it steady for the whole latch cycle before this edge. The bit of one
            // decision is kept on the edge that starts the next one, or the final step.
            if (deciding) begin
                if (phase == 4'd0) begin
                    code[bit_index] <= 1'b1;
                    if (decision != 3'd0) code[bit_index + 3'd1] <= dec;
                end
                hold   <= (phase != 4'd0);
                // The detector stores from the new trial code to cycle 2, so it tracks the
                // LNA's output steps at inj off and at each new code instead of saturating
                // and recovering through its storage switches.
                store  <= (phase <= 4'd2);
                // The latch storage is released two cycles after the stages, once stage 3 has
                // settled, and a cycle before the test current.
                store_latch <= (phase <= 4'd4);
                pre    <= (phase >= 4'd2);
                inj    <= (phase >= 4'd6);
                latch  <= (phase == 4'd8);
                det_en <= 1'b1;
                done   <= 1'b0;
            end else if (step_next < DECISION_FIRST) begin
                det_en <= 1'b1;
                store  <= 1'b1;
                store_latch <= 1'b1;
            end else if (step_next == FINAL) begin
                code[0] <= dec;
                hold   <= 1'b0;
                store  <= 1'b0;
                store_latch <= 1'b0;
                pre    <= 1'b0;
                inj    <= 1'b0;
                latch  <= 1'b0;
                det_en <= 1'b0;
            end else begin
                hold   <= 1'b1;
                done   <= 1'b1;
            end
        end
    end

endmodule
