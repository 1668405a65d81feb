// Power-up testbench that counts unknown outputs of the mode and gain decode.
`timescale 1ns / 1ps

module aw_modectl_reset_tb;

  localparam int POWER_UP = 20;    // ns the pins stay undriven
  localparam int SETTLE = 5;       // ns from an input change to a check
  localparam int CASES = 8;
  localparam int OUTPUTS = 6;

  // Each instance powers up with its pins at the first values, then settles
  // to the second: x or z, then every mode with every gain code. Case i
  // takes its mode from bit i and its gain1 and gain0 from bits 2i+1 and 2i.
  localparam logic [CASES-1:0] START_MODE = 8'bzxzxxzzx;
  localparam logic [2*CASES-1:0] START_GAIN = 16'bxz_zx_zz_xx_xz_zx_zz_xx;
  localparam logic [CASES-1:0] LEVEL_MODE = 8'b10101010;
  localparam logic [2*CASES-1:0] LEVEL_GAIN = 16'b11_11_10_10_01_01_00_00;

  logic mode [CASES];
  logic [1:0] gain [CASES];
  logic [OUTPUTS-1:0] outputs [CASES];
  int checks = 0;
  int unknown = 0;

  for (genvar i = 0; i < CASES; i++) begin : power_up
    aw_modectl dut (
      .mode   (mode[i]),
      .gain1  (gain[i][1]),
      .gain0  (gain[i][0]),
      .sel_w  (outputs[i][5]),
      .sel_wb (outputs[i][4]),
      .sel_n  (outputs[i][3]),
      .sel_nb (outputs[i][2]),
      .sel_a  (outputs[i][1]),
      .sel_b  (outputs[i][0])
    );
  end

  // CHECKS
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

  // Each bit is copied out first: Icarus 13 gives $isunknown of a bit-select
  // of an array word as 1 whatever its value.
  task automatic check(input string step);
    logic value;
    for (int i = 0; i < CASES; i++) begin
      for (int bit_index = 0; bit_index < OUTPUTS; bit_index++) begin
        value = outputs[i][bit_index];
        checks++;
        if ($isunknown(value)) begin
          unknown++;
          $display("UNKNOWN %s at %0t: case %0d (start %b %b, level %b %b), %s is %b",
                   step, $time, i, START_MODE[i], START_GAIN[2*i +: 2],
                   LEVEL_MODE[i], LEVEL_GAIN[2*i +: 2], name(bit_index), value);
        end
      end
    end
  endtask

  // SEQUENCE
  initial begin
    for (int i = 0; i < CASES; i++) begin
      mode[i] = START_MODE[i];
      gain[i] = START_GAIN[2*i +: 2];
    end
    #POWER_UP;
    for (int i = 0; i < CASES; i++) begin
      mode[i] = LEVEL_MODE[i];
      gain[i] = LEVEL_GAIN[2*i +: 2];
    end
    #SETTLE;
    check("settled");

    #100;
    check("held");
    foreach (mode[i]) mode[i] = ~mode[i];
    foreach (gain[i]) gain[i] = ~gain[i];
    #SETTLE;
    check("first toggle");
    foreach (mode[i]) mode[i] = ~mode[i];
    foreach (gain[i]) gain[i] = ~gain[i];
    #SETTLE;
    check("second toggle");
    #100;
    check("end");

    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
