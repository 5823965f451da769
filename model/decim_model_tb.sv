// Model run with tones

`timescale 1ns / 1fs

module decim_model_tb;

  localparam realtime ClockPeriod = 100.0 / 3.0;
  localparam realtime ResetRelease = 200.0;
  localparam realtime AdcDelay = 2.0;
  localparam realtime OutputPeriod = 100.0;
  localparam real Vcm = 0.9;
  localparam real Pi = 3.14159265358979323846;
  localparam int MaxTones = 64;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic [2:0] trk_e, trk_l;
  logic pa_e, pa_l, pb_e, pb_l;
  logic [9:0] trk0, dmp0;
  logic [13:0] trk1, dmp1;
  logic [8:0] trk2, dmp2;
  logic d2a_trk, d2a_dmp, d2b_trk, d2b_dmp;
  logic rec_rst, clk_adc;
  logic [2:0] trim = 3'd0;
  real vinp = Vcm, vinn = Vcm, vinp_slope = 0.0, vinn_slope = 0.0, vcm = Vcm;
  real vout, held;

  decim_seq sequencer (.*);
  decim_model #(.AdcDelay(AdcDelay)) model (.*);

  real frequency[MaxTones];
  real amplitude[MaxTones];
  int tone_count = 0;

  // Read the tones, one frequency and differential peak a line (frequency 0 is a level)
  task automatic read_tones(input string path);
    int fd, count;
    string line;
    real f, a;
    string rest;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "model bench: cannot open %s", path);
    while ($fgets(line, fd) > 0) begin
      if (line.len() == 0 || line[0] == "#" || line == "\n") continue;
      count = $sscanf(line, "%f %f %s", f, a, rest);
      if (count != 2 || f < 0.0 || tone_count >= MaxTones) $fatal(1, "model bench: bad tone line in %s: %s", path, line);
      frequency[tone_count] = f;
      amplitude[tone_count] = a;
      tone_count++;
    end
    $fclose(fd);
  endtask

  // Update the input and its slope at the present instant, from reset release on
  task automatic update_input();
    real value = 0.0, slope = 0.0, t, angle;
    t = ($realtime - ResetRelease) * 1e-9;
    if (t >= 0.0)
      for (int i = 0; i < tone_count; i++)
        if (frequency[i] == 0.0) value += amplitude[i];
        else begin
          angle = 2.0 * Pi * frequency[i] * t;
          value += amplitude[i] * $sin(angle);
          slope += amplitude[i] * 2.0 * Pi * frequency[i] * $cos(angle);
        end
    vinp = Vcm + value / 2.0;
    vinn = Vcm - value / 2.0;
    vinp_slope = slope / 2.0;
    vinn_slope = -slope / 2.0;
  endtask

  // Keep the input exact at every track edge, where the model reads it
  always @(trk_e) update_input();

  // Clock from 10 ns. Each edge is placed at its own absolute time, because delays of a
  // third of 100 ns would round and drift off the output rate.
  initial begin
    for (longint edge_index = 0;; edge_index++) begin
      #(10.0 + edge_index * ClockPeriod / 2.0 - $realtime);
      clk = edge_index % 2 == 0;
    end
  end

  // Run, and write one held sample per output period after the settle-in
  initial begin
    string tones_path, out_path;
    int code, settle_periods, periods, fd, written;
    realtime after;
    if (!$value$plusargs("tones=%s", tones_path)) $fatal(1, "model bench: no +tones=FILE");
    if (!$value$plusargs("out=%s", out_path)) $fatal(1, "model bench: no +out=FILE");
    if (!$value$plusargs("trim=%d", code) || code < 0 || code > 7) $fatal(1, "model bench: no +trim=0..7");
    if (!$value$plusargs("settle=%d", settle_periods) || settle_periods < 0) $fatal(1, "model bench: no +settle=PERIODS");
    if (!$value$plusargs("periods=%d", periods) || periods < 1) $fatal(1, "model bench: no +periods=COUNT");
    read_tones(tones_path);
    trim = code[2:0];
    fd = $fopen(out_path, "w");
    if (fd == 0) $fatal(1, "model bench: cannot write %s", out_path);
    $fdisplay(fd, "# Held samples written by the model bench (model/decim_model_tb.sv), trim code %0d", code);

    #(ResetRelease) rst_n = 1'b1;
    after = ResetRelease + settle_periods * OutputPeriod;
    written = 0;
    while (written < periods) begin
      @(negedge clk_adc);
      if ($realtime > after) begin
        #(AdcDelay + 0.1);
        $fdisplay(fd, "%.6e %.12e", ($realtime - 0.1) * 1e-9, held);
        written++;
      end
    end
    $fclose(fd);
    $display("model bench: %0d samples written to %s", written, out_path);
    $finish;
  end

endmodule
