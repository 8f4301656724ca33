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
  logic [4:0][3:0] byte_errors;
  logic        counted;
  logic [2:0][4:0] pair_errors;
  logic        paired;
  logic [5:0]  word_errors;
  logic        scored;
  logic [15:0] run;
  logic [8:0]  errors_low;
  logic [8:0]  bits_low;
  logic [8:0]  errors_high;
  logic [8:0]  bits_high;
  logic        summed;

  function automatic logic [3:0] ones(input logic [7:0] value);
    logic [3:0] total;
    total = '0;
    for (int i = 0; i < 8; i++)
      total = total + 4'(value[i]);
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
  // A 40-bit count does not fit one clk_word cycle at the slow corner, so the bytes are
  // counted first, then summed in pairs and then in all; a word comes every fifth cycle.
  always_ff @(posedge clk_word or negedge rst_n) begin
    if (!rst_n) begin
      byte_errors <= '0;
      counted     <= 1'b0;
      pair_errors <= '0;
      paired      <= 1'b0;
      word_errors <= '0;
      scored      <= 1'b0;
    end else begin
      counted <= compared;
      paired  <= counted;
      scored  <= paired;
      if (compared)
        for (int k = 0; k < 5; k++)
          byte_errors[k] <= ones(mismatch[8*k +: 8]);
      if (counted) begin
        pair_errors[0] <= 5'(byte_errors[0]) + 5'(byte_errors[1]);
        pair_errors[1] <= 5'(byte_errors[2]) + 5'(byte_errors[3]);
        pair_errors[2] <= 5'(byte_errors[4]);
      end
      if (paired)
        word_errors <= 6'(pair_errors[0]) + 6'(pair_errors[1]) + 6'(pair_errors[2]);
    end
  end

  // totals and lock
  // The totals are added a byte at a time, the low byte as a word is scored and the high
  // byte with its carry a cycle later, since a 16-bit add with saturation does not fit one
  // clk_word cycle at the slow corner. A clear in the cycle that scores a word drops it.
  assign errors_high = {1'b0, errors[15:8]} + 9'(errors_low[8]);
  assign bits_high   = {1'b0, bits[15:8]} + 9'(bits_low[8]);

  always_ff @(posedge clk_word or negedge rst_n) begin
    if (!rst_n) begin
      errors_low <= '0;
      bits_low   <= '0;
      summed     <= 1'b0;
      errors     <= '0;
      bits       <= '0;
      run        <= '0;
      locked     <= 1'b0;
    end else begin
      summed <= scored && !clear;
      if (scored) begin
        errors_low <= {1'b0, errors[7:0]} + 9'(word_errors);
        bits_low   <= {1'b0, bits[7:0]} + 9'd40;
      end

      if (clear) begin
        errors <= '0;
        bits   <= '0;
      end else if (summed) begin
        errors <= errors_high[8] ? 16'hFFFF : {errors_high[7:0], errors_low[7:0]};
        bits   <= bits_high[8] ? 16'hFFFF : {bits_high[7:0], bits_low[7:0]};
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
