Wake testbench could not hold an output at vdd
==============================================

The first wake testbench forced each output high through a 300 um PMOS. With en low the amplifier's
header is off, but an output held at vdd pulls the tia input up through Rf, so the main NMOS (72 um)
and the diode-connected NMOS conduct fully from the forced node. The output sat at 1.07 V at release,
and the testbench's own check stopped the run.

The forcing PMOS is now 1500 um, a few ohms, and every output is within 50 mV of its rail at release
at tt_1v20_27 and ss_1v14_m40.
