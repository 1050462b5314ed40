* cmlbuf: the CML output buffer, two resistor-loaded CML stages from the tank to the serializer's load.
* Stage 1 (2.0 mA) takes the tank directly: its gates sit at the tank's common mode vdd, so the pair's
* sources ride near 1.0 V (1.02 V mean, tt, simulated) and its tail has ample headroom. The tank swings
* more than first planned: bench buffer's deck at ff, band code 0, vctrl 1.3 V gave 2.02 V differential
* peak (tank sides 0.87-2.89 V, 5.65 GHz). There stage 1 still switches symmetrically (its own crossing
* duty 50.00 %, 49.96-50.05 % over 6 mismatch samples; 0.65 V peak a side) and no device sees more
* than 1.49 V gate-source, 1.44 V gate-drain or 1.41 V drain-source (the stage 1 tail, its drain at
* 1.0-1.4 V), under the 1.98 V stress limit.
* Stage 1's output common mode is vdd - 2.0 mA * 250 ohm / 2 = 1.55 V, which leaves the stage 2 pair's
* sources near 0.65 V (simulated, tt), above the tail's saturation voltage: the stages are DC-coupled, with no level
* shift or coupling capacitor to droop or to add a pole.
* Stage 2 (3.0 mA) drives 140 fF a side (100 fF load, 40 fF wire) with 167 ohm loads: 0.5 V a side,
* time constant estimated at about 28 ps against a 100 ps half period at 5.0 GHz. With the junctions
* in, bench buffer (tt, mid band, 4.94 GHz) reads outp 1.30-1.79 V: 0.48 V a side, 0.96 V differential
* peak to peak.
* Tails mirror vbn with the unit nfet_01v8 w=4 l=0.5 (100 uA): m=20 + m=30 = 5.0 mA in all (bench
* buffer with the bias cell: 4.92 mA at tt; the buffer draws about 49 unit currents at every corner, and the
* unit itself reads 84 uA at ss and 119 uA at ff, so 49 x 84-119 uA = 4.1-5.8 mA
* over the corners).
* Every FET gives its junction geometry as drawn: ad = as = 0.29*w, pd = ps = 2*(w + 0.29), per finger.
* Devices with m=N pass mult=N as well, so the kit scales their mismatch by the whole area.
* Duty at the differential crossing is set by symmetry; what moves it is offset over the slope at the
* crossing. The kit draws one mismatch sample per device instance, scaled by 1/sqrt(w*l*mult): vth0
* 3.36 mV, voff 7 mV (felt near threshold), plus oxide (beta) and the loads' 2.1 %/sqrt(w*l). So each
* input device is one wide instance (m=1), wide enough to sit near moderate inversion where the vth0
* and voff terms shrink with area and the beta and load terms stay small.
* Output polarity: outp follows inp.
.subckt cmlbuf vdd vss vbn inp inn outp outn
* wire load of the inputs on the tank until the block is drawn (a divider input: 10 fF a side)
Ccw_inp inp vss 10f
Ccw_inn inn vss 10f

* ---- stage 1: 2.0 mA, inputs on the tank ----
* pair w=48 l=0.18 (w*l = 8.6 um^2): the whole buffer measured sigma Vos 2.4 mV at DC (40 mismatch
* samples, tt), against 3.9 mV with w=24 l=0.15 here; l=0.18 buys area at little speed.
* Costs about 70 fF on each tank side (small signal at vdd, the 10 fF wire load included), which the
* tank's band plan must carry.
XM1 s1n inp cs1 vss sky130_fd_pr__nfet_01v8 w=48 l=0.18 ad=13.92 as=13.92 pd=96.58 ps=96.58
XM2 s1p inn cs1 vss sky130_fd_pr__nfet_01v8 w=48 l=0.18 ad=13.92 as=13.92 pd=96.58 ps=96.58
* loads 250 ohm (high_po w=5.73 l=3.13, 18 um^2: body mismatch 0.5 %, estimated under 1 mV at the input):
* 2.0 mA * 250 = 0.5 V a side into stage 2; with stage 2's gates, time constant estimated at about 22 ps
XR1 vdd s1n vss sky130_fd_pr__res_high_po w=5.73 l=3.13
XR2 vdd s1p vss sky130_fd_pr__res_high_po w=5.73 l=3.13
* tail: unit mirror device of vbn, 20 x 100 uA
XM3 cs1 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=20 mult=20

* ---- stage 2: 3.0 mA, into the serializer's load ----
* pair w=30 l=0.15 (w*l = 4.5 um^2): at 5 GHz its offset counts against stage 1's output slope, not
* divided by a DC gain; w=48 l=0.18 or w=20 here both gave a wider duty spread (the first slows stage 1,
* the second adds offset). Switches 3.0 mA fully with stage 1's 1.0 V differential swing.
XM4 outn s1p cs2 vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
XM5 outp s1n cs2 vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
* loads 167 ohm a side: 3.0 mA * 167 = 0.5 V a side, output common mode 1.55 V. Each is two 334 ohm
* high_po w=5.73 l=4.61 in parallel (explicit instances; the kit's mult scales only the mismatch): the
* poly head (about 59 ohm, 6.3 %/sqrt(w) mismatch) dominated a single 167 ohm resistor, and its output
* offset moved the crossing; two in parallel took the duty spread from 0.20 % to 0.14 % sigma
* (40 mismatch samples, tt, ideal tank sine).
XR3 vdd outn vss sky130_fd_pr__res_high_po w=5.73 l=4.61
XR3b vdd outn vss sky130_fd_pr__res_high_po w=5.73 l=4.61
XR4 vdd outp vss sky130_fd_pr__res_high_po w=5.73 l=4.61
XR4b vdd outp vss sky130_fd_pr__res_high_po w=5.73 l=4.61
* tail: unit mirror device of vbn, 30 x 100 uA
XM6 cs2 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=30 mult=30
.ends cmlbuf
