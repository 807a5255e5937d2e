`timescale 1ps/100fs
// Emphasis training on the model: bring-up with calibration, then an eye search over td, rise and fall
// for BANK16 and, after a switch to the half-rate mode, the same search for BANK8

module model_train;
  localparam logic [7:0] CTRL = 8'h00;
  localparam logic [7:0] BANK16 = 8'h04;
  localparam logic [7:0] BANK8 = 8'h08;
  localparam logic [7:0] CAL = 8'h0C;
  localparam logic [7:0] CALOVR = 8'h10;
  localparam logic [7:0] STATUS = 8'h14;
  localparam logic [31:0] START = 32'h1;
  localparam logic [31:0] RATE8 = 32'h2;
  localparam logic [31:0] PRBS_ENABLE = 32'h4;
  localparam logic [31:0] OVERRIDE = 32'h10;
  localparam int PRBS7_PERIOD = 127;
  localparam int MAX_LATENCY = 64;
  localparam int PHASES = 25;

  // resets, APB and lane side
  logic        por_n = 0;
  logic        presetn = 0;
  logic        pclk, psel, penable, pwrite, pready, pslverr;
  logic [7:0]  paddr;
  logic [31:0] pwdata, prdata;
  logic        ckw, wclk, txidle;
  logic [31:0] word;
  logic [7:0]  d;
  logic [4:0]  td;
  logic [3:0]  rise, fall;
  logic [5:0]  pcal, ncal;
  real         opt_ma;

  model_harness #(.PCLK_MHZ(100.0)) harness (
    .por_n, .presetn, .pclk, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr,
    .ckw, .wclk, .word, .txidle, .d, .td, .rise, .fall, .pcal, .ncal, .opt_ma, .word_taken(), .en(),
    .on_main(), .on_rise(), .on_fall(), .on_dummy(), .cal_on(), .cal_zero(), .cal_sel(), .cal_swap(), .cal_clk()
  );

  model_apb_host host (.pclk, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr);

  model_eye_probe #(.PHASES(PHASES), .MAX_LATENCY(MAX_LATENCY)) probe (.ckw, .opt_ma, .d);

  // settings
  int    settle_cycles = 16;
  int    record_cycles;
  int    ready_timeout_us = 50;
  int    trace;

  // bank in use: its register and the line bits a bit takes (2 at 8 Gb/s, every bit sent twice)
  logic [7:0] bank_address = BANK16;
  int         stride = 1;

  // search state
  real eye_of [int];
  int  best_rise = 8;
  int  best_fall = 8;
  int  best_td = 16;
  real best_height = -1.0e9;
  int  best_latency, best_phase, best_parity;
  int  evaluations = 0;

  function automatic logic [31:0] bank_word(input int rise_code, input int fall_code, input int td_code);
    return {19'b0, 5'(td_code), 4'(fall_code), 4'(rise_code)};
  endfunction

  // A failed bring-up is a result of the lane, not of the bench: it is printed and the run ends
  task automatic wait_ready();
    logic [31:0] status;
    realtime began = $realtime;
    forever begin
      host.read(STATUS, status);
      if (status[0]) break;
      if (status[2] || status[3] || status[4] || $realtime - began > ready_timeout_us * 1.0e6) begin
        $display("train: no traffic after %.2f us, STATUS = 0x%08h", ($realtime - began) / 1.0e6, status);
        $display("bring_up = 0");
        $finish;
      end
      #200000;
    end
    $display("train: ready after %.2f us", ($realtime - began) / 1.0e6);
  endtask

  // Switch to the half-rate mode and wait for traffic at 8 Gb/s
  task automatic enter_half_rate(input logic [31:0] control);
    logic [31:0] status;
    realtime began = $realtime;
    host.write(CTRL, control | RATE8);
    forever begin
      host.read(STATUS, status);
      if ((status & 32'h81) == 32'h81) break;
      if (status[2] || status[3] || status[4] || $realtime - began > ready_timeout_us * 1.0e6)
        $fatal(1, "train: no traffic at 8 Gb/s after the rate switch, STATUS = 0x%08h", status);
      #200000;
    end
    bank_address = BANK8;
    stride = 2;
    $display("train: traffic at 8 Gb/s after %.2f us", ($realtime - began) / 1.0e6);
  endtask

  // Write the bank in use and wait until the codes reach the lane's pins
  task automatic apply(input int rise_code, input int fall_code, input int td_code);
    host.write(bank_address, bank_word(rise_code, fall_code, td_code));
    for (int cycle = 0; cycle < 64; cycle++) begin
      @(posedge wclk);
      if (rise == 4'(rise_code) && fall == 4'(fall_code) && td == 5'(td_code)) return;
    end
    $fatal(1, "train: bank 0x%02h = %0d %0d %0d did not reach the lane (rise %0d fall %0d td %0d)",
           bank_address, rise_code, fall_code, td_code, rise, fall, td);
  endtask

  task automatic evaluate(input int rise_code, input int fall_code, input int td_code);
    int key = (rise_code * 16 + fall_code) * 32 + td_code;
    if (rise_code < 0 || rise_code > 15 || fall_code < 0 || fall_code > 15 || td_code < 0 || td_code > 31)
      return;
    if (eye_of.exists(key)) return;

    apply(rise_code, fall_code, td_code);
    repeat (settle_cycles) @(posedge ckw);
    probe.record(record_cycles);
    probe.find_eye(stride, 0, probe.bits);

    eye_of[key] = probe.height;
    evaluations++;
    $fdisplay(trace, "%0d %0d %0d %.5f", rise_code, fall_code, td_code, probe.height);
    if (probe.height > best_height) begin
      best_height = probe.height;
      best_rise = rise_code;
      best_fall = fall_code;
      best_td = td_code;
      best_latency = probe.latency;
      best_phase = probe.phase;
      best_parity = probe.parity;
    end
  endtask

  // One coordinate at a time, from the best point so far
  task automatic sweep_td(input int low, input int high, input int step);
    int rise_code = best_rise;
    int fall_code = best_fall;
    for (int code = low; code <= high; code += step) evaluate(rise_code, fall_code, code);
  endtask

  task automatic sweep_rise(input int low, input int high, input int step);
    int fall_code = best_fall;
    int td_code = best_td;
    for (int code = low; code <= high; code += step) evaluate(code, fall_code, td_code);
  endtask

  task automatic sweep_fall(input int low, input int high, input int step);
    int rise_code = best_rise;
    int td_code = best_td;
    for (int code = low; code <= high; code += step) evaluate(rise_code, code, td_code);
  endtask

  // Both banks start from the same point, so the 8 Gb/s search owes nothing to the 16 Gb/s codes
  task automatic search(input string trace_name);
    int periods = 2;
    void'($value$plusargs("periods=%d", periods));
    void'($value$plusargs("settle=%d", settle_cycles));
    record_cycles = (stride * periods * PRBS7_PERIOD + 7) / 8;
    eye_of.delete();
    best_rise = 8;
    best_fall = 8;
    best_td = 16;
    best_height = -1.0e9;
    evaluations = 0;
    trace = $fopen(trace_name, "w");
    if (trace == 0) $fatal(1, "train: cannot write %s", trace_name);
    $fdisplay(trace, "# written by tb/model_train.sv: rise fall td eye_height_ma, one row per evaluation");

    // coarse pass
    sweep_td(0, 31, 4);
    sweep_rise(0, 15, 3);
    sweep_fall(0, 15, 3);

    // fine passes around the best point until one finds nothing better
    for (int pass = 0; pass < 4; pass++) begin
      real start_height = best_height;
      int centre_td = best_td;
      int centre_rise = best_rise;
      int centre_fall = best_fall;
      sweep_td(centre_td - 3, centre_td + 3, 1);
      sweep_rise(centre_rise - 2, centre_rise + 2, 1);
      sweep_fall(centre_fall - 2, centre_fall + 2, 1);
      if (best_height <= start_height) break;
    end
    $fclose(trace);
  endtask

  // Given codes: PRBS7 from the logic over wave_bits bits, written with the bits sent
  task automatic waveform(input int rise_code, input int fall_code, input int td_code);
    string wave_name, sent_name;
    int wave_bits = 1016;
    int cycles, wave, sent;
    realtime start, stop;

    void'($value$plusargs("wave_bits=%d", wave_bits));
    if (!$value$plusargs("opt_wave=%s", wave_name)) $fatal(1, "train: +opt_wave=FILE missing");
    if (!$value$plusargs("sent=%s", sent_name)) $fatal(1, "train: +sent=FILE missing");
    cycles = (wave_bits + 7) / 8;
    wave = $fopen(wave_name, "w");
    sent = $fopen(sent_name, "w");
    if (wave == 0 || sent == 0) $fatal(1, "train: cannot write %s or %s", wave_name, sent_name);

    apply(rise_code, fall_code, td_code);
    repeat (settle_cycles) @(posedge ckw);

    @(posedge ckw);
    start = $realtime;
    stop = start + (8 * cycles + MAX_LATENCY + 4) * 62.5;
    $fdisplay(sent, "start_s %.6e", start * 1.0e-12);
    $fdisplay(wave, "time opt_ma");
    fork
      begin
        $fwrite(sent, "bits ");
        for (int cycle = 0; cycle < cycles; cycle++) begin
          @(negedge ckw);
          for (int k = 0; k < 8; k++) $fwrite(sent, "%0d", d[k]);
        end
        $fwrite(sent, "\n");
      end
      // $realtime loses its fraction inside $fdisplay arguments in this Verilator, so copy it first
      for (realtime now = $realtime; now <= stop; now = $realtime) begin
        $fdisplay(wave, "%.10e %.6f", now * 1.0e-12, opt_ma);
        #0.5;
      end
    join
    $fclose(wave);
    $fclose(sent);
  endtask

  // Codes read back through APB; under CALOVR the lane's own pcal and ncal pins are shown
  task automatic report_bank(input logic [7:0] address);
    logic [31:0] bank;
    string suffix = address == BANK8 ? "_8g" : "";
    host.read(address, bank);
    $display("rise%s = %0d", suffix, bank[3:0]);
    $display("fall%s = %0d", suffix, bank[7:4]);
    $display("td%s = %0d", suffix, bank[12:8]);
  endtask

  task automatic report_cal(input logic overridden);
    logic [31:0] cal;
    host.read(CAL, cal);
    $display("pcal = %0d", overridden ? pcal : cal[5:0]);
    $display("ncal = %0d", overridden ? ncal : cal[13:8]);
    if (!overridden) $display("trim = %0d", cal[21:16]);
  endtask

  // The best eye of the bank just searched. At 8 Gb/s the sampling point is given in 125 ps bits
  // from the start of a doubled pair.
  task automatic report_search();
    string suffix = stride == 2 ? "_8g" : "";
    real offset = (best_parity + best_latency) * 62.5 + best_phase * 62.5 / PHASES;
    real unit_interval = 62.5 * stride;
    int latency = int'($floor(offset / unit_interval));
    $display("evaluations%s = %0d", suffix, evaluations);
    $display("eye_height%s_ma = %.4f", suffix, best_height);
    $display("latency%s_ui = %0d", suffix, latency);
    $display("phase%s_ps = %.2f", suffix, offset - latency * unit_interval);
  endtask

  initial begin
    int rise_code, fall_code, td_code, pcal_code, ncal_code;
    int rate = 16;
    logic given, overridden, both;
    logic [31:0] control;
    string trace_name, trace_8g_name;

    word = 0;
    txidle = 0;

    void'($value$plusargs("ready_timeout_us=%d", ready_timeout_us));
    given = $value$plusargs("rise=%d", rise_code) & $value$plusargs("fall=%d", fall_code)
            & $value$plusargs("td=%d", td_code);
    void'($value$plusargs("rate=%d", rate));
    if (rate != 16 && rate != 8) $fatal(1, "train: +rate=%0d, give 16 or 8", rate);
    both = $test$plusargs("bank8");
    if (!$value$plusargs("trace=%s", trace_name)) trace_name = "training.txt";
    if (!$value$plusargs("trace_8g=%s", trace_8g_name)) trace_8g_name = "training_8g.txt";

    // reset and bring-up with PRBS7
    #10000;
    por_n = 1;
    repeat (4) @(negedge pclk);
    presetn = 1;
    host.write(BANK16, bank_word(best_rise, best_fall, best_td));
    control = START | PRBS_ENABLE;
    overridden = given && $value$plusargs("pcal=%d", pcal_code) && $value$plusargs("ncal=%d", ncal_code);
    if (overridden) begin
      host.write(CALOVR, {18'b0, 6'(ncal_code), 2'b0, 6'(pcal_code)});
      control = control | OVERRIDE;
    end
    host.write(CTRL, control);
    wait_ready();

    // Given codes go to the bank of the rate asked for, and the waveform is taken at that rate
    if (given) begin
      if (rate == 8) enter_half_rate(control);
      waveform(rise_code, fall_code, td_code);
      report_bank(bank_address);
      report_cal(overridden);
      $finish;
    end

    // BANK16, then with +bank8 BANK8 in the half-rate mode, each left at its best codes
    search(trace_name);
    apply(best_rise, best_fall, best_td);
    report_bank(BANK16);
    report_cal(0);
    report_search();
    if (both) begin
      enter_half_rate(control);
      search(trace_8g_name);
      apply(best_rise, best_fall, best_td);
      report_bank(BANK8);
      report_search();
    end
    $finish;
  end
endmodule
