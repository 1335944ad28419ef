Design review findings
======================

The plan was reviewed before any circuit was drawn, and reviewed again later from the plan and the
specification alone. Each finding below is a failing case that held for the plan. The last column names
the row, bench or record that exercises it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Each baseband node is switched to rfp in one phase and to rfn in the opposite one, so it sees
       2 Ra' and not 4 Ra'. The first point gave Rin of 161 to 164 ohm per side, S11 of -8.6 dB and
       30 dB of gain at code 4.
     - serious
     - Rb near 275 ohm per node, main gm near 15 mS, Ro near 0.9 kohm, Rf near 3.9 kohm at code 4,
       bb_cap sized against 2 Ra', and a model with two conduction windows per period.
     - rows gain, typ_gain, s11_868, s11_915, model_agreement
   * - S2
     - The mixer's input impedance at the tone is complex (about 60 - j42 ohm per side), and a plain
       lattice balun leaves S11 near -9.6 dB at ss_1v14_m40 with LO 915 MHz.
     - serious
     - The board network is designed for the mixer's impedance at the tone, with series inductors and
       DC blocks of 100 pF at most, and the model carries its transfer.
     - rows s11_868, s11_915, gain, model_agreement
   * - S3
     - The trim could not cover the corner spread. Code 7 reached only 23.1 to 24.6 dB at ss_1v14_m40.
     - serious
     - Gain set by a ratio of inverter sizes with Ro well below Rf, so that gain and match both follow Rf.
       The DAC spans about 0.6 to 1.9 of its code-4 value and the model picks the code at 5 MHz through
       the board network.
     - row gain at every corner
   * - S4
     - Minimum-length inverters lose their gm at ss_1v14_m40, where Vtn + abs(Vtp) reaches the supply.
     - serious
     - Main and common-mode inverters at L = 0.5 um, where the reverse short-channel effect lowers the
       thresholds.
     - rows gain and blocker at ss_1v14_m40, figure rx.gm_ms at every corner
   * - S5
     - The CPU-time estimate left out planted faults, the extracted core and the run order, and the
       blocker run at one corner came to 24 minutes.
     - serious
     - 200 ns windows on a 5 MHz grid, the code-4 transient at tt only, a binary-weighted DAC with no
       decoder, 60 minutes on rx and blocker, and faults aimed at short benches.
     - CI wall time recorded in the README
   * - M1
     - The noise budget was a typical figure, and the common-mode inverters added almost as much noise
       as the main ones.
     - minor
     - Budget at the worst corner, gm of at least 10 mS at ss_1v14_m40, common-mode inverters under
       0.4 of the main gm.
     - rows nf and nf_stretch
   * - M2
     - With the LO held, the AC-coupled gates decay to vgb and no switch pair stays on, so the wake bench
       never recharges the DC blocks.
     - minor
     - The held state is stated in the README, DC blocks are 100 pF at most, and a running-LO wake is a
       make target.
     - rows wake_cm, wake_dm, startup, and the recovery testbench in the ``make wake`` record
   * - M3
     - Small forcing devices could not pull the outputs to vdd while the NMOS devices of the unpowered
       amplifier drew current.
     - minor
     - Forcing devices under 10 ohm, and the wake testbench fails unless each output is within 50 mV of
       its rail at release.
     - wake testbench's own check
   * - M4
     - Long DAC switches placed mid-leg made a code-dependent pole near 1 MHz.
     - minor
     - NMOS switches at L = 0.3 um at the tia-input end of parallel legs, with the per-code capacitance
       in the model.
     - rows bandwidth and pole
   * - M5
     - The stability bench could measure the wrong loop, and an off case taken at the operating point
       leaves the switches half on.
     - minor
     - Rf and Cf end at the loop-break pins fbp and fbn, and the off case holds the gates at
       vgb - 0.25 S.
     - row stability
   * - M6
     - Slow gate edges leave a dead time at each phase boundary at ss_1v14_m40.
     - minor
     - Gate edges of about 30 ps at ss_1v14_m40, and the measured conduction window in the model.
     - rows s11_868, s11_915, model_agreement at ss_1v14_m40
   * - M7
     - The bandwidth reference was undefined, and the port voltage itself varies with offset.
     - minor
     - The response is referenced to the source EMF, that is, to constant available power.
     - rows bandwidth and pole
   * - R1
     - With the LO held nothing loads the tia inputs, so Rf adds the full main gm to the differential
       output conductance and a cross pair too strong for reception still passes the wake rows.
       Forcing both outputs to one rail also starts the differential output at zero.
     - serious
     - The wake testbench adds runs with a kit resistor of 450 ohm (4 Ra') across each tia input pair and
       runs with the two outputs of each pair forced to opposite rails, and reports the worst figures.
       With the cross pair made 3 mS stronger than the diode pair on the schematic at tt_1v20_27, the
       loaded runs latched at 0.62 V of differential output and the held-LO runs oscillated.
     - rows wake_cm, wake_dm, startup
   * - R2
     - A bandwidth read relative to the 5 MHz tone lets a 3.7 MHz response pass the 8 MHz limit.
     - serious
     - The -3 dB point is referenced to the zero-frequency gain of a single-pole fit.
     - row bandwidth, measurement tests
   * - R3
     - The blocker was placed only above the tone. Below it, the blocker lands at 45 MHz in baseband
       where the poles attenuate it less, and compression is worse.
     - serious
     - The blocker testbench applies the blocker 50 MHz above and 50 MHz below the tone in one transient
       and reports the larger drop.
     - row blocker
   * - D1
     - The plan's window of 65 to 155 ohm for Rin per side lies above the impedance that its own board
       network matches. The model gives about 66 - j56 ohm per side at code 4, and codes 0, 6 and 7 fall
       below 65 ohm while S11 stays better than -15 dB.
     - minor
     - The model picks its code among those with S11 of -10 dB or better through the board network, and
       prints Rin for every code.
     - rows s11_868, s11_915, gain

   * - C1
     - Magic extracts one device per gate finger. Drawn as they stood, the two tias would hold 366
       fingers (200 in the header), the receiver would grow from 211 PSP instances to about 890, and the
       blocker testbench would pass its 60 minutes.
     - serious
     - The header is drawn in a few wide fingers, the matched devices keep only the fingers that their
       interdigitation needs, and one rx run is timed on the extraction at ss_1v14_m40 before the rows
       move to it.
     - CI wall time in the README, row blocker at every corner
   * - C2
     - The wake rows ran their mismatch samples at the typical corner alone, while the specification
       asks for every corner and mismatch.
     - serious
     - The five wake rows list all three corners, so the wake testbench runs 48 times. Each transient
       now stops 2 us after release, the 1.5 us limit and the 0.4 us tail that gives the final value.
     - rows wake_cm, wake_dm, startup at every corner
   * - C3
     - The noise testbench picked the tia's feedback devices by instance name and expected 14 of them.
       An extraction renumbers devices and splits fingers, so the nf row would fail at every corner once
       the tia is drawn.
     - serious
     - The feedback devices are found by model and nets in the simulated netlist: every rsil leg, and
       every NMOS whose channel joins a tia input to a net that an rsil touches. The mixer's on switches
       are found by their gate net.
     - row nf, tests on an extracted-style netlist in ``tests/cases/``
   * - C4
     - A planted fault in the tia schematic stops reaching the simulation once the extraction replaces
       it, so the faults check would report a miss.
     - minor
     - Both circuit faults sit in cells that stay schematic, one in the mixer and one in sw_bias.
     - faults check of ``signoff/temrix.toml``
   * - C5
     - The LO block run sampled the switch gates while their bias was still settling through the
       rppd (about 7.5 ns). Gate 3 was 30 mV low and the others 5 mV high, and the model's levels and
       conduction window came from these samples.
     - minor
     - The run lasts 8 time constants before its 8 sampled periods and fails if a gate still drifts by
       more than 3 mV. The rx testbench prints the spread of the four phases.
     - row model_agreement, figures rx.gate_on_spread_mv and rx.gate_drift_mv
   * - C6
     - With the settled bias the conduction window at ff_1v26_85 grew to 0.2605 of the period, and the
       model refused it as an overlap of the next phase. Every receiver testbench failed at that corner.
     - serious
     - The model takes overlaps of up to 2% of the period at the extrapolated threshold as phases that
       meet exactly. The transistors gave 25.46 dB against the model's 25.78 dB there.
     - row model_agreement at ff_1v26_85
   * - C7
     - A bend adds about 0.73 um of effective rsil length and LVS allows 1% in size, so a 1740 um leg
       drawn as a snake simulates 1.4% high and may fail LVS.
     - minor
     - The schematic gives each rsil leg its snake's l, b and ps, and the block runs are repeated.
     - tia LVS, rows gain and model_agreement
   * - C8
     - The blocker drop was read against the port voltage only. A compressed tia raises the mixer's
       input resistance and lifts the port voltage, which hides part of the drop.
     - minor
     - The row keeps the specification's figure, and the blocker testbench prints the drop against the
       source EMF beside it.
     - figure blocker.drop_emf_db at every corner
   * - C9
     - The switch gates are boosted to about 1.6 V above ground, while the thin oxide is rated for a VGS
       of at most 1.65 V (SG13G2 Process Specification, Sections 2.1 and 2.2).
     - minor
     - No change. With the blocker present at ff_1v26_85 the largest gate-to-source and gate-to-drain
       voltages are 1.33 V. Only the gate-to-bulk voltage of the mixer switches exceeds 1.65 V, with a
       peak of 1.83 V in the first LO periods after a start from a settled gate bias. The channel is
       then inverted, so the oxide sees the gate-to-channel voltage.
     - stress testbench in the ``make corners`` record
   * - X1
     - The blocks could fail at combinations that the specification's ranges allow but the three
       locked corners do not hold: slow and hot at low supply, fast and hot at low supply, fast and cold
       at high supply, and rsil and MIM against the transistors.
     - minor
     - The block runs, the stability and power-down testbenches, and the whole receiver at the two
       crossings that moved furthest met every row on the first cut. Since the LO windows leave a gap,
       the bandwidth at ss, 1.14 V, 85 C is 7.8 MHz against 8 MHz, listed in ``signoff/pending``.
     - ``make crossed`` record
   * - X2
     - Under mismatch the four LO phases differ by up to 1.5% of the period. The worst of eight seeded
       samples at tt_1v20_27 gave 24.3 dB of image rejection, with I and Q 0.90 dB and 3.7 degrees apart,
       against the row's 25 dB, which the nominal circuit met with 41.4 dB.
     - serious
     - The cause was the overlap of adjacent windows (L2 below). The windows now leave a gap, and the
       same seed gives 33.0 dB, and the worst of the eight samples in CI is 33.0 dB.
     - row quadrature_mismatch, ``make corners`` record with 16 samples
   * - X3
     - The three compound corners cannot separate process from supply and temperature, yet rsil alone
       moves 1.49 times from -40 C to 85 C at a fixed code, about 1.4 dB of gain. A share of trimmed parts
       taken at the corners would not say whether a part trimmed once keeps its gain over the range.
     - minor
     - The tester trims at 1.2 V and 27 C. ``make model`` fits every parameter over process, supply and
       temperature from block runs at each process's supply and temperature ends and at the test
       condition, and quotes the share in the window at the test condition and held over the whole
       range with the one code.
     - ``make model`` record, ``make trim`` records at the test condition
   * - D1
     - The kit gives every instance one length error of 2 nm sigma whatever its width, so wider devices
       were expected not to shrink the LO path's share of the window spread, and longer PMOS were
       proposed in the divider, phase gates and first driver stage.
     - serious
     - Measured before any change, at these sizes the threshold term dominates. Doubling every width in
       lo_div2 took its window spread from 0.0035 to 0.0026 of the period, while longer PMOS (0.2 um) gave
       0.0031. The repair doubles every width in lo_div2, lo_phase and the first two driver stages
       (0.8 mW more at tt_1v20_27) and removes the overlap of adjacent windows (L2), and the divider
       still toggles at 2.29 GHz at ss_1v14_m40 and at ss, 1.14 V, 85 C.
     - row quadrature_mismatch, ``make corners`` record, ``make crossed`` toggle runs
   * - D2
     - The kit draws its random values in netlist order and skips the draw of a device without
       mismatch, so rerunning one seed with mismatch in one block does not reproduce the failing part,
       and a change of the instance count makes seed k another part.
     - serious
     - Attribution by spread over eight seeds per group of cells, and the repair judged on the 16
       samples of the ``make corners`` record. The LO path comes first in the netlist, so its seeds
       match the full run's, which the table shows.
     - ``make attribution``, the table in ``failure_quadrature_mismatch.rst``
   * - D3
     - With lo2x at exactly 50% the en-gated input stage leaves clock_in at 52.1%, and the splitter and
       latches cancel only part of it, so the I windows are about 3 ps wider than the Q windows at
       tt_1v20_27.
     - serious
     - Not met. A duty-neutral input and matched splitter stages were built and simulated in several
       forms, and none held the I-minus-Q window difference under 1 ps at all three corners (the failure
       note gives the figures). The circuit keeps its input stage and splitter, with 4.2, -1.2 and 7.7 ps at
       tt_1v20_27, ss_1v14_m40 and ff_1v26_85 at the receiver's switch gates, and the item stands in ``signoff/pending``.
     - lo testbench at every corner in the ``make corners`` record
   * - D4
     - The tia pair and the LO windows alone do not add up to the failing sample.
     - minor
     - Attribution on the whole receiver. The tias add an I/Q amplitude error of 0.09 dB sigma and the
       mixer none, so neither is changed.
     - ``make attribution``
   * - D5
     - The costs of the LO core plan were understated.
     - minor
     - CI's wall time is recorded in the README. The drawn LO core follows on this circuit.
     - CI wall time in the README
   * - L1
     - Image rejection under mismatch was not a gate, and the failing sample stood in a record only.
     - serious
     - The locked row quadrature_mismatch runs eight seeded samples of the whole receiver at
       tt_1v20_27 in CI.
     - row quadrature_mismatch
   * - L2
     - The failure note blamed the window widths, which account for 0.1 to 0.2 dB of the 0.9 dB
       amplitude error of the failing sample.
     - serious
     - The attribution puts the error in the LO path, through the overlap of adjacent windows: while
       two switches conduct at once, rfp joins an I node to a Q node. The note is corrected and the
       windows now leave a gap at every phase boundary.
     - ``failure_quadrature_mismatch.rst``, row quadrature_mismatch
   * - L3
     - The I windows last the internal clock's high time, so the image rejection depends on the duty
       cycle of the user's lo2x, and the datasheet was silent on it.
     - minor
     - The rx testbench runs at lo2x duty cycles of 45, 48, 52 and 55% at tt_1v20_27, and the README
       and datasheet state the range over which the quadrature row holds.
     - ``make corners`` record
   * - L4
     - The model imported the testbenches to read signoff's printed lines, and half of
       ``model/population.py`` wrote the record.
     - minor
     - The record writing and its parsing moved to ``benches/population_record.py``. The model keeps
       the fit, the sampling, the trim and the surrogate.
     - no test, the structure itself
   * - G1
     - The gap between adjacent windows is set by where the switch threshold sits in the gate swing.
       With vgb from a resistor divider the threshold sat at 0.46, 0.59 and 0.27 of the swing at
       tt_1v20_27, ss_1v14_m40 and ff_1v26_85, which gave gaps of 21, 39 and 8 ps and left 7.8 MHz
       of bandwidth at ss, 1.14 V, 85 C.
     - serious
     - vgb comes from a replica of the mixer switch whose source sits at a replica of the tia's
       common mode, less a step across a resistor in its feed, so the threshold sits near 0.42 to
       0.46 of the swing at every corner and crossing. bb_cap is 10% lower, which restores the
       bandwidth at the slow, hot crossing.
     - ``make crossed`` record, row bandwidth, ``doc/failure_bandwidth_crossing.rst``
   * - G2
     - The lo testbench read its windows at a threshold of its own, 37 to 117 mV above the receiver's,
       and overlap at ff_1v26_85 in mismatch stood in no record.
     - serious
     - Both testbenches read the windows at the block run's threshold and print each boundary's gap
       and the smallest. ``make corners`` runs 16 receiver samples at tt_1v20_27 and at
       ff_1v26_85.
     - ``make corners`` record, gap figures of the rx and lo testbenches
   * - G3
     - The blocker runs started late in CI, and CI ran past its time budget.
     - serious
     - The locked file lists the blocker row first, and the rx, rx915 and blocker transients are
       trimmed to what their figures need.
     - CI wall time and bench run times in the README
   * - G4
     - ``make crossed`` read each crossing at the model's code for that crossing, which a trimmed part
       never carries.
     - minor
     - Every crossing runs the receiver at the code that its process receives at 1.2 V and 27 C.
     - ``make crossed`` record
   * - R1
     - The README's results came from a CI run that shared its cores with the records, and one
       blocker run timed out.
     - minor
     - Records and CI run one at a time on an otherwise idle machine.
     - the README's CI run
   * - R2
     - The switch gates reached 1.83 V at ff_1v26_85 under the blocker, above the kit's 1.65 V rating
       between gate and bulk, because vgb followed the supply.
     - minor
     - The tracking bias lowers vgb and the gate's high level at ff_1v26_85 (1.54 V settled). It
       raises them at ss_1v14_m40, where the gates reach 1.72 V settled, and that item stands in
       ``signoff/pending``. The stress runs cover both corners, and the datasheet states the largest
       device voltages with their conditions.
     - ``make corners`` record (stress)
   * - R3
     - ``make typ`` also ran the eight mismatch samples of the quadrature_mismatch row and printed
       nothing for 18 minutes.
     - minor
     - ``make typ`` runs the nominal part alone and says beforehand that it takes minutes.
     - ``make typ`` time in the README
   * - N1
     - The datasheet gave gain, match, bandwidth, noise, blocker drop, wake and power, and no linearity,
       though out-of-band IIP3, compression under a blocker, IIP2 and harmonic rejection are the figures
       by which a mixer-first receiver is compared with its peers.
     - minor
     - A linearity testbench drives the trimmed receiver with two tones from the 50 ohm port source, and
       ``make linearity`` records out-of-band and in-band IIP3 and the blocker's 1-dB compression point
       at the three corners, IIP2 in eight mismatch samples and the third and fifth harmonic rejection.
       Each intercept is printed with its product's slope, and a slope out of range fails the run.
     - ``make linearity`` record and the datasheet's linearity section, both still to be written
       (``signoff/pending``)
