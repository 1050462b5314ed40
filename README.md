# leitclock

leitclock is a 5.0 GHz integer-N charge-pump PLL with an LC oscillator on SKY130 at 1.8 V: the transmit
clock of a half-rate 10 Gb/s serializer, which uses both clock edges. It multiplies a 156.25 MHz reference
by 32. Every analog block is designed at transistor level as a hand-written SPICE subcircuit on the
SKY130 kit; the control logic (SystemVerilog), the behavioural model, the pump's layout and the
datasheet follow the plan below.

## Block diagram

```
 ref 156.25 MHz ─►┌─────┐ up/upb ┌──────────┐ vctrl ┌────────┐   ┌───────────────────────┐ tankp/n ┌────────┐ clkp/n
                  │ pfd │───────►│    cp    │──────►│   lf   │──►│ vco + varactor        │────────►│ cmlbuf │─► 5.0 GHz
        fb ──────►│hold │ dn/dnb │ (erramp) │       │ preset │   │ + capbank + coil (pi) │         └────────┘
        │         └─────┘        └──────────┘       └────────┘   └───────────────────────┘
        │                             ▲ iref            ▲ vpre               │
        │     ┌──────┐                │                 │                    ▼
        │     │ bias │────────────────┴─────────────────┴── vbn ──► div2cml ─► cml2cmos ─► div2tspc ─► div8 ─┬─► fb  156.25 MHz
        │     └──────┘                                                                                       └─► fb4 39.06 MHz
        └────────────────────────────────────────────────────────────────────────────────────────────────────────┘
 ref ─► refdiv2 ─► clk 78.125 MHz ─► pll_ctrl (logic, not built yet) ─► band[3:0], hold, preset, psel, en
```

Leaf blocks, one subcircuit a file, in blocks/: bias, pfd, cp, lf, vco, varactor, capbank, div2cml,
cml2cmos, div2tspc, div8, refdiv2, cmlbuf; the coil's pi model in blocks/coil.spice; the levels above
(osc, divider, pll) only instantiate.

## Results

Every figure in the two tables below comes from one run: `bash .ci/run` (that is, `make check`, which is `signoff run
signoff/pll.toml`) on a clean clone of commit ccadff2, on 2026-12-21, whose report is build/signoff/pll/report.json and
build/signoff/pll/spec/table.md. "Worst" is the worst value over the corners (tt, ss, ff, sf, fs) and
mismatch samples the row runs at; all blocks are schematics (nothing is drawn yet). The verdict of that
run is SIGNOFF OPEN: every row that failed stands on signoff/pending. Later runs of .ci/run on later
commits, which changed comments, documents and the form of the loop script's decks, printed the same
row figures (the wall times differ by a few per cent).

