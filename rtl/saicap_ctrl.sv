`timescale 1ns / 1ps

module saicap_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [4:0] start_code,
    input  logic       over,
    input  logic       mid,
    input  logic       under,
    input  logic       decision,
    input  logic       rail_hi,
    input  logic       rail_lo,
    output logic       halt,
    output logic [4:0] dac_code,
    output logic       boost,
    output logic       fast,
    output logic       pump_up,
    output logic       pump_dn,
    output logic       preset_mid
);

  logic       halted;
  logic       halt_clear;
  logic       halt_count;
  logic       halt_seen;
  logic       acknowledged;
  logic       recentre;
  logic [4:0] code;

  // halt latch, set by OVER and cleared by MID
  assign halt_clear = mid | ~rst_n;
  assign halt       = halted | ~rst_n;

  always_ff @(posedge over or posedge halt_clear)
    if (halt_clear) halted <= 1'b0;
    else            halted <= 1'b1;

  // pending step: every halt toggles the count, the clock acknowledges it
  always_ff @(posedge halted or negedge rst_n)
    if (!rst_n) halt_count <= 1'b0;
    else        halt_count <= ~halt_count;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      halt_seen    <= 1'b0;
      acknowledged <= 1'b0;
    end else begin
      halt_seen    <= halt_count;
      acknowledged <= halt_seen;
    end

  logic pending, step;
  assign pending = halt_count ^ acknowledged;
  assign step    = halt_seen ^ acknowledged;

  // boost, full scale at once
  assign boost = under & ~halted & rst_n;

  // fast overshoot comparator from a boost until the next halt
  always_ff @(posedge boost or posedge halt)
    if (halt) fast <= 1'b0;
    else      fast <= 1'b1;

  // coarse code, one step up or down by toggling
  logic [5:0] zeros_below, ones_below;
  logic [4:0] toggle, stepped;
  logic       running, carry_up, carry_down, down, up, load;

  assign running    = rst_n & ~halted & ~pending & ~recentre;
  assign carry_up   = running & rail_hi & decision;
  assign carry_down = running & rail_lo & ~decision;

  // the dac leads the register: a pending step shows at once
  assign down = pending | carry_down;
  assign up   = carry_up & ~down;

  always_comb begin
    zeros_below[0] = 1'b1;
    ones_below[0]  = 1'b1;
    for (int bit_index = 1; bit_index < 6; bit_index++) begin
      zeros_below[bit_index] = zeros_below[bit_index-1] & ~code[bit_index-1];
      ones_below[bit_index]  = ones_below[bit_index-1] & code[bit_index-1];
    end
  end

  // saturate at 0 and 31
  assign toggle  = ({5{down & ~zeros_below[5]}} & zeros_below[4:0]) | ({5{up & ~ones_below[5]}} & ones_below[4:0]);
  assign stepped = code ^ toggle;
  assign load    = step | carry_up | carry_down;

  // boost loads code 31 and reset loads the start code, both at once
  logic [4:0] code_set, code_clear;
  assign code_set   = {5{boost}} | ({5{~rst_n}} & start_code);
  assign code_clear = {5{~rst_n}} & ~start_code;

  for (genvar bit_index = 0; bit_index < 5; bit_index++) begin : code_bits
    always_ff @(posedge clk or posedge code_set[bit_index] or posedge code_clear[bit_index])
      if (code_set[bit_index])        code[bit_index] <= 1'b1;
      else if (code_clear[bit_index]) code[bit_index] <= 1'b0;
      else if (load)                  code[bit_index] <= stepped[bit_index];
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) recentre <= 1'b0;
    else        recentre <= carry_up | carry_down;

  assign dac_code = stepped;

  // fine loop pump, active while the clock is low; boost itself presets VCTRL to its minimum
  logic pumping;
  assign pumping = running & ~boost & ~clk;
  assign pump_up = pumping & decision;
  assign pump_dn = pumping & ~decision;

  assign preset_mid = (~rst_n | pending | recentre) & ~boost;

endmodule
