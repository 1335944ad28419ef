Intercept slopes outside their regions
======================================

The first linearity runs used the receiver benches' own ngspice options (gear, reltol=1e-3). At
tt_1v20_27 the out-of-band third-order product rose only 2.71 dB per dB between -30 and -20 dBm per
tone, and the in-band products rose 1.90 dB per dB between -45 and -35 dBm, so the in-band run failed
its slope check. The levels showed why. At the lowest powers the out-of-band and in-band products,
referred to the input, stood at -110 to -112 dBm, about 51 dB under the -60 dBm reference tone, and
the in-band products at -35 dBm read 1.2 to 1.4 dB apart in two runs whose segments came in another
order. A 150 ns stretch of the in-band run with the reference tones alone, simulated at reltol=1e-3
and again at 1e-4, differed by 91 uV rms on a differential output of 6.4 mV rms. The floor is the
simulator's error, which ngspice bounds at each step by reltol times the node voltage, and the
baseband nodes sit near 0.5 V.

Above the floor the window is narrow. In band the slope was 3.8 between -35 and -25 dBm, and third-
and fifth-order terms fitted to those two levels put the fifth-order share at about 1.6 dB at -35 dBm.
At ff_1v26_85 the out-of-band tones of -15 dBm took 0.25 dB from the gain, and the slope between -25
and -15 dBm was 2.60.

The two-tone and harmonic rejection runs therefore set reltol=1e-4 in their own decks, which took 1.25
times the wall time (1.44 times the CPU time) over that 150 ns stretch, and their powers are -30 and
-20 dBm out of band, -42.5 and -32.5 dBm in band, and -20 and -10 dBm for IIP2. The compression runs
keep the configured tolerance, since they read drops of tenths of a dB in the -60 dBm tone itself. The
runs quoted here are ``signoff sim`` runs of the linearity testbenches at tt_1v20_27, ss_1v14_m40 and
ff_1v26_85 with the powers set by their low and high parameters, on the tia's merged extraction and
the other cells' schematics.

With reltol=1e-4 the in-band runs between -42.5 and -32.5 dBm held their slopes at all three corners
(2.92 to 3.24, revision 77df43a).

The first ``make linearity`` (revision 77df43a, the tia's merged extraction and the other cells'
schematics) stopped after its IIP2 step, because four of the eight mismatch samples at tt_1v20_27 gave
slopes outside 2 +- 0.3 between -20 and -10 dBm per tone (1.25, 1.48, 1.67 and 3.04). The tones' own
output at +50 MHz rose 8.9 to 9.0 dB over that step, so at -10 dBm the two tones already compress the
path by about 1 dB, and higher even orders can reach the product. The products at -20 dBm stood at -95
to -117 dBm, and the sample whose slope was 3.04 read the lowest, which suggests that its second-order
terms nearly cancel there. The four samples within the region gave IIP2 of 55.4 to 61.3 dBm (slopes
1.80 to 2.25).

Five of the same seeds were then run between -30 and -20 dBm (``signoff sim`` with the low and high
parameters, reltol=1e-4). Seeds 1 and 2 held the region (slopes 1.94 and 1.90, IIP2 54.9 and 57.7
dBm), and seeds 3, 4 and 5 did not (2.41, 2.59 and 1.18). Their products at -30 dBm stood at -123 to
-126 dBm, and seed 5 read -114 dBm at -20 dBm where the earlier run had read -117 dBm, which puts the
floor at reltol=1e-4 near -120 dBm, about 10 dB under the floor at 1e-3. Neither pair of powers kept
every sample within 2 +- 0.3: a well-matched sample's product nears that floor at -20 dBm, and at -10
dBm the tones compress the path by about 1 dB. IIP2 in mismatch needs a lower floor (a smaller reltol,
at a cost still to be measured) before the record can be written.

The out-of-band run at ff_1v26_85 with reltol=1e-4 between -30 and -20 dBm (revision 77df43a) gave a
slope of 2.46, with the product at -106.4 and -81.7 dBm and the tones' own output rising 9.9 dB, so
the receiver was not compressing. With 2.60 between -25 and -15 dBm at reltol=1e-3, neither pair tried
at that corner held the region, and its out-of-band IIP3 has no pair of powers yet.
