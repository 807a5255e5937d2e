`timescale 1ps/100fs
// Far end and optics alone, driven by two 50 ohm sources with PRBS7 ramps, for a comparison
// with bench/channel.sp in ngspice
module model_unit_channel;
  localparam real UNIT_INTERVAL = 62.5;
  localparam real RAMP = 15.0;
  localparam real HIGH = 0.55;
  localparam real LOW = 0.15;

  logic step;
  real level [2];
  real resistance [2];
  real mean_level [2];
  real pad [2];
  real pad_current [2];
  real junction_ma;
  real opt_clean;
  real opt_ma;
  bit  pattern [256];
  int  wave_file;
  string wave_name;

  gilda_channel channel (.step, .level, .resistance, .mean_level, .pad, .pad_current, .junction_ma);
  gilda_optics optics (.step, .junction_ma, .opt_clean, .opt_ma);

  // side P level at time t: PRBS7 bits with linear edges centred on the UI boundaries
  function automatic real level_p(real now);
    real value;
    int index;
    real into;
    index = int'($floor(now / UNIT_INTERVAL));
    into = now - index * UNIT_INTERVAL;
    if (index < 1) return LOW;
    if (index >= 256) index = 255;
    value = pattern[index] ? HIGH : LOW;
    if (into < RAMP / 2.0 && pattern[index - 1] != pattern[index])
      value = (pattern[index - 1] ? HIGH : LOW) + (value - (pattern[index - 1] ? HIGH : LOW)) * (0.5 + into / RAMP);
    else if (into > UNIT_INTERVAL - RAMP / 2.0 && index + 1 < 256 && pattern[index + 1] != pattern[index])
      value = value + ((pattern[index + 1] ? HIGH : LOW) - value) * (into - UNIT_INTERVAL + RAMP / 2.0) / RAMP;
    return value;
  endfunction

  initial begin
    logic [6:0] state;
    state = 7'h7F;
    for (int index = 0; index < 256; index++) begin
      pattern[index] = state[6];
      state = {state[5:0], state[6] ^ state[5]};
    end
    resistance = '{50.0, 50.0};
    mean_level = '{0.5 * (HIGH + LOW), 0.5 * (HIGH + LOW)};
    level = '{LOW, HIGH};
    if (!$value$plusargs("wave=%s", wave_name)) $fatal(1, "model_unit_channel: give +wave=FILE");
    wave_file = $fopen(wave_name, "w");
    $fdisplay(wave_file, "time_s opt_ma junction_ma");
    step = 1'b0;
    repeat (32000) #0.5 step = ~step;
    $fclose(wave_file);
    $finish;
  end

  always @(step) begin
    real now;
    now = $realtime;
    level[0] <= level_p(now + 0.75);
    level[1] <= HIGH + LOW - level_p(now + 0.75);
    $fdisplay(wave_file, "%.9e %.6f %.6f", now * 1e-12, opt_clean, junction_ma);
  end

endmodule
