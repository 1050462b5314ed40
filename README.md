# leitclock

leitclock is a 5.0 GHz integer-N charge-pump PLL with an LC oscillator on SKY130 at 1.8 V: the transmit
clock of a half-rate 10 Gb/s serializer, which uses both clock edges. It multiplies a 156.25 MHz reference
by 32. Every analog block is designed at transistor level as a hand-written SPICE subcircuit on the
SKY130 kit; the control logic is SystemVerilog, and a behavioural model in ngspice runs the loop for its
dynamics, calibration and noise. The charge pump is drawn in Magic from a Tcl script and signed off
on its extraction, which every loop bench simulates, and the logic is placed and routed by OpenROAD's
stock flow. A C driver in sw/ brings the PLL up through its registers, and doc/datasheet.md reports
every row with its source, the areas, the pins, the registers and the start-up sequence.

## Block diagram

```
 ref 156.25 MHz ─►┌─────┐ up/upb ┌──────────┐ vctrl ┌────────┐   ┌───────────────────────┐ tankp/n ┌────────┐ clkp/n
                  │ pfd │───────►│    cp    │──────►│   lf   │──►│ vco + varactor        │────────►│ cmlbuf │─► 5.0 GHz
        fb ──────►│hold │ dn/dnb │ (erramp) │       │ preset │   │ + capbank + coil (pi) │         └────────┘
        │         └─────┘        └──────────┘       └────────┘   └───────────────────────┘
        │            ▲                ▲ iref            ▲ vpre      ▲ b3..b0 │
        │            │   ┌──────┐     │                 │           │        ▼
        │            │   │ bias │─────┴─────────────────┴── vbn ──► div2cml ─► cml2cmos ─► div2tspc ─► div8 ─┬─► fb  156.25 MHz
        │            │   └──────┘ ▲ en, psel1:0                                                               └─► fb4 39.06 MHz
        └────────────┼────────────┼──────────────────────────────────────────────────────────────────────────────┘  │
 ref ─► refdiv2 ─► clk 78.125 MHz ─► pll_ctrl ─► en, hold, preset/presetb, psel1:0, b3..b0                             │
                                      ▲  └─ bus: sel, we, addr, wdata, rdata                                          │
                                      └─────────────────────────────────────────── fb4 ────────────────────────────────┘
```

Leaf blocks, one subcircuit a file, in blocks/: bias, pfd, cp, lf, vco, varactor, capbank, div2cml,
cml2cmos, div2tspc, div8, refdiv2, cmlbuf; the coil's pi model in blocks/coil.spice; the levels above
(osc, divider, pll) only instantiate. The control logic pll_ctrl is SystemVerilog in rtl/.

## Results

