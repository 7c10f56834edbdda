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
    output logic       gear,
    output logic       pump_up,
    output logic       pump_dn,
    output logic       preset_high,
    output logic       preset_mid
);

  logic       halted;
  logic [1:0] halts, seen, done;
  logic [4:0] code;
  logic       upper;
  logic       carry_up, carry_down;
  logic [3:0] fast_count;

  // halt latch, set by OVER and cleared by MID
  logic halt_clear;
  assign halt_clear = mid | ~rst_n;
  assign halt       = halted | ~rst_n;

  always_ff @(posedge over or posedge halt_clear)
    if (halt_clear) halted <= 1'b0;
    else            halted <= 1'b1;

  // halts counted in gray code on the latched halt, so two halts inside one clock cycle both count
  always_ff @(posedge halted or negedge rst_n)
    if (!rst_n) halts <= 2'b00;
    else        halts <= {halts[0], ~halts[1]};

  // boost, full scale at once
  assign boost = under & ~halted & rst_n;

  // Sub-steps of about 1.127: each code first at its high preset (upper), then at mid-range.
  // Boost sets code 31 with upper, which descent never reaches, and a halt there goes to
  // code 30 at mid-range. The code saturates at 0 and 31.
  logic pending, stepping, carrying, at_zero, at_top, down, up;
  assign carrying = carry_up | carry_down;
  assign pending  = (halts != done) & ~carrying;
  assign stepping = (seen != done) & ~carrying;
  assign at_zero  = code == 5'd0;
  assign at_top   = &code;
  assign down     = (pending & ((~upper & ~at_zero) | (upper & at_top))) | carry_down;
  assign up       = carry_up;

  // one step up or down by toggling, with the toggled value shown to the dac at once
  logic [5:0] zeros_below, ones_below;
  logic [4:0] toggle, stepped;
  always_comb begin
    zeros_below[0] = 1'b1;
    ones_below[0]  = 1'b1;
    for (int bit_index = 1; bit_index < 6; bit_index++) begin
      zeros_below[bit_index] = zeros_below[bit_index-1] & ~code[bit_index-1];
      ones_below[bit_index]  = ones_below[bit_index-1] & code[bit_index-1];
    end
  end
  assign toggle   = ({5{down}} & zeros_below[4:0]) | ({5{up}} & ones_below[4:0]);
  assign stepped  = code ^ toggle;
  assign dac_code = stepped;

  // boost loads code 31 and reset the start code at mid-range, both at once
  logic       load;
  logic [5:0] state_set, state_clear, state_next;
  assign load        = stepping | carrying;
  assign state_set   = {6{boost}} | ({6{~rst_n}} & {start_code, 1'b0});
  assign state_clear = {6{~rst_n}} & ~{start_code, 1'b0};
  assign state_next  = {stepped, stepping & ~upper & ~at_zero};

  for (genvar bit_index = 0; bit_index < 6; bit_index++) begin : state_bits
    logic state;
    always_ff @(posedge clk or posedge state_set[bit_index] or posedge state_clear[bit_index])
      if (state_set[bit_index])        state <= 1'b1;
      else if (state_clear[bit_index]) state <= 1'b0;
      else if (load)                   state <= state_next[bit_index];
  end
  assign upper = state_bits[0].state;
  for (genvar bit_index = 0; bit_index < 5; bit_index++) begin : code_out
    assign code[bit_index] = state_bits[bit_index + 1].state;
  end

  // fine loop, frozen while a step, a carry or a boost moves VCTRL
  logic running;
  assign running = rst_n & ~halted & ~pending & ~boost & ~carrying;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      seen       <= 2'b00;
      done       <= 2'b00;
      carry_up   <= 1'b0;
      carry_down <= 1'b0;
    end else begin
      seen <= halts;
      if (stepping) done <= {done[0], ~done[1]};

      // a railed fine loop carries one code toward the rail, never while the code is saturated
      carry_up   <= running & rail_hi & decision & ~at_top;
      carry_down <= running & rail_lo & ~decision & ~at_zero;
    end

  // acquisition from every restart, boost and carry until the decision has gone both ways
  logic restarted, went_up, went_down;
  assign restarted = boost | ~rst_n;

  always_ff @(posedge clk or posedge restarted)
    if (restarted) begin
      went_up   <= 1'b0;
      went_down <= 1'b0;
    end else begin
      went_up   <= ~load & (went_up | (running & decision));
      went_down <= ~load & (went_down | (running & ~decision));
    end

  // fast overshoot comparator from a boost until 16 running cycles have passed, on a ripple counter
  always_ff @(posedge clk or posedge restarted)
    if (restarted) fast_count[0] <= 1'b0;
    else           fast_count[0] <= fast_count[0] ^ (~halted & ~&fast_count);

  for (genvar bit_index = 1; bit_index < 4; bit_index++) begin : fast_bits
    always_ff @(negedge fast_count[bit_index-1] or posedge restarted)
      if (restarted) fast_count[bit_index] <= 1'b0;
      else           fast_count[bit_index] <= ~fast_count[bit_index];
  end

  assign fast = ~&fast_count;
  assign gear = ~(went_up & went_down) & code[4];

  // presets last from the halt until the clock has taken the step up, one to two cycles
  assign preset_high = ~boost & pending & ~upper & ~at_zero;
  assign preset_mid  = ~boost & (~rst_n | carrying | (pending & upper));

  // pump while the clock is low
  logic pumping;
  assign pumping = running & ~clk;
  assign pump_up = pumping & decision;
  assign pump_dn = pumping & ~decision;

endmodule
