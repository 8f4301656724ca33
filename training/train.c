/* CTLE training: lock, count every code, keep the middle of the passing range */
#include <stddef.h>
#include <string.h>

#include "train.h"

/* Poll limits. A register access takes 128 ns on the lane, so these are about 1 ms for
   reset to lock, 0.26 ms for a relock and 10 times the 26 us that 2^15 bits take. */
#define START_POLLS  8192
#define RELOCK_POLLS 2048
#define LEAVE_POLLS  16
#define CLEAR_POLLS  64
#define COUNT_POLLS  2048

static lane_read_fn read_fn;
static lane_write_fn write_fn;

void train_set_io(lane_read_fn read, lane_write_fn write)
{
    read_fn = read;
    write_fn = write;
}

uint16_t lane_read(uint8_t addr)
{
    return read_fn(addr);
}

void lane_write(uint8_t addr, uint16_t data)
{
    write_fn(addr, data);
}

const char *train_status_name(int status)
{
    static const char *const names[] = {
        "ok", "no_io", "garbled", "timeout", "lane_error", "ignored",
        "clear_ignored", "no_range", "final_relock"
    };

    if (status < 0 || status > TRAIN_FINAL_RELOCK)
        return "unknown";
    return names[status];
}

static int garbled(uint16_t status)
{
    return (status & STATUS_UNUSED) || STATUS_STATE(status) > STATE_ERROR
        || STATUS_RESULT(status) > RESULT_RELOCK_TIMEOUT;
}

static void control(uint16_t bits)
{
    lane_write(LANE_CONTROL, bits | CONTROL_CENTRE_EN);
}

/* Issue START or RELOCK and wait until the sequencer has entered one of the states
   first..last and left them again. Seeing it enter first keeps us from taking the
   TRACK of the previous lock as the answer. */
static int run_sequence(uint16_t command, unsigned first, unsigned last, int polls,
                        uint16_t *status)
{
    int entered = 0;

    control(command);
    for (int n = 0; n < polls; n++) {
        uint16_t value = lane_read(LANE_STATUS);
        unsigned state = STATUS_STATE(value);

        if (garbled(value))
            return TRAIN_GARBLED;
        *status = value;
        if (state >= first && state <= last) {
            entered = 1;
        } else if (entered || state == STATE_ERROR) {
            return TRAIN_OK;
        } else if (n >= LEAVE_POLLS) {
            return TRAIN_IGNORED;
        }
    }
    return TRAIN_TIMEOUT;
}

static int set_ctle(int code)
{
    lane_write(LANE_CTLE, (uint16_t)code);
    if ((lane_read(LANE_CTLE) & 0x7u) != (unsigned)code)
        return TRAIN_GARBLED;
    return TRAIN_OK;
}

/* Restore the acquired dac and relock. A relock time-out leaves the lane in HOLD, which
   fails this code only. */
static int relock(int *locked, uint16_t *status)
{
    int result = run_sequence(CONTROL_RELOCK, STATE_RELOCK, STATE_RELOCK, RELOCK_POLLS,
                              status);
    unsigned state = STATUS_STATE(*status);

    *locked = 0;
    if (result != TRAIN_OK)
        return result;
    if (state == STATE_ERROR)
        return TRAIN_LANE_ERROR;
    if (state == STATE_TRACK)
        *locked = 1;
    else if (state != STATE_HOLD)
        return TRAIN_GARBLED;
    return TRAIN_OK;
}

/* Errors over at least 2^15 bits. BITS must first read below the target, because the
   clear crosses into the recovered clock and the first read can still hold the old count. */
