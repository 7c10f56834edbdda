`timescale 1ns / 1ps

module model_bench #(
    parameter real supply_voltage    = 0.0,
    parameter real reference_voltage = 0.0,
    parameter real top               = 0.0,
    parameter real low_top           = 0.0,
    parameter real bit_step0         = 0.0,
    parameter real bit_step1         = 0.0,
    parameter real bit_step2         = 0.0,
    parameter real bit_step3         = 0.0,
    parameter real bit_step4         = 0.0,
    parameter real low_bit_step0     = 0.0,
    parameter real low_bit_step1     = 0.0,
    parameter real low_bit_step2     = 0.0,
    parameter real low_bit_step3     = 0.0,
    parameter real low_bit_step4     = 0.0,
    parameter real vco_supply        = 0.0,
    parameter real vco_charge        = 0.0,
    parameter real fine_mid          = 0.0,
    parameter real fine_high         = 0.0,
    parameter real fine_top          = 0.0,
    parameter real rail_low          = 0.0,
    parameter real rail_high         = 0.0,
    parameter real track_step        = 0.0,
    parameter real acquire_step      = 0.0,
    parameter real preset_time       = 0.0,
    parameter real fsl               = 0.0,
    parameter real flying            = 0.0,
    parameter real output_cap        = 0.0,
    parameter real edge_charge       = 0.0,
    parameter real over_delay        = 0.0,
    parameter real mid_delay         = 0.0,
    parameter real under_delay       = 0.0,
    parameter real fast_delay        = 0.0,
    parameter real decision_delay    = 0.0,
    parameter real over_supply       = 0.0,
    parameter real mid_supply        = 0.0,
    parameter real under_supply      = 0.0,
    parameter real fast_supply       = 0.0,
    parameter real strongarm_supply  = 0.0,
    parameter real pump_supply       = 0.0,
    parameter real logic_supply      = 0.0,
    parameter real bias_supply       = 0.0,
    parameter real ladder_supply     = 0.0,
    parameter real reference_supply  = 0.0
);

  logic       clk = 1'b0, rst_n = 1'b1, range = 1'b1;
  logic [4:0] start_code = 5'd31;
  real        load = 0.0;
  real        vout, fine, frequency, supply_charge, reference_current;
  logic       halt, boost, fast;
  logic [4:0] code;

  saicap_model #(
      .supply_voltage   (supply_voltage),
      .reference_voltage(reference_voltage),
      .top              (top),
      .low_top          (low_top),
      .bit_step0        (bit_step0),
      .bit_step1        (bit_step1),
      .bit_step2        (bit_step2),
      .bit_step3        (bit_step3),
      .bit_step4        (bit_step4),
      .low_bit_step0    (low_bit_step0),
      .low_bit_step1    (low_bit_step1),
      .low_bit_step2    (low_bit_step2),
      .low_bit_step3    (low_bit_step3),
      .low_bit_step4    (low_bit_step4),
      .vco_supply       (vco_supply),
      .vco_charge       (vco_charge),
      .fine_mid         (fine_mid),
      .fine_high        (fine_high),
      .fine_top         (fine_top),
      .rail_low         (rail_low),
      .rail_high        (rail_high),
      .track_step       (track_step),
      .acquire_step     (acquire_step),
      .preset_time      (preset_time),
      .fsl              (fsl),
      .flying           (flying),
      .output_cap       (output_cap),
      .edge_charge      (edge_charge),
      .over_delay       (over_delay),
      .mid_delay        (mid_delay),
      .under_delay      (under_delay),
      .fast_delay       (fast_delay),
      .decision_delay   (decision_delay),
      .over_supply      (over_supply),
      .mid_supply       (mid_supply),
      .under_supply     (under_supply),
      .fast_supply      (fast_supply),
      .strongarm_supply (strongarm_supply),
      .pump_supply      (pump_supply),
      .logic_supply     (logic_supply),
      .bias_supply      (bias_supply),
      .ladder_supply    (ladder_supply),
      .reference_supply (reference_supply)
  ) dut (
      .*
  );

  always #50 clk = ~clk;

  // the last preset the controller applied, which names the sub-step that the search stopped at
  logic high_preset = 1'b0;
  always @(dut.preset_high or dut.preset_mid or boost) begin
    #0.05;
    if (boost || dut.preset_mid) high_preset = 1'b0;
    else if (dut.preset_high) high_preset = 1'b1;
  end

  // halts and boosts, for the quiet interval that counts as settled
  real upset = 0.0;
  always @(posedge halt or posedge boost) upset = $realtime;

  // averages over a window, taken at every step of the model, and the carries inside it
  logic measuring = 1'b0;
  int   carries;
  always @(posedge dut.ctrl.carry_up or posedge dut.ctrl.carry_down) if (measuring) carries++;
  real  sum, lowest, highest, started, last_tick, charge_start;
  always @(dut.tick) begin
    if (measuring) begin
      sum = sum + vout * ($realtime - last_tick);
      if (vout < lowest) lowest = vout;
      if (vout > highest) highest = vout;
    end
    last_tick = $realtime;
  end

  real target, settle_limit;
  real mean, ripple, margin, input_current, efficiency;
  logic settled;

  // half the window between the overshoot and undershoot taps
  localparam real window = 35e-3;

  // Wait until neither a halt nor a boost has come for six output time constants (at least
  // 3 us), then average over windows of four (at least 2 us) until two in a row agree within
  // 1 mV, because the tracking gear can take tens of cycles to take up a sub-step's error. A halt
  // or boost in a window starts the wait again.
  task automatic hold_and_measure(output logic quiet);
    real constant, quiet_ns, window_ns, deadline, previous;
    constant  = (supply_voltage / 2.0 - target) * output_cap / load;
    quiet_ns  = 1e9 * (6.0 * constant > 3e-6 ? 6.0 * constant : 3e-6);
    window_ns = 1e9 * (4.0 * constant > 2e-6 ? 4.0 * constant : 2e-6);
    deadline  = $realtime + settle_limit * 1e9;
    quiet     = 1'b0;
    previous  = 1.0;
    while (!quiet && $realtime < deadline) begin
      if ($realtime - upset < quiet_ns) begin
        #(quiet_ns - ($realtime - upset) + 1.0);
        previous = 1.0;
      end else begin
        sum          = 0.0;
        lowest       = vout;
        highest      = vout;
        started      = $realtime;
        charge_start = supply_charge;
        carries      = 0;
        measuring    = 1'b1;
        #(window_ns);
        measuring = 1'b0;
        mean      = sum / ($realtime - started);
        quiet     = upset < started && mean - previous < 1e-3 && previous - mean < 1e-3;
        previous  = mean;
      end
    end
    ripple        = highest - lowest;
    margin        = target + window - highest < lowest - (target - window) ? target + window - highest
                                                                           : lowest - (target - window);
    input_current = (supply_charge - charge_start) / (($realtime - started) * 1e-9);
    efficiency    = mean * load / (supply_voltage * input_current + reference_voltage * reference_current);
  endtask

  // reset at START_CODE with no load, then VOUT at the target as a start-up leaves it, and the
  // load at release
  task automatic power_up;
    real amperes;
    amperes = load;
    load    = 0.0;
    rst_n   = 1'b0;
    #200;
    dut.set_output(target);
    #50;
    load  = amperes;
    rst_n = 1'b1;
  endtask

  // load ramp with 10 ns edges, in steps held at their midpoint so the charge is the ramp's
  task automatic ramp(input real from, input real to);
    for (int part = 0; part < 20; part++) begin
      load = from + (to - from) * (part + 0.5) / 20.0;
      #0.5;
    end
    load = to;
  endtask

  // VOUT's extremes and the restarts while a load step is watched
  logic watching = 1'b0;
  real  deepest, tallest;
  int   restarts;
  always @(dut.tick)
    if (watching) begin
      if (vout < deepest) deepest = vout;
      if (vout > tallest) tallest = vout;
    end
  always @(negedge halt) if (watching) restarts++;

  string scenario, table_path;
  int    file, points, unsettled, hunting;
  real   light, heavy, worst, phase, length, after;

  initial begin
    if (!$value$plusargs("scenario=%s", scenario)) $fatal(1, "model_bench: no +scenario");
    if (!$value$plusargs("target=%f", target)) $fatal(1, "model_bench: no +target");
    if (!$value$plusargs("limit=%f", settle_limit)) settle_limit = 3e-3;
    range = target > 0.675;
    #1;

    if (scenario == "settle") begin
      if (!$value$plusargs("load=%f", load)) $fatal(1, "model_bench: no +load");
      power_up();
      hold_and_measure(settled);
      $display("settled = %0d", settled);
      $display("code = %0d", code);
      $display("high_preset = %0d", high_preset);
      $display("fine = %.5f", fine);
      $display("frequency_hz = %.5g", frequency);
      $display("vout_error_mv = %.3f", 1e3 * (mean - target));
      $display("ripple_mv = %.3f", 1e3 * ripple);
      $display("iin_ua = %.3f", 1e6 * input_current);
      $display("efficiency_pct = %.3f", 100.0 * efficiency);
      $display("settled_at_us = %.3f", $realtime * 1e-3);
    end

    // the load falls in 40 geometric steps, each point from the one before
    else if (scenario == "sweep") begin
      if (!$value$plusargs("table=%s", table_path)) $fatal(1, "model_bench: no +table");
      if (!$value$plusargs("points=%d", points)) points = 40;
      heavy = 2e-3;
      light = 20e-6;
      file  = $fopen(table_path, "w");
      if (file == 0) $fatal(1, "model_bench: cannot write %s", table_path);
      $fdisplay(file, "load_ua,vout_error_mv,ripple_mv,efficiency_pct,iin_ua,code,high_preset,fine,settled,margin_mv,carries");
      load = heavy;
      power_up();
      unsettled = 0;
      hunting   = 0;
      worst     = window;
      for (int point = 0; point < points; point++) begin
        load = heavy * (light / heavy) ** (real'(point) / (points - 1));
        hold_and_measure(settled);
        if (!settled) unsettled++;
        else if (margin < worst) worst = margin;
        if (carries > 0) hunting++;
        $fdisplay(file, "%.3f,%.3f,%.3f,%.3f,%.3f,%0d,%0d,%.5f,%0d,%.3f,%0d", 1e6 * load, 1e3 * (mean - target),
                  1e3 * ripple, 100.0 * efficiency, 1e6 * input_current, code, high_preset, fine, settled, 1e3 * margin,
                  carries);
        if (!settled) $display("  unsettled at %.3f uA, code %0d, VOUT %.3f mV from the target", 1e6 * load, code,
                               1e3 * (vout - target));
      end
      $fclose(file);
      $display("sweep_points = %0d", points);
      $display("sweep_unsettled = %0d", unsettled);
      $display("sweep_margin_mv = %.3f", 1e3 * worst);
      $display("sweep_hunting = %0d", hunting);
    end

    // a search from START_CODE 31 at each of a few loads just below 2 mA, each from its own reset
    else if (scenario == "search") begin
      if (!$value$plusargs("points=%d", points)) points = 11;
      if (!$value$plusargs("lightest=%f", light)) light = 1.9e-3;
      heavy     = 2e-3;
      unsettled = 0;
      worst     = window;
      for (int point = 0; point < points; point++) begin
        load = heavy - (heavy - light) * point / (points - 1);
        power_up();
        hold_and_measure(settled);
        if (!settled) unsettled++;
        else if (margin < worst) worst = margin;
        $display("  search at %.3f uA: settled %0d at code %0d and high preset %0d, %.3f mV inside the window, %0d carries",
                 1e6 * load, settled, code, high_preset, 1e3 * margin, carries);
      end
      $display("search_points = %0d", points);
      $display("search_unsettled = %0d", unsettled);
      $display("search_margin_mv = %.3f", 1e3 * worst);
    end

    // From the settled 20 uA point, 2 mA for LENGTH ns (10 ns edges included) starting PHASE ns
    // after a rising CLK edge, watched until AFTER ns past the start of the fall. A point that
    // is not settled by the limit still takes the step, and step_settled tells.
    else if (scenario == "step") begin
      if (!$value$plusargs("phase=%f", phase)) $fatal(1, "model_bench: no +phase");
      if (!$value$plusargs("length=%f", length)) $fatal(1, "model_bench: no +length");
      if (!$value$plusargs("after=%f", after)) $fatal(1, "model_bench: no +after");
      light = 20e-6;
      heavy = 2e-3;
      load  = light;
      power_up();
      hold_and_measure(settled);
      @(posedge clk);
      #(phase);
      deepest  = vout;
      tallest  = vout;
      restarts = 0;
      watching = 1'b1;
      ramp(light, heavy);
      #(length - 10.0);
      restarts = 0;
      ramp(heavy, light);
      #(after - 10.0);
      watching = 1'b0;
      $display("step_settled = %0d", settled);
      $display("step_undershoot_mv = %.3f", 1e3 * (target - deepest));
      $display("step_overshoot_mv = %.3f", 1e3 * (tallest - target));
      $display("step_excursion_mv = %.3f", 1e3 * (target - deepest > tallest - target ? target - deepest : tallest - target));
      $display("step_restarts = %0d", restarts);
    end
    else $fatal(1, "model_bench: unknown scenario %s", scenario);
    $finish;
  end

endmodule
