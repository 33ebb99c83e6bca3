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

  state_t state;
  logic [7:0] cycles;
  logic [2:0] bit_index;
  logic window;
  logic [8:0] count_kept;
  logic [8:0] count_cleared;
  logic kept_any;
  logic cleared_any;

  // Count VCO half cycles, one counter on each edge
  logic [7:0] count_rise;
  logic [7:0] count_fall;
  logic [8:0] count_sum;

  half_cycle_counter rise_counter (
      .clk   (clk_vco),
      .rst_n (rst_n),
      .window(window),
      .count (count_rise)
  );

  half_cycle_counter fall_counter (
      .clk   (~clk_vco),
      .rst_n (rst_n),
      .window(window),
      .count (count_fall)
  );

  assign count_sum = {1'b0, count_rise} + {1'b0, count_fall};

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

  // Sequence the search on the carrier clock
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      state <= SETTLE;
      cycles <= '0;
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
          cycles <= cycles + 8'd1;
          if (cycles == 8'(SETTLE_CYCLES - 1)) begin
            cycles <= '0;
            window <= 1'b1;
            prech <= 1'b0;
            state <= WINDOW;
          end
        end

        WINDOW: begin
          cycles <= cycles + 8'd1;
          if (cycles == 8'(WINDOW_CYCLES - 1)) begin
            cycles <= '0;
            window <= 1'b0;
            state <= READ;
          end
        end

        READ: begin
          cycles <= cycles + 8'd1;
          if (cycles == 8'(READ_CYCLES - 1)) begin
            cycles <= '0;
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
        end

        STOP: begin
          cycles <= cycles + 8'd1;
          if (cycles == 8'(STOP_CYCLES - 1)) begin
            cycles <= '0;
            vco_en <= 1'b1;
            hold <= freerun;
            clk_en <= 1'b0;
            cal_done <= 1'b1;
            state <= DONE;
          end
        end

        default: ;
      endcase
    end
  end

endmodule

// Window counter in the VCO domain
module half_cycle_counter (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       window,
    output logic [7:0] count
);

  logic window_meta;
  logic window_sync;
  logic window_last;

  // Synchronise the window, then count while it is open
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      window_meta <= 1'b0;
      window_sync <= 1'b0;
      window_last <= 1'b0;
      count <= '0;
    end else begin
      window_meta <= window;
      window_sync <= window_meta;
      window_last <= window_sync;
      if (window_sync && !window_last) count <= 8'd1;
      else if (window_sync && count != 8'hff) count <= count + 8'd1;
    end
  end

endmodule
