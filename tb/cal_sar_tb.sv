// Self-checking bench for cal_sar with a behavioural comparator and clock gate.
`timescale 1ns / 1ps

module cal_sar_tb;

  // CLOCK AND STIMULUS
  logic       clk_raw = 1'b0;
  logic       gate_latch;
  logic       clk;
  logic       rst_n;                         // unknown until the reset edge at time 0
  logic       sw = 1'b0;
  logic       pass = 1'b0;
  int         level = 16;                    // least passing code, 16 for none
  int         unresolved = -1;               // code whose trial never resolves, -1 for none

  logic       sw_en, rep_en, strobe, guard, cal_done, cal_fail, clk_en;
  logic [3:0] code;

  always #5 clk_raw = !clk_raw;

  // Latch transparent while the clock is low, as in the kit's dlclkp.
  always_latch if (!clk_raw) gate_latch = clk_en;
  assign clk = clk_raw && gate_latch;

  cal_sar dut (
      .clk, .rst_n, .sw, .pass,
      .sw_en, .rep_en, .strobe, .code, .guard, .cal_done, .cal_fail, .clk_en
  );

  // COMPARATOR MODEL
  // pass is unknown from the strobe and answers 8 ns later, beyond the 3.3 to 4.3 ns that the
  // StrongARM and its latch take, so reading it before the answer is caught.
  logic answer;

  always @(posedge strobe) begin
    answer = (code == unresolved) ? 1'bx : (code >= level);
    pass <= 1'bx;
    pass <= #8 answer;
  end

  // CHECK BOOKKEEPING
  int passed = 0;
  int failed = 0;

  task automatic check(input bit ok, input string what);
    if (ok) passed++;
    else begin
      failed++;
      $display("FAIL at %0.1f ns: %s", $realtime, what);
    end
  endtask

  // SLOT MONITOR
  // A slot without a strobe is a priming slot; exactly one, at code 8 with the guard low,
  // must come before the first trial.
  int         trials;
  int         primes;
  int         slot_count;
  logic [3:0] trial_code [8];
  logic [3:0] slot_code;
  int         slot_strobes;
  realtime    sw_rise;
  realtime    last_rise;
  int         strobe_errors;
  int         width_errors;
  int         period_errors;
  int         code_errors;
  int         rep_errors;
  int         prime_errors;

  task automatic clear_monitor();
    trials = 0;
    primes = 0;
    slot_count = 0;
    strobe_errors = 0;
    width_errors = 0;
    period_errors = 0;
    code_errors = 0;
    rep_errors = 0;
    prime_errors = 0;
    last_rise = -1.0;
  endtask

  always @(posedge sw_en) if (!cal_done) begin
    slot_code = code;
    slot_strobes = 0;
    if (last_rise >= 0.0 && $realtime - last_rise != 500.0) period_errors++;
    last_rise = $realtime;
    sw_rise = $realtime;
  end

  always @(negedge sw_en) if (!cal_done) begin
    if ($realtime - sw_rise != 150.0) width_errors++;
    if (code !== slot_code) code_errors++;
    if (slot_strobes == 0) begin
      primes++;
      if (slot_count != 0 || slot_code !== 4'd8 || guard !== 1'b0) prime_errors++;
    end else begin
      if (trials < 8) trial_code[trials] = slot_code;
      trials++;
      if (slot_strobes != 1) strobe_errors++;
    end
    slot_count++;
  end

  always @(posedge strobe) begin
    slot_strobes++;
    if ($realtime - sw_rise != 15.0) strobe_errors++;
  end

  always @(negedge clk_raw) if (!cal_done && rep_en !== sw_en) rep_errors++;

  // UNKNOWN OUTPUT MONITOR
  logic [10:0] unknown_seen = '0;
  bit          watch_x = 1'b0;

  always #1 if (watch_x) begin
    for (int i = 0; i < 4; i++) if ($isunknown(code[i])) unknown_seen[i] = 1'b1;
    if ($isunknown(sw_en))    unknown_seen[4]  = 1'b1;
    if ($isunknown(rep_en))   unknown_seen[5]  = 1'b1;
    if ($isunknown(strobe))   unknown_seen[6]  = 1'b1;
    if ($isunknown(guard))    unknown_seen[7]  = 1'b1;
    if ($isunknown(cal_done)) unknown_seen[8]  = 1'b1;
    if ($isunknown(cal_fail)) unknown_seen[9]  = 1'b1;
    if ($isunknown(clk_en))   unknown_seen[10] = 1'b1;
  end

  // ONE CALIBRATION
  // expect_trials holds the trial codes as nibbles, first trial in the top nibble.
  task automatic calibrate(input int least, input int unknown, input int expect_code,
                           input bit expect_fail, input int expect_count,
                           input logic [19:0] expect_trials, input bit hold_sw);
    string      tag;
    int         clocks;
    logic [3:0] held;

    tag = $sformatf("L=%0d", least);
    if (unknown >= 0) tag = $sformatf("%s, X at %0d", tag, unknown);
    level = least;
    unresolved = unknown;
    sw = hold_sw;
    // pass starts at the opposite of the first trial's answer, so a decision taken in the
    // priming slot changes the trial codes
    pass = (8 < least);
    rst_n = 1'b0;
    #23;
    clear_monitor();
    check(!cal_done && !guard && !cal_fail && clk_en && !sw_en && !rep_en && code == 4'd8,
          {tag, ": outputs in reset"});
    rst_n = 1'b1;

    clocks = 0;
    while (!cal_done && clocks < 400) begin
      @(posedge clk_raw);
      clocks++;
    end
    check(cal_done === 1'b1, {tag, ": cal_done within 400 clocks"});
    check(code === expect_code[3:0],
          $sformatf("%s: applied code %0d, expected %0d", tag, code, expect_code));
    check(cal_fail === expect_fail, $sformatf("%s: cal_fail %b", tag, cal_fail));
    check(primes == 1 && prime_errors == 0,
          $sformatf("%s: %0d priming slots, %0d of them not first at code 8 with the guard low",
                    tag, primes, prime_errors));
    check(trials == expect_count,
          $sformatf("%s: %0d trials, expected %0d", tag, trials, expect_count));
    for (int i = 0; i < expect_count && i < trials; i++)
      check(trial_code[i] == expect_trials[19 - 4 * i -: 4],
            $sformatf("%s: trial %0d code %0d, expected %0d", tag, i, trial_code[i],
                      expect_trials[19 - 4 * i -: 4]));
    check(strobe_errors == 0, {tag, ": strobe 15 ns after sw_en"});
    check(width_errors == 0 && period_errors == 0, {tag, ": trial on 150 ns of 500 ns"});
    check(code_errors == 0, {tag, ": code steady while sw_en is high"});
    check(rep_errors == 0, {tag, ": rep_en with sw_en during calibration"});

    // sw passes through once the clock is gated
    repeat (3) @(posedge clk_raw);
    check(guard && !rep_en && !clk_en && !strobe, {tag, ": guard, rep_en, clk_en, strobe after done"});
    held = code;
    sw = 1'b0;
    #7 check(sw_en === 1'b0, {tag, ": sw_en follows sw low"});
    sw = 1'b1;
    #1 check(sw_en === 1'b1, {tag, ": sw_en follows sw high"});
    #600 check(code === held && cal_done && guard, {tag, ": state holds with the clock gated"});
    sw = 1'b0;
    #1 check(sw_en === 1'b0, {tag, ": sw_en follows sw back low"});
  endtask

  // SEQUENCE
  initial begin
    rst_n = 1'b0;
    watch_x = 1'b1;
    calibrate(9,  -1, 9,  1'b0, 4, 20'h8CA90, 1'b0);
    calibrate(0,  -1, 0,  1'b0, 5, 20'h84210, 1'b0);
    calibrate(1,  -1, 1,  1'b0, 5, 20'h84210, 1'b0);
    calibrate(8,  -1, 8,  1'b0, 4, 20'h84670, 1'b1);
    calibrate(15, -1, 15, 1'b0, 4, 20'h8CEF0, 1'b0);
    calibrate(16, -1, 15, 1'b1, 4, 20'h8CEF0, 1'b0);
    calibrate(5,  -1, 5,  1'b0, 4, 20'h84650, 1'b1);
    calibrate(2,  -1, 2,  1'b0, 4, 20'h84210, 1'b0);

    // an unknown pass reads as a fail, in the search and in the code-0 trial
    calibrate(0,  0,  1,  1'b0, 5, 20'h84210, 1'b0);
    calibrate(0,  1,  2,  1'b0, 4, 20'h84210, 1'b0);
    calibrate(0,  4,  5,  1'b0, 4, 20'h84650, 1'b0);
    calibrate(9,  12, 13, 1'b0, 4, 20'h8CED0, 1'b0);
    watch_x = 1'b0;

    check(unknown_seen == '0, $sformatf("outputs X or Z after reset: %b", unknown_seen));
    $display("x_outputs = %0d", $countones(unknown_seen));
    $display("failures = %0d", failed);
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
