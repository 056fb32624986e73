# Design failures met

Each failure met while building BADGE, with its cause and its fix. "tt" and the
corner names are the specification's corners; figures come from the named
bench run through `signoff sim` unless said otherwise.

## Gain core (badge_gcn, badge_gcp, badge_ctl)

1. **Masters on separate replica nodes missed.** S1's steering copies gave
   181 uA where 3 x 50 uA was meant (core bench, tt, x = 0). Cause: the replica
   of LS1 (six series units of S1's level-shift resistor carrying a sixth of its
   current) sat 22 mV below LS1, because the replica's currents come from copies
   at other Vds; at gm/ID 10 that is 22 % of current. Fix: each master stands on
   LS1 (LS2) itself, and its complement current hangs on the same node, so the
   node's current stays constant and master and copy see one source potential.
2. **x compressed to 0.6 at x = 0.7.** Cause: Rdeg was sized with 325 ohm/sq on
   the drawn 1 um width; res_high_po's effective width is about 0.84 um, so Rdeg
   was 11.8 k and Ib*Rdeg 0.58 V. Fix: Rdeg 25.5 um long (10.2 k).
3. **Bench iref 22 % high.** The fixture's bandgap-over-poly resistor (1 um x
   150 um) gave 24.4 uA, so Ib rose and x fell to 0.57 of its value (op bench,
   tt). Fix: 183.5 um, 20.0 uA at tt.
4. **S1's diode current 18 % high at x = +0.7** (op bench, tt: 79.8 uA against
   67.5 uA). Cause: the sinks I0(1-x) run at Vds = CM1, 0.9 V, against 0.3-0.55 V
   at their master, about 10 uA more. Fix: the floor is cut from 9 to 5 units;
   the sum is within 5 % at x = 0 and +0.7 (op bench, tt: diode error 9.3 %
   worst, at x = -0.7 on S2).
5. **OUT's tails at 45 mV over Vdsat at x = +0.7** (op bench, tt, input CM
   0.95 V). Cause: S2's output CM falls with x (its diode carries less current)
   and Voff2 was 0.185 V. Fix: Voff2 0.24 V (S2's level-shift resistor 0.75 um
   long); smallest margin then 111 mV at tt.
6. **CTL's local loops at 42 degrees** (stab bench, tt: 27 % overshoot of gnp
   after a 20 mV control step). Cause: the level-shifting follower drives the
   gates of every copy (about 0.7 pF) from 1/gm of 20 uA, a second pole near
   100 MHz. Fix: follower bias 40 uA and 400 fF (MIM) on each FVF drain node;
   57 degrees at tt.
7. **THD 1.28 % at tt** (thd bench, 0.8 Vppd, 20 MHz, x = +0.7). Cause: S2's
   diode load (16 um) ran at gm/ID 17 at x = +0.7, so m = gm/ID * swing was
   0.46 against the budget's 0.3 (review R3). Fix: 8 um, 0.75 % at tt. Still
   open: 1.20 % at ss_cold and 1.39 % at ff_cold (see signoff/pending).
8. **Trim span 235 mV** (trim bench, tt, against 300 mV). Cause: the trim
   reference (20 uA) was sized before S2's diode impedance at x = +0.7 was
   known. Fix: 30 uA (12 units), span 355 mV at tt (396 mV after the fix of
   failure 7).
9. **Trim DAC's ends are steeper than its middle.** With mismatch, a sample
   needed code 3: at the end codes the DAC takes up to 27 uA from one side of S2's
   61 uA diode, whose gm then falls and whose step in output grows (cal bench,
   tt, raw offset 500 mV cancelled to 9 mV, before the fix of failure 26). The
   search still converges. Not fixed yet; the DNL row holds the nominal curve.

## Output stage (badge_out)

10. **Start-up deadlock.** The output common mode stayed at 1.2-1.5 V after
    enable and power was 3.6 mW where 7.8 mW was meant (startup and power
    benches, tt). Cause: the cascode bias source was a replica of the loads on
    pg; at power-up the CM loop drives pg to vdd, which turned the replica,
    the cascodes and the pair off for good. Fix: the cascode bias current comes
    from ibo through its own PMOS mirror; start-up then settles in 424 ns.
11. One 2 mA tail with an L = 0.15 pair at 0.85 V input CM: the tail sat at
    0.105 V, gave 1.6 mA, 17 dB and 0.53 % THD. Cause: the pair's Vgs with body
    effect. Fix: a wider pair at gm/ID about 17, two tails sized for 0.15 V, and
    source degeneration.
12. An L = 0.3 pair at gm/ID 11 gave 0.47 % THD. Cause: HD3 follows
    vod/(2 I RL). Fix: 1.05 mA a side, RL 1.23 kohm, degeneration.
13. Without degeneration the gain spread 18.4-21.0 dB over the corners. Fix:
    63 ohm between the sources: 18.3-19.7 dB.
14. PMOS loads at L = 1 (Vdsat 0.45 V at ss_hot) added about 0.2 % of HD3 at
    the top of the swing. Fix: L = 0.5.
15. The CM loop's crossover came at 340-460 MHz, not the 25 MHz planned: the
    Miller capacitor from cmo to the tap is a feedforward path, the tap being
    the error amplifier's input. Margin is 68-77 degrees (OUT alone) and 76
    degrees in the whole IP at tt, so it stays.

## Comparator, input switches, bias (badge_comp, badge_insw, badge_bias)

16. A NAND SR latch loaded the StrongARM's outputs by an amount that depends
    on the held state: 2.1 mV of hysteresis. Fix: equal inverters on both
    outputs and a NOR latch; nominal offset 0.1 mV.
17. A standard-Vt input pair took 6 ns to decide at 0.7 V CM, ss_cold. Fix: an
    lvt pair of 30 um2 a device (offset sigma about 1.2 mV in 12 seeds run by
    hand).
18. Kickback: the tail node's 0.3 V fall pushed the filtered inputs down by
    140 mV through the pair's Cgs; decisions took 2.75 ns. Fix: 30 fF from the
    clock to each filtered input, 1.2 ns.
19. bias_ok never rose: the weak sink 0.42/4 sank 14 uA; 0.42/20 fell in a
    model bin with a negative Pclm, fatal at ss. Fix: four 0.42/8 in series.
20. A 16/2 lvt PMOS mirror left v12 43 mV low at ss_cold (0.5 V of Vsd). Fix:
    PMOS 72/3 and NMOS 8/4; 26 mV low, still open against the +-50 mV target
    with mismatch not yet run.

## Calibration logic and co-simulation

21. **The logic ran at twice the clock in the cal bench** (every search step in
    one cycle, done at 0.83 us, offset 78 mV). Cause: the input bridge had a
    band between in_low and in_high; a time step inside it turned each rising
    clock edge into 0 -> X -> 1, two posedges for Icarus. The logic's own smoke
    test, with coarser steps, never showed it. Fix: one threshold, vdd/2
    (rtl/badge_cal_logic.spice); done at 1.58 us, offsets 0.6-12.6 mV over 10
    samples at tt.
22. ngspice does not expand $ROOT, and hangs with no message on a missing
    .vvp. Fix: signoff replaces $ROOT; the test replaces it too, checks the file
    first and runs with a time-out.
23. Icarus 13's $isunknown gave 1 on an all-known concatenation (57,092 false
    unknowns in the reset test). Fix: the XOR reduction, (^{...}) === 1'bx.
24. The flow report's max-fanout count crashed OpenROAD with no max fanout set,
    and find_timing_paths is not sorted worst first (first cut reported 39 ns
    of setup slack). Fix: no fanout count; the least slack over every path.

## Benches

25. In ngspice control scripts, `let k = k + 1` after `op` or `reset` lands in
    the new plot, so a while loop over k does not end; `{vdd}` is not known in
    .control; `>` is a redirection. Fix: foreach lists, measured supply or fixed
    thresholds, `gt`.

## Mismatch

26. **Raw offsets of up to 1 V at maximum gain** (cal bench, 40 samples: 31-500
    mV at tt, 1000 mV at ss_cold, beyond the trim span in two samples). Cause:
    the core's mirrors were written as m = N copies of a unit; the kit's
    mismatch term is scaled by 1/sqrt(w l mult), and with mult left at 1 each
    instance drew the spread of a single 2 um2 unit (about 4 % in current for
    the tails and steering sources), not of N units. Fix: mult = N beside
    m = N on every such instance; raw offsets 12-164 mV over 10 samples at tt,
    worst offset after calibration 13.1 mV.

## Corners (second step)

Core repairs against the first cut's review (F1-F3, F5, F6). Figures from
`signoff sim signoff/badge.toml BENCH --corner C` on the schematic.

27. **S2's tail 10 % short at ss_cold** (op bench: tail 418 uA for 466 uA,
    S2's diode 45 uA for 62 uA, x = +0.7). Cause: the tail's master was a
    diode on vdd at 1.2 V of Vsd against the tail's 0.28 V. Fix: the master
    XMpt stands on a replica of the tail node (a sixth-size pair gated by
    o1p/o1m feeds its gate); tail 473 uA = 6 x 78.8 uA, matched.
28. **A replica pair as a current share failed.** First try: the steering
    sinks' master took a seventh of S2's (and S1's) tail through a replica
    pair. The replica ran at 0.33 V of Vsd against the pair's 0.42 V (lvt,
    L = 0.35) and took 13.0 % instead of 14.3 %: S2's diode +28 % at ss_cold.
    Fix: replicas only as a level for masters; copies that oppose the tail
    get a drain resistor that puts them at the tail's Vds (XRpf, XRfc).
29. **S1's steering copies 10 % low at x = +0.7** (208 uA for 231 uA, ss_cold).
    Cause: master XMps at 0.87 V of Vsd, copies at the diode's Vsg, 0.65 V.
    Fix: the master's drain Ib(1+x) * 2.85 k above its gate; 223 = 3 x 74.4 uA.
    The same drop on S2's sink master (1.6 k) and S2's source master (6.3 k).
30. **Ib 8 % low at ss_cold** (XMbm at 0.15 V of Vsd, review F2). Cause: the
    level-shifting follower (16/0.5) had 0.75 V of Vgs with body effect. Fix:
    64/0.5 (0.69 V) and the gpf master's drain 0.55 V above its gate (27.5 k);
    XMbm 75 mV over Vdsat at x = +0.7, Ib 2.8 % low.
31. **x spread 0.65-0.73 at Vd = 0.7 V.** Cause: M1's body effect (sp and sm
    0.3 V apart) took 48 mV from Rdeg, more when hot; and Rdeg was 8.66 k by
    the kit's model, not 10.2 k (failure 2's 0.84 um effective width does not
    hold: the model's weff is w - 0.001 um at tt). Fix: each M1 in an isolated
    p-well with its bulk on its source, Rdeg 9.36 k: x 0.69-0.75.
