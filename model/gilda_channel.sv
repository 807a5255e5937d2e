`timescale 1ps/100fs
// Far end: pads, signal bondwires, module coupling capacitors, the VCSEL junction and its bias.
// The network is referenced to vss_die, which leaves out the die's bounce against the board. The
// node between a bondwire and its coupling capacitor carries no capacitance, and the bias
// inductors then fix the cathode potential algebraically.
module gilda_channel #(
  parameter real STEP = 0.5e-12
) (
  input  logic step,
  input  real  level [2],
  input  real  resistance [2],
  input  real  mean_level [2],
  output real  pad [2],
  output real  pad_current [2],
  output real  junction_ma
);
  localparam real L_WIRE = 300e-12;
  localparam real L_BIAS = 1e-6;
  localparam real C_COUPLE = 200e-12;
  localparam real R_JUNCTION = 50.0;
  localparam real C_JUNCTION = 300e-15;
  localparam real I_BIAS = 5e-3;
  localparam int STATES = 7;

  // state: pad P, pad N, wire current P, wire current N, coupling P, coupling N, junction
  real state [STATES];
  real c_pad;
  bit started;
  bit waited;

  initial begin
    c_pad = 150e-15 * gilda_params::get("cscale");
    started = 0;
    waited = 0;
    junction_ma = I_BIAS * 1e3;
  end

  function automatic void slope(real x [STATES], real source [2], real rout [2], output real dx [STATES]);
    real cathode;
    cathode = (x[0] + x[1] - x[4] - x[5] - x[6]) / (2.0 + L_WIRE / L_BIAS);
    dx[0] = ((source[0] - x[0]) / rout[0] - x[2]) / c_pad;
    dx[1] = ((source[1] - x[1]) / rout[1] - x[3]) / c_pad;
    dx[2] = (x[0] - x[4] - x[6] - cathode) / L_WIRE;
    dx[3] = (x[1] - x[5] - cathode) / L_WIRE;
    dx[4] = x[2] / C_COUPLE;
    dx[5] = x[3] / C_COUPLE;
    dx[6] = (x[2] + I_BIAS - x[6] / R_JUNCTION) / C_JUNCTION;
  endfunction

  always @(step) if (waited) advance(); else waited = 1;

  task automatic advance();
    real k1 [STATES], k2 [STATES], k3 [STATES], k4 [STATES], probe [STATES];
    real source [2], rout [2];

    // The driver's first outputs arrive one step late, so the far end waits a step and then
    // starts with the coupling capacitors at their mean charge and the bias already flowing.
    if (!started) begin
      state[0] = mean_level[0];
      state[1] = mean_level[1];
      state[2] = 0.0;
      state[3] = 0.0;
      state[4] = mean_level[0] - I_BIAS * R_JUNCTION;
      state[5] = mean_level[1];
      state[6] = I_BIAS * R_JUNCTION;
      started = 1;
    end

    source = level;
    rout = resistance;
    for (int side = 0; side < 2; side++)
      if (!(rout[side] > 1.0 && rout[side] < 1e9 && source[side] > -1.0 && source[side] < 2.0))
        $fatal(1, "gilda_channel: side %0d source %g V behind %g ohm", side, source[side], rout[side]);

    // classical Runge-Kutta over one step
    slope(state, source, rout, k1);
    for (int i = 0; i < STATES; i++) probe[i] = state[i] + 0.5 * STEP * k1[i];
    slope(probe, source, rout, k2);
    for (int i = 0; i < STATES; i++) probe[i] = state[i] + 0.5 * STEP * k2[i];
    slope(probe, source, rout, k3);
    for (int i = 0; i < STATES; i++) probe[i] = state[i] + STEP * k3[i];
    slope(probe, source, rout, k4);
    for (int i = 0; i < STATES; i++) state[i] += STEP / 6.0 * (k1[i] + 2.0 * k2[i] + 2.0 * k3[i] + k4[i]);

    for (int i = 0; i < STATES; i++)
      if (!(state[i] > -1e3 && state[i] < 1e3)) $fatal(1, "gilda_channel: state %0d is %g", i, state[i]);
    if (!(state[0] > -1.0 && state[0] < 2.0 && state[1] > -1.0 && state[1] < 2.0))
      $fatal(1, "gilda_channel: pads at %g V and %g V", state[0], state[1]);
    if (!(state[6] > -1.0 && state[6] < 1.5))
      $fatal(1, "gilda_channel: junction at %g V", state[6]);

    pad[0] <= state[0];
    pad[1] <= state[1];
    pad_current[0] <= (source[0] - state[0]) / rout[0];
    pad_current[1] <= (source[1] - state[1]) / rout[1];
    junction_ma <= state[6] / R_JUNCTION * 1e3;
  endtask

endmodule