static int count(uint32_t *errors, uint32_t *bits)
{
    int cleared = 0;
    uint16_t last = 0;

    control(CONTROL_CLEAR);
    for (int n = 0; n < COUNT_POLLS; n++) {
        uint16_t value = lane_read(LANE_BITS);

        if (!cleared) {
            if (value < TRAIN_BITS)
                cleared = 1;
            else if (n >= CLEAR_POLLS)
                return TRAIN_CLEAR_IGNORED;
        } else if (value < last) {
            return TRAIN_GARBLED;
        } else if (value >= TRAIN_BITS) {
            uint16_t wrong = lane_read(LANE_ERRORS);
            uint16_t total = lane_read(LANE_BITS);

            if (total < value || wrong > total)
                return TRAIN_GARBLED;
            *errors = wrong;
            *bits = total;
            return TRAIN_OK;
        }
        last = value;
    }
    return TRAIN_TIMEOUT;
}

/* Longest run of passing codes, the lower run on a tie, and its middle rounded down */
int train_pick(const uint8_t pass[TRAIN_CODES], int *first, int *last)
{
    int best_first = -1, best_length = 0;

    for (int start = 0; start < TRAIN_CODES;) {
        int end = start;

        if (!pass[start]) {
            start++;
            continue;
        }
        while (end + 1 < TRAIN_CODES && pass[end + 1])
            end++;
        if (end - start + 1 > best_length) {
            best_first = start;
            best_length = end - start + 1;
        }
        start = end + 1;
    }

    *first = best_first;
    *last = best_length ? best_first + best_length - 1 : -1;
    if (!best_length)
        return -1;
    return (*first + *last) / 2;
}

static int finish(train_result *out, int status, uint16_t lane_status)
{
    out->status = status;
    out->lane_result = (int)STATUS_RESULT(lane_status);
    out->band = lane_read(LANE_BAND) & 0xF;
    out->dac = lane_read(LANE_DAC) & 0x3F;
    out->code = lane_read(LANE_CTLE) & 0x7;
    return status;
}

int train(train_result *out)
{
    uint16_t status = 0;
    uint8_t pass[TRAIN_CODES];
    int result, locked, code;

    memset(out, 0, sizeof(*out));
    out->first = out->last = -1;
    out->code = TRAIN_RESET_CODE;
    if (read_fn == NULL || write_fn == NULL)
        return out->status = TRAIN_NO_IO;

    /* reset and lock at the reset code */
    result = set_ctle(TRAIN_RESET_CODE);
    if (result == TRAIN_OK)
        result = run_sequence(CONTROL_START, STATE_START, STATE_LOCK_WAIT, START_POLLS,
                              &status);
    if (result == TRAIN_OK && STATUS_STATE(status) != STATE_TRACK)
        result = STATUS_STATE(status) == STATE_ERROR ? TRAIN_LANE_ERROR : TRAIN_GARBLED;
    if (result != TRAIN_OK)
        return finish(out, result, status);
    out->acq_dac = lane_read(LANE_ACQ_DAC) & 0x3F;

    /* sweep */
    for (code = 0; code < TRAIN_CODES; code++) {
        result = set_ctle(code);
        if (result == TRAIN_OK)
            result = relock(&locked, &status);
        if (result == TRAIN_OK && locked)
            result = count(&out->errors[code], &out->bits[code]);
        if (result != TRAIN_OK)
            return finish(out, result, status);
        out->locked[code] = (uint8_t)locked;
        pass[code] = locked && out->errors[code] == 0;
    }

    /* every code must have been counted against the one acquisition */
    if ((lane_read(LANE_ACQ_DAC) & 0x3F) != (unsigned)out->acq_dac)
        return finish(out, TRAIN_GARBLED, status);

    /* choice */
    code = train_pick(pass, &out->first, &out->last);
    if (code < 0) {
        result = set_ctle(TRAIN_RESET_CODE);
        if (result == TRAIN_OK)
            result = relock(&locked, &status);
        return finish(out, result == TRAIN_OK ? TRAIN_NO_RANGE : result, status);
    }
    result = set_ctle(code);
    if (result == TRAIN_OK)
        result = relock(&locked, &status);
    if (result == TRAIN_OK && !locked)
        result = TRAIN_FINAL_RELOCK;
    return finish(out, result, status);
}
