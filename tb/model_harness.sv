`timescale 1ps/100fs
// gilda_logic wired to gilda_model, with the APB clock, for the logic and model benches

module model_harness #(
  parameter real PCLK_MHZ = 100.0
) (
  input  logic        por_n,
  input  logic        presetn,
  output logic        pclk,
  input  logic        psel, penable, pwrite,
  input  logic [7:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready, pslverr,
  output logic        ckw, wclk,
  input  logic [31:0] word,
  input  logic        txidle,
  output logic        word_taken,
  output logic [7:0]  d,
  output logic        en, on_main, on_rise, on_fall, on_dummy,
  output logic [4:0]  td,
  output logic [3:0]  rise, fall,
  output logic [5:0]  pcal, ncal,
  output logic        cal_on, cal_zero, cal_sel, cal_swap, cal_clk,
  output real         opt_ma
);
  // APB clock
  real pclk_half = 0.5e6 / PCLK_MHZ;

  // +pclk_mhz is read in the process that toggles pclk, so the first half period already uses it
  // verilator lint_off ZERODLY
  initial begin
    real pclk_mhz;
    pclk = 0;
    if ($value$plusargs("pclk_mhz=%f", pclk_mhz)) pclk_half = 0.5e6 / pclk_mhz;
    forever #(pclk_half) pclk = ~pclk;
  end
  // verilator lint_on ZERODLY

  // calibration and far-end nets
  logic       cmp_out;
  logic [5:0] cal_trim;
  logic       cal_trim_half;
  logic [5:0] cal_pcode, cal_ncode, cal_pcode_up, cal_ncode_up;
  real        vdd_die, vss_die, pad_p, pad_n;

  gilda_logic logic_top (
    .por_n, .ckw, .pclk, .presetn, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr,
    .wclk, .word, .txidle, .word_taken, .d, .en, .on_main, .on_rise, .on_fall, .on_dummy, .td, .rise,
    .fall, .pcal, .ncal, .cal_on, .cal_zero, .cal_sel, .cal_swap, .cal_pcode, .cal_ncode,
    .cal_pcode_up, .cal_ncode_up, .cal_trim, .cal_trim_half, .cal_clk, .cmp_out
  );

  gilda_model model_top (
    .por_n, .ckw, .d, .en, .on_main, .on_rise, .on_fall, .on_dummy, .td, .rise, .fall, .pcal, .ncal,
    .cal_on, .cal_zero, .cal_sel, .cal_swap, .cal_clk, .cal_pcode, .cal_ncode, .cal_pcode_up,
    .cal_ncode_up, .cal_trim, .cal_trim_half, .cmp_out, .opt_ma, .vdd_die, .vss_die, .pad_p, .pad_n
  );
endmodule
