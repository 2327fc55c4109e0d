FIGDUO design review
====================

The plan was reviewed before any circuit was drawn, and again after a second
reading of the plan against the specification. Each row gives the failing
case as found, its severity, the fix taken (or why none was taken) and the
bench or later part that covers it. Runs named here are the ``signoff run``
of ``signoff/figduo.toml`` and its benches.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - Resistors from the buffer outputs straight onto the load gates made the
       load copy the buffer self-bias current. At 1.08 V the buffer sourced
       about 1 mA through its feedback resistor and lost most of its
       transimpedance, and at 1.32 V the output fell to 0.3-0.5 V.
     - high
     - R1-R2 only sense the common mode of the buffer outputs. figduo_cmfb
       compares it with a shorted-inverter replica of the buffer trip point and
       drives the load gates, so the feedback resistors carry no DC.
     - Project rows ``shm_buffer_offset`` and ``fm_buffer_offset`` (at most
       100 mV) on conv_shm and conv_fm at every corner; loop_cm broken at the
       amplifier output.
   * - DR-2
     - A self-biased inverter of short devices has almost no overdrive at
       slow_cold, so its gm, transimpedance and the gain fall by 2.5-3.5 dB.
     - high
     - The buffer stays an inverter with long channels (L 0.3 um), sized at
       slow_cold first from the gm map.
     - bench/gm_map.sp (doc/gm_map), loop_tia ``zt_ohm`` at every corner,
       conv_shm at slow_cold.
   * - DR-3
     - ``.ac`` at the LO-off point sees the class-B core at its rest current, a
       bias the mixer never has with the LO on.
     - high
     - Both loop benches run at frozen LO phases 0, 45 and 90 deg and with the
       LO off, in both modes, print the worst margin and the core current at
       45 deg.
     - loop_tia and loop_cm; ``core_ma`` held against power.
   * - DR-4
     - The top-quad bias needed more than the supply at slow_cold, and an ideal
       bench current source on ibias would have hidden it.
     - medium
     - vg2 comes from a replica stack fed by a PMOS mirror inside figduo_bias.
       The benches feed ibias from a PMOS mirror of kit transistors.
     - op bench rows ``vg2_headroom``, ``xy_headroom`` and ``top_gate_peak``
       at every corner.
   * - DR-5
     - The controller held the bias on with both paths off, and its mode
       overlap was shorter than the charging of va through the mode switch.
     - medium
     - figduo_mode charges va in about 204 ns at slow_cold (4.5 pF on the
       centre tap).
       The controller waits and overlaps are derived from that figure.
     - logic/figduo_ctrl.sv counts BIAS_WAIT 12, SHM_OVERLAP 10 and FM_OVERLAP 2
       cycles from C V / I at slow_cold. The logic bench checks that bias_en
       never stands without a path and that fm_en stays at least 204 ns after
       shm_en, independently of the RTL constants (row logic_bench), and the
       fault shm_overlap_rounded_down is caught there. The mode_change bench
       runs the controller in d_cosim through FM, SHM and FM.
   * - DR-6
     - The 2LO ripple on the IF common mode made a 10 mV settling band
       unreadable.
     - low
     - startup runs with the LO off, and the measure averages over 1 ns.
     - tests/test_measure.py: exponential under 24 GHz ripple, ripple alone,
       missing file.
   * - DR-7
     - A subharmonic gain budget that did not follow from the fundamental one
       put the worst corner at -7 to -9 dB.
     - high
     - Per-corner gain budget in doc/budget.md, large LO swing at the gates,
       buffer sized at slow_cold.
     - conv_shm at five corners and the spread goal.
   * - DR-8
     - cap_cmim moves the resonances of the passive models at the cap corners
       while the ideal inductors do not.
     - medium
     - RF balun designed wider than 11-25 GHz at typical, LO swing kept at
       least 0.6 V at every corner.
     - passives bench: balun loss at 11, 12.1, 24.1 and 25 GHz and LO swing
       at every corner.
   * - DR-9
     - The x/y capacitance against a top quad in triode lets only part of the
       12.1 GHz current through in the subharmonic mode.
     - medium
     - Short x/y nets, top quad kept out of deep triode. The model holds x/y
       as nodes of its conversion matrix with their capacitance at each
       phase, because a quasi-static share at 12.1 GHz read 1.6 to 2.2 dB
       high (doc/notes.md).
     - conv_shm at every corner; row model_agreement at every corner.
   * - DR-10
     - CI time had no worked basis.
     - medium
     - 40 ns conversion runs from the operating point, start-up with the LO
       off, per-bench CPU time recorded.
     - README table of bench CPU times and the CI wall time.
   * - R2-1
     - The vg2 sum counted vg1, although the bottom-quad sources sit at 0 V.
       With vg1 in the sum the stack needs about 1.2 V before the slow and cold
       increase, the PMOS mirror collapses at 1.08 V and x/y is aimed above the
       output level.
     - high
     - vg2 is 0.28 V (an rppd drop) plus the VGS of a top-device replica,
       referred to vss. vg1 and its diode are not in the stack.
     - op bench rows ``vg2_headroom`` and ``xy_headroom`` at slow_cold.
   * - R2-2
     - Buffer third-order coefficients from a DC sweep without the 50 ohm load
       miss the distortion of driving the load, so the model IIP3 row could
       pass while the mixer fails.
     - medium
     - The model's buffer sweep loads each buffer output with 50 ohm to a
       source at the output's rest voltage (model/characterise.py,
       buffer_sweep).
     - row shm_iip3 at slow_cold and slow_hot; the fault vg1_divider_swapped
       is caught there.

