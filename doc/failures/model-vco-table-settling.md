# Model's VCO table stopped at ss_cold on an unsettled window

The model bench at ss_cold stopped before the model ran: the VCO table's window 80 ns after the +100 mV step of vctrl had periods whose scatter on their mean was 0.118%, above the 0.1% that the table accepts (`signoff sim signoff/bpsk_demod.toml model --corner ss_cold`, extracted VCO). tt and ff_hot passed.

## Cause

vctrl is stepped through 1 kOhm, and at ss and -10 C the V-to-I stage and the slow ring take longer to reach the new frequency, so the window still held the tail of the step as a trend in the periods.

## Fix

Each control-voltage step now has 150 ns to settle before its window, against 80 ns. The slot of one code grows from 910 to 1,050 ns, about 15% more CPU time for the table.
