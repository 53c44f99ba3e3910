// Co-simulation wrapper: one input and one output vector, because vlnggen reorders ports.
// In the d_cosim instance the first connection of each vector is its most significant bit.
`timescale 1ns/1ps
`include "fincal_cal.sv"

module fincal_cal_cosim (
    input  [9:0]  din,   // {code_in[5:0], cal_bypass, comp, en, clk}
    output [11:0] dout   // {rep_wake_n, cal_done, cal_pd, strobe, rep_int, rep_rst_n, code[5:0]}
);
  wire rep_rst;
  wire rep_wake;

  // d_cosim leaves its outputs at 0 in the operating point, so the reset and the wake leave
  // inverted and are turned back by XSPICE inverters, which are evaluated there. The replica and
  // comparator then start in reset, as the logic holds them while en is low.
  fincal_cal calibration (
      .clk(din[0]), .en(din[1]), .comp(din[2]), .cal_bypass(din[3]), .code_in(din[9:4]),
      .code(dout[5:0]), .rep_rst(rep_rst), .rep_int(dout[7]), .rep_wake(rep_wake), .strobe(dout[8]),
      .cal_pd(dout[9]), .cal_done(dout[10]));

  assign dout[6] = ~rep_rst;
  assign dout[11] = ~rep_wake;
endmodule
