// Loop close retiming and clock gates
`timescale 1ns / 1fs

module retime_model (
    input  logic ref2x,
    input  logic rst_n,
    input  logic hold_in,
    input  logic vco_en_in,
    input  logic clk_en,
    input  logic cin,
    input  logic vco_out,
    output logic hold,
    output logic vco_en,
    output logic clk_ref,
    output logic clk_vco
);

  logic ref_enable;
  logic vco_enable;

  // Retime on the falling edge of ref2x, set while in reset
  always @(negedge ref2x or negedge rst_n) begin
    if (!rst_n) begin
      hold <= 1'b1;
      vco_en <= 1'b1;
    end else begin
      hold <= hold_in;
      vco_en <= vco_en_in;
    end
  end

  // Latch each enable while its clock is low
  always @* if (cin === 1'b0) ref_enable = clk_en;
  always @* if (vco_out === 1'b0) vco_enable = clk_en;

  assign clk_ref = cin & ref_enable;
  assign clk_vco = vco_out & vco_enable;

endmodule
