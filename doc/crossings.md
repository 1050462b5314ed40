# Corner crossings

The signoff corners pair slow devices with heat and high passives, and fast devices with cold and low
passives. The crossings below break those pairings within the specification's ranges (1.71-1.89 V,
-40 to 125 C, the kit's res and cap corners). Each block's shortest bench runs once at each crossing,
outside CI, with `make crossings`.

| crossing | devices | res, cap | temperature | supply |
|---|---|---|---|---|
| slow_cold | ss | high | -40 C | 1.71 V |
| fast_hot_low | ff | low | 125 C | 1.71 V |
| ss_rc_low | ss | low | 125 C | 1.71 V |
| ff_rc_high | ff | high | -40 C | 1.89 V |

The first two are the ss and ff corners moved with `signoff sim ... --at temp=... --at vdd=...` (one
`--at` a key, because a comma separates values of one key). `--at` does not reach the kit's res/cap
corner, so the passive crossings are corners of their own in a configuration that includes
signoff/pll.toml; benches/crossings.py writes one configuration a crossing into build/crossings/ and
keeps each run's output there as BENCH.CROSSING.log.

## Results

One binding row misses at the crossings and is listed as open: the static phase error at the hot,
low-supply crossings (35.8 ps at fast_hot_low, 55.2 ps at ss_rc_low, limit 25 ps). The divider
headroom slow and cold, 2.5 % in the first runs against a limit of 5 %, reads 10 % since cml2cmos's
second inverters were widened. The stretch stress row misses at ss_rc_low and
ff_rc_high (2.009 and 2.083 V). Every other row holds at every crossing.