Review of the first cut
-----------------------

The first cut was read in full and run at every corner. Each finding has the
fix taken and the bench or row that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - FC-1
     - The subharmonic gain ran from 0.70 dB (slow_hot) to 7.64 dB (fast_cold),
       a 6.94 dB spread against 4 dB. The buffer loop gain at 100 MHz was 1 to
       2, so the transimpedance followed the inverter gm, and the core lost 2
       dB from cold to hot as its LO-on current fell.
     - high
     - The spread was split by supply, temperature, process and block
       (doc/budget.md). The buffer current is held by a shared header, so it no
       longer follows the supply, and the bottom-quad replica runs at 15 uA/um
       with an rppd divider, which halves the core's temperature slope.
     - goal shm_gain_spread_db on the extracted core; loop_tia prints
       loop_gain_if and zt_ohm at every corner.
   * - FC-2
     - At 1.08 V and -40 C x/y fell to 0.10 V at the LO-Q crossing, where the
       top quad carries the peak bottom current with both gates at va.
     - high
     - Met. Three attempts failed (a larger vg2 drop, a wider top quad, a
       lower LO-on current at cold), and the fourth, half of the vg2 drop in
       rsil, read at least 0.152 V at every corner on the extracted core
       (0.152 V at slow_hot, op read 10 to 12 ns after a hard LO start). The
       op bench now settles first and the drop is a self-cascode device. In
       run 8 the row reads 0.180 V at worst (slow_cold, 45 to 55 uA).
     - project row xy_headroom at every corner and at 45, 50 and 55 uA.
   * - FC-3
     - With bias_en low the buffers stayed on and the IP drew 6.7 mA.
     - high
     - The buffer header, the trip replica and the amplifier tail turn off with
       bias_en, vcm is pulled to vdd, and the rail and outputs are pulled to
       vss.
     - bench power_down (IP vdd pin through a 0 V source, ibias beside it);
       project row standby_current at every corner.
   * - FC-4
     - The quads' 2LO current reached each 50 ohm IF load at -28 dBm (typical)
       to -24 dBm (fast_cold).
     - medium
     - A cap_cmim of about 1.5 pF from each buffer output to vss, inside the
       buffer loop, which loop_tia measures with it.
     - conv_shm and conv_fm print lo_at_if_dbm and lo2_at_if_dbm; project rows
       shm_lo_at_if, shm_lo2_at_if, fm_lo_at_if and fm_lo2_at_if at every
       corner.
   * - FC-5
     - The conversion runs moved by 0.33 dB between their last two 10 ns
       windows at slow_hot.
     - medium
     - The LO envelope ramps over 20 ns and the runs last 70 ns, so the common-
       mode loop follows the LO-on current and the last two windows start 30 ns
       after the ramp.
     - project rows shm_settled and fm_settled at 0.1 dB.
   * - FC-6
     - 3.1 MB of generated waveforms were committed under tests/cases.
     - low
     - tests/cases/make_cases.py writes the cases into the test's temporary
       folder at test time.
     - tests/test_measure.py, every case as before.
   * - FC-7
     - The DC blocks relax through a run, so both loads carry a common-mode
       ramp.
     - low
     - The gain stays differential, and the conversion benches state the ramp.
     - test of one side's sign swapped (reads as common mode).

Reading of the revised plan
---------------------------

