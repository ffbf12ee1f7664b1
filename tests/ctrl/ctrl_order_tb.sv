// Checks the controller's sequence, its last cycle and its enable restart.

`timescale 1ns / 1ns

module ctrl_order_tb;

  localparam int PERIOD = 1000;

  logic clk = 1'b0;
  logic rst_n;
  logic en = 1'b1;
  logic cmp = 1'b0;
  logic [4:0] code;
  logic done, chg_start, chg_stop, dis, cal_en, gclk;

  int passed = 0;
  int failed = 0;

  real target = 14.4;  // replica equals the ideal tau at this code

  bril_ctrl dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // REPLICA AND COMPARATOR MODEL
  // The output reads low whenever C_r is discharged or the comparator is
  // off, and resolves 700 ns after the charge window closes.
  logic [4:0] charged;

  always @(posedge chg_stop) begin
    charged = code;
    #700;
    if (cal_en && !dis) cmp = (charged < target);
  end

  always @(posedge dis or negedge cal_en) cmp = 1'b0;

  // CHECKS
  task automatic check(input bit condition, input string what);
    if (condition) passed++;
    else begin
      failed++;
      $display("FAIL at %0t ns: %s", $time, what);
    end
  endtask

  task automatic cycles(input int count);
    repeat (count) @(posedge clk);
    #1;
  endtask

  // Charge window and glitch monitor
  time start_rise;
  int window_errors = 0;
  int glitch_errors = 0;

  always @(posedge chg_start) begin
    start_rise = $time;
    if (chg_stop) glitch_errors++;
  end

  always @(posedge chg_stop)
    if ($time - start_rise != 4 * PERIOD) window_errors++;

  always @(negedge chg_stop) if (chg_start) glitch_errors++;

  // Toggles after done
  int gclk_edges = 0;
  int code_changes = 0;
  int cmp_changes = 0;

  always @(gclk) gclk_edges++;
  always @(code) code_changes++;
  always @(cmp) cmp_changes++;

  task automatic run_to_done(input real value, output int cycles_taken);
    target = value;
    rst_n = 1'b0;
    cycles(2);
    @(negedge clk);
    rst_n = 1'b1;
    cycles_taken = 0;
    while (!done && cycles_taken < 300) begin
      @(posedge clk);
      #1;
      cycles_taken++;
    end
  endtask

  function automatic logic [4:0] expected(input real value);
    if (value >= 31.0) return 5'd31;
    if (value <= 0.0) return 5'd0;
    return 5'($rtoi($floor(value)));
  endfunction

  // WATCHDOG
  initial begin
    #(2000 * PERIOD);
    failed++;
    $display("FAIL at %0t ns: time-out", $time);
    $display("%0d passed, %0d failed", passed, failed);
    $fatal(1, "controller order test timed out");
  end

  real replicas[7] = '{0.4, 3.7, 14.4, 14.9, 20.3, 27.5, 31.6};
  int taken;
  logic [4:0] latched;

  initial begin
    // RESET
    #1 rst_n = 1'b0;
    cycles(3);
    check(code === 5'd14, "code is 14 in reset");
    check(done === 1'b0, "done is 0 in reset");
    check((^{code, done, chg_start, chg_stop, dis, cal_en, gclk}) !== 1'bx,
          "no unknown output in reset");
    check(gclk === 1'b0 && cal_en === 1'b0 && dis === 1'b1, "gated clock, comparator off and C_r discharged in reset");

    // CODES
    foreach (replicas[i]) begin
      real value;
      value = replicas[i];
      window_errors = 0;
      glitch_errors = 0;
      run_to_done(value, taken);
      check(code === expected(value), $sformatf("code %0d for a replica at %.1f", code, value));
      check(taken >= 75 && taken <= 90, $sformatf("calibration took %0d cycles", taken));
      check(window_errors == 0, "charge windows are exactly 4 cycles");
      check(glitch_errors == 0, "start and stop never overlap their falling edges");
    end

    // LAST CYCLE
    target = 14.4;
    rst_n = 1'b0;
    cycles(2);
    @(negedge clk);
    rst_n = 1'b1;
    wait (cal_en);
    @(negedge cal_en);
    #1;
    check(done === 1'b0, "done low on the deciding edge");
    check(dut.gate_enable === 1'b1, "gate enable held on the deciding edge");
    check(dis === 1'b1, "discharge starts on the deciding edge");
    check(code === expected(target), "code latched on the deciding edge");
    latched = code;
    gclk_edges = 0;
    cycles(2);
    check(dut.gate_enable === 1'b1 && done === 1'b0, "gate enable held while en is confirmed");
    cycles(1);
    check(dut.gate_enable === 1'b0, "gate enable drops three cycles after the deciding edge");
    check(gclk_edges == 6, $sformatf("%0d gated clock edges while en is confirmed", gclk_edges));
    @(negedge clk);
    #1;
    check(gclk === 1'b0, "gated clock low after the confirming edge");
    check(done === 1'b0, "done still low half a cycle later");
    @(posedge clk);
    #1;
    check(done === 1'b1, "done four cycles after the deciding edge");
    check(code === latched, "code unchanged while en is confirmed");
    gclk_edges = 0;
    code_changes = 0;
    cmp_changes = 0;
    cycles(25);
    check(gclk_edges == 0, $sformatf("%0d gated clock edges after done", gclk_edges));
    check(code_changes == 0 && code === latched, "code held after done");
    check(cmp_changes == 0 && cmp === 1'b0, "comparator output settled low after done");

    en = 1'b0;
    cycles(10);
    en = 1'b1;
    cycles(10);
    check(done === 1'b1 && code === latched && gclk_edges == 0, "en low after done keeps code and done");

    // ENABLE RESTART
    // Bit 4 is kept here, so a comparator read during the bias wait, when its
    // output is low, would show up as a wrong code.
    target = 20.3;
    rst_n = 1'b0;
    cycles(2);
    @(negedge clk);
    rst_n = 1'b1;
    repeat (3) @(posedge chg_start);
    cycles(2);
    en = 1'b0;
    cycles(4);
    check(cal_en === 1'b0 && dis === 1'b1 && chg_start === 1'b0, "en low parks the controller");
    gclk_edges = 0;
    cycles(10);
    check(gclk_edges == 0, "clock gate closed while en is low");
    check(done === 1'b0, "done stays low while en is low");
    en = 1'b1;
    taken = 0;
    while (!chg_start && taken < 100) begin
      @(posedge clk);
      #1;
      taken++;
      if (cal_en && taken < 30) cmp = 1'b0;
    end
    check(taken >= 35 && taken <= 40, $sformatf("first charge %0d cycles after en returns", taken));
    wait (done);
    check(code === expected(target), $sformatf("code %0d after the restart", code));

    // RESET DURING CALIBRATION
    target = 5.5;
    rst_n = 1'b0;
    cycles(2);
    @(negedge clk);
    rst_n = 1'b1;
    repeat (2) @(posedge chg_stop);
    #10;
    rst_n = 1'b0;
    #10;
    check(code === 5'd14 && done === 1'b0 && cal_en === 1'b0, "reset mid-calibration gives code 14 and done 0");

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "controller order test failed");
    $finish(0);
  end

endmodule
