# Attempts on the loop bandwidth budget (Kvco and Icp*R)

The loop bandwidth goes as Icp*R*Kvco, and the row allows 1.5 to 2.5 MHz in every band that can hold
5 GHz at every corner (design review, finding DR-4). The plan splits that into Kvco 175-225 MHz/V at the
5 GHz point of every such band and Icp*R within +-5 % of tt. Each attempt below says what was changed and
what the benches printed.

## How the varactor sets Kvco

Every varactor unit has source, drain and body on vctrl, so its large-signal C against Vbias - vctrl is
a V: accumulation below about -0.1 V, inversion above about +0.1 V, flat beyond about +-1.2 V. A bias
level Vb therefore adds positive Kvco while vctrl is 0.1-1.1 V under Vb and negative Kvco above Vb. At
vctrl 1.25 V only levels above about 1.35 V help, and the highest level we have is vdd, which is 1.71 V
at ss, sf and fs.

We measured one unit (w=6 l=0.5 with its MIM and bias resistor) in scratch transients with a 5 GHz
sine of 0.35 to 0.95 V on the tank side, at each corner, as C against Vgs. Kvco at the 5 GHz point then
follows from the sum of the unit slopes over the tank's 2.07 pF a side. With each corner's tank swing
and a small shift of the curve fitted to one bench run, this model reproduced the bench within 1-3 %.

The curve's shape moves between corners with the swing (about 0.6 V a side at ss, 0.8 V at ff), the
temperature and the thresholds, and the levels move with vdd. A minimax fit over all five corners,
with any non-negative unit count at any level from 0 to vdd in steps of 0.025 vdd, reaches only about
+-21 % (158 to 242 MHz/V), and more levels are part of that search. Levels fixed in volts instead of
fractions of vdd did not lower that bound either. A unit with a coupling MIM near its own C (scanned
at ff only) keeps less of the swing on its gate but showed the same relative change of its curve with
swing, at a third of the slope, so it was not pursued. In the model, then, 175-225 MHz/V is out of
reach with this varactor arrangement. The attempts aim at the plan's fallback of about 150-250 MHz/V.

## Baseline: levels 0.5, 0.583, 0.667 vdd and vdd (8, 2, 1 and 16 units a side)

Bench osc (signoff sim, one corner each; ss from a scratch copy of the same deck), Kvco at each band's
5 GHz point:

| corner | Kvco (MHz/V) at vctrl (V) | range |
|---|---|---|
| tt | 182.8 at 0.54, 215.2 at 0.82, 171.9 at 1.10 | 172-215 |
| ss | 209.8 at 0.52, 229.4 at 0.82, 176.9 at 1.13 | 177-229 |
| ff | 176.1 at 0.70, 197.3 at 0.95, 118.5 at 1.24 | 118-197 |
| sf | 206.7 at 0.56, 244.1 at 0.82, 128.9 at 1.13 | 129-244 |
| fs | 191.1 at 0.45, 216.3 at 0.71, 208.5 at 0.95, 115.3 at 1.27 | 115-216 |

The low points sit near 1.1-1.3 V, where the three low levels give negative slope and only the vdd
level gives positive slope.

## Attempt 1: levels 0.375, 0.425, 0.85 vdd and vdd (7, 7, 2 and 24 units), fixed MIM 7.9 um

The low levels moved down, so their negative slope starts later, and the vdd level grew. The fixed
MIM across the tank shrank by the varactor's added 220 fF a side, which keeps the bands in place.

Scratch runs of bench osc's deck on one band a corner (the band with its 5 GHz point mid-range),
vctrl 0.4 to 1.3 V in 0.1 V steps, secant Kvco scaled to 5 GHz, at the secant centres 0.45 to 1.25 V:

| corner | Kvco (MHz/V), 0.45 ... 1.25 V | range |
|---|---|---|
| tt | 200 193 192 199 211 215 210 195 173 | 173-215 |
| ss | 240 233 229 228 229 228 222 205 179 | 179-240 |
| ff | 164 157 163 185 209 211 197 180 157 | 157-211 |
| sf | 205 211 233 252 250 234 212 185 148 | 148-252 |
| fs | 226 225 227 229 228 221 207 183 153 | 153-229 |

## Attempt 2: levels 0.325, 0.375, 0.825 vdd and vdd (11, 5, 5 and 25 units), fixed MIM 6.25 um

The model was refitted to attempt 1's runs (nine points a corner instead of three) and the minimax fit
run again. The varactor adds 320 fF a side against the baseline, and the fixed MIM gives it back.

