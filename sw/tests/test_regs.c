/* Tests of the bring-up driver against a register file that keeps time in microseconds */
#include <stdio.h>
#include <string.h>

#include "leitclock.h"

#define NEVER 0xFFFFFFFFu
#define START_US 2u
#define MAX_WRITES 32

/* Register file */
static struct {
    uint16_t ctrl;
    uint16_t band_manual;
    uint16_t sticky;
    uint16_t stuck;          /* sticky bits that ignore their clear */
    unsigned found_band;
    unsigned count;
    uint16_t id;
    int stale_done;          /* done left from an earlier search until the new one starts */
    int cal_fail;
    uint32_t done_after_us;  /* from enable */
    uint32_t lock_after_us;  /* from done, or from enable in manual mode */
    uint32_t now_us;
    uint32_t enabled_at_us;
    unsigned reads;
    unsigned writes;
    uint8_t write_addr[MAX_WRITES];
    uint16_t write_value[MAX_WRITES];
} chip;

static void reset_chip(void)
{
    memset(&chip, 0, sizeof chip);
    chip.band_manual = 0x8;
    chip.id = LC_ID_VALUE;
    chip.found_band = 7;
    chip.count = 128;
    chip.done_after_us = 126;
    chip.lock_after_us = 105;
}

static uint16_t chip_status(void)
{
    uint32_t t = chip.now_us - chip.enabled_at_us;
    unsigned state;
    unsigned done = 0;
    unsigned locked = 0;
    int manual = chip.ctrl & LC_CTRL_MANUAL;
    uint32_t lock_at = manual ? chip.lock_after_us : chip.done_after_us + chip.lock_after_us;

    if (!(chip.ctrl & LC_CTRL_ENABLE)) {
        state = LC_STATE_OFF;
        done = (unsigned)chip.stale_done;
    } else if (t < START_US) {
        state = 1;
        done = manual ? 0 : (unsigned)chip.stale_done;
    } else if (!manual && (chip.done_after_us == NEVER || t < chip.done_after_us)) {
        state = 3;
    } else if (!manual && chip.cal_fail) {
        state = LC_STATE_FAILED;
        done = 1;
    } else {
        done = !manual;
        locked = chip.lock_after_us != NEVER && t >= lock_at;
        state = locked ? LC_STATE_LOCKED : 5;
    }
    return (uint16_t)((state << 8) | chip.sticky | (chip.cal_fail && done ? LC_STATUS_CAL_FAIL : 0) |
                      (done ? LC_STATUS_DONE : 0) | (locked ? LC_STATUS_LOCKED : 0));
}

uint16_t lc_hal_read(uint8_t addr)
{
    int manual = chip.ctrl & LC_CTRL_MANUAL;

    chip.reads++;
    switch (addr) {
    case LC_CTRL: return chip.ctrl & (LC_CTRL_ENABLE | LC_CTRL_MANUAL | LC_CTRL_RESEARCH);
    case LC_BAND: return (uint16_t)(((manual ? chip.band_manual : chip.found_band) << 8) | chip.band_manual);
    case LC_STATUS: return chip_status();
    case LC_COUNT: return (uint16_t)chip.count;
    case LC_ID: return chip.id;
    default: return 0;
    }
}

void lc_hal_write(uint8_t addr, uint16_t value)
{
    if (chip.writes < MAX_WRITES) {
        chip.write_addr[chip.writes] = addr;
        chip.write_value[chip.writes] = value;
    }
    chip.writes++;
    switch (addr) {
    case LC_CTRL:
        if ((value & LC_CTRL_ENABLE) && !(chip.ctrl & LC_CTRL_ENABLE))
            chip.enabled_at_us = chip.now_us;
        chip.ctrl = value & (LC_CTRL_ENABLE | LC_CTRL_MANUAL | LC_CTRL_RESEARCH);
        break;
    case LC_BAND:
        chip.band_manual = value & LC_BAND_MANUAL_MASK;
        break;
    case LC_STATUS:
        chip.sticky &= (uint16_t)~(value & LC_STATUS_STICKY & ~chip.stuck);
        break;
    default:
        break;
    }
}