The check is `bash .ci/run`: it builds the logic, the model, the C driver and the pump's layout, runs the
tests of the project's own measurements and the driver's, and then `signoff run` on signoff/cp.toml (the
drawn pump alone) and on signoff/pll.toml. "Schematic" means the blocks' hand-written netlists with
junction areas and wire loads, "pump extracted" that the bench simulates the pump's layout extraction in
place of its schematic, and "model" the behavioural loop on parameters measured from those netlists at
the same corner. "Worst" is the worst value over the corners (tt, ss, ff, sf, fs); for a mismatch row
it is the worst of a fixed-seed run at tt (ten samples for the static phase error, twenty for the
pump's mismatch and the duty cycle), not a bound on the spread.

Every figure in the table comes from one run: `bash .ci/run` on a clean clone of 362dfac on
2026-12-24 (8 cores, empty HOME), whose report is build/signoff/pll/spec/table.md; benches/results_table.py
writes the table from it. The flow's rows are judged once ("tt") over the flow's own slow and fast
corners. The verdicts were SIGNOFF PASS for signoff/cp.toml and SIGNOFF PASS for signoff/pll.toml: signoff's
spec check passed 32 of 32 items and its faults check 4 of 4, while the stretch rows osc_stress,
static_phase_error_10ps and power_20mw were printed as missed (they gate nothing). Every figure of the rows that ran before is the same
as in the clean-clone run of 3fadfb0, since no block, bench or model changed in between.

| row | limit | worst | where | from | state |
|---|---|---|---|---|---|
| Lowest frequency reached, any band, control 0.4 to 1.3 V | at most 4.9 GHz | 4.6659 GHz | ff | schematic | met on the schematic |
| Highest frequency reached, any band, control 0.4 to 1.3 V | at least 5.1 GHz | 5.4044 GHz | ss | schematic | met on the schematic |
| Least overlap of bands adjacent in frequency, as a share of one band's span over 0.4 to 1.3 V | at least 10 % | 63.182 % | ss | schematic | met on the schematic |
| Largest gate-source, gate-drain or drain-source voltage of a 1.8 V device in the oscillator, bank switches included | at most 1.98 V | 2.2486 V | ff | schematic | missed on the schematic (stretch) |
| Highest input the chain divides by exactly 32, above the oscillator's highest (top band, control at either rail) | at least 5 % | 40 % | ss | schematic | met on the schematic |
| Up/down current mismatch over 0.4 to 1.3 V | at most 2 % | 0.62307 % | fs | pump extracted | met on the schematic |
| Up/down current mismatch over 0.4 to 1.3 V, every mismatch sample | at most 2 % | 1.2045 % | tt sample 10 | pump extracted | met on the schematic |
| Static phase error at the worst control voltage, leakage included | at most 25 ps | 12.667 ps | sf | schematic, pump extracted | met on the schematic |
| Static phase error, every mismatch sample | at most 25 ps | 13.978 ps | tt sample 6 | schematic, pump extracted | met on the schematic |
| Static phase error, stretch limit | at most 10 ps | 12.667 ps | sf | schematic, pump extracted | missed on the schematic (stretch) |
| Reference spur from the control ripple and the measured oscillator gain | at most -40 dBc | -77.3 dBc | ss | schematic, pump extracted | met on the schematic |
| Output duty cycle at the differential crossing | at least 48, at most 52 % | 50.001 % | fs | schematic | met on the schematic |
| Output duty cycle at the differential crossing, every mismatch sample | at least 48, at most 52 % | 49.725 % | tt sample 13 | schematic | met on the schematic |
| Phase margin, worst band that can hold 5 GHz | at least 55 deg | 57.342 deg | ss | model | met on the schematic |
| Open-loop unity-gain frequency, every band that can hold 5 GHz | at least 1.5, at most 2.5 MHz | 2.3039 MHz | fs | model | met on the schematic |
| Lock from a preset band and the preset control voltage | at most 4 us | 1.346 us | ss | model | met on the schematic |
| Cold start: the band search picks a band in which the loop locks (1 = yes) | at least 1 | 1 | tt | model | met on the schematic |
| Integrated jitter, 10 kHz to 40 MHz, from simulated device noise | at most 1.5 ps | 0.2462 ps | ss | model | met on the schematic |
| Integrated jitter, stretch limit | at most 0.3 ps | 0.2462 ps | ss | model | met on the schematic (stretch) |
| Closed loop reaches and holds lock at the typical corner (1 = yes) | at least 1 | 1 | tt | schematic, pump extracted | met on the schematic |
| Closed loop reaches and holds lock from preset codes and a phase error: within 20 ps of its settled offset (1 = yes) | at least 1 | 1 | tt | schematic, pump extracted | met on the schematic |
| Every feedback period is 32 oscillator periods, all blocks on transistors (1 = yes) | at least 1 | 1 | tt | schematic, pump extracted | met on the schematic |
| The loop corrects a phase error in the right sense, all blocks on transistors (1 = yes) | at least 1 | 1 | tt | schematic, pump extracted | met on the schematic |
| Largest difference of the phase-step responses, model against transistors, each from its own settled offset, as a share of the step | at most 20 % | 7.16 % | fs | schematic, pump extracted | met on the schematic |
| Power of the whole loop on transistors | at most 36 mW | 26.96 mW | tt | schematic, pump extracted | met on the schematic |
| Power of the whole loop, stretch limit | at most 20 mW | 26.96 mW | tt | schematic, pump extracted | missed on the schematic (stretch) |
| Failed checks of the self-checking bench, loops closed around the model | at most 0 | 0 | tt | logic around the model | met |
| Where no band can reach 5 GHz, the search ends with its failure flag (1 = yes) | at least 1 | 1 | tt | logic around the model | met |
| Outputs unknown after reset, in Icarus | at most 0 | 0 | tt | logic (Icarus) | met |
| Routing and DRC violations of the logic's layout | at most 0 | 0 | tt | logic's layout | met |
| Worst setup slack of the routed logic, slow and fast corners, 5 % derate | at least 0 ns | 1.0892 ns | tt | logic's layout | met |
| Worst hold slack of the routed logic, slow and fast corners, 5 % derate | at least 0 ns | 0.0953 ns | tt | logic's layout | met |
| Failed steps of the C bring-up code, run through Verilator against the model | at most 0 | 0 | tt | C code around the model | met |
| Settled offset of the settling run that pll_ctrl presets, closes and releases, as an absolute value | at most 100 ps | 7.91 ps | fs | schematic, pump extracted | met on the schematic |
| Drift of vctrl from vpre while the search holds the PFD and presets the filter, fb 3 % off (design review, finding DR-1) | at most 5 mV | 0.00048037 mV | ss | schematic, pump extracted | met on the schematic |
| The model locks when closed in the right band after running with hold high in a band 250 MHz off (1 = yes) | at least 1 | 1 | tt | model | met on the schematic |

The drawn pump alone (signoff/cp.toml, same run) is DRC clean in the kit's KLayout deck and Magic's full
rules, matches its schematic in LVS, reads 0.199 to 0.623 % of mismatch on its extraction over the five
corners, and takes 55558 µm² (cp.area_um2). Its layout fault (one down-source finger 20 µm short) was
refused by LVS.

The datasheet (doc/datasheet.md, written by `make datasheet` from the same run) gives every row with
its corner and source, the areas, the pins, the register map and the start-up sequence.

## Loop benches

Bench loop (model/loop.py) makes the check's two runs in place of the whole transistor loop, whose
8 µs of settling and step would take hours a corner (design review, finding DR-7). In the settling run
the PFD, pump, filter, bias, reference buffer and refdiv2 are transistors, the oscillator and dividers
one phase-domain block fitted to this corner's oscillator, and pll_ctrl runs in d_cosim on refdiv2's
clock: the bus writes the band in manual mode, and the sequencer enables the bias, presets vctrl,
closes the loop and releases the PFD (about 2.57 µs), with no source on hold, preset or presetb
(DR-11). Its step is bounded at 5 ps through each clock driver, 10 ps where the PFD and pump switch,
100 ps through the pump's current tail to 1.8 ns after the edges, and 1 ns between them and while the
PFD is held (model/stepcap.va), with chgtol 1e-15 C and device bypass. Until 2.45 µs, while the PFD is
held, the run goes at chgtol 1e-14 C and reltol 1e-2; it then stops and resumes at the normal numerics,
before the close. `make loop-tight` halves the bounds, takes chgtol to 3e-16 C, turns bypass off and
keeps its numerics from the start: on the pump's extraction and the filter of 3fadfb0 at tt
(2026-12-24) it read a settled offset of 2.34 ps, a step offset of 3.08 ps and model_error_pct 6.24 %,
where the CI run above read 2.84 ps, 3.43 ps and 6.67 % (the method: doc/failures.md, the check's CPU,
third pass). Once settled, at 4.6 µs, every reference edge comes 100 ps later, and the
model makes the same step on this corner's pump, filter, PFD and band; each response is taken from its
own mean over the 0.5 µs before its step and compared over the 1.0 µs after it.
The ten-cycle run has every block on transistors, started in lock, and places ref 100 ps ahead of fb
by stopping once the dividers run and resuming with ref moved. doc/lock_transient.png shows the
settling run at tt (model/plot_lock.py, from the CI run above).

Bench spe is the closed pump bench with oscillator gain. pfd, cp, lf and bias are transistors, with a
phase-domain oscillator and divider (model/spe_osc.va) whose gain is the Kvco measured at that corner
from the loop's varactor in the tank's swing, locked in turn at vctrl 0.4, 0.85 and 1.3 V. ref comes from a
50 Ω source through the reference buffer and fb through div8's own output stage. After an open-loop
estimate of the offset the loop runs closed, and the offset at the PFD's pins over its last cycles is
the static phase error; vctrl's ripple at fref through Kvco is the spur. Through the start vctrl and
the filter's C1 node are held at the lock point by conductances that then fall to zero, and the pump's
vc by 1 mS at the operating point only, so every corner and sample starts where it should. Its step is
bounded at 2 ps around the edges with ngspice's chgtol of 1e-14 (the 1e-17 the deck used to name was
dropped by each reset and never reached a run). `make spe-tight` halves the bound and takes chgtol to
1e-15, which moved the figures at tt and sf by under 0.2 ps, and `make spe-edges` (30 and 150 ps edges
on ref's source instead of 100 ps) by at most 0.33 ps (doc/attempts/static_phase_error.md, attempt 4
and its correction). Rerun at tt on the filter of 3fadfb0 (2026-12-24), `make spe-tight` read 6.890,
2.445 and -6.243 ps at 0.4, 0.85 and 1.3 V against the CI run's 6.779, 2.475 and -6.251 ps.

