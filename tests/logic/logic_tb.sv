`timescale 1ns / 1ps

module logic_tb;

  // The model runs on nominal values of the plan, typed in here, because the bench checks the
  // controller's logic and not a corner: 90 MHz at code 31 and the fine minimum, 1.27 a code,
  // presets of 1.22 and 1.127 times that, fine range 1 to 1.5, 200 pF and 15 ohm in the array.
  localparam real VIN          = 1.8;
  localparam real TOP          = 90e6;
  localparam real CODE_STEP    = 1.27;
  localparam real FINE_MID     = 1.22;
  localparam real FINE_HIGH    = 1.375;
  localparam real TRACK_STEP   = 0.003;
  localparam real ACQUIRE_STEP = 0.04;
  localparam real OUTPUT_CAP   = 2e-9;

  logic       clk = 1'b0, rst_n = 1'b1, range = 1'b1;
  logic [4:0] start_code = 5'd31;
  real        load = 0.0;
  real        vout, fine, frequency, supply_charge, reference_current;
  logic       halt, boost, fast;
  logic [4:0] code;

  saicap_model #(
      .supply_voltage   (VIN),
      .reference_voltage(1.2),
      .top              (TOP),
      .low_top          (TOP / 4.0),
      .bit_step0        (CODE_STEP),
      .bit_step1        (CODE_STEP ** 2),
      .bit_step2        (CODE_STEP ** 4),
      .bit_step3        (CODE_STEP ** 8),
      .bit_step4        (CODE_STEP ** 16),
      .low_bit_step0    (CODE_STEP),
      .low_bit_step1    (CODE_STEP ** 2),
      .low_bit_step2    (CODE_STEP ** 4),
      .low_bit_step3    (CODE_STEP ** 8),
      .low_bit_step4    (CODE_STEP ** 16),
      .vco_supply       (2e-6),
      .vco_charge       (0.1e-12),
      .fine_mid         (FINE_MID),
      .fine_high        (FINE_HIGH),
      .fine_top         (1.5),
      .rail_low         (1.02),
      .rail_high        (1.47),
      .track_step       (TRACK_STEP),
      .acquire_step     (ACQUIRE_STEP),
      .preset_time      (10e-9),
      .fsl              (15.0),
      .flying           (200e-12),
      .output_cap       (OUTPUT_CAP),
      .edge_charge      (0.5e-12),
      .over_delay       (12e-9),
      .mid_delay        (20e-9),
      .under_delay      (10e-9),
      .fast_delay       (3e-9),
      .decision_delay   (5e-9),
      .over_supply      (5e-6),
      .mid_supply       (5e-6),
      .under_supply     (5e-6),
      .fast_supply      (30e-6),
      .strongarm_supply (3e-6),
      .pump_supply      (2e-6),
      .logic_supply     (9e-6),
      .bias_supply      (2e-6),
      .ladder_supply    (0.0),
      .reference_supply (4e-6)
  ) dut (
      .*
  );

  always #50 clk = ~clk;

  real target;
  assign target = range ? 0.75 : 0.60;

  int failures = 0;

  task automatic verdict(input string name, input string reason);
    if (reason == "") $display("case %s ok", name);
    else begin
      $display("case %s FAIL %s", name, reason);
      failures++;
    end
  endtask

  // Sub-steps seen at the ports: twice the code, plus one at the high preset. The boost point is
  // code 31 above its high preset (63), and its halt goes to code 30 at mid-range (60). A preset
  // counts once it has lasted 50 ps, because the RTL pulses preset_mid for no time at the clock
  // edge that takes a step to a high preset.
  logic upper = 1'b0;
  int   preset_glitches = 0;
  always @(dut.preset_high or dut.preset_mid or boost) begin
    #0.05;
    if (boost) upper = 1'b1;
    else if (dut.preset_high) upper = 1'b1;
    else if (dut.preset_mid) upper = 1'b0;
  end
  real  mid_rose = 0.0;
  always @(posedge dut.preset_mid) mid_rose = $realtime;
  always @(negedge dut.preset_mid) if ($realtime - mid_rose < 0.001) preset_glitches++;

  function automatic int lower(input int from);
    return from == 63 ? 60 : from > 0 ? from - 1 : 0;
  endfunction

  function automatic real preset_fine(input int at);
    return at % 2 ? FINE_HIGH : FINE_MID;
  endfunction

  // every halt must show exactly one sub-step down within three cycles, and every other change
  // of sub-step must be a carry or a boost
  int    index = 62, outstanding = 0, halts = 0, steps = 0, saturated = 0;
  int    carries_up = 0, carries_down = 0, step_errors = 0, preset_errors = 0, both_presets = 0, changes = 0;
  logic  stepped_in_halt = 1'b0;
  real   halt_began = 0.0;
  real   pending_since = 0.0;
  string step_log = "", first_error = "";

  always @(posedge halt) begin
    #0.01;
    if (rst_n) begin
      halts++;
      if (index == 0 && 2 * code + upper == 0) saturated++;
      else begin
        if (outstanding == 0) pending_since = $realtime;
        outstanding++;
      end
    end
  end

  always @(code or upper or rst_n) begin
    int now_index;
    #0.1;
    now_index = 2 * code + upper;
    if (now_index != index) begin
      if (!rst_n) outstanding = 0;
      else if (boost && now_index == 63) ;
      else if (outstanding > 0 && now_index == lower(index)) begin
        outstanding--;
        steps++;
        pending_since = $realtime;
        if (index % 2 && now_index == index - 1) both_presets++;
        if (halt) stepped_in_halt = 1'b1;
      end else if (dut.preset_mid && now_index == 2 * (index / 2) + 2) carries_up++;
      else if (dut.preset_mid && now_index == 2 * (index / 2) - 2 && index / 2 > 0) carries_down++;
      else begin
        step_errors++;
        if (step_log == "") step_log = $sformatf("sub-step %0d to %0d at %.3f us", index, now_index, $realtime / 1000);
        if (first_error == "") first_error = step_log;
      end
      changes++;
      index = now_index;
    end
  end

  // a halt of 100 ns leaves fine at the preset of the sub-step it stepped to
  always @(posedge halt) halt_began = $realtime;
  always @(negedge halt) begin
    if (rst_n && stepped_in_halt && $realtime - halt_began > 100.0 && index != 63
        && (fine < 0.999 * preset_fine(index) || fine > 1.001 * preset_fine(index)))
      preset_errors++;
    stepped_in_halt = 1'b0;
  end

  always @(posedge clk)
    if (outstanding > 0 && $realtime - pending_since > 350.0) begin
      step_errors++;
      if (step_log == "") step_log = $sformatf("a halt at %.3f us never stepped", pending_since / 1000);
      if (first_error == "") first_error = step_log;
      outstanding = 0;
    end

  // restarts begin at Vmid, so none may boost, and no boost may come while halted
  int restarts = 0, restart_boosts = 0;
  always @(negedge halt)
    if (rst_n) begin
      restarts++;
      #1 if (boost || dut.under) restart_boosts++;
    end
  always @(posedge boost) if (halt) restart_boosts++;

  // Each pump pulse runs in acquisition at codes 16 and above until the pulses since the last
  // restart, step, carry or boost have gone both ways, and in tracking otherwise, and moves fine
  // by at most its gear's fraction (a halt or a step can cut a pulse short).
  int   gear_errors = 0, acquiring_pulses = 0, tracking_pulses = 0, reversals = 0;
  logic went_up = 1'b0, went_down = 1'b0, pulse_gear, pulse_up, preset_seen;
  real  fine_before;
  always @(posedge halt or changes) begin
    went_up   = 1'b0;
    went_down = 1'b0;
  end
  always @(posedge dut.pump_up or posedge dut.pump_dn) begin
    logic expected;
    #0.01;
    expected = !(went_up && went_down) && code >= 16;
    if (dut.gear !== expected) gear_errors++;
    if (dut.gear) acquiring_pulses++;
    else tracking_pulses++;
    pulse_gear  = dut.gear;
    pulse_up    = dut.pump_up;
    fine_before = fine;
    preset_seen = 1'b0;
  end
  always @(posedge dut.preset_high or posedge dut.preset_mid or posedge boost) preset_seen = 1'b1;
  always @(negedge dut.pump_up or negedge dut.pump_dn) begin
    real moved;
    if (pulse_up) went_up = 1'b1;
    else went_down = 1'b1;
    if (went_up && went_down && pulse_gear && code >= 16) reversals++;
    if (dut.gear) pulse_gear = 1'b1;
    moved = $ln(fine / fine_before);
    if (moved < 0) moved = -moved;
    if (!preset_seen && fine > 1.0 && fine < 1.5 && fine_before > 1.0 && fine_before < 1.5
        && moved > 1.02 * $ln(1.0 + (pulse_gear ? ACQUIRE_STEP : TRACK_STEP)))
      gear_errors++;
  end

  // OVER's fast mode: the running and halted clock edges from the end of a boost until it falls
  int  fast_edges = -1, halted_edges = 0, fast_errors = 0;
  int  fast_counts[$], halted_counts[$];
  always @(negedge boost) begin
    fast_edges   = 0;
    halted_edges = 0;
  end
  always @(posedge clk) begin
    #0.01;
    if (fast_edges >= 0) begin
      if (!halt) fast_edges++;
      else halted_edges++;
      if (!fast) begin
        fast_counts.push_back(fast_edges);
        halted_counts.push_back(halted_edges);
        if (fast_edges != 15) fast_errors++;
        fast_edges = -1;
      end
    end
  end
  always @(negedge fast) if (halt) fast_errors++;

  real last_upset = 0.0;
  always @(posedge halt or posedge boost) last_upset = $realtime;

  // The comparators' outputs, driven from the bench for the directed halts. MID falls a
  // nanosecond ahead of OVER, as VOUT crosses Vmid before Vtop. UNDER is held low meanwhile, so
  // the undershoot that a sub-step down leaves cannot boost inside a check.
  task automatic pulse_over(input real high_ns);
    force dut.under = 1'b0;
    force dut.mid = 1'b0;
    #1 force dut.over = 1'b1;
    #(high_ns) force dut.over = 1'b0;
  endtask

  task automatic clear_halt;
    force dut.mid = 1'b1;
    #3 release dut.mid;
    release dut.over;
  endtask

  task automatic release_under;
    release dut.under;
    settle();
  endtask

  // reset with no load, then VOUT at the target as a start-up leaves it, and the load at release
  task automatic power_up(input logic level, input logic [4:0] from, input real amperes);
    range      = level;
    start_code = from;
    load       = 0.0;
    rst_n      = 1'b0;
    #200;
    dut.set_output(target);
    outstanding = 0;
    #50;
    load  = amperes;
    rst_n = 1'b1;
  endtask

  // no halt and no boost for six output time constants and 2 us more
  task automatic settle;
    real constant_ns;
    constant_ns = 1e9 * (VIN / 2.0 - target) * OUTPUT_CAP / load;
    while ($realtime - last_upset < 6.0 * constant_ns + 2000.0) #(6.0 * constant_ns + 2000.0 - ($realtime - last_upset) + 1.0);
  endtask

  // VOUT bounds and upsets over a window
  real  lowest, highest;
  int   window_halts, window_boosts;
  logic watching = 1'b0;
  always @(dut.tick)
    if (watching) begin
      if (vout < lowest) lowest = vout;
      if (vout > highest) highest = vout;
    end
  always @(posedge halt) if (watching) window_halts++;
  always @(posedge boost) if (watching) window_boosts++;

  task automatic watch(input real window_ns);
    lowest        = vout;
    highest       = vout;
    window_halts  = 0;
    window_boosts = 0;
    watching      = 1'b1;
    #(window_ns);
    watching = 1'b0;
  endtask

  // descent from START_CODE 31: wait for six output time constants without a halt or a boost,
  // then hold the window for four more
  task automatic descent(input string name, input logic level, input real amperes, output int settled_code);
    real   constant_ns, deadline;
    int    halts_before, errors_before, settled, carries;
    string reason;
    power_up(level, 5'd31, amperes);
    halts_before  = halts;
    errors_before = step_errors;
    step_log      = "";
    constant_ns   = 1e9 * (VIN / 2.0 - target) * OUTPUT_CAP / amperes;
    deadline      = $realtime + 2e6;
    settled       = 0;
    while (!settled && $realtime < deadline) begin
      if ($realtime - last_upset < 6.0 * constant_ns + 2000.0) #(6.0 * constant_ns + 2000.0 - ($realtime - last_upset) + 1.0);
      else settled = 1;
    end
    carries = carries_up + carries_down;
    watch(4.0 * constant_ns + 2000.0);
    carries      = carries_up + carries_down - carries;
    settled_code = code;
    reason       = "";
    if (!settled) reason = "no quiet interval within 2 ms";
    else if (window_halts || window_boosts) reason = $sformatf("%0d halts and %0d boosts while settled", window_halts, window_boosts);
    else if (lowest < target - 0.035 || highest > target + 0.035)
      reason = $sformatf("VOUT from %.1f to %.1f mV about the target", 1e3 * (lowest - target), 1e3 * (highest - target));
    else if (halts == halts_before) reason = "no halt, so no descent";
    else if (step_errors != errors_before) reason = step_log;
    else if (outstanding != 0) reason = "a halt is still waiting for its step";
    verdict(name, reason);
    $display("  %s: code %0d after %0d halts, VOUT %.1f to %.1f mV about the target, %0d carries while settled", name,
             code, halts - halts_before, 1e3 * (lowest - target), 1e3 * (highest - target), carries);
  endtask

  // a wait for an event that never comes ends the bench here, before it prints a count
  initial #5e6 $fatal(1, "logic_tb: no end within 5 ms of simulated time");

  logic  halt_seen;
  int    settled_code, steps_before, halts_before, errors_before, both_before, carries_before, light_code;
  int    index_before, restart_index;
  real   started, halt_rise, halt_fall;
  string reason;

  initial begin
    #1;

    // 20 uA in the 0.75 V range, then a 100 ns pulse of 2 mA: the boost, then a light-load halt
    // of several microseconds that OVER's fast mode must outlast
    descent("descent_20ua_0v75", 1'b1, 20e-6, light_code);
    fast_counts.delete();
    errors_before = fast_errors;
    load = 20e-6 + 2e-3;
    #100 load = 20e-6;
    fork
      wait (fast_counts.size() > 0);
      #200000;
    join_any
    disable fork;
    reason = "";
    if (fast_counts.size() == 0) reason = "no boost, or fast mode never ended";
    else if (fast_errors != errors_before) reason = $sformatf("fast mode lasted %0d running edges after the boost", fast_counts[0]);
    else if (halted_counts[0] < 16) reason = $sformatf("only %0d halted edges, so the halt did not outlast the count", halted_counts[0]);
    verdict("fast_mode_16_cycles", reason);
    if (fast_counts.size() > 0)
      $display("  fast mode: the boost's own cycle and %0d running edges after it, through %0d halted edges",
               fast_counts[0], halted_counts[0]);

    // a 2 mA step and back from the 20 uA code, then a second step 1.5 us into the sixth halt after
    // the step back, where the code is too weak for 2 mA: the restart at Vmid and the boost on the
    // undershoot take it
    power_up(1'b1, light_code, 20e-6);
    #60000;
    load = 2e-3;
    #2000;
    index_before = index;
    load = 20e-6;
    repeat (6) @(posedge halt);
    #1500;
    reason = "";
    if (!halt) reason = "the sixth halt after the step back ended within 1.5 us";
    load = 2e-3;
    @(negedge halt);
    if (reason == "" && index >= index_before) reason = "the restart was not below the 2 mA sub-step";
    if (reason == "" && vout < target - 0.035) reason = $sformatf("the restart came at %.1f mV", 1e3 * (vout - target));
    restart_index = index;
    watch(3000.0);
    $display("  load step in a halt: restart at sub-step %0d against %0d at 2 mA, VOUT down to %.1f mV, %0d boosts",
             restart_index, index_before, 1e3 * (lowest - target), window_boosts);
    if (reason == "" && lowest < target - 0.065) reason = $sformatf("VOUT fell to %.1f mV", 1e3 * (lowest - target));
    if (reason == "" && lowest < target - 0.035 && window_boosts == 0) reason = "VOUT left the window and no boost came";
    watch(2000.0);
    if (reason == "" && (window_boosts || lowest < target - 0.035)) reason = "no recovery at 2 mA";
    verdict("load_step_in_halt", reason);

    // 1 mA in the 0.75 V range, and the directed cases from its regulation
    both_before = both_presets;
    errors_before = preset_errors;
    descent("descent_1ma_0v75", 1'b1, 1e-3, settled_code);
    reason = "";
    if (both_presets - both_before < 3) reason = $sformatf("only %0d codes went from the high preset to mid-range", both_presets - both_before);
    else if (preset_errors != errors_before) reason = "a sub-step's preset did not reach the VCO";
    verdict("both_presets", reason);

    // a halt shorter than a clock cycle counts once
    @(posedge clk);
    #10;
    steps_before  = steps;
    errors_before = step_errors;
    step_log      = "";
    halt_rise     = $realtime;
    pulse_over(3.0);
    #40 clear_halt();
    halt_fall = $realtime;
    repeat (4) @(posedge clk);
    #1;
    reason = "";
    if (halt_fall - halt_rise >= 100.0) reason = "the halt was not shorter than a cycle";
    else if (step_errors != errors_before) reason = step_log;
    else if (steps - steps_before != 1 || outstanding) reason = $sformatf("%0d sub-steps", steps - steps_before);
    verdict("short_halt", reason);
    release_under();

    // two halts less than a cycle apart both count
    @(posedge clk);
    #5;
    steps_before  = steps;
    errors_before = step_errors;
    step_log      = "";
    pulse_over(2.0);
    #20 clear_halt();
    #15 pulse_over(2.0);
    #20 clear_halt();
    repeat (4) @(posedge clk);
    #1;
    reason = "";
    if (step_errors != errors_before) reason = step_log;
    else if (steps - steps_before != 2 || outstanding) reason = $sformatf("%0d sub-steps", steps - steps_before);
    verdict("two_halts_in_one_cycle", reason);
    release_under();

    // a glitch on OVER is one halt
    @(posedge clk);
    #10;
    steps_before  = steps;
    errors_before = step_errors;
    step_log      = "";
    halts_before  = halts;
    pulse_over(1.0);
    #1 force dut.over = 1'b1;
    #1 force dut.over = 1'b0;
    #0.5 force dut.over = 1'b1;
    #0.5 force dut.over = 1'b0;
    #40 clear_halt();
    repeat (4) @(posedge clk);
    #1;
    reason = "";
    if (halts - halts_before != 1) reason = $sformatf("%0d halts", halts - halts_before);
    else if (step_errors != errors_before) reason = step_log;
    else if (steps - steps_before != 1 || outstanding) reason = $sformatf("%0d sub-steps", steps - steps_before);
    verdict("over_glitch", reason);
    release_under();

    // OVER rising while MID is still high, as after a boost, when VOUT can pass from Vmid to Vtop
    // faster than MID falls: the halt sets at once and counts once
    @(posedge clk);
    #10;
    steps_before  = steps;
    errors_before = step_errors;
    step_log      = "";
    halts_before  = halts;
    force dut.under = 1'b0;
    force dut.mid = 1'b1;
    #1 force dut.over = 1'b1;
    #2 halt_seen = halt;
    #10 force dut.mid = 1'b0;
    #5 force dut.over = 1'b0;
    #40 clear_halt();
    repeat (4) @(posedge clk);
    #1;
    reason = "";
    if (!halt_seen) reason = "no halt while OVER was high";
    else if (halts - halts_before != 1) reason = $sformatf("%0d halts", halts - halts_before);
    else if (step_errors != errors_before) reason = step_log;
    else if (steps - steps_before != 1 || outstanding) reason = $sformatf("%0d sub-steps", steps - steps_before);
    verdict("over_during_mid", reason);
    release_under();

    // slow load ramps rail the fine loop, which carries the code up, then down
    settle();
    carries_before = carries_up;
    halts_before   = halts;
    errors_before  = restart_boosts;
    started        = $realtime;
    while ($realtime - started < 40000.0) begin
      load = 1e-3 + 0.6e-3 * ($realtime - started) / 40000.0;
      #100;
    end
    #5000;
    reason = "";
    if (carries_up == carries_before) reason = "no carry up";
    else if (halts != halts_before) reason = $sformatf("%0d halts on the ramp", halts - halts_before);
    verdict("carry_up", reason);

    carries_before = carries_down;
    halts_before   = halts;
    started        = $realtime;
    while ($realtime - started < 60000.0) begin
      load = 1.6e-3 - 0.8e-3 * ($realtime - started) / 60000.0;
      #100;
    end
    #5000;
    reason = "";
    if (carries_down == carries_before) reason = "no carry down";
    else if (halts != halts_before) reason = $sformatf("%0d halts on the ramp", halts - halts_before);
    verdict("carry_down", reason);

    descent("descent_2ma_0v75", 1'b1, 2e-3, settled_code);

    // gears at 2 mA: a restart from a halt goes to acquisition, and the first reversal to tracking
    @(posedge clk);
    #10;
    errors_before    = gear_errors;
    steps_before     = acquiring_pulses;
    halts_before     = tracking_pulses;
    carries_before   = reversals;
    pulse_over(2.0);
    #10 clear_halt();
    repeat (60) @(posedge clk);
    reason = "";
    if (code < 16) reason = $sformatf("code %0d is below 16", code);
    else if (acquiring_pulses == steps_before) reason = "no acquisition pulse after the restart";
    else if (reversals == carries_before || tracking_pulses == halts_before) reason = "no tracking after a reversal";
    else if (gear_errors != errors_before) reason = $sformatf("%0d pulses in the wrong gear", gear_errors - errors_before);
    verdict("gears", reason);
    $display("  gears: %0d acquisition and %0d tracking pulses over the bench, %0d in the wrong gear", acquiring_pulses,
             tracking_pulses, gear_errors);
    release_under();

    // saturation at 31: 6.3 mA rails the fine loop high at code 31, with no carry and no preset
    power_up(1'b1, 5'd31, 6.3e-3);
    #300;
    halts_before = halts;
    begin
      int presets, leaving;
      presets = 0;
      leaving = 0;
      fork
        begin
          #10000;
        end
        forever begin
          @(posedge dut.preset_mid or code);
          if (dut.preset_mid) presets++;
          if (code != 31) leaving++;
        end
      join_any
      disable fork;
      reason = "";
      if (leaving) reason = "the code left 31";
      else if (presets) reason = $sformatf("%0d mid-range presets at code 31", presets);
      else if (!dut.rail_hi) reason = "the fine loop did not rail high";
      else if (halts != halts_before || boost) reason = "a halt or boost at 6.3 mA";
      verdict("saturation_31", reason);
    end

    // saturation at 0: 3 uA from code 2 halts down to code 0 at mid-range, where further halts
    // neither step nor wrap
    power_up(1'b1, 5'd2, 3e-6);
    errors_before = step_errors;
    halts_before  = saturated;
    started       = $realtime;
    fork
      wait (saturated - halts_before >= 2);
      #1.5e6;
    join_any
    disable fork;
    repeat (4) @(posedge clk);
    #1;
    reason = "";
    if (saturated - halts_before < 2) reason = $sformatf("code %0d, %0d halts at code 0", code, saturated - halts_before);
    else if (code != 0 || index != 0) reason = $sformatf("sub-step %0d after saturation", index);
    else if (step_errors != errors_before) reason = step_log;
    verdict("saturation_0", reason);

    descent("descent_20ua_0v60", 1'b0, 20e-6, settled_code);
    descent("descent_1ma_0v60", 1'b0, 1e-3, settled_code);
    descent("descent_2ma_0v60", 1'b0, 2e-3, settled_code);

    // over every restart and halt of the bench
    reason = "";
    if (restart_boosts) reason = $sformatf("%0d of %0d restarts boosted", restart_boosts, restarts);
    verdict("no_boost_at_restart", reason);
    $display("  %0d restarts", restarts);
    reason = "";
    if (step_errors) reason = $sformatf("%0d errors, first %s", step_errors, first_error);
    verdict("halts_counted_once", reason);
    $display("  %0d halts, %0d sub-steps, %0d at code 0, %0d carries up, %0d down, %0d zero-width pulses on preset_mid",
             halts, steps, saturated, carries_up, carries_down, preset_glitches);

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
