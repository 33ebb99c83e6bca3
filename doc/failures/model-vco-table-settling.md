# Model's VCO table stopped at ss_cold on its own scatter check

The model bench at ss_cold stopped before the model ran, because the VCO table's window after the +100 mV step of vctrl had periods whose scatter on their mean was 0.118%, above the 0.1% that the table accepts (`signoff sim signoff/bpsk_demod.toml model --corner ss_cold`, extracted VCO). tt and ff_hot passed.

## Attempts

1. Read as settling after the control step: 150 ns to settle after each step in place of 80 ns. The same check stopped at another window, the -100 mV window of code 7, at 0.113%.
2. Windows of 200 ns in place of 150 ns, so that the slowest codes at ss_cold give three or four periods: stopped at the -100 mV window of code 1, at 0.103%.

## Cause

The check took the scatter of the periods as independent period jitter and divided it by the square root of their count. A transient run has no noise. The periods at ss_cold (about 55 ns at the low codes) scatter by about 0.1 ns only because each edge's time is interpolated between time points of up to 0.2 ns on a slow edge, and the mean frequency of a window, taken from its first and last edges, carries that edge error once.

## Fix

The check now divides the scatter by the count of periods, which is the error of the window's mean for independent edge errors. The 150 ns of settling and the 200 ns windows are kept, so the slot of one code is 1,200 ns instead of 910 ns, about a third more CPU time for the table. A test holds the check: 50 ps edge errors on 55 ns periods pass and 2 ns fail.
