// Counts clk_word cycles while a gate of GATE_CYCLES reference periods is open. The gate
// crosses into the recovered domain through a two-flop synchroniser, which counts while it
// sees the gate high and echoes it back as the acknowledge; once the echo has risen and
// fallen again, the count is stable and is read across. Both gate edges are delayed
// alike, so the count is exact to one cycle (640 at 156.25 MHz and 128 periods).
//
// TIMEOUT_CYCLES (default 512, four gate lengths, 16.4 us) bounds the whole measurement
// from start to read-out; a time-out ends it with no_clock set and a count of zero.
`timescale 1ns / 1ps

module rx_freq_meter #(
    parameter int GATE_CYCLES    = 128,
    parameter int TIMEOUT_CYCLES = 512
) (
    input  logic        ref_clk,
    input  logic        ref_rst_n,
    input  logic        start,
    input  logic        abort,
    output logic        done,
    output logic        no_clock,
    output logic [15:0] count,

    input  logic        clk_word,
    input  logic        word_rst_n
);

  localparam logic [1:0] IDLE = 2'd0;
  localparam logic [1:0] DRAIN = 2'd1;
  localparam logic [1:0] GATE = 2'd2;
  localparam logic [1:0] READ = 2'd3;

  logic [1:0]  phase;
  logic        gate;
  logic        seen;
  logic [15:0] gate_count;
  logic [15:0] elapsed;
  logic        ack_sync;
  logic        gate_sync;
  logic        gate_opened;
  logic [15:0] word_count;

  rx_handshake handshake (
      .ref_clk     (ref_clk),
      .ref_rst_n   (ref_rst_n),
      .request     (gate),
      .ack_sync    (ack_sync),
      .clk_word    (clk_word),
      .word_rst_n  (word_rst_n),
      .request_sync(gate_sync),
      .first       (gate_opened)
  );

  // reference side
  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      phase      <= IDLE;
      gate       <= 1'b0;
      seen       <= 1'b0;
      gate_count <= '0;
      elapsed    <= '0;
      done       <= 1'b0;
      no_clock   <= 1'b0;
      count      <= '0;
    end else begin
      done <= 1'b0;
      if (phase != IDLE)
        elapsed <= elapsed + 16'd1;

      case (phase)
        IDLE: begin
          if (start) begin
            phase   <= DRAIN;
            elapsed <= '0;
            seen    <= 1'b0;
          end
        end

        // the echo of the last gate must be gone before a new one opens
        DRAIN: begin
          if (!ack_sync) begin
            phase      <= GATE;
            gate       <= 1'b1;
            gate_count <= '0;
          end
        end

        GATE: begin
          gate_count <= gate_count + 16'd1;
          if (ack_sync)
            seen <= 1'b1;
          if (gate_count == 16'(GATE_CYCLES - 1)) begin
            phase <= READ;
            gate  <= 1'b0;
          end
        end

        READ: begin
          if (ack_sync)
            seen <= 1'b1;
          else if (seen) begin
            phase    <= IDLE;
            done     <= 1'b1;
            no_clock <= 1'b0;
            count    <= word_count;
          end
        end

        default: phase <= IDLE;
      endcase

      // time-out
      if (phase != IDLE && elapsed == 16'(TIMEOUT_CYCLES - 1)) begin
        phase    <= IDLE;
        gate     <= 1'b0;
        done     <= 1'b1;
        no_clock <= 1'b1;
        count    <= '0;
      end

      if (abort) begin
        phase <= IDLE;
        gate  <= 1'b0;
        done  <= 1'b0;
      end
    end
  end

  // recovered side: count while the gate is seen open
  always_ff @(posedge clk_word or negedge word_rst_n) begin
    if (!word_rst_n)
      word_count <= '0;
    else if (gate_opened)
      word_count <= 16'd1;
    else if (gate_sync && word_count != 16'hFFFF)
      word_count <= word_count + 16'd1;
  end

endmodule
