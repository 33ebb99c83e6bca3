// Demodulator model testbench
`timescale 1ns / 1fs

module model_tb;

  import model_params::*;

  localparam real CARRIER = 13.56e6;
  localparam real REFERENCE = 27.12e6;
  localparam real RESET_TIME = 4e-6;
  localparam real DATA_START = 40e-6;
  localparam real BIT_RATE = 330e3;
  localparam real LOCK_LIMIT = 2e-9;
  localparam int LOCK_CYCLES = 32;
  localparam int PEAK_CYCLES = 300;
  localparam int MAX_BITS = 2048;
  localparam int MAX_EDGES = 8192;
  localparam real PROBE_WINDOW_BEFORE = 150e-9;
  localparam real PROBE_WINDOW_AFTER = 250e-9;

  string params_path;
  string edges_path;
  real duty;
  int bit_count;

  // Core
  logic rst_n;
  logic freerun;
  logic cin;
  logic ref2x;
  logic vco_out;
  logic tap;
  logic up;
  logic dn;
  logic carrier_out;
  logic data_out;
  logic hold;
  logic vco_en;
  logic clk_ref;
  logic clk_vco;
  logic [4:0] trim;
  logic hold_in;
  logic vco_en_in;
  logic clk_en;
  logic cal_done;
  real current;
  real vctrl;
  real vctrl_slope;
  real vctrl_decay;
  real vctrl_tau;

  carrier_source source (.cin(cin));

  doubler_model doubler (
      .cin  (cin),
      .ref2x(ref2x)
  );

  pfd_model pfd (
      .ref2x  (ref2x),
      .vco_out(vco_out),
      .tap    (tap),
      .hold   (hold),
      .up     (up),
      .dn     (dn)
  );

  charge_pump_model pump (
      .up     (up),
      .dn     (dn),
      .current(current)
  );

  loop_filter_model filter (
      .current    (current),
      .hold       (hold),
      .vctrl      (vctrl),
      .vctrl_slope(vctrl_slope),
      .vctrl_decay(vctrl_decay),
      .vctrl_tau  (vctrl_tau)
  );

  vco_model vco (
      .vctrl      (vctrl),
      .vctrl_slope(vctrl_slope),
      .vctrl_decay(vctrl_decay),
      .vctrl_tau  (vctrl_tau),
      .trim       (trim),
      .enable     (vco_en),
      .out        (vco_out),
      .tap        (tap)
  );

  divider_model divider (
      .vco_out    (vco_out),
      .carrier_out(carrier_out)
  );

  data_path_model data_path (
      .cin        (cin),
      .carrier_out(carrier_out),
      .data_out   (data_out)
  );

  retime_model retime (
      .ref2x    (ref2x),
      .rst_n    (rst_n),
      .hold_in  (hold_in),
      .vco_en_in(vco_en_in),
      .clk_en   (clk_en),
      .cin      (cin),
      .vco_out  (vco_out),
      .hold     (hold),
      .vco_en   (vco_en),
      .clk_ref  (clk_ref),
      .clk_vco  (clk_vco)
  );

  cal_search search (
      .clk_ref (clk_ref),
      .clk_vco (clk_vco),
      .rst_n   (rst_n),
      .freerun (freerun),
      .trim    (trim),
      .hold    (hold_in),
      .prech   (),
      .vco_en  (vco_en_in),
      .clk_en  (clk_en),
      .cal_done(cal_done)
  );

  // Doubler alone, for the edge list around single flips
  logic probe_cin;
  logic probe_ref2x;
  real probe_offsets[4] = '{0.0, 1e-9, 20e-9, 30e-9};
  real probe_flips[4];
  int trajectory_cycles[7] = '{1, 8, 16, 32, 64, 128, 256};

  carrier_source probe_source (.cin(probe_cin));

  doubler_model probe_doubler (
      .cin  (probe_cin),
      .ref2x(probe_ref2x)
  );

  function automatic real now();
    return $realtime * 1e-9;
  endfunction

  task automatic wait_until(real t);
    if (t < now() - 1e-12) $fatal(1, "model: %.4f us is already past", t * 1e6);
    if (t > now()) #((t - now()) * 1e9);
  endtask

  // Record the PFD inputs up to the data
  real reference_edges[MAX_EDGES];
  real vco_edges[MAX_EDGES];
  int reference_count = 0;
  int vco_count = 0;
  bit recording = 1;

  always @(posedge ref2x)
    if (ref2x === 1'b1 && recording && reference_count < MAX_EDGES) begin
      reference_edges[reference_count] = now();
      reference_count++;
    end

  always @(posedge vco_out)
    if (vco_out === 1'b1 && recording && vco_count < MAX_EDGES) begin
      vco_edges[vco_count] = now();
      vco_count++;
    end

  // Note calibration and the retimed close
  real done_time = -1.0;
  int kept_code = -1;

  always @(posedge cal_done) begin
    done_time = now();
    kept_code = trim;
    $display("model: cal_done at %.3f us, trim %0d", done_time * 1e6, kept_code);
  end

  always @(posedge vco_en) if (done_time >= 0.0) $display("model: loop closed at %.4f us", now() * 1e6);

  // Record the probe's reference edges near each flip
  int probe_file;

  always @(posedge probe_ref2x) begin
    if (probe_ref2x === 1'b1)
      foreach (probe_flips[i])
        if (now() > probe_flips[i] - PROBE_WINDOW_BEFORE && now() < probe_flips[i] + PROBE_WINDOW_AFTER)
          $fdisplay(probe_file, "%.6e %.6e", probe_offsets[i], now() - probe_flips[i]);
  end

  // Nearest VCO edge minus the reference edge
  function automatic real phase_error(real reference);
    real best;
    best = 1.0;
    for (int i = 0; i < vco_count; i++) begin
      if (vco_edges[i] - reference > 1e-6) break;
      if ((vco_edges[i] - reference) ** 2 < best ** 2) best = vco_edges[i] - reference;
    end
    return best;
  endfunction

  // End of the first run of cycles under the limit, after cal_done
  function automatic real lock_time();
    int run;
    real error;
    run = 0;
    for (int i = 0; i < reference_count; i++) begin
      if (reference_edges[i] > done_time) begin
        error = phase_error(reference_edges[i]);
        run = (error < LOCK_LIMIT && error > -LOCK_LIMIT) ? run + 1 : 0;
        if (run == LOCK_CYCLES) return reference_edges[i] - done_time;
      end
    end
    return -1.0;
  endfunction

  // Index of the first VCO edge after cal_done
  function automatic int first_vco_edge();
    for (int i = 0; i < vco_count; i++) if (vco_edges[i] > done_time) return i;
    return vco_count;
  endfunction

  // First VCO edge after cal_done against its nearest reference edge
  function automatic real first_phase_error();
    int first;
    real best;
    first = first_vco_edge();
    if (first == vco_count) return 1.0;
    best = 1.0;
    for (int i = 0; i < reference_count; i++)
      if ((vco_edges[first] - reference_edges[i]) ** 2 < best ** 2) best = vco_edges[first] - reference_edges[i];
    return best;
  endfunction

  // Phase error at cycle n after the close, cycle 1 being the reference edge nearest the
  // first VCO edge after cal_done
  function automatic real cycle_error(int n);
    int first;
    int index;
    real best;
    first = first_vco_edge();
    if (first == vco_count) $fatal(1, "model: no VCO edge after cal_done");
    index = 0;
    best = 1.0;
    for (int i = 0; i < reference_count; i++)
      if ((vco_edges[first] - reference_edges[i]) ** 2 < best ** 2) begin
        best = vco_edges[first] - reference_edges[i];
        index = i;
      end
    if (index + n - 1 >= reference_count) $fatal(1, "model: fewer than %0d reference edges after the close", n);
    return phase_error(reference_edges[index + n - 1]);
  endfunction

  // Error of largest size from cycle 2 to cycle PEAK_CYCLES, leaving out the ring's restart
  function automatic real peak_error();
    real error;
    real best;
    best = 0.0;
    for (int n = 2; n <= PEAK_CYCLES; n++) begin
      error = cycle_error(n);
      if (error * error > best * best) best = error;
    end
    return best;
  endfunction

  // VCO periods 2 to 5 after cal_done against the reference frequency
  function automatic real close_period_error();
    int first;
    first = first_vco_edge();
    return (4.0 / (vco_edges[first + 5] - vco_edges[first + 1]) / REFERENCE - 1.0) * 100.0;
  endfunction

  // Kv at vmid from the table's neighbouring points
  function automatic real gain_at(int code, real vmid);
    return (frequency(code, vmid + 1e-3) - frequency(code, vmid - 1e-3)) / 2e-3;
  endfunction

  real loop_crossover;

  // Phase margin of the open loop Icp Kv Z(s) / s, at its unity-gain frequency
  function automatic real phase_margin(real kv);
    real icp;
    real r1;
    real c1;
    real c2;
    real zero_tau;
    real pole_tau;
    real low;
    real high;
    real omega;
    real magnitude;
    icp = 0.5 * (value("pump_up_a") + value("pump_dn_a"));
    r1 = value("filter_r1_ohm");
    c1 = value("filter_c1_f");
    c2 = value("filter_c2_f");
    zero_tau = r1 * c1;
    pole_tau = r1 * c1 * c2 / (c1 + c2);
    low = 1e3;
    high = 1e10;
    for (int i = 0; i < 200; i++) begin
      omega = $sqrt(low * high);
      magnitude = icp * kv / (omega * omega * (c1 + c2))
          * $sqrt(1.0 + (omega * zero_tau) ** 2) / $sqrt(1.0 + (omega * pole_tau) ** 2);
      if (magnitude > 1.0) low = omega;
      else high = omega;
    end
    loop_crossover = omega;
    return ($atan(omega * zero_tau) - $atan(omega * pole_tau)) * 180.0 / 3.14159265358979;
  endfunction

  // PRBS9 stretched to the pattern length
  bit pattern[MAX_BITS];

  task automatic make_pattern();
    logic [8:0] lfsr;
    lfsr = 9'h1ff;
    for (int k = 0; k < bit_count; k++) begin
      pattern[k] = lfsr[8] ^ lfsr[4];
      lfsr = {lfsr[7:0], lfsr[8] ^ lfsr[4]};
    end
  endtask

  // Run the pattern and decode it as the controller does
  initial begin : run
    real bit_time;
    real kv;
    real margin;
    real locked;
    real close_frequency;
    logic previous;
    logic level;
    int errors;
    int unsampled;
    int ones;

    if (!$value$plusargs("params=%s", params_path)) $fatal(1, "model: +params=PATH is required");
    if (!$value$plusargs("edges=%s", edges_path)) edges_path = "model_doubler_edges.txt";
    if (!$value$plusargs("duty=%f", duty)) duty = 0.5;
    if (!$value$plusargs("bits=%d", bit_count)) bit_count = 1024;
    if (duty <= 0.0 || duty >= 1.0) $fatal(1, "model: duty %g is out of range", duty);
    if (bit_count < 1 || bit_count > MAX_BITS) $fatal(1, "model: bits %0d is out of range", bit_count);

    rst_n = 1'b0;
    freerun = 1'b0;
    load(params_path);
    $display("model: parameters from %s, carrier duty %.3f, %0d bits", params_path, duty, bit_count);

    // Flip the main carrier at the 1 bits
    bit_time = 1.0 / BIT_RATE;
    make_pattern();
    ones = 0;
    for (int k = 0; k < bit_count; k++)
      if (pattern[k]) begin
        source.add_flip(DATA_START + k * bit_time);
        ones++;
      end
    source.duty = duty;
    source.stop_time = DATA_START + (bit_count + 1) * bit_time;

    // Flip the probe carrier once for each offset
    probe_file = $fopen(edges_path, "w");
    if (probe_file == 0) $fatal(1, "model: cannot write %s", edges_path);
    foreach (probe_offsets[i]) begin
      probe_flips[i] = (20 + 20 * i) / CARRIER + probe_offsets[i];
      probe_source.add_flip(probe_flips[i]);
    end
    probe_source.duty = duty;
    probe_source.stop_time = probe_flips[3] + 1e-6;

    // Start both carriers in the NBA region, after every block has read its parameters
    source.start <= 1;
    probe_source.start <= 1;

    // Release reset and let the search run
    wait_until(RESET_TIME);
    rst_n = 1'b1;
    $display("model: reset released at %.3f us", now() * 1e6);

    wait_until(probe_flips[3] + 1e-6);
    $fclose(probe_file);

    // Judge the lock just before the preamble reference is sampled
    wait_until(DATA_START - 0.25 * bit_time);
    if (done_time < 0.0) $fatal(1, "model: calibration has not finished by %.2f us", now() * 1e6);
    recording = 0;
    locked = lock_time();
    $display("model: %0d reference and %0d VCO edges recorded before the data", reference_count, vco_count);

    // Sample at 0.75 of each bit and difference
    errors = 0;
    unsampled = 0;
    previous = data_out;
    for (int k = 0; k < bit_count; k++) begin
      wait_until(DATA_START + (k + 0.75) * bit_time);
      level = data_out;
      if ($isunknown(level) || $isunknown(previous)) begin
        errors++;
        unsampled++;
      end else if ((level != previous) != pattern[k]) errors++;
      previous = level;
      if ((k + 1) % 256 == 0) $display("model: %0d bits sent, %0d errors so far", k + 1, errors);
    end

    // Report
    kv = gain_at(kept_code, value("vmid"));
    margin = phase_margin(kv);
    close_frequency = frequency(kept_code, value("vmid"));
    $display("trim_code = %0d", kept_code);
    $display("cal_time_us = %.4f", (done_time - RESET_TIME) * 1e6);
    if (locked > 0.0) $display("lock_time_us = %.4f", locked * 1e6);
    else $display("model: no lock within %.1f us of cal_done", (DATA_START - done_time) * 1e6);
    $display("close_error_pct = %.4f", (close_frequency / REFERENCE - 1.0) * 100.0);
    if (first_vco_edge() + 5 < vco_count)
      $display("close_period_error_pct = %.4f", close_period_error());
    else $display("model: fewer than 6 VCO edges after cal_done");
    $display("first_phase_error_ns = %.4f", first_phase_error() * 1e9);
    foreach (trajectory_cycles[i])
      $display("phase_c%0d_ns = %.4f", trajectory_cycles[i], cycle_error(trajectory_cycles[i]) * 1e9);
    $display("phase_peak_ns = %.4f", peak_error() * 1e9);
    $display("kv_mhz_per_v = %.3f", kv * 1e-6);
    $display("loop_bandwidth_khz = %.2f", loop_crossover / (2.0 * 3.14159265358979) * 1e-3);
    $display("loop_phase_margin_deg = %.2f", margin);
    $display("prbs_ones = %0d", ones);
    $display("prbs_unsampled = %0d", unsampled);
    $display("prbs_errors = %0d", errors);
    $display("prbs_bits = %0d", bit_count);
    $finish;
  end

endmodule
