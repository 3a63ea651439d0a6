`timescale 1ns / 1ps
// Serial test-access controller of misabref. The tester shifts an 8-bit frame in on TDI at
// rising TCK, MSB first, and a rising TCK with TLD high copies the whole frame into the mode
// register instead of shifting. The select lines are decoded from the mode register only while
// its key field reads 1010, so a register that wakes up with random contents rarely leaves
// normal mode, and RST_N clears both registers asynchronously.
module misabref_tac (
    input  logic tck,
    input  logic tdi,
    input  logic tld,
    input  logic rst_n,
    output logic tdo,
    output logic sel_vbg,
    output logic sel_ptat,
    output logic sel_vout,
    output logic sel_force
);

  localparam logic [3:0] KEY = 4'b1010;

  localparam logic [2:0] MODE_OBSERVE_VBG = 3'd1;
  localparam logic [2:0] MODE_OBSERVE_PTAT = 3'd2;
  localparam logic [2:0] MODE_OBSERVE_VOUT = 3'd3;
  localparam logic [2:0] MODE_FORCE = 3'd4;

  logic [7:0] shift;
  logic [7:0] mode_reg;
  logic       unlocked;

  // shift or load
  always_ff @(posedge tck or negedge rst_n) begin
    if (!rst_n) begin
      shift    <= 8'h00;
      mode_reg <= 8'h00;
    end else if (tld) begin
      mode_reg <= shift;
    end else begin
      shift <= {shift[6:0], tdi};
    end
  end

  assign tdo = shift[7];

  // decode; bit 3 is reserved for the output range and must read 0, so only 4 of the 256
  // register states select a test mode. RST_N gates the decode too, so the selects are low
  // while it is low even before the flops have cleared (at power-up, or in a simulation that
  // starts with RST_N low and gives the flops no edge).
  assign unlocked  = rst_n && (mode_reg[7:3] == {KEY, 1'b0});
  assign sel_vbg   = unlocked && (mode_reg[2:0] == MODE_OBSERVE_VBG);
  assign sel_ptat  = unlocked && (mode_reg[2:0] == MODE_OBSERVE_PTAT);
  assign sel_vout  = unlocked && (mode_reg[2:0] == MODE_OBSERVE_VOUT);
  assign sel_force = unlocked && (mode_reg[2:0] == MODE_FORCE);

endmodule
