// Mode decode that drives the switch gates of the bias, the OTA and the capacitor bank.
module aw_modectl (
  input  logic mode,    // high selects wide mode
  output logic sel_w,
  output logic sel_wb,
  output logic sel_n,
  output logic sel_nb
);

  assign sel_w  = mode;
  assign sel_wb = ~mode;
  assign sel_n  = ~mode;
  assign sel_nb = mode;

endmodule