One reading of the revised plan against the specification worked the worst
corners by hand. Each finding changed the plan before any circuit did.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RP-1
     - A flat buffer alone would leave 3.8-4.6 dB, because the core loses about
       2 dB from temperature.
     - high
     - Per-block allowances (balun 0.5, buffer 1.0, core 2.0 dB) and a core
       bias change.
     - decomposition in doc/budget.md; goal shm_gain_spread_db.
   * - RP-2
     - Raising the core output level cannot lift x/y, because the top quad
       works as a source follower.
     - high
     - Lever dropped. The attempts work on va, the top VGS and the peak
       current.
     - project row xy_headroom and its attempts in doc/notes.md.
   * - RP-3
     - A 2LO filter on the core outputs would sit on the buffer's summing node.
     - high
     - The filter sits at the buffer outputs.
     - loop_tia with the filter in place; shm_lo2_at_if.
   * - RP-4
     - A power-down row on the whole supply would count the bench's own ibias
       mirror.
     - high
     - The bench measures the IP's vdd pin through a 0 V source and prints the
       ibias current beside it.
     - power_down vdd_ua and ibias_ua.
   * - RP-5
     - A faster common-mode loop alone cannot meet a 0.1 dB settle row against
       the DC-block kick.
     - medium
     - The conversion benches ramp the LO.
     - shm_settled and fm_settled.

Review of the corner plan
-------------------------

The changed plan (doc/architecture.md) was read against the specification
alone, and the worst corner was worked by hand from the gm map. Each finding
changed the plan before the buffer was built.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RC-1
     - A three-inverter buffer with self-biased stages has 3.3 to 3.7 times the
       100 MHz loop gain at typical that it has at slow_cold, so no Miller
       capacitor meets both a loop gain of 10 at slow_cold and 50 deg at
       typical (41-45 deg with the 1.5 pF filter pole alone).
     - high
     - Three stages dropped. One inverter per side whose current is held by a
       shared header, so gm stays near its slow_cold value.
     - loop_tia pm_deg, zt_ohm and loop_gain_if at every corner.
   * - RC-2
     - A second stage able to drive the output stage's 1.8-2.8 pF gate needs
       about 3.9 mA, 23.5 mW in all.
     - high
     - As RC-1. The output stage is the only stage, and the held current lowers
       the buffer's supply current.
     - power supply_mw at typical.
   * - RC-3
     - A vg1 drop made of a copied current in rppd moves 40 mV with the
       resistor corner, and the assumed LO amplitude is not sensed.
     - medium
     - vg1 is a ratio of two rppd (0.81) of a replica VGS, so it does not
       follow the resistor corner. The LO swing at the gates stays a project
       row at every corner.
     - passives lo_swing_i and lo_swing_q; loop_tia core_ma at every corner.
   * - RC-4
     - Power-down of a multi-stage buffer left its inner nodes floating or
       crowbarred.
     - medium
     - The buffer has one stage per side, with its header off and its rail and
       output pulled to vss.
     - power_down vdd_ua at every corner.
   * - RC-5
     - A 20 ns LO ramp removes only 18% of the DC-block kick, which then decays
       with 50 ns.
     - low
     - The runs were lengthened to 70 ns, so the last two windows start 30 ns
       after the ramp, and the settle rows judge what remains.
     - shm_settled and fm_settled at 0.1 dB.


Review of the I/Q pair
----------------------

