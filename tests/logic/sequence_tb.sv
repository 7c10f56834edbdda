`timescale 1ns / 1ps

module sequence_tb;
  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic [4:0] start_code = 5'd20;
  logic       over = 1'b0, mid = 1'b0, under = 1'b0;
  logic       decision = 1'b0, rail_hi = 1'b0, rail_lo = 1'b0;
  logic       halt, boost, fast, gear, pump_up, pump_dn, preset_high, preset_mid;
  logic [4:0] dac_code;

  saicap_ctrl dut (.*);

  always #50 clk = ~clk;

  task automatic check(input string name, input logic condition);
    $display("check %s %s", name, condition ? "ok" : "FAIL");
  endtask

  // overshoot: OVER for a few ns, then MID once VOUT is back at the target
  task automatic halt_for(input real halted_ns);
    over = 1'b1;
    #2 over = 1'b0;
    #(halted_ns) mid = 1'b1;
    #2 mid = 1'b0;
  endtask

  task automatic cycles(input int count);
    repeat (count) @(posedge clk);
    #1;
  endtask

  int   high_seen, mid_seen, ups, fast_cycles;
  logic gear_after_reversal;

  initial begin
    // reset
    #1 rst_n = 1'b0;
    #130;
    check("reset_halts", halt === 1'b1);
    check("reset_code", dac_code === 5'd20);
    check("reset_preset_mid", preset_mid === 1'b1 && preset_high === 1'b0);
    rst_n = 1'b1;
    cycles(3);
    check("released", halt === 1'b0 && dac_code === 5'd20);

    // sub-steps: code 20 at mid-range, then 19 high, 19 mid, 18 high
    @(negedge clk);
    over = 1'b1;
    #1 check("halt_at_once", halt === 1'b1);
    check("step_shown_at_once", dac_code === 5'd19);
    check("high_preset_at_once", preset_high === 1'b1 && preset_mid === 1'b0);
    #1 over = 1'b0;
    #300 mid = 1'b1;
    #2 mid = 1'b0;
    cycles(3);
    check("restart", halt === 1'b0 && dac_code === 5'd19 && preset_high === 1'b0);
    halt_for(30);
    check("high_to_mid_keeps_code", dac_code === 5'd19);
    cycles(1);
    check("high_to_mid_presets_mid", preset_mid === 1'b1);
    cycles(3);

    // two halts less than one clock cycle apart both count
    @(posedge clk);
    #5 halt_for(10);
    #5 halt_for(10);
    cycles(6);
    check("two_halts_in_one_cycle", dac_code === 5'd18);

    // a glitch on OVER during a halt counts once
    @(negedge clk);
    over = 1'b1;
    #1 over = 1'b0;
    #1 over = 1'b1;
    #1 over = 1'b0;
    #200 mid = 1'b1;
    #2 mid = 1'b0;
    cycles(4);
    check("glitch_counts_once", dac_code === 5'd17);

    // fine loop runs while the clock is low
    decision = 1'b1;
    cycles(4);
    @(negedge clk);
    #2 check("pump_up_when_low", pump_up === 1'b1 && pump_dn === 1'b0);
    @(posedge clk);
    #2 check("no_pump_when_high", pump_up === 1'b0 && pump_dn === 1'b0);

    // carries up at mid-range, into acquisition at code 16 and above
    rail_hi = 1'b1;
    cycles(1);
    check("carry_up_presets_mid", preset_mid === 1'b1);
    rail_hi = 1'b0;
    cycles(1);
    check("carry_up", dac_code === 5'd18);
    cycles(1);
    rail_hi = 1'b1;
    cycles(1);
    rail_hi = 1'b0;
    cycles(3);
    check("gear_acquires_at_16", dac_code === 5'd19 && gear === 1'b1);

    // a halt restarts acquisition at code 16 and above; the first reversal ends it
    halt_for(20);
    cycles(4);
    check("acquisition_after_restart", gear === (dac_code >= 5'd16));
    decision = 1'b0;
    cycles(3);
    check("tracking_after_reversal", gear === 1'b0);

    // carry down from the high preset of code 18 to mid-range of code 17
    rail_lo = 1'b1;
    cycles(1);
    rail_lo = 1'b0;
    cycles(2);
    check("carry_down", dac_code === 5'd17);

    // boost: full scale at once, code 31, fast overshoot comparator
    @(negedge clk);
    under = 1'b1;
    #1 check("boost_at_once", boost === 1'b1 && fast === 1'b1 && dac_code === 5'd31);
    check("no_preset_in_boost", preset_mid === 1'b0 && preset_high === 1'b0);
    #20 under = 1'b0;
    cycles(2);
    check("code_31_after_boost", dac_code === 5'd31 && boost === 1'b0);

    // fast mode lasts the boost's own cycle and 15 running clock edges; cycles spent halted do not count
    cycles(8);
    over = 1'b1;
    #2 over = 1'b0;
    #1 check("boost_point_steps_to_30", dac_code === 5'd30);
    check("boost_point_presets_mid", preset_mid === 1'b1);
    cycles(40);
    check("fast_through_halt", fast === 1'b1);
    mid = 1'b1;
    #2 mid = 1'b0;
    fast_cycles = 0;
    while (fast === 1'b1 && fast_cycles < 40) begin
      cycles(1);
      fast_cycles++;
    end
    check("fast_for_16_running_cycles", 2 + 8 + fast_cycles == 15);

    // no boost while halted, and a restart never boosts
    over = 1'b1;
    #2 over = 1'b0;
    under = 1'b1;
    #5 check("no_boost_while_halted", boost === 1'b0);
    under = 1'b0;
    mid = 1'b1;
    #2 mid = 1'b0;
    #5 check("no_boost_at_restart", boost === 1'b0);
    cycles(4);

    // halts on eight consecutive clock cycles, from code 29 at its high preset to code 25 at its high preset
    repeat (8) begin
      @(negedge clk);
      over = 1'b1;
      #2 over = 1'b0;
      #20 mid = 1'b1;
      #2 mid = 1'b0;
    end
    cycles(3);
    check("halts_on_consecutive_cycles", dac_code === 5'd25 && preset_high === 1'b0 && preset_mid === 1'b0);

    // saturation at 0: sub-steps down to code 0 at mid-range, then no further step and no preset
    repeat (70) begin
      halt_for(20);
      cycles(3);
    end
    check("saturates_at_0", dac_code === 5'd0);
    rail_lo = 1'b1;
    decision = 1'b0;
    cycles(2);
    check("no_preset_railed_at_0", preset_mid === 1'b0 && dac_code === 5'd0);
    rail_lo = 1'b0;

    // saturation at 31: boost, then a railed fine loop at the top never carries
    under = 1'b1;
    #20 under = 1'b0;
    cycles(3);
    rail_hi = 1'b1;
    decision = 1'b1;
    cycles(3);
    check("saturates_at_31", dac_code === 5'd31 && preset_mid === 1'b0);
    rail_hi = 1'b0;

    // the reversing pulse still pumps in acquisition, and tracking starts at the edge that ends it
    halt_for(20);
    cycles(4);
    decision = 1'b1;
    cycles(3);
    decision = 1'b0;
    @(negedge clk);
    #2 check("acquisition_through_reversing_pulse", pump_dn === 1'b1 && gear === 1'b1);
    @(posedge clk);
    #2 check("tracking_from_edge_after_reversal", gear === 1'b0);

    // a halt during a carry waits for the carry, then steps from the carried code
    cycles(2);
    rail_lo = 1'b1;
    cycles(1);
    rail_lo = 1'b0;
    #10 over = 1'b1;
    #2 over = 1'b0;
    #3 check("carry_before_halt_step", dac_code === 5'd29 && preset_mid === 1'b1 && preset_high === 1'b0);
    #10 mid = 1'b1;
    #2 mid = 1'b0;
    cycles(4);
    check("halt_step_after_carry", dac_code === 5'd28);

    // OVER rising while MID is still high halts at once and steps once, from code 28 at its high
    // preset to code 28 at mid-range
    @(negedge clk);
    mid = 1'b1;
    #5 over = 1'b1;
    #1 check("halt_while_mid_high", halt === 1'b1);
    #10 mid = 1'b0;
    #5 over = 1'b0;
    #1 check("halt_while_mid_high_presets_mid", halt === 1'b1 && preset_mid === 1'b1 && preset_high === 1'b0);
    #20 mid = 1'b1;
    #2 mid = 1'b0;
    cycles(4);
    check("halt_while_mid_high_steps_once", dac_code === 5'd28 && halt === 1'b0);

    // reset in operation loads the start code at once, with the clock running
    start_code = 5'd11;
    rst_n = 1'b0;
    #5 check("reset_loads_start_code", dac_code === 5'd11 && halt === 1'b1 && preset_mid === 1'b1);
    cycles(2);
    rst_n = 1'b1;
    cycles(2);
    check("start_code_after_release", dac_code === 5'd11 && halt === 1'b0);

    $finish;
  end
endmodule
