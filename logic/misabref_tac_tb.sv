`timescale 1ns / 1ps
// Self-checking bench of misabref_tac against a reference model of the test-access register.
// Compiled with TAC_GATES it drives the synthesised netlist, whose flops take random delays.
module misabref_tac_tb;

  localparam real PERIOD = 100.0;
  localparam int UNITS = 8;
  localparam int RANDOM_FRAMES = 400;
  localparam int REPORT_LIMIT = 20;

  // a select may change this long after its load edge, at most once
  localparam real SETTLE = 5.0;

  logic tck = 1'b0;
  logic tdi = 1'b0;
  logic tld = 1'b0;

  // RST_N starts low without an edge, as it is held while DVDD ramps
  logic rst_n = 1'b0;

  logic [UNITS-1:0] tdo;
  logic [UNITS-1:0] sel_vbg;
  logic [UNITS-1:0] sel_ptat;
  logic [UNITS-1:0] sel_vout;
  logic [UNITS-1:0] sel_force;

  integer seed = 1729;
  int failures = 0;
  int reset_unknown_outputs = 0;
  int select_faults = 0;
  int comparisons = 0;
  int reports = 0;
  bit clock_on = 1'b0;

  // comparison
  task automatic report(string what);
    if (reports < REPORT_LIMIT) $display("mismatch at %0t ps: %s", $time, what);
    reports++;
  endtask

  // Select changes. RST_N low from the start counts as the power-up clear, and every load edge
  // and fall of RST_N opens a new window.
  realtime select_event_time = 0.0;
  int select_changes[UNITS][4];

  task automatic open_select_window();
    select_event_time = $realtime;
    for (int u = 0; u < UNITS; u++) for (int k = 0; k < 4; k++) select_changes[u][k] = 0;
  endtask

  always @(posedge tck) if (tld === 1'b1 && rst_n === 1'b1) open_select_window();
  always @(negedge rst_n) open_select_window();

  function automatic string output_name(int k);
    case (k)
      4: return "sel_vbg";
      3: return "sel_ptat";
      2: return "sel_vout";
      1: return "sel_force";
      default: return "tdo";
    endcase
  endfunction

  // Output changes, k from 4 (sel_vbg) down to 0 (tdo). With RST_N low an output may only fall
  // to 0, and this catches one that leaves 0 between the reset samples. With RST_N high a select
  // may change once in each window, and TDO is free.
  task automatic note_output_change(int u, int k, logic value);
    if (rst_n !== 1'b1) begin
      if (value !== 1'b0) begin
        reset_unknown_outputs++;
        report($sformatf("unit %0d %s changed to %b with RST_N low", u, output_name(k), value));
      end
      return;
    end
    if (k == 0) return;
    select_changes[u][k-1] = select_changes[u][k-1] + 1;
    if ($realtime - select_event_time > SETTLE) begin
      select_faults++;
      failures++;
      report($sformatf("unit %0d %s changed to %b with no load", u, output_name(k), value));
    end else if (select_changes[u][k-1] > 1) begin
      select_faults++;
      failures++;
      report($sformatf("unit %0d %s changed %0d times after one load", u, output_name(k),
                       select_changes[u][k-1]));
    end
  endtask

  // power-up contents of the RTL's flops, {shift, key, selects}; the last unit keeps X
`ifndef TAC_GATES
  function automatic logic [15:0] powerup_contents(int unit_index);
    integer local_seed;
    logic [7:0] shift_value;
    logic [3:0] key_value;
    logic [3:0] select_value;
    local_seed = 500 + 7 * unit_index;
    shift_value = $random(local_seed);
    key_value = $random(local_seed);
    select_value = $random(local_seed);
    case (unit_index)
      0: select_value = 4'b1000;
      1: select_value = 4'b0100;
      2: select_value = 4'b0010;
      3: select_value = 4'b0001;
      4: select_value = 4'b1111;
      default: ;
    endcase
    if (unit_index < 5) begin
      shift_value[7] = 1'b1;
      key_value = 4'b1010;
    end
    return {shift_value, key_value, select_value};
  endfunction
