Design review
=============

The plan was reviewed before any design work by readers who had only the
requirements and the plan, and again later by a second reading of the plan.
Each finding below was worked as a concrete failing case. The table keeps the
case, its severity, the fix, and the bench or run that now covers it.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The load current is a small difference of large mirrored currents, so
       5% mirror errors and the LO's lift of the quad tail push bleed 2 and
       the DAC out of saturation.
     - Serious
     - cm_loop senses the output common mode and sets the bleed-2 gates.
     - stability bench (``phase_margin_deg``), output common mode printed by
       the gain, trim, baseband and system benches
   * - R2
     - The lowpass, preamp, sense resistors and bleed 2 load the output node
       beyond 0.5 pF, so the pole falls below 300 MHz.
     - Serious
     - R_load 690 Ohm, node budget 0.65 pF with every load counted.
     - baseband bench (``pole_mhz``) with every load on the node
   * - R3
     - A driver matched by omega_T Ls alone gives about 28 dB of gain, the RF
       current exceeds the quad current and IIP3 fails.
     - Serious
     - Transconductance from the available amplitude budgeted at 6.5 to
       10 mS per side. The input ladder is shunt-terminated by a res_high_po
       at the gate, and Ls degenerates the driver.
     - gain bench (``gm_avail_*_ms``, ``quad_ma``, ``rf_quad_ratio`` at
       -15 dBm, band gains, output common mode); the model's IIP3 row is
       not built yet
   * - R4
     - The driver's own omega_T/omega slope nearly uses up the 3 dB gain
       spread.
     - Serious
     - A tail coil per side tilts the RF response up toward 4.488 GHz.
     - gain bench (``.ac`` of the RF path at the three band centres,
       ``gain_spread_db``)
   * - R5
     - The driver and bleed-1 drain capacitance on the quad tail put its pole
       at 6.4 GHz.
     - Serious
     - The tail coils move that capacitance to the far side. The quad-side
       tail is budgeted at 60 fF per side from drawn sizes.
     - gain bench at 4.488 GHz, quad-side tail capacitance itemised beside
       the quad in mixer_core (31 fF per side at tt)
   * - R6
     - ngspice's default bridge delays leave 2.4 ns of settling before the
       strobe.
     - Serious
     - Bridges set to 10 ps and 100 ps edges, d_cosim delay equal to the
       logic's slow clock-to-output, at least 4 ns left after the kit buffers
       switch.
     - system bench (``settle_margin_ns``, ``offset_mv``)
   * - R7
     - The d_cosim output vector was wired in the wrong order, so the MSB
       trial was taken as done.
     - Serious
     - The shell declares one input and one output vector, wired in
       declaration order, and the bench checks that done rises after the
       last code change.
     - system bench (``cal_time_ns``, ``done_after_code_ns``), co-simulation
       order test in tests/logic
   * - R8
     - The enable-to-done count was one clock off, reading 96 to 101 ns.
     - Serious
     - The count is written edge by edge, done rises with the bit-0 decision,
       and en is placed 0.1 ns after a clock edge.
     - system bench (``cal_time_ns``), logic bench
   * - R9
     - The gain FFT window held the ladder ring-up and the output pole.
     - Minor
     - Each run settles one IF period and transforms the next three.
     - gain and system benches, measurement test with a settling tone
   * - R10
     - The offset budget was not a sum of its parts.
     - Minor
     - Comparator budgeted at 1.0 mV sigma, for 6 mV in all against 8 mV.
     - system bench on mismatch samples (``offset_cal_mismatch``)

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - en was the only reset of trim_sar. If en low clears the trim, the
       untrimmed offset returns when a user drops en after done. If it
       keeps the trim, nothing sets the power-up state.
     - Serious
     - trim_sar has an asynchronous reset. A rising edge of the synchronised
       en starts a search, and code and done then hold until the next rising
       edge or a reset.
     - logic bench (hold after en falls, restart, reset mid-search), reset
       test in Icarus
   * - S2
     - The stability bench's operating point has no LO, so bleed 2 carries
       more current and the loop gain reads lower than in use.
     - Serious
     - The loop gain is measured with static quad gate voltages that
       reproduce the LO-driven average tail voltage, and a common-mode step
       response runs with the LO on.
     - stability bench
   * - S3
     - No planned check holds the drawn core to DRC and LVS, because the
       models configuration has no such row.
     - Serious
     - A second configuration of kind analog for mixer_core, with DRC, LVS
       and extracted simulation, once the core is drawn.
     - not built yet, listed in signoff/pending