Open budget items of the plan (no row of the specification):

- Kvco at the 5 GHz points reaches 155-239 MHz/V over the five corners against the plan's 175-225 MHz/V
  (bench osc, kvco_min_mhzv and kvco_max_mhzv, in the CI run above); a fit of the varactor's levels over all five
  corners reaches only about +-21 % (doc/attempts/loop_bandwidth.md). The bandwidth row holds in the
  model.
- Icp*R 1.900 V at tt (against the filter's 9.6 kohm), -4.83 % at sf and +3.59 % at fs against +-5 %
  (bench pump, icp_r_v, in the CI run above). The pump's iref node sits at 0.21 V at sf, which costs
  about 1.7 %.
- The varactor's gates settle with about 340 ns after a vctrl step, so the oscillator's gain at the
  loop's 2 MHz crossover is about 92 % of its static value with 1.1 degrees lost (scratch step runs, tt).
  Neither the model nor the settling run includes it; faster gates moved band 8 into the bandwidth row
  and were put back (doc/attempts/loop_bandwidth.md, attempt 3).
- The bias cell's flicker on vbn, through the VCO's tail and the pump, is the largest jitter source
  (183 fs of 244 fs at tt, bench model in the CI run above).
- PFD reset pulse 214-219 ps at tt (bench model's PFD run, in the CI run above); over the corners 167-283 ps against
  150-250 ps in earlier scratch runs (doc/failures.md).
- Oscillator amplitude 0.772 V differential peak at ss against 0.8 V (bench osc at ss, amp_v, in the CI run above).
- The corner crossings (doc/crossings.md, `make crossings` of dd9494f on the drawn pump, every bench):
  at ff_rc_high the varactor's 123 MHz/V at the searched band's 5 GHz point leaves the model's
  bandwidth at 1.224 MHz and bench loop's settling run locking too late for its run (signoff/pending,
  crossing_ff_rc_high); every other row holds at every crossing, the static phase error at 7.8 to
  11.2 ps.

## Charge pump and its layout

The pump (blocks/cp.spice) follows Design of High Performance Low Current Mismatch Charge Pump,
section 4: low-voltage cascode mirrors copied from one 20 µA reference, an error amplifier that holds
the idle node vc at vctrl, and half-size charge-removal devices. Each 200 µA source and its cascode stay
on all the time. A switch pair at the cascode drain (pa for up, na for down) steers the current either
into vctrl or into vc, and four inverters inside the pump drive the pairs, so each PFD output sees
one driver's gates. Nothing with a large capacitance switches, so the pump's charge no longer depends on
which device of a pair turns on first. With sharp matched edges the pump alone errs by +0.6, −2.2 and
+1.3 ps at tt, sf and fs (scratch split runs, doc/attempts/static_phase_error.md, attempt 3), where the
previous pump erred by −50.6, −26.8 and −6.2 ps. The switched nodes still take about 230 ps (pa) and
185 ps (na) to settle within 10 mV, against the 70 ps aimed at.

Both PFD inputs pass through identical four-inverter squaring stages inside the PFD, so the edges the
flip-flops compare are alike whatever drives ref. A change of the pin's edge from 20 to 152 ps moves
the stage's delay by 7.5 ps at tt and up to 14.9 ps at fs, against 33.9 and 40.2 ps with the previous
input pair (scratch bench of the stage alone).

The pump is the one drawn block. layout/cp.tcl places Magic's sky130 device generators from a table of
the schematic's devices and wires them, and layout/lvs.tcl extracts the layout and compares it with
blocks/cp.spice in netgen. The up source, its copy and the reference are interdigitated in two rows of
80 µm fingers with a middle row for the reference and the amplifier's tails; the down source and its
twin sit in common centroid. Every row ends in a dummy and has its own guard ring, because a single
wide row broke the latch-up rules. The up and down switch pairs are mirrored about the middle, between
their charge-removal devices. Each schematic device is drawn as a few wide fingers of the same total
width, so the extraction has 109 transistors instead of the 442 of one finger a unit. The switches'
gate nets carry about 35 fF of wire each, so their drivers are four times as wide as the schematic
alone would need (six times for XMGdn) and each gate trunk keeps three pitches from every other
trunk: with the first drivers and one pitch the gates took 250 to 500 ps edges and the drawn pump's
charge a cycle moved 2.2 times as much per ps of skew as its schematic's (doc/failures.md, the pump's
layout). The down switch's turn-off driver (XMGdn, 4.5 µm) is sized to centre the drawn pump's static
phase error, about -7 ps per µm at tt (scratch runs of bench spe on the extraction). `make layout` draws it into
build/layout and fails on an LVS mismatch. doc/cp_layout.png is drawn from that layout by
layout/plot_layout.py.

