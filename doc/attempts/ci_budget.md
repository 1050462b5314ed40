# The check's CPU

The check (`bash .ci/run` on a clean clone, which runs `make check`) must cost at most 100 core-minutes
as .ci/run prints them, so that a 2-core machine of this kind finishes within CI's 120 minutes even at
2.2 times the CPU. Each attempt below names the clean-clone run that measured it.

| attempt | what changed | run | wall | CPU |
|---|---|---|---|---|
| 1 | benches buffer, hold, div, pump and model cut, one pll_ctrl harness build shared by every run, the pump drawn in wide fingers (109 transistors in its extraction) | clean clone of e908989 | 2061 s | 12192 s (203 core-minutes) |
| 2 | bench loop's response 1.5 us with device bypass and ref's step as one PWL, its ten-cycle run at 8 ps; bench spe's flops cleared at the operating point, Kvco on the loop's varactor and KLU; benches hold, osc, div, pump and model cut again | clean clone of 76e76d6 | 1295 s | 7732 s (129 core-minutes) |
| 2 | the same code, with records only changed | clean clone of 17caebe | 1165 s | 6938 s (116 core-minutes) |
| 3 | bench loop at chgtol 1e-14 and reltol 1e-2 while the PFD is held, its response 1.0 us, KLU in its ten-cycle run; a nodeset from tt's operating point in every oscillator deck (bench osc, and model/measure.py for bench model and bench loop); bench pump's sweeps in 150 mV steps; bench spe saves only what it reads; bench model's pump and PFD decks cut | clean clone of 0433093 | 1165 s | 6785 s (113 core-minutes) |
| 4 | bench flow added (the logic through the stock flow, 388 s of CPU); the flow at 30 % utilisation, where 40 % took 27 % more CPU in the router; the pll_ctrl harness compiled once by make harness | clean clone of 4b518fe | 1140 s | 6979 s (116 core-minutes) |
| - | bench model measures the phase detector's gain (design review R-17: three transients of pfd and the pump at every corner, again in the filter's fault), bench loop's model step at its lock point | clean clone of 3ae0b5a | 1409 s | 8899 s (148 core-minutes) |
| 5 | the gain's transients in five cycles at the first skew and two at each further one, in place of six and three | clean clone of 3fadfb0 | 1417 s | 8981 s (150 core-minutes) |
| - | the C bring-up added (bench bringup, 102 s of wall time and 86 s of CPU); nothing else changed | clean clone of 362dfac | 1452 s | 8924 s (149 core-minutes) |

Attempts 2 and 3 in detail are in doc/failures.md, the check's CPU, second and third pass. The two runs
of attempt 2's code differ by 11 % in CPU, so a run's figure moves by about that much with the machine
and with what runs beside what. Attempt 3 on this machine: a clean clone of 4986178, which also ran the
pull-in at looser numerics (not kept, doc/failures.md), took 7227 s (120 core-minutes) one run before
0433093 took 6785 s; the per-bench wall times summed to 6319 s and 5813 s. After three attempts the
item stays on signoff/pending with its best figure, 113 core-minutes for the check without the flow.

## Attempt 4: the check with the flow

The flow came in with this attempt (design review R-16). In the clean-clone run of 4b518fe the check
took 6979 s of CPU (116 core-minutes) with bench flow's 388 s in it, so the rest took about 6591 s
(110 core-minutes) against 6785 s in the run of 0433093 with the same code; the two differ by the
machine's drift noted above. Bench run wall times summed to 6181 s: bench loop 2551 s (414 to 671 s a
corner), bench spe 946 s, bench osc 607 s, bench flow 458 s, bench model 475 s, bench div 418 s, bench
logic 239 s, bench buffer 217 s, bench hold 189 s, bench pump 74 s, bench reset 5 s; the faults took 124 s of wall time.

The flow's own cost was cut by its floorplan only. At 40 % utilisation the router took 148 s of wall time
and the flow 504 s of CPU, at 30 % 115 s and 366 s, at 25 % 103 s and 342 s (two threads each, trial
runs of the flow alone, doc/failures.md); 30 % is kept, with 54,000 µm² of core. Its two longest steps
are the detailed router and the global router's pin access (about 40 s of wall time at every
utilisation tried). No row, corner or sample was dropped. The item stays on signoff/pending: its
best figure for the whole check as it now stands is 116 core-minutes (this run), and 113 for the check
without the flow (attempt 3).

## Attempt 5: the phase detector's gain

Bench model came to measure the phase detector's gain at every corner (design review R-17): a run of the
PFD's and pump's drivers, then one transient of pfd and the pump's extraction at each of 0.4, 0.85 and
1.3 V, each 13 skews long. Bench model runs twice at every corner, once for its rows and once in the
filter's fault, and bench loop's model step measures the gain once at its lock point. In the clean-clone
run of 3ae0b5a bench model took 263 to 288 s of CPU a corner (model_cpu_s) against 104 to 130 s in that
of 4b518fe, the faults 271 s of wall time against 124 s, bench loop 517 to 775 s of CPU a corner, and
the check 8899 s (148 core-minutes).