| corner | Kvco (MHz/V), 0.45 ... 1.25 V | range |
|---|---|---|
| tt | 200 183 172 176 193 211 216 207 184 | 172-216 |
| ff | 165 151 149 167 191 200 198 188 170 | 149-200 |
| sf | 207 201 214 235 243 239 224 195 153 | 153-243 |
| fs | 233 223 216 213 215 215 208 188 157 | 157-233 |

Bench osc with these netlists and the bias cell below (signoff sim, one corner each, 2026-12-22):

| corner | Kvco (MHz/V) at vctrl (V) | fmin (GHz) | fmax (GHz) | overlap | stress | amplitude |
|---|---|---|---|---|---|---|
| tt | 198.0 at 0.46, 177.8 at 0.77, 219.5 at 1.05 | 4.505 | 5.504 | 65.3 % | 2.051 V | 1.120 V |
| ss | 234.6 at 0.51, 206.2 at 0.82, 227.3 at 1.12 | 4.314 | 5.404 | 63.2 % | 1.856 V | 0.771 V |
| ff | 155.5 at 0.63, 201.4 at 0.90, 188.0 at 1.15 | 4.665 | 5.595 | 67.6 % | 2.248 V | 1.462 V |
| sf | 205.2 at 0.50, 238.9 at 0.78, 234.4 at 1.04 | 4.516 | 5.612 | 67.7 % | 1.980 V | 1.161 V |
| fs | 219.2 at 0.60, 212.1 at 0.84, 207.9 at 1.09 | 4.502 | 5.450 | 70.3 % | 1.923 V | 1.029 V |

Kvco now reads 155-239 MHz/V over the five corners against 115-244 before, inside the fallback of
150-250 MHz/V but not inside 175-225 (ff at 0.63 V, ss at 0.51 and 1.12 V and sf at 0.78 and
1.04 V are outside). The
one-band sweeps show that the benches' three points do not catch every extreme: fs reads 157 MHz/V at
1.25 V, ff 149 at 0.65 V. The range, overlap and amplitude rows hold at every corner, the band steps stay
monotonic, and the stress row's worst (ff) fell from 2.267 to 2.248 V. At sf the stress rose from 1.977
to 1.980 V, over the stretch limit of 1.98 V, from the vdd level's gate. A scratch run of the lowest band
at 0.4 V gave 1.980 V with either varactor and the new bias cell, so the rise comes from the bias cell's
0.8 % more tail current at sf, not from the varactor.

Bench spe measures the gain at its own points. At fs it read 251.9, 184.2 and 209.0 MHz/V at vctrl 0.4,
0.85 and 1.3 V with these netlists (signoff sim), against 224.1, 213.9 and 134.3 MHz/V with the baseline
varactor and bias cell (a scratch copy of the same deck).

## Icp*R: the bias cell

