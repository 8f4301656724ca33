// Register block on ref_clk. A write takes effect at the ref_clk rising edge with reg_write
// high, and reg_rdata is combinational from reg_addr. The command bits of CONTROL become
// one-cycle pulses and read as zero.
`timescale 1ns / 1ps

module rx_regs (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic [4:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_write,
    output logic [15:0] reg_rdata,

    output logic        start,
    output logic        relock,
    output logic        clear,
    output logic        centre_en,
    output logic [2:0]  ctle,

    input  logic [3:0]  state,
    input  logic [3:0]  result,
    input  logic        locked,
    input  logic        busy,
    input  logic        hi_seen,
    input  logic        lo_seen,
    input  logic        relock_failed,
    input  logic        dac_limit,
    input  logic [3:0]  band,
    input  logic [5:0]  dac,
    input  logic [5:0]  acq_dac,
    input  logic [15:0] freq_count,
    input  logic [15:0] errors,
    input  logic [15:0] bits,
    input  logic [7:0]  steps_up,
    input  logic [7:0]  steps_down
);

  // addresses
  localparam logic [4:0] CONTROL = 5'd0;
  localparam logic [4:0] STATUS = 5'd1;
  localparam logic [4:0] CTLE = 5'd2;
  localparam logic [4:0] BAND = 5'd3;
  localparam logic [4:0] DAC = 5'd4;
  localparam logic [4:0] ACQ_DAC = 5'd5;
  localparam logic [4:0] FREQ_COUNT = 5'd6;
  localparam logic [4:0] ERRORS = 5'd7;
  localparam logic [4:0] BITS = 5'd8;
  localparam logic [4:0] STEPS = 5'd9;

  localparam logic [3:0] ERROR_STATE = 4'd9;

  // writes
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      start     <= 1'b0;
      relock    <= 1'b0;
      clear     <= 1'b0;
      centre_en <= 1'b1;
      ctle      <= 3'd4;
    end else begin
      start  <= reg_write && reg_addr == CONTROL && reg_wdata[0];
      relock <= reg_write && reg_addr == CONTROL && reg_wdata[1];
      clear  <= reg_write && reg_addr == CONTROL && reg_wdata[2];
      if (reg_write && reg_addr == CONTROL)
        centre_en <= reg_wdata[3];
      if (reg_write && reg_addr == CTLE)
        ctle <= reg_wdata[2:0];
    end
  end

  // reads
  always_comb begin
    case (reg_addr)
      CONTROL:    reg_rdata = {12'b0, centre_en, 3'b0};
      STATUS:     reg_rdata = {1'b0, dac_limit, relock_failed, lo_seen, hi_seen, busy,
                               state == ERROR_STATE, locked, result, state};
      CTLE:       reg_rdata = {13'b0, ctle};
      BAND:       reg_rdata = {12'b0, band};
      DAC:        reg_rdata = {10'b0, dac};
      ACQ_DAC:    reg_rdata = {10'b0, acq_dac};
      FREQ_COUNT: reg_rdata = freq_count;
      ERRORS:     reg_rdata = errors;
      BITS:       reg_rdata = bits;
      STEPS:      reg_rdata = {steps_down, steps_up};
      default:    reg_rdata = '0;
    endcase
  end

endmodule
