# The check's CPU

The check (`bash .ci/run` on a clean clone, which runs `make check`) must cost at most 100 core-minutes
as .ci/run prints them, so that a 2-core machine of this kind finishes within CI's 120 minutes even at
2.2 times the CPU. Each attempt below names the clean-clone run that measured it.

| attempt | what changed | run | wall | CPU |
|---|---|---|---|---|
| 1 | benches buffer, hold, div, pump and model cut, one pll_ctrl harness build shared by every run, the pump drawn in wide fingers (109 transistors in its extraction) | clean clone of e908989 | 2061 s | 12192 s (203 core-minutes) |
| 2 | bench loop's response 1.5 us with device bypass and ref's step as one PWL, its ten-cycle run at 8 ps; bench spe's flops cleared at the operating point, Kvco on the loop's varactor and KLU; benches hold, osc, div, pump and model cut again | clean clone of 76e76d6 | 1295 s | 7732 s (129 core-minutes) |

Attempt 2 in detail is in doc/failures.md, the check's CPU, second pass.

## Where the CPU goes

Bench run wall times in the run of 76e76d6, summed over corners and samples (6686 s in all): bench loop
3291 s, bench spe 878 s, bench osc 699 s, bench model 501 s (and about 540 s more of CPU in the planted
filter fault, which runs bench model at every corner again), bench div 398 s, bench hold 272 s, bench
logic 267 s, bench buffer 213 s, bench pump 165 s. Bench loop's settling run is about three quarters
of bench loop.

## Why bench loop stays where it is

The settling run holds 151 k time points at tt: about 28 k while pll_ctrl holds the PFD for its bias
wait and preset (2.57 us, set by the logic's own counters), about 70 k from the release to the step
(the settled offset needs about 2 us of the lock tail, which moves by about 1.4 ps between 1.1 and
2.0 us after the release at tt and ss), and about 53 k through the 1.5 us response. Each point costs
about 2.6 ms (3 to 4 Newton iterations of a 1833-equation circuit, three quarters of it device
evaluation: the kit's transistors carry body-resistor nodes). Every looser setting that was tried moved
a phase figure by 1 ps or more against the tight run: chgtol 3e-15 (step offset 1.0 ps), chgtol 1e-14
with a 50 ps medium bound (settled offset 1.6 ps), and bounds of 10, 20 and 200 ps (2.4 ps).

## What is left to try

- A 1.0 us response would take about 17 k points a corner, but at ss the response is still 1.9 ps from
  its end there.
- Smooth ref edges during the hold, where only their timing for the logic matters, would save the
  breakpoint steps (about a tenth of the hold's points).
- Fewer ngspice runs at once in CI does not help. Eight copies of one deck at once took 7 to 14 % more
  CPU each than one alone, but the whole check on a clean clone of b1884a3 with `signoff run -j 4` in a
  scratch copy of the Makefile took 7671 s of CPU (128 core-minutes) and 1837 s of wall time, against
  7732 s and 1295 s with signoff's default.
- The model's own pump deck (model/measure.py) also runs its .dc points through gmin stepping after a
  failed direct Newton; noopiter took a quarter off bench pump.
