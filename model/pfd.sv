// Phase-frequency detector
`timescale 1ns / 1fs

module pfd_model (
    input  logic ref2x,
    input  logic vco_out,
    input  logic tap,
    input  logic hold,
    output logic up,
    output logic dn
);

  import model_params::*;

  real delay_ns;
  real reset_ns;
  bit up_set;
  bit dn_set;
  bit resetting;
  int schedule_id;
  int wake_id;

  initial begin
    up = 1'b0;
    dn = 1'b0;
    up_set = 0;
    dn_set = 0;
    resetting = 0;
    schedule_id = 0;
    wake_id = 0;
    wait (ready);
    delay_ns = value("pfd_delay_s") * 1e9;
    reset_ns = value("pfd_reset_s") * 1e9;
  end

  task automatic start_reset(real length_ns);
    resetting = 1;
    schedule_id++;
    wake_id <= #(length_ns) schedule_id;
  endtask

  // Set on rising clock edges, ignored while the reset runs
  always @(posedge ref2x) begin
    if (ref2x === 1'b1 && hold === 1'b0 && !resetting && !up_set) begin
      up_set = 1;
      up <= #(delay_ns) 1'b1;
      if (dn_set) start_reset(delay_ns + reset_ns);
    end
  end

  always @(posedge vco_out) begin
    if (vco_out === 1'b1 && hold === 1'b0 && !resetting && !dn_set) begin
      dn_set = 1;
      dn <= #(delay_ns) 1'b1;
      if (up_set) start_reset(delay_ns + reset_ns);
    end
  end

  // Time out a DN pulse that no reference edge has met
  // The tap fires at pfd_timeout_t, the measured end of the DN pulse, which already holds the
  // delay from the tap to the reset, so the reset starts at once.
  always @(posedge tap) begin
    if (tap === 1'b1 && hold === 1'b0 && dn_set && !up_set && !resetting) start_reset(0.0);
  end

  // End the reset, clearing both outputs
  always @(wake_id) begin
    if (wake_id == schedule_id && resetting) begin
      resetting = 0;
      up_set = 0;
      dn_set = 0;
      up = 1'b0;
      dn = 1'b0;
    end
  end

  always @(hold) begin
    if (hold !== 1'b0) begin
      schedule_id++;
      resetting = 0;
      up_set = 0;
      dn_set = 0;
      up = 1'b0;
      dn = 1'b0;
    end
  end

endmodule
