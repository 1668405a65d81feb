// Power-up testbench that counts unknown outputs of the mode decode.
`timescale 1ns / 1ps

module aw_modectl_reset_tb;

  localparam int POWER_UP = 20;    // ns the pin stays undriven
  localparam int SETTLE = 5;       // ns from an input change to a check
  localparam int CASES = 4;

  // Each instance powers up with its pin at the first value, then settles to
  // the second: x or z, then narrow or wide.
  localparam logic [CASES-1:0] START = 4'bzzxx;
  localparam logic [CASES-1:0] LEVEL = 4'b1010;

  logic mode [CASES];
  logic [3:0] outputs [CASES];
  int checks = 0;
  int unknown = 0;

  for (genvar i = 0; i < CASES; i++) begin : power_up
    aw_modectl dut (
      .mode   (mode[i]),
      .sel_w  (outputs[i][3]),
      .sel_wb (outputs[i][2]),
      .sel_n  (outputs[i][1]),
      .sel_nb (outputs[i][0])
    );
  end

  // CHECKS
  function automatic string name(input int bit_index);
    case (bit_index)
      3: return "sel_w";
      2: return "sel_wb";
      1: return "sel_n";
      default: return "sel_nb";
    endcase
  endfunction

  // Each bit is copied out first: Icarus 13 gives $isunknown of a bit-select
  // of an array word as 1 whatever its value.
  task automatic check(input string step);
    logic value;
    for (int i = 0; i < CASES; i++) begin
      for (int bit_index = 0; bit_index < 4; bit_index++) begin
        value = outputs[i][bit_index];
        checks++;
        if ($isunknown(value)) begin
          unknown++;
          $display("UNKNOWN %s at %0t: case %0d (start %b, level %b), %s is %b",
                   step, $time, i, START[i], LEVEL[i], name(bit_index), value);
        end
      end
    end
  endtask

  // SEQUENCE
  initial begin
    foreach (mode[i]) mode[i] = START[i];
    #POWER_UP;
    foreach (mode[i]) mode[i] = LEVEL[i];
    #SETTLE;
    check("settled");

    #100;
    check("held");
    foreach (mode[i]) mode[i] = ~mode[i];
    #SETTLE;
    check("first toggle");
    foreach (mode[i]) mode[i] = ~mode[i];
    #SETTLE;
    check("second toggle");
    #100;
    check("end");

    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
