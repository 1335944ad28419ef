Static LO in the model's block run
==================================

The LO block run of the rx testbench drove lo2x with a pulse whose width was longer than its period,
which ngspice holds high. The divider never toggled, the gates sat near vgb, and the model was given a
switch resistance of 3.1 kohm and found no usable code.

The pulse now has the 2xLO period with 50 ps edges, as in the receiver testbench, and the block run
gives gate levels of 0.58 and 1.61 V at tt_1v20_27 with a switch resistance of 8.3 ohm.
