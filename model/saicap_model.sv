`timescale 1ns / 1ps

module saicap_model #(
    parameter real supply_voltage    = 0.0,
    parameter real reference_voltage = 0.0,

    // vco: code 31 at the fine minimum and the five bits' steps, in each range
    parameter real top           = 0.0,
    parameter real low_top       = 0.0,
    parameter real bit_step0     = 0.0,
    parameter real bit_step1     = 0.0,
    parameter real bit_step2     = 0.0,
    parameter real bit_step3     = 0.0,
    parameter real bit_step4     = 0.0,
    parameter real low_bit_step0 = 0.0,
    parameter real low_bit_step1 = 0.0,
    parameter real low_bit_step2 = 0.0,
    parameter real low_bit_step3 = 0.0,
    parameter real low_bit_step4 = 0.0,
    parameter real vco_supply    = 0.0,
    parameter real vco_charge    = 0.0,

    // charge pump, as ratios of the fine minimum's frequency
    parameter real fine_mid     = 0.0,
    parameter real fine_high    = 0.0,
    parameter real fine_top     = 0.0,
    parameter real rail_low     = 0.0,
    parameter real rail_high    = 0.0,
    parameter real track_step   = 0.0,
    parameter real acquire_step = 0.0,
    parameter real preset_time  = 0.0,

    // array and output capacitor
    parameter real fsl         = 0.0,
    parameter real flying      = 0.0,
    parameter real output_cap  = 0.0,
    parameter real edge_charge = 0.0,

    // comparators
    parameter real over_delay      = 0.0,
    parameter real mid_delay       = 0.0,
    parameter real under_delay     = 0.0,
    parameter real fast_delay      = 0.0,
    parameter real decision_delay  = 0.0,
    parameter real over_supply     = 0.0,
    parameter real mid_supply      = 0.0,
    parameter real under_supply    = 0.0,
    parameter real fast_supply     = 0.0,
    parameter real strongarm_supply = 0.0,

    // the rest of the supply and the reference input
    parameter real pump_supply      = 0.0,
    parameter real logic_supply     = 0.0,
    parameter real bias_supply      = 0.0,
    parameter real ladder_supply    = 0.0,
    parameter real reference_supply = 0.0,

    parameter real longest_step = 10e-9
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       range,
    input  logic [4:0] start_code,
    input  real        load,
    output real        vout,
    output logic       halt,
    output logic       boost,
    output logic       fast,
    output logic [4:0] code,
    output real        fine,
    output real        frequency,
    output real        supply_charge,
    output real        reference_current
);

  wire        over, mid, under;
  logic       decision, rail_hi, rail_lo;
  logic       gear, pump_up, pump_dn, preset_high, preset_mid;
  logic [9:0] phase;
  real        vtop, vmid, vbot;
  real        vref, vin;
  real        over_current, mid_current, under_current, strongarm_current, pump_current, vco_current;
  real        drawn, steady_charge;

  initial begin
    vin  = supply_voltage;
    vref = reference_voltage;
    if (supply_voltage <= 0 || reference_voltage <= 0 || top <= 0 || vco_charge <= 0
        || bit_step0 <= 1 || bit_step1 <= 1 || bit_step2 <= 1 || bit_step3 <= 1 || bit_step4 <= 1
        || low_bit_step0 <= 1 || low_bit_step1 <= 1 || low_bit_step2 <= 1 || low_bit_step3 <= 1 || low_bit_step4 <= 1
        || fine_mid <= 1 || fine_high <= fine_mid || fine_top < rail_high || rail_low < 1 || track_step <= 0
        || acquire_step <= track_step || preset_time <= 0 || fsl <= 0 || flying <= 0 || output_cap <= 0 || edge_charge <= 0
        || over_delay <= 0 || mid_delay <= 0 || under_delay <= 0 || fast_delay <= 0 || decision_delay <= 0)
      $fatal(1, "saicap_model: a parameter is missing or out of order");
  end

  // time step: under half a cell interval while switching, so no cell edge is missed, and at
  // most half a millivolt of VOUT from the array's or the load's current
  logic tick = 1'b0;
  real  step;
  always begin
    real current;
    step = longest_step;
    if (!halt && frequency > 0.0) begin
      if (0.04 / frequency < step) step = 0.04 / frequency;
      current = (vin / 2.0 - vout) / (fsl + 1.0 / (4.0 * flying * frequency));
      if (current * step > 0.5e-3 * output_cap) step = 0.5e-3 * output_cap / current;
    end
    if (load * step > 0.5e-3 * output_cap) step = 0.5e-3 * output_cap / load;
    #(step * 1e9) tick = ~tick;
  end

  ladder taps (
      .vref (vref),
      .range(range),
      .vtop (vtop),
      .vmid (vmid),
      .vbot (vbot)
  );

  window_comparator #(
      .delay      (over_delay),
      .fast_delay (fast_delay),
      .supply     (over_supply),
      .fast_supply(fast_supply)
  ) over_comparator (
      .tick   (tick),
      .inp    (vout),
      .inn    (vtop),
      .fast   (fast),
      .out    (over),
      .current(over_current)
  );

  window_comparator #(
      .delay      (mid_delay),
      .fast_delay (mid_delay),
      .supply     (mid_supply),
      .fast_supply(mid_supply)
  ) mid_comparator (
      .tick   (tick),
      .inp    (vmid),
      .inn    (vout),
      .fast   (1'b0),
      .out    (mid),
      .current(mid_current)
  );

  window_comparator #(
      .delay      (under_delay),
      .fast_delay (under_delay),
      .supply     (under_supply),
      .fast_supply(under_supply)
  ) under_comparator (
      .tick   (tick),
      .inp    (vbot),
      .inn    (vout),
      .fast   (1'b0),
      .out    (under),
      .current(under_current)
  );

  strongarm #(
      .delay (decision_delay),
      .supply(strongarm_supply)
  ) decide (
      .clk     (clk),
      .inp     (vmid),
      .inn     (vout),
      .decision(decision),
      .current (strongarm_current)
  );

  saicap_ctrl ctrl (
      .clk        (clk),
      .rst_n      (rst_n),
      .start_code (start_code),
      .over       (over),
      .mid        (mid),
      .under      (under),
      .decision   (decision),
      .rail_hi    (rail_hi),
      .rail_lo    (rail_lo),
      .halt       (halt),
      .dac_code   (code),
      .boost      (boost),
      .fast       (fast),
      .gear       (gear),
      .pump_up    (pump_up),
      .pump_dn    (pump_dn),
      .preset_high(preset_high),
      .preset_mid (preset_mid)
  );

  charge_pump #(
      .fine_mid    (fine_mid),
      .fine_high   (fine_high),
      .fine_top    (fine_top),
      .rail_low    (rail_low),
      .rail_high   (rail_high),
      .track_step  (track_step),
      .acquire_step(acquire_step),
      .preset_time (preset_time),
      .supply      (pump_supply)
  ) pump (
      .tick       (tick),
      .up         (pump_up),
      .dn         (pump_dn),
      .gear       (gear),
      .preset_high(preset_high),
      .preset_mid (preset_mid),
      .preset_min (boost),
      .fine       (fine),
      .rail_hi    (rail_hi),
      .rail_lo    (rail_lo),
      .current    (pump_current)
  );

  vco #(
      .top          (top),
      .low_top      (low_top),
      .bit_step0    (bit_step0),
      .bit_step1    (bit_step1),
      .bit_step2    (bit_step2),
      .bit_step3    (bit_step3),
      .bit_step4    (bit_step4),
      .low_bit_step0(low_bit_step0),
      .low_bit_step1(low_bit_step1),
      .low_bit_step2(low_bit_step2),
      .low_bit_step3(low_bit_step3),
      .low_bit_step4(low_bit_step4),
      .static_supply(vco_supply),
      .cycle_charge (vco_charge)
  ) ring (
      .tick     (tick),
      .code     (code),
      .fine     (fine),
      .boost    (boost),
      .halt     (halt),
      .range    (range),
      .phase    (phase),
      .frequency(frequency),
      .current  (vco_current)
  );

  sc_array #(
      .fsl        (fsl),
      .flying     (flying),
      .output_cap (output_cap),
      .edge_charge(edge_charge)
  ) array (
      .tick     (tick),
      .phase    (phase),
      .halt     (halt),
      .frequency(frequency),
      .vin      (vin),
      .load     (load),
      .vout     (vout),
      .drawn    (drawn)
  );

  // charge from VIN: the array's own, and the steady currents of every other block
  real last = 0.0;
  initial steady_charge = 0.0;
  always @(tick) begin
    real now;
    now = $realtime * 1e-9;
    steady_charge = steady_charge + (vco_current + over_current + mid_current + under_current + strongarm_current
        + pump_current + logic_supply + bias_supply + ladder_supply) * (now - last);
    last = now;
  end

  assign supply_charge     = drawn + steady_charge;
  assign reference_current = reference_supply;

  task automatic set_output(input real level);
    array.set_output(level);
  endtask

endmodule
