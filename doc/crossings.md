# Corner crossings

The signoff corners pair slow devices with heat and high passives, and fast devices with cold and low
passives. The crossings below break those pairings within the specification's ranges (1.71-1.89 V,
-40 to 125 C, the kit's res and cap corners). Every bench that simulates the blocks, the drawn pump's
extraction among them, runs once at each crossing, outside CI, with `make crossings`: loop, model,
spe, osc, div, buffer, hold and pump.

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

Every figure below is from one `make crossings` (benches/crossings.py) on 2026-12-24, from 02:46 to
03:16 UTC, on the blocks, benches and model of commit dd9494f: the pump is its layout's extraction in
every bench, bench model carries the phase detector's gain measured at the crossing, and the filter is
the one scaled for it (R 9.6 kohm, C1 33 pF, C2 2.2 pF). Each run's output is in
build/crossings/BENCH.CROSSING.log, its figures in the run's folder under build/signoff/.

Every row holds at every crossing except at ff_rc_high, where the varactor's gain at the searched
band's 5 GHz point falls to 123 MHz/V: there bench model's loop_bandwidth misses (1.224 MHz in band 4
against 1.5 MHz), and bench loop's settling run locks 1.04 us after the release, later than the run
leaves before its step, so loop_lock and loop_lock_typical read 0. Both stand on signoff/pending
(crossing_ff_rc_high); they are not mended, since the varactor's levels reach about +-21 % of Kvco over
the five corners at best (doc/attempts/loop_bandwidth.md). Stretch rows missed: osc_stress at ss_rc_low
and ff_rc_high (2.008 and 2.084 V), static_phase_error_10ps at slow_cold (11.2 ps), jitter_300fs at
ff_rc_high (0.425 ps), and power_20mw at all four. The static phase error, which missed at the hot,
low-supply crossings on the pump before it was drawn (35.8 and 55.2 ps), now reads 7.8 to 11.2 ps.

### Closed loop (bench loop)

| crossing | band, Kvco at the lock point | lock after the release | settled offset | tail deviation | model agreement | gain over DC (model step) | power | rows |
|---|---|---|---|---|---|---|---|---|
| slow_cold | 5, 235.8 MHz/V at 0.98 V | 1.017 us | 10.36 ps | 17.89 ps | 5.48 % | 1.091 | 24.19 mW | met |
| fast_hot_low | 9, 214.6 MHz/V at 0.75 V | 0.608 us | 1.06 ps | 0.40 ps | 7.30 % | 1.201 | 27.40 mW | met |
| ss_rc_low | 10, 207.4 MHz/V at 0.95 V | 0.537 us | -9.68 ps | 0.26 ps | 5.80 % | 1.141 | 28.68 mW | met |
| ff_rc_high | 4, 123.1 MHz/V at 0.75 V | 1.037 us | 3.40 ps | 19.06 ps | 5.86 % | 1.117 | 25.61 mW | **loop_lock missed** |

Lock is the phase error within 20 ps of its settled mean from some edge to the end, with the last
microsecond before the step as the settled mean, so the loop must lock within about 1.03 us of the
release. At ff_rc_high it did so 1.037 us after it, and its tail still moved by 19 ps: the loop there
has about 1.2 MHz of bandwidth. At slow_cold, 1.017 us and 17.9 ps, it held with little room. The
count and sign rows of the ten-cycle run, the settled offset and model agreement hold everywhere.

### Behavioural loop (bench model)

| crossing | gain over DC at 0.4 / 0.85 / 1.3 V | bands holding 5 GHz | bandwidth | worst phase margin | lock time | calibration | jitter | rows |
|---|---|---|---|---|---|---|---|---|
| slow_cold | 1.081 / 1.085 / 1.123 | 2 | 2.187-2.215 MHz | 58.09 deg | 1.307 us | 1 | 0.2038 ps | met |
| fast_hot_low | 1.227 / 1.188 / 1.157 | 4 | 2.002-2.317 MHz | 59.01 deg | 0.866 us | 1 | 0.2125 ps | met |
| ss_rc_low | 1.117 / 1.143 / 1.149 | 4 | 1.922-2.335 MHz | 58.80 deg | 0.866 us | 1 | 0.2072 ps | met |
| ff_rc_high | 1.155 / 1.115 / 1.097 | 2 | 1.224-2.340 MHz | 57.41 deg | 1.198 us | 1 | 0.4253 ps | **loop_bandwidth missed**, jitter_300fs (stretch) missed |

The start 250 MHz off locks at every crossing. At ff_rc_high band 4 holds 5 GHz at 0.75 V with
123 MHz/V and band 5 at 1.19 V with 261 MHz/V; the search picks band 4, whose low bandwidth also lets
more of the oscillator's noise through.

### Static phase error and spur (bench spe)

Static phase error at each held vctrl (positive: fb lags ref), the worst magnitude, and the spur:

