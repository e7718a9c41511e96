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
       declaration order, and the bench checks that done rises with the
       last code change, both timed at the bridge outputs.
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
     - A second configuration of kind analog for mixer_core (its own
       locked row, the core_trim bench on the drawn core), with DRC in the
       kit's KLayout deck and in Magic's full rules, LVS and extracted
       simulation.
     - ``signoff run signoff/mixer_core.toml``, and its layout fault
       (core_quad_drain_swapped, caught by lvs)

Review of the first cut
-----------------------

The first cut was read as netlists, operating points and waveforms at tt,
ss_cold and ff_hot after a clean run in which every transistor row was met on
the schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - At ss_cold the 2/0.5 mirror of cm_loop needs 1.42 V of source-gate
       voltage, so the sense device has 38 mV across it and the loop gain
       falls to about 28 dB.
     - Serious
     - Mirror 10/0.5, dominant capacitor 1.15 pF, sense divider kept at 0.8
       after a 0.85 divider failed at sf, -40 C and 1.7 V.
     - stability bench (``sat_cm_*_mv``, ``loop_dc_lo_db``), rows
       ``saturation_margin``, ``cm_loop_gain``, ``cm_loop_stability``,
       ``cm_startup``, and the crossings
   * - F2
     - Bleed 2 runs from cut-off to the edge of triode, because the driver
       and bleed-1 currents come from unrelated replicas.
     - Serious
     - The driver gate comes from a half-circuit replica at a quarter of the
       core, in which the driver slice carries the bleed-1 slice's current
       plus a quad reference. Bleed 2 stays on without the LO, and its
       budget with the LO is revised to 0.2 to 0.3 mA.
     - trim and stability benches (``bleed2_ma``, ``sat_bleed2_mv``), rows
       ``bleed2_budget`` and ``saturation_margin``, trim bench on 16
       mismatch samples
   * - F3
     - 5.35 dB of gain at ff_hot and a 310 MHz pole at ss_cold leave no room
       for extraction.
     - Serious
     - The replica bias restores the gain at ff_hot, and 667 Ohm loads give
       the pole its margin. Both bounds hold: at least 6.64 dB and 327 MHz.
     - gain and baseband benches at every corner
   * - F4
     - No bench starts from zero, so a second state of the loop or a slow
       bias would stay hidden.
     - Serious
     - Start-up bench with a 20 ns supply ramp from 0 V, every node at 0,
       LO running and a mid code.
     - row ``cm_startup`` at every corner and at the crossings
   * - F5
     - The comparator chain gets 2.8 ns after the code change, so a trial
       step is still 13 to 20% unsettled at the strobe.
     - Serious
     - The strobe passes four kit delay buffers after the falling clock edge
       (1.14 to 1.89 ns), the SDC times code, done and comp against the clk
       port, and the d_cosim delay is the routed clk-to-code figure at the
       slow Liberty corner (1.43 ns). At least 4.59 ns remain at every
       corner.
     - system bench (``settle_margin_ns``), rows ``settle_margin``,
       ``search_directed``, ``offset_cal_bit4``, ``offset_cal_bit3``
   * - F6
     - Without mismatch the corners have no offset, and the mismatch rows run
       only at tt, so no row sees a wrong decision.
     - Serious
     - A bench parameter sets an untrimmed offset in trim codes, and the
       directed cases overshoot the bit-4 and bit-3 trials by 1.5 codes in
       both signs. The post script counts decisions that disagree with the
       settled output.
     - rows ``offset_cal_bit4``, ``offset_cal_bit3``, ``search_directed``,
       ``offset_cal_mismatch_corners``
   * - F7
     - iref enters two stacked diodes and needs 1.71 V at ss_cold, above
       the 1.7 V supply.
     - Serious
     - iref enters one diode under a wide-swing cascode, and every bench
       feeds it from a kit PMOS mirror at vdd.
     - ``iref_headroom_v`` printed by every bench that runs mixer_top, row
       ``iref_headroom``
   * - F8
     - done and the last code bit change at the same edge but are measured
       at different points, so done_after_code can read below zero.
     - Minor
     - done and the code bits are both timed at the bridge outputs, where
       done rises with the last code change, so the figure reads 0 or one
       clock period.
     - system bench (``done_after_code_ns``)

Review of the bias change
-------------------------

