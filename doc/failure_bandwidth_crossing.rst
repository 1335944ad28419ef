Bandwidth at the slow, hot crossing
===================================

The baseband pole is set by bb_cap against the resistance that each baseband node sees, and that
resistance rises as the switch windows shrink. With vgb from a resistor divider the switch threshold sat
at 0.46, 0.59 and 0.27 of the gate swing at tt_1v20_27, ss_1v14_m40 and ff_1v26_85, so the slow corners
left the widest gaps between windows. At ss, 1.14 V, 85 C the four windows added up to 0.894 of the
period, beside the lowest gm (10.9 mS), the highest Rsw (10.1 ohm) and the high MIM, and the receiver gave
7.8 MHz of bandwidth at code 5 (``make crossed`` at 6c8ce05). A part is trimmed once at 1.2 V and 27 C,
and a slow part receives code 6 there, where the bandwidth is lower still.

Two bounds hold the gap. No adjacent windows may overlap, so at tt_1v20_27 and ff_1v26_85 each
boundary's mean gap over 16 mismatch samples must be at least three times its standard deviation. The
bandwidth must be 8.4 MHz or more at every crossing, read at the code that the crossing's process
receives at 1.2 V and 27 C.

Cause and fix
-------------

The gap at a switch depends on where its threshold sits in the gate swing, not on the driver's speed.
vgb now comes from a replica of the mixer switch (two instances of one switch, at the same length) whose
source sits at a replica of the tia's common mode, a diode-connected inverter of the tia's length. The
replica's gate is fed through an rppd from the gated supply, and vgb is taken below a second rppd in that
feed. The step across it is a fixed share of the feed's headroom, so it grows at the fast corners, where
the replica alone would put vgb too high, and shrinks at the slow ones. The threshold then sits at 0.42
to 0.46 of the swing at every corner and crossing (block runs of the scratch sizing below, LO at
915 MHz).

Sizing of the step
------------------

Block runs at six conditions, gaps at the block run's threshold in ps, smallest to largest of the four
boundaries. The feed was 4.7 kohm (rppd, 18 um) and the common-mode replica's devices 8 um wide in
every run. The committed replica has 6 and 7 um devices, which draw 18 uA less at tt_1v20_27 and move
vgb by 5 mV at most (operating points at five conditions).

.. list-table::
   :header-rows: 1

   * - step resistor
     - tt_1v20_27
     - ss_1v14_m40
     - ff_1v26_85
     - ss, 1.14 V, 85 C
     - ff, 1.14 V, 85 C
     - ff, 1.26 V, -40 C
   * - none, replica fed by a PMOS mirror
     - 11.0 to 12.3
     - 15.3 to 16.3
     - 9.4 to 11.7
     - 15.1 to 17.8
     - 17.2 to 19.0
     - 9.2 to 10.5
   * - 1.3 kohm (5 um)
     - 20.2 to 21.9
     - 20.0 to 21.0
     - 23.4 to 25.7
     - 20.6 to 23.4
     - 28.9 to 31.1
     - 21.3 to 22.7
   * - 0.8 kohm (3 um)
     - 17.1 to 18.6
     - 17.7 to 18.7
     - 19.6 to 21.8
     - 17.0 to 19.8
     - 25.2 to 27.2
     - 18.3 to 19.7

Attempts on the bandwidth
-------------------------

Each attempt ran the rx testbench at ss, 1.14 V, 85 C at code 6, the code that a slow part receives at
the test condition (blocks testbench at ss_1v14_m40 with 1.2 V and 27 C).

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - bandwidth (MHz)
     - smallest gap (ps)
     - S11 (dB)
   * - 1
     - tracking gate bias with the 0.8 kohm step and the 8 um common-mode replica, bb_cap unchanged
     - 7.52 (8.25 at code 5)
     - 19.6
     - -13.8
   * - 2
     - the committed gate bias, bb_cap's differential capacitors 8% lower (11 in place of 12)
     - 8.52
     - 18.8
     - -13.7
   * - 3
     - the committed gate bias, bb_cap's differential capacitors 17% lower (10 in place of 12)
     - 9.75
     - 18.8
     - -13.4

The gap was kept near 18 ps at tt_1v20_27, since sixteen mismatch samples of the lo testbench there
spread each boundary's gap with a standard deviation of 3.1 to 4.0 ps and the smallest sample gap was
7.7 ps. The bandwidth is therefore restored through bb_cap. The committed bb_cap keeps 12
differential capacitors, each 47.5 um square in place of 50 um (40.6 pF across each pair, 10% lower),
between attempts 2 and 3.

Both bounds on the committed circuit
------------------------------------

The no-overlap bound holds in the ``make corners`` record (rx testbench, 16 samples at each corner).
At tt_1v20_27 each boundary's mean gap is 4.9 to 6.2 standard deviations from zero, and the smallest
gap of any sample is 8.2 ps. At ff_1v26_85 the means are 6.4 to 7.7 standard deviations from zero, and
the smallest gap is 12.4 ps. The bandwidth bound holds in the ``make crossed`` record,
where every crossing runs the receiver at the code that its process and passives receive at 1.2 V and
27 C (5 for the slow parts, 2 for the fast, 3 at tt_1v20_27, and 2 and 5 with the passives set against
the transistors). With the committed bb_cap a slow part receives code 5 at the test condition, not 6,
because the higher pole lifts the gain at 5 MHz. The lowest bandwidth is 9.58 MHz at ss, 1.14 V, 85 C (code 5) and 9.78 MHz at
ff_1v26_85 with rsil low and MIM high (code 5), and every crossing leaves a positive gap, 17.5 ps at
least.
