// Reset asserted at once and released on the clock
`timescale 1ns / 1ps

module rx_reset_sync (
    input  logic clk,
    input  logic rst_n,
    output logic reset_n
);

  logic meta;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      meta    <= 1'b0;
      reset_n <= 1'b0;
    end else begin
      meta    <= 1'b1;
      reset_n <= meta;
    end
  end

endmodule
