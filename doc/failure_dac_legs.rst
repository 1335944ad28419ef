Feedback DAC legs too low
=========================

The first tia netlist gave Rf of 1.70 to 7.26 kohm over the eight codes, and 3.03 kohm at code 4
instead of 3.9 kohm. The unit conductance of the binary legs had been worked out as
(1/3.9k - 1/7.41k) / 2 instead of dividing by the three units that code 4 leaves switched in.

The legs were resized to 24.7, 12.35 and 6.17 kohm (bits 0 to 2), switch included, beside the fixed
7.41 kohm leg. The tia block run of the rx testbench at tt_1v20_27 now gives 2.33 to 7.26 kohm and
3.81 kohm at code 4.
