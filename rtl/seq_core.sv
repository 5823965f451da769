// Sequencer schedule and enables

`timescale 1ns / 1ps

module seq_core (
    input  logic        clk,
    input  logic        rst_n,
    output logic [2:0]  trk_request,
    output logic        pa_request,
    output logic        pb_request,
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

  // Clock slot within the output period
  logic [2:0] slot;
  logic       second_half;

  // The slot ring has no reset, so the phases run while rst_n is low. Every state
  // outside the cycle, X at power-up included, goes to slot 0.
  always_ff @(posedge clk)
    case (slot)
      3'b001:  slot <= 3'b010;
      3'b010:  slot <= 3'b100;
      3'b100:  slot <= 3'b001;
      default: slot <= 3'b001;
    endcase

  // Mark the 50 ns to 83.3 ns half periods
  always_ff @(negedge clk) second_half <= slot[1];

  assign clk_adc = slot[0];

  // Phase requests
  assign trk_request[0] = slot[2];
  assign trk_request[1] = slot[1];
  assign trk_request[2] = slot[0];
  assign pa_request = ~slot[2] & ~second_half;
  assign pb_request = slot[2] | second_half;

  // Reset synchroniser
  logic [1:0] reset_sync;
  logic       ready;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= '0;
    else reset_sync <= {reset_sync[0], 1'b1};

  assign ready = reset_sync[1];

  // Schedule start at the first 66.7 ns edge after the synchroniser
  logic run;

  always_ff @(posedge clk or negedge ready)
    if (!ready) run <= 1'b0;
    else if (slot[1]) run <= 1'b1;

  // Copy rings of 1 to 5 stages, ring n at bits n(n-1)/2 and up
  logic [14:0] ring;
  logic [14:0] ring_next;
  logic [14:0] ring_reset;

  for (genvar n = 1; n <= 5; n++) begin : g_ring
    localparam int Base = n * (n - 1) / 2;
    for (genvar i = 0; i < n; i++) begin : g_stage
      assign ring_next[Base+(i+1)%n] = ring[Base+i];
      assign ring_reset[Base+i] = (i == n - 1);
    end
  end

  // Advance the rings at 66.7 ns. Each ring leaves reset holding period -1, so the
  // first load at 66.7 ns is for period 0.
  always_ff @(posedge clk or negedge ready)
    if (!ready) ring <= ring_reset;
    else if (slot[1]) ring <= ring_next;

  // Decode copies from the rings
  logic [9:0] trk0_next, dmp0_next;
  logic [13:0] trk1_next, dmp1_next;
  logic [8:0] trk2_next, dmp2_next;

  for (genvar j = 0; j < 4; j++) begin : g_branch0
    localparam int N = j + 1;
    localparam int Ring = N * (N - 1) / 2;
    localparam int Base = j * (j + 1) / 2;
    for (genvar c = 0; c < N; c++) begin : g_copy
      // Track copy (p + 1) mod N, loaded at 33.3 ns of period p
      assign trk0_next[Base+c] = ring[Ring+(c+N-1)%N];
      // Dump copy (p - j) mod N, loaded at 66.7 ns of period p - 1
      assign dmp0_next[Base+c] = ring[Ring+(c+j+N-1)%N];
    end
  end

  for (genvar j = 0; j < 4; j++) begin : g_branch1
    localparam int N = j + 2;
    localparam int Ring = N * (N - 1) / 2;
    localparam int Base = j * (j + 3) / 2;
    for (genvar c = 0; c < N; c++) begin : g_copy
      // Track copy (p + 1) mod N, loaded at 0 ns of period p
      assign trk1_next[Base+c] = ring[Ring+(c+N-1)%N];
      assign dmp1_next[Base+c] = ring[Ring+(c+j+N-1)%N];
    end
  end

  for (genvar j = 0; j < 3; j++) begin : g_branch2
    localparam int N = j + 2;
    localparam int Ring = N * (N - 1) / 2;
    localparam int Base = j * (j + 3) / 2;
    for (genvar c = 0; c < N; c++) begin : g_copy
      // Track copy (p + 1) mod N, loaded at 66.7 ns of period p - 1
      assign trk2_next[Base+c] = ring[Ring+(c+2*N-2)%N];
      assign dmp2_next[Base+c] = ring[Ring+(c+j+N-1)%N];
    end
  end

  // Register every enable on an edge far from its own phase. Decoding the rings
  // directly would race the start of phase A at the slow corner.

  // Load dump, branch-2 track and C_D2 track enables at 66.7 ns for the next period
  always_ff @(posedge clk or negedge ready)
    if (!ready) begin
      dmp0    <= '0;
      dmp1    <= '0;
      dmp2    <= '0;
      trk2    <= '0;
      d2a_trk <= 1'b0;
      d2b_trk <= 1'b0;
    end else if (slot[1]) begin
      dmp0    <= dmp0_next;
      dmp1    <= dmp1_next;
      dmp2    <= dmp2_next;
      trk2    <= trk2_next;
      d2a_trk <= ring[2];
      d2b_trk <= ring[1];
    end

  // Load branch-0 track and C_D2 dump enables at 33.3 ns
  always_ff @(posedge clk or negedge ready)
    if (!ready) begin
      trk0    <= '0;
      d2a_dmp <= 1'b0;
      d2b_dmp <= 1'b0;
    end else if (slot[0] && run) begin
      trk0    <= trk0_next;
      d2a_dmp <= ring[2];
      d2b_dmp <= ring[1];
    end

  // Load branch-1 track enables at 0 ns
  always_ff @(posedge clk or negedge ready)
    if (!ready) trk1 <= '0;
    else if (slot[2] && run) trk1 <= trk1_next;

  // Release the recursion reset at 33.3 ns of period 0, inside phase A
  always_ff @(posedge clk or negedge ready)
    if (!ready) rec_rst <= 1'b1;
    else if (slot[0] && run) rec_rst <= 1'b0;

endmodule
