BADGE design review table
=========================

One table for every review of BADGE: the review of the plan (R1-R14), the
second review of the plan (cases 1 and 2) and the review of the first cut
(F1-F7), plus any find made since, and the reviews since (G1-G8, H1-H6 and N1). Each row gives the finding's failing case,
its severity, the fix (or the reason for none), the run or test that shows
it, its figure and its status. The findings' full texts are in the project's
design review (sections "Design review of the plan" and "Review of the first
cut"). This is the project's one review table: the first cut's own table of
R1-R14 is folded into it (git history holds the figures it had then).

Severity: **high**, a binding row or the IP's function fails; **medium**, a
project row or a margin fails, or a check could pass a broken design;
**low**, a bench or document defect with no figure moved today.

Figures name their run: "CI" is the ``signoff run`` of the CI run that the
README's table names; "sim" is ``signoff sim signoff/badge.toml BENCH
--corner C`` run while designing, named in the row. "Schematic" means the
blocks as netlists with estimated wire loads; "extracted" means badge_core
drawn, extracted (capacitance only) and put back.

Review of the plan (R1-R14)
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 22 8 25 20 20

   * - id
     - finding and failing case
     - severity
     - fix in the design
     - shown by
     - figure and status
   * - R1
     - Level-shift copies with no master on their node: S1's steering sources
       nearly off, gain following sqrt(1+x) only (about 15 dB).
     - high
     - Every master of a copy on LS1 or LS2 stands on that node itself, with
       its complement current on the same node (a separate replica node
       missed by 22 mV: failure 1).
     - op bench (schematic configuration), row diode_current_error
     - Diode currents within 11.6 % of I0(1-x+f) at tt, 13.4 % worst (ss_hot), CI, extracted; met at every corner (limit 15 %). With mismatch, single samples reach 28.4 % (tt) and 33.9 % (ss_cold), op bench by hand: pending (diode_error_mismatch).
   * - R2
     - The diode current at x = +0.7 is a small difference of large copies;
       an overshoot to x = 0.8 starves it.
     - high
     - A floor current f*I0 on every diode; each tail and its opposing
       steering copy from one master; tails at matched Vds (F1).
     - op bench, rows diode_floor and mismatch_op (10 samples, tt and ss_cold)
     - Smallest diode current 49.2 uA at tt, 45.8 uA worst (ss_cold), codes 32, 0 and 63, CI, extracted; with 10 mismatch samples 31.9 uA worst (ss_cold sample 3), against 30 uA: met.
   * - R3
     - THD at maximum gain from S2's starved diodes (2.5-8 % estimated).
     - high
     - OUT's gain 8-10 with Miller kept off S2's node; m of S2's diode <= 0.3
       (F1).
     - thd bench, rows thd and thd_end_codes, THD at S2's output printed; op bench, m_s2
     - THD 0.089 % at tt, 0.24 % worst (ss_hot), CI, extracted: met at every corner; m of S2's diode 0.24-0.27; at the trim's end codes 0.64 % at tt, 0.89 % worst (ff_cold), CI of 8dd1590 and acccf12, after failure notes 69-70 (was 1.03 %): met.
   * - R4
     - Stage poles about half of the budget (145-165 MHz at tt estimated).
     - high
     - I0 = 150 uA, lvt pairs and diodes from the gm/ID tables, Miller kept
       off S2; each node's pole printed.
     - ac bench, row bandwidth; pole_s1_mhz, pole_s2_mhz, pole_out_mhz
     - Smallest bandwidth 208 MHz at tt, 165 MHz at ss_hot, CI, extracted: met at every corner; node poles at ss_hot S1 347, S2 404, OUT 292 MHz, under the plan's 450 MHz for S1 and S2 (reported rows, failure 53).
   * - R5
     - One fixed Voff can't serve both ends of x: tails out of saturation at
       ss_cold.
     - high
     - lvt for S1's diodes, S2's pair and diodes; Voff1 and Voff2 set from
       the op bench at the corners.
     - op bench, row sat_margin (input CM 0.95 V, x = -0.7 and +0.7, trim at
       codes 0, 32, 63)
     - Smallest margin 82.9 mV at tt, 55.7 mV worst (ss_cold, CTL's M2 at x = -1.0), CI, extracted: met at every corner; with mismatch 38-41 mV in single samples, op bench by hand: pending (sat_margin_mismatch).
   * - R6
     - The control converter can't take the control port's range.
     - high
     - 2:1 res_high_po dividers onto v12 = 1.2 V; Ib*Rdeg = 0.5 V.
     - op bench: CTL's devices at x = +-1.0 in sat_margin
     - CTL's working half at x = +-1.0 keeps 55.7 mV or more (ss_cold), CI: met; the off half is left out by definition (failure 37).
   * - R7
     - The converter compresses x by 11-22 %.
     - high
     - Flipped voltage followers with a level-shifting follower around each
       degenerated device.
     - ac bench, row gain_range; stab bench for the loops
     - Gain range 33.7 dB at tt, 32.8 dB worst (ss_hot), CI, extracted; CTL's loops: margin 71.8 degrees at tt, 65.8 worst (ss_cold); x = 0.69-0.75 at Vd = 0.7 V (schematic runs of the second step): met.
   * - R8
     - Maximum gain 30-36 dB, pre-trim offset beyond the span.
     - high
     - Gain planned from the tables; input pair >= 15 um2; mult = N on every
       mirror (failure 26); RC prefilter before the comparator.
     - cal bench (offset_before_trim), trim bench (trim_span)
     - Raw offsets 42-233 mV over 40 samples, inside the span (318 mV worst, ff_cold), CI of 8dd1590 and acccf12: met; but the span is 2.6 sigma of the raw offset against the plan's 3.5 sigma since failure note 70: open (pending trim_span_sigma).
   * - R9
     - The trim DAC's common-mode current lands on S2's starved diodes.
     - high
     - Common-mode-free units (matched source and sink pairs), scaled from I0.
     - trim bench (trim_span, trim_dnl); op bench at codes 0 and 63 (F3)
     - Span 388 mV at tt, 370 mV worst (ff_cold); DNL 0.04 LSB at tt, 0.16 worst (ss_hot), CI: met; diode floor at codes 0 and 63 in R2's figure.
   * - R10
     - Calibration can't see a zero input: the switches are off at ss_cold.
     - high
     - Series lvt gates open the inputs and shunt switches tie S1's gates to
       v10 during calibration.
     - cal bench with 5 mV and a 2 mV tone on the source during calibration
     - Offset after calibration 13.1 mV worst of 40 samples (+5 mV) and 13.1 mV (-5 mV), CI, extracted: met.
   * - R11
     - The trim set at maximum gain leaves offset at other gains.
     - medium
     - Reported, as the review asks: offset at x = 0 and -0.7 after
       calibration.
     - cal bench, rows offset_x0 and offset_xm07 (reported)
     - Reported: up to 85 mV at x = 0 and 121 mV at x = -0.7 over 10 samples at tt, CI (53 and 54 mV in the first cut's CI run; not analysed further).
   * - R12
     - Calibration on a dead or fast chain raises cal_done.
     - high
     - The logic waits for bias_ok and 16 cycles, never raises cal_done
       without it; clock 20-25 MHz.
     - logic bench; cal bench at 25 MHz (offset_25mhz, cal_time_25mhz)
     - Logic bench failures 0; done at 1.58 us (20 MHz), 1.28 us (25 MHz); offset at 25 MHz 15.2 mV worst, CI: met.
   * - R13
     - The poly's temperature coefficient left out of the budgets.
     - medium
     - Every bench's iref is a bandgap over the kit's res_high_po; RL from the
       kit.
     - ac bench at ss_hot
     - Bandwidth 165 MHz at ss_hot, CI, extracted: met.
   * - R14
     - CI time: 40 calibration transients of the whole IP.
     - medium
     - Binary trim groups as one device with m = mult = 2^k; fine steps only
       where needed.
     - CI wall time printed by .ci/run
     - CI wall time 1691 s on 8 cores (CI run of 8dd1590) and 1991 s for the same benches (CI run of acccf12, which only moved two helper functions), with the model bench, the recal bench, v12_level and four planted faults (1437 s before them); the cal bench's 100 runs take about three quarters of the spec check's CPU time (a preliminary CI run's folders). The second run is over the 30 minutes: open, the machine's run-to-run spread alone decides it; not mended yet.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 22 8 25 20 20

   * - id
     - finding and failing case
     - severity
     - fix in the design
     - shown by
     - figure and status
   * - case 1
     - Calibration too slow at the bottom of the clock range: at 10 MHz the
       sequence takes 3 us from enable against 2 us, and a row at the nominal
       clock never sees it.
     - high
     - The clock port's range is 20-25 MHz (doc/interfaces.md,
       rtl/badge_cal.sv). The locked rows run at 20 MHz, where the sequence is
       longest; project rows run the cal bench at 25 MHz, where the analog
       side has least time to settle before each decision.
     - cal bench; rows cal_time, offset_25mhz, cal_time_25mhz
     - cal_time 1.58 us at 20 MHz (40 samples), cal_time_25mhz 1.28 us, offset_25mhz 15.2 mV worst, CI: met.
   * - case 2
     - A calibration bench that passes with a broken input short: with no
       input difference on the source, a short that never acts goes unseen.
     - high
     - The cal bench drives 5 mV of differential DC and a 2 mV, 3 MHz tone
       through 100 ohm a side until calibration is over (2.05 us), then
       removes them and measures the offset; with the short broken, 5 mV at
       about 35 dB would leave about 175 mV. The locked rows run +5 mV; the
       project row offset_negative_dc runs -5 mV.
     - cal bench; rows offset, offset_negative_dc; offset_in_mv printed
     - offset 13.1 mV worst of 40 samples, offset_negative_dc 13.1 mV worst of 40, CI: met.

Review of the first cut (F1-F7)
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 22 8 25 20 20

   * - id
     - finding and failing case
     - severity
     - fix in the design
     - shown by
     - figure and status
   * - F1
     - THD at the cold corners comes from S2: at ss_cold S2's PMOS tail at
       Vsd 0.28 V gives 418 uA for 466 uA, S2's diodes run at gm/ID 22.7
       (m about 0.5): 1.20 % at ss_cold, 1.39 % at ff_cold.
     - high
     - S2's tail master stands on a replica of the tail node (a sixth-size pair gated by o1p/o1m), so tail and master run at matched Vsd; copies that oppose a tail get a drain resistor to the tail's Vds; S2's diode 10/0.3 in strong inversion with a 4/9 I0 floor, m 0.23-0.27 (failures 27-29, 32).
     - thd bench, row thd, THD at S2's output printed beside the output's;
       op bench prints S2's tail Vsd and diode currents
     - THD 0.07-0.24 % over the corners at mid-code (was 1.20 % at ss_cold, 1.39 % ff_cold), THD at S2's output 0.31-0.46 %; S2's tail and master Vsd 0.39/0.40 V at tt (op bench): fixed. End codes: see F3.
   * - F2
     - The saturation margin's worst device is CTL's Ib source (Vsd 0.146 V
       at ss_cold, x = +0.7); the op bench cut every CTL device to one name.
     - medium
     - CTL's level-shifting follower 64/0.5 (less Vgs), the Ib master's drain set 0.55 V above its gate, each M1 in an isolated p-well with bulk on source; the op bench names every device in full and judges CTL's working half at x = +-1.0 (failures 30, 31, 37).
     - op bench, row sat_margin (names its device; x = +-1.0 judged)
     - CTL's Ib source 75 mV over Vdsat at x = +0.7, ss_cold (schematic run); smallest margin of all devices 55.7 mV, CI: fixed.
   * - F3
     - The trim DAC at its end codes starves S2's diode (about 26.8 uA out of
       one side at ss_cold); thd, op and ac ran at mid-code only.
     - medium
     - S2's floor 4/9 I0 keeps each diode above 0.2 I0 at full-scale trim; the op bench runs codes 0 and 63 at x = -0.7, +0.7, +0.8; the thd bench runs codes 0 and 63 (row thd_end_codes).
     - op bench at codes 0 and 63 (diode_floor, sat_margin); thd at codes 0
       and 63
     - Diode current at codes 0 and 63 at least 45.1 uA nominal and 33.0 uA with mismatch, CI of 8dd1590 and acccf12: fixed; THD at the end codes 0.49-0.89 % after the trim span was brought near its row (failure notes 69-70; was 0.54-1.03 %), CI of 8dd1590 and acccf12: fixed.
   * - F4
     - The startup row can't see a wrong state: each node compared with its
       own recent mean, so the output CM stuck at 1.2-1.5 V would pass.
     - medium
     - Each final value judged against a window (output CM at vocm +-20 mV, v12 1.2 V +-50 mV, v10 1.0 V +-50 mV, bias currents and CTL's gates against the same run's operating point); a second enable; starts at x = 0, +0.7 and -0.7; a final value outside its window counts as no settle. The trim DAC's reference then showed slow (failure 51) and was mended.
     - startup bench at every corner; tests/test_settle.py with a stuck state
       that must fail
     - Startup 381 ns at tt, 478 ns worst (ss_hot), CI: met with windows; tests/test_settle.py fails a stuck output CM at 1.3 V and a state wrong only after the second enable: fixed.
   * - F5
     - Extraction will break probes beyond the op bench (gnp, gnm, o1p, o1m
       read inside badge_core); resistor widths off the kit's fitted ones;
       OUT's RS set by its contact heads.
     - medium
     - o1p, o1m, gnp and gnm are ports of badge_core, labelled in its layout;
       the benches probe them at the cell's edge. Every res_high_po of the core and OUT at the kit's fitted widths with bodies that set their values; CTL's long resistors as straight pieces of at most 30 um (OUT's RS twelve 5.73 x 7.2 pieces); the op bench maps the extracted core's fingers to their schematic instances by nodes and size (benches/op.py).
     - whole-circuit benches on the extracted core at every corner
     - core_gain_range 34.5-39.5 dB on the extracted core (core.toml, CI); every whole-circuit bench runs on the extracted core at every corner (CI); the op bench maps 395 fingers onto 70 instances: fixed.
   * - F6
     - The thd bench judged THD at the small-signal amplitude: 0.84 Vppd at
       ss_cold; a compressing corner would read low.
     - medium
     - The input is set from the transient's measured output (one correction
       step), so the output is 0.8 Vppd within 2 %; vout_ppd printed.
     - thd bench at every corner
     - vout_ppd 0.7999-0.8000 at every corner (schematic runs of the second step; CI's thd bench prints it): fixed.
   * - F7
     - Control pins driven with no source impedance, against the bench rule.
     - low
     - ctlp and ctln are fed through 1 kohm a pin (the AGC's output
       impedance) in every bench, with the control's edges of the cal and
       stab benches behind it (benches/include/ctl.sp).
     - ac, thd, op, trim, power, startup, cal, stab benches
     - every bench's control pins through 1 kohm: fixed (CI's figures above include it).

