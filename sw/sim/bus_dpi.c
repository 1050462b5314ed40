/* Bus platform of the bring-up in simulation: the driver runs as a coroutine of tb/fwmaster.sv */
#define _GNU_SOURCE
#include <stdio.h>
#include <stdlib.h>
#include <ucontext.h>

#include "leitclock.h"
#include "sim.h"

/* Requests to the bus master, as tb/fwmaster.sv numbers them */
enum { OP_DONE = 0, OP_WRITE = 1, OP_READ = 2, OP_WAIT = 3, OP_STOP_REF = 4, OP_ERROR = 5 };

#define DRIVER_STACK_BYTES (256 * 1024)

static ucontext_t master_context;
static ucontext_t driver_context;
static void *driver_stack;
static int started;
static int program;
static int argument;
static int request_op;
static int request_addr;
static int request_data;
static int request_cycles;
static uint16_t read_value;

static void hand_over(int op, int addr, int data, int cycles)
{
    request_op = op;
    request_addr = addr;
    request_data = data;
    request_cycles = cycles;
    swapcontext(&driver_context, &master_context);
}

uint16_t lc_hal_read(uint8_t addr)
{
    hand_over(OP_READ, addr, 0, 0);
    return read_value;
}

void lc_hal_write(uint8_t addr, uint16_t value)
{
    hand_over(OP_WRITE, addr, value, 0);
}

/* In clk cycles of 12.8 ns, rounded up. clk is the reference divided by two, so a delay stretches
   while the reference is stopped. */
void lc_hal_delay_us(uint32_t us)
{
    hand_over(OP_WAIT, LC_STATUS, 0, (int)((us * 625u + 7u) / 8u));
}

void sim_stop_reference(void)
{
    hand_over(OP_STOP_REF, LC_STATUS, 0, 0);
}

static void driver_main(void)
{
    int ran = bringup_program(program, argument);

    fflush(stdout);
    request_op = ran ? OP_DONE : OP_ERROR;
    request_addr = LC_STATUS;
    request_data = 0;
    request_cycles = 0;
}

static int start_driver(int program_code, int program_argument)
{
    program = program_code;
    argument = program_argument;
    driver_stack = malloc(DRIVER_STACK_BYTES);
    if (driver_stack == NULL || getcontext(&driver_context) != 0)
        return 0;
    driver_context.uc_stack.ss_sp = driver_stack;
    driver_context.uc_stack.ss_size = DRIVER_STACK_BYTES;
    driver_context.uc_link = &master_context;
    makecontext(&driver_context, driver_main, 0);
    started = 1;
    return 1;
}

/* Called by the bus master at each free bus cycle: resumes the driver with the data of the last read
   and returns its next request. Once the program has ended it keeps returning OP_DONE or OP_ERROR. */
int bringup_next(int program_code, int program_argument, int rdata, int *addr, int *wdata, int *cycles)
{
    if (!started) {
        if (!start_driver(program_code, program_argument)) {
            fprintf(stderr, "bringup: no context for the driver\n");
            return OP_ERROR;
        }
        swapcontext(&master_context, &driver_context);
    } else if (request_op != OP_DONE && request_op != OP_ERROR) {
        read_value = (uint16_t)rdata;
        swapcontext(&master_context, &driver_context);
    }

    *addr = request_addr;
    *wdata = request_data;
    *cycles = request_cycles;
    return request_op;
}
