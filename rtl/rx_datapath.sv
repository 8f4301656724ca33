// The receive data path takes the deserializer's 8-bit words on clk_word (156.25 MHz) and
// delivers 40-bit words at 31.25 MHz, bit 0 oldest. It runs on clk_word alone: a modulo-10
// counter gives the 78.125 MHz enable (every second cycle) for the 8:16 stage and the
// gearbox, and the 31.25 MHz enable (every fifth cycle) for the word register. The enable
// phases are fixed against the gearbox's issue pattern so that every word is taken once.
`timescale 1ns / 1ps

module rx_datapath (
    input  logic        clk_word,
    input  logic        rst_n,
    input  logic [7:0]  dout,
    output logic [39:0] word,
    output logic        word_valid,
    output logic        word_strobe
);

  logic [1:0]  reset_sync;
  logic        reset_n;
  logic [3:0]  phase;
  logic        ce_78m;
  logic        ce_31m;
  logic [15:0] word16;
  logic        word16_valid;
  logic [39:0] word40;
  logic [1:0]  word40_count;

  // reset: asserted at once, released on clk_word
  always_ff @(posedge clk_word or negedge rst_n) begin
    if (!rst_n)
      reset_sync <= '0;
    else
      reset_sync <= {reset_sync[0], 1'b1};
  end
  assign reset_n = reset_sync[1];

  // clock enables
  always_ff @(posedge clk_word or negedge reset_n) begin
    if (!reset_n)
      phase <= '0;
    else
      phase <= (phase == 4'd9) ? 4'd0 : phase + 4'd1;
  end

  // The gearbox issues words on phases 7 and 1, so a word can be read from phase 8
  // through 1 and from phase 2 through 7. The word register loads on phases 9 and 4.
  assign ce_78m = phase[0];
  assign ce_31m = (phase == 4'd4) || (phase == 4'd9);

  rx_deser16 deser16 (
      .clk_word    (clk_word),
      .rst_n       (reset_n),
      .ce_78m      (ce_78m),
      .din         (dout),
      .word16      (word16),
      .word16_valid(word16_valid)
  );

  rx_gearbox gearbox (
      .clk_word    (clk_word),
      .rst_n       (reset_n),
      .ce_78m      (ce_78m),
      .word16      (word16),
      .word16_valid(word16_valid),
      .word40      (word40),
      .word40_count(word40_count)
  );

  rx_word word_register (
      .clk_word    (clk_word),
      .rst_n       (reset_n),
      .ce_31m      (ce_31m),
      .word40      (word40),
      .word40_count(word40_count),
      .word        (word),
      .word_valid  (word_valid),
      .word_strobe (word_strobe)
  );

endmodule
