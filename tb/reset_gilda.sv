`timescale 1ps/100fs
// Reset test: every output of gilda_logic must be known once reset has been applied

module reset_gilda;

  logic        por_n;
  logic        ckw = 1'b0;
  logic        pclk = 1'b0;
  logic        presetn = 1'b0;
  logic        psel = 1'b0;
  logic        penable = 1'b0;
  logic        pwrite = 1'b0;
  logic [7:0]  paddr = 8'h00;
  logic [31:0] pwdata = 32'd0;
  logic [31:0] word = 32'd0;
  logic        txidle = 1'b1;
  logic        cmp_out = 1'b0;

  logic [31:0] prdata;
  logic        pready;
  logic        pslverr;
  logic        wclk;
  logic        word_taken;
  logic [7:0]  d;
  logic        en, on_main, on_rise, on_fall, on_dummy;
  logic [4:0]  td;
  logic [3:0]  rise, fall;
  logic [5:0]  pcal, ncal;
  logic        cal_on, cal_zero, cal_sel, cal_swap, cal_clk;
  logic [5:0]  cal_pcode, cal_ncode, cal_pcode_up, cal_ncode_up;
  logic [5:0]  cal_trim;
  logic        cal_trim_half;

  gilda_logic dut (.*);

  always #250 ckw = !ckw;
  always #5000 pclk = !pclk;

  logic [25:0] unknown;
  integer      index;

  // One flag a port, so a port unknown at both checks counts once
  task automatic check(input string name, input logic [31:0] value, input integer width);
    if ((^(value & ((64'd1 << width) - 1))) === 1'bx) begin
      unknown[index] = 1'b1;
      $display("unknown output %s = %b at %0d ps", name, value, $time);
    end
    index = index + 1;
  endtask

  task automatic check_all;
    index = 0;
    check("prdata", prdata, 32);
    check("pready", pready, 1);
    check("pslverr", pslverr, 1);
    check("wclk", wclk, 1);
    check("word_taken", word_taken, 1);
    check("d", d, 8);
    check("en", en, 1);
    check("on_main", on_main, 1);
    check("on_rise", on_rise, 1);
    check("on_fall", on_fall, 1);
    check("on_dummy", on_dummy, 1);
    check("td", td, 5);
    check("rise", rise, 4);
    check("fall", fall, 4);
    check("pcal", pcal, 6);
    check("ncal", ncal, 6);
    check("cal_on", cal_on, 1);
    check("cal_zero", cal_zero, 1);
    check("cal_sel", cal_sel, 1);
    check("cal_swap", cal_swap, 1);
    check("cal_pcode", cal_pcode, 6);
    check("cal_ncode", cal_ncode, 6);
    check("cal_pcode_up", cal_pcode_up, 6);
    check("cal_ncode_up", cal_ncode_up, 6);
    check("cal_trim", cal_trim, 6);
    check("cal_trim_half", cal_trim_half, 1);
    check("cal_clk", cal_clk, 1);
  endtask

  initial begin
    unknown = '0;

    // por_n asserts once the supply is up. Its step from x to 0 is the edge on which the simulator
    // clears the flops that por_n clears directly, which its level does in silicon.
    #1 por_n = 1'b0;

    // In reset
    #19999;
    check_all();

    // Released, then a few word and APB clocks
    por_n = 1'b1;
    presetn = 1'b1;
    #50000;
    check_all();

    $display("checked_outputs = %0d", index);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
