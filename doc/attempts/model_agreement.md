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

## Attempt 2 in CI

Clean-clone CI run of 0e59822, attempt 2's bench with the settling run's 50 ps bound held only around
the PFD's edges (model/stepcap.va): 20.97 % at tt, 9.33 % at ss, 12.82 % at ff, 10.19 % at sf and
12.83 % at fs. At tt the loop's offset was -17.23 ps before the step, and 4 us after it the error
sat 17.65 ps from that offset; at the other corners it ended 1.75 to 5.65 ps from its offset
(step_end_ps of bench loop: ss 2.16, ff -5.65, sf 2.20, fs 1.75 ps). The row was met at four corners
and missed at tt.

## Attempt 4: the step bound placed where the drivers, the PFD and the pump switch

We measured the charge the pump puts into vctrl in one reference cycle against the phase error at the
PFD, with vctrl held at 0.83 V: the settling run's PFD, pump, bias, reference buffer and refdiv2 at tt,
fb from the phase block through div8's output stage, the PFD released after two cycles and the ninth
cycle read. A run with a 2 ps step everywhere, chgtol 1e-18 and reltol 1e-4 is the reference. The loop
settles where the charge crosses zero, so each bound is judged by the phase error of that zero and by
the slope of the charge curve there (about 0.2 fC/ps, so 0.2 fC is 1 ps).

What the sweeps showed:

- The pump's current has a tail of about 1.5 ns after its pulses (with the pump as it was, -25 uA
  0.5 ns after them, then +4 uA while its cascode nodes recover). A 3 ps bound that stopped 0.5 ns after
  the later edge left the charge 0.2 to 1.2 fC off; held to 2 ns after it, the same 3 ps bound was within
  0.02 fC. A 100 ps bound on the tail from 0.6 to 1.8 ns after the edge is enough, and 1.5 ns is not
  (0.9 ps off).
- A tighter chgtol alone (1e-15 or 1e-16 under a 1 ns bound) put fb's edge hundreds of ps off, because
  nothing in the drivers' switching sets a breakpoint.
- fb left the phase block as a sine, whose slow crossing kept the first inverter of div8's stage
  switching for about 300 ps before each edge, all of it under the fine bound. The block now puts out a
  45 ps edge (the tanh of 50 times the sine) that the bound covers from 30 ps before it.
- With the pump and PFD as they were, a 15 ps fine bound moved the zero by 1.2 ps and a 20 ps bound by
  3.8 ps. A 10 ps bound was within 0.1 ps.
- With the PFD's input squaring stages and the pump's new output stage, 10 ps through the drivers put fb
  at the PFD 1.0 ps late (edge times by cubic interpolation of the run's points: 99.29 against 98.26 ps
  into the cycle), so each source edge gets its own finest bound through its driver chain.

With the PFD and pump of the current tree (scratch sweeps at tt):

