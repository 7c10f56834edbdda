`timescale 1ns / 1ps

module vco #(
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

  // top is code 31 at the fine minimum, and boost runs the DAC at full scale. The DAC divides
  // its full-scale reference stage by stage, so each bit that is off divides the frequency by
  // its own step.
  real bit_step[5], low_bit_step[5];
  initial begin
    bit_step     = '{bit_step0, bit_step1, bit_step2, bit_step3, bit_step4};
    low_bit_step = '{low_bit_step0, low_bit_step1, low_bit_step2, low_bit_step3, low_bit_step4};
  end

  always @(code or fine or boost or range) begin
    real ratio;
    if (!range && low_top <= 0.0) $fatal(1, "vco: no curve was fitted for the 0.60 V range");
    ratio = 1.0;
    for (int k = 0; k < 5; k++) if (!boost && !code[k]) ratio = ratio * (range ? bit_step[k] : low_bit_step[k]);
    frequency = fine * (range ? top : low_top) / ratio;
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
