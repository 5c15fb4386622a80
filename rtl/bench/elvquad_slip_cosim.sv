// elvquad_slip_test alone for ngspice's d_cosim: one request after reset, and its result in the log

`timescale 1ps/1ps

module elvquad_slip_cosim (
  input  logic [4:0] din,
  output logic [3:0] dout
);

  logic [9:0] pre_gray;
  logic [1:0] done;
  logic locked, behind, wander;

  elvquad_gray_counter #(.BITS(10)) pre_counter (.clk(din[0]), .rst_n(din[2]), .gray(pre_gray));

  elvquad_slip_test slip_test (
    .fb(din[1]), .rst_n(din[2]), .ring(din[3]), .ring90(din[4]), .pre_gray(pre_gray), .request({1'b0, din[2]}),
    .done(done), .locked(locked), .behind(behind), .wander(wander));

  assign dout = {done[0], locked, behind, wander};

  // Which of fb's edges saw one pre edge in every cycle, read once the result has settled
  always @(done)
    if (done == 2'b01)
      #1 $display("result %0t locked=%0d behind=%0d rise_clean=%0d fall_clean=%0d wander=%0d", $time, locked,
                  behind, slip_test.rise_clean, slip_test.fall_clean, wander);

endmodule
