# Counters counted every edge twice

An analog edge passes through the unknown state of the analog-to-digital bridge, and in Verilog both 0 to x and x to 1 are rising edges. A counter fed straight from the bridge counted two edges for each clock edge. The co-simulation wrapper now changes each input level only on a known 0 or 1.
