// Self-checking testbench of the mode decode against its reference model.
`timescale 1ns / 1ps

module aw_modectl_tb;

  localparam int SETTLE = 5;    // ns from an input change to a check

  logic mode;
  logic sel_w, sel_wb, sel_n, sel_nb;
  int moves [4];
  int checks = 0;
  int failures = 0;

  aw_modectl dut (
    .mode   (mode),
    .sel_w  (sel_w),
    .sel_wb (sel_wb),
    .sel_n  (sel_n),
    .sel_nb (sel_nb)
  );

  // REFERENCE MODEL
  // Bits in the order sel_w, sel_wb, sel_n, sel_nb. An unknown mode must not
  // look like either mode, so every output is then expected to be unknown.
  function automatic logic [3:0] decode(input logic level);
    case (level)
      1'b1:    return 4'b1001;
      1'b0:    return 4'b0110;
      default: return 4'bxxxx;
    endcase
  endfunction

  function automatic bit all_unknown(input logic [3:0] bits);
    foreach (bits[i])
      if (!$isunknown(bits[i])) return 0;
    return 1;
  endfunction

  // OUTPUT MOVES
  always @(sel_w)  moves[0]++;
  always @(sel_wb) moves[1]++;
  always @(sel_n)  moves[2]++;
  always @(sel_nb) moves[3]++;

  // CHECKS
  task automatic check(input string step);
    logic [3:0] seen, want;
    seen = {sel_w, sel_wb, sel_n, sel_nb};
    want = decode(mode);
    checks++;
    if ($isunknown(want) ? !all_unknown(seen) : seen !== want) begin
      failures++;
      $display("FAIL %s at %0t: mode %b gives %b, expected %b", step, $time, mode, seen, want);
    end
  endtask

  // Drives a new level, then checks the outputs and, between two known
  // levels, that each output moved exactly once (or not at all).
  task automatic drive(input logic level, input string step);
    logic previous;
    int want_moves;
    previous = mode;
    foreach (moves[i]) moves[i] = 0;
    mode = level;
    #SETTLE;
    check(step);
    if (!$isunknown(previous) && !$isunknown(level)) begin
      want_moves = (previous !== level);
      foreach (moves[i]) begin
        checks++;
        if (moves[i] != want_moves) begin
          failures++;
          $display("FAIL %s at %0t: output %0d moved %0d times, expected %0d",
                   step, $time, i, moves[i], want_moves);
        end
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
    #SETTLE;
    check("narrow after start");
    hold(4, "narrow held");

    drive(1'b1, "rising edge");
    hold(4, "wide held");
    drive(1'b1, "wide driven again");
    drive(1'b0, "falling edge");
    drive(1'b0, "narrow driven again");

    for (int i = 0; i < 32; i++) begin
      drive(~mode, "toggle");
      #(i % 4);
    end

    drive(1'bx, "mode unknown from narrow");
    drive(1'b1, "wide after unknown");
    drive(1'bz, "mode floating from wide");
    drive(1'b0, "narrow after floating");
    drive(1'bz, "mode floating from narrow");
    drive(1'b1, "wide after floating");
    drive(1'bx, "mode unknown from wide");
    drive(1'b0, "narrow after unknown");
    hold(2, "narrow held at end");

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
