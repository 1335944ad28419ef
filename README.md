# Temrix

Temrix is a four-phase passive-mixer-first receiver front end for the 868 MHz and 915 MHz bands, a hard
macro for the sub-GHz radio of a wireless sensor node in IHP SG13G2. There is no LNA. The RF port drives
a differential passive mixer whose input impedance is set by the baseband transimpedance amplifiers, so
their feedback resistors set both the input match and the conversion gain. A 3-bit feedback-resistor
DAC, chosen once at test, holds the conversion gain at 26 dB within 2 dB, and an enable pin powers the
macro down between listening windows.

```
            board network                        macro temrix_rx
 50 ohm  +---------------+  rfp/rfn  +---------+  ip,in   +------+  bbip,bbin
 port ---| LC lattice    |-----------| mixer   |--+-------| tia  |----------->
         | balun, series |           | 4 pairs |  bb_cap  +------+
         | L, DC blocks  |           | sg13_lv |  qp,qn   +------+  bbqp,bbqn
         +---------------+           |         |--+-------| tia  |----------->
                                     +----+----+          +------+
                                          | g0..g3, ac-coupled, biased to vgb
 lo2x --[50 ohm]-- lo_div2 -- lo_phase -- lo_driver x4 -- sw_bias
 en, trim[2:0] --- a header in every block
```

The circuits are xschem leaf schematics (`xschem/`) under the hand-written top level
`spice/temrix_rx.spice`. Every device is the kit's. The board network in `benches/board.spice` is a test
fixture outside the macro, designed by the model: a lattice of 13.6 nH and 2.35 pF, 12.1 nH in series
with each output and DC blocks of 33 pF, with inductor Q of 30 and capacitor Q of 100.

## Results

The table is the run of `.ci/run` on a clean clone of revision f53c5ab, in which `signoff run` gave
SIGNOFF PASS for both configurations and every binding row was met. The same run on a clean clone of
905e46b, the same circuit, gave the same figures. Both tia channels were simulated
from the drawn tia's merged extraction (capacitance only), and every other cell from its schematic with
estimated wire loads, in ngspice 45. At each corner the trim code is the model's choice from block runs
at that corner.

| figure | limit | tt_1v20_27 | ss_1v14_m40 | ff_1v26_85 |
|---|---|---|---|---|
| conversion gain after trim, LO 868 MHz (dB) | 24 to 28 | 25.7 (code 4) | 26.2 (code 7) | 25.8 (code 2) |
| conversion gain at code 4, untrimmed (dB) | 24 to 28 at tt | 25.7 | | |
| model gain at the chosen code, and its error (dB) | error 0.8 | 25.9, 0.20 | 26.4, 0.15 | 26.2, 0.36 |
| S11 at the tone, LO 868 MHz (dB) | -10 | -31.5 | -18.8 | -28.0 |
| S11 at the tone, LO 915 MHz (dB) | -10 | -33.1 | -20.6 | -33.7 |
| gain drop, -15 dBm blocker 50 MHz above / below the tone (dB) | 1 | 0.08 / 0.17 | 0.09 / 0.08 | 0.23 / 0.25 |
| the same drop against the source EMF (dB) | | 0.08 / 0.14 | 0.14 / 0.13 | 0.22 / 0.27 |
| baseband -3 dB bandwidth (MHz) | above 8 | 11.8 | 9.0 | 13.4 |
| pole of a single-pole fit (MHz) | below 20 | 12.3 | 9.1 | 14.6 |
| image rejection (dB) | 25 | 41.4 | 59.0 | 45.0 |
| active power (mW) | 20 at tt | 12.2 | 7.6 | 18.1 |
| main inverter gm, n plus p (mS) | | 16.6 | 12.8 | 19.0 |
| receiver tia loop phase margin, worst of 32 cases (deg) | 45 | 97.7 | 96.4 | 99.2 |
| tia alone, loop phase margin, worst of 32 cases (deg) | 45 | 98.1 | 96.4 | 99.2 |
| power-down current (uA) | 5 at ff | | | 0.10 |
| noise figure, estimate (dB) | 9 | 4.2 | 3.9 | 4.6 |
| wake, common mode settled, worst of 16 runs (us) | 1.5 | 0.26 | 0.18 | 0.33 |
| wake, differential settled, worst of 16 runs (us) | 1.5 | 0.22 | 0.40 | 0.08 |
| wake, final differential output, worst of 16 runs (mV) | 200 | 9.6 | 7.0 | 13.5 |

