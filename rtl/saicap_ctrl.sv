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

  logic       halted, stepping, carry_up, carry_down, went_up, went_down;
  logic       halts_first, halts_last, halts_last_n, done_first, done_last, done_last_n;
  logic [4:0] code;
  logic       upper;
  logic [3:0] fast_count, fast_count_n;

  // Halt latch, set by OVER and cleared by MID, with the set winning: after a boost VOUT can pass
  // from Vmid to Vtop before MID falls. It and the gear records load their own release rather
  // than a constant 1, which the flow would take for a supply net.
  logic halt_release, halted_n;
  assign halt_release = rst_n & ~mid;

  saicap_set_reset_flop halt_latch (
      .clk(over), .d(halt_release), .set_n(~over), .reset_n(halt_release), .q(halted), .q_n(halted_n));

  assign halt  = ~(halted_n & rst_n);
  assign boost = under & ~halt;

  // halts counted in gray code on the latched halt, so two halts inside one clock cycle both count
  always_ff @(posedge halted or negedge rst_n)
    if (!rst_n) halts_first <= 1'b0;
    else        halts_first <= halts_last_n;

  saicap_reset_flop halt_counter (
      .clk(halted), .d(halts_first), .reset_n(rst_n), .q(halts_last), .q_n(halts_last_n));

  // The clock sets the flag for a counted halt and takes the step at the next edge. The count
  // of taken halts advances as the clock falls in the middle of the flagged cycle, so the flag
  // samples only the halts still waiting and stays set for halts one cycle apart. The flag
  // holds the pending step until its load.
  logic carrying, waiting, pending, load, done_clock;
  assign carrying = carry_up | carry_down;
  assign waiting  = ((halts_first ^ done_first) | (halts_last ^ done_last)) & ~carrying;
  assign pending  = waiting | stepping;
  assign load     = stepping | carrying;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) stepping <= 1'b0;
    else        stepping <= waiting;

  // the flag moves only while the clock is high, so this gate needs no latch
  assign done_clock = ~clk & stepping;

  always_ff @(posedge done_clock or negedge rst_n)
    if (!rst_n) done_first <= 1'b0;
    else        done_first <= done_last_n;

  saicap_reset_flop done_counter (
      .clk(done_clock), .d(done_first), .reset_n(rst_n), .q(done_last), .q_n(done_last_n));

  // Sub-steps of about 1.127: each code first at its high preset (upper), then at mid-range.
  // Boost sets code 31 with upper, which descent never reaches, and a halt there goes to
  // code 30 at mid-range. The code saturates at 0 and 31.
  logic at_zero, at_top, down, up;
  assign at_zero = code == 5'd0;
  assign at_top  = &code;
  assign down    = (pending & ((~upper & ~at_zero) | at_top)) | carry_down;
  assign up      = carry_up;

  // one step up or down by toggling, with the toggled value shown to the dac at once
  logic [5:0] zeros_below, ones_below;
  always_comb begin
    zeros_below[0] = 1'b1;
    ones_below[0]  = 1'b1;
    for (int bit_index = 1; bit_index < 6; bit_index++) begin
      zeros_below[bit_index] = zeros_below[bit_index-1] & ~code[bit_index-1];
      ones_below[bit_index]  = ones_below[bit_index-1] & code[bit_index-1];
    end
  end
  assign dac_code = code ^ ({5{down}} & zeros_below[4:0]) ^ ({5{up}} & ones_below[4:0]);

  // code register, clocked only for a load, set to code 31 by boost and to the start code by reset
  logic       state_clock;
  logic [5:0] state, state_n, state_next, state_set_n;
  assign state_next    = {dac_code, stepping & ~upper & ~at_zero};
  assign state_set_n   = ~({6{boost}} | ({6{~rst_n}} & {start_code, 1'b0}));
  assign {code, upper} = state;

  saicap_clock_gate state_gate (.clk, .enable(load), .gated(state_clock));

  for (genvar bit_index = 0; bit_index < 6; bit_index++) begin : state_bits
    saicap_set_reset_flop flop (
        .clk(state_clock), .d(state_next[bit_index]), .set_n(state_set_n[bit_index]), .reset_n(rst_n),
        .q(state[bit_index]), .q_n(state_n[bit_index]));
  end

  // fine loop, frozen while a step, a carry or a boost moves VCTRL
  logic running, pumping;
  assign running = ~halt & ~under & ~pending & ~carrying;
  assign pumping = running & ~clk;
  assign pump_up = pumping & decision;
  assign pump_dn = pumping & ~decision;

  // a railed fine loop carries one code toward the rail, never while the code is saturated
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      carry_up   <= 1'b0;
      carry_down <= 1'b0;
    end else begin
      carry_up   <= running & rail_hi & decision & ~at_top;
      carry_down <= running & rail_lo & ~decision & ~at_zero;
    end

  // Acquisition from every restart, boost and carry until the decision has gone both ways.
  // The end of each pump pulse records its direction, at the clock edge that ends the pulse,
  // and a load holds both records clear.
  logic restarted_n, went_clear_n;
  assign restarted_n  = rst_n & ~boost;
  assign went_clear_n = restarted_n & ~load;

  always_ff @(negedge pump_up or negedge went_clear_n)
    if (!went_clear_n) went_up <= 1'b0;
    else               went_up <= went_clear_n;

  always_ff @(negedge pump_dn or negedge went_clear_n)
    if (!went_clear_n) went_down <= 1'b0;
    else               went_down <= went_clear_n;

  assign gear = ~(went_up & went_down) & code[4];

  // fast overshoot comparator from a boost until 16 running cycles have passed, on a ripple counter
  saicap_reset_flop fast_first (
      .clk, .d(fast_count[0] ^ (~halted & fast)), .reset_n(restarted_n),
      .q(fast_count[0]), .q_n(fast_count_n[0]));

  for (genvar bit_index = 1; bit_index < 4; bit_index++) begin : fast_bits
    saicap_reset_flop flop (
        .clk(fast_count_n[bit_index-1]), .d(fast_count_n[bit_index]), .reset_n(restarted_n),
        .q(fast_count[bit_index]), .q_n(fast_count_n[bit_index]));
  end

  assign fast = ~&fast_count;

  // presets last from the halt until the clock has taken the step, one to two cycles
  assign preset_high = ~boost & pending & ~upper & ~at_zero;
  assign preset_mid  = ~boost & (~rst_n | carrying | (pending & upper));

endmodule

// latch-based clock gate, the kit's own cell in synthesis
module saicap_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated
);
`ifdef SYNTHESIS
  sky130_fd_sc_hd__dlclkp_1 cell (.CLK(clk), .GATE(enable), .GCLK(gated));
`else
  logic enable_latched;
  always_latch if (!clk) enable_latched = enable;
  assign gated = clk & enable_latched;
`endif
endmodule

// Set wins over reset here, as in the kit's dfbbp, so reset needs no gate a bit.
// Yosys takes set with reset as undefined and would add one, so the cell is placed by name.
// Q_N is brought out unused because tcl/ctrl_spice.tcl needs every pin of a cell connected.
module saicap_set_reset_flop (
    input  logic clk,
    input  logic d,
    input  logic set_n,
    input  logic reset_n,
    output logic q,
    output logic q_n
);
`ifdef SYNTHESIS
  sky130_fd_sc_hd__dfbbp_1 cell (.CLK(clk), .D(d), .SET_B(set_n), .RESET_B(reset_n), .Q(q), .Q_N(q_n));
`else
  logic set, clear;
  assign set   = ~set_n;
  assign clear = ~reset_n & set_n;

  always_ff @(posedge clk or posedge set or posedge clear)
    if (set)        q <= 1'b1;
    else if (clear) q <= 1'b0;
    else            q <= d;
  assign q_n = ~q;
`endif
endmodule

// both outputs of the kit's dfrbp, so a counter stage needs no inverter
module saicap_reset_flop (
    input  logic clk,
    input  logic d,
    input  logic reset_n,
    output logic q,
    output logic q_n
);
`ifdef SYNTHESIS
  sky130_fd_sc_hd__dfrbp_1 cell (.CLK(clk), .D(d), .RESET_B(reset_n), .Q(q), .Q_N(q_n));
`else
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) q <= 1'b0;
    else          q <= d;
  assign q_n = ~q;
`endif
endmodule
