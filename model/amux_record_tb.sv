// Sine record testbench for amux_model
`timescale 1ns/1ps

module amux_record_tb;

  real pad0 = 0.9, pad1 = 0.9, pad2 = 0.9, pad3 = 0.9;
  real hold;
  logic trk_req = 1'b0;
  logic [3:0] sel = 4'b0001;

  real frequency_hz, amplitude_v, offset_v, vdd;
  int  periods, file;
  string out;

  amux_model dut (.pad0, .pad1, .pad2, .pad3, .trk_req, .sel, .hold);

  initial begin
    if (!$value$plusargs("out=%s", out)) $fatal(1, "amux_record_tb: no +out=PATH given");
    if (!$value$plusargs("periods=%d", periods)) $fatal(1, "amux_record_tb: no +periods=N given");
    if (!$value$plusargs("frequency_hz=%f", frequency_hz)) $fatal(1, "amux_record_tb: no +frequency_hz=F given");
    if (!$value$plusargs("amplitude_v=%f", amplitude_v)) amplitude_v = 0.5;
    if (!$value$plusargs("offset_v=%f", offset_v)) offset_v = 0.9;
    file = $fopen(out, "w");
    if (file == 0) $fatal(1, "amux_record_tb: cannot write %s", out);
    $fdisplay(file, "time_ns hold_v trk_req");
  end

  // Drive channel 0 with the sine on the model's own time step, while the model tracks
  // The nonblocking update keeps the model's reads at the same instant on the old value.
  always @(posedge trk_req) begin
    repeat (int'(50.0 / dut.STEP_NS)) begin
      pad0 <= offset_v + amplitude_v * $sin(2.0 * 3.14159265358979 * frequency_hz * $realtime * 1.0e-9);
      #(dut.STEP_NS);
    end
  end

  // Request tracking at 10 MS/s, 40 ns in every 100 ns, from 50 ns on
  initial begin
    wait (dut.loaded);
    #50;
    repeat (periods) begin
      trk_req = 1'b1;
      #40 trk_req = 1'b0;
      #60;
    end
    $fclose(file);
    $display("amux_record_tb: %0d periods at %.6g Hz written to %s", periods, frequency_hz, out);
    $finish;
  end

  // Write every change of hold and trk_req
  always @(hold or trk_req) if (dut.loaded) $fdisplay(file, "%.4f %.9f %0d", $realtime, hold, trk_req);

endmodule
