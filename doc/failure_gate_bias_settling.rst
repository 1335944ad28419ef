Unsettled gate bias in the LO block run
=======================================

Each switch gate is biased through its rppd from vgb with a time constant of about 7.5 ns. The LO block
run sampled 8 periods after only 16, while the bias was still moving. At tt_1v20_27 gate 3 started with
a mean of 0.33 V against about 1.0 V for the other three, and over the sampled periods it was still about
30 mV low and the others about 5 mV high. The model's on and off levels and its conduction window came
from these samples.

The block run now lasts 60 ns (8 time constants) before its 8 sampled periods, and fails if a gate's mean
moves by more than 3 mV between the last two spans of 8 periods. At tt_1v20_27 the four phases then
agree within 2.7 mV on and 3.2 mV off, and the gate drift is 0.5 mV (rx testbench, schematic).

With the settled bias the conduction window at ff_1v26_85 grew to 0.2605 of the period, with phases 0
and 2 at 0.262 and phases 1 and 3 at 0.258, and the model refused it as an overlap of the next phase. The
window is read at the extrapolated threshold, where a switch still conducts many times less than when
on, so the model now takes overlaps of up to 2% of the period as phases that meet exactly. The
model_agreement row holds the model to the transistors at every corner. At ff_1v26_85 the model then
chose code 1 and gave 25.78 dB against 25.46 dB from the transistors, an error of 0.33 dB, with the four
phases within 6.8 mV on and 5.3 mV off (rx testbench, schematic).
