// Decimator sequencer

`timescale 1ns / 1ps

module decim_seq (
    input  logic        clk,
    input  logic        rst_n,
    output logic [2:0]  trk_e,
    output logic [2:0]  trk_l,
    output logic        pa_e,
    output logic        pa_l,
    output logic        pb_e,
    output logic        pb_l,
    output logic [9:0]  trk0,
    output logic [13:0] trk1,
    output logic [8:0]  trk2,
    output logic [9:0]  dmp0,
    output logic [13:0] dmp1,
    output logic [8:0]  dmp2,
    output logic        d2a_trk,
    output logic        d2a_dmp,
    output logic        d2b_trk,
    output logic        d2b_dmp,
    output logic        rec_rst,
    output logic        clk_adc
);

  logic [2:0] trk_request;
  logic       pa_request;
  logic       pb_request;

  // Schedule, rings and registered enables
  seq_core core (
      .clk(clk),
      .rst_n(rst_n),
      .trk_request(trk_request),
      .pa_request(pa_request),
      .pb_request(pb_request),
      .trk0(trk0),
      .trk1(trk1),
      .trk2(trk2),
      .dmp0(dmp0),
      .dmp1(dmp1),
      .dmp2(dmp2),
      .d2a_trk(d2a_trk),
      .d2a_dmp(d2a_dmp),
      .d2b_trk(d2b_trk),
      .d2b_dmp(d2b_dmp),
      .rec_rst(rec_rst),
      .clk_adc(clk_adc)
  );

  // Non-overlapping and early and late phases
  seq_phases phases (
      .trk_request(trk_request),
      .pa_request(pa_request),
      .pb_request(pb_request),
      .trk_e(trk_e),
      .trk_l(trk_l),
      .pa_e(pa_e),
      .pa_l(pa_l),
      .pb_e(pb_e),
      .pb_l(pb_l)
  );

endmodule
