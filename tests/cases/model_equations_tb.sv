// Model equations against their closed forms
`timescale 1ns / 1fs

module model_equations_tb;

  import model_params::*;

  localparam real PULSE_START = 200e-9;
  localparam real PULSE_STOP = 500e-9;
  localparam real SAMPLE_STEP = 25e-9;
  localparam real SAMPLE_OFFSET = 5e-9;
  localparam int SAMPLES = 52;
  localparam real PERIOD = 1.0 / 27.12e6;
  localparam real VCO_EDGE = 2000e-9;

  string params_path;
  real pump_current;

  // Filter and the VCO's view of its control
  logic hold;
  real current;
  real vctrl;
  real vctrl_slope;
  real vctrl_decay;
  real vctrl_tau;

  loop_filter_model filter (
      .current    (current),
      .hold       (hold),
      .vctrl      (vctrl),
      .vctrl_slope(vctrl_slope),
      .vctrl_decay(vctrl_decay),
      .vctrl_tau  (vctrl_tau)
  );

  logic [4:0] trim;
  logic enable;
  logic vco_out;
  logic vco_tap;

  vco_model vco (
      .vctrl      (vctrl),
      .vctrl_slope(vctrl_slope),
      .vctrl_decay(vctrl_decay),
      .vctrl_tau  (vctrl_tau),
      .trim       (trim),
      .enable     (enable),
      .out        (vco_out),
      .tap        (vco_tap)
  );

  // PFD with a VCO edge and no reference edge, then its tap
  logic ref2x;
  logic vco_edge;
  logic tap;
  logic pfd_hold;
  logic up;
  logic dn;

  pfd_model pfd (
      .ref2x  (ref2x),
      .vco_out(vco_edge),
      .tap    (tap),
      .hold   (pfd_hold),
      .up     (up),
      .dn     (dn)
  );

  function automatic real now();
    return $realtime * 1e-9;
  endfunction

  always @(posedge dn) $display("dn_rise %.6e", now());
  always @(negedge dn) $display("dn_fall %.6e", now());

  initial begin
    if (!$value$plusargs("params=%s", params_path)) $fatal(1, "model_equations_tb: +params=PATH is required");
    if (!$value$plusargs("current=%f", pump_current)) pump_current = 2.5e-6;
    hold = 1'b1;
    current = 0.0;
    trim = 5'd10;
    enable = 1'b0;
    ref2x = 1'b0;
    vco_edge = 1'b0;
    tap = 1'b0;
    pfd_hold = 1'b1;
    load(params_path);
    $display("r1 %.9e", value("filter_r1_ohm"));
    $display("c1 %.9e", value("filter_c1_f"));
    $display("c2 %.9e", value("filter_c2_f"));
    $display("vmid %.9e", value("vmid"));
    $display("pfd_delay %.9e", value("pfd_delay_s"));

    // Step the pump current on and off, and sample the VCO's control
    #1 hold = 1'b0;
    #((PULSE_START - now()) * 1e9) current = pump_current;
    fork
      begin
        #((PULSE_STOP - now()) * 1e9) current = 0.0;
      end
      begin
        for (int k = 0; k < SAMPLES; k++) begin
          #((PULSE_START + SAMPLE_OFFSET + k * SAMPLE_STEP - now()) * 1e9);
          $display("control %.6e %.9e", now(), vco.control_at(now()));
        end
      end
    join

    // Fire a VCO edge with no reference edge, then the tap
    pfd_hold = 1'b0;
    #((VCO_EDGE - now()) * 1e9) vco_edge = 1'b1;
    $display("vco_edge %.6e", now());
    #((value("pfd_timeout_t") * PERIOD) * 1e9) tap = 1'b1;
    $display("tap_edge %.6e", now());
    #50 $finish;
  end

endmodule
