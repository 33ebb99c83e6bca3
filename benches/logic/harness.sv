// Search logic harness
`timescale 1ns / 1fs

module search_harness (
    input  logic       rst_n,
    input  logic       freerun,
    output logic [4:0] trim,
    output logic       hold,
    output logic       prech,
    output logic       vco_en,
    output logic       clk_en,
    output logic       cal_done,
    output logic       carrier,
    output logic       clk_ref,
    output logic       clk_vco
);

  localparam real CARRIER_HZ = 13.56e6;
  localparam real CARRIER_HALF_NS = 0.5e9 / CARRIER_HZ;
  localparam real VMID_V = 0.9;
  localparam real KV_HZ_PER_V = 20e6;

  real vctrl = VMID_V;
  real vctrl_slope = 0.0;
  real vctrl_decay = 0.0;
  real vctrl_tau = 1.0;
  logic vco_out;
  logic vco_enable;
  logic ref_gate;
  logic vco_gate;

  // Run the carrier
  initial begin
    carrier = 1'b0;
    forever #(CARRIER_HALF_NS) carrier = ~carrier;
  end

  // Gate the logic clocks as the core does
  always_latch if (!carrier) ref_gate = clk_en;
  always_latch if (!vco_out) vco_gate = clk_en;
  assign clk_ref = carrier & ref_gate;
  assign clk_vco = vco_out & vco_gate;

  // Hold the model's enable low while trim is unknown. The model starts its ring only on an
  // enable edge, and a gate netlist can set vco_en a few unit delays before trim.
  assign vco_enable = $isunknown(trim) ? 1'b0 : vco_en;

  vco_model vco (
      .vctrl      (vctrl),
      .vctrl_slope(vctrl_slope),
      .vctrl_decay(vctrl_decay),
      .vctrl_tau  (vctrl_tau),
      .trim       (trim),
      .enable     (vco_enable),
      .out        (vco_out),
      .tap        ()
  );

  cal_search search (
      .clk_ref (clk_ref),
      .clk_vco (clk_vco),
      .rst_n   (rst_n),
      .freerun (freerun),
      .trim    (trim),
      .hold    (hold),
      .prech   (prech),
      .vco_en  (vco_en),
      .clk_en  (clk_en),
      .cal_done(cal_done)
  );

  // Write a linear table, given as window counts at code 0 and per code
  task automatic write_table(string path, real count_at_zero, real count_step, int window_cycles);
    int fd;
    real hz_per_count;
    real f_mid;
    hz_per_count = CARRIER_HZ / (2.0 * window_cycles);
    fd = $fopen(path, "w");
    if (fd == 0) $fatal(1, "cannot write %s", path);
    $fdisplay(fd, "pfd_timeout_t 0.78");
    $fdisplay(fd, "vco_start_delay_s 20e-9");
    for (int code = 0; code < 32; code++) begin
      f_mid = (count_at_zero + count_step * code) * hz_per_count;
      $fdisplay(fd, "vco %0d %.4f %.1f", code, VMID_V - 0.3, f_mid - 0.3 * KV_HZ_PER_V);
      $fdisplay(fd, "vco %0d %.4f %.1f", code, VMID_V, f_mid);
      $fdisplay(fd, "vco %0d %.4f %.1f", code, VMID_V + 0.3, f_mid + 0.3 * KV_HZ_PER_V);
    end
    $fclose(fd);
  endtask

  task automatic load_table(string path);
    vco.load_table(path);
  endtask

endmodule
