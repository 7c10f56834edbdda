Design review
=============

The architecture was reviewed before any circuit was drawn. Each finding below is a concrete failing case worked by hand against the architecture and the kit's models. The fix column gives the change carried into the design, and the last column names the bench and figure that shows it. A run that does not exist yet is named as such, and its row stays in ``signoff/pending``.

Architecture review
-------------------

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
     - ``closed_loop.vout_error_mv`` at every corner (rows function and vout_2ma). The logic bench cases ``carry_up`` and ``carry_down`` (row logic_bench).
   * - 2
     - Typical, 20 uA after a step back. An armed flag left over from regulation turned the first restart into a full-scale boost, and the search cycled between code 31 and low codes.
     - serious
     - No armed flag. Switching restarts when VOUT falls to Vmid (third comparator instance, MID), so UNDER is low at every restart and BOOST is UNDER while running.
     - ``closed_loop.window_margin_mv`` at 20 uA (row loop_stability). The logic bench case ``no_boost_at_restart`` (row logic_bench).
   * - 3
     - Fast corner, step back to light load. HALT stopped one ring stage, so edges in flight kept charging VOUT, up to +113 mV.
     - serious
     - HALT opens every switch of all ten cells and stops the whole ring. BOOST presets VCTRL to its minimum. OVER runs a 30 uA tail while BOOST is in force.
     - ``step.excursion_mv`` at fast in both ranges (row load_step). Block bench ``benches/sc_cell_halt.sp`` (``halt_open_ns``).
   * - 4
     - Fast corner, 0.75 V. A 2 mA step during a light-load halt was caught only by a four-cycle timeout, and VOUT reached -105 mV.
     - serious
     - Restart at Vmid and boost on any undershoot while running, with no timeout.
     - ``step.halt_step_excursion_mv``, and the logic bench case ``load_step_in_halt`` (row logic_bench).
   * - 5
     - Typical, 20 uA. The timeout fired before the first cell edge after a restart, so the converter never regulated at light load.
     - serious
     - As for finding 4. The restart at Vmid leaves 35 mV for the first edge.
     - ``closed_loop.window_margin_mv`` at 20 uA. The logic bench cases ``descent_20ua_0v75`` and ``descent_20ua_0v60`` (row logic_bench).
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
     - ``benches/vco_curve.sp`` (``iin_c0_ua``) and ``closed_loop.efficiency_pct``. ``model.iin_ua`` (row input_current_20ua).
   * - 10
     - Fast corner, 2 mA. A halt after a boost lasts about 120 ns, shorter than the code update in the clock domain, so code 31 overshot again.
     - serious
     - The DAC sees CODE - 1 from the moment HALT sets, through a pending-step flag that the clock acknowledges.
     - ``step.excursion_mv`` at fast. The logic bench case ``short_halt`` (row logic_bench).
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
     - Every code has two starting points 1.127 apart, a high VCTRL preset first and mid-range after the next halt (finding 21).
     - The controller sequence bench (``high_to_mid_keeps_code``, ``high_preset_at_once``). The model bench searches from START_CODE 31 at six loads from 1.90 to 2.00 mA in the 0.60 V range (row model_search_0v60) and sweeps 40 loads in each range (rows model_sweep_0v75, model_sweep_0v60 and model_sweep_margin), at tt in CI. At slow and fast the sweep ran outside CI, and at fast in the 0.60 V range one load (984.8 uA) did not settle, which ``signoff/pending`` lists as review_14.
   * - 15
     - Fast corner, 2 mA step with code 31 loaded. OVER leaves its fast mode at the first halt while the array still runs near full scale, so the second overshoot reaches 75 to 85 mV.
     - serious
     - OVER stays fast for 16 running clock cycles after a boost (finding 27). The step at a second clock phase is a make target outside CI.
     - ``step.excursion_mv`` at fast and the sequence bench (``fast_for_16_running_cycles``). The second clock phase is listed in ``signoff/pending`` until its run is recorded.
   * - 16
     - Mean VOUT sits at Vmid plus the StrongARM offset. A 4 um2 input pair has 5.5 mV sigma, so three sigma moves VOUT by 16 mV with no row that sees it.
     - serious
     - The StrongARM takes its inputs through an always-biased preamplifier with a 32/5 um pair, which keeps its kickback off Vmid, and its offset has a row of its own within 6 mV.
     - Row strongarm_offset of ``signoff/blocks.toml`` (``benches/strongarm_offset.sp``, mean plus three sigma of 40 samples at slow, 5.36 mV), and ``benches/strongarm.sp`` (``err_mv``, ``kick_mv``).

