/* leitclock PLL: bring-up driver */
#include <stdbool.h>
#include <stddef.h>

#include "leitclock.h"

#define LC_STATE_CLOSE 4u

uint16_t lc_read(uint8_t addr)
{
    return lc_hal_read(addr);
}

void lc_write(uint8_t addr, uint16_t value)
{
    lc_hal_write(addr, value);
}

/* STATUS.lol and STATUS.ref_lost are write-one-to-clear; other bits ignore writes */
void lc_clear_status(uint16_t flags)
{
    lc_write(LC_STATUS, flags & LC_STATUS_STICKY);
}

static bool poll_status(uint16_t mask, uint16_t value, unsigned min_state, uint32_t timeout_us,
                        uint16_t *status, unsigned *polls)
{
    uint32_t limit = timeout_us / LC_POLL_US;
    uint16_t now = 0;
    unsigned count = 0;
    bool ready = false;

    if (limit == 0)
        limit = 1;
    while (count < limit) {
        now = lc_read(LC_STATUS);
        count++;
        if ((now & mask) == value && LC_STATUS_STATE(now) >= min_state) {
            ready = true;
            break;
        }
        if (count < limit)
            lc_hal_delay_us(LC_POLL_US);
    }

    if (status != NULL)
        *status = now;
    if (polls != NULL)
        *polls = count;
    return ready;
}

/* Polls STATUS every LC_POLL_US until (STATUS & mask) == value; false after timeout_us of polls */
bool lc_wait_status(uint16_t mask, uint16_t value, uint32_t timeout_us, uint16_t *status, unsigned *polls)
{
    return poll_status(mask, value, 0, timeout_us, status, polls);
}

static void read_result(struct lc_state *state)
{
    state->count = lc_read(LC_COUNT) & LC_COUNT_MASK;
    state->band = LC_BAND_ACTIVE(lc_read(LC_BAND));
    state->status = lc_read(LC_STATUS);
}

int lc_bringup(enum lc_mode mode, unsigned band, struct lc_state *state)
{
    uint16_t status = 0;
    unsigned count_error;

    if (state == NULL || (mode == LC_MANUAL && band > LC_BAND_MANUAL_MASK))
        return LC_ERR_ARG;
    *state = (struct lc_state){0};

    if (lc_read(LC_ID) != LC_ID_VALUE)
        return LC_ERR_ID;

    /* from off, sticky flags clear */
    lc_write(LC_CTRL, 0);
    lc_clear_status(LC_STATUS_STICKY);

    if (mode == LC_MANUAL) {
        /* BAND first: the band is loaded when enable rises */
        lc_write(LC_BAND, (uint16_t)band);
        lc_write(LC_CTRL, LC_CTRL_ENABLE | LC_CTRL_MANUAL);
    } else {
        lc_write(LC_CTRL, LC_CTRL_ENABLE | LC_CTRL_START);

        /* STATUS.done keeps an earlier search's result until the new search starts, so it only
           counts once the sequencer is past the search */
        if (!poll_status(LC_STATUS_DONE, LC_STATUS_DONE, LC_STATE_CLOSE, LC_SEARCH_TIMEOUT_US, &status,
                         &state->search_polls)) {
            state->status = status;
            return LC_ERR_SEARCH_TIMEOUT;
        }
        if (status & LC_STATUS_CAL_FAIL) {
            read_result(state);
            return LC_ERR_CAL;
        }
    }

    if (!lc_wait_status(LC_STATUS_LOCKED, LC_STATUS_LOCKED, LC_LOCK_TIMEOUT_US, &status, &state->lock_polls)) {
        read_result(state);
        return LC_ERR_LOCK_TIMEOUT;
    }

    read_result(state);
    if (!(state->status & LC_STATUS_LOCKED) || LC_STATUS_STATE(state->status) != LC_STATE_LOCKED)
        return LC_ERR_LOCK_LOST;
    count_error = state->count > LC_LOCK_COUNT ? state->count - LC_LOCK_COUNT : LC_LOCK_COUNT - state->count;
    if (count_error > 1)
        return LC_ERR_COUNT;
    return LC_OK;
}

/* Reports a loss of the reference or of lock since the last call, and clears its sticky flags */
int lc_service(struct lc_state *state)
{
    uint16_t status;
    uint16_t flags;

    if (state == NULL)
        return LC_ERR_ARG;

    status = lc_read(LC_STATUS);
    flags = status & LC_STATUS_STICKY;
    state->flags = flags;
    state->status = status;
    if (flags == 0)
        return LC_OK;

    lc_clear_status(flags);
    state->status = lc_read(LC_STATUS);
    if (state->status & flags)
        return LC_ERR_CLEAR;
    return (flags & LC_STATUS_REF_LOST) ? LC_ERR_REF_LOST : LC_ERR_LOCK_LOST;
}

const char *lc_status_name(int status)
{
    switch (status) {
    case LC_OK: return "ok";
    case LC_ERR_ID: return "id";
    case LC_ERR_SEARCH_TIMEOUT: return "search_timeout";
    case LC_ERR_CAL: return "cal_fail";
    case LC_ERR_LOCK_TIMEOUT: return "lock_timeout";
    case LC_ERR_COUNT: return "count";
    case LC_ERR_REF_LOST: return "ref_lost";
    case LC_ERR_LOCK_LOST: return "lock_lost";
    case LC_ERR_CLEAR: return "clear";
    case LC_ERR_ARG: return "argument";
    default: return "unknown";
    }
}
