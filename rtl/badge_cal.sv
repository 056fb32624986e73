// badge_cal: power-up offset calibration of BADGE (successive approximation
// on the 6-bit trim DAC, decided by badge_comp), with the held code readable,
// a code forced from outside for test, and a request to calibrate again.
//
// Sequence, 20-25 MHz clk:
//   en low         : every register reset at once (code = trim = 100000,
//                    cal = 0, cal_done = 0, every synchroniser cleared); the
//                    logic leaves reset only once en has passed a two-flop
//                    synchroniser (synchronous release).
//   en synchronised: cal = 1 (inputs opened; the comparator stays in reset).
//   wait           : bias_ok (two-flop synchroniser) high, then 16 cycles
//                    with it high; a low bias_ok restarts the count.
//   SAR            : 6 steps, MSB first, 2 cycles a step. At a step's first
//                    edge the trial bit is set; the comparator decides at the
//                    next edge; at the edge after (the next step's first) cmp
//                    is read: cmp = 1 (output still positive with the trial)
//                    clears the bit, cmp = 0 keeps it. A low bias_ok here
//                    restarts the wait from mid-scale.
//                    cmpen, the comparator's clock enable, is high over the
//                    decision edge alone (see below): badge_comp evaluates
//                    while clk AND cmpen, 6 times a search.
//   done           : cal = 0, cal_done = 1, code held until en falls or a
//                    recalibration is requested.
// cal_done is only reached through the SAR, which only starts after bias_ok
// has been high for 16 cycles (review R12).
//
// Held code, read port: code[5:0] is the search register: mid-scale in
// reset, the trial code during the search, and the held code once cal_done
// is high. The chip reads the calibrated code there (valid while cal_done = 1),
// also while a forced code drives the trim DAC.
//
// Forced code, for test: force_en and force_code[5:0] each pass a two-flop
// synchroniser (both may come from a tester, asynchronous to clk). While the
// synchronised force_en is high, trim = the synchronised force_code; code,
// cal and cal_done are unchanged. force_code is to be set at least one clock
// period before force_en rises; a change of force_code while forced reaches
// trim two edges later (a bus changing across an edge may show a mixed code
// for one cycle). Released, trim follows code again: in the done state the
// held code returns at once, with no new search. A search cannot run on a
// forced code, so force_en high in the wait or the search holds the logic in
// the wait, at mid-scale, with the bias count at zero; released, the wait's
// 16 cycles and a whole search follow, and their code returns. en low clears
// the force with everything else: a code is forced only while en is high.
//
// Recalibration: recal passes a two-flop synchroniser and a third flop for
// its edge. A rising edge of the synchronised recal in the done state starts
// a new calibration without dropping en: cal_done = 0, cal = 1, code back to
// mid-scale, then the wait's 16 cycles of bias_ok (the output settles with
// the inputs opened) and a whole search. A rising edge before en is
// synchronised, in the wait or in the search is ignored: the search under way
// already measures the present offset, and its code is fresh. recal held high
// requests one calibration, not one after another; it must fall and rise again.
//
// Comparator clock enable, cmpen: badge_comp's StrongARM evaluates while
// clk AND cmpen is high and is held in reset (no current) while it is low, so
// it is clocked on the 6 decision edges of a search alone, not on the wait's
// 16 cycles or the steps' first edges, whose decisions were never read
// (review H4: most of the cal bench's time points were those). cmpen is
// decide copied on the falling clk edge: high from the falling edge before a
// step's decision edge to the falling edge after it. It changes only while clk
// is low, so clk AND cmpen is one whole high phase and never a runt pulse; en
// low clears it at once (that can only cut a phase short). Before each
// decision the latch has been in reset since the previous one (at least the
// step's first cycle, more than the 25 ns its 20 fF nodes need), and the RC
// prefilter has had the whole cycle from the trial code (set at the step's
// first edge) to the decision edge, as before, now with no decision at that
// first edge: the latch's gates no longer load the filter there (tau 14 ns
// while it evaluates, 7 ns in reset), so it settles closer to the trial
// code's output (failure note 94).
//
// Time from en at 20 MHz, bias_ok 300 ns after en: about 0.3 us + 2 cycles of
// synchroniser + 16 + 12 cycles = about 1.8 us (limit 2 us). From a rising
// recal in the done state: 3 cycles (synchroniser and edge) + 16 + 12 =
// 31 cycles, 1.55 us at 20 MHz, 1.24 us at 25 MHz.

