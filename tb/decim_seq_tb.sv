// Sequencer testbench

`timescale 1ns / 1ps

module decim_seq_tb;

  localparam realtime ClockPeriod = 100.0 / 3.0;
  localparam int Periods = 60;
  localparam int WarmUpEdges = 6;
  localparam realtime MinimumGap = 0.2;
  localparam realtime MinimumMargin = 10.0;
  localparam realtime MaximumLag = 1.0;
  localparam realtime MaximumStart = 6.0;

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

  int failures = 0;
  real duty = 0.5;
  int duty_percent;
  string corner;

  task automatic fail(input string message);
    failures++;
    if (failures <= 50) $display("FAIL %0.3f ns: %s", $realtime, message);
  endtask

  // Clock
  initial begin
    if ($value$plusargs("duty=%d", duty_percent)) duty = duty_percent / 100.0;
    if (!$value$plusargs("corner=%s", corner)) corner = "tt";
    $display("seq bench: corner %s, duty %0.0f %%, %0d periods", corner, duty * 100.0, Periods);
    #10;
    forever begin
      clk = 1'b1;
      #(ClockPeriod * duty);
      clk = 1'b0;
      #(ClockPeriod * (1.0 - duty));
    end
  end

  // Expected schedule, from the copy rules alone
  function automatic int taps(input int branch);
    return branch == 2 ? 3 : 4;
  endfunction

  function automatic int copies(input int branch, input int tap);
    return branch == 0 ? tap + 1 : tap + 2;
  endfunction

  function automatic int first_copy(input int branch, input int tap);
    int index = 0;
    for (int earlier = 0; earlier < tap; earlier++) index += copies(branch, earlier);
    return index;
  endfunction

  function automatic int modulo(input int value, input int divisor);
    return ((value % divisor) + divisor) % divisor;
  endfunction

  function automatic logic [13:0] expect_track(input int branch, input int period);
    logic [13:0] result = '0;
    if (period < 0) return result;
    for (int tap = 0; tap < taps(branch); tap++)
      result[first_copy(branch, tap)+modulo(period + 1, copies(branch, tap))] = 1'b1;
    return result;
  endfunction

  function automatic logic [13:0] expect_dump(input int branch, input int period);
    logic [13:0] result = '0;
    if (period < 0) return result;
    for (int tap = 0; tap < taps(branch); tap++)
      result[first_copy(branch, tap)+modulo(period - tap, copies(branch, tap))] = 1'b1;
    return result;
  endfunction

  function automatic logic [13:0] copy_mask(input int branch, input int tap);
    return ((14'd1 << copies(branch, tap)) - 14'd1) << first_copy(branch, tap);
  endfunction

  function automatic logic [13:0] track_of(input int branch);
    case (branch)
      0: return {4'b0, trk0};
      1: return trk1;
      default: return {5'b0, trk2};
    endcase
  endfunction

  function automatic logic [13:0] dump_of(input int branch);
    case (branch)
      0: return {4'b0, dmp0};
      1: return dmp1;
      default: return {5'b0, dmp2};
    endcase
  endfunction

  // Clock frame, learned from the first clk_adc rise
  int edge_count = 0;
  int frame = -1;
  int start_period = 1 << 30;
  int epoch = 0;
  realtime rise_time = 0.0;
  realtime fall_time = 0.0;
  bit monitoring = 1'b0;
  int scheduled_periods = 0;

  function automatic int slot_of(input int edge_index);
    return modulo(edge_index - frame, 3);
  endfunction

  function automatic int period_of(input int edge_index);
    return (edge_index - frame - slot_of(edge_index)) / 3;
  endfunction

  function automatic int schedule_period(input int edge_index);
    return rst_n === 1'b1 ? period_of(edge_index) - start_period : -1;
  endfunction

  function automatic bit checking();
    return frame >= 0 && edge_count > WarmUpEdges;
  endfunction

  // Branch sampled by an edge of each slot, and its track slot
  function automatic int sampled_branch(input int slot);
    return modulo(3 - slot, 3);
  endfunction

  function automatic int track_slot(input int branch);
    return 2 - branch;
  endfunction

  // Check the track sets at each sampling edge
  always @(posedge clk) begin
    if (checking()) begin
      int now_edge, branch, period;
      bit set_on, wanted;
      logic [13:0] tap_copies;
      now_edge = edge_count + 1;
      branch = sampled_branch(slot_of(now_edge));
      period = schedule_period(now_edge - 1);
      for (int other = 0; other < 3; other++) begin
        set_on = trk_e[other] === 1'b1 && track_of(other) !== '0;
        wanted = other == branch && period >= 0;
        if (set_on != wanted)
          fail($sformatf("branch %0d track set %s at the edge of slot %0d", other,
                         set_on ? "high" : "low", slot_of(now_edge)));
      end
      if (period >= 0)
        for (int tap = 0; tap < taps(branch); tap++) begin
          tap_copies = track_of(branch) & copy_mask(branch, tap);
          if (!$onehot(tap_copies))
            fail($sformatf("branch %0d tap %0d does not track exactly one copy", branch, tap));
        end
    end
    edge_count++;
    rise_time = $realtime;
    monitoring = checking();
    if (checking()) fork
      check_levels(1'b1);
    join_none
  end

  always @(negedge clk) begin
    fall_time = $realtime;
    if (checking()) fork
      check_levels(1'b0);
    join_none
  end

  // Check phase levels in the middle of each half clock
  task automatic check_levels(input bit high_half);
    int slot;
    int period;
    bit released;
    #((high_half ? duty : 1.0 - duty) * ClockPeriod / 2.0);
    slot = slot_of(edge_count);
    period = schedule_period(edge_count);
    for (int branch = 0; branch < 3; branch++)
      if (trk_e[branch] !== (track_slot(branch) == slot) || trk_l[branch] !== trk_e[branch])
        fail($sformatf("branch %0d track phase wrong in slot %0d", branch, slot));
    if (pa_e !== (slot == 0 || (slot == 1 && high_half)) || pa_l !== pa_e)
      fail($sformatf("phase A wrong in slot %0d", slot));
    if (pb_e !== (slot == 2 || (slot == 1 && !high_half)) || pb_l !== pb_e)
      fail($sformatf("phase B wrong in slot %0d", slot));
    if (clk_adc !== (slot == 0)) fail($sformatf("clk_adc wrong in slot %0d", slot));
    released = period > 0 || (period == 0 && slot >= 1);
    if (rec_rst !== !released) fail($sformatf("rec_rst wrong in slot %0d of period %0d", slot, period));
  endtask

  // Track phase start, end and enables
  logic [13:0] track_expected[3];
  int track_epoch[3];

  for (genvar k = 0; k < 3; k++) begin : g_track
    always @(posedge trk_e[k])
      if (checking()) begin
        int period;
        period = schedule_period(edge_count);
        if (slot_of(edge_count) != track_slot(k) || $realtime - rise_time > MaximumStart)
          fail($sformatf("branch %0d track phase starts %0.3f ns after the edge of slot %0d", k,
                         $realtime - rise_time, slot_of(edge_count)));
        track_expected[k] = expect_track(k, period);
        track_epoch[k] = epoch;
        if (track_of(k) !== track_expected[k])
          fail($sformatf("trk%0d is %b, expected %b in period %0d", k, track_of(k), track_expected[k], period));
      end

    always @(negedge trk_e[k])
      if (checking() && rst_n === 1'b1 && track_epoch[k] == epoch) begin
        if (slot_of(edge_count) != modulo(track_slot(k) + 1, 3) || $realtime - rise_time > MaximumLag)
          fail($sformatf("branch %0d samples %0.3f ns after the edge of slot %0d", k,
                         $realtime - rise_time, slot_of(edge_count)));
        if (track_of(k) !== track_expected[k])
          fail($sformatf("trk%0d is %b at the sampling edge, expected %b", k, track_of(k), track_expected[k]));
      end
  end

  // Phase A start, end and enables
  always @(posedge pa_e)
    if (checking()) begin
      int period;
      period = schedule_period(edge_count);
      if (slot_of(edge_count) != 0 || $realtime - rise_time > MaximumStart)
        fail($sformatf("phase A starts %0.3f ns after the edge of slot %0d", $realtime - rise_time,
                       slot_of(edge_count)));
      if (period >= 0) scheduled_periods++;
      for (int branch = 0; branch < 3; branch++)
        if (dump_of(branch) !== expect_dump(branch, period))
          fail($sformatf("dmp%0d is %b, expected %b in period %0d", branch, dump_of(branch),
                         expect_dump(branch, period), period));
      if (d2a_trk !== (period >= 0 && period % 2 == 0) || d2b_trk !== (period >= 0 && period % 2 == 1))
        fail($sformatf("d2a_trk %b d2b_trk %b wrong in period %0d", d2a_trk, d2b_trk, period));
    end

  always @(negedge pa_e)
    if (checking())
      if (slot_of(edge_count) != 1 || clk !== 1'b0 || $realtime - fall_time > MaximumLag)
        fail($sformatf("phase A ends %0.3f ns after the falling edge", $realtime - fall_time));

  // Phase B start, end and enables
  always @(posedge pb_e)
    if (checking()) begin
      int period;
      period = schedule_period(edge_count);
      if (slot_of(edge_count) != 1 || clk !== 1'b0 || $realtime - fall_time > MaximumStart)
        fail($sformatf("phase B starts %0.3f ns after the falling edge", $realtime - fall_time));
      if (d2a_dmp !== (period >= 0 && period % 2 == 1) || d2b_dmp !== (period >= 0 && period % 2 == 0))
        fail($sformatf("d2a_dmp %b d2b_dmp %b wrong in period %0d", d2a_dmp, d2b_dmp, period));
    end

  always @(negedge pb_e)
    if (checking())
      if (slot_of(edge_count) != 0 || $realtime - rise_time > MaximumLag)
        fail($sformatf("phase B ends %0.3f ns after the edge of slot %0d", $realtime - rise_time,
                       slot_of(edge_count)));

  // ADC clock edges
  always @(posedge clk_adc) begin
    if (frame < 0) begin
      frame = modulo(edge_count, 3);
      $display("seq bench: frame found at rising edge %0d", edge_count);
    end else if (checking() && (slot_of(edge_count) != 0 || $realtime - rise_time > MaximumLag)) begin
      fail($sformatf("clk_adc rises %0.3f ns after the edge of slot %0d", $realtime - rise_time,
                     slot_of(edge_count)));
    end
  end

  always @(negedge clk_adc)
    if (checking() && (slot_of(edge_count) != 1 || $realtime - rise_time > MaximumLag))
      fail($sformatf("clk_adc falls %0.3f ns after the edge of slot %0d", $realtime - rise_time,
                     slot_of(edge_count)));

  // Recursion reset release inside phase A of period 0
  always @(negedge rec_rst)
    if (checking() && (schedule_period(edge_count) != 0 || slot_of(edge_count) != 1 || pa_e !== 1'b1))
      fail($sformatf("rec_rst falls in slot %0d of period %0d", slot_of(edge_count),
                     schedule_period(edge_count)));

  // Overlaps that must never happen
  logic [2:0] track_on;
  logic pa_on, pb_on;
  logic track_overlap, copy_conflict, transfer_overlap;

  assign track_on = trk_e | trk_l;
  assign pa_on = pa_e | pa_l;
  assign pb_on = pb_e | pb_l;
  assign track_overlap = $countones(track_on) > 1 || (track_on[0] && pa_on);
  assign transfer_overlap = pa_on && pb_on;
  assign copy_conflict = pa_on && ((track_on[0] && |(trk0 & dmp0)) ||
                                   (track_on[1] && |(trk1 & dmp1)) ||
                                   (track_on[2] && |(trk2 & dmp2)));

  always @(posedge track_overlap) if (checking()) fail("track phases overlap");
  always @(posedge transfer_overlap) if (checking()) fail("phases A and B overlap");
  always @(posedge copy_conflict) if (checking()) fail("a copy tracks and dumps at once");

  // Non-overlap gaps and early-to-late delays

  seq_gap_monitor #("track 1 to track 0", MinimumGap) gap_track_1_0 (trk_l[1], trk_e[0], monitoring);
  seq_gap_monitor #("track 0 to track 2", MinimumGap) gap_track_0_2 (trk_l[0], trk_e[2], monitoring);
  seq_gap_monitor #("track 2 to track 1", MinimumGap) gap_track_2_1 (trk_l[2], trk_e[1], monitoring);
  seq_gap_monitor #("track 0 to phase A", MinimumGap) gap_track_0_a (trk_l[0], pa_e, monitoring);
  seq_gap_monitor #("phase B to phase A", MinimumGap) gap_b_a (pb_l, pa_e, monitoring);
  seq_gap_monitor #("phase A to phase B", MinimumGap) gap_a_b (pa_l, pb_e, monitoring);
  seq_gap_monitor #("trk_e0 to trk_l0", MinimumGap) late_track_0 (trk_e[0], ~trk_l[0], monitoring);
  seq_gap_monitor #("trk_e1 to trk_l1", MinimumGap) late_track_1 (trk_e[1], ~trk_l[1], monitoring);
  seq_gap_monitor #("trk_e2 to trk_l2", MinimumGap) late_track_2 (trk_e[2], ~trk_l[2], monitoring);
  seq_gap_monitor #("pa_e to pa_l", MinimumGap) late_a (pa_e, ~pa_l, monitoring);
  seq_gap_monitor #("pb_e to pb_l", MinimumGap) late_b (pb_e, ~pb_l, monitoring);

  // Enable changes against their own phases
  seq_enable_monitor #("trk0", 10, MinimumMargin) hold_trk0 (trk0, track_on[0], rst_n, monitoring);
  seq_enable_monitor #("trk1", 14, MinimumMargin) hold_trk1 (trk1, track_on[1], rst_n, monitoring);
  seq_enable_monitor #("trk2", 9, MinimumMargin) hold_trk2 (trk2, track_on[2], rst_n, monitoring);
  seq_enable_monitor #("dmp0", 10, MinimumMargin) hold_dmp0 (dmp0, pa_on, rst_n, monitoring);
  seq_enable_monitor #("dmp1", 14, MinimumMargin) hold_dmp1 (dmp1, pa_on, rst_n, monitoring);
  seq_enable_monitor #("dmp2", 9, MinimumMargin) hold_dmp2 (dmp2, pa_on, rst_n, monitoring);
  seq_enable_monitor #("d2_trk", 2, MinimumMargin) hold_d2_trk ({d2a_trk, d2b_trk}, pa_on, rst_n, monitoring);
  seq_enable_monitor #("d2_dmp", 2, MinimumMargin) hold_d2_dmp ({d2a_dmp, d2b_dmp}, pb_on, rst_n, monitoring);

  // Reset bookkeeping
  always @(negedge rst_n) begin
    epoch++;
    start_period = 1 << 30;
    #0.001;
    if ({trk0, trk1, trk2, dmp0, dmp1, dmp2, d2a_trk, d2a_dmp, d2b_trk, d2b_dmp} !== '0 || rec_rst !== 1'b1)
      fail("enables not cleared by rst_n");
  end

  always @(posedge rst_n) begin
    int start_edge;
    start_edge = edge_count + 3;
    while (slot_of(start_edge) != 2) start_edge++;
    start_period = period_of(start_edge + 1);
    $display("seq bench: rst_n released at %0.3f ns, schedule starts at rising edge %0d", $realtime,
             start_edge + 1);
  end

  // Stimulus
  initial begin
    $display("seq bench: holding rst_n low");
    repeat (10) @(posedge clk);
    #7.0 rst_n = 1'b1;

    for (int period = 0; period < Periods / 2; period++) begin
      repeat (3) @(posedge clk);
      if (period % 10 == 9) $display("seq bench: %0d periods, failures so far %0d", period + 1, failures);
    end

    $display("seq bench: reset during phase A");
    @(posedge pa_e);
    #5.0 rst_n = 1'b0;
    repeat (4) @(posedge clk);
    #20.0 rst_n = 1'b1;

    for (int period = Periods / 2; period < Periods; period++) begin
      repeat (3) @(posedge clk);
      if (period % 10 == 9) $display("seq bench: %0d periods, failures so far %0d", period + 1, failures);
    end

    report();
    $finish;
  end

  task automatic report();
    int monitor_failures;
    if (frame < 0) fail("clk_adc never rose");
    if (scheduled_periods < Periods - 10)
      fail($sformatf("only %0d periods ran the schedule", scheduled_periods));
    $display("seq bench: %0d periods checked against the schedule", scheduled_periods);
    monitor_failures = gap_track_1_0.violations + gap_track_0_2.violations + gap_track_2_1.violations +
        gap_track_0_a.violations + gap_b_a.violations + gap_a_b.violations +
        late_track_0.violations + late_track_1.violations + late_track_2.violations +
        late_a.violations + late_b.violations +
        hold_trk0.violations + hold_trk1.violations + hold_trk2.violations +
        hold_dmp0.violations + hold_dmp1.violations + hold_dmp2.violations +
        hold_d2_trk.violations + hold_d2_dmp.violations;
    failures += monitor_failures;
    $display("seq bench: smallest gaps (ns): track 1 to 0 %0.3f, track 0 to 2 %0.3f, track 2 to 1 %0.3f",
             gap_track_1_0.smallest, gap_track_0_2.smallest, gap_track_2_1.smallest);
    $display("seq bench: smallest gaps (ns): track 0 to A %0.3f, B to A %0.3f, A to B %0.3f",
             gap_track_0_a.smallest, gap_b_a.smallest, gap_a_b.smallest);
    $display("seq bench: smallest early to late (ns): track %0.3f, A %0.3f, B %0.3f",
             min3(late_track_0.smallest, late_track_1.smallest, late_track_2.smallest), late_a.smallest,
             late_b.smallest);
    $display("seq bench: smallest enable margin %0.3f ns",
             min3(min3(hold_trk0.smallest, hold_trk1.smallest, hold_trk2.smallest),
                  min3(hold_dmp0.smallest, hold_dmp1.smallest, hold_dmp2.smallest),
                  min3(hold_d2_trk.smallest, hold_d2_dmp.smallest, 1.0e9)));
    $display("failures = %0d", failures);
  endtask

  function automatic realtime min3(input realtime a, input realtime b, input realtime c);
    realtime result = a;
    if (b < result) result = b;
    if (c < result) result = c;
    return result;
  endfunction

endmodule