32. **S2's diode m = 0.5 at -40 C** (THD 1.20 % ss_cold, 1.39 % ff_cold).
    Fix: 10/0.3 in strong inversion with a floor of 4/9 I0 (2 units of gpt and
    2 of gpm a side): m 0.25-0.31, THD 0.12-0.30 % at mid-code (m 0.23-0.27
    and THD 0.07-0.23 % after failure 38's OUT gain). Attempts on
    the way: 6/0.3 (m 0.23-0.28) lifted CM2 0.2 V at x = -0.7 and left S2's
    pair in triode (sat margin -212 mV at ss_hot); 8/0.3 with Voff2 0.11 V,
    OUT's tails 46 mV at ss_cold; 9/0.3, S2's pair 44 mV at ss_hot.
33. **S2's pair and S2's tail cannot share a fixed Voff1.** Fixed Voff1 of
    0.30 V: S2's tail 27 mV over Vdsat at x = +0.7 (ss_hot); 0.37 V: S2's pair
    about 15 mV at x = -0.7. Fix: 4*Ib(1+x) through S1's level-shift resistor
    (433 ohm), Voff1 0.38-0.52 V over x at tt; costs 0.2 mW.
34. **CTL's gnp loop at 42 degrees at ff_cold** (stab bench) once XMfd's 12
    units joined gnp (48 units against gnm's 32). Fix: MIM 17 x 17 on dp/dm
    and the gnp follower at 60 uA: 54 degrees.
35. **Trim reference at 14 units: DNL 0.22 LSB at ss_hot** (span 357 mV). With
    S2's stronger diode the span fell to 307 mV at 12 units; 13 units give
    332-355 mV and 0.17 LSB.
36. **THD at the trim's end codes, open.** With codes 0 and 63 cancelled by an
    input DC offset (about 10 mV, the full span), the output THD is 0.74 %
    (tt), 0.86 % (ss_cold), 0.52 % (ss_hot), 1.03 % (ff_cold), mostly HD2 from
    the offset's imbalance; thd_pct (mid-code) is 0.07-0.23 %. The thd bench
    prints both (thd_end_pct), and the project row thd_end_codes holds the
    end codes to 1 % (1.03 % at ff_cold on the extracted core then; fixed
    by note 70: 0.49-0.89 %).
37. **CTL at Vd = +-1.0 V:** the off half's M1 sat at 11 mV under Vdsat (ss_cold).
    Cause: at full scale that half carries Ib(1-|x|) = 0 and its loop rails,
    by definition. The op bench judges the other half (M2 at 2 Ib, its Ib
    source at its lowest Vsd): 56 mV at ss_cold.
38. **Power 8.41 mW at tt** against the 8 mW design ceiling (limit 9 mW).
    Cause: S2's floor (+0.16 mW) and Voff1's tracking (+0.2 mW). Fix: OUT's
    tails 0.98 mA, not 1.05 mA (7.94 mW); that lowered OUT's gain and left
    m of S2's diode 0.32 at ss_cold, so OUT's RS went from 63 to 40 ohm
    (gain 19.9 dB at tt; m 0.23-0.27; THD 0.07-0.23 % at mid-code). OUT's
    cascodes then sat 43 mV over Vdsat at ss_hot, x = -0.7, code 0: the
    pair's Vds from 0.23 to 0.21 V (RSH 21.4 k) gives 60 mV.
39. The thd bench's first amplitude was 0.8 V over the gain where the tone's
    amplitude is a peak (0.4 V); the correction step then started from twice
    the swing and landed at 0.92 Vppd. Fix: 0.4 V over the gain; 0.7998 Vppd.

## Layout (badge_core)

Each DRC or LVS failure met while drawing badge_core (layout/badge_core.py),
with its cause and fix. Checks: `signoff run signoff/core.toml` (the kit's
KLayout deck sky130A_mr.drc, Magic's full rules, netgen LVS).

40. **via.4a, met1.2, met1.6, via.5a (both decks); LVS: devices unconnected.**
    The met1 stub from a gate contact ended 0.16 um short of its met2 track
    instead of 0.16 um past it, so each via1 stood on no met1. Fix: a stub runs
    through its via and 0.16 um beyond, on the side away from the row.
41. **m1.5 (KLayout), met1.5 (Magic) at res_high_po heads.** The met1 over a
    head's mcon array enclosed it by 0.03 um all round; the rule wants 0.06 um on
    one pair of opposite sides. Fix: the head's met1 is the mcon array's box
    plus 0.06 um.
42. **licon.8a (Magic) at S2's diode gates (nfet_01v8_lvt, L = 0.15).** The
    poly pad widened to 0.27 um for the gate licon ended 0.05 um above it, where
    the finger narrows to 0.15 um; Magic wants 0.08 um of poly beyond the licon
    on two opposite sides. Fix: the pad reaches 0.08 um above the licon (0.22 um
    below the diffusion, still 0.075 um or more from it).
43. **LU.3 (Magic): P-diffusion more than 15 um from an N-tap** in the 20 um
    PMOS row (S2's tail and sources, CTL's masters): the row had one tap strip,
    on its drain side. Fix: rows with fingers wider than 12 um get a second tap
    strip under the gate contacts, tied to the body track of the gate channel.
44. **licon.9 + psdm.5a (Magic)** in the 16 um NMOS row (CTL's level-shifting
    followers): that new p-tap strip stood 0.19 um from the gates' poly licons;
    a P-diffusion needs 0.235 um. Fix: the strip sits 0.75 um below the
    diffusion (0.28 um from the licons).
45. **LVS: "the schematic holds ideal elements, which can't be drawn":
    Xs1/Cw_outp, Xctl/Cw_gnp and 10 more.** The estimated wire loads of
    badge_gcn, badge_gcp and badge_ctl stay in the schematic after the core is
    drawn. Fix (in the netlists, as their comments said): the Cw_ lines went
    once the core was drawn (05703c8); the extracted netlist carries the real
    wiring.
46. **m3.3ab, m4.5ab (the kit's sky130A.lydrc, run by hand with FEOL on and
    one thread; signoff runs sky130A_mr.drc, which passed).** The MIMs' 2 um
    met3 tab on the 14.6 um bottom plate and the 1 um met4 strap on the top
    plate: the deck splits metal into 'huge' (3 um or wider) and the rest, and
    reads the joint as a huge-to-narrow spacing of 0. Fix: tab and strap 3.2 um
    wide, so that they are part of the huge shape.
47. **licon.7 and licon.12 in sky130A.lydrc: left as they are.** licon.7 flags
    every 0.19 x 2.0 um slot licon of a res_high_po head (the deck tests the
    tap enclosure rule on every licon wider than 0.17 um; Magic's own
    res_high_po_0p69 gives the same 2 errors). licon.12 ("max. sd width without
    licon 5.7 um") is coded as "no transistor diffusion larger than 5.7 um in
    both directions", so it flags every unbroken finger row with w >= 10 um
    longer than 5.7 um (S1's and S2's pairs, S1's diodes, CTL's level-shifting
    followers, the outer segments of the 20 um PMOS row), whose every source
    and drain has licons over its full width. Breaking the pairs' diffusion
    for it would cost their matching; sky130A_mr.drc and
    Magic's rules pass.
48. **Bandwidth: the extracted core's wiring on o1p/o1m and o2p/o2m**
    (design note, not a check). With every net's met3 line left of the rows,
    each o1/o2 track ran the full width to it: 160 fF on o1p (46 fF of it to
    o1m) against the schematic's 8 fF estimate; the ac bench at tt fell from
    244 to 194 MHz (S1's pole 647 -> 395 MHz). Fix: the rows in signal-path
    order, o1p/o1m and o2p/o2m on met3 lines at the rows' centre (p left, m
    right), 1 um between their tracks and any other, S1's sinks and floors at
    the centre of their row: about 100 fF on each. With the core of db45468
    the ac bench gives 211 MHz at tt and 167 MHz at ss_hot on the extracted
    core (schematic 240 and 190; limit 150); S1's pole 433 MHz at tt against
    564 on the schematic, most of the rest being finger-level coupling to ls1
    and vss inside S1's load row.
49. **licon.3 (KLayout), licon.1 (Magic): tap licons 0.165 um wide.** Tap
    strips spread their licons evenly between both ends; a pitch off the
    5 nm grid put centres on 2.5 nm, and each edge snapped its own way. Fix:
    the pitch rounded down to the grid, the centres snapped before the
    squares are drawn, the last licon at the strip's end. The same spreading
    fixed an earlier near miss: the last contact of a tap strip could fall
    0.125 um from the row's last source/drain column (met1.2 in the test cell
    of the isolated p-wells).
50. **LVS: sp and sm one net ("well@...") and a res_high_po missing**, once
    CTL's followers stood in isolated p-wells with bulk on source (P M M P).
    The pockets' p-wells (a finger, two dummies, a tap strip and 0.5 um of
    margin: 5.74 um) were 5.4 um apart, so the n-well walls between them
    vanished and the four pockets were one p-well, shorting sp to sm and
    Rdeg's two pieces. Fix: pockets 7.4 um apart, a 1.6 um n-well wall.

## Benches and bias (second step)

51. **The trim DAC's sink reference slewed** (startup bench, after its
    windows of review F4: 678 ns at tt, 715 ns ss_cold, 825 ns ss_hot against
    600 ns). Cause: nref got 7.5 uA in the IP into about 5 pF of sink gates
    (79 units of 0.5/16), so it settled 0.5-0.8 us after en; while it lagged,
    each side of the DAC took about 15 uA of common-mode current and moved
    S2's output CM by up to 25 mV. Fix: nref's reference at 64 units (all of itr),
    the unit current unchanged: 386-484 ns.
52. **v12 50.3 mV low in one of 10 mismatch samples at ss_cold** (bias block
    bench; target 1.2 V +-50 mV). Cause: -18 mV from the level branch's PMOS
    copy at 0.52 V of Vsd against its diode's 0.82 V, -8 mV of systematic
    offset in the v12 buffer, and sigma 10.6 mV of current mismatch. Fixed in
    note 68.
53. **S2's own pole 404-438 MHz at ss_hot**, under the plan's 450 MHz (review
    R4); the bandwidth row still holds (165 MHz on the extracted core at
    ss_hot against 150 MHz). Reported (row pole_s2), not fixed.
54. **Device currents read as constants in a transient.** `@m...[id]` gave the
    last operating point's value because the `save` came before `reset`. Fix:
    save after each reset (startup bench).
55. **File names in a loop.** In `wrdata startup_x$xv.txt` ngspice read the
    variable's name as `xv.txt`. Fix: `{$xv}`.

## Model, faults and records (third step)

56. **The model's card refused at ff_cold.** The fit of S1's and S2's law put
    the floor f at 0, the edge of its grid, and the Verilog-A parameter was
    declared `from (0:inf)`: OpenVAF's setup rejected the card and ngspice
    aborted the model's AC run (model bench, ff_cold, first run). Fix: f is
    declared `from [0:inf)`; f = 0 means the fitted law needs no floor term at
    that corner, not a diode without current.
57. **The model's bandwidth 20 % high.** With each stage's pole read at
    x = -0.7 and scaled to x = +0.7 by the fitted diode exponent, the model
    gave 250 MHz at tt against the transistors' 208 MHz. Cause: the fitted
    exponents (nd2 about 0.16) describe the gain, not the diode's gm alone.
    Fix: the poles are read where the bandwidth is least and the calibration
    runs, x = +0.7: 219 MHz at tt, 173 MHz at ss_hot (transistors 165 MHz).
58. **The model's trim step 11-28 % off at x = -0.7** when scaled by the gain's
    diode exponent from x = +0.7. Fix: its own exponent ntr from the block's
    steps at both ends (exact at x = -0.7 and +0.7).
59. **The model's THD 0.74 % against the transistors' 0.09 %** (records,
    long spectrum at tt). Cause: OUT's tanh was fitted to a DC sweep of
    +-0.4 V in, where OUT clips hard (vsat 1.3 V), so the tanh compressed the
    0.8 Vppd tone far more than OUT does. Fix: the fit keeps to the working
    swing (output within +-0.5 V; vsat 1.9 V at tt). The model's THD stays
    above the transistors' (see doc/records.md): OUT's DC transfer compresses
    more than its 20 MHz tone shows, so the model is pessimistic there.
60. **A planted fault that crashed the model bench.** The first bias slip
    tried (ibc's copy at 3/4) starved S1 at x = -0.7, its response had no
    -3 dB point below 20 GHz and the bench's measure failed: a crash, which
    is no catch. Fix: the poles are read at x = +0.7 only (note 57); the
    planted slip is ibc's copy at 4/3, which the bench measures (range
    21.7 dB on the model at tt) and model_range catches.
61. **A resistor drawn at the wrong length is caught by LVS here.** The
    planned layout slip (Rdeg drawn at the dividers' 27.15 um) failed LVS:
    signoff's LVS merges series pieces and compares their summed length and
    width (the tool notes say that LVS compares no resistor body; this
    version does). The planted layout slip is therefore one that LVS cannot
    see: S1's level-shift resistor folded into four pieces of the same total
    length, whose extra heads add about 44 % (core_gain_range 22.5 dB at
    ss_cold on the extracted core).
62. **The model read the trim code one low.** With t5..t0 all at 0.9 V the
    model computed code 30.5 instead of 31.5, and 31 with only t5 high, so its
    output crossed zero between codes 32 and 33 (logic bench around the model,
    first cut). Cause: OpenVAF compiled the sum of six `w*(0.5 + 0.5*tanh(...))`
    terms one low; a six-term test module showed it, also written as separate
    statements. Fix: the code written as 31.5 plus the half-weights,
    `16*tanh(...) + ... + 0.5*tanh(...)`; codes 31 and 32 now give -6.27 and
    +6.27 mV at the output (tt card).
63. **The Icarus bench expected the wrong done edge after a force.** Cause:
    trim follows the synchronised force_en at the 2nd edge, but the state
    machine reads it at the 3rd, and the release was one edge later than the
    bench counted. Fix: the bench decides the state at the 3rd edge and
    expects cal_done at the 30th edge after the release.
64. **The bench around the model refused its own table.** Cause: en at 100 ns
    fell exactly on a rising clock edge at 25 MHz with phase 0.5. Fix: en at
    110 ns; benches/logic_model.py refuses any asynchronous event within 2 ns
    of a rising edge, or one that lands in a state the row does not name.
65. **The noise curve was voided by a measure on the noise plot.** ngspice's
    `meas` reads only tran, dc, sp and ac plots, so `meas noise ... find at=10e6`
    left its figure undefined. Fix: benches/curves/noise.sp reads point 80 of
    the `dec 40` sweep from 100 kHz and prints the frequency that it read.
66. **The THD curve was off by a factor of 2 and its offset not cancelled.**
    The input amplitude was set as target over gain, but the deck's ain is
    the peak differential input (target / 2 / gain); and `save outp outm`
    dropped the source nodes that the 100 kHz gain needs. Fix: both.
67. **The recal bench ran the logic's old build.** After the logic gained its
    new ports, build/logic/badge_cal.vvp was still the four-input build, and
    d_cosim warned of mismatched input and output counts (12/4, 14/8); signoff
    voided the runs. Fix: `make logic` before any bench with the logic (the
    CI's make test does it first).
68. **v12 within 16.7 mV in every mismatch sample** (v12_level, first
    attempt, kept). Cause (note 52): the level copy 0.3 V of Vsd below its
    diode at ss_cold, the NMOS copy's Vds, and the single-stage buffer (mirror
    at unequal Vsd; the helper's error through about 5 kohm). Fix: the level
    branch has its own NMOS copy and lvt PMOS diode, whose drain a cascode
    holds at v12 (gate one Vsg below v12 by a replica fed from v12), so diode
    and copy sit at the same Vsd (0.28-0.50 V) at every corner; every NMOS on
    the iref line and the chain's PMOS stand on 10 kohm of res_high_po per
    20 uA, and the iref diode's drain hangs 0.2 V below its gate; the buffer
    is a two-stage Miller amplifier whose output device runs at its mirror's
    density (no systematic offset; 49-54 dB, 66-87 degrees by a double
    injection in a scratch deck). Bias block bench: nominal 1.1961-1.2019 V
    over the four corners (was 1.174 V at ss_cold); 10 samples
    1.1833-1.2108 V (was 1.1497-1.219 V); row v12_level. Cost: 29 uA more at
    tt; with en = 0 a supply ramp lifts v12 to about 0.8 V through the Miller
    capacitor. Tried and dropped in scratch runs: a 0.4 V drain-gate level
    shift in the chain's diode (+1.4 % at ss_hot), 2 pF from o1 to vdd
    (oscillated at 25-30 MHz), a PMOS switch in the Miller branch
    (oscillated at ss_cold).
69. **THD at the trim's end codes, attempt 1: the trim at S1's outputs
    (dropped).** Cause, from Fourier at o1 (thd bench, ff_cold, code 0): the
    input offset that the end code cancels (9.5 mV) leaves S1's pair, and so
    S1's diodes, about +-15 uA apart at x = +0.7 (67 uA each); the diodes'
    unequal gm makes HD2: 1.33 % at o1, 1.17 % at o2, 1.03 % at the output
    (S2's diodes are balanced there, so note 36's "+-30 uA on S2's diodes"
    named the wrong stage). Change: the DAC on o1p/o1m with half the unit
    current. It met the row (0.13-0.27 %), span 340-392 mV, bandwidth
    162.6 MHz at ss_hot, but with no input offset the end codes took
    +-11.7 uA from S1's diodes and +-30 uA from S2's at x = +0.8:
    mismatch_op 22.6 uA at ss_cold (sample 3) against 30 uA, diode_floor
    35.1 uA. Dropped. Also: a 0.42/20 nfet_01v8 stops ngspice at ss
    (negative pclm), so long sinks are 0.5 wide.
70. **THD at the trim's end codes, attempt 2: the span near its row (kept).**
    The HD2 of note 69 grows with the end code's input offset, which is the
    trim's full span: 370-396 mV against the 300 mV row. Fix: the DAC's units
    at 0.86 of the reference (0.5/9.3 sources, 0.5/18.6 sinks): span
    319-334 mV, LSB 10.3-10.8 mV (the architecture's 10.5 mV); thd_end_pct
    0.64 % tt, 0.75 % ss_cold, 0.49 % ss_hot, 0.89 % ff_cold (thd bench, sim
    runs); mismatch_op rose from 31.9 to 34.7 uA. Cost: a smaller span; the
    largest raw offset at ss_cold (290.7 mV, sample 3) settles at code 4, so
    the span is about 2.9 sigma of the pre-trim offset, under review R8's
    3.5 sigma (a second, smaller DAC at o1 would add span; mismatch_op caps
    its share at about 0.4).

## Open budgets with mismatch and the op bench's cost (review G6, G7)

71. **Offset at x = 0 and -0.7 after calibration, attempt 1: itr from
    Ib(1+x) alone, S2's diodes at twice the area (dropped).** Analysis first
    (benches/blocks/offset.sp, operating points: offset at five x, the DC
    gains to o1, o2 and out, the trim's step; `signoff sim
    signoff/badge.toml offset --corner tt --samples 10`, design of acccf12):
    of the offset before trim, RMS over the 10 samples, S1's part (o1 times
    S2's and OUT's gains) is 77 mV at x = +0.7 and 8.6 mV at -0.7, S2's own
    77 and 47 mV, OUT's own 16 and 16 mV. S2's own at -0.7 is its diodes'
    threshold mismatch (nfet_01v8_lvt 10/0.3, the kit's 5.46 mV um: 4.5 mV at
    o2, 45 mV out), which does not move with x; the fixed trim's step falls
    only to 0.70 of its +0.7 value there. Even the best single trim ratio at
    each x (least squares over the samples) leaves 58 mV at x = 0 and 66 mV
    at -0.7: no law of the trim current alone meets 25 mV. Change: XMtr as
    2 copies of 3.15/0.5 on gnp (itr 34.8, 19.9, 5.8 uA at x = +0.7, 0, -0.7,
    op bench tt) and S2's diodes 14/0.42. Cal bench, tt, 10 samples:
    offset_x0 at most 58.9 mV, offset_xm07 66.6 mV (the offset bench's ideal
    calibration on the same draws: 59.0, 65.1). Costs: sat_margin 42.8 mV at
    ss_cold (OUT's tail xmtp, x = +0.7, code 0: CM2 fell with the longer
    diode), mismatch_op 25.8 uA (ss_cold sample 2), startup: nref at
    x = -0.7 not at its level 1 us after en at ss_hot (5.8 uA into about
    9 pF), bandwidth 161.4 MHz at ss_hot. Dropped.
72. **Offset at low gain, attempt 2: a fixed part in itr (dropped).** S2's
    diodes back at 10/0.3; itr = 12.5 uA (5 units of ibc) + 0.25 Ib(1+x)
    (2 x 2/0.5 on gnp). Offset bench, tt, 10 samples, ideal calibration:
    at most 48.5 mV at x = 0, 62.2 mV at -0.7 (the fixed law on the same
    draws 62.7, 69.5); op rows met at ss_cold (sat_margin 60.46 mV,
    mismatch_op 34.0 uA). Startup 659.8 ns at ss_hot (nref at x = -0.7, itr
    14 uA there). Dropped.
73. **Offset at low gain, attempt 3 (rows unmet; built on branch trimlaw,
    commit 4031fc1, kept in the main history by a merge that takes none of
    its changes; not merged).** itr = 17.5 uA
    (7 units of ibc) + 0.1875 Ib(1+x) (2 x 1.5/0.5 on gnp): 33.4, 26.8,
    20.8 uA at x = +0.7, 0, -0.7 (offset bench, tt, mean of 10 samples), so
    the trim's step falls to 0.62 of its +0.7 value at -0.7 from the
    current alone; nref's diode at 2 itr (128 units) so that it slews at
    x = -0.7: startup 576 ns at ss_hot. Offset bench, tt, 10 samples, ideal
    calibration: at most 86.0 mV at x = 0 and 103.2 mV at -0.7 on its draws,
    against 100.3 and 113.9 mV for the fixed law on the same draws. Cal
    bench (`signoff sim signoff/badge.toml cal --corner tt --samples 10 --at
    fclk=20e6 --at vcal=5e-3`): offset_x0 0.4-92.1 mV, offset_xm07
    2.1-107.0 mV (sample 8), offset 1.6-11.3 mV, cal_time 1.576 us; span
    332.1 mV at tt, 309.3 at ss_cold, 314.6 at ss_hot, 323.4 at ff_cold
    (trim_dnl at most 0.106 LSB); startup 576 ns ss_hot, 498 ns ss_cold;
    thd_end_codes 0.90 % at
    ff_cold; stability 71.1 deg at ff_cold; bandwidth 163.6 MHz at ss_hot;
    model_agreement 0.20 dB at tt. mismatch_op 25.1 uA at ss_cold (sample
    10, S1's diode: note 74). Cause of the miss: the
    offsets that do not follow the gain (S2's diodes and OUT, about 50 mV RMS
    at the output) cannot be told apart from those that do by one
    calibration at x = +0.7; 25 mV in all 40 samples needs them near 8 mV,
    about 30 times S2's diode area (its 2x cost 2 MHz at ss_hot and 18 mV of
    OUT's tail margin, note 71) and 5 times OUT's pair's. Next: a second
    calibration code held for low gain, or less gain in OUT and more in S1
    and S2.
74. **Mismatch samples compared across layouts.** The fixed seeds give
    each sample the same draws in netlist order, but Magic's extraction
    orders the core's devices by the drawing: any drawn change deals the
    draws out anew (S1's part of the offset before trim went from 77 to
    108 mV RMS over the same 10 seeds for a change in S2's diodes alone).
    Fix: a design is judged against another on the same draws only by
    evaluating both laws on one run (the offset bench's step at each x), and
    a row with samples that moves after a drawn change is first checked
    for a new draw (mismatch_op 25.8 uA in note 71 came with S1's diode,
    which was not changed).
    Not merged into the main tree, after the three attempts: attempt 3
    takes the ideal residual from 100.3 to 86.0 mV at x = 0 and from 113.9
    to 103.2 mV at -0.7 on the same draws, far from 25 mV, while it spends
    startup margin (576 ns against 600 at ss_hot), adds a drawn device and
    1.1k um2, and its new draw misses mismatch_op at ss_cold (25.1 uA); the
    trim law of the main tree stays the fixed one, and offset_x0 and
    offset_xm07 stand unmet on it in signoff/pending with these attempts.

75. **Offset before trim (trim_span_sigma), attempt 1: S1's pair at four
    times its area (schematic only, not drawn; on branch trimsig, not
    merged).** Cause: the row asks
    the sigma of the signed offset before trim at x = +0.7 under 85.7 mV
    (300 mV / 3.5); CI has 126.0 mV at tt and 156.4 at ss_cold. A larger
    trim span cannot move it: its limit is the span's row over 3.5, not the
    span. Analysis (each device's vth0 mismatch in the kit's combined models,
    A = 5.46 mV um for nfet_01v8_lvt, 10.9 for pfet_01v8_lvt, 5.86 for
    pfet_01v8, 3.36 x about 1.15 for nfet_01v8, times gm of the device over
    its node's conductance from an operating point at tt, x = +0.7, then the
    stages' gains; the node conductances from the offset bench's gains):
    sigma at the output from S1's steering sources XMcp/XMcm 66 mV, S1's
    pair 67, S2's pair 43, S2's diodes 37, S1's diodes 30, S2's sinks 23,
    OUT 16, S1's sinks 12, the rest under 9: 119 mV in all. The offset bench
    (benches/blocks/offset.sp, `signoff sim signoff/badge.toml offset
    --corner tt --schematic --samples 10`, seeds 1 and 2, schematic) splits
    it as S1's part 77 mV RMS over the 20 samples, S2's own 70, OUT's 17,
    near the estimate; raw_x07_mv sigma 67.4 and 104.6 mV at tt, 79.9 and
    136.6 at ss_cold (seeds 1 and 2): ten samples move the sigma by +-25 %,
    so the parts' RMS over both seeds is the figure to design by.
    Change: XM1/XM2 of badge_gcn 40/0.5 to 80/1 (nf = 8, same W/L, so gm/ID
    and the law stay; sigma(Vt) 1.22 to 0.61 mV). Same draws (the instance
    list is unchanged), schematic: raw_x07_mv sigma 67.4 to 63.4 and 104.6
    to 103.3 mV at tt, 79.9 to 75.8 and 136.6 to 134.6 at ss_cold (seeds 1,
    2); S1's part RMS 72.4 to 56.1 and 81.8 to 64.1 mV at tt, 88.9 to 69.8
    and 108.4 to 88.7 at ss_cold, as estimated (67 to 34 mV of the 119);
    the sigma of ten samples hardly moves, as S2's own part, unchanged,
    carries the largest samples. Costs (schematic, against the same
    command on the unchanged tree): ac at ss_hot bw_min_mhz 181.9 to 175.4
    (pole_s1 434.8 to 416.3 MHz: the pair's Cgd doubles under Miller),
    range 33.09 to 32.92 dB, law 1.016 to 1.007 dB; on the extracted core
    (160.3 MHz in CI) that is about 154 MHz against 150. op at ss_cold,
    10 samples: sat_margin 60.70 mV (unchanged), sat_margin_mismatch
    36.63 mV (36.64 before, the same miss of this draw: OUT's xm2 at
    x = -0.7, code 0, sample 2), mismatch_op 32.87 to 35.66 uA,
    diode_error_mismatch 30.65 to 26.00 %. Kept on branch trimsig (commit
    1949004), not merged: it alone does not meet the row, and it is not
    drawn (the main tree's drawn core must match its schematic); S1's
    steering sources, the largest part left with the pair halved, are
    another change's.

76. **Offset before trim, attempt 2: S2's steering sinks at four times
    their area (dropped, schematic only).** Cause: after note 75, S2's own
    part is the largest left within this work (70 mV RMS over the 20
    samples at tt); of it, by the same estimate, S2's pair 43 mV, its diodes
    37, its sinks XMcp/XMcm 23 (4/0.5 x 9, each carrying 280 uA against the
    diode's 118 uA at x = +0.7), floors and sources under 9. Change, on
    note 75: the sinks and their master XMns in units of 8/1 (same W/L,
    four times the area). Same draws, schematic (`signoff sim
    signoff/badge.toml offset --corner tt --schematic --samples 10`, seeds
    1 and 2, then ss_cold): raw_x07_mv sigma 63.4 to 60.2 and 103.3 to
    98.7 mV at tt, 75.8 to 71.9 and 134.6 to 129.5 at ss_cold; S2's own RMS
    59.6 to 58.7 and 78.9 to 72.8 mV at tt. Costs: ac at ss_hot
    (schematic) pole_s2 470.6 to 434.8 MHz (the sinks' drains on OUT's
    input doubled) and bw_min_mhz 175.4 to 172.4; op at ss_cold, 10
    samples: sat_margin 60.70 mV, sat_margin_mismatch 36.66 mV (the same
    miss as before), mismatch_op 35.66 uA, diode_current_error 9.51 to
    11.46 % (S2's copies' Vds against their master's moved). Dropped: 4 mV
    of S2's own part for 3 MHz of bandwidth, which the extracted core
    (160.3 MHz in CI, about 154 with note 75) cannot spare; note 77 takes
    the sinks' area from their length alone.

77. **Offset before trim, attempt 3: S2's diodes at 2.8 times their area,
    its sinks at twice theirs by length (with note 75, schematic only, not
    drawn; on branch trimsig, not merged; the row is still missed).** Cause: S2's own part, 70 mV RMS
    at tt over the 20 samples, is half its diodes (10/0.3, sigma(Vt)
    3.15 mV) and a third its pair; the pair's area loads S1's node (pole_s1
    416 MHz at ss_hot with note 75). Change, on note 75 on purpose: diodes
    16.7/0.5 (same W/L, so gm within +1..+7 % and the trim's step nearly
    kept; 2.8 times the area), R_LS2 165 to 203 ohm (four 5.73 x 13.3 um)
    for the 26-42 mV that their Vgs lost (gm/ID tables), sinks and their
    master 4/1 (twice the area, gm/ID 0.73 times, drains unchanged, so the
    36 MHz of S2's pole that note 76 spent stays), Rns 1.6 to 2.1 k and Rpf
    3.75 to 3.2 k so that the master and XMpf keep their Vds against the
    sinks' 42 mV more Vgs. Same draws, schematic, seeds 1 and 2 (`signoff
    sim signoff/badge.toml offset --corner tt --schematic --samples 10
    [--seed 2]`, then ss_cold): raw_x07_mv sigma 63.4 to 51.9 and 103.3 to
    86.2 mV at tt, 75.8 to 63.0 and 134.6 to 115.4 at ss_cold (from the
    unchanged tree: 67.4 and 104.6 at tt, 79.9 and 136.6 at ss_cold);
    over the 20 samples 91.3 to 71.5 mV at tt and 115.9 to 93.3 at
    ss_cold, with S1's part 77.3 to 59.1 and S2's own 69.9 to 53.7 mV RMS
    at tt. Costs (schematic, one corner each, against note 75 or the
    unchanged tree as named): ac at ss_hot bw_min_mhz 175.4 to 174.2
    (181.9 unchanged tree), pole_s2 470.6 to 454.3 MHz, range 32.99 dB,
    law 1.016 dB; op at ss_cold, 10 samples: sat_margin 60.70 mV (CTL's,
    unchanged), sat_margin_mismatch 36.63 to 39.31 mV (OUT's xm2 at
    x = -0.7, code 0, sample 2: CM2 there is a little lower), mismatch_op
    35.66 uA, diode_current_error 9.51 to 8.34 %, diode_error_mismatch
    26.0 %, m_s2 0.262 to 0.267; thd at ff_cold thd_end_codes 0.851 to
    0.874 % and thd 0.076 to 0.089 % (unchanged tree to this one);
    trim at ff_cold span_mv 330.0 to 324.4 (dnl 0.015 LSB); op without
    samples, unchanged tree to this one: at ss_hot sat_margin 65.93 to
    66.51 mV (OUT's pair xm2, x = -0.7, code 0) and diode_current_error
    13.06 to 14.03 % (S2's diode at x = +0.7 gets 2.7 % more: the 4/1
    sinks' copy ratio), at ff_cold 14.04 to 12.11 %.
    What is left (same estimate, tt, after notes 75 and 77): S1's steering
    sources 66 mV, S2's pair 42, S1's pair 34, S1's diodes 30, S2's diodes
    22, OUT 16, sinks 12 each: about 96 mV for the whole population
    against 119 before, so about 102 mV at tt and 126 at ss_cold on CI's
    extracted draws (126.0, 156.4 now): the row stays missed at every
    corner. Meeting it needs S1's steering sources (another change's; four
    times their area would bring their 66 to about 45 mV and the whole to
    about 85 mV at tt) and then S2's pair or less gain after S1, each paid
    in bandwidth at ss_hot. Kept with note 75 on branch trimsig (commit
    e30f7cc), not merged in this step: every row checked holds on the
    schematic and the two take the population sigma about a fifth lower,
    but neither is drawn, the row stays missed with them, and the extracted
    core's bandwidth at ss_hot (160.3 MHz in CI) would fall to about
    153 MHz against 150 (estimate from the schematic's 7.7 MHz).

80. **Saturation margin with mismatch, attempt 1: OUT's pair and tails
    wider** (sat_margin_mismatch, kept with note 82). Cause (op bench, CI
    runs of acccf12 and the baseline run of 2c0448b, ss_cold sample 10):
    OUT's tail xmtm at x = +0.7, code 63 sat at Vds 0.107 V over a Vdsat of
    0.060 V, 46.7 mV; the tails sit at CM2 - Vgs(pair), and with mismatch
    both move (samples 4, 8, 9: 49.4-52.2 mV). Change: OUT's pair 120 to
    150 um (Vgs about 10 mV lower) and every device on ibo 1.25 x wider
    (MB0, MNB, MET, the tails 456 to 570 um: the same currents at a lower
    density). OUT's least margin over the 10 samples at ss_cold rose to
    59.6 mV (`signoff sim signoff/badge.toml op --corner ss_cold`), but at tt
    sample 1 the cascode xm3 fell from 57.3 to 40.8 mV (x = +0.7, code 63):
    the cascodes' bias rides on the tails, so their sources rose with them.
    Fixed by note 82. Cost: S2's own pole 400 to 370 MHz and bandwidth
    163.8 to 160.3 MHz at ss_hot (ac bench), THD 0.239 to 0.267 % at ss_hot,
    power 7.938 to 7.960 mW at tt.
81. **Saturation margin with mismatch, attempt 2: CTL's level-shifting
    followers 64 to 80 um (dropped).** With note 80 the least margin was
    CTL's Ib source XMbm at x = +1.0, 49.88 mV (ss_cold sample 1; 51.6-54.0 mV
    in samples 2, 3, 5); its Vsd is vdd - (gnp + Vgs of XMfm). XMfp and XMfm
    went to four fingers of 20 um (drawn; `signoff run signoff/core.toml`
    passed, area 41743 to 42320 um2), and XMbm kept 58.5 mV in sample 1. But
    a new drawing renumbers the extracted core's devices, and so re-draws
    every mismatch sample: in the new draw mismatch_op fell to 22.1 uA
    (ss_cold sample 10, against 30), diode_error_mismatch rose to 47.6 % and
    OUT's cascode xm4 kept 6.5 mV at tt sample 1 (x = +0.7, code 0; before
    note 82). Dropped, as it leaves mismatch_op unmet; the drawing is back
    as it was. The find stands: the rows with samples on the extracted core
    are 10 draws that any change of the drawing replaces, and mismatch_op's
    32.99 uA is one such draw (the lead's list).
82. **Saturation margin with mismatch, attempt 3: OUT's cascode bias
    resistors 21.4 to 19.9 kohm** (kept). Cause: note 80's cascode at tt
    sample 1. RSHP and RSHM 0.69 x 41.1 um lower the cascodes' sources by
    about 15 mV against the tails. OUT's least margin over the 20 samples:
    56.6 mV (xm3, tt sample 1, x = +0.7, code 63), 58.9 mV at ss_cold
    (xmtm, sample 10); the pair keeps 65.7 mV at ss_hot, x = -0.7, code 0
    (nominal, the row's worst there). The row stays at 49.88 mV (CTL's XMbm,
    ss_cold sample 1, x = +1.0: note 81), 0.12 mV short; its fix is in the
    drawn core and re-draws the samples. Checked with the change (sim runs,
    one corner each): thd 0.264 % ss_hot (0.239 before note 80),
    thd_end_codes 0.852 % ff_cold (0.889 before) and 0.482 % ss_hot,
    stability 65.86 deg ss_cold (65.79),
    startup 493.6 ns ss_hot (493.3), power 7.960 mW tt (7.938), trim_span
    330.7 mV ff_cold (318.3), bandwidth 160.3 MHz ss_hot (163.8), gain_range
    33.09 dB ss_hot (33.10), gain_law 1.015 dB ss_hot; stability, startup,
    power, trim and ac ran with note 80 alone (the resistor moves only the
    cascodes' DC level); every op-bench row met at the four corners and
    mismatch_op 32.99 uA (ss_cold sample 8).
83. **Diode current error with mismatch, attempt 1: S1's steering master at
    four times its area (schematic only, dropped).** Cause (op bench, CI
    runs and baseline run; the core's schematic, ss_cold, 10 samples:
    30.65 % in sample 10): at x = +0.7 the diode carries a small difference
    of currents near 255 uA (pair half of the tail against the steering
    copies), so a 1 % error of a copy ratio is 4 % of the diode; both sides
    stray together (sample 10: S1 -30.7/-27.7 %, S2 -19.2/-27.8 %), which
    points at the masters that both sides share: S1's XMfc (4 units) and
    XMps (3 units), S2's XMpf and XMns (3 units each). Change, in a copy of
    the tree on the schematic: XMfc 16 units and XMps 12 (4 Ib(1+x), Rps and
    Rfc four pieces in parallel), XMfd gone (its 3 Ib(1+x) into ls now flows
    in the master, so LS1's current, gnp's load and Voff1 stay as they were).
    `signoff sim signoff/badge.toml op --corner ss_cold --schematic`: 30.65 to
    28.92 % (sample 10; 5 samples over 15 % against 7); S1's share fell
    (-30.7 to -22.9 % there) but its nominal error at x = +0.7 grew from -11.3
    to -14.0 % (the drop resistors no longer set the master's Vsd as they
    did), and S2's -28.9 % now binds. Dropped (not drawn).
84. **Diode current error with mismatch, attempt 2: S2's steering master
    at four times its area too (schematic only, dropped).** On note 83's
    copy: XMpf and XMns 12 units (Rpf and Rns four pieces in parallel), the
    complement XMpg 12 units so that LS2's current stays x-independent
    (8 Ib + 7.5 uA, 300 uA more, so R_LS2's pieces 10.6 to 7.7 um long).
    Same command: 28.92 to 28.08 % (ss_cold sample 10, 5 samples over
    15 %); S2's m side there moved only from -28.9 to -28.1 % while its p
    side is at -14.6 %: what is left is one side's own error (its sources,
    floors and sinks, and the share of the tail that the input pair's
    offset gives it), not a shared master. Meeting the row needs each side's
    copies at several times their area, or a diode current that is not a
    small difference at x = +0.7; neither is drawn. Dropped: 0.5 mW more for
    under 1 % of error. Not reached: a third attempt.
85. **Diode current error with mismatch, attempt 3, and the law at ff_hot:
    S1's steering sources at four times their width (drawn, dropped).**
    Cause: at ff, 1.7 V, 125 C (corner ff_hot) S1's copies XMcp/XMcm
    (9 x 10/0.5 lvt a side) stand at the lvt diode's Vsg, 0.244 V, against a
    Vdsat of 0.315 V at x = +0.7: -70.5 mV of margin, S1's diode error
    +23.9 % there and the law 1.82 dB (`signoff sim signoff/badge.toml op
    --corner ff_hot --samples 0` and `ac --corner ff_hot`, extracted core of
    the branch's start, f2bc4ad); with mismatch the row misses at 29.15 %
    (ss_cold sample 8, seed 1). Change: copies 18 x 20/0.5 a side, master
    XMps 6 x 20/0.5 (four times the width at the same currents), Rps 4.93 to
    1.0 um and Rfc 2.28 to 4.2 um (0.69 wide), chosen by sweeping both on the
    op bench (schematic, `--samples 0 --at` on tt, ss_cold, ff_hot). On the
    schematic (`--schematic`): copies' margin at ff_hot 62.2 mV, S1's diode
    error at x = +0.7 -1.7 % tt, -4.8 % ss_cold, +10.0 % ff_hot (-7.6, -11.3,
    +23.4 before); law at ff_hot 1.82 to 1.36 dB (ac, ff_hot, ss_hot, tt);
    op with samples (tt, ss_cold, seed 1, same draws as before on the
    schematic): diode_error_mismatch 30.65 to 27.90 % (ss_cold sample 10, now
    S2's m side; S1's worst 30.65 to 20.73 %), mismatch_op 32.87 to
    39.66 uA. But pole_s1 at ss_hot fell from 434.8 to 331.6 MHz on the
    schematic, and on the drawn and extracted core (`ac --corner ss_hot`)
    the bandwidth was 147.46 MHz at ss_hot (at least 150; 160.34 before),
    pole_s1 271.2 MHz (344.7). Cost: the copies' drains, 360 um of p+
    diffusion a side against 90. Dropped for the bandwidth row; not
    committed (note 86 is the sizing kept).
86. **Attempt 3, second sizing: the copies at 2.67 times their width
    (kept).** Same cause as note 85. Change: XMcp/XMcm 12 x 20/0.5 a side,
    XMps 4 x 20/0.5, Rps 2.0 um (about 1.5 k) and Rfc 4.2 um (about 2.5 k,
    both 0.69 wide), drawn (layout/badge_core.py: the copies interleaved
    around their master, `. PP MM S PP MM S PP MM` and its mirror image);
    the planted fault layout_rls_folded regenerated on the new script (same
    slip). Figures, before (f2bc4ad, in a copy of the tree) and after, each
    the same command on both:
    - ac, extracted, five corners (`signoff sim signoff/badge.toml ac
      --corner tt,ss_cold,ss_hot,ff_cold,ff_hot`): law_err_db at ff_hot
      1.820 to 1.374 dB (limit 1.5; 1.027 to 1.053 tt, 1.158 to 1.183
      ss_cold, 1.016 to 1.029 ss_hot, 1.013 to 1.046 ff_cold); range_db
      28.12 to 29.23 at ff_hot, 34.08 to 33.55 tt, 33.11 to 32.95 ss_hot;
      bw_min_mhz at ss_hot 160.34 to 153.48 (limit 150), 202.1 to 196.5 tt,
      227.1 to 211.4 ff_hot; pole_s1 at ss_hot 344.7 to 301.9 MHz;
      gd_spread at ss_hot 0.349 to 0.377 ns. On the schematic (`--schematic`,
      ff_hot, ss_hot, tt): law at ff_hot 1.819 to 1.373 dB, bandwidth at
      ss_hot 181.9 to 173.8 MHz, pole_s1 434.8 to 370.8 MHz.
    - op nominal, extracted, five corners (`op --corner
      tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0`): at ff_hot
      min_sat_margin_mv -70.5 to 26.0 (the copies now keep 32.0 mV at
      x = +0.7, Vdsat 0.206 V; what binds is S2's pair xm1 at x = -0.7,
      code 0, 26.0 mV, 24.6 mV before, hidden under the copies' -70.5 mV
      and the master's -26.3 mV), diode_err_pct 23.86 to 15.13 % (now
      S2's p side at x = +0.7; it was 15.29 % before as well,
      under S1's 23.86), diode_min_ua 80.5 to 71.9; S1's diode error at
      x = +0.7 -7.67 to -2.89 % tt, -11.56 to -4.90 % ss_cold, +23.86 to
      +12.94 % ff_hot; the four other corners keep min_sat_margin 60.46 mV
      (ss_cold, both) and diode_err_pct 11.18-13.83 to 9.57-13.05 %.
    - op with samples, extracted (`op --corner tt,ss_cold`, seed 1 and
      `--seed 2`): seed 1 diode_error_mismatch 29.15 to 35.43 % (ss_cold
      sample 5, S2's p side -35.4 %), mismatch_op 32.99 to 32.54 uA,
      sat_margin_mismatch 49.88 to 41.18 mV (OUT's tail xmtm, ss_cold
      sample 10); seed 2 diode_error_mismatch 39.44 to 36.10 %, mismatch_op
      31.06 to 33.80 uA, sat_margin_mismatch 49.55 to 28.81 mV (OUT's pair
      xm2, ss_cold, x = -0.7, code 0). The drawing has 7 more fingers, so
      every sample is dealt new draws (note 74) and these are not the same
      parts; on the schematic, whose draws stay the same, the change moves
      diode_error_mismatch from 30.65 to 27.80 % (S2's m side, ss_cold sample
      10; S1's worst 30.65 to 22.16 %), sat_margin_mismatch from 36.64 to
      36.62 mV and mismatch_op from 32.87 to 39.00 uA (`op --corner
      tt,ss_cold --schematic`).
    - thd, extracted (`thd --corner ff_hot,ss_hot`): thd_pct 0.758 to
      0.743 % at ff_hot and 0.264 to 0.266 % at ss_hot; thd_end_pct 0.970
      to 0.935 % at ff_hot and 0.482 to 0.536 % at ss_hot (limit 1).
    - model, extracted (`model --corner ff_hot`): err_db 0.235 to
      0.279 dB (limit 0.5), the model's own law 1.87 to 1.39 dB.
    - offset design bench, extracted (`offset --corner tt --samples 10`):
      the sigma of raw_x07_mv (the offset before trim at x = +0.7) 126 mV
      before, 82.4 mV after; the drawing deals new draws, so the two sigmas
      are of different parts and do not measure the change.
    - `signoff run signoff/core.toml`: SIGNOFF PASS (DRC, LVS,
      core_gain_range 34.34 dB at ss_hot against 34.50 in the CI run of
      d1aebdc, the fault layout_rls_folded caught at 22.72 dB, ss_cold);
      core_area 41743 to 43225 um2 (the row of S1's diodes and sources
      10 um taller).
    - startup (`startup --corner ss_hot,ss_cold`): settle_ns 492.7 ns
      at ss_hot and 419.2 ns at ss_cold (493.5 and 418.3 ns before, same
      command); power (`power --corner tt`) 7.9586 mW (7.958 in the CI
      run of d1aebdc).
    Costs: bandwidth at ss_hot 160.34 to 153.48 MHz, pole_s1 344.7 to
    301.9 MHz, 1482 um2; the currents are those of before. Not met by the
    change: diode_error_mismatch. S1's own worst on the extracted core went
    from 29.15 to 30.73 % (seed 1) and from 31.65 to 25.96 % (seed 2), S2's
    from 29.05 to 35.43 % and from 39.44 to 36.10 %; on the schematic's
    unchanged draws S1's worst fell from 30.65 to 22.16 %, mostly because
    its nominal error at x = +0.7 moved (-11.3 to -4.7 % at ss_cold). Its
    spread hardly narrowed: in those samples the copies' deviations are
    mostly common to both sides (from the master XMps and its feed XMfc, as
    note 83 found) and about as large as the tail's share (XMt and the
    pair's offset). Also not met: sat_margin at ff_hot (S2's pair, 26.0 mV)
    and diode_current_error at ff_hot (S2, 15.13 %). The
    copies at ff_hot keep 32.0 mV, under the 50 mV of row sat_margin: more
    width costs the bandwidth (note 85). Decision: kept, as the law holds at
    ff_hot and every row that was met stays met on the runs above; the cal,
    recal, trim, stab and comp benches and the crossings were not run on it.
98. **sat_margin and diode_current_error at ff_hot, attempt 1: badge_bias's
    ibc copy at its diode's Vsd (dropped, schematic only).** Cause, from
    the op bench's devices (`signoff sim signoff/badge.toml op --corner
    ff_hot --samples 0`, extracted core of 7a65fa0, and the same with
    `--schematic`, which agrees within 0.3 mV and 0.05 %): sat_margin
    25.99 mV is S2's pair XM1 at x = -0.7, code 0 (Vsd 0.172 V, Vdsat
    0.146 V): at x = -0.7 S2's diodes carry 432 uA at code 0 and CM2 stands
    highest, while CM1 sits at vdd - Voff1 - Vsg of S1's diode at 1.85 I0.
    Under it, hidden, the row also misses at S1's steering sources XMcp/XMcm
    (32.5 mV at x = +0.7, note 86), OUT's pair (40.2 mV) and cascode
    (48.6 mV) at x = -0.7, codes 0 and 63: an S2 change alone cannot meet
    the row. diode_current_error 15.13 % is S2's p side at x = +0.7
    (+15.1 %; +14.8 % at -0.7): the bias chain gives Ib 5.2 % above
    2.5 iref (ibc/iref 1.032, XMpbc at about 1.08 V of Vsd against its
    diode's 0.6 V; CTL's gpf chain 1.019), x reaches only 0.682 at
    Vd = 0.7 V (x = Vd/(Ib Rdeg)), and S2's own copies stand at other Vds
    than their masters (floor units at 0.86 V against XMpt's 0.40 V, +5.6 %;
    sources at 0.70 V against XMpm's 0.36 V at -0.7, +4.8 %). Ib/nominal over
    the corners: 0.947 ss_cold to 1.052 ff_hot, so S2's error at +0.7 spans
    -9.5 % (ss_cold) to +15.1 % (ff_hot). Change: XMpbc's drain through
    20 kohm (two 1 x 29.6 um res_high_po, the chain's own unit) to ibc, so
    that the copy stands near its diode's Vsd (outside the drawn core). Same
    command on the schematic at the five corners (`--corner
    tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 --schematic`): ibc/iref
    0.987-1.018 (1.008-1.032 before); diode_current_error at ff_hot 15.08 to
    13.69 %, but at ss_cold 9.53 to 13.64 % (S2's m side at x = +0.7,
    Ib 0.928 of nominal, x 0.768), and CTL's working half at x = +1.0 at
    ff_hot kept 33.8 mV (M1p; 53.7 before): a lower Ib moves every current
    and x at every corner. sat_margin at ff_hot 25.76 to 30.16 mV (S1's
    sources). Dropped: it moves the whole IP's bias for 1.4 % at one corner
    and loses 20 mV of CTL's margin.
99. **sat_margin and diode_current_error at ff_hot, attempt 2: S2's
    level shift, S1's tracking and S2's two masters (drawn; kept, as part of
    note 100).** Cause as in note 98. Change, all in the drawn core:
    (a) for S2's pair, XMpg (3 units of gpm, Ib(1-x) into LS2) removed,
    since it lifted Voff2 at x = -0.7, where S2's pair has the least Vsd, and
    R_LS2's pieces 10.6 to 10.82 um to keep CM2 at +0.7; XMfd 12 to 16 units
    of gnp and R_LS1 7.4 to 6.68 um, so Voff1 keeps its level at +0.7 and
    falls at -0.7 (CM1 up about 25 mV there); power unchanged at tt (one
    Ib(1+x) more through XMfd, one Ib(1-x) less through XMpg);
    (b) for S2's diode error, Rns 1.6 to 2.6 k (2.28 to 4.4 um), so that
    XMns stands 0.13 V under its copies at x = +0.7 and they sink about 2 %
    more than 3x, and CTL's Rpm 6.3 to 3.8 k (12.24 to 6.95 um), so that
    XMpm's Vsd at x = -0.7 (0.59 V at ff_hot) nears its copies' (0.73 V).
    A drain resistor on S2's floors (4.5 k, schematic) took the error to
    13.97 % but cost 2.5 MHz of bandwidth at ss_hot (`ac --corner ss_hot
    --schematic`, 173.77 to 171.31 MHz; 172.26 at 2.6 k): any cut of S2's
    diode current at x = +0.7 at the hot corners lowers S2's pole, so the
    two masters' drops were preferred (173.26 MHz on the schematic).
    Figures on the extracted core (before: extracted 7a65fa0, or note 86
    where named):
    - op nominal (`op --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples
      0`): sat_margin at ff_hot 25.99 to 32.02 mV (S2's pair 26.0 to
      73.3 mV; what binds now is S1's sources, 32.0 mV, then OUT's pair
      48.2 mV and cascode 61.5 mV at x = -0.7, code 0), 60.46 (ss_cold, CTL,
      unchanged), 72.08 ss_hot, 80.29 tt, 87.80 ff_cold; diode_current_error
      15.13 to 12.94 % at ff_hot (S1's +0.7 now), 8.62 tt, 11.80 ss_cold,
      10.03 ss_hot, 9.76 ff_cold (9.57-13.05 before).
    - ac (`ac --corner tt,ss_cold,ss_hot,ff_cold,ff_hot`): bw_min at ss_hot
      153.48 to 152.93 MHz; law at ff_hot 1.374 to 1.327 dB; range at ff_hot
      29.23 to 28.75 dB, 33.54 tt, 38.07 ss_cold, 32.75 ss_hot, 33.30
      ff_cold; law 1.052 tt, 1.187 ss_cold, 1.015 ss_hot, 1.046 ff_cold.
    - thd (`thd --corner ff_hot,ss_hot`): thd_pct 0.743 to 0.721 % at
      ff_hot, 0.266 to 0.261 % at ss_hot; thd_end_pct 0.935 to 0.913 % and
      0.536 to 0.530 %. trim (`trim --corner ff_hot`): span 303.0 to
      307.1 mV, dnl 0.115 LSB. stab (`stab --corner ff_hot,ss_cold`):
      64.6 and 59.7 deg. startup (same corners): 378.9 and 418.7 ns.
    - op with samples, seed 1 (`op --corner ff_hot,tt,ss_cold`):
      mismatch_op 44.40 uA (ss_cold sample 1), sat_margin_mismatch 35.44 mV
      at ss_cold (S1's XMfc, sample 9) and 7.38 mV at ff_hot (OUT's
      cascode xm3, sample 4, x = -0.7, code 63), diode_error_mismatch
      31.40 % (ss_cold sample 4) and 31.28 % at ff_hot; before, on 7a65fa0's
      draws, 32.54 uA, 41.18 mV and 35.43 % at tt and ss_cold (note 86) and
      61.72 uA, 2.10 mV (S2's pair, sample 7) and 29.88 % at ff_hot (`op
      --corner ff_hot`). The drawing changed, so these are new draws (note
      74).
    - `signoff run signoff/core.toml`: SIGNOFF PASS, core_gain_range
      34.23 dB at ss_hot, the fault layout_rls_folded (regenerated on the
      new script, same slip) caught at 19.29 dB (ss_cold), core_area 43225
      to 43507 um2.
    The row sat_margin stays missed at ff_hot on S1's sources; note 100
    takes it. Not run on this step alone: model (its run overlapped the next
    step's edit, so its figure is void), cal, power, seed 2.
100. **sat_margin at ff_hot, attempt 3: S1's diodes on a resistor under
    their steering sources, stronger tracking of Voff1, OUT's cascode bias
    resistors 20.4 k (drawn; kept).** Cause, after note 99 (`op --corner
    ff_hot --samples 0`, extracted): S1's steering sources XMcp/XMcm keep
    32.0 mV at x = +0.7, their Vsd the lvt diode's Vsg (0.237 V) against a
    Vdsat of 0.21 V; more width costs S1's pole (notes 85, 86), and 0.35 um
    copies (schematic) left them at -8.8 mV (the master at -32.9 mV). Then
    OUT's pair, 48.2 mV at x = -0.7, code 0. Change, on note 99:
    (a) S1's diodes stand on lsd, Rd below ls (res_high_po 5.73 x 1.6 um,
    about 160 ohm), which carries only their current 2 I0(1-x+f): the
    sources' Vsd gains 20-22 mV at x = +0.7 and 95 mV at -0.7, and no
    differential current flows in Rd. Rd alone (schematic) took the sources
    to 50.7 mV but S2's pair to -8.1 mV at -0.7, as CM1 falls by Rd's drop
    there; so (b) XMfd 16 to 38 units of gnp (9.5 Ib(1+x)) and R_LS1 6.68 to
    4.39 um (about 300 ohm): Voff1 0.29 V at -0.7 and 0.54 V at +0.7 at
    ff_hot (0.36 and 0.52 before), CM1 kept at -0.7; (c) OUT's RSHP/RSHM
    41.1 to 42.2 um (19.9 to 20.4 k, schematic block), 5 mV more Vds for
    OUT's pair and 5 mV less for its cascodes (a 60 um cascode instead cost
    3.5 mV of the pair and 0.65 MHz at ss_hot, schematic). Layout: Rd beside
    R_LS1, 22 of XMfd's fingers at the ends of the S1-pair row, where the
    row had room. Figures on the extracted core, each command on this tree;
    before: extracted 7a65fa0 (runs of the same command in a copy), or CI
    of fd099e4 and note 86 where named:
    - op nominal (`signoff sim signoff/badge.toml op --corner
      tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0`): sat_margin 25.99 to
      52.39 mV at ff_hot (OUT's pair xm2, x = -0.7, code 0; S1's sources
      54.3 mV, OUT's cascodes 56.5 mV, S2's pair 57.0 mV),
      60.46 mV at ss_cold (CTL's XMbm at x = +1.0, unchanged), 73.13 ss_hot,
      80.29 tt, 87.80 ff_cold; diode_current_error 15.13 to 12.85 % at
      ff_hot (S2's p side at +0.7), 8.65 tt, 10.65 ss_cold, 10.06 ss_hot,
      9.40 ff_cold (9.57-13.05 before); diode_floor 45.69 uA (ss_hot; 46.94
      in CI); m_s2 0.263 (ss_cold; 0.262).
    - ac (`ac --corner tt,ss_cold,ss_hot,ff_cold,ff_hot`): bw_min 153.48
      to 152.22 MHz at ss_hot (pole_s1 301.9 to 295.0 MHz), 196.5 to 194.9
      tt, 211.4 to 206.1 ff_hot; law 1.374 to 1.314 dB at ff_hot, 1.064 tt,
      1.107 ss_cold, 1.028 ss_hot, 1.056 ff_cold; range 29.23 to 29.24 dB
      at ff_hot, 33.52 tt, 37.52 ss_cold, 32.72 ss_hot, 33.30 ff_cold;
      gd_spread 0.382 ns at ss_hot (0.377).
    - thd (`thd --corner ff_hot,ss_hot`): thd_pct 0.743 to 0.676 % at
      ff_hot, 0.266 to 0.254 % at ss_hot; thd_end_pct 0.935 to 0.751 % and
      0.536 to 0.572 %.
    - trim (`trim --corner ff_hot`): span 303.0 to 303.75 mV, dnl 0.116 LSB.
    - stab (`stab --corner ff_hot,ss_cold,ff_cold`): 64.66 to 63.93 deg at
      ff_hot, 59.77 to 58.40 at ss_cold, 58.06 at ff_cold (59.39 in CI);
      CTL's gnp loop, with 22 more gates, 72.3 to 66.4 deg at ff_hot.
    - startup (`startup --corner ff_hot,ss_cold,ss_hot`): 379.3 to
      379.3 ns, 419.1 to 418.9 ns, 493.2 ns at ss_hot (492.7 in CI).
    - power (`power --corner tt`): 7.959 to 8.489 mW (limit 9; the plan's
      ceiling of 8 mW is passed): XMfd's 5.5 Ib(1+x) more.
    - model (`model --corner ff_hot`): err_db 0.279 to 0.168 dB.
    - cal (`cal --corner tt`, 10 samples): offset 0.23-10.36 mV (0.94-15.59
      in CI), cal_time 1.576 us, trim_span_sigma 51.2 mV at tt (82.4 in
      CI; new draws).
    - `signoff run signoff/core.toml`: SIGNOFF PASS (DRC, LVS,
      core_gain_range 34.22 dB at ss_hot, the fault layout_rls_folded,
      regenerated on the new script with the same slip, caught at
      -0.43 dB at ss_cold); core_area 43225 to 44405 um2.
    - op with samples (`op --corner ff_hot,tt,ss_cold`, seed 1 and
      `--seed 2`; before: note 86 for tt and ss_cold, the same command in a
      copy of 7a65fa0 for ff_hot): mismatch_op 35.72 uA (tt sample 2) and
      41.00 uA (seed 2), against 32.54 and 33.80; at ff_hot 55.32 and
      59.83 uA (61.72 and 65.02). sat_margin_mismatch at tt and ss_cold
      49.19 mV (CTL's XMbm at x = +1.0, ss_cold sample 1) and 26.77 mV
      (seed 2: S1's XMfc at x = +0.7, code 0, ss_cold sample 4), against
      41.18 and 28.81; at ff_hot 25.85 mV (CTL's M1p at x = +1.0, sample 3)
      and 17.99 mV (OUT's cascode xm4 at x = -0.7, code 0, sample 8),
      against 2.10 and -23.30 mV (S2's pair). diode_error_mismatch at tt and
      ss_cold 31.20 % (ss_cold sample 2) and 29.53 % (seed 2), against
      35.43 and 36.10; at ff_hot 28.45 and 31.22 %, against 29.88 and
      32.20. The drawing changed, so each set is a new draw (note 74); the
      two rows stay missed. Against the former draws two figures are worse:
      sat_margin_mismatch on seed 2 at tt and ss_cold by 2 mV (S1's XMfc,
      a device this change left alone) and mismatch_op at ff_hot by 5-6 uA
      (still 25 uA over its row).
    Costs: 0.53 mW at tt, 1.3 MHz at ss_hot (152.22 against 150), 1180 um2,
    1.3 deg of the least phase margin (59.39 to 58.06 deg, ff_cold). Decision: kept: both rows are met at
    the five corners, and every row that was met on the runs above stays
    met; the rows with samples are new draws and stay missed.

106. **mismatch_op_3sigma, attempt 1: S1's floor f from 0.15 to 0.2
    (dropped).** Cause: the diode floor with mismatch is S1's (s1_p08, x =
    +0.8) in every sample, about I0(0.2 + f) less the spread of a small
    difference of large copies; with the row with statistic "3sigma" (fourth
    review, H3) the CI run of 7a65fa0's samples gave a mean less 3 sigma of
    25.65 uA at ss_cold (43.07 +- 5.81 uA) against 30. Change: S1's floor
    sinks XMfp/XMfm 9 to 12 units of gnf (30 uA a side), drawn as a row of
    12 + 12 fingers in common centroid; opcheck.py's f for S1 with it. On
    the schematic before the fifth-corner repairs (`op --corner ss_cold,tt
    --schematic`, same draws): 29.35 to 35.48 uA at ss_cold, 32.34 to 38.53
    at tt; diode_error_mismatch 27.80 to 32.74 %; `ac --schematic` at tt,
    ss_hot, ff_hot: range 29.26 to 29.23 dB, law 1.373 to 1.382 dB, bandwidth
    173.8 to 176.6 MHz. Drawn on the tree of notes 98-100 and the gpt port
    pair (commit c897263 with the change, extracted, new draws): `op` at
    five corners: sat_margin at ff_hot 52.39 to 47.60 mV (S2's pair at x =
    -0.7, code 0: the larger diode and level-shift currents lower CM1 by
    about 7 mV); the floor's mean less 3 sigma (`op` with samples at five
    corners, each tree on its own draws) 32.90, 26.59, 32.12, 33.73 and
    54.47 uA at tt, ss_cold, ss_hot, ff_cold and ff_hot with it, against
    29.22, 29.94, 29.07, 29.16 and 50.77 uA without: the least fell, as the
    new draws widened the spread at ss_cold (9.54 against 6.56 uA); `ac` at five
    corners: law 1.314 to 1.395 dB (ff_cold), bandwidth 152.2 to 155.1 MHz at
    ss_hot; core area 44,647 to 45,470 um2. Decision: dropped: it costs the
    nominal sat_margin row at ff_hot, which notes 98-100 had just met, and
    0.08 dB of law margin, and on the drawn core's new draws its least
    3-sigma floor came out lower, not higher.
## The benches' cost (review G6)

90. **The trim bench as one dc sweep gained 3 %, not the factor hoped
    (kept).** The 64 codes as one `dc` sweep of a code source that six
    B-sources decode gave every offset identical to the digit (tt), but the
    CPU time at tt fell only from 103 s to 100 s (`signoff sim trim --corner
    tt`, before and after). Cause: under the sign-off's `ngbehavior=hsa`
    every sweep point fails its Newton iterations from the last point's
    solution and falls back to dynamic gmin stepping, even a point whose
    inputs did not change (scratch runs of the bench's deck with the
    sign-off's start-up file: four points of one code, four gmin steppings;
    without hsa the same points converged directly). itl2 = 400 and
    noopiter did not help. Kept for the 64 reloads that it saves; the cause
    is open, and it bears on every bench made of operating points (op,
    model, ac, trim).
91. **The thd bench's judged transient at 0.1 ns steps moved THD (dropped).**
    At 0.1 ns in place of 0.05 ns the CPU time at tt fell from 124 s to 87 s,
    but thd_end_pct rose from 0.641338 to 0.641474 % and thd_pct from
    0.0896326 to 0.0896498 %, 2.4e-4 of themselves, against 5e-5 for the
    shorter settling alone (tt, `--at` runs of a scratch copy of the deck's
    steps). The judged transient keeps 0.05 ns; the first one, which only
    sets the amplitude, runs at 0.2 ns (its amplitude the same to 1e-5).
92. **The comparator bench's ramp at 0.5 ns steps flipped a marginal
    decision (dropped).** comp.sp's first transient with steps of at most
    0.5 ns (0.1 ns, the default, before) cut the CPU time by a third and left
    tt's two samples unmoved, but at ss_cold sample 10, whose trip point lay
    on a decision's edge (t_dec_ramp_ns 1.148), the offset moved one step,
    -0.106 to -0.606 mV, and comp_offset_sigma from 1.2247 to 1.2349 mV
    (`signoff sim comp --corner ss_cold`, against the baseline run's
    samples). The ramp keeps 0.1 ns steps.
93. **The cal bench's cost: solver settings that did not pay (dropped).**
    Scratch runs of the cal deck of tt sample 1 (sign-off run of 2c0448b),
    one core each, against the kept 2e-3 and 5 ns (33-35 s, every figure
    equal): KLU (`.option klu`) stalled in gmin stepping at the operating
    point and did not finish in the time the others took; method=gear 66 s
    against 47 s at the same 1e-3 and 2 ns; trtol=20 the same 3566 points
    and 40 s against 35 s; chgtol=1e-13 a third fewer points but 32 s,
    within the machine's spread; 1 ns clock edges in place of
    0.2 ns 67 s against 52 s for the same deck at the same load (more steps
    across the slower edges, done_us 0.4 ns later). The device loads take
    about 65 % of the time (`.option acct`: 7.8 of 11.6 s to 1 us), with
    about 85 of a clock cycle's 110 points at its two edges, where the
    StrongARM decides and resets: the clocked 1.5 us, not the settling,
    sets the cost. Kept: the deck's reltol 2e-3 and a largest step of 20 ns
    (README, review G6).
94. **The comparator clocked on the search's decision edges alone (kept).**
    Cause: badge_comp evaluated on every clock edge while cal was high, the
    wait's 16 cycles and each step's first edge too, whose decisions the
    logic never reads; in cal tt sample 1 46 % of the run's time points fell
    in the wait (review H4). Change: the logic gives a comparator clock
    enable, cmpen, high from the falling clk edge before each step's
    decision edge to the falling edge after it (a falling-edge copy of
    `decide`, so it changes only while clk is low and clk AND cmpen is one
    whole phase), a new internal port of badge to badge_comp's own input
    inverter in place of cal; cal still opens the input switches for the
    whole calibration. What it gave (`signoff sim signoff/badge.toml cal
    --corner tt -j 2`, schematic leaf blocks and extracted core, 10 samples
    of each of the three cases, before on the branch's start and after):
    summed time 945 s to 596 s for the 30 runs (scripts/sim_time.py),
    time points a run 3435 to 2472 (main case, mean of 10), 3570 to 2595
    (25 MHz), 3156 to 2193 (-5 mV); at ss_cold (same command, --corner
    ss_cold) 1239 s to 678 s, 3427 to 2475 points. done_us equal to
    1e-5 us in every run; offset_raw_mv moved by 0.005-0.06 mV at tt and up
    to 0.08 mV at ss_cold (the wait's output no longer carries the
    kickback of a decision a cycle); where the code is the same, offset_mv,
    offset_x0_mv and offset_xm07_mv are equal to their printed digits and
    offset_in_mv within 0.005 mV at tt, 0.012 mV at ss_cold. Four samples took a code one LSB apart, each a decision
    within 3.4 mV of its trip point: tt 25 MHz sample 4 (40 to 41, offset
    13.56 to 1.83 mV, now the same code as its 20 MHz run); ss_cold 25 MHz
    sample 3 (15 to 16, 18.60 to 8.13 mV, as its 20 MHz run); ss_cold sample
    6 (9 to 10, 10.23 to 0.56 mV) and sample 9 (48 to 47, 3.34 to 7.37 mV),
    both the same in their -5 mV runs. Cause of the moves: the comparator's
    gates load the RC prefilter (tau 7 ns in reset, 14 ns while it
    evaluates), so a decision at the step's first edge slowed the filter's
    settling on the new trial code and left part of the previous code's
    output at the decision edge; in a scratch copy of the tt 25 MHz sample
    4 deck with the filter's nodes saved, the filtered difference less the
    output at the LSB decision was 0.43 mV before and 0.15 mV after, and
    sample 9 at ss_cold now clears a bit whose output is +3.34 mV, as the
    search's rule asks. Rows at tt: offset 13.436 mV (equal),
    offset_25mhz 13.556 to 13.436 mV, offset_negative_dc 13.436 (equal),
    cal_time 1.57582 us (equal); at ss_cold offset 10.231 to 8.127 mV,
    offset_25mhz 18.598 to 10.231 mV, offset_negative_dc 10.231 to
    8.127 mV. recal at tt and ss_hot (`signoff sim signoff/badge.toml
    recal --corner tt,ss_hot`, before and after): the same codes, every
    offset within 1e-4 mV (recal_offset 5.40804 to 5.40795 mV at tt),
    force_steps 0.0558871 to 0.0559003 LSB, 92.7 s to 76.4 s for the 2
    runs; comp at tt: its 11 figures equal (comp_offset_sigma 1.286684 mV,
    comp_delay 0.8912 ns); logic bench: 0 failures and 0 unknown outputs
    (42 cases around the model, 50995 checks in Icarus, both now judging
    cmpen), and the planted logic_decision_inverted fault, regenerated on
    the new RTL, gives 4899 failures there; flow (`signoff sim
    signoff/badge.toml flow`): no violation, slack 0.158 ns (0.157 ns in
    the README's run; the least slack is a fast-corner hold path that
    cmpen does not touch). Costs: one falling-edge flop (sky130_fd_sc_hd__dfrtn_1 in the
    flow), one port more on badge and the logic, and a comparator that
    cannot be clocked free-running from the IP (the comp bench ties cmpen
    high). Kept.
95. **The recal bench's largest step from 5 ns to 20 ns, as the cal
    bench's (dropped).** With the comparator clocked on decision edges
    alone (note 94), `tran 2n 4.05u 0 20n` in place of `tran 1n 4.05u 0
    5n` (`signoff sim signoff/badge.toml recal --corner tt,ss_hot`, against
    the same command with 5 ns): time points 4484 to 4188 at tt and 4106 to
    3891 at ss_hot (5-7 % fewer), every code and row alike, offsets within
    2e-4 mV (recal_offset 5.40795 to 5.40785 mV at tt, force_steps 0.0559003
    to 0.0558996 LSB), but the summed time was 87.8 s for the two runs
    against 76.4 s with 5 ns: no gain that the shared machine's spread
    does not hide. Cause: most of the run's points sit at the clock's edges
    and the decisions, where ngspice takes its own short steps whatever the
    limit. Dropped: the deck keeps 5 ns.
97. **The kit's compatibility mode off, for the operating points' cost
    (dropped).** The fourth review (H2) allows `unset ngbehavior` and
    `set wnflag=1` in the configuration's spice.init only if every bench at tt
    gives the same figures both ways. Test: every bench that a row reads (ac,
    thd, cal, power, stab, startup, trim, comp, op, model, recal, bias) at tt
    with two mismatch samples, once as configured and once from a scratch
    configuration that includes signoff/badge.toml and adds the two lines
    (`signoff sim ... --corner tt --samples 2 -j 1`, both at once, on
    commit a3f2d14). Of the 151 figures that the nominal runs print as
    name = number, those of ac, op, trim, power and recal came out equal to
    their digits; startup's settle times moved by up to 1.1 ns (settle_ns
    389.785 to 389.943 ns), THD by 5e-5 of itself, stab and model by under
    2e-6. The mismatch samples did not agree at all: without hsa the same seeds deal other draws (cal tt sample 2:
    offset_raw_signed_mv 90.58 mV against -38.42 mV; sample 1's code 17
    against 3 at 25 MHz; recal sample 2 out24_mv 2.11 against -128.1 mV).
    The rows with samples would then be judged on new draws, which the
    review's condition excludes, and the summed time of the twelve benches was
    not less under the same load (4776 s against 3643 s, scripts/sim_time.py
    on the two folders; the runs shared the machine with three helpers'
    runs). Dropped: signoff's start-up file stays as the kit's.
103. **The cal bench's cost, third round: chgtol 1e-13 and shorter windows
    (dropped).** Cause: the new rows offset_recal_x0 and offset_recal_xm07
    (bench recalx, 20 whole-IP runs of 5.13 us) had to be paid for out of the
    cal bench. Scratch copies of the cal deck of tt sample 1 (the sign-off
    run of 7a65fa0, one core each; 2457 time points as it stands): ngspice
    forces trtol to 1 whenever the deck has XSPICE A devices (its log says
    "Reducing trtol to 1 for xspice 'A' devices"; that is why trtol=20 changed
    nothing in note 93), and `set xtrtol=7` undoes that: 1887 points, but the
    code went 26 to 27, offset_mv 8.214 to 3.824 mV and done_us 0.02 ns later;
    `.options bypass=1`: 2604 points and offset_raw_mv 64.635 to 64.592 mV;
    chgtol 3e-14, 5e-14 and 1e-13 (default 1e-14): 2223, 1987 and 1895
    points, every figure within 1e-4 mV but offset_in_mv 186.144, 186.365 and
    185.913 against 186.042 mV. Change tried on the whole bench: chgtol 1e-13,
    the main case's reading windows halved (2.15-2.25, 2.35-2.45 and
    2.55-2.65 us, to 2.65 us), and in the second review's cases the source's
    difference removed at 1.75 us (0.1 us + 33 clock periods, 1.42 us at
    25 MHz, in a first run) so that they end 0.3 us after it. What it gave
    (`signoff sim signoff/badge.toml cal --corner tt`, then `--corner
    ss_cold`, against the CI run of 7a65fa0): at tt every code alike,
    done_us within 0.02 ns, offset_x0_mv and offset_xm07_mv within 1.6e-4 mV,
    offset_mv within 0.0101 mV (-5 mV case, sample 3: the reading 74 ns after
    cal_done lies on a settling tail; at 1.42 us the 25 MHz case moved 0.0148
    and 0.0121 mV, samples 2 and 5), offset_in_mv by up to 0.437 mV; at
    ss_cold each of the 20 runs took another code, one or two LSB apart, and row
    offset read 30.58 mV at sample 10 against 5.78 mV (limit 25): the looser
    charge tolerance lets the StrongARM's latch, whose nodes hold a few fC,
    decide on a coarser time grid. Costs: none met. Decision: dropped, every
    part of it; the clock stopped once calibrated (note 105) took its place.
104. **The clock source's edges (dropped).** Cause: each idle clock cycle
    cost about 34 time points (the wait and every cycle after cal_done; in
    cal tt sample 1, 782 and 792 of the 2457 points lay within 1 ns after a
    rising and a falling edge), because ngspice cuts its step at each corner
    of the pulse's 0.2 ns ramp to a tenth of the ramp or of the last step and
    doubles it back to 20 ns. What the IP's clk pin sees: the source's edge
    as it is, since the pin is the gate of badge_comp's input inverter
    (0.42/0.15 and 0.84/0.15 um, about 2 fF) behind 50 ohm, a time constant
    near 0.1 ps. Change (scratch copies of the deck of cal tt sample 1, the
    pulse's start moved so that its 50 % crossings stay where they were):
    0.5 ns edges gave 2392 points, 1 ns edges 2307 (3 and 6 % fewer), every
    figure within 1e-4 mV but offset_in_mv (186.118 and 185.979 against
    186.042), done_us 0.02 ns later with 1 ns; a clock with no corners (a
    B-source, tanh of a sine, 0.16 ns from 10 to 90 %) gave 1071 points, but
    the logic's Icarus shim reported time reversals (ngspice rejected steps
    after the input bridge had passed an edge to Icarus), done_us came 4.75 ns
    late, and the code was 29 against 26. Decision: dropped; the architecture's
    port table keeps 0.2 ns edges through 50 ohm, and the logic needs its edges
    at breakpoints.
105. **The clock stopped once calibrated (kept).** Cause: as note 104. After
    cal_done the cal deck read only offsets, but its clock ran to the end
    (2.75 us, 2.35 us in the second review's cases): 14 idle cycles at 20 MHz
    after the source's tone was gone at 2.05 us. Change: the clock source
    (a pulse, as before) gives 41 pulses at 20 MHz, 51 at 25 MHz, then rests
    low from its last falling edge at or before 2.05 us, once cal_done has risen
    (1.676 and 1.381 us) and the tone that offset_in_mv reads has ended, as a
    chip may gate its calibration clock once calibrated; nothing else of the
    deck changed. Stopping it at cal_done and two cycles was tried first
    (tt sample 1): 1919 points, every offset within 5e-4 mV, but offset_in_mv
    185.03 against 186.042 mV, since the tone's 3 MHz response then sat on
    20 ns steps alone. What it gave (`signoff sim signoff/badge.toml cal
    --corner tt`, and `--corner ss_cold`, against the CI run of 7a65fa0):
    every code alike, done_us and offset_in_mv equal to their digits,
    offset_raw_mv equal, offset_mv within 1e-4 mV, offset_x0_mv and
    offset_xm07_mv within 0.0018 mV (ss_cold sample 5), over the 30 runs at tt
    and the 20 at ss_cold that the CI run holds; the 10 runs at 25 MHz at
    ss_cold, which that run does not hold, against the present deck run beside
    them (scratch copies of the same decks): codes alike, figures within
    0.00015 mV. Time, each of the 30 tt decks run at once with the present
    deck, one core each (user CPU seconds, scratch copies, same draws): 611.1 s
    to 552.7 s (-9.5 %); main case 211.8 to 180.5 s, time points 2468 to 2084
    a run (means of 10); 25 MHz 210.4 to 200.3 s, 2572 to 2353 points; -5 mV
    188.8 to 171.9 s, 2195 to 2040 points; the 10 ss_cold runs at 25 MHz 214.1
    to 200.0 s. The signoff sim runs themselves summed 661.6 s (tt) and
    710.5 s (ss_cold) on a machine shared with three other helpers' runs, so
    they do not compare with the CI run's 629.2 s at tt. On the CI run of
    7a65fa0, whose cal bench summed 2421.5 s, about 9-11 % is 230-270 s; the
    recalx bench's 20 runs add 800.2 s (`signoff sim signoff/badge.toml recalx
    --corner tt,ss_cold -j 2`, scripts/sim_time.py), so the new rows are not
    paid for by this alone (about +550 s). The idle clock
    does not reach the output (the comparator rests while cmpen is low): the
    offsets read after 2.05 us are within 0.0018 mV of those read with it
    running, and the recal and recalx
    benches keep the clock running throughout. Costs: none found.
    Decision: kept.
107. **The stab bench's transient at steps of at most 0.2 ns (kept).** Once
    S2's tail-replica loop was probed in AC through its port pair (review H6),
    the stab bench's transient only carries CTL's steps and v12's, and it was
    still 90 % of the bench's time at a largest step of 0.05 ns (81 s of 90 s,
    tt). Change: a largest step of 0.2 ns; ngspice's truncation error still
    takes short steps at the 0.2 ns edges and on any ringing. Runs:
    `signoff sim signoff/badge.toml stab --corner tt,ss_cold` on commit
    0e099ea with each step (scratch branch), and ss_hot, ff_cold and ff_hot at
    0.2 ns against the helper's runs of the same tree at 0.05 ns. Every
    margin within 0.08 deg (the most, ff_cold's gnp: overshoot 0.759 to
    0.790 %, 71.466 to 71.391 deg; tt and ss_cold within 0.003 deg); the AC
    margins are not touched (pm_min_deg 65.819 deg at ss_cold, CMFB, both
    ways). Time: 204.9 s to 65.4 s for the two runs at tt and ss_cold
    (scripts/sim_time.py). Decision: kept; the planted fault out_cmfb_cap
    is judged on the AC loop and reruns this bench, so it gains alike.

## The law's window, CTL's follower loops, power over x and the trim at a crossing

108. **The trim's span at ff, 1.7 V, 125 C with high poly (kept, second
    try).** Cause: the span follows iref, a bandgap over the same poly, and
    the LSB at the output falls with it (S2's diode gm and OUT's gain do not
    fall as far), so with fast devices at heat and high poly the smaller side
    from code 32 was 290.9 mV against the 300 mV row (`signoff sim
    crossings/crossings.toml trim --corner ff_hot_polyhigh`, the crossing
    that make crossings now holds; 303.75 mV at ff_hot with low poly, CI run
    of 6069360). First try, dropped: the DAC's units at 0.92 of the
    reference (0.5/8.7 sources, 0.5/17.4 sinks): 310.6 mV at the crossing,
    323.9-369.9 mV at the five corners, DNL 0.132 LSB at most, thd_end_codes
    0.854 % at ff_cold; but at the end codes with x = -0.7 the output
    stands a full span off, and OUT's pair and cascodes lost margin at
    ff_hot: sat_margin 50.12 mV (52.39 before), sat_margin_mismatch 21.59 mV
    against 25.85 and sat_margin_3sigma 10.19 mV against 11.93 (`signoff sim
    signoff/badge.toml op --corner tt,ss_cold,ss_hot,ff_cold,ff_hot`, same
    draws: the trim is a schematic), misses on the pending list worsened by
    more than a tenth. Second try, kept: 0.90 of the reference (0.5/8.89,
    0.5/17.78): 304.1 mV at the crossing, 317.2-362.0 mV at the five
    corners (ff_hot the least), DNL 0.127 LSB at most (ff_hot),
    thd_end_codes 0.836 % at ff_cold, THD at mid-code unchanged; at ff_hot
    sat_margin 50.87 mV, sat_margin_mismatch 23.40 mV (9.5 % under 25.85)
    and sat_margin_3sigma 11.27 mV (5.6 % under 11.93) (`signoff sim
    signoff/badge.toml trim thd --corner` the five, `op --corner ff_hot`,
    on the tree of this note). Cost: the crossing is met with 4 mV to
    spare, and OUT's end-code margin at ff_hot is thinner by 1.5 mV.
110. **CTL's follower loops under 45 deg, attempt 1: Ccp and Ccm from
    17 x 17 to 28.5 x 17 um (kept).** Cause: the stab bench's loop gain by
    double injection between the core's ports dm and dmg (M1m's drain with
    Ccm; the gates of the level-shifting follower XMfm) gave 40.72 deg at
    ff_cold for the m side at x = +0.7 (crossover 155 MHz), 43.57-46.10 deg
    at the other corners and 43.86 deg at ss_polylow (`signoff sim
    signoff/badge.toml stab --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 3`
    and `signoff sim crossings/crossings.toml stab --corner
    ss_polylow,ff_polyhigh,ss_cold_polylow,ff_hot_polyhigh -j 3` on commit
    c91a76a); the step of 20 mV on ctlp that the bench read before gave
    67.5 deg at tt, where the loop gain has 43.6. gnp carries the gates of
    74 units at x = +0.7, so the follower's pole on it lies near the
    crossover that Ccm sets on dm. Scratch runs on copies of that commit's
    extracted ff_cold deck, the MIMs edited in its netlist, the m side at
    x = +0.7 alone: both MIMs 19 x 19 um 43.9 deg, 20 x 20 45.4, 22 x 22
    48.5, 24 x 24 51.6; a res_high_po in series with each 17 x 17 MIM
    (5.73 x 8 um, about 0.5 kohm; 5.73 x 16 um, about 1 kohm) 48.4 and
    53.8 deg; Ccp alone at 8 x 8 um lifted the m side to 51.7 deg, since the
    two loops share sm and sp through Rdeg. Change: both MIMs at the area of
    22 x 22 um (0.98 pF) drawn 28.5 x 17 um, so that their row keeps its
    height (22 x 22 moved every row above it and reordered the extracted
    devices), Ccp left of M1's pockets and Ccm right of them; the core's
    area 44044 um2 (45131 with the two 17 x 17 MIMs side by side). No new
    device, so the resistor's poly corner does not enter, and no current.
    Runs on this change's tree, extracted core: stab at the five corners
    (same command), pm_min_deg 52.206 tt, 54.282 ss_cold, 54.836 ss_hot,
    48.867 ff_cold, 51.935 ff_hot, each the m side at x = +0.7 (crossover
    121.2 MHz at ff_cold); the p side at x = -0.7 55.0-60.2 deg, both sides
    at x = 0 59.1-70.1 deg, cmfb and gpt within 0.14 deg of before; the
    crossed-poly cases 52.196 ss_polylow, 52.758 ff_polyhigh, 56.820
    ss_cold_polylow, 53.880 ff_hot_polyhigh; with --schematic 48.813 deg at
    ff_cold and 53.228 at tt. startup at the five corners 493.75 ns worst
    (ss_hot; 390.14 at tt); ac at tt, ss_hot and ff_hot: range 29.236 dB,
    law 1.5941 dB at ff_hot (1.3721 at tt), bandwidth 152.21 MHz at
    ss_hot, as before; op: every nominal row equal to its digits
    (sat_margin 52.3925 mV at ff_hot, diode_current_error 12.8517 %);
    `signoff run signoff/core.toml -j 3`: SIGNOFF PASS, the folded-resistor
    fault caught (-0.43 dB at ss_cold); the planted out_cmfb_cap applied to
    the tree: stability 41.29 deg at tt (the CMFB loop). Draws: the
    extracted netlist keeps its 480 devices in order but for the two MIMs
    (Ccm from place 300 to 326; a MIM takes one mismatch draw), so the 25
    devices between, S1's pair and sinks among them, take their
    neighbour's draw; no placement of the MIMs tried (about 60 x positions
    and widths) kept the order, Magic's order moving at random with them. op at
    the five corners, seed 1 and seed 2: sat_margin_mismatch 25.85 to
    9.39 mV and 17.99 to 13.31 mV, diode_error_mismatch 35.74 to 38.91 %
    and 32.10 to 30.28 %, mismatch_op_3sigma 29.07 to 22.75 uA and 26.62 to
    22.53, sat_margin_3sigma 11.93 to -3.87 mV and 3.25 to -0.21,
    mismatch_op 33.96 to 32.43 uA (met); cal at the five corners: offset
    13.65 mV, trim_span_sigma 70.99 mV (ss_cold), offset_x0 70.53 mV and
    offset_xm07 77.20 mV (68.36 and 72.81 before); recalx 11.08 and
    11.71 mV. The op bench on the schematic, whose device order the change
    does not move, at ff_hot and ff_cold with samples (`signoff sim
    signoff/badge.toml op --corner ff_hot,ff_cold --schematic -j 3`, on
    commit c91a76a and on this change) gives every row equal to its digits
    both ways (sat_margin_mismatch 17.2674 mV, diode_error_mismatch
    25.528 %): a capacitor has no bearing on the operating point, and the
    rows with samples moved with the deal alone (mismatch_draws). Costs:
    CTL's loops respond more slowly (the dominant pole on dp and dm at
    about 0.6 times its frequency); no row reads that. Decision: kept.
115. **Power at x = +0.7: S1's level shift fed from vdd by Ib(1-x)
    copies, not drained by Ib(1+x) sinks (drawn; kept).** Cause: the power
    bench at x = -0.7, 0 and +0.7 read 7.863, 8.489 and 9.259 mW at tt
    (limit 9; the lead's commit 4fe3d04). S1's level shift drew 652.5 uA +
    10.5 Ib(1+x) from vdd: XMfd (38 units of gnp, 9.5 Ib(1+x), 0.81 mA at
    x = +0.7) sank the current that makes Voff1 track x through a 321 ohm
    R_LS. Change: XMfd out; XMfi, 13 units of gpm (PMOS 20/0.5, 13/3
    Ib(1-x)), sources into ls from vdd, and R_LS grows to 5.73 x 12.6 um
    (786 ohm at tt), so R_LS carries 652.5 uA + Ib(1+x) less XMfi's current
    and Voff1 still rises with x, while vdd's current into ls is what the
    cell gives out, 652.5 uA + Ib(1+x). 13 units and 12.6 um from
    schematic sweeps at tt (scratch operating points, 11-14 units, 9-13 um)
    for Voff1 at or under its former 0.283 V at x = -0.7 and at or over
    0.542 V at +0.7: 0.274 and 0.545 V. Layout: XMfd's 38 fingers out of
    the NMOS rows; XMfi's 13 fingers in the PMOS 20/0.5 row on vdd (three at
    each end of each half, one at the centre); R_LS in its place in the
    resistor row. The planted fault layout_rls_folded no longer applied;
    folded into four pieces of 3.15 um the new Rls read 25.49 dB of
    core_gain_range at ss_cold (missed, limit 24: not caught), in six of
    2.1 um 13.54 dB; it is regenerated as twelve pieces of 1.05 um, the
    piece length of the former slip (DRC and LVS pass on it, `signoff run
    signoff/core.toml --only lvs,drc` on a patched copy). Figures on the
    extracted core (`signoff sim signoff/badge.toml BENCH --corner
    tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 2` on this change,
    against the README's CI run of 6069360):
    - power (`power --corner tt`): 7.579, 7.525 and 7.588 mW at x = -0.7,
      0 and +0.7 (7.863, 8.489, 9.259); worst 7.588 mW at x = +0.7, also
      under the architecture's ceiling of 8 mW (row power_ceiling).
    - op: sat_margin 52.30 mV at ff_hot (52.39; OUT's pair at x = -0.7,
      code 0); S2's pair at x = -0.7 at ff_hot 56.7 to 67.3 mV (schematic,
      CM1 higher there); XMfi itself 100 mV over Vdsat at ff_hot, 108-142 mV
      elsewhere (x = -0.7, Vsd = Voff1 0.25-0.28 V); diode_current_error
      13.00 % (12.85), diode_floor 46.09 uA (45.69), m_s2 0.2629 (0.2629).
    - ac: law 1.615 dB at ff_hot (1.594 on the lead's benches), 1.328 tt,
      1.433 ss_cold, 1.391 ss_hot, 1.398 ff_cold; range 29.12 dB at ff_hot
      (29.24); bandwidth 152.49 MHz at ss_hot (152.22); gd_spread 0.378 ns.
    - thd 0.674 % at ff_hot (0.676), thd_end_codes 0.800 % at ff_cold
      (0.799); trim_span 302.59 mV at ff_hot (303.75), dnl 0.116 LSB;
      startup 492.5 ns at ss_hot (493.2); stability 65.91 deg at ss_cold
      (65.61 at ff_cold: gnp's loop carries 38 gates fewer); model_agreement
      0.328 dB at ss_cold (0.330), model_range 29.04 dB at ff_hot (29.16).
    - `signoff run signoff/core.toml`: SIGNOFF PASS, core_gain_range
      34.08 dB at ss_hot (34.22), the regenerated fault caught at -1.96 dB
      (ss_hot); core_area 44647 to 42862 um2.
    The model's default card takes the model bench's idd at tt (5.209 to
    4.281 mA). The rows with samples are judged on the drawing of note 116,
    which follows this one. Costs: 1.2 mV of trim span at ff_hot, 0.02 dB of
    law at ff_hot. Decision: kept.
116. **The law over the whole central 20 dB, attempt 1: S1's floor in its
    tail, not at its outputs (drawn; kept).** Cause: with the window's ends
    judged (law.py, the lead's commit 4fe3d04) the law read 1.594 dB at
    ff_hot, and 1.408-1.588 dB at four crossings (below). Analysis: stage
    gains and the gain devices' gm at 1 MHz against x at 0.05 steps
    (scratch deck of the whole IP on the schematic, tt and ff_hot, after
    note 115): each stage's residual from the least-squares line over the
    window is the pairs' gm term, concave (-0.82 dB at the window's low end
    at tt, each pair), less the diodes' convex term (+0.24 S1, +0.11 S2);
    S1's pair ran down to 0.3 I0 (43 uA, gm/ID 20 at tt) at x = -0.7, in
    weak inversion, where its gm falls fastest. S2's diode is held in
    strong inversion by THD (its exponent is about 0.5 over 110-320 uA in a
    sweep of 10/0.3 against 16.7/0.5, which gave the same gm), and S1's
    wider diode costs the bandwidth, so the pair was taken. Change: S1's
    floor f I0 moves from the outputs (XMfp, XMfm, 9 units of gnf each) into
    the tail (XMff, 20 units of gnf): the pair carries I0(1+x+f), the diode
    still I0(1-x+f) by KCL, so the pair spans 0.45-1.85 I0. 18 units gave
    S1's diode currents 3 % under their former values at x = +0.7 (the
    copies stand at the tail's 0.21-0.39 V, not at the outputs'), the floor
    45.4 uA at ss_hot against 46.2 (op, schematic); 20 units put both back
    (46.27 uA, diode error 12.95 %) for 0.05 dB of law (ff_hot 1.292 to
    1.350 dB, schematic). A line from the gm sweep (gm interpolated at each
    pair's new current) had estimated 1.61 to 1.36 dB at ff_hot. Layout:
    XMff's 20 fingers where the 18 floor fingers were, drains on tail1.
    Figures on the extracted core (each command on this change; before:
    the tree of note 115 with the same command, or 4fe3d04 where named):
    - ac (`signoff sim signoff/badge.toml ac --corner
      tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2`): law 1.356 dB at ff_hot
      (1.615), 1.341 ss_cold (1.433), 1.076 ss_hot (1.391), 1.040 ff_cold
      (1.398), 1.032 tt (1.328); range 26.63 dB at ff_hot (29.12), 30.75
      tt, 33.97 ss_cold, 29.87 ss_hot, 30.61 ff_cold; bandwidth 155.10 MHz
      at ss_hot (152.49; pole_s1 296.7 to 311.4 MHz: 18 drains fewer on
      S1's outputs); gd_spread 0.378 ns.
    - crossings (`signoff sim crossings/crossings.toml ac --corner
      ff_cold_lowv,ff_hot_highv,ss_cold_polylow,ff_hot_polyhigh -j 1`;
      before: 4fe3d04): law 1.188 dB at ff_cold_lowv (1.588), 1.258 at
      ff_hot_highv (1.540), 1.334 at ss_cold_polylow (1.466), 1.337 at
      ff_hot_polyhigh (1.408); range 25.92 dB at ff_hot_highv (28.19), the
      least; bandwidth 171.8 MHz at least.
    - op (`op ... --samples 0`): sat_margin 52.31 mV at ff_hot, diode error
      12.99 %, floor 46.14 uA at ss_hot, m_s2 0.2628; XMff 129-251 mV over
      Vdsat.
    - thd 0.666 % at ff_hot (0.674), thd_end_codes 0.829 % at ff_cold
      (0.800); trim_span 302.48 mV at ff_hot (302.59), dnl 0.116 LSB;
      startup 493.8 ns at ss_hot (492.5); stability 65.91 deg at ss_cold;
      model_agreement 0.205 dB at ss_cold (0.328), model_range 26.74 dB at
      ff_hot; power 7.589 mW at x = +0.7 (tt).
    - `signoff run signoff/core.toml`: SIGNOFF PASS, core_gain_range
      31.21 dB at ss_hot, layout_rls_folded caught at -4.36 dB.
    - Rows with samples, extracted, new draws (`signoff sim
      signoff/badge.toml op cal recalx -j 3`, and with `--seed 2`), seed 1
      / seed 2: offset 11.72 / 12.02 mV, offset_recal_x0 7.72 / 10.78,
      offset_recal_xm07 7.74 / 9.41, mismatch_op 35.05 / 33.23 uA (met);
      trim_span_sigma 102.6 mV at ss_cold (missed; 59.7 on the CI run's
      draws) / 84.27 (met; 148.8 on the former drawing's seed 2);
      sat_margin_mismatch -4.46 / 1.57 mV (CTL's M1p at x = +1.0 and OUT's
      cascodes lead it, as before), diode_error_mismatch 35.39 / 33.57 %,
      mismatch_op_3sigma 26.49 / 21.56 uA, sat_margin_3sigma -29.85 /
      -19.97 mV, offset_x0 122.3 / 76.7 mV, offset_xm07 168.4 / 97.8 mV.
    - The same draws for both designs: on the schematic the device order
      deals the draws, so 4fe3d04 and this change with XMff written as two
      instances of 10 units where XMfp and XMfm stood (XMfi stands where
      XMfd stood) get the same draws (`signoff sim signoff/badge.toml op
      --schematic -j 3` and `cal --schematic --corner tt,ss_cold -j 3` in
      a copy of each tree), 4fe3d04 / this change: mismatch_op 39.03 /
      39.62 uA, sat_margin_mismatch 16.92 / 17.46 mV, diode_error_mismatch
      31.51 / 31.17 %, mismatch_op_3sigma 30.72 / 31.83 uA,
      sat_margin_3sigma 4.77 / 3.62 mV at ff_hot, offset 11.34 / 13.68 mV,
      offset_x0 127.2 / 120.4 mV, offset_xm07 161.6 / 154.4 mV,
      trim_span_sigma 113.6 / 110.1 mV at ss_cold. At ff_hot each sample's
      least margin is the same or higher (S2's pair at x = -0.7: 22.6 to
      42.5 mV in sample 3, note 115's higher CM1) but in sample 6 (25.61 to
      25.32 mV), so the spread widens and the mean less 3 sigma falls by
      1.15 mV, under a tenth of the row's pending 11.93 mV. The moves on
      the extracted core are the new draws' (mismatch_draws).
    Costs: 2.5 dB of range (26.63 dB at ff_hot, 25.92 dB at ff_hot_highv,
    limit 24). Decision: kept; the law holds 1.5 dB at the five corners and
    the four crossings, so gain_law leaves signoff/pending.

117. **The law over the whole central 20 dB, attempt 2: the top's output
    conductance, the low end's floor and S1's level shift (drawn; kept).**
    Cause: with the line fitted uniformly in x over the whole window (issue
    28; benches/law.py) the law read 1.608 dB at ff_hot and 1.609 dB at
    ss_cold_polylow, 1.646 at ff_hot with the input CM at 1.05 V (the
    issue's run). Analysis (scratch decks on the schematic: stage gains at
    1 MHz and each gain device's gm and gds at 0.05 steps of x, then the
    stage gains recomputed with one group's gds set to zero): the devices
    whose current grows as I0(1+x) (S1's steering sources, S1's and S2's
    pairs) load each cell's output more as x rises, while the diode's gm
    falls, so the top flattens. Zeroing all gds took the law at ff_hot from
    1.61 to 1.04 dB; S1's steering sources alone to 1.25 (they run 66 mV
    over Vdsat at x = +0.7 with fast devices at heat), S2's pair to 1.47;
    at ss_cold_polylow with a 1.05 V input CM, S1's pair (59 mV over Vdsat
    at x = +0.7: its Vds is CM1 less its tail, and CM1 is lowest there) and
    S2's pair lead. At the low end S2's pair runs down to 0.3 I0 in
    moderate inversion. A lower gds raises the top's gain and lowers S1's
    pole with it (steering sources at 1.0 um: pole_s1 382 to 288 MHz at
    ss_hot, schematic, dropped), so each change was weighed against the
    bandwidth at ss_hot, the range at ff_hot_highv and the sat margins.
    Changes (schematic figures are the whole-window law at 0.95 / 1.00 /
    1.05 V input CM):
    - S2's floor, a quarter of it (g = 1/9 of I0 a side) in its tail
      (XMft, XMgt, half units 10/0.5; the output floors three half units a
      kind): the pair spans 0.41-1.81 I0, the diode still I0(1-x+f2). Alone:
      ff_hot 1.43 / 1.47 / 1.50 dB, ss_cold_polylow 1.25 / 1.39 / 1.55;
      range at ff_hot 24.99 dB against 26.65 (ac bench, schematic); g = 2/9
      gave 1.35 dB at ff_hot but a range of 23.5 dB at ff_hot_highv, and
      was dropped.
    - S1's level shift: XMfi 13 to 11 units, R_LS 12.6 to 11.3 um. Voff1
      0.29 / 0.39 / 0.50 V at x = -0.7 / 0 / +0.7 (tt; 0.275 / 0.40 / 0.546
      before), so CM1 stands 48 mV higher at +0.7, where S2's tail keeps
      over 200 mV, and 17 mV lower at -0.7, where S2's pair keeps its
      margin (op bench). 9 units and 10.5 um gave the most at
      ss_cold_polylow (1.24 dB at 1.05 V) but left S2's pair 38 mV over
      Vdsat at x = -0.7 at ff_hot, code 0; 9 units and 9.55 um cost 4 MHz
      of bandwidth at ss_hot (schematic 171.6 MHz).
    - S1's steering sources and their master 20/0.5 to 24/0.6 (same W/L
      and Vdsat, a fifth less gds at the top): ff_hot 1.46 to 1.41 dB at
      1.05 V; 18 x 20/0.5 had cost 147 MHz at ss_hot (note 86).
    Together (schematic): the law at most 1.41 dB over the five corners and
    the four crossings of issue 22 at 0.95, 1.00 and 1.05 V input CM (ff_hot
    1.349 / 1.382 / 1.412, ss_cold_polylow 1.155 / 1.265 / 1.375,
    ff_hot_highv 1.268 / 1.295 / 1.318, ss_cold 1.075 / 1.147 / 1.223, tt
    0.965 / 1.022 / 1.069). Layout: the steering row at 24/0.6 fingers,
    S2's floors and the tail's share as a segment of 10/0.5 fingers beside
    S2's 20/0.5 row (outputs' floors mirrored, odd fingers at the centre),
    XMfi 11 fingers, R_LS 11.3 um; DRC and LVS clean, area 42337 um2
    (41651); the planted fault layout_rls_folded rewritten for 11.3 um
    (twelve pieces) and caught (`signoff run signoff/core.toml`: SIGNOFF
    PASS). Figures on the extracted core, this change:
    - ac (`signoff sim signoff/badge.toml ac --corner
      tt,ss_cold,ss_hot,ff_cold,ff_hot -j 3`): law 1.371 dB at ff_hot
      (1.608), 1.02-1.15 at the other corners; range 25.44 dB at ff_hot
      (26.63); bandwidth 151.84 MHz at ss_hot (155.15; pole_s1 311 to 290
      MHz: the top's gain rose with its lower gds); gd_spread 0.408 ns.
    - crossings (`signoff sim crossings/crossings.toml ac`, the eight
      crossings): law 1.371 dB at most, range 24.62 dB at ff_hot_highv the
      least, bandwidth 169.2 MHz at least; and with the input CM at 1.05 V
      (the scratch deck on the extracted core): ff_hot 1.410, ss_cold_polylow
      1.367, ff_hot_highv 1.316 dB, range 24.61 dB.
    - trim, thd, stab, power at the five corners: trim_span 318.0 mV at
      ff_hot, thd 0.654 %, thd_end 0.881 % at ff_cold, stability 57.2 deg
      at ff_cold, power 7.601 mW at tt (x = +0.7 the worst); trim_span at
      ff_hot_polyhigh 303.6 mV (304.1).
    - op on the schematic (`op --schematic --samples 0`): sat_margin 50.65
      mV at ff_hot (50.56), diode error 12.78 % (12.96), diode floor 46.78
      uA (46.27), m_s2 0.2625.
    - The same draws for both designs (the schematic deals the draws in
      device order; the tree before this change with XMft and XMgt written
      in, gates on vdd and so off, gets the same draws: `signoff sim
      signoff/badge.toml op --schematic -j 2` and `cal --schematic --corner
      tt,ss_cold -j 2` in a copy of each tree), before / after:
      sat_margin_mismatch 2.82 / 4.38 mV, diode_error_mismatch 31.65 /
      29.78 %, mismatch_op_3sigma 31.76 / 31.76 uA, sat_margin_3sigma -8.30
      / -6.08 mV, trim_span_sigma 135.3 / 141.1 mV (4 % worse, under the
      tenth that would drop the change), offset_x0 124.1 / 129.0 mV (4 %),
      offset_xm07 159.6 / 156.2 mV, mismatch_op 39.43 / 39.51 uA, offset
      12.80 / 12.31 mV. On seed 2 (`op --schematic --corner ss_cold,ff_hot
      --seed 2`): mismatch_op 37.88 / 37.91 uA, mismatch_op_3sigma 26.48 /
      25.80 uA, diode_error_mismatch 33.09 / 32.45 %, sat_margin_mismatch
      14.26 / 14.31 mV, sat_margin_3sigma -4.89 / -4.68 mV.
    - The rows with samples on the extracted core, new draws (the CI run of
      841f9cf, and `op --seed 2`, `cal --seed 2 --corner tt,ss_cold` on it),
      seed 1 / seed 2: mismatch_op 25.29 / 28.13 uA (missed; 35.04 / 34.87
      at ss_cold on the landed drawing b79e2f3), mismatch_op_3sigma 16.31 /
      15.38 uA (24.17 / 25.33 there), diode_error_mismatch 42.60 / 37.82 %,
      sat_margin_mismatch -5.69 / -1.57 mV, sat_margin_3sigma -15.27 /
      -19.38 mV, trim_span_sigma 148.1 / 143.6 mV, offset 14.53 / 9.92 mV.
      Both seeds read lower there, while the same draws on the schematic,
      where the operating point is the extracted core's (capacitance only is
      extracted), move by at most 4 % on both seeds; the nominal S1 floor at
      ss_cold fell 2.7 uA (54.2 to 51.5 uA, schematic). So the misses are
      put to the new draws (mismatch_draws), and mismatch_op joins
      signoff/pending with its figures.
    Costs: 1.2 dB of range at ff_hot (25.44 dB) and 1.3 dB at ff_hot_highv
    (24.62 dB, limit 24), 3.3 MHz of bandwidth at ss_hot (151.84 MHz, limit
    150). Decision: kept; gain_law leaves signoff/pending.

## The trim's reach at the crossings of supply and temperature

118. **The offset after calibration at ss, 1.9 V, -40 C on a part in the
    spread's tail, attempt 1: the trim's units at 1.20 of the reference
    (dropped).** Cause: at x = +0.7 the offset before trim follows the IP's
    gain, which is highest with slow devices, cold, at the top of the
    supply (35.0 dB at ss, 1.9 V, -40 C against 33.6 dB at ss_cold), while
    the trim's reach at the output follows iref, S2's diode and OUT's gain.
    A hundred samples at that crossing (`signoff sim
    crossings/calibration.toml cal --corner ss_cold_highv --samples 100 --at
    xsweep=0 -j 8`, tree of 16b41ae) give a sigma of 154 mV before trim and,
    in sample 45, -441.0 mV: the search ends at code 63 and leaves 59.9 mV
    against 25 (the other 99 samples within 14.8 mV). Code 63
    removes 381 mV there, 2.5 sigma. Referred to S1's input the
    spread is about 2.8-3.5 mV sigma at every corner and crossing (the
    offset's sigma over the gain at x = +0.7), and the reach 6.4 mV (ss, 1.9
    V, -40 C) to 14.1 mV (ff_hot, where the 300 mV span row binds). Change
    (schematic block badge_trim): the units at 1.20 of the reference (0.5/6.667
    sources, 0.5/13.333 sinks; span x 1.33). The tail part is trimmed: 17.9
    mV at most over 48 samples at the crossing (the LSB grows to about 15
    mV). Costs: thd_end_codes 1.178 % at ff_cold (0.881 %), as the part
    that needs an end code now carries an input offset a third larger; at
    ff_cold the end codes' HD2 comes from S1 (its output o1 1.10 % THD at
    code 0 against 0.40 % at S2's output at mid-code: scratch copy of the
    thd bench with o1 added to fourier), where the offset's current
    unbalances S1's diodes at 0.45 I0 and its pair. Dropped.

119. **The same, attempt 2: the trim's units at 1.035 of the reference
    (dropped).** Change: 0.5/7.73 sources, 0.5/15.46 sinks (span x 1.15,
    about 438 mV at code 63 for sample 45, from the 381 mV above; its cal
    run was not made, as the rows below fail). Figures (`signoff sim signoff/badge.toml
    thd --corner ff_cold`, `signoff sim crossings/crossings.toml thd
    --corner ff_cold_lowv`, `signoff sim signoff/badge.toml op trim --corner
    ff_hot --samples 0`): thd_end_codes 1.013 % at ff_cold and 1.110 % at
    ff, 1.7 V, -40 C (0.965 % before), sat_margin 40.32 mV at ff_hot (50.87:
    OUT's pair at x = -0.7 and an end code, where the output stands a full
    span off), span 363.7 mV at ff_hot, DNL 0.172 LSB. Dropped.
    What is left: thd_end_codes at ff, -40 C caps the reach referred to
    S1's input near 8-9 mV (HD2 grows with that offset), the 300 mV span row
    asks 13.3 mV at ff_hot, and covering 3.5 sigma asks about 10 mV at
    every corner; no law of the trim current over corners meets all three
    while the spread stays near 3 mV. The offset before trim itself
    (trim_span_sigma) was attacked in notes 75-77 (S1's pair, S2's sinks,
    S2's diodes), each paid in S1's or S2's pole, which the bandwidth row
    cannot spare. The row stays missed at the crossing, in signoff/pending
    as calibration:spec:offset, with the figure of note 118.

120. **The bandwidth at ss_hot with the input CM at 0.95 V (kept).** Cause:
    at the low end of the pin table's input CM S1's pair has more Vds, its
    output conductance falls, and at x = +0.7 S1's gain rises (8.42 against
    8.12 dB) while its pole falls (279 against 290 MHz); since note 117
    raised the top of the curve, the margin at 1.0 V (151.84 MHz) no longer
    covers it: 149.53 MHz at ss_hot, 0.95 V (`signoff sim signoff/badge.toml
    ac --corner ss_hot --at vicm=0.95,1.0 -j 2`, tree of 16b41ae; OUT's own
    pole 292 MHz, S2's 375). S1's pole is the law's top, so the bandwidth is
    bought back in OUT, the pole that costs power alone. Change (schematic
    block badge_out): every device on ibo's current path 1.1 times wider at
    the same current density (tails 630 um, pair 170 um, cascodes 55 um,
    loads 165 um), RL 1.23 to 1.12 kohm and RS 40 to 36.4 ohm, so gain,
    Vdsat and I*RL stay and OUT's pole rises a tenth. First cut, dropped:
    the same widths in the same number of fingers put the cascodes' 5.5 um
    fingers in another width bin of the kit, whose Vdsat is 13 mV higher
    (0.189 against 0.176 V at ff_hot, x = -0.7, code 0): sat_margin 34.48
    mV at ff_hot (OUT's cascode xm4), against 50.87. Kept: each device keeps
    its finger width and takes fingers (cascodes 11 of 5 um, pair 17 of 10
    um, tails 42 of 15 um, loads 11 of 15 um). Figures (schematic OUT,
    extracted core; `signoff sim signoff/badge.toml` BENCH, corners as
    named): bandwidth at ss_hot 151.91 MHz at 0.95 V (pole_out 317.5 MHz,
    pole_s2 355.8 MHz: the wider pair's gate on S2's node), law 0.974 dB
    and range 28.89 dB there; sat_margin 50.69 mV at ff_hot (OUT's pair
    xm2, x = -0.7, code 0); thd 0.667 % at ff_hot, thd_end_codes 0.874 % at
    ff_cold; power 7.966 mW at tt (7.601), x = -0.7 the worst; stability
    57.16 deg at ff_cold (57.2); startup 485.5 ns at ss_hot; trim_span 317.8
    mV at ff_hot; op with mismatch at the five corners (the same draws: no
    device was added): sat_margin_mismatch -6.58 mV (-5.69), sat_margin_3sigma
    -15.84 mV (-15.27), each under 2 % more short of 50, mismatch_op 25.29 uA,
    diode_error_mismatch 42.60 %, mismatch_op_3sigma 16.31 uA (unchanged).
    At both ends of the input CM, the five corners (`signoff sim
    signoff/badge.toml ac --at vicm=0.95,1.05 -j 2`): bandwidth 151.91 MHz
    at least (ss_hot, 0.95 V; 156.34 at 1.05 V, 194.6 MHz or more
    elsewhere), law 1.401 dB at most (ff_hot, 1.05 V), range 25.28 dB at
    least (ff_hot, 1.05 V).
    Cost: 0.38 mW at tt: 7.983 mW in the CI run of b6f0494, 0.017 mW under
    the architecture's 8 mW ceiling (the specification's limit is 9 mW).
