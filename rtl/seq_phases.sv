// Sequencer phase generator

`timescale 1ns / 1ps

module seq_phases (
    input  logic [2:0] trk_request,
    input  logic       pa_request,
    input  logic       pb_request,
    output logic [2:0] trk_e,
    output logic [2:0] trk_l,
    output logic       pa_e,
    output logic       pa_l,
    output logic       pb_e,
    output logic       pb_l
);

  // Non-overlapping track phases
  logic [2:0] trk_free;
  logic [2:0] trk_e_delayed;
  logic [2:0] trk_previous;

  assign trk_previous = {trk_l[0], trk_l[2], trk_l[1]};

  for (genvar k = 0; k < 3; k++) begin : g_track
    seq_dly gap (
        .a(~trk_previous[k]),
        .x(trk_free[k])
    );
    seq_dly late (
        .a(trk_e[k]),
        .x(trk_e_delayed[k])
    );
    assign trk_e[k] = trk_request[k] & trk_free[k];
    assign trk_l[k] = trk_e[k] | trk_e_delayed[k];
  end

  // Non-overlapping transfer phases
  logic pa_free, pa_e_delayed;
  logic pb_free, pb_e_delayed;

  seq_dly pa_gap (
      .a(~trk_l[0] & ~pb_l),
      .x(pa_free)
  );
  seq_dly pa_late (
      .a(pa_e),
      .x(pa_e_delayed)
  );
  assign pa_e = pa_request & pa_free;
  assign pa_l = pa_e | pa_e_delayed;

  seq_dly pb_gap (
      .a(~pa_l),
      .x(pb_free)
  );
  seq_dly pb_late (
      .a(pb_e),
      .x(pb_e_delayed)
  );
  assign pb_e = pb_request & pb_free;
  assign pb_l = pb_e | pb_e_delayed;

endmodule
