`timescale 1ps/100fs
// Emphasis training on the model: bring-up with calibration, then an eye search over td, rise and fall

module model_train;
  localparam logic [7:0] CTRL = 8'h00;
  localparam logic [7:0] BANK16 = 8'h04;
  localparam logic [7:0] CAL = 8'h0C;
  localparam logic [7:0] CALOVR = 8'h10;
  localparam logic [7:0] STATUS = 8'h14;
  localparam logic [31:0] START = 32'h1;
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
  string trace_name = "training.txt";
  int    trace;

  // search state
  real eye_of [int];
  int  best_rise = 8;
  int  best_fall = 8;
  int  best_td = 16;
  real best_height = -1.0e9;
  int  best_latency, best_phase;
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

  // Write a bank and wait until the codes reach the lane's pins
  task automatic apply(input int rise_code, input int fall_code, input int td_code);
    host.write(BANK16, bank_word(rise_code, fall_code, td_code));
    for (int cycle = 0; cycle < 64; cycle++) begin
      @(posedge wclk);
      if (rise == 4'(rise_code) && fall == 4'(fall_code) && td == 5'(td_code)) return;
    end
    $fatal(1, "train: BANK16 = %0d %0d %0d did not reach the lane (rise %0d fall %0d td %0d)",
           rise_code, fall_code, td_code, rise, fall, td);
  endtask

  task automatic evaluate(input int rise_code, input int fall_code, input int td_code);
    int key = (rise_code * 16 + fall_code) * 32 + td_code;
    if (rise_code < 0 || rise_code > 15 || fall_code < 0 || fall_code > 15 || td_code < 0 || td_code > 31)
      return;
    if (eye_of.exists(key)) return;

    apply(rise_code, fall_code, td_code);
    repeat (settle_cycles) @(posedge ckw);
    probe.record(record_cycles);
    probe.find_eye(1, 0, probe.bits);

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

  task automatic search();
    int periods = 2;
    void'($value$plusargs("periods=%d", periods));
    void'($value$plusargs("settle=%d", settle_cycles));
    record_cycles = (periods * PRBS7_PERIOD + 7) / 8;
    if (!$value$plusargs("trace=%s", trace_name)) trace_name = "training.txt";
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
  task automatic report(input logic overridden);
    logic [31:0] bank, cal;
    host.read(BANK16, bank);
    host.read(CAL, cal);
    $display("rise = %0d", bank[3:0]);
    $display("fall = %0d", bank[7:4]);
    $display("td = %0d", bank[12:8]);
    $display("pcal = %0d", overridden ? pcal : cal[5:0]);
    $display("ncal = %0d", overridden ? ncal : cal[13:8]);
    if (!overridden) $display("trim = %0d", cal[21:16]);
  endtask

  initial begin
    int rise_code, fall_code, td_code, pcal_code, ncal_code;
    logic given, overridden;
    logic [31:0] control;

    word = 0;
    txidle = 0;

    void'($value$plusargs("ready_timeout_us=%d", ready_timeout_us));
    given = $value$plusargs("rise=%d", rise_code) & $value$plusargs("fall=%d", fall_code)
            & $value$plusargs("td=%d", td_code);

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

    if (given) begin
      waveform(rise_code, fall_code, td_code);
      report(overridden);
    end else begin
      search();
      apply(best_rise, best_fall, best_td);
      report(0);
      $display("evaluations = %0d", evaluations);
      $display("eye_height_ma = %.4f", best_height);
      $display("latency_ui = %0d", best_latency);
      $display("phase_ps = %.2f", best_phase * 62.5 / PHASES);
    end
    $finish;
  end
endmodule
