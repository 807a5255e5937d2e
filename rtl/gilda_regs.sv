`timescale 1ps/100fs
// APB3 register block on pclk

module gilda_regs (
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

  output logic        start,
  output logic        rate,
  output logic        prbs_en,
  output logic        prbs31,
  output logic        cal_override,
  output logic [12:0] bank16,
  output logic [12:0] bank8,
  output logic [5:0]  override_pcal,
  output logic [5:0]  override_ncal,

  input  logic [5:0]  found_pcal,
  input  logic [5:0]  found_ncal,
  input  logic [5:0]  found_trim,
  input  logic [5:0]  pcal_order0,
  input  logic [5:0]  pcal_order1,
  input  logic [5:0]  ncal_order0,
  input  logic [5:0]  ncal_order1,
  input  logic [11:0] status
);

  localparam logic [7:0] ADDR_CTRL   = 8'h00;
  localparam logic [7:0] ADDR_BANK16 = 8'h04;
  localparam logic [7:0] ADDR_BANK8  = 8'h08;
  localparam logic [7:0] ADDR_CAL    = 8'h0C;
  localparam logic [7:0] ADDR_CALOVR = 8'h10;
  localparam logic [7:0] ADDR_STATUS = 8'h14;
  localparam logic [7:0] ADDR_CALDBG = 8'h18;

  // Reset codes: rise 15, fall 15, td 9 in both banks, override codes 32
  localparam logic [12:0] BANK_RESET = 13'h09FF;

  logic unused_wdata;
  logic access;
  logic mapped;
  logic writable;

  assign access   = psel && penable;
  assign writable = paddr == ADDR_CTRL || paddr == ADDR_BANK16 || paddr == ADDR_BANK8
                 || paddr == ADDR_CALOVR;
  assign mapped   = writable || paddr == ADDR_CAL || paddr == ADDR_STATUS || paddr == ADDR_CALDBG;

  assign unused_wdata = ^pwdata[31:14];
  assign pready       = 1'b1;
  assign pslverr = access && (!mapped || (pwrite && !writable));

  // Writes
  always_ff @(posedge pclk or negedge presetn)
    if (!presetn) begin
      start         <= 1'b0;
      rate          <= 1'b0;
      prbs_en       <= 1'b0;
      prbs31        <= 1'b0;
      cal_override  <= 1'b0;
      bank16        <= BANK_RESET;
      bank8         <= BANK_RESET;
      override_pcal <= 6'd32;
      override_ncal <= 6'd32;
    end else if (access && pwrite) begin
      case (paddr)
        ADDR_CTRL: begin
          start        <= pwdata[0];
          rate         <= pwdata[1];
          prbs_en      <= pwdata[2];
          prbs31       <= pwdata[3];
          cal_override <= pwdata[4];
        end
        ADDR_BANK16: bank16 <= pwdata[12:0];
        ADDR_BANK8:  bank8  <= pwdata[12:0];
        ADDR_CALOVR: begin
          override_pcal <= pwdata[5:0];
          override_ncal <= pwdata[13:8];
        end
        default: ;
      endcase
    end

  // Reads
  always_comb begin
    prdata = '0;
    if (psel && !pwrite)
      case (paddr)
        ADDR_CTRL:   prdata = {27'd0, cal_override, prbs31, prbs_en, rate, start};
        ADDR_BANK16: prdata = {19'd0, bank16};
        ADDR_BANK8:  prdata = {19'd0, bank8};
        ADDR_CAL:    prdata = {10'd0, found_trim, 2'd0, found_ncal, 2'd0, found_pcal};
        ADDR_CALOVR: prdata = {18'd0, override_ncal, 2'd0, override_pcal};
        ADDR_STATUS: prdata = {20'd0, status};
        ADDR_CALDBG: prdata = {2'd0, ncal_order1, 2'd0, ncal_order0, 2'd0, pcal_order1,
                               2'd0, pcal_order0};
        default:     prdata = '0;
      endcase
  end

endmodule
