/* Bring-up in simulation: the programs the bus master runs and the testbench's own hooks */
#ifndef LEITCLOCK_SIM_H
#define LEITCLOCK_SIM_H

/* Program codes, as tb/cosim.py's PROGRAMS numbers them */
#define PROGRAM_COLD     1
#define PROGRAM_MANUAL   2
#define PROGRAM_REF_STOP 6

/* Runs one program; 0 when it could not (an unknown code) */
int bringup_program(int program, int argument);

/* Testbench: stops the reference for about a microsecond (tb/refevents.sv) */
void sim_stop_reference(void);

/* DPI import of tb/fwmaster.sv */
int bringup_next(int program_code, int program_argument, int rdata, int *addr, int *wdata, int *cycles);

#endif
