// amend-mux real-number model
`timescale 1ns/1ps

module amux_model (
  input  real        pad0, pad1, pad2, pad3,
  input  logic       trk_req,
  input  logic [3:0] sel,
  output real        hold
);

  // Time step of the track integration
  parameter real STEP_NS = 0.5;

  // Parameters from +amux_params=PATH
  string names[$];
  real   values[$];
  string path;
  bit    loaded = 0;

  real vdd, source_ohms, esd_ohms, precharge_ohms, track_farads;
  real ron_series, ron_scale, ron_threshold, ron_knee;
  real boost_first_v, boost_step_v;
  real boost[];
  real gain;
  real pedestal[5];
  real delay_precharge_ns, delay_track_ns, delay_sample_ns, delay_open_ns, delay_reset_ns;
  real noise_v;

  // Noise is drawn only with +amux_noise=SEED
  bit     noisy = 0;
  integer seed;

  real        samp;
  real        held;
  real        drive_before;
  real        stepped_ns;
  logic [3:0] chosen = 4'b0000;
  logic [3:0] tracking = 4'b0000;

  function automatic real lookup(string name);
    foreach (names[i]) if (names[i] == name) return values[i];
    $fatal(1, "amux_model: %s has no line for %s", path, name);
    return 0.0;
  endfunction

  task automatic read_params();
    int    file, count, number;
    string line, name, extra;
    real   value;

    if (!$value$plusargs("amux_params=%s", path)) $fatal(1, "amux_model: no +amux_params=PATH given");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "amux_model: cannot open %s", path);

    // Read one name and value a line; # starts a comment line
    number = 0;
    while ($fgets(line, file)) begin
      number++;
      count = $sscanf(line, "%s %f %s", name, value, extra);
      if (count <= 0 || name.substr(0, 0) == "#") continue;
      if (count != 2 || name[0] < "a" || name[0] > "z")
        $fatal(1, "amux_model: %s:%0d: unparsed line %s", path, number, line);
      foreach (names[i]) if (names[i] == name) $fatal(1, "amux_model: %s:%0d: %s is given twice", path, number, name);
      names.push_back(name);
      values.push_back(value);
    end
    $fclose(file);

    vdd = lookup("vdd");
    source_ohms = lookup("source_ohms");
    esd_ohms = lookup("esd_ohms");
    precharge_ohms = lookup("precharge_ohms");
    track_farads = lookup("track_farads");
    ron_series = lookup("ron_series");
    ron_scale = lookup("ron_scale");
    ron_threshold = lookup("ron_threshold");
    ron_knee = lookup("ron_knee");
    boost_first_v = lookup("boost_first_v");
    boost_step_v = lookup("boost_step_v");
    boost = new[int'(lookup("boost_count"))];
    if (boost.size() < 2) $fatal(1, "amux_model: %s: boost_count must be at least 2", path);
    foreach (boost[i]) boost[i] = lookup($sformatf("boost_%0d", i));
    gain = lookup("gain");
    foreach (pedestal[i]) pedestal[i] = lookup($sformatf("pedestal_%0d", i));
    delay_precharge_ns = lookup("delay_precharge_ns");
    delay_track_ns = lookup("delay_track_ns");
    delay_sample_ns = lookup("delay_sample_ns");
    delay_open_ns = lookup("delay_open_ns");
    delay_reset_ns = lookup("delay_reset_ns");
    noise_v = lookup("noise_v");
    if (track_farads <= 0 || ron_knee <= 0 || boost_step_v <= 0)
      $fatal(1, "amux_model: %s: track_farads, ron_knee and boost_step_v must be positive", path);
    if (!(delay_sample_ns < delay_open_ns && delay_open_ns < delay_reset_ns))
      $fatal(1, "amux_model: %s: the sampling edge must come before the switch opens and samp is reset", path);
  endtask

  initial begin
    read_params();
    if ($value$plusargs("amux_noise=%d", seed)) noisy = 1;
    samp = 0.0;
    held = 0.0;
    hold = vdd;
    loaded = 1;
    $display("amux_model: %0d parameters from %s at vdd %.3f V%s", names.size(), path, vdd,
             noisy ? ", with sampled noise" : "");
  end

  // Boost ratio (g - in) / vdd at the sampling instant, from the amux_sw simulation at
  // 13 inputs, interpolated between them
  function automatic real boost_at(real vin);
    real position;
    int  index;
    position = (vin - boost_first_v) / boost_step_v;
    index = $floor(position);
    if (index < 0) index = 0;
    if (index > boost.size() - 2) index = boost.size() - 2;
    return boost[index] + (position - index) * (boost[index + 1] - boost[index]);
  endfunction

  // Gate overdrive, a smooth max(vgs - threshold, 0)
  function automatic real overdrive(real vgs);
    real x;
    x = (vgs - ron_threshold) / ron_knee;
    if (x > 30.0) return ron_knee * x;
    if (x < -30.0) return ron_knee * $exp(x);
    return ron_knee * $ln(1.0 + $exp(x));
  endfunction

  // T-switch on-resistance, Ron = ron_series + ron_scale / overdrive(boost * vdd), fitted
  // to the amux_sw simulation at the three supplies of the specification's range
  function automatic real ron_at(real vin);
    return ron_series + ron_scale / overdrive(boost_at(vin) * vdd);
  endfunction

  // Pedestal, a quartic fitted to the static transfer of amux_core at 13 DC inputs less
  // the capacitive division, taken at the sampled voltage
  function automatic real pedestal_at(real v);
    real sum;
    sum = 0.0;
    for (int i = $size(pedestal) - 1; i >= 0; i--) sum = sum * v + pedestal[i];
    return sum;
  endfunction

  function automatic real pad(int channel);
    case (channel)
      0: return pad0;
      1: return pad1;
      2: return pad2;
      default: return pad3;
    endcase
  endfunction

  // Thevenin source of the channels that track
  // Channels that track together are combined behind their own resistances, so an
  // overlap of selects averages the pads as the switches would. source_ohms is the
  // specification's 100 ohm, esd_ohms comes from the amux_sw simulation, which also
  // drives the ESD stage, and precharge_ohms from the amux_hold AC run.
  task automatic thevenin(output real drive, output real ohms, output bit conducting);
    real conductance, weighted, branch;
    conductance = 0.0;
    weighted = 0.0;
    for (int channel = 0; channel < 4; channel++) begin
      if (tracking[channel]) begin
        branch = ron_at(pad(channel)) + source_ohms + esd_ohms;
        conductance += 1.0 / branch;
        weighted += pad(channel) / branch;
      end
    end
    conducting = conductance > 0.0;
    drive = conducting ? weighted / conductance : samp;
    ohms = conducting ? 1.0 / conductance + precharge_ohms : 0.0;
  endtask

  // Track: first-order RC into track_farads, from the amux_hold AC run, exact for a
  // drive that moves linearly since the last step
  task automatic track_step();
    real drive, ohms, tau, decay, span;
    bit  conducting;
    span = $realtime - stepped_ns;
    if (span <= 0.0) return;
    thevenin(drive, ohms, conducting);
    stepped_ns = $realtime;
    if (!conducting) return;
    tau = ohms * track_farads * 1.0e9;
    decay = $exp(-span / tau);
    samp = drive + (samp - drive_before) * decay - (drive - drive_before) * tau / span * (1.0 - decay);
    drive_before = drive;
  endtask

  initial begin
    real ohms;
    bit  conducting;
    wait (loaded);
    forever begin
      wait (tracking != 4'b0000);
      thevenin(drive_before, ohms, conducting);
      stepped_ns = $realtime;
      while (tracking != 4'b0000) begin
        #(STEP_NS);
        if (tracking != 4'b0000) track_step();
      end
    end
  end

  // Clock generator edges after trk_req, measured in the amux_core run
  // The select is latched from the rise of trk_req until rst has risen.
  always @(posedge trk_req) if (loaded) begin
    chosen = sel;
    #(delay_precharge_ns) hold = vdd;
  end

  always @(posedge trk_req) if (loaded) begin
    #(delay_track_ns) tracking = chosen;
  end

  // Sample on the rise of pre_b, with kT/C noise estimated from .noise of amux_hold
  always @(negedge trk_req) if (loaded) begin
    #(delay_sample_ns);
    if (tracking != 4'b0000) track_step();
    held = samp + (noisy ? noise_v * $dist_normal(seed, 0, 1000000) / 1.0e6 : 0.0);
  end

  // Open the switch; samp returns to the sample when pre_b next pins hold to vdd
  always @(negedge trk_req) if (loaded) begin
    #(delay_open_ns) tracking = 4'b0000;
    samp = held;
  end

  // Ground samp through MRST: hold shows the sample, hold = vdd - g * Vsamp + pedestal,
  // with g the capacitive division of the amux_hold AC run
  always @(negedge trk_req) if (loaded) begin
    #(delay_reset_ns) hold = vdd - gain * held + pedestal_at(held);
  end

endmodule
