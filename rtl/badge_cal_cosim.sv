// badge_cal_cosim: badge_cal with one input and one output vector, for
// ngspice's d_cosim (simulation = "ivlng"). d_cosim maps a vector big-endian:
// the first node of the instance's input list is din[3], the first of its
// output list dout[7]. So a deck writes
//   adut [clk en bias_ok cmp] [t5 t4 t3 t2 t1 t0 cal cal_done] badge_cal_cosim
// ivlng takes its tick from the time scale: 1 ps precision keeps the
// timing of the analog edges.

`timescale 1ns / 1ps

module badge_cal_cosim (
    input  logic [3:0] din,   // {clk, en, bias_ok, cmp}
    output logic [7:0] dout   // {trim[5:0], cal, cal_done}
);

    badge_cal u_cal (
        .clk     (din[3]),
        .en      (din[2]),
        .bias_ok (din[1]),
        .cmp     (din[0]),
        .trim    (dout[7:2]),
        .cal     (dout[1]),
        .cal_done(dout[0])
    );

endmodule