`endif

  for (genvar u = 0; u < UNITS; u++) begin : unit
    misabref_tac dut (
        .tck      (tck),
        .tdi      (tdi),
        .tld      (tld),
        .rst_n    (rst_n),
        .tdo      (tdo[u]),
        .sel_vbg  (sel_vbg[u]),
        .sel_ptat (sel_ptat[u]),
        .sel_vout (sel_vout[u]),
        .sel_force(sel_force[u])
    );

`ifndef TAC_GATES
    // presets; a procedural write into the design's flops, as $deposit would make
    if (u < UNITS - 1) begin : preset
      initial begin
        logic [15:0] contents;
        contents = powerup_contents(u);
        dut.shift = contents[15:8];
        dut.key = contents[7:4];
        dut.selects = contents[3:0];
      end
    end
`endif

    // every change of each output line
    logic [4:0] unit_outputs;
    assign unit_outputs = {sel_vbg[u], sel_ptat[u], sel_vout[u], sel_force[u], tdo[u]};
    for (genvar k = 0; k < 5; k++) begin : line
      always @(unit_outputs[k]) note_output_change(u, k, unit_outputs[k]);
    end
  end

  // clock
  initial begin
    wait (clock_on);
    forever #(PERIOD / 2) tck = ~tck;
  end

  // reference model: the bits shifted since the last reset, oldest first, and the loaded frame
  bit shifted_bits[$];
  logic [7:0] model_mode = 8'h00;

  function automatic logic [7:0] model_frame();
    int count;
    logic [7:0] frame;
    count = shifted_bits.size();
    frame = 8'h00;
    for (int age = 8; age >= 1; age--) frame = frame * 2 + ((count >= age) ? shifted_bits[count-age] : 0);
    return frame;
  endfunction

  function automatic logic model_tdo();
    int count;
    count = shifted_bits.size();
    if (rst_n !== 1'b1) return 1'b0;
    return (count >= 8) ? shifted_bits[count-8] : 1'b0;
  endfunction

  // {vbg, ptat, vout, force}
  function automatic logic [3:0] model_selects();
    if (rst_n !== 1'b1) return 4'b0000;
    case (model_mode)
      8'hA1:   return 4'b1000;
      8'hA2:   return 4'b0100;
      8'hA3:   return 4'b0010;
      8'hA4:   return 4'b0001;
      default: return 4'b0000;
    endcase
  endfunction

  task automatic model_reset();
    shifted_bits.delete();
    model_mode = 8'h00;
  endtask

  always @(rst_n) if (rst_n !== 1'b1) model_reset();

  always @(posedge tck) begin
    if (rst_n !== 1'b1) model_reset();
    else if (tld) model_mode = model_frame();
    else begin
      shifted_bits.push_back(tdi);
      if (shifted_bits.size() > 16) void'(shifted_bits.pop_front());
    end
  end

  task automatic compare_outputs(string where);
    logic [3:0] expected;
    logic [3:0] actual;
    expected = model_selects();
    for (int u = 0; u < UNITS; u++) begin
      actual = {sel_vbg[u], sel_ptat[u], sel_vout[u], sel_force[u]};
      for (int k = 0; k < 4; k++) begin
        comparisons++;
        if (actual[k] !== expected[k]) begin
          failures++;
          report($sformatf("%s unit %0d selects %b, model %b (mode %h)", where, u, actual, expected, model_mode));
        end
      end
      comparisons++;
      if (tdo[u] !== model_tdo()) begin
        failures++;
        report($sformatf("%s unit %0d tdo %b, model %b", where, u, tdo[u], model_tdo()));
      end
    end
  endtask

  always @(posedge tck) begin
    #(PERIOD / 4);
    compare_outputs("clock");
  end

  // reset watch: every output known 0 whenever RST_N is low
  task automatic check_reset_outputs(string where);
    for (int u = 0; u < UNITS; u++) begin
      logic [4:0] outputs;
      outputs = {sel_vbg[u], sel_ptat[u], sel_vout[u], sel_force[u], tdo[u]};
      for (int k = 0; k < 5; k++) begin
        if (outputs[k] !== 1'b0) begin
          reset_unknown_outputs++;
          report($sformatf("%s unit %0d outputs %b (selects, tdo), not 0", where, u, outputs));
        end
      end
    end
  endtask

  // every 10 ns, offset from the stimulus edges
  initial begin
    #7;
    forever begin
      if (rst_n === 1'b0) check_reset_outputs("reset sample");
      #10;
    end
  end

  // stimulus: one TCK cycle with TDI and TLD set at the falling edge
  task automatic cycle(input logic data, input logic load);
    @(negedge tck);
    tdi = data;
    tld = load;
    @(posedge tck);
  endtask

  task automatic shift_bits(input logic [31:0] bits, input int count);
    for (int i = count - 1; i >= 0; i--) cycle(bits[i], 1'b0);
  endtask

  task automatic load();
    cycle(random_bit(), 1'b1);
  endtask

  task automatic send_frame(input logic [7:0] frame);
    shift_bits(frame, 8);
    load();
  endtask

  function automatic logic random_bit();
    return $random(seed) & 1;
  endfunction

  function automatic int random_below(int limit);
    return $unsigned($random(seed)) % limit;
  endfunction

  // RST_N pulse placed at an offset from the rising edge, held for some cycles
  task automatic reset_pulse(input real offset, input int cycles);
    @(posedge tck);
    #(offset);
    rst_n = 1'b0;
    #1;
    check_reset_outputs("reset asserted");
    repeat (cycles) cycle(random_bit(), random_bit());
    @(negedge tck);
    #10;
    rst_n = 1'b1;
    #1;
    check_reset_outputs("reset released");
  endtask

  // TDO must show the bit presented 8 shift clocks earlier
  task automatic check_tdo_stream(input int length);
    logic presented[$];
    for (int i = 0; i < length; i++) begin
      @(negedge tck);
      for (int u = 0; u < UNITS && i >= 8; u++) begin
        comparisons++;
        if (tdo[u] !== presented[i-8]) begin
          failures++;
          report($sformatf("tdo stream bit %0d unit %0d reads %b", i, u, tdo[u]));
        end
      end
      tdi = random_bit();
      tld = 1'b0;
      presented.push_back(tdi);
      @(posedge tck);
    end
  endtask

  int select_frames = 0;

`ifndef TAC_GATES
  // Flops that wake up at random with RST_N high: every state of the key and select flops of a
  // unit that has no clock, counted where a pin is set. The register table allows 4 of 256.
  int select_states = 0;
  logic powerup_tdo;
  logic [3:0] powerup_selects;
  misabref_tac powerup_dut (
      .tck      (1'b0),
      .tdi      (1'b0),
      .tld      (1'b0),
      .rst_n    (1'b1),
      .tdo      (powerup_tdo),
      .sel_vbg  (powerup_selects[3]),
      .sel_ptat (powerup_selects[2]),
      .sel_vout (powerup_selects[1]),
      .sel_force(powerup_selects[0])
  );

  task automatic count_powerup_states();
    for (int state = 0; state < 256; state++) begin
      powerup_dut.key = state[7:4];
      powerup_dut.selects = state[3:0];
      #1;
      if ($isunknown(powerup_selects)) failures++;
      else if (powerup_selects != 4'b0000) select_states++;
      if ($countones(powerup_selects) > 1) failures++;
    end
    $display("power-up: %0d of 256 key and select states set a select", select_states);
    if (select_states != 4) failures++;
  endtask
`endif

  initial begin
`ifdef TAC_GATES
    $display("netlist run: generic gates, flops with random clock-to-Q, no presets");
`else
    $display("RTL run: flops preset at random, the last unit left unknown");
`endif

    // power-up: 20 us with RST_N low and no TCK while the inputs wander
    repeat (100) begin
      #200;
      tdi = random_bit();
      tld = random_bit();
    end
    tdi = 1'b0;
    tld = 1'b0;

    // the tester starts TCK while RST_N is still low, then releases it
    clock_on = 1'b1;
    repeat (4) cycle(random_bit(), random_bit());
    check_reset_outputs("clocked reset");
    @(negedge tck);
    #10;
    rst_n = 1'b1;

    // every mode with the key, then with the reserved bit set
    for (int mode = 0; mode < 8; mode++) send_frame({4'b1010, 1'b0, 3'(mode)});
    for (int mode = 0; mode < 8; mode++) send_frame({4'b1010, 1'b1, 3'(mode)});

    // loads that change several frame bits at once, each several times
    repeat (8) begin
      send_frame(8'hA5);
      send_frame(8'hA0);
      send_frame(8'hA1);
      send_frame(8'hA2);
      send_frame(8'hA3);
      send_frame(8'hA4);
      send_frame(8'hA7);
      send_frame(8'hA8);
      send_frame(8'hA4);
      send_frame(8'h2C);
      send_frame(8'hA1);
      send_frame(8'h5E);
    end

    // every wrong key with each test mode, each after a valid frame
    for (int key = 0; key < 16; key++) begin
      if (key == 4'b1010) continue;
      for (int mode = 1; mode <= 4; mode++) begin
        send_frame({4'b1010, 1'b0, 3'(mode)});
        send_frame({4'(key), 1'b0, 3'(mode)});
      end
    end

    // partial frames
    send_frame(8'hA3);
    for (int count = 1; count < 8; count++) begin
      shift_bits(32'h0000_0005, count);
      load();
    end
    reset_pulse(30, 1);
    shift_bits(32'h0000_0055, 7);
    load();

    // frames longer than 8 bits, the last 8 counting
    shift_bits(32'h0000_05A2, 12);
    load();
    shift_bits(32'hA4A4_A4A4, 32);
    load();
    shift_bits(32'h0000_01A1, 9);
    load();

    // back-to-back loads
    send_frame(8'hA2);
    load();
    load();
    shift_bits(32'h0000_00A4, 8);
    load();
    load();
    shift_bits(32'h0000_0001, 8);
    load();
    load();

    // reset in the middle of a shift, while TCK is high
    shift_bits(32'h0000_000A, 4);
    reset_pulse(30, 2);
    shift_bits(32'h0000_0003, 4);
    load();
    send_frame(8'hA4);

    // reset while TLD is high ahead of the load edge, then just after a load edge
    shift_bits(32'h0000_00A1, 8);
    @(negedge tck);
    tld = 1'b1;
    #40;
    rst_n = 1'b0;
    #1;
    check_reset_outputs("reset before load");
    @(posedge tck);
    #1;
    check_reset_outputs("load edge during reset");
    @(negedge tck);
    tld = 1'b0;
    #10;
    rst_n = 1'b1;
    shift_bits(32'h0000_00A3, 8);
    @(negedge tck);
    tld = 1'b1;
    @(posedge tck);
    #20;
    rst_n = 1'b0;
    #1;
    check_reset_outputs("reset after load");
    @(negedge tck);
    tld = 1'b0;
    #10;
    rst_n = 1'b1;

    // TDO over frames, after a reset so that the register starts known
    reset_pulse(60, 1);
    check_tdo_stream(64);
    send_frame(8'hA2);
    check_tdo_stream(24);

    // random frames
    for (int frame_index = 0; frame_index < RANDOM_FRAMES; frame_index++) begin
      logic [7:0] frame;
      int length;
      frame = $random(seed);
      if (random_below(2) == 0) frame[7:4] = 4'b1010;
      if (random_below(2) == 0) frame[3] = 1'b0;
      length = (random_below(4) == 0) ? 1 + random_below(12) : 8;
      if (length > 8) shift_bits($random(seed), length - 8);
      shift_bits(frame, (length < 8) ? length : 8);
      if (random_below(5) != 0) load();
      if (random_below(8) == 0) load();
      if (random_below(40) == 0) reset_pulse(5 + 5 * random_below(18), 1 + random_below(3));
    end

    // every frame, loaded
    for (int frame = 0; frame < 256; frame++) begin
      send_frame(8'(frame));
      #(PERIOD / 4);
      if (|{sel_vbg[0], sel_ptat[0], sel_vout[0], sel_force[0]}) select_frames++;
    end
    $display("decode: %0d of 256 frames set a select", select_frames);
    if (select_frames != 4) failures++;
`ifndef TAC_GATES
    count_powerup_states();
`endif

    reset_pulse(30, 1);
    repeat (2) @(posedge tck);
    #(PERIOD / 2);

    $display("compared %0d outputs", comparisons);
    $display("select changes outside a load or more than one a load: %0d", select_faults);
    $display("reset_unknown_outputs = %0d", reset_unknown_outputs);
    $display("failures = %0d", failures);
    $finish(0);
  end

  // stop a run that hangs
  initial begin
    #10ms;
    $display("bench did not finish");
    $fatal(1);
  end

endmodule
