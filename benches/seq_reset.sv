// Sequencer reset test
`timescale 1ns/1ps

module seq_reset;

  localparam real CLOCK = 20.0;
  localparam int SCAN_PERIODS = 24;

  logic clk, rst_n, scan_en;
  logic [3:0] mask;
  wire trk_req, valid;
  wire [3:0] sel;
  wire [1:0] ch_id;
  bit clock_on = 0;
  int points = 0;
  int unknown = 0;

  amux_seq dut (
    .clk(clk), .rst_n(rst_n), .scan_en(scan_en), .mask(mask),
    .trk_req(trk_req), .sel(sel), .ch_id(ch_id), .valid(valid)
  );

  always begin
    wait (clock_on);
    #(CLOCK / 2) clk = ~clk;
  end

  // Count the unknown output bits
  task automatic probe(input string when);
    logic [7:0] outputs;
    int count;
    outputs = {trk_req, sel, ch_id, valid};
    count = 0;
    for (int index = 0; index < 8; index++)
      if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) count++;
    points++;
    unknown += count;
    if (count > 0)
      $display("UNKNOWN %0d bits at %0.3f ns, %s: trk_req %b sel %b ch_id %b valid %b", count,
               $realtime, when, trk_req, sel, ch_id, valid);
  endtask

  initial begin
    // Drive every input unknown
    $display("seq_reset: every input unknown");
    clk = 1'bx;
    rst_n = 1'bx;
    scan_en = 1'bx;
    mask = 4'bxxxx;
    #20;

    // Assert rst_n with the other inputs still unknown
    $display("seq_reset: rst_n asserted, other inputs unknown");
    rst_n = 1'b0;
    #5 probe("rst_n asserted, inputs unknown");
    #10 probe("rst_n asserted, inputs unknown");

    // Start the clock and the scan inputs under reset
    $display("seq_reset: clock and scan inputs known under reset");
    clk = 1'b0;
    clock_on = 1;
    scan_en = 1'b1;
    mask = 4'b1011;
    repeat (3) begin
      @(negedge clk);
      probe("rst_n asserted, clock running");
    end

    // Release between clock edges
    $display("seq_reset: rst_n released, scanning");
    #3 rst_n = 1'b1;
    #1 probe("just after release");
    repeat (SCAN_PERIODS) begin
      @(negedge clk);
      probe("scanning after release");
    end

    // Reset again in mid-scan with the scan inputs unknown
    $display("seq_reset: rst_n asserted in mid-scan, scan inputs unknown");
    #3 rst_n = 1'b0;
    scan_en = 1'bx;
    mask = 4'bxxxx;
    #1 probe("rst_n asserted in mid-scan");
    repeat (3) begin
      @(negedge clk);
      probe("rst_n asserted, scan inputs unknown");
    end

    // Known scan inputs, then release
    $display("seq_reset: scan inputs known, rst_n released");
    scan_en = 1'b1;
    mask = 4'b0110;
    @(negedge clk);
    probe("rst_n asserted, scan inputs known");
    #7 rst_n = 1'b1;
    repeat (SCAN_PERIODS) begin
      @(negedge clk);
      probe("scanning after release");
    end

    $display("RESET points %0d unknown %0d", points, unknown);
    $finish;
  end

endmodule
