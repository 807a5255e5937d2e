`timescale 1ps/100fs
// Bring-up sequencer on pclk. Writing start takes the lane out of traffic, checks that ckw runs,
// calibrates and loads pcal and ncal, then asks the lane control for traffic. Every waiting state
// has its own time-out, and a failure leaves the lane idle on its old codes until start is written
// again.

module gilda_seq #(
  parameter int DRAIN_TIMEOUT = 1024,
  parameter int CLOCK_TIMEOUT = 1024,
  parameter int CAL_TIMEOUT   = 4096,
  parameter int WAKE_TIMEOUT  = 1024
) (
  input  logic       pclk,
  input  logic       rst_n,

  input  logic       start,
  input  logic       cal_override,
  input  logic [5:0] override_pcal,
  input  logic [5:0] override_ncal,

  input  logic       lane_ready,
  input  logic       lane_idle,
  input  logic       heartbeat,

  output logic       cal_go,
  output logic       cal_abort,
  input  logic [1:0] cal_phase,
  input  logic       cal_busy,
  input  logic       cal_done,
  input  logic       cal_fail,
  input  logic [5:0] found_pcal,
  input  logic [5:0] found_ncal,

  output logic       run,
  output logic [5:0] pcal,
  output logic [5:0] ncal,
  output logic [3:0] state,
  output logic       ckw_missing,
  output logic       timeout,
  output logic       load_fail
);

  localparam logic [3:0] ST_IDLE  = 4'd0;
  localparam logic [3:0] ST_RESET = 4'd1;
  localparam logic [3:0] ST_CLOCK = 4'd2;
  localparam logic [3:0] ST_TRIM  = 4'd3;
  localparam logic [3:0] ST_PCAL  = 4'd4;
  localparam logic [3:0] ST_NCAL  = 4'd5;
  localparam logic [3:0] ST_LOAD  = 4'd6;
  localparam logic [3:0] ST_WAKE  = 4'd7;
  localparam logic [3:0] ST_READY = 4'd8;
  localparam logic [3:0] ST_FAIL  = 4'd9;

  logic [12:0] wait_count;
  logic [12:0] beat_age;
  logic [1:0]  beats;
  logic        beat_last;
  logic        beat_edge;
  logic        expired;
  logic [5:0]  load_pcal;
  logic [5:0]  load_ncal;

  // Clock-present check
  assign beat_edge = heartbeat != beat_last;

  always_ff @(posedge pclk or negedge rst_n)
    if (!rst_n) begin
      beat_last <= 1'b0;
      beat_age  <= '0;
    end else begin
      beat_last <= heartbeat;
      if (beat_edge)
        beat_age <= '0;
      else if (beat_age != 13'(CLOCK_TIMEOUT))
        beat_age <= beat_age + 13'd1;
    end

  // Time-outs
  always_comb
    case (state)
      ST_RESET:                   expired = wait_count == 13'(DRAIN_TIMEOUT);
      ST_CLOCK:                   expired = wait_count == 13'(CLOCK_TIMEOUT);
      ST_TRIM, ST_PCAL, ST_NCAL:  expired = wait_count == 13'(CAL_TIMEOUT);
      ST_WAKE:                    expired = wait_count == 13'(WAKE_TIMEOUT);
      default:                    expired = 1'b0;
    endcase

  // Codes to load, never a rail code
  assign load_pcal = cal_override ? override_pcal : found_pcal;
  assign load_ncal = cal_override ? override_ncal : found_ncal;

  function automatic logic on_rail(input logic [5:0] code);
    on_rail = code == 6'd0 || code == 6'd63;
  endfunction

  always_ff @(posedge pclk or negedge rst_n)
    if (!rst_n) begin
      state       <= ST_IDLE;
      wait_count  <= '0;
      beats       <= '0;
      run         <= 1'b0;
      cal_go      <= 1'b0;
      cal_abort   <= 1'b0;
      pcal        <= 6'd32;
      ncal        <= 6'd32;
      ckw_missing <= 1'b0;
      timeout     <= 1'b0;
      load_fail   <= 1'b0;
    end else begin
      cal_go     <= 1'b0;
      cal_abort  <= 1'b0;
      wait_count <= wait_count + 13'd1;

      if (state != ST_IDLE && beat_age == 13'(CLOCK_TIMEOUT))
        ckw_missing <= 1'b1;

      if (!start) begin
        if (state != ST_IDLE) begin
          cal_abort <= 1'b1;
          run       <= 1'b0;
        end
        state      <= ST_IDLE;
        wait_count <= '0;
      end else if (expired) begin
        cal_abort <= 1'b1;
        run       <= 1'b0;
        timeout   <= 1'b1;
        if (state == ST_CLOCK)
          ckw_missing <= 1'b1;
        state <= ST_FAIL;
      end else begin
        case (state)
          ST_IDLE: begin
            state       <= ST_RESET;
            wait_count  <= '0;
            run         <= 1'b0;
            cal_abort   <= 1'b1;
            ckw_missing <= 1'b0;
            timeout     <= 1'b0;
            load_fail   <= 1'b0;
          end

          ST_RESET:
            if (lane_idle) begin
              state      <= ST_CLOCK;
              wait_count <= '0;
              beats      <= '0;
            end

          ST_CLOCK:
            if (beat_edge) begin
              beats <= beats + 2'd1;
              if (beats == 2'd2) begin
                wait_count <= '0;
                if (cal_override) begin
                  state <= ST_LOAD;
                end else begin
                  state  <= ST_TRIM;
                  cal_go <= 1'b1;
                end
              end
            end

          // Follow the calibration through its phases, a retry included
          ST_TRIM, ST_PCAL, ST_NCAL:
            if (cal_fail) begin
              state <= ST_FAIL;
            end else if (cal_done) begin
              state      <= ST_LOAD;
              wait_count <= '0;
            end else if (cal_busy && cal_phase != 2'd0 && {2'd0, cal_phase} + 4'd2 != state) begin
              state      <= {2'd0, cal_phase} + 4'd2;
              wait_count <= '0;
            end

          ST_LOAD:
            if (on_rail(load_pcal) || on_rail(load_ncal)) begin
              load_fail <= 1'b1;
              state     <= ST_FAIL;
            end else begin
              pcal       <= load_pcal;
              ncal       <= load_ncal;
              run        <= 1'b1;
              state      <= ST_WAKE;
              wait_count <= '0;
            end

          ST_WAKE:
            if (lane_ready)
              state <= ST_READY;

          ST_READY:
            if (ckw_missing) begin
              run   <= 1'b0;
              state <= ST_FAIL;
            end

          ST_FAIL:
            run <= 1'b0;

          default: state <= ST_IDLE;
        endcase
      end
    end

endmodule