The new bias moved the driver gate bias to a replica and removed the vb_tail
port, so it was reviewed again by a reader who had only the requirements, the
plan and the change. The reader simulated with simple stand-ins for the blocks
it did not have.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - With a 0.85 sense divider, at sf, -40 C and 1.7 V, vb_p2 settles at
       0.42 V and the pair's tail at 0.34 V, so both input devices of
       cm_loop keep 18 mV of saturation margin and the loop gain is 16 dB.
     - Serious
     - The divider stays at 0.8. The same case then keeps 83 mV and 26 dB.
     - stability bench at that crossing (corner crossings note), rows
       ``saturation_margin`` and ``cm_loop_gain``
   * - B2
     - The replica's drain sits below the core's quad tail with the LO
       running, and the replica has no degeneration resistance, so the quad
       current is not four times the reference.
     - Minor
     - The reference is set for the quad current that the core takes with
       the LO, and the bleed-2 budget is restated as 0.2 to 0.3 mA.
     - row ``bleed2_budget``
   * - B3
     - The cascode gate sat near 1.45 V, so the cascodes over the copies
       were in triode and the quad reference PMOS left 0.23 V at its drain
       at sf, -40 C and 1.7 V.
     - Minor
     - The cascode gate diode runs at seven times the reference's current
       density (1.09 to 1.12 V), and the reference PMOS is 60 um wide.
     - operating point in the crossings, row ``saturation_margin``
   * - B4
     - The reference cannot sink iref until vdd passes about 1 V, so an
       ideal source would lift iref without bound during the ramp.
     - Minor
     - The benches feed iref from a PMOS mirror at vdd, which bounds it. No
       second state was found.
     - row ``cm_startup``
   * - B5
     - The replica is a new feedback loop with no row of its own.
     - Minor
     - The stability bench steps 20 uA into vg_rf and reports the overshoot.
     - row ``replica_step``

Review of the drawn core
------------------------

The drawn core was read as its extracted netlist and simulated in every bench
of the models configuration at tt, ss_cold and ff_hot.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The extraction gives one device a finger, and the kit's models take
       their size bin and corner threshold shift from the whole width when
       nf is above one. At ss_cold the extracted core's drivers carried 14 %
       less than the nf=20 schematic device, the common-mode loop railed
       and the outputs sat 90 mV high.
     - Serious
     - Every multi-finger device in every block is written as m copies of
       one finger, the form that the extraction gives, so the replicas
       follow the core again.
     - every extracted bench, LVS with m on both sides
   * - D2
     - With the switch on, each output carries the wiring of bbp, tp and
       dp together, and the pole fell to 283 MHz at ss_cold.
     - Serious
     - Ten-finger units, wider bus gaps, the DAC folded next to its
       switches, the bbp trunk apart from side N, and 624 Ohm loads.
       The pole is 315 MHz and the worst gain 5.99 dB.
     - rows ``baseband_pole`` and ``gain_*`` on the extracted core
   * - D3
     - The models configuration simulates the extracted core, so the
       schematic fault of the trim DAC no longer reached the trim bench.
     - Serious
     - That fault moved to the analog configuration, where LVS catches it,
       and a slip in the DAC reference of bias_mirror now serves the trim
       bench.
     - faults ``trim_dac_same_bits`` (lvs) and
       ``dac_reference_diode_count`` (``spec:trim_span``)
   * - D4
     - The flat extraction has 250 transistors, and the models
       configuration took 39 minutes.
     - Minor
     - The project's own netlist merges the parallel fingers of Magic's
       extraction into m-instances and keeps every capacitor.
     - signoff's match of that netlist against the schematic
   * - D5
     - The kit's models scale mismatch by the instance parameter mult, not
       by m, so each m-instance drew the mismatch of one finger. One sample
       at ss_cold ended 8.5 mV from zero after calibration, because its
       step from code 32 to 31 was 9 mV.
     - Serious
     - Every m-instance also gives mult, in the schematics and in the
       merged extraction.
     - rows ``offset_cal_mismatch`` and ``offset_cal_mismatch_corners``
   * - M1
     - The model is fitted from block runs of the same netlist that the
       transistor comparison simulates, so a close agreement could hide a
       model that only repeats the gain bench.
     - Serious
     - The fit takes the RF current from an .ac and a two-tone run with the
       quad tails held, and the conversion from tones of current injected
       into the tails with the LO running. The comparison runs the whole
       circuit with RF and LO together and is not a fit input.
     - row ``model_agreement`` (at most 0.25 dB over the corners)
   * - M2
     - A cubic fitted to the driver alone would miss the quad, whose
       third-order term dominates at this bias.
     - Serious
     - The quad's term comes from the injected two-tone run, and both
       terms are added in magnitude. The model reads 4.4 dBm at tt against
       5.0 dBm from a two-tone run of the whole circuit.
     - row ``iip3``, the linearity record of ``make records``
   * - M3
     - The model holds the quad tails still. When the driver nears triode,
       the tail swing at twice the LO mixes its RF current and the model no
       longer follows the transistors.
     - Minor
     - No fix in the model, because the design keeps the driver saturated.
       On the low-noise input the model is fitted from the faulty runs and
       follows them, and the bleed-2 row catches the case.
     - fault ``vlo_cm_divider_half`` (``spec:bleed2_budget``, bleed 2 cut
       off at every corner)