A cycle's charge lay within about 0.002 fC (0.01 ps of skew) of settled in the second cycle after each
5 ps step, so the transients were cut to five cycles at the first skew and two at each further one, 30
cycles a transient in place of 43; the gain at tt read the same to 0.01 uA (doc/attempts/loop_bandwidth.md).
In the clean-clone run of 3fadfb0 bench model took 229 to 254 s of CPU a corner, 35 s less, but the check
took 8981 s (150 core-minutes): the benches untouched by the cut ran slower in this run (bench spe 675 s
of wall time in its samples against 571 s, bench buffer's samples 191 s against 141 s, bench div 449 s
against 394 s), within the drift between runs noted above. The summed bench wall time was 7591 s:
bench loop 3115 s (482 to 803 s a corner), bench model 1020 s, bench spe 381 s at the corners and 675 s in
its samples, bench osc 629 s, bench flow 529 s, bench div 449 s, bench logic 269 s, bench hold 207 s,
bench buffer 40 s and 191 s in its samples, bench pump 17 s and 68 s, bench reset 3 s; the faults took
241 s. The item stays on signoff/pending with 150 core-minutes for the check as it now stands.

## With the bring-up

Bench bringup came in with the C driver: four runs of the model with the driver in d_cosim, two at
once, 102 s of wall time and 86 s of CPU in the clean-clone run of 362dfac. The check took 8924 s of
CPU (149 core-minutes) against 8981 s in that of 3fadfb0, within the drift between runs noted above.
Bench run wall times summed to 7628 s: bench loop 3305 s (517 to 880 s a corner), bench model 969 s,
bench spe 321 s at the corners and 632 s in its samples, bench flow 590 s, bench osc 570 s, bench div
396 s, bench logic 290 s, bench hold 190 s, bench buffer 36 s and 151 s in its samples, bench bringup
102 s, bench pump 14 s and 57 s, bench reset 5 s; the faults took 222 s. No attempt was made in this
run, so the item stays on signoff/pending with 149 core-minutes.

## Where the CPU goes after attempt 3

Bench run wall times in the run of 0433093, summed over corners and samples (5813 s in all): bench loop
2599 s (415 to 690 s a corner; its own CPU 452 to 707 s a corner, 2684 s in all), bench spe 934 s,
bench osc 629 s, bench model 489 s (model_cpu_s about 100 s a corner, and the planted filter fault runs
it again at every corner), bench div 428 s, bench logic 237 s, bench buffer 221 s, bench hold 202 s,
bench pump 69 s. Bench loop's settling run holds 118 k to 131 k points a corner, all but about 13 k of
them from the release on at the numerics its phase figures need, and the ten-cycle run 11.5 k.

## Limits found in attempt 3

- Looser numerics through the pull-in saved another tenth of the settling run at tt but left sf still
  settling in the measured tail (doc/failures.md), so only the hold runs loose.
- Bench spe's figures at 0.4 and 1.3 V depend on the path of the lock point before them, so a cut of its
  start or open-loop cycles moves them by up to 0.9 ps (doc/failures.md).
- The idle pump on the bias cell is about a third of bench div's and half of bench osc's CPU, and a
  resistor in its place leaves vbn the same to 11 digits, but design review R-3 asks for the real pump
  in these benches.

## Where the CPU went after attempt 2

Bench run wall times in the run of 76e76d6, summed over corners and samples (6686 s in all): bench loop
3291 s, bench spe 878 s, bench osc 699 s, bench model 501 s (and about 540 s more of CPU in the planted
filter fault, which runs bench model at every corner again), bench div 398 s, bench hold 272 s, bench
logic 267 s, bench buffer 213 s, bench pump 165 s. Bench loop's settling run is about three quarters
of bench loop.

## Why bench loop stayed where it was after attempt 2

The settling run holds 151 k time points at tt: about 28 k while pll_ctrl holds the PFD for its bias
wait and preset (2.57 us, set by the logic's own counters), about 70 k from the release to the step
(the settled offset needs about 2 us of the lock tail, which moves by about 1.4 ps between 1.1 and
2.0 us after the release at tt and ss), and about 53 k through the 1.5 us response. Each point costs
about 2.6 ms (3 to 4 Newton iterations of a 1833-equation circuit, three quarters of it device
evaluation: the kit's transistors carry body-resistor nodes). Every looser setting that was tried moved
a phase figure by 1 ps or more against the tight run: chgtol 3e-15 (step offset 1.0 ps), chgtol 1e-14
with a 50 ps medium bound (settled offset 1.6 ps), and bounds of 10, 20 and 200 ps (2.4 ps).

## What was left to try after attempt 2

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
