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
  logic             ack;
  logic             ack_sync;
  logic             request_sync;
  logic [WIDTH-1:0] held;

  // reference side
  rx_sync ack_synchroniser (
      .clk  (ref_clk),
      .rst_n(ref_rst_n),
      .d    (ack),
      .q    (ack_sync)
  );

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

  // recovered side
  rx_sync request_synchroniser (
      .clk  (clk_word),
      .rst_n(word_rst_n),
      .d    (request),
      .q    (request_sync)
  );

  always_ff @(posedge clk_word or negedge word_rst_n) begin
    if (!word_rst_n) begin
      ack  <= 1'b0;
      held <= '0;
    end else begin
      ack <= request_sync;
      if (request_sync && !ack)
        held <= value;
    end
  end

endmodule
