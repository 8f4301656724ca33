// 8:16 stage: pairs of recovered bytes into 16-bit words, bit 0 oldest
`timescale 1ns / 1ps

module rx_deser16 (
    input  logic        clk_word,
    input  logic        rst_n,
    input  logic        ce_78m,
    input  logic [7:0]  din,
    output logic [15:0] word16,
    output logic        word16_valid
);

  logic [7:0] held;
  logic       held_valid;

  // din changes on the falling edge, so every bit goes straight into a flop here
  always_ff @(posedge clk_word or negedge rst_n) begin
    if (!rst_n) begin
      held         <= '0;
      held_valid   <= 1'b0;
      word16       <= '0;
      word16_valid <= 1'b0;
    end else if (ce_78m) begin
      word16       <= {din, held};
      word16_valid <= held_valid;
    end else begin
      held       <= din;
      held_valid <= 1'b1;
    end
  end

endmodule
