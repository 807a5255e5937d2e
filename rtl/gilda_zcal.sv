`timescale 1ps/100fs
// Impedance calibration on pclk. We first trim the comparator with both inputs on vref, then run a
// 6-bit SAR for pcal on replica A and for ncal on replica B, each in both input orders. The trim and
// every order end with one more decision half a code up, at c + 1/2: the trim's half element for the
// trim, which then keeps the nearest code, and the replica's second unit a code up for an order,
// which gives the order's threshold in half codes. The final code comes from the two orders' half codes, so the
// offset left after the trim cancels before anything is rounded to a whole code. A code on a rail or
// two orders too far apart fail the run, which is retried once from the trim before the failure is
// reported.

module gilda_zcal #(
  parameter int POWER_CYCLES  = 16,
  parameter int SETTLE_CYCLES = 8,
  parameter int STROBE_CYCLES = 4,
  parameter int SPREAD_MAX    = 4
) (
  input  logic       pclk,
  input  logic       rst_n,
  input  logic       go,
  input  logic       abort,
  input  logic       cmp_out,

  output logic       cal_on,
  output logic       cal_zero,
  output logic       cal_sel,
  output logic       cal_swap,
  output logic [5:0] cal_pcode,
  output logic [5:0] cal_ncode,
  output logic [5:0] cal_pcode_up,
  output logic [5:0] cal_ncode_up,
  output logic [5:0] cal_trim,
  output logic       cal_trim_half,
  output logic       cal_clk,

  output logic [1:0] phase,
  output logic       busy,
  output logic       done,
  output logic       fail,
  output logic       retried,
  output logic [5:0] pcal,
  output logic [5:0] ncal,
  output logic [5:0] trim,
  output logic [5:0] pcal_order0,
  output logic [5:0] pcal_order1,
  output logic [5:0] ncal_order0,
  output logic [5:0] ncal_order1
);

  localparam logic [1:0] PHASE_NONE = 2'd0;
  localparam logic [1:0] PHASE_TRIM = 2'd1;
  localparam logic [1:0] PHASE_PCAL = 2'd2;
  localparam logic [1:0] PHASE_NCAL = 2'd3;

  localparam logic [1:0] ST_IDLE   = 2'd0;
  localparam logic [1:0] ST_POWER  = 2'd1;
  localparam logic [1:0] ST_SETTLE = 2'd2;
  localparam logic [1:0] ST_STROBE = 2'd3;

  logic [1:0] state;
  logic [7:0] count;
  logic [2:0] bit_index;
  logic [5:0] work;
  logic [5:0] trial;
  logic       half;
  logic [5:0] upper;
  logic       cmp_sync;
  logic       decision;
  logic       above;
  logic       keep;
  logic [5:0] result;
  logic [6:0] half_code;
  logic [6:0] half_order0;
  logic [5:0] order0;

  gilda_sync cmp_synchroniser (.clk(pclk), .rst_n(rst_n), .d(cmp_out), .q(cmp_sync));

  // Comparator and replica controls
  // In the half-code decision both units start from the order's code, and the second one steps up
  // a code unless it is already at the top. The trim's half element is on only in the trim's own.
  assign trial        = half ? work : work | (6'd1 << bit_index);
  assign upper        = work == 6'd63 ? work : work + 6'd1;
  assign cal_on       = busy;
  assign cal_zero     = phase == PHASE_TRIM;
  assign cal_sel      = phase == PHASE_NCAL;
  assign cal_trim     = phase == PHASE_TRIM ? trial : trim;
  assign cal_trim_half = phase == PHASE_TRIM && half;
  assign cal_pcode    = phase == PHASE_PCAL ? trial : pcal;
  assign cal_ncode    = phase == PHASE_NCAL ? trial : ncal;
  assign cal_pcode_up = phase == PHASE_PCAL && half ? upper : cal_pcode;
  assign cal_ncode_up = phase == PHASE_NCAL && half ? upper : cal_ncode;

  // SAR decision
  // The comparator reads the other way round when the inputs are swapped, so we undo it here.
  assign decision = cmp_sync;
  assign above    = decision ^ cal_swap;
  always_comb
    case (phase)
      PHASE_TRIM: keep = decision;
      PHASE_PCAL: keep = !above;
      default:    keep = above;
    endcase
  assign result    = keep ? (half ? upper : trial) : work;
  assign half_code = {work, keep};

  // Order checks, with one retry from the trim after a failed run
  function automatic logic on_rail(input logic [5:0] code);
    on_rail = code == 6'd0 || code == 6'd63;
  endfunction

  function automatic logic too_far(input logic [5:0] first, input logic [5:0] second);
    logic [5:0] distance;
    distance = first > second ? first - second : second - first;
    too_far  = distance > 6'(SPREAD_MAX);
  endfunction

  // Each half code is floor(2x) of its order's threshold x, so the + 3 takes out the floor's bias
  // of half a half code in each order and rounds. The result can only pass 63 when an order sits at
  // code 63, and that run fails the rail check.
  function automatic logic [5:0] final_code(input logic [6:0] first, input logic [6:0] second);
    final_code = 6'(({2'b0, first} + {2'b0, second} + 9'd3) >> 2);
  endfunction

  logic orders_bad;
  assign order0     = phase == PHASE_PCAL ? pcal_order0 : ncal_order0;
  assign orders_bad = on_rail(order0) || on_rail(result) || too_far(order0, result);

  always_ff @(posedge pclk or negedge rst_n)
    if (!rst_n) begin
      state       <= ST_IDLE;
      phase       <= PHASE_NONE;
      count       <= '0;
      bit_index   <= '0;
      work        <= '0;
      half        <= 1'b0;
      half_order0 <= '0;
      cal_swap    <= 1'b0;
      cal_clk     <= 1'b0;
      busy        <= 1'b0;
      done        <= 1'b0;
      fail        <= 1'b0;
      retried     <= 1'b0;
      pcal        <= 6'd32;
      ncal        <= 6'd32;
      trim        <= 6'd32;
      pcal_order0 <= '0;
      pcal_order1 <= '0;
      ncal_order0 <= '0;
      ncal_order1 <= '0;
    end else if (abort) begin
      state    <= ST_IDLE;
      phase    <= PHASE_NONE;
      half     <= 1'b0;
      cal_swap <= 1'b0;
      cal_clk  <= 1'b0;
      busy     <= 1'b0;
      done     <= 1'b0;
      fail     <= 1'b0;
      retried  <= 1'b0;
    end else begin
      case (state)
        ST_IDLE:
          if (go) begin
            state   <= ST_POWER;
            count   <= '0;
            busy    <= 1'b1;
            done    <= 1'b0;
            fail    <= 1'b0;
            retried <= 1'b0;
          end

        // Power up, then start the trim
        ST_POWER: begin
          count <= count + 8'd1;
          if (count == 8'(POWER_CYCLES - 1)) begin
            state     <= ST_SETTLE;
            phase     <= PHASE_TRIM;
            cal_swap  <= 1'b0;
            count     <= '0;
            bit_index <= 3'd5;
            work      <= '0;
            half      <= 1'b0;
          end
        end

        ST_SETTLE: begin
          count <= count + 8'd1;
          if (count == 8'(SETTLE_CYCLES - 1)) begin
            state   <= ST_STROBE;
            count   <= '0;
            cal_clk <= 1'b1;
          end
        end

        // Decide at the end of the strobe, once the decision has passed the synchroniser
        ST_STROBE: begin
          count <= count + 8'd1;
          if (count == 8'(STROBE_CYCLES - 1)) begin
            cal_clk <= 1'b0;
            count   <= '0;
            state   <= ST_SETTLE;

            if (bit_index != 3'd0) begin
              work      <= result;
              bit_index <= bit_index - 3'd1;
            end else if (!half) begin
              work <= result;
              half <= 1'b1;
            end else begin
              work      <= '0;
              bit_index <= 3'd5;
              half      <= 1'b0;

              case (phase)
                PHASE_TRIM: begin
                  trim  <= result;
                  phase <= PHASE_PCAL;
                end

                PHASE_PCAL:
                  if (!cal_swap) begin
                    pcal_order0 <= result;
                    half_order0 <= half_code;
                    cal_swap    <= 1'b1;
                  end else begin
                    pcal_order1 <= result;
                    cal_swap    <= 1'b0;
                    if (orders_bad) begin
                      phase   <= PHASE_NONE;
                      retried <= 1'b1;
                      state   <= retried ? ST_IDLE : ST_POWER;
                      busy    <= !retried;
                      fail    <= retried;
                    end else begin
                      pcal  <= final_code(half_order0, half_code);
                      phase <= PHASE_NCAL;
                    end
                  end

                default:
                  if (!cal_swap) begin
                    ncal_order0 <= result;
                    half_order0 <= half_code;
                    cal_swap    <= 1'b1;
                  end else begin
                    ncal_order1 <= result;
                    cal_swap    <= 1'b0;
                    phase       <= PHASE_NONE;
                    if (orders_bad) begin
                      retried <= 1'b1;
                      state   <= retried ? ST_IDLE : ST_POWER;
                      busy    <= !retried;
                      fail    <= retried;
                    end else begin
                      ncal  <= final_code(half_order0, half_code);
                      state <= ST_IDLE;
                      busy  <= 1'b0;
                      done  <= 1'b1;
                    end
                  end
              endcase
            end
          end
        end
      endcase
    end

endmodule
