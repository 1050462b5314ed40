/* leitclock PLL: register map and bring-up driver */
#ifndef LEITCLOCK_H
#define LEITCLOCK_H

#include <stdbool.h>
#include <stdint.h>

/* Registers */
#define LC_CTRL   0x0u
#define LC_BAND   0x1u
#define LC_STATUS 0x2u
#define LC_COUNT  0x3u
#define LC_ID     0x4u

#define LC_ID_VALUE 0x4C43u

/* CTRL */
#define LC_CTRL_ENABLE   0x0001u
#define LC_CTRL_START    0x0002u
#define LC_CTRL_MANUAL   0x0004u
#define LC_CTRL_RESEARCH 0x0008u

/* BAND */
#define LC_BAND_MANUAL_MASK 0x000Fu
#define LC_BAND_ACTIVE(v)   (((v) >> 8) & 0xFu)

/* STATUS */
#define LC_STATUS_LOCKED   0x0001u
#define LC_STATUS_LOL      0x0002u
#define LC_STATUS_DONE     0x0004u
#define LC_STATUS_CAL_FAIL 0x0008u
#define LC_STATUS_REF_LOST 0x0010u
#define LC_STATUS_STATE(v) (((v) >> 8) & 0x7u)
#define LC_STATUS_STICKY   (LC_STATUS_LOL | LC_STATUS_REF_LOST)

/* STATUS.state */
#define LC_STATE_OFF     0u
#define LC_STATE_LOCKED  6u
#define LC_STATE_FAILED  7u

/* COUNT: fb4 edges in a 256-cycle lock window, 128 at exactly 32 x fref */
#define LC_COUNT_MASK   0x0FFFu
#define LC_LOCK_COUNT   128u

/* Waits. The search takes 123 to 154 us and locking 105 us after the close. */
#define LC_POLL_US           2u
#define LC_SEARCH_TIMEOUT_US 400u
#define LC_LOCK_TIMEOUT_US   300u

enum lc_status {
    LC_OK = 0,
    LC_ERR_ID = -1,           /* ID reads wrong: no PLL on the bus */
    LC_ERR_SEARCH_TIMEOUT = -2,
    LC_ERR_CAL = -3,          /* no band brackets 5.0 GHz */
    LC_ERR_LOCK_TIMEOUT = -4,
    LC_ERR_COUNT = -5,        /* locked, but the last window's count is off */
    LC_ERR_REF_LOST = -6,
    LC_ERR_LOCK_LOST = -7,
    LC_ERR_CLEAR = -8,        /* a sticky flag stayed set after its write-one-to-clear */
    LC_ERR_ARG = -9
};

enum lc_mode { LC_AUTO, LC_MANUAL };

struct lc_state {
    unsigned band;         /* band in use (BAND[11:8]) */
    unsigned count;        /* COUNT of the last window */
    uint16_t status;       /* STATUS as last read */
    uint16_t flags;        /* sticky flags seen by lc_service */
    unsigned search_polls; /* polls until done */
    unsigned lock_polls;   /* polls until locked */
};

/* Platform: bus access and a delay, supplied by the system (or a testbench) */
uint16_t lc_hal_read(uint8_t addr);
void lc_hal_write(uint8_t addr, uint16_t value);
void lc_hal_delay_us(uint32_t us);

/* Register interface */
uint16_t lc_read(uint8_t addr);
void lc_write(uint8_t addr, uint16_t value);
void lc_clear_status(uint16_t flags);
bool lc_wait_status(uint16_t mask, uint16_t value, uint32_t timeout_us, uint16_t *status, unsigned *polls);

/* Bring-up and service */
int lc_bringup(enum lc_mode mode, unsigned band, struct lc_state *state);
int lc_service(struct lc_state *state);
const char *lc_status_name(int status);

#endif