The tia-alone row comes from `signoff run signoff/tia.toml`, on Magic's own extraction of the drawn
tia. Each wake figure is the worst of 8 mismatch samples, both rails and four cases per run. The switch
gates of the four LO phases agree within 2.7 mV on and 3.2 mV off at tt_1v20_27 and within 6.8 mV and
5.3 mV at ff_1v26_85, after the gate bias has settled.

The records in `records/` add what CI leaves out. `make corners` and `make crossed` ran at revision
8338fc5, the same circuit as the table, with the tia from its merged extraction. Untrimmed at code 4
the gain is 25.7, 23.8 and 26.7 dB at tt_1v20_27, ss_1v14_m40 and ff_1v26_85, so the trim is needed at
ss_1v14_m40. Codes 0 and 7 span 23.5 to 27.5 dB at tt_1v20_27, and their bandwidth and pole stay within
9.0 to 14.4 MHz and 9.1 to 16.0 MHz at all three corners. Eight mismatch samples of the rx testbench at
tt_1v20_27 gave 25.3 to 25.8 dB at code 4, a model error of 0.71 dB at most, an output offset of
7.6 mV at most, and image rejection of 24.3 to 55.9 dB. The worst sample misses the quadrature row's
25 dB, which is listed in `signoff/pending` (`doc/failure_quadrature_mismatch.rst`). With the -15 dBm
blocker present at ff_1v26_85 the largest gate-to-source voltage of any thin-oxide device is 1.33 V,
against the kit's 1.65 V rating. The mixer switches' gates reach 1.83 V above ground in the first LO
periods after the bias has settled with the LO still, while their channels are on.

`make crossed` ran the block runs, the stability and power-down testbenches at the crossings that the
specification's ranges allow: ss at 1.14 V and 85 C, ff at 1.14 V and 85 C, ff at 1.26 V and -40 C, and
rsil and MIM set against the transistors at ss_1v14_m40 and ff_1v26_85. Nothing failed. The model's
chosen gain stays within 25.8 to 26.4 dB and its S11 at -17.0 dB or better, the loop margin within 96.4
to 99.2 degrees, and the power-down current at 0.104 uA at most. The whole receiver at ss 1.14 V 85 C,
where gm is lowest (10.9 mS), gave 26.0 dB, S11 of -17.2 dB, a bandwidth of 8.6 MHz and a blocker drop
of 0.11 dB. At ff 1.26 V -40 C, where gm is highest (26.0 mS), it gave 26.1 dB and S11 of -32.2 dB.
`make wake` ran at revision fc7899c with the tia from its merged extraction. Its 48 held-LO cases give
the same figures as CI, and it adds the wake with the LO running described under Operation. The
`make trim` and `make model` records are described under Trim and Model below.

## Drawn tia

The I-channel tia is drawn by `layout/tia.tcl` from the kit's device generators and occupies
16268 um2 (tia.area_um2). The kit's KLayout decks find no DRC error, LVS matches the schematic, and
Magic's extraction adds 1275 fF of wiring capacitance. The main, diode and cross-coupled inverters of
the two sides are interdigitated in shared rows with dummy fingers at the ends, and the feedback legs
of the two sides alternate in one array of rsil snakes between dummy snakes. `doc/drawn_core.rst`
describes the floor plan, and `make layout_png` draws the picture below.

![drawn tia](doc/tia_layout.png)

Magic extracts one device per finger, and an rx run at ss_1v14_m40 took 2.07 times as long on that
netlist as on the schematic. The receiver therefore simulates `build/extracted/tia_merged.spice`, in
which `layout/merge_fingers.py` merges the 139 parallel fingers of signoff's extraction into 33 devices
and keeps every capacitor. signoff matches it to the schematic again before it is used.

## Getting started

