`timescale 1ns / 1ps

module window_comparator #(
    parameter real delay       = 0.0,
    parameter real fast_delay  = 0.0,
    parameter real supply      = 0.0,
    parameter real fast_supply = 0.0
) (
    input  logic tick,
    input  real  inp,
    input  real  inn,
    input  logic fast,
    output logic out,
    output real  current
);

  // The OTA output recovers from its clamp at a rate set by the overdrive, which the tail
  // saturates at the window's 35 mV. The clamp distance is the recovery that a 1 mV/ns ramp
  // (5 mV/ns in fast mode) through the threshold reaches in the budgeted delay.
  localparam real window     = 35e-3;
  localparam real clamp      = 1e6 * delay * delay / 2.0;
  localparam real fast_clamp = 5e6 * fast_delay * fast_delay / 2.0;

  real recovery = -clamp;
  real last = 0.0;
  initial out = 1'b0;

  always @(tick) begin
    real now, overdrive, limit;
    now       = $realtime * 1e-9;
    overdrive = inp - inn;
    if (overdrive > window) overdrive = window;
    if (overdrive < -window) overdrive = -window;
    limit    = fast ? fast_clamp : clamp;
    recovery = recovery + overdrive * (now - last);
    if (recovery > limit) recovery = limit;
    if (recovery < -limit) recovery = -limit;
    last = now;
    out <= recovery > 0.0;
  end

  assign current = fast ? fast_supply : supply;

endmodule
