// Edge counter with a registered Gray output, safe to sample from another clock, and its decoder

`timescale 1ps/1ps

module elvquad_gray_counter #(
  parameter int BITS = 10
) (
  input  logic            clk,
  input  logic            rst_n,
  output logic [BITS-1:0] gray
);

  logic [BITS-1:0] count;
  wire [BITS-1:0] next = count + 1'b1;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      count <= '0;
      gray <= '0;
    end else begin
      count <= next;
      gray <= next ^ (next >> 1);
    end

endmodule

module elvquad_gray_decoder #(
  parameter int BITS = 10
) (
  input  logic [BITS-1:0] gray,
  output logic [BITS-1:0] binary
);

  assign binary[BITS-1] = gray[BITS-1];

  for (genvar index = 0; index < BITS - 1; index++) begin : bits
    assign binary[index] = binary[index + 1] ^ gray[index];
  end

endmodule
