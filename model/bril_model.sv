// Real-number model of BRIL around the real bril_ctrl: filter, replica, comparator and output noise.

`timescale 1ns / 1ps

module bril_model #(
    // en reaches the controller this late (ns), a stand-in for the setup window of
    // its flops: an edge that follows en's fall by less than this still sees en high.
    parameter real EN_SETUP = 0.0
) (
    input  real        in,     // V, around vdd/2
    output real        out,    // V
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    output logic [4:0] code,
    output logic       done
);

  // PARAMETERS
  // Read from the file named by +bril_params=FILE. Every name below must be given once,
  // and any other name is an error, so a stale or garbled file can't run.
  real vdd;                 // V
  real gain;                // passband gain, out over in
  real offset;              // V, output offset at the code found
  real tau0;                // s, filter tau at code 0
  real tau_slope;           // s per code
  real slew;                // V/s, largest output slope of the class-AB path
  real k2;                  // 1/V, output nonlinearity
  real k3;                  // 1/V^2
  real tau_r0;              // s, replica tau at code 0
  real tau_r_slope;         // s per code
  real vth_ratio;           // comparator threshold over vdd
  real cmp_offset;          // V, comparator input offset
  real cmp_delay;           // s
  real noise_lp_white;      // V/rtHz at out, low-passed with the filter
  real noise_lp_flicker;    // V/rtHz at 1 Hz, low-passed with the filter
  real noise_bb_white;      // V/rtHz at out, not low-passed
  real noise_bb_flicker;    // V/rtHz at 1 Hz, not low-passed
  real step;                // s, filter time step

  localparam int NAMES = 18;
  localparam int FLICKER_POLES = 13;  // half a decade apart from 0.03 Hz
  localparam real DECADES_PER_POLE = 0.5;
  localparam real LOWEST_POLE = 0.03;
  localparam real PI = 3.14159265358979;

  integer seed;
  integer noise_on;

  task automatic fail(input string message);
    $display("bril_model: %s", message);
    $fatal(1);
  endtask

  logic [NAMES-1:0] seen;

  task automatic set_parameter(input string name, input real value);
    int index;
    if (name == "vdd_v") begin index = 0; vdd = value; end
    else if (name == "gain") begin index = 1; gain = value; end
    else if (name == "offset_v") begin index = 2; offset = value; end
    else if (name == "tau0_s") begin index = 3; tau0 = value; end
    else if (name == "tau_slope_s") begin index = 4; tau_slope = value; end
    else if (name == "slew_v_per_s") begin index = 5; slew = value; end
    else if (name == "k2_per_v") begin index = 6; k2 = value; end
    else if (name == "k3_per_v2") begin index = 7; k3 = value; end
    else if (name == "tau_r0_s") begin index = 8; tau_r0 = value; end
    else if (name == "tau_r_slope_s") begin index = 9; tau_r_slope = value; end
    else if (name == "vth_ratio") begin index = 10; vth_ratio = value; end
    else if (name == "cmp_offset_v") begin index = 11; cmp_offset = value; end
    else if (name == "cmp_delay_s") begin index = 12; cmp_delay = value; end
    else if (name == "noise_lp_white_v_rthz") begin index = 13; noise_lp_white = value; end
    else if (name == "noise_lp_flicker_v_rthz") begin index = 14; noise_lp_flicker = value; end
    else if (name == "noise_bb_white_v_rthz") begin index = 15; noise_bb_white = value; end
    else if (name == "noise_bb_flicker_v_rthz") begin index = 16; noise_bb_flicker = value; end
    else if (name == "step_s") begin index = 17; step = value; end
    else fail({"unknown parameter ", name});
    if (seen[index]) fail({"parameter given twice: ", name});
    seen[index] = 1;
  endtask

  task automatic read_parameters;
    string path, name, line;
    int file, count;
    real value;
    if (!$value$plusargs("bril_params=%s", path)) fail("no +bril_params=FILE");
    file = $fopen(path, "r");
    if (file == 0) fail({"can't open ", path});
    seen = '0;
    while ($fgets(line, file)) begin
      if (line.len() < 2 || line[0] == "#") continue;
      count = $sscanf(line, "%s %f", name, value);
      if (count != 2) fail({"unreadable line: ", line});
      set_parameter(name, value);
    end
    $fclose(file);
    if (~&seen) fail($sformatf("%0d of %0d parameters are missing", NAMES - $countones(seen), NAMES));
    if (vdd <= 0 || tau0 <= 0 || tau0 + 31 * tau_slope <= 0 || tau_r0 <= 0 || tau_r0 + 31 * tau_r_slope <= 0
        || slew <= 0 || step <= 0 || vth_ratio <= 0 || vth_ratio >= 1)
      fail("a parameter lies outside its physical range");
  endtask

  initial begin
    read_parameters();
    if (!$value$plusargs("bril_seed=%d", seed)) seed = 1;
    noise_on = !$test$plusargs("bril_quiet");
  end

  // CONTROLLER
  logic cmp, chg_start, chg_stop, dis, cal_en, gclk;
  logic controller_en;

  assign #(EN_SETUP) controller_en = en;

  bril_ctrl controller (
      .clk      (clk),
      .rst_n    (rst_n),
      .en       (controller_en),
      .cmp      (cmp),
      .code     (code),
      .done     (done),
      .chg_start(chg_start),
      .chg_stop (chg_stop),
      .dis      (dis),
      .cal_en   (cal_en),
      .gclk     (gclk)
  );

  // REPLICA
  // C_r charges from vdd through one segment between the rising edges of start and
  // stop, and holds until dis. The segment follows the code during the charge.
  real  replica;            // V on C_r
  real  charge_start;       // s
  logic charging;

  function automatic real replica_tau(input logic [4:0] trial);
    return tau_r0 + tau_r_slope * trial;
  endfunction

  initial begin
    replica  = 0.0;
    charging = 1'b0;
  end

  always @(posedge chg_start)
    if (!dis && cal_en) begin
      charging     = 1'b1;
      charge_start = $realtime * 1e-9;
    end

  always @(posedge chg_stop)
    if (charging) begin
      charging = 1'b0;
      replica  = vdd - (vdd - replica) * $exp(-($realtime * 1e-9 - charge_start) / replica_tau(code));
    end

  always @(posedge dis or negedge cal_en) begin
    charging = 1'b0;
    replica  = 0.0;
  end

  // COMPARATOR
  // 1 while the held replica lies above the threshold, that is while the replica is short.
  // Off, it holds its output low. Its bias follows the en pin through a level shifter,
  // not cal_en, so with en low and cal_en still high it has none and its output can't be
  // trusted. The model then draws the output at random, at once and on every falling
  // clock edge, so that no decision edge shares a time step with a draw.
  integer bias_seed;
  integer draw;

  initial begin
    cmp = 1'b0;
    bias_seed = 7;
  end

  task automatic unbiased;
    draw = $random(bias_seed);
    cmp = draw[0];
  endtask

  always @(replica or cal_en or en)
    if (cal_en && !en) unbiased();
    else cmp <= #(cmp_delay * 1e9) cal_en && (replica > vth_ratio * vdd + cmp_offset);

  always @(negedge clk) if (cal_en && !en) unbiased();

  // FILTER
  // Exact zero-order-hold update of tau dv/dt = gain (in - vdd/2) + n_lp - v, with the
  // output slope clipped at the slew limit, then a static nonlinearity and broadband noise.
  real state, tau, decay, target, change;
  real flicker_bank[2][FLICKER_POLES];  // low-passed and broadband

  function automatic real gaussian();
    return $dist_normal(seed, 0, 1000000) * 1e-6;
  endfunction

  // Flicker noise of density a/sqrt(f) is a bank of first-order low-passed white sources
  // half a decade apart, each of variance a^2 ln(10) times the decades per pole.
  real memory[FLICKER_POLES];
  real memory_step;

  function automatic real flicker(input real density, input int bank);
    real sum, sigma;
    if (step != memory_step) begin
      for (int pole_index = 0; pole_index < FLICKER_POLES; pole_index++)
        memory[pole_index] = $exp(-2.0 * PI * LOWEST_POLE * 10.0 ** (DECADES_PER_POLE * pole_index) * step);
      memory_step = step;
    end
    sum = 0.0;
    sigma = density * $sqrt(DECADES_PER_POLE * $ln(10.0));
    for (int pole_index = 0; pole_index < FLICKER_POLES; pole_index++) begin
      flicker_bank[bank][pole_index] = memory[pole_index] * flicker_bank[bank][pole_index]
          + $sqrt(1.0 - memory[pole_index] * memory[pole_index]) * sigma * gaussian();
      sum += flicker_bank[bank][pole_index];
    end
    return sum;
  endfunction

  function automatic real white(input real density);
    return density / $sqrt(2.0 * step) * gaussian();
  endfunction

  initial begin
    #0;
    state = 0.0;
    memory_step = 0.0;
    for (int pole_index = 0; pole_index < FLICKER_POLES; pole_index++) begin
      flicker_bank[0][pole_index] = 0.0;
      flicker_bank[1][pole_index] = 0.0;
    end
    out = vdd / 2 + offset;
    forever begin
      #(step * 1e9);
      if (en) begin
        tau    = tau0 + tau_slope * code;
        decay  = $exp(-step / tau);
        target = gain * (in - vdd / 2);
        if (noise_on) target += white(noise_lp_white) + flicker(noise_lp_flicker, 0);
        change = (target - state) * (1.0 - decay);
        if (change > slew * step) change = slew * step;
        if (change < -slew * step) change = -slew * step;
        state += change;
        out = vdd / 2 + offset + state + k2 * state * state + k3 * state * state * state;
        if (noise_on) out += white(noise_bb_white) + flicker(noise_bb_flicker, 1);
      end
    end
  end

endmodule
