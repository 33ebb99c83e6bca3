# Model's VCO table lost a divider toggle in the planted-fault run

In CI's sign-off run of bc62701, every row passed, but the planted data-path fault was not judged caught. With the fault in place the model counted 640 bit errors at tt and 668 at ss_cold, while at ff_hot the model bench stopped before the model ran: its VCO table deck found a VCO period in which the divider made no edge (slot 3), so the row had no figure at that corner and the fault check failed.

## Cause

The VCO table deck ran with ngspice's default trapezoidal rule at 0.2 ns steps. That is the setting that lost divider toggles at ff_hot in the whole-circuit decks (design-failure note on the divider's false skip), where the step spans vco_out's rising edge. The fault changes only the data path's capacitor, which moves the time points of the whole deck, and this time a toggle was lost. The unpatched run at ff_hot had happened to keep every toggle.

## Fix

The VCO table deck integrates with Gear, as every whole-circuit deck does. The model bench was rerun at tt, ss_cold and ff_hot, and the patched copy at ff_hot, after the change (figures in the README under Results).