```
make core     # the tia drawn by Magic, and the merged extraction that the receiver benches simulate
make typ      # the whole receiver at tt_1v20_27, LO 868 MHz, -60 dBm tone 5 MHz above: gain and S11
make test     # what CI runs: signoff run on every configuration in signoff/, then pytest
make corners  # records: codes 0, 4 and 7 at each corner, eight mismatch samples, oxide stress
make crossed  # records: block runs at the crossings of process, supply, temperature and passives
make wake     # records: the wake testbench at every corner from both rails, then the recovery testbench
make trim CORNER=ss_1v14_m40  # record: the tester's sweep of all eight codes at a corner
make model    # record: the model's parameters over process, supply, temperature and mismatch, and the population trim
make datasheet  # doc/datasheet.rst and its plots from the last sign-off and the records
```

`make datasheet` reads the folder of the last `signoff run` (`SIGNOFF`, default `build/signoff/temrix`,
and `TIA_SIGNOFF`, default `build/signoff/tia`), the five `make trim` records and `records/model.txt`, and
stops with a message if any of them is missing or garbled. The sign-off's report must have been made
from the files in the worktree.

`make typ` netlists the schematics, draws the tia and runs the rx testbench at the typical corner,
which takes about 10 minutes on one core. `make corners` and `make crossed` write their records to
`records/` and take about 55 and 35 minutes on eight cores. The crossings run in
`crossed/temrix_crossed.toml`, which is kept outside `signoff/` so that CI does not run it.

The project needs these tools, which the machine image provides:

- signoff, the project's sign-off command. Its last line is the verdict, and only SIGNOFF PASS is
  signed off.
- ngspice 45, with the kit's OSDI models.
- xschem, which netlists the leaf cells.
- Magic, netgen and KLayout, for the drawn tia and its checks.
- The IHP SG13G2 PDK under `$PDK_ROOT/ihp-sg13g2`.
- Python 3.11 with numpy and scipy, matplotlib for the datasheet's plots (Agg backend, so no display is
  needed), and pytest for the tests. `.ci/run` installs them with pip.

## Pins

| pin | direction | description |
|---|---|---|
| rfp, rfn | in | differential RF from the board network, biased through the switches at the baseband common mode |
| lo2x | in | CMOS clock at twice the LO frequency, 1736 or 1830 MHz |
| en | in | high enables the receiver |
| trim0, trim1, trim2 | in | feedback DAC code, trim2 most significant, 4 is the untrimmed default |
| bbip, bbin, bbqp, bbqn | out | differential I and Q baseband outputs, each loaded by 0.5 pF |
| vdda | supply | 1.2 V for the tia blocks and vgb |
| vddlo | supply | 1.2 V for the LO path |
| vss | ground | substrate and ground |

## Operation

Each baseband node is switched to rfp in one phase and to rfn in the opposite one, so it sees the source
for two quarter periods in every LO period. The switch gates are driven through coupling capacitors and
biased at vgb, about 0.68 of vdda, so that they swing from about 0.58 V to 1.6 V at tt_1v20_27. The tia
inputs and outputs sit near 0.5 V, at the trip point of the inverters. The main and common-mode
inverters use 0.5 um channels, because at minimum length they have no headroom at ss_1v14_m40.

The gain follows Rf. Codes 0 to 7 give Rf of 2.33 to 7.26 kohm at tt_1v20_27 (tia block run of the rx testbench on the
merged extraction, the same as on the schematic). A higher code gives more gain. The model in `model/` picks the code nearest 26 dB
that keeps S11 at -10 dB or better through the board network.

When en is low, thick-oxide headers turn off every block, the divider is held in reset, lo2x is gated at
its first stage and vgb is pulled to ground. With the LO held static, every switch gate settles to vgb,
so no switch pair stays on. A wake with the LO held therefore exercises the amplifiers, the baseband
capacitors and the bias, but not the recharge of the board's DC blocks through the switches.

The recovery testbench wakes the receiver with the LO running. Every capacitor of the receiver and the
board starts at 0 V (a transient with uic), the supplies are up, the LO runs at 868 MHz with the
-60 dBm tone 5 MHz above it, and the code is the model's choice at the corner. En rises 20 ns after the
start with a 100 ps edge, and the bench fails unless every node of the mixer (switch gates, rf pins,
baseband nodes) is within 50 mV of ground at that moment. The conversion gain from the port to the
differential I output is fitted in 50 ns windows every 10 ns. A window whose port tone does not stand
out of the DC blocks' charging pulse at the port counts as not yet recovered. The recovery time runs
from en until the gain stays within 0.5 dB of its final value, and the last 200 ns of the 1 us run
must hold that value within 0.1 dB, or the bench fails.

