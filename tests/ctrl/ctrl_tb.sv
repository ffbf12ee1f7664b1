// Self-checking bench of bril_ctrl inside the real-number model, observed at the controller's ports.

`timescale 1ns / 1ps

module ctrl_tb;

  localparam real PERIOD = 1000.0;        // ns, 1 MHz
  localparam real SAMPLE = 100.0;         // ns after a rising edge, for the sequence checker
  localparam real LOOK = 200.0;           // ns after a rising edge, for the cases
  localparam real STOP_TIME = 9750.0;     // ns, off the clock's half-period grid
  localparam real WATCHDOG = 50e6;        // ns
  localparam int LIMIT_CYCLES = 200;      // start of calibration to done
  localparam int HOLD_CYCLES = 40;        // watched after done
  localparam int SETTLE_CYCLES = 32;
  localparam int DISCHARGE_CYCLES = 3;
  localparam int CHARGE_CYCLES = 4;
  localparam int COMPARE_CYCLES = 2;
  localparam int CONFIRM_CYCLES = 3;      // last decision to the edge that finishes
  localparam int BITS = 5;
  localparam int SEGMENT_UNITS = 48;      // R_seg = (48 + code) R_u
  localparam real MARGIN = 0.002;         // replica tau either side of the threshold

  // en to a parked or restarted controller: two synchronizer stages and one edge
  localparam int PARK_CYCLES = 3;
  localparam int RETURN_CYCLES = 3;

  // The model lets en reach the controller this late, a setup window widened from the
  // flops' own so that the en sweep's 50 ns steps land in it.
  localparam real EN_SETUP = 100.0;  // ns

  real filter_in = 1.65;
  real filter_out;
  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic en = 1'b1;
  logic [4:0] code;
  logic done;

  bril_model #(.EN_SETUP(EN_SETUP)) dut (
      .in   (filter_in),
      .out  (filter_out),
      .clk  (clk),
      .rst_n(rst_n),
      .en   (en),
      .code (code),
      .done (done)
  );

  // CONTROLLER PORTS
  // Only the ports of the instance are read, so a netlist of bril_ctrl can stand in.
  wire chg_start = dut.controller.chg_start;
  wire chg_stop = dut.controller.chg_stop;
  wire dis = dut.controller.dis;
  wire cal_en = dut.controller.cal_en;
  wire gclk = dut.controller.gclk;

  // CHECKS
  int checks = 0;
  int failures = 0;

  task automatic check(input bit condition, input string what);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL %0d ns: %s", $time, what);
    end
  endtask

  // CLOCK
  // cycle counts rising edges. It moves before the edge, so that every process
  // woken by an edge, in the controller or here, already sees the new number.
  int cycle = 0;
  bit clock_running = 1'b1;

  initial
    forever begin
      #(PERIOD / 2);
      if (clock_running) begin
        if (!clk) cycle++;
        clk = ~clk;
      end
    end

  task automatic after_edges(input int count);
    repeat (count) @(posedge clk);
    #(LOOK);
  endtask

  // Call it before that cycle's falling edge.
  task automatic falling_edge_of(input int number);
    while (cycle < number) @(posedge clk);
    @(negedge clk);
  endtask

  // ACTIVITY
  int moves = 0;  // every output edge, gclk included
  int code_moves = 0;
  int done_moves = 0;
  int start_rises = 0;
  int stop_rises = 0;
  int dis_falls = 0;
  int gclk_edges = 0;
  int gclk_rise_cycle = -1;

  always @(code or done or chg_start or chg_stop or dis or cal_en or gclk) moves++;
  always @(code) code_moves++;
  always @(done) done_moves++;
  always @(posedge chg_start) start_rises++;
  always @(posedge chg_stop) stop_rises++;
  always @(negedge dis) dis_falls++;
  always @(gclk) gclk_edges++;
  always @(posedge gclk) gclk_rise_cycle = cycle;

  // SEQUENCE CHECKER
  // Follows each calibration from cal_en rising, samples the ports once a cycle and
  // checks every phase against the cycle that opened it. en or rst_n falling ends
  // the calibration, and the case that caused it checks what follows.
  bit following = 1'b0;
  logic [4:0] target;  // code the case must reach
  int calibration_start;
  int discharge_end;
  int charge_start;
  int charge_stop;
  int decision;
  int bits_decided;
  int charges;
  int stops;
  int missed_gclk;
  int strays;
  logic [4:0] last_code;
  logic last_done, last_start, last_stop, last_dis, last_cal_en;

  always @(negedge en or negedge rst_n) following = 1'b0;

  // Code during the charge after `decided` decisions, and after the last one
  function automatic logic [4:0] trial_code(input int decided);
    logic [4:0] kept;
    kept = target & ~(5'b11111 >> decided);
    return decided < BITS ? kept | (5'b10000 >> decided) : kept;
  endfunction

  // Counted once a calibration, at done
  task automatic stray_edge(input string what);
    strays++;
    $display("STRAY %0d ns: %s", $time, what);
  endtask

  task automatic step_checks;
    bit start_rose, start_fell, stop_rose, stop_fell, dis_rose, dis_fell;
    string step;
    start_rose = last_start === 1'b0 && chg_start === 1'b1;
    start_fell = last_start === 1'b1 && chg_start === 1'b0;
    stop_rose = last_stop === 1'b0 && chg_stop === 1'b1;
    stop_fell = last_stop === 1'b1 && chg_stop === 1'b0;
    dis_rose = last_dis === 1'b0 && dis === 1'b1;
    dis_fell = last_dis === 1'b1 && dis === 1'b0;
    step = $sformatf("target %0d, bit %0d", target, BITS - 1 - bits_decided);

    if ((bits_decided < BITS || cycle <= decision + CONFIRM_CYCLES) && gclk !== 1'b1) missed_gclk++;

    // settle
    if (code !== last_code && charges == 0 && bits_decided == 0)
      check(cycle - calibration_start == SETTLE_CYCLES && code === trial_code(0),
            $sformatf("%s: code moves to %0d %0d cycles after cal_en rises", step, code,
                      cycle - calibration_start));

    // discharge
    if (dis_fell) begin
      check(chg_start === 1'b0 && chg_stop === 1'b0, {step, ": dis falls with the window closed"});
      discharge_end = cycle;
    end

    // charge
    if (start_rose) begin
      if (bits_decided == 0)
        check(cycle - calibration_start == SETTLE_CYCLES + DISCHARGE_CYCLES,
              $sformatf("%s: first charge %0d cycles after cal_en rises", step, cycle - calibration_start));
      else
        check(cycle - decision == DISCHARGE_CYCLES,
              $sformatf("%s: charge %0d cycles after the decision", step, cycle - decision));
      check(discharge_end == cycle - 1, {step, ": dis falls one cycle before the charge"});
      check(code === trial_code(bits_decided), $sformatf("%s: trial code %0d", step, code));
      check(cal_en === 1'b1, {step, ": comparator on during the charge"});
      charges++;
      charge_start = cycle;
    end
    if (stop_rose) begin
      check(charges == stops + 1 && cycle - charge_start == CHARGE_CYCLES,
            $sformatf("%s: charge window of %0d cycles", step, cycle - charge_start));
      stops++;
      charge_stop = cycle;
    end

    // hold and decision
    if (start_fell) begin
      check(stops == charges && cycle - charge_stop == COMPARE_CYCLES,
            $sformatf("%s: %0d cycles from the stop edge to the decision", step, cycle - charge_stop));
      check(dis_rose, {step, ": discharge starts on the decision edge"});
      bits_decided++;
      decision = cycle;
      check(code === trial_code(bits_decided), $sformatf("%s: code %0d after the decision", step, code));
      if (bits_decided == BITS) begin
        check(last_cal_en === 1'b1 && cal_en === 1'b0, {step, ": comparator off on the last decision"});
        check(done === 1'b0, {step, ": done still low on the last decision"});
      end else
        check(cal_en === 1'b1, {step, ": comparator stays on between bits"});
    end else begin
      if (dis_rose) stray_edge({step, ": dis rises outside a decision"});
      if (code !== last_code && (charges > 0 || bits_decided > 0)) stray_edge({step, ": code moves outside a decision"});
      if (bits_decided < BITS && cal_en !== 1'b1) stray_edge({step, ": comparator off before the last decision"});
    end
    if (stop_fell)
      check(bits_decided > 0 && cycle == decision + 1, {step, ": chg_stop falls one cycle after the decision"});

    // done
    if (done !== last_done) begin
      check(done === 1'b1 && bits_decided == BITS && cycle == decision + CONFIRM_CYCLES + 1,
            $sformatf("%s: done moves to %b %0d cycles after the last decision", step, done, cycle - decision));
      check(gclk === 1'b0 && gclk_rise_cycle == decision + CONFIRM_CYCLES, {step, ": gated clock stopped low before done"});
      check(missed_gclk == 0, $sformatf("%s: gated clock missed %0d cycles", step, missed_gclk));
      check(strays == 0, $sformatf("%s: %0d stray output edges during the calibration", step, strays));
      following = 1'b0;
    end
  endtask

  always @(posedge clk) begin
    #(SAMPLE);
    if (last_cal_en === 1'b0 && cal_en === 1'b1 && rst_n === 1'b1 && en === 1'b1) begin
      following = 1'b1;
      calibration_start = cycle;
      discharge_end = -1;
      bits_decided = 0;
      charges = 0;
      stops = 0;
      missed_gclk = 0;
      strays = 0;
    end else if (following) step_checks();
    last_code = code;
    last_done = done;
    last_start = chg_start;
    last_stop = chg_stop;
    last_dis = dis;
    last_cal_en = cal_en;
  end

  // EDGE ORDER
  // The replica's window is framed by the rising edges of start and stop, so their
  // falling edges must leave it closed. These catch what a once-a-cycle sample misses.
  always @(negedge chg_start) if (following) check(chg_stop === 1'b1, "chg_start falls while chg_stop is high");
  always @(negedge chg_stop) if (following) check(chg_start === 1'b0, "chg_stop falls while chg_start is low");
  always @(posedge chg_start) if (following) check(dis === 1'b0, "chg_start rises while dis is low");
  always @(posedge done) check(gclk === 1'b0, "gclk low when done rises");

  // REPLICA PLACEMENT
  // The threshold tau charges C_r to the comparator's trip point in exactly the window.
  real threshold;  // s

  function automatic real threshold_tau();
    return CHARGE_CYCLES * PERIOD * 1e-9 / -$ln(1.0 - dut.vth_ratio - dut.cmp_offset / dut.vdd);
  endfunction

  // The replica follows the segment law, with tau_r(at) = tau.
  task automatic place_replica(input real tau, input real at);
    real unit;
    unit = tau / (SEGMENT_UNITS + at);
    dut.tau_r0 = SEGMENT_UNITS * unit;
    dut.tau_r_slope = unit;
  endtask

  task automatic aim(input logic [4:0] value);
    target = value;
    place_replica(threshold, value + 0.5);
  endtask

  // CALIBRATION
  int release_cycle;

  task automatic reset_pulse;
    @(negedge clk);
    rst_n = 1'b0;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    release_cycle = cycle;
  endtask

  task automatic wait_done(input int from, input string label);
    while (done !== 1'b1 && cycle - from < LIMIT_CYCLES + 10) after_edges(1);
    check(done === 1'b1 && cycle - from <= LIMIT_CYCLES,
          $sformatf("%s: done after %0d cycles", label, cycle - from));
    check(code === target, $sformatf("%s: code %0d, expected %0d", label, code, target));
  endtask

  task automatic check_still(input int count, input string label);
    int moves_before;
    moves_before = moves;
    after_edges(count);
    check(moves == moves_before, $sformatf("%s: %0d output edges in the %0d cycles after done", label,
                                     moves - moves_before, count));
    check(done === 1'b1 && code === target, {label, ": code and done held"});
  endtask

  task automatic calibrate(input string label);
    reset_pulse();
    wait_done(release_cycle, label);
    check_still(HOLD_CYCLES, label);
  endtask

  // PHASES
  typedef enum {SETTLE, DISCHARGE, CHARGE, HOLD} phase_t;

  function automatic string phase_name(input phase_t phase);
    case (phase)
      SETTLE: return "settle";
      DISCHARGE: return "discharge";
      CHARGE: return "charge";
      default: return "hold";
    endcase
  endfunction

  function automatic int phase_cycles(input phase_t phase);
    case (phase)
      SETTLE: return SETTLE_CYCLES;
      DISCHARGE: return DISCHARGE_CYCLES;
      CHARGE: return CHARGE_CYCLES;
      default: return COMPARE_CYCLES;
    endcase
  endfunction

  function automatic string where(input phase_t phase, input int step, input bit late);
    string position;
    if (step == BITS) return "after the last decision";
    if (late) position = "late";
    else position = "early";
    return $sformatf("%s in the %s of bit %0d", position, phase_name(phase), BITS - 1 - step);
  endfunction

  function automatic string level(input bit high);
    if (high) return "high";
    return "low";
  endfunction

  // Waits for the edge that opens a phase of step `step` (0 for bit 4, 5 for the
  // cycle after the last decision) and gives its cycle number.
  task automatic phase_opening(input phase_t phase, input int step, output int opening);
    bit reached;
    int waited;
    reached = 1'b0;
    waited = 0;
    while (!reached && waited < LIMIT_CYCLES) begin
      after_edges(1);
      waited++;
      case (phase)
        SETTLE: reached = following;
        DISCHARGE: reached = following && (step == 0 ? cycle >= calibration_start + SETTLE_CYCLES : bits_decided >= step);
        CHARGE: reached = following && charges > step;
        HOLD: reached = following && stops > step;
      endcase
    end
    check(reached, $sformatf("%s reached", where(phase, step, 1'b0)));
    case (phase)
      SETTLE: opening = calibration_start;
      DISCHARGE: opening = step == 0 ? calibration_start + SETTLE_CYCLES : decision;
      CHARGE: opening = charge_start;
      default: opening = charge_stop;
    endcase
  endtask

  // Falling edge half a cycle into the phase, or half a cycle before its closing edge
  task automatic inside_phase(input phase_t phase, input int step, input bit late);
    int opening;
    phase_opening(phase, step, opening);
    falling_edge_of(opening + (late ? phase_cycles(phase) - 1 : 0));
  endtask

  // ENABLE
  // en reaches the sequence through the synchronizer, so steps may go on until the
  // edge that parks it, and only from there on must everything stay still.
  task automatic enable_case(input phase_t phase, input int step, input bit late);
    string label;
    int codes, dones, starts, stops_before, dis_before, gclk_before, waited, back;
    label = {"en low ", where(phase, step, late)};
    aim(21);
    reset_pulse();
    inside_phase(phase, step, late);
    dones = done_moves;
    en = 1'b0;

    after_edges(PARK_CYCLES);
    check(chg_start === 1'b0 && dis === 1'b1 && cal_en === 1'b0, {label, ": parked with C_r discharged"});
    codes = code_moves;
    starts = start_rises;
    stops_before = stop_rises;
    dis_before = dis_falls;
    @(negedge clk);
    #1;
    gclk_before = gclk_edges;
    after_edges(10);
    check(gclk_edges == gclk_before, {label, ": gated clock stopped while en is low"});
    check(code_moves == codes, {label, ": code kept once parked"});
    check(done_moves == dones && done === 1'b0, {label, ": done kept low while en is low"});
    check(start_rises == starts && stop_rises == stops_before && dis_falls == dis_before,
          {label, ": no step once parked"});

    @(negedge clk);
    en = 1'b1;
    back = cycle;
    waited = 0;
    while (cal_en !== 1'b1 && waited < RETURN_CYCLES) begin
      after_edges(1);
      waited++;
    end
    check(cal_en === 1'b1, {label, ": calibration restarts when en returns"});
    wait_done(back, label);
    check_still(10, label);
  endtask

  // en falling half a cycle after the last decision reaches the synchronizer on the
  // next edge, so the decision is not confirmed, and the controller parks and
  // calibrates again when en returns. A cycle later the confirming sample is already
  // taken, so done rises as usual and en returning starts nothing.
  task automatic enable_after_last_decision(input int after);
    string label;
    int opening, moves_before;
    label = $sformatf("en low %0d.5 cycles after the last decision", after);
    aim(21);
    reset_pulse();
    phase_opening(DISCHARGE, BITS, opening);
    falling_edge_of(opening + after);
    en = 1'b0;
    while (cycle < opening + CONFIRM_CYCLES + 1) @(posedge clk);
    #(LOOK);
    if (after == 0) begin
      check(done === 1'b0 && cal_en === 1'b0 && dis === 1'b1, {label, ": parked, done low"});
      after_edges(10);
      check(done === 1'b0, {label, ": done low while en is low"});
      @(negedge clk);
      en = 1'b1;
      wait_done(cycle, label);
      check_still(10, label);
    end else begin
      check(done === 1'b1 && code === target, {label, ": done after the confirmation"});
      moves_before = moves;
      after_edges(10);
      @(negedge clk);
      en = 1'b1;
      after_edges(20);
      check(moves == moves_before && done === 1'b1 && code === target, {label, ": nothing moves after done"});
    end
  endtask

  task automatic enable_after_done;
    int moves_before;
    aim(9);
    calibrate("before en low after done");
    moves_before = moves;
    @(negedge clk);
    en = 1'b0;
    after_edges(20);
    check(moves == moves_before && done === 1'b1 && code === target, "en low after done: nothing moves");
    @(negedge clk);
    en = 1'b1;
    after_edges(20);
    check(moves == moves_before && done === 1'b1 && code === target, "en back after done: no new calibration");
  endtask

  // EN ACROSS THE LAST DECISION
  // en falls in steps from a period before the edge of the last decision to a period
  // after it. done may rise only once every decision since reset was taken before en
  // fell, or after it returned, and the calibration must end at the target.
  localparam real SWEEP_STEP = 50.0;  // ns
  localparam real SWEEP_SPAN = 1025.0;  // ns either side of the edge, off the half-period grid
  localparam int LOW_CYCLES = 10;

  real en_fell_at = -1.0;  // ns, armed by the sweep only
  real en_rose_at = -1.0;
  real decided_at;  // ns, last rising edge of dis
  int last_decision_cycles;  // from reset release
  int sweep_points = 0;
  int sweep_misses = 0;

  always @(posedge dis) decided_at = $realtime;

  always @(posedge done)
    if (en_fell_at >= 0.0) begin
      check(decided_at < en_fell_at || (en_rose_at >= 0.0 && decided_at > en_rose_at),
            $sformatf("en sweep: done rises after a decision %0.0f ns after en fell", decided_at - en_fell_at));
      check(code === target, $sformatf("en sweep: done rises with code %0d, expected %0d", code, target));
    end

  task automatic sweep_case(input logic [4:0] value, input real offset);
    string label;
    int failures_before;
    real edge_at;
    label = $sformatf("en low %0.0f ns from the last decision, target %0d", offset, value);
    failures_before = failures;
    aim(value);
    reset_pulse();
    while (cycle < release_cycle + last_decision_cycles - 2) @(posedge clk);
    edge_at = $realtime + 2 * PERIOD;
    #(edge_at + offset - $realtime);
    en_rose_at = -1.0;
    en_fell_at = $realtime;
    en = 1'b0;

    after_edges(LOW_CYCLES);
    if (offset > 0.0)
      check(decided_at > edge_at - SAMPLE && decided_at < edge_at + SAMPLE, {label, ": the swept edge is the last decision"});
    @(negedge clk);
    en = 1'b1;
    en_rose_at = $realtime;
    wait_done(cycle, label);
    check_still(10, label);
    en_fell_at = -1.0;

    sweep_points++;
    if (failures != failures_before) sweep_misses++;
  endtask

  task automatic enable_sweep;
    aim(21);
    calibrate("before the en sweep");
    last_decision_cycles = decision - release_cycle;
    for (real offset = -SWEEP_SPAN; offset <= SWEEP_SPAN; offset += SWEEP_STEP) begin
      sweep_case(21, offset);
      sweep_case(10, offset);
    end
    $display("en sweep: %0d points, %0d with failures", sweep_points, sweep_misses);
  endtask

  // RESET
  task automatic reset_case(input phase_t phase, input int step, input bit late, input bit clock_high);
    string label;
    label = $sformatf("rst_n low %s, clock %s", where(phase, step, late), level(clock_high));
    aim(12);
    reset_pulse();
    inside_phase(phase, step, late);
    if (clock_high) begin
      @(posedge clk);
      #(SAMPLE);
    end
    rst_n = 1'b0;
    #1;
    check(code === 5'd14 && done === 1'b0, {label, ": code back to 14 and done low"});
    check(chg_start === 1'b0 && chg_stop === 1'b0 && dis === 1'b1 && cal_en === 1'b0,
          {label, ": window closed, C_r discharged, comparator off"});
    @(negedge clk);
    #1;
    check(gclk === 1'b0, {label, ": gated clock low in reset"});
    @(negedge clk);
    rst_n = 1'b1;
    release_cycle = cycle;
    wait_done(release_cycle, label);
    check_still(10, label);
  endtask

  task automatic reset_after_done;
    aim(26);
    calibrate("before reset after done");
    @(negedge clk);
    rst_n = 1'b0;
    #1;
    check(code === 5'd14 && done === 1'b0 && cal_en === 1'b0 && dis === 1'b1, "reset after done: code 14, done low");
    aim(3);
    @(negedge clk);
    rst_n = 1'b1;
    release_cycle = cycle;
    wait_done(release_cycle, "calibration after a reset after done");
    check_still(10, "calibration after a reset after done");
  endtask

  // CLOCK STOPS
  // A stop inside the charge window lengthens it, which can only keep the bit on
  // trial, so those cases aim at a code whose bit under trial is set.
  task automatic stop_clock(input int number, input bit high);
    if (high) begin
      while (cycle < number) @(posedge clk);
    end else falling_edge_of(number);
    clock_running = 1'b0;
    #1;
  endtask

  task automatic clock_case(input phase_t phase, input int step, input bit late, input bit high);
    string label;
    int opening, moves_before;
    label = $sformatf("clock stopped %s %s", level(high), where(phase, step, late));
    aim(21);
    reset_pulse();
    phase_opening(phase, step, opening);
    stop_clock(opening + (late ? phase_cycles(phase) - 1 : 0), high);
    moves_before = moves;
    #(STOP_TIME);
    check(moves == moves_before, {label, ": nothing moves while the clock is stopped"});
    clock_running = 1'b1;
    wait_done(release_cycle, label);
    check_still(10, label);
  endtask

  task automatic clock_after_done(input bit high);
    string label;
    int moves_before;
    label = $sformatf("clock stopped %s after done", level(high));
    aim(17);
    calibrate({"before ", label});
    moves_before = moves;
    stop_clock(cycle + 1, high);
    #(STOP_TIME);
    check(moves == moves_before, {label, ": nothing moves while the clock is stopped"});
    clock_running = 1'b1;
    check_still(20, {label, ", restarted"});
  endtask

  // CASES
  initial begin
    #1;
    threshold = threshold_tau();

    @(negedge clk);
    rst_n = 1'b0;
    @(negedge clk);
    #1;
    check(code === 5'd14 && done === 1'b0 && chg_start === 1'b0 && chg_stop === 1'b0 && dis === 1'b1 &&
          cal_en === 1'b0 && gclk === 1'b0, "outputs at their reset values");

    // Every code, with the replica just short at it and just long at the next one
    for (int value = 0; value < 32; value++) begin
      target = value;
      place_replica(threshold * (1.0 - MARGIN), value);
      calibrate($sformatf("code %0d, replica just short at it", value));
      if (value < 31) begin
        place_replica(threshold * (1.0 + MARGIN), value + 1);
        calibrate($sformatf("code %0d, replica just long at the next", value));
      end
    end
    target = 0;
    place_replica(1.1 * threshold, 0);
    calibrate("replica long at every code");
    target = 31;
    place_replica(0.9 * threshold, 31);
    calibrate("replica short at every code");

    // en low during calibration and after done
    enable_case(SETTLE, 0, 1'b0);
    enable_case(SETTLE, 0, 1'b1);
    for (int step = 0; step < BITS; step += 2)
      for (int late = 0; late < 2; late++) begin
        enable_case(DISCHARGE, step, late);
        enable_case(CHARGE, step, late);
        enable_case(HOLD, step, late);
      end
    enable_after_last_decision(0);
    enable_after_last_decision(1);
    enable_after_done();
    enable_sweep();

    // rst_n low during calibration and after done
    reset_case(SETTLE, 0, 1'b1, 1'b0);
    reset_case(CHARGE, 1, 1'b0, 1'b0);
    reset_case(CHARGE, 1, 1'b0, 1'b1);
    reset_case(HOLD, 4, 1'b1, 1'b0);
    reset_case(DISCHARGE, BITS, 1'b0, 1'b0);
    reset_after_done();

    // Clock stopped during calibration and after done
    clock_case(SETTLE, 0, 1'b0, 1'b0);
    clock_case(SETTLE, 0, 1'b1, 1'b1);
    clock_case(DISCHARGE, 1, 1'b1, 1'b1);
    clock_case(CHARGE, 2, 1'b1, 1'b0);
    clock_case(CHARGE, 2, 1'b0, 1'b1);
    clock_case(HOLD, 4, 1'b1, 1'b1);
    clock_case(HOLD, 4, 1'b0, 1'b0);
    clock_case(DISCHARGE, BITS, 1'b0, 1'b1);
    clock_case(DISCHARGE, BITS, 1'b0, 1'b0);
    clock_after_done(1'b0);
    clock_after_done(1'b1);

    $display("controller bench: %0d checks, %0d failures", checks, failures);
    $finish;
  end

  initial begin
    #(WATCHDOG);
    $display("FAIL %0d ns: the bench did not finish", $time);
    $fatal(1);
  end

endmodule
