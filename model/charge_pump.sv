// Charge pump
`timescale 1ns / 1fs

module charge_pump_model (
    input  logic up,
    input  logic dn,
    output real  current
);

  import model_params::*;

  real up_current;
  real dn_current;

  initial begin
    current = 0.0;
    wait (ready);
    up_current = value("pump_up_a");
    dn_current = value("pump_dn_a");
  end

  always @(up, dn) current = (up === 1'b1 ? up_current : 0.0) - (dn === 1'b1 ? dn_current : 0.0);

endmodule
