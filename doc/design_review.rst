Design review
=============

The plan was reviewed before any circuit was drawn. Each finding below is a concrete failing case worked by hand against the plan and the kit's models. The fix column gives the change carried into the design, and the last column names the bench and figure that shows it. A run that does not exist yet is named as such, and its row stays in ``signoff/pending``.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Slow corner, 0.75 V, 1 mA at code 31. Only a halt stepped the code down, so a code too strong to reach Vtop settled at about 0.783 V with the fine loop railed.
     - serious
     - A railed fine loop carries the code one step toward the rail and presets VCTRL to mid-range (``rail_hi`` and ``rail_lo`` from the charge pump, ``carry_up`` and ``carry_down`` in the controller).
     - ``closed_loop.vout_error_mv`` at every corner (rows function and vout_2ma). The logic bench carry cases do not exist yet.
   * - 2
     - Typical, 20 uA after a step back. An armed flag left over from regulation turned the first restart into a full-scale boost, and the search cycled between code 31 and low codes.
     - serious
     - No armed flag. Switching restarts when VOUT falls to Vmid (third comparator instance, MID), so UNDER is low at every restart and BOOST is UNDER while running.
     - ``closed_loop.window_margin_mv`` at 20 uA (row loop_stability). The logic bench case "no boost at any restart" does not exist yet.
   * - 3
     - Fast corner, step back to light load. HALT stopped one ring stage, so edges in flight kept charging VOUT, up to +113 mV.
     - serious
     - HALT opens every switch of all ten cells and stops the whole ring. BOOST presets VCTRL to its minimum. OVER runs a 30 uA tail while BOOST is in force.
     - ``step.excursion_mv`` at fast in both ranges (row load_step). Block bench ``benches/sc_cell_halt.sp`` (``halt_open_ns``).
   * - 4
     - Fast corner, 0.75 V. A 2 mA step during a light-load halt was caught only by a four-cycle timeout, and VOUT reached -105 mV.
     - serious
     - Restart at Vmid and boost on any undershoot while running, with no timeout.
     - ``step.halt_step_excursion_mv``. The logic bench case does not exist yet.
   * - 5
     - Typical, 20 uA. The timeout fired before the first cell edge after a restart, so the converter never regulated at light load.
     - serious
     - As for finding 4. The restart at Vmid leaves 35 mV for the first edge.
     - ``closed_loop.window_margin_mv`` at 20 uA. The logic bench descent to 20 uA does not exist yet.
   * - 6
     - Slow corner at -20 and 85 C. The window threshold budget summed to 11.1 mV against 10 mV.
     - serious
     - 240 equal ladder units on the exact 5 mV grid, trip shift at most 1 mV, OTA offset sigma at most 2.2 mV with its mirror.
     - ``thresholds.top_error_mv`` and ``thresholds.bottom_error_mv`` (rows threshold_top and threshold_bottom).
   * - 7
     - A 3 us run at 20 uA cannot judge stability, since R_out times C_out is 15 to 26 us. A run from reset started halted.
     - serious
     - The 20 uA point runs for five R_out C_out and is judged over the last two. Reset releases into switching.
     - ``closed_loop.window_margin_mv`` at 20 uA, every corner.
   * - 8
     - A pump current mirrored from the DAC made the fine step 100 times larger at 2 mA than at 20 uA.
     - minor
     - Constant pump current from IBIAS, about 0.3% of frequency a pulse at every code.
     - ``benches/charge_pump.sp`` (``step_pct``), ``closed_loop.ripple_mv`` and ``closed_loop.window_margin_mv``.
   * - 9
     - Tap buffers fed by slow ring edges draw crossover current that does not fall with frequency, 3 to 8 uA a buffer at 20 uA load.
     - serious
     - The first stage of each tap buffer is starved by the DAC current.
     - ``benches/vco_curve.sp`` (``iin_c0_ua``) and ``closed_loop.efficiency_pct``. The model row input_current_20ua does not exist yet.
   * - 10
     - Fast corner, 2 mA. A halt after a boost lasts about 120 ns, shorter than the code update in the clock domain, so code 31 overshot again.
     - serious
     - The DAC sees CODE - 1 from the moment HALT sets, through a pending-step flag that the clock acknowledges.
     - ``step.excursion_mv`` at fast. The logic bench case of halts shorter than a clock cycle does not exist yet.
   * - 11
     - Slow corner, 1.62 V. A five-transistor OTA trips where its output reaches the inverter threshold, which left up to +4.9 mV of systematic shift.
     - serious
     - The inverter threshold is placed at the balanced mirror output over temperature.
     - ``benches/comparator.sp`` (``trip_mv``) without mismatch, and the threshold rows.
   * - 12
     - A 280 kohm Vmid tap with 10 pF settles in 2.8 us, longer than the 2 us start-up row. With 2 pF the StrongARM kickback reaches 2.5 mV.
     - minor
     - Decoupling on the comparator side of the RANGE mux, sized so every tap settles within 0.5 us. The start-up bench ramps VREF with VIN.
     - ``startup.settle_us`` and ``benches/ladder.sp`` (``settle_us``, ``kick_mv``).
   * - 13
     - The channel of a MOS output capacitor has a distributed RC that quasi-static models do not show, 1.5 ns at L = 10 um.
     - minor
     - Output capacitor gate length at most 5 um.
     - Reading of ``circuits/output_cap.spice``.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - Fast corner, 0.60 V, near 2 mA. One coarse step can take VOUT from a halt at Vtop to below Vbot before the fine loop corrects 1.5%, so the search restarts from code 31 without end.
     - serious
     - Not built yet. The proposed fix gives every code two starting points about 1.12 apart, a high VCTRL preset first and mid-range after the next halt, checked in the model over a fine load sweep.
     - The real-number model does not exist yet. Listed in ``signoff/pending``.
   * - 15
     - Fast corner, 2 mA step with code 31 loaded. OVER leaves its fast mode at the first halt while the array still runs near full scale, so the second overshoot reaches 75 to 85 mV.
     - serious
     - Not built yet. The proposed fix keeps OVER fast until the converter has run about 16 clock cycles without a halt, and runs the step at several clock phases.
     - ``step.excursion_mv`` at fast. Listed in ``signoff/pending``.
   * - 16
     - Mean VOUT sits at Vmid plus the StrongARM offset. A 4 um2 input pair has 5.5 mV sigma, so three sigma moves VOUT by 16 mV with no row that sees it.
     - serious
     - The StrongARM takes its inputs through an always-biased preamplifier, which gives 1.60 mV offset sigma over 20 samples at slow and keeps its kickback off Vmid. A seeded mean-plus-three-sigma offset row on its block bench is not built yet.
     - ``benches/strongarm.sp`` (``offset_mv``, ``err_mv``) with ``--samples 20``. The sign-off row is listed in ``signoff/pending``.