Every figure below is from `make crossings` (benches/crossings.py) on 2026-12-21 and 2026-12-22:
spe and hold ran from 00:10 to 01:05 UTC, div was rerun from 01:00 to 01:27 after the bench change
described under its table, and pump, buffer and osc ran from 01:30 UTC. They simulated bias, varactor
and capbank exactly as committed in c30fa63 (netlist lines compared in each run's folder), except where
a table says otherwise, and the other leaves as in the working tree of that night, whose netlists
differ from c30fa63 only by the PFD's output wire loads and div8's fb output stage as a subcircuit with
its wire load. The benches are those of the same tree, with ref through the reference input buffer and
fb through div8's output stage. Figures for comparison at tt come from `signoff sim` of the same benches.

### Pump (bench pump)

| crossing | mismatch | Iup, Idn at 0.85 V | leakage | Icp*R | row |
|---|---|---|---|---|---|
| slow_cold | 0.37 % | 179.8, 179.9 uA | 0.07 nA | 2.121 V | met |
| fast_hot_low | 1.33 % | 211.8, 212.5 uA | 17.7 nA | 2.089 V | met |
| ss_rc_low | 1.58 % | 225.8, 226.5 uA | 3.1 nA | 2.178 V | met |
| ff_rc_high | 0.21 % | 173.5, 173.6 uA | 0.08 nA | 2.092 V | met |

Icp*R stays within -1.5 % and +2.7 % of its 2.121 V at tt (signoff sim of bench pump at tt on the
same blocks). The leakage at fast_hot_low (17.7 nA) is the highest seen and stays under the plan's 20 nA.
Note that vpre follows the supply: 0.81 V for psel 00 and 1.19 V for psel 10 at 1.71 V, against 0.85 V
and 1.25 V at 1.8 V.

### Output buffer (bench buffer)

| crossing | duty | frequency | swing | buffer current | row |
|---|---|---|---|---|---|
| slow_cold | 50.000 % | 4.810 GHz | 0.968 V | 4.47 mA | met |
| fast_hot_low | 50.000 % | 5.113 GHz | 0.878 V | 5.22 mA | met |
| ss_rc_low | 50.015 % | 5.106 GHz | 0.943 V | 5.47 mA | met |
| ff_rc_high | 50.001 % | 4.771 GHz | 0.945 V | 4.37 mA | met |

The buffer's current follows the V/R reference, so low poly (ss_rc_low) gives the most, 5.47 mA against
the plan's 5 mA.

### Static phase error and spur (bench spe)

Static phase error at each held vctrl (positive: fb lags ref), the worst magnitude, and the spur:

| crossing | 0.4 V | 0.85 V | 1.3 V | worst | spur | row static_phase_error |
|---|---|---|---|---|---|---|
| tt (for comparison) | -1.7 ps | -3.7 ps | -2.5 ps | 3.7 ps | -51.8 dBc | met |
| slow_cold | +0.6 ps | -0.9 ps | +1.2 ps | 1.2 ps | -53.1 dBc | met |
| fast_hot_low | +15.2 ps | +16.9 ps | +35.8 ps | 35.8 ps | -50.6 dBc | **missed** |
| ss_rc_low | +20.9 ps | +24.3 ps | +55.2 ps | 55.2 ps | -49.4 dBc | **missed** |
| ff_rc_high | -10.8 ps | -12.4 ps | -13.6 ps | 13.6 ps | -52.8 dBc | met |

The tt run simulated the varactor as it was being edited at 01:48 (its gate-bias resistors only),
which moves the spur and the printed Kvco but hardly the error, since vctrl is held. The spur row is
met everywhere. The static phase error misses at the two hot, low-supply crossings,
and most at vctrl 1.3 V. The pump's DC mismatch there (1.3 and 1.6 %, bench pump) and its leakage
account for under 5 ps, so most of the error comes from the charge the pump delivers in each pulse.
Both crossings combine 125 C and 1.71 V, where the up output cascode has the least headroom at high
vctrl, and at ss_rc_low low poly makes every mirror carry 15 % more current. This matches the pump's
open static_phase_error row at fs (28.0 ps) and the design review's finding R-2, but the switch nodes
were not probed at these crossings. The pump's circuit is not changed here.

The same runs print the varactor's gain at each vctrl. At ff_rc_high it reads 28.2 MHz/V at 0.85 V
and 378.5 MHz/V at 1.3 V (218.1 at 0.4 V), far outside the plan's 175-225 MHz/V: the varactor's C-V
step moves with cold, fast devices and high capacitance.

### Hold (bench hold)

| crossing | drift of vctrl from vpre | PFD power | row hold_drift |
|---|---|---|---|
| slow_cold | 0.00007 mV | 0.152 mW | met |
| fast_hot_low | 0.0166 mV | 0.172 mW | met |
| ss_rc_low | 0.0040 mV | 0.167 mW | met |
| ff_rc_high | 0.00004 mV | 0.190 mW | met |

### Divider chain (bench div)

| crossing | oscillator's top | chain divides up to | headroom | fb edge | tank swing a side | row |
|---|---|---|---|---|---|---|
| slow_cold, first runs | 5.516 GHz | 5.654 GHz | 2.5 % | 34.8 ps | 785 mV | missed |
| slow_cold, wider cml2cmos | 5.538 GHz | 6.092 GHz | 10 % | 34.8 ps | 732 mV | met |
| fast_hot_low | 5.748 GHz | 10.92 GHz | 90 % | 31.2 ps | 842 mV | met |
| ss_rc_low | 5.675 GHz | 7.80 GHz | 37.5 % | 36.9 ps | 899 mV | met |
| ff_rc_high | 5.554 GHz | 11.66 GHz | 110 % | 23.5 ps | 715 mV | met |

The chain counts 32 from the oscillator itself at every crossing. In the first runs, slow and cold, it
divided the tank's own swing only up to 2.5 % above the oscillator's top frequency, against the 5 % the
row asks. A scratch run of the chain at that crossing, driven at the tank's swing, showed where it
stopped. At 5.65 GHz every stage toggled (div2cml 2.82 GHz with 0.50 V differential, cml2cmos rail to
rail, the TSPC stage 1.41 GHz). At 5.79 GHz div2cml still gave 0.50 V, but cml2cmos's output swung only
from 0.45 V to 1.85 V and the TSPC stage stopped toggling.

cml2cmos's second inverters were half the width of the output inverter they drive, and they also
carry the keepers. They are now as wide as the output stage (nfet 2 um, pfet 4 um), with the keepers
unchanged. Driven the same way at the crossing, the output then reaches both rails at 5.79 GHz and the
chain divides up to 6.07 GHz. The slow_cold row "wider cml2cmos" is `signoff sim signoff/pll.toml div
--corner ss --at temp=-40 --at vdd=1.71 --samples 0`, started on 2026-12-22 at 02:09 UTC. It simulated the
varactor and oscillator core being edited that night, which lowered the tank's swing to 732 mV and
moved the top to 5.538 GHz, so the chain passed with less drive than in the first runs. The other three
crossings were not rerun after the change.

The wider stage costs 38 uA at tt and 5 GHz (cml2cmos and the TSPC stage together draw 0.448 mA,
against 0.410 mA before, in a scratch run of the chain from the tank's swing), and the output's duty
reads 49.1 % at tt, 51.0 % at sf, 51.5 % at fs and 51.7 % at the crossing in the same runs. Bench div
with the wider stage at the five corners (`signoff sim signoff/pll.toml div --corner C --samples 0`,
2026-12-22 from 02:14 UTC) ran tt and ff on a copy of the working tree taken at 02:14 and ss, sf and
fs on the working tree itself, whose varactor was being edited at the same time:

| corner | oscillator's top | chain divides up to | headroom | tank swing a side | row |
|---|---|---|---|---|---|
| tt | 5.626 GHz | 10.83 GHz | 92.5 % | 742 mV | met |
| ss | 5.516 GHz | 7.72 GHz | 40 % | 628 mV | met |
| ff | 5.722 GHz | 15.16 GHz | 165 % | 876 mV | met |
| sf | 5.720 GHz | 8.01 GHz | 40 % | 829 mV | met |
| fs | 5.554 GHz | 9.16 GHz | 65 % | 774 mV | met |

The first run of these crossings judged the period between fb's second and third edges of an 86-cycle
transient. Slow and cold that third edge came at 85.3 input cycles (5.55 GHz), so a run at a higher
frequency could end before it. The bench now runs 130 cycles and judges the last two fb periods. The
rerun read the same 2.5 % at slow_cold, so the miss was the chain's and not the bench's.

### Oscillator (bench osc)

| crossing | lowest, highest frequency | overlap | Kvco at 5 GHz | amplitude | stress | rows |
|---|---|---|---|---|---|---|
| slow_cold | 4.343, 5.424 GHz | 65.2 % | 213.7-243.4 MHz/V | 0.986 V | 1.944 V | met |
| fast_hot_low | 4.671, 5.632 GHz | 73.2 % | 187.3-221.1 MHz/V | 1.186 V | 1.964 V | met |
| ss_rc_low | 4.691, 5.568 GHz | 75.4 % | 176.1-220.0 MHz/V | 1.300 V | 2.009 V | range and overlap met, osc_stress (stretch) missed |
| ff_rc_high | 4.315, 5.445 GHz | 44.6 % | 91.8-255.7 MHz/V | 0.937 V | 2.083 V | range and overlap met, osc_stress (stretch) missed |

The range and overlap rows hold at every crossing. The stretch stress row misses at ss_rc_low and
ff_rc_high, as it does at the ff corner. The gain at the 5 GHz point leaves the plan's 175-225 MHz/V
at slow_cold (up to 243 MHz/V) and widely at ff_rc_high (92 to 256 MHz/V), where bench spe also read
28 MHz/V at 0.85 V: cold, fast devices with high capacitance move the varactor's C-V steps. The loop's
bandwidth row will judge what that costs.

The make crossings runs at ss_rc_low and ff_rc_high simulated a varactor that was being edited that
night (its gate-bias resistors only), so both were repeated by `signoff sim` on a copy of the tree with
the committed varactor, and the table gives the repeats (build/crossings/osc.CROSSING.committed_varactor.log).
The edited varactor had read 1.930 and 2.022 V of stress, 1.163 and 0.849 V of amplitude there: the
gate-bias resistors move the tank's loss noticeably.
