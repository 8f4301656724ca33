// Request and acknowledge between the reference and recovered domains. The recovered side
// echoes the synchronised request as its acknowledge, which returns through a second
// synchroniser; `first` marks the recovered cycle in which a request arrives.
`timescale 1ns / 1ps

module rx_handshake (
    input  logic ref_clk,
    input  logic ref_rst_n,
    input  logic request,
    output logic ack_sync,

    input  logic clk_word,
    input  logic word_rst_n,
    output logic request_sync,
    output logic first
);

  logic ack;

  rx_sync ack_synchroniser (
      .clk  (ref_clk),
      .rst_n(ref_rst_n),
      .d    (ack),
      .q    (ack_sync)
  );

  rx_sync request_synchroniser (
      .clk  (clk_word),
      .rst_n(word_rst_n),
      .d    (request),
      .q    (request_sync)
  );

  always_ff @(posedge clk_word or negedge word_rst_n) begin
    if (!word_rst_n)
      ack <= 1'b0;
    else
      ack <= request_sync;
  end

  assign first = request_sync & ~ack;

endmodule
