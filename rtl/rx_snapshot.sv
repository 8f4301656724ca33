// Copies a value from the recovered domain into the reference domain, over and over, with a
// request and acknowledge handshake. The recovered side takes its snapshot as it raises the
// acknowledge and holds it until the next request, so the copy is always read while stable.
// A discard throws away the snapshot in flight and zeroes the copy, and hold_off keeps new
// requests back while the recovered side is being cleared.
`timescale 1ns / 1ps

module rx_snapshot #(
    parameter int WIDTH = 32
) (
    input  logic             ref_clk,
    input  logic             ref_rst_n,
    input  logic             discard,
    input  logic             hold_off,
    output logic [WIDTH-1:0] copy,

    input  logic             clk_word,
    input  logic             word_rst_n,
    input  logic [WIDTH-1:0] value
);

  logic             request;
  logic             stale;
  logic             ack_sync;
  logic             request_sync;
  logic             first;
  logic [WIDTH-1:0] held;

  rx_handshake handshake (
      .ref_clk     (ref_clk),
      .ref_rst_n   (ref_rst_n),
      .request     (request),
      .ack_sync    (ack_sync),
      .clk_word    (clk_word),
      .word_rst_n  (word_rst_n),
      .request_sync(request_sync),
      .first       (first)
  );

  // reference side
  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      request <= 1'b0;
      stale   <= 1'b0;
      copy    <= '0;
    end else begin
      if (request) begin
        if (ack_sync) begin
          request <= 1'b0;
          if (!stale)
            copy <= held;
        end
      end else if (!ack_sync && !hold_off) begin
        request <= 1'b1;
        stale   <= 1'b0;
      end

      if (discard) begin
        stale <= 1'b1;
        copy  <= '0;
      end
    end
  end

  // recovered side: the snapshot is taken as the request arrives
  always_ff @(posedge clk_word or negedge word_rst_n) begin
    if (!word_rst_n)
      held <= '0;
    else if (first)
      held <= value;
  end

endmodule
