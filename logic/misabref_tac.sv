`timescale 1ns / 1ps
// Serial test-access controller of misabref. The tester shifts an 8-bit frame in on TDI at
// rising TCK, MSB first, and a rising TCK with TLD high loads four select flops from a decode
// of the whole frame, and four key flops from its key field, instead of shifting. A pin is its
// select flop gated by the stored key, by the other selects being clear and by RST_N, so a load
// between frames changes each pin at most once, and flops that wake up at random set a pin in
// only 4 of their 256 states. RST_N clears every flop asynchronously.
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
  logic [3:0] key;
  logic       granted;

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

  // selects and key, loaded
  always_ff @(posedge tck or negedge rst_n) begin
    if (!rst_n) begin
      selects <= 4'b0000;
      key     <= 4'b0000;
    end else if (tld) begin
      selects <= decoded;
      key     <= shift[7:4];
    end
  end

  // Each pin is an AND of flop outputs that all move the same way at a load between frames
  // (the new select and the old one's complement rise together, the old select and the new
  // one's complement fall together, and the key does not move), so no pin can pulse. The RST_N
  // term keeps the pins low even where the flops have not cleared, as in a simulation that
  // starts with RST_N low and gives the flops no edge.
  assign granted  = rst_n && (key == KEY);
  assign sel_vbg   = granted && selects[3] && !selects[2] && !selects[1] && !selects[0];
  assign sel_ptat  = granted && !selects[3] && selects[2] && !selects[1] && !selects[0];
  assign sel_vout  = granted && !selects[3] && !selects[2] && selects[1] && !selects[0];
  assign sel_force = granted && !selects[3] && !selects[2] && !selects[1] && selects[0];
  assign tdo = rst_n && shift[7];

endmodule
