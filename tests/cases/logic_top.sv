// Smallest toplevel for runner tests: one clock input.
`timescale 1ns / 1ps

module logic_top (
    input logic clk
);
endmodule
