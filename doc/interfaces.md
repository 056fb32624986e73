# BADGE block interfaces

Ports, levels and currents between the blocks of `badge` (netlist/badge.spice).
Each block is one `.subckt` in its own file under netlist/, with ports in the
order given here. Figures are design targets at tt (1.8 V, 27 C) unless a
corner is named; corners are tt 1.8 V 27 C, ss_cold 1.7 V -40 C, ss_hot 1.7 V
125 C, ff_cold 1.9 V -40 C (slow corners with high poly resistance, fast with low).

## Signal path and levels

| net | from | to | level |
|---|---|---|---|
| inp, inm | bench, 100 ohm a side | badge_insw | CM 1.0 V +-50 mV; the calibration cancels the offset at a 1.0 V CM, and a CM away from it moves the offset with the part's offset before trim (at 1.05 V, slow and cold, a part can exceed 25 mV) |
| gp, gm | badge_insw | badge_core (S1 gates) | = inp/inm in signal mode; tied to v10 during cal |
| o2p, o2m | badge_core (S2 outputs) | badge_out inputs, badge_trim outputs | CM about 0.75-0.95 V (S2's NMOS diode loads on LS2 = vss + ~0.35 V); small-signal impedance about 1 kohm at x = +0.7 |
| outp, outm | badge_out | pins (0.4 pF each), badge_comp | CM = vocm = 0.9 V, 0.8 Vppd differential at most |
| vocm | pin (1 kohm in benches) | badge_out | 0.9 V, no DC load |
| ctlp, ctln | pins | badge_core (CTL) | CM 0.9 V, x = (ctlp - ctln)/1.0 V |

## Bias (all from iref = 20 uA into the iref pin; it follows 1/R of res_high_po, 0.83 times at ss_hot)

| net | from | to | what |
|---|---|---|---|
| ibc | badge_bias (PMOS drain) | badge_core (NMOS diode to vss) | 20 uA sourced into the core |
| ibo | badge_bias (PMOS drain) | badge_out (NMOS diode to vss) | 20 uA sourced into OUT |
| v12 | badge_bias | badge_core (CTL's 2:1 dividers) | 1.2 V +-50 mV at every corner while sourcing a constant 7.5 uA (the dividers are 40 k + 40 k a pin and the control CM is 0.9 V, so their current does not depend on x) |
| v10 | badge_bias | badge_insw | 1.0 V +-50 mV, gate load only |
| itr | badge_core (NMOS drain, sinks) | badge_trim (PMOS diode from vdd) | reference of the trim units, 13 units of ibc's 2.5 uA: 33.6 uA at tt (op bench, opset line: `signoff sim signoff/badge.toml op --corner tt`, the same at every x) |
| bias_ok | badge_bias | logic | 1.8 V CMOS, driven by an inverter; 1 once the mirrored reference current flows |

## Digital (1.8 V CMOS; every block buffers each digital input with its own inverter)

| net | from | to | meaning |
|---|---|---|---|
| en | pin | badge_bias, logic | 0 = logic reset and bias block off; the core's current is not cut (at cold corners it stays near its running value), so en = 0 is not a low-power state; a rising edge starts bias and calibration. Hold en low while the supply comes up, and raise it only once vdd is within 1.7-1.9 V and iref has settled; a calibration made while either is still rising does not hold the offset |
| clk | pin (50 ohm, 0.2 ns edges) | badge_comp, logic | 20-25 MHz calibration clock |
| cal | logic | badge_insw | 1 during calibration (the wait and the search): inputs opened and S1's gates tied to v10 |
| cmpen | logic | badge_comp | comparator clock enable: high from the falling clk edge before each search step's decision edge to the falling edge after it (6 times a calibration, only while cal = 1); badge_comp evaluates while clk AND cmpen and is held in reset otherwise; it changes only while clk is low |
| t0..t5 | logic | badge_trim | trim code, t5 the MSB; a higher code makes v(outp) - v(outm) more positive |
| cmp | badge_comp | logic | 1 when the filtered v(outp) > v(outm); valid from 2 ns after a decision edge (a rising clk edge with cmpen = 1) until the comparator's next decision |
| cal_done | logic | pin (the chip's AGC) | 1 once the trim code is held |
| recal | pin (the chip) | logic | a rising edge while cal_done = 1 calibrates again without dropping en (cal_done falls at the 3rd clk edge, rises again at the 31st); ignored during a calibration; two-flop synchroniser |
| force_en, force_code[5:0] | pins (the chip's test controller) | logic | while force_en = 1, t0..t5 = force_code (from the 2nd clk edge); in the done state cal, cal_done and the read port stay as they are; during a calibration the logic waits until force_en falls, then searches anew; two-flop synchronisers, force_code set one period before force_en |
| code[5:0] | logic | pin (the chip) | read port: the searched, then held, code (valid while cal_done = 1), also while a code is forced |

The SAR keeps a trial bit when cmp = 0 (the output is still below zero with it)
and clears it when cmp = 1.

## Subcircuits

    .subckt badge_core  vdd vss gp gm o2p o2m ctlp ctln v12 ibc itr o1p o1m gnp gnm gpt gptg dp dpg dm dmg
    .subckt badge_out   vdd vss inp inm outp outm vocm ibo cmo pg
    .subckt badge_trim  vdd vss itr t0 t1 t2 t3 t4 t5 tp tm
    .subckt badge_comp  vdd vss inp inm clk cmpen cmp
    .subckt badge_insw  vdd vss inp inm gp gm v10 cal
    .subckt badge_bias  vdd vss iref en bias_ok ibc ibo v12 v10
    .subckt badge       vdd vss inp inm outp outm vocm ctlp ctln iref en clk cal cmpen t0 t1 t2 t3 t4 t5 cmp bias_ok

badge_core's o1p, o1m (S1's outputs) and gnp, gnm (CTL's NMOS mirror gates)
are ports only so that benches can probe them at the cell's edge, where the
extracted core keeps them (review F5); badge joins them to nothing else.

badge_out's CMFB error amplifier output (cmo) and its PMOS load gates (pg) are
separate ports, joined in badge, so that the stab bench can open the loop there
with no ideal element inside the IP. badge_core's gpt and gptg are likewise the
two sides of S2's tail-replica loop (gpt: the replica pair's drains and CTL's
sink of Ib(1+x); gptg: the gates of S2's tail master and its copies), joined
in badge and brought out apart by badge_loops for the stab bench (review H6).
dp/dpg and dm/dmg are the two sides of CTL's follower loops in the same way
(dp, dm: M1's drain, its Ib source and its capacitor; dpg, dmg: the gates of
the level-shifting followers that drive gnm and gnp).

badge_trim: code c gives a current (2c - 63)*Iu into tp and the same out of tm
(63 unit pairs in six binary groups, each group one device with m = 2^k, each a
matched source and sink steered to one side or the other), so it carries no
common-mode current. tp goes to o2p, tm to o2m. Iu = 0.90 itr/64.

Polarity: every block is non-inverting from its p input to its p output:
o2p - o2m = +A_core (gp - gm); outp - outm = +A_out (inp - inm) for badge_out
(its pair device gated by inp has its drain on outm); so outp - outm = +A (inp - inm)
for the whole VGA.
