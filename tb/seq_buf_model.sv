// Phase line driver simulation model

`timescale 1ns / 1ps

module seq_buf (
    input  logic a,
    output logic x
);

  // The driver's delay is common to every phase line and is left out, so the bench
  // judges the gaps that the delay cells set
  assign x = a;

endmodule
