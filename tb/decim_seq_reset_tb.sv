// Sequencer reset test

`timescale 1ns / 1ps

module decim_seq_reset_tb;

  localparam realtime ClockPeriod = 100.0 / 3.0;
  localparam realtime SampleStep = 0.5;
  localparam int ResetClocks = 10;
  localparam int Periods = 20;
  localparam int SettleClocks = 3;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic [2:0] trk_e, trk_l;
  logic pa_e, pa_l, pb_e, pb_l;
  logic [9:0] trk0, dmp0;
  logic [13:0] trk1, dmp1;
  logic [8:0] trk2, dmp2;
  logic d2a_trk, d2a_dmp, d2b_trk, d2b_dmp;
  logic rec_rst, clk_adc;

  decim_seq dut (.*);

  localparam int Width = 3 + 3 + 4 + 10 + 14 + 9 + 10 + 14 + 9 + 4 + 2;

  logic [Width-1:0] outputs;
  logic [Width-1:0] unknown = '0;
  int samples = 0;

  assign outputs = {trk_e, trk_l, pa_e, pa_l, pb_e, pb_l, trk0, trk1, trk2, dmp0, dmp1, dmp2,
                    d2a_trk, d2a_dmp, d2b_trk, d2b_dmp, rec_rst, clk_adc};

  // Clock
  initial begin
    #10;
    forever begin
      clk = 1'b1;
      #(ClockPeriod / 2.0);
      clk = 1'b0;
      #(ClockPeriod / 2.0);
    end
  end

  // Mark every output bit that is ever X or Z
  task automatic sample();
    for (int bit_index = 0; bit_index < Width; bit_index++)
      if ($isunknown(outputs[bit_index])) unknown[bit_index] = 1'b1;
    samples++;
  endtask

  // Release rst_n
  initial begin
    string corner;
    if (!$value$plusargs("corner=%s", corner)) corner = "tt";
    $display("reset test: corner %s, rst_n low for %0d clocks", corner, ResetClocks);
    repeat (ResetClocks) @(posedge clk);
    #7.0 rst_n = 1'b1;
    $display("reset test: rst_n released at %0.3f ns", $realtime);
  end

  // Sample from the third clock in reset, once the free-running slot ring has
  // left its power-up state, to the end
  initial begin
    repeat (SettleClocks) @(posedge clk);
    $display("reset test: sampling every %0.1f ns from %0.3f ns", SampleStep, $realtime);
    repeat (ResetClocks + 3 * Periods) begin
      repeat (int'(ClockPeriod / SampleStep)) begin
        sample();
        #(SampleStep);
      end
    end
    report();
    $finish;
  end

  function automatic string port_name(input int port);
    case (port)
      0: return "trk_e";
      1: return "trk_l";
      2: return "pa_e";
      3: return "pa_l";
      4: return "pb_e";
      5: return "pb_l";
      6: return "trk0";
      7: return "trk1";
      8: return "trk2";
      9: return "dmp0";
      10: return "dmp1";
      11: return "dmp2";
      12: return "d2a_trk";
      13: return "d2a_dmp";
      14: return "d2b_trk";
      15: return "d2b_dmp";
      16: return "rec_rst";
      default: return "clk_adc";
    endcase
  endfunction

  // Count unknown outputs, naming each port with one
  task automatic report();
    int count = 0;
    int low = Width;
    int widths[18] = '{3, 3, 1, 1, 1, 1, 10, 14, 9, 10, 14, 9, 1, 1, 1, 1, 1, 1};
    for (int port = 0; port < 18; port++) begin
      int port_unknown = 0;
      low -= widths[port];
      for (int bit_index = 0; bit_index < widths[port]; bit_index++)
        if (unknown[low+bit_index]) port_unknown++;
      if (port_unknown > 0) $display("reset test: %s has %0d unknown bits", port_name(port), port_unknown);
      count += port_unknown;
    end
    if (samples == 0) begin
      $display("reset test: no samples taken");
      count = Width;
    end
    $display("reset test: %0d samples of %0d output bits", samples, Width);
    $display("unknown_outputs = %0d", count);
  endtask

endmodule
