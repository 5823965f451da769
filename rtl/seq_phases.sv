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

  // Phases before their line drivers
  logic [2:0] trk_e_gated, trk_l_gated;
  logic pa_e_gated, pa_l_gated, pb_e_gated, pb_l_gated;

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
    assign trk_e_gated[k] = trk_request[k] & trk_free[k];
    assign trk_l_gated[k] = trk_e[k] | trk_e_delayed[k];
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
  assign pa_e_gated = pa_request & pa_free;
  assign pa_l_gated = pa_e | pa_e_delayed;

  seq_dly pb_gap (
      .a(~pa_l),
      .x(pb_free)
  );
  seq_dly pb_late (
      .a(pb_e),
      .x(pb_e_delayed)
  );
  assign pb_e_gated = pb_request & pb_free;
  assign pb_l_gated = pb_e | pb_e_delayed;

  // Drive the phase lines. Each line reaches up to 40 switch drivers, about 1 pF, and
  // the gap and late logic read the driven lines, so every gap includes the drivers.
  for (genvar k = 0; k < 3; k++) begin : g_track_driver
    seq_buf early (
        .a(trk_e_gated[k]),
        .x(trk_e[k])
    );
    seq_buf late (
        .a(trk_l_gated[k]),
        .x(trk_l[k])
    );
  end

  seq_buf pa_e_driver (
      .a(pa_e_gated),
      .x(pa_e)
  );
  seq_buf pa_l_driver (
      .a(pa_l_gated),
      .x(pa_l)
  );
  seq_buf pb_e_driver (
      .a(pb_e_gated),
      .x(pb_e)
  );
  seq_buf pb_l_driver (
      .a(pb_l_gated),
      .x(pb_l)
  );

endmodule
