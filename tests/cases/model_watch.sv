// Edge log of the model loop
`timescale 1ns / 1fs

module model_watch;

  int log_file;

  initial begin
    log_file = $fopen("model_watch.txt", "w");
    if (log_file == 0) $fatal(1, "model_watch: cannot write model_watch.txt");
  end

  // Log the PFD inputs, the pump and the control voltage
  always @(posedge model_tb.ref2x) $fdisplay(log_file, "ref2x %.6f", $realtime);
  always @(posedge model_tb.vco_out) $fdisplay(log_file, "vco_out %.6f", $realtime);
  always @(model_tb.up, model_tb.dn) $fdisplay(log_file, "pump %b%b %.6f", model_tb.up, model_tb.dn, $realtime);
  always @(model_tb.vctrl) $fdisplay(log_file, "vctrl %.9f %.6f", model_tb.vctrl, $realtime);
  always @(model_tb.doubler.delayed) $fdisplay(log_file, "delayed %b %.6f", model_tb.doubler.delayed, $realtime);

endmodule
