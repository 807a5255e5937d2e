`timescale 1ps/100fs
// Bench supply and on-die decap: the ideal source, both 1 nH bondwires with their 0.1 ohm, and
// the decap's direct and damped parts, whose split comes from the parameter file. The die
// current closes through both bondwires, so the die rails sit symmetric about the source's midpoint.
module gilda_supply #(
  parameter real STEP = 0.5e-12
) (
  input  logic step,
  input  real  die_current,
  output real  vdd_die,
  output real  vss_die
);
  localparam real L_LOOP = 2e-9;
  localparam real R_LOOP = 0.2;

  real source;
  real c_direct;
  real c_damped;
  real r_damp;
  real loop_current;
  real v_direct;
  real v_damped;
  bit started;
  bit waited;

  initial begin
    source = gilda_params::get("vdd");
    c_direct = gilda_params::get("decap_cdirect") * gilda_params::get("cscale");
    c_damped = gilda_params::get("decap_cdamped") * gilda_params::get("cscale");
    r_damp = gilda_params::get("decap_rdamp") * gilda_params::get("rscale");
    if (!(c_direct > 1e-12 && c_direct < 1e-9 && c_damped >= 0.0 && c_damped < 1e-9 && r_damp < 1e3))
      $fatal(1, "gilda_supply: decap %g F direct, %g F behind %g ohm out of range", c_direct, c_damped, r_damp);

    // The damped branch's own time constant must stay well above the step, or the integration
    // goes unstable. A split with no damped part is allowed.
    if (c_damped > 0.0 && !(r_damp * c_direct * c_damped / (c_direct + c_damped) > 4.0 * STEP))
      $fatal(1, "gilda_supply: damped decap time constant below %g s", 4.0 * STEP);

    loop_current = 0.0;
    v_direct = source;
    v_damped = source;
    vdd_die = source;
    vss_die = 0.0;
    started = 0;
    waited = 0;
  end

  function automatic void slope(real i, real v, real vd, real load, output real di, output real dv, output real dvd);
    real damp;
    damp = c_damped > 0.0 ? (v - vd) / r_damp : 0.0;
    di = (source - R_LOOP * i - v) / L_LOOP;
    dv = (i - load - damp) / c_direct;
    dvd = c_damped > 0.0 ? damp / c_damped : 0.0;
  endfunction

  always @(step) if (waited) advance(); else waited = 1;

  task automatic advance();
    real i1, v1, d1, i2, v2, d2, i3, v3, d3, i4, v4, d4;

    // start at the DC point of the first current, which arrives one step late
    if (!(die_current > -0.05 && die_current < 0.2))
      $fatal(1, "gilda_supply: die current %g A", die_current);
    if (!started) begin
      loop_current = die_current;
      v_direct = source - R_LOOP * die_current;
      v_damped = v_direct;
      started = 1;
    end

    slope(loop_current, v_direct, v_damped, die_current, i1, v1, d1);
    slope(loop_current + 0.5 * STEP * i1, v_direct + 0.5 * STEP * v1, v_damped + 0.5 * STEP * d1, die_current, i2, v2, d2);
    slope(loop_current + 0.5 * STEP * i2, v_direct + 0.5 * STEP * v2, v_damped + 0.5 * STEP * d2, die_current, i3, v3, d3);
    slope(loop_current + STEP * i3, v_direct + STEP * v3, v_damped + STEP * d3, die_current, i4, v4, d4);
    loop_current += STEP / 6.0 * (i1 + 2.0 * i2 + 2.0 * i3 + i4);
    v_direct += STEP / 6.0 * (v1 + 2.0 * v2 + 2.0 * v3 + v4);
    v_damped += STEP / 6.0 * (d1 + 2.0 * d2 + 2.0 * d3 + d4);
    if (!(v_direct > 0.3 && v_direct < 1.2)) $fatal(1, "gilda_supply: die supply at %g V", v_direct);
    vdd_die <= 0.5 * (source + v_direct);
    vss_die <= 0.5 * (source - v_direct);
  endtask

endmodule
