// Reset test for cal_sar: no output may be X or Z once reset has been asserted.
`timescale 1ns / 1ps

module cal_sar_reset_tb;

  // CLOCK AND INPUTS
  // sw and pass start unknown, as they may be while the supplies come up.
  logic       clk_raw = 1'b0;
  logic       gate_latch;
  logic       clk;
  logic       rst_n;
  logic       sw;
  logic       pass;
  logic       sw_en, rep_en, strobe, guard, cal_done, cal_fail, clk_en;
  logic [3:0] code;

  always #5 clk_raw = !clk_raw;

  always_latch if (!clk_raw) gate_latch = clk_en;
  assign clk = clk_raw && gate_latch;

  cal_sar dut (
      .clk, .rst_n, .sw, .pass,
      .sw_en, .rep_en, .strobe, .code, .guard, .cal_done, .cal_fail, .clk_en
  );

  // UNKNOWN OUTPUT MONITOR
  logic [10:0] outputs;
  string       names [11] = '{"clk_en", "cal_fail", "cal_done", "guard", "strobe", "rep_en",
                              "sw_en", "code[0]", "code[1]", "code[2]", "code[3]"};
  logic [10:0] unknown_seen = '0;
  bit          watch = 1'b0;

  assign outputs = {code, sw_en, rep_en, strobe, guard, cal_done, cal_fail, clk_en};

  always #0.5 if (watch)
    for (int i = 0; i < 11; i++)
      if ($isunknown(outputs[i])) unknown_seen[i] = 1'b1;

  // SEQUENCE
  initial begin
    rst_n = 1'bx;
    sw = 1'bx;
    pass = 1'bx;
    #12 rst_n = 1'b0;
    #1 watch = 1'b1;

    // calibration with an unknown comparator, then with a known one
    // sw is ignored until cal_done, so it stays unknown until the last trial has ended.
    #40 rst_n = 1'b1;
    repeat (5) @(negedge rep_en);
    sw = 1'b0;
    wait (cal_done === 1'b1);
    #100 sw = 1'b1;
    #200 sw = 1'b0;

    #37 rst_n = 1'b0;
    #20 rst_n = 1'b1;
    pass = 1'b0;
    repeat (4) begin
      @(negedge strobe);
      #3 pass = !pass;
    end
    wait (cal_done === 1'b1);
    #300 sw = 1'b1;

    // reset while the clock is gated, with sw high
    #100 rst_n = 1'b0;
    #50 rst_n = 1'b1;
    #3000;

    watch = 1'b0;
    for (int i = 0; i < 11; i++)
      if (unknown_seen[i]) $display("%s was X or Z after reset", names[i]);
    $display("x_outputs = %0d", $countones(unknown_seen));
    $finish;
  end

endmodule
