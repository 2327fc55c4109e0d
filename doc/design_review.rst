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
     - figduo_mode charges va in about 204 ns at slow_cold (3 pF centre tap).
       The controller waits and overlaps are derived from that figure.
     - The controller is not built yet and is listed in signoff/pending.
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
     - Short x/y nets, top quad kept out of deep triode. The model will take the
       x/y transfer at 12.1 and 36.1 GHz.
     - conv_shm at every corner; model_agreement once the model is built.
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
     - The model will sweep each buffer with 50 ohm from its output to a bench
       source at the output rest voltage.
     - The model is not built yet; the rule stands in its entry in
       signoff/pending.
