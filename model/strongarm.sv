`timescale 1ns / 1ps

module strongarm #(
    parameter real delay  = 0.0,
    parameter real supply = 0.0
) (
    input  logic clk,
    input  real  inp,
    input  real  inn,
    output logic decision,
    output real  current
);

  initial decision = 1'b0;

  // decided on the rising edge and held by the SR latch for the cycle
  always @(posedge clk) decision <= #(delay * 1e9) inp > inn;

  assign current = supply;

endmodule
