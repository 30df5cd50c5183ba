// DC testbench for amux_model
`timescale 1ns/1ps

module model_dc_tb;

  real pad0, pad1, pad2, pad3;
  real hold;
  logic trk_req = 1'b0;
  logic [3:0] sel = 4'b0000;
  string selects;
  int digit;

  amux_model dut (.pad0, .pad1, .pad2, .pad3, .trk_req, .sel, .hold);

  // One period of 100 ns for each hex digit of +selects, which is the select mask
  initial begin
    if (!$value$plusargs("pad0=%f", pad0)) pad0 = 0.0;
    if (!$value$plusargs("pad1=%f", pad1)) pad1 = 0.0;
    if (!$value$plusargs("pad2=%f", pad2)) pad2 = 0.0;
    if (!$value$plusargs("pad3=%f", pad3)) pad3 = 0.0;
    if (!$value$plusargs("selects=%s", selects)) $fatal(1, "model_dc_tb: no +selects=HEX given");
    wait (dut.loaded);
    for (int i = 0; i < selects.len(); i++) begin
      if ($sscanf(selects.substr(i, i), "%h", digit) != 1) $fatal(1, "model_dc_tb: %s is not hex", selects);
      #5 sel = digit[3:0];
      #5 trk_req = 1'b1;
      #40 trk_req = 1'b0;
      #50;
    end
    #10 $finish;
  end

  always @(hold) if (dut.loaded) $display("hold %.4f %.9f", $realtime, hold);
  always @(trk_req) $display("trk_req %.4f %0d", $realtime, trk_req);

endmodule
