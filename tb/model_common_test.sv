`timescale 1ps/100fs
// Known-answer checks of the eye probe on a synthetic optical waveform

module model_common_test;
  localparam real UNIT_INTERVAL = 62.5;
  localparam real EDGE = 20.0;
  localparam int LATENCY = 7;
  localparam int PHASES = 25;
  localparam int HISTORY = 16384;

  logic       ckw;
  logic [7:0] d;
  real        opt_ma;

  model_eye_probe #(.PHASES(PHASES), .MAX_CYCLES(512), .MAX_LATENCY(64)) probe (.ckw, .opt_ma, .d);

  // test controls
  string   test_case;
  logic    doubled;
  logic    only_ones;
  real     droop;
  realtime wrong_until;

  int checks = 0;
  int failures = 0;

  // ckw at 2 GHz, one group of eight bits launched at each rising edge as the logic does
  initial begin
    ckw = 0;
    forever #250 ckw = ~ckw;
  end

  logic    history [HISTORY];
  realtime first_launch = -1.0;
  int      launched = 0;
  logic [6:0] lfsr = 7'h7F;

  always @(posedge ckw) begin
    logic [7:0] group;
    logic value;
    for (int k = 0; k < 8; k++) begin
      if (!doubled || k % 2 == 0) begin
        value = lfsr[6];
        lfsr = {lfsr[5:0], lfsr[6] ^ lfsr[5]};
      end else value = group[k - 1];
      group[k] = only_ones ? 1'b1 : value;
    end
    d <= group;
    if (first_launch < 0.0) first_launch = $realtime;
    for (int k = 0; k < 8; k++) history[launched + k] = group[k];
    launched += 8;
  end

  // Output: the bits LATENCY UI late, 3 mA low and 7 mA high with linear 20 ps edges. Ones that
  // follow four ones droop by `droop`, and bits centred before wrong_until are inverted.
  function automatic real level_of(input int n, input realtime centre);
    real level;
    logic value = history[n];
    if (centre < wrong_until) value = !value;
    level = value ? 7.0 : 3.0;
    if (value && n >= 4 && history[n - 1] && history[n - 2] && history[n - 3] && history[n - 4])
      level -= droop;
    return level;
  endfunction

  initial begin
    real position, into, centre, now_level, previous;
    int n;

    opt_ma = 5.0;
    forever begin
      #0.5;
      if (test_case == "nan" && $realtime > 20000.0) opt_ma = 0.0 / 0.0;
      else if (first_launch >= 0.0) begin
        position = ($realtime - first_launch) / UNIT_INTERVAL - LATENCY;
        n = int'($floor(position));
        into = (position - n) * UNIT_INTERVAL;
        centre = first_launch + (n + LATENCY + 0.5) * UNIT_INTERVAL;
        if (n < 1 || n >= launched) opt_ma = 5.0;
        else begin
          now_level = level_of(n, centre);
          previous = level_of(n - 1, centre - UNIT_INTERVAL);
          opt_ma = into < EDGE ? previous + (now_level - previous) * into / EDGE : now_level;
        end
      end
    end
  end

  task automatic check(input string what, input logic good);
    checks++;
    if (!good) begin
      failures++;
      $display("probe check failed: %s", what);
    end
  endtask

  function automatic logic near(input real value, input real expected, input real tolerance);
    return value >= expected - tolerance && value <= expected + tolerance;
  endfunction

  initial begin
    int compared, errors, words;
    realtime last_error, from;

    doubled = 0;
    only_ones = 0;
    droop = 0.0;
    wrong_until = -1.0;
    if (!$value$plusargs("case=%s", test_case)) test_case = "known";
    only_ones = test_case == "only_ones";
    repeat (4) @(posedge ckw);

    // Clean eye: 4 mA at latency 7, centred in the flat part of the UI (20 to 62.5 ps)
    probe.record(40);
    probe.find_eye(1, 0, probe.bits);
    check("clean eye height 4 mA", near(probe.height, 4.0, 0.01));
    check("clean eye threshold 5 mA", near(probe.threshold, 5.0, 0.01));
    check("clean eye latency 7 UI", probe.latency == LATENCY);
    check("clean eye centred near 41 ps", near(probe.phase * UNIT_INTERVAL / PHASES, 41.0, 2.6));
    probe.slice(1, probe.start, compared, errors, last_error);
    check("clean eye sliced without errors", errors == 0 && compared == probe.bits);
    check("no errors, no words", probe.words_until_clean(probe.start, last_error, errors, 2000.0) == 0);

    // Bits centred before 10.3 word clocks after `from` are wrong, so the last wrong one is
    // sampled 10.27 to 10.31 word clocks after it and the lane is clean after word clock 11
    fork
      probe.record(80);
      begin
        @(posedge ckw);
        from = $realtime + 1000.0;
        wrong_until = from + 10.3 * 2000.0;
      end
    join
    probe.slice(1, from, compared, errors, last_error);
    words = probe.words_until_clean(from, last_error, errors, 2000.0);
    check("errors found before the recovery", errors > 0);
    check("last error 10.27 to 10.31 word clocks on", near((last_error - from) / 2000.0, 10.29, 0.02));
    check("clean after word clock 11", words == 11);
    wrong_until = -1.0;

    // Drooping long runs of ones close the eye by exactly the droop
    droop = 1.5;
    probe.record(40);
    probe.find_eye(1, 0, probe.bits);
    check("drooped eye height 2.5 mA", near(probe.height, 2.5, 0.01));
    check("drooped eye threshold 4.25 mA", near(probe.threshold, 4.25, 0.01));
    droop = 0.0;

    // Doubled bits: sliced on one copy in two
    doubled = 1;
    repeat (2) @(posedge ckw);
    probe.record(40);
    probe.find_eye(2, 0, probe.bits);
    check("doubled eye height 4 mA", near(probe.height, 4.0, 0.01));
    probe.slice(2, probe.start, compared, errors, last_error);
    check("doubled eye sliced without errors", errors == 0 && compared == probe.bits / 2);

    $display("probe_checks = %0d", checks);
    $display("probe_failures = %0d", failures);
    $finish;
  end
endmodule
