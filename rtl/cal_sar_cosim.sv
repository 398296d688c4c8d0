// Wrapper that gives cal_sar one input and one output vector for ngspice's d_cosim.
`timescale 1ps / 1ps

module cal_sar_cosim (
    input  logic [0:3]  din,   // clk rst_n sw pass
    output logic [0:10] dout   // sw_en rep_en strobe code0 code1 code2 code3 guard cal_done cal_fail clk_en
);

  // The shim maps the first bridge of the instance list to the leftmost bit, so both
  // vectors count up from 0 in the order that the d_cosim instance lists its nodes.
  logic [3:0] code;

  cal_sar logic_core (
      .clk      (din[0]),
      .rst_n    (din[1]),
      .sw       (din[2]),
      .pass     (din[3]),
      .sw_en    (dout[0]),
      .rep_en   (dout[1]),
      .strobe   (dout[2]),
      .code     (code),
      .guard    (dout[7]),
      .cal_done (dout[8]),
      .cal_fail (dout[9]),
      .clk_en   (dout[10])
  );

  assign dout[3:6] = {code[0], code[1], code[2], code[3]};

endmodule
