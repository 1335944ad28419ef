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
     - rows wake_cm, wake_dm, startup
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