## Control logic

pll_ctrl (rtl/) runs on clk, the reference divided by two by the transistor refdiv2 (78.125 MHz). rst_n
is asserted asynchronously and released synchronously, once in the clk domain and once in the fb4
domain. Every analog control (en, hold, preset, presetb, psel1:psel0, b3..b0) comes straight from a
flop, and presetb is the inverse of the preset flop.

After CTRL.enable is set, the sequencer waits 128 cycles for the bias and 32 for the oscillator, with
the PFD held (hold high) and vctrl preset to 0.85 V (preset high, psel 00). It then runs the band
search, or in manual mode takes BAND.manual. The loop is closed by dropping preset, and hold follows
4 cycles later, so the PFD lets go on a reference edge with vctrl already free.

The feedback is counted by a free-running Gray counter clocked by fb4, which clk samples through a
two-flop synchroniser. A window is the difference of two samples, so at exactly 5.0 GHz a window of W
clk cycles holds W/2 counts.

The band search is binary at 0.85 V with W = 1024 (512 counts at 5.0 GHz). Both bands either side of
the crossing are counted again and the one nearer 512 is kept. That band is then counted at 0.45 V
(psel 01) and at 1.25 V (psel 10), and the two counts must bracket 512. If the 0.45 V count is still
above 512 the band is too fast even at the bottom, so code + 1 is checked, and if the 1.25 V count is
below 512, code - 1 is checked. If the neighbour fails too, STATUS.cal_fail is set and the loop is
closed in whichever of the two bands missed 512 by fewer counts (state 7). Every window is preceded by
160 cycles (2.05 µs) of preset settle.

