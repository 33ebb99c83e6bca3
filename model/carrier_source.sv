// BPSK carrier source
`timescale 1ns / 1fs

module carrier_source #(
    parameter int MAX_FLIPS = 2048
) (
    output logic cin
);

  real frequency = 13.56e6;
  real duty = 0.5;
  real stop_time = 0.0;
  real flips[MAX_FLIPS];
  int flip_count = 0;
  bit start = 0;

  logic square;
  logic data;

  function automatic real now();
    return $realtime * 1e-9;
  endfunction

  // Place a phase flip, in time order
  task automatic add_flip(real t);
    if (flip_count == MAX_FLIPS) $fatal(1, "carrier_source: more than %0d flips", MAX_FLIPS);
    if (flip_count > 0 && t <= flips[flip_count-1]) $fatal(1, "carrier_source: flips out of order");
    flips[flip_count] = t;
    flip_count++;
  endtask

  // Merge carrier edges and flips so that a flip on an edge cancels it without a glitch
  initial begin : generate_carrier
    int edge_index;
    int flip_index;
    real edge_time;
    real flip_time;
    real next_time;
    cin = 1'b0;
    square = 1'b0;
    data = 1'b0;
    wait (start);
    edge_index = 0;
    flip_index = 0;
    while (now() < stop_time) begin
      edge_time = (edge_index / 2) / frequency + (edge_index % 2 ? duty / frequency : 0.0);
      flip_time = flip_index < flip_count ? flips[flip_index] : 1.0e9;
      next_time = edge_time < flip_time ? edge_time : flip_time;
      if (next_time > now()) #((next_time - now()) * 1e9);
      if (edge_time - now() < 1e-15) begin
        square = ~square;
        edge_index++;
      end
      if (flip_time - now() < 1e-15) begin
        data = ~data;
        flip_index++;
      end
      if ((square ^ data) !== cin) cin = square ^ data;
    end
  end

endmodule