The plan's section on the I/Q pair was read against the specification alone,
and its RF split, LO retune, tied bias nodes and budgets were worked by hand at
the worst corner. The first plan split the RF with a high-pass and a low-pass
arm in parallel. Each finding changed the plan before the pair was built.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - IQ-1
     - The high-pass and low-pass arms have no isolated port, so Q against I
       follows the load. With the balun and a 280 ohm, 26 fF quad input, the
       plan's values gave +2.9 dB and 26.5 deg of error at 12.1 GHz and
       +6.2 dB and 23.6 deg at 24.1 GHz. No refit of the two arms held 5 deg
       in both bands within 1 dB.
     - high
     - A coupled-line quadrature hybrid with its isolated port in 50 ohm,
       fitted with the balun and quad input in place, with a 0.9 ps trim and
       a series resonator at 16.7 GHz on the coupled port. On transistors the
       phase error is within 3.9 deg and Q against I within 0.72 dB at every
       corner (doc/notes.md, I/Q pair), and a quad input of 239 or 337 ohm
       moves the phase by 0.5 deg in the AC check.
     - Project rows ``iq_phase_shm``, ``iq_phase_fm``, ``iq_amplitude_shm``
       and ``iq_amplitude_fm`` on conv_iq_shm and conv_iq_fm.
   * - IQ-2
     - The core's input resistance follows its LO-on current (2.2 to 3.1 mA
       over the corners). With the arms of IQ-1 that moves the phase error
       from +9.5 to -8.7 deg, and the plan held the I/Q rows at typical only.
     - high
     - The I/Q rows hold at every corner in CI. The ten runs of the pair use
       the cores that the mode change leaves free.
     - The same rows, at every corner.
   * - IQ-3
     - The pair's supply budget read about 14 mW. Per channel the core, two
       buffers and the bias draw 6.73 mA, so the pair takes 16.2 mW at typical
       and 20.3 mW at fast_hot.
     - medium
     - Budget corrected. The pair's supply row holds it at twice the
       specification's 15 mW, at typical.
     - Project row ``iq_supply_power`` on conv_iq_shm.
   * - IQ-4
     - The LO routes to two cores were not in the schematic. 100 um of 2 um
       Metal5 adds about 7 fF differential to the 44 fF of LO-I gates (7.5%
       detuning), and 100 um of length difference between the RF routes to
       the two cores is 5.8 deg in SHM.
     - medium
     - figduo_iq holds 7 fF of estimated route load per core on every LO
       line, and the LO-on runs of the pair print both swings. The RF routes
       from the hybrid to the baluns must match within 20 um besides the trim.
     - ``lo_swing_i_v`` and ``lo_swing_q_v`` printed by conv_iq_shm at every
       corner.
   * - IQ-5
     - Wording and gaps: vg2 of the two channels is tied through the pass gates
       in SHM, the RF load of the refit was not stated, no bench exercised the
       pair's power-down, and the benches' options were not given.
     - low
     - Plan corrected. power_down_iq holds the pair's standby current at every
       corner. mode_change_iq runs the pair's mode change under the
       controller outside CI (about 24 min a corner).
     - Project row ``iq_standby_current`` on power_down_iq at every corner;
       ``make iq-mode-change`` at typical and slow_cold (doc/notes.md).


Review of the drawn core
------------------------

