// Delay cell simulation model

`timescale 1ns / 1ps

module seq_dly (
    input  logic a,
    output logic x
);

  `include "seq_dly_delays.svh"

  realtime rise = DLY_TT_RISE_PS / 1000.0;
  realtime fall = DLY_TT_FALL_PS / 1000.0;
  string corner;

  // Pick the corner from +corner=ss, or from +corner_ss inside ngspice, which
  // rewrites any name=word in a .model line as a parameter expression
  initial begin
    if (!$value$plusargs("corner=%s", corner) && !$value$plusargs("corner_%s", corner)) corner = "tt";
    if (corner == "tt") begin
      rise = DLY_TT_RISE_PS / 1000.0;
      fall = DLY_TT_FALL_PS / 1000.0;
    end else if (corner == "ss") begin
      rise = DLY_SS_RISE_PS / 1000.0;
      fall = DLY_SS_FALL_PS / 1000.0;
    end else if (corner == "ff") begin
      rise = DLY_FF_RISE_PS / 1000.0;
      fall = DLY_FF_FALL_PS / 1000.0;
    end else begin
      $fatal(1, "seq_dly: unknown corner %s", corner);
    end
  end

  assign #(rise, fall) x = a;

endmodule