Review of the drawn and extracted design
----------------------------------------

The signed-off design, with its core drawn and extracted, was read as
netlists, operating points and waveforms at the three corners, with a second
mismatch draw, more crossings, a transistor two-tone, LO drive at 0.3 and
0.5 V, and the comparator on mismatch samples. The plan's steps beyond the
specification were then read by one reviewer who had the specification, the
plan and the built circuits. N1 and N2 come from that reading.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - The untrimmed offsets of the 16 tt samples of the trim and system
       benches correlate at -0.18, so the README's claim that the
       calibration row uses the trim row's samples was false.
     - Serious
     - Each row holds its own bench's draws. The README says what each
       mismatch row holds, and no bench picks another bench's samples.
     - rows ``trim_coverage``, ``offset_cal_mismatch`` and
       ``offset_cal_mismatch_corners``, each over all of its own samples
   * - G2
     - The residual after calibration is one-sided (mean -1.6 mV over the
       tt samples), and the comparator's offset near the end of the search
       gives wrong decisions on half the mismatch runs.
     - Serious
     - A half-LSB unit in each trim_dac, set by trim_sar with done, moves the
       result half a code step up. The comparator's offset is held by a row
       of its own over 16 samples at every corner.
     - rows ``offset_cal``, ``offset_cal_mismatch``,
       ``comparator_offset_sigma``, the logic bench and the reset test
   * - G3
     - The model multiplied by the LO, so 0.3 V of LO moved its gain by
       -2.5 dB where the transistors move -0.23 dB.
     - Serious
     - The quad is modelled as a limiting switch, tanh of the LO over a
       switching voltage fitted from a second quad run at 0.3 V.
     - row ``model_agreement_lo300``
   * - G4
     - At the crossings the gain came within 0.65 dB of its limit and the
       cm_loop gain within 0.2 dB of its row.
     - Serious
     - The new input gives about 14 dB of gain, and the cm_loop pair has
       twice its length for loop gain.
     - rows ``gain_margin_*`` and ``cm_loop_gain_margin`` at the corners,
       ``make crossings``
   * - G5
     - The noise estimate counted the output-side noise twice and took the
       quad balanced for the whole LO cycle.
     - Serious
     - The estimate takes the RF-side terms through the switched quad and
       the output-side terms at the IF averaged over 16 static LO phases,
       each printed as F - 1. Today's circuit was recorded under it first.
     - noise bench (``nf_dsb_db`` and ``nf_term_*``), the note on the
       noise estimate terms
   * - G6
     - LO isolation reads 42.3 dB worst over 16 samples against the 40 dB
       stretch row, while the corners read about 60 dB.
     - Minor
     - Isolation is recorded over 16 samples at each corner with the
       records.
     - ``make records`` (records/lo_isolation.csv)
   * - G7
     - The core was a tall column with long output trunks, 37 fF of wiring
       on bbp and 31 fF on dp.
     - Minor
     - The core is drawn in three columns, the DAC sides beside the signal
       stack.
     - ``make layout-caps``, the note on the core floorplan
   * - N1
     - The noise budget could not close with a resistively terminated gate
       and a Q = 10 ladder.
     - Serious
     - The ladder's last section is the driver's own series RLC, with no
       resistor at the gate, and bleed 1 is degenerated.
     - noise bench terms against the budget table at tt
   * - N2
     - The series-RLC input falls as 1/omega, which brought the spread back
       to the 3 dB limit.
     - Serious
     - A MIM at each driver drain makes the tail coil resonate near 5.2 GHz
       with the tails held, and the quad is wider so that its source
       impedance lets it peak. The
       gain bench prints the tail network's tilt.
     - rows ``gain_spread_margin`` and ``rf_current_ratio``, gain bench
       (``rf_tilt_db``, ``gm_drive_*_ms``)

Review of the low-noise input
-----------------------------

