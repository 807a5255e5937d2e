`timescale 1ps/100fs
/* verilator lint_off ZERODLY */
// dline, edge and predrv: the drive at the unit gates. The line delays ser by the corner's t_d for
// each edge, less where the edge ends a one-UI run, edge forms m = ser, rp = ser & !serd and fp = !ser & serd, and the predriver delivers
// them to both sides as ramps with the fitted gate edge times, pulse skew, rise lag and side skew. The outputs are the
// logical values of m, rp and fp at each side's gates, in [0, 1]. The predriver's charge per UI is
// drawn at every ser edge and, in a quiet UI, at every tog edge.
module gilda_pulse #(
  parameter real LATENCY = 40.0
) (
  input  logic       step,
  input  logic       ser,
  input  logic       tog,
  input  logic [4:0] td,
  input  logic       on_dummy,
  output real        drive_p [3],
  output real        drive_n [3],
  output real        current
);
  localparam int MAIN = 0, RISE = 1, FALL = 2;
  localparam int DEPTH = 16;
  localparam real UNIT_INTERVAL = 62.5;

  real td_rise [32];
  real td_fall [32];
  real td_rise_short [32];
  real td_fall_short [32];
  real last_ser_edge;
  real ramp_rise;
  real ramp_fall;
  real pulse_skew;
  real rise_lag;
  real side_skew;
  real q_trans;
  real q_quiet;
  real q_quiet_alone;
  real charge_width;
  logic serd_rise;
  logic serd_fall;
  logic rise_pulse;
  logic fall_pulse;

  // ramp queues: side (0 P, 1 N) and signal
  real base [2][3];
  real event_time [2][3][DEPTH];
  real event_step [2][3][DEPTH];
  real event_ramp [2][3][DEPTH];
  int  event_count [2][3];
  real last_value [3];

  // supply charge queue
  real charge_time [DEPTH];
  real charge_amount [DEPTH];
  int  charge_count;

  initial begin
    for (int code = 0; code < 32; code++) begin
      td_rise[code] = gilda_params::indexed("td_rise", code) * 1e12;
      td_fall[code] = gilda_params::indexed("td_fall", code) * 1e12;
      if (!(td_rise[code] > 0.0 && td_rise[code] < 250.0 && td_fall[code] > 0.0 && td_fall[code] < 250.0))
        $fatal(1, "gilda_pulse: t_d at code %0d out of range (%g ps, %g ps)", code, td_rise[code], td_fall[code]);
      td_rise_short[code] = gilda_params::indexed("td_rise_short", code) * 1e12;
      td_fall_short[code] = gilda_params::indexed("td_fall_short", code) * 1e12;
      if (!(td_rise_short[code] > 0.0 && td_rise_short[code] < 250.0
            && td_fall_short[code] > 0.0 && td_fall_short[code] < 250.0))
        $fatal(1, "gilda_pulse: short-run t_d at code %0d out of range (%g ps, %g ps)", code,
               td_rise_short[code], td_fall_short[code]);
    end
    last_ser_edge = -1.0e6;

    // A linear ramp spends 60 % of its length between 20 and 80 %.
    ramp_rise = gilda_params::get("gate_tr") * 1e12 / 0.6;
    ramp_fall = gilda_params::get("gate_tf") * 1e12 / 0.6;
    pulse_skew = gilda_params::get("pulse_skew") * 1e12;
    if (!(ramp_rise > 0.5 && ramp_rise < 80.0 && ramp_fall > 0.5 && ramp_fall < 80.0))
      $fatal(1, "gilda_pulse: gate edges %g ps, %g ps out of range", ramp_rise, ramp_fall);
    if (!(pulse_skew > -20.0 && pulse_skew < 20.0))
      $fatal(1, "gilda_pulse: pulse_skew %g ps out of range", pulse_skew);
    rise_lag = gilda_params::get("gate_rise_lag") * 1e12;
    side_skew = gilda_params::get("side_skew") * 1e12;
    if (!(rise_lag > -20.0 && rise_lag < 20.0 && side_skew > -20.0 && side_skew < 20.0))
      $fatal(1, "gilda_pulse: gate_rise_lag %g ps or side_skew %g ps out of range", rise_lag, side_skew);

    q_trans = gilda_params::get("q_ui_trans");
    q_quiet = gilda_params::get("q_ui_notrans");
    q_quiet_alone = gilda_params::has("q_ui_notrans_nodummy") ? gilda_params::get("q_ui_notrans_nodummy") : 0.0;
    if (!(q_trans >= 0.0 && q_trans < 5e-12 && q_quiet >= 0.0 && q_quiet < 5e-12))
      $fatal(1, "gilda_pulse: charge per UI %g C, %g C out of range", q_trans, q_quiet);
    charge_width = ramp_rise + ramp_fall;

    for (int side = 0; side < 2; side++)
      for (int signal = 0; signal < 3; signal++) begin
        base[side][signal] = (signal == MAIN) ? 1.0 : 0.0;
        event_count[side][signal] = 0;
        last_value[signal] = base[side][signal];
      end
    charge_count = 0;
    serd_rise = 1'b1;
    serd_fall = 1'b1;
  end

  // dline, one delayed assignment for each edge
  always @(ser) begin
    bit short_run;
    short_run = $realtime - last_ser_edge < 1.5 * UNIT_INTERVAL;
    last_ser_edge = $realtime;
    serd_rise <= #((ser && short_run) ? td_rise_short[td] : td_rise[td]) ser;
    serd_fall <= #((!ser && short_run) ? td_fall_short[td] : td_fall[td]) ser;
  end

  // edge
  assign rise_pulse = ser & ~serd_rise;
  assign fall_pulse = ~ser & serd_fall;

  always @(ser) begin
    add_edge(MAIN, ser, $realtime + LATENCY);
    add_charge($realtime + LATENCY, q_trans);
  end
  always @(rise_pulse) add_edge(RISE, rise_pulse, $realtime + LATENCY + pulse_skew);
  always @(fall_pulse) add_edge(FALL, fall_pulse, $realtime + LATENCY + pulse_skew);
  always @(tog) add_charge($realtime + LATENCY, on_dummy ? q_quiet : q_quiet_alone);

  // A unit is an inverter, so a side's output rises on a falling gate. Side P drives m, rp and
  // !fp, side N their complements. A main gate that rises is late by rise_lag against one that
  // falls. A pulse keeps its fitted width, so both its edges move with the main edge it follows.
  task automatic add_edge(int signal, logic value, real time_ps);
    real change;
    bit p_gate_falls;
    bit p_main_falls;
    real p_shift;
    change = (value ? 1.0 : 0.0) - last_value[signal];
    if (change == 0.0) return;
    last_value[signal] = value ? 1.0 : 0.0;
    p_gate_falls = (signal == FALL) ? !value : value;
    p_main_falls = (signal == MAIN) ? value : (signal == RISE);
    p_shift = p_main_falls ? -0.5 * rise_lag : 0.5 * rise_lag;
    push(0, signal, time_ps + p_shift - 0.5 * side_skew, change, p_gate_falls ? ramp_fall : ramp_rise);
    push(1, signal, time_ps - p_shift + 0.5 * side_skew, change, p_gate_falls ? ramp_rise : ramp_fall);
  endtask

  task automatic push(int side, int signal, real time_ps, real change, real ramp);
    int count;
    count = event_count[side][signal];
    if (count == DEPTH) $fatal(1, "gilda_pulse: more than %0d gate edges within one ramp", DEPTH);
    event_time[side][signal][count] = time_ps;
    event_step[side][signal][count] = change;
    event_ramp[side][signal][count] = ramp;
    event_count[side][signal] = count + 1;
  endtask

  task automatic add_charge(real time_ps, real amount);
    if (charge_count == DEPTH) $fatal(1, "gilda_pulse: more than %0d charge pulses pending", DEPTH);
    charge_time[charge_count] = time_ps;
    charge_amount[charge_count] = amount;
    charge_count++;
  endtask

  // Sum of linear ramps, each centred on its edge time. Finished ramps are folded into the base.
  function automatic real level(int side, int signal, real now);
    real value;
    real fraction;
    int kept;
    value = base[side][signal];
    kept = 0;
    for (int index = 0; index < event_count[side][signal]; index++) begin
      fraction = (now - event_time[side][signal][index]) / event_ramp[side][signal][index] + 0.5;
      if (fraction >= 1.0) begin
        base[side][signal] += event_step[side][signal][index];
        value += event_step[side][signal][index];
      end else begin
        if (fraction > 0.0) value += event_step[side][signal][index] * fraction;
        event_time[side][signal][kept] = event_time[side][signal][index];
        event_step[side][signal][kept] = event_step[side][signal][index];
        event_ramp[side][signal][kept] = event_ramp[side][signal][index];
        kept++;
      end
    end
    event_count[side][signal] = kept;
    return value;
  endfunction

  // triangular pulses of the charge per UI, base charge_width, in A
  function automatic real supply_current(real now);
    real total;
    real offset;
    int kept;
    total = 0.0;
    kept = 0;
    for (int index = 0; index < charge_count; index++) begin
      offset = (now - charge_time[index]) / (0.5 * charge_width);
      if (offset < 1.0) begin
        if (offset > -1.0) total += charge_amount[index] * (1.0 - (offset < 0.0 ? -offset : offset))
                                    / (0.5 * charge_width * 1e-12);
        charge_time[kept] = charge_time[index];
        charge_amount[kept] = charge_amount[index];
        kept++;
      end
    end
    charge_count = kept;
    return total;
  endfunction

  // Ramps of unequal length can overshoot by a little on a pulse shorter than its edges, and a
  // gate never passes its rails, so the drive is clamped.
  function automatic real clamped(real value, int signal);
    if (!(value > -1e30 && value < 1e30)) $fatal(1, "gilda_pulse: drive %0d is not a number", signal);
    return value < 0.0 ? 0.0 : (value > 1.0 ? 1.0 : value);
  endfunction

  always @(step) begin
    real now;
    now = $realtime;
    for (int signal = 0; signal < 3; signal++) begin
      drive_p[signal] <= clamped(level(0, signal, now), signal);
      drive_n[signal] <= clamped(level(1, signal, now), signal);
    end
    current <= supply_current(now);
  end

endmodule
/* verilator lint_on ZERODLY */
