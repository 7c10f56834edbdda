`timescale 1ns / 1ps

module vco #(
    parameter real top           = 0.0,
    parameter real code_step     = 0.0,
    parameter real low_top       = 0.0,
    parameter real low_code_step = 0.0,
    parameter real static_supply = 0.0,
    parameter real cycle_charge  = 0.0
) (
    input  logic       tick,
    input  logic [4:0] code,
    input  real        fine,
    input  logic       boost,
    input  logic       halt,
    input  logic       range,
    output logic [9:0] phase,
    output real        frequency,
    output real        current
);

  // top is code 31 at the fine minimum, and boost runs the DAC at full scale
  always @(code or fine or boost or range) begin
    int below_top;
    if (!range && low_top <= 0.0) $fatal(1, "vco: no curve was fitted for the 0.60 V range");
    below_top = boost ? 0 : 31 - int'(code);
    frequency = fine * (range ? top / code_step ** below_top : low_top / low_code_step ** below_top);
  end

  // Tap j and its complement j + 5 switch at instant j of the ten in a cycle. Halt holds P0 to P4
  // low and P5 to P9 high, the last instant of a cycle, so the first edge of a restart is P0.
  real turn = 0.9, last = 0.0;
  int  instant = 0, shown = -1;

  always @(tick) begin
    real now;
    now = $realtime * 1e-9;
    if (halt) turn = 0.9;
    else begin
      turn = turn + frequency * (now - last);
      if (turn >= 1.0) turn = turn - $floor(turn);
    end
    instant = int'($floor(10.0 * turn));
    if (instant != shown) begin
      for (int tap = 0; tap < 5; tap++) begin
        phase[tap]     <= (instant - tap + 10) % 10 < 5;
        phase[tap + 5] <= (instant - tap + 10) % 10 >= 5;
      end
      shown = instant;
    end
    last = now;
  end

  assign current = static_supply + (halt ? 0.0 : cycle_charge * frequency);

endmodule