The drawn core, its benches and a clean CI run were read and worked by hand,
with short runs at slow_hot, and the revised plan was read once more against
the specification (RD rows). Figures named run 8 come from the whole
``signoff run`` of ``signoff/figduo.toml`` after the layout, balun and bias
fixes, and run 10 from the ``signoff run --release`` after the model was rebuilt (SR-1, RD-5) and
the documents corrected (SR-10).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - SR-2
     - Extraction cost 3.62 to 4.85 dB of SHM gain (schematic against run 5,
       extracted), mostly LO gate wiring. Each
       LO track spanned the core 0.3 um from its partner, vb ran beside loqp
       only, and the top level counted no route between the hybrid and the
       core. LO-Q at slow_hot read 0.631 V, and 0.55 V with a 7 fF route.
     - high
     - LO pairs fed from the centre line, vb and vcm clear of LO-Q, 7 fF of
       LO route and the other top-level routes counted in figduo, LO balun
       secondaries retuned on the extracted load and route.
     - Rows on gate_load in signoff/figduo_core.toml at every corner;
       lo_swing_i and lo_swing_q on passives at every corner.
   * - SR-8
     - The top-quad and common-gate risers had one Via3 and one Via4 cut
       each while M11/M12 carry 1.25 mA a side in FM, and the layout recipe
       passed an old GDS on when Magic stopped on a script error.
     - medium
     - Two risers on each source and drain of every top-row device. The
       recipe removes the GDS first and fails on an error in magic.log.
     - figduo_core DRC and LVS; a broken script fails ``make layout``
       (doc/notes.md).
   * - RD-3
     - Tracks from the pin to the farthest stub alone would leave loip at
       23.3 um and loin at 17.4 um, about 19 fF on loip and 4 to 6 um between
       p and n.
     - medium
     - Centre feed with the stubs at the facing ends of the gate buses, and
       the longer track nearer the row. Wiring reads at most 14.5 fF a line
       and p and n within 0.32 fF.
     - Rows ``loip_load`` to ``loqn_load`` and ``lo_i_balance``,
       ``lo_q_balance`` on gate_load.
   * - SR-1
     - The model solves nine node harmonics on twelve frozen LO phases, which
       resolve the fifth at most, so higher orders read aliased samples. With
       five harmonics it reads 1.19 dB from the transistors at slow_cold and
       1.15 dB at fast_cold, and a tanh(4 cos) commutation reads -9.77 dB
       against -3.64 dB converged.
     - high
     - The model was rebuilt on the periodic steady state of a settled
       LO-only run: 32 phases, seven node harmonics, and the model fails when
       its harmonics read Fourier orders beyond (phases - 1) / 2.
     - ``model_agreement`` at every corner (run 10); in tests/test_model.py,
       a square-ish commutation read against its converged gain, twelve
       phases that refuse nine harmonics, and more harmonics than the phases
       resolve failing.
   * - SR-3
     - The balun's series resistors gave Q 10 at 17 GHz and 14 at 24.1 GHz.
       With Q 10 there, the loss read 2.08 and 2.24 dB at 24.1 and 25 GHz.
     - medium
     - A series and a parallel resistor on each winding hold Q 10.02 to 10.87
       from 11 to 25 GHz. The loss rows hold without re-centring (1.78 dB
       worst). The RF quadrature hybrid got the same flat Q (10.16 to 10.36)
       and was retuned for the pair's rows. The LO hybrid's resistors were
       rounded to Q 10.00 to 10.02 at 12 GHz.
     - Rows ``balun_q_min``, ``balun_q_max``, ``rfquad_q_min``,
       ``rfquad_q_max``, ``lohybrid_q_min``, ``lohybrid_q_max`` and the four
       ``balun_loss`` rows on passives at every corner.
   * - SR-4
     - vg2 was VGS plus 100 uA through 3 kohm, so vdd - vg2 read 0.151 V at
       slow_hot and 0.130 V at ibias 55 uA, and the x/y row rested on an
       unsettled op run.
     - medium
     - The drop is a self-cascode device under the top-quad replica, 27 mV
       shorter at typical and free of the resistor corner. The datasheet
       gives the 45 to 55 uA range.
     - Rows ``vg2_headroom``, ``xy_headroom`` and ``top_gate_peak`` on op at
       45, 50 and 55 uA at every corner; ``make crossings`` at both
       temperature ends (doc/notes.md).
   * - SR-5
     - The phase-margin, supply and leakage measures had no known-answer
       tests, a dead IF printed -300 dB, and the model printed a -200 dBm
       floor for LO and 2LO at the RF port.
     - medium
     - Known-answer and failing-input cases for loop, supply, leakage, op
       and passives, a zero-power tone and a flat IF fail the posts, and the
       model no longer prints the two floors.
     - pytest (tests/test_measure.py, tests/test_model.py); the slips each
       case catches are in doc/notes.md.
   * - SR-6
     - ``make sim``, ``make iq``, ``make iq-mode-change`` and ``make
       crossings`` failed on a fresh clone, the README had no command for the
       tests alone, and matplotlib was installed nowhere.
     - medium
     - Those targets build the layout and the merged netlist first. The
       README's set-up gives ``bash .ci/run`` and ``make pytest``, and
       ``make datasheet-plots`` installs matplotlib.
     - ``make sim`` and ``make pytest`` on a fresh clone.
   * - SR-7
     - A whole CI run used 210 CPU minutes, more than 105 minutes on a
       2-core machine.
     - medium
     - Each transient bench was compared on the trapezoidal rule at the five
       corners, and conv_shm, conv_fm, startup and the model's reference
       moved (doc/notes.md, Integration of the transient benches). The
       extracted core's identical parallel fingers are merged into m=
       devices, which is exactly the same circuit and halves the CPU time of
       every bench on it.
     - CPU time printed by .ci/run; row ``finger_merge`` at every corner.
   * - SR-9
     - The mode change ran at typical and slow_cold only.
     - low
     - It runs at slow_hot too.
     - Rows ``mode_change_shm`` and ``mode_change_fm`` at typical, slow_cold
       and slow_hot.
   * - SR-10
     - The datasheet counted two missed rows where three are, the README gave
       no verdict, the start-up time was given after bias_en while its bench
       ramps the supply, several figures disagreed between documents, FC-2
       was still open, the reason given for as_printed on power_down_iq was
       false, and the worst-pick test ran on a function that nothing calls.
     - low
     - The documents name the verdict, view and run of each figure, the
       datasheet shows the spread row with its stretch, the start-up time is
       given with the bench's conditions, and the datasheet table's worst
       pick takes the sample nearest either bound.
     - Reading; tests/test_results.py on doc/results.py.
   * - RD-1
     - The op bench read x/y 11 to 12 ns after a hard LO start (0.143 V at
       10-11 ns against 0.221 V settled at slow_hot), and on it no vg2 could
       pass both rows at 55 uA.
     - high
     - op ramps the LO over 5 ns and reads over 35-36 ns, settled within
       0.3 mV. The ibias cases were rerun on it before the drop was changed,
       and the crossings after.
     - Rows on op at 45, 50 and 55 uA; ``make crossings``.
   * - RD-2
     - Every transient on the trapezoidal rule still left about 137 CPU
       minutes, and the additions of this change about 189.
     - high
     - The merged extraction and the benches that agree on the trapezoidal
       rule. Run 8 (both configurations) used 75.7 CPU minutes and 10 min 17 s on 8 cores.
     - CPU time printed by .ci/run against 150 minutes.
   * - RD-4
     - One inverter into 50 ohm cannot give a 1 GHz IF at 300 ohm: its
       transimpedance-bandwidth product is about 100 ohm GHz.
     - medium
     - The plan dropped the 1 GHz lever and budgets the IF bandwidth at
       250 MHz or more. No circuit changed.
     - The model's ``if_bw_mhz`` at every corner (printed, no row).
   * - RD-5
     - The model fits every bottom phase against every top phase, while the
       circuit visits 12 of the 144 points in SHM.
     - medium
     - The core is linearised at 32 phases of the steady state with every
       port held at its steady-state voltage. The model fails when the static
       plus displacement currents of its frozen points miss the steady-state
       pin currents by more than 5 % of the largest (3.0 to 3.7 % over the
       corners).
     - ``model_agreement`` at every corner (run 10); the steady-state check
       in the model bench, and its two tests in tests/test_model.py.

