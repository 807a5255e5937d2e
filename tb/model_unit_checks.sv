`timescale 1ps/100fs
// Self-checks of the model's clocks, serial order, idle and calibration blocks
module model_unit_checks;
  logic       por_n;
  logic       ckw;
  logic [7:0] d;
  logic       en, on_main, on_rise, on_fall, on_dummy;
  logic [4:0] td;
  logic [3:0] rise, fall;
  logic [5:0] pcal, ncal;
  logic       cal_on, cal_zero, cal_sel, cal_swap, cal_clk;
  logic [5:0] cal_pcode, cal_ncode, cal_pcode_up, cal_ncode_up;
  logic [5:0] cal_trim;
  logic       cal_trim_half;
  logic       cmp_out;
  real        opt_ma, vdd_die, vss_die, pad_p, pad_n;

  gilda_model model (.*);

  int failures = 0;
  int tests = 0;

  task automatic check(string name, bit passed, string detail);
    tests++;
    if (!passed) failures++;
    $display("test %s %s (%s)", name, passed ? "pass" : "FAIL", detail);
  endtask

  // k0 edges, ck2 and ckw edges
  int  k0_edges = 0;
  real k0_times [$];
  real ckw_times [$];
  real ck2_first = -1.0;
  real ser_times [$];
  logic ser_values [$];

  always @(posedge model.phase[0]) begin
    real now;
    now = $realtime;
    k0_edges++;
    k0_times.push_back(now);
  end
  always @(posedge ckw) begin
    real now;
    now = $realtime;
    ckw_times.push_back(now);
  end
  always @(posedge model.ck2) if (ck2_first < 0.0) ck2_first = $realtime;
  always @(model.ser) begin
    real now;
    now = $realtime;
    ser_times.push_back(now);
    ser_values.push_back(model.ser);
  end

  // one comparator decision, the second unit of each replica on its own code
  task automatic decide_pair(bit zero, bit select, bit swap, int pcode, int pcode_up, int ncode,
                             int ncode_up, int trim, output bit decision);
    cal_zero = zero;
    cal_sel = select;
    cal_swap = swap;
    cal_pcode = 6'(pcode);
    cal_ncode = 6'(ncode);
    cal_pcode_up = 6'(pcode_up);
    cal_ncode_up = 6'(ncode_up);
    cal_trim = 6'(trim);
    cal_trim_half = 1'b0;
    #200 cal_clk = 1'b1;
    #200 cal_clk = 1'b0;
    decision = cmp_out;
  endtask

  task automatic decide(bit zero, bit select, bit swap, int pcode, int ncode, int trim, output bit decision);
    decide_pair(zero, select, swap, pcode, pcode, ncode, ncode, trim, decision);
  endtask

  // the comparator's sense at trim 32, from the conductance tables
  function automatic real pair(string stem, int code, int code_up);
    return gilda_params::indexed(stem, code) + gilda_params::indexed(stem, code_up);
  endfunction

  function automatic bit above_a(int pcode, int pcode_up, real offset);
    real supply, pull_up;
    supply = vdd_die - vss_die;
    pull_up = 1.0 / pair("g_pu", pcode, pcode_up);
    return supply * 1550.0 / (1550.0 + pull_up) - 0.5 * supply + offset > 0.0;
  endfunction

  function automatic bit above_b(int pcode, int pcode_up, int ncode, int ncode_up, real offset);
    real supply, pull_up, pull_down;
    supply = vdd_die - vss_die;
    pull_up = 1.0 / pair("g_pu", pcode, pcode_up);
    pull_down = 1.0 / pair("g_pd", ncode, ncode_up);
    return supply * pull_down / (pull_up + pull_down) - 0.5 * supply + offset > 0.0;
  endfunction

  real stop_time;
  int  por_edge;

  initial begin
    bit decision;
    bit previous;
    int flips;
    int flip_code;
    int expected_code;
    int misses;
    real offset;
    real lsb;

    stop_time = gilda_params::plusarg_real("ckw_stop", -1.0);
    d = '0;
    {en, on_main, on_rise, on_fall, on_dummy} = '0;
    td = 5'd9;
    rise = 4'd15;
    fall = 4'd15;
    pcal = 6'(int'(gilda_params::get("fit_pcal")));
    ncal = 6'(int'(gilda_params::get("fit_ncal")));
    {cal_on, cal_zero, cal_sel, cal_swap, cal_clk} = '0;
    cal_pcode = '0;
    cal_ncode = '0;
    cal_pcode_up = '0;
    cal_ncode_up = '0;
    cal_trim = 6'd32;
    cal_trim_half = 1'b0;
    por_n = 1'b0;

    // divider reset
    #1010 por_n = 1'b1;
    por_edge = k0_edges;
    wait (ck2_first >= 0.0);
    check("div2_third_k0_edge", k0_edges - por_edge == 3, $sformatf("ck2 rose on k0 edge %0d after reset", k0_edges - por_edge));

    // missing clock: nothing after the stop time
    if (stop_time > 0.0) begin
      /* verilator lint_off ZERODLY */
      #(stop_time + 2000.0 - $realtime);
      /* verilator lint_on ZERODLY */
      check("ckw_stops", ckw_times[$] <= stop_time, $sformatf("last ckw edge at %0.1f ps", ckw_times[$]));
      $display("failures = %0d", failures);
      $display("tests = %0d", tests);
      $finish;
    end

    // ckw period over 100 cycles
    #52000;
    begin
      int count;
      real period;
      count = ckw_times.size();
      period = (ckw_times[count - 1] - ckw_times[count - 101]) / 100.0;
      check("ckw_period", period > 499.9 && period < 500.1, $sformatf("%0.3f ps", period));
    end

    // phase jitter: spread of k0 edges about their nominal grid
    begin
      real sum, squares, deviation, rms, expected;
      int count;
      sum = 0.0;
      squares = 0.0;
      count = 0;
      for (int index = 1; index < k0_times.size(); index++) begin
        deviation = k0_times[index] - k0_times[0] - 250.0 * index;
        sum += deviation;
        squares += deviation * deviation;
        count++;
      end
      rms = $sqrt(squares / count - (sum / count) * (sum / count));
      expected = gilda_params::noise_on() ? 0.3 : 0.0;
      check("phase_jitter_rms", rms > expected * 0.85 - 0.05 && rms < expected * 1.15 + 0.05,
            $sformatf("%0.3f ps rms over %0d edges, expected %0.1f", rms, count, expected));
    end

    // serial order: one group with only d[2] set, sent into the running lane
    begin
      real capture;
      real expected;
      real found;
      {en, on_main, on_rise, on_fall, on_dummy} = '1;
      @(posedge ckw) d = 8'b0000_0100;
      @(posedge model.ck2) capture = $realtime;
      @(posedge ckw) d = 8'b0000_0000;
      #1000;
      found = -1.0;
      foreach (ser_times[index]) if (ser_values[index] && ser_times[index] > capture && found < 0.0) found = ser_times[index];
      expected = capture + 250.0 + 2 * 62.5 + gilda_params::get("ser_delay") * 1e12
                 - 0.5 * gilda_params::get("ser_dcd") * 1e12;
      check("serial_order_d2_third", found > expected - 2.0 && found < expected + 2.0,
            $sformatf("ser rose %0.2f ps after the capture, expected %0.2f", found - capture, expected - capture));
    end

    // idle: every unit off, the keepers hold the pads and the VCSEL keeps its bias
    {en, on_main, on_rise, on_fall, on_dummy} = '0;
    #20000;
    check("idle_pads_at_keeper", pad_p - vss_die > gilda_params::get("keep_level") - 0.04
                                 && pad_p - vss_die < gilda_params::get("keep_level") + 0.04
                                 && pad_n - vss_die > gilda_params::get("keep_level") - 0.04
                                 && pad_n - vss_die < gilda_params::get("keep_level") + 0.04,
          $sformatf("pads at %0.4f V and %0.4f V", pad_p - vss_die, pad_n - vss_die));
    check("idle_vcsel_at_bias", opt_ma > 4.6 && opt_ma < 5.4, $sformatf("%0.3f mA", opt_ma));

    // comparator trim with both inputs on vref
    cal_on = 1'b1;
    offset = gilda_params::plusarg_real("cmp_offset", gilda_params::get("cmp_offset"));
    lsb = gilda_params::get("cmp_trim_lsb");
    flip_code = -1;
    for (int trim = 0; trim < 64; trim++) begin
      decide(1, 0, 0, 0, 0, trim, decision);
      if (!decision && flip_code < 0) flip_code = trim;
    end
    expected_code = 0;
    while (expected_code < 64 && offset - (expected_code - 32) * lsb > 0.0) expected_code++;
    check("trim_flip", flip_code == expected_code, $sformatf("decision fell at trim %0d, expected %0d", flip_code, expected_code));

    // the half element puts the trim half a step up
    misses = 0;
    for (int trim = 0; trim < 64; trim++) begin
      cal_zero = 1'b1;
      cal_swap = 1'b0;
      cal_trim = 6'(trim);
      cal_trim_half = 1'b1;
      #200 cal_clk = 1'b1;
      #200 cal_clk = 1'b0;
      if (cmp_out != (offset - (trim + 0.5 - 32) * lsb > 0.0)) misses++;
    end
    cal_trim_half = 1'b0;
    check("trim_half_step", misses == 0, $sformatf("%0d codes decided otherwise with the half element", misses));

    // replica A: rcal rises with pcal and crosses vref where the pull-up pair meets Rprec
    expected_code = 0;
    while (expected_code < 64 && !above_a(expected_code, expected_code, offset)) expected_code++;
    flips = 0;
    flip_code = -1;
    for (int code = 0; code < 64; code++) begin
      decide(0, 0, 0, code, 0, 32, decision);
      if (code > 0 && decision != previous) begin
        flips++;
        flip_code = code;
      end
      previous = decision;
    end
    if (!$test$plusargs("rprec=")) check("replica_a_order0", flips == 1 && flip_code == expected_code && previous,
          $sformatf("%0d flips, at code %0d, expected %0d", flips, flip_code, expected_code));
    decide(0, 0, 1, expected_code - 1, 0, 32, decision);
    previous = decision;
    decide(0, 0, 1, expected_code, 0, 32, decision);
    if (!$test$plusargs("rprec=") && offset == 0.0)
      check("replica_a_order1_inverted", previous && !decision, "swap gives the opposite sense");

    // replica B: rint falls with ncal, crossing where the pull-down matches the pull-up at pcal
    expected_code = 0;
    while (expected_code < 64 && above_b(int'(gilda_params::get("fit_pcal")), int'(gilda_params::get("fit_pcal")),
                                         expected_code, expected_code, offset))
      expected_code++;
    flips = 0;
    flip_code = -1;
    for (int code = 0; code < 64; code++) begin
      decide(0, 1, 0, int'(gilda_params::get("fit_pcal")), code, 32, decision);
      if (code > 0 && decision != previous) begin
        flips++;
        flip_code = code;
      end
      previous = decision;
    end
    check("replica_b_order0", flips == 1 && flip_code == expected_code && !previous,
          $sformatf("%0d flips, at code %0d, expected %0d", flips, flip_code, expected_code));

    // half-code pairs: with the second unit a code up, each decision follows the pair's conductance
    misses = 0;
    for (int code = 0; code < 63; code++) begin
      decide_pair(0, 0, 0, code, code + 1, 0, 0, 32, decision);
      if (decision != above_a(code, code + 1, offset)) misses++;
    end
    if (!$test$plusargs("rprec="))
      check("replica_a_half_code", misses == 0, $sformatf("%0d of 63 pairs decided against the table", misses));
    // replica B with its pull-ups a code apart too, swept at whole codes and at pairs
    misses = 0;
    for (int code = 0; code < 63; code++)
      for (int up = 0; up < 2; up++) begin
        decide_pair(0, 1, 0, int'(gilda_params::get("fit_pcal")), int'(gilda_params::get("fit_pcal")) + 1, code,
                    code + up, 32, decision);
        if (decision != above_b(int'(gilda_params::get("fit_pcal")), int'(gilda_params::get("fit_pcal")) + 1, code,
                                code + up, offset))
          misses++;
      end
    check("replica_b_half_code", misses == 0, $sformatf("%0d of 126 decisions against the table", misses));

    // precision resistor faults push every decision to one rail
    begin
      string fault;
      if ($value$plusargs("rprec=%s", fault)) begin
        flips = 0;
        for (int code = 0; code < 64; code++) begin
          decide(0, 0, 0, code, 0, 32, decision);
          if (decision != (fault == "open")) flips++;
        end
        check("rprec_fault", flips == 0, $sformatf("+rprec=%s, %0d decisions off the rail", fault, flips));
      end
    end

    $display("failures = %0d", failures);
    $display("tests = %0d", tests);
    $finish;
  end

endmodule
