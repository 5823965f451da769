// Sequencer delay cell

`timescale 1ns / 1ps

module seq_dly (
    input  logic a,
    output logic x
);

  // Keep this cell through synthesis with set_dont_touch, because it sets a non-overlap gap
  sky130_fd_sc_hd__dlygate4sd3_1 delay_cell (
      .A(a),
      .X(x)
  );

endmodule
