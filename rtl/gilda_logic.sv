`timescale 1ps/100fs
// Logic top of the lane. The word clock is ckw divided by four and never stops, so lane control,
// PRBS and the serialiser keep running in idle, while registers, calibration and bring-up run on
// pclk. Every signal between the two sides passes a two-flop synchroniser. Each clock domain
// releases its reset through a synchroniser of its own, so no reset crosses between ckw and wclk.

module gilda_logic (
  input  logic        por_n,
  input  logic        ckw,
  input  logic        pclk,
  input  logic        presetn,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,
  output logic        wclk,
  input  logic [31:0] word,
  input  logic        txidle,
  output logic        word_taken,
  output logic [7:0]  d,
  output logic        en,
  output logic        on_main,
  output logic        on_rise,
  output logic        on_fall,
  output logic        on_dummy,
  output logic [4:0]  td,
  output logic [3:0]  rise,
  output logic [3:0]  fall,
  output logic [5:0]  pcal,
  output logic [5:0]  ncal,
  output logic        cal_on,
  output logic        cal_zero,
  output logic        cal_sel,
  output logic        cal_swap,
  output logic [5:0]  cal_pcode,
  output logic [5:0]  cal_ncode,
  output logic [5:0]  cal_pcode_up,
  output logic [5:0]  cal_ncode_up,
  output logic [5:0]  cal_trim,
  output logic        cal_trim_half,
  output logic        cal_clk,
  input  logic        cmp_out
);

  logic        ckw_rst_n;
  logic [1:0]  ckw_phase;
  logic        wclk_rst_n;

  logic        start;
  logic        rate;
  logic        prbs_en;
  logic        prbs31;
  logic        cal_override;
  logic [12:0] bank16;
  logic [12:0] bank8;
  logic [5:0]  override_pcal;
  logic [5:0]  override_ncal;

  logic        run;
  logic [3:0]  wclk_flags;
  logic [25:0] wclk_banks;
  logic [3:0]  pclk_flags;

  logic [31:0] tx_word;
  logic        half_rate;
  logic        upper;
  logic        lane_ready;
  logic        lane_idle;
  logic        heartbeat;

  logic        cal_go;
  logic        cal_abort;
  logic [1:0]  cal_phase;
  logic        cal_busy;
  logic        cal_done;
  logic        cal_fail;
  logic        cal_retried;
  logic [5:0]  found_pcal;
  logic [5:0]  found_ncal;
  logic [5:0]  found_trim;
  logic [5:0]  pcal_order0;
  logic [5:0]  pcal_order1;
  logic [5:0]  ncal_order0;
  logic [5:0]  ncal_order1;

  logic [3:0]  seq_state;
  logic        ckw_missing;
  logic        timeout;
  logic        load_fail;
  logic [11:0] status;

  // Power-on reset into the ckw domain
  gilda_sync ckw_reset (.clk(ckw), .rst_n(por_n), .d(1'b1), .q(ckw_rst_n));

  // Word clock
  always_ff @(posedge ckw or negedge ckw_rst_n)
    if (!ckw_rst_n)
      ckw_phase <= '0;
    else
      ckw_phase <= ckw_phase + 2'd1;

  assign wclk = ckw_phase[1];

  // Power-on reset into the wclk domain
  // Cleared from por_n, not from ckw_rst_n. ckw_rst_n releases on a ckw edge while wclk is held low,
  // so a clear taken from it would leave a removal check from ckw to wclk that STA times against
  // a wclk edge that never comes.
  gilda_sync wclk_reset (.clk(wclk), .rst_n(por_n), .d(1'b1), .q(wclk_rst_n));

  // Serialiser
  // The word changes on the ckw edge that raises wclk, and the serialiser takes it two ckw cycles
  // later, so the path between the two clocks has half a word clock of margin both ways.
  gilda_ser32to8 serialiser (
    .ckw(ckw), .rst_n(ckw_rst_n), .load(ckw_phase == 2'd3), .word(tx_word),
    .half_rate(half_rate), .upper(upper), .d(d)
  );

  // Crossings from pclk to wclk
  gilda_sync #(.WIDTH(4)) flags_to_wclk (
    .clk(wclk), .rst_n(wclk_rst_n), .d({run, rate, prbs_en, prbs31}), .q(wclk_flags)
  );

  gilda_sync #(.WIDTH(26), .RESET_VALUE({13'h09FF, 13'h09FF})) banks_to_wclk (
    .clk(wclk), .rst_n(wclk_rst_n), .d({bank16, bank8}), .q(wclk_banks)
  );

  gilda_ctrl control (
    .wclk(wclk), .rst_n(wclk_rst_n),
    .run(wclk_flags[3]), .rate_request(wclk_flags[2]), .prbs_en(wclk_flags[1]),
    .prbs31(wclk_flags[0]), .bank16(wclk_banks[25:13]), .bank8(wclk_banks[12:0]),
    .word(word), .txidle(txidle), .word_taken(word_taken),
    .tx_word(tx_word), .half_rate(half_rate), .upper(upper),
    .en(en), .on_main(on_main), .on_rise(on_rise), .on_fall(on_fall), .on_dummy(on_dummy),
    .td(td), .rise(rise), .fall(fall),
    .ready(lane_ready), .idle(lane_idle), .heartbeat(heartbeat)
  );

  // Crossings from wclk to pclk
  gilda_sync #(.WIDTH(4), .RESET_VALUE(4'b0100)) flags_to_pclk (
    .clk(pclk), .rst_n(presetn), .d({lane_ready, lane_idle, half_rate, heartbeat}),
    .q(pclk_flags)
  );

  // Registers
  assign status = {seq_state, pclk_flags[1], pclk_flags[2], cal_retried, timeout, ckw_missing,
                   cal_fail || load_fail, cal_done, pclk_flags[3]};

  gilda_regs registers (
    .pclk(pclk), .presetn(presetn), .psel(psel), .penable(penable), .pwrite(pwrite),
    .paddr(paddr), .pwdata(pwdata), .prdata(prdata), .pready(pready), .pslverr(pslverr),
    .start(start), .rate(rate), .prbs_en(prbs_en), .prbs31(prbs31),
    .cal_override(cal_override), .bank16(bank16), .bank8(bank8),
    .override_pcal(override_pcal), .override_ncal(override_ncal),
    .found_pcal(found_pcal), .found_ncal(found_ncal), .found_trim(found_trim),
    .pcal_order0(pcal_order0), .pcal_order1(pcal_order1),
    .ncal_order0(ncal_order0), .ncal_order1(ncal_order1), .status(status)
  );

  // Calibration and bring-up
  gilda_zcal calibration (
    .pclk(pclk), .rst_n(presetn), .go(cal_go), .abort(cal_abort), .cmp_out(cmp_out),
    .cal_on(cal_on), .cal_zero(cal_zero), .cal_sel(cal_sel), .cal_swap(cal_swap),
    .cal_pcode(cal_pcode), .cal_ncode(cal_ncode), .cal_pcode_up(cal_pcode_up),
    .cal_ncode_up(cal_ncode_up), .cal_trim(cal_trim),
    .cal_trim_half(cal_trim_half), .cal_clk(cal_clk),
    .phase(cal_phase), .busy(cal_busy), .done(cal_done), .fail(cal_fail),
    .retried(cal_retried), .pcal(found_pcal), .ncal(found_ncal), .trim(found_trim),
    .pcal_order0(pcal_order0), .pcal_order1(pcal_order1),
    .ncal_order0(ncal_order0), .ncal_order1(ncal_order1)
  );

  gilda_seq sequencer (
    .pclk(pclk), .rst_n(presetn), .start(start), .cal_override(cal_override),
    .override_pcal(override_pcal), .override_ncal(override_ncal),
    .lane_ready(pclk_flags[3]), .lane_idle(pclk_flags[2]), .heartbeat(pclk_flags[0]),
    .cal_go(cal_go), .cal_abort(cal_abort), .cal_phase(cal_phase), .cal_busy(cal_busy),
    .cal_done(cal_done), .cal_fail(cal_fail), .found_pcal(found_pcal), .found_ncal(found_ncal),
    .run(run), .pcal(pcal), .ncal(ncal), .state(seq_state), .ckw_missing(ckw_missing),
    .timeout(timeout), .load_fail(load_fail)
  );

endmodule
