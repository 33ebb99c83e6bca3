// Ring VCO with trim
`timescale 1ns / 1fs

module vco_model (
    input  real        vctrl,
    input  real        vctrl_slope,
    input  real        vctrl_decay,
    input  real        vctrl_tau,
    input  logic [4:0] trim,
    input  logic       enable,
    output logic       out,
    output logic       tap
);

  import model_params::*;

  // vctrl(t) = base + slope (t - anchor) + decay exp(-(t - anchor) / tau)
  // The filter publishes vctrl at the anchor, which already holds the decay term, so the base
  // is vctrl less that term.
  real base;
  real slope;
  real decay;
  real tau;
  real anchor;

  real phase;
  real phase_time;
  real tap_phase;
  real start_delay;
  bit running;
  bit starting;
  int code;

  real deadline;
  real next_mark;
  int schedule_id;
  int wake_id;

  initial begin
    out = 1'b0;
    tap = 1'b0;
    running = 0;
    starting = 0;
    schedule_id = 0;
    wake_id = 0;
    phase = 0.0;
    phase_time = 0.0;
    anchor = 0.0;
    base = 0.0;
    slope = 0.0;
    decay = 0.0;
    tau = 1.0;
    code = 0;
  end

  // Load the table on its own, for benches without the full model
  task automatic load_table(string path);
    load(path, 1);
  endtask

  string table_path;

  initial if ($value$plusargs("vco_table=%s", table_path)) load_table(table_path);

  function automatic real now();
    return $realtime * 1e-9;
  endfunction

  function automatic real control_at(real t);
    real result;
    result = base + slope * (t - anchor);
    if (decay != 0.0) result += decay * $exp(-(t - anchor) / tau);
    return result;
  endfunction

  function automatic real control_integral(real t_start, real t_stop);
    real result;
    real a;
    real b;
    a = t_start - anchor;
    b = t_stop - anchor;
    result = base * (b - a) + 0.5 * slope * (b * b - a * a);
    if (decay != 0.0) result += decay * tau * ($exp(-a / tau) - $exp(-b / tau));
    return result;
  endfunction

  // Integrate the frequency, splitting where vctrl crosses a table point
  function automatic real cycles(real t_start, real t_stop, int depth = 0);
    int first;
    int last;
    real middle;
    first = segment(code, control_at(t_start));
    last = segment(code, control_at(t_stop));
    if (first != last && depth < 12) begin
      middle = 0.5 * (t_start + t_stop);
      return cycles(t_start, middle, depth + 1) + cycles(middle, t_stop, depth + 1);
    end
    return (table_freq[code][first] - segment_slope(code, first) * table_vctrl[code][first]) * (t_stop - t_start)
        + segment_slope(code, first) * control_integral(t_start, t_stop);
  endfunction

  function automatic real frequency_at(real t);
    real result;
    result = frequency(code, control_at(t));
    return result > 1e3 ? result : 1e3;
  endfunction

  // Solve for the time at which the phase has advanced by a given amount
  function automatic real time_after(real advance);
    real t;
    real error;
    if (advance <= 0.0) return phase_time;
    t = phase_time + advance / frequency_at(phase_time);
    for (int i = 0; i < 30; i++) begin
      error = cycles(phase_time, t) - advance;
      if (error < 1e-9 && error > -1e-9) break;
      t -= error / frequency_at(t);
      if (t < phase_time) t = phase_time;
    end
    return t;
  endfunction

  // Pick the next output or tap edge in the cycle
  function automatic real mark_after(real current);
    real marks[4];
    real best;
    marks[0] = 0.5;
    marks[1] = 1.0;
    marks[2] = tap_phase;
    marks[3] = tap_phase - 0.5;
    best = 2.0;
    foreach (marks[i]) if (marks[i] > current + 1e-12 && marks[i] < best) best = marks[i];
    return best;
  endfunction

  task automatic schedule(real t);
    real delay_ns;
    delay_ns = (t - now()) * 1e9;
    if (delay_ns < 0.0) delay_ns = 0.0;
    schedule_id++;
    deadline = t;
    wake_id <= #(delay_ns) schedule_id;
  endtask

  task automatic cancel();
    schedule_id++;
  endtask

  task automatic advance_to_now();
    if (running) phase += cycles(phase_time, now());
    phase_time = now();
  endtask

  // Keep the pending mark when only the inputs change, so that an edge due in this very step is not skipped
  task automatic reschedule(bit fired);
    if (!running) return;
    if (fired) next_mark = mark_after(phase);
    schedule(time_after(next_mark - phase));
  endtask

  task automatic follow_inputs();
    advance_to_now();
    anchor = now();
    base = vctrl - vctrl_decay;
    slope = vctrl_slope;
    decay = vctrl_decay;
    tau = vctrl_tau > 0.0 ? vctrl_tau : 1.0;
    if ($isunknown(trim)) begin
      running = 0;
      starting = 0;
      cancel();
      out = 1'bx;
      tap = 1'bx;
    end else begin
      code = trim;
      reschedule(0);
    end
  endtask

  // Follow vctrl and trim
  always @(vctrl, vctrl_slope, vctrl_decay, vctrl_tau, trim) if (ready) follow_inputs();

  // Stop the ring, or start it after the measured delay
  always @(enable) begin
    wait (ready);
    tap_phase = value("pfd_timeout_t");
    start_delay = value("vco_start_delay_s");
    follow_inputs();
    running = 0;
    cancel();
    if (enable === 1'b1 && !$isunknown(trim)) begin
      out = 1'b0;
      tap = 1'b0;
      starting = 1;
      schedule(now() + start_delay);
    end else begin
      starting = 0;
      out = enable === 1'b0 ? 1'b0 : 1'bx;
      tap = out;
    end
  end

  // Fire the scheduled edge
  always @(wake_id) begin
    if (wake_id == schedule_id) begin
      cancel();
      phase_time = now();
      if (starting) begin
        starting = 0;
        running = 1;
        phase = 0.0;
        out = 1'b1;
      end else begin
        phase = next_mark;
        if (phase >= 1.0) begin
          phase -= 1.0;
          out = 1'b1;
        end else if (phase == 0.5) out = 1'b0;
        else if (phase == tap_phase) tap = 1'b1;
        else tap = 1'b0;
      end
      reschedule(1);
    end
  end

endmodule
