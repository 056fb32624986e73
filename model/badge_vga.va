// badge_vga: behavioural model of BADGE as its pins see it, for OpenVAF and
// ngspice (OSDI). Continuous-time only: OpenVAF compiles cross, timer,
// transition, idtmod and absdelay but gets them wrong, so none is used here;
// the clocked comparator is modelled as its RC prefilter and a smooth
// decision that the logic samples at its own clock edge.
//
// Signal path (differential voltages, V):
//   x     = (ctlp - ctln) / vfs                     gain control, held to +-xlim
//   vin   = (1 - cal) (inp - inm) + vos             INSW: the input short during cal;
//                                                   vos the input-referred offset
//   A1(x) = k1 (1 + x)^np1 / (1 - x + f1)^nd1       S1: pair's gm over diode's gm
//   A2(x) = k2 (1 + x)^np2 / (1 - x + f2)^nd2       S2: the same law, flipped
//   p1(x) = p1c ((1 - x + f1) / (0.3 + f1))^nd1     S1's pole follows its diode's gm
//   p2(x) = p2c ((1 - x + f2) / (0.3 + f2))^nd2     S2's pole likewise
//   v1    = A1 vin, through p1
//   vtrim = (code - cmid) lsbc ((0.3 + f2) / (1 - x + f2))^ntr
//                                                   TRIM's current into S2's diodes
//   v2    = A2 (v1 + vos1) + vtrim, through p2      vos1: offset referred to S1's output
//   v3    = aout v2 + voso, through pout            OUT's fixed gain and pole; voso: offset
//                                                   that does not follow x, at the output
//   vod   = vsat tanh(v3 / vsat)                    OUT's compression at its working swing
//   outp, outm = vocm + vcmo +- vod / 2, through rout a side
//   vc    = vod through pcmp                        COMP's RC prefilter
//   cmp   = vdd (1 + tanh((vc - voscmp) / vres)) / 2
//   vdd draws idd
// The output offset with the input shorted and zero trim current is thus
//   vsat tanh((aout (A2(x) (A1(x) vos + vos1)) + voso) / vsat)
// three terms with different laws in x (design review H1): vos scaled by the
// whole gain A1 A2 aout (S1's pair), vos1 by A2 aout alone (S2's pair), voso
// by nothing that moves with x (OUT's pair); the review fitted each mismatch
// sample's offset against x (the offset bench, 10 samples) by these three
// laws within 0.7 mV.
// Each is a sample's, 0 by default, so that the model bench's nominal card
// is what it was.
// The (1 - x + f)^nd law is what moderate inversion does to gm = dI/dVgs
// between square law (exponent 1/2) and weak inversion (exponent 1); np and nd
// are fitted separately because the pair and the diode sit at different
// inversion levels. The poles (p1c, p2c) and the trim step (lsbc) are
// referred to x = +0.7, where the calibration runs, the bandwidth is least
// and 1 - x + f is 0.3 + f; each scales with its diode's gm as x moves, the
// trim step by its own exponent ntr (the trim current sees S2's diode and
// OUT's input together).
//
// Each group of parameters names the block deck of benches/model.py that sets it; the
// defaults are the typical corner's card (tt, extracted core), copied whole
// from the model bench's run of the tree that this file is in (signoff sim
// ... model --corner tt, the card that the sign-off run prints), so that the
// logic bench, which has no corner, runs the
// typical part; the datasheet prints each corner's card from the sign-off run.

`include "disciplines.vams"
`include "constants.vams"

