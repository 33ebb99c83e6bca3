// Search logic testbench
`timescale 1ns / 1fs

module search_tb;

  localparam real RESET_NS = 4000.0;
  localparam int CODES = 32;
  localparam int CAL_LIMIT_CYCLES = 400;

  // A window count is the floor or the ceiling of its ideal value, so the search may keep a
  // code whose ideal error lies up to two counts above the best one.
  localparam real COUNT_TOLERANCE = 2.0;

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

  int failures = 0;
  string work_dir;
  real counts[CODES];
  bit accepted[CODES];

  task automatic fail(string name, string message);
    failures++;
    $display("FAIL %s: %s", name, message);
  endtask

  function automatic int cal_cycles();
    return h.search.SETTLE_CYCLES + $bits(trim) * (h.search.WINDOW_CYCLES + h.search.READ_CYCLES)
        + h.search.STOP_CYCLES;
  endfunction

  // Read the table back and find the codes that the search may keep
  task automatic expect_codes(string name, string path, bit unique_answer, output int best);
    int fd;
    int code;
    int found;
    int kept;
    real vctrl;
    real freq;
    real best_error;
    string line;
    bit seen[CODES];

    foreach (seen[i]) seen[i] = 0;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "cannot read %s", path);
    while ($fgets(line, fd)) begin
      found = $sscanf(line, "vco %d %f %f", code, vctrl, freq);
      if (found == 3 && code >= 0 && code < CODES && vctrl > h.VMID_V - 1e-6 && vctrl < h.VMID_V + 1e-6) begin
        counts[code] = 2.0 * freq * h.search.WINDOW_CYCLES / h.CARRIER_HZ;
        seen[code] = 1;
      end
    end
    $fclose(fd);
    foreach (seen[i]) if (!seen[i]) $fatal(1, "%s: code %0d has no point at vmid", path, i);

    best = 0;
    for (int i = 1; i < CODES; i++)
      if ($abs(counts[i] - h.search.TARGET_COUNT) < $abs(counts[best] - h.search.TARGET_COUNT)) best = i;
    best_error = $abs(counts[best] - h.search.TARGET_COUNT);
    kept = 0;
    for (int i = 0; i < CODES; i++) begin
      accepted[i] = $abs(counts[i] - h.search.TARGET_COUNT) < best_error + COUNT_TOLERANCE;
      kept += accepted[i];
    end
    if (unique_answer && kept != 1) fail(name, $sformatf("the table leaves %0d codes within tolerance", kept));
  endtask

  // Check the outputs against their reset values
  task automatic check_reset_values(string name, string when);
    if (trim !== 5'b10000 || hold !== 1'b1 || prech !== 1'b1 || vco_en !== 1'b1 || clk_en !== 1'b1 ||
        cal_done !== 1'b0)
      fail(name, $sformatf("%s: trim %b hold %b prech %b vco_en %b clk_en %b cal_done %b", when, trim, hold,
                           prech, vco_en, clk_en, cal_done));
  endtask

  // Reset, search and check the kept code and the calibration time
  task automatic calibrate(string name, real count_at_zero, real count_step, bit unique_answer, bit from_power_up);
    string path;
    int best;
    int cycles;

    path = {work_dir, "/", name, ".table"};
    h.write_table(path, count_at_zero, count_step, h.search.WINDOW_CYCLES);
    expect_codes(name, path, unique_answer, best);

    // Assert reset for its minimum width, released away from a carrier rising edge
    if (!from_power_up) begin
      @(posedge carrier);
      #(0.25e9 / h.CARRIER_HZ);
      rst_n = 1'b0;
    end
    h.load_table(path);
    #1;
    check_reset_values(name, "after reset is asserted");
    #(RESET_NS - 2.0);
    check_reset_values(name, "before reset is released");
    #1;
    rst_n = 1'b1;

    // Count carrier cycles to the close
    cycles = 0;
    while (cal_done !== 1'b1 && cycles < CAL_LIMIT_CYCLES) begin
      @(posedge carrier or posedge cal_done);
      if (cal_done !== 1'b1) cycles++;
    end
    #1;
    $display("case %s: code %0d (count %.1f), nearest %0d (count %.1f), %0d carrier cycles", name, trim,
             $isunknown(trim) ? 0.0 : counts[trim], best, counts[best], cycles);

    if (cal_done !== 1'b1) fail(name, $sformatf("no cal_done within %0d carrier cycles", CAL_LIMIT_CYCLES));
    else if (cycles != cal_cycles())
      fail(name, $sformatf("cal_done after %0d carrier cycles, not %0d", cycles, cal_cycles()));
    if ($isunknown(trim) || !accepted[trim])
      fail(name, $sformatf("kept code %0d, nearest 128 is code %0d", trim, best));
    if (hold !== freerun || prech !== 1'b0 || vco_en !== 1'b1 || clk_en !== 1'b0)
      fail(name, $sformatf("after the close hold %b prech %b vco_en %b clk_en %b with freerun %b", hold, prech,
                           vco_en, clk_en, freerun));
  endtask

  // Toggle freerun after the close and expect no change
  task automatic toggle_freerun(string name);
    logic [9:0] closed;
    closed = {trim, hold, prech, vco_en, clk_en, cal_done};
    for (int i = 0; i < 4; i++) begin
      freerun = ~freerun;
      #(1000.0 + 500.0 * i);
      if ({trim, hold, prech, vco_en, clk_en, cal_done} !== closed)
        fail(name, $sformatf("outputs moved from %b to %b with freerun %b", closed,
                             {trim, hold, prech, vco_en, clk_en, cal_done}, freerun));
    end
  endtask

  // Watch hold and the first window after the power-up reset
  bit watch_precharge = 1;
  bit hold_dropped = 0;
  int settle_cycles = 0;
  bit window_seen = 0;

  always @(negedge hold) if (watch_precharge && !window_seen) hold_dropped = 1;
  always @(posedge carrier) if (watch_precharge && rst_n === 1'b1 && !window_seen) settle_cycles++;
  always @(posedge h.search.window) window_seen = 1;

  // Watch the precharge, which must run through reset and the settle step and end as the
  // first window opens
  always @(posedge prech) if (rst_n !== 1'b0)
    fail("precharge", $sformatf("prech rose at %.1f ns out of reset", $realtime));
  always @(negedge prech) #0.001 if (h.search.window !== 1'b1)
    fail("precharge", $sformatf("prech fell at %.1f ns outside the first window", $realtime));
  always @(posedge h.search.window) #0.001 if (prech !== 1'b0)
    fail("precharge", $sformatf("prech still %b in a window at %.1f ns", prech, $realtime));

  initial begin
    if (!$value$plusargs("work=%s", work_dir)) work_dir = ".";
    rst_n = 1'b0;
    freerun = 1'b0;

    // Minimum reset width from power-up
    $display("running reset_width");
    calibrate("reset_width", 96.0, 4.3, 0, 1);
    if (!window_seen) fail("reset_width", "no count window opened");
    if (hold_dropped) fail("reset_width", "hold fell before the first count window");
    if (settle_cycles != h.search.SETTLE_CYCLES)
      fail("reset_width", $sformatf("first window after %0d carrier cycles, not %0d", settle_cycles,
                                    h.search.SETTLE_CYCLES));
    watch_precharge = 0;

    // Slow, typical and fast tables
    $display("running normal calibrations");
    calibrate("slow", 70.0, 3.2, 0, 0);
    calibrate("typical", 96.0, 4.3, 0, 0);
    calibrate("fast", 115.0, 6.0, 0, 0);

    // Round between c and c + 1, both orders
    $display("running rounding");
    calibrate("round_up", 123.0 - 12 * 6.4, 6.4, 1, 0);
    calibrate("round_down", 126.6 - 12 * 6.4, 6.4, 1, 0);

    // Round after a kept last trial, so that the search ends on an odd code c. The count
    // of c + 1, the last trial cleared, then sits in the register that the last trial did
    // not write.
    calibrate("round_up_kept", 122.4 - 13 * 6.8, 6.8, 1, 0);
    calibrate("round_down_kept", 126.6 - 13 * 6.0, 6.0, 1, 0);

    // Ends of the trim range
    $display("running range ends");
    calibrate("code_0", 140.0, 3.0, 1, 0);
    calibrate("code_31", 40.0, 2.5, 1, 0);

    // Raise and lower freerun after the close
    $display("running freerun");
    freerun = 1'b0;
    calibrate("freerun_low", 96.0, 4.3, 0, 0);
    toggle_freerun("freerun_low");
    freerun = 1'b1;
    calibrate("freerun_high", 96.0, 4.3, 0, 0);
    toggle_freerun("freerun_high");
    freerun = 1'b0;

    // Reset again during data
    $display("running second reset");
    calibrate("data_first", 96.0, 4.3, 0, 0);
    #10000;
    calibrate("data_second_reset", 115.0, 6.0, 0, 0);

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
