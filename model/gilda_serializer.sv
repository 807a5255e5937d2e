`timescale 1ps/100fs
/* verilator lint_off ZERODLY */
// lm84 and mux41: the 8:4 latch-mux on ck2, then the quarter-rate 4:1 on the four phases. Each
// group captured at a ck2 edge leaves as d[0] .. d[7], one bit a phase edge, from the k0 edge
// one ck2 half-period after the capture. Edges carry the fitted ser delay, a falling edge lags
// a rising one by ser_dcd, and tog is the balancing copy (q0, !q1, q2, !q3) that moves in every
// UI where ser does not.
module gilda_serializer (
  input  logic [7:0] d,
  input  logic       en,
  input  logic       ck2,
  input  logic [3:0] phase,
  output logic       ser,
  output logic       tog
);
  real ser_delay;
  real ser_dcd;
  real capture_time;
  real last_change;
  logic [3:0] early_latch;
  logic [3:0] late_latch;
  logic [3:0] q;
  logic [3:0] retimed;
  logic [1:0] retimed_early;
  logic [1:0] retimed_late;
  logic [3:2] pending;
  logic ser_next;
  logic tog_next;

  initial begin
    ser_delay = gilda_params::get("ser_delay") * 1e12;
    ser_dcd = gilda_params::get("ser_dcd") * 1e12;
    if (!(ser_delay >= 0.0 && ser_delay <= 200.0 && ser_dcd >= -10.0 && ser_dcd <= 10.0))
      $fatal(1, "gilda_serializer: ser_delay %g ps or ser_dcd %g ps out of range", ser_delay, ser_dcd);
    capture_time = -1.0e30;
    last_change = -1.0e30;
    early_latch = '0;
    late_latch = '0;
    retimed_early = '0;
    retimed_late = '0;
    pending = '0;
    ser = 1'b1;
    tog = 1'b1;
    ser_next = 1'b1;
    tog_next = 1'b1;
  end

  // hold after the capture edge
  always @(d) begin
    last_change = $realtime;
    if (en && ck2 && $realtime - capture_time < 20.0)
      $error("gilda_serializer: d changed %0.1f ps after the ck2 edge at %0.1f ps (hold 20 ps)",
             $realtime - capture_time, capture_time);
  end

  // lm84 capture and set-up
  always @(posedge ck2) begin
    capture_time = $realtime;
    if (en) begin
      if ($realtime - last_change < 30.0)
        $error("gilda_serializer: d changed %0.1f ps before the ck2 edge at %0.1f ps (set-up 30 ps)",
               $realtime - last_change, $realtime);
      early_latch <= d[3:0];
      late_latch <= d[7:4];
    end
  end

  // With en low every latch holds and q stays on the first latch.
  assign q = (ck2 || !en) ? early_latch : late_latch;

  // mux41 retimers
  always @(posedge phase[3]) if (en) begin
    retimed_early <= q[1:0];
    pending <= q[3:2];
  end
  always @(posedge phase[1]) if (en) retimed_late <= pending;
  assign retimed = {retimed_late, retimed_early};

  // windows, with ser and tog parked high while en is low
  for (genvar slot = 0; slot < 4; slot++) begin : windows
    always @(posedge phase[slot]) launch(en ? retimed[slot] : 1'b1,
                                         en ? retimed[slot] ^ (slot % 2 == 1) : 1'b1);
  end

  task automatic launch(logic bit_value, logic tog_value);
    if (bit_value != ser_next) begin
      ser <= #(ser_delay + (bit_value ? -0.5 : 0.5) * ser_dcd) bit_value;
      ser_next = bit_value;
    end
    if (tog_value != tog_next) begin
      tog <= #(ser_delay) tog_value;
      tog_next = tog_value;
    end
  endtask

endmodule
/* verilator lint_on ZERODLY */
