// Calibration activity of the routed netlist
`timescale 1ns / 1fs

module power_tb;

  localparam real RESET_NS = 4000.0;
  localparam int CAL_LIMIT_NS = 30000;
  localparam int MIN_VCO_EDGES = 200;

  logic rst_n;
  logic freerun;
  logic [4:0] trim;
  logic hold, prech, vco_en, clk_en, cal_done;
  logic carrier, clk_ref, clk_vco;

  search_harness h (
      .rst_n   (rst_n),
      .freerun (freerun),
      .trim    (trim),
      .hold    (hold),
      .prech   (prech),
      .vco_en  (vco_en),
      .clk_en  (clk_en),
      .cal_done(cal_done),
      .carrier (carrier),
      .clk_ref (clk_ref),
      .clk_vco (clk_vco)
  );

  int vco_edges = 0;
  always @(posedge clk_vco) if (rst_n === 1'b1) vco_edges++;

  initial begin
    string work_dir;
    string vcd_path;
    string table_path;
    real released;
    int waited;

    if (!$value$plusargs("work=%s", work_dir)) work_dir = ".";
    vcd_path = {work_dir, "/calibration.vcd"};

    // Load the extracted VCO's table at the typical corner
    if (!$value$plusargs("table=%s", table_path)) $fatal(1, "no VCO table given with +table=");
    h.load_table(table_path);

    // Reset from power-up
    freerun = 1'b0;
    rst_n = 1'b0;
    #(RESET_NS);

    // Record from reset release to the close
    $dumpfile(vcd_path);
    $dumpvars(0, h.search);
    rst_n = 1'b1;
    released = $realtime;
    waited = 0;
    while (cal_done !== 1'b1 && waited < CAL_LIMIT_NS) begin
      #1;
      waited++;
    end
    if (cal_done !== 1'b1) $fatal(1, "no cal_done within %0d ns of reset release", CAL_LIMIT_NS);
    if ($isunknown(trim)) $fatal(1, "the search kept an unknown code");
    if (vco_edges < MIN_VCO_EDGES) $fatal(1, "only %0d VCO edges reached the logic", vco_edges);
    $display("calibration from %.1f ns to %.1f ns, code %0d, %0d VCO edges", released, $realtime, trim, vco_edges);
    $dumpflush;
    $finish;
  end

endmodule
