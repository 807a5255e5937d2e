`timescale 1ps/100fs
// Self-checking bench of gilda_logic around the real-number model gilda_model

module logic_gilda;

  localparam logic [7:0] CTRL   = 8'h00;
  localparam logic [7:0] BANK16 = 8'h04;
  localparam logic [7:0] BANK8  = 8'h08;
  localparam logic [7:0] CAL    = 8'h0C;
  localparam logic [7:0] CALOVR = 8'h10;
  localparam logic [7:0] STATUS = 8'h14;
  localparam logic [7:0] CALDBG = 8'h18;

  localparam logic [31:0] START   = 32'h01;
  localparam logic [31:0] RATE8   = 32'h02;
  localparam logic [31:0] PRBS    = 32'h04;
  localparam logic [31:0] PRBS31  = 32'h08;
  localparam logic [31:0] CAL_OVERRIDE = 32'h10;

  localparam logic [3:0] SEQ_READY = 4'd8;
  localparam logic [3:0] SEQ_FAIL  = 4'd9;

  // Codes of the two banks in these tests
  localparam logic [31:0] CODES16 = {19'd0, 5'd11, 4'd6, 4'd13};
  localparam logic [31:0] CODES8  = {19'd0, 5'd22, 4'd2, 4'd4};

  // Resets and APB
  logic        por_n = 1'b0;
  logic        presetn = 1'b0;
  logic        pclk;
  logic        psel = 1'b0;
  logic        penable = 1'b0;
  logic        pwrite = 1'b0;
  logic [7:0]  paddr = 8'h00;
  logic [31:0] pwdata = 32'd0;
  logic [31:0] prdata;
  logic        pready, pslverr;

  // Lane side
  logic        ckw, wclk, word_taken;
  logic [31:0] word = 32'd0;
  logic        txidle = 1'b1;
  logic [7:0]  d;
  logic        en, on_main, on_rise, on_fall, on_dummy;
  logic [4:0]  td;
  logic [3:0]  rise, fall;
  logic [5:0]  pcal, ncal;
  logic        cal_on, cal_zero, cal_sel, cal_swap, cal_clk;
  real         opt_ma;

  model_harness #(.PCLK_MHZ(200.0)) harness (.*);

  // Test bookkeeping

  string test_name = "";
  int    test_checks;
  int    test_misses;
  int    tests_run = 0;
  int    tests_failed = 0;

  task automatic begin_test(input string name);
    test_name = name;
    test_checks = 0;
    test_misses = 0;
  endtask

  task automatic check(input bit condition, input string what);
    test_checks++;
    if (!condition) begin
      test_misses++;
      $display("  %s: miss: %s (at %.3f ns)", test_name, what, $realtime / 1000.0);
    end
  endtask

  task automatic end_test();
    tests_run++;
    if (test_misses != 0 || test_checks == 0) tests_failed++;
    $display("test %s %s (%0d checks, %0d missed)", test_name,
             test_misses == 0 && test_checks != 0 ? "pass" : "fail", test_checks, test_misses);
  endtask

  // APB host

  // We drive on the falling edge, so the block sees stable inputs at every rising edge.
  task automatic transfer(input bit write, input logic [7:0] address, input logic [31:0] data,
                          output logic [31:0] result, output bit error);
    @(negedge pclk);
    psel = 1'b1;
    penable = 1'b0;
    pwrite = write;
    paddr = address;
    pwdata = data;

    @(negedge pclk);
    penable = 1'b1;
    #1;
    result = prdata;
    error = pslverr;
    check(pready === 1'b1, "pready high in the access phase");

    @(negedge pclk);
    psel = 1'b0;
    penable = 1'b0;
    pwrite = 1'b0;
  endtask

  task automatic write(input logic [7:0] address, input logic [31:0] data);
    logic [31:0] unused;
    bit error;
    transfer(1'b1, address, data, unused, error);
    check(!error, $sformatf("write to 0x%02h accepted", address));
  endtask

  task automatic read(input logic [7:0] address, output logic [31:0] data);
    bit error;
    transfer(1'b0, address, 32'd0, data, error);
    check(!error, $sformatf("read of 0x%02h accepted", address));
  endtask

  // Poll STATUS until (STATUS & mask) == value, for at most limit_ns
  task automatic wait_status(input logic [31:0] mask, input logic [31:0] value, input int limit_ns,
                             output logic [31:0] status, output bit reached);
    realtime began = $realtime;
    reached = 1'b0;
    forever begin
      read(STATUS, status);
      if ((status & mask) == value) begin
        reached = 1'b1;
        break;
      end
      if ($realtime - began > limit_ns * 1000.0) break;
      #20000;
    end
  endtask

  // Monitors

  // Word clock count and enable history
  int wclk_count = 0;
  int en_rose, dummy_rose, main_rose, rise_rose, fall_rose, taken_at;
  int en_fell;
  int taken_pulses = 0;
  int enable_order_misses = 0;
  bit en_seen = 1'b0;
  bit any_group_seen = 1'b0;
  bit rail_seen = 1'b0;

  always @(posedge wclk) begin
    wclk_count++;
    #1;
    if (word_taken) begin
      taken_pulses++;
      taken_at = wclk_count;
    end
  end

  always @(posedge en)       begin en_rose = wclk_count;    en_seen = 1'b1; end
  always @(negedge en)         en_fell = wclk_count;
  always @(posedge on_dummy) begin dummy_rose = wclk_count; any_group_seen = 1'b1; end
  always @(posedge on_main)  begin main_rose = wclk_count;  any_group_seen = 1'b1; end
  always @(posedge on_rise)  begin rise_rose = wclk_count;  any_group_seen = 1'b1; end
  always @(posedge on_fall)  begin fall_rose = wclk_count;  any_group_seen = 1'b1; end

  // Reset release. ckw_rst_n clears ckw_phase, so wclk must stay low for two ckw cycles after the
  // release, and the wclk domain leaves reset two wclk rises after that.
  int  ckw_since_release = -1;
  int  early_wclk_rises = 0;
  int  wclk_rises_in_reset = 0;
  int  wclk_rises = 0;

  always @(posedge harness.logic_top.ckw_rst_n) ckw_since_release = 0;

  always @(posedge ckw)
    if (ckw_since_release >= 0 && ckw_since_release < 2) ckw_since_release++;

  always @(posedge wclk) begin
    wclk_rises++;
    if (!harness.logic_top.wclk_rst_n) wclk_rises_in_reset++;
    wclk_after_release: assert (ckw_since_release >= 2)
      else begin
        early_wclk_rises++;
        $display("  wclk rose %0d ckw cycles after ckw_rst_n's release (at %.3f ns)",
                 ckw_since_release, $realtime / 1000.0);
      end
  end

  // A unit group on while the clocks are gated would drive stale data
  always @(posedge wclk) begin
    #2;
    if (!en && (on_dummy || on_main || on_rise || on_fall)) enable_order_misses++;
  end

  // pcal and ncal come from pclk flops
  always @(negedge pclk)
    if (pcal == 6'd0 || pcal == 6'd63 || ncal == 6'd0 || ncal == 6'd63) rail_seen = 1'b1;

  // Comparator strobes by phase and input order: trim, pcal order 0 and 1, ncal order 0 and 1,
  // and the trim's strobes with its half element on
  int strobes [5];
  int half_strobes;
  bit half_misplaced = 1'b0;
  bit strobe_unpowered = 1'b0;

  always @(posedge cal_clk) begin
    if (!cal_on) strobe_unpowered = 1'b1;
    if (harness.cal_trim_half) begin
      half_strobes++;
      if (!cal_zero || strobes[0] % 7 != 6) half_misplaced = 1'b1;
    end
    if (cal_zero) strobes[0]++;
    else if (!cal_sel) strobes[cal_swap ? 2 : 1]++;
    else strobes[cal_swap ? 4 : 3]++;
  end

  task automatic clear_strobes();
    for (int k = 0; k < 5; k++) strobes[k] = 0;
    half_strobes = 0;
    half_misplaced = 1'b0;
  endtask

  // Serial bits as the lane takes them, d[0] first in every ckw cycle
  bit recording = 1'b0;
  bit stream [$];

  always @(negedge ckw)
    if (recording)
      for (int k = 0; k < 8; k++) stream.push_back(d[k]);

  task automatic record(input int ckw_cycles);
    stream.delete();
    recording = 1'b1;
    repeat (ckw_cycles) @(negedge ckw);
    #1;
    recording = 1'b0;
  endtask

  // Host words

  // Host words are told apart from PRBS by their fixed bytes. After word_taken the host offers
  // the next word once a word has been taken: every word clock at 16 Gb/s, every second at 8.
  bit host_on = 1'b0;
  bit host_rate8 = 1'b0;
  bit host_second = 1'b0;
  int host_index = 0;

  function automatic logic [31:0] host_word(input int index);
    return {8'hC3, 8'(index), 8'h5A, ~8'(index)};
  endfunction

  always @(posedge wclk) begin
    #5;
    if (txidle) begin
      host_on = 1'b0;
      word = 32'd0;
    end else if (word_taken) begin
      host_on = 1'b1;
      host_index = 0;
      host_second = 1'b0;
      word = host_word(0);
    end else if (host_on) begin
      if (!host_rate8 || host_second) begin
        host_index++;
        word = host_word(host_index);
      end
      host_second = host_rate8 && !host_second;
    end
  end

  // Bits of a stream back into a word, bit 0 first, every stride-th bit
  function automatic logic [31:0] word_at(input int position, input int stride);
    logic [31:0] value;
    for (int k = 0; k < 32; k++) value[k] = stream[position + stride * k];
    return value;
  endfunction

  function automatic int find_word(input logic [31:0] value, input int from, input int stride);
    for (int position = from; position + 32 * stride <= stream.size(); position++)
      if (word_at(position, stride) == value) return position;
    return -1;
  endfunction

  // How many of host words first .. first + count - 1 follow each other from position
  function automatic int count_host_words(input int position, input int first, input int count,
                                          input int stride);
    int found = 0;
    for (int k = 0; k < count; k++) begin
      if (position + 32 * stride * (k + 1) > stream.size()) break;
      if (word_at(position + 32 * stride * k, stride) != host_word(first + k)) break;
      found++;
    end
    return found;
  endfunction

  // PRBS references

  bit prbs7_bits [$];
  bit prbs31_bits [$];

  task automatic read_bits(input string plusarg, output bit bits [$]);
    string name;
    int file, value;
    bits.delete();
    if (!$value$plusargs({plusarg, "=%s"}, name)) $fatal(1, "bench: +%s=FILE missing", plusarg);
    file = $fopen(name, "r");
    if (file == 0) $fatal(1, "bench: cannot read %s", name);
    while ($fscanf(file, "%d", value) == 1) bits.push_back(value != 0);
    $fclose(file);
    if (bits.size() < 254) $fatal(1, "bench: %s holds only %0d bits", name, bits.size());
  endtask

  // Expected figures

  int exp_pcal, exp_ncal, exp_trim;
  int exp_orders [4];
  int orders_differ;
  int limit_ns;

  task automatic expected();
    if (!$value$plusargs("exp_pcal=%d", exp_pcal)) $fatal(1, "bench: +exp_pcal missing");
    if (!$value$plusargs("exp_ncal=%d", exp_ncal)) $fatal(1, "bench: +exp_ncal missing");
    if (!$value$plusargs("exp_trim=%d", exp_trim)) $fatal(1, "bench: +exp_trim missing");
    if (!$value$plusargs("orders_differ=%d", orders_differ)) orders_differ = 0;

    // Codes of pcal orders 0 and 1, then ncal orders 0 and 1, where the case gives them
    if (!$value$plusargs("exp_p0=%d", exp_orders[0])) exp_orders[0] = -1;
    if (!$value$plusargs("exp_p1=%d", exp_orders[1])) exp_orders[1] = -1;
    if (!$value$plusargs("exp_n0=%d", exp_orders[2])) exp_orders[2] = -1;
    if (!$value$plusargs("exp_n1=%d", exp_orders[3])) exp_orders[3] = -1;
  endtask

  function automatic bit between(input int code, input int first, input int second);
    return first <= second ? code >= first && code <= second : code >= second && code <= first;
  endfunction

  function automatic bit close_to(input int code, input real balance, input real limit);
    return real'(code) - balance <= limit && balance - real'(code) <= limit;
  endfunction

  // Tests

  task automatic test_reset_release();
    begin_test("reset_release");
    check(wclk_rises > 2, $sformatf("wclk running, %0d rises", wclk_rises));
    check(early_wclk_rises == 0,
          $sformatf("wclk low for two ckw cycles after ckw_rst_n's release, %0d early rises", early_wclk_rises));
    check(wclk_rises_in_reset == 2,
          $sformatf("wclk domain released on the second wclk rise, %0d rises in reset", wclk_rises_in_reset));
    end_test();
  endtask

  task automatic test_apb_reset_values();
    logic [31:0] value;
    logic [31:0] unused;
    bit error;

    begin_test("apb_reset_values");
    read(CTRL, value);    check(value == 32'h0, $sformatf("CTRL reset 0x%08h", value));
    read(BANK16, value);  check(value == 32'h09FF, $sformatf("BANK16 reset 0x%08h", value));
    read(BANK8, value);   check(value == 32'h09FF, $sformatf("BANK8 reset 0x%08h", value));
    read(CAL, value);     check(value == 32'h0020_2020, $sformatf("CAL reset 0x%08h", value));
    read(CALOVR, value);  check(value == 32'h2020, $sformatf("CALOVR reset 0x%08h", value));
    read(STATUS, value);  check(value == 32'h40, $sformatf("STATUS reset 0x%08h", value));
    read(CALDBG, value);  check(value == 32'h0, $sformatf("CALDBG reset 0x%08h", value));

    // Lane pins at reset
    check(pcal == 6'd32 && ncal == 6'd32, "pcal and ncal at 32");
    check(rise == 4'd15 && fall == 4'd15 && td == 5'd9, "rise 15, fall 15, td 9");
    check(!en && !on_dummy && !on_main && !on_rise && !on_fall, "lane idle");
    check(!cal_on && !cal_clk, "calibration off");

    // Write and read back, only the defined bits
    write(BANK8, 32'hFFFF_FFFF);
    read(BANK8, value);   check(value == 32'h1FFF, $sformatf("BANK8 holds 13 bits, 0x%08h", value));
    write(CALOVR, 32'hFFFF_FFFF);
    read(CALOVR, value);  check(value == 32'h3F3F, $sformatf("CALOVR holds its fields, 0x%08h", value));
    write(CTRL, 32'hFFFF_FFE0);
    read(CTRL, value);    check(value == 32'h0, $sformatf("CTRL keeps only bits 4:0, 0x%08h", value));

    // Errors: unmapped address, write to a read-only register
    transfer(1'b0, 8'h1C, 32'd0, value, error);
    check(error, "read of 0x1C gives pslverr");
    transfer(1'b1, STATUS, 32'hFFFF_FFFF, unused, error);
    check(error, "write to STATUS gives pslverr");
    transfer(1'b1, CAL, 32'hFFFF_FFFF, unused, error);
    check(error, "write to CAL gives pslverr");
    read(CAL, value);     check(value == 32'h0020_2020, "CAL unchanged by the refused write");

    write(BANK8, 32'h09FF);
    write(CALOVR, 32'h2020);
    end_test();
  endtask

  task automatic test_bring_up();
    logic [31:0] status, value;
    bit reached;

    begin_test("bring_up");
    write(BANK16, CODES16);
    write(BANK8, CODES8);
    clear_strobes();
    txidle = 1'b0;
    write(CTRL, START | PRBS);

    wait_status(32'h1, 32'h1, limit_ns, status, reached);
    check(reached, $sformatf("ready within %0d ns, STATUS 0x%08h", limit_ns, status));
    check(status[1] && !status[2] && !status[3] && !status[4] && !status[5],
          $sformatf("cal_done and no failure flag, STATUS 0x%08h", status));
    check(status[11:8] == SEQ_READY, $sformatf("sequencer state %0d", status[11:8]));
    check(!status[7], "rate in use 16 Gb/s");

    read(CAL, value);
    check(pcal == value[5:0] && ncal == value[13:8],
          $sformatf("pins carry CAL (pins %0d %0d, CAL %0d %0d)", pcal, ncal, value[5:0], value[13:8]));
    check(pcal == 6'(exp_pcal), $sformatf("pcal %0d, expected %0d", pcal, exp_pcal));
    check(ncal == 6'(exp_ncal), $sformatf("ncal %0d, expected %0d", ncal, exp_ncal));
    check(en && on_dummy && on_main && on_rise && on_fall, "every group on");
    check({td, fall, rise} == CODES16[12:0], "BANK16 codes on the pins");
    check(!rail_seen, "no rail code reached the pins");
    check(enable_order_misses == 0, "no group on while en was low");
    end_test();
  endtask

  // Strobes and order codes of one finished calibration: six trim decisions and the trim's
  // half-step decision, then six SAR decisions and the half-code decision in each order, each order on the code the case expects,
  // and the final codes from the orders' half codes
  task automatic check_order_codes(input logic [31:0] debug);
    int codes [4];
    string names [4] = '{"pcal order 0", "pcal order 1", "ncal order 0", "ncal order 1"};
    logic [31:0] cal;

    codes = '{int'(debug[5:0]), int'(debug[13:8]), int'(debug[21:16]), int'(debug[29:24])};
    check(strobes[0] == 7, $sformatf("%0d trim strobes, expected 7", strobes[0]));
    check(half_strobes == 1 && !half_misplaced,
          $sformatf("%0d strobes with the trim's half element on, expected the last trim strobe", half_strobes));
    check(strobes[1] == 7 && strobes[2] == 7,
          $sformatf("pcal strobes %0d in order 0, %0d in order 1", strobes[1], strobes[2]));
    check(strobes[3] == 7 && strobes[4] == 7,
          $sformatf("ncal strobes %0d in order 0, %0d in order 1", strobes[3], strobes[4]));
    check(!strobe_unpowered, "comparator powered at every strobe");
    for (int k = 0; k < 4; k++)
      if (exp_orders[k] >= 0)
        check(codes[k] == exp_orders[k], $sformatf("%s %0d, nearest %0d", names[k], codes[k], exp_orders[k]));

    // The order codes round the half codes, so the final code always lies between them
    read(CAL, cal);
    check(cal[5:0] == 6'(exp_pcal), $sformatf("pcal %0d, expected %0d", cal[5:0], exp_pcal));
    check(cal[13:8] == 6'(exp_ncal), $sformatf("ncal %0d, expected %0d", cal[13:8], exp_ncal));
    check(between(int'(cal[5:0]), codes[0], codes[1]),
          $sformatf("pcal %0d between its orders %0d and %0d", cal[5:0], codes[0], codes[1]));
    check(between(int'(cal[13:8]), codes[2], codes[3]),
          $sformatf("ncal %0d between its orders %0d and %0d", cal[13:8], codes[2], codes[3]));
  endtask

  task automatic test_cal_orders();
    logic [31:0] cal, debug;
    int p0, p1, n0, n1;

    begin_test("cal_orders");
    read(CAL, cal);
    read(CALDBG, debug);
    p0 = int'(debug[5:0]);
    p1 = int'(debug[13:8]);
    n0 = int'(debug[21:16]);
    n1 = int'(debug[29:24]);
    $display("  cal_orders: trim %0d, pcal orders %0d %0d, ncal orders %0d %0d, found %0d %0d",
             cal[21:16], p0, p1, n0, n1, cal[5:0], cal[13:8]);

    check(cal[21:16] == 6'(exp_trim), $sformatf("trim %0d, expected %0d", cal[21:16], exp_trim));
    check_order_codes(debug);
    if (orders_differ[0]) check(p1 > p0, "the residual offset parts the pcal orders");
    if (orders_differ[1]) check(n1 < n0, "the residual offset parts the ncal orders");
    end_test();
  endtask

  task automatic test_prbs7();
    int start;
    int misses;

    begin_test("prbs7");
    record(160);

    // Align on the first seven bits, then every bit must follow the reference
    start = -1;
    for (int offset = 0; offset < 127 && start < 0; offset++) begin
      bit same = 1'b1;
      for (int k = 0; k < 7; k++) if (stream[k] != prbs7_bits[offset + k]) same = 1'b0;
      if (same) start = offset;
    end
    check(start >= 0, "the first seven bits are a PRBS7 state");
    if (start >= 0) begin
      misses = 0;
      for (int k = 0; k < stream.size(); k++)
        if (stream[k] != prbs7_bits[(start + k) % 127]) misses++;
      check(misses == 0, $sformatf("%0d of %0d bits differ from PRBS7", misses, stream.size()));
      check(stream.size() >= 1270, "at least ten periods compared");
    end
    end_test();
  endtask

  task automatic test_prbs31();
    int start;
    int misses;
    int compared;

    begin_test("prbs31");
    fork
      record(600);
      write(CTRL, START | PRBS | PRBS31);
    join

    // PRBS31 starts from its all-ones seed: 31 ones and a zero. PRBS7 never sends that many ones,
    // but its last word may end in ones, so we take the last 31 of the run.
    start = -1;
    for (int position = 0; position + 31 <= stream.size() && start < 0; position++) begin
      bit ones = 1'b1;
      for (int k = 0; k < 31; k++) if (!stream[position + k]) ones = 1'b0;
      if (ones) start = position;
    end
    if (start >= 0)
      while (start + 31 < stream.size() && stream[start + 31]) start++;
    check(start >= 0, "PRBS31 seed found on d");
    if (start >= 0) begin
      misses = 0;
      compared = 0;
      for (int k = 0; start + k < stream.size() && k < prbs31_bits.size(); k++) begin
        compared++;
        if (stream[start + k] != prbs31_bits[k]) misses++;
      end
      check(compared >= 2000, $sformatf("%0d bits compared", compared));
      check(misses == 0, $sformatf("%0d of %0d bits differ from PRBS31", misses, compared));
    end
    write(CTRL, START | PRBS);
    end_test();
  endtask

  // Host words, then idle and wake with the host word held at zero
  task automatic test_idle_wake(output int fill_start, output int first_word);
    logic [31:0] status;
    logic [4:0]  td_before;
    logic [3:0]  rise_before, fall_before;
    logic [5:0]  pcal_before, ncal_before;
    int          request;
    int          taken_before;
    bit          reached;
    int          misses;

    begin_test("idle_wake");
    write(CTRL, START);
    repeat (40) @(posedge wclk);
    td_before = td;
    rise_before = rise;
    fall_before = fall;
    pcal_before = pcal;
    ncal_before = ncal;

    // Into idle
    @(negedge wclk);
    txidle = 1'b1;
    request = wclk_count;
    repeat (16) @(posedge wclk);
    #10;
    check(!en && !on_dummy && !on_main && !on_rise && !on_fall, "idle: en and every group off");
    check(en_fell - request <= 12, $sformatf("en fell %0d word clocks after txidle", en_fell - request));
    wait_status(32'h41, 32'h40, 2000, status, reached);
    check(reached, $sformatf("STATUS says idle, 0x%08h", status));
    repeat (40) @(posedge wclk);

    // Wake, recording from the request on
    taken_before = taken_pulses;
    @(negedge wclk);
    fork
      record(4 * 60);
      begin
        txidle = 1'b0;
        request = wclk_count;
      end
    join
    #10;

    check(en_rose - request >= 1 && en_rose - request <= 2,
          $sformatf("en %0d word clocks after the request", en_rose - request));
    check(dummy_rose - en_rose >= 1 && dummy_rose - en_rose <= 6,
          $sformatf("fill of %0d word clocks", dummy_rose - en_rose));
    check(main_rose == dummy_rose + 1 && rise_rose == main_rose + 1 && fall_rose == rise_rose + 1,
          $sformatf("dummy, main, rise, fall at %0d %0d %0d %0d", dummy_rose - request,
                    main_rose - request, rise_rose - request, fall_rose - request));
    check(taken_pulses == taken_before + 1, "one word_taken pulse");
    check(taken_at - fall_rose <= 17, $sformatf("settle of %0d word clocks", taken_at - fall_rose));
    check(taken_at - request <= 26, $sformatf("first host word at word clock %0d", taken_at - request));
    check(td == td_before && rise == rise_before && fall == fall_before, "emphasis codes kept");
    check(pcal == pcal_before && ncal == ncal_before, "pcal and ncal kept");
    check(enable_order_misses == 0, "no group on while en was low");

    // Filler from the PRBS7 seed, never the zero host word
    fill_start = -1;
    for (int k = 0; k < stream.size() && fill_start < 0; k++) if (stream[k]) fill_start = k;
    first_word = find_word(host_word(0), fill_start < 0 ? 0 : fill_start, 1);
    check(fill_start >= 0 && first_word > fill_start, "filler, then the first host word");
    if (fill_start >= 0 && first_word > fill_start) begin
      misses = 0;
      for (int k = fill_start; k < first_word; k++)
        if (stream[k] != prbs7_bits[(k - fill_start) % 127]) misses++;
      check(misses == 0, $sformatf("%0d filler bits differ from PRBS7", misses));
      check((first_word - fill_start) % 32 == 0, "filler in whole words");
      check(first_word - fill_start >= 32 * 8, $sformatf("%0d filler bits", first_word - fill_start));
    end
    end_test();
  endtask

  task automatic test_word_taken(input int fill_start, input int first_word);
    int found;

    begin_test("word_taken");
    check(first_word >= 0, "host word 0 sent");
    if (first_word >= 0) begin
      found = count_host_words(first_word, 0, 12, 1);
      check(found == 12, $sformatf("%0d of 12 host words in order after word_taken", found));
      check(find_word(host_word(0), first_word + 1, 1) < 0, "host word 0 sent once");
    end
    end_test();
  endtask

  task automatic test_rate_switch();
    logic [31:0] status;
    bit reached;
    int first_word;
    int found;
    int misses;
    int taken_before;
    int en_fell_before;

    begin_test("rate_switch");

    // To 8 Gb/s
    en_fell_before = en_fell;
    taken_before = taken_pulses;
    host_rate8 = 1'b1;
    write(CTRL, START | RATE8);
    wait_status(32'h81, 32'h81, 2000, status, reached);
    check(reached, $sformatf("in traffic at 8 Gb/s, STATUS 0x%08h", status));
    check(en_fell != en_fell_before, "the lane drained through idle");
    check(taken_pulses == taken_before + 1, "word_taken after the switch");
    check({td, fall, rise} == CODES8[12:0], $sformatf("BANK8 codes on the pins (%0d %0d %0d)", rise, fall, td));

    record(4 * 40);
    misses = 0;
    for (int k = 0; k + 1 < stream.size(); k += 2) if (stream[k] != stream[k + 1]) misses++;
    check(misses == 0, $sformatf("%0d bit pairs not doubled", misses));
    first_word = find_word(host_word(host_index - 6), 0, 2);
    check(first_word >= 0, "host words at 8 Gb/s");
    if (first_word >= 0) begin
      found = count_host_words(first_word, host_index - 6, 4, 2);
      check(found == 4, $sformatf("%0d of 4 host words in order at 8 Gb/s", found));
    end

    // Back to 16 Gb/s
    en_fell_before = en_fell;
    taken_before = taken_pulses;
    host_rate8 = 1'b0;
    write(CTRL, START);
    wait_status(32'h81, 32'h01, 2000, status, reached);
    check(reached, $sformatf("in traffic at 16 Gb/s, STATUS 0x%08h", status));
    check(en_fell != en_fell_before, "the lane drained through idle");
    check(taken_pulses == taken_before + 1, "word_taken after the switch");
    check({td, fall, rise} == CODES16[12:0], "BANK16 codes on the pins");

    record(4 * 40);
    first_word = find_word(host_word(host_index - 12), 0, 1);
    check(first_word >= 0, "host words at 16 Gb/s");
    if (first_word >= 0) begin
      found = count_host_words(first_word, host_index - 12, 8, 1);
      check(found == 8, $sformatf("%0d of 8 host words in order at 16 Gb/s", found));
    end
    check(!rail_seen, "no rail code reached the pins");
    end_test();
  endtask

  // A calibration that cannot succeed: both runs fail and the lane never leaves idle
  task automatic test_cal_cannot_succeed(input string name, input int rail);
    logic [31:0] status, cal, debug;
    bit reached;

    begin_test(name);
    clear_strobes();
    txidle = 1'b0;
    write(CTRL, START);
    wait_status(32'h4, 32'h4, limit_ns, status, reached);
    check(reached, $sformatf("cal_fail within %0d ns, STATUS 0x%08h", limit_ns, status));
    repeat (100) @(posedge pclk);
    read(STATUS, status);
    check(status[2] && status[5] && !status[1] && !status[0],
          $sformatf("cal_fail, retried, not cal_done, not ready: STATUS 0x%08h", status));
    check(status[11:8] == SEQ_FAIL, $sformatf("sequencer state %0d", status[11:8]));
    check(strobes[1] == 14 && strobes[2] == 14,
          $sformatf("pcal tried twice in both orders (%0d, %0d strobes)", strobes[1], strobes[2]));
    check(strobes[3] == 0 && strobes[4] == 0, "no ncal search after a failed pcal");
    read(CALDBG, debug);
    check(debug[5:0] == 6'(rail) || debug[13:8] == 6'(rail),
          $sformatf("an order ended on rail %0d, CALDBG 0x%08h", rail, debug));
    read(CAL, cal);
    check(cal[5:0] == 6'd32 && cal[13:8] == 6'd32, $sformatf("CAL keeps reset codes, 0x%08h", cal));
    check(pcal == 6'd32 && ncal == 6'd32, "pins keep the reset codes");
    check(!rail_seen, "no rail code reached the pins");
    check(!en_seen && !any_group_seen, "the lane never left idle");
    check(!cal_on, "comparator off after the failure");
    end_test();
  endtask

  task automatic test_ckw_missing();
    logic [31:0] status;
    bit reached;

    begin_test("ckw_missing");
    txidle = 1'b0;
    write(CTRL, START);
    wait_status(32'h18, 32'h18, limit_ns, status, reached);
    check(reached, $sformatf("ckw_missing and timeout, STATUS 0x%08h", status));
    check(!status[0] && !status[1], "not ready, not calibrated");
    check(status[11:8] == SEQ_FAIL, $sformatf("sequencer state %0d", status[11:8]));
    check(!cal_on && strobes[0] == 0, "calibration never started");
    check(!en_seen && !any_group_seen, "the lane never left idle");
    check(!rail_seen, "no rail code reached the pins");
    end_test();
  endtask

  // Codes from CALOVR, a rail code refused, and a bring-up stopped halfway and started again
  task automatic test_cal_override();
    logic [31:0] status;
    bit reached;

    begin_test("cal_override");
    clear_strobes();
    txidle = 1'b0;
    write(CALOVR, {18'd0, 6'd28, 2'd0, 6'd30});
    write(CTRL, START | CAL_OVERRIDE);
    wait_status(32'h1, 32'h1, limit_ns, status, reached);
    check(reached, $sformatf("ready on override codes, STATUS 0x%08h", status));
    check(!status[1] && !status[2], "no calibration result claimed");
    check(pcal == 6'd30 && ncal == 6'd28, $sformatf("pins carry CALOVR (%0d %0d)", pcal, ncal));
    check(strobes[0] + strobes[1] + strobes[2] + strobes[3] + strobes[4] == 0, "no comparator strobe");
    end_test();
  endtask

  task automatic test_override_rail();
    logic [31:0] status;
    bit reached;
    int en_rose_before;

    begin_test("override_rail");
    write(CTRL, 32'd0);
    wait_status(32'hF41, 32'h040, 2000, status, reached);
    check(reached, $sformatf("idle after start = 0, STATUS 0x%08h", status));
    en_rose_before = en_rose;
    write(CALOVR, {18'd0, 6'd28, 2'd0, 6'd63});
    write(CTRL, START | CAL_OVERRIDE);
    wait_status(32'h4, 32'h4, limit_ns, status, reached);
    check(reached, $sformatf("rail code refused with cal_fail, STATUS 0x%08h", status));
    check(status[11:8] == SEQ_FAIL && !status[0], $sformatf("sequencer state %0d", status[11:8]));
    check(pcal == 6'd30 && ncal == 6'd28, "pins keep their codes");
    check(!rail_seen, "no rail code reached the pins");
    check(!en && en_rose == en_rose_before, "the lane stayed idle");
    end_test();
  endtask

  task automatic test_restart();
    logic [31:0] status, cal;
    bit reached;

    begin_test("restart");
    write(CTRL, 32'd0);
    write(CTRL, START);
    wait(cal_on && strobes[1] > 2);
    write(CTRL, 32'd0);
    repeat (20) @(posedge pclk);
    check(!cal_on && !cal_clk, "calibration stopped with start = 0");
    read(STATUS, status);
    check(status[11:8] == 4'd0 && !status[0], $sformatf("sequencer idle, STATUS 0x%08h", status));

    clear_strobes();
    write(CTRL, START);
    wait_status(32'h1, 32'h1, limit_ns, status, reached);
    check(reached, $sformatf("ready after the restart, STATUS 0x%08h", status));
    check(status[1] && !status[2] && !status[5], $sformatf("calibrated at once, STATUS 0x%08h", status));
    check(strobes[1] == 7 && strobes[2] == 7, "one whole pcal search in each order");
    read(CAL, cal);
    check(pcal == cal[5:0] && ncal == cal[13:8], "pins carry the new CAL");
    check(pcal == 6'(exp_pcal) && ncal == 6'(exp_ncal),
          $sformatf("codes %0d %0d, expected %0d %0d", pcal, ncal, exp_pcal, exp_ncal));
    end_test();
  endtask

  // A target between two codes, with an offset left after the trim
  task automatic test_cal_between(input string name);
    logic [31:0] status, cal, debug;
    bit reached;
    int near_pcal, near_ncal, final_nearest;
    real balance_pcal, balance_ncal;

    if (!$value$plusargs("near_pcal=%d", near_pcal)) $fatal(1, "bench: +near_pcal missing");
    if (!$value$plusargs("near_ncal=%d", near_ncal)) $fatal(1, "bench: +near_ncal missing");
    if (!$value$plusargs("balance_pcal=%f", balance_pcal)) $fatal(1, "bench: +balance_pcal missing");
    if (!$value$plusargs("balance_ncal=%f", balance_ncal)) $fatal(1, "bench: +balance_ncal missing");
    if (!$value$plusargs("final_nearest=%d", final_nearest)) $fatal(1, "bench: +final_nearest missing");

    begin_test(name);
    clear_strobes();
    txidle = 1'b0;
    write(CTRL, START);
    wait_status(32'h1, 32'h1, limit_ns, status, reached);
    check(reached, $sformatf("ready within %0d ns, STATUS 0x%08h", limit_ns, status));
    check(status[1] && !status[2] && !status[5], $sformatf("calibrated at once, STATUS 0x%08h", status));

    read(CAL, cal);
    read(CALDBG, debug);
    $display("  %s: trim %0d, pcal orders %0d %0d, ncal orders %0d %0d, found %0d %0d, balance %.2f %.2f",
             name, cal[21:16], debug[5:0], debug[13:8], debug[21:16], debug[29:24], cal[5:0], cal[13:8],
             balance_pcal, balance_ncal);
    check(cal[21:16] == 6'(exp_trim), $sformatf("trim %0d, expected %0d", cal[21:16], exp_trim));
    check_order_codes(debug);
    check(pcal == cal[5:0] && ncal == cal[13:8], "pins carry CAL");
    check(close_to(int'(cal[5:0]), balance_pcal, 0.75),
          $sformatf("pcal %0d within 0.75 code of %.2f", cal[5:0], balance_pcal));
    check(close_to(int'(cal[13:8]), balance_ncal, 0.75),
          $sformatf("ncal %0d within 0.75 code of %.2f", cal[13:8], balance_ncal));
    if (final_nearest != 0) begin
      check(cal[5:0] == 6'(near_pcal), $sformatf("pcal %0d, nearest %0d", cal[5:0], near_pcal));
      check(cal[13:8] == 6'(near_ncal), $sformatf("ncal %0d, nearest %0d", cal[13:8], near_ncal));
    end
    end_test();
  endtask

  // Run

  initial begin
    string run_case;
    int fill_start, first_word;

    if (!$value$plusargs("case=%s", run_case)) $fatal(1, "bench: +case=NAME missing");
    if (!$value$plusargs("limit_ns=%d", limit_ns)) limit_ns = 40000;
    read_bits("prbs7", prbs7_bits);
    read_bits("prbs31", prbs31_bits);
    expected();
    clear_strobes();

    #10000;
    por_n = 1'b1;
    repeat (4) @(negedge pclk);
    presetn = 1'b1;
    repeat (20) @(negedge pclk);

    case (run_case)
      "main": begin
        test_reset_release();
        test_apb_reset_values();
        test_bring_up();
        test_cal_orders();
        test_prbs7();
        test_prbs31();
        test_idle_wake(fill_start, first_word);
        test_word_taken(fill_start, first_word);
        test_rate_switch();
      end
      "rprec_open":  test_cal_cannot_succeed("rprec_open", 0);
      "rprec_short": test_cal_cannot_succeed("rprec_short", 63);
      "ckw_missing": test_ckw_missing();
      "override": begin
        test_cal_override();
        test_override_rail();
        test_restart();
      end
      "cal_between_low", "cal_between_high", "cal_between_mid_offset", "cal_between_not_nearest":
        test_cal_between(run_case);
      default: $fatal(1, "bench: unknown case %s", run_case);
    endcase

    $display("case %s: %0d tests, %0d failed, %.1f us simulated", run_case, tests_run,
             tests_failed, $realtime / 1.0e6);
    $finish;
  end

endmodule
