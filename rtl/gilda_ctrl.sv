`timescale 1ps/100fs
// Lane control on wclk: idle, wake, traffic, drain and the rate switch. Wake turns the clocks on and
// fills the pipeline with PRBS7 filler, then enables the dummy, main, rise and fall groups one word
// clock apart and lets the supply settle before the first host word is taken. Leaving traffic runs
// the same steps backwards, and a rate switch is a drain, a change of code bank and a wake.

module gilda_ctrl #(
  parameter int FILL_WORDS   = 4,
  parameter int SETTLE_WORDS = 12,
  parameter int DRAIN_WORDS  = 2
) (
  input  logic        wclk,
  input  logic        rst_n,

  input  logic        run,
  input  logic        rate_request,
  input  logic        prbs_en,
  input  logic        prbs31,
  input  logic [12:0] bank16,
  input  logic [12:0] bank8,

  input  logic [31:0] word,
  input  logic        txidle,
  output logic        word_taken,

  output logic [31:0] tx_word,
  output logic        half_rate,
  output logic        upper,

  output logic        en,
  output logic        on_main,
  output logic        on_rise,
  output logic        on_fall,
  output logic        on_dummy,
  output logic [4:0]  td,
  output logic [3:0]  rise,
  output logic [3:0]  fall,

  output logic        ready,
  output logic        idle,
  output logic        heartbeat
);

  localparam logic [2:0] ST_IDLE    = 3'd0;
  localparam logic [2:0] ST_FILL    = 3'd1;
  localparam logic [2:0] ST_STAGE   = 3'd2;
  localparam logic [2:0] ST_SETTLE  = 3'd3;
  localparam logic [2:0] ST_TRAFFIC = 3'd4;
  localparam logic [2:0] ST_DRAIN   = 3'd5;
  localparam logic [2:0] ST_UNSTAGE = 3'd6;

  // The step counter is wide enough for the longest step, so a longer settle is never cut short
  localparam int LONGEST = FILL_WORDS > SETTLE_WORDS ? (FILL_WORDS > DRAIN_WORDS ? FILL_WORDS : DRAIN_WORDS)
                                                      : (SETTLE_WORDS > DRAIN_WORDS ? SETTLE_WORDS : DRAIN_WORDS);
  localparam int COUNT_BITS = $clog2(LONGEST + 1) > 5 ? $clog2(LONGEST + 1) : 5;

  logic [2:0]  state;
  logic [COUNT_BITS-1:0] count;
  logic        txidle_q;
  logic [12:0] bank;
  logic [12:0] bank_last;
  logic [6:0]  beat;
  logic        new_word;
  logic        leave;
  logic        seed;
  logic        use_prbs31;
  logic [31:0] word7;
  logic [31:0] word31;
  logic [31:0] next_word;

  // Filler and test patterns
  assign use_prbs31 = state == ST_TRAFFIC && prbs_en && prbs31;
  assign seed       = state == ST_IDLE;

  gilda_prbs prbs (
    .wclk(wclk), .rst_n(rst_n), .seed(seed),
    .step7(new_word && !use_prbs31), .step31(new_word && use_prbs31),
    .word7(word7), .word31(word31)
  );

  // A new 32-bit word starts every word clock at 16 Gb/s and every second one at 8 Gb/s
  assign new_word = !half_rate || upper || state == ST_IDLE;
  assign leave    = !run || txidle_q || rate_request != half_rate;

  always_comb
    if (state == ST_IDLE)
      next_word = '0;
    else if (state != ST_TRAFFIC || leave)
      next_word = word7;
    else if (!prbs_en)
      next_word = word;
    else
      next_word = use_prbs31 ? word31 : word7;

  // Codes of the bank in use
  // The bank comes through a bitwise synchroniser, so we take it only once two samples agree.
  assign bank = half_rate ? bank8 : bank16;

  always_ff @(posedge wclk or negedge rst_n)
    if (!rst_n) begin
      bank_last <= 13'h09FF;
      rise      <= 4'd15;
      fall      <= 4'd15;
      td        <= 5'd9;
    end else begin
      bank_last <= bank;
      if (bank == bank_last)
        {td, fall, rise} <= bank;
    end

  // Clock-present beat for the sequencer
  always_ff @(posedge wclk or negedge rst_n)
    if (!rst_n)
      beat <= '0;
    else
      beat <= beat + 7'd1;

  assign heartbeat = beat[6];

  // Data path
  always_ff @(posedge wclk or negedge rst_n)
    if (!rst_n) begin
      tx_word  <= '0;
      upper    <= 1'b0;
      txidle_q <= 1'b1;
    end else begin
      txidle_q <= txidle;
      if (state == ST_IDLE)
        upper <= 1'b0;
      else
        upper <= half_rate && !upper;
      if (new_word)
        tx_word <= next_word;
    end

  // Lane state
  always_ff @(posedge wclk or negedge rst_n)
    if (!rst_n) begin
      state      <= ST_IDLE;
      count      <= '0;
      half_rate  <= 1'b0;
      en         <= 1'b0;
      on_dummy   <= 1'b0;
      on_main    <= 1'b0;
      on_rise    <= 1'b0;
      on_fall    <= 1'b0;
      word_taken <= 1'b0;
    end else begin
      word_taken <= 1'b0;
      count      <= count + 1'b1;

      case (state)
        ST_IDLE: begin
          count     <= '0;
          half_rate <= rate_request;
          if (run && !txidle_q && rate_request == half_rate) begin
            state <= ST_FILL;
            en    <= 1'b1;
          end
        end

        ST_FILL:
          if (count == COUNT_BITS'(FILL_WORDS - 1)) begin
            state    <= ST_STAGE;
            count    <= '0;
            on_dummy <= 1'b1;
          end

        ST_STAGE:
          case (count[1:0])
            2'd0: on_main <= 1'b1;
            2'd1: on_rise <= 1'b1;
            default: begin
              on_fall <= 1'b1;
              state   <= ST_SETTLE;
              count   <= '0;
            end
          endcase

        // word_taken is high in the cycle whose closing edge takes the first host word
        ST_SETTLE:
          if (count >= COUNT_BITS'(SETTLE_WORDS - 1) && !upper) begin
            if (leave) begin
              state <= ST_DRAIN;
              count <= '0;
            end else begin
              state      <= ST_TRAFFIC;
              word_taken <= !prbs_en;
            end
          end

        ST_TRAFFIC:
          if (leave && new_word) begin
            state <= ST_DRAIN;
            count <= '0;
          end

        ST_DRAIN:
          if (count == COUNT_BITS'(DRAIN_WORDS - 1)) begin
            state   <= ST_UNSTAGE;
            count   <= '0;
            on_fall <= 1'b0;
          end

        ST_UNSTAGE:
          case (count[1:0])
            2'd0: on_rise <= 1'b0;
            2'd1: on_main <= 1'b0;
            default: begin
              on_dummy <= 1'b0;
              en       <= 1'b0;
              state    <= ST_IDLE;
              count    <= '0;
            end
          endcase

        default: state <= ST_IDLE;
      endcase
    end

  assign ready = state == ST_TRAFFIC;
  assign idle  = state == ST_IDLE;

endmodule
