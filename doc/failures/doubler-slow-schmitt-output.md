# Doubler lost a reference edge near the switching point

At ss_cold, a flip 25 ns after a falling carrier edge gave no ref2x rising edge at all, and one 23 ns after a rising edge gave an extra edge 7 ns late (doubler bench, schematic). The AOI XOR took its true input straight from the Schmitt trigger, whose output moves slowly while the RC node creeps past the threshold. A flip in that interval reversed the RC node before the output had settled, and the AOI gate saw a half-level input and made only a runt.

The Schmitt output now goes through two minimum inverters, which give the AOI gate sharp true and complement copies. The same ss_cold run then gives an early edge for both flips, and the uncertain interval is a flip at 22 ns, whose extra edge arrives 4.6 ns after the flip.