| step | cycles | time |
|---|---|---|
| bias wait | 128 | 1.64 µs |
| VCO start | 32 | 0.41 µs |
| one search window (settle + count) | 160 + 1024 | 15.2 µs |
| whole search, bracket met | 8 windows + 160 | 123 µs |
| whole search, neighbour checked | 10 windows + 160 | 154 µs |
| close (preset low to hold low) | 4 | 51 ns |
| lock window | 256 | 3.28 µs |
| locking to locked (32 windows) | 8192 | 105 µs |

After the close, windows of 256 cycles run back to back and each adds (count - 128) to a running sum.
In locking (state 5), 32 windows in a row with the sum within ±1 set locked (state 6). The run of good
windows starts over when the sum leaves ±1 (the sum is then cleared), on the first step of the sum after
a restart, and on a step the same way as the one before. Only a step back is jitter at a count
boundary, so a loop more than about 1.2 MHz off at the output never reads locked, whatever its phase
when the count starts. In locked, a sum outside ±3 is a loss of lock: STATUS.lol is set, and the search
runs again if CTRL.research is set, else the logic goes back to locking with the sum cleared. locked is
never set in the failed state.

A watchdog in the fb4 domain counts fb4 cycles and is cleared by a toggle of clk/8. After eight fb4
cycles with no toggle (about 200 ns) it raises a flag, and STATUS reads locked 0, lol 1 and ref_lost 1 at
once, although clk is stopped (rdata is combinational while sel is high). When clk runs again, the
sticky STATUS.lol and STATUS.ref_lost are set before the flag drops, and the logic acts as on a loss of
lock.

Manual mode (CTRL.manual) skips the search: the band is BAND.manual and vctrl is preset at 0.85 V from
enable, so the loop closes right after the VCO start. STATUS.done and cal_fail stay 0 in manual mode,
and with CTRL.research also set a loss of lock hands back the manual band at once.

### Registers

The bus is synchronous to clk, and rdata is combinational while sel is high. The register map (CTRL,
BAND, STATUS, COUNT and ID) is in the datasheet. STATUS.done keeps the last search's result until a new
search starts, so software counts it only once STATUS.state is 4 (close) or later.

`make build` lints the logic with Verilator (-Wall) and synthesises it with Yosys (read_slang); a
warning or a latch fails it. The reset test (tb/reset_tb.sv, Icarus) checks that every output is known
after reset with fb4 running, with fb4 stopped and with fb4 stopping while locked. The logic bench
(tb/logic_bench.py) runs pll_ctrl through ngspice's d_cosim (Verilator) around the behavioural model,
with a scripted bus master and a monitor beside it in tb/; the bus master is chosen by a macro, and
bench bringup puts the C driver's master in its place (C bring-up, below). Its cases are cold, no_band, neighbour, research, slip,
clamp_8mhz, clamp_2mhz, ref_stop and registers (the docstring of each says what it checks). The
harness that d_cosim loads is compiled by `make harness` (part of `make build`) into
build/harness/pll_ctrl with the key of its sources and tools. Benches logic, model and loop never
compile it: each fails with "run make harness" when the harness is missing or its key is not that of
today's sources.

### Layout of the logic

pll_ctrl is placed and routed by OpenROAD's stock flow (OpenROAD-flow-scripts in $FLOW_HOME, platform
sky130hd) from flow/config.mk and flow/pll_ctrl.sdc. Bench flow (flow/flow.tcl) runs it afresh in
build/flow at 30 % utilisation, with the kit's Liberty at two corners in one session: slow is ss at
100 °C and 1.60 V, the kit's nearest view below the loop's ss corner (1.71 V, 125 °C), and fast is ff
at -40 °C and 1.95 V. The SDC sets a 5 % derate, early and late, on cells and nets, and the flow
repairs hold to a margin of 0.1 ns. The platform's full-adder mapping is left out, because its ripple
chains made lockdet's window sum miss setup at the slow corner (doc/failures.md).

| clock or port | constraint |
|---|---|
| clk | 12.8 ns (78.125 MHz), 0.1 ns uncertainty |
| fb4 | 22.2 ns (45 MHz, the top of the highest band divided by 128), 0.1 ns uncertainty |
| sel, we, addr, wdata | arrive 0.5 to 4.0 ns after clk, driven by a buf_2 |
| rdata | needed 4.0 ns before the next clk edge, no earlier than clk, 10 fF |
| en, hold, preset, presetb, psel1:0, b3..b0 | needed 6.0 ns before the next clk edge, no earlier than clk, 20 fF |
| rst_n | asynchronous, bounded at 12.8 ns, no hold check |

