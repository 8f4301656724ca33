// Bring-up sequencer in the reference domain. START resets the lane, searches band (at dac
// 32) by successive approximation on the ring frequency and keeps the nearer to TARGET_COUNT
// of the bands on either side of it, searches dac, measures the kept dac and the next one up
// and keeps the nearer, then closes the CDR and waits for the PRBS checker's lock before
// tracking. RELOCK restores the acquired dac, presets v_int with int_hold and closes the CDR
// again; its time-out ends in HOLD, not ERROR. When the centring loop asks for a step past
// dac 0 or 63 in tracking, dac_limit is set (until START) and the band search starts again.
//
// Defaults at 31.25 MHz: lane reset 8 cycles (256 ns), settle 32 (1 us), 4 cycles (128 ns)
// of settling after every code change, integrator preset 32 (1 us), lock and relock
// time-outs 1250 (40 us) each. The frequency meter bounds every measurement itself.
`timescale 1ns / 1ps

module rx_sequencer #(
    parameter int LANE_RESET_CYCLES     = 8,
    parameter int SETTLE_CYCLES         = 32,
    parameter int CODE_SETTLE_CYCLES    = 4,
    parameter int PRESET_CYCLES         = 32,
    parameter int LOCK_TIMEOUT_CYCLES   = 1250,
    parameter int RELOCK_TIMEOUT_CYCLES = 1250,
    parameter int TARGET_COUNT          = 640,
    parameter int COUNT_TOLERANCE       = 2
) (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        relock,
    input  logic        locked,

    output logic        measure,
    input  logic        measured,
    input  logic        no_clock,
    input  logic [15:0] count,

    output logic        restart,
    input  logic        restart_busy,
    input  logic        restart_done,

    input  logic        step_up,
    input  logic        step_down,
    input  logic        at_limit,

    output logic [3:0]  state,
    output logic [3:0]  result,
    output logic        relock_failed,
    output logic        dac_limit,
    output logic        busy,
    output logic        tracking,
    output logic        lane_rst_n,
    output logic        cdr_en,
    output logic        int_hold,
    output logic [3:0]  band,
    output logic [5:0]  dac,
    output logic [5:0]  acq_dac
);

  // states
  localparam logic [3:0] IDLE = 4'd0;
  localparam logic [3:0] START = 4'd1;
  localparam logic [3:0] ACQ_BAND = 4'd2;
  localparam logic [3:0] ACQ_DAC = 4'd3;
  localparam logic [3:0] ACQ_FINAL = 4'd4;
  localparam logic [3:0] LOCK_WAIT = 4'd5;
  localparam logic [3:0] TRACK = 4'd6;
  localparam logic [3:0] RELOCK = 4'd7;
  localparam logic [3:0] HOLD = 4'd8;
  localparam logic [3:0] ERROR = 4'd9;

  // results
  localparam logic [3:0] NONE = 4'd0;
  localparam logic [3:0] LOCKED = 4'd1;
  localparam logic [3:0] ACQ_FAILED = 4'd2;
  localparam logic [3:0] LOCK_TIMEOUT = 4'd3;
  localparam logic [3:0] NO_CLOCK = 4'd4;
  localparam logic [3:0] RELOCK_TIMEOUT = 4'd5;

  // steps inside a state
  localparam logic [1:0] SETTLE = 2'd0;
  localparam logic [1:0] COUNT = 2'd1;
  localparam logic [1:0] PRESET = 2'd0;
  localparam logic [1:0] CLEAR_RUN = 2'd1;
  localparam logic [1:0] CLEARING = 2'd2;
  localparam logic [1:0] WAIT_LOCK = 2'd3;

  logic [1:0]  step;
  logic [15:0] timer;
  logic [5:0]  trial;
  logic        final_step;
  logic [15:0] kept_distance;
  logic        acquired;
  logic [15:0] distance;
  logic        take_lower;
  logic [5:0]  kept_dac;
  logic [15:0] kept_away;
  logic [15:0] timeout;
  logic        timed_out;
  logic        measuring;
  logic        above;
  logic        fast_seen;
  logic        slow_seen;
  logic [15:0] fast_away;
  logic [15:0] slow_away;
  logic        fast_now;
  logic        slow_now;
  logic [15:0] fast_now_away;
  logic [15:0] slow_now_away;
  logic [3:0]  searched;
  logic        take_slower;

  function automatic logic [15:0] away(input logic [15:0] value);
    return (value > 16'(TARGET_COUNT)) ? value - 16'(TARGET_COUNT)
                                       : 16'(TARGET_COUNT) - value;
  endfunction

  assign distance  = away(count);
  assign above     = count > 16'(TARGET_COUNT);

  // The band search keeps the slowest band that read above the target, and the last band it
  // read at or below the target is always the next one up, so the two straddle the target;
  // the nearer is kept, the faster on a tie. The counts include the one just read.
  assign fast_now      = above || fast_seen;
  assign slow_now      = !above || slow_seen;
  assign fast_now_away = above ? distance : fast_away;
  assign slow_now_away = above ? slow_away : distance;
  // a higher band is slower, so the bit stays while the ring is still fast
  assign searched      = (above ? band : band & ~trial[3:0]) | trial[4:1];
  assign take_slower   = fast_now && slow_now && slow_now_away < fast_now_away;

  // the nearer of the two final codes, the lower one on a tie
  assign take_lower = final_step && distance >= kept_distance;
  assign kept_dac   = take_lower ? dac - 6'd1 : dac;
  assign kept_away  = take_lower ? kept_distance : distance;
  assign timeout   = (state == RELOCK) ? 16'(RELOCK_TIMEOUT_CYCLES) : 16'(LOCK_TIMEOUT_CYCLES);
  assign timed_out = (timer == timeout - 16'd1);
  assign measuring = (state == ACQ_BAND) || (state == ACQ_DAC) || (state == ACQ_FINAL);

  assign busy = (state == START) || measuring || (state == LOCK_WAIT) || (state == RELOCK);
  assign tracking = (state == TRACK);

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      state         <= IDLE;
      result        <= NONE;
      relock_failed <= 1'b0;
      dac_limit     <= 1'b0;
      step          <= '0;
      timer         <= '0;
      trial         <= '0;
      final_step    <= 1'b0;
      kept_distance <= '0;
      fast_seen     <= 1'b0;
      slow_seen     <= 1'b0;
      fast_away     <= '0;
      slow_away     <= '0;
      acquired      <= 1'b0;
      measure       <= 1'b0;
      restart       <= 1'b0;
      lane_rst_n    <= 1'b0;
      cdr_en        <= 1'b0;
      int_hold      <= 1'b1;
      band          <= 4'd8;
      dac           <= 6'd32;
      acq_dac       <= 6'd32;
    end else begin
      measure <= 1'b0;
      restart <= 1'b0;
      timer   <= timer + 16'd1;

      case (state)
        IDLE: ;

        START: begin
          if (step == 2'd0 && timer == 16'(LANE_RESET_CYCLES - 1)) begin
            lane_rst_n <= 1'b1;
            step       <= 2'd1;
            timer      <= '0;
          end else if (step == 2'd1 && timer == 16'(SETTLE_CYCLES - 1)) begin
            state     <= ACQ_BAND;
            step      <= SETTLE;
            timer     <= '0;
            trial     <= 6'b001000;
            fast_seen <= 1'b0;
            slow_seen <= 1'b0;
          end
        end

        // one measurement per pass: settle, count, then act on the count
        ACQ_BAND, ACQ_DAC, ACQ_FINAL: begin
          if (step == SETTLE) begin
            if (timer == 16'(CODE_SETTLE_CYCLES - 1)) begin
              measure <= 1'b1;
              step    <= COUNT;
            end
          end else if (measured) begin
            step  <= SETTLE;
            timer <= '0;
            if (no_clock) begin
              state    <= ERROR;
              result   <= NO_CLOCK;
            end else if (state == ACQ_BAND) begin
              if (above) begin
                fast_seen <= 1'b1;
                fast_away <= distance;
              end else begin
                slow_seen <= 1'b1;
                slow_away <= distance;
              end
              if (trial[0] && !fast_now) begin
                // every band read slow, so band 0 is counted too (trial 0)
                band  <= 4'd0;
                trial <= 6'd0;
              end else if (trial[0] || trial == 6'd0) begin
                band  <= take_slower ? searched + 4'd1 : searched;
                state <= ACQ_DAC;
                trial <= 6'b100000;
                dac   <= 6'd32;
              end else begin
                band  <= searched;
                trial <= trial >> 1;
              end
            end else if (state == ACQ_DAC) begin
              dac <= ((count < 16'(TARGET_COUNT)) ? dac : dac & ~trial) | (trial >> 1);
              if (trial[0]) begin
                state      <= ACQ_FINAL;
                final_step <= 1'b0;
              end else begin
                trial <= trial >> 1;
              end
            end else if (!final_step && dac != 6'd63) begin
              // The search can stop a whole step short, so the next code up is tried too.
              kept_distance <= distance;
              dac           <= dac + 6'd1;
              final_step    <= 1'b1;
            end else begin
              dac <= kept_dac;
              if (kept_away > 16'(COUNT_TOLERANCE)) begin
                state  <= ERROR;
                result <= ACQ_FAILED;
              end else begin
                state    <= LOCK_WAIT;
                step     <= CLEAR_RUN;
                acq_dac  <= kept_dac;
                acquired <= 1'b1;
                int_hold <= 1'b0;
                cdr_en   <= 1'b1;
              end
            end
          end
        end

        // The checker's run is restarted once the CDR is on, so a run of good bits seen
        // with the loop open never counts as lock.
        LOCK_WAIT, RELOCK: begin
          if (step == PRESET) begin
            if (timer == 16'(PRESET_CYCLES - 1)) begin
              step     <= CLEAR_RUN;
              timer    <= '0;
              int_hold <= 1'b0;
              cdr_en   <= 1'b1;
            end
          end else begin
            if (step == CLEAR_RUN && !restart_busy) begin
              restart <= 1'b1;
              step    <= CLEARING;
            end else if (step == CLEARING && restart_done) begin
              step <= WAIT_LOCK;
            end else if (step == WAIT_LOCK && locked) begin
              state  <= TRACK;
              result <= LOCKED;
            end

            if (timed_out) begin
              int_hold <= 1'b1;
              cdr_en   <= 1'b0;
              if (state == RELOCK) begin
                state         <= HOLD;
                result        <= RELOCK_TIMEOUT;
                relock_failed <= 1'b1;
              end else begin
                state  <= ERROR;
                result <= LOCK_TIMEOUT;
              end
            end
          end
        end

        // A step asked past either end of the dac starts a new band search after the
        // settling of START, with the lane running.
        TRACK: begin
          if (at_limit) begin
            state     <= START;
            result    <= NONE;
            dac_limit <= 1'b1;
            step      <= 2'd1;
            timer     <= '0;
            acquired  <= 1'b0;
            cdr_en    <= 1'b0;
            int_hold  <= 1'b1;
            band      <= 4'd8;
            dac       <= 6'd32;
          end else if (step_up && dac != 6'd63) begin
            dac <= dac + 6'd1;
          end else if (step_down && dac != 6'd0) begin
            dac <= dac - 6'd1;
          end
        end

        HOLD, ERROR: begin
          int_hold <= 1'b1;
          cdr_en   <= 1'b0;
        end

        default: state <= IDLE;
      endcase

      // commands
      if (start) begin
        state         <= START;
        result        <= NONE;
        relock_failed <= 1'b0;
        dac_limit     <= 1'b0;
        step          <= 2'd0;
        timer         <= '0;
        acquired      <= 1'b0;
        lane_rst_n    <= 1'b0;
        cdr_en        <= 1'b0;
        int_hold      <= 1'b1;
        band          <= 4'd8;
        dac           <= 6'd32;
      end else if (relock && acquired && (state == TRACK || state == HOLD || state == ERROR)) begin
        state         <= RELOCK;
        result        <= NONE;
        relock_failed <= 1'b0;
        step          <= PRESET;
        timer         <= '0;
        cdr_en        <= 1'b0;
        int_hold      <= 1'b1;
        dac           <= acq_dac;
      end
    end
  end

endmodule
