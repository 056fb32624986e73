// tb_badge_cal: self-checking Icarus bench of rtl/badge_cal.sv, with its
// reset test. Run by benches/logic.sh; prints "failures = N" and
// "x_outputs = N" at the end, details on the lines before. The bench around
// the Verilog-A model (benches/logic_model.py) checks the search, the
// recalibration and the forced code in ngspice; this one adds, cheaply, every
// clock position of en, bias_ok, recal and force_en around a plant.
//
// Plant (behavioural, in this bench only): the VGA's output at maximum gain
// is (off_lsb + trim - 32) LSB; the comparator is clocked by clk AND cmpen,
// decides on the code held just before the edge, and its output changes 2 ns
// after the edge. The right answer is the largest code whose output is not
// above zero: floor(32 - off_lsb), clamped to 0..63.
//
// Checks:
//   sweep      every code and beyond both ends, both signs, with ties and
//              fractions, at 20 and 25 MHz, several bias_ok delays and clock
//              phases: final code; cal rises at the 3rd edge after en; cal_done
//              rises (and cal falls) at the 30th edge after bias_ok (2 of
//              synchroniser, 16 of wait, 12 of search); done within 2 us of en
//              with bias_ok 300 ns after en; code, cal and cal_done held after.
//   bias       bias_ok missing, or high for less than 16 cycles: cal_done stays
//              low, cal high, trim at mid-scale; bias_ok lost in the search:
//              the wait restarts and the code is still right.
//   en drop    en falls at every cycle of a calibration and after it: every
//              output is back to reset at once (asynchronously) and stays so;
//              a new calibration afterwards is right.
//   monitor    cal_done never rises unless bias_ok was high for 18 edges since en
//              rose.
//   recal      a recal pulse at every cycle of a calibration and after it: in
//              the done state cal_done falls at the 3rd edge and rises again at
//              the 31st, with the right code; earlier it is ignored (one
//              cal_done, at the 30th edge after bias_ok).
//   force      force_en high for 5 cycles at every cycle of a calibration and
//              after it, force_code = 7: trim = 7 from the 2nd edge after
//              force_en to the 2nd after its fall. If the search sees it (3rd
//              edge) in the done state: the read port, cal and cal_done
//              unchanged, then the held code; earlier the logic waits while
//              forced (cal high, no cal_done) and cal_done comes at the 30th
//              edge after the release, with the right code.
//   read port  code = trim whenever no code is forced.
//   cmpen      the comparator's clock enable changes only while clk is low
//              (a fall when en drops excepted), is high at a rising edge only
//              with cal high, and in each calibration of the sweep at exactly
//              the 19th, 21st, ..., 29th edges after bias_ok (the decisions).
//   reset      inputs unknown at the start, then en low, then high: from the
//              first clk edge after en fell, any unknown (X or Z) output (trim,
//              cal, cmpen, cal_done, code), at any edge or output change for the rest
//              of the run, counts in x_outputs. cmp stays unknown until the
//              comparator's first decision; recal, force_en and force_code are
//              unknown until en has been low.