The change that built the low-noise input was read by one reviewer who had
only the specification, the architecture and the change itself, and who ran
nothing. Each finding was then checked with a run. R4 and R10 were not faults
once simulated, and their runs are given here.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The README and the datasheet gave figures from a sign-off run older
       than the model and fault changes after it.
     - Serious
     - The tables are taken again from the fresh-clone run of this release.
     - the README's results, which name their run
   * - R2
     - The model sat 0.6 dB under the transistors at every corner, and its
       IIP3 was 4 to 5 dB pessimistic at ss_cold.
     - Serious
     - The linear term is read at each band's first tone, and the cubic from
       the tail coils' current with the quad running. The agreement is now
       -0.06 to -0.11 dB in the sign-off run.
     - rows ``model_agreement``, ``model_agreement_lo300`` and ``iip3``,
       the note on the model IIP3 with the tails held
   * - R3
     - Bleed 1 takes a third of the driver current and the loads are
       400 Ohm, against two thirds and 690 Ohm in the architecture, and the
       output node carries more than 0.65 pF.
     - Minor
     - Kept. Bleed 1 is the largest noise term of a quiet input, so its
       current was cut and degenerated, and the loads are as large as the
       330 MHz pole row allows with the comparator chain on the outputs.
       The note on the low-noise input gives each choice with its cost.
     - rows ``pole_margin`` and ``noise_figure``, noise terms
   * - R4
     - The driver and bleed-1 currents in the comments might not follow
       from the netlist.
     - Note
     - An operating point of the gain bench at tt reads 1.61 mA in the
       driver and 1.10 mA in the quad per side, so bleed 1 carries 0.51 mA.
       The driver comment now says 1.6 mA.
     - gain bench (``quad_ma``)
   * - R5
     - The output_swing row asks for 150 mV of static margin, while the
       architecture budgets 0.15 V of swing with 0.1 V of margin.
     - Minor
     - Not met. The row keeps the issue's figure, and the budget stands in
       signoff/pending with its value.
     - row ``output_swing``, signoff/pending
   * - R6
     - IIP3 misses the -3 dBm budget at one crossing on transistors and at
       ss_cold in the model.
     - Minor
     - Not met, listed in signoff/pending. The -5 dBm row is met at every
       corner and crossing.
     - rows ``iip3_transistors`` and ``iip3``
   * - R7
     - The cm_loop phase margin is under its 60 degree budget at ss_cold
       and at a fast cold crossing.
     - Minor
     - Listed in signoff/pending with its value. The 45 degree row is met.
     - row ``cm_loop_stability``, ``make crossings``
   * - R8
     - The Verilog-A model had no half input, so the trim-search record
       left out the half step.
     - Minor
     - The model takes dh with a fitted step_h from the offset run, and the
       trim-search deck carries half from the logic to it.
     - model bench (``model_half_step_mv``), tests of the fit and the deck
   * - R9
     - The tilt hangs on an undamped tank that the MIM corner, coil winding
       capacitance and the LO amplitude could pull.
     - Minor
     - The drain MIM was cut to 5.5 um for the high capacitance crossing.
       With 30 fF at each coil end the spread at tt reads 0.78 dB, and with
       the LO at 0.36 and 0.44 V it reads 0.49 dB, the gain moving by
       0.1 dB.
     - row ``gain_spread_margin``, the note on the tail coils' tilt
   * - R10
     - Below the tail resonance the driver drain is inductive, which could
       lower the input real part outside the band.
     - Note
     - With the quad switched the differential input resistance stays
       between 22 and 109 Ohm from 1 to 10 GHz at tt.
     - .ac of the s11 bench's deck from 1 to 10 GHz
   * - R11
     - Several documents and one fault patch were stale.
     - Minor
     - Brought to the circuit. Every fault patch now applies without fuzz.
     - the patches in tests/faults
   * - R12
     - The two-tone bench holds the clock low, which the datasheet did not
       ask of the user.
     - Note
     - The datasheet says that the clock is stopped after done.
     - datasheet, two_tone bench
   * - R13
     - The calibration is not checked at the crossings.
     - Minor
     - The system bench is run at the seven crossings.
     - ``make crossings``


Review of the I/Q pair
----------------------

