// 40-bit word register on the 31.25 MHz enable, valid only for a word taken exactly once
`timescale 1ns / 1ps

module rx_word (
    input  logic        clk_word,
    input  logic        rst_n,
    input  logic        ce_31m,
    input  logic [39:0] word40,
    input  logic [1:0]  word40_count,
    output logic [39:0] word,
    output logic        word_valid,
    output logic        word_strobe
);

  logic [1:0] taken;

  // a count that has not moved, or moved by more than one, means a missed or repeated word
  always_ff @(posedge clk_word or negedge rst_n) begin
    if (!rst_n) begin
      word        <= '0;
      word_valid  <= 1'b0;
      word_strobe <= 1'b0;
      taken       <= '0;
    end else begin
      word_strobe <= ce_31m;
      if (ce_31m) begin
        taken      <= word40_count;
        word_valid <= (word40_count == taken + 2'd1);
        if (word40_count != taken)
          word <= word40;
      end
    end
  end

endmodule
