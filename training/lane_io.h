/* Register access to one receive lane */
#ifndef LANE_IO_H
#define LANE_IO_H

#include <stdint.h>

/* register addresses */
#define LANE_CONTROL    0
#define LANE_STATUS     1
#define LANE_CTLE       2
#define LANE_BAND       3
#define LANE_DAC        4
#define LANE_ACQ_DAC    5
#define LANE_FREQ_COUNT 6
#define LANE_ERRORS     7
#define LANE_BITS       8
#define LANE_STEPS      9

/* CONTROL bits */
#define CONTROL_START     0x0001u
#define CONTROL_RELOCK    0x0002u
#define CONTROL_CLEAR     0x0004u
#define CONTROL_CENTRE_EN 0x0008u

/* STATUS fields */
#define STATUS_STATE(s)      ((s) & 0xFu)
#define STATUS_RESULT(s)     (((s) >> 4) & 0xFu)
#define STATUS_LOCKED        0x0100u
#define STATUS_ERROR         0x0200u
#define STATUS_BUSY          0x0400u
#define STATUS_WIN_HI        0x0800u
#define STATUS_WIN_LO        0x1000u
#define STATUS_RELOCK_FAILED 0x2000u
#define STATUS_DAC_LIMIT     0x4000u
#define STATUS_UNUSED        0x8000u

/* sequencer states */
enum lane_state {
    STATE_IDLE, STATE_START, STATE_ACQ_BAND, STATE_ACQ_DAC, STATE_ACQ_FINAL,
    STATE_LOCK_WAIT, STATE_TRACK, STATE_RELOCK, STATE_HOLD, STATE_ERROR
};

/* sequencer results */
enum lane_result {
    RESULT_NONE, RESULT_LOCKED, RESULT_ACQ_FAILED, RESULT_LOCK_TIMEOUT,
    RESULT_NO_CLOCK, RESULT_RELOCK_TIMEOUT
};

typedef uint16_t (*lane_read_fn)(uint8_t addr);
typedef void (*lane_write_fn)(uint8_t addr, uint16_t data);

/* The training reaches the lane only through these two calls. They go to the functions
   given to train_set_io, so one library serves the model, the RTL and the silicon. */
void train_set_io(lane_read_fn read, lane_write_fn write);
uint16_t lane_read(uint8_t addr);
void lane_write(uint8_t addr, uint16_t data);

#endif
