// Scan sequencer testbench
`timescale 1ns/1ps

module seq_bench;

  localparam real CLOCK = 20.0;
  localparam real TRACK = 40.0;
  localparam real PERIOD = 100.0;
  localparam real SLACK = 0.0005;
  localparam real GAIN = 0.985;
  localparam real WINDOW = 0.030;
  localparam real FIRST_READ = 10.0;
  localparam real LAST_READ = 58.0;
  localparam real TIME_LIMIT = 5.0e6;
  localparam int STALL_EDGES = 5;

  // Checks
  localparam int ONE_SELECT = 0;
  localparam int SELECT_GAP = 1;
  localparam int SELECT_IN_HOLD = 2;
  localparam int TRACK_TIME = 3;
  localparam int SCAN_ORDER = 4;
  localparam int CHANNEL_REPORT = 5;
  localparam int HELD_VALUE = 6;
  localparam int STOPPED = 7;
  localparam int RESET_STATE = 8;
  localparam int KNOWN_OUTPUTS = 9;
  localparam int MASK_AT_BREAK = 10;
  localparam int CHECKS = 11;

  string check_name [CHECKS];
  int check_runs [CHECKS];
  int check_failures [CHECKS];
  int samples = 0;
  int tracks = 0;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic scan_en = 1'b0;
  logic [3:0] mask = 4'b0000;
  logic trk_req, valid;
  logic [3:0] sel;
  logic [1:0] ch_id;
  real pad0 = 0.42, pad1 = 0.61, pad2 = 1.07, pad3 = 1.38;
  real hold;
  real vdd = 0.0;

  amux_seq dut (
    .clk(clk), .rst_n(rst_n), .scan_en(scan_en), .mask(mask),
    .trk_req(trk_req), .sel(sel), .ch_id(ch_id), .valid(valid)
  );

  amux_model model (
    .pad0(pad0), .pad1(pad1), .pad2(pad2), .pad3(pad3),
    .trk_req(trk_req), .sel(sel), .hold(hold)
  );

  always #(CLOCK / 2) clk = ~clk;

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  function automatic real level(input int channel);
    case (channel)
      0: return pad0;
      1: return pad1;
      2: return pad2;
      default: return pad3;
    endcase
  endfunction

  // $isunknown misbehaves as an operand in Icarus 13
  function automatic bit known(input logic [7:0] bits);
    return (^bits) !== 1'bx;
  endfunction

  function automatic int channel_of(input logic [3:0] select);
    case (select)
      4'b0001: return 0;
      4'b0010: return 1;
      4'b0100: return 2;
      4'b1000: return 3;
      default: return -1;
    endcase
  endfunction

  // First listed channel after a given one, wrapping round to itself
  function automatic int next_listed(input int after, input logic [3:0] list);
    for (int step = 1; step <= 4; step++)
      if (list[(after + step) % 4]) return (after + step) % 4;
    return -1;
  endfunction

  task automatic check(input int id, input bit ok, input string message);
    check_runs[id]++;
    if (!ok) begin
      check_failures[id]++;
      $display("FAIL %s at %0.3f ns: %s", check_name[id], $realtime, message);
    end
  endtask

  // Read the supply from the model's parameters
  task automatic read_supply;
    string path, line, key;
    real value;
    int file;
    if (!$value$plusargs("amux_params=%s", path)) $fatal(1, "seq_bench: no +amux_params=PATH");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "seq_bench: cannot open %s", path);
    while ($fgets(line, file) > 0)
      if ($sscanf(line, "%s %f", key, value) == 2 && key == "vdd") vdd = value;
    $fclose(file);
    if (vdd <= 0.0) $fatal(1, "seq_bench: %s gives no vdd", path);
    $display("seq_bench: vdd %0.3f V from %s", vdd, path);
  endtask

  // State the checks share
  bit armed = 0;
  bit restart = 1;
  bit steady = 0;
  logic [3:0] seen_sel = 4'b0000;
  logic [3:0] last_select = 4'b0000;
  logic seen_trk = 1'b0;
  logic [15:0] masks_seen = '0;
  real rise_time = -1.0e9;
  real previous_rise = -1.0e9;
  real fall_time = -1.0e9;
  real change_time = -1.0e9;
  real zero_since = -1.0e9;
  int track_channel = -1;
  int last_reported = 0;
  int waiting = 0;
  int resets = 0;

  // Masks at the break and make edges
  // break_mask is the mask at the edge that ends the hold, which decides
  // whether the held select is kept; make_mask is the mask at the edge after
  // it, from which a dropped select's successor is chosen.
  int edges_since_fall = -1;
  logic [3:0] break_mask = 4'b0000, make_mask = 4'b0000;
  bit break_seen = 0, make_seen = 0;

  task automatic forget_scan;
    restart = 1;
    steady = 0;
    masks_seen = '0;
    last_reported = 0;
    waiting = 0;
    edges_since_fall = -1;
  endtask

  task automatic check_reset_state;
    check(RESET_STATE, {trk_req, sel, ch_id, valid} === 8'b0,
          $sformatf("outputs trk_req %b sel %b ch_id %b valid %b with rst_n asserted",
                    trk_req, sel, ch_id, valid));
  endtask

  // Watch every change of trk_req and sel
  // Judge each change 1 ps after it, once every output of that instant has
  // settled, so that a reset that drops trk_req and sel together is seen whole.
  real event_time;

  always begin
    @(sel or trk_req or rst_n);
    event_time = $realtime;
    #0.001;
    if (armed) watch_outputs(event_time);
  end

  task automatic watch_outputs(input real now);
    bit in_track;

    if (!rst_n) begin
      resets++;
      forget_scan();
      check_reset_state();
    end
    check(KNOWN_OUTPUTS, known({trk_req, sel}),
          $sformatf("trk_req %b sel %b", trk_req, sel));

    // Track start
    if (trk_req === 1'b1 && seen_trk === 1'b0) begin
      tracks++;
      rise_time = now;
      track_channel = channel_of(sel);
      check(SELECT_IN_HOLD, now - change_time >= CLOCK - SLACK,
            $sformatf("trk_req rose %0.3f ns after sel changed", now - change_time));
    end

    // Track end
    // Only rst_n may cut a track short; every other track lasts 40 ns, also
    // when scan_en drops or the mask empties during it.
    if (trk_req === 1'b0 && seen_trk === 1'b1) begin
      fall_time = now;
      if (!rst_n)
        check(TRACK_TIME, now - rise_time <= TRACK + SLACK,
              $sformatf("track of %0.3f ns cut by reset", now - rise_time));
      else
        check(TRACK_TIME, magnitude(now - rise_time - TRACK) <= SLACK,
              $sformatf("track of %0.3f ns with rst_n high", now - rise_time));
    end

    // Select changes
    if (sel !== seen_sel) begin
      check(ONE_SELECT, known(sel) && $countones(sel) <= 1, $sformatf("sel %b", sel));

      // rst_n clears sel and trk_req together, which the clock generator's latch covers
      in_track = trk_req === 1'b1 || seen_trk === 1'b1;
      if (rst_n === 1'b0 && sel === 4'b0000 && trk_req === 1'b0)
        ;
      else if (in_track)
        check(SELECT_IN_HOLD, 0, $sformatf("sel %b to %b while trk_req is high", seen_sel, sel));
      else
        check(SELECT_IN_HOLD, now - fall_time >= CLOCK - SLACK,
              $sformatf("sel %b to %b %0.3f ns after trk_req fell", seen_sel, sel,
                        now - fall_time));

      if (sel !== 4'b0000) begin
        if (seen_sel !== 4'b0000)
          check(SELECT_GAP, 0, $sformatf("sel %b to %b with no all-zero gap", seen_sel, sel));
        else if (last_select !== 4'b0000 && sel !== last_select)
          check(SELECT_GAP, now - zero_since >= CLOCK - SLACK,
                $sformatf("sel %b to %b after %0.3f ns of all-zero sel",
                          last_select, sel, now - zero_since));
        else
          check(SELECT_GAP, 1, "");
        last_select = sel;
      end else begin
        zero_since = now;
      end
      change_time = now;
    end

    seen_sel = sel;
    seen_trk = trk_req;
  endtask

  // Watch each clock edge
  // Inputs and trk_req are taken as the sequencer saw them at the edge and the
  // outputs 2 ps later, after watch_outputs has judged the same instant.
  real edge_time;
  bit edge_reset, edge_run, edge_before;
  logic [3:0] edge_mask, edge_sel;

  always @(posedge clk) begin
    edge_time = $realtime;
    edge_reset = rst_n !== 1'b1;
    edge_run = scan_en === 1'b1 && mask != 4'b0000;
    edge_mask = mask;
    edge_sel = sel;
    edge_before = trk_req === 1'b1;
    #0.002;
    if (armed) watch_edge();
  end

  event sample_taken;
  int sample_channel;

  task automatic watch_edge;
    bit rose, fell, full, expect_valid, order_met;
    int channel, expected;
    real length;

    if (edge_reset) begin
      forget_scan();
      check_reset_state();
      return;
    end
    check(KNOWN_OUTPUTS, known({trk_req, sel, ch_id, valid}),
          $sformatf("trk_req %b sel %b ch_id %b valid %b", trk_req, sel, ch_id, valid));

    rose = !edge_before && trk_req === 1'b1;
    fell = edge_before && trk_req === 1'b0;

    // Sample reported by a track that ends at this edge
    // watch_outputs has already judged the track's length.
    expect_valid = 0;
    if (fell) begin
      length = edge_time - rise_time;
      full = magnitude(length - TRACK) <= SLACK;
      expect_valid = full;
      masks_seen = '0;
      edges_since_fall = 0;
      break_seen = 0;
      make_seen = 0;
    end else if (edges_since_fall >= 0 && !rose) begin
      edges_since_fall++;
      if (edges_since_fall == 1) begin
        break_mask = edge_mask;
        break_seen = edge_run;
      end else if (edges_since_fall == 2) begin
        make_mask = edge_mask;
        make_seen = edge_run;
      end
    end
    check(CHANNEL_REPORT, valid === expect_valid,
          $sformatf("valid %b, expected %b", valid, expect_valid));
    if (expect_valid) begin
      last_reported = track_channel;
      sample_channel = track_channel;
      -> sample_taken;
    end
    check(CHANNEL_REPORT, ch_id === 2'(last_reported),
          $sformatf("ch_id %0d, expected %0d", ch_id, last_reported));

    // Channel of each new track
    // A scan that starts from idle (after reset, or after a stop outside a track)
    // takes the lowest listed channel, and any other track the next listed channel
    // after ch_id. Every mask seen at an edge since the last track is allowed,
    // because the sequencer takes it at either the break or the make edge.
    if (rose) begin
      channel = channel_of(sel);
      order_met = 0;
      for (int list = 1; list < 16; list++)
        if (masks_seen[list])
          order_met |= channel >= 0
                       && channel == next_listed(restart ? 3 : last_reported, 4'(list));
      if (restart)
        check(SCAN_ORDER, order_met,
              $sformatf("track on sel %b after a restart, masks seen %b", sel, masks_seen));
      else
        check(SCAN_ORDER, order_met,
              $sformatf("track on sel %b after channel %0d, masks seen %b", sel, last_reported,
                        masks_seen));

      // A mask change acts at the next break
      // In a scan that ran on through the hold, the mask at the break edge
      // keeps the held channel if it is the next listed one, and otherwise the
      // mask at the make edge chooses the next channel.
      if (!restart && break_seen && make_seen && edges_since_fall == 2) begin
        expected = next_listed(last_reported, break_mask) == last_reported
                   ? last_reported : next_listed(last_reported, make_mask);
        check(MASK_AT_BREAK, channel == expected,
              $sformatf("track on sel %b after channel %0d, mask %b at the break, %b at the make",
                        sel, last_reported, break_mask, make_mask));
      end
      edges_since_fall = -1;
      if (steady)
        check(TRACK_TIME, magnitude(edge_time - previous_rise - PERIOD) <= SLACK,
              $sformatf("tracks %0.3f ns apart", edge_time - previous_rise));
      previous_rise = edge_time;
      restart = 0;
      steady = 1;
      masks_seen = '0;
      waiting = 0;
    end else if (!fell && trk_req === 1'b0 && edge_run) begin
      masks_seen[edge_mask] = 1'b1;
    end

    // Stopped scan
    // A stop lets a running track finish its 40 ns and reports it; no new
    // track begins, and sel falls at the first edge after the track, or at
    // the first edge of the stop if no track is running.
    if (!edge_run) begin
      check(STOPPED, !rose, $sformatf("trk_req rose with the scan stopped, sel %b", sel));
      if (!edge_before)
        check(STOPPED, sel === 4'b0000,
              $sformatf("sel %b after an edge of a stop outside a track", sel));
      else
        check(STOPPED, sel === edge_sel,
              $sformatf("sel %b to %b at the end of a track in a stop", edge_sel, sel));
      if (!edge_before) begin
        restart = 1;
        masks_seen = '0;
      end
      steady = 0;
      waiting = 0;
    end else begin
      if (!rose) begin
        waiting++;
        check(TRACK_TIME, waiting <= STALL_EDGES,
              $sformatf("no track for %0d edges with the scan running", waiting));
        if (waiting > STALL_EDGES) waiting = 0;
      end
    end
  endtask

  // Read the held value of each reported sample
  task automatic read_hold(input int channel, input string when);
    real expected;
    expected = vdd - GAIN * level(channel);
    samples++;
    check(HELD_VALUE, magnitude(hold - expected) <= WINDOW,
          $sformatf("%s read of channel %0d: hold %0.4f V, expected %0.4f V", when, channel,
                    hold, expected));
    check(CHANNEL_REPORT, ch_id === 2'(channel),
          $sformatf("ch_id %0d while channel %0d is held", ch_id, channel));
  endtask

  always @(sample_taken) begin : reads
    int channel, reset_count;
    channel = sample_channel;
    reset_count = resets;
    #(FIRST_READ - 0.002);
    if (rst_n === 1'b1 && resets == reset_count) read_hold(channel, "first");
    #(LAST_READ - FIRST_READ);
    if (rst_n === 1'b1 && resets == reset_count && trk_req === 1'b0) read_hold(channel, "last");
  end

  // Stimulus helpers
  // A phase point is taken from the next rise of trk_req, which begins TRK1;
  // MAKE is the last clock period before the following rise.
  task automatic phase_point(input int phase, input real offset);
    @(posedge trk_req);
    #((phase == 0 ? 4 : phase - 1) * CLOCK + offset);
  endtask

  task automatic periods(input int count);
    #(count * PERIOD);
  endtask

  string phase_name [5] = '{"MAKE", "TRK1", "TRK2", "HOLD", "BREAK"};
  real offsets [3] = '{3.0, 10.0, 17.0};
  logic [3:0] mask_order [16] = '{4'b0001, 4'b0011, 4'b0010, 4'b0110, 4'b0100, 4'b1100,
                                  4'b1000, 4'b1001, 4'b0101, 4'b1010, 4'b1111, 4'b0111,
                                  4'b1110, 4'b1011, 4'b1101, 4'b0000};
  logic [3:0] mask_from [9] = '{4'b0001, 4'b0010, 4'b1111, 4'b0101, 4'b1000, 4'b0110,
                                4'b1011, 4'b0011, 4'b1110};
  logic [3:0] mask_to [9] = '{4'b0010, 4'b0001, 4'b0100, 4'b1010, 4'b0001, 4'b1001,
                              4'b0111, 4'b1100, 4'b0001};
  logic [3:0] stop_mask [3] = '{4'b1011, 4'b0001, 4'b1111};
  logic [3:0] reset_mask [3] = '{4'b1110, 4'b1111, 4'b0100};
  real stop_length [4] = '{5.0, 20.0, 40.0, 200.0};
  real reset_length [5] = '{2.5, 5.0, 13.0, 20.0, 100.0};

  initial begin
    #(TIME_LIMIT);
    $fatal(1, "seq_bench: stimulus did not finish by %0.0f ns", TIME_LIMIT);
  end

  initial begin
    check_name = '{"one_select", "select_gap", "select_in_hold", "track_time", "scan_order",
                   "channel_report", "held_value", "stopped", "reset_state", "known_outputs",
                   "mask_at_break"};
    for (int id = 0; id < CHECKS; id++) begin
      check_runs[id] = 0;
      check_failures[id] = 0;
    end
    read_supply();

    // Reset at power-up
    $display("seq_bench: reset at power-up");
    #1 rst_n = 1'b0;
    #1 armed = 1;
    #39 rst_n = 1'b1;

    // Every mask from a stopped scan
    $display("seq_bench: every mask from a stopped scan");
    for (int list = 0; list < 16; list++) begin
      scan_en = 1'b0;
      #(3 * CLOCK);
      mask = 4'(list);
      scan_en = 1'b1;
      periods(10);
    end

    // Every mask in turn, each change in another phase
    $display("seq_bench: every mask in turn while scanning");
    mask = 4'b1111;
    periods(3);
    for (int step = 0; step < 16; step++) begin
      phase_point(step % 5, offsets[step % 3]);
      mask = mask_order[step];
      periods(6);
    end

    // Mask changes in each phase
    for (int phase = 0; phase < 5; phase++) begin
      $display("seq_bench: mask changes in %s", phase_name[phase]);
      scan_en = 1'b1;
      for (int pair = 0; pair < 9; pair++)
        for (int point = 0; point < 3; point++) begin
          mask = mask_from[pair];
          periods(4);
          phase_point(phase, offsets[point]);
          mask = mask_to[pair];
          periods(5);
        end

      // Change twice in one gap
      mask = 4'b0001;
      periods(4);
      phase_point(phase, offsets[1]);
      mask = 4'b0010;
      #CLOCK;
      mask = 4'b0001;
      periods(5);

      // Empty the mask and fill it again
      for (int point = 0; point < 3; point++) begin
        mask = 4'b1101;
        periods(4);
        phase_point(phase, offsets[point]);
        mask = 4'b0000;
        #(stop_length[point + 1]);
        mask = 4'b1101;
        periods(4);
      end
    end

    // scan_en dropped and raised in each phase
    for (int phase = 0; phase < 5; phase++) begin
      $display("seq_bench: scan_en dropped in %s", phase_name[phase]);
      for (int list = 0; list < 3; list++)
        for (int point = 0; point < 3; point++)
          for (int length = 0; length < 4; length++) begin
            mask = stop_mask[list];
            scan_en = 1'b1;
            periods(3);
            phase_point(phase, offsets[point]);
            scan_en = 1'b0;
            #(stop_length[length]);
            scan_en = 1'b1;
            periods(4);
          end
    end

    // rst_n asserted in each phase
    for (int phase = 0; phase < 5; phase++) begin
      $display("seq_bench: rst_n asserted in %s", phase_name[phase]);
      for (int list = 0; list < 3; list++)
        for (int point = 0; point < 3; point++)
          for (int length = 0; length < 5; length++) begin
            mask = reset_mask[list];
            scan_en = 1'b1;
            periods(3);
            phase_point(phase, offsets[point]);
            rst_n = 1'b0;
            #(reset_length[length]);
            rst_n = 1'b1;
            periods(4);
          end
    end

    // Last scan and stop
    $display("seq_bench: last scan and stop");
    mask = 4'b1111;
    periods(8);
    scan_en = 1'b0;
    #(4 * CLOCK);
    report();
    $finish;
  end

  task automatic report;
    int runs, failures;
    runs = 0;
    failures = 0;
    for (int id = 0; id < CHECKS; id++) begin
      $display("CHECK %s run %0d failed %0d", check_name[id], check_runs[id], check_failures[id]);
      runs += check_runs[id];
      failures += check_failures[id];
    end
    $display("SUMMARY checks %0d failures %0d samples %0d tracks %0d", runs, failures, samples,
             tracks);
  endtask

endmodule
