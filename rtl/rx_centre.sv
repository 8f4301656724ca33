// Centring loop. It clocks the window comparator at ref_clk / 4 and asks for one DAC step
// up after win_hi in RUN_PERIODS (default 4) successive win_clk periods, or one step down
// after as many of win_lo: v_int high means the integrator is pulling the ring up, so the
// DAC takes that over. Steps that the DAC can still take are counted, saturating at 255; a
// step asked past code 0 or 63 gives an at_limit pulse instead.
`timescale 1ns / 1ps

module rx_centre #(
    parameter int RUN_PERIODS = 4
) (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       clear,
    input  logic [5:0] dac,
    input  logic       win_hi,
    input  logic       win_lo,
    output logic       win_clk,
    output logic       hi_seen,
    output logic       lo_seen,
    output logic       step_up,
    output logic       step_down,
    output logic       at_limit,
    output logic [7:0] steps_up,
    output logic [7:0] steps_down
);

  logic [1:0] phase;
  logic       sampled;
  logic [3:0] hi_run;
  logic [3:0] lo_run;

  // win_clk is high for phases 3 and 0 and falls at the edge that leaves phase 0
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      phase   <= '0;
      win_clk <= 1'b0;
    end else begin
      phase   <= phase + 2'd1;
      win_clk <= phase[1];
    end
  end

  // The comparator outputs are taken once, at the edge where win_clk falls, which gives
  // them the whole 64 ns evaluation phase to decide.
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      hi_seen <= 1'b0;
      lo_seen <= 1'b0;
      sampled <= 1'b0;
    end else begin
      sampled <= (phase == 2'd0);
      if (phase == 2'd0) begin
        hi_seen <= win_hi;
        lo_seen <= win_lo;
      end
    end
  end

  // runs and steps
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      hi_run     <= '0;
      lo_run     <= '0;
      step_up    <= 1'b0;
      step_down  <= 1'b0;
      at_limit   <= 1'b0;
      steps_up   <= '0;
      steps_down <= '0;
    end else begin
      step_up   <= 1'b0;
      step_down <= 1'b0;
      at_limit  <= 1'b0;

      if (!enable) begin
        hi_run <= '0;
        lo_run <= '0;
      end else if (sampled) begin
        hi_run <= hi_seen ? hi_run + 4'd1 : '0;
        lo_run <= lo_seen ? lo_run + 4'd1 : '0;
        if (hi_seen && hi_run == 4'(RUN_PERIODS - 1)) begin
          hi_run <= '0;
          if (dac != 6'd63) begin
            step_up <= 1'b1;
            if (steps_up != 8'hFF)
              steps_up <= steps_up + 8'd1;
          end else begin
            at_limit <= 1'b1;
          end
        end else if (lo_seen && lo_run == 4'(RUN_PERIODS - 1)) begin
          lo_run <= '0;
          if (dac != 6'd0) begin
            step_down <= 1'b1;
            if (steps_down != 8'hFF)
              steps_down <= steps_down + 8'd1;
          end else begin
            at_limit <= 1'b1;
          end
        end
      end

      if (clear) begin
        steps_up   <= '0;
        steps_down <= '0;
      end
    end
  end

endmodule
