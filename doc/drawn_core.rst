Drawn tia
=========

The I-channel tia is drawn by ``layout/tia.tcl``, a Magic script that places the kit's device
generators and wires them in batch. ``make core`` writes ``build/gds/tia.gds`` and the extraction
that the receiver benches simulate, and ``make layout_png`` draws the picture below from the same GDS.

.. image:: tia_layout.png

Floor plan
----------

The thick-oxide header sits at the left edge beside the vdda rail, in 25 fingers of 80 um, with the
enable inverter under it. The feedback legs fill the top of the cell as one array of rsil snakes,
R1, R2, R0 and R3 from the left, with the P and N leg of each pair side by side. A dummy snake of two
legs closes each end of the array, its two ends tied together and to vss. Each leg switch sits under
the first end of its leg, and the channel between the switches and the inverters carries the fb
buses, the three gate buses and the two input buses. The main, diode and cross inverters share one
band, PMOS rows over NMOS rows, with the decoupling capacitor on their left and the two feedback
capacitors side by side on their right.

Each pair of inverters is one generator device per row. Two fingers around a drain stripe make a
unit, the units of the two sides run ABBAABBAABBA in the main rows and ABBA in the diode and cross
rows, and the end finger of every row is a dummy whose gate and terminals sit on the ring. Each gate
column runs straight from the PMOS row to the NMOS row below it, so a column belongs to one inverter.

The kit's snake generator leaves a 0.05 um gap between the last leg and the second contact head,
which opens the resistor. The script fills the gap with poly before the snake is placed. The
schematic gives each leg its snake's l, b and ps, so that it simulates the same effective length as
the extraction.

Sign-off
--------

``signoff run signoff/tia.toml`` gave SIGNOFF PASS in the clean-clone run of ``.ci/run`` at revision
f53c5ab, on Magic's extraction of the tia.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - area (tia.area_um2)
     - 16268 um2
   * - DRC, the kit's KLayout decks
     - no violation
   * - LVS
     - 38 devices and 12 ports match
   * - wiring capacitance (tia.wiring_fF)
     - 1275 fF
   * - tia_stability at tt_1v20_27, ss_1v14_m40, ff_1v26_85
     - 98.1, 96.4 and 99.2 deg, at least 45
   * - planted fault, a via left out of the script
     - caught by LVS

Extraction in the receiver
--------------------------

Magic extracts one device for each finger, 139 MOS fingers in the tia. An rx run at ss_1v14_m40
took twice as long on that netlist as on the schematic. ``layout/merge_fingers.py`` therefore merges
the parallel fingers of signoff's extraction, those with the same model, length, finger width and
nets with source and drain either way round, into 33 devices with ng and the summed width and
junction figures. It keeps every capacitor. ``make core`` writes the result to
``build/extracted/tia_merged.spice``, and both channels of every receiver bench simulate it through
the ``extracted`` key of ``signoff/temrix.toml``, where signoff matches it to the schematic again.

The three rx runs below were made at ss_1v14_m40 on a shared machine, the first two at the same time.

.. list-table::
   :header-rows: 1

   * - Tia netlist
     - Wall (s)
     - CPU (s)
     - Gain (dB)
     - Bandwidth (MHz)
     - Pole (MHz)
     - Image rejection (dB)
   * - schematic
     - 503
     - 492
     - 26.23
     - 9.01
     - 9.05
     - 58.3
   * - Magic's extraction
     - 1039
     - 1022
     - 26.23
     - 9.00
     - 9.04
     - 58.7
   * - merged extraction
     - 492
     - 489
     - 26.24
     - 9.04
     - 9.08
     - 59.0

All three chose code 7 and met every row they measure. The tia block run at tt_1v20_27 gives the same
Rf on the merged extraction as on the schematic, 2331, 2582, 2893, 3288, 3809, 4526, 5576 and
7260 ohm for codes 0 to 7, and the model's code table moves by no more than 0.1 ohm of Rin and
0.1 dB of S11 at any code.
