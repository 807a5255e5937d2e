`timescale 1ps/100fs
// Rate-equation optics in mA: carriers and the log of the photon density, as in the bench's
// optics subcircuit, with the stated optical noise added at the output
module gilda_optics #(
  parameter real STEP = 0.5e-12,
  parameter real NOISE_RMS = 0.020
) (
  input  logic step,
  input  real  junction_ma,
  output real  opt_clean,
  output real  opt_ma
);
  localparam real I_TH = 0.8;
  localparam real I_TR = 0.4;
  localparam real T_CARRIER = 1e-9;
  localparam real T_PHOTON = 3e-12;
  localparam real COMPRESSION = 0.0829;
  localparam real SPONTANEOUS = 1e-4;
  localparam real K_OUT = 1.0 + COMPRESSION * (I_TH - I_TR);

  real carrier;
  real log_photon;
  real noise;
  longint unsigned state;

  initial begin
    // the 5 mA bias point
    carrier = 0.935;
    log_photon = 1.402;
    noise = gilda_params::noise_on() ? NOISE_RMS : 0.0;
    state = gilda_random::stream(gilda_params::plusarg_int("seed", 1), 200);
  end

  function automatic void slope(real j, real c, real s, output real dc, output real ds);
    real photons, gain;
    photons = $exp(s);
    gain = (c - I_TR) / (I_TH - I_TR) / (1.0 + COMPRESSION * photons);
    dc = (j - c - gain * photons) / T_CARRIER;
    ds = (gain - 1.0 + SPONTANEOUS * (c > 0.0 ? c : 0.0) / photons) / T_PHOTON;
  endfunction

  always @(step) begin
    real c1, s1, c2, s2, c3, s3, c4, s4;
    real output_ma;

    slope(junction_ma, carrier, log_photon, c1, s1);
    slope(junction_ma, carrier + 0.5 * STEP * c1, log_photon + 0.5 * STEP * s1, c2, s2);
    slope(junction_ma, carrier + 0.5 * STEP * c2, log_photon + 0.5 * STEP * s2, c3, s3);
    slope(junction_ma, carrier + STEP * c3, log_photon + STEP * s3, c4, s4);
    carrier += STEP / 6.0 * (c1 + 2.0 * c2 + 2.0 * c3 + c4);
    log_photon += STEP / 6.0 * (s1 + 2.0 * s2 + 2.0 * s3 + s4);

    if (!(carrier > -1e3 && carrier < 1e3 && log_photon > -30.0 && log_photon < 6.0))
      $fatal(1, "gilda_optics: carrier %g, log photon %g at junction %g mA", carrier, log_photon, junction_ma);
    output_ma = I_TH + K_OUT * $exp(log_photon);
    opt_clean <= output_ma;
    opt_ma <= noise > 0.0 ? output_ma + noise * gilda_random::normal(state) : output_ma;
  end

endmodule
