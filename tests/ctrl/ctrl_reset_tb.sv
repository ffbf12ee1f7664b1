// Reset test of bril_ctrl: counts unknown outputs from the first assertion of rst_n on.

`timescale 1ns / 1ps

module ctrl_reset_case #(
    parameter int CLOCK_AT_RESET = 0,  // 0 running, 1 stopped low, 2 stopped high
    parameter bit EN_AT_RESET = 1'b1
);

  localparam real PERIOD = 1000.0;  // ns
  localparam real GRID = 10.0;      // ns between samples
  localparam int REPORTED = 5;      // unknowns printed for each case

  // Allows for the cell delays of a netlist between rst_n and its outputs
  localparam real RESPONSE = 1.0;   // ns

  logic clk;
  logic rst_n = 1'b1;
  logic en = EN_AT_RESET;
  logic cmp = 1'b0;
  logic [4:0] code;
  logic done, chg_start, chg_stop, dis, cal_en, gclk;

  bril_ctrl dut (.*);

  // CLOCK
  bit clock_running;

  initial begin
    clk = CLOCK_AT_RESET == 2;
    clock_running = CLOCK_AT_RESET == 0;
    forever begin
      #(PERIOD / 2);
      if (clock_running) clk = ~clk;
    end
  end

  task automatic stop_clock(input bit high);
    if (high) @(posedge clk);
    else @(negedge clk);
    clock_running = 1'b0;
  endtask

  // Comparator stand-in, known at every instant
  logic [7:0] pattern = 8'ha5;

  always @(negedge clk) begin
    pattern = {pattern[6:0], pattern[7] ^ pattern[5] ^ pattern[4] ^ pattern[3]};
    cmp = pattern[0];
  end

  // CHECKS
  // Nothing inside the controller is set by this test. Outputs are unknown until
  // rst_n is first asserted, as they are on silicon at power-up, so counting starts
  // there. From then on every output must be known, gclk included, whatever the
  // clock and en do. A clock-gate latch that has never been transparent (clock
  // stopped high since power-up) holds an arbitrary level on silicon as well, so its
  // unknown is a real fault of the design and is counted like any other.
  bit armed = 1'b0;
  int unknown = 0;
  int samples = 0;

  function automatic string clock_name;
    case (CLOCK_AT_RESET)
      0: return "running";
      1: return "stopped low";
      default: return "stopped high";
    endcase
  endfunction

  task automatic note(input string name);
    unknown++;
    if (unknown <= REPORTED)
      $display("UNKNOWN %0d ns: %s, clock %s at reset, en %b", $time, name, clock_name(), EN_AT_RESET);
  endtask

  task automatic look;
    if (!armed) return;
    samples++;
    if ($isunknown(code)) note("code");
    if ($isunknown(done)) note("done");
    if ($isunknown(chg_start)) note("chg_start");
    if ($isunknown(chg_stop)) note("chg_stop");
    if ($isunknown(dis)) note("dis");
    if ($isunknown(cal_en)) note("cal_en");
    if ($isunknown(gclk)) note("gclk");
  endtask

  always @(code or done or chg_start or chg_stop or dis or cal_en or gclk) look();

  initial
    forever begin
      #(GRID);
      look();
    end

  // STIMULUS
  // Times in us. The first 30 us keep the clock as it was at reset; after that every
  // case goes through the same calibrations, stops and resets.
  task automatic at(input real time_us);
    #(time_us * 1e3 - $realtime);
  endtask

  initial begin
    at(0.1);
    rst_n = 1'b0;
    #(RESPONSE);
    armed = 1'b1;

    // Released with the clock as at reset
    at(20.25);
    rst_n = 1'b1;

    // Calibration
    at(30.0);
    clock_running = 1'b1;
    en = 1'b1;

    // en low after done
    at(120.0);
    en = 1'b0;
    at(125.0);
    en = 1'b1;

    // Reset and a new calibration, with the clock stopped high in the settle wait
    at(130.25);
    rst_n = 1'b0;
    at(132.25);
    rst_n = 1'b1;
    at(150.0);
    stop_clock(1'b1);
    at(155.0);
    clock_running = 1'b1;

    // en low during calibration
    at(160.25);
    en = 1'b0;
    at(163.25);
    en = 1'b1;

    // Reset with the clock stopped low, en low, released while stopped
    at(175.0);
    stop_clock(1'b0);
    at(177.0);
    rst_n = 1'b0;
    at(179.0);
    en = 1'b0;
    at(181.0);
    rst_n = 1'b1;
    at(183.0);
    en = 1'b1;
    at(185.0);
    clock_running = 1'b1;

    // Reset with the clock stopped high, released while stopped
    at(200.0);
    stop_clock(1'b1);
    at(202.0);
    rst_n = 1'b0;
    at(204.0);
    rst_n = 1'b1;
    at(206.0);
    clock_running = 1'b1;

    // en pulse while the clock is stopped high
    at(215.0);
    stop_clock(1'b1);
    at(216.0);
    en = 1'b0;
    at(218.0);
    en = 1'b1;
    at(220.0);
    clock_running = 1'b1;

    // Reset with en low and the clock running
    at(240.25);
    en = 1'b0;
    rst_n = 1'b0;
    at(245.25);
    rst_n = 1'b1;
    at(250.25);
    en = 1'b1;
  end

endmodule

module ctrl_reset_tb;

  localparam real END_TIME = 380e3;  // ns

  ctrl_reset_case #(.CLOCK_AT_RESET(0), .EN_AT_RESET(1'b1)) running_enabled ();
  ctrl_reset_case #(.CLOCK_AT_RESET(0), .EN_AT_RESET(1'b0)) running_disabled ();
  ctrl_reset_case #(.CLOCK_AT_RESET(1), .EN_AT_RESET(1'b1)) stopped_low_enabled ();
  ctrl_reset_case #(.CLOCK_AT_RESET(1), .EN_AT_RESET(1'b0)) stopped_low_disabled ();
  ctrl_reset_case #(.CLOCK_AT_RESET(2), .EN_AT_RESET(1'b1)) stopped_high_enabled ();
  ctrl_reset_case #(.CLOCK_AT_RESET(2), .EN_AT_RESET(1'b0)) stopped_high_disabled ();

  initial begin
    #(END_TIME);
    $display("reset test: %0d samples, %0d unknown outputs",
             running_enabled.samples + running_disabled.samples + stopped_low_enabled.samples
                 + stopped_low_disabled.samples + stopped_high_enabled.samples + stopped_high_disabled.samples,
             running_enabled.unknown + running_disabled.unknown + stopped_low_enabled.unknown
                 + stopped_low_disabled.unknown + stopped_high_enabled.unknown + stopped_high_disabled.unknown);
    $finish;
  end

endmodule
