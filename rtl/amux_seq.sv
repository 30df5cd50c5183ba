// Scan sequencer

module amux_seq (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       scan_en,
  input  logic [3:0] mask,
  output logic       trk_req,
  output logic [3:0] sel,
  output logic [1:0] ch_id,
  output logic       valid
);

  // Phases of one 100 ns sample period
  // Successive phases of a scan differ in one bit, except the step from the
  // break to the make, so the counter and the logic it drives toggle little.
  localparam logic [2:0] PH_RESET = 3'b000;
  localparam logic [2:0] PH_MAKE  = 3'b001;
  localparam logic [2:0] PH_TRK1  = 3'b011;
  localparam logic [2:0] PH_TRK2  = 3'b111;
  localparam logic [2:0] PH_HOLD  = 3'b110;
  localparam logic [2:0] PH_BREAK = 3'b100;
  localparam logic [2:0] PH_IDLE  = 3'b101;

  logic [2:0] phase, phase_next;
  logic [1:0] start, channel;
  logic       run, repeat_channel;

  assign run = scan_en && (mask != 4'b0000);

  // Find next listed channel after the held one
  // Search from ch_id instead of a separate pointer, which saves two
  // flip-flops; the idle phase restarts the search at channel 0.
  assign start = (phase == PH_IDLE) ? 2'd0 : ch_id + 2'd1;

  always_comb begin
    channel = start;
    for (int i = 3; i >= 0; i--) begin
      if (mask[2'(start + 2'(i))]) channel = 2'(start + 2'(i));
    end
  end

  assign repeat_channel = (sel == 4'(1 << channel));

  // Step the phase counter
  // A track once begun runs its two clock periods: a stop or an emptied mask
  // ends the scan only at the hold that follows, where sel falls one edge
  // after trk_req. Only rst_n cuts a track short.
  always_comb begin
    case (phase)
      PH_MAKE:           phase_next = run ? PH_TRK1 : PH_IDLE;
      PH_TRK1:           phase_next = PH_TRK2;
      PH_TRK2:           phase_next = PH_HOLD;
      PH_HOLD:           phase_next = run ? PH_BREAK : PH_IDLE;
      PH_BREAK, PH_IDLE: phase_next = run ? PH_MAKE : PH_IDLE;
      default:           phase_next = PH_IDLE;
    endcase
  end

  // Gate the clock of the selects and the report
  // Only the phase counter and trk_req need every edge. sel may change when
  // the next phase is the break, the make or idle, and valid and ch_id when
  // a hold begins and at the edge after it, so each group is clocked in
  // those cycles alone. Each gated group's input equals its output whenever
  // its enable can fall in mid-cycle (a stop or an emptied mask), because
  // the gate then passes a late edge; see amux_clock_gate. A track that ends
  // after a stop is a whole sample, so it is reported as any other.
  logic sel_enable, report_enable, take_channel, at_break;
  logic sel_clk, report_clk;
  logic [3:0] sel_next;

  assign take_channel = phase_next == PH_HOLD;
  assign sel_enable = phase_next == PH_BREAK || phase_next == PH_MAKE ||
                      (phase_next == PH_IDLE && phase != PH_IDLE && phase != PH_RESET);
  assign report_enable = take_channel || phase == PH_HOLD;

  amux_clock_gate sel_gate (.clk(clk), .enable(sel_enable), .gated_clk(sel_clk));
  amux_clock_gate report_gate (.clk(clk), .enable(report_enable), .gated_clk(report_clk));

  // Leave reset through one idle period
  // A reset pulse shorter than a clock period could otherwise clear a select
  // and raise the next one at the following edge, with less than a period of
  // all-zero sel between them. PH_RESET is code 0, so every flip-flop resets
  // low and the sequencer needs no set flip-flop.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase   <= PH_RESET;
      trk_req <= 1'b0;
    end else begin
      phase   <= phase_next;
      trk_req <= phase_next == PH_TRK1 || phase_next == PH_TRK2;
    end
  end

  // Choose the next select
  // The select's input depends on the phase only through phase[1], which
  // tells the break (entered from the hold) from the make, so the logic in
  // front of it stays still while the counter steps. A select kept through
  // the break phase is kept again at the make, so a mask change between the
  // two phases cannot switch channels without a gap.
  assign at_break = phase[1];

  always_comb begin
    if (!run)
      sel_next = 4'b0000;
    else if (sel == 4'b0000)
      sel_next = 4'(1 << channel);
    else if (repeat_channel || !at_break)
      sel_next = sel;
    else
      sel_next = 4'b0000;
  end

  // Drop and raise the select
  // sel changes only in mid-hold: at least one clk period after trk_req
  // falls and at least one before it rises, also when the scan stops. The
  // clock generator times each channel's trk and trkb edges from trk_req
  // and expects sel to be steady around both edges.
  always_ff @(posedge sel_clk or negedge rst_n) begin
    if (!rst_n)
      sel <= 4'b0000;
    else
      sel <= sel_next;
  end

  // Record the held channel
  always_ff @(posedge report_clk or negedge rst_n) begin
    if (!rst_n) begin
      ch_id <= 2'd0;
      valid <= 1'b0;
    end else begin
      valid <= take_channel;
      if (take_channel) begin
        ch_id[0] <= sel[1] | sel[3];
        ch_id[1] <= sel[2] | sel[3];
      end
    end
  end

endmodule