Finds of the third step (model, logic, faults, datasheet)
---------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 22 8 25 20 20

   * - id
     - finding and failing case
     - severity
     - fix in the design
     - shown by
     - figure and status
   * - M1
     - The model read the trim code one low: OpenVAF compiled the sum of six
       (0.5 + 0.5 tanh) terms one code low, so the model's null sat between
       codes 32 and 33.
     - medium
     - The code written as 31.5 plus the half-weights (failure 62).
     - the logic bench around the model (null codes by the model's own DC
       sweep); codes 31 and 32 at -6.27 / +6.27 mV (tt card, by hand)
     - logic_bench 0 failures around the model (make test): fixed.
   * - M2
     - The model's bandwidth read 20 % high (250 MHz against 208 MHz at tt)
       with the stages' poles taken at x = -0.7 and scaled by the gain law's
       exponents.
     - low
     - The poles and the trim step are read at x = +0.7, where the bandwidth
       is least and the calibration runs (failures 57, 58).
     - model bench, model_bw_min_mhz beside the ac bench's bw_min_mhz
     - 219 against 208 MHz at tt, 173 against 165 MHz at ss_hot (sim runs of the model bench): fixed; the model stays a little optimistic.
   * - M3
     - The model's THD was 8 times the transistors' at 0.8 Vppd: OUT's tanh
       fitted where OUT clips hard.
     - medium
     - OUT's compression fitted within +-0.5 V of output (failure 59).
     - records, long spectrum on the model (doc/records.md)
     - Model THD 0.33-0.49 % at 0.8 Vppd (records on the cards of the CI run of 8dd1590, doc/records.md) against the transistors' 0.09-0.24 % (row thd): the model stays pessimistic (OUT's DC transfer compresses more than its 20 MHz tone shows); no row reads it: open as a limit of the model, said in the records.
   * - M4
     - A planted circuit slip crashed the model bench (a stage with no -3 dB
       point below 20 GHz; a law fit with no solution), and a crash is no
       catch: a broken circuit must still give the model's figures.
     - medium
     - Poles read at x = +0.7 only; the diode exponent may fall below 0; the
       law error is left out, with a note, where the model's range is under
       20 dB (failure 60).
     - fault bias_ibc_ratio (signoff's faults check, CI); tests/test_model.py
     - model_range 18.5 dB at ss_cold and 21.7 dB at tt under the slip (sim runs): caught.
   * - M5
     - The planned layout slip (a resistor drawn at the wrong length) is
       caught by signoff's LVS here, which compares the summed length of
       series pieces; the tool notes say that LVS compares no resistor body.
     - low
     - The planted layout slip is one that LVS cannot see: S1's level-shift
       resistor folded into twelve pieces of the same total length, whose
       extra heads raise it about 100 % (failures 61, 115).
     - fault layout_rls_folded in signoff/core.toml (faults check, CI)
     - core_gain_range -1.96 dB at ss_hot under the slip (signoff run
       signoff/core.toml, failure 115): caught.
   * - M6
     - A user of the IP expects the held code readable, a code forced for
       test and a recalibration on request; the logic had none of them.
     - medium
     - code[5:0], force_en with force_code[5:0], and recal, each through a
       two-flop synchroniser (rtl/badge_cal.sv's header).
     - logic bench (Icarus and around the model), recal bench on the whole
       IP at every corner, the flow
     - recal bench: recalibration 1.53 us after the request, the same code, 5.0-6.0 mV of offset after it, forced codes within 0.08 LSB of their steps (sim runs at the four corners): met.
   * - M7
     - badge_bias's v12 missed its +-50 mV window in one mismatch sample at
       ss_cold (50.3 mV low), and its buffer was in no stability bench.
     - medium
     - The level chain at matched Vsd under a cascode, degenerated mirrors and
       a two-stage Miller buffer without systematic offset (failure note
       68); row v12_level; the stab bench steps the reference of its second
       copy and reads v12's overshoot (a loose bound, said in the bench).
     - bias block bench, row v12_level (10 samples at every corner); stab
       bench (pm_v12_deg)
     - v12 1.1833-1.2100 V over 40 samples, CI of 8dd1590 and acccf12: met; v12 buffer 73.6 deg at tt by the step (sim run); stability 65.8 deg worst over every loop, CI: met.
   * - M8
     - THD at the trim's end codes (F3) came from S1's diodes, not S2's: the
       input offset that an end code cancels stays in S1 (+-15 uA at ff_cold).
     - medium
     - Attempt 1 (trim at S1's outputs) met THD but starved the diodes at
       x = +0.8 with mismatch: dropped. Attempt 2 brought the span near its
       row (0.86 of the reference unit): kept (failure notes 69-70).
     - thd bench, row thd_end_codes; trim bench; op bench (mismatch_op)
     - thd_end_codes 0.89 % worst (ff_cold), trim_span 318.3 mV worst, mismatch_op 33.0 uA, CI of 8dd1590 and acccf12: met; span against 3.5 sigma: open (pending trim_span_sigma).

Review of the drawn and modelled IP (G1-G8)
-------------------------------------------

The review's findings are in the project's design review, section "Review
of the drawn and modelled IP".

.. list-table::
   :header-rows: 1
   :widths: 5 22 8 25 20 20

   * - id
     - finding and failing case
     - severity
     - fix in the design
     - shown by
     - figure and status
   * - G1
     - The input range falls with the gain: at x = -0.7 the output saturates
       near +-80 mV, so at 0.8 Vppd out only the top 14 dB or so of the range
       is usable.
     - high
     - None in this step: the next issue (a switched input attenuation,
       compression rows).
     - thd bench at x = 0 and -0.7 (the next issue)
     - Open (the next issue).
   * - G2
     - The trim set at maximum gain leaves more offset at low gain than the
       swing there (up to 110 mV at x = 0 and 153 mV at -0.7, CI of acccf12).
     - high
     - offset_x0 and offset_xm07 limited at 25 mV (project rows, 10 samples at
       four corners). Analysis on the offset bench (benches/blocks/offset.sp):
       of the offset before trim, RMS over 10 samples at tt, S1's part is 77 mV
       at x = +0.7 and 8.6 mV at -0.7, S2's own 77 and 47 mV, OUT's own 16 and
       16 mV; the best single trim ratio at each x still leaves 58 and 66 mV,
       so no law of the trim current alone meets 25 mV. Three attempts (failure
       notes 71-73: itr from Ib(1+x) alone, a fixed part plus Ib(1+x), a 17.5
       uA + 0.1875 Ib(1+x) reference); the third cut the ideal residual from
       100 to 86 mV at x = 0 on the same draws but was not merged (startup
       margin, a new draw missing mismatch_op).
     - cal bench (rows offset_x0, offset_xm07); offset bench
     - offset_x0 68.4 mV (ss_cold; 40.6-65.8 elsewhere) and offset_xm07
       72.8 mV (ss_cold; 49.0-67.7 elsewhere) worst, CI run of 14b0bdb (the
       draws of failure notes 98-100's drawing; 81.0 and 94.6 mV in the CI
       run of fd099e4): missed, out of reach (the rows name their three
       attempts' records); review H1 holds the offset at the gain in use
       instead (offset_recal rows, met); offset at maximum gain 13.7 mV
       worst over the five corners: met.
   * - G3
     - The model's only limiting is OUT's; one input-referred offset cannot
       show G2's sign change over x; two fit values were labelled as floor
       currents.
     - medium
     - None in this step: the next issue.
     - model bench (the next issue)
     - Open (the next issue).
   * - G4
     - The crossings record was stale and its miss had left the pending list.
     - medium
     - make crossings run again on this step's tree, with the whole circuit's
       ac and thd benches at each crossing (thd at codes 32, 0 and 63) as rows
       of crossings/crossings.toml; doc/crossings.md names its commit.
     - make crossings (doc/crossings.md)
     - make crossings on a clean clone of 14b0bdb (the drawing of failure
       notes 98-100), SIGNOFF PASS: gain law 0.98-1.41 dB over the four
       crossings (1.82 dB at ff_hot_lowv before note 86); THD 0.68 % at
       mid-code and 0.75 % at the end codes at ff_hot_lowv; range and
       bandwidth met at every crossing: met.
   * - G5
     - The datasheet's curves and noise came from a tree no one could rebuild
       (a dirty tree, another commit).
     - medium
     - .ci/run writes build/signoff/SOURCE (commit and a clean or dirty tree),
       make datasheet-curves writes the same into its RUN file;
       scripts/datasheet.py refuses a dirty tree, two commits, or a run name
       that names another commit, with an error that says which.
     - tests/test_datasheet.py (seven cases of refusal and one of the same
       commit)
     - Datasheet, plots and records regenerated from the CI run of commit
       d1aebdc and curves of the same clean commit: done.
   * - G6
     - CI cost too much for a smaller or slower machine: 671 CPU-minutes on
       another machine of this kind.
     - high
     - The cal and recal benches at a 20 ns and 5 ns largest step and a
       relative tolerance of 2e-3 in their decks (figures the same to 0.012 mV
       over 10 samples at tt and ss_cold), the second review's cases stopped at
       2.35 us; thd transients one period after settling; op as one DC sweep
       saved to a raw file; trim as one dc sweep; bias and startup at coarser
       steps; .ci/run prints each bench's summed simulation time and the total
       (scripts/sim_time.py, tests). Then the comparator clocked on the
       search's six decision edges alone (the logic's cmpen, failure note 94:
       the cal bench 37-45 % cheaper at tt and ss_cold); the kit's
       compatibility mode off was tried and dropped (note 97: it deals other
       mismatch draws).
     - .ci/run's printed total (scripts/sim_time.py on the run folders)
     - 6753.3, 6995.7 and 7798.5 s summed in the clean CI runs of 14b0bdb,
       4992234 and 6069360 (five corners, the new rows of H1 and H3; the same
       benches and figures; 7076.0 s in that of fd099e4) against 17101 s for
       the sign-off run of 2c0448b on the same kind of machine: 39-46 %,
       against the 18 % asked: missed, pending (ci_time); 1.88-2.17
       CPU-hours, at the edge of CI's 2 on this machine (review H4).
   * - G7
     - The budgets left open stayed open with no attempt: trim span against 3.5
       sigma, saturation margin with mismatch, diode current error with
       mismatch.
     - medium
     - Three project rows with samples: trim_span_sigma (sigma of the signed
       offset before trim at most 300/3.5 = 85.7 mV, cal bench, four corners),
       sat_margin_mismatch and diode_error_mismatch (op bench, the runs of
       mismatch_op). OUT's pair, tails and cascode bias resized (failure notes
       80 and 82); CTL's followers and the steering masters tried and dropped
       (81, 83, 84); S1's steering sources at 2.67 times their width, drawn
       (85, 86: the third attempt on the diode error, kept for the law at the
       fifth corner); S1's pair, S2's sinks and S2's diodes at larger area on
       the schematic (75-77: three attempts on the span's sigma, not drawn).
       A find: a drawn change deals new mismatch draws (note 74), and
       mismatch_op fell to 22-25 uA under such new draws.
     - cal and op benches with samples
     - CI run of 14b0bdb (the draws of failure notes 98-100's drawing):
       trim_span_sigma 59.7 mV at ss_cold, met at the five corners (98.8 mV
       in the CI run of fd099e4; 148.8 mV on seed 2: pending under
       mismatch_draws); sat_margin_mismatch 25.85 mV (ff_hot) and
       diode_error_mismatch 35.7 % (ff_cold), now at all five corners:
       missed, pending with three attempts each.
   * - G8
     - The stab bench did not cover S2's tail-replica loop; the trim reference
       current read 30, 32.5 and about 20 uA in three files.
     - medium
     - The stab bench stepped 1.7 uA into gpt and read the replica loop's
       overshoot as a second-order loop; since review H6 it opens the loop
       between the core's ports gpt and gptg and probes it in AC (row H6).
       The op bench prints itr (opset line), and one figure, 33.6 uA at tt,
       stands in every file that states it.
     - stab bench; op bench
     - The step read 59.1-62.9 deg over the corners (superseded by H6's
       probe); itr 33.6 uA at tt (sim).

Review of the offset, cost and budget work (H1-H6, N1)
------------------------------------------------------

The review's findings are in the project's design review, section "Review
of the offset, cost and budget work"; the plan's answer is in the
architecture, section "Revisions after the review of the offset, cost and
budget work".

.. list-table::
   :header-rows: 1
   :widths: 5 22 8 25 20 20

   * - id
     - finding and failing case
     - severity
     - fix in the design
     - shown by
     - figure and status
   * - H1
     - One calibration at maximum gain cannot hold the offset at every gain:
       the offset against x has three parts with different laws
       (input-referred, referred to S1's output, independent of x).
     - high
     - offset_x0 and offset_xm07 carry the three attempts' records (failure
       notes 71-73) as out_of_reach and stay measured. The offset is held at
       the gain in use: the chip's AGC sets x and requests a recalibration
       (recal, en kept high, about 1.53 us); new rows offset_recal_x0 and
       offset_recal_xm07 (bench recalx: the power-up calibration at +0.7,
       then a recalibration at x = 0 and one at -0.7 in one run, 10 samples
       at tt and ss_cold). The datasheet says how to use it, with a sweep
       outside CI of how far the offset moves from a code as x leaves the
       gain where it was made (doc/recal_sweep.md). The model's offset has
       the three terms (vos, vos1, voso; tests/test_model_offset.py).
     - recalx bench (rows offset_recal_x0, offset_recal_xm07); curve_recal
       (doc/recal_sweep.md)
     - offset_recal_x0 9.99 mV (ss_cold) and offset_recal_xm07 6.94 mV (tt)
       worst, CI run of 14b0bdb; 11.80 and 7.75 mV on seed 2 (sim, tt and ss_cold): met.
       offset_x0 68.4 and offset_xm07 72.8 mV (ss_cold) after the single
       calibration: out of reach, pending with their records. The sweep
       (doc/recal_sweep.md): a code holds 25 mV over about 0.2-0.3 of x
       from where it was made.
   * - H2
     - The pending row on gmin stepping blamed the sign-off tool for the
       kit's own mode (hsa, set by the kit's start-up file).
     - low
     - The row's reason lost 'tool:' and says what the mode costs. Both
       ways tested on every bench at tt with two samples (failure note 97):
       the nominal figures agree, but without hsa the same seeds deal other
       mismatch draws, so the review's condition is not met and the mode
       stays.
     - every bench at tt both ways (failure note 97)
     - Open, pending (op_gmin_stepping), with its cost.
   * - H3
     - Rows with samples held on one set of draws with 1.4-2.1 sigma of
       margin.
     - medium
     - Rows with statistic "3sigma" beside the every-sample rows:
       mismatch_op_3sigma and sat_margin_3sigma (the op bench's runs);
       trim_span_sigma stays for the trim's coverage. The op bench's rows
       with samples now run at all five corners (a worst of the diode error
       fell at ff_cold). A drawn change checked on a second seed (failure
       note 100; seed 2 runs of the merged tree). One attempt on the floor
       (failure note 106: S1's floor at f = 0.2, dropped).
     - op bench with samples, seeds 1 and 2
     - mismatch_op_3sigma 29.07 uA (ss_hot) and sat_margin_3sigma 11.93 mV
       (ff_hot), CI run of 14b0bdb; 26.62 uA and 3.25 mV on seed 2: missed, pending;
       every-sample mismatch_op 33.96 uA (seed 2: 38.55): met.
   * - H4
     - Half of CI's cost was the cal bench, most of it while nothing is
       decided.
     - high
     - The comparator clocked on the search's decision edges alone (cmpen,
       failure note 94); the cal bench's clock stopped once calibrated
       (note 105); the stab bench's transient at 0.2 ns steps once S2's
       replica loop is probed in AC (note 107). Dropped: chgtol and shorter
       windows (103), slower clock edges (104), the kit's mode off (97).
     - .ci/run's printed total (scripts/sim_time.py)
     - 6753.3, 6995.7 and 7798.5 s summed in the clean CI runs of 14b0bdb,
       4992234 and 6069360 (1.88-2.17 CPU-hours: the machine's spread over
       the same benches and figures), against 7241 s in the review's clean
       CI run of f579a9c and 7983.6 s in that of d1aebdc: paid for in two
       runs of three; 39-46 % of 17101 s against the 18 % asked: pending
       (ci_time).
   * - H5
     - At 125 C and 1.7 V with fast devices S1's PMOS steering sources left
       saturation and the gain law missed.
     - high
     - A fifth corner ff_hot in the limits. S1's steering sources at 2.67
       times their width (note 86); then S1's diodes on a resistor under
       their sources, Voff1 tracking x more strongly, S2's level shift
       without its complement current and its master's drain resistor
       retuned, CTL's PMOS master resistor, OUT's cascode bias resistors
       (notes 98-100), drawn and extracted. The op rows with samples, the
       offset rows, trim_span_sigma and v12_level run at ff_hot too;
       make crossings run again.
     - every row at ff_hot (CI); make crossings
     - Every row of the specification met at ff_hot, CI run of 14b0bdb: law
       1.314 dB, range 29.24 dB, THD 0.676 %, trim span 303.75 mV (thin),
       bandwidth 152.22 MHz at ss_hot (thin); sat_margin 52.39 mV and
       diode_current_error 12.85 % at ff_hot: met. Power 8.49 mW at tt
       (limit 9; the architecture's ceiling of 8 mW exceeded, row
       power_ceiling). make crossings on a clean clone of 14b0bdb:
       SIGNOFF PASS, law 1.409 dB at most (ss_polylow), THD 0.68 % and
       0.75 % at the end codes at ff_hot_lowv (doc/crossings.md).
   * - H6
     - The stab bench's step on S2's tail-replica loop did not measure that
       loop.
     - medium
     - The core's gpt net split into its drain side (gpt) and gate side
       (gptg), both ports, joined by badge outside the core; the stab bench
       opens the loop between them with the same double injection as the
       CMFB loop (a second AC analysis) and prints pm_gpt_deg into
       pm_min_deg. The extracted netlist's device order did not change (same
       draws). The stab bench now also runs with --schematic.
     - stab bench (tests/test_stab_step.py)
     - pm_gpt_deg 84.1-86.4 deg over the five corners (the step read
       59.1-62.9), stability 65.6 deg worst (ff_cold, the CMFB loop), CI run of 14b0bdb:
       met.
   * - N1
     - The README's main job failed on a fresh clone: `make` did not build
       the model and the layout that the ac bench needs.
     - low
     - The main job's target depends on logic, model and layout; .ci/run
       runs `make` first, as a new user would, and counts its ac run in the
       summed simulation time.
     - `make` on a fresh clone (.ci/run)
     - `make` on a fresh clone printed the gain table (x = +0.7: 31.55 dB,
       194.9 MHz), in .ci/run of the CI run of 14b0bdb: met.
   * - 22
     - Law judged at the settings, not the window's ends.
     - medium
     - Ends judged; S1's floor in its tail (note 116).
     - ac bench
     - Replaced by issue 28.
   * - 23
     - CTL's m-side follower loop: 40.7 deg at ff_cold.
     - high
     - Double injection at dm/dmg, dp/dpg; Ccp, Ccm 28.5 x 17 um (note 110).
     - stab bench
     - 57.2 deg worst, CI run of 841f9cf: met.
   * - 24
     - Power judged at x = 0 alone; trim span under 300 mV at ff_hot_polyhigh.
     - medium
     - S1's level shift fed from vdd (note 115); trim units 0.90 (note 108).
     - power, trim
     - 7.60 mW (CI of 841f9cf); 303.6 mV (crossings): met.
   * - 25
     - Datasheet: clock 10-25 MHz, en = 0 as power-down; power-up order and held code unstated.
     - medium
     - Pin table and calibration section corrected.
     - datasheet tests
     - Regenerated: met.
   * - 28
     - Law 1.61 dB at ff_hot: gds growing with x flattened the top.
     - high
     - Quarter of S2's floor in its tail; CM1 higher at +0.7; S1's steering 24/0.6 (note 117).
     - ac, crossings
     - 1.371 dB (CI run of 841f9cf): met.
   * - 29
     - Documents quoted former drawings; model defaults stale; input CM claim too wide.
     - medium
     - Regenerated from one CI run; tt card copied; inp/inm row narrowed.
     - datasheet tests, CI
     - Met.
   * - 32
     - Offset 51 mV after calibration at ss, 1.9 V, -40 C: tail part beyond the trim's reach.
     - high
     - crossings/calibration.toml, 50 samples at eight crossings; wider trim breaks thd_end (notes 118, 119).
     - make crossings
     - 59.38 mV, sample 45 (make crossings): pending.
   * - 33
     - Bandwidth 149.5 MHz at ss_hot with the input CM at 0.95 V.
     - low
     - Rows at 0.95 and 1.05 V; OUT 1.1 times the current at equal densities, RL and RS a tenth lower (note 120).
     - ac
     - 151.91 MHz at ss_hot, 0.95 V (CI run of b6f0494): met.
