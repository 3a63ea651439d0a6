`timescale 1ns / 1ps
// Serial test-access controller of misabref. The tester shifts an 8-bit frame in on TDI at
// rising TCK, MSB first, and a rising TCK with TLD high loads the four select flops from a
// decode of the whole frame instead of shifting. Each select pin comes from its own flop, so a
// load that changes several bits of the frame cannot pulse a select on its way. RST_N clears
// every flop asynchronously and also gates every output, so the pins are low while it is low,
// even before the flops have cleared.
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
  logic       unlocked;
  logic [3:0] decoded;
  logic [3:0] selects;

  // shift, held during a load
  always_ff @(posedge tck or negedge rst_n) begin
    if (!rst_n) begin
      shift <= 8'h00;
    end else if (!tld) begin
      shift <= {shift[6:0], tdi};
    end
  end

  // Decode of the frame in the shift register, {vbg, ptat, vout, force}. Bit 3 is reserved for
  // the output range and must read 0, so only 4 of the 256 frames select a test mode.
  assign unlocked = (shift[7:3] == {KEY, 1'b0});
  assign decoded = {4{unlocked}} & {shift[2:0] == MODE_OBSERVE_VBG,
                                    shift[2:0] == MODE_OBSERVE_PTAT,
                                    shift[2:0] == MODE_OBSERVE_VOUT,
                                    shift[2:0] == MODE_FORCE};

  // selects, loaded
  always_ff @(posedge tck or negedge rst_n) begin
    if (!rst_n) begin
      selects <= 4'b0000;
    end else if (tld) begin
      selects <= decoded;
    end
  end

  // The RST_N gate keeps the pins low even where the flops have not cleared, as in a simulation
  // that starts with RST_N low and gives the flops no edge.
  assign tdo = rst_n && shift[7];
  assign {sel_vbg, sel_ptat, sel_vout, sel_force} = {4{rst_n}} & selects;

endmodule
