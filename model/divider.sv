// Divide-by-2
`timescale 1ns / 1fs

module divider_model (
    input  logic vco_out,
    output logic carrier_out
);

  import model_params::*;

  real delay_ns;
  logic state;

  initial begin
    state = 1'b0;
    carrier_out = 1'b0;
    wait (ready);
    delay_ns = value("divider_delay_s") * 1e9;
  end

  always @(posedge vco_out) begin
    if (vco_out === 1'b1 && ready) begin
      state = ~state;
      carrier_out <= #(delay_ns) state;
    end
  end

endmodule
