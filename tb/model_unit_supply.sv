`timescale 1ps/100fs
// Supply loop and decap alone, driven by a stepped die current, for a comparison with
// bench/supply.sp and cells/decap.sp in ngspice
module model_unit_supply;
  logic step;
  real die_current;
  real vdd_die;
  real vss_die;
  int  wave_file;
  string wave_name;

  gilda_supply supply (.step, .die_current, .vdd_die, .vss_die);

  // 2 mA, then 9 mA from 2 ns, then 4 mA from 6 ns, each step over 20 ps
  function automatic real current_at(real now);
    if (now < 2000.0) return 2e-3;
    if (now < 2020.0) return 2e-3 + 7e-3 * (now - 2000.0) / 20.0;
    if (now < 6000.0) return 9e-3;
    if (now < 6020.0) return 9e-3 - 5e-3 * (now - 6000.0) / 20.0;
    return 4e-3;
  endfunction

  initial begin
    if (!$value$plusargs("wave=%s", wave_name)) $fatal(1, "model_unit_supply: give +wave=FILE");
    wave_file = $fopen(wave_name, "w");
    $fdisplay(wave_file, "time_s vdd_die vss_die");
    die_current = current_at(0.0);
    step = 1'b0;
    repeat (24000) #0.5 step = ~step;
    $fclose(wave_file);
    $finish;
  end

  always @(step) begin
    real now;
    now = $realtime;
    die_current <= current_at(now + 0.75);
    $fdisplay(wave_file, "%.9e %.6f %.6f", now * 1e-12, vdd_die, vss_die);
  end

endmodule
