* cmlbuf: two resistor-loaded CML stages from the tank to the serializer's load

* Stage 1's gates sit at the tank's common mode vdd, and its output common mode (1.55 V) leaves
* stage 2's tail in saturation, so the stages are DC-coupled with no level shift or coupling cap.
* Each input device is one wide instance (m=1): the kit draws one mismatch sample per instance, and a
* wide device near moderate inversion keeps the vth0 and voff terms small. outp follows inp.
.subckt cmlbuf vdd vss vbn inp inn outp outn
* wire load on the tank until drawn
Ccw_inp inp vss 10f
Ccw_inn inn vss 10f

* ---- stage 1: 2.0 mA, inputs on the tank ----
XM1 s1n inp cs1 vss sky130_fd_pr__nfet_01v8 w=48 l=0.18 ad=13.92 as=13.92 pd=96.58 ps=96.58   ; sigma Vos 2.4 mV; about 70 fF on each tank side
XM2 s1p inn cs1 vss sky130_fd_pr__nfet_01v8 w=48 l=0.18 ad=13.92 as=13.92 pd=96.58 ps=96.58
XR1 vdd s1n vss sky130_fd_pr__res_high_po w=5.73 l=3.13   ; 250 ohm: 0.5 V a side; 18 um2 for matching
XR2 vdd s1p vss sky130_fd_pr__res_high_po w=5.73 l=3.13
XM3 cs1 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=20 mult=20   ; 20 x 100 uA units

* ---- stage 2: 3.0 mA, into 100 fF and 40 fF of wire a side ----
XM4 outn s1p cs2 vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58   ; w=30: wider slows stage 1, narrower adds offset
XM5 outp s1n cs2 vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
* loads 167 ohm a side, each two 334 ohm in parallel
* One resistor's poly head (about 59 ohm, with its own mismatch) moved the crossing, so the load is
* split into two explicit instances; the kit's mult scales only the mismatch.
XR3 vdd outn vss sky130_fd_pr__res_high_po w=5.73 l=4.61
XR3b vdd outn vss sky130_fd_pr__res_high_po w=5.73 l=4.61
XR4 vdd outp vss sky130_fd_pr__res_high_po w=5.73 l=4.61
XR4b vdd outp vss sky130_fd_pr__res_high_po w=5.73 l=4.61
XM6 cs2 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=30 mult=30   ; 30 x 100 uA units
.ends cmlbuf
