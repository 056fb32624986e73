// badge_cal_cosim: badge_cal with one input and one output vector, for
// ngspice's d_cosim (simulation = "ivlng"). d_cosim maps a vector big-endian:
// the first node of the instance's input list is din[11], the first of its
// output list dout[14]. So a deck writes
//   adut [clk en bias_ok cmp recal force_en f5 f4 f3 f2 f1 f0]
//   +    [t5 t4 t3 t2 t1 t0 cal cmpen cal_done c5 c4 c3 c2 c1 c0] badge_cal_cosim
// with f5..f0 the forced code, cmpen the comparator's clock enable and c5..c0
// the read port (code), MSB first.
// ivlng takes its tick from the time scale: 1 ps precision keeps the
// timing of the analog edges.

`timescale 1ns / 1ps

module badge_cal_cosim (
    input  logic [11:0] din,   // {clk, en, bias_ok, cmp, recal, force_en, force_code[5:0]}
    output logic [14:0] dout   // {trim[5:0], cal, cmpen, cal_done, code[5:0]}
);

    badge_cal u_cal (
        .clk       (din[11]),
        .en        (din[10]),
        .bias_ok   (din[9]),
        .cmp       (din[8]),
        .recal     (din[7]),
        .force_en  (din[6]),
        .force_code(din[5:0]),
        .trim      (dout[14:9]),
        .cal       (dout[8]),
        .cmpen     (dout[7]),
        .cal_done  (dout[6]),
        .code      (dout[5:0])
    );

endmodule
