// Channel-scan testbench: sequencer and model over every mask
`timescale 1ns/1ps

module amux_scan_tb;

  real pad0, pad1, pad2, pad3;
  real hold;
  logic clk = 1'b0, rst_n = 1'b0, scan_en = 1'b0;
  logic [3:0] mask = 4'b0000;
  logic trk_req, valid;
  logic [3:0] sel;
  logic [1:0] ch_id;

  int    periods, file, records;
  string out;

  amux_seq sequencer (.clk, .rst_n, .scan_en, .mask, .trk_req, .sel, .ch_id, .valid);
  amux_model dut (.pad0, .pad1, .pad2, .pad3, .trk_req, .sel, .hold);

  // 50 MHz sequencer clock
  always #10 clk = ~clk;

  initial begin
    if (!$value$plusargs("out=%s", out)) $fatal(1, "amux_scan_tb: no +out=PATH given");
    if (!$value$plusargs("periods=%d", periods)) $fatal(1, "amux_scan_tb: no +periods=N given");
    if (!$value$plusargs("pad0=%f", pad0) || !$value$plusargs("pad1=%f", pad1) ||
        !$value$plusargs("pad2=%f", pad2) || !$value$plusargs("pad3=%f", pad3))
      $fatal(1, "amux_scan_tb: give +pad0= to +pad3= in volts");
    file = $fopen(out, "w");
    if (file == 0) $fatal(1, "amux_scan_tb: cannot write %s", out);
    $fdisplay(file, "time_ns mask channel hold_v");
    records = 0;

    // Release reset between clock edges
    wait (dut.loaded);
    #95 rst_n = 1'b1;

    // Scan each mask for a number of sample periods, then stop and idle
    for (int value = 0; value < 16; value++) begin
      @(negedge clk);
      mask = value[3:0];
      scan_en = 1'b1;
      #(periods * 100);
      @(negedge clk);
      scan_en = 1'b0;
      #400;
    end
    $fclose(file);
    $display("amux_scan_tb: %0d records over 16 masks written to %s", records, out);
    $finish;
  end

  // Read each sample in mid-hold, at the end of the valid strobe
  always @(negedge valid) if (rst_n) begin
    $fdisplay(file, "%.3f %0d %0d %.9f", $realtime, mask, ch_id, hold);
    records++;
  end

endmodule
