`timescale 1ps/100fs
// div2: k0 divided by two, reset from power-on through a two-flop synchroniser
module gilda_div2 (
  input  logic k0,
  input  logic por_n,
  output logic ck2,
  output logic ckw
);
  logic [1:0] sync;
  logic toggle;

  initial begin
    sync = 2'b00;
    toggle = 1'b0;
  end

  always @(posedge k0) begin
    sync <= {sync[0], por_n};
    toggle <= sync[1] ? ~toggle : 1'b0;
  end

  // The logic runs without clock-to-output delay in simulation, so d would change exactly at a
  // capture edge if ckw followed ck2. ckw is therefore the complement of ck2, and the logic's
  // outputs settle half a ckw period ahead of the capture, where the flow places them.
  assign ck2 = toggle;
  assign ckw = ~toggle;

endmodule
