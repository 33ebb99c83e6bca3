// Data path
`timescale 1ns / 1fs

module data_path_model (
    input  logic cin,
    input  logic carrier_out,
    output logic data_out
);

  import model_params::*;

  real supply;
  real tau;
  real threshold_high;
  real threshold_low;
  real delay_ns;
  logic product;
  logic delayed;

  initial begin
    product = 1'b0;
    delayed = 1'b0;
    wait (ready);
    supply = value("vdd");
    tau = value("data_tau_s");
    threshold_high = value("data_slicer_high_v");
    threshold_low = value("data_slicer_low_v");
    delay_ns = value("data_delay_s") * 1e9;
  end

  // Lump the whole path delay ahead of the low-pass
  // Test the XOR against 1'bx, because Icarus 13 gives $isunknown of an expression a stale value.
  always @(cin, carrier_out) begin
    if (ready && (cin ^ carrier_out) !== 1'bx && (cin ^ carrier_out) !== product) begin
      product = cin ^ carrier_out;
      delayed <= #(delay_ns) product;
    end
  end

  rc_schmitt_model low_pass (
      .drive(delayed),
      .supply(supply),
      .tau(tau),
      .threshold_high(threshold_high),
      .threshold_low(threshold_low),
      .sliced(data_out)
  );

endmodule