Each crossing between clk and fb4 ends on the first flop of a two-flop synchroniser: the Gray count
into clk, and refwatch's beat, its acknowledge and its lost toggle. Each gets a bound of one clk period
(set_max_delay with -ignore_clock_latency) and no hold check, so the Gray bits arrive within one clk
period of each other. The read of refwatch's pending flag through STATUS is asynchronous by design and
gets the same bound into rdata. Every other path between the two clocks is timed as synchronous, so
a crossing added without a synchroniser shows as a violation.

Bench flow fails when a flow step stops or a report can't be read. It prints the router's DRC
violations, KLayout's DRC from the platform's deck on the final GDS, the nets that break the antenna
rule, and their sum (row flow_violations), the worst setup and hold slack at each corner from the
flow's final extraction and the worst of the two (rows flow_setup and flow_hold), the core area, the
cells' area and count (fill cells aside), and its own wall and CPU time. The flow's own `make lvs`
fails as installed (its deck can't read a resistor of the cells' CDL), and no row asks for the logic's
LVS, so the routed logic is not compared with its netlist. Nothing the flow writes is committed.

| figure (bench flow, clean-clone CI runs of 4b518fe, 3fadfb0 and 362dfac, the same in each) | slow | fast |
|---|---|---|
| setup slack | 1.0892 ns | 3.5404 ns |
| hold slack | 0.3322 ns | 0.0953 ns |

The router, KLayout's DRC and the antenna check found no violation. The core is 53,814 µm², of which
the 2,635 cells (taps included, fill cells aside) take 18,898 µm².

## C bring-up

The driver (sw/leitclock.h, sw/leitclock.c) is plain C11 with no allocation. It reaches the bus through
three functions that the system supplies, lc_hal_read, lc_hal_write and lc_hal_delay_us, and its
time-outs are counts of polls, one every 2 µs. lc_bringup checks ID, turns the PLL off and clears the
sticky flags, then either starts a search (CTRL enable and start) and polls until it is done, or writes
BAND.manual and sets CTRL enable and manual. It then polls until locked, reads COUNT, BAND and STATUS,
and returns a status code: a search that does not end within 400 µs, STATUS.cal_fail, no lock within
300 µs, or a COUNT more than one away from 128 each return their own error. lc_service reads STATUS in
operation, reports a loss of lock or of the reference and clears the flag by writing 1 to it. The
datasheet lists the sequence with its register writes and every status code.

In simulation the driver runs against the model through Verilator. tb/fwmaster.sv takes the place of
the scripted bus master in the d_cosim harness (the macro BUS_MASTER), and at each free bus cycle it
asks the C side for its next request through DPI. sw/sim/bus_dpi.c runs the driver as a coroutine
(ucontext), so the driver's blocking calls become bus cycles with busmaster's timing, and a delay
becomes a wait in clk cycles. The C is compiled by gcc as C11 with -Werror and linked into the
bringup harness by `make harness`. Bench bringup (tb/bringup_bench.py) runs four cases on the model's
tt parameters (tests/cases/model_tt.json) and prints failures for row bringup:

| case | what runs | what must hold |
|---|---|---|
| cold | lc_bringup in automatic mode | returns success in a band the search may pick, COUNT 128 ± 1, state 6, BAND equal to b3..b0, the model phase-locked at the end |
| manual | lc_bringup in manual mode with the cold start's band | returns success in that band with no search (no poll of done, STATUS.done 0) |
| no_band | lc_bringup in automatic mode, every band above 5 GHz | returns the calibration error, state 7, the nearest band, locked never set |
| ref_stop | manual lock, the reference stopped for about 1 µs, then lc_service | the reference loss reported, lol and ref_lost seen and read back clear |

A case that can't run counts as failed. In the clean-clone CI run of 362dfac every case passed: the
cold start's search ended in band 6 with done 125.7 µs and locked 230.6 µs after the reset, and COUNT
read 128 (bench bringup, cold_band, cold_done_us, cold_locked_us). The driver's own tests (sw/tests/test_regs.c, run by
`make tests`) run it against a register file that keeps time: a write, a read-back, a
write-one-to-clear, a time-out that expires after its count of polls, and the bring-up and service
paths with their status codes.

## Behavioural model

The model (model/) is one loop in ngspice. pllcore.va (OpenVAF) holds the oscillator, the pump and the
filter. The oscillator integrates only the excess phase, φe = ∫ 2π (f_b(vctrl)/32 − fref) dt, from band
b's tuning curve measured at that corner, and puts out fb = sin(2π·fref·t + φe). The pump gives ±Icp
while up or dn is high, with the measured up and down currents and leakage, clamped to the pump's
measured output range, and both sources scaled by the phase detector's gain over the DC current
(design review R-17): g(vctrl), a parabola through the gains measured at 0.4, 0.85 and 1.3 V. The
filter has the corner's R, C1, C2 and its preset switch (lf.va is the same filter alone, for the open
loop's .ac). The three sit in one module because ngspice spends a parallel
region on every OpenVAF model type at every iteration. The PFD is an XSPICE tristate behind adc_bridge
with every delay given, held in reset by hold, and fb4 and clk come from XSPICE dividers.
model/pllmodel.py writes the model's SPICE from a parameter set.

