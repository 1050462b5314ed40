/* Bring-up programs run through the logic against the model */
#include <stdio.h>

#include "leitclock.h"
#include "sim.h"

static const char *program_name(int program)
{
    switch (program) {
    case PROGRAM_COLD: return "cold";
    case PROGRAM_MANUAL: return "manual";
    case PROGRAM_REF_STOP: return "ref_stop";
    default: return "unknown";
    }
}

int bringup_program(int program, int argument)
{
    struct lc_state state = {0};
    int result;
    int service = LC_OK;

    switch (program) {
    case PROGRAM_COLD:
        result = lc_bringup(LC_AUTO, 0, &state);
        break;

    case PROGRAM_MANUAL:
        result = lc_bringup(LC_MANUAL, (unsigned)argument, &state);
        break;

    /* lock, then lose the reference for about a microsecond. clk stops with it, so the delay after
       the stop runs on once the reference is back. */
    case PROGRAM_REF_STOP:
        result = lc_bringup(LC_MANUAL, (unsigned)argument, &state);
        if (result == LC_OK) {
            lc_hal_delay_us(5);
            sim_stop_reference();
            lc_hal_delay_us(1);
            service = lc_service(&state);
        }
        break;

    default:
        printf("bringup: no program %d\n", program);
        return 0;
    }

    printf("bringup_result program=%s result=%s band=%u count=%u status=0x%04x flags=0x%04x service=%s "
           "search_polls=%u lock_polls=%u\n",
           program_name(program), lc_status_name(result), state.band, state.count, state.status, state.flags,
           lc_status_name(service), state.search_polls, state.lock_polls);
    return 1;
}