Iref = 1.5 Vgs(MN1)/R1 + n Ut ln(8)/R2 on the filter's poly, so Icp*R keeps only the spread of V. Bench
pump printed 2.147 V at tt, -6.2 % at sf and +4.9 % at fs. Scratch operating points of bias and pump
split that up. The V part moved -3.1 % at sf and +3.4 % at fs, because the nfet threshold sits in
Vgs(MN1) (the kit's sf corner has the faster nfet). The 1.5x lvt copy of I1 into the sum moved -1.7 %
and +1.8 %, because the diode's Vsd runs from 0.9 V (sf) to 0.38 V (fs) against about 1 V at the copy.
The iref sink lost 1.7 % at sf, where the pump holds its drain at 0.21 V.

| change | tt (V) | ss | ff | sf | fs |
|---|---|---|---|---|---|
| baseline | 2.146 | +0.8 % | +0.3 % | -6.2 % | +4.9 % |
| pb1 mirrors w=20 l=4, pb2 mirrors w=20 l=2 (same W/L) | 2.126 | +0.8 % | +0.3 % | -5.5 % | +4.3 % |
| and R1 l=191, R2 l=60 (flat in temperature at tt) | 2.120 | 0.0 % | +0.7 % | -5.0 % | +3.5 % |
| R1 l=175, R2 l=98 instead (put back) | 2.140 | -2.4 % | +2.1 % | -3.8 % | +1.4 % |

The last row meets the five corners only by tilting V in temperature: sf at 125 C read -7.8 % and fs at
-40 C +5.1 % (tt at -40 and 125 C: +2.0 and -2.7 %), so it was put back. With the second row, tt at
-40 and 125 C read +0.4 and -0.2 %, and sf read -5.0 % at -40, 27 and 125 C. A wider or longer sink
(up to w=400 l=8, w=160 l=16), or a sink diode whose drain sits lower (resistor from gate to drain),
moved its error by no more than 0.3 % between sf and fs, since the sink's current still rises about
8 %/V with drain voltage above its knee.

Bench pump with the second row (signoff sim, one corner each):

| corner | icp_r_v | against tt | mismatch | tail (65 units) |
|---|---|---|---|---|
| tt | 2.1211 V | | 0.48 % | 6.735 mA |
| ss | 2.1218 V | +0.03 % | 1.04 % | 5.584 mA |
| ff | 2.1356 V | +0.68 % | 0.31 % | 8.188 mA |
| sf | 2.0152 V | -4.99 % | 0.55 % | 6.706 mA |
| fs | 2.1973 V | +3.59 % | 1.01 % | 6.512 mA |

sf sits at the edge of +-5 %. Its remaining error is the nfet threshold in V (about -3 %) and the sink's
knee at 0.21 V (about -1.7 %). Longer pb1 mirrors still (w=40 l=8) gained only 0.4 %. The bias cell
starts from en at every corner within about 110 ns (scratch transients of bias and pump, vbn to 0.85 V).

## Where this leaves the bandwidth

Kvco times Icp*R (each corner's Icp*R against tt) spans 157 MHz/V (ff) to 235 MHz/V (ss) at the benches'
points, so fc moves by about -22 % to +17 % around its value at 200 MHz/V. With the plan's 2 MHz there,
that is about 1.57 to 2.35 MHz. The model's bandwidth row will judge it. What could close the rest is
a bias level above vdd (ruled out by the gate stress) or a pump current set by the logic for each band.

## Attempt 3: gate bias resistors for a fast gate

Each gate node is held at its level by a bias resistor and coupled to the tank by its MIM, so a step
of vctrl first moves the gate by the varactor's share of that divider, and the gate then returns to
its level with the time constant of the resistor and the node's capacitance. With the 100 kohm
resistors that time constant was hundreds of nanoseconds, so the oscillator's gain at the loop's
2 MHz was its immediate value and not the static one that the tuning curves and the model use.

We measured it in scratch transients of the oscillator as bench osc builds it (tt, band 6, vctrl
0.85 V, a 20 mV step of vctrl in 100 ps), with the frequency read from the tank's zero crossings.
The step run was compared with an identical run without the step, or fitted as a single exponential
on top of a constant frequency.

| gate bias resistors | immediate step | settled step | immediate / settled | time constant | amplitude |
|---|---|---|---|---|---|
| 100 kohm xhigh_po on every level | about 3.0 MHz | 3.25 MHz (fit) | 0.92 | about 340 ns | 1.37 V |
| 3.6, 7.9, 7.9, 1.6 kohm high_po | 2.24 MHz | 3.08 MHz | 0.73 | 2.9 ns | 1.22 V |
| 5.4, 11.9, 11.9, 2.5 kohm high_po (kept) | 2.46 MHz | 3.14 MHz | 0.78 | 4.4 ns | 1.26 V |

The first row comes from 250 ns runs with the step at 10 ns. Its fit is dominated by the vdd level
(3.16 pF of MIM on 100 kohm) and is only as good as the 240 ns after the step allow, since the
frequency was still rising by 0.004 MHz every 10 ns at the end. The other rows come from 70 ns runs
with the step at 30 ns. A pole-zero pair with a ratio of 0.92 at 340 ns costs about 8 % of the gain
and 1.1 degrees at 2 MHz. With 4.4 ns and a ratio of 0.78, the pole sits at 36 MHz and the gain at
2 MHz is within 0.1 % of the static one, with 0.7 degrees of phase lost.

The resistors were first sized for 6 ns on the estimated gate capacitance, which measured 2.9 ns and
cost 11 % of the amplitude. They were then made 1.5 times longer, which measured 4.4 ns and costs
about 8 %. The divider ladder for the levels was made five times wider (18 kohm, 100 uA), because a
level's own noise now reaches the gates up to the pole and no longer through the old 1 MHz filter.

Bench osc (signoff sim, --samples 0, one corner each, 2026-12-22) with the kept resistors, against
the same bench in attempt 2:

| corner | Kvco (MHz/V) at vctrl (V) | fmin (GHz) | fmax (GHz) | overlap | stress | amplitude |
|---|---|---|---|---|---|---|
| tt | 203.9 at 0.40, 151.4 at 0.72, 224.1 at 1.04, 219.1 at 1.29 | 4.508 | 5.520 | 64.3 % | 2.004 V | 1.043 V |
| ss | 239.3 at 0.49, 197.8 at 0.80, 236.2 at 1.12 | 4.312 | 5.415 | 62.8 % | 1.819 V | 0.720 V |
| ff | 152.6 at 0.54, 165.2 at 0.87, 205.7 at 1.13 | 4.676 | 5.612 | 66.3 % | 2.186 V | 1.361 V |
| sf | 205.1 at 0.44, 211.1 at 0.76, 256.9 at 1.02, 195.5 at 1.28 | 4.521 | 5.636 | 67.5 % | 1.931 V | 1.081 V |
| fs | 219.3 at 0.56, 202.6 at 0.82, 216.9 at 1.07 | 4.502 | 5.465 | 69.8 % | 1.882 V | 0.958 V |

The range and overlap rows hold at every corner. Stress fell at every corner (ff from 2.248 to
2.186 V, sf from 1.980 to 1.931 V, tt from 2.051 to 2.004 V), since the swing is smaller. The amplitude
fell by 6-9 %, and at ss it is 0.720 V against the plan's 0.8 V (0.771 V before).

Kvco now spans 151-257 MHz/V over the five corners, against 155-239 before. The old netlists rerun at tt
on the same day read the same as attempt 2 (198.0, 177.8 and 219.5 MHz/V). Band 6 at tt moved up by
about 10 MHz at both ends, its 5 GHz point moved from 0.77 to 0.72 V, and the dip near 0.65 V (172 MHz/V
in attempt 2's sweep) deepened to 151 MHz/V. Two things changed for the bench and we did not separate them: the smaller swing reshapes
each level's C-V curve, and the gates now settle to their levels within the bench's 4.3 ns runs,
where before they kept the charge of the operating point. The unit counts were fitted under the old
conditions, so the minimax fit has to be repeated with C-V runs at the new swing before the spread can
come back inside the fallback of 150-250 MHz/V.

Bench model at tt (signoff sim, 2026-12-22) with these resistors read a loop bandwidth of 1.71, 1.96
and 2.60 MHz in bands 6, 7 and 8, so the row misses in band 8. That band did not hold 5 GHz at tt
before (4.994 GHz at 1.3 V) and now holds it at 1.29 V, where the model's Kvco is 274 MHz/V. Phase
margin read 57.9 degrees at worst, and the jitter 271 fs (pump 143, bias 211, filter 69, oscillator
59, dividers and PFD 16 fs).

The fast-gate resistors were put back, and the varactor stays at attempt 2 (100 kohm gate resistors).
With them band 8 joins the bands that hold 5 GHz at tt and misses the bandwidth row, and the amplitude
at ss falls further under the plan's 0.8 V. With the slow gates the oscillator's gain at 2 MHz is about
92 % of its static value with 1.1 degrees of phase lost (the step run above), which neither the model
nor the settling run includes. On the model's figures of attempt 2 (bench model, 1.80 to 2.23 MHz over
the five corners) that gives at least about 1.66 MHz and at least about 56.5 degrees, still inside both
rows. Fast gates come back together with a refit of the unit counts at the new swing and a capbank step
that moves the bands down by about 8 MHz.

## The phase detector's gain (design review R-17)

Bench model now measures the gain the loop sees (model/measure.py, measure_gain_level): pfd and the
pump's extraction with the bias cell, ref and fb from 30 ps source edges through 50 ohm and bench
spe's drivers, vctrl held at 0.4, 0.85 and 1.3 V, fb's skew behind ref at the PFD stepped from -30 to
+30 ps in 5 ps steps (six cycles at the first skew and three at each further one in these runs), and the charge of each
skew's last cycle. A quadratic through the points within 20 ps of the zero crossing gives the lock skew
and the slope there. The open loop, the closed form, the lock and cold-start runs (pllcore scales both
sources by the gain over the DC current, a parabola in vctrl through the three levels) and the noise
budget take that gain; bench loop's model step measures it at the run's lock point.

The gain over the DC current (bench model, signoff sim at each corner, 2026-12-24):

| corner | 0.4 V | 0.85 V | 1.3 V | lock skew at 0.4 / 0.85 / 1.3 V |
|---|---|---|---|---|
| tt | 228.3 uA, 1.169 | 226.6 uA, 1.161 | 217.6 uA, 1.115 | +6.8 / +2.5 / -5.7 ps |
| ss | 187.9 uA, 1.145 | 188.2 uA, 1.147 | 185.1 uA, 1.128 | +2.6 / -4.0 / -5.6 ps |
| ff | 269.1 uA, 1.151 | 266.4 uA, 1.139 | 259.2 uA, 1.108 | +4.5 / -0.9 / -7.4 ps |
| sf | 218.7 uA, 1.145 | 218.7 uA, 1.145 | 221.1 uA, 1.157 | +4.7 / +4.4 / +12.6 ps |
| fs | 221.4 uA, 1.160 | 220.4 uA, 1.155 | 218.4 uA, 1.145 | +2.2 / -8.3 / -5.5 ps |

The last two cycles of each skew differ by at most 0.06 ps of skew's worth of charge (pd_settle_*_ps).
After the CI run of 3ae0b5a, which took 148 core-minutes (doc/attempts/ci_budget.md), the runs were cut
to five cycles at the first skew and two at each further one: in the runs with three, a cycle's charge
lay 0.02 to 0.05 fC from settled right after a 5 ps step and about 0.002 fC (0.01 ps) in the next. Bench
model at tt with two (signoff sim, 2026-12-24) read 228.25, 226.63 and 217.58 uA, the same to 0.01 uA,
with the last two cycles 0.16 to 0.18 ps apart, the first of them the cycle right after the step.
`make model-tight` (bench model at tt with the gain's step bound at 2 ps in place of 4 ps, two cycles a
skew, 2026-12-24) read 228.72, 226.87 and 216.80 uA: the gain moved by 0.21, 0.11 and 0.36 %.

The judgement on the filter as it was (R 10.7 kohm, C1 30 pF, C2 2.0 pF; bench model with the gain,
signoff sim at tt and fs, 2026-12-24, grid then -35 to +35 ps): tt 2.058-2.212 MHz and 59.14 degrees at
worst; fs 2.241-2.523 MHz, so **loop_bandwidth missed at fs in band 5** (2.523 MHz against 2.5), 57.84
degrees. Against the CI run of 4b518fe, which took the DC current, tt's widest band rose from 1.961 to
2.212 MHz and fs's from 2.215 to 2.523 MHz. The other corners were not run on that filter; scaled by
their measured gains, ss and sf would have reached about 2.46 and 2.53 MHz.

## Attempt 4: the filter scaled for the measured gain

The loop's gain is about 1.15 times what the filter was sized for, so R goes down by 0.9 and both
capacitors up by 1/0.9 (blocks/lf.spice: R 9.6 kohm, l = 58.2 um in place of 64.7 um; C1 33 pF, 22
units; C2 2.2 pF, two units of 25 x 22 um). The zero R*C1 and the pole stay where they were, the
unity-gain frequency falls by 0.9, and C1/C2 stays 15, so the phase margin is that of the plan. The
capacitors cost 3.2 pF of MIM, about 1,600 um2 more drawn. Bench pump's Icp*R probe follows the new R
(w=1, l=28.8 um).

Bench model, signoff sim at each corner on 2026-12-24 (same code as the table above):

| corner | bandwidth, every band that holds 5 GHz | worst phase margin | lock time | jitter |
|---|---|---|---|---|
| tt | 1.877-2.018 MHz | 59.53 deg | 1.045 us | 0.2441 ps |
| ss | 2.073-2.216 MHz | 57.34 deg | 1.346 us | 0.2462 ps |
| ff | 1.834-1.959 MHz | 57.96 deg | 0.789 us | 0.2061 ps |
| sf | 1.969-2.265 MHz | 59.13 deg | 1.058 us | 0.2224 ps |
| fs | 2.045-2.304 MHz | 58.70 deg | 1.115 us | 0.2263 ps |

Every loop row is met at every corner, with 0.20 MHz left under the bandwidth's 2.5 MHz (fs) and 0.33
MHz over its 1.5 MHz (ff); the figures CI judges are in the README's results table.

Bench loop at tt (signoff sim, 2026-12-24) on the same code measured the gain at its lock point
(0.761 V: 225.5 uA, 1.155 times the DC current) and read model_agreement 6.68 % against 3.35 % in the
CI run of 4b518fe. The model now runs ahead of the transistors in the first 100 ns after the 100 ps
step (59.4 against 65.2 ps left at 50 ns, 22.4 against 28.6 ps at 100 ns; the largest difference is
6.7 ps at 79 ns) and agrees within 1 ps from 0.2 us on. The gain is a small-signal figure: a wider
scratch sweep of the same deck at tt and 0.85 V, skews -110 to +110 ps, read 221 uA per ps between -5
and +5 ps, 235 uA between +10 and +20 ps, 210 uA between -40 and -30 ps, and 199 to 207 uA between 90
and 110 ps either side, so at the start of the step the transistors deliver about the DC current while
the model delivers 1.155 times it. The row holds with room (20 %); the model's pump keeps one gain per
vctrl, and a charge that saturates with skew is not modelled.
