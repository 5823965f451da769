// Sequencer timing monitors

`timescale 1ns / 1ps

// Time from the fall of first to the next rise of second
module seq_gap_monitor #(
    parameter string   Name = "gap",
    parameter realtime MinimumGap = 0.2
) (
    input logic first,
    input logic second,
    input logic enable
);

  int      violations = 0;
  realtime smallest = 1.0e9;
  realtime last_fall = -1.0e9;

  always @(negedge first) last_fall = $realtime;

  always @(posedge second)
    if (enable) begin
      if (first !== 1'b0) begin
        violations++;
        $display("FAIL %0.3f ns: %s overlaps", $realtime, Name);
      end else begin
        if ($realtime - last_fall < smallest) smallest = $realtime - last_fall;
        if ($realtime - last_fall < MinimumGap) begin
          violations++;
          $display("FAIL %0.3f ns: %s gap %0.3f ns", $realtime, Name, $realtime - last_fall);
        end
      end
    end

endmodule

// An enable changes only while its phase is low, far from the phase edges
module seq_enable_monitor #(
    parameter string   Name = "enable",
    parameter int      Width = 1,
    parameter realtime MinimumMargin = 10.0
) (
    input logic [Width-1:0] value,
    input logic             phase,
    input logic             rst_n,
    input logic             enable
);

  int      violations = 0;
  realtime smallest = 1.0e9;
  realtime last_change = -1.0e9;
  realtime last_fall = -1.0e9;

  task automatic note(input realtime margin, input string what);
    if (margin < smallest) smallest = margin;
    if (margin < MinimumMargin) begin
      violations++;
      $display("FAIL %0.3f ns: %s %s %0.3f ns", $realtime, Name, what, margin);
    end
  endtask

  always @(value)
    if (enable && rst_n === 1'b1) begin
      if (phase !== 1'b0) begin
        violations++;
        $display("FAIL %0.3f ns: %s changed while its phase is high", $realtime, Name);
      end else begin
        note($realtime - last_fall, "changed after its phase fell by");
      end
      last_change = $realtime;
    end

  always @(posedge phase)
    if (enable && rst_n === 1'b1) note($realtime - last_change, "phase rose after a change by");

  always @(negedge phase) last_fall = $realtime;

endmodule
