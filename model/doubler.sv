// Frequency doubler
`timescale 1ns / 1fs

module doubler_model (
    input  logic cin,
    output logic ref2x
);

  import model_params::*;

  real supply;
  real tau;
  real threshold_high;
  real threshold_low;
  real delay_ns;
  logic delayed;
  logic product;

  initial begin
    ref2x = 1'b0;
    product = 1'b0;
    wait (ready);
    supply = value("vdd");
    tau = value("doubler_tau_s");
    threshold_high = value("doubler_vth_high_v");
    threshold_low = value("doubler_vth_low_v");
    delay_ns = value("doubler_delay_s") * 1e9;
  end

  rc_schmitt_model branch (
      .drive(cin),
      .supply(supply),
      .tau(tau),
      .threshold_high(threshold_high),
      .threshold_low(threshold_low),
      .sliced(delayed)
  );

  // XOR of input and delayed copy, then the remaining delay
  // Test the XOR against 1'bx, because Icarus 13 gives $isunknown of an expression a stale value.
  always @(cin, delayed) begin
    if (ready && (cin ^ delayed) !== 1'bx && (cin ^ delayed) !== product) begin
      product = cin ^ delayed;
      ref2x <= #(delay_ns) product;
    end
  end

endmodule
