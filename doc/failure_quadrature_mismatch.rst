Image rejection under mismatch
==============================

The quadrature row holds image rejection at 25 dB or more, and its mismatch twin holds it in each of
eight seeded samples of the whole receiver at tt_1v20_27. Before the repair the nominal circuit gave
41.4 dB, and seed 8 of the rx testbench gave 24.3 dB, with the Q output 0.90 dB below I and 3.7
degrees behind (``make corners`` record at 8338fc5, the same figures again at e549ac3).

Attribution
-----------

The kit draws its random values instance by instance in netlist order, and a device with ``mm_ok=0``
skips its draw, so a run with mismatch in one block alone is not the same part as the full run. The
attribution therefore compares spreads. ``make attribution`` runs the rx testbench in eight seeded
samples with mismatch left in one group of cells at a time (``attribution/quadrature.toml``), and once
with mismatch everywhere, and ``python3 -m benches.attribution build/attribution`` writes the table.
The last two columns take the switch gate windows that each sample's own receiver transient measured
above the switch threshold: the first is the image rejection of an ideal four-phase mixer switched by
their first harmonics, the second the model's harmonic balance with a window for each phase, at the
tt_1v20_27 design point.

.. list-table:: ``make attribution`` at e549ac3, the tia from its merged extraction, the other cells schematic
   :header-rows: 1

   * - Mismatch in
     - Image rejection, worst of 8 (dB)
     - Median (dB)
     - I/Q amplitude error, sigma (dB)
     - Phase error, sigma (deg)
     - Gate windows, first harmonics, worst (dB)
     - Gate windows, model, worst (dB)
   * - none (one run)
     - 41.4
     - 41.4
     - 0 (-0.13 offset)
     - 0 (-0.45 offset)
     - 46.4
     - 33.1
   * - every cell
     - 24.3
     - 37.8
     - 0.384
     - 1.49
     - 34.0
     - 17.6
   * - lo_div2, lo_phase, lo_driver, sw_bias
     - 24.2
     - 37.4
     - 0.383
     - 1.45
     - 33.9
     - 17.5
   * - mixer, bb_cap
     - 41.3
     - 41.8
     - 0.005
     - 0.05
     - 44.2
     - 32.7
   * - both tias
     - 34.5
     - 41.9
     - 0.088
     - 0.11
     - 46.4
     - 33.0

The LO path carries the whole spread. Its cells come first in the netlist, so its seed 8 draws the same
values as the full run's seed 8 and gives the same 24.2 dB. The tias add a small amplitude error, and
the mixer and baseband capacitors none.

The earlier version of this note blamed the widths of the four windows. The widths do not explain the
failing sample: its I windows were 7.2 ps wider than its Q windows against 4.1 ps in the nominal part.
Its phase 1 window started 8 ps early and overlapped phase 0 by 1.9% of the period. While two adjacent
switches conduct, rfp joins an I node to a Q node and their baseband capacitors share charge, so every
overlap couples I and Q. In the nominal circuit the four windows above the switch threshold added up to
1.02 of the period, so every phase boundary overlapped and the mismatch of any edge became an I/Q error.
This is why the first harmonics of the windows alone give 34 dB for the sample while the receiver gives
24 dB. The model with hard switches shows the same, more strongly: 17.5 dB for the sample, and 29 dB
once every window is 1.5% of the period shorter.

Short LO-only runs (40 ns, 8 seeds, mismatch in one cell at a time, windows of the switch gates) made
outside the records put the window spread in lo_div2 (0.0035 of the period), lo_driver (0.0017) and
lo_phase (0.0014), with sw_bias negligible. In lo_div2 the output inverters gave 0.0019, the input stage
0.0015, the splitter and the latches 0.0008 each, and the keepers nothing. Doubling every width in
lo_div2 brought its spread to 0.0026. Longer PMOS (0.2 um, widened by 1.5 on top) gave 0.0031, so at
these sizes the threshold term dominates and longer PMOS alone does not help.

Repair
------

Each attempt was judged on seeds 1 to 8 of the rx testbench at tt_1v20_27. None of them changed the
number of instances, so every seed is the same part throughout, and seed 8 is the sample that failed.

