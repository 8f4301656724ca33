// Testbench for rx_datapath: bytes from a hex file in, 40-bit words out on stdout
`timescale 1ns / 1ps

module tb_rx_datapath;

  localparam real HALF_PERIOD = 3.2;
  localparam int  MAX_BYTES = 1 << 20;
  localparam int  RESET_CYCLES = 4;
  localparam int  FLUSH_CYCLES = 16;

  logic        clk_word = 1'b0;
  logic        rst_n = 1'b0;
  logic [7:0]  dout = 8'hxx;
  wire  [39:0] word;
  wire         word_valid;
  wire         word_strobe;

  logic [7:0]  stream [0:MAX_BYTES-1];
  string       path;
  int          count;
  int          reset_at;
  int          words;
  int          faults;
  bit          feeding;
  bit          seen_valid;

  rx_datapath dut (
      .clk_word   (clk_word),
      .rst_n      (rst_n),
      .dout       (dout),
      .word       (word),
      .word_valid (word_valid),
      .word_strobe(word_strobe)
  );

  always #(HALF_PERIOD) clk_word = ~clk_word;

  // Outputs are checked at the falling edge, half a cycle after they change. Unknown bits
  // are allowed only once the flush bytes (all x) have gone in. Icarus takes an if on
  // $isunknown whatever it returns, so we test the reduction XOR for x instead.
  always @(negedge clk_word) begin
    if (rst_n && feeding && ((^{word, word_valid, word_strobe}) === 1'bx)) begin
      $display("unknown word=%h valid=%b strobe=%b at %0t", word, word_valid, word_strobe,
               $time);
      faults++;
    end
    if (!rst_n && (word !== '0 || word_valid !== 1'b0 || word_strobe !== 1'b0)) begin
      $display("reset word=%h valid=%b strobe=%b at %0t", word, word_valid, word_strobe,
               $time);
      faults++;
    end
    if (rst_n && word_strobe === 1'b1 && word_valid === 1'b1) begin
      $display("word %h", word);
      words++;
      seen_valid = 1'b1;
    end else if (rst_n && word_strobe === 1'b1 && seen_valid && feeding) begin
      $display("slip at %0t", $time);
      faults++;
    end
  end

  initial begin
    if (!$value$plusargs("bytes=%s", path) || !$value$plusargs("count=%d", count)) begin
      $display("usage +bytes=<hex file> +count=<n> [+reset_at=<n>]");
      $finish;
    end
    if (count < 1 || count > MAX_BYTES) begin
      $display("count %0d out of range", count);
      $finish;
    end
    if (!$value$plusargs("reset_at=%d", reset_at))
      reset_at = -1;
    $readmemh(path, stream, 0, count - 1);

    // reset with the lane's data unknown
    repeat (RESET_CYCLES) @(negedge clk_word);
    rst_n   = 1'b1;
    feeding = 1'b1;

    for (int index = 0; index < count; index++) begin
      // A second reset lands between edges with the data unknown, and the stream resumes
      // after it, so the words around it are not a continuation of the stream.
      if (index == reset_at) begin
        #1.1 rst_n = 1'b0;
        dout = 8'hxx;
        #0.1;
        if (word !== '0 || word_valid !== 1'b0 || word_strobe !== 1'b0) begin
          $display("reset word=%h valid=%b strobe=%b at %0t", word, word_valid, word_strobe,
                   $time);
          faults++;
        end
        repeat (RESET_CYCLES) @(negedge clk_word);
        rst_n      = 1'b1;
        seen_valid = 1'b0;
        $display("reset released");
      end
      dout = stream[index];
      @(negedge clk_word);
    end

    feeding = 1'b0;
    dout    = 8'hxx;
    repeat (FLUSH_CYCLES) @(negedge clk_word);
    $display("done words=%0d faults=%0d", words, faults);
    $finish;
  end

endmodule