The model predicts the recovery from three time constants, each the area between a step response and
its final value divided by the step, taken from short block runs:

| time constant | block run |
|---|---|
| switch gate bias | sw_bias with the mixer as load, from discharged, en stepped, driver outputs held low |
| tia common mode | both tias with bb_cap and the output loads, from discharged, en stepped |
| DC blocks | board, mixer, bb_cap and both tias at their operating point, the rf pins held at 0 V until every switch gate steps to its on level |

The gate bias and the common mode settle together from en, and the DC blocks recharge through the
switches that the bias turns on, so the gain follows a single pole at the DC blocks' time constant
driven by the product of the other two settled shares (`model/recovery.py`).

| figure | tt_1v20_27 | ss_1v14_m40 | ff_1v26_85 |
|---|---|---|---|
| code | 4 | 7 | 2 |
| recovery, transistors (us) | 0.119 | 0.174 | 0.114 |
| recovery, model (us) | 0.105 | 0.139 | 0.101 |
| time constants of the gate bias, tia common mode and DC blocks (ns) | 19.0, 18.6, 21.7 | 19.3, 27.0, 30.0 | 18.9, 16.1, 21.6 |
| final gain (dB) | 25.71 | 26.24 | 25.80 |
| largest gate voltage to ground of any thin-oxide device, a mixer switch gate to its bulk at every corner (V) | 1.58 | 1.52 | 1.63 |
| largest gate-to-source voltage of the mixer switches and of the LO path (V) | 1.30, 1.29 | 1.24, 1.24 | 1.31, 1.34 |

The figures come from the `make wake` record (`records/wake.txt`, written at revision fc7899c), on
the tia's merged extraction and every other cell's schematic, without mismatch. In the first 100 ns
after en the transistors' gain overshoots its final value at tt_1v20_27 and ff_1v26_85 and dips below
it at every corner, which the model's monotonic rise cannot describe. The model gives 12 to 20% less
than the transistors. Its form was settled after the first transistor runs at tt_1v20_27 and
ss_1v14_m40: an earlier form, in which the three mechanisms settled at once, gave 0.079 and 0.104 us
there, and the form above was fixed before any run at ff_1v26_85. The largest gate voltage of the
wake is on a mixer switch gate, within the kit's 1.65 V rating by 19 mV at ff_1v26_85. The stress
testbench of the `make corners` record, with the blocker present, reaches 1.33 V gate to source and
1.83 V gate to bulk on the same switches.

## Trim

A production tester trims each part once, at 1.2 V and 27 C. With the LO at 868 MHz and a -60 dBm
tone 5 MHz above it, it measures the conversion gain and S11 at all eight codes and keeps the code
nearest 26 dB among those with S11 at -10 dB or better, the lower one on a tie. The model's choice
follows the same rule on its own code table. `make trim CORNER=ss_1v14_m40` runs the procedure on the
whole receiver at a corner of the configuration (an unknown corner stops with signoff's error and
leaves no record), and `AT="vdd=1.2 temp=27"` moves a corner's process to the test condition. Each
record in `records/trim_*.txt` lists every code's gain, S11, bandwidth and pole beside the model's gain
and S11, with both choices.

| condition | tester's code | gain (dB) | S11 (dB) | model's code and gain (dB) | codes 0 to 7 (dB) |
|---|---|---|---|---|---|
| tt_1v20_27 | 4 | 25.71 | -31.5 | 4, 25.91 | 23.51 to 27.47 |
| ss_1v14_m40 | 7 | 26.24 | -18.8 | 7, 26.39 | 21.01 to 26.24 |
| ff_1v26_85 | 2 | 25.81 | -28.0 | 2, 26.16 | 24.94 to 28.02 |
| ss process, 1.2 V, 27 C | 6 | 25.84 | -21.2 | 6, 26.17 | 22.15 to 26.52 |
| ff process, 1.2 V, 27 C | 3 | 26.06 | -29.5 | 3, 26.27 | 24.53 to 28.19 |