module badge_vga(inp, inm, outp, outm, vocm, ctlp, ctln, cal,
                 t5, t4, t3, t2, t1, t0, cmp, vdd, vss);
    inout inp, inm, outp, outm, vocm, ctlp, ctln, cal;
    inout t5, t4, t3, t2, t1, t0, cmp, vdd, vss;
    electrical inp, inm, outp, outm, vocm, ctlp, ctln, cal;
    electrical t5, t4, t3, t2, t1, t0, cmp, vdd, vss;
    electrical n1, n2, n3, nc;   // the stages' outputs, unit conductance to ground

    // control
    parameter real vfs = 1.0 from (0:inf);        // V, full-scale control (architecture)
    parameter real xlim = 0.95 from (0:1);        // 1, |x| held below this
    // S1: benches/model/core.sp, o1 over gp at 1 MHz against x, fitted; its
    // pair carries I0(1 + x + f) (the floor in its tail), which the fit folds
    // into f1 and the exponents
    parameter real k1 = 1.573 from (0:inf);       // V/V
    parameter real np1 = 0.5347 from (0:3);       // 1, pair's exponent
    parameter real nd1 = 0.9104 from (-2:3);      // 1, diode's exponent
    parameter real f1 = 0.45 from [0:inf);        // 1, floor current over I0
    parameter real p1c = 3.81e+08 from (0:inf);   // Hz, S1's pole at x = +0.7
    // S2: benches/model/core.sp, o2 over o1, fitted
    parameter real k2 = 1.014 from (0:inf);       // V/V
    parameter real np2 = 0.586 from (0:3);        // 1
    parameter real nd2 = 0.4646 from (-2:3);      // 1
    parameter real f2 = 0.5325 from [0:inf);      // 1
    parameter real p2c = 5.505e+08 from (0:inf);  // Hz, S2's pole at x = +0.7
    // TRIM: benches/model/core.sp, o2's step a code, code 0 to 63
    parameter real cmid = 31.5;                   // code of zero trim current (the DAC's half-LSB centring)
    parameter real lsbc = 0.001157 from (0:inf);  // V, o2 step a code at x = +0.7
    parameter real ntr = 0.4036 from [0:2);       // 1, its exponent, from the step at x = -0.7
    // OUT: benches/model/out.sp (0.4 pF and the comparator as its load)
    parameter real aout = 10.19 from (0:inf);     // V/V
    parameter real pout = 3.928e+08 from (0:inf); // Hz
    parameter real vsat = 1.89 from (0:inf);      // V, OUT's tanh compression, fitted to +-0.5 V out
    parameter real vcmo = -0.001244;              // V, output CM less vocm
    parameter real rout = 100.0 from (0:inf);     // ohm a side
    // COMP: benches/model/out.sp (prefilter); the comp bench's samples (offset)
    parameter real pcmp = 2.2e+07 from (0:inf);   // Hz, prefilter pole
    parameter real voscmp = 0.0;                  // V, comparator offset at the output
    parameter real vres = 0.5e-3 from (0:inf);    // V, decision width
    // the part
    parameter real vos = 0.0;                     // V, input-referred offset (a sample's)
    parameter real vos1 = 0.0;                    // V, offset referred to S1's output (a sample's)
    parameter real voso = 0.0;                    // V, offset at the output, independent of x (a sample's)
    parameter real idd = 0.004491 from [0:inf);   // A, supply current (core and OUT blocks)
    parameter real vth = 0.9 from (0:inf);        // V, logic threshold of cal and t0..t5

    real x, scal, vin, a1, a2, g1, g2, w1, w2, code, vtrim, vod;

    analog begin
        x = V(ctlp, ctln) / vfs;
        x = min(max(x, -xlim), xlim);
        scal = 0.5 * (1 + tanh((V(cal, vss) - vth) / 0.02));
        vin = (1 - scal) * V(inp, inm) + vos;

        a1 = k1 * pow(1 + x, np1) / pow(1 - x + f1, nd1);
        a2 = k2 * pow(1 + x, np2) / pow(1 - x + f2, nd2);
        g1 = pow((1 - x + f1) / (0.3 + f1), nd1);          // S1's diode gm over its value at x = +0.7
        g2 = pow((1 - x + f2) / (0.3 + f2), nd2);
        w1 = 2 * `M_PI * p1c * g1;
        w2 = 2 * `M_PI * p2c * g2;

        // code = sum of 2^k b_k, b_k = (1 + tanh((t_k - vth)/20 mV))/2, written
        // as 31.5 plus the half-weights: OpenVAF compiled the sum of the six
        // (0.5 + 0.5 tanh) terms one code low (failure note 62)
        code = 31.5 + 16 * tanh((V(t5, vss) - vth) / 0.02)
                    + 8 * tanh((V(t4, vss) - vth) / 0.02)
                    + 4 * tanh((V(t3, vss) - vth) / 0.02)
                    + 2 * tanh((V(t2, vss) - vth) / 0.02)
                    + 1 * tanh((V(t1, vss) - vth) / 0.02)
                    + 0.5 * tanh((V(t0, vss) - vth) / 0.02);
        vtrim = (code - cmid) * lsbc * pow((0.3 + f2) / (1 - x + f2), ntr);

        // each stage: unit conductance and a capacitance 1/w to ground
        I(n1) <+ V(n1) - a1 * vin + ddt(V(n1)) / w1;
        I(n2) <+ V(n2) - (a2 * (V(n1) + vos1) + vtrim) + ddt(V(n2)) / w2;
        I(n3) <+ V(n3) - (aout * V(n2) + voso) + ddt(V(n3)) / (2 * `M_PI * pout);
        vod = vsat * tanh(V(n3) / vsat);
        I(nc) <+ V(nc) - vod + ddt(V(nc)) / (2 * `M_PI * pcmp);

        I(outp, vss) <+ (V(outp, vss) - (V(vocm, vss) + vcmo + vod / 2)) / rout;
        I(outm, vss) <+ (V(outm, vss) - (V(vocm, vss) + vcmo - vod / 2)) / rout;
        I(cmp, vss) <+ (V(cmp, vss) - V(vdd, vss) * 0.5 * (1 + tanh((V(nc) - voscmp) / vres))) / 100;
        I(vdd, vss) <+ idd;
    end
endmodule
