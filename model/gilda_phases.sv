`timescale 1ps/100fs
/* verilator lint_off ZERODLY */
// Bench clock phases: four 4 GHz phases with random jitter on every edge
module gilda_phases #(
  parameter real PERIOD = 250.0,
  parameter real FIRST_EDGE = 100.0,
  parameter real JITTER_RMS = 0.3
) (
  output logic [3:0] phase
);
  import gilda_random::*;

  for (genvar index = 0; index < 4; index++) begin : edges
    longint unsigned state;
    real stop_time;
    real jitter;
    real nominal;
    real target;

    // Each phase reads its own settings, because the order of initial blocks is not defined.
    initial begin
      stop_time = gilda_params::plusarg_real("ckw_stop", 1.0e30);
      jitter = gilda_params::noise_on() ? JITTER_RMS : 0.0;
      state = stream(gilda_params::plusarg_int("seed", 1), 100 + index);
      phase[index] = 1'b0;

      // Every edge is placed at its own nominal time plus a fresh deviate, so the jitter does
      // not accumulate from edge to edge.
      for (longint cycle = 0; ; cycle++) begin
        nominal = FIRST_EDGE + index * PERIOD / 4.0 + cycle * PERIOD;
        target = nominal + (jitter > 0.0 ? jitter * normal(state) : 0.0);
        if (target >= stop_time) break;
        #(target - $realtime);
        phase[index] = 1'b1;

        target = nominal + PERIOD / 2.0 + (jitter > 0.0 ? jitter * normal(state) : 0.0);
        if (target >= stop_time) break;
        #(target - $realtime);
        phase[index] = 1'b0;
      end
    end
  end

endmodule
/* verilator lint_on ZERODLY */
