// A command from the reference domain becomes a one-cycle pulse in the recovered domain.
// The request is a level that the recovered side echoes back as its acknowledge, and both
// pass through two-flop synchronisers, so a command is never lost or doubled. A command
// that arrives while one is in flight is kept and sent once the first has finished.
`timescale 1ns / 1ps

module rx_command_cross (
    input  logic ref_clk,
    input  logic ref_rst_n,
    input  logic send,
    output logic busy,
    output logic done,

    input  logic clk_word,
    input  logic word_rst_n,
    output logic fire
);

  logic request;
  logic releasing;
  logic pending;
  logic ack_sync;

  rx_handshake handshake (
      .ref_clk     (ref_clk),
      .ref_rst_n   (ref_rst_n),
      .request     (request),
      .ack_sync    (ack_sync),
      .clk_word    (clk_word),
      .word_rst_n  (word_rst_n),
      .request_sync(),
      .first       (fire)
  );

  // reference side
  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      request   <= 1'b0;
      releasing <= 1'b0;
      pending   <= 1'b0;
      done      <= 1'b0;
    end else begin
      done <= 1'b0;
      if (request) begin
        if (ack_sync) begin
          request   <= 1'b0;
          releasing <= 1'b1;
        end
      end else if (releasing) begin
        if (!ack_sync) begin
          releasing <= 1'b0;
          done      <= 1'b1;
        end
      end else if (pending && !ack_sync) begin
        request <= 1'b1;
        pending <= 1'b0;
      end

      // after the hand-over above, so a send in the same cycle is kept
      if (send)
        pending <= 1'b1;
    end
  end

  assign busy = pending | request | releasing;

endmodule
