`timescale 1ps/100fs
// 32:8 serialiser on ckw, with bit doubling at 8 Gb/s

module gilda_ser32to8 (
  input  logic        ckw,
  input  logic        rst_n,
  input  logic        load,
  input  logic [31:0] word,
  input  logic        half_rate,
  input  logic        upper,
  output logic [7:0]  d
);

  logic [15:0] half;
  logic [31:0] wide;
  logic [23:0] rest;

  // Doubling at 8 Gb/s
  assign half = upper ? word[31:16] : word[15:0];

  always_comb
    for (int i = 0; i < 16; i++) begin
      wide[2*i]   = half_rate ? half[i] : word[2*i];
      wide[2*i+1] = half_rate ? half[i] : word[2*i+1];
    end

  always_ff @(posedge ckw or negedge rst_n)
    if (!rst_n) begin
      d    <= '0;
      rest <= '0;
    end else if (load) begin
      d    <= wide[7:0];
      rest <= wide[31:8];
    end else begin
      d    <= rest[7:0];
      rest <= {8'd0, rest[23:8]};
    end

endmodule
