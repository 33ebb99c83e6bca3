// Search logic reset test
`timescale 1ns / 1fs

module reset_tb;

  localparam real RESET_NS = 4000.0;
  localparam real SAMPLE_NS = 1.0;
  localparam int CAL_LIMIT_SAMPLES = 40000;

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

  bit watching = 0;
  int unknowns = 0;
  int samples = 0;

  // Test the outputs with a reduction XOR, because Icarus 13 keeps $isunknown of a
  // concatenation true once it has seen an unknown.
  task automatic check(string when);
    logic [9:0] outputs;
    outputs = {trim, hold, prech, vco_en, clk_en, cal_done};
    samples++;
    if ((^outputs) === 1'bx) begin
      unknowns++;
      if (unknowns <= 10)
        $display("unknown output at %.3f ns (%s): trim %b hold %b prech %b vco_en %b clk_en %b cal_done %b %b",
                 $realtime, when, trim, hold, prech, vco_en, clk_en, cal_done, outputs);
    end
  endtask

  // Sample every nanosecond and at every output change
  always #(SAMPLE_NS) if (watching) check("sample");
  always @(trim, hold, prech, vco_en, clk_en, cal_done) if (watching) #0.001 check("change");

  // Assert reset and check from then on
  task automatic assert_reset(string name);
    $display("asserting reset (%s) at %.1f ns", name, $realtime);
    rst_n = 1'b0;
    #0.001;
    watching = 1;
    check("reset asserted");
  endtask

  task automatic wait_samples(int count);
    repeat (count) #(SAMPLE_NS);
  endtask

  initial begin
    string work_dir;
    string table_path;
    int waited;

    if (!$value$plusargs("work=%s", work_dir)) work_dir = ".";
    table_path = {work_dir, "/reset.table"};
    h.write_table(table_path, 96.0, 4.3, h.search.WINDOW_CYCLES);
    freerun = 1'b0;
    rst_n = 1'bx;
    h.load_table(table_path);

    // Power up with reset unknown, then assert it
    #100;
    assert_reset("power-up");
    #(RESET_NS);
    rst_n = 1'b1;

    // Reset again in the middle of a count window
    wait (h.search.window === 1'b1);
    #500;
    assert_reset("during a window");
    #(RESET_NS);
    rst_n = 1'b1;

    // Run the search to the close
    waited = 0;
    while (cal_done !== 1'b1 && waited < CAL_LIMIT_SAMPLES) begin
      #(SAMPLE_NS);
      waited++;
    end
    if (cal_done !== 1'b1) begin
      $display("no cal_done within %0d ns", CAL_LIMIT_SAMPLES);
      unknowns++;
    end
    wait_samples(2000);

    $display("samples = %0d", samples);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
