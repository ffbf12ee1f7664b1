// Calibrates the real-number model, then steps its input or records its output noise.

`timescale 1ns / 1ps

module model_tb;

  localparam real PERIOD = 1000.0;  // ns, 1 MHz
  localparam int TIMEOUT_CYCLES = 300;

  real in, out;
  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic en = 1'b1;
  logic [4:0] code;
  logic done;

  bril_model dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  real edge_time, grid, record_step, record_length, previous, slope, peak, amplitude, frequency;
  int periods;
  string record_path;
  int record_file;

  task automatic open_record;
    dut.step = record_step;
    record_file = $fopen(record_path, "w");
    if (record_file == 0) begin
      $display("model_tb: error, can't write %s", record_path);
      $fatal(1);
    end
  endtask

  initial begin
    #0 in = dut.vdd / 2;

    // CALIBRATION
    #5000 rst_n = 1'b1;
    fork
      wait (done);
      begin
        repeat (TIMEOUT_CYCLES) @(posedge clk);
        $display("model_tb: error, done did not rise within %0d cycles", TIMEOUT_CYCLES);
        $fatal(1);
      end
    join_any
    disable fork;
    $display("code = %0d", code);

    // STEP
    // The step bench's edge: 1 V in edge_time, with the peak slope either way read on the grid.
    if ($value$plusargs("slow_edge=%f", edge_time) && $value$plusargs("slow_grid=%f", grid)) begin
      dut.step = grid;
      #(grid * 1e9);
      previous = out;
      peak = 0.0;
      for (int index = 1; index <= $rtoi(1.4 * edge_time / grid); index++) begin
        if (index * grid <= edge_time) in = dut.vdd / 2 + index * grid / edge_time;
        #(grid * 1e9);
        slope = (out - previous) / grid;
        if (slope < 0) slope = -slope;
        if (slope > peak) peak = slope;
        previous = out;
      end
      $display("slow_peak_slope = %.9e", peak);
    end

    // SINE
    // A sine about mid-supply from its first sample; the record keeps whole periods after
    // the filter has settled.
    if ($value$plusargs("sine=%s", record_path)) begin
      if (!$value$plusargs("sine_amplitude=%f", amplitude) || !$value$plusargs("sine_frequency=%f", frequency)
          || !$value$plusargs("sine_periods=%d", periods) || !$value$plusargs("record_step=%f", record_step)) begin
        $display("model_tb: error, a sine needs +sine_amplitude, +sine_frequency, +sine_periods and +record_step");
        $fatal(1);
      end
      open_record();
      for (int index = 0; index < $rtoi(2 * periods / (frequency * record_step) + 0.5); index++) begin
        in = dut.vdd / 2 + amplitude * $sin(2.0 * 3.14159265358979 * frequency * index * record_step);
        #(record_step * 1e9);
        if (index >= $rtoi(periods / (frequency * record_step) + 0.5)) $fdisplay(record_file, "%.12e", out);
      end
      $fclose(record_file);
      in = dut.vdd / 2;
    end

    // NOISE RECORD
    if ($value$plusargs("record=%s", record_path)) begin
      if (!$value$plusargs("record_step=%f", record_step) || !$value$plusargs("record_length=%f", record_length)) begin
        $display("model_tb: error, a record needs +record_step and +record_length");
        $fatal(1);
      end
      open_record();
      #(record_step * 1e9);
      repeat ($rtoi(record_length / record_step)) begin
        #(record_step * 1e9);
        $fdisplay(record_file, "%.9e", out);
      end
      $fclose(record_file);
    end
    $finish;
  end

endmodule
