`timescale 1ps/100fs
// Calibration replicas, vref and the comparator. Replica A is the pull-up legs of two units into
// Rprec, replica B the same two pull-ups against two units' pull-down legs. The second unit of each
// pair takes its own code (cal_pcode_up, cal_ncode_up). The comparator decides at each rising edge
// of cal_clk with its offset and trim, the trim's half element adding half a step.
module gilda_calibration (
  input  logic       cal_on,
  input  logic       cal_zero,
  input  logic       cal_sel,
  input  logic       cal_swap,
  input  logic       cal_clk,
  input  logic [5:0] cal_pcode,
  input  logic [5:0] cal_ncode,
  input  logic [5:0] cal_pcode_up,
  input  logic [5:0] cal_ncode_up,
  input  logic [5:0] cal_trim,
  input  logic       cal_trim_half,
  input  real        vdd_die,
  input  real        vss_die,
  output logic       cmp_out
);
  real r_prec;
  real g_pu [64];
  real g_pd [64];
  real offset;
  real trim_step;
  string fault;

  initial begin
    for (int code = 0; code < 64; code++) begin
      g_pu[code] = gilda_params::indexed("g_pu", code);
      g_pd[code] = gilda_params::indexed("g_pd", code);
    end
    offset = gilda_params::plusarg_real("cmp_offset", gilda_params::get("cmp_offset"));
    trim_step = gilda_params::get("cmp_trim_lsb");
    r_prec = gilda_params::plusarg_real("rprec_ohm", 1550.0);
    if (!(r_prec > 1000.0 && r_prec < 2500.0))
      $fatal(1, "gilda_calibration: +rprec_ohm=%g out of range", r_prec);
    if (!(offset > -0.1 && offset < 0.1 && trim_step > 0.0 && trim_step < 0.02))
      $fatal(1, "gilda_calibration: offset %g V or trim step %g V out of range", offset, trim_step);
    fault = "";
    if ($value$plusargs("rprec=%s", fault) && fault != "open" && fault != "short")
      $fatal(1, "gilda_calibration: +rprec=%s, expected open or short", fault);
    cmp_out = 1'b0;
  end

  // Replica A into Rprec, with the two fault cases of the precision resistor
  function automatic real replica_a(real supply, int pcode, int pcode_up);
    real pull_up;
    pull_up = 1.0 / (g_pu[pcode] + g_pu[pcode_up]);
    if (fault == "open") return supply;
    if (fault == "short") return 0.0;
    return supply * r_prec / (r_prec + pull_up);
  endfunction

  function automatic real replica_b(real supply, int pcode, int pcode_up, int ncode, int ncode_up);
    real pull_up, pull_down;
    pull_up = 1.0 / (g_pu[pcode] + g_pu[pcode_up]);
    pull_down = 1.0 / (g_pd[ncode] + g_pd[ncode_up]);
    return supply * pull_down / (pull_up + pull_down);
  endfunction

  always @(posedge cal_clk) begin
    real supply, vref, node, trim, difference;
    supply = vdd_die - vss_die;
    vref = 0.5 * supply;
    node = cal_zero ? vref
                    : (cal_sel ? replica_b(supply, int'(cal_pcode), int'(cal_pcode_up), int'(cal_ncode),
                                           int'(cal_ncode_up))
                               : replica_a(supply, int'(cal_pcode), int'(cal_pcode_up)));
    trim = real'(cal_trim) + (cal_trim_half ? 0.5 : 0.0);
    difference = (cal_swap ? vref - node : node - vref) + offset - (trim - 32.0) * trim_step;

    // an unpowered comparator answers low
    cmp_out <= cal_on && difference > 0.0;
  end

endmodule
