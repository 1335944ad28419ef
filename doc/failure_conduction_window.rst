Conduction window and the model's match
=======================================

The model takes each switch's conduction window as a share of the LO period. Measured at mid-swing the
four windows came to 0.256, just above the quarter period that the model accepts. Weighted by gate
overdrive they came to 0.215, and the model then put S11 at -17.8 dB at code 3 against -27.2 dB from the
transistor receiver at tt_1v20_27.

The window is now the share of the period with the gate above the switch's threshold, which the mixer
block run finds from two triode points. Small overlaps are taken as a quarter period. The model then
gives -27.0 dB at code 3 and its gain moves by under 0.3 dB.
