`timescale 1ps/100fs
// Seeded normal deviates for the stated noise, the same on every simulator
package gilda_random;

  // splitmix64 step; state is the caller's own
  function automatic longint unsigned next(ref longint unsigned state);
    longint unsigned mixed;
    state = state + 64'h9E3779B97F4A7C15;
    mixed = state;
    mixed = (mixed ^ (mixed >> 30)) * 64'hBF58476D1CE4E5B9;
    mixed = (mixed ^ (mixed >> 27)) * 64'h94D049BB133111EB;
    return mixed ^ (mixed >> 31);
  endfunction

  // Uniform in (0, 1), never exactly 0 so that the logarithm below stays finite
  function automatic real uniform(ref longint unsigned state);
    longint unsigned bits;
    bits = next(state) >> 11;
    return (real'(bits) + 0.5) / 9007199254740992.0;
  endfunction

  // Box-Muller, one deviate a call
  function automatic real normal(ref longint unsigned state);
    real radius;
    real angle;
    radius = $sqrt(-2.0 * $ln(uniform(state)));
    angle = 6.283185307179586 * uniform(state);
    return radius * $cos(angle);
  endfunction

  // Separate streams for each generator from one seed
  function automatic longint unsigned stream(int seed, int generator);
    longint unsigned state;
    state = {32'(seed), 32'(generator)} ^ 64'hD1B54A32D192ED03;
    void'(next(state));
    return state;
  endfunction

endpackage
