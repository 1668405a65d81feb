// Decode of the mode and gain pins into the gates of the analog switches.
module aw_modectl (
  input  logic mode,    // high selects wide mode
  input  logic gain1,   // gain code 00 12 dB, 01 6 dB, 1x 0 dB
  input  logic gain0,
  output logic sel_w,
  output logic sel_wb,
  output logic sel_n,
  output logic sel_nb,
  output logic sel_a,   // 6 dB segment
  output logic sel_b    // 12 dB segment
);

  assign sel_w  = mode;
  assign sel_wb = ~mode;
  assign sel_n  = ~mode;
  assign sel_nb = mode;

  assign sel_a = ~gain1 & gain0;
  assign sel_b = ~gain1 & ~gain0;

endmodule
