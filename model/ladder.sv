`timescale 1ns / 1ps

module ladder (
    input  real  vref,
    input  logic range,
    output real  vtop,
    output real  vmid,
    output real  vbot
);

  // 240 equal units from VREF, 5 mV each at 1.2 V
  assign vmid = vref / 240.0 * (range ? 150.0 : 120.0);
  assign vtop = vmid + 7.0 * vref / 240.0;
  assign vbot = vmid - 7.0 * vref / 240.0;

endmodule