void lc_hal_delay_us(uint32_t us)
{
    chip.now_us += us;
}

/* Checks */
static unsigned passed;
static unsigned failed;

#define CHECK(cond)                                                                        \
    do {                                                                                   \
        if (cond) {                                                                        \
            passed++;                                                                      \
        } else {                                                                           \
            failed++;                                                                      \
            printf("FAIL %s:%d: %s\n", __func__, __LINE__, #cond);                         \
        }                                                                                  \
    } while (0)

static int wrote(unsigned k, uint8_t addr, uint16_t value)
{
    return k < chip.writes && chip.write_addr[k] == addr && chip.write_value[k] == value;
}

static void test_write(void)
{
    reset_chip();
    lc_write(LC_BAND, 0x0003);
    CHECK(chip.writes == 1);
    CHECK(wrote(0, LC_BAND, 0x0003));
}

static void test_read_back(void)
{
    reset_chip();
    lc_write(LC_BAND, 0x0005);
    CHECK((lc_read(LC_BAND) & LC_BAND_MANUAL_MASK) == 0x5);
    CHECK(lc_read(LC_ID) == 0x4C43);
    CHECK(chip.reads == 2);
}

static void test_w1c_clear(void)
{
    reset_chip();
    chip.sticky = LC_STATUS_LOL | LC_STATUS_REF_LOST;
    lc_clear_status(LC_STATUS_LOL);
    CHECK(wrote(0, LC_STATUS, 0x0002));
    CHECK((lc_read(LC_STATUS) & LC_STATUS_STICKY) == LC_STATUS_REF_LOST);

    /* only the sticky bits are ever written */
    lc_clear_status(0xFFFF);
    CHECK(wrote(1, LC_STATUS, 0x0012));
    CHECK((lc_read(LC_STATUS) & LC_STATUS_STICKY) == 0);
}

static void test_timeout_expires(void)
{
    uint16_t status = 0;
    unsigned polls = 0;
    struct lc_state state;

    reset_chip();
    chip.ctrl = LC_CTRL_ENABLE;
    chip.done_after_us = NEVER;
    CHECK(!lc_wait_status(LC_STATUS_DONE, LC_STATUS_DONE, 10, &status, &polls));
    CHECK(polls == 5);
    CHECK(chip.now_us == 8);
    CHECK(LC_STATUS_STATE(status) == 3);

    reset_chip();
    chip.done_after_us = NEVER;
    CHECK(lc_bringup(LC_AUTO, 0, &state) == LC_ERR_SEARCH_TIMEOUT);
    CHECK(state.search_polls == LC_SEARCH_TIMEOUT_US / LC_POLL_US);
    CHECK(chip.now_us == LC_SEARCH_TIMEOUT_US - LC_POLL_US);
}

static void test_wait_known_answer(void)
{
    uint16_t status = 0;
    unsigned polls = 0;

    reset_chip();
    lc_write(LC_CTRL, LC_CTRL_ENABLE | LC_CTRL_START);
    CHECK(lc_wait_status(LC_STATUS_DONE, LC_STATUS_DONE, LC_SEARCH_TIMEOUT_US, &status, &polls));
    CHECK(polls == 64);
    CHECK(chip.now_us == 126);
}

static void test_cold_bringup(void)
{
    struct lc_state state;

    reset_chip();
    CHECK(lc_bringup(LC_AUTO, 0, &state) == LC_OK);
    CHECK(chip.writes == 3);
    CHECK(wrote(0, LC_CTRL, 0x0000));
    CHECK(wrote(1, LC_STATUS, 0x0012));
    CHECK(wrote(2, LC_CTRL, 0x0003));
    CHECK(state.band == 7);
    CHECK(state.count == 128);
    CHECK(LC_STATUS_STATE(state.status) == LC_STATE_LOCKED);
    CHECK(state.search_polls == 64);
    CHECK(state.lock_polls == 54);
}

static void test_manual_bringup(void)
{
    struct lc_state state;

    reset_chip();
    CHECK(lc_bringup(LC_MANUAL, 9, &state) == LC_OK);
    CHECK(chip.writes == 4);
    CHECK(wrote(2, LC_BAND, 0x0009));
    CHECK(wrote(3, LC_CTRL, 0x0005));
    CHECK(state.band == 9);
    CHECK(state.search_polls == 0);
    CHECK(!(state.status & LC_STATUS_DONE));
}

static void test_stale_done(void)
{
    struct lc_state state;

    reset_chip();
    chip.stale_done = 1;
    chip.found_band = 4;
    CHECK(lc_bringup(LC_AUTO, 0, &state) == LC_OK);
    CHECK(state.search_polls == 64);
    CHECK(state.band == 4);
}

static void test_cal_fail(void)
{
    struct lc_state state;

    reset_chip();
    chip.cal_fail = 1;
    chip.found_band = 15;
    CHECK(lc_bringup(LC_AUTO, 0, &state) == LC_ERR_CAL);
    CHECK(state.band == 15);
    CHECK(LC_STATUS_STATE(state.status) == LC_STATE_FAILED);
    CHECK(state.lock_polls == 0);
}

static void test_lock_timeout(void)
{
    struct lc_state state;

    reset_chip();
    chip.lock_after_us = NEVER;
    CHECK(lc_bringup(LC_MANUAL, 8, &state) == LC_ERR_LOCK_TIMEOUT);
    CHECK(state.lock_polls == LC_LOCK_TIMEOUT_US / LC_POLL_US);
}

static void test_count(void)
{
    static const unsigned counts[] = {127, 129, 126, 130};
    static const int results[] = {LC_OK, LC_OK, LC_ERR_COUNT, LC_ERR_COUNT};
    struct lc_state state;
    unsigned k;

    for (k = 0; k < 4; k++) {
        reset_chip();
        chip.count = counts[k];
        CHECK(lc_bringup(LC_MANUAL, 8, &state) == results[k]);
        CHECK(state.count == counts[k]);
    }
}

static void test_service(void)
{
    struct lc_state state;

    reset_chip();
    chip.sticky = LC_STATUS_LOL | LC_STATUS_REF_LOST;
    CHECK(lc_service(&state) == LC_ERR_REF_LOST);
    CHECK(state.flags == 0x0012);
    CHECK(wrote(0, LC_STATUS, 0x0012));
    CHECK((state.status & LC_STATUS_STICKY) == 0);

    reset_chip();
    chip.sticky = LC_STATUS_LOL;
    CHECK(lc_service(&state) == LC_ERR_LOCK_LOST);
    CHECK(wrote(0, LC_STATUS, 0x0002));

    reset_chip();
    chip.sticky = LC_STATUS_LOL;
    chip.stuck = LC_STATUS_LOL;
    CHECK(lc_service(&state) == LC_ERR_CLEAR);

    reset_chip();
    CHECK(lc_service(&state) == LC_OK);
    CHECK(chip.writes == 0);
}

static void test_wrong_id(void)
{
    struct lc_state state;

    reset_chip();
    chip.id = 0x0000;
    CHECK(lc_bringup(LC_AUTO, 0, &state) == LC_ERR_ID);
    CHECK(chip.writes == 0);
}

static void test_bad_argument(void)
{
    struct lc_state state;

    reset_chip();
    CHECK(lc_bringup(LC_MANUAL, 16, &state) == LC_ERR_ARG);
    CHECK(lc_bringup(LC_AUTO, 0, NULL) == LC_ERR_ARG);
    CHECK(chip.reads == 0 && chip.writes == 0);
}

int main(void)
{
    test_write();
    test_read_back();
    test_w1c_clear();
    test_timeout_expires();
    test_wait_known_answer();
    test_cold_bringup();
    test_manual_bringup();
    test_stale_done();
    test_cal_fail();
    test_lock_timeout();
    test_count();
    test_service();
    test_wrong_id();
    test_bad_argument();

    printf("sw: %u passed, %u failed\n", passed, failed);
    return failed ? 1 : 0;
}
