Design failure notes
====================

Each failure met during design has a short note of its own, with its cause and fix.

.. list-table::
   :header-rows: 1

   * - Note
     - Failure
   * - failure_dac_legs.rst
     - Rf at code 4 came out 3.03 kohm instead of 3.9 kohm
   * - failure_gain_high.rst
     - the receiver gave 27.4 dB at code 4 at tt_1v20_27
   * - failure_wake_forcing.rst
     - the wake testbench could not hold an output at vdd
   * - failure_lo_stimulus.rst
     - the model's LO block run never toggled the divider
   * - failure_conduction_window.rst
     - the model put S11 10 dB worse than the transistors
   * - failure_rin_window.rst
     - the plan's Rin window excluded codes that match well
   * - failure_wake_dc_blocks.rst
     - the output common mode missed the 0.5 us stretch row
   * - failure_gate_bias_settling.rst
     - the LO block run sampled an unsettled gate bias, and the settled window at ff_1v26_85 stopped the model
   * - failure_snake_gap.rst
     - every rsil snake from the kit's generator was open
   * - failure_quadrature_mismatch.rst
     - one mismatch sample gave 24.3 dB of image rejection
   * - failure_bandwidth_crossing.rst
     - the bandwidth at ss, 1.14 V, 85 C fell to 7.8 MHz as the switch windows narrowed
   * - failure_linearity_floor.rst
     - the linearity runs' product slopes left their regions, at the simulator's floor and under compression
