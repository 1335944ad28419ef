Gain at code 4 above the target
===============================

With the cross-coupled pair at 0.83 of the diode-connected pair, the net output conductance of the tia
was 1.12 mS and the whole receiver gave 27.4 dB at code 4, tt_1v20_27 (schematic, transient of the
receiver at LO 868 MHz). The model put code 4 at 28.0 dB. That leaves the trim little room above the
typical part, which the slow corner needs.

The diode pair was widened to 14/28 um and the cross pair kept at 10/20 um, a ratio of 0.71. The output
conductance is now 1.57 mS, and the rx testbench at tt_1v20_27 gives 26.0 dB at code 4. The larger
margin between the two pairs also keeps the amplifier further from a latch under mismatch.