Bench model (model/bench_model.py, through `model/loop.py model`) measures the parameters at its corner
from the transistor blocks: the pump's currents, mismatch, leakage and range (cp with bias), R, C1, C2
and the switch resistance (lf), the PFD's reset pulse, the phase detector's gain, and every band's
tuning curve (all bands at 0.4, 0.85 and 1.3 V, the bands that can hold 5 GHz and their neighbours also
at 0.625 and 1.075 V). It then prints the phase margin and bandwidth of every band that can hold 5 GHz,
from an .ac of the model's open loop with the gain at the band's lock point (cross-checked against
model/budget.py's closed form), the lock time from the preset band and vctrl, the cold start with
pll_ctrl in d_cosim (calibration), a start 250 MHz off (DR-2), and the jitter.

The phase detector's gain is the charge the PFD and the pump deliver a reference cycle per unit of
skew near lock, which is 1.11 to 1.17 times the pump's DC current (bench model at the five corners
in the clean-clone CI run of 3fadfb0). model/measure.py measures it in a transient of pfd and the pump's extraction with the bias
cell, ref and fb from 30 ps source edges through 50 Ω and bench spe's drivers, and vctrl held at 0.4,
0.85 and 1.3 V: fb's skew behind ref at the PFD steps from -30 to +30 ps in 5 ps steps, a quadratic
through the settled cycles' charges within 20 ps of the zero crossing gives the lock skew and the slope
there. Bench model prints both (pd_gain_*_ua, pd_gain_*_ratio, pd_lock_skew_*_ps) and how settled the
cycles were (pd_settle_*_ps); `make model-tight` halves the step bound where the PFD and pump switch,
which moved the gain at tt by at most 0.36 % (doc/attempts/loop_bandwidth.md). The gain comes from the
PFD's reset timing about coincident edges (doc/attempts/static_phase_error.md). It is a small-signal
figure: at ±100 ps of skew the charge rises by about the DC current a ps, so in a 100 ps step the model
runs a few ps ahead of the transistors in the first 100 ns; bench loop's model step measures the gain
at its lock point, and model_agreement judges the difference.

The jitter is an estimate from simulated device noise, because ngspice has no periodic noise analysis
and its devices are silent in transient. model/budget.py takes the pump's noise from .noise of cp with
bias at the lock point (both switches on, scaled by the reset pulse's duty), the filter's from .noise of
lf, the oscillator's from its impulse sensitivity (24 small charge kicks in one transient) and .noise
of its devices at 16 points of the cycle, and a kT/C estimate for the dividers and PFD. Each source is
carried to the output through its closed-loop transfer and integrated from 10 kHz to 40 MHz. The
reference's own noise and the supply's are left out. doc/phase_noise.png (model/plot_noise.py) shows the
output phase noise by source at tt.

## Commands

    make              # bench loop at the typical corner through signoff sim, after building what it needs
    make check        # CI: build, tests, signoff run on each configuration, then signoff/pending
    make deps         # the Python packages the benches, plots and tests import (numpy, scipy, matplotlib, pytest)
    make build        # lint and synthesise the logic, compile the model's Verilog-A and the harnesses, draw the pump
    make harness      # compile the d_cosim harnesses (pll_ctrl, bringup), unless built from today's sources
    make layout       # draw the pump, compare it with its schematic (netgen), plot it
    make bench-flow   # the logic through the stock flow in build/flow (about 6 CPU-minutes)
    make tests        # the C driver's tests (make sw-tests), then those of the project's own measurements (pytest)
    make bench-logic  # the logic bench (about 5 CPU-minutes, two ngspice runs at once)
    make bench-bringup  # the C bring-up through Verilator against the model (about 1.5 CPU-minutes)
    make datasheet RUN_NAME="..." [RUN_DIR=build/signoff]  # doc/datasheet.md from that signoff run
    make loop-tight   # bench loop at tt with half the step bounds, chgtol 3e-16 and no bypass, outside CI
    make model-tight  # bench model at tt with the phase detector's gain at half its step bound, outside CI
    make spe-tight    # bench spe at tt with half the step bound and chgtol 1e-15, outside CI
    make spe-edges    # bench spe at tt with 30 and 150 ps edges on ref's source, outside CI
    make crossings    # every bench on the blocks and the drawn pump at the four corner crossings, outside CI
    make plots        # the plots in doc/ from the last signoff runs

On a fresh machine `make` installs the Python packages it lacks (make deps), compiles the model's
Verilog-A and the pll_ctrl harness, draws the pump and checks it against its schematic, and then runs
bench loop at tt. On a fresh clone of 7948aa2 with python3 a new virtual environment holding none of
those packages and an empty HOME (this machine, 8 cores, 2026-12-24) it installed them and ran the loop
in 381 s. The latest such run, on a fresh clone of 362dfac with an empty HOME and python3 already holding
the packages (this machine, 2026-12-24, nothing else running), built both harnesses, drew the pump, took
378 s of wall time and 495 s of CPU, and printed these rows:

| row | value | limit | state |
|---|---|---|---|
| loop_lock_typical | 1 | at least 1 | met |
| loop_lock | 1 | at least 1 | met |
| loop_count | 1 | at least 1 | met |
| loop_sign | 1 | at least 1 | met |
| model_agreement | 6.67 % | at most 20 % | met |
| power | 26.96 mW | at most 36 mW | met |
| power_20mw | 26.96 mW | at most 20 mW | missed (stretch) |
| settled_offset | 2.84 ps | at most 100 ps | met |

`bash .ci/run` installs what the check uses, runs `make check` and prints its wall and CPU time.
The run named in Results took 1452 s (24 minutes) of wall time on 8 cores and 8924 s of CPU (149
core-minutes), as .ci/run printed them, against a budget of 100 core-minutes that is not met after
five recorded attempts (signoff/pending, ci_budget; doc/attempts/ci_budget.md). The largest part is
bench loop at five corners on the pump's extraction (517 to 880 s of wall time and 547 to 873 s of CPU
a corner, loop_cpu_s); bench model took 185 to 208 s a corner and 215 to 242 s of CPU (model_cpu_s),
and runs again at every corner in the filter's fault; bench flow took 590 s of wall time and 475 s of
CPU (flow_cpu_s), bench logic 290 s and 311 s, and bench bringup 102 s and 86 s (bringup_cpu_s). The
faults took 222 s of wall time. Every bench run's wall time is printed after the signoff run.
LEITCLOCK_JOBS (default 4) sets how many ngspice runs bench model makes at once. Open rows, cells and
faults: signoff/pending. The design failures met, with cause and fix: doc/failures.md. Each
design-review finding with its severity, fix and the run that answers it: doc/design_review.rst.

