// Reset test for rx_logic: every output must be known from reset on
`timescale 1ns / 1ps

module tb_reset;

  localparam real REF_HALF = 16.0;
  localparam real WORD_HALF = 3.2;
  localparam int  RESET_CYCLES = 10;
  localparam int  IDLE_CYCLES = 200;
  localparam int  RUN_CYCLES = 3500;
  localparam int  OUTPUTS = 11;

  logic        ref_clk = 1'b0;
  logic        clk_word = 1'b0;
  logic        rst_n = 1'b1;
  logic [7:0]  dout = 8'h00;
  logic        win_hi = 1'b0;
  logic        win_lo = 1'b0;
  logic [4:0]  reg_addr = '0;
  logic [15:0] reg_wdata = '0;
  logic        reg_write = 1'b0;
  wire  [15:0] reg_rdata;
  wire         lane_rst_n;
  wire  [2:0]  ctle;
  wire  [3:0]  band;
  wire  [5:0]  dac;
  wire         cdr_en;
  wire         int_hold;
  wire         win_clk;
  wire  [39:0] word;
  wire         word_clk;
  wire         word_valid;

  integer      seed = 1;
  bit          checking = 1'b0;
  bit          unknown [OUTPUTS];
  string       names [OUTPUTS] = '{"reg_rdata", "lane_rst_n", "ctle", "band", "dac", "cdr_en",
                                   "int_hold", "win_clk", "word", "word_clk", "word_valid"};
  int          checks = 0;
  int          total;

  rx_logic dut (.*);

  always #(REF_HALF) ref_clk = ~ref_clk;
  always #(WORD_HALF) clk_word = ~clk_word;

  // random lane inputs
  always @(negedge clk_word)
    dout = $random(seed);
  always @(posedge ref_clk) begin
    win_hi <= #2 $random(seed);
    win_lo <= #2 $random(seed);
  end

  // Icarus takes an if on $isunknown whatever it returns, so we test the reduction XOR
  function automatic bit bad(input logic [39:0] value);
    return (^value) === 1'bx;
  endfunction

  task automatic check_outputs;
    bit now [OUTPUTS];
    now = '{bad(reg_rdata), bad(lane_rst_n), bad(ctle), bad(band), bad(dac), bad(cdr_en),
            bad(int_hold), bad(win_clk), bad(word), bad(word_clk), bad(word_valid)};
    for (int i = 0; i < OUTPUTS; i++)
      unknown[i] |= now[i];
    checks++;
  endtask

  always @(negedge clk_word)
    if (checking)
      check_outputs();

  // reads every address in turn, so every reg_rdata path is checked
  bit walking = 1'b0;
  always @(posedge ref_clk)
    if (walking)
      reg_addr <= #2 reg_addr + 5'd1;

  initial begin
    repeat (4) @(posedge ref_clk);
    #5 rst_n = 1'b0;
    #1 checking = 1'b1;
    walking = 1'b1;
    repeat (RESET_CYCLES) @(posedge ref_clk);
    #5 rst_n = 1'b1;
    repeat (IDLE_CYCLES) @(posedge ref_clk);

    // bring-up on random data, so the sequencer and the crossings move
    walking = 1'b0;
    @(negedge ref_clk);
    reg_addr  = 5'd0;
    reg_wdata = 16'h0009;
    reg_write = 1'b1;
    @(negedge ref_clk);
    reg_write = 1'b0;
    reg_wdata = 16'h0000;
    walking   = 1'b1;
    repeat (RUN_CYCLES) @(posedge ref_clk);

    $display("checks = %0d", checks);
    total = 0;
    for (int i = 0; i < OUTPUTS; i++)
      if (unknown[i]) begin
        $display("unknown %s", names[i]);
        total++;
      end
    $display("unknown_outputs = %0d", total);
    $finish;
  end

endmodule