.. list-table:: rx testbench, eight seeded samples at tt_1v20_27, the tia from its merged extraction
   :header-rows: 1

   * - Attempt
     - Change
     - Nominal (dB)
     - Seed 8 (dB)
     - Worst of 8 (dB)
     - LO path current (mA)
   * - before
     - none
     - 41.4
     - 24.3
     - 24.3
     - 3.78
   * - 1
     - third driver stage pull-down 10 um instead of 16 um, so that every gate rises later and adjacent
       windows leave a gap (the four windows above the switch threshold add up to 0.96 of the period
       at tt_1v20_27, 0.91 at ss_1v14_m40 and 1.00 at ff_1v26_85)
     - 47.5
     - 29.0
     - 29.0
     - 3.72
   * - 2a
     - as 1 with that pull-down at 8 um, a wider gap
     - not run
     - 31.6
     - 31.6
     - 3.72
   * - 2b
     - as 1, with every width in lo_div2 and lo_phase and the first two driver stages doubled
     - not run
     - 32.7
     - 32.7
     - 4.49
   * - 3
     - 2a and 2b together, the headers of lo_div2 and lo_phase doubled too
     - 50.0
     - 33.0
     - 33.0
     - 4.45

The currents of attempts 1 to 2b come from the short LO-only runs outside the records, and that of
attempt 3 from the lo testbench of the ``make corners`` record. Attempt 1 ran with
``signoff sim signoff/temrix.toml rx`` on the driver change alone, and attempts 2a and 2b through a
scratch configuration of the same testbench on edited netlists. Attempt 3 is the committed circuit.
Its figures come from the rx testbench of the clean-clone CI run, whose quadrature_mismatch row runs
the same eight seeds, and the ``make corners`` record adds seeds 9 to 16 with 33.0 dB at worst. With
attempt 1 the gain at the chosen code was 26.07, 25.66 and 26.26 dB and S11 -22.7, -21.1 and -21.3 dB
at tt_1v20_27, ss_1v14_m40 and ff_1v26_85, and the model error stayed under 0.1 dB, so the gap costs
the match and the gain nothing that the trim does not recover.

The gap has a cost in bandwidth. With dead time between the windows each baseband node sees the source
for less of the period, its resistance rises and the baseband pole falls, most at the slow corners where
the gate edges are slowest and the gap widest. The bandwidth at the chosen code fell from 9.0 to 8.7 MHz
at ss_1v14_m40 (clean-clone CI run), and to 7.8 MHz, below the specification's 8 MHz, at ss, 1.14 V,
85 C (``make crossed`` record), which stands in ``signoff/pending``. A narrower gap at the slow corners
(attempt 1 left 0.91 of the period at ss_1v14_m40 against 0.86 now) or a smaller bb_cap would buy it
back, and neither was run here.

Systematic I/Q error
--------------------

The I windows last the high time of the divider's internal clock and the Q windows its low time. With
lo2x at exactly 50% the en-gated NAND and its inverter leave clock_in about 12 ps long, and the
splitter and the latches take most of it back. Short LO-only runs outside the records, each at
tt_1v20_27, ss_1v14_m40 and ff_1v26_85 with the window difference read at the switch gates, gave:

- With ideal clock sources for clk and clkb, symmetric and at 50%, the I windows came out 8 to 10 ps
  narrower than the Q windows. The reset devices sit on the master latch alone and load its nodes. The
  same reset devices added to the slave, consistent with its transparent state, brought that to within
  0.3 ps at all three corners. With the real clock path they would uncover the splitter's error and
  leave about +12 ps, so the committed circuit keeps them on the master alone.
- A second NAND in place of the inverter after the gated input makes the input stage duty-neutral
  (clock_in within 4 ps of 50% at every corner). With the pass-gate splitter resized in over 40
  combinations, with and without the slave's reset devices, the difference still moved by 5 to 20 ps
  between ss_1v14_m40 and ff_1v26_85. The best gave +1.2, -1.9 and +6.1 ps at tt_1v20_27,
  ss_1v14_m40 and ff_1v26_85.
- Two identical inverter chains from the two NAND outputs are one stage apart, and the cross-coupled
  pair then fights the earlier chain: -21 to -4 ps.
- An input inverter biased at its own trip point through a feedback resistor put the first crossing
  at the input's mean (within 0.4 ps), but left the chain at mid-rail at the operating point, and the
  operating point failed at ff_1v26_85 in some sizings.
- A differential pair fed with lo2x on one side and its mean on the other swings its two outputs
  unequally, because a single-ended input carries half its swing as common mode, and the divider did
  not toggle.

None of these held the difference under 1 ps at every corner, so the committed circuit keeps its input
stage, splitter and latches, whose errors cancel to 4.2, -1.2 and 7.7 ps at the receiver's switch gates at tt_1v20_27,
ss_1v14_m40 and ff_1v26_85 (rx testbench of the clean-clone CI run). This
item stands in ``signoff/pending``. Because the windows now leave a gap, a few picoseconds of window
difference cost little: the nominal image rejection is 50.0, 49.8 and 49.4 dB at the three corners.