`timescale 1ns / 1ps

module badge_cal (
    input  logic       clk,         // calibration clock, 20-25 MHz
    input  logic       en,          // 0 = asynchronous reset of the logic (the core is not powered down)
    input  logic       bias_ok,     // from badge_bias, asynchronous to clk
    input  logic       cmp,         // from badge_comp, valid 2 ns after a rising clk edge
    input  logic       recal,       // a rising edge in the done state calibrates again; asynchronous
    input  logic       force_en,    // 1 = trim driven by force_code (test); asynchronous
    input  logic [5:0] force_code,  // forced trim code, quasi-static; asynchronous
    output logic [5:0] trim,        // t5 (MSB) .. t0; a higher code raises outp - outm
    output logic       cal,         // 1 while calibrating
    output logic       cmpen,       // comparator clock enable: high over a decision edge
    output logic       cal_done,    // 1 once the code is held
    output logic [5:0] code         // read port: the searched, then held, code
);

    localparam logic [5:0] MID = 6'b100000;  // reset code, first trial
    localparam logic [3:0] WAIT_LAST = 4'd15;  // 16 cycles of bias_ok

    localparam logic [1:0] S_IDLE = 2'd0,   // en not yet synchronised
                           S_WAIT = 2'd1,   // cal = 1, waiting for the bias
                           S_SAR  = 2'd2,   // search
                           S_DONE = 2'd3;   // code held

    // Two-flop synchronisers, reset while en is low; a third flop on recal
    // gives its rising edge.
    logic en_q1, en_q2;
    logic bias_q1, bias_q2;
    logic recal_q1, recal_q2, recal_q3;
    logic force_q1, force_q2;
    logic [5:0] fcode_q1, fcode_q2;

    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            en_q1    <= 1'b0;
            en_q2    <= 1'b0;
            bias_q1  <= 1'b0;
            bias_q2  <= 1'b0;
            recal_q1 <= 1'b0;
            recal_q2 <= 1'b0;
            recal_q3 <= 1'b0;
            force_q1 <= 1'b0;
            force_q2 <= 1'b0;
            fcode_q1 <= MID;
            fcode_q2 <= MID;
        end else begin
            en_q1    <= 1'b1;
            en_q2    <= en_q1;
            bias_q1  <= bias_ok;
            bias_q2  <= bias_q1;
            recal_q1 <= recal;
            recal_q2 <= recal_q1;
            recal_q3 <= recal_q2;
            force_q1 <= force_en;
            force_q2 <= force_q1;
            fcode_q1 <= force_code;
            fcode_q2 <= fcode_q1;
        end
    end

    logic recal_rise;
    assign recal_rise = recal_q2 & ~recal_q3;

    // The trim DAC follows the search register unless a code is forced.
    assign trim = force_q2 ? fcode_q2 : code;

    logic [1:0] state;
    logic [3:0] wait_cnt;   // cycles of synchronised bias_ok
    logic [5:0] trial;      // one-hot: the bit under trial
    logic       decide;     // 1 in the cycle before a step's decision edge

    // Code after reading the comparator on the current trial bit.
    logic [5:0] resolved;
    assign resolved = cmp ? (code & ~trial) : code;

    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            state    <= S_IDLE;
            wait_cnt <= 4'd0;
            trial    <= MID;
            decide   <= 1'b0;
            code     <= MID;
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
                    if (!bias_q2 || force_q2) begin
                        wait_cnt <= 4'd0;
                    end else if (wait_cnt == WAIT_LAST) begin
                        // First edge of the MSB step: trial 100000.
                        state  <= S_SAR;
                        code   <= MID;
                        trial  <= MID;
                        decide <= 1'b1;
                    end else begin
                        wait_cnt <= wait_cnt + 4'd1;
                    end
                end
                S_SAR: begin
                    if (!bias_q2 || force_q2) begin
                        // Bias lost, or a code forced: the comparator does not
                        // see the search's code. Back to the wait.
                        state    <= S_WAIT;
                        wait_cnt <= 4'd0;
                        code     <= MID;
                        trial    <= MID;
                        decide   <= 1'b0;
                    end else if (decide) begin
                        decide <= 1'b0;  // the comparator decides at this edge
                    end else if (trial[0]) begin
                        code     <= resolved;  // last bit resolved
                        state    <= S_DONE;
                        cal      <= 1'b0;
                        cal_done <= 1'b1;
                    end else begin
                        code   <= resolved | (trial >> 1);  // next trial bit
                        trial  <= trial >> 1;
                        decide <= 1'b1;
                    end
                end
                default: begin  // S_DONE: hold until en falls or recal rises
                    if (recal_rise) begin
                        state    <= S_WAIT;
                        wait_cnt <= 4'd0;
                        code     <= MID;
                        trial    <= MID;
                        decide   <= 1'b0;
                        cal      <= 1'b1;
                        cal_done <= 1'b0;
                    end
                end
            endcase
        end
    end

    // The comparator's clock enable (see the header): decide, one half cycle
    // later, so that it rises and falls only while clk is low.
    always_ff @(negedge clk or negedge en) begin
        if (!en)
            cmpen <= 1'b0;
        else
            cmpen <= decide;
    end

endmodule