| crossing | 0.4 V | 0.85 V | 1.3 V | worst | spur | Kvco at 0.4 / 0.85 / 1.3 V | rows |
|---|---|---|---|---|---|---|---|
| slow_cold | +0.2 ps | -0.7 ps | +11.2 ps | 11.2 ps | -67.6 dBc | 163 / 264 / 227 MHz/V | met; static_phase_error_10ps (stretch) missed |
| fast_hot_low | +7.8 ps | -3.8 ps | -6.7 ps | 7.8 ps | -87.6 dBc | 261 / 168 / 223 MHz/V | met |
| ss_rc_low | -5.8 ps | -9.2 ps | -3.5 ps | 9.2 ps | -83.5 dBc | 250 / 175 / 212 MHz/V | met |
| ff_rc_high | +9.4 ps | +1.8 ps | -8.7 ps | 9.4 ps | -87.1 dBc | 218 / 28 / 375 MHz/V | met |

The Kvco here is bench spe's own, from the loop's varactor in the tank's swing at the three levels;
at ff_rc_high its C-V step at 0.85 V leaves 28 MHz/V there, as in the runs on the pump before it was
drawn.

### Pump (bench pump)

| crossing | mismatch | Iup, Idn at 0.85 V | leakage | Icp*R | row |
|---|---|---|---|---|---|
| slow_cold | 0.16 % | 178.2, 178.2 uA | 0.003 nA | 1.899 V | met |
| fast_hot_low | 0.81 % | 210.2, 211.1 uA | 0.31 nA | 1.874 V | met |
| ss_rc_low | 0.72 % | 224.7, 225.3 uA | 0.30 nA | 1.958 V | met |
| ff_rc_high | 0.19 % | 171.4, 171.6 uA | 0.003 nA | 1.868 V | met |

Icp*R is against the filter's new 9.6 kohm (bench pump's probe follows it): 1.900 V at tt (signoff sim
of bench pump at tt, 2026-12-24), so the crossings lie within -1.7 % and +3.0 % of it. The drawn pump
leaks 0.31 nA at 125 C, against 17.7 nA on the pump before it was drawn.

### Output buffer (bench buffer)

| crossing | duty | frequency | swing | buffer current | row |
|---|---|---|---|---|---|
| slow_cold | 50.000 % | 4.810 GHz | 0.968 V | 4.47 mA | met |
| fast_hot_low | 50.000 % | 5.112 GHz | 0.880 V | 5.23 mA | met |
| ss_rc_low | 50.008 % | 5.106 GHz | 0.943 V | 5.48 mA | met |
| ff_rc_high | 50.000 % | 4.770 GHz | 0.954 V | 4.41 mA | met |

### Hold (bench hold)

| crossing | drift of vctrl from vpre | PFD power | row hold_drift |
|---|---|---|---|
| slow_cold | 0.00010 mV | 0.163 mW | met |
| fast_hot_low | 0.00046 mV | 0.184 mW | met |
| ss_rc_low | 0.00050 mV | 0.179 mW | met |
| ff_rc_high | 0.00014 mV | 0.203 mW | met |

### Divider chain (bench div)

| crossing | oscillator's top | chain divides up to | headroom | fb edge | tank swing a side | row |
|---|---|---|---|---|---|---|
| slow_cold | 5.508 GHz | 6.059 GHz | 10 % | 35.1 ps | 785 mV | met |
| fast_hot_low | 5.740 GHz | 12.34 GHz | 115 % | 31.5 ps | 842 mV | met |
| ss_rc_low | 5.667 GHz | 7.79 GHz | 37.5 % | 37.1 ps | 899 mV | met |
| ff_rc_high | 5.546 GHz | 13.31 GHz | 140 % | 24.0 ps | 716 mV | met |

The chain counts 32 from the oscillator itself at every crossing. Slow and cold it keeps 10 % of
headroom against the row's 5 %, since cml2cmos's second inverters were widened (doc/failures.md).

### Oscillator (bench osc)

| crossing | lowest, highest frequency | overlap | Kvco at the 5 GHz points | amplitude | stress | rows |
|---|---|---|---|---|---|---|
| slow_cold | 4.343, 5.426 GHz | 65.2 % | 233.9-245.0 MHz/V | 0.981 V | 1.943 V | met |
| fast_hot_low | 4.671, 5.633 GHz | 73.1 % | 188.0-221.3 MHz/V | 1.184 V | 1.963 V | met |
| ss_rc_low | 4.692, 5.569 GHz | 75.4 % | 176.0-220.0 MHz/V | 1.297 V | 2.008 V | range and overlap met, osc_stress (stretch) missed |
| ff_rc_high | 4.315, 5.445 GHz | 44.7 % | 92.3-255.5 MHz/V | 0.940 V | 2.084 V | range and overlap met, osc_stress (stretch) missed |

The range and overlap rows hold at every crossing. The gain at the 5 GHz points leaves the plan's
175-225 MHz/V at slow_cold (up to 245 MHz/V) and widely at ff_rc_high (92 to 255 MHz/V), where cold,
fast devices with high capacitance move the varactor's C-V steps; that is the low gain behind the two
misses above.
