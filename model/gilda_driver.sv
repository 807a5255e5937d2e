`timescale 1ps/100fs
// drv, both sides, and the keeper: each side is a Thevenin source. With every enable on, the
// level and resistance come from the fitted static states, blended by the drive of m, rp and fp,
// and are moved from the fit codes to the lane's pcal and ncal through the unit conductance
// tables. In the wake stages we count the enabled units and correct by the fitted stage figures.
module gilda_driver (
  input  logic       step,
  input  real        drive_p [3],
  input  real        drive_n [3],
  input  logic [3:0] rise,
  input  logic [3:0] fall,
  input  logic [5:0] pcal,
  input  logic [5:0] ncal,
  input  logic [4:0] td,
  input  logic       on_main,
  input  logic       on_rise,
  input  logic       on_fall,
  input  logic       on_dummy,
  input  real        vdd_die,
  input  real        vss_die,
  output real        level [2],
  output real        resistance [2],
  output real        supply_share [2],
  output real        static_current,
  output real        mean_level [2]
);
  localparam int HIGH = 0, LOW = 1, RPULSE = 2, FPULSE = 3;
  localparam int OFF = 0, DUMMY = 1, MAIN = 2, RISE = 3, ALL = 4;
  localparam real UNIT_INTERVAL = 62.5;
  localparam string SIDES [2] = '{"p", "n"};
  localparam string STATES [4] = '{"high", "low", "rpulse", "fpulse"};
  localparam string STAGES [5] = '{"off", "dummy", "main", "rise", "all"};

  real vdd;
  real g_pu [64];
  real g_pd [64];
  int  fit_pcal;
  int  fit_ncal;
  real level_rise [2][4][16];
  real level_fall [2][4][16];
  real rout [2][4];
  real stage_level [2][5];
  real stage_rout [2][5];
  real stage_current [5];
  real keep_level;
  real keep_conductance;
  bit  started;
  bit  rail_warned;

  function automatic int code_of(string name);
    real value;
    value = gilda_params::get(name);
    if (!(value >= 0.0 && value <= 63.0 && value == $floor(value)))
      $fatal(1, "gilda_driver: %s = %g is not a code", name, value);
    return int'(value);
  endfunction

  initial begin
    vdd = gilda_params::get("vdd");
    if (!(vdd > 0.5 && vdd < 0.9)) $fatal(1, "gilda_driver: vdd %g out of range", vdd);
    for (int code = 0; code < 64; code++) begin
      g_pu[code] = gilda_params::indexed("g_pu", code);
      g_pd[code] = gilda_params::indexed("g_pd", code);
      if (!(g_pu[code] > 1e-5 && g_pu[code] < 1e-2 && g_pd[code] > 1e-5 && g_pd[code] < 1e-2))
        $fatal(1, "gilda_driver: unit conductance at code %0d out of range", code);
    end
    fit_pcal = code_of("fit_pcal");
    fit_ncal = code_of("fit_ncal");

    for (int side = 0; side < 2; side++) begin
      for (int state = 0; state < 4; state++) begin
        for (int code = 0; code < 16; code++) begin
          level_rise[side][state][code] = volts($sformatf("lev_%s_%s_rise_%0d", SIDES[side], STATES[state], code));
          level_fall[side][state][code] = volts($sformatf("lev_%s_%s_fall_%0d", SIDES[side], STATES[state], code));
        end
        rout[side][state] = ohms($sformatf("rout_%s_%s", SIDES[side], STATES[state]));
      end
      for (int stage = 0; stage < 5; stage++) begin
        stage_level[side][stage] = volts($sformatf("lev_%s_%s", SIDES[side], STAGES[stage]));
        stage_rout[side][stage] = ohms($sformatf("rout_%s_%s", SIDES[side], STAGES[stage]));
      end
    end
    for (int stage = 0; stage < 5; stage++) begin
      stage_current[stage] = gilda_params::get($sformatf("idd_%s", STAGES[stage]));
      if (!(stage_current[stage] >= 0.0 && stage_current[stage] < 0.1))
        $fatal(1, "gilda_driver: idd_%s = %g A out of range", STAGES[stage], stage_current[stage]);
    end
    keep_level = volts("keep_level");
    keep_conductance = 1.0 / ohms("keep_res");
    started = 0;
    rail_warned = 0;
  end

  function automatic real volts(string name);
    real value;
    value = gilda_params::get(name);
    if (!(value > -0.05 && value < vdd + 0.05)) $fatal(1, "gilda_driver: %s = %g V out of range", name, value);
    return value;
  endfunction

  function automatic real ohms(string name);
    real value;
    value = gilda_params::get(name);
    if (!(value > 1.0 && value < 1e9)) $fatal(1, "gilda_driver: %s = %g ohm out of range", name, value);
    return value;
  endfunction

  // fitted level of one static state at rise code r and fall code f, by superposition
  function automatic real state_level(int side, int state, int r, int f);
    return level_rise[side][state][r] + level_fall[side][state][f]
           - 0.5 * (level_rise[side][state][0] + level_fall[side][state][0]);
  endfunction

  // Units pulling up and down on one side. Side P drives m, rp and !fp; a disabled emphasis unit
  // holds its group's steady level (rise units low, fall units high on side P).
  function automatic void count_units(int side, real m, real rp, real fp, int r, int f,
                                      bit main_on, bit rise_on, bit fall_on,
                                      output real up, output real down);
    real x_main, x_rise, x_rise_off, x_fall, x_fall_off;
    if (side == 0) begin
      x_main = m; x_rise = rp; x_rise_off = 0.0; x_fall = 1.0 - fp; x_fall_off = 1.0;
    end else begin
      x_main = 1.0 - m; x_rise = 1.0 - rp; x_rise_off = 1.0; x_fall = fp; x_fall_off = 0.0;
    end
    up = 0.0;
    down = 0.0;
    if (main_on) begin
      up += 32.0 * x_main;
      down += 32.0 * (1.0 - x_main);
    end
    if (rise_on) begin
      up += r * x_rise + (15 - r) * x_rise_off;
      down += r * (1.0 - x_rise) + (15 - r) * (1.0 - x_rise_off);
    end
    if (fall_on) begin
      up += f * x_fall + (15 - f) * x_fall_off;
      down += f * (1.0 - x_fall) + (15 - f) * (1.0 - x_fall_off);
    end
  endfunction

  // Thevenin of counted units at given conductances, the keeper in parallel while on_main is low
  function automatic void ideal_side(real up, real down, real g_up, real g_down, bit keeper,
                                     output real thevenin, output real conductance);
    real keep;
    keep = keeper ? keep_conductance : 0.0;
    conductance = up * g_up + down * g_down + keep;
    if (!(conductance > 0.0)) $fatal(1, "gilda_driver: a side has no conductance");
    thevenin = (up * g_up * vdd + keep * keep_level) / conductance;
  endfunction

  function automatic real fight(real up, real down, real g_up, real g_down);
    if (up * g_up + down * g_down <= 0.0) return 0.0;
    return vdd * up * g_up * down * g_down / (up * g_up + down * g_down);
  endfunction

  function automatic int stage_of(bit main_on, bit rise_on, bit fall_on, bit dummy_on);
    case ({dummy_on, main_on, rise_on, fall_on})
      4'b0000: return OFF;
      4'b1000: return DUMMY;
      4'b1100: return MAIN;
      4'b1110: return RISE;
      4'b1111: return ALL;
      default: return -1;
    endcase
  endfunction

  // Share of time a pulse is on over a PRBS7 period, from ser and its delayed copy as gilda_pulse
  // forms them, on a 0.1 ps grid over the middle of three periods
  function automatic real pulse_share(bit rise_group, real long_delay, real short_delay);
    localparam int BITS = 381;
    bit  bits [BITS];
    real edge_time [BITS];
    bit  edge_bit [BITS];
    real delayed_time [BITS];
    logic [6:0] lfsr;
    int  edges, next, on;
    bit  delayed;
    real now;

    lfsr = 7'h7f;
    for (int index = 0; index < BITS; index++) begin
      bits[index] = lfsr[6];
      lfsr = {lfsr[5:0], lfsr[6] ^ lfsr[5]};
    end
    edges = 0;
    for (int index = 1; index < BITS; index++)
      if (bits[index] != bits[index - 1]) begin
        edge_time[edges] = index * UNIT_INTERVAL;
        edge_bit[edges] = bits[index];
        delayed_time[edges] = edge_time[edges]
            + ((edges > 0 && edge_time[edges] - edge_time[edges - 1] < 1.5 * UNIT_INTERVAL
                && bits[index] == rise_group) ? short_delay : long_delay);
        edges++;
      end

    delayed = bits[0];
    next = 0;
    on = 0;
    for (int step = 0; step < 127 * 625; step++) begin
      now = 127.0 * UNIT_INTERVAL + 0.1 * step;
      while (next < edges && delayed_time[next] <= now) begin
        delayed = edge_bit[next];
        next++;
      end
      if (rise_group ? (bits[int'($floor(now / UNIT_INTERVAL))] && !delayed)
                     : (!bits[int'($floor(now / UNIT_INTERVAL))] && delayed)) on++;
    end
    return on / (127.0 * 625.0);
  endfunction

  // traffic mean of a side over PRBS7 (64 ones and 63 zeros in 127 bits, and the pulses' shares)
  function automatic real traffic_mean(int side, int r, int f, int code);
    real rise_share, fall_share;
    rise_share = pulse_share(1, gilda_params::indexed("td_rise", code) * 1e12,
                             gilda_params::indexed("td_rise_short", code) * 1e12);
    fall_share = pulse_share(0, gilda_params::indexed("td_fall", code) * 1e12,
                             gilda_params::indexed("td_fall_short", code) * 1e12);
    return (64.0 * state_level(side, HIGH, r, f) + 63.0 * state_level(side, LOW, r, f)) / 127.0
           + rise_share * (state_level(side, RPULSE, r, f) - state_level(side, HIGH, r, f))
           + fall_share * (state_level(side, FPULSE, r, f) - state_level(side, LOW, r, f));
  endfunction

  // Results at the nominal supply, kept while the drive, codes and enables stay the same, which
  // is most of every UI and all of idle
  real cached_level [2];
  real cached_resistance [2];
  real cached_share [2];
  real cached_fight [2];
  real cached_fit_fight [2];
  real cached_stage_current;
  real last_key [11];

  function automatic bit key_changed();
    real key [11];
    bit changed;
    key = '{drive_p[0], drive_p[1], drive_p[2], drive_n[0], drive_n[1], drive_n[2],
            real'({rise, fall}), real'({pcal, ncal}), real'({on_main, on_rise, on_fall, on_dummy}), 0.0, 0.0};
    changed = !started;
    for (int index = 0; index < 11; index++)
      if (key[index] != last_key[index]) changed = 1;
    last_key = key;
    return changed;
  endfunction

  task automatic evaluate();
    int  r;
    int  f;
    int  stage;
    int  current_stage;

    r = int'(rise);
    f = int'(fall);
    stage = stage_of(on_main, on_rise, on_fall, on_dummy);
    current_stage = stage >= 0 ? stage : (on_main ? MAIN : (on_dummy ? DUMMY : OFF));
    cached_stage_current = stage_current[current_stage];

    for (int side = 0; side < 2; side++) begin
      real m, rp, fp;
      real up, down, high_up, high_down;
      real thevenin, conductance, fit_thevenin, fit_conductance;
      real fitted_level, fitted_rout;
      real lane_up, lane_down, fit_up, fit_down;

      m = side == 0 ? drive_p[0] : drive_n[0];
      rp = side == 0 ? drive_p[1] : drive_n[1];
      fp = side == 0 ? drive_p[2] : drive_n[2];
      count_units(side, m, rp, fp, r, f, on_main, on_rise, on_fall, up, down);
      lane_up = g_pu[pcal];
      lane_down = g_pd[ncal];
      fit_up = g_pu[fit_pcal];
      fit_down = g_pd[fit_ncal];
      ideal_side(up, down, lane_up, lane_down, !on_main, thevenin, conductance);

      // The fitted charge per UI already holds the crowbar current's dips and bumps around the
      // edges, so only the steady part is moved from the fit codes to the lane's codes.
      cached_fight[side] = 0.0;
      cached_fit_fight[side] = 0.0;
      count_units(side, 1.0, 0.0, 0.0, r, f, on_main, on_rise, on_fall, high_up, high_down);
      if (stage >= 0) begin
        cached_fight[side] = fight(high_up, high_down, lane_up, lane_down);
        cached_fit_fight[side] = fight(high_up, high_down, fit_up, fit_down);
      end

      if (stage == ALL) begin
        fitted_level = state_level(side, LOW, r, f)
                       + (state_level(side, HIGH, r, f) - state_level(side, LOW, r, f)) * m
                       + (state_level(side, RPULSE, r, f) - state_level(side, HIGH, r, f)) * rp
                       + (state_level(side, FPULSE, r, f) - state_level(side, LOW, r, f)) * fp;
        fitted_rout = rout[side][LOW] + (rout[side][HIGH] - rout[side][LOW]) * m
                      + (rout[side][RPULSE] - rout[side][HIGH]) * rp
                      + (rout[side][FPULSE] - rout[side][LOW]) * fp;
        ideal_side(up, down, fit_up, fit_down, 0, fit_thevenin, fit_conductance);
        cached_level[side] = fitted_level + thevenin - fit_thevenin;
        cached_resistance[side] = fitted_rout * fit_conductance / conductance;
      end else if (stage >= 0) begin
        ideal_side(high_up, high_down, fit_up, fit_down, !on_main, fit_thevenin, fit_conductance);
        cached_level[side] = thevenin + stage_level[side][stage] - fit_thevenin;
        cached_resistance[side] = stage_rout[side][stage] * fit_conductance / conductance;
      end else begin
        cached_level[side] = thevenin;
        cached_resistance[side] = 1.0 / conductance;
      end
      cached_share[side] = up * lane_up / conductance;
    end

    // A rail code in traffic means the calibration's checks were bypassed.
    if (on_main && (pcal == 6'd0 || pcal == 6'd63 || ncal == 6'd0 || ncal == 6'd63)) begin
      if (!rail_warned) $warning("gilda_driver: rail code reaches the units (pcal %0d, ncal %0d)", pcal, ncal);
      rail_warned = 1;
    end else begin
      rail_warned = 0;
    end
  endtask

  always @(step) begin
    real scale;
    real total_static;

    if (key_changed()) evaluate();
    if (!started) begin
      for (int side = 0; side < 2; side++) mean_level[side] <= traffic_mean(side, int'(rise), int'(fall), int'(td));
      started = 1;
    end

    scale = (vdd_die - vss_die) / vdd;
    if (!(scale > 0.3 && scale < 1.7)) $fatal(1, "gilda_driver: die supply %g V out of range", vdd_die - vss_die);
    total_static = cached_stage_current;
    for (int side = 0; side < 2; side++) begin
      level[side] <= cached_level[side] * scale;
      resistance[side] <= cached_resistance[side];
      supply_share[side] <= cached_share[side];
      total_static += cached_fight[side] * scale - cached_fit_fight[side];
    end
    if (!(total_static > -1e-3 && total_static < 0.1)) $fatal(1, "gilda_driver: static current %g A", total_static);
    static_current <= total_static;
  end

endmodule
