Slow common-mode wake
=====================

The first CI run met the wake rows, but the output common mode took 0.60 to 0.65 us to settle in all
sixteen samples at tt_1v20_27, which misses the 0.5 us stretch row. With the outputs forced low, the tia
inputs start near ground while the switch gates rise to vgb, so the switches conduct and the board's
100 pF DC blocks recharge to the baseband level through Rf.

The DC blocks are now 33 pF, about 5 ohm at the LO, and the board network was designed again by the
model for them. A wake run at tt_1v20_27 with force = 0 and no mismatch gave 0.27 us with 33 pF blocks.
