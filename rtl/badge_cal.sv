// badge_cal: power-up offset calibration of BADGE (successive approximation
// on the 6-bit trim DAC, decided by badge_comp).
//
// Sequence, 20-25 MHz clk:
//   en low         : every register reset at once (trim = 100000, cal = 0,
//                    cal_done = 0); the logic leaves reset only once en has
//                    passed a two-flop synchroniser (synchronous release).
//   en synchronised: cal = 1 (inputs opened, comparator clocked).
//   wait           : bias_ok (two-flop synchroniser) high, then 16 cycles
//                    with it high; a low bias_ok restarts the count.
//   SAR            : 6 steps, MSB first, 2 cycles a step. At a step's first
//                    edge the trial bit is set; the comparator decides at the
//                    next edge; at the edge after (the next step's first) cmp
//                    is read: cmp = 1 (output still positive with the trial)
//                    clears the bit, cmp = 0 keeps it. A low bias_ok here
//                    restarts the wait from mid-scale.
//   done           : cal = 0, cal_done = 1, trim held until en falls.
// cal_done is only reached through the SAR, which only starts after bias_ok
// has been high for 16 cycles (review R12).
//
// Time from en at 20 MHz, bias_ok 300 ns after en: about 0.3 us + 2 cycles of
// synchroniser + 16 + 12 cycles = about 1.8 us (limit 2 us).

`timescale 1ns / 1ps

module badge_cal (
    input  logic       clk,       // calibration clock, 20-25 MHz
    input  logic       en,        // 0 = power-down: asynchronous reset
    input  logic       bias_ok,   // from badge_bias, asynchronous to clk
    input  logic       cmp,       // from badge_comp, valid 2 ns after a rising clk edge
    output logic [5:0] trim,      // t5 (MSB) .. t0; a higher code raises outp - outm
    output logic       cal,       // 1 while calibrating
    output logic       cal_done   // 1 once the code is held
);

    localparam logic [5:0] MID = 6'b100000;  // reset code, first trial
    localparam logic [3:0] WAIT_LAST = 4'd15;  // 16 cycles of bias_ok

    localparam logic [1:0] S_IDLE = 2'd0,   // en not yet synchronised
                           S_WAIT = 2'd1,   // cal = 1, waiting for the bias
                           S_SAR  = 2'd2,   // search
                           S_DONE = 2'd3;   // code held

    // Two-flop synchronisers, reset while en is low.
    logic en_q1, en_q2;
    logic bias_q1, bias_q2;

    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            en_q1   <= 1'b0;
            en_q2   <= 1'b0;
            bias_q1 <= 1'b0;
            bias_q2 <= 1'b0;
        end else begin
            en_q1   <= 1'b1;
            en_q2   <= en_q1;
            bias_q1 <= bias_ok;
            bias_q2 <= bias_q1;
        end
    end

    logic [1:0] state;
    logic [3:0] wait_cnt;   // cycles of synchronised bias_ok
    logic [5:0] trial;      // one-hot: the bit under trial
    logic       decide;     // 1 during the comparator's cycle of a step

    // Code after reading the comparator on the current trial bit.
    logic [5:0] resolved;
    assign resolved = cmp ? (trim & ~trial) : trim;

    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            state    <= S_IDLE;
            wait_cnt <= 4'd0;
            trial    <= MID;
            decide   <= 1'b0;
            trim     <= MID;
            cal      <= 1'b0;
            cal_done <= 1'b0;
        end else begin
            case (state)
                S_IDLE: begin
                    if (en_q2) begin
                        state <= S_WAIT;
                        cal   <= 1'b1;
                    end
                end
                S_WAIT: begin
                    if (!bias_q2) begin
                        wait_cnt <= 4'd0;
                    end else if (wait_cnt == WAIT_LAST) begin
                        // First edge of the MSB step: trial 100000.
                        state  <= S_SAR;
                        trim   <= MID;
                        trial  <= MID;
                        decide <= 1'b1;
                    end else begin
                        wait_cnt <= wait_cnt + 4'd1;
                    end
                end
                S_SAR: begin
                    if (!bias_q2) begin
                        // Bias lost: the comparator is not to be trusted.
                        state    <= S_WAIT;
                        wait_cnt <= 4'd0;
                        trim     <= MID;
                        trial    <= MID;
                        decide   <= 1'b0;
                    end else if (decide) begin
                        decide <= 1'b0;  // the comparator decides at this edge
                    end else if (trial[0]) begin
                        trim     <= resolved;  // last bit resolved
                        state    <= S_DONE;
                        cal      <= 1'b0;
                        cal_done <= 1'b1;
                    end else begin
                        trim   <= resolved | (trial >> 1);  // next trial bit
                        trial  <= trial >> 1;
                        decide <= 1'b1;
                    end
                end
                default: begin  // S_DONE: hold until en falls
                end
            endcase
        end
    end

endmodule
