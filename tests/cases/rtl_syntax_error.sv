// Deliberate test bug: a data path that does not compile (missing semicolon)
`timescale 1ns / 1ps

module rx_datapath (
    input  logic        clk_word,
    input  logic        rst_n,
    input  logic [7:0]  dout,
    output logic [39:0] word,
    output logic        word_valid,
    output logic        word_strobe
);
  assign word = '0
  assign word_valid = 1'b0;
  assign word_strobe = 1'b0;
endmodule
