// The gearbox turns 16-bit words arriving at 78.125 MHz into 40-bit words, bit 0 oldest.
// Each accepted input is appended above the bits already held, and a word is issued as
// soon as 40 bits are present, so five inputs give two words (every second, then third,
// input). Each issued word advances a 2-bit count that lets the word register check that
// it took every word exactly once.
`timescale 1ns / 1ps

module rx_gearbox (
    input  logic        clk_word,
    input  logic        rst_n,
    input  logic        ce_78m,
    input  logic [15:0] word16,
    input  logic        word16_valid,
    output logic [39:0] word40,
    output logic [1:0]  word40_count
);

  // at most 32 bits are held between words, so 48 bits cover the merge
  logic [31:0] store;
  logic [5:0]  fill;
  logic [47:0] merged;
  logic        complete;

  assign merged   = {16'b0, store} | ({32'b0, word16} << fill);
  assign complete = (fill >= 6'd24);

  always_ff @(posedge clk_word or negedge rst_n) begin
    if (!rst_n) begin
      store        <= '0;
      fill         <= '0;
      word40       <= '0;
      word40_count <= '0;
    end else if (ce_78m && word16_valid) begin
      if (complete) begin
        word40       <= merged[39:0];
        store        <= {24'b0, merged[47:40]};
        fill         <= fill - 6'd24;
        word40_count <= word40_count + 2'd1;
      end else begin
        store <= merged[31:0];
        fill  <= fill + 6'd16;
      end
    end
  end

endmodule
