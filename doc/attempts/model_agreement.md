# Attempts on the model's agreement with the transistors

The row compares the loop's response to a 100 ps reference step, transistors against the model, each
from its own settled offset, and allows 20 % of the step as the largest difference over 4 us. The
transistor side is bench loop's settling run: PFD, pump, filter, bias, reference buffer and refdiv2 on
transistors, the oscillator and dividers as a phase-domain block fitted at the corner. The model is
model/pllmodel.py on the same corner's pump, filter, PFD and band.

The model's response is smooth and returns to its offset within 0.4 ps. The transistor response has the
same shape for the first 0.3 us; the difference lies in where the transistor loop settles afterwards.

## Attempt 1: a step run of its own, charge tolerance 1e-17, 100 ps steps

The settling run closed by pll_ctrl, and beside it a step run started in lock with the step at 1.8 us,
both with chgtol 1e-17 and a 100 ps step limit, the numerics that made the PFD's and pump's charge per
cycle smooth in the design failures' R-8 sweep. At tt the two runs took 1509 and 1574 s of wall time on a
shared machine, and the model's step run stopped advancing at 3.82 us, so no figure was printed. The
model's stall was later traced to a breakpoint of its edge ring landing within rounding of a pulse
corner and fixed (model/pllmodel.py, RING_SKEW).

## Attempt 2: the step inside the settling run, default numerics

After pll_ctrl has released the loop and it has settled, every reference edge comes 100 ps later, at
4.8 us, and the run goes on for 4 us. The default charge tolerance with a 50 ps step limit keeps the run
near 25 k points a microsecond. Bench loop (signoff sim, tt and sf):

| corner | offset before the step | response at its end | model_error_pct |
|---|---|---|---|
| tt | -18.34 ps | +18.72 ps | 21.81 |
| sf | +0.93 ps | +2.61 ps | 17.97 |

A pure phase step leaves vctrl where it was, so the loop must come back to the same offset. At tt it
settles 18.7 ps away, because with these numerics the charge per cycle is a ragged function of the
phase error with more than one zero crossing (design failures, bench loop, R-8). That offset alone is
most of the 21.8 %.

## Attempt 3: a step run of its own, charge tolerance 1e-17, 200 ps steps

The step run started in lock, with the step at 1.5 us, chgtol 1e-17 and a 200 ps step limit, which
stayed within 0.8 fC of the fine charge sweep with fb from an ideal source. With fb through div8's
output stage from the phase block's sine, the error at the PFD carried +-15 ps of edge-to-edge noise,
and after the step it settled 4 to 9 ps from its earlier offset: 27.4 % at tt (scratch run with bench
loop's decks, 1734 s of wall time on a loaded machine, 37.8 k points a microsecond).

## Where this stands

The difference comes from the transistor run's numerics, not from the loop. Numerics fine enough to make
the offset unique (2 ps steps or chgtol 1e-17 at 100 ps or less) cost three times the settling run or
more, at five corners, against a check that must stay near 200 core-minutes. The row stays on the
pending list with attempt 2 in CI.

Clean-clone CI run of 0e59822, attempt 2's bench with the settling run's 50 ps bound held only around
the PFD's edges (model/stepcap.va): 20.97 % at tt, 9.33 % at ss, 12.82 % at ff, 10.19 % at sf and
12.83 % at fs. At tt the loop's offset was -17.23 ps before the step, and 4 us after it the error
sat 17.65 ps from that offset; at the other corners it ended 1.75 to 5.65 ps from its offset
(step_end_ps of bench loop: ss 2.16, ff -5.65, sf 2.20, fs 1.75 ps). The row is met at four corners and missed at tt.
