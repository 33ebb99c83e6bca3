# Mid-rail reference settled too slowly from power-up

The first mid-rail block decoupled vmid with 4 pF against its 450 kOhm source, a time constant of 1.8 us, while the precharge divider drove only vctrl and C1. From power-up the error between vctrl and vmid was still 39 mV at 5 us and 6 mV at 7.9 us (block run by hand, schematic, tt), so the first search window would have opened with the pair off balance.

The precharge switches now drive vmid as well, and its decoupling is 2 pF. vctrl follows vmid within 2 mV from 2 us on, and vmid is within 4 mV of its final value at 6 us, so 4 us of reset plus the 2.4 us settle step leave less than 5 mV at the first window.
