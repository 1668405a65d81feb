// Self-checking testbench of the mode and gain decode against its reference model.
`timescale 1ns / 1ps

module aw_modectl_tb;

  localparam int SETTLE = 5;    // ns from an input change to a check
  localparam int OUTPUTS = 6;

  logic mode;
  logic [1:0] gain;             // gain1, gain0
  logic sel_w, sel_wb, sel_n, sel_nb, sel_a, sel_b;
  int moves [OUTPUTS];          // indexed like the bits of decode
  int checks = 0;
  int failures = 0;

  aw_modectl dut (
    .mode   (mode),
    .gain1  (gain[1]),
    .gain0  (gain[0]),
    .sel_w  (sel_w),
    .sel_wb (sel_wb),
    .sel_n  (sel_n),
    .sel_nb (sel_nb),
    .sel_a  (sel_a),
    .sel_b  (sel_b)
  );

  // REFERENCE MODEL
  // Bits in the order sel_w, sel_wb, sel_n, sel_nb, sel_a, sel_b. An unknown
  // mode must not look like either mode, so the four mode outputs are then
  // expected to be unknown. An unknown gain pin leaves known only the gain
  // outputs on which every code it could stand for agrees.
  function automatic logic [3:0] mode_decode(input logic level);
    case (level)
      1'b1:    return 4'b1001;
      1'b0:    return 4'b0110;
      default: return 4'bxxxx;
    endcase
  endfunction

  function automatic logic [1:0] gain_select(input bit [1:0] code);
    case (code)
      2'b00:   return 2'b01;    // 12 dB
      2'b01:   return 2'b10;    // 6 dB
      default: return 2'b00;    // 0 dB
    endcase
  endfunction

  function automatic logic [1:0] gain_decode(input logic [1:0] code);
    logic [1:0] result, selected;
    bit [1:0] candidate;
    bit first;
    first = 1;
    for (int value = 0; value < 4; value++) begin
      candidate = value;
      if ((!$isunknown(code[1]) && code[1] !== candidate[1]) ||
          (!$isunknown(code[0]) && code[0] !== candidate[0]))
        continue;
      selected = gain_select(candidate);
      if (first)
        result = selected;
      for (int i = 0; i < 2; i++)
        if (result[i] !== selected[i]) result[i] = 1'bx;
      first = 0;
    end
    return result;
  endfunction

  function automatic logic [OUTPUTS-1:0] decode(input logic level, input logic [1:0] code);
    return {mode_decode(level), gain_decode(code)};
  endfunction

  function automatic string name(input int bit_index);
    case (bit_index)
      5: return "sel_w";
      4: return "sel_wb";
      3: return "sel_n";
      2: return "sel_nb";
      1: return "sel_a";
      default: return "sel_b";
    endcase
  endfunction

  // OUTPUT MOVES
  always @(sel_w)  moves[5]++;
  always @(sel_wb) moves[4]++;
  always @(sel_n)  moves[3]++;
  always @(sel_nb) moves[2]++;
  always @(sel_a)  moves[1]++;
  always @(sel_b)  moves[0]++;

  // CHECKS
  task automatic check(input string step);
    logic [OUTPUTS-1:0] seen, want;
    bit wrong;
    seen = {sel_w, sel_wb, sel_n, sel_nb, sel_a, sel_b};
    want = decode(mode, gain);
    wrong = 0;
    for (int i = 0; i < OUTPUTS; i++)
      if ($isunknown(want[i]) ? !$isunknown(seen[i]) : seen[i] !== want[i]) wrong = 1;
    checks++;
    if (wrong) begin
      failures++;
      $display("FAIL %s at %0t: mode %b gain %b gives %b, expected %b",
               step, $time, mode, gain, seen, want);
    end
  endtask

  // Drives new pin levels and checks the outputs. When a single pin changes,
  // every output known before and after must move exactly once if its level
  // changed, and otherwise not at all. Two pins that change together can
  // pass an output through the level of an intermediate code, even in zero
  // delay, so only the final levels are checked then.
  task automatic drive(input logic level, input logic [1:0] code, input string step);
    logic [OUTPUTS-1:0] earlier, later;
    int changed_pins, want_moves;
    earlier = decode(mode, gain);
    changed_pins = (mode !== level) + (gain[1] !== code[1]) + (gain[0] !== code[0]);
    foreach (moves[i]) moves[i] = 0;
    mode = level;
    gain = code;
    #SETTLE;
    check(step);
    later = decode(mode, gain);
    if (changed_pins > 1) return;
    for (int i = 0; i < OUTPUTS; i++) begin
      if ($isunknown(earlier[i]) || $isunknown(later[i])) continue;
      want_moves = (earlier[i] !== later[i]);
      checks++;
      if (moves[i] != want_moves) begin
        failures++;
        $display("FAIL %s at %0t: %s moved %0d times, expected %0d",
                 step, $time, name(i), moves[i], want_moves);
      end
    end
  endtask

  task automatic hold(input int count, input string step);
    repeat (count) begin
      #20;
      check(step);
    end
  endtask

  // SEQUENCE
  initial begin
    mode = 1'b0;
    gain = 2'b00;
    #SETTLE;
    check("narrow after start");
    hold(4, "narrow held");

    // MODE EDGES
    drive(1'b1, gain, "rising edge");
    hold(4, "wide held");
    drive(1'b1, gain, "wide driven again");
    drive(1'b0, gain, "falling edge");
    drive(1'b0, gain, "narrow driven again");

    for (int i = 0; i < 32; i++) begin
      drive(~mode, gain, "toggle");
      #(i % 4);
    end

    drive(1'bx, gain, "mode unknown from narrow");
    drive(1'b1, gain, "wide after unknown");
    drive(1'bz, gain, "mode floating from wide");
    drive(1'b0, gain, "narrow after floating");
    drive(1'bz, gain, "mode floating from narrow");
    drive(1'b1, gain, "wide after floating");
    drive(1'bx, gain, "mode unknown from wide");
    drive(1'b0, gain, "narrow after unknown");

    // GAIN CODES
    // Every code follows every code, in each mode.
    for (int level = 0; level < 2; level++)
      for (int from = 0; from < 4; from++)
        for (int to = 0; to < 4; to++) begin
          drive(level, from, "gain code set");
          hold(1, "gain code held");
          drive(level, to, "gain code change");
        end

    // MODE EDGES AT EVERY GAIN CODE
    for (int code = 0; code < 4; code++) begin
      drive(1'b0, code, "narrow at a new gain code");
      drive(1'b1, code, "rising edge at a fixed gain code");
      drive(1'b0, code, "falling edge at a fixed gain code");
    end

    // UNKNOWN GAIN PINS
    drive(1'b0, 2'b00, "12 dB earlier unknown gain pins");
    drive(1'b0, 2'bx0, "gain1 unknown from 12 dB");
    drive(1'b0, 2'b01, "6 dB after unknown gain1");
    drive(1'b0, 2'b0x, "gain0 unknown from 6 dB");
    drive(1'b1, 2'b1x, "gain0 unknown at 0 dB");
    drive(1'b1, 2'bx1, "gain1 unknown with gain0 high");
    drive(1'b1, 2'b10, "0 dB after unknown gain1");
    drive(1'b1, 2'bzz, "gain pins floating from 0 dB");
    drive(1'b1, 2'b00, "12 dB after floating gain pins");
    drive(1'b0, 2'bz1, "gain1 floating with gain0 high");
    drive(1'bx, 2'bxx, "every pin unknown");
    drive(1'b0, 2'b00, "narrow 12 dB at end");
    hold(2, "narrow 12 dB held at end");

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
