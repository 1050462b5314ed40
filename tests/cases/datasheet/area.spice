* Known answer of the area estimate: 127.94 um2 for known, 0.73 um2 for unit
* XN (2 x 0.5 + 0.58 + 0.58) x 3 = 6.48, two units 1.46, XC 10 x 5 x 2 = 100, XR 1 x 20 = 20, the wire
* load nothing.
.subckt unit vdd vss a y
XP y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends unit

.subckt known vdd vss a y
XN y a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=3 mult=3   ; one multiplier, given twice
XU1 vdd vss a y unit
XU2 vdd vss a y unit
XC y vss sky130_fd_pr__cap_mim_m3_1 w=10 l=5 m=2 mult=2
XR a y vss sky130_fd_pr__res_high_po
+ w=1 l=20
Ccw_y y vss 10f
.ends known