| bound | zero of the charge curve | slope | points (reference = 100) |
|---|---|---|---|
| reference: 2 ps everywhere, chgtol 1e-18, reltol 1e-4 | -0.79 ps | 0.207 fC/ps | 100 |
| 5 ps through each driver chain, 10 ps to 0.6 ns after the later source edge, 100 ps to 1.8 ns (bench loop) | -0.81 ps | 0.197 fC/ps | 4.2 |
| the same halved, chgtol 1e-15 (bench loop's tight run) | -0.80 ps | 0.207 fC/ps | 7.6 |
| 10 ps through the drivers too | -0.18 ps | 0.201 fC/ps | 3.3 |
| 10 ps through the drivers, halved, chgtol 1e-15 | -1.07 ps | 0.203 fC/ps | 5.9 |
| 5 ps throughout the fine span | -1.48 ps | 0.209 fC/ps | 5.1 |

The chosen bound is model/stepcap.va's: the finest step (5 ps) from 30 ps before each source edge to
150 ps (ref) and 350 ps (fb) after it, 10 ps from 30 ps before the earlier edge to 0.6 ns after the
later, 100 ps on to 1.8 ns, and 1 ns elsewhere and while pll_ctrl holds the PFD. Its slope is 5 % below
the reference's, which shows in the step response's overshoot (attempt 5).

## Attempt 5: bench loop on those numerics, and its tight run

`LEITCLOCK_NUMERICS=tight` halves the three bounds of the settling run, takes chgtol from 1e-14 to
1e-15 C and halves the model's edge ring (1 ps) and step bound (50 ps). The commands:

    signoff sim signoff/pll.toml loop --corner tt --out build/h1/loop_n3 -j 1
    LEITCLOCK_NUMERICS=tight signoff sim signoff/pll.toml loop --corner tt --out build/h1/loop_t3 -j 1

Each response is now taken from the mean error over the last 0.5 us before its step. The lock test's
microsecond still held the end of the lock transient at tt (a mean of -8.7 ps from 0.8 to 1.2 us after
the release, -1.9 ps to 1.6 us and -0.1 ps to 2.0 us), so the transistor response started from an offset 2 ps off and ended
2.4 ps from it (first run of these numerics, before the finest bound: 3.25 % with the microsecond,
2.33 % with 0.5 us, same run). The settled_offset row keeps the lock test's microsecond.

| figure at tt | bound as above | tight | moved by |
|---|---|---|---|
| settled_offset_ps | -1.85 | -2.06 | 0.21 ps |
| step_offset_ps (0.5 us before the step) | -0.29 | -0.97 | 0.68 ps |
| step_peak_ps | -99.7 | -99.8 | 0.1 ps |
| step_end_ps | 0.21 | 0.27 | 0.06 ps |
| model_error_pct | 1.89 | 1.30 | 0.59 ps of the 100 ps step |
| largest difference of the transistor responses | | | 1.41 ps, 0.42 us after the step |
| largest difference of the model's responses | | | 0.71 ps |
| settle_points | 220825 | 383773 | |

Every printed phase figure moves by less than 1 ps. The transistor response curve moves by up to 1.4 ps
in its overshoot (0.24 to 0.72 us after the step, where the error reads +17 ps), which is the 5 % lower
charge slope of the chosen bound. Halving the fine bound alone (5 ps throughout) brings the slope
within 1 % but moves the zero by 0.7 ps and costs a fifth more time points; it has not been run in
bench loop.

The same bound with the PFD and pump as they were before the input squaring stages and the new output
stage, 10 ps through the drivers and a 4.8 us step: model_error_pct 11.98 % against 12.05 % tight,
settled offset 3.23 against 3.62 ps, step end 0.15 against -0.06 ps (tt, scratch runs loop_n1 and
loop_t1). The numerics alone took tt from 20.97 % to 12 %.

## Where this stands

Bench loop at every corner, on the tree as it stood (signoff sim of bench loop, one corner a run):

| corner | settled_offset_ps | step_offset_ps | step_end_ps | model_error_pct | settle_lock_us | settle_points |
|---|---|---|---|---|---|---|
| tt | -1.85 | -0.29 | 0.21 | 1.89 | 0.806 | 220825 |
| ss | -3.43 | -2.39 | 0.45 | 3.55 | 0.512 | 225079 |
| fs | -3.34 | -3.31 | -0.03 | 2.27 | 0.185 | 222156 |
| sf | -8.17 | -7.17 | 2.33 | 8.76 | 0.620 | 232913 |

tt, ss and fs are the last runs on the tree as it stood (`signoff sim signoff/pll.toml loop --corner C
--out build/h1/fin_C -j 1`); sf is the run before it (build/h1/loop_sf3), whose tt, ss and fs figures
the last runs repeated to the digit. The row is met at all four. At sf the loop settles 2.3 ps away from
where it sat before the step (-9.2 ps in the 0.4 us before it, -6.85 ps from 1 us after it), which is
most of its 8.76 %. The ff run did not finish within the bench's 60 minutes: the ten-cycle run's operating point fails
there (gmin and source stepping), and ngspice's transient operating point had not ended after 38 CPU
minutes, so the model's step never ran. Its settling run had finished: read from its settle.txt,
locked 0.50 us after the release, settled offset 1.65 ps, step end -0.13 ps; model_error_pct at ff
is not measured.

## On the drawn pump

Once the pump got its layout key, bench loop simulated its extraction (signoff sim of bench loop at tt,
ss, sf and fs on 052d7ff, in one run with -j 4; the ten-cycle run at ff with gmin 1e-11 then left its
operating point):

| corner | model_error_pct | settled_offset_ps | locked | power |
|---|---|---|---|---|
| tt | 47.98 | -5.97 | 1 | 26.89 mW |
| ss | 47.21 | 15.2 | 1 | |
| sf | 45.76 | -84.92 | 1 | |
| fs | 41.55 | 19.74 | 1 | |

At tt the transistor loop read +20.5 ps 0.1 us after the step where the model read -24.7 ps (the
schematic's transistor loop read -24.6 ps there), so the drawn pump corrects about three times as fast.
Its DC currents agree with the schematic's (bench pump on the extraction, 0.28 % mismatch at tt as
on the schematic). The difference is in the pump's switching charge: each switch of the drawn pump is
one wide finger, in another model bin than the schematic's narrow units, and the extraction adds the
wiring. This is not a numerics floor (the same numerics agree within 2 % on the schematic); it is
the next thing to find, so the row stays open.

## Attempt 6: the drawn pump's switch drivers and gate nets

The drawn pump's charge a cycle against skew was the cause. A scratch deck of pfd, cp and bias with vctrl held at
0.85 V, ideal 30 ps ref and fb edges, and the charge counted over one cycle at 2 ps steps with chgtol
1e-17, read 0.44 fC per ps of skew on the old extraction against 0.205 on the schematic. The switch
gate nets carried 35 to 38 fF of drawn wire and coupled to each other and to the bias nodes, and the
small local drivers gave them 250 to 500 ps edges; with the gate nets' capacitance taken out of the
extraction the schematic's slope came back. The drivers are now four times as wide and each gate trunk
keeps three pitches from every other trunk in the routing channels (doc/failures.md, the pump's
layout). The new extraction reads 0.222 fC/ps in the same deck.

Bench loop on the new extraction (`signoff sim signoff/pll.toml loop --corner C`, one corner a run,
with the new drivers and trunk spacing, before XMGdn was resized and with ngspice's chgtol of 1e-14):

| corner | model_error_pct | settled_offset_ps | step_offset_ps | step_end_ps | lock after release |
|---|---|---|---|---|---|
| tt | 4.70 | 7.97 | 9.02 | 3.48 | 0.787 µs |
| ss | 8.55 | 4.77 | 5.65 | 4.17 | 0.416 µs |
| ff | 3.75 | 9.59 | 9.57 | 0.43 | 0.461 µs |
| sf | 7.56 | 7.38 | 9.04 | 0.48 | 0.582 µs |
| fs | 3.13 | 4.80 | 4.80 | −0.09 | 0.172 µs |

The row is met at every corner. At ss and tt most of the figure is the 3.5 to 4.2 ps by which the
loop settles away from where it sat before the step.

Coarser numerics were tried for the run time: bounds of 10, 20 and 200 ps in place of 5, 10 and
100 ps moved the settled offset at tt from 7.97 to 10.35 ps and the step offset from 9.02 to 11.19 ps
for 13 % less wall time (the points fell by 28 %), so the bounds stay.

### With XMGdn resized and chgtol 1e-15

The down switch's turn-off driver was then sized to centre the static phase error (doc/attempts/
static_phase_error.md, attempt 4), and the settling run went to chgtol 1e-15, because at ngspice's
1e-14 the settled offset at tt sat 1.5 ps from a run with halved bounds and chgtol 1e-15 and moved
3.5 ps across the step. Bench loop on that tree (`signoff sim signoff/pll.toml loop -j 5`, before the
CI run in the README):

| corner | model_error_pct | settled_offset_ps | step_offset_ps | step_end_ps | lock after release | CPU |
|---|---|---|---|---|---|---|
| tt | 3.04 | 2.44 | 3.48 | -0.14 | 0.787 µs | 1334 s |
| ss | 4.69 | -3.98 | -3.11 | 0.55 | 0.480 µs | 1337 s |
| ff | 3.52 | -0.79 | -0.82 | -0.25 | 0.473 µs | 1524 s |
| sf | 4.03 | 3.43 | 4.27 | -0.23 | 0.646 µs | 1568 s |
| fs | 4.20 | -7.93 | -7.92 | 0.19 | 0.173 µs | 1274 s |

The command of `make loop-tight` on the same tree (bounds halved, chgtol 3e-16) at tt: settled offset 2.01 ps, step
offset 3.12 ps, step end -0.03 ps, model_error_pct 2.87 %, so every phase figure moved by under
0.5 ps. A tight run at chgtol 1e-16 stopped: d_cosim fell behind ngspice's time.
