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

Every figure below comes from the schematic, simulated with ngspice 45, since the table predates the
drawn tia (`doc/drawn_core.rst`). The table is the CI run of `signoff run signoff/temrix.toml` at
revision caff8f1, in which every binding row was met and the verdict was SIGNOFF PASS. At each corner
the trim code is the model's choice from block runs at that corner.

| figure | limit | tt_1v20_27 | ss_1v14_m40 | ff_1v26_85 |
|---|---|---|---|---|
| conversion gain after trim, LO 868 MHz (dB) | 24 to 28 | 25.8 (code 4) | 25.7 (code 6) | 25.5 (code 1) |
| conversion gain at code 4, untrimmed (dB) | 24 to 28 at tt | 25.8 | | |
| model gain at the chosen code, and its error (dB) | error 0.8 | 26.1, 0.20 | 25.8, 0.14 | 25.8, 0.33 |
| S11 at the tone, LO 868 MHz (dB) | -10 | -32.9 | -27.8 | -30.4 |
| S11 at the tone, LO 915 MHz (dB) | -10 | -32.2 | -28.1 | -27.3 |
| gain drop, -15 dBm blocker 50 MHz above / below the tone (dB) | 1 | 0.10 / 0.14 | 0.04 / 0.15 | 0.22 / 0.24 |
| baseband -3 dB bandwidth (MHz) | above 8 | 11.8 | 10.2 | 13.8 |
| pole of a single-pole fit (MHz) | below 20 | 12.3 | 10.3 | 15.2 |
| image rejection (dB) | 25 | 42.2 | 62.4 | 45.4 |
| active power (mW) | 20 at tt | 12.2 | 7.6 | 18.2 |
| main inverter gm, n plus p (mS) | | 16.5 | 12.6 | 19.1 |
| tia phase margin, worst of 32 cases (deg) | 45 | 97.5 | 96.0 | 99.0 |
| power-down current (uA) | 5 at ff | | | 0.11 |
| noise figure, estimate (dB) | 9 | 4.3 | 4.0 | 4.7 |
| wake, common mode settled, worst of 16 runs (us) | 1.5 | 0.27 | | |
| wake, differential settled, worst of 16 runs (us) | 1.5 | 0.22 | | |
| wake, final differential output (mV) | 200 | 9.9 | | |

The records of `make corners` and `make wake` at revision f9f665a (the same circuit, in
`records/`) add what CI leaves out. Untrimmed at code 4 the gain is 25.8, 24.0 and 26.8 dB at
tt_1v20_27, ss_1v14_m40 and ff_1v26_85, so the part meets the gain row before trim at every corner.
Codes 0 and 7 span 23.6 to 27.6 dB at tt_1v20_27, and their bandwidth and pole stay within 9.1 to
14.4 MHz and 9.1 to 15.9 MHz at all three corners. Three mismatch samples of the rx testbench at
tt_1v20_27 gave 25.4 to 25.9 dB at code 4, image rejection of 34.4 dB or more, and a model error of
0.63 dB at most. The wake record covers all three corners, both rails and eight mismatch samples each:
the common mode settled within 0.34 us, the differential output within 0.39 us, and the final
differential output stayed under 10.6 mV.

## Getting started

```
make core    # the tia drawn by Magic, and the extraction of it that the receiver benches simulate
make typ     # the whole receiver at tt_1v20_27, LO 868 MHz, -60 dBm tone 5 MHz above: gain and S11
make test    # what CI runs: signoff run signoff/temrix.toml, then pytest
```

`make typ` netlists the schematics and runs the rx testbench at the typical corner, which takes about
10 minutes on one core. `make corners` and `make wake` write their records to `records/` and take
about 40 and 20 minutes on eight cores.

The project needs these tools, which the machine image provides:

- signoff, the project's sign-off command. Its last line is the verdict, and only SIGNOFF PASS is
  signed off.
- ngspice 45, with the kit's OSDI models.
- xschem, which netlists the leaf cells.
- Magic, netgen and KLayout, for the drawn tia.
- The IHP SG13G2 PDK under `$PDK_ROOT/ihp-sg13g2`.
- Python 3.11 with numpy and scipy, and pytest for the tests. `.ci/run` installs them with pip.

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

The gain follows Rf. Codes 0 to 7 give Rf of 2.33 to 7.26 kohm at tt_1v20_27 (schematic, tia block run
of the rx testbench). A higher code gives more gain. The model in `model/` picks the code nearest 26 dB
that keeps S11 at -10 dB or better through the board network.

When en is low, thick-oxide headers turn off every block, the divider is held in reset, lo2x is gated at
its first stage and vgb is pulled to ground. With the LO held static, every switch gate settles to vgb,
so no switch pair stays on. A wake with the LO held therefore exercises the amplifiers, the baseband
capacitors and the bias, but not the recharge of the board's DC blocks through the switches.

## Verification

CI runs `.ci/run`, which installs the Python packages, netlists the schematics, draws the tia, runs
`signoff run signoff/temrix.toml` whole and then pytest, and prints `signoff/pending` and its wall time.
The run quoted above took 1721 s on eight cores, 1703 s of it in the sign-off's specification check.
The blocker testbench, 1050 ns of the whole receiver, is the longest single run.
The sign-off's faults check plants three slips from `tests/faults/` in copies of the project
and reruns the row that each one aims at, at each of that row's corners. In the mixer, the gate of the phase-2 switch M2P
on g0 joins rfp to both baseband nodes in phase 0, which the noise row must catch. In sw_bias, the
header's gate on en in place of en_b keeps the gate bias divider on in power-down, which the
power-down current row must catch. In the tia's Magic script, the via between the loads' outp gate
bar and the outp strap is left out, which the tia's LVS must catch.
Rows not yet met and parts not yet built are listed in `signoff/pending`. The findings of the design
review and the test that covers each are in `doc/design_review.rst`, and each design failure met so far
has a note in `doc/`.