Review of release 1.0
---------------------

Release 1.0 was read and run again at single corners, and the plan after it
was read against the specification (PL rows). Their figures come from
``signoff sim`` runs of single benches, listed in doc/notes.md, and from
run 11 where it is named.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RL-2
     - The controller left FM 300 ns after bias_en, when the FM gain was
       still 5.5 dB short at slow_cold, and no bench timed a wake-up from a
       bias_en edge.
     - high
     - The mode change run is saved from 40 ns and its post times FM and SHM
       from the bias_en rise. BIAS_WAIT is 18 cycles (450 ns), set from the
       FM wake-up of 375 ns at slow_cold.
     - Rows ``wake_up_fm``, ``wake_up_shm`` and ``wake_up_fm_settled`` at
       typical, slow_cold and slow_hot; FM_WAKE_NS in the controller bench.
   * - RL-5
     - In standby the ibias pin sank 49.1 to 50.4 uA at every corner,
       because the reference diode had no enable.
     - medium
     - The reference diode and both of its copies return to vss through
       switches on bias_en under their sources.
     - Row ``standby_bias_current`` at every corner, beside
       ``standby_current``.
   * - PL-2
     - SHM gain is valid only after BIAS_WAIT and the 250 ns overlap, so a
       500 ns SHM wake-up cannot be met, and a 4-bit counter wraps above 16
       cycles.
     - high
     - FM is held at 500 ns and SHM at 1 us. The counter width is $clog2 of
       the longest count.
     - Rows ``wake_up_fm`` (at most 500 ns) and ``wake_up_shm`` (at most
       1000 ns).
   * - RL-1
     - The model's LO and 2LO feedthrough re-read the transistor run that it
       was compared with (2LO at the RF pins 32871 against 32855 uV).
     - high
     - The steady-state figures are named ``*_steady_dbm`` and claim no
       agreement. The model predicts the 2LO at the RF port over the
       mismatch run from the bottom quad's sensitivities to the kit's
       mismatch parameters: median -65.54 and worst -55.89 dBm against
       lo2_leak's -65.16 and -54.65 dBm at typical.
     - Row ``lo2_at_rf_predicted`` (model, typical); Model check against the
       transistors, 2LO at the RF port under mismatch; tests of the
       prediction in tests/test_model.py.
   * - RL-6
     - The port table listed en, clk, rst_n and mode_fm, which no mixer
       netlist has, no pin order or wiring was given, and the LO port
       reflected 0.51 (SHM) and 0.37 (FM), the RF port 0.27.
     - medium
     - Port tables in pin order for figduo, figduo_iq and figduo_ctrl with
       their wiring, the route loads and passive values, a pin table of the
       drawn core written from its GDS (``make pins``), an xschem symbol. The
       conversion runs read the large-signal return loss at rf and lo. A
       series LC ahead of the RF balun gives 14.6 dB (SHM) and 13.4 dB (FM)
       at the worst corner.
     - Rows ``shm_rf_return_loss``, ``fm_rf_return_loss``,
       ``shm_lo_return_loss`` and ``fm_lo_return_loss`` at every corner;
       tests/test_symbol.py.
   * - RL-7
     - Seven one-line slips in the measures passed all 128 tests.
     - medium
     - Known-answer tests for each: a model 3 dB below the transistors, the
       RF level and window of the model bench, a drifting IF tone, a
       resistor that makes F = 2 over both sidebands, a steady tone of known
       amplitude.
     - pytest; each slip made and restored in the working tree (doc/notes.md,
       Known-answer tests).
   * - RL-8
     - The pending row view_label blamed signoff for labelling rows
       "schematic", which it does whenever a netlist holds unextracted
       cells, as every whole-circuit netlist here does.
     - medium
     - The row is removed. The documents name the view of each figure, and
       finger_merge is named a check on kit devices.
     - Reading.
   * - RL-9
     - The merged extraction is pessimistic in mismatch (4.84 % against
       3.41 % of current sigma for m=8), and lo2_leak and power read before
       the circuit settled.
     - low
     - The note states the pessimism with its figure. power and lo2_leak ramp
       the LO over 5 ns and read the last 10 ns of 40 ns and the last 2 ns
       of 30 ns (7.20 mW and -54.65 dBm at typical).
     - Rows ``supply_power`` and ``lo2_at_rf``.
   * - RL-10
     - The top quad works in deep triode at the LO-Q peaks, the rail header
       is in triode at slow_hot too, the frozen-phase benches froze a 90 deg
       trajectory, and comments and documents disagreed with the run.
     - low
     - The budget states the quads as switches in triode and the header at
       both slow corners. frozen.inc takes the built lag. The stale comments,
       the interdigitation text, the datasheet's I/Q table (now generated
       from the whole run) and the CI time are corrected.
     - Reading; loop rows on the built trajectory.
   * - RL-3
     - The LO range was 3 dB wide at most: at fast_cold with 0 dBm the top-gate
       peak read 1.545 V and x/y 0.126 V, and -6 dBm cost 2.2 dB of SHM gain.
     - high
     - A PMOS gate limiter on LO-Q (wells on vdd) and the hybrid retuned:
       every op and gain row holds from -6 to 0 dBm at the five corners. The
       crossings still miss at 0 dBm (listed).
     - Rows ``top_gate_peak_lo_0dbm``, ``xy_headroom_lo_0dbm`` and
       ``vg2_headroom_lo_0dbm`` at 45 and 55 uA, ``xy_headroom_lo_m6dbm`` and
       ``vg2_headroom_lo_m6dbm`` at 50 uA, SHM and FM gain at -6 and 0 dBm at
       typical and slow_hot; ``make crossings``.
   * - RL-4
     - crossings_xy stood pending without three attempts and with the wrong
       reason: the cap corner moved LO-Q by 30 % at fast_cold.
     - medium
     - The case reads 0.202 V on the new LO path, so crossings_xy is met and
       removed. The cap change has its own row, pending with three attempts.
       The release is named by its commit and run, not by a tag.
     - ``lo_q_cap_change``; ``make crossings`` at fast_cold_wcs with 45 uA.
   * - PL-1
     - On a linear LO path no top-gate bias meets the peak and x/y rows at
       0 dBm, because x/y falls 0.60 V per volt of peak.
     - high
     - The LO-Q swing is limited at the gates and the LO-I balun shortened,
       so the swings grow less than the LO amplitude. 3 dB more LO still
       raises them 1.21 to 1.40 times.
     - The 0 dBm op rows at every corner.
   * - PL-3
     - The buffer's transimpedance budget is not what was built, and raising
       it at slow_hot costs the 8 MHz of IF bandwidth margin.
     - medium
     - The budget states the built figures. The bandwidth is held when the
       buffers are drawn.
     - The drawing of the buffers; the model's ``if_bw_mhz`` at every corner.
   * - PL-4
     - The op rows at both LO ends on the whole ibias grid cost about 25 CPU
       minutes.
     - medium
     - 0 dBm rows at 45 and 55 uA only, -6 dBm rows at 50 uA: 15 runs,
       844 CPU s in the runs that built them.
     - CPU of the whole run printed by .ci/run.
   * - PL-5
     - The trip replica sits in figduo_cmfb, apart from the buffers, so
       "beside the buffers' devices" cannot be drawn with leaf cells.
     - low
     - The replica keeps the buffers' finger width, length and orientation
       in its own cell, with its offset held by the amplifier's own row.
     - The drawing of the amplifier.