Review of the first circuit
---------------------------

The first whole converter was read netlist by netlist, and its run at tt, 2 mA, 0.75 V was repeated with the controller's nodes saved. The findings below come from that run and from the VCO and window comparator alone at tt. A block bench figure under "Covered by" is a row of ``signoff/blocks.toml``, judged at tt, slow and fast, except those of ``benches/vco_curve.sp`` and ``benches/vco_halt.sp``, which have been run at tt only.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17
     - Typical, code 19. A VCTRL step from 0.60 to 0.75 V moved the period from 129 to 99 ns with a time constant of about 1.5 us, and the fine loop swung VOUT 60 mV peak to peak at 2 mA.
     - serious
     - VCTRL trims the full-scale reference as a ratio, and no DAC node carries less than the output current. A VCTRL step settles with a time constant under 30 ns at codes 16 and above.
     - ``benches/vco_settle.sp`` (``fine_tau_ns``), ``closed_loop.ripple_mv`` and ``closed_loop.window_margin_mv`` at 2 mA.
   * - 18
     - Typical, codes 31 to 29. Code steps first went the wrong way, took about 1 us to settle and were unequal (1.16 and 1.33).
     - serious
     - As for finding 17. A code step reaches within 3% in 30 ns with no wrong-way excursion beyond 1%.
     - ``benches/vco_settle.sp`` (``code_settle_err_up_pct``, ``code_settle_err_down_pct``, ``code_wrong_way_up_pct``) and ``step.excursion_mv``.
   * - 19
     - Typical. From 35 mV of overdrive the window comparators took 35 ns at 1 mV/ns on their bench and 40 to 58 ns in the loop, because the OTA output rested near ground.
     - serious
     - The OTA output is clamped near the inverter's trip on its idle side. UNDER must trip within 10 ns, OVER within 12 ns and MID within 20 ns at 1 mV/ns, OVER fast within 3 ns at 5 mV/ns.
     - ``benches/comparator.sp`` delays at every corner, and the threshold rows for the clamp's trip shift.
   * - 20
     - Typical, 2 mA. Of two halts 213 ns apart only one stepped the code, because a slow OVER edge clocked the halt latch twice.
     - serious
     - Comparator output edges under 1 ns with no second crossing. Halts are counted in Gray code on the latched HALT, so two halts within one clock cycle both count and a glitch on OVER during a halt counts once.
     - ``tests/logic/sequence_tb.sv`` (``two_halts_in_one_cycle``, ``glitch_counts_once``) on the RTL and on the synthesised cells, and ``benches/comparator.sp`` (``edge_ns``). The logic bench cases ``two_halts_in_one_cycle``, ``over_glitch`` and ``halts_counted_once`` (row logic_bench), and the sequence case ``halts_on_consecutive_cycles``.
   * - 21
     - At 0.3% a clock cycle the fine loop takes up only 4.6% of start error at 2 mA before VOUT leaves the window, while a coarse step leaves up to 20%.
     - serious
     - Each code has two presets (high at 1.127 times mid-range, then mid-range), so the search moves in sub-steps of 1.127. The pump has an acquisition gear of at least 3.3% a cycle at codes 16 and above until the decision first reverses.
     - ``benches/charge_pump.sp`` (``acq_up_pct``, ``track_up_pct``), ``closed_loop`` at 2 mA at every corner, and the controller sequence bench (gears and presets). The logic bench case ``gears`` (row logic_bench). The model's fine load sweep in both ranges (rows model_sweep_0v75, model_sweep_0v60 and model_sweep_margin at tt in CI, slow and fast outside CI and recorded in ``doc/design_notes.md``).
   * - 22
     - Typical, 2 mA. The start point put VCTRL inside the high rail detector's range, so the loop first carried the code up.
     - minor
     - Fixed-load runs start at the mid-range preset of the code nearest the need. The start step fails if a rail detector is set there.
     - ``closed_loop.start_vctrl_v`` and the start step's rail check. The model prints its settled point (``tcl/model.tcl``), but the transistor runs do not start from it yet.
   * - 23
     - Code 31 ran at 143 MHz at tt and 199 MHz at fast, so the boost overshoot at fast grew to about 54 mV.
     - serious
     - Code 31 at fine minimum between 70 MHz at slow and 110 MHz at fast.
     - ``benches/vco_curve.sp`` (``f_c31_min_hz``), run at tt only so far, and ``step.excursion_mv`` at fast.
   * - 24
     - Fast corner, 20 uA, 0.75 V. With codes 1.25 apart code 0 ran at 94 to 109 kHz, above the 95 kHz that the load needs, so VOUT sat high or ran in bursts.
     - serious
     - Codes 1.27 apart, fine range at least 1.47, no mid-range preset while the code is saturated.
     - ``benches/vco_curve.sp`` (``f_c0_min_hz``, not yet run at fast), ``closed_loop.window_margin_mv`` at 20 uA and fast, and the sequence bench (``no_preset_railed_at_0``).
   * - 25
     - Fast corner, 20 uA. Below code 16 the VCO's settling allowed three ring periods (32 us), in which the tracking pump could rail and carry three times.
     - serious
     - Below code 16, VCTRL and code steps settle within one cell interval.
     - ``benches/vco_settle.sp`` at a low code, both ranges.
   * - 26
     - Slow corner, 20 uA code to BOOST. A ring that reaches full current 25 ns after UNDER puts the low point at about 75 mV.
     - serious
     - BOOST bypasses the DAC and brings the ring to 90% of full-scale current within 6 ns from any code.
     - ``benches/vco_settle.sp`` (``boost_ns``) from code 0 at fast and from the 20 uA code at slow, and ``step.excursion_mv``.
   * - 27
     - Fast corner, a 2 mA pulse of 100 ns. The halt that follows lasts about 3 us, OVER's fast mode ran out during it, and the restart near 106 MHz met the slow OVER (peak 69 to 94 mV).
     - serious
     - Only running cycles count toward the 16 cycles of fast mode, and after a boost the next sub-step is code 30 at mid-range.
     - Sequence bench (``fast_through_halt``, ``fast_for_16_running_cycles``, ``boost_point_steps_to_30``). The logic bench case ``fast_mode_16_cycles`` (row logic_bench). The model bench runs the 100 ns pulse from the settled 20 uA point in both ranges (row model_pulse, 50.00 mV at tt in the 0.75 V range). The transistor pulse at fast, 0.75 V did not finish within 120 minutes outside CI.
   * - 28
     - The CPU time of the sign-off did not add up: about 215 CPU minutes in all, and 36 minutes for the fast 20 uA run alone.
     - serious
     - A budget of 200 CPU minutes in all and 30 minutes a run. KLU in every converter run, start-up ended 0.5 us after VOUT enters the window, and the second clock phase, the load pulse and start-up into 20 uA as make targets outside CI.
     - The CPU record in ``doc/design_notes.md`` (303 CPU minutes in the last clean-clone run, over the budget). The start-up deck ended at entry until its entry stop was deleted before the resume, so its half microsecond after entry is simulated only since then (``doc/design_notes.md``, start-up overshoot).
   * - 29
     - The converter benches set one ring node low by an initial condition. Without it the ring left the reset point with several edges circulating, and a halt froze that mode.
     - serious
     - HALT and reset hold the ring in a pattern with exactly one edge to launch.
     - ``benches/vco_halt.sp`` and every converter bench, none of which sets a ring node.
   * - 30
     - Typical, 0.75 V start-up. The boosted ring outruns the tap buffers, so the phases stop and VOUT never enters the window.
     - serious
     - Not fixed.
     - ``startup.settle_us`` at tt, listed in ``signoff/pending``.
