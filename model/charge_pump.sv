`timescale 1ns / 1ps

module charge_pump #(
    parameter real fine_mid     = 0.0,
    parameter real fine_high    = 0.0,
    parameter real fine_top     = 0.0,
    parameter real rail_low     = 0.0,
    parameter real rail_high    = 0.0,
    parameter real track_step   = 0.0,
    parameter real acquire_step = 0.0,
    parameter real preset_time  = 0.0,
    parameter real pulse        = 50e-9,
    parameter real supply       = 0.0
) (
    input  logic tick,
    input  logic up,
    input  logic dn,
    input  logic gear,
    input  logic preset_high,
    input  logic preset_mid,
    input  logic preset_min,
    output real  fine,
    output logic rail_hi,
    output logic rail_lo,
    output real  current
);

  // fine is the VCO's frequency over its value at the fine minimum (VCTRL at the minimum preset),
  // and a pump pulse lasts the low half of the 10 MHz clock
  real  last = 0.0, goal = 0.0;
  logic was_up = 1'b0, was_dn = 1'b0, was_gear = 1'b0;
  initial fine = fine_mid;

  // Each pulse moves the frequency by a fixed fraction, so fine changes exponentially while
  // pumping. A preset pulls fine to its level with the preset source's time constant.
  always @(tick or up or dn or gear or preset_high or preset_mid or preset_min) begin
    real now, rate;
    now = $realtime * 1e-9;
    if (goal > 0.0) fine = goal * (fine / goal) ** $exp(-(now - last) / preset_time);
    else if (was_up != was_dn) begin
      rate = $ln(1.0 + (was_gear ? acquire_step : track_step)) / pulse;
      fine = fine * $exp((was_up ? rate : -rate) * (now - last));
    end
    if (fine > fine_top) fine = fine_top;
    if (fine < 1.0) fine = 1.0;
    goal     = preset_min ? 1.0 : preset_mid ? fine_mid : preset_high ? fine_high : 0.0;
    was_up   = up;
    was_dn   = dn;
    was_gear = gear;
    last     = now;
  end

  assign rail_hi = fine >= rail_high;
  assign rail_lo = fine <= rail_low;
  assign current = supply;

endmodule
