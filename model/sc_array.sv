`timescale 1ns / 1ps

module sc_array #(
    parameter real fsl         = 0.0,
    parameter real flying      = 0.0,
    parameter real output_cap  = 0.0,
    parameter real edge_charge = 0.0
) (
    input  logic       tick,
    input  logic [9:0] phase,
    input  logic       halt,
    input  real        frequency,
    input  real        vin,
    input  real        load,
    output real        vout,
    output real        drawn
);

  real        last = 0.0, last_load = 0.0;
  logic [9:0] last_phase = '0;
  initial begin
    vout  = 0.0;
    drawn = 0.0;
  end

  always @(tick or load) begin
    real now, resistance, lump;
    int  edges;
    now  = $realtime * 1e-9;
    vout = vout - last_load * (now - last) / output_cap;

    // each cell edge moves a twentieth of the array's charge a cycle, R_out = R_FSL + 1/(4 C f),
    // and draws half of it from VIN with its own switching and bottom-plate charge
    edges = 0;
    for (int tap = 0; tap < 10; tap++) if (phase[tap] != last_phase[tap]) edges = edges + 1;
    if (!halt && edges > 0 && frequency > 0.0) begin
      resistance = fsl + 1.0 / (4.0 * flying * frequency);
      lump       = (vin / 2.0 - vout) / resistance / (20.0 * frequency);
      vout       = vout + edges * lump / output_cap;
      drawn      = drawn + edges * (lump / 2.0 + edge_charge);
    end
    last_phase = phase;
    last_load  = load;
    last       = now;
  end

  task automatic set_output(input real level);
    vout = level;
  endtask

endmodule
