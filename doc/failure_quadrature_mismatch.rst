Image rejection under mismatch
==============================

The quadrature row holds image rejection at 25 dB or more, and the nominal circuit meets it with 41 to
59 dB at the three corners. With eight seeded mismatch samples of the rx testbench at tt_1v20_27, one
sample gave 24.3 dB (``make corners`` record, the tia from its merged extraction). In that sample the
I and Q outputs differ by 0.86 dB in amplitude and 3.6 degrees in phase. Its LO block run shows the
cause: the four switch-gate windows measure 0.2609, 0.2603, 0.2559 and 0.2456 of the period, so the
narrowest phase is about 17 ps shorter than the widest, against 0.2534 to 0.2569 at the nominal point.

Nearly every device of lo_div2, lo_phase and the first stages of lo_driver is at L = 0.13 um with
widths of 0.3 to 4 um, so threshold mismatch moves each phase's edges by picoseconds. LO block runs
of 16 seeded samples at tt_1v20_27, with mismatch left in one sub-block at a time, put most of the
spread in the divider. Its mismatch alone spreads the windows with a sigma of about 0.0045 of the
period, against about 0.002 for the phase gates alone, 0.002 for the drivers alone and 0.0053 for
the whole path. These runs were made outside the records, on a scratch copy of the LO cells.

The case is open and listed in ``signoff/pending``. The fix is larger device area in the stages that
set the phase edges, traded against the LO path's power and its toggle margin at ss_1v14_m40.