`timescale 1ns / 1ps

module tb_badge_cal;

    logic       clk = 1'b0;
    logic       en;
    logic       bias_ok;
    logic       cmp;
    logic       recal;
    logic       force_en;
    logic [5:0] force_code;
    logic [5:0] trim;
    logic       cal;
    logic       cmpen;
    logic       cal_done;
    logic [5:0] code;

    badge_cal dut (
        .clk     (clk),
        .en      (en),
        .bias_ok (bias_ok),
        .cmp       (cmp),
        .recal     (recal),
        .force_en  (force_en),
        .force_code(force_code),
        .trim      (trim),
        .cal       (cal),
        .cmpen     (cmpen),
        .cal_done  (cal_done),
        .code      (code)
    );

    // ---- clock: the period may change between runs --------------------------
    real period = 50.0;
    always #(period / 2.0) clk = ~clk;

    // ---- plant ---------------------------------------------------------------
    real off_lsb = 0.0;
    always @(posedge clk) begin
        if (cmpen === 1'b1)
            cmp <= #2 ((off_lsb + $itor(trim) - 32.0) > 0.0);
    end

    // ---- bookkeeping -----------------------------------------------------------
    int failures = 0;
    int checks = 0;
    int x_outputs = 0;
    bit x_watch = 1'b0;

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            if (failures <= 20) $display("FAIL at %0.1f ns: %s", $realtime, what);
        end
    endtask

    // Reset test: any unknown output once watching has begun. (Icarus 13's
    // $isunknown is wrong on a concatenation: use the XOR reduction.)
    always @(clk or trim or cal or cmpen or cal_done or code) begin
        if (x_watch && ((^{trim, cal, cmpen, cal_done, code}) === 1'bx)) begin
            x_outputs++;
            if (x_outputs <= 5)
                $display("X at %0.1f ns: trim=%b cal=%b cmpen=%b cal_done=%b code=%b", $realtime,
                         trim, cal, cmpen, cal_done, code);
        end
    end

    // cmpen gates the comparator's clock: it may change only while clk is low
    // (a fall at en's drop excepted), and is high at an edge only with cal.
    always @(posedge cmpen)
        if (x_watch) check(clk === 1'b0, "cmpen rose with clk high");
    always @(negedge cmpen)
        if (x_watch && en === 1'b1) check(clk === 1'b0, "cmpen fell with clk high");
    always @(posedge clk)
        if (x_watch && cmpen === 1'b1) check(cal === 1'b1, "comparator clocked with cal low");

    // Read port: equal to trim whenever no code is forced (sampled 1 ns after
    // each edge, once the reset test has begun).
    always @(posedge clk) begin
        #1;
        if (x_watch && force_en === 1'b0 && dut.force_q2 === 1'b0)
            check(code === trim, $sformatf("read port %b, trim %b", code, trim));
    end

    // Edge counts since en and bias_ok last rose; the R12 monitor.
    int edges_en = 0;       // rising clk edges since en rose
    int edges_bias = 0;     // rising clk edges since bias_ok last rose
    int clocked[$];         // edges_bias of each edge with cmpen high
    int bias_high = 0;      // rising clk edges with bias_ok high since en rose
    always @(posedge clk) begin
        edges_en++;
        edges_bias++;
        if (bias_ok === 1'b1) bias_high++;
        if (cmpen === 1'b1) clocked.push_back(edges_bias);
    end
    always @(posedge en) begin edges_en = 0; bias_high = 0; end
    always @(posedge bias_ok) begin edges_bias = 0; clocked.delete(); end
    always @(posedge cal_done)
        check(bias_high >= 18, $sformatf("cal_done rose after only %0d edges of bias_ok", bias_high));

    // cal_done's rises and falls, by the edge count since bias_ok rose.
    int n_done = 0;
    int last_done_edge = 0;
    int fall_done_edge = 0;
    always @(posedge cal_done) begin n_done++; last_done_edge = edges_bias; end
    always @(negedge cal_done) fall_done_edge = edges_bias;

    function automatic int expected_code(input real off);
        real c;
        c = $floor(32.0 - off);
        if (c < 0.0) c = 0.0;
        if (c > 63.0) c = 63.0;
        return int'(c);
    endfunction

    // Time of the next rising edge from now.
    task automatic to_phase(input real frac);
        @(posedge clk);
        #(frac * period);
    endtask

    // en low: outputs back to reset at once, and held.
    task automatic drop_en(input string where);
        en = 1'b0;
        #0.1;
        check(trim === 6'b100000 && cal === 1'b0 && cal_done === 1'b0 && code === 6'b100000,
              $sformatf("%s: outputs not reset at once after en fell (trim=%b cal=%b done=%b code=%b)",
                        where, trim, cal, cal_done, code));
        bias_ok = 1'b0;
        repeat (3) begin
            @(posedge clk);
            #1;
            check(trim === 6'b100000 && cal === 1'b0 && cal_done === 1'b0,
                  $sformatf("%s: outputs left reset while en low", where));
        end
    endtask

    // One calibration from en low; bias_ok rises bias_ns after en.
    task automatic calibrate(input real per, input real off, input real phase,
                             input real bias_ns, input bit check_time);
        real t_en, t_done;
        int  want;
        string tag;
        bit    clocked_ok;
        string clocked_list;
        tag = $sformatf("per %0.0f ns off %0.2f LSB", per, off);
        want = expected_code(off);
        en = 1'b0;
        bias_ok = 1'b0;
        period = per;
        off_lsb = off;
        to_phase(phase);
        en = 1'b1;
        t_en = $realtime;
        fork
            begin
                #(bias_ns);
                bias_ok = 1'b1;
            end
            begin
                fork : wait_cal
                    @(posedge cal);
                    #(1000.0) ;
                join_any
                disable wait_cal;
                check(cal === 1'b1 && edges_en == 3,
                      $sformatf("%s: cal %b %0d edges after en, want 1 at 3", tag, cal, edges_en));
            end
        join
        fork : wait_done
            @(posedge cal_done);
            #(5000.0) ;
        join_any
        disable wait_done;
        t_done = $realtime;
        check(cal_done === 1'b1, $sformatf("%s: no cal_done", tag));
        check(edges_bias == 30, $sformatf("%s: cal_done %0d edges after bias_ok, not 30", tag, edges_bias));
        clocked_ok = clocked.size() == 6;
        clocked_list = "";
        foreach (clocked[i]) begin
            clocked_list = {clocked_list, $sformatf(" %0d", clocked[i])};
            if (clocked[i] != 19 + 2 * i) clocked_ok = 1'b0;
        end
        check(clocked_ok, $sformatf("%s: comparator clocked at edges%s after bias_ok, want 19 21 ... 29",
                                    tag, clocked_list));
        if (check_time)
            check(t_done - t_en <= 2000.0, $sformatf("%s: done after %0.1f ns", tag, t_done - t_en));
        #1;
        check(cal === 1'b0, $sformatf("%s: cal still high at done", tag));
        check(trim == 6'(want), $sformatf("%s: code %0d, want %0d", tag, trim, want));
        // Held: the comparator's output may do anything now.
        repeat (8) begin
            @(posedge clk);
            cmp <= #3 ~cmp;
            #1;
            check(trim == 6'(want) && cal_done === 1'b1 && cal === 1'b0,
                  $sformatf("%s: code or flags not held after done", tag));
        end
    endtask

    initial begin
        real per;
        int n, k, want;
        real fr [3];
        fr[0] = 0.0; fr[1] = 0.3; fr[2] = -0.45;

        // ---- reset test: unknown inputs, then en low, then high -------------
        en = 1'bx;
        bias_ok = 1'bx;
        cmp = 1'bx;
        recal = 1'bx;
        force_en = 1'bx;
        force_code = 6'bx;
        repeat (3) @(posedge clk);
        #7 en = 1'b0;
        @(posedge clk);
        x_watch = 1'b1;   // from the first edge after reset, for the whole run
        #3 bias_ok = 1'b0;
        recal = 1'b0;
        force_en = 1'b0;
        force_code = 6'd0;
        repeat (3) @(posedge clk);
        #11 en = 1'b1;
        #300 bias_ok = 1'b1;
        @(posedge cal_done);
        #1 check(trim == 6'(expected_code(0.0)), "reset test: wrong code");

        // ---- sweep: all codes and beyond, both signs, 20 and 25 MHz ------------
        foreach (fr[f]) begin
            for (n = -40; n <= 40; n++) begin
                per = (n % 2 == 0) ? 50.0 : 40.0;
                calibrate(per, n + fr[f], 0.05 + 0.9 * ((n + 40) % 7) / 7.0, 300.0, 1'b1);
                calibrate((per == 50.0) ? 40.0 : 50.0, n + fr[f], 0.61, 300.0, 1'b1);
            end
        end
        // bias_ok late or early: counts still hold (no time limit then).
        calibrate(50.0, 5.3, 0.2, 900.0, 1'b0);
        calibrate(40.0, -7.6, 0.7, 20.0, 1'b1);

        // ---- bias_ok missing: cal_done must stay low ----------------------------
        for (k = 0; k < 2; k++) begin
            period = (k == 0) ? 50.0 : 40.0;
            en = 1'b0;
            bias_ok = 1'b0;
            to_phase(0.3);
            en = 1'b1;
            repeat (3) @(posedge clk);   // cal rises at the third edge
            repeat (200) begin
                @(posedge clk);
                #1 check(cal_done === 1'b0 && cal === 1'b1 && trim === 6'b100000,
                         "bias_ok missing: cal_done high, cal low or trim moved");
            end
            // bias_ok high for 15 cycles at a time: never 16 in a row.
            repeat (10) begin
                bias_ok = 1'b1;
                repeat (15) @(posedge clk);
                #3 bias_ok = 1'b0;
                repeat (4) @(posedge clk);
                #1 check(cal_done === 1'b0 && trim === 6'b100000,
                         "bias_ok short pulses: cal_done high or trim moved");
            end
        end

        // ---- bias_ok lost in the search: wait restarts, code still right --------
        // Search edges are 18..29 after bias_ok rose; a drop after edge 27 is
        // synchronised only at the done edge, and ignored then.
        for (k = 0; k < 10; k++) begin
            period = 50.0;
            off_lsb = 11.3 - 2.0 * k;
            en = 1'b0;
            bias_ok = 1'b0;
            to_phase(0.4);
            en = 1'b1;
            #300 bias_ok = 1'b1;
            repeat (18 + k) @(posedge clk);   // into the search, step k/2
            #5 bias_ok = 1'b0;
            repeat (3) @(posedge clk);
            #1 check(trim === 6'b100000 && cal_done === 1'b0 && cal === 1'b1,
                     $sformatf("bias_ok lost at search edge %0d: not back to the wait", k));
            #7 bias_ok = 1'b1;
            fork : wait_again
                @(posedge cal_done);
                #(5000.0) ;
            join_any
            disable wait_again;
            #1;
            check(cal_done === 1'b1 && edges_bias == 30 && trim == 6'(expected_code(off_lsb)),
                  $sformatf("bias_ok lost at search edge %0d: done %b after %0d edges, code %0d want %0d",
                            k, cal_done, edges_bias, trim, expected_code(off_lsb)));
        end

        // ---- en dropped at every cycle of a calibration, then a new one ---------
        for (k = 0; k < 40; k++) begin
            per = (k % 2 == 0) ? 50.0 : 40.0;
            period = per;
            off_lsb = -20.3 + k;
            en = 1'b0;
            bias_ok = 1'b0;
            to_phase(0.1);
            en = 1'b1;
            fork
                #300 bias_ok = 1'b1;
                begin
                    repeat (k) @(posedge clk);
                    #(0.37 * per);
                end
            join_any
            drop_en($sformatf("en dropped at cycle %0d", k));
            disable fork;
            calibrate(per, 25.7 - k, 0.5, 300.0, 1'b1);
        end
        drop_en("en dropped after done");

        // ---- recal at every cycle of a calibration and after it --------------
        // The logic acts on recal at the 3rd edge after it: in the done state
        // (after the 30th edge from bias_ok) it calibrates again.
        for (k = 0; k < 40; k++) begin
            int want_done;
            period = (k % 2 == 0) ? 50.0 : 40.0;
            off_lsb = 17.6 - k;
            want = expected_code(off_lsb);
            en = 1'b0;
            bias_ok = 1'b0;
            recal = 1'b0;
            to_phase(0.3);
            en = 1'b1;
            #300 bias_ok = 1'b1;
            n_done = 0;
            repeat (k) @(posedge clk);
            #(0.4 * period) recal = 1'b1;
            repeat (2) @(posedge clk);
            #(0.4 * period) recal = 1'b0;
            // done state at the logic's edge k + 3: a new search, done at k + 31
            want_done = (k + 3 > 30) ? 2 : 1;
            while (edges_bias < ((want_done == 2) ? k + 33 : 33)) @(posedge clk);
            #1;
            check(n_done == want_done && last_done_edge == ((want_done == 2) ? k + 31 : 30)
                  && cal_done === 1'b1 && trim == 6'(want) && code == 6'(want),
                  $sformatf("recal at cycle %0d: %0d cal_done (want %0d), last at edge %0d, code %0d want %0d",
                            k, n_done, want_done, last_done_edge, trim, want));
            if (want_done == 2)
                check(fall_done_edge == k + 3,
                      $sformatf("recal at cycle %0d: cal_done fell at edge %0d, want %0d",
                                k, fall_done_edge, k + 3));
        end

        // ---- force_en for 5 cycles at every cycle of a calibration and after --
        force_code = 6'd7;
        for (k = 0; k < 40; k++) begin
            int want_done;
            bit forced_ok;
            period = (k % 2 == 0) ? 40.0 : 50.0;
            off_lsb = -12.2 + k;
            want = expected_code(off_lsb);
            en = 1'b0;
            bias_ok = 1'b0;
            force_en = 1'b0;
            to_phase(0.6);
            en = 1'b1;
            #300 bias_ok = 1'b1;
            n_done = 0;
            forced_ok = 1'b1;
            repeat (k) @(posedge clk);
            #(0.4 * period) force_en = 1'b1;
            // forced from the 2nd edge after force_en until the 2nd after its fall
            repeat (2) @(posedge clk);
            repeat (5) begin
                #1 if (trim !== 6'd7) forced_ok = 1'b0;
                if (k + 3 > 30 && (cal_done !== 1'b1 || cal !== 1'b0 || code != 6'(want)))
                    forced_ok = 1'b0;
                if (k + 3 <= 30 && (cal_done !== 1'b0 || cal !== 1'b1)) forced_ok = 1'b0;
                @(posedge clk);
            end
            #1 if (trim !== 6'd7) forced_ok = 1'b0;
            #(0.4 * period - 1.0) force_en = 1'b0;
            check(forced_ok, $sformatf("force at cycle %0d: trim not 7, or flags moved", k));
            // force_en fell 0.4 period after edge k + 7, and trim is free again
            // from edge k + 9. The search reads the synchronised force_en at
            // edge k + 3: in the done state (k + 3 > 30) the held code comes
            // back; else a search follows: cal_done at the 30th edge after the
            // release, edge k + 37.
            want_done = (k + 3 > 30) ? 30 : k + 37;
            while (edges_bias < ((k + 3 > 30) ? k + 11 : k + 39)) @(posedge clk);
            #1;
            check(n_done == 1 && cal_done === 1'b1 && trim == 6'(want) && code == 6'(want)
                  && last_done_edge == want_done,
                  $sformatf("force at cycle %0d: %0d cal_done at edge %0d (want %0d), code %0d want %0d",
                            k, n_done, last_done_edge, want_done, trim, want));
        end
        force_en = 1'b0;

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("x_outputs = %0d", x_outputs);
        $finish;
    end

    // A hang is a failure: the summary is never printed, and the script fails.
    initial begin
        #5ms;
        $display("FAIL: bench timed out");
        $fatal(1);
    end

endmodule
