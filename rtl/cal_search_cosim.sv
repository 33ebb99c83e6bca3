// Co-simulation wrapper of the trim search
`timescale 1ns / 1ps

module cal_search_cosim (
    input  logic [3:0] inputs,
    output logic [9:0] outputs
);

  // Hold each input through the bridge's unknown state
  logic clk_ref;
  logic clk_vco;
  logic rst_n;
  logic freerun;

  // An analog edge passes through 'x' in the bridge, and 0 -> x -> 1 would be two
  // rising edges in Verilog, so a level changes only on a known 0 or 1.
  task automatic take_inputs();
    if (inputs[3] === 1'b1) clk_ref = 1'b1;
    else if (inputs[3] === 1'b0) clk_ref = 1'b0;
    if (inputs[2] === 1'b1) clk_vco = 1'b1;
    else if (inputs[2] === 1'b0) clk_vco = 1'b0;
    if (inputs[1] === 1'b1) rst_n = 1'b1;
    else if (inputs[1] === 1'b0) rst_n = 1'b0;
    if (inputs[0] === 1'b1) freerun = 1'b1;
    else if (inputs[0] === 1'b0) freerun = 1'b0;
  endtask

  always @(inputs) take_inputs();

  // Take the inputs once more just after time zero. The simulator can set them before
  // this block waits on them, and the held levels start unknown, so the first known 0 on
  // rst_n is a falling edge that resets the search.
  initial #0.001 take_inputs();

  logic [4:0] trim;
  logic hold, prech, vco_en, clk_en, cal_done;

  cal_search search (
      .clk_ref (clk_ref),
      .clk_vco (clk_vco),
      .rst_n   (rst_n),
      .freerun (freerun),
      .trim    (trim),
      .hold    (hold),
      .prech   (prech),
      .vco_en  (vco_en),
      .clk_en  (clk_en),
      .cal_done(cal_done)
  );

  assign outputs = {trim, hold, prech, vco_en, clk_en, cal_done};

endmodule
