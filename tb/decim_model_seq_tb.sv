// Sequencer and model testbench

`timescale 1ns / 1fs

module decim_model_seq_tb;

  localparam realtime ClockPeriod = 100.0 / 3.0;
  localparam realtime ResetRelease = 200.0;
  localparam realtime AdcDelay = 2.0;
  localparam int Periods = 100;
  localparam real Pi = 3.14159265358979323846;
  localparam real Vcm = 0.9;

  // Stimulus: a passband and a stopband tone from mid-clock of edge 21, a level from
  // mid-clock of edge 150, so that no sample lies near a switch-on
  localparam realtime ToneStart = 10.0 + 21.5 * ClockPeriod;
  localparam realtime LevelStart = 10.0 + 150.5 * ClockPeriod;
  localparam real PassFrequency = 0.9e6;
  localparam real PassAmplitude = 0.15;
  localparam real StopFrequency = 25.0e6 / 3.0;
  localparam real StopAmplitude = 0.15;
  localparam real Level = 0.1;

  // Committed counts, tap 0 in the lowest byte
  localparam int Taps = 11;
  localparam logic [Taps*8-1:0] Numerator = {8'd2, 8'd4, 8'd7, 8'd10, 8'd14, 8'd16, 8'd17, 8'd14, 8'd9, 8'd4, 8'd1};
  localparam real Cfs = 90.0;
  localparam real Cw = 180.0;
  localparam real Cd0 = 128.0;
  localparam real Cd2 = 36.0;

  // Tolerance from the typical parameter file's error terms. Finite gain: 1/(A beta) of
  // 1/(775 x 0.461) in the summing node and 1/(775 x 0.249) in the recursion, with A the
  // table's large-signal gain at 0.4 V, 8.0e-3 in all. Hold recovery: e^(-35 ns / 5 ns)
  // of a 0.9 dip, 0.8e-3. Both on a 0.4 V output give 3.5 mV. Timing: the model samples
  // up to 1 ns after the nominal edge and tracks 1 ns behind, so 2 ns of the passband
  // tone's slope (0.15 V at 0.9 MHz, 1.7 mV at unity gain) and of the stopband tone's
  // (0.15 V at 8.33 MHz through -34 dB at most, 0.3 mV). Settling in phase B and tracking
  // leave under 1e-4 of a step. The sum, 5.5 mV, is doubled.
  localparam real PeakOutput = 0.4;
  localparam real GainError = 8.0e-3 + 0.8e-3;
  localparam real TimingError = 1.7e-3 + 0.3e-3;
  localparam real Factor = 2.0;
  localparam real Tolerance = Factor * (GainError * PeakOutput + TimingError);

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic [2:0] trk_e, trk_l;
  logic [2:0] trim;
  logic pa_e, pa_l, pb_e, pb_l;
  logic [9:0] trk0, dmp0;
  logic [13:0] trk1, dmp1;
  logic [8:0] trk2, dmp2;
  logic d2a_trk, d2a_dmp, d2b_trk, d2b_dmp;
  logic rec_rst, clk_adc;
  real vinp = Vcm, vinn = Vcm, vinp_slope = 0.0, vinn_slope = 0.0, vcm = Vcm;
  real vout, held;

  decim_seq sequencer (.*);
  decim_model #(.AdcDelay(AdcDelay)) model (.*);

  int failures = 0;
  int checked = 0;
  real largest = 0.0;
  int code;

  task automatic fail(input string message);
    failures++;
    if (failures <= 30) $display("FAIL %0.3f ns: %s", $realtime, message);
  endtask

  // Differential input and its slope at time t (ns)
  function automatic real signal(input realtime t);
    real value = 0.0, seconds;
    if (t >= ToneStart) begin
      seconds = (t - ToneStart) * 1e-9;
      value += PassAmplitude * $sin(2.0 * Pi * PassFrequency * seconds);
      value += StopAmplitude * $sin(2.0 * Pi * StopFrequency * seconds);
    end
    if (t >= LevelStart) value += Level;
    return value;
  endfunction

  function automatic real slope(input realtime t);
    real seconds;
    if (t < ToneStart) return 0.0;
    seconds = (t - ToneStart) * 1e-9;
    return 2.0 * Pi * (PassFrequency * PassAmplitude * $cos(2.0 * Pi * PassFrequency * seconds) +
                       StopFrequency * StopAmplitude * $cos(2.0 * Pi * StopFrequency * seconds));
  endfunction

  // Keep the model's input exact at every track edge
  always @(trk_e) begin
    vinp = Vcm + signal($realtime) / 2.0;
    vinn = Vcm - signal($realtime) / 2.0;
    vinp_slope = slope($realtime) / 2.0;
    vinn_slope = -slope($realtime) / 2.0;
  end

  // Clock from 10 ns, each edge at its own absolute time
  initial begin
    for (longint edge_index = 0;; edge_index++) begin
      #(10.0 + edge_index * ClockPeriod / 2.0 - $realtime);
      clk = edge_index % 2 == 0;
    end
  end

  // Input at the nominal instants, one per rising edge
  localparam int Edges = 4096;
  real x[Edges];
  int edge_count = 0;

  always @(posedge clk) begin
    if (edge_count < Edges) x[edge_count] = signal($realtime);
    edge_count++;
  end

  function automatic real sample(input int index);
    if (index >= Edges) $fatal(1, "model seq bench: edge %0d past the stored input", index);
    return index >= 0 ? x[index] : 0.0;
  endfunction

  // Ideal difference equation. Branch k and tap j hold x[3m-k] and dump it in phase A
  // of period m+j, so w[m] is the sum of q(3j+k) x[3(m-j)-k] over k and j, taken here as
  // q(i) x[3m-i]. The period starts on the edge where clk_adc rises and branch 0 samples.
  real w_ideal, y_ideal = 0.0, y_previous = 0.0, y_before = 0.0;
  real expected = 0.0;
  real d1, d2, g;
  bit started = 1'b0;

  always @(posedge clk_adc) begin
    int start_edge;
    start_edge = edge_count - 1;
    expected = y_ideal;
    w_ideal = 0.0;
    for (int i = 0; i < Taps; i++) w_ideal += Numerator[8*i+:8] / Cfs * sample(start_edge - i);
    y_before = y_previous;
    y_previous = y_ideal;
    y_ideal = g * w_ideal - d1 * y_previous - d2 * y_before;
    started = rst_n === 1'b1;
  end

  // Compare each held sample, which the ADC takes in phase A of the next period, with y[m]
  always @(negedge clk_adc)
    if (started) begin
      real error;
      #(AdcDelay + 0.1);
      error = held - expected;
      if (error < 0.0) error = -error;
      if (error > largest) largest = error;
      if (!(error <= Tolerance))
        fail($sformatf("held %0.6f V, difference equation %0.6f V", held, expected));
      checked++;
    end

  // Stimulus and report
  initial begin
    if (!$value$plusargs("trim=%d", code)) code = 2;
    trim = code[2:0];
    g = Cw / Cd0;
    d1 = (32.0 + 2.0 * code) / Cd0;
    d2 = Cd2 / Cd0;
    $display("model seq bench: trim code %0d, tolerance %0.2f mV, %0d periods", code, Tolerance * 1e3, Periods);
    #(ResetRelease) rst_n = 1'b1;
    repeat (Periods) @(posedge clk_adc);
    if (checked < Periods - 5) fail($sformatf("only %0d samples checked", checked));
    $display("model seq bench: %0d samples checked, largest difference %0.3f mV", checked, largest * 1e3);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
