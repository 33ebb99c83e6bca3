# Model's doubler lost reference edges when a watcher was added

The real-number model was repeatable run to run, but compiling a module that only watched internal signals by hierarchical reference moved its lock time at tt from 3.50 to 3.17 us, and one watcher that wrote ref2x, vco_out and the doubler's delayed node to a file left 315 reference edges where there should have been 1,065 (model, hand-written parameters for tt).

## Cause

The doubler and the data path tested their XOR with `$isunknown(a ^ b)`. Icarus 13 compiles `$isunknown` of an expression into a call that reads a leftover value instead of its argument, so the answer depended on what else was compiled in. When it returned 1 the doubler ignored the edge. `$isunknown` of a plain variable or port works.

## Fix

Both blocks compare the XOR with `!== 1'bx`, and `model/run.py` refuses a compiled model that calls `$isunknown` on an expression. The model's figures are now the same to the last printed digit with watchers added, with the source files in reverse order and under `-g2009` (tests/test_model.py, EventOrder). The plain build had happened to get the right answer, so the earlier figures stand.
