// VCO trim search
`timescale 1ns / 1ps

module cal_search #(
    parameter int SETTLE_CYCLES = 32,
    parameter int WINDOW_CYCLES = 32,
    parameter int READ_CYCLES = 4,
    parameter int STOP_CYCLES = 2,
    parameter int TARGET_COUNT = 128
) (
    input  logic       clk_ref,
    input  logic       clk_vco,
    input  logic       rst_n,
    input  logic       freerun,
    output logic [4:0] trim,
    output logic       hold,
    output logic       prech,
    output logic       vco_en,
    output logic       clk_en,
    output logic       cal_done
);

  typedef enum logic [2:0] {
    SETTLE,
    WINDOW,
    READ,
    STOP,
    DONE
  } state_t;

  localparam int LONGEST_STEP = SETTLE_CYCLES > WINDOW_CYCLES ? SETTLE_CYCLES : WINDOW_CYCLES;
  localparam int CYCLE_BITS = $clog2(LONGEST_STEP);

  state_t state;
  logic [CYCLE_BITS-1:0] cycles;
  logic [CYCLE_BITS-1:0] last_cycle;
  logic step_end;
  logic step_clk;
  logic [2:0] bit_index;
  logic window;
  logic [8:0] count_kept;
  logic [8:0] count_cleared;
  logic kept_any;
  logic cleared_any;
  logic sync_arm;
  logic arm_next;

  // Count VCO half cycles, one counter on each edge
  logic [7:0] count_rise;
  logic [7:0] count_fall;
  logic [8:0] count_sum;
  logic sync_clk;

  // Clock the window synchronisers only while the carrier domain arms them
  // sync_arm is asynchronous to clk_vco, so the gate can pass a short pulse as it changes.
  // It rises a carrier cycle before the window moves and falls several cycles after, when
  // every synchroniser flip-flop already holds the window, so such a pulse changes nothing.
  clock_gate sync_gate (
      .clk   (clk_vco),
      .enable(sync_arm),
      .gated (sync_clk)
  );

  half_cycle_counter rise_counter (
      .clk     (clk_vco),
      .sync_clk(sync_clk),
      .rst_n   (rst_n),
      .window  (window),
      .count   (count_rise)
  );

  half_cycle_counter fall_counter (
      .clk     (~clk_vco),
      .sync_clk(~sync_clk),
      .rst_n   (rst_n),
      .window  (window),
      .count   (count_fall)
  );

  // Show the counts to the compare only in the read step
  // The counters change on every VCO edge of a window, and the adder, compare and rounding
  // behind them would follow each change.
  logic reading;
  logic [7:0] rise_read;
  logic [7:0] fall_read;

  assign reading = state == READ;

  read_gate rise_gate (
      .count(count_rise),
      .show (reading),
      .shown(rise_read)
  );

  read_gate fall_gate (
      .count(count_fall),
      .show (reading),
      .shown(fall_read)
  );

  assign count_sum = {1'b0, rise_read} + {1'b0, fall_read};

  // Decide the bit under test once the counters have stopped
  logic too_fast;
  logic [4:0] trim_decided;
  assign too_fast = count_sum > 9'(TARGET_COUNT);

  always_comb begin
    trim_decided = trim;
    if (too_fast) trim_decided[bit_index] = 1'b0;
  end

  // Round between the last kept code and the one above it
  logic [4:0] trim_rounded;
  logic [8:0] error_kept;
  logic [8:0] error_cleared;
  logic [8:0] last_kept;
  logic [8:0] last_cleared;
  logic last_kept_any;
  logic last_cleared_any;

  assign last_kept = too_fast ? count_kept : count_sum;
  assign last_cleared = too_fast ? count_sum : count_cleared;
  assign last_kept_any = !too_fast || kept_any;
  assign last_cleared_any = too_fast || cleared_any;
  assign error_kept = 9'(TARGET_COUNT) - last_kept;
  assign error_cleared = last_cleared - 9'(TARGET_COUNT);

  always_comb begin
    trim_rounded = trim_decided;
    if (last_kept_any && last_cleared_any && trim_decided != 5'd31 && error_cleared < error_kept)
      trim_rounded = trim_decided + 5'd1;
  end

  // Count carrier cycles within the step
  always_comb begin
    case (state)
      SETTLE:  last_cycle = CYCLE_BITS'(SETTLE_CYCLES - 1);
      WINDOW:  last_cycle = CYCLE_BITS'(WINDOW_CYCLES - 1);
      READ:    last_cycle = CYCLE_BITS'(READ_CYCLES - 1);
      default: last_cycle = CYCLE_BITS'(STOP_CYCLES - 1);
    endcase
  end

  assign step_end = state != DONE && cycles == last_cycle;

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) cycles <= '0;
    else if (step_end) cycles <= '0;
    else if (state != DONE) cycles <= cycles + 1'b1;
  end

  // Arm the window synchronisers from a cycle before the window moves until it has passed
  // both stages, at least four VCO edges later
  always_comb begin
    case (state)
      SETTLE:  arm_next = cycles >= CYCLE_BITS'(SETTLE_CYCLES - 3);
      WINDOW:  arm_next = cycles < CYCLE_BITS'(4) || cycles >= CYCLE_BITS'(WINDOW_CYCLES - 3);
      READ:    arm_next = 1'b1;
      default: arm_next = 1'b0;
    endcase
  end

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) sync_arm <= 1'b0;
    else sync_arm <= arm_next;
  end

  // Clock the step registers only at the end of a step, 12 edges a search
  clock_gate step_gate (
      .clk    (clk_ref),
      .enable (step_end),
      .gated  (step_clk)
  );

  // Sequence the search
  always_ff @(posedge step_clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= SETTLE;
      bit_index <= 3'd4;
      window <= 1'b0;
      trim <= 5'b10000;
      hold <= 1'b1;
      prech <= 1'b1;
      vco_en <= 1'b1;
      clk_en <= 1'b1;
      cal_done <= 1'b0;
      count_kept <= '0;
      count_cleared <= '0;
      kept_any <= 1'b0;
      cleared_any <= 1'b0;
    end else begin
      case (state)
        SETTLE: begin
          window <= 1'b1;
          prech <= 1'b0;
          state <= WINDOW;
        end

        WINDOW: begin
          window <= 1'b0;
          state <= READ;
        end

        READ: begin
          if (too_fast) begin
            count_cleared <= count_sum;
            cleared_any <= 1'b1;
          end else begin
            count_kept <= count_sum;
            kept_any <= 1'b1;
          end
          if (bit_index == 3'd0) begin
            trim <= trim_rounded;
            vco_en <= 1'b0;
            state <= STOP;
          end else begin
            trim <= trim_decided;
            trim[bit_index-3'd1] <= 1'b1;
            bit_index <= bit_index - 3'd1;
            window <= 1'b1;
            state <= WINDOW;
          end
        end

        STOP: begin
          vco_en <= 1'b1;
          hold <= freerun;
          clk_en <= 1'b0;
          cal_done <= 1'b1;
          state <= DONE;
        end

        default: ;
      endcase
    end
  end

endmodule

// Window counter in the VCO domain
module half_cycle_counter (
    input  logic       clk,
    input  logic       sync_clk,
    input  logic       rst_n,
    input  logic       window,
    output logic [7:0] count
);

  logic window_meta;
  logic window_sync;
  logic clear_n;
  logic count_clk;

  // Synchronise the window
  always_ff @(posedge sync_clk or negedge rst_n) begin
    if (!rst_n) begin
      window_meta <= 1'b0;
      window_sync <= 1'b0;
    end else begin
      window_meta <= window;
      window_sync <= window_meta;
    end
  end

  // Clear the count for the one clock cycle between the two stages as the window opens
  assign clear_n = rst_n & ~(window_meta & ~window_sync);

  // Count while the window is open, and stop at full count
  clock_gate count_gate (
      .clk   (clk),
      .enable(window_sync & ~&count),
      .gated (count_clk)
  );

  // Ripple the count, so that bit k is clocked once in 2^k edges
  // The count settles within a few nanoseconds of an edge, and it is read only in the
  // read step, after the window has closed.
  always_ff @(posedge count_clk or negedge clear_n) begin
    if (!clear_n) count[0] <= 1'b0;
    else count[0] <= ~count[0];
  end

  for (genvar k = 1; k < 8; k++) begin : ripple
    always_ff @(negedge count[k-1] or negedge clear_n) begin
      if (!clear_n) count[k] <= 1'b0;
      else count[k] <= ~count[k];
    end
  end

endmodule

// Count gate for the read step
// Synthesis keeps it a module of its own, because it otherwise moves the gate behind the
// adder's first stage, which then follows every count.
(* keep_hierarchy *)
module read_gate (
    input  logic [7:0] count,
    input  logic       show,
    output logic [7:0] shown
);

  assign shown = count & {8{show}};

endmodule

// Latch clock gate
// Synthesis maps it to the kit's gate cell through the flow's clock gate module.
module clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated
);

`ifdef SYNTHESIS
  OPENROAD_CLKGATE gate (
      .CK (clk),
      .E  (enable),
      .GCK(gated)
  );
`else
  logic enable_latched;

  always_latch if (!clk) enable_latched = enable;
  assign gated = clk & enable_latched;
`endif

endmodule
