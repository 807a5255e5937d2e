`timescale 1ps/100fs
// PRBS7 straight into the model's data inputs, with the codes from plusargs
module model_unit_prbs;
  logic       por_n;
  logic       ckw;
  logic [7:0] d;
  logic       en, on_main, on_rise, on_fall, on_dummy;
  logic [4:0] td;
  logic [3:0] rise, fall;
  logic [5:0] pcal, ncal;
  logic       cmp_out;
  real        opt_ma, vdd_die, vss_die, pad_p, pad_n;

  gilda_model model (
    .por_n, .ckw, .d, .en, .on_main, .on_rise, .on_fall, .on_dummy, .td, .rise, .fall, .pcal, .ncal,
    .cal_on(1'b0), .cal_zero(1'b0), .cal_sel(1'b0), .cal_swap(1'b0), .cal_clk(1'b0),
    .cal_pcode(6'd0), .cal_ncode(6'd0), .cal_pcode_up(6'd0), .cal_ncode_up(6'd0), .cal_trim(6'd32),
    .cal_trim_half(1'b0), .cmp_out,
    .opt_ma, .vdd_die, .vss_die, .pad_p, .pad_n
  );

  int bits;
  int sent;
  logic [6:0] state;

  function automatic int code(string name, int fallback, int limit);
    int value;
    if (!$value$plusargs({name, "=%d"}, value)) value = fallback;
    if (value < 0 || value > limit) $fatal(1, "model_unit_prbs: +%s=%0d out of range", name, value);
    return value;
  endfunction

  // PRBS7, x^7 + x^6 + 1 from the all-ones seed, first bit first
  function automatic logic next_bit();
    logic out;
    out = state[6];
    state = {state[5:0], state[6] ^ state[5]};
    return out;
  endfunction

  initial begin
    rise = 4'(code("rise", 15, 15));
    fall = 4'(code("fall", 15, 15));
    td = 5'(code("td", 9, 31));
    pcal = 6'(code("pcal", 25, 63));
    ncal = 6'(code("ncal", 25, 63));
    bits = code("bits", 1016, 1 << 24);
    state = 7'h7F;
    sent = 0;
    d = '0;
    {en, on_main, on_rise, on_fall, on_dummy} = '1;
    por_n = 1'b0;
    #1000 por_n = 1'b1;
  end

  // one group a ckw cycle, launched at the rising edge as the logic does
  always @(posedge ckw) if (por_n) begin
    if (sent == 0) $display("first_group_ps = %0.3f", $realtime);
    if (sent >= bits + 64) $finish;
    for (int index = 0; index < 8; index++) d[index] <= next_bit();
    sent += 8;
  end

endmodule
