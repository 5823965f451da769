// Sequencer phase line driver

`timescale 1ns / 1ps

module seq_buf (
    input  logic a,
    output logic x
);

  // Keep this cell through synthesis with set_dont_touch, because it drives a phase line
  sky130_fd_sc_hd__buf_16 driver_cell (
      .A(a),
      .X(x)
  );

endmodule
