`timescale 1ps/100fs
// Real-number model of the Gilda lane with its bench world (clock phases, channel, optics and
// supply). The analog blocks advance together on a fixed 0.5 ps step, each from the others'
// values of the step before. The clock and data path is event driven with real edge times.
module gilda_model (
  input  logic        por_n,
  output logic        ckw,
  input  logic [7:0]  d,
  input  logic        en, on_main, on_rise, on_fall, on_dummy,
  input  logic [4:0]  td,
  input  logic [3:0]  rise, fall,
  input  logic [5:0]  pcal, ncal,
  input  logic        cal_on, cal_zero, cal_sel, cal_swap, cal_clk,
  input  logic [5:0]  cal_pcode, cal_ncode, cal_pcode_up, cal_ncode_up,
  input  logic [5:0]  cal_trim,
  input  logic        cal_trim_half,
  output logic        cmp_out,
  output real         opt_ma,
  output real         vdd_die, vss_die, pad_p, pad_n
);
  localparam real STEP_PS = 0.5;

  logic step;
  logic [3:0] phase;
  logic ck2;
  logic ser;
  logic tog;
  real drive_p [3];
  real drive_n [3];
  real predriver_current;
  real level [2];
  real resistance [2];
  real supply_share [2];
  real static_current;
  real mean_level [2];
  real pad [2];
  real pad_current [2];
  real junction_ma;
  real opt_clean;
  real die_current;

  initial begin
    gilda_params::load();
    step = 1'b0;
    forever #(STEP_PS) step = ~step;
  end

  // clocks
  gilda_phases phases (.phase);
  gilda_div2 div2 (.k0(phase[0]), .por_n, .ck2, .ckw);

  // data path
  gilda_serializer serializer (.d, .en, .ck2, .phase, .ser, .tog);
  gilda_pulse pulse (.step, .ser, .tog, .td, .on_dummy, .drive_p, .drive_n, .current(predriver_current));
  gilda_driver driver (.step, .drive_p, .drive_n, .rise, .fall, .pcal, .ncal, .td, .on_main, .on_rise,
                       .on_fall, .on_dummy, .vdd_die, .vss_die, .level, .resistance, .supply_share,
                       .static_current, .mean_level);

  // far end
  gilda_channel channel (.step, .level, .resistance, .mean_level, .pad, .pad_current, .junction_ma);
  gilda_optics optics (.step, .junction_ma, .opt_clean, .opt_ma);

  // supply
  assign die_current = static_current + predriver_current
                       + supply_share[0] * pad_current[0] + supply_share[1] * pad_current[1];
  gilda_supply supply (.step, .die_current, .vdd_die, .vss_die);

  // calibration
  gilda_calibration calibration (.cal_on, .cal_zero, .cal_sel, .cal_swap, .cal_clk, .cal_pcode,
                                 .cal_ncode, .cal_pcode_up, .cal_ncode_up, .cal_trim, .cal_trim_half,
                                 .vdd_die, .vss_die, .cmp_out);

  assign pad_p = vss_die + pad[0];
  assign pad_n = vss_die + pad[1];

  // waveform rows for measurement in Python
  int wave_file;
  real wave_from;
  real wave_to;
  string wave_name;

  initial begin
    wave_file = 0;
    wave_from = gilda_params::plusarg_real("wave_from", 0.0);
    wave_to = gilda_params::plusarg_real("wave_to", 1.0e30);
    if ($value$plusargs("wave=%s", wave_name)) begin
      wave_file = $fopen(wave_name, "w");
      if (wave_file == 0) $fatal(1, "gilda_model: cannot write %s", wave_name);
      $fdisplay(wave_file, "time_s opt_ma vdd_die vss_die");
    end
  end

  // Rows hold the values of the step before. A product with $realtime comes out rounded to
  // whole time units in Verilator 5.046, so the time is copied to a real first.
  always @(step) begin
    real now;
    now = $realtime;
    if (wave_file != 0 && now >= wave_from && now <= wave_to)
      $fdisplay(wave_file, "%.9e %.6f %.6f %.6f", now * 1e-12, opt_ma, vdd_die, vss_die);
  end

  final if (wave_file != 0) $fclose(wave_file);

endmodule