Folders: blocks/ (one subcircuit a file; osc, divider and pll only instantiate), benches/ (plain ngspice
decks, their post scripts, drivers.spice with the reference buffer and fb driver, crossings.py), rtl/
(pll_ctrl), sw/ (the C driver, its simulation platform in sw/sim/ and its tests in sw/tests/), tb/ (reset
test, d_cosim harness, the bus masters, logic bench, bench bringup), model/ (the behavioural model, bench model,
bench loop, the noise budget), signoff/ (pll.toml, the locked limits, pending), tests/ (pytest tests,
tests/cases/model_tt.json with the tt parameters the logic bench starts from, tests/faults/ with the
planted bugs), layout/ (the pump's layout script, its LVS script and plot), flow/ (the logic's flow
configuration, SDC and bench script), doc/ (the datasheet with its template, the review table, design
failures, attempts).

Plots: doc/tuning_curves.png (all 16 bands at tt, benches/tuning_plot.py), doc/lock_transient.png (the
settling run at tt with pll_ctrl and the step, model/plot_lock.py, from the clean-clone CI run of 3fadfb0),
doc/phase_noise.png (the output phase noise by source at tt, model/plot_noise.py, from bench model at tt
in the same run), and doc/cp_layout.png (the pump's layout, layout/plot_layout.py
from build/layout/cp.gds, remade by `make layout`).

## Sign-off

The project needs `signoff`, the sign-off command of these machines: `make check` runs `signoff run` on
every configuration in signoff/. Its last line is the verdict, and only **SIGNOFF PASS** is signed off.
SIGNOFF OPEN means that every failure stands on signoff/pending, the one list of what is not met or not
built yet, with its reason; CI prints that list.

## Release check

`signoff run --release` holds a configuration to the release bars, where nothing may stand open. It was
run once on each configuration, outside CI, in the clean clone of 362dfac right after its CI run
(2026-12-24, 8 cores). Both printed SIGNOFF PASS and exited 0:

| configuration | checks | verdict |
|---|---|---|
| signoff/cp.toml | lock, pex, lvs, drc, spec (2 of 2), faults (1 of 1) passed; lef, rebuilt, goals not applicable | SIGNOFF PASS cp |
| signoff/pll.toml | lock, spec (32 of 32, 1035 s), faults (4 of 4, 232 s) passed; logic, liberty, arcs, reference, rebuilt, goals not applicable | SIGNOFF PASS pll |

The stretch rows osc_stress, static_phase_error_10ps and power_20mw were printed as missed there too,
and gate nothing. The release bars do not read the project's own items on signoff/pending: the check's
CPU (ci_budget, 149 core-minutes against 100), the pump's settling and the ff_rc_high crossing stay
open there, each after at least three recorded attempts.