Reading of the LO window plan
-----------------------------

The changed plan (the LO window and the RF port match in doc/architecture.md)
was read against the specification alone, and its cases were worked by hand
at fast_cold and slow_hot. The findings came after the LO window was built,
so each row says what the built design shows and what is still open.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - LW-1
     - The LO-I targets disagree: 0.9 V at 0 dBm and fast_cold leaves about
       0.59 V at -3 dBm at the lowest corner and 0.45 V at -6 dBm, below the
       0.6 V swing rows, which the plan never runs at -6 dBm.
     - high
     - The LO-I balun is set from the row: LO-I reads at least 0.611 V at
       -3 dBm over the five corners. The swing rows stay at -3 dBm, where the
       specification puts the LO. The crossings read 0.589 V at
       slow_cold_1v32_bcs, and the swings at -6 dBm are not printed by a row.
     - ``lo_swing_i`` at every corner; ``make crossings`` (crossings_lo_window
       in signoff/pending).
   * - LW-2
     - The limiter is nearly off at -3 dBm, so it cannot bring the LO-Q cap
       change from the 9 to 16 % of the detuned branch to 10 %.
     - high
     - Not fixed. The row reads 17.8 to 23.3 % and is pending with three
       attempts. The fix named in LW-3 (a phase section in the LO-Q arm with
       both baluns centred) is the next change.
     - ``lo_q_cap_change`` (pending).
   * - LW-3
     - With the lag made by detuning, the LO port reflects sin(lag - 90 deg)/2,
       0.41 to 0.49 for 145 to 170 deg, so 10 dB of return loss needs a lag
       of at most 129 deg, where x/y fails at 0 dBm.
     - medium
     - Not built. A matched low-pass section of about 65 deg in the LO-Q arm
       (0.60 nH and two 169 fF) would give the lag with both baluns centred,
       and with it the port match and the cap change.
     - ``shm_lo_return_loss`` and ``fm_lo_return_loss`` on the conversion
       runs (pending).
   * - LW-4
     - A lag of 145 deg leaves x/y near 0.144 V at 0 dBm and fast_cold, and
       the limiter reduces the lag as it compresses.
     - medium
     - The built lag reads 149.6 to 157.3 deg at -3 dBm, and the op rows at
       0 dBm read x/y at least 0.177 V at the five corners. No row reads the
       lag at 0 dBm.
     - ``xy_headroom_lo_0dbm`` at 45 and 55 uA; the crossings miss it
       (0.127 V at fast_cold_1v08_wcs).
   * - LW-5
     - With each diode's well on its own source, the other terminal's p+
       junction is forward biased by 0.5 to 0.6 V at the clip, and in FM the
       well goes below the substrate on every cycle.
     - medium
     - The wells sit on vdd. In FM every junction of the limiter is reverse
       biased. In SHM the clipping diode's source rises at most 0.41 V above
       its well (1.49 V of gate peak against 1.08 V at slow_cold, 0 dBm).
     - ``top_gate_peak_lo_0dbm`` (1.490 V at slow_cold with 55 uA).
   * - LW-6
     - The diode conductance and the 1.35 V ceiling of the plan rest on
       typical-corner figures and a conductance that the plan's own points
       do not give.
     - medium
     - The plan now names its figures as hand estimates and lets the op rows
       at 0 dBm judge the limit.
     - ``top_gate_peak_lo_0dbm`` at every corner.
   * - LW-7
     - An NMOS diode from LO-I to vg1 starts near 1.05 V on a line with its
       body effect and rectifies.
     - low
     - It was not built. LO-I has no limiter.
     - Reading.
   * - LW-8
     - Eight conversion runs cost about 33 CPU minutes at gear settings, not
       10.7.
     - medium
     - The conversion benches run on the trapezoidal rule at reltol 1e-3 and
       2 ps, where the eight runs took 395 CPU s in all (about 50 s each).
     - CPU of the whole run printed by .ci/run.
   * - LW-9
     - The RF match reasoning gave 20 mS of conductance and 0.2 dB of loss,
       where the series resistance is what matters and the inductor
       dissipates 0.61 dB.
     - low
     - The plan and the notes are corrected (0.14 dB net by hand, 0.21 dB in
       the run at typical). The result stands.
     - ``shm_rf_return_loss`` and ``fm_rf_return_loss`` at every corner.
