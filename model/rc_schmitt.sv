// RC node into a Schmitt trigger
`timescale 1ns / 1fs

module rc_schmitt_model (
    input  logic drive,
    input  real  supply,
    input  real  tau,
    input  real  threshold_high,
    input  real  threshold_low,
    output logic sliced
);

  real node;
  real node_time;
  real target;
  int schedule_id;
  int wake_id;

  initial begin
    node = 0.0;
    node_time = 0.0;
    target = 0.0;
    sliced = 1'b0;
    schedule_id = 0;
    wake_id = 0;
  end

  function automatic real now();
    return $realtime * 1e-9;
  endfunction

  // v(t) = target + (v0 - target) exp(-(t - t0) / tau)
  function automatic real node_at(real t);
    return target + (node - target) * $exp(-(t - node_time) / tau);
  endfunction

  task automatic schedule(real delay);
    schedule_id++;
    wake_id <= #(delay * 1e9) schedule_id;
  endtask

  // Restart the node from its present value toward the new rail
  always @(drive) begin
    if (tau > 0.0 && !$isunknown(drive)) begin
      node = node_at(now());
      node_time = now();
      target = drive ? supply : 0.0;
      schedule_id++;
      if (drive && !sliced) begin
        if (node >= threshold_high) schedule(0.0);
        else schedule(tau * $ln((target - node) / (target - threshold_high)));
      end else if (!drive && sliced) begin
        if (node <= threshold_low) schedule(0.0);
        else schedule(tau * $ln(node / threshold_low));
      end
    end
  end

  always @(wake_id) if (wake_id == schedule_id) sliced = ~sliced;

endmodule
