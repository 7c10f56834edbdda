`timescale 1ns / 1ps

module reset_tb;
  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic [4:0] start_code;
  logic       over, mid, under, decision, rail_hi, rail_lo;
  logic       halt, boost, fast, gear, pump_up, pump_dn, preset_high, preset_mid;
  logic [4:0] dac_code;
  integer     unknowns = 0;
  integer     pattern;

  saicap_ctrl dut (.*);

  always #50 clk = ~clk;

  task automatic count_unknowns(input string where);
    logic [17:0] outputs;
    outputs = {halt, dac_code, boost, fast, gear, pump_up, pump_dn, preset_high, preset_mid};
    if ($isunknown(outputs)) begin
      unknowns++;
      $display("unknown output %b %s", outputs, where);
    end
  endtask

  // every start code, with the comparators in each legal state, from power-up unknowns
  initial begin
    #1;
    for (pattern = 0; pattern < 32 * 4; pattern++) begin
      start_code = pattern[4:0];
      {over, mid, under} = (pattern[6:5] == 0) ? 3'b000 : (pattern[6:5] == 1) ? 3'b100 : (pattern[6:5] == 2) ? 3'b010 : 3'b011;
      {decision, rail_hi, rail_lo} = pattern[2:0];
      rst_n = 1'b0;
      #120;
      count_unknowns("in reset");
      if (dac_code !== start_code) begin
        unknowns++;
        $display("code %0d after reset, not %0d", dac_code, start_code);
      end
      rst_n = 1'b1;
      #10;
      count_unknowns("after release");
      #200;
    end
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end
endmodule