| row (specification) | limit | worst | where | bench | state |
|---|---|---|---|---|---|
| range_low | ≤ 4.9 GHz | 4.691 GHz | ff | osc | met |
| range_high | ≥ 5.1 GHz | 5.306 GHz | ss | osc | met |
| band_overlap | ≥ 10 % | 62.3 % | sf | osc | met |
| osc_stress (stretch) | ≤ 1.98 V | 2.27 V | ff | osc | missed |
| divider_headroom | ≥ 5 % | 25 % | sf | div | met |
| pump_mismatch | ≤ 2 % | 1.01 % | ss | pump | met |
| pump_mismatch_mc | ≤ 2 % | 1.56 % | tt, 20 samples | pump | met |
| static_phase_error | ≤ 25 ps | 27.97 ps (tt 22.9, ss 19.5, ff 22.2, sf 27.1) | fs | spe | missed, pending |
| static_phase_error_mc | ≤ 25 ps | 37.4 ps | tt, 10 samples | spe | missed, pending |
| static_phase_error_10ps (stretch) | ≤ 10 ps | 27.97 ps | fs | spe | missed |
| reference_spur | ≤ -40 dBc | -50.5 dBc | sf | spe | met |
| duty_cycle | 48-52 % | 49.994 % | ff | buffer | met |
| duty_cycle_mc | 48-52 % | 49.60 % | tt, 20 samples | buffer | met |
| loop_lock | 1 | 1 at tt, ss, ff | | loop, settling run | met |
| loop_count | 1 | 1 at tt, ss, ff | | loop, ten transistor cycles | met |
| loop_sign | 1 | 1 at tt, ss, ff | | loop, ten transistor cycles | met |
| power | ≤ 36 mW | 26.77 mW | tt | loop, ten transistor cycles | met |
| power_20mw (stretch) | ≤ 20 mW | 26.77 mW | tt | loop, ten transistor cycles | missed |
| hold_drift (the project's row, DR-1) | ≤ 5 mV | 0.016 mV | fs | hold | met |
| phase_margin, loop_bandwidth, lock_time, calibration, jitter, model_agreement | | not built | | model, loop | pending |
| logic_bench, logic_calibration_fails, logic_reset, flow_*, bringup | | not built | | logic, reset, flow, bringup | pending |

Bench loop, the two runs of the check (model/loop.py), in the same run:

| figure | tt | ss | ff | run |
|---|---|---|---|---|
| band picked at 0.85 V (binary search) | 6 | 3 | 10 | oscillator fit |
| Kvco at the fitted 5.0 GHz point | 190 MHz/V | 208 MHz/V | 169 MHz/V | oscillator fit |
| vctrl at 5.0 GHz | 0.813 V | 0.821 V | 0.958 V | oscillator fit |
| locked (within 20 ps of its settled mean) | 1 | 1 | 1 | settling run |
| settled offset (fb - ref at the PFD) | -34.3 ps | -8.6 ps | -25.6 ps | settling run |
| lock time after the release, 100 ps start | 0.90 us | 0.17 us | 0.39 us | settling run |
| feedback periods of 32 oscillator periods | all | all | all | ten transistor cycles |
| vctrl change with ref 100 ps ahead | +31.7 mV | +26.5 mV | +26.1 mV | ten transistor cycles |
| power of the whole loop | 26.77 mW | 21.38 mW | 33.89 mW | ten transistor cycles |
| wall time per simulated us | 1194 s | 1103 s | 1285 s | ten transistor cycles |

The settling run's offset is the static phase error of the loop with its own ripple and fb edges; bench
spe, which holds vctrl, gives -22.9 ps at tt. Both say that fb leads ref at lock.

The whole loop on transistors took 1194 s of wall time per simulated microsecond (ten transistor
cycles, tt, one ngspice thread): settling plus 4 us after a phase step, about 8 us, would take about
2.7 hours a corner, over the 30 minutes the check allows. So bench loop makes the check's two runs
(design review, finding DR-7): the settling run, with the oscillator and dividers as one phase-domain
block fitted to this corner's oscillator, and ten reference cycles with every block on transistors.

Open budget items of the plan (no row of the specification; each names the run that measured it, the
same run unless it says otherwise):

- Icp*R: 2.147 V at tt, -6.2 % at sf and +4.9 % at fs against +-5 % (bench pump, icp_r_v).
- PFD reset pulse 174-302 ps over the corners against 150-250 ps, up/dn skew up to 14 ps against 3 ps
  (scratch runs of the PFD into the pump's switch gates, recorded in doc/failures.md).
- Kvco at the 5 GHz point down to 118.5, 128.9 and 115.3 MHz/V at ff, sf and fs (172 at tt) against
  175-225 MHz/V, in the bands whose 5 GHz point lies near a rail (bench osc, kvco_min_mhzv); the model's
  bandwidth row will judge it.
- Oscillator amplitude 0.767 V differential peak at ss against 0.8 V (bench osc, amp_v; 1.12 V at tt);
  the divider and buffer work at it (benches div and buffer at ss).
- Pump and bias draw 947 + 236 uA (2.1 mW) at tt against 1.5 mW (bench pump); cmlbuf draws 5.96 mA at ff
  against 5 mA (bench buffer, ibuf_ma): its tails follow the V/R reference.
- The bias cell's start-up from en was checked at tt only (scratch run).

## Commands

    make          # bench loop at the typical corner: the settling run and ten transistor cycles, with its figures
    make check    # CI: build, `signoff run` on each configuration in signoff/, then print signoff/pending

`bash .ci/run` installs what the check uses and runs `make check`; it took 752 s (12.5 minutes) on 8 cores in the
run above. Open rows, cells and faults: signoff/pending. The design failures met, with cause and fix:
doc/failures.md. Each design-review finding and the run that answers it: doc/review.md.

Folders: blocks/ (one subcircuit a file; osc, divider and pll only instantiate), benches/ (plain ngspice
decks; spe_post.py and tuning_plot.py read and plot their output), model/ (loop.py, the one loop script;
phase.py, the lock test; ideal_blocks.spice, the stand-ins used while closing the loop), signoff/
(pll.toml, the locked limits, pending), tests/faults/ (planted bugs applied to a copy by signoff), doc/.
rtl/, tb/, sw/, flow/ and layout/ are to come (signoff/pending).

Plots: doc/tuning_curves.png (all 16 bands at tt, benches/tuning_plot.py) and doc/lock_transient.png
(the settling run at tt of the run above, model/plot_lock.py).

## Sign-off

The project needs `signoff`, the sign-off command of these machines: `make check` runs `signoff run` on
every configuration in signoff/. Its last line is the verdict, and only **SIGNOFF PASS** is signed off.
SIGNOFF OPEN means that every failure stands on signoff/pending, the one list of what is not met or not
built yet, with its reason; CI prints that list.
