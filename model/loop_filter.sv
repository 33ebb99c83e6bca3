// Loop filter
`timescale 1ns / 1fs

module loop_filter_model (
    input  real  current,
    input  logic hold,
    output real  vctrl,
    output real  vctrl_slope,
    output real  vctrl_decay,
    output real  vctrl_tau
);

  import model_params::*;

  real r1;
  real c1;
  real c2;
  real c_total;
  real tau;
  real vmid;

  // Total charge and the voltage across R1, since the last event
  real charge;
  real across;
  real state_time;
  real drive;

  initial begin
    vctrl = 0.0;
    vctrl_slope = 0.0;
    vctrl_decay = 0.0;
    vctrl_tau = 1.0;
    wait (ready);
    r1 = value("filter_r1_ohm");
    c1 = value("filter_c1_f");
    c2 = value("filter_c2_f");
    vmid = value("vmid");
    c_total = c1 + c2;
    tau = r1 * c1 * c2 / c_total;
    charge = c_total * vmid;
    across = 0.0;
    drive = 0.0;
    state_time = 0.0;
    publish();
  end

  function automatic real now();
    return $realtime * 1e-9;
  endfunction

  // Advance the closed-form solution under a constant current
  // A zero step returns at once, so that a second wake in the same time step cannot round the state.
  task automatic advance();
    real elapsed;
    real settled;
    elapsed = now() - state_time;
    if (elapsed == 0.0) return;
    settled = drive * tau / c2;
    charge += drive * elapsed;
    across = settled + (across - settled) * $exp(-elapsed / tau);
    state_time = now();
  endtask

  // vctrl = (Q + C1 d) / (C1 + C2), with d relaxing toward I tau / C2
  task automatic publish();
    real settled;
    settled = drive * tau / c2;
    vctrl_tau = tau;
    vctrl_slope = drive / c_total;
    vctrl_decay = c1 * (across - settled) / c_total;
    vctrl = (charge + c1 * across) / c_total;
  endtask

  always @(current, hold) begin
    if (ready) begin
      advance();
      if (hold !== 1'b0) begin
        charge = c_total * vmid;
        across = 0.0;
        drive = 0.0;
      end else drive = current;
      publish();
    end
  end

endmodule
