`timescale 1ps/100fs
// PRBS7 (x^7 + x^6 + 1) and PRBS31 (x^31 + x^28 + 1) in 32-bit words, bit 0 first on the wire

module gilda_prbs (
  input  logic        wclk,
  input  logic        rst_n,
  input  logic        seed,
  input  logic        step7,
  input  logic        step31,
  output logic [31:0] word7,
  output logic [31:0] word31
);

  logic [6:0]  state7;
  logic [30:0] state31;

  // Fibonacci form: the oldest bit leaves first and the new bit enters at bit 0
  function automatic logic [31:0] bits7(input logic [6:0] start);
    logic [6:0] s;
    s = start;
    for (int i = 0; i < 32; i++) begin
      bits7[i] = s[6];
      s = {s[5:0], s[6] ^ s[5]};
    end
  endfunction

  function automatic logic [6:0] next7(input logic [6:0] start);
    logic [6:0] s;
    s = start;
    for (int i = 0; i < 32; i++)
      s = {s[5:0], s[6] ^ s[5]};
    next7 = s;
  endfunction

  function automatic logic [31:0] bits31(input logic [30:0] start);
    logic [30:0] s;
    s = start;
    for (int i = 0; i < 32; i++) begin
      bits31[i] = s[30];
      s = {s[29:0], s[30] ^ s[27]};
    end
  endfunction

  function automatic logic [30:0] next31(input logic [30:0] start);
    logic [30:0] s;
    s = start;
    for (int i = 0; i < 32; i++)
      s = {s[29:0], s[30] ^ s[27]};
    next31 = s;
  endfunction

  assign word7  = bits7(state7);
  assign word31 = bits31(state31);

  always_ff @(posedge wclk or negedge rst_n)
    if (!rst_n) begin
      state7  <= '1;
      state31 <= '1;
    end else if (seed) begin
      state7  <= '1;
      state31 <= '1;
    end else begin
      if (step7)  state7  <= next7(state7);
      if (step31) state31 <= next31(state31);
    end

endmodule