Two findings of the review of the plan's steps beyond the specification
bear on the pair, and the first cut of the pair was then read by one
reviewer who had only the specification, the architecture and the design,
and who ran single benches where a case needed one. Each finding was checked
with a run before it was mended.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N3
     - A resistor-loaded limiter with its tail from iref moves I·R by 14%
       with the resistor corner, and reaching 0.36 V in about 90 fF needs
       about 2.6 mA a phase, over the buffer's power.
     - Serious
     - The limiter drives a tank of an 18 nH coil outside the core with a
       res_high_po across it, and its tail is a voltage across a matched
       res_high_po. The LO port is left a high impedance (1.2 kOhm a side).
       lo_buffer takes 6.3 mW at tt.
     - rows ``lo_drive``, ``lo_drive_high``, ``lo_buffer_power``,
       ``iq_power``, the note on the LO buffer
   * - N5
     - Two extracted paths and lo_buffer on 16 samples would break the CI
       time.
     - Serious
     - The 16-sample rows are judged through a phasor model fitted from one
       short run of the pair per sample. The whole pair runs on transistors
       at the three corners and on four samples of its own, and
       ``make records-iq`` runs 16 transistor samples beside the model.
       Each bench states its CPU time at tt.
     - rows ``*_mismatch`` and ``*_samples``, the README's bench table
   * - Q1
     - At ff, 85 C and 1.7 V the quad gates read 0.319 to 0.351 V, because
       both biases of lo_buffer followed the supply and the limiter does not
       fully switch. A comment claimed a cancellation that did not happen.
     - Serious
     - Partly mended. The tail replica is long and vt low, so the supply
       sets under half of the tail voltage, and the spread over the
       crossings fell from 1.62 to 1.40. Four crossings still miss the
       window (0.338 to 0.473 V), and the budget stands in signoff/pending.
       The comment is corrected.
     - ``make crossings-iq``, the note on the LO buffer drive at the corner
       crossings
   * - Q2
     - The model took only the LO's phase, so an amplitude difference of
       1.7% between the I and Q gates (0.020 dB on the transistors) read
       1e-7 dB in the model.
     - Serious
     - The model is fitted from an RF tone 264 MHz above the LO with the LO
       running, carried to the IF by each path's RF transfer and output
       impedance. On the same 16 dies it lies within 0.15 deg and 0.04 dB of
       the transistors.
     - rows ``iq_phase_error_mismatch``, ``iq_gain_imbalance_mismatch``,
       ``image_rejection_mismatch``, the note on the I/Q model,
       records/iq_samples.csv
   * - Q3
     - The offset row named 14 and -15 codes while the system benches'
       offset copy, half a DAC unit finger, gave about 8.5 codes.
     - Serious
     - The copy is a unit finger in both system benches, and the directed
       cases are at half codes, because whole codes put a trial on a tie.
       The single mixer's directed cases now cross the bits they name at
       every corner and crossing with no wrong decision. The pair has no
       trim coverage bench of its own, which stands in signoff/pending.
     - rows ``iq_offset_cal``, ``offset_cal_bit4``, ``offset_cal_bit3``,
       ``search_directed``, the note on the directed offset cases
   * - Q4
     - The pair's two cm_loops have no stability row.
     - Minor
     - Not built. Each loop is the single mixer's on the same core and
       loads, and the two share only nodes that feed gates. It stands in
       signoff/pending.
     - row ``cm_loop_stability`` of the single mixer
   * - Q5
     - The only fault of the pair moves a transistor row, not a model row.
     - Minor
     - Kept. A fault on the 16-sample model rows reruns 16 samples, about
       15 minutes of CPU time, and the model rows are compared die by die
       with the transistors in the records instead. The fault itself is
       aimed at the lo_drive row of the short LO drive bench, to keep CI
       within 30 minutes.
     - ``make records-iq``
   * - Q6
     - The buffer power row named one band while the bench takes the
       greatest of three.
     - Minor
     - The row's text is corrected.
     - row ``lo_buffer_power``
   * - Q7
     - The pair's S11 bench does not hold a quad state, against what its
       comment implied.
     - Minor
     - The comment says that both quads sit balanced, as in the single
       mixer's S11 bench.
     - benches/iq_s11.sp
   * - Q8
     - The quadrature error of the mismatch row uses most of its 2 deg.
     - Note
     - Kept, with its figure in the README. The transistors on 16 dies
       agree with the model's spread.
     - row ``iq_phase_error_mismatch``
   * - Q9
     - Two notes were stale.
     - Note
     - Brought to the built benches.
     - the notes on two trim searches in one co-simulation and on the I/Q
       gain bench with an ideal quadrature
   * - Q10
     - Found after this review: the datasheet rated bbp, bbn for 400 Ohm
       loads, which are inside the core, and signoff/pending lacked band
       hopping.
     - Minor
     - The pin tables say no resistive load; iq_band_hopping is pending.
     - datasheet pins, operating conditions
