// Self-checking testbench of rx_logic around a behavioural ring, CDR and window comparator
`timescale 1ns / 1ps

module tb_rx_logic;

  localparam real REF_HALF = 16.0;
  localparam real WORD_HZ = 156.25e6;
  localparam real HOLD_IN = 0.015;
  localparam real WINDOW = 0.005;
  localparam int  LOCK_DELAY = 150;

  // register addresses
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

  // CONTROL writes, centring left on
  localparam logic [15:0] START = 16'h0009;
  localparam logic [15:0] RELOCK = 16'h000A;
  localparam logic [15:0] CLEAR = 16'h000C;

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

  rx_logic dut (.*);

  // lane model
  real    scale = 1.0;
  real    ppm = 1000.0;
  bit     dead = 1'b0;
  bit     eye_closed = 1'b0;
  int     closed_code = -1;
  bit     cdr_locked = 1'b0;
  int     lock_count = 0;
  int     flips = 0;
  int     flip_gap = 0;
  logic [6:0] prbs = 7'h7F;
  integer seed = 1;

  int     failures = 0;
  int     checks = 0;

  // clk_word frequency of a code: band slows the ring, dac speeds it up
  function automatic real code_hz(input logic [3:0] b, input logic [5:0] d);
    return WORD_HZ * scale * (1.35 - 0.045 * b) * (1.0 + 0.085 * (real'(d) - 32.0) / 32.0);
  endfunction

  function automatic real data_hz();
    return WORD_HZ * (1.0 + ppm * 1e-6);
  endfunction

  function automatic real offset();
    return data_hz() / code_hz(band, dac) - 1.0;
  endfunction

  always #(REF_HALF) ref_clk = ~ref_clk;

  // the ring stops in lane reset
  always begin
    #(0.5e9 / (cdr_locked ? data_hz() : code_hz(band, dac)));
    if (lane_rst_n === 1'b1 && !dead)
      clk_word = ~clk_word;
    else
      clk_word = 1'b0;
  end

  // CDR: locks after LOCK_DELAY words inside the hold-in range with an open eye
  always @(posedge clk_word or negedge lane_rst_n) begin
    if (!lane_rst_n) begin
      lock_count = 0;
      cdr_locked = 1'b0;
    end else if (cdr_en && !int_hold && !eye_closed && ctle != closed_code
                 && offset() < HOLD_IN && offset() > -HOLD_IN) begin
      if (lock_count < LOCK_DELAY)
        lock_count++;
      else
        cdr_locked = 1'b1;
    end else begin
      lock_count = 0;
      cdr_locked = 1'b0;
    end
  end

  // data: PRBS7 when locked, bit 0 oldest, with single flipped bits on request
  always @(negedge clk_word) begin
    if (cdr_locked) begin
      for (int i = 0; i < 8; i++) begin
        prbs = {prbs[5:0], prbs[6] ^ prbs[5]};
        dout[i] = prbs[0];
      end
      if (flips > 0) begin
        if (flip_gap == 0) begin
          dout[3] = ~dout[3];
          flips--;
          flip_gap = 40;
        end else begin
          flip_gap--;
        end
      end
    end else begin
      dout = $random(seed);
    end
  end

  // window comparator: v_int leaves the window when the code is off by more than WINDOW
  always @(posedge win_clk) begin
    win_hi <= #5 cdr_locked && offset() > WINDOW;
    win_lo <= #5 cdr_locked && offset() < -WINDOW;
  end

  // word timing: word_clk is clk_word / 5 and rises at least two cycles from a word change
  int edge_index = 0;
  int word_changed = 0;
  int word_rose = -1;
  int word_faults = 0;
  int word_clk_faults = 0;

  always @(posedge clk_word)
    edge_index++;

  always @(negedge lane_rst_n)
    word_rose = -1;

  always @(word) begin
    if (word_rose >= 0 && edge_index - word_rose < 2)
      word_faults++;
    word_changed = edge_index;
  end

  always @(posedge word_clk) begin
    if (edge_index - word_changed < 2)
      word_faults++;
    if (word_rose >= 0 && edge_index - word_rose != 5)
      word_clk_faults++;
    word_rose = edge_index;
  end

  // win_clk is ref_clk / 4 with equal phases
  int ref_edges = -1;
  int win_clk_faults = 0;

  always @(posedge ref_clk)
    if (ref_edges >= 0)
      ref_edges++;

  always @(win_clk) begin
    if (ref_edges >= 0 && ref_edges != 2)
      win_clk_faults++;
    ref_edges = rst_n ? 0 : -1;
  end

  // bus
  task automatic write_reg(input logic [4:0] address, input logic [15:0] data);
    @(negedge ref_clk);
    reg_addr  = address;
    reg_wdata = data;
    reg_write = 1'b1;
    @(negedge ref_clk);
    reg_write = 1'b0;
  endtask

  task automatic read_reg(input logic [4:0] address, output logic [15:0] data);
    @(negedge ref_clk);
    reg_addr = address;
    #1 data = reg_rdata;
  endtask

  task automatic check(input string name, input bit pass, input string detail);
    checks++;
    if (pass) begin
      $display("check %s ok", name);
    end else begin
      $display("FAIL %s: %s", name, detail);
      failures++;
    end
  endtask

  // waits for the sequencer to leave its busy states, then returns STATUS and the time
  task automatic wait_done(input real limit_us, output logic [15:0] status, output real took_us);
    real begun;
    begun = $realtime;
    repeat (4) @(negedge ref_clk);
    forever begin
      read_reg(STATUS, status);
      if (!status[10] || $realtime - begun > limit_us * 1e3)
        break;
      repeat (8) @(negedge ref_clk);
    end
    took_us = ($realtime - begun) / 1e3;
  endtask

  logic [15:0] status;
  logic [15:0] value;
  logic [15:0] acquired;
  logic [15:0] bits;
  real         took;
  real         residual;
  real         worst;
  bit          passed [8];
  bit          kept;

  // target moved across one DAC step in 16 positions at +1000 and -1000 ppm
  task automatic sweep;
    worst = 0.0;
    for (int side = 0; side < 2; side++) begin
      ppm = side ? -1000.0 : 1000.0;
      for (int position = 0; position < 16; position++) begin
        scale = 1.0 + 0.085 / 32.0 * position / 16.0;
        write_reg(CONTROL, START);
        wait_done(200.0, status, took);
        residual = offset();
        if (residual > worst || -residual > worst)
          worst = residual > 0.0 ? residual : -residual;
        check($sformatf("sweep_%0d_%0d", side, position), status[3:0] == 6
              && status[7:4] == 1 && residual < 0.004 && residual > -0.004 && took < 150.0,
              $sformatf("status %h offset %0.3f %% in %0.1f us", status, residual * 100.0, took));
      end
    end
    $display("sweep_worst_offset_pct = %0.3f", worst * 100.0);
  endtask

  // rst_n falls after time zero, because an asynchronous reset in simulation acts on the edge
  initial begin
    #1 rst_n = 1'b0;
    repeat (10) @(negedge ref_clk);
    rst_n = 1'b1;
    repeat (10) @(negedge ref_clk);
    if ($test$plusargs("sweep")) begin
      sweep();
      $display("done checks=%0d failures=%0d", checks, failures);
      $finish;
    end
    read_reg(STATUS, status);
    check("idle_after_reset", status[3:0] == 0 && status[10] == 0, $sformatf("%h", status));
    read_reg(CTLE, value);
    check("ctle_reset", value == 4 && ctle == 4, $sformatf("%0d", value));

    // bring-up at nominal
    write_reg(CONTROL, START);
    wait_done(200.0, status, took);
    read_reg(ACQ_DAC, acquired);
    residual = WORD_HZ / code_hz(band, acquired[5:0]) - 1.0;
    $display("bringup_us = %0.2f", took);
    $display("band = %0d", band);
    $display("acq_dac = %0d", acquired);
    $display("residual_pct = %0.3f", residual * 100.0);
    check("bringup_locks", status[3:0] == 6 && status[7:4] == 1 && status[8],
          $sformatf("status %h", status));
    check("bringup_time", took < 150.0, $sformatf("%0.1f us", took));
    check("acquisition_residual", residual < 0.004 && residual > -0.004,
          $sformatf("%0.3f %%", residual * 100.0));

    // checker counts
    write_reg(CONTROL, CLEAR);
    #20000;
    read_reg(BITS, bits);
    read_reg(ERRORS, value);
    $display("bits_20us = %0d", bits);
    check("bits_counted", bits > 23750 && bits < 26250, $sformatf("%0d", bits));
    check("no_errors", value == 0, $sformatf("%0d", value));
    flips = 5;
    #5000;
    read_reg(ERRORS, value);
    check("five_flips_fifteen_errors", value == 15, $sformatf("%0d", value));
    write_reg(CONTROL, CLEAR);
    #2000;
    read_reg(ERRORS, value);
    read_reg(BITS, bits);
    check("clear", value == 0 && bits < 2600, $sformatf("errors %0d bits %0d", value, bits));
    read_reg(STATUS, status);
    check("locked_after_errors", status[8] && status[3:0] == 6, $sformatf("%h", status));

    // centring: far end 0.7 % fast pulls v_int high, so the DAC steps up
    ppm = 7000.0;
    #6000;
    read_reg(STEPS, value);
    read_reg(DAC, bits);
    check("centring_steps_up", value[7:0] >= 1 && value[15:8] == 0
          && bits == acquired + value[7:0], $sformatf("steps %h dac %0d", value, bits));
    ppm = -6000.0;
    #8000;
    read_reg(STEPS, value);
    read_reg(DAC, bits);
    check("centring_steps_down", value[15:8] >= 1 && bits == acquired + value[7:0] - value[15:8]
          && bits < acquired, $sformatf("steps %h dac %0d", value, bits));
    write_reg(CONTROL, 16'h0000);
    ppm = 7000.0;
    #4000;
    read_reg(STEPS, status);
    check("centring_disabled", status == value, $sformatf("steps %h then %h", value, status));
    write_reg(CONTROL, 16'h0008);
    ppm = 1000.0;

    // relock restores the acquisition
    write_reg(CONTROL, RELOCK);
    wait_done(100.0, status, took);
    read_reg(DAC, value);
    $display("relock_us = %0.2f", took);
    check("relock_locks", status[3:0] == 6 && status[7:4] == 1 && value == acquired,
          $sformatf("status %h dac %0d", status, value));

    // relock with the eye closed ends in HOLD and keeps the acquisition
    eye_closed = 1'b1;
    write_reg(CONTROL, RELOCK);
    wait_done(100.0, status, took);
    read_reg(ACQ_DAC, value);
    $display("relock_timeout_us = %0.2f", took);
    check("relock_timeout_holds", status[3:0] == 8 && status[7:4] == 5 && status[13]
          && !status[9] && int_hold && !cdr_en, $sformatf("status %h", status));
    check("hold_keeps_acquisition", value == acquired && dac == acquired,
          $sformatf("acq %0d dac %0d", value, dac));
    eye_closed = 1'b0;
    write_reg(CONTROL, RELOCK);
    wait_done(100.0, status, took);
    check("relock_after_hold", status[3:0] == 6 && status[7:4] == 1 && !status[13],
          $sformatf("status %h", status));

    // CTLE sweep as training runs it, with the eye of code 2 closed
    closed_code = 2;
    kept = 1'b1;
    for (int code = 0; code < 8; code++) begin
      write_reg(CTLE, 16'(code));
      write_reg(CONTROL, RELOCK);
      wait_done(100.0, status, took);
      write_reg(CONTROL, CLEAR);
      #4000;
      read_reg(ERRORS, value);
      read_reg(BITS, bits);
      passed[code] = status[3:0] == 6 && status[7:4] == 1 && value == 0 && bits > 4000;
      read_reg(ACQ_DAC, value);
      kept &= (value == acquired);
      $display("sweep code %0d state %0d result %0d passed %0d", code, status[3:0],
               status[7:4], passed[code]);
    end
    check("closed_code_fails", !passed[2], "code 2 passed");
    check("later_codes_lock", passed[3] && passed[4] && passed[5] && passed[6] && passed[7],
          "a code after the closed one failed");
    check("sweep_keeps_acquisition", kept, "ACQ_DAC moved");
    closed_code = -1;
    write_reg(CTLE, 16'd4);
    write_reg(CONTROL, RELOCK);
    wait_done(100.0, status, took);

    // lock time-out from START
    eye_closed = 1'b1;
    write_reg(CONTROL, START);
    wait_done(200.0, status, took);
    check("lock_timeout_error", status[3:0] == 9 && status[7:4] == 3 && status[9],
          $sformatf("status %h", status));
    eye_closed = 1'b0;

    // a ring that can't reach the target
    scale = 0.6;
    write_reg(CONTROL, START);
    wait_done(200.0, status, took);
    read_reg(FREQ_COUNT, value);
    $display("failed_count = %0d", value);
    check("acquisition_fails", status[3:0] == 9 && status[7:4] == 2,
          $sformatf("status %h", status));
    scale = 1.0;

    // no clock
    dead = 1'b1;
    write_reg(CONTROL, START);
    wait_done(200.0, status, took);
    $display("no_clock_us = %0.2f", took);
    check("no_clock_error", status[3:0] == 9 && status[7:4] == 4,
          $sformatf("status %h", status));
    dead = 1'b0;

    // recovery with a slow far end
    ppm = -1000.0;
    write_reg(CONTROL, START);
    wait_done(200.0, status, took);
    check("bringup_after_errors", status[3:0] == 6 && status[7:4] == 1,
          $sformatf("status %h", status));

    check("win_clk_divides_by_4", win_clk_faults == 0, $sformatf("%0d faults", win_clk_faults));
    check("word_timing", word_faults == 0, $sformatf("%0d faults", word_faults));
    check("word_clk_divides_by_5", word_clk_faults == 0, $sformatf("%0d faults", word_clk_faults));
    $display("done checks=%0d failures=%0d", checks, failures);
    $finish;
  end

endmodule
