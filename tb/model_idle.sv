`timescale 1ps/100fs
// Idle return on the model: idle, wake, the first host bit at the output and the last wrong bit

module model_idle;
  localparam logic [7:0] CTRL = 8'h00;
  localparam logic [7:0] BANK16 = 8'h04;
  localparam logic [7:0] BANK8 = 8'h08;
  localparam logic [7:0] CAL = 8'h0C;
  localparam logic [7:0] CALOVR = 8'h10;
  localparam logic [7:0] STATUS = 8'h14;
  localparam logic [31:0] START = 32'h1;
  localparam logic [31:0] RATE8 = 32'h2;
  localparam logic [31:0] OVERRIDE = 32'h10;
  localparam int PHASES = 25;
  localparam int MAX_LATENCY = 64;
  localparam int MAX_CYCLES = 512;
  localparam real WORD_PERIOD = 2000.0;
  localparam real CKW_PERIOD = 500.0;

  // resets, APB and lane side
  logic        por_n = 0;
  logic        presetn = 0;
  logic        pclk, psel, penable, pwrite, pready, pslverr;
  logic [7:0]  paddr;
  logic [31:0] pwdata, prdata;
  logic        ckw, wclk, word_taken;
  logic [31:0] word;
  logic        txidle;
  logic [7:0]  d;
  real         opt_ma;

  model_harness #(.PCLK_MHZ(25.0)) harness (
    .por_n, .presetn, .pclk, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr,
    .ckw, .wclk, .word, .txidle, .word_taken, .d, .opt_ma, .en(), .on_main(), .on_rise(), .on_fall(),
    .on_dummy(), .td(), .rise(), .fall(), .pcal(), .ncal(), .cal_on(), .cal_zero(), .cal_sel(), .cal_swap(),
    .cal_clk()
  );

  model_apb_host host (.pclk, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr);

  model_eye_probe #(.PHASES(PHASES), .MAX_CYCLES(MAX_CYCLES), .MAX_LATENCY(MAX_LATENCY)) probe (
    .ckw, .opt_ma, .d
  );

  // settings
  int idle_length = 64;
  int window_words = 96;
  int traffic_cycles = 48;
  int ready_timeout_us = 100;

  logic [31:0] control = START;

  // results: the idle return is the later of the first host bit and the last wrong bit, and the
  // clean figure counts only the last wrong bit, filler and host words alike
  int  worst_16g = 0;
  int  worst_8g = 0;
  int  host_16g = 0;
  int  host_8g = 0;
  int  clean_16g = 0;
  int  clean_8g = 0;
  logic kept = 1;
  real traffic_ripple = -1.0;
  real wake_ripple = -1.0;

  // Die supply extremes while a window is open, read once a step. The model's supply outputs
  // change only on its step, so no peak falls between two reads.
  bit  supply_open = 0;
  real supply_low;
  real supply_high;

  always @(harness.model_top.step)
    if (supply_open) begin
      real die;
      die = harness.vdd_die - harness.vss_die;
      if (!(die > 0.0 && die < 2.0)) $fatal(1, "idle: die supply at %g V", die);
      if (die < supply_low) supply_low = die;
      if (die > supply_high) supply_high = die;
    end

  task automatic open_supply_window();
    supply_low = 1.0e9;
    supply_high = -1.0e9;
    supply_open = 1;
  endtask

  // Peak to peak in mV since the window opened
  function automatic real close_supply_window(input string what);
    supply_open = 0;
    if (supply_high < supply_low) $fatal(1, "idle: no die supply sample over %s", what);
    return 1.0e3 * (supply_high - supply_low);
  endfunction

  // Host: words from a 31-bit LFSR, held at zero from the wake until the first word is taken.
  // At 8 Gb/s the lane takes a word every second word clock.
  logic        hold_zero;
  logic        half_rate;
  logic        pace;
  logic [30:0] host_state;

  function automatic logic [31:0] next_host_word();
    logic [31:0] value;
    for (int k = 0; k < 32; k++) begin
      value[k] = host_state[30];
      host_state = {host_state[29:0], host_state[30] ^ host_state[27]};
    end
    return value;
  endfunction

  always @(posedge wclk)
    if (hold_zero) begin
      word <= 0;
      pace <= 0;
    end else begin
      if (!half_rate || pace) word <= next_host_word();
      pace <= !pace;
    end

  function automatic logic [31:0] bank_word(input int rise_code, input int fall_code, input int td_code);
    return {19'b0, 5'(td_code), 4'(fall_code), 4'(rise_code)};
  endfunction

  // Poll STATUS until the masked bits equal value. A failure flag or the time-out clears reached.
  task automatic wait_status(input logic [31:0] mask, input logic [31:0] value, input string what,
                             output logic reached);
    logic [31:0] status;
    realtime began = $realtime;
    reached = 0;
    forever begin
      host.read(STATUS, status);
      if ((status & mask) == value) begin
        reached = 1;
        break;
      end
      if (status[2] || status[3] || status[4]) begin
        $display("idle: failure while waiting for %s, STATUS = 0x%08h", what, status);
        break;
      end
      if ($realtime - began > ready_timeout_us * 1.0e6) begin
        $display("idle: no %s after %0d us, STATUS = 0x%08h", what, ready_timeout_us, status);
        break;
      end
      #200000;
    end
  endtask

  // A lane that does not come back is given the window's length at both rates, so the rows fail
  // with a figure and the bench ends normally.
  task automatic never_returned(input string what);
    $display("idle: %s, so the lane never carries traffic", what);
    $display("idle_words_16g = %0d", window_words);
    $display("idle_words_8g = %0d", window_words);
    $display("bring_up = 0");
    $finish;

    // the caller must not go on to print anything after the end
    forever #1000;
  endtask

  task automatic expect_status(input logic [31:0] mask, input logic [31:0] value, input string what);
    logic reached;
    wait_status(mask, value, what, reached);
    if (!reached) never_returned($sformatf("no %s", what));
  endtask

  task automatic read_codes(output logic [31:0] codes [3]);
    host.read(BANK16, codes[0]);
    host.read(BANK8, codes[1]);
    host.read(CAL, codes[2]);
  endtask

  // Sampling point from traffic, then idle and wake at the rate in use
  task automatic idle_and_wake(input string label, input int stride, output int words, output int host_words,
                               output int clean_words);
    logic [31:0] codes_before [3];
    logic [31:0] codes_after [3];
    realtime fall_time, last_error, load_time, host_time;
    int compared, errors, host_bit;
    int window_cycles = 4 * window_words + 4;
    int waited;
    logic taken;
    real traffic_mv, wake_mv;

    // sampling point, with the die supply over the same ckw cycles
    repeat (64) @(posedge wclk);
    fork
      probe.record(traffic_cycles);
      begin
        @(posedge ckw);
        open_supply_window();
        repeat (traffic_cycles) @(posedge ckw);
        traffic_mv = close_supply_window("traffic");
      end
    join
    if (traffic_ripple < 0.0) traffic_ripple = traffic_mv;
    probe.find_eye(stride, 0, probe.bits);
    if (probe.height <= 0.0)
      $fatal(1, "idle: %s eye closed in traffic (%.4f mA)", label, probe.height);
    read_codes(codes_before);

    // idle
    @(posedge wclk);
    #1 txidle = 1;
    expect_status(32'h41, 32'h40, "idle");
    repeat (idle_length) @(posedge wclk);

    // wake, recording from just before txidle falls
    hold_zero = 1;
    taken = 0;
    fork
      probe.record(window_cycles);
      begin
        @(posedge ckw);
        @(posedge wclk);
        #1 txidle = 0;
        fall_time = $realtime;
        open_supply_window();

        // word_taken is high in the cycle whose closing edge takes the first (zero) word
        waited = 0;
        do begin
          @(negedge wclk);
          waited++;
        end while (!word_taken && waited < window_words);
        taken = word_taken;
        hold_zero = 0;
        @(posedge wclk);
        wake_mv = close_supply_window("wake");

        // The serialiser loads that word on the first ckw edge after the word clock that took it
        if (taken) begin
          do @(negedge ckw); while (!harness.logic_top.serialiser.load);
          @(posedge ckw);
          load_time = $realtime;
        end
      end
    join
    if (wake_mv > wake_ripple) wake_ripple = wake_mv;
    probe.slice(stride, fall_time, compared, errors, last_error);
    clean_words = probe.words_until_clean(fall_time, last_error, errors, WORD_PERIOD);

    // A late error leaves too few clean words behind it to count as recovered
    if ((last_error - fall_time) / WORD_PERIOD > window_words - 16) clean_words = window_words;

    // First host bit at the eye's sampling point. The probe takes d once a ckw cycle from its start
    // edge, so the load edge names the first host bit's index.
    host_words = window_words;
    if (taken) begin
      host_bit = 8 * int'((load_time - probe.start) / CKW_PERIOD);
      if (host_bit + MAX_LATENCY < probe.bits) begin
        host_time = probe.sample_time(host_bit, probe.latency, probe.phase);
        host_words = int'($ceil((host_time - fall_time) / WORD_PERIOD));
      end
    end
    words = host_words > clean_words ? host_words : clean_words;
    if (words > window_words) words = window_words;

    expect_status(32'h1, 32'h1, "traffic after wake");
    read_codes(codes_after);
    for (int k = 0; k < 3; k++)
      if (codes_before[k] != codes_after[k]) begin
        kept = 0;
        $display("idle: %s register %0d changed over idle: 0x%08h then 0x%08h", label, k,
                 codes_before[k], codes_after[k]);
      end

    $display("idle: %s, traffic eye %.4f mA at latency %0d UI and phase %.1f ps", label, probe.height,
             probe.latency, probe.phase * 62.5 / PHASES);
    $display("idle: %s, after wake %0d errors in %0d bits, the last %.2f word clocks after txidle fell: %0d",
             label, errors, compared, (last_error - fall_time) / WORD_PERIOD, clean_words);
    if (taken)
      $display("idle: %s, first host word loaded %.2f word clocks after txidle fell, first host bit sampled in word clock %0d",
               label, (load_time - fall_time) / WORD_PERIOD, host_words);
    else
      $display("idle: %s, no host word taken within %0d word clocks", label, window_words);
    $display("idle: %s, back in traffic after %0d word clocks", label, words);
    $display("idle: %s, die supply %.2f mV peak to peak in traffic and %.2f mV from txidle falling (%.3f us) to word_taken",
             label, traffic_mv, wake_mv, fall_time * 1.0e-6);
  endtask

  task automatic switch_rate(input logic to_half);
    host.write(CTRL, to_half ? control | RATE8 : control);
    half_rate = to_half;
    expect_status(32'h81, to_half ? 32'h81 : 32'h01, to_half ? "traffic at 8 Gb/s" : "traffic at 16 Gb/s");
  endtask

  initial begin
    int rise_code, fall_code, td_code, rise8, fall8, td8;
    int far_rise, far_fall, pcal_code, ncal_code;
    int words, host_words, clean_words;

    word = 0;
    txidle = 0;
    hold_zero = 0;
    half_rate = 0;
    pace = 0;
    host_state = 31'h5A5A_1234;
    if (!($value$plusargs("rise=%d", rise_code) && $value$plusargs("fall=%d", fall_code)
          && $value$plusargs("td=%d", td_code)))
      $fatal(1, "idle: give the trained BANK16 codes as +rise= +fall= +td=");
    if (!($value$plusargs("rise8=%d", rise8) && $value$plusargs("fall8=%d", fall8)
          && $value$plusargs("td8=%d", td8)))
      $fatal(1, "idle: give the trained BANK8 codes as +rise8= +fall8= +td8=");
    if (!$value$plusargs("far_rise=%d", far_rise)) far_rise = 15;
    if (!$value$plusargs("far_fall=%d", far_fall)) far_fall = 0;
    void'($value$plusargs("idle_length=%d", idle_length));
    void'($value$plusargs("window_words=%d", window_words));
    void'($value$plusargs("ready_timeout_us=%d", ready_timeout_us));
    if (window_words < 48 || 4 * window_words + 4 > MAX_CYCLES)
      $fatal(1, "idle: +window_words=%0d out of range", window_words);

    // bring-up into traffic at 16 Gb/s with host words
    #10000;
    por_n = 1;
    repeat (4) @(negedge pclk);
    presetn = 1;
    host.write(BANK16, bank_word(rise_code, fall_code, td_code));
    host.write(BANK8, bank_word(rise8, fall8, td8));
    if ($value$plusargs("pcal=%d", pcal_code) && $value$plusargs("ncal=%d", ncal_code)) begin
      host.write(CALOVR, {18'b0, 6'(ncal_code), 2'b0, 6'(pcal_code)});
      control = START | OVERRIDE;
    end
    host.write(CTRL, control);
    expect_status(32'h1, 32'h1, "traffic after bring-up");

    // trained codes at both rates
    idle_and_wake("16 Gb/s trained", 1, words, host_words, clean_words);
    worst_16g = words;
    host_16g = host_words;
    clean_16g = clean_words;
    switch_rate(1);
    idle_and_wake("8 Gb/s trained", 2, words, host_words, clean_words);
    worst_8g = words;
    host_8g = host_words;
    clean_8g = clean_words;

    // rise and fall codes far apart at both rates
    host.write(BANK8, bank_word(far_rise, far_fall, td8));
    host.write(BANK16, bank_word(far_rise, far_fall, td_code));
    idle_and_wake("8 Gb/s far apart", 2, words, host_words, clean_words);
    if (words > worst_8g) worst_8g = words;
    if (host_words > host_8g) host_8g = host_words;
    if (clean_words > clean_8g) clean_8g = clean_words;
    switch_rate(0);
    idle_and_wake("16 Gb/s far apart", 1, words, host_words, clean_words);
    if (words > worst_16g) worst_16g = words;
    if (host_words > host_16g) host_16g = host_words;
    if (clean_words > clean_16g) clean_16g = clean_words;

    $display("idle_words_16g = %0d", worst_16g);
    $display("idle_words_8g = %0d", worst_8g);
    $display("bring_up = 1");
    $display("host_words_16g = %0d", host_16g);
    $display("host_words_8g = %0d", host_8g);
    $display("clean_words_16g = %0d", clean_16g);
    $display("clean_words_8g = %0d", clean_8g);
    $display("codes_kept = %0d", kept);
    $display("traffic_ripple_mv = %.2f", traffic_ripple);
    $display("wake_ripple_mv = %.2f", wake_ripple);
    $finish;
  end
endmodule