The tester and the model chose the same code in all five records. A slow part trimmed at the test
condition keeps code 6, which gives 25.39 dB at ss_1v14_m40, and a fast part keeps code 3, which gives
26.25 dB at ff_1v26_85 (the corner records' rows for those codes). The records were written at
revisions cb034ef, 90ee610, b4afb7a and 0d8b9c5, whose receiver testbench is the same, with the tia
from its merged extraction and the other cells from their schematics. Each takes about 7 minutes on
eight cores.

## Model

The model in `model/` gives the gain, Rin and S11 at every code from the equations of the four-phase
mixer-first receiver (Design of Integrated Full-Duplex Wireless Transceivers, Section 4.2), with the
board network and the conduction window of the real gate edges. Its parameters come from short block
runs (`benches/blocks.py`) at the bench's corner: the switch resistance and threshold, the gate levels
and window, the tia's gm, output conductance, Rf and input capacitance at every code, and the baseband
capacitors. The rx testbench compares it with the transistors at the chosen code (row
model_agreement). It also gives the folded noise estimate and the gain recovery after a wake.

`make model` writes `records/model.txt` (written at revision 0d8b9c5, the tia from its merged
extraction and the other cells from their schematics, about 14 minutes on eight cores shared with
the `make wake` record). It runs the params
testbench at the three corners, at each process's supply and temperature ends and at the test
condition (15 runs), and in 16 seeded mismatch samples at tt_1v20_27. Every parameter is fitted
quadratic in process and linear in supply and temperature with their product, and the fitted gain is
within 0.03 dB of the gain from each run's own parameters. The population is 1,000,000 parts (seed
868) with process uniform between the slow and fast corners, mismatch with the covariance of the
seeded samples, and each part's supply and temperature uniform over 1.14 to 1.26 V and -40 to 85 C.
Each part is trimmed at the test condition by the tester's rule and keeps its code.

| window | at the test condition | held over supply and temperature with the one code |
|---|---|---|
| 24 to 28 dB | 100.0% | 100.0% |
| 25 to 27 dB | 100.0% | 80.8% |

Every part lost from 26 +- 1 dB over the range goes low at 1.14 V and -40 C, where rsil is lowest and
gm least. The chosen codes are 2 to 6. The noise figure estimate runs from 3.85 dB (code 7 at
ss_1v14_m40) to 4.77 dB (code 0 at ff_1v26_85) over every code and corner. The population's gains
come from a surrogate of the model on a grid of process, supply and temperature, which the record
checks against the full model on 100 parts (0.035 dB at most at the chosen code over the range).

## Verification

CI runs `.ci/run`, which installs the Python packages, netlists the schematics, draws and extracts the
tia, runs `signoff run` whole on `signoff/temrix.toml` and `signoff/tia.toml` and then pytest, and prints
`signoff/pending` and its wall time. The clean-clone run at 905e46b took 2570 s on eight cores, 2436 s
of it in the receiver's specification check. The run at f53c5ab took 4466 s, because it shared the
cores with the `make corners` and `make crossed` runs. The
blocker testbench, 1050 ns of the whole receiver, is the longest single run, and the wake testbench runs
48 times (three corners, both rails, eight mismatch samples).

The sign-off's faults check plants three slips from `tests/faults/` in copies of the project. In the
mixer, the gate of the phase-2 switch M2P on g0 joins rfp to both baseband nodes in phase 0, which
halves the switch resistance that the model takes from the mixer's block run, and the noise row fails
with 27 to 30 dB at every corner. In sw_bias, the header's gate on en in place of en_b keeps the gate
bias divider on in power-down, and the power-down row fails with 140 uA. In the tia's Magic script, a
via between the load devices' outp gate bar and the outp strap is left out, and the tia's LVS fails.

The receiver contains no synthesized logic. Every control (en and the three trim bits) is a pin, and
the divider and phase gates of the LO path are transistor-level cells that the receiver benches simulate
with everything else. The specification's logic rows (a self-checking bench, the reset test in Icarus,
the kit's OpenROAD flow and its slack) and its logic fault therefore do not apply to this design.

Rows not yet met and parts not yet built are listed in `signoff/pending`. The findings of the design
review and the test that covers each are in `doc/design_review.rst`, and each design failure met so far
has a note in `doc/`.
