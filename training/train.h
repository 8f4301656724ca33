/* CTLE training of one receive lane */
#ifndef TRAIN_H
#define TRAIN_H

#include <stdint.h>

#include "lane_io.h"

#define TRAIN_CODES      8
#define TRAIN_RESET_CODE 4
#define TRAIN_BITS       32768u

/* endings of train() */
enum train_status {
    TRAIN_OK,
    TRAIN_NO_IO,           /* train_set_io not called */
    TRAIN_GARBLED,         /* a register read back a value the lane cannot hold */
    TRAIN_TIMEOUT,         /* the sequencer did not finish within the poll count */
    TRAIN_LANE_ERROR,      /* the sequencer stopped in ERROR, see lane_result */
    TRAIN_IGNORED,         /* START or RELOCK never left the state it was in */
    TRAIN_CLEAR_IGNORED,   /* BITS did not restart after CLEAR */
    TRAIN_NO_RANGE,        /* no code counted without errors, CTLE left at 4 */
    TRAIN_FINAL_RELOCK     /* the chosen code did not relock */
};

typedef struct {
    int status;
    int lane_result;                 /* STATUS[7:4] at the end */
    int code;                        /* CTLE code left in the lane */
    int first, last;                 /* passing range, -1 when empty */
    int band, dac, acq_dac;
    uint8_t locked[TRAIN_CODES];     /* relocked before counting */
    uint32_t errors[TRAIN_CODES];
    uint32_t bits[TRAIN_CODES];
} train_result;

int train(train_result *out);
int train_pick(const uint8_t pass[TRAIN_CODES], int *first, int *last);
const char *train_status_name(int status);

#endif
