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
