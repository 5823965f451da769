// Decimator real-number model

`timescale 1ns / 1fs

module decim_model #(
    parameter realtime AdcDelay = 2.0
) (
    input  logic [2:0]  trk_e,
    input  logic [2:0]  trk_l,
    input  logic        pa_e,
    input  logic        pa_l,
    input  logic        pb_e,
    input  logic        pb_l,
    input  logic [9:0]  trk0,
    input  logic [13:0] trk1,
    input  logic [8:0]  trk2,
    input  logic [9:0]  dmp0,
    input  logic [13:0] dmp1,
    input  logic [8:0]  dmp2,
    input  logic        d2a_trk,
    input  logic        d2a_dmp,
    input  logic        d2b_trk,
    input  logic        d2b_dmp,
    input  logic        rec_rst,
    input  logic        clk_adc,
    input  logic [2:0]  trim,
    input  real         vinp,
    input  real         vinn,
    input  real         vinp_slope,
    input  real         vinn_slope,
    input  real         vcm,
    output real         vout,
    output real         held
);

  localparam int MaxPoints = 256;
  localparam real Range = 5.0;
  localparam int Iterations = 64;

  // Capacitors of each side, index 0 for p and 1 for n
  real num_cap[2][3][14];
  real fs_cap[2];
  real w_cap[2];
  real d0_cap[2];
  real e_cap[2];
  real trim_cap[2][3];
  real d2a_cap[2];
  real d2b_cap[2];
  real sum_node_cap[2];
  real rec_node_cap[2];
  real rec_out_cap[2];

  // OTA transfer, sorted by output
  real ota_in[MaxPoints];
  real ota_out[MaxPoints];
  int ota_count = 0;

  // Settling and tracking
  real sum_tau, sum_slew, sum_delay, rec_tau, rec_slew, rec_delay;
  real track_ohms[3][14];
  int track_size[3][14];

  // On-resistance of each switch size (s, m, l) against its level, sorted by level
  real ron_level[3][MaxPoints];
  real ron_ohms[3][MaxPoints];
  int ron_count[3] = '{0, 0, 0};

  function automatic int copies(input int branch);
    return branch == 0 ? 10 : branch == 1 ? 14 : 9;
  endfunction

  // Read the parameter file

  string params_path;

  bit seen_num[2][3][14];
  bit seen_track[3][14];
  bit seen_trim[2][3];
  bit seen_side[11][2];
  bit seen_sum, seen_rec;

  function automatic bit is_number(input string word);
    real value;
    string rest;
    if (word.len() == 0) return 1'b0;
    for (int i = 0; i < word.len(); i++)
      if (!((word[i] >= "0" && word[i] <= "9") || word[i] == "." || word[i] == "e" || word[i] == "E" ||
            word[i] == "+" || word[i] == "-"))
        return 1'b0;
    return $sscanf(word, "%f%s", value, rest) == 1;
  endfunction

  function automatic bit is_index(input string word);
    if (word.len() == 0) return 1'b0;
    for (int i = 0; i < word.len(); i++) if (word[i] < "0" || word[i] > "9") return 1'b0;
    return 1'b1;
  endfunction

  function automatic int size_of(input string word);
    return word == "s" ? 0 : word == "m" ? 1 : word == "l" ? 2 : -1;
  endfunction

  function automatic int side_of(input string word);
    return word == "p" ? 0 : word == "n" ? 1 : -1;
  endfunction

  function automatic int group_of(input string word);
    string names[9] = '{"fs", "w", "d0", "e", "d2a", "d2b", "sum_node", "rec_node", "rec_out"};
    for (int group = 0; group < 9; group++) if (word == names[group]) return group;
    return -1;
  endfunction

  task automatic set_group(input int group, input int side, input real value);
    case (group)
      0: fs_cap[side] = value;
      1: w_cap[side] = value;
      2: d0_cap[side] = value;
      3: e_cap[side] = value;
      4: d2a_cap[side] = value;
      5: d2b_cap[side] = value;
      6: sum_node_cap[side] = value;
      7: rec_node_cap[side] = value;
      default: rec_out_cap[side] = value;
    endcase
  endtask

  task automatic bad_line(input int number, input string line, input string reason);
    $fatal(1, "decim_model: %s line %0d: %s: %s", params_path, number, reason, line);
  endtask

  task automatic read_params();
    int fd, number, count, side, branch, copy, group;
    string line, text;
    string w0, w1, w2, w3, w4, w5, w6;
    real value, second, third;

    if (!$value$plusargs("params=%s", params_path)) $fatal(1, "decim_model: no +params=FILE given");
    fd = $fopen(params_path, "r");
    if (fd == 0) $fatal(1, "decim_model: cannot open %s", params_path);
    number = 0;
    while ($fgets(line, fd) > 0) begin
      number++;

      // Drop the comment and split the words
      text = line;
      for (int i = 0; i < line.len(); i++)
        if (line[i] == "#") begin
          if (i == 0) text = "";
          else text = line.substr(0, i - 1);
          break;
        end
      count = $sscanf(text, "%s %s %s %s %s %s %s", w0, w1, w2, w3, w4, w5, w6);
      if (count <= 0) continue;

      // Capacitors
      if (w0 == "cap" && w1 == "num") begin
        if (count != 6 || !is_index(w2) || !is_index(w3) || !is_number(w5))
          bad_line(number, line, "expected cap num BRANCH COPY SIDE FARADS");
        branch = w2.atoi();
        copy = w3.atoi();
        side = side_of(w4);
        if (branch > 2 || copy >= copies(branch) || side < 0) bad_line(number, line, "no such copy or side");
        if (seen_num[side][branch][copy]) bad_line(number, line, "given twice");
        value = w5.atoreal();
        if (value <= 0.0) bad_line(number, line, "capacitance must be positive");
        num_cap[side][branch][copy] = value;
        seen_num[side][branch][copy] = 1'b1;
      end else if (w0 == "cap" && w1 == "trim") begin
        if (count != 5 || !is_index(w2) || !is_number(w4))
          bad_line(number, line, "expected cap trim BIT SIDE FARADS");
        branch = w2.atoi();
        side = side_of(w3);
        if (branch > 2 || side < 0) bad_line(number, line, "no such trim bit or side");
        if (seen_trim[side][branch]) bad_line(number, line, "given twice");
        value = w4.atoreal();
        if (value <= 0.0) bad_line(number, line, "capacitance must be positive");
        trim_cap[side][branch] = value;
        seen_trim[side][branch] = 1'b1;
      end else if (w0 == "cap") begin
        group = group_of(w1);
        if (group < 0) bad_line(number, line, "unknown capacitor");
        side = side_of(w2);
        if (count != 4 || side < 0 || !is_number(w3)) bad_line(number, line, "expected cap GROUP SIDE FARADS");
        if (seen_side[group][side]) bad_line(number, line, "given twice");
        value = w3.atoreal();
        if (value < 0.0 || (value == 0.0 && group < 6)) bad_line(number, line, "capacitance out of range");
        set_group(group, side, value);
        seen_side[group][side] = 1'b1;

      // OTA transfer point
      end else if (w0 == "ota") begin
        if (count != 3 || !is_number(w1) || !is_number(w2))
          bad_line(number, line, "expected ota VIN_DIFF VOUT_DIFF");
        if (ota_count >= MaxPoints) bad_line(number, line, "too many OTA points");
        ota_in[ota_count] = w1.atoreal();
        ota_out[ota_count] = w2.atoreal();
        ota_count++;

      // Settling and tracking
      end else if (w0 == "settle") begin
        if (count != 5 || !is_number(w2) || !is_number(w3) || !is_number(w4))
          bad_line(number, line, "expected settle sum|rec TAU SLEW DELAY");
        value = w2.atoreal();
        second = w3.atoreal();
        third = w4.atoreal();
        if (value <= 0.0 || second <= 0.0) bad_line(number, line, "time constant and slew must be positive");
        if (third < -value || third > 10.0 * value) bad_line(number, line, "delay out of range");
        if (w1 == "sum" && !seen_sum) begin
          sum_tau = value;
          sum_slew = second;
          sum_delay = third;
          seen_sum = 1'b1;
        end else if (w1 == "rec" && !seen_rec) begin
          rec_tau = value;
          rec_slew = second;
          rec_delay = third;
          seen_rec = 1'b1;
        end else bad_line(number, line, "unknown or repeated loop");
      end else if (w0 == "track") begin
        if (count != 5 || !is_index(w1) || !is_index(w2) || !is_number(w3) || size_of(w4) < 0)
          bad_line(number, line, "expected track BRANCH COPY OHMS s|m|l");
        branch = w1.atoi();
        copy = w2.atoi();
        if (branch > 2 || copy >= copies(branch)) bad_line(number, line, "no such copy");
        if (seen_track[branch][copy]) bad_line(number, line, "given twice");
        value = w3.atoreal();
        if (value <= 0.0) bad_line(number, line, "resistance must be positive");
        track_ohms[branch][copy] = value;
        track_size[branch][copy] = size_of(w4);
        seen_track[branch][copy] = 1'b1;

      // Switch on-resistance point
      end else if (w0 == "ron") begin
        if (count != 4 || size_of(w1) < 0 || !is_number(w2) || !is_number(w3))
          bad_line(number, line, "expected ron s|m|l LEVEL OHMS");
        group = size_of(w1);
        if (ron_count[group] >= MaxPoints) bad_line(number, line, "too many resistance points");
        value = w3.atoreal();
        if (value <= 0.0) bad_line(number, line, "resistance must be positive");
        ron_level[group][ron_count[group]] = w2.atoreal();
        ron_ohms[group][ron_count[group]] = value;
        ron_count[group]++;
      end else begin
        bad_line(number, line, "unknown key");
      end
    end
    $fclose(fd);

    // Check that every entry is there
    for (int s = 0; s < 2; s++) begin
      for (int b = 0; b < 3; b++)
        for (int c = 0; c < copies(b); c++) begin
          if (!seen_num[s][b][c]) $fatal(1, "decim_model: %s has no cap num %0d %0d %s", params_path, b, c, s ? "n" : "p");
          if (s == 0 && !seen_track[b][c]) $fatal(1, "decim_model: %s has no track %0d %0d", params_path, b, c);
        end
      for (int b = 0; b < 3; b++)
        if (!seen_trim[s][b]) $fatal(1, "decim_model: %s has no cap trim %0d %s", params_path, b, s ? "n" : "p");
      for (int g = 0; g < 9; g++)
        if (!seen_side[g][s]) $fatal(1, "decim_model: %s lacks capacitor group %0d of side %s", params_path, g, s ? "n" : "p");
    end
    if (!seen_sum || !seen_rec) $fatal(1, "decim_model: %s lacks a settle sum or settle rec line", params_path);
    check_ota();
    check_ron();
    $display("decim_model: read %s, %0d OTA points", params_path, ota_count);
  endtask

  // Sort the OTA points by output and check the table
  task automatic check_ota();
    real swap;
    if (ota_count < 20) $fatal(1, "decim_model: %s has %0d OTA points, 20 needed", params_path, ota_count);
    for (int i = 1; i < ota_count; i++)
      for (int j = i; j > 0 && ota_out[j] < ota_out[j-1]; j--) begin
        swap = ota_out[j];
        ota_out[j] = ota_out[j-1];
        ota_out[j-1] = swap;
        swap = ota_in[j];
        ota_in[j] = ota_in[j-1];
        ota_in[j-1] = swap;
      end
    for (int i = 1; i < ota_count; i++)
      if (ota_out[i] <= ota_out[i-1] || ota_in[i] <= ota_in[i-1])
        $fatal(1, "decim_model: %s OTA table is not strictly rising at output %g V", params_path, ota_out[i]);
    if (ota_out[0] > -0.8 || ota_out[ota_count-1] < 0.8)
      $fatal(1, "decim_model: %s OTA table spans %g to %g V of output, -0.8 to 0.8 V needed", params_path,
             ota_out[0], ota_out[ota_count-1]);
  endtask

  // Sort each switch size's resistance points by level and check them
  task automatic check_ron();
    real swap;
    for (int size = 0; size < 3; size++) begin
      if (ron_count[size] < 2) $fatal(1, "decim_model: %s has %0d ron points for size %0d, 2 needed", params_path,
                                       ron_count[size], size);
      for (int i = 1; i < ron_count[size]; i++)
        for (int j = i; j > 0 && ron_level[size][j] < ron_level[size][j-1]; j--) begin
          swap = ron_level[size][j];
          ron_level[size][j] = ron_level[size][j-1];
          ron_level[size][j-1] = swap;
          swap = ron_ohms[size][j];
          ron_ohms[size][j] = ron_ohms[size][j-1];
          ron_ohms[size][j-1] = swap;
        end
      for (int i = 1; i < ron_count[size]; i++)
        if (ron_level[size][i] <= ron_level[size][i-1])
          $fatal(1, "decim_model: %s gives size %0d two resistances at %g V", params_path, size, ron_level[size][i]);
    end
  endtask

  // Return a switch's on-resistance at a level, held at the end values past the table
  function automatic real switch_ohms(input int size, input real level);
    int last;
    last = ron_count[size] - 1;
    if (level <= ron_level[size][0]) return ron_ohms[size][0];
    if (level >= ron_level[size][last]) return ron_ohms[size][last];
    for (int i = 1; i <= last; i++)
      if (level <= ron_level[size][i])
        return ron_ohms[size][i-1] + (ron_ohms[size][i] - ron_ohms[size][i-1]) * (level - ron_level[size][i-1])
            / (ron_level[size][i] - ron_level[size][i-1]);
    return ron_ohms[size][last];
  endfunction

  // Amplifier and settling

  // Return the differential input the table needs for an output, straight past its ends
  function automatic real ota_input(input real out);
    int low, high, middle;
    low = 0;
    high = ota_count - 1;
    while (high - low > 1) begin
      middle = (low + high) / 2;
      if (ota_out[middle] <= out) low = middle;
      else high = middle;
    end
    return ota_in[low] + (ota_in[high] - ota_in[low]) * (out - ota_out[low]) / (ota_out[high] - ota_out[low]);
  endfunction

  // Return the output v that balances an integrator. Each node side s holds charge[s] over
  // total[s] of capacitance, with feedback[s] to its output at +v/2 (p) or -v/2 (n), and
  // the OTA needs xs_n - xs_p = ota_input(v). The common mode is ideal.
  function automatic real balance(input real charge_p, input real charge_n, input real total_p,
                                  input real total_n, input real feedback_p, input real feedback_n);
    real low, high, middle, gap;
    low = -Range;
    high = Range;
    repeat (Iterations) begin
      middle = 0.5 * (low + high);
      gap = (charge_n - feedback_n * middle / 2.0) / total_n - (charge_p + feedback_p * middle / 2.0) / total_p
          - ota_input(middle);
      if (gap > 0.0) low = middle;
      else high = middle;
    end
    if (high >= Range || low <= -Range) $fatal(1, "decim_model: no balance within %g V at %0.3f ns", Range, $realtime);
    return 0.5 * (low + high);
  endfunction

  // Return the output of an OTA with its input shorted to its output (reset)
  function automatic real unity_output();
    real low, high, middle;
    low = -Range;
    high = Range;
    repeat (Iterations) begin
      middle = 0.5 * (low + high);
      if (middle + ota_input(middle) > 0.0) high = middle;
      else low = middle;
    end
    return 0.5 * (low + high);
  endfunction

  // Return a first-order step from start to target after elapsed seconds: it waits for
  // delay, slews at slew until the linear part is left, and then settles with tau. A
  // negative delay is a head start.
  function automatic real settled(input real start, input real target, input real elapsed, input real tau,
                                  input real slew, input real delay);
    real step, size, direction, slewing;
    step = target - start;
    size = step < 0.0 ? -step : step;
    direction = step < 0.0 ? -1.0 : 1.0;
    if (elapsed <= 0.0) return start;
    elapsed = elapsed - delay;
    if (elapsed <= 0.0) return start;
    if (size <= slew * tau) return target - step * $exp(-elapsed / tau);
    slewing = (size - slew * tau) / slew;
    if (elapsed < slewing) return start + direction * slew * elapsed;
    return target - direction * slew * tau * $exp(-(elapsed - slewing) / tau);
  endfunction

  // State

  // Sampled input of each copy (bottom plate less top plate) and what a dump leaves
  real sampled[2][3][14];
  real leftover[2][3][14];
  realtime track_start[3];
  real track_input[3][2];
  real track_slope[3][2];

  // Summing integrator
  real sum_reset, sum_charge[2], sum_total[2];
  real sum_start, sum_target;
  realtime sum_time;
  real w_end;

  // Recursion integrator
  real rec_reset, rec_charge[2], rec_total[2];
  real rec_start, rec_target;
  realtime rec_time;
  real w_charge[2], e_charge[2], d2a_charge[2], d2b_charge[2];

  function automatic real sum_output(input realtime now);
    return settled(sum_start, sum_target, (now - sum_time) * 1e-9, sum_tau, sum_slew, sum_delay);
  endfunction

  function automatic real rec_output(input realtime now);
    return settled(rec_start, rec_target, (now - rec_time) * 1e-9, rec_tau, rec_slew, rec_delay);
  endfunction

  function automatic real half(input int side, input real difference);
    return side == 0 ? difference / 2.0 : -difference / 2.0;
  endfunction

  function automatic logic [13:0] track_bits(input int branch);
    return branch == 0 ? {4'b0, trk0} : branch == 1 ? trk1 : {5'b0, trk2};
  endfunction

  function automatic logic [13:0] dump_bits(input int branch);
    return branch == 0 ? {4'b0, dmp0} : branch == 1 ? dmp1 : {5'b0, dmp2};
  endfunction

  function automatic real effective_e(input int side);
    real total = e_cap[side];
    for (int bit_index = 0; bit_index < 3; bit_index++) if (trim[bit_index] === 1'b1) total += trim_cap[side][bit_index];
    return total;
  endfunction

  // Set both integrators to their reset state
  task automatic reset_summing();
    sum_reset = unity_output();
    for (int s = 0; s < 2; s++) sum_charge[s] = sum_node_cap[s] * half(s, sum_reset);
    sum_start = sum_reset;
    sum_target = sum_reset;
    sum_time = $realtime;
  endtask

  task automatic reset_recursion();
    rec_reset = unity_output();
    for (int s = 0; s < 2; s++) rec_charge[s] = rec_node_cap[s] * half(s, rec_reset);
    rec_start = rec_reset;
    rec_target = rec_reset;
    rec_time = $realtime;
  endtask

  initial begin
    read_params();
    foreach (sampled[s, b, c]) begin
      sampled[s][b][c] = 0.0;
      leftover[s][b][c] = 0.0;
    end
    for (int s = 0; s < 2; s++) begin
      w_charge[s] = 0.0;
      e_charge[s] = 0.0;
      d2a_charge[s] = 0.0;
      d2b_charge[s] = 0.0;
    end
    reset_summing();
    reset_recursion();
    vout = rec_reset;
    held = rec_reset;
  end

  // Track phase of each branch. The testbench may update the input on the same edge, so
  // the input is read after the edge's active events.
  for (genvar k = 0; k < 3; k++) begin : g_track
    always @(posedge trk_e[k]) begin
      #0;
      track_start[k] = $realtime;
      track_input[k][0] = vinp - vcm;
      track_input[k][1] = vinn - vcm;
      track_slope[k][0] = vinp_slope;
      track_slope[k][1] = vinn_slope;
    end

    // Sample: s = x(T) - tau x'(T) + (s0 - x(t0) + tau x'(t0)) exp(-(T - t0) / tau),
    // exact for an input ramp through the switch and copy. Each side's time constant takes
    // the bottom-plate switch's resistance at that side's input level when the copy
    // samples, so a switch whose resistance moves with the level makes the lag distort.
    always @(negedge trk_e[k]) begin
      logic [13:0] enabled;
      real duration, tau, input_now[2], slope_now[2];
      #0;
      enabled = track_bits(k);
      duration = ($realtime - track_start[k]) * 1e-9;
      input_now[0] = vinp - vcm;
      input_now[1] = vinn - vcm;
      slope_now[0] = vinp_slope;
      slope_now[1] = vinn_slope;
      for (int c = 0; c < copies(k); c++)
        if (enabled[c] === 1'b1) begin
          for (int s = 0; s < 2; s++) begin
            tau = (track_ohms[k][c] + switch_ohms(track_size[k][c], vcm + input_now[s])) * num_cap[s][k][c];
            sampled[s][k][c] = input_now[s] - tau * slope_now[s]
                + (leftover[s][k][c] - track_input[k][s] + tau * track_slope[k][s]) * $exp(-duration / tau);
          end
        end
    end
  end

  // Phase A starts: dump the copies into the summing node, load the recursion output
  always @(posedge pa_e) begin
    real load, share;
    logic [13:0] enabled;

    // Summing: q = C_FS (xs - w) + sum of C (xs - 0) + C_sn xs, from the reset charge and -C s of each copy
    for (int s = 0; s < 2; s++) begin
      sum_total[s] = fs_cap[s] + sum_node_cap[s];
      for (int b = 0; b < 3; b++) begin
        enabled = dump_bits(b);
        for (int c = 0; c < copies(b); c++)
          if (enabled[c] === 1'b1) begin
            sum_charge[s] -= num_cap[s][b][c] * sampled[s][b][c];
            sum_total[s] += num_cap[s][b][c];
          end
      end
    end
    sum_start = sum_reset;
    sum_target = balance(sum_charge[0], sum_charge[1], sum_total[0], sum_total[1], fs_cap[0], fs_cap[1]);
    sum_time = $realtime;

    // Recursion hold: the empty C_E, trim units and tracking C_D2 share the output's charge
    // at once, then the loop recovers to the value its node charge sets
    if (rec_rst !== 1'b1) begin
      share = 0.0;
      for (int s = 0; s < 2; s++) begin
        load = e_cap[1-s] + trim_cap[1-s][0] + trim_cap[1-s][1] + trim_cap[1-s][2]
            + (d2a_trk === 1'b1 ? d2a_cap[1-s] : 0.0) + (d2b_trk === 1'b1 ? d2b_cap[1-s] : 0.0);
        share += 0.5 * rec_out_cap[s] / (rec_out_cap[s] + load);
      end
      for (int s = 0; s < 2; s++) rec_total[s] = d0_cap[s] + rec_node_cap[s];
      rec_start = rec_output($realtime) * share;
      rec_target = balance(rec_charge[0], rec_charge[1], rec_total[0], rec_total[1], d0_cap[0], d0_cap[1]);
      rec_time = $realtime;
    end
    vout = rec_output($realtime);
  end

  // Phase A ends: C_W samples w, C_E and the tracking C_D2 sample the opposite output,
  // and each dumped copy keeps the summing node's voltage
  always @(negedge pa_e) begin
    real y, xs;
    logic [13:0] enabled;
    w_end = sum_output($realtime);
    y = rec_output($realtime);
    for (int s = 0; s < 2; s++) begin
      w_charge[s] = -w_cap[s] * half(s, w_end);
      e_charge[s] = -effective_e(s) * half(1 - s, y);
      if (d2a_trk === 1'b1) d2a_charge[s] = -d2a_cap[s] * half(1 - s, y);
      if (d2b_trk === 1'b1) d2b_charge[s] = -d2b_cap[s] * half(1 - s, y);
      xs = (sum_charge[s] + fs_cap[s] * half(s, w_end)) / sum_total[s];
      for (int b = 0; b < 3; b++) begin
        enabled = dump_bits(b);
        for (int c = 0; c < copies(b); c++) if (enabled[c] === 1'b1) leftover[s][b][c] = -xs;
      end
    end
    vout = y;
  end

  // Phase B starts: reset C_FS, and dump C_W, C_E and one C_D2 copy into the recursion node,
  // q = C_D0 (xs - y) + (C_W + C_E + C_D2 + C_rn) xs
  always @(posedge pb_e) begin
    reset_summing();
    if (rec_rst !== 1'b1) begin
      for (int s = 0; s < 2; s++) begin
        rec_charge[s] += w_charge[s] + e_charge[s];
        rec_total[s] = d0_cap[s] + rec_node_cap[s] + w_cap[s] + effective_e(s);
        if (d2a_dmp === 1'b1) begin
          rec_charge[s] += d2a_charge[s];
          rec_total[s] += d2a_cap[s];
        end
        if (d2b_dmp === 1'b1) begin
          rec_charge[s] += d2b_charge[s];
          rec_total[s] += d2b_cap[s];
        end
      end
      rec_start = rec_output($realtime);
      rec_target = balance(rec_charge[0], rec_charge[1], rec_total[0], rec_total[1], d0_cap[0], d0_cap[1]);
      rec_time = $realtime;
    end
    vout = rec_output($realtime);
  end

  // Phase B ends: the dumped capacitors leave with the node's voltage, and C_D0 and the
  // node's own capacitance keep the rest of the charge through phase A
  always @(negedge pb_e) begin
    real y, xs;
    if (rec_rst !== 1'b1) begin
      y = rec_output($realtime);
      for (int s = 0; s < 2; s++) begin
        xs = (rec_charge[s] + d0_cap[s] * half(s, y)) / rec_total[s];
        rec_charge[s] = d0_cap[s] * (xs - half(s, y)) + rec_node_cap[s] * xs;
      end
      rec_start = y;
      rec_target = y;
      rec_time = $realtime;
    end
    vout = rec_output($realtime);
  end

  // Recursion reset: C_D0 shorted while rec_rst is high, and the summing output held at its
  // operating point until the release, so its transfer starts then
  always @(posedge rec_rst) begin
    reset_recursion();
    vout = rec_reset;
  end

  always @(negedge rec_rst) begin
    reset_recursion();
    sum_start = sum_reset;
    sum_time = $realtime;
  end

  // ADC sample
  always @(negedge clk_adc) begin
    #(AdcDelay);
    held = rec_output($realtime);
    vout = held;
  end

endmodule
