`timescale 1ns / 1ps
// Flop with asynchronous clear for the netlist run of the controller's testbench. Each edge
// draws its clock-to-Q delay between 0.1 and 1 ns, so that flops loaded at one edge change in
// a random order, as on silicon, and a decode of several flops shows its pulses.
module tac_sim_flop (
    input  logic C,
    input  logic D,
    input  logic R,
    output logic Q
);

  always @(posedge C or negedge R) begin
    Q <= #($urandom_range(1000, 100) / 1000.0) (R ? D : 1'b0);
  end

endmodule
