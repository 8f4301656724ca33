// Self-synchronising PRBS7 checker (x^7 + x^6 + 1) on the 40-bit words, bit 0 oldest. Each
// bit is predicted from the six and seven bits before it as received, so the checker needs
// no seed and follows the stream after any slip, and a single wrong bit counts three
// errors (itself and the two predictions it feeds). It counts compared bits and errors,
// saturating, and flags lock after LOCK_BITS (default 1024) error-free bits in a row.
`timescale 1ns / 1ps

module rx_prbs_check #(
    parameter int LOCK_BITS = 1024
) (
    input  logic        clk_word,
    input  logic        rst_n,
    input  logic [39:0] word,
    input  logic        word_strobe,
    input  logic        word_valid,
    input  logic        clear,
    input  logic        restart,
    output logic [15:0] errors,
    output logic [15:0] bits,
    output logic        locked
);

  logic [6:0]  history;
  logic        history_valid;
  logic [46:0] stream;
  logic [39:0] predicted;
  logic [39:0] mismatch;
  logic        compared;
  logic [5:0]  word_errors;
  logic        scored;
  logic [15:0] run;
  logic [16:0] errors_sum;
  logic [16:0] bits_sum;

  function automatic logic [5:0] ones(input logic [39:0] value);
    logic [5:0] total;
    total = '0;
    for (int i = 0; i < 40; i++)
      total = total + 6'(value[i]);
    return total;
  endfunction

  // stream[6:0] are the seven bits before the word, stream[6] the newest
  assign stream = {word, history};
  always_comb
    for (int i = 0; i < 40; i++)
      predicted[i] = stream[i] ^ stream[i + 1];

  // prediction
  always_ff @(posedge clk_word or negedge rst_n) begin
    if (!rst_n) begin
      history       <= '0;
      history_valid <= 1'b0;
      mismatch      <= '0;
      compared      <= 1'b0;
    end else begin
      compared <= 1'b0;
      if (word_strobe) begin
        if (!word_valid) begin
          history_valid <= 1'b0;
        end else begin
          history       <= word[39:33];
          history_valid <= 1'b1;
          compared      <= history_valid;
          // A stuck-at-zero stream satisfies the recurrence, so an all-zero word counts
          // as 40 errors. PRBS7 never has more than six zeros in a row.
          mismatch      <= (word == '0) ? '1 : (word ^ predicted);
        end
      end
    end
  end

  // error count per word
  always_ff @(posedge clk_word or negedge rst_n) begin
    if (!rst_n) begin
      word_errors <= '0;
      scored      <= 1'b0;
    end else begin
      scored <= compared;
      if (compared)
        word_errors <= ones(mismatch);
    end
  end

  // totals and lock
  assign errors_sum = {1'b0, errors} + 17'(word_errors);
  assign bits_sum   = {1'b0, bits} + 17'd40;

  always_ff @(posedge clk_word or negedge rst_n) begin
    if (!rst_n) begin
      errors <= '0;
      bits   <= '0;
      run    <= '0;
      locked <= 1'b0;
    end else begin
      if (clear) begin
        errors <= '0;
        bits   <= '0;
      end else if (scored) begin
        errors <= errors_sum[16] ? 16'hFFFF : errors_sum[15:0];
        bits   <= bits_sum[16] ? 16'hFFFF : bits_sum[15:0];
      end

      if (restart || (word_strobe && !word_valid)) begin
        run    <= '0;
        locked <= 1'b0;
      end else if (scored) begin
        if (word_errors != '0) begin
          run    <= '0;
          locked <= 1'b0;
        end else if (run < 16'(LOCK_BITS)) begin
          run    <= run + 16'd40;
          locked <= (run + 16'd40 >= 16'(LOCK_BITS));
        end
      end
    end
  end

endmodule
