# Design failures

Each failure met while designing, with its cause and fix. The block or run named is where it was seen.

## Closing the loop, one block at a time

The loop was first closed on ideal blocks at the typical corner (benches/loop_ideal.sp: XSPICE PFD,
ideal pump, the plan's filter, a linear phase-domain oscillator with dividers): locked 1 us after a 100 ps
start, settled offset -12 ps (model/phase.py on its output). Then the settling run of bench loop
(model/loop.py, osc fitted at tt) swapped one block at a time for its transistors, with the others as
the ideal stand-ins of model/ideal_blocks.spice (LEITCLOCK_IDEAL), on the block netlists of 19:35:

| transistors | locked | lock time after release | settled offset |
|---|---|---|---|
| none (pfd, cp, lf, bias ideal) | 1 | 0.81 us | -9.4 ps |
| pfd | 1 | 0.74 us | -3.2 ps |
| pfd, cp | 1 | 0.73 us | +17.0 ps |
| pfd, cp, lf | 1 | 0.73 us | +17.0 ps |
| pfd, cp, lf, bias | 1 | 0.72 us | +17.0 ps |

No swap broke lock. The transistor pump moved the settled offset by about 20 ps; bench spe looks at its
cause. The ten transistor cycles (oscillator and dividers on transistors too) then counted 32 in every
feedback period and corrected in the right sense (bench loop at tt).

## Bench loop (model/loop.py) and the ideal loop

- **Ideal loop: vctrl never moved (benches/loop_ideal.sp, first run).** Cause: the XSPICE pull-up was
  written with its output on a stray node, so the flip-flops' D input was undriven. Fix: D from the
  pull-up's output node; the loop then locked in 1 us.
- **Oscillator fit: "no such vector" in meas (bench loop at tt).** Cause: meas does not take v(a,b).
  Fix: a difference vector made with let.
- **Settling run started 28 ps, not 100 ps, from ref (bench loop at tt).** Cause: before the release the
  phase-domain block ran at f(vpre), 0.7 MHz above 5.0 GHz, and its phase drifted. Fix: its excess phase
  is held until the first ref edge the PFD compares; the release is aligned to a ref edge.
- **Ten transistor cycles read sign_ok 0 at tt with vctrl rising 27 mV, ref ahead (bench loop at tt).**
  Cause: the script took the sign of fb - ref the wrong way round. Fix: ref ahead of fb is fb - ref > 0.
- **Ten transistor cycles at ff: vctrl ran to 2.7 V and the loop drew 20 mW (loop_sign 0, full run of
  the project).** Cause: the whole loop's operating point did not converge (source stepping met a
  singular matrix at the varactor's gate nodes), and ngspice's fallback transient operating point ignores
  .ic: the run started from a state that was not in lock, with the loop's bias not as in operation. Fix:
  100 Gohm from every node to ground in that deck (rshunt), and ideal switches that hold vctrl and the
  filter's C1 node at the fitted point until 2 ns before the PFD is let go: 33.9 mW, vctrl up 27 mV with
  ref ahead, sign_ok 1 at ff (signoff sim of bench loop at ff).
- **The settling run took 7.4 minutes a corner (bench loop at tt).** Cause: a 25 ps step limit over 5 us.
  Fix: 50 ps (the ref source's breakpoints refine its edges) and 3 us after the release: about 2 minutes.

## Oscillator

- **Lower bands would not start at ss (bench osc, first cut).** Cause: a 20 um pair at 3.25 mA a side left
  the tail at 0.44 V with too little gm. Fix: 60 um a side, and a smaller fixed MIM to hold the centre.
- **Kvco sagged at the top of the control range (bench osc and scratch C-V sweeps).** Cause: with the
  body on vctrl the varactor's C-V is a V (it accumulates at negative Vgs), so bias levels below about 1.3 V gave negative Kvco near 1.3 V. Fix:
  gate bias levels 0.9, 1.05, 1.2 V and vdd, weighted from a large-signal effective-capacitance sweep.
- **Range lost with junctions and the real loads (tuning ratio 1.216 to 1.18; margin 0.07 GHz over ss-ff;
  bench osc).**
  Cause: about 100 fF a side of div2cml and cmlbuf inputs and the drain junctions. Fix: larger bank units,
  smaller fixed MIM, wider switches: fmin 4.69 GHz at ff, fmax 5.31 GHz at ss.
- **Off bank switches saw 2.3-2.5 V drain-source (stretch stress row, bench osc).** Cause: the switch node was pulled
  to vdd, so its drain rode vdd plus the swing. Fix: pulled to 0.55 vdd from a divider in the bank; its
  junction stays reverse-biased. Open: the varactor's vdd-biased level now sets the stress (2.06 V tt).
- **Bench osc missed the lowest band.** Cause: too short a window for five periods below 4.6 GHz. Fix:
  4.3 ns runs.
- **Bench osc: meas would not take v(a,b), and results vanished with destroy all.** Fix: a difference
  vector, and each result stored before the plot is cleared.

## Divider chain

- **div2cml latches collapsed (tt, scratch run of div2cml alone).** Cause: with regular nfet_01v8 pairs
  the latch sources sat near 0.8 V, the body effect raised their threshold and the tails were starved;
  the outputs settled to a symmetric state and nothing divided. Fix: nfet_01v8_lvt latch and clock pairs,
  490 ohm loads, the clock pair's bias raised to 0.62 vdd.
- **No division from a symmetric start (simulation).** Cause: a perfectly balanced master-slave latch
  has a metastable DC solution that the transient keeps. Fix: benches set the master latch apart with .ic.
- **cml2cmos stuck at ss after the start.** Cause: forcing div2cml's outputs apart charged cml2cmos's
  coupling capacitors 0.3 V off, and its 95 kohm self-bias resistor held that for about nine cycles.
  Fix: 38 kohm self-bias resistor, and the .ic on the master latch only.
- **fb rose in 60 ps at ss once junction capacitance was simulated (limit of the plan 50 ps).** Cause: the
  last flip-flop's small output (n 0.5, p 1) drove a large first buffer inverter. Fix: four tapered
  inverters from q3: 36.9 ps at ss, 29.4 ps at tt (bench div).
- **cml2cmos duty about 60 % at ss (scratch).** Cause: only the first cycles after a start, while the
  coupling capacitors charge to the self-bias; a bench .ic on div2cml's slave outputs had left them 0.3 V
  off. Fix: the .ic on the master latch only; settled duty 50.6-51.9 % at ss, 49.7-53.1 % at every corner.
- **Bench div's sweep lost its variables and was voided by a failed measure.** Cause: vectors made in one
  transient's plot are not seen from the next; a point where the chain stopped dividing left a measure
  without edges. Fix: the sweep's variables live in the const plot, and fb edges are counted before they
  are measured.
- **fb slew measured on the wrong edge.** Cause: the 90 % crossing was found before the 10 % one. Fix: each
  edge's second crossing is searched after its first.
- **First fb period 33 to 34 input cycles (bench div).** Cause: the release of the .ic makes a first
  fb edge that is not a real count. Fix: the bench judges the period from the second fb edge on.

## Charge pump and bias

- **Parallel devices mismatched like one finger (bench pump, 20 samples).** Cause: the kit scales a
  device's mismatch by 1/sqrt(w*l*mult), and ngspice's m= does not set the kit's mult. Fix: every m=N
  device passes mult=N as well; this is a rule for every block.
- **Pump mismatch reached 10.6 % in the 20-sample run (sigma 2.7 %).** Cause: a 20 uA NMOS reference made
  each output a small-to-large mirror copy with its own offset. Fix: the NMOS reference runs at 200 uA,
  fed by a x10 PMOS copy the size of the up source.
- **Still 2.5 % (sigma 0.55 %) after that.** Cause: mirror area. Fix: mirror devices from w=10 l=1 to
  w=20 l=2 (four times the area): 1.53 % worst of 20 samples.
- **Error amplifier overshot 45 % on a 20 mV step (scratch step test).** Cause: 0.45 pF Miller capacitor too small. Fix: 1.6 pF;
  no overshoot at 0.35, 0.85 and 1.35 V.
- **Preset buffer read 0.38 V for psel 01 at fs (target 0.43 V; bench pump).** Cause: a narrow lvt load pushed the input
  pair's drain into triode. Fix: wider load (w=10) and a matching output device: 0.434 V.
- **Bias loops starved at 1.71 V, -40 C (scratch runs of the bias cell).** Cause: pfet_01v8 needs 1.1-1.25 V of Vsg there. Fix: lvt PMOS
  in the CTAT loop and lvt PMOS input pairs in both amplifiers.

- **Static phase error about 150 ps: the up pulse at lock reached only 0.6 V (bench spe).** Cause: the
  PMOS switches were four times the NMOS ones, so up/upb carried four times the gate load of dn/dnb.
  Fix: both switches w=1 x10 with w=0.5 charge-removal dummies; larger PFD output drivers.
- **The smaller PMOS switch ate the mirror's headroom (mismatch 1.4 % at ss and fs, leakage 23 nA at fs;
  bench pump).**
  Cause: its drop left the PMOS mirror 0.11 V. Fix: the PMOS reference's I*R from 9.5 to 13.5 kohm (0.27 V).
- **The bias cell's iref sink lost 2.3 % of Icp at sf (bench pump).** Cause: the larger I*R left its drain at 0.2 V.
  Fix: sink and its diode from w=10 l=4 to w=40 l=8.
- **Static phase error set by the NMOS mirror's I*R.** Cause: XRn sets where the down switch turns on, about
  -12 ps per um of its length; at l=11 the corners spread from -8 (sf) to +29 ps (fs). Fix: l=11.9 to
  centre the spread (bench spe). It left +52.9 ps at ss with vctrl at 1.3 V and 27.9 ps in one of ten
  samples at tt: see the next item and doc/attempts/static_phase_error.md.
- **Bench spe read an unsettled cycle and the wrong sign (bench spe at tt).** Cause: the second cycle was still moving by up
  to 75 fC; the charge into vctrl is +i(Vc). Fix: the seventh cycle, with a settling figure, and the sign.

- **Static phase error +52.9 ps at ss and +65 ps at fs with vctrl at 1.3 V (bench spe).** Cause: at 1.71 V the PMOS
  reference's 0.27 V drop across XRp left the up output cascode about 0.12 V, the edge of saturation at
  125 C, so each up pulse delivered too little charge. Fix: XRp l=34 (0.23 V): +16.9 ps ss, +25.7 ps fs;
  the NMOS mirror's XRn re-centred to l=11.7. Wider switches (w=2 x10) with it read -65.5 ps at ss and were
  put back. Open: 27.1 ps at sf and 28.0 ps at fs in the CI run (signoff/pending).
- **Bench spe took 9 minutes a run, then read half the charge when sped up.** Cause: the 5 GHz varactor
  drive forced 4 ps steps over the whole pump run; with a 50 ps step the default charge tolerance let the
  step control walk over the pump's edges (charge slope 102 uA instead of 204 uA). Fix: the varactor's
  large-signal run is a 4 ns transient of its own; the pump runs use chgtol=1e-17; 70 s a run, figures
  within 0.6 ps of the slow bench.

## Output buffer

- **Input offset sigma 4.9 mV with a w=24 l=0.15 pair (40 samples, tt).** Cause: besides threshold, the kit
  varies voff, oxide thickness and the load resistors. Fix: w=48 l=0.18 pair at 2 mA in stage 1: 2.4 mV.
- **Duty spread sigma 0.20 % from single 167 ohm loads (40 samples, ideal tank sine, scratch).** Cause: each poly resistor's head resistance,
  about 59 ohm with its own mismatch, dominated. Fix: two 334 ohm resistors in parallel: sigma 0.14 %.
- **Scratch runs with the bias cell stopped at ss on "Pclm is not positive".** Cause: the scratch start-up
  file lacked signoff's ng_nomodcheck; the bias cell's start-up pfet (w 0.42, l 20) falls in a model bin
  with a negative parameter at ss. Fix: scratch runs use signoff's start-up settings.
- **A wider second-stage pair made the spread worse (scratch mismatch runs).** Cause: at 5 GHz the second stage's offset counts
  against the first stage's output slope, and the wider pair slowed the first stage. Fix: kept w=30 l=0.15.

## PFD and loop filter

- **Reset pulse spread 1.75:1 from ss to ff with plain gate delays (321 ps at ss, 183 ps at ff; scratch).**
  Cause: slow devices at 125 C and 1.71 V against fast ones at -40 C and 1.89 V; a poly-MIM RC stage did
  not help, since both go high at ss and the poly's temperature coefficient is positive. Fix: the reset
  pull-down is starved by a (vdd - Vgs)/R current: 1.70:1 (156 ps ff, 265 ps ss); still over the plan's
  250 ps at ss and fs (open; see the README's open budget items).
- **PFD figures measured into an optimistic load.** Cause: 15 fF test loads hid the pump's switch gates
  (about 30 fF an output plus 10 fF of wire): the outputs were weak, the pulses did not reach the rail.
  Fix: scratch runs load the PFD with the pump's real switch gates; output drivers raised to p 4 / n 2 um.
- **Reset pulse 145-320 ps once junctions and the real load were in.** Cause: the gates outside the
  starved edge are slow when hot (ss, fs) while the starved edge is slowest at sf. Partly fixed: a starving
  bank biased near weak inversion from about 59 kohm of poly; 174 ps (ff) to 302 ps (ss). Open: over the
  plan's 250 ps at ss, sf and fs.
- **Slow reset loop (scratch PFD runs).** Cause: a NOR2 of series pfets took 61 ps and an undersized output inverter 68 ps.
  Fix: an and-or-invert reset gate on the output pairs' inverting nodes, with wider output devices.
- **Preset switch too weak (9.9 kohm at 1.25 V, sf; scratch).** Cause: the pfet's threshold near 1 V when cold.
  Fix: lvt devices; 1.4 kohm worst.
- **Preset settling through R alone too slow (370 ns time constant: 3 mV off after 2 us for 0.8 V;
  scratch).**
  Cause: C1 charges only through R. Fix: a second preset gate on the R-C1 node: 1 mV in 0.72 us at tt.

## Records from the block netlists

Scratch-run figures that the netlists carried in their headers until the review of the first loop
(finding R-6); each block file now opens with one line.

- **PFD reset pulse and up/dn skew over the corners (scratch runs into the pump's real switch gates
  plus 10 fF of wire, ref and fb aligned, 50 ps edges).** Pulse at vdd/2, up/dn: 221/238 ps tt,
  281/302 ss, 174/187 ff, 269/281 sf, 250/267 fs, so ss, sf and fs exceed the plan's 250 ps. Skew 0-7 ps
  on rising and 10-14 ps on falling edges against the plan's 3 ps. Cause: up drives PMOS switch gates
  and dn NMOS ones. The up/upb and dn/dnb crossings were 48-60 ps apart at sf; fix: a weak cross-coupled
  pair on each output pair (nfets at l=0.3), 0-24 ps apart at every corner. A starving device copying
  one w=1 finger at 23 uA spread a single gate 1.49:1 from ss to ff; the bank near weak inversion gave
  1.02:1. m=15 on XOrNs gave 294 ps at tt with smaller flop devices, so m=18 with XN1 and XP3 widened.
  Open: pulse width and skew (README, open budget items).
- **Loop filter and preset switch (scratch runs of lf with the bias cell's vpre buffer).** R trimmed to
  l=64.7 um for 10.70 kohm at tt (12.85 ss, 8.92 ff). Switch on-resistance 0.65/0.94/0.76 kohm at vpre
  0.45/0.85/1.25 V at tt, 1.40 kohm at most (sf, 0.85 V); off-leakage 0.13 nA at most (fs); a 0.45 to
  1.25 V preset settles to 1 mV in 0.72 us tt, 0.52 ff, 0.68 sf, 0.77 fs, and 1.25 to 0.45 V in
  0.11-0.26 us. ss was not run, because the scratch ss header stopped on the bias cell.
- **VCO tail at ss (scratch run, ss, 125 C).** The bias cell's vbn sets the tail to about 5.65 mA, not
  6.5 mA; with the 60 um pair bench osc still read 0.77 V peak in the lowest band. Open against the
  plan's 0.8 V (README, open budget items).
- **Divider chain with junctions (scratch runs and bench div).** The chain divided by exactly 32 from a
  source of 0.4 V a side at 4.4-6.2 GHz at all five corners (0.3 and 0.6 V also at ss), and at the
  oscillator's own swing up to 9.99 GHz tt, 7.77 ss and 11.2 ff. div2cml with 394 ohm loads had too
  little gain in its track pairs; 490 ohm kept. cml2cmos settled at 49.7-53.1 % duty over the same
  inputs; biasing both inputs from a shorted replica inverter gave 46.6-49.5 % at tt, ss and fs and
  settled more slowly, so it was not kept. div2tspc divided a rail-to-rail clock up to 5.5 GHz, the
  highest tried, at ss and sf.
- **Output buffer on the largest tank swing (bench buffer's deck at ff, band 0, vctrl 1.3 V).** The
  tank reached 2.02 V differential peak (sides 0.87-2.89 V, 5.65 GHz). Stage 1 still switched
  symmetrically (crossing duty 49.96-50.05 % over 6 samples), with at most 1.49 V gate-source, 1.44 V
  gate-drain and 1.41 V drain-source, under the 1.98 V stress limit. The tails draw about 49 unit
  currents at every corner and the unit reads 84 uA at ss and 119 uA at ff, so 4.1-5.8 mA in all.
- **Lock flag on a loop 1.5 to 2.5 MHz off (scratch Icarus runs of pll_ctrl in manual mode, fb4 from
  a behavioural source 0 to 8 MHz off at the output, eight start phases each).** With the sum of
  (count - 128) cleared whenever it left +-1, 1.5 and 2.0 MHz off set locked at all eight phases, so the
  design review's 2 MHz case (finding DR-12) would read locked. Cause: the clear comes right after the
  sum crosses a count boundary, so the next 32 windows start at the most tolerant phase and pass a
  drift of almost two counts, twice the intended 1.2 MHz. Fix: lockdet also restarts the run of good
  windows on the first step of the sum after a restart and on any step the same way as the one before,
  so only a step back (jitter at a boundary) is allowed. After the fix, 1.5 MHz and above never locked
  at any phase, 1.0 MHz and below and a loop on frequency with 0.6 ns of fb4 jitter locked at every
  phase.
- **Tuning curves from one stepped transient (scratch runs, tt, band 6).** Stepping vctrl from 0.625 to
  0.85 V inside one oscillator transient moved the frequency by 38.3 MHz, where two runs from their own
  operating points gave 45.8 MHz: Kvco read 16 % low. Cause: the varactor gates sit behind about
  100 kohm and 1.2 pF, so a vctrl step couples about a sixth of itself onto the gates and leaves them
  there for hundreds of ns. Fix: model/measure.py runs one deck a band with five transients, each from
  its own operating point, in place of one stepped transient. A 1 pC kick starts each at nearly its full
  swing, so 2.6 ns a level suffice (about 3 s of CPU at tt).
- **Phase state of vco_phase.va (scratch model runs, synthetic parameters).** With idt(x, phi0) the
  phase started at phi0 in the operating point and restarted from zero in the transient; with an
  analysis("static") branch for the operating point, ngspice's transient operating point was not flagged
  static and the phase node went to -1.7e19 rad; and .ac of lf.va with such a branch used its
  operating-point conductance (1/ron) as if the switch were on. Fix: the operating-point branch of
  vco_phase.va and cp.va keys on $abstime = 0, and lf.va holds its nodes at the operating point through
  an always-present 1 Tohm, which .ac sees as nothing.
- **fb edges reached the model's PFD up to 20 ps late (scratch model runs, fb 300 ps ahead and behind
  ref).** The bridges see an edge at the first time point after it. $bound_step is not honoured by
  ngspice's OSDI (a 1 ps bound left 97 points in 5 ns), and an RC load on fb with large charge did not
  help either: the trapezoidal error test scales its tolerance with the capacitor's current, so a step
  that lands in the middle of an edge passes, and the rejected steps it did cause doubled the run time.
  Fix: vco_phase.va raises node near from 110 ps before each fb edge, and while the PFD runs a ring of
  one 2 ps gate drives a bridge whose breakpoints hold the step there and on ref's rising edges. fb
  then reaches the pump 0.2 ps later than ref at most (8.3 against 8.1 ps of modelled delay), and the
  transient's maximum step must stay at or below 100 ps.

## Noise budget (model/budget.py)

- **Impulse sensitivity scattered by 15 % of its peak (scratch run of the kicked oscillator, tt).**
  Cause: the kicks began at 3 ns, where the period still bends as the oscillator settles, and each
  kick's shift was read against a straight trend over 12 periods either side; kicks whose pulse began
  just before a crossing were filed in the next period. Fix: kicks from 4 ns, the trend over 6 periods
  either side, each kick filed by the start of its pulse. The fit's residual fell from 5.2e10 to
  3.9e9 rad/C, 1.1 % of the peak of 3.6e11 rad/C.
- **Tank .noise took 110 s at ff against 4 s at tt (scratch run, ff).** Cause: at ff, with the tank
  nodes held at the cycle's voltages, gmin stepping failed at every one of the 50 operating points
  before source stepping converged. Fix: `.options gminsteps=0` in that deck, which goes straight to
  source stepping; the same noise to five digits in 15 s.
- **The oscillator's flicker term jumped by 20 dB between neighbouring frequencies (scratch run, tt).**
  Cause: the sign of a device's transfer into tankn against tankp was read from their correlation, which
  is only numerical noise where one side of the pair is off and one node takes the whole source (the
  tail), and the sign was kept continuous over the cycle at the lowest frequency alone. Fix: the sign is
  kept continuous at every frequency; the term then falls smoothly, close to 1/f, over the sweep.
- **Tank .noise read the wrong points (scratch run, tt).** Cause: `wrdata` with `set appendwrite`
  across 50 noise runs wrote rows that did not follow the runs, and noise runs of one frequency point
  did not leave the two plots (spectrum, integral) that the counted plot names assumed. Fix: every run has at least two points
  and its plot is written whole as an ASCII raw file, read by name.

## Bench loop: the settling run's numerics and pll_ctrl in the loop

- **The settling run at sf wandered 7.7 ps about its mean in its last microsecond, against 0.03 ps at tt
  (bench loop at sf, design review R-8).** It looked like a dead zone or a limit cycle of the PFD and
  pump; it was neither. A copy of that run with the pump's current and the PFD's outputs probed showed a
  relaxation cycle of 33 reference periods: vctrl swung 11 mV peak to peak (0.824 to 0.835 V), the error
  ran from -21.6 to -6.6 ps, and on six or seven cycles of each period the up and dn pulses both came out
  25 ps wider and put +5.8 fC into vctrl, against -1 to -3 fC on the others. Cause: the run's numerics.
  With a 50 ps step limit and ngspice's default charge tolerance (1e-14 C) the step control walks over
  the PFD's and pump's switching charges, so the charge per cycle is a ragged function of the phase
  error. With vctrl held at 0.83 V and fb from -24 to 0 ps against ref (scratch sweep at sf, seventh
  cycle) it read -0.2, -1.2, +0.9, +2.1, +9.2, +9.7, +8.4, +7.8 and +7.5 fC, a 7 fC jump (about 35 ps of
  pump current) between -12 and -10 ps. With 2 ps steps, chgtol 1e-18 and reltol 1e-4 the same sweep
  reads 1.26, 1.90, 2.43, 3.09, 3.43, 3.78, 4.23, 4.59 and 5.28 fC: smooth and monotonic at 0.17 fC/ps,
  so the PFD and pump have no dead zone there. Fix, tried in a reworked bench loop that did not land
  (see below): chgtol 1e-17 with a 100 ps step
  limit, within 0.27 fC of the fine sweep at every point (200 ps stayed within 0.8 fC, 400 ps read
  -48 fC at one point). Rerun of the same sf settling run with it: no relaxation cycle, vctrl within
  1.3 mV, settled offset -28.7 ps instead of -13.9 ps. What is left is an irregular wander of the error
  between -36 and -23 ps with no period, about the size of the remaining numerical charge error a cycle;
  it stays well inside the 20 ps lock window. The accurate run costs 2.6 times the steps' time of the
  old one (13.8 against 5.0 minutes for 3.2 us on the shared machine). The reference's breakpoints are
  part of the fix: a smooth tanh source in its place, tried to save steps, left the same sweep ragged
  again (-2.6 to +6.6 fC at 200 ps, 1.5 to 4.5 fC out of order at 100 ps), so ref stays a pulse source. The landed bench loop keeps
  the 50 ps limit and the default tolerance, because at five corners the accurate numerics do not fit
  the check's time; its sf figures carry this numerical wander.
- **The settling run with pll_ctrl and the 4 us step after it did not finish within the bench's 30
  minutes (signoff sim of bench loop at tt).** Cause: the sequencer's bias wait, VCO start and preset
  settle come before the close, so with the step at 6.6 us and 4 us after it the run was 10.7 us long,
  at about 4 minutes of wall time a microsecond on the shared machine (13.8 minutes for 3.2 us in the
  sf rerun above). Tried: the step in a run of its own (the same transistor blocks without the logic,
  started in lock, the step at 1.8 us), made beside the settling run, which then ended 2.2 us after the
  release (pll_ctrl released the loop at 2.57 us at tt). With the accurate numerics above that bench
  still took about 46 minutes at tt (settling run 1509 s, step run 1574 s, both at tt, scratch runs on
  the shared machine), and the model's step run stopped advancing at 3.82 us. Not landed: bench loop
  stays as it was, with the logic's controls from sources, and model_agreement and the logic in the
  settling run stay on signoff/pending.
- **The settling run with pll_ctrl in d_cosim had not reached 5.5 us after 16 CPU minutes, at the old
  numerics that ran 3.2 us in 4.3 (scratch run at sf).** Cause: ngspice lowers trtol from 7 to 1
  whenever a deck holds XSPICE devices (its log says so), which cuts every step. Fix, in the trial bench that did not land: `set xtrtol=7` in the settling run's control block, which keeps the
  truncation-error test that the charge-tolerance sweep above was checked with.

## Oscillator gain and Icp*R (design review, finding DR-4)

- **Kvco at the 5 GHz point fell to 118.5, 128.9 and 115.3 MHz/V at ff, sf and fs in the bands whose
  5 GHz point lies near 1.1-1.3 V (bench osc).** Cause: with the body on vctrl each bias level adds
  negative Kvco once vctrl rises above it, so the three levels at 0.5-0.67 vdd pulled against the vdd
  level at the top of the range, and the curve's shape moves with each corner's tank swing (0.63 V a
  side at ss, 0.85 V at ff), temperature and vdd. Fix: levels 0.325, 0.375 and 0.825 vdd with vdd (11, 5,
  5 and 25 units), from a minimax fit of one unit's large-signal C-V at every corner; the fixed MIM
  shrinks by the 320 fF a side that the varactor adds. Bench osc then printed the figures in the
  leitclock attempts record for the loop bandwidth. No level set reaches 175-225 MHz/V at all five
  corners with this varactor: the fit's bound is about +-21 %. The first fits used three bench points a
  corner and missed the next design by up to 8 % at ff and sf; nine-point sweeps of one band fix that.
- **Icp*R read -6.2 % at sf and +4.9 % at fs against tt (bench pump).** Cause: the nfet threshold in
  Vgs(MN1) (-3.1 and +3.4 %), the 1.5x lvt copy of I1 into the sum, whose diode's Vsd runs from 0.9 V at
  sf to 0.38 V at fs (-1.7 and +1.8 %), and the iref sink, whose drain the pump holds at 0.21 V at sf
  (-1.7 %). Fix: the PMOS mirrors at four times the area and the same W/L (w=20 l=4 lvt, w=20 l=2), and
  R1 l=191 with R2 l=60 so that V stays flat from -40 to 125 C at tt: -5.0 % at sf, +3.6 % at fs (bench
  pump). Open: the sink's share at sf, which only a higher iref node in the pump would remove.
- **Weighting R1 and R2 to the five corners (R1 l=175, R2 l=98) left -3.8 % at sf and +1.4 % at fs, but
  sf at 125 C read -7.8 % and fs at -40 C +5.1 % (scratch operating points of bias and pump).** Cause: it
  met the corners by tilting V in temperature against the process error. Fix: put back; the weights
  keep V flat in temperature.

## Logic bench (tb/)

- **The logic bench took about 2 s of CPU per simulated microsecond (scratch runs of the manual
  program in band 6, 6 us, tt).** Cause: ngspice used the 20 ps print step as its largest step; once
  the loop closed, the model's 2 ps edge ring and its 100 ps step bound gave 40 k points a
  microsecond; and OpenMP took about half the time of every point with the OpenVAF modules, although
  the deck sets num_threads=1. Fix: the bench runs at reltol 3 %, steps up to 1 ns, the edge ring at
  32 ps and OMP_NUM_THREADS=1, which gives 6 k points a microsecond with the PFD held and 12 k closed.
  In lock the reference's own breakpoints fall in the ring's window ahead of each fb edge, and the
  phase error stays within 1.8 ps of its mean (0.6 ps rms, case cold of the logic bench).
- **Case clamp_2mhz locked although band 6 was 2 MHz short of 5 GHz at vmax (scratch run, tt).**
  Cause: the model's pump fades out over 20 mV past vmax rather than stopping there, so vctrl crept
  about 0.1 V higher, where the band's extrapolated curve reached 5.0 GHz, and the loop held lock
  with a 2.5 ns static phase error. Fix: in the clamp cases the band's curve tops out flat at the last
  measured level (1.3 V), so the loop is short by exactly the set amount wherever vctrl ends, and the
  reach of a band elsewhere in the bench is taken 0.2 V past the pump's range.
- **Case clamp_2mhz read as phase-settled while the loop slipped (logic bench, 1 ns steps, tt).**
  Cause: off lock no time point need fall in the edge ring's window, so fb's edges reach the edge
  detectors at the next point and the measured phase error moves in whole steps; over the last
  microsecond it stood at -88 ps and passed the 20 ps test. Fix: the cases that must stay out of lock
  are judged on the oscillator's mean frequency over the last 50 us from edge counts (-2.02 MHz in
  that case), and the phase only where the loop is locked.
- **Records from the capbank and varactor netlists, moved here when each file was cut to one opening
  line.** Bank switch width against the lowest band's amplitude at ss (scratch runs with the real loads):
  0.74 V at 60 um a unit (MIM 6.0 um), 0.78 V at 90 um (MIM 6.3 um), 0.83 V at 120 um, which cost 0.3 GHz
  of the top band through the off switch's drain capacitance; 90 um was kept. An off 480 um switch (bit 3
  at the 60 um unit) leaked 5 nA at 125 C through its pull-up; bit 3's 720 um switch was not rerun. On the
  earlier varactor (levels 0.9, 1.05, 1.2 V and vdd), 7 units on the 0.9 V level gave 166 MHz/V at vctrl
  0.45 V against 200 in mid-range (tt), and 17 units on the vdd level moved the sag at the top without
  removing it (147 MHz/V at 1.22 V, tt).
- **Case research stayed in its manual band after the loss of lock (logic bench, tt).** Cause: the bus
  program wrote CTRL manual and research together, and pll_ctrl's search in manual mode hands back the
  manual band at once, so the re-search never counted. Fix: the program locks in manual mode, then
  writes CTRL enable and research without manual before the reference steps; the search then counts
  and relocks in band 2 (case research).
- **Case research stopped advancing at 222 us of model time (logic bench, tt).** Cause not found: the
  run held one time point for minutes, in ordinary analog steps, during the re-search at the stepped
  reference, while a second pulse source for the new frequency ran beside the first from 100 us on.
  Fix: the step is made by one source at a time (the first stops after its last whole cycle, the second
  starts one new period after that cycle's rising edge), at a set time after the manual lock; the case
  then ran its 400 us in about 5 minutes.

## Corner crossings

- **Bench div judged a slow start as a failure to divide (crossing slow_cold, first run of make
  crossings).** Cause: the sweep's runs lasted 86 input cycles and judged fb's second-to-third period;
  at ss, -40 C and 1.71 V the third fb edge came at 85.3 cycles, so a higher input ran out of time.
  Fix: 130-cycle runs that judge the last two fb periods. The rerun read the same headroom, 2.5 %.
- **Divider headroom 2.5 % at slow_cold (ss, -40 C, 1.71 V; make crossings, bench div).** Cause:
  cml2cmos, driving the TSPC clock at 2.9 GHz, swings only 0.45-1.85 V at a 5.79 GHz input, and the TSPC
  stage stops (scratch run of the chain at that crossing; div2cml still gives 0.50 V differential).
  Fix: none yet; open, and listed with the corner crossings.
- **Static phase error 35.8 ps at fast_hot_low and 55.2 ps at ss_rc_low, both at vctrl 1.3 V (make
  crossings, bench spe).** Cause: the pump's charge per pulse at 125 C and 1.71 V with vctrl high, as at
  the fs corner (see the attempts on static_phase_error); DC mismatch and leakage account for under 5 ps.
  Fix: none in the pump yet; open.
- **With fb taken through div8's output stage, the settling run at tt missed lock: the error wandered
  39 ps about its mean, and fb's period jumped by up to 60 ps from cycle to cycle (bench loop run at
  tt, tanh-edged phase-domain output).** Cause: the phase-domain block's sharp tanh edge comes from a
  behavioural source, which puts no breakpoint on it, so a 100 ps step could land across the edge and
  the stage's first inverter saw a different ramp each cycle. Fix, in the trial bench that did not land: the block puts out a plain sine and
  the output stage squares it up. Scratch rerun of the step run at tt: fb's period varies by 4.6 ps rms
  (30 ps before) and the error settles smoothly from its start.

## Bench model's run time

- **A step bound made of breakpoints cost 52 k time points a microsecond (scratch cold start, ss
  parameters, 165 us).** Cause: ngspice cuts the step after every breakpoint to a tenth of the gap to
  the next one, so a 100 ps gate ring driving a bridge gave about five points per 100 ps once the loop
  closed, against 12 k a microsecond with no bound. A pure digital ring gave no points at all. Fix:
  the cold start pauses at the close (stop when on the ring's bridge) and runs only 6 us on, which
  leaves the bound where the phase is judged and took the run from 204 s to 99 s of CPU (bench model
  at tt, before and after).
- **The cold start's stop condition never fired (scratch cold start, ss parameters).** Cause: a
  `stop when` condition reads the saved vectors only, and the deck saved vctrl alone, so ngspice
  printed "no such node" at every step and ran to the end. Fix: the bridge's node is saved.

## Varactor gate bias

- **The varactor's gain at the loop's 2 MHz was about 8 % under its static value (scratch vctrl-step
  transients of the oscillator, tt, band 6).** Cause: each gate sat on 100 kohm to its level with up to
  3.7 pF on the node, so after a vctrl step the gate took about 340 ns to return to its level, and only
  0.92 of the static frequency step appeared at once. Fix: gate resistors of 2.5-11.9 kohm on high_po
  (4.4 ns, 0.78 at once, gain at 2 MHz within 0.1 % of static) and a ladder five times wider. The
  first sizing (2.9 ns) cost 11 % of the amplitude and was lengthened 1.5 times. The smaller swing
  moved Kvco at the 5 GHz points to 151-257 MHz/V (bench osc, five corners), against 155-239 before,
  and ss amplitude to 0.720 V: open until the unit counts are refitted at the new swing.
- **Loop bandwidth 2.60 MHz in band 8 at tt (signoff sim model --corner tt, with the 4.4 ns gate
  resistors).** Cause: the bands moved up by about 8 MHz, so band 8 now reaches 5.001 GHz at vctrl
  1.3 V (4.994 GHz before, bench osc at tt) and holds 5 GHz at 1.29 V, where the model's Kvco is
  274 MHz/V. Fix: none yet; open. Moving the bands back down by about 8 MHz (about 6 fF a side) takes
  band 8 out again, and the refit of the unit counts at the new swing has to flatten the top of the range.
- **The logic bench still took 1472 s of CPU after its cuts (make -s bench-logic at tt, 2 jobs, with
  other runs sharing the machine), against a share of about 8 minutes of the CI.** Cause: ngspice cuts
  its step to land on each XSPICE event and may only double it afterwards. Every edge of ref and fb
  sets off events 1 ps apart in the model's PFD, dividers and bridges, so the step restarts near a
  picosecond twice a reference period and never grows much past 1 ns. That gives about 64 points a
  period in lock and 37 with the PFD held. A perf profile of a 12 us run of case slip also put 40 % of
  the CPU in OpenMP and the kernel, from the parallel region ngspice opens around each OpenVAF model at
  every iteration, although OMP_NUM_THREADS=1. The bench's own bridge thresholds, the reference's
  edges and duty, the ring period, xtrtol, delmin, minbreak, vntol and abstol lowered the point count
  by 4 % at most (scratch runs of case slip, 30 us, tt). Fix, partial: steps up to half a reference
  period, and the cases that end in a lock stop 5 us after STATUS.locked or the bus program's end rises.
  Case ref_stop fell from 1.54 M to 1.20 M time points (scratch runs at tt), and the bench from 1908 us
  to 1788 us of model time. The rest needs fewer events per edge in the model or a way around the
  OpenMP region.

- **Fast varactor gates pushed band 8 into the bandwidth row (bench model at tt, 2026-12-22).** Cause:
  smaller gate bias resistors (4.4 ns) lowered the swing and moved every band up by about 8 MHz, so band
  8 held 5 GHz at 1.29 V with a Kvco of 274 MHz/V and read 2.60 MHz. Fix: not yet; the 100 kohm
  resistors were put back (about 8 % less gain at 2 MHz than static, still inside the row), and the
  fast gates wait for a refit of the levels and a capbank step (doc/attempts, loop bandwidth, attempt 3).

## Divider chain at the slow-cold crossing

- **cml2cmos lost the rail at 2.9 GHz with ss devices, -40 C and 1.71 V, and the TSPC stage stopped
  (bench div at that crossing, headroom 2.5 %).** Cause: the second inverters were half the width of
  the output inverter they drive, and they also carry the keepers. Widening them alone restored the
  swing, so their edges set the limit (their own nodes were not probed). A scratch run of div2cml,
  cml2cmos and div2tspc from the tank's swing put the output at 0.45-1.83 V at a 5.79 GHz input.
  Fix: second inverters as wide as the output stage (2/4 um), keepers left at their size. The same
  scratch run then reaches both rails at 5.79 GHz and divides up to 6.07 GHz, and `signoff sim` of
  bench div at the crossing reads 10 % (6.092 GHz against 5.538 GHz). cml2cmos and the TSPC stage draw
  0.448 mA at tt and 5 GHz, 38 uA more than before, and the output's duty reads 49.1-51.7 % at tt, sf,
  fs and the crossing.

## Bench spe's mismatch sample 8

- **Sample 8 at tt gave no static phase error: ngspice stopped on "timestep too small" at 39.27 ns,
  naming vtn#branch (clean-clone CI run of 4e285b8, and a scratch rerun of that run's deck).** The
  pump run at vctrl 1.3 V with fb 20 ps early had its last accepted point on the fb source's edge at
  39.273 ns, and every step after it failed down to 6e-23 s. Through the quiet half cycle before that
  edge the step sat at its 50 ps limit and the trapezoidal rule rang on the clock drivers' outputs:
  v(fb) flipped by about 15 uV from one point to the next. vtn is only the DC source of the Kvco
  varactor, whose capacitor currents blow up at such steps, so the name points at the symptom. Fix:
  a 200 ps step limit in the pump runs, which puts the points elsewhere. The same deck with 100 ps or
  200 ps then ran to the end, and the reworked bench gave 6.716 ps for sample 8 (scratch run of the
  sample's deck). At tt and fs the figures moved by 0.23 ps at most, under the bench's own settling
  figure of about 1.1 ps.

## The model's step run

- **The model's phase-step run stopped advancing at 3.837 us and never finished (scratch run of
  pllmodel.step_response on bench model's tt parameters, band 6, ref 100 ps later from 1.5 us).**
  From 3.83694 us on, ngspice accepted points 1e-21 s apart, one rounding step of the time, without
  end. That time is the end of a ref rise, a corner of the pulse source. The edge ring of 2 ps had
  started on an earlier corner, so its bridge put a breakpoint within rounding of this one. The same
  deck run in pieces of 100 ns finished, so it hangs only on some step histories. Fix: the ring's
  delay, and that of the cold start's step-bound ring, is 1.41 % off the picosecond grid, so no
  multiple of it falls on a pulse corner over a window. A model run now stops after 200 k time
  points a microsecond (at the 2 ps ring) and prints an error when it ends short of its stop time,
  which fails the run. The step run then takes 12 to 15 s of CPU for its 5.5 us, against 28 to 33 s
  with a 0.5 ps ring and 25 ps steps. Its error response differs from that finer run by 0.80 ps at
  most (0.42 ps rms) after the step. fb's edges are read from the excess phase: taken from fb's
  samples they landed up to a time step late, 0.88 ps of spread before the step against 0.01 ps now.

## Bench model's block runs

- **The pump's sweeps took 38 s of CPU for 276 DC points (bench model at tt, scratch run before the
  change).** Cause: under HSPICE compatibility (ngbehavior=hsa, which the kit needs) ngspice solves
  every DC sweep point as a fresh operating point, and with the bias cell each one fails plain Newton
  and goes through gmin stepping (about 160 iterations a point, against 15 without hsa). Fix: each
  source is swept only over the spans its figures are read from (0.82-0.88 V, and the rail side out to
  where it falls to half), on the same 20 mV grid, and a range end that falls between spans fails the
  run. The pump deck fell to 11 s of CPU with every pump and preset figure unchanged at tt and ss.
- **The tuning curves cost about 4 CPU-s a point (bench model at tt).** Cause: every point is a
  2.6 ns transient at 3.3 ps steps (about 800 steps, 3.3 Newton iterations each) of 117 MOSFETs, 66 of
  them in the bias cell, and parsing is only 0.5 s a run. ngspice's bypass option cut the CPU by about
  a fifth but moved the points by up to 0.96 MHz (bands 0, 6 and 15 at tt), so it is not used. Fix,
  partial: several bands run in one deck, the fine levels are run only for the bands within 2 MHz of
  holding 5.0 GHz (three bands instead of five at tt and ss), and each run ends 20 ps after the latest
  time its sixth crossing can fall, given the frequencies already measured (about 755 points a run
  instead of 805). Every band figure came out unchanged at tt and ss. The curves still take about
  200 CPU-s a corner, because the settling window and the step are left as they are.

## Run time of benches hold and div

- **Bench hold took 627 s of CPU at tt for 2.5 us in which vctrl sits still (signoff sim hold --corner
  tt, machine shared with other runs).** Cause: the run is not quiet. Every edge of ref and fb switches
  the drivers and the held PFD's input buffers and retiming flops, and the free-running PFD fires and
  resets on every ref edge, so the step falls to 3-30 ps around each edge. A scratch run of 0.5 us took
  120 points a reference cycle with the 100 ps cap and 93 with a 1 ns cap, at 4.3 Newton iterations a
  point. The drift itself is static from the start, because the run starts from its DC point with the
  switch closed. |vctrl - vpre| averaged 40.8 nV in every 25 ns slice of that run, with edge glitches up
  to 60.2 nV after the first 25 ns, and its largest value from 0.1 to 0.5 us (60.16 nV) matched the one
  from 0.5 to 2.5 us in the full run (60.12 nV). Fix: the run ends at 0.53 us, drift_mv is the largest
  value after 0.1 us (two periods of fb's 4.7 MHz beat against ref), the PFD's power is averaged over 64
  whole reference cycles, and the step cap is 1 ns. At tt the CPU went from 627 to 108 s, drift_mv from
  6.0122e-05 to 6.0164e-05 mV, pfd_mw from 0.17748 to 0.17772 mW and vpre_v stayed at 0.85579 V. At fs it
  went from 516 to 113 s, with drift_mv 0.0160415 and 0.0160417 mV, pfd_mw 0.16471 and 0.1649 mW, and
  vpre_v 0.81398 V both ways. The power moved by about 0.1 %, from the shorter average and the coarser
  cap.
- **Bench div took 712 s of CPU at tt and 518 s at ss (signoff sim div, machine shared with other
  runs).** Cause: each point of the search is a 130-cycle transient of the whole deck at 50 steps a
  cycle, about 300 MOSFETs at every step (the chain 155, the bias cell 66, the idle pump 44 and the
  oscillator 31, even when it is off), at 3.4 Newton iterations a point. That is about 51 s a point, and
  tt needed 9 points with 20 % steps. Each run of part 1 took 76 s for 30 ns. Fix, partial: the sweep now
  climbs in 40 % steps and halves four times, which lands on the same 2.5 % grid. Part 1 counts fb from
  4 ns and ends at 25 ns. tt then needed 8 points (9 before) and ss 7, as before. At ff the sweep ran
  10 points and read 167.5 % (773 s of CPU). By count (not rerun with the old sweep), the old one would
  have used up its 12 points there at 165 % with the last halving left out. At the slow-cold crossing it
  read 10 %, as before, in 6 points where the old sweep takes 5. At tt the CPU went from 712 to 643 s and
  at ss from 518 to 512 s, with fosc, amp_mv, osc_div32_ok, fdiv_max_ghz and headroom_pct unchanged at
  both corners (92.5 % at tt, 40 % at ss). fb_slew_ps moved from 29.34 to 29.38 ps at tt and from 36.93
  to 36.89 ps at ss, because an earlier fb edge is measured. Runs of 100 cycles that judged the first fb
  period after the start read 90 % at tt. At 10.8 GHz that period was 32.7 input periods and the next two
  32.0, so the 130-cycle runs stay. The rest of the cost is the step rule, the resolution and the start
  of each run from its .ic.

## Run time of benches osc and spe

- **Bench spe took 381 s of CPU at tt, and 369 s of wall time a mismatch sample in the CI run (signoff
  sim at tt, before).** Cause: thirteen transients, each from an operating point that went through
  gmin stepping (about 2000 iterations, 3 to 5 s), and six 4 ns Kvco transients that carried the
  whole pump and PFD at 4 ps steps. Fix: a nodeset on the pump's error amplifier (vc, its Miller node
  and the two first-stage outputs), which brings each operating point to about 70 iterations; one
  extra varactor for each held vctrl, so the Kvco needs two 2.4 ns runs with the clocks held off; and
  the 200 ps step limit of the note on sample 8. 254 s of CPU at tt after (signoff sim, the machine
  shared with other runs both times), with the same figures within 0.23 ps and 0.1 MHz/V. The six
  49 ns pump runs are now nearly all of it, about 2800 time points each, most of them at the clock
  edges under chgtol 1e-17.
- **Bench osc took 395 s of CPU at tt (signoff sim, before).** Cause: 41 runs of 4.3 ns at the 3.3 ps
  step that 50 steps a cycle need, each starting from a 0.5 pC kick and read after 2.8 ns. Fix: a
  0.75 pC kick and the same 1.5 ns window read after 2.0 ns, in 3.5 ns runs: 327 s at tt, 284 s at ss
  and 473 s at ff, with other runs sharing the machine. Against the runs before (tt) and the CI run of
  4e285b8 (ss, ff), no band's frequency moved by more than 0.4 MHz (0.008 %) or its amplitude by
  more than 0.12 %, stress_v by 0.5 mV, Kvco by up to 0.6 MHz/V and vctrl_5g by 0.6 mV. The kick's size alone moved the old reading after 2.8 ns
  by 0.15 MHz (tt, band 0, 0.5 against 0.75 pC), so these moves are of the bench's own settling. The
  rest stands on 41 runs, each from its own operating point, at one step limit for the whole run: the
  varactor gates take about 340 ns to settle after a vctrl step and the bank's off switch nodes hang
  on leakage, so a run cannot move to another band or control voltage.

## Bench loop: the step, the ten cycles and the run time

- **A 100 ps reference step made inside the settling run moved the settled offset by +18.7 ps (bench
  loop at tt, pll_ctrl in the run, 50 ps step limit, default charge tolerance).** Before the step the
  offset was -18.3 ps; 0.6 us after it the error sat at +0.4 ps and stayed there for the rest of the
  4 us. A pure phase step leaves vctrl where it was, so the loop must come back to the same offset.
  Cause: the default numerics' charge per cycle is a ragged function of the phase error (see the R-8
  note above), with more than one zero crossing, and the step moved the loop from one to another. A
  comparison with the model reads 21.8 % at tt from this. Tried: the step in a run of its own with
  chgtol 1e-17 and a 200 ps step limit, started in lock (27.4 % at tt, edge-to-edge noise of +-15 ps
  through div8's output stage, 1734 s of wall time). Not fixed: the step stays inside the settling run
  and row model_agreement stays open (the leitclock attempts record for the model's agreement).
- **The ten-cycle run spent a third of its time on a warm-up that was simulated twice (bench loop, tt:
  229 s for the first pass, 547 s for the second).** The first pass only found fb's edges so that the
  second could place ref 100 ps ahead of fb. Fix: one run that stops once the dividers run, measures fb's
  period and the input buffer's delay with meas, moves ref's pulse and the hold and switch releases with
  alter, and resumes. fb counts 32 from its first edge at 2.9 ns, so the warm-up is 8 ns plus two fb
  edges instead of 30 ns.
- **An 8 ps step limit in the ten-cycle run (25 steps an oscillator cycle) read fb's period as 6.426 ns
  against 6.401 ns with 4 ps (scratch copy of the tt run).** Trapezoidal integration runs an LC tank
  slow by about (2 pi/25)^2/12 at that step, so the loop would not start in lock. Fix: kept 4 ps (50
  steps a cycle).
- **ngspice's device bypass (.options bypass=1) saved 7 % of the settling run's load time (scratch
  0.3 us copy at tt: 32.4 against 37.3 s), so the deck does without it.** The matrix load is three
  quarters of that run's time (25 k points a microsecond, 3.4 iterations a point, 1.25 ms an iteration
  for about 200 transistors on a loaded machine).
- **The settling run held its 50 ps step bound through the whole reference period, where the pump
  switches for about a third of it (bench loop at tt: 161 k points for 8.85 us with the bound below,
  about 25 k a microsecond before).** Fix: the bound comes from a small OpenVAF device
  (model/stepcap.va) that knows ref's edges from its source and fb's from the phase block's excess
  phase, and holds 50 ps from 0.3 ns before the earlier edge to 2 ns after the later, up to 1 ns
  between. Where the pump switches the run keeps the numerics the R-8 note describes. Same tt run
  (signoff sim of bench loop at tt, idle machine): settled offset -17.23 ps against -18.34, model error
  20.97 % against 21.81 %, the error 4 us after the step 17.65 ps from the offset, settling run 407 s of wall time; the ten-cycle run
  took 133 s and the whole bench 574 s of CPU.

## The logic bench's and the cold start's CPU time

- **The logic bench took 1571 s of CPU and the cold start inside bench model 117 s at tt (tb/logic_bench.py
  in a scratch folder, and cosim.cold_start on bench model's tt parameters, both on the code before
  this note).** Causes, from ngspice's run statistics and a perf profile: every call of an OpenVAF
  model type sits in an OpenMP parallel region whose barrier makes a futex system call even on one
  thread, and libgomp and the kernel took 40 % of the profile with three model types loaded; ref's
  falling edge opened the edge ring's window as its rising edge did; the harness took fb4 and clk
  through a bridge and back; after the close the cold start's 100 ps step bound restarted the step
  64 times a cycle (52 k points a microsecond, see bench model's run time above); and the search
  ran with a 1 ns step bound. Fix: oscillator, pump and filter in one
  OpenVAF module (model/pllcore.va), which took a 20 us logic case from 13.0 to 8.8 s of CPU at the
  same points; ref's window opens on rising edges only (20 % fewer points in lock); fb4 and clk go to
  the harness as digital nodes; the cold start bounds its step at 500 ps with fb's window opened
  520 ps ahead (25 k points a microsecond after the close); the search's step bound is 3.2 ns as in the logic bench; and Verilator's runtime is
  compiled without optimisation (a harness build fell from 21 to 17 s of CPU). The logic bench then
  took 842 s of CPU with every case passing as before, and the cold start 65 s with its build, with
  the same band (6), search end (125.586 us) and close; its lock time moved from 1.05 to 1.10 us and
  its tail deviation from 1.8 to 2.8 ps, inside the 32 ps ring's placement of an edge. Open: about
  four Newton iterations a time point in these decks against two without bridges. Each adc_bridge on
  a node that moves adds about half an iteration (a scratch run of the model alone: 2.07 a point
  with none, 2.76 with one on fb, 3.9 with the model's own), and the reference's four pulse corners
  each restart the step, 27 points a cycle during the search. A reference high for only 10 ps, tried
  to merge its corners, changed the search's outcome at tt (band 9 instead of 6) and was not kept.

## Bench spe's hold flop at the operating point

- **Sample 9 read 7.932 ps at vctrl 0.85 V against 6.678 ps before the nodeset on the pump's error
  amplifier (signoff sim of bench spe with its ten samples at tt).** Cause: the master of the PFD's
  hold retiming flop holds either state at DC, and the new operating point of the path run and of both
  0.85 V pump runs came up with hold retimed high, so the PFD skipped the first compared edge and the
  7th cycle had settled less far. Fix: .ic on that master at hold's level, which the operating point
  keeps (a nodeset there did not hold in the transient's operating point). Scratch rerun of sample 9:
  hold retimed low in every run, 7.022 ps at 0.85 V. The ten samples and the corners above ran
  before the .ic went in.

## The check's CPU (design review, finding R-11)

Runs of `signoff sim signoff/pll.toml BENCH -j 1` under /usr/bin/time at the corner named, old and new
decks on the same cells, on a machine loaded with other runs (load average 9 to 17), so the CPU
figures run high.

- **Bench buffer took 8.7 s of CPU a run (183 s at tt with its 20 samples).** Cause: a 0.05 pC kick
  left the tank building up for about 12 ns, so each run was 17.8 ns at 4 ps steps, read from 15 ns.
  Fix: bench osc's 0.75 pC kick and a window from 6 ns in an 8.8 ns run, 95 s for the same 21 runs.
  The duty cycle moved by 0.007 % at most over five corners and 20 samples, swing_v and ibuf_ma by
  under 0.7 %. A window from 4 ns moved swing_v by 1.05 % and was not kept.
- **Bench hold ran 0.53 µs for a window from 0.1 µs.** Fix: the same two beat periods from 30 ns, so
  the run ends at 0.46 µs with 13 % fewer time points at tt, ss and fs. drift_mv and vpre_v are
  unchanged, pfd_mw moved 0.11 to 0.19 %, about what meas avg itself varies with its window's ends.
  The free-running PFD that pfd_mw needs is about half of the bench's CPU.
- **Bench div ran every failing sweep point for 130 input cycles, and the point at fosc_max every
  time.** Fix: a point pauses after 68 cycles and is judged failed with fewer than two fb edges by
  then, because a pass needs two before cycle 67; fosc_max runs only when 1.4 × fosc_max fails (the
  chain is already counted there on the oscillator). Same points and figures at tt, ss, ff and the
  slow-cold crossing; 218.6 to 168.6 s at tt, 209.4 to 119.1 s at ss. A resumed run places fb's
  edges within 0.4 ps of an uninterrupted one. ngspice logs each pause as an interrupted transient.
- **Bench osc with eight oscillators on one bias cell (tried, not kept).** Each copy saw vbn through
  the bias cell's 1.72 kΩ output resistance; the figures agreed within 0.05 MHz, but the run took
  165.5 s of CPU against 93.7 s, because the cost a device rises with the circuit's size. Reading
  from 1.2 ns instead of 2.0 ns would save 23 % but moves the band frequencies by 2.3 to 3.8 MHz, so
  the window stays.
- **Bench model took 228 s of CPU at tt.** Fix: every band at 0.85 V, then 1.3 V and 0.4 V only out
  from the bands around 5 GHz until a band falls 2 MHz short; the bands that can hold 5 GHz get all
  five levels, and the bands not measured at a level follow the nearest holding band's fitted curve
  through their own points (31 oscillator points at tt instead of 57, every measured frequency the
  same to the bit). The pump is swept every 0.1 V and again on a 20 mV grid only where the current
  falls through half. The PFD deck's step is bounded at 8 ps around each edge and 200 ps between
  (model/edgestep.va): reset width 235.27/234.36 ps against 235.07/234.09 ps at 4 ps everywhere, and
  243 ps at a 100 ps bound everywhere. Kicks 16 four periods apart instead of 24 five apart, and 12
  tank bias points instead of 16: jitter 0.2589 to 0.2568 ps at tt (another set of 16 kicks read
  0.2711 ps, so the kick set alone moves it this much). 112.5 s at tt and 104.6 s at ss afterwards,
  every row's figure unchanged but the jitter.
- **A sawtooth reference for the logic bench's searches (tried, not kept).** ngspice's repeated PWL
  left some corner breakpoints unset, so ref was read up to 300 ps late, and from about 60 µs on one
  time point read ref high at a period's start; pll_ctrl then never locked in cases slip and ref_stop.
  A pulse source altered while paused got no breakpoints afterwards either. Fix: a smooth reference
  until 105 µs (the PFD is held during the search, so only edges count), handed to the pulse at a set
  time by the pulse's own delay; a hand-over at 120 µs voided case no_band, whose close comes at
  110.7 µs, so every run now fails if hold fell before the hand-over. Cases cold, no_band and
  neighbour went from 42, 34 and 47 s to 32, 29 and 37 s.
- **Every corner and bench compiled its own pll_ctrl harness (about 9 s each).** Fix: one build under
  build/harness, keyed by the text of its sources, defines and tool versions, so a patched copy builds
  its own.
- **Bench pump took 42 s of CPU on the extraction at tt, against 2.6 s for the same deck with
  ngspice's compatibility mode unset.** Cause:
  signoff's .spiceinit sets ngbehavior=hsa, and in that mode ngspice runs a whole operating point,
  with gmin stepping where direct Newton fails (here every time), at each point of a .dc sweep. Fix: the three sweeps in 50 mV steps instead of 10 mV, 19
  points each; 8.8 s at tt with the same figures to six digits. The whole bench, five corners and 20
  samples, then took 272 s of CPU (`signoff sim signoff/pll.toml pump -j 2`).
- **Bench div ran part 1 at 3.3 ps and part 2 at 50 steps a cycle from fosc_max up.** Fix: part 1 at
  5 ps (the trapezoidal rule reads the tank 0.26 % low there, against 0.11 %), part 2 at 20 steps a
  cycle with device bypass, the sweep started at 1.8 fosc_max on the same grid, KLU, and only the
  measured nodes saved. CPU 239 to 102 s at tt, 176 to 80 s at ss, 305 to 144 s at ff (signoff sim
  of bench div at each corner under /usr/bin/time, old and new decks side by side, on the pump before
  XMGdn was resized); headroom_pct the same at all three, fdiv_max on the same grid point.
  On the final tree the two decks differ at tt, though: the old one reads 92.5 % (fdiv_max
  10.801 GHz), the new one 87.5 % (10.505 GHz), two grid steps lower and on the side of less headroom,
  as in the clean-clone CI run of f71546b (signoff sim of bench div at tt with each deck). The worst
  corner, ss, read 40 % with both decks side by side before the resize and with the new one in CI. Which of the three changes to part 2 moves tt was not run down.
- **Bench osc with KLU and no direct Newton at the operating point (tried, not kept).** It took 9 %
  off with the same figures to six digits at tt and ss, but in the clean-clone CI run of 6c77006 one
  band's run at sf went wrong: stress_v read 1204.62 V and overlap_pct 37.7 %, where the deck without
  the two options reads 1.98 V and 67.7 % (signoff sim of bench osc at sf). Kicks sized from earlier
  runs and shorter runs saved 37 % but moved vctrl_5g by up to 11 mV and Kvco by 0.7 %, so they were
  not kept either.
- **KLU in bench loop's settling run (tried, not kept):** 749 s against 734 s at tt.

## The check's CPU, second pass (design review, finding R-11)

Runs of `signoff sim signoff/pll.toml BENCH --corner C` under /usr/bin/time, old and new decks at the
same corner, on a machine loaded with other runs (load average 4 to 6).

- **Bench loop's settling run ran 4 us past the reference step, and the response had settled within
  0.3 ps of its end 1.5 us after it at every corner (CI of e908989).** Fix: a 1.5 us response. Device
  bypass, which a 0.3 us scratch copy had put at 7 % of the load time, took 22 % off a 3 us copy of
  the drawn pump's run (242 against 309 s). A tt run with bypass read the settled offset 0.04 ps and
  the step's offset 0.11 ps from CI of e908989 without it (that run also made ref's step by altering
  one pulse at a stop, the same edges). ref's step is one PWL with a corner on each edge in place of two pulse
  trains and a selector. At tt the settling run went from 256 k to 151 k points and the bench from
  1169 s of CPU in CI of e908989 to 491 s in a signoff sim run, with settled offset 2.42 ps, step offset 3.37 ps and model_error_pct 3.49 %
  (2.44, 3.48 and 3.04 % before); the tight run (LEITCLOCK_NUMERICS=tight, bypass off) reads 1.91,
  2.95 and 3.13 %. At ff the bench read -0.73, -0.93 and 3.40 % (-0.79, -0.82 and 3.52 % in CI).
- **A looser charge tolerance in the settling run (tried, not kept).** chgtol 3e-15 saved 8 % of the
  points but moved the step's offset 1.0 ps from the tight run's; 1e-14 with a 50 ps medium bound saved
  10 % and moved the settled offset 1.6 ps.
- **The ten-cycle run at 4 ps took 131 s at tt, every step at the bound.** The earlier note above kept
  4 ps because an 8 ps bound runs the tank 0.4 % slow. The run now places ref from the fb period it
  measures itself, so at 8 ps the counts, the sign and the power (26.961 against 26.953 mW at 4 ps and
  26.949 mW at 2 ps) hold, and ref's first edge comes 119.5 ps ahead of fb's instead of 94.7 ps. Fix:
  8 ps, 80 s. Device bypass moved the power by 1.1 % there and is not used.
- **Bench hold ran two beat periods of fb against ref (0.46 us).** Fix: one beat (213.3 ns, run to
  246 ns) and KLU. The largest |vctrl - vpre| came out the same at four corners and 5 nV lower at ss;
  pfd_mw, now over 32 reference cycles, reads 0.07 to 0.22 % lower because the free PFD's current rides
  on the beat by about 0.4 %. 234 to 120 s over five corners. Bypass moved drift_mv from 0.0002 to
  0.40 mV and is not used.
- **Bench div's tt headroom read 87.5 % where an older deck read 92.5 %.** Cause: with device bypass
  and KLU, gmin stepping ended part 2's operating point on a false solution (vbn at 1.57 V, 134 mA from
  vdd, vbn still at 1.27 V after 130 cycles). It hit tt under signoff and ff in plain ngspice runs of
  the same deck (155 % where 167.5 % is right). Fix: each part 2 run pauses at its first step and starts
  again without bypass when vbn is more than 1 mV off part 1's, which runs without bypass. tt now reads
  92.5 % (fdiv_max 10.785 GHz); every other corner is unchanged. Part 1 also stops at 22 ns unless fb's
  third edge is late. 425 to 412 s over five corners.
- **Bench osc's band ends ran 3.5 ns each.** Fix: the 32 runs at 0.4 and 1.3 V take a 0.85 pC kick and
  are read from 1.5 to 3.0 ns; the 5 GHz search keeps 0.75 pC from 2.0 to 3.5 ns, because Kvco, a
  difference of two runs, moved 0.55 % at tt when they were started the same way. 746 to 687 s over
  five corners. Shorter reads, larger kicks, bypass (Kvco 2.6 %), a 3.7 ps bound and nodesets at the
  cold corners were tried and not kept.

- **Bench spe's chgtol never reached a run.** Cause: the control set it once before the first reset,
  and a reset reloads the circuit with the deck's own options, so every run, `make spe-tight` included,
  ran at ngspice's 1e-14 whatever chg said (chg 1e-15 and 1e-17 gave identical runs, while the same
  1e-17 as a netlist option moved 0.85 V at tt from 2.472 to 2.343 ps). Fix: the control sets chgtol
  after every reset, with chg at 1e-14 so that normal runs keep the numerics of every recorded figure,
  and the tight run now really runs at 1e-15; it moved each offset by 0.16 ps at most at tt and sf.
- **Bench spe at ff took 379 s: two operating points fell to ngspice's transient fallback.** Cause:
  with ref and fb low at DC the PFD's flop outputs float. Fix: an .ic clears both flops; ff 62 s.
- **Bench spe's three Kvco varactors stayed in every lock run and took about a third of its CPU there
  (the kit's resistors in them are behavioural sources).** Fix: Kvco is measured on the loop's own
  varactor, its tank pins driven at 5 GHz while vctrl is held by 1 kS, in six 1.4 ns runs, and the
  tank pins sit at vdd in the lock runs. Kvco at the corners moved by 0.25 % at most; at the samples it
  now follows that varactor's own mismatch (up to 7.5 % at 0.85 V). Keeping the extra varactors for the
  Kvco runs alone through .if was tried: any .if, even .if (1), changed ngspice's mismatch draws
  (sample 3 read -12.0 ps instead of 10.8 ps at 0.4 V). With KLU as well, the bench (five corners and
  ten samples) took 881 s against 1838 s for the old deck on the same machine, every offset within
  0.071 ps of CI's and the spur within 0.3 dB. Device bypass saved 12 % but moved 0.85 V at tt by
  2.1 ps and is not used.
- **Bench spe's spur mostly reads vctrl's drift over its last cycle.** CI's own closed cycles move it
  by 1 to 1.5 dB from one cycle to the next, and detrended it sits near -91 dBc at tt, 1.3 V; changes
  to the number of open cycles move it by more than 1 dB. Not changed: the row's limit is -40 dBc and
  the worst reading -76.8 dBc.
- **Bench pump's .dc tried direct Newton first at every point, where it never converged.** Fix:
  noopiter, 8.4 to 6.2 s at tt, the same figures to six digits at tt, ff and ss.
- **Bench model: the cold start's figures are chaotic in the band frequencies.** Scaling one band by
  1e-5 (50 kHz) moved cal_lock_us from 0.973 to 0.909 us, so the oscillator runs' numerics can't be
  cut without moving them by several percent. Kept: the pump's fine sweep only between the two points
  that bracket 0.85 V, binary raw files and a destroy after each noise analysis in the budget's runs,
  with every printed figure the same at all five corners (108 to 104 s at tt). The jitter kick run is
  not step-converged to a few percent: jitter_ps reads 0.262 ps at its 2 ps step, 0.249 ps at 1 ps and
  0.338 ps at 4 ps (tt), well under the 1.5 ps limit either way.

## Bench loop: the settling run's numerics (design review, finding R-9)

Runs of `signoff sim signoff/pll.toml loop --corner C -j 1` unless named; the convergence pair is in
doc/attempts/model_agreement.md.

- **A pure 100 ps phase step moved the settled offset by 17.65 ps at tt (model_agreement 20.97 %).**
  Cause: the default charge tolerance with a 50 ps step bound mis-counted the pump's switching charge.
  Fix: model/stepcap.va bounds the step at 5 ps from 30 ps before each source edge through its driver
  chain, 10 ps from there to 0.6 ns after the later edge, 100 ps on to 1.8 ns through the pump's
  current tail, and 1 ns elsewhere and while the PFD is held. The numerics alone took tt from 20.97 %
  to 11.98 % on the old pump and PFD.
- **A fine bound that ended 0.5 ns after the edges left the charge 0.2 to 1.2 fC off.** Cause: the
  pump's current tail lasts about 1.5 ns. Fix: the 100 ps level to 1.8 ns.
- **The phase block's sine fb kept div8's output stage switching for about 300 ps a cycle under the
  fine bound.** Fix: a 45 ps edge, tanh(50 sin), held low while the PFD is held.
- **fb reached the PFD 1.0 ps late with 10 ps steps through the drivers.** Fix: the 5 ps level through
  each driver chain.
- **The response's offset, taken over the microsecond before the step, still held the end of the lock
  transient at tt (about 2 ps off).** Fix: each response, transistor and model, is taken from its mean
  over the last 0.5 µs before its step; the lock test and row settled_offset keep the microsecond.
- **A tighter chgtol alone, with no bound, put fb's edges hundreds of ps off; bypass changed the pump's
  charge by 1.4 fC.** Neither is used.
- **The ten-cycle run at ff never left its operating point (the bench timed out at 60 minutes).** Cause:
  with the new pump and PFD every stepping method failed under ngspice's HSPICE compatibility, and the
  transient fallback ran on for an hour; without that mode source stepping converged. Fix: gmin
  1e-11 in that deck, with which the operating point converged in 4 s (scratch op of the ff deck);
  rshunt 1e8 also worked, 1e9 did not.

## Bench spe as a closed loop (design review, findings R-1 and R-10)

- **The closed loop started from DC drifted up to 2 ps a cycle (scratch runs at tt).** Cause: the pump's
  switched nodes settling from DC pulled 65 to 110 fC out of vctrl and left the filter's two nodes 10 to
  20 mV apart at the close. Fix: ten coarse start cycles, repeated open-loop estimates, and the
  oscillator's free frequency set at the last open cycle's mean vctrl; the held offset then moves at
  most 1.1 ps.
- **Step bounds of 3 and 4 ps moved the static phase error by 2 to 4 ps.** Fix: 2 ps where the PFD and
  pump switch, 200 ps between; half that and a tenth of chgtol moved it by less than 1 ps at tt.
- **The deck measured edges at 0.9 V at every corner, and its Kvco sanity limit of 50 MHz/V stopped
  ff (20 MHz/V at 0.85 V there).** Fix: half the corner's supply, and Kvco only required positive.
- **An operating point that failed silently dropped the deck's .ic.** Fix: the deck stops with a
  message.
- **The PFD's input inverters turned the difference of edge rates into delay.** Fix: identical
  four-inverter squaring stages on ref and fb inside the PFD (pfd_sq). In a scratch bench with an ideal
  source at the pin, a change of the pin's edge from 20 to 152 ps moved the delay to the internal clock
  by 33.9 ps at tt and 40.2 ps at fs with the old pair, and by 7.5 ps at tt, 13.9 at ss, 1.2 at ff,
  9.5 at sf and 14.9 ps at fs with the stages. The stage adds about 13 µW and, by kT/C over each
  node's slope, about 36 fs rms a path (an estimate, not a simulation).

## The pump's output stage (design review, finding R-2)

- **The pump's error followed the n/p corner.** Cause: the output cascodes' gates loaded the switched
  nodes, which settled over 0.3 to 0.4 ns, as long as the reset pulse. The split, in scratch decks at
  vctrl 0.85 V: the old pump alone, driven from sharp matched edges, erred by -50.6, -26.8 and -6.2 ps
  at tt, sf and fs, and the PFD's up and down pulses differed by under 1 ps, so the spread was the
  pump's. Fix: each source and its cascode stay on and a switch pair at the cascode drain steers the
  current into vctrl or into vc, with local driver inverters: the pump alone reads +0.6, -2.2 and
  +1.3 ps. Not met yet: the switched nodes come within 10 mV in about 230 ps (pa) and 185 ps (na),
  not the 70 ps aimed at; smaller cascodes raised the mismatch to 1.6 to 3.2 %.

## The pump's layout

- **The resistors' guard rings were wired to their terminals, which shorted pg, iref and others to the
  substrate.** Cause: the terminals were read from the ring's contacts. Fix: the tall end contacts.
- **signoff's LVS kept the end dummies, whose gates sat on the mirror gate.** Fix: each dummy's gate on
  its own strip.
- **The first routing channel, outside the widest row, put 135 to 180 fF on up, upb, dn and dnb (5.1 pF
  of wiring in all).** Fix: channels beside the small devices, 9 to 12 fF and 3.1 pF.
- **Magic exits 0 after a Tcl error, so a broken script looked like a pass.** Fix: the script exits 1 on
  an error and `make layout` removes build/layout first.
- **netgen said "Circuits match uniquely" for the layout fault, with only a property error.** Fix:
  layout/lvs.tcl also refuses property errors.
- **The extraction had 442 transistors, one a finger, and bench pump took 171 s of CPU on it against
  32 s on the schematic.** Cause: ngspice's cost follows the instance count. Fix: the same total width
  in a few wide fingers (105 transistors), 57 s. A single wide row of such fingers broke Magic's
  latch-up rules (LU.2, LU.3: a source or drain more than 15 µm from a tap), so each row holds at most
  twelve fingers in its own guard ring.
- **Bench spe gave no value at ss and fs with the new pump.** Cause: vctrl is set by .ic alone, and the
  operating point there put the error amplifier's vc at a rail. A start-up hold through switches,
  open before any offset is estimated, mended tt, ff and sf (within 0.23 ps of the figures without it,
  drift ten times smaller) but made the operating point fail at ss and fs, where ngspice fell into its
  transient fallback for over five minutes, so it was not kept (scratch decks). Mended later by a hold
  through conductances that also holds the pump's vc, and 1 TΩ shunts (below).
- **Bench spe on the pump's extraction gave no value at any corner.** The open-loop estimate of the
  start did not converge within 10 ps at tt, ff and six samples, and the operating point lost vctrl at
  sf and four samples. Cause: the drawn pump's charge a cycle moved 2.2 times as much per ps of skew
  as its schematic's (next note). Fixed with it, and with the start-up hold below.
- **The drawn pump's charge a cycle moved 2.2 times as much per ps of skew as its schematic's, so the
  transistor loop corrected a step about three times as fast as the model (model_agreement 41.6 to
  48.0 %).** Cause: the
  switches' gate nets (gsu, gsi, gsd, gsn) carried 35 to 38 fF of drawn wire each, coupled to each
  other (gsd to gsn 9.3 fF, gsi to gsu 6.7 fF) and to the bias nodes (gsi to ncg 8.2 fF, gsn to fbb
  9 fF), and the local driver inverters (w 1.5 and 2 µm, 0.75 and 3 µm) gave them 250 to 500 ps edges.
  A scratch deck of pfd, cp and bias with vctrl held, ideal 30 ps ref and fb edges and the charge
  counted over one cycle at 2 ps steps and chgtol 1e-17 read 0.44 fC/ps of skew on the old
  extraction against 0.205 on the schematic; removing the gate nets' capacitance from the extraction
  gave the schematic's slope back. Fix: drivers four times as wide (blocks/cp.spice, layout/cp.tcl)
  and every gate trunk three pitches from any other trunk in the routing channels. The new extraction
  reads 0.222 fC/ps in the same deck, and bench loop at tt 4.7 % (table in
  doc/attempts/model_agreement.md).
- **The start-up hold of bench spe stopped the Kvco runs' operating point at tt.** vctrl and the
  filter's C1 node were held through the start by switches to a source and also carried an .ic; at tt
  on the new extraction ngspice fell into its transient operating point and had not left it after 20
  minutes. Each hold alone, or both holds without the .ic, ran (scratch copies of the deck). Fix: the
  hold is a conductance of 0.1 S scaled by a source that falls to zero at the end of the start (no
  current at all after it), and the two nodes carry no .ic.
- **Bench spe's first operating point failed at fs, and at ss once XMGdn was resized.** Gmin and source
  stepping failed (singular at the Kvco varactors' gate nodes), and ngspice's transient fallback, which
  runs the Kvco runs' 5 GHz sources, had not ended after 15 minutes. 1 TΩ from every node to ground
  (rshunt) mended fs but not ss after the resize; 10 GΩ mended both but leaks 85 pA at vctrl, about
  2.7 ps. With 1 TΩ and the pump's vc also held by 0.1 S, which opens the error amplifier's loop at
  the operating point, ss converged without gmin stepping, but three of the ten samples then gave no
  value: an amplifier with a few mV of offset sat at a rail and came back too slowly at 0.4 V (200 fC
  a cycle after the start). Fix: 1 TΩ, and vc held by 1 mS at the operating point only. ss and every
  sample then converged through gmin or source stepping; in the clean-clone CI run of f71546b two of
  the operating points at ff still came from ngspice's transient fallback, which signoff notes.
- **Bench spe's open-loop estimate at 0.4 V at ss swung by ±12 ps without end.** Cause: the estimate
  moved fb by the cycle's charge over icp, but there the charge's slope against skew is about 2.3 icp,
  so each move overshot. Fix: the slope measured over the last two cycles (icp for the first move),
  kept within 0.5 to 4 icp. ss then read 7.5 ps at its worst lock point.
- **Bench loop's settled offset on the drawn pump moved with its numerics.** At tt the run with halved
  bounds and chgtol 1e-15 read 9.48 ps where the normal run (chgtol 1e-14) read 7.97 ps, and the
  normal run settled 3.5 ps away from its own offset after the step (1.5 and 0.2 ps in the tight run).
  Fix: chgtol 1e-15 in the normal run, 3e-16 in the tight one. With the normal bounds at 1e-15 the
  figures came within 0.33 ps of the old tight run's, for 27 % more CPU (1193 s against 938 s at tt).
  A tight run at 1e-16 failed: its steps got so short that d_cosim fell behind ngspice's time
  ("d_cosim behind" at 0.47 µs), which the settling run refuses.

## The check's CPU, third pass (design review, finding R-11)

Runs of `signoff sim signoff/pll.toml BENCH --corner C` under /usr/bin/time, and plain ngspice on the
decks those runs wrote, old and new side by side where CPU is quoted, on a machine shared with other
runs (load average 2 to 20), so CPU figures of runs not made side by side are not compared.

- **Bench loop's settling run spent a fifth of its points in the hold, where nothing it measures
  happens (tt: 29 k of 151 k points in the first 2.57 us).** The hold's points are set by the charge
  tolerance and reltol through every driver's edge, not by the step bounds, which are coarse while the
  PFD is held. Fix: the run starts at chgtol 1e-14 and reltol 1e-2, stops at 2.45 us, before the close
  (2.52 us), sets chgtol 1e-15 and reltol 1e-3 and resumes. ngspice takes an option changed at a stop
  into the resumed run (a hold copy resumed at 1e-15 after 1.2 us at 1e-14 put 14.8 k points into the
  rest of the run, against 15.0 k for a run at 1e-15 throughout and 11.3 k at 1e-14), and the stop must
  be deleted before the resume, or the run stops again at once. The hold went from 27.6 k to 12.8 k
  points at tt; the release came at the same time, the settled offset moved from 2.416 to 2.369 ps and
  the step's offset from 3.373 to 3.358 ps (scratch decks, tt). At ff and fs the settled offsets came
  within 0.01 ps of the earlier clean-clone run's (-0.79 and 7.93 ps in absolute value); ss and sf read
  -4.15 and 2.29 ps, which were not compared with an earlier run (signoff sim at each corner).
- **The looser numerics through the pull-in as well, with step bounds four times as long to 3.0 us
  (tried, not kept).** At tt it saved another 12 k points with the settled offset 0.07 ps from the
  run above, and 42 s of 142 s of CPU to 3.2 us side by side. In the clean-clone CI run of 4986178,
  though, sf locked 0.96 us after the release instead of 0.65 us and was still settling in the settled
  tail: 13.3 ps of deviation there against 3.1 ps, the settled offset -1.06 ps against 2.29 ps and
  model_error_pct 5.55 % against 3.53 %. What the loose pull-in leaves on the filter's C1 decays with
  the loop's slow zero, longer than the 0.6 us left before the tail.
- **Bench loop compared the step responses over 1.5 us.** In 1.5 us runs at every corner the largest
  difference of the two responses came 0.12 to 0.38 us after the step, and after 1.0 us they stayed
  within 1.6 ps of each other (tt) and within 2.5 ps of their own offsets. Fix: 1.0 us, 17 k points
  fewer a corner.
- **Bench loop's ten-cycle run with KLU.** The same time points and 16 % less CPU at tt, 28 % at ff
  (plain ngspice on the ten-cycle decks of tt and ff, each with and without KLU, side by side), power
  within 0.01 %, the same counts and sign, and ref placed within 0.4 ps of the same point; the ss, sf
  and fs runs with KLU gave the same counts and sign. An ff run first looked as if KLU had stopped it,
  because its log says "Too many iterations without convergence": that line is the operating point's
  direct Newton before source stepping, and the run without KLU prints it too.
- **Bench osc's operating points all went through gmin stepping, and at ff most through source
  stepping or ngspice's transient fallback (about 3000 Newton iterations each at ff, as many as the
  transient).** Cause: div2cml's latches sit balanced at DC, and at the cold corners the bank's on
  switches stall direct Newton too. Fix: a nodeset from tt's operating point on the named nodes of the
  bias cell, pump, oscillator, divider and buffer (the varactor's taps as fractions of vdd, every bank
  switch node at 0). Direct Newton then converges in about 12 iterations at tt, ss, ff and fs; at sf
  dynamic gmin stepping succeeds where true gmin stepping was needed before. Side by side: tt 133.5 to
  121.8 s, ff 240.4 to 122.7 s, fs 119.3 to 117.3 s. No band frequency moved by more than 0.0036 %,
  Kvco by 0.021 %, overlap by 0.014 points or stress by 0.02 mV at any corner. Smaller nodesets fell
  back to gmin stepping at tt and were not kept.
- **Bench pump's .dc sweeps ran a whole operating point at each of 19 points (signoff's HSPICE mode),
  60 operating points a run.** Fix: 150 mV steps, 7 points with 0.85 V the fourth. The mismatch is
  largest at an end of the range and the currents are smooth: every printed figure is the same to six
  digits at all five corners and all 20 mismatch samples. 280 to 128 s of CPU for the corners and the
  samples. The layout fault still reads 5.17 % at tt.
- **Bench spe kept every node of every run in memory.** Fix: a .save of the ten vectors its control
  and post script read; every printed figure the same to its last digit at all five corners and ten
  samples, the written files byte for byte the same, 3 to 9 % less CPU at tt (two side-by-side
  pairs). The commands behind `make spe-tight` and `make spe-edges` on the new deck gave the figures
  on record.
- **Bench model: the pump deck tried direct Newton at every .dc point, the PFD deck held the PFD for
  10.6 ns, and the lock and off250 runs wrote vctrl, which nothing reads.** Fix: noopiter, the PFD let
  go at 4.2 ns (reset widths within 0.08 ps at tt and ss), only the read vectors written. About 4 % of
  the bench. The pump's currents and vpre are the same to six digits.
- **Bench model's and bench loop's oscillator decks (model/measure.py) had bench osc's operating-point
  trouble, and there a run ends at about 2.4 ns, so the operating point weighs more.** Fix: both decks
  start from the same nodeset, benches/osc_nodeset.spice (bench osc adds the pump's nodes). At ff one
  four-point deck fell from 11.0 to 7.7 s with the same frequencies to six digits (plain ngspice, side
  by side). Bench model at all five corners against the tree before these cuts: every band within
  0.01 %, bandwidth within 0.2 %, margin within 0.1 deg, cal_ok and off250_locked 1.

- **Bench loop stopped with "No module named 'scipy'" on a fresh machine (signoff sim of bench loop at
  tt, before anything else was installed).** Cause: `make` and `signoff sim` lean on Python packages
  that only .ci/run installs (design review R-14). The runs of this pass were made after
  `pip install numpy scipy matplotlib pytest`; the fix is under "A fresh clone" below.

Tried and not kept:

- **A resistor in place of the idle pump on the bias cell's iref in bench div and bench buffer.** vbn
  came out the same to 11 digits at tt (iref is an output of its own), and bench div fell by 35 %, but
  design review R-3 asks for the real pump on the bias cell in these benches, so it stays. In bench
  buffer it also changed the mismatch samples (duty cycle by up to 0.44 points at sample 7), because the
  kit draws mismatch device by device in netlist order.
- **Bench hold at trtol 14.** 21 % less at tt, but pfd_mw moved by -1.2 % at ss and +2.3 % at sf.
- **Bench spe with fewer start cycles, open cycles at the coarse bound or shorter Kvco runs.** Each
  lock point starts from the offset the one before reached, and the start's one-cycle estimate at the
  20 ps bound is ragged in the skew, so any change to the 0.85 V point's path moved the 0.4 V figure by
  up to 0.9 ps and the spur by up to 8 dB (ss, sample 5) for 10 to 25 % of the bench.
- **KLU in bench model's oscillator decks and kick run.** 5 % less, but bands moved by up to 140 kHz
  and one bandwidth by 0.13 % at fs; not worth the margin.
- **A coarse step before bench model's oscillator read window.** The window opens on the first
  crossing after 1.2 ns, and a coarser start moved that crossing by up to a period, which moved bands by
  up to 0.9 MHz.

## The pll_ctrl harness (design review, finding R-18)

- **The compiled pll_ctrl harness was a cache that benches loop, model and logic shared.** Cause:
  tb/cosim.py built it on first use into build/harness/KEY/, and whichever bench ran first compiled
  it while the others waited on a file lock, so a single `signoff sim` depended on what had run
  before it. Fix: `make harness`, part of `make build`, compiles it into build/harness/pll_ctrl/ and
  records the key of its sources and tools there, and compiles it again only when that key changes. A bench only looks it up and fails with "run make harness"
  when it is missing or its key is not that of today's sources. The logic fault remakes it in its
  patched copy with `make -s harness`. The logic bench read failures = 0 as before, and a copy with
  the fault's patch gave case_neighbour = 0 after `make -s harness` and stopped on the old harness
  without it.

## A fresh clone (design review, finding R-14)

- **`make` on a fresh clone stopped at "layout of cp: there is no file build/layout/cp.mag".** Cause:
  target loop ran `signoff sim` alone, so nothing drew the pump, compiled the model's Verilog-A or
  the harness, and the Python packages came only from .ci/run. Fix: target loop depends on make deps
  (pip installs numpy, scipy, matplotlib and pytest where one is missing), osdi, harness and
  build/layout/lvs.ok, which the pump's drawing writes only after netgen matches it with its
  schematic, and which is redrawn only when layout/*.tcl or blocks/cp.spice change. make check runs
  make deps first, so .ci/run has no pip line of its own. A fresh clone of 7948aa2 with python3 a new
  virtual environment and an empty HOME ran `make` to bench loop's rows at tt in 381 s (README).

## The logic through the stock flow

- **lockdet's window sum missed setup by 0.07 ns at the slow corner (first run of the flow at 40 %
  utilisation).** Cause: the platform's full-adder map (cells_adders_hd.v) turns the window count and
  the sum into a ripple chain of fa and ha cells, 12.4 ns at ss, 100 °C and 1.60 V, and repair_timing
  could not mend it after placement. Fix: ADDER_MAP_FILE left empty, so ABC maps the adders with its
  speed script; setup slack at the slow corner went to +1.1 ns. SWAP_ARITH_OPERATORS was tried in its
  place and stopped synthesis, since it needs OPENROAD_HIERARCHICAL.
- **The router took most of the flow's CPU (504 s at 40 % utilisation, two threads).** Detailed
  routing took 148 s of wall time and the global router's pin access 39 s for about 2,400 cells. Trial
  runs at 30 and 25 % took 366 and 342 s of CPU with 54,000 and 65,000 µm² of core against 40,000;
  30 % is kept (bench flow, 413 s of CPU with KLayout's DRC, in `signoff sim signoff/pll.toml flow`).


## The phase detector's gain (design review, finding R-17)

- **The first sweep of charge against skew never crossed zero.** Cause: fb's source edges were placed
  against ref's, but fb reaches the PFD through div8's output stage 143.6 ps later than ref through
  its input buffer (tt), so every skew at the PFD lay between +109 and +179 ps. Fix: a three-cycle run
  with the PFD held measures the drivers' own skew first (model/measure.py, driver_skew), and the
  sweep's source skews are offset by it.
- **The loop's bandwidth missed at fs once the model took the measured gain** (2.523 MHz in band 5
  against 2.5 MHz, bench model at fs). Cause: the filter was sized for the pump's DC current, and the
  PFD and pump deliver 1.11 to 1.17 times it per picosecond of skew near lock. Fix: R down by 0.9 and
  C1, C2 up by 1/0.9 (9.6 kohm, 33 pF, 2.2 pF), which keeps the zero, the pole and the phase margin;
  the bandwidth reads 1.83 to 2.30 MHz over the five corners (doc/attempts/loop_bandwidth.md,
  attempt 4).
- **With the measured gain, bench loop's model agreement fell from 3.35 to 6.68 % at tt.** Cause: the
  gain is the slope near lock; at the step's 100 ps the transistors deliver about the DC current a ps,
  so the model's response runs a few ps ahead in the first 100 ns. Not fixed: the row holds (20 %),
  and the model's pump keeps one gain per vctrl.


## The C bring-up

- **The bring-up's harness did not link: bringup_next was undefined.** Cause: vlnggen has Verilator
  build an executable besides the library that d_cosim loads, and only the SystemVerilog went to
  Verilator, so the DPI import of tb/fwmaster.sv had no body at that link. Fix: tb/cosim.py compiles
  the C driver with gcc first (C11, -Werror), gives the objects to Verilator as well, and links them
  into harness.so again after vlnggen.
- **STATUS.done can read 1 during the bias wait of a new bring-up.** Cause: bandsearch clears its done
  flag only when a search starts, so after CTRL.enable is dropped and set again the previous search's
  done stays visible through the bias wait and the VCO start. A driver that took it would wait for
  lock before the search had even run. Fix: lc_bringup counts done only in state 4 (close) or later;
  sw/tests/test_regs.c (test_stale_done) holds it, and the datasheet's register map says so. The
  logic is unchanged.
