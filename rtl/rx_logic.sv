// Top of the receive logic. The recovered domain (clk_word) builds 40-bit words, checks
// them as PRBS7 and sends them out on word_clk, a register dividing clk_word by five. The
// reference domain (ref_clk) holds the registers, the sequencer with frequency acquisition
// and the centring loop. Counts and commands cross with request and acknowledge handshakes
// through two-flop synchronisers, the lock flag through a synchroniser alone, and the
// recovered domain is held in reset with lane_rst_n.
//
// Time-out defaults at 31.25 MHz: frequency count 512 cycles (16.4 us, four gates), lock
// and relock 1250 cycles (40 us) each. Bring-up from START to lock takes about 56 us.
`timescale 1ns / 1ps

module rx_logic #(
    parameter int LANE_RESET_CYCLES     = 8,
    parameter int SETTLE_CYCLES         = 32,
    parameter int CODE_SETTLE_CYCLES    = 4,
    parameter int PRESET_CYCLES         = 32,
    parameter int LOCK_TIMEOUT_CYCLES   = 1250,
    parameter int RELOCK_TIMEOUT_CYCLES = 1250,
    parameter int COUNT_TIMEOUT_CYCLES  = 512,
    parameter int GATE_CYCLES           = 128,
    parameter int TARGET_COUNT          = 640,
    parameter int COUNT_TOLERANCE       = 2,
    parameter int LOCK_BITS             = 1024,
    parameter int RUN_PERIODS           = 4
) (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        clk_word,
    input  logic [7:0]  dout,
    input  logic        win_hi,
    input  logic        win_lo,
    input  logic [4:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_write,
    output logic [15:0] reg_rdata,
    output logic        lane_rst_n,
    output logic [2:0]  ctle,
    output logic [3:0]  band,
    output logic [5:0]  dac,
    output logic        cdr_en,
    output logic        int_hold,
    output logic        win_clk,
    output logic [39:0] word,
    output logic        word_clk,
    output logic        word_valid
);

  localparam logic [3:0] START_STATE = 4'd1;

  logic        ref_reset_n;
  logic        word_reset_n;

  logic        start;
  logic        relock;
  logic        clear;
  logic        centre_en;

  logic [3:0]  state;
  logic [3:0]  result;
  logic        relock_failed;
  logic        dac_limit;
  logic        busy;
  logic        tracking;
  logic [5:0]  acq_dac;

  logic        measure;
  logic        measured;
  logic        no_clock;
  logic [15:0] freq_count;

  logic        restart;
  logic        restart_busy;
  logic        restart_done;
  logic        restart_fire;
  logic        clear_busy;
  logic        clear_fire;

  logic        hi_seen;
  logic        lo_seen;
  logic        step_up;
  logic        step_down;
  logic        at_limit;
  logic [7:0]  steps_up;
  logic [7:0]  steps_down;

  logic        word_strobe;
  logic        strobe_late;
  logic        strobe_later;
  logic [15:0] errors_word;
  logic [15:0] bits_word;
  logic        locked_word;
  logic        locked;
  logic [31:0] counts_ref;
  logic [15:0] errors;
  logic [15:0] bits;

  // resets
  rx_reset_sync ref_reset (
      .clk    (ref_clk),
      .rst_n  (rst_n),
      .reset_n(ref_reset_n)
  );

  rx_reset_sync word_reset (
      .clk    (clk_word),
      .rst_n  (rst_n & lane_rst_n),
      .reset_n(word_reset_n)
  );

  // recovered domain
  rx_datapath datapath (
      .clk_word   (clk_word),
      .rst_n      (word_reset_n),
      .dout       (dout),
      .word       (word),
      .word_valid (word_valid),
      .word_strobe(word_strobe)
  );

  // The word changes at the edge that raises word_strobe, so word_clk rises two clk_word
  // cycles later and three before the next change.
  always_ff @(posedge clk_word or negedge word_reset_n) begin
    if (!word_reset_n) begin
      strobe_late  <= 1'b0;
      strobe_later <= 1'b0;
      word_clk     <= 1'b0;
    end else begin
      strobe_late  <= word_strobe;
      strobe_later <= strobe_late;
      word_clk     <= strobe_late | strobe_later;
    end
  end

  rx_prbs_check #(
      .LOCK_BITS(LOCK_BITS)
  ) prbs_checker (
      .clk_word   (clk_word),
      .rst_n      (word_reset_n),
      .word       (word),
      .word_strobe(word_strobe),
      .word_valid (word_valid),
      .clear      (clear_fire),
      .restart    (restart_fire),
      .errors     (errors_word),
      .bits       (bits_word),
      .locked     (locked_word)
  );

  // crossings
  rx_sync lock_synchroniser (
      .clk  (ref_clk),
      .rst_n(ref_reset_n),
      .d    (locked_word),
      .q    (locked)
  );

  rx_snapshot #(
      .WIDTH(32)
  ) counts (
      .ref_clk   (ref_clk),
      .ref_rst_n (ref_reset_n),
      .discard   (clear | start),
      .hold_off  (clear_busy | (state == START_STATE)),
      .copy      (counts_ref),
      .clk_word  (clk_word),
      .word_rst_n(word_reset_n),
      .value     ({errors_word, bits_word})
  );

  rx_command_cross clear_cross (
      .ref_clk   (ref_clk),
      .ref_rst_n (ref_reset_n),
      .send      (clear),
      .busy      (clear_busy),
      .done      (),
      .clk_word  (clk_word),
      .word_rst_n(word_reset_n),
      .fire      (clear_fire)
  );

  rx_command_cross restart_cross (
      .ref_clk   (ref_clk),
      .ref_rst_n (ref_reset_n),
      .send      (restart),
      .busy      (restart_busy),
      .done      (restart_done),
      .clk_word  (clk_word),
      .word_rst_n(word_reset_n),
      .fire      (restart_fire)
  );

  rx_freq_meter #(
      .GATE_CYCLES   (GATE_CYCLES),
      .TIMEOUT_CYCLES(COUNT_TIMEOUT_CYCLES)
  ) meter (
      .ref_clk   (ref_clk),
      .ref_rst_n (ref_reset_n),
      .start     (measure),
      .abort     (start),
      .done      (measured),
      .no_clock  (no_clock),
      .count     (freq_count),
      .clk_word  (clk_word),
      .word_rst_n(word_reset_n)
  );

  assign {errors, bits} = counts_ref;

  // reference domain
  rx_regs registers (
      .ref_clk      (ref_clk),
      .rst_n        (ref_reset_n),
      .reg_addr     (reg_addr),
      .reg_wdata    (reg_wdata),
      .reg_write    (reg_write),
      .reg_rdata    (reg_rdata),
      .start        (start),
      .relock       (relock),
      .clear        (clear),
      .centre_en    (centre_en),
      .ctle         (ctle),
      .state        (state),
      .result       (result),
      .locked       (locked),
      .busy         (busy),
      .hi_seen      (hi_seen),
      .lo_seen      (lo_seen),
      .relock_failed(relock_failed),
      .dac_limit    (dac_limit),
      .band         (band),
      .dac          (dac),
      .acq_dac      (acq_dac),
      .freq_count   (freq_count),
      .errors       (errors),
      .bits         (bits),
      .steps_up     (steps_up),
      .steps_down   (steps_down)
  );

  rx_sequencer #(
      .LANE_RESET_CYCLES    (LANE_RESET_CYCLES),
      .SETTLE_CYCLES        (SETTLE_CYCLES),
      .CODE_SETTLE_CYCLES   (CODE_SETTLE_CYCLES),
      .PRESET_CYCLES        (PRESET_CYCLES),
      .LOCK_TIMEOUT_CYCLES  (LOCK_TIMEOUT_CYCLES),
      .RELOCK_TIMEOUT_CYCLES(RELOCK_TIMEOUT_CYCLES),
      .TARGET_COUNT         (TARGET_COUNT),
      .COUNT_TOLERANCE      (COUNT_TOLERANCE)
  ) sequencer (
      .ref_clk      (ref_clk),
      .rst_n        (ref_reset_n),
      .start        (start),
      .relock       (relock),
      .locked       (locked),
      .measure      (measure),
      .measured     (measured),
      .no_clock     (no_clock),
      .count        (freq_count),
      .restart      (restart),
      .restart_busy (restart_busy),
      .restart_done (restart_done),
      .step_up      (step_up),
      .step_down    (step_down),
      .at_limit     (at_limit),
      .state        (state),
      .result       (result),
      .relock_failed(relock_failed),
      .dac_limit    (dac_limit),
      .busy         (busy),
      .tracking     (tracking),
      .lane_rst_n   (lane_rst_n),
      .cdr_en       (cdr_en),
      .int_hold     (int_hold),
      .band         (band),
      .dac          (dac),
      .acq_dac      (acq_dac)
  );

  rx_centre #(
      .RUN_PERIODS(RUN_PERIODS)
  ) centring (
      .ref_clk   (ref_clk),
      .rst_n     (ref_reset_n),
      .enable    (tracking & centre_en),
      .clear     (start | clear),
      .dac       (dac),
      .win_hi    (win_hi),
      .win_lo    (win_lo),
      .win_clk   (win_clk),
      .hi_seen   (hi_seen),
      .lo_seen   (lo_seen),
      .step_up   (step_up),
      .step_down (step_down),
      .at_limit  (at_limit),
      .steps_up  (steps_up),
      .steps_down(steps_down)
  );

endmodule
