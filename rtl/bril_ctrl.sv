// Successive-approximation controller that trims the BRIL cutoff against the replica.

`timescale 1ns / 1ns

module bril_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       cmp,        // 1 = replica short
    output logic [4:0] code,
    output logic       done,
    output logic       chg_start,
    output logic       chg_stop,
    output logic       dis,
    output logic       cal_en,
    output logic       gclk
);

  localparam logic [4:0] CODE_RESET = 5'd14;
  localparam int SETTLE_CYCLES = 32;
  localparam int CONFIRM_CYCLES = 3;

  // STEP PHASES
  // Each edge below ends the phase of that number: a 3-cycle discharge,
  // exactly 4 cycles of charge, then a 2-cycle hold before the decision.
  localparam logic [3:0] PHASE_STOP_LOW = 4'd0;
  localparam logic [3:0] PHASE_DISCHARGE_END = 4'd1;
  localparam logic [3:0] PHASE_CHARGE = 4'd2;
  localparam logic [3:0] PHASE_HOLD = 4'd6;
  localparam logic [3:0] PHASE_DECIDE = 4'd8;

  typedef enum logic [2:0] {
    IDLE,
    SETTLE,
    STEP,
    CONFIRM,
    FINISHED
  } state_t;

  state_t     state;
  logic [5:0] count;  // settle cycles, step phase, then confirm cycles
  logic [4:0] trial;  // one-hot bit under test
  logic [1:0] en_sync;
  logic       gate_enable;
  logic       comparator_on;

  // ENABLE SYNCHRONIZER
  // The only reader of en, so the sequence, cal_en and done see it two cycles late.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) en_sync <= 2'b00;
    else en_sync <= {en_sync[0], en};

  // CLOCK GATE
  // The gate stays open in IDLE until the state machine has parked, so that
  // en falling mid-calibration still reaches the discharge state.
  assign gate_enable = (state != FINISHED) && (en_sync[1] || state != IDLE);

  bril_ctrl_gate clock_gate (
      .clk   (clk),
      .rst_n (rst_n),
      .enable(gate_enable),
      .gclk  (gclk)
  );

  assign cal_en = comparator_on;

  // SEQUENCE
  // chg_start always falls while chg_stop is high, and chg_stop falls only
  // once chg_start is low, because the replica charges on start and not stop.
  // The comparator's bias dies with the en pin itself, so until the edge that parks
  // the sequence the steps may run on a dying comparator. Those bits are taken again
  // after the restart. The last one counts only once the synchronizer has shown en
  // still high on the edge after the decision, which it does on the third (CONFIRM).
  always_ff @(posedge gclk or negedge rst_n)
    if (!rst_n) begin
      state         <= IDLE;
      count         <= '0;
      trial         <= '0;
      code          <= CODE_RESET;
      chg_start     <= 1'b0;
      chg_stop      <= 1'b0;
      dis           <= 1'b1;
      comparator_on <= 1'b0;
    end else if (!en_sync[1] && state != FINISHED) begin
      state         <= IDLE;
      count         <= '0;
      chg_start     <= 1'b0;
      dis           <= 1'b1;
      comparator_on <= 1'b0;
    end else begin
      case (state)
        IDLE: begin
          state         <= SETTLE;
          count         <= '0;
          chg_stop      <= 1'b0;
          comparator_on <= 1'b1;
        end

        SETTLE: begin
          count <= count + 1'b1;
          if (count == SETTLE_CYCLES - 1) begin
            state <= STEP;
            count <= '0;
            trial <= 5'b10000;
            code  <= 5'b10000;
          end
        end

        STEP: begin
          count <= count + 1'b1;
          case (count[3:0])
            PHASE_STOP_LOW: chg_stop <= 1'b0;
            PHASE_DISCHARGE_END: dis <= 1'b0;
            PHASE_CHARGE: chg_start <= 1'b1;
            PHASE_HOLD: chg_stop <= 1'b1;
            PHASE_DECIDE: begin
              count     <= '0;
              chg_start <= 1'b0;
              dis       <= 1'b1;
              trial     <= trial >> 1;
              code      <= (cmp ? code : code & ~trial) | (trial >> 1);
              if (trial[0]) begin
                state         <= CONFIRM;
                comparator_on <= 1'b0;
              end
            end
            default: ;
          endcase
        end

        CONFIRM: begin
          count <= count + 1'b1;
          if (count == CONFIRM_CYCLES - 1) state <= FINISHED;
        end

        default: ;
      endcase
    end

  // DONE
  // done is clocked by the free-running clock, one cycle after the confirmation,
  // when the gated clock has already stopped low.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) done <= 1'b0;
    else done <= (state == FINISHED);

endmodule

module bril_ctrl_gate (
    input  logic clk,
    input  logic rst_n,
    input  logic enable,
    output logic gclk
);

`ifdef SYNTHESIS
  // Synthesis takes the kit's clock-gate cell, whose Liberty carries the
  // gating checks that a separate latch and AND gate would lack. Its clock is
  // held low in reset, so that its latch takes the low enable as the model's does.
  logic cell_clock;

  assign cell_clock = clk & rst_n;

  sg13g2_lgcp_1 gate (
      .CLK (cell_clock),
      .GATE(enable),
      .GCLK(gclk)
  );
`else
  logic enable_latched;

  // Transparent in reset too, where enable is low, so that gclk is known with the
  // clock held high since power-up. A latch cleared by reset would hold gclk still,
  // and the co-simulation, whose rst_n is low from time zero with no edge, resets
  // the sequence only on a gated edge.
  always_latch
    if (!clk || !rst_n) enable_latched = enable;

  assign gclk = clk & enable_latched;
`endif

endmodule
