* varactor: nfet_01v8 MOS varactors on vctrl, gates AC-coupled from the tank and biased at four levels

* Source, drain and body (p-well in deep n-well) sit on vctrl, so a unit's C against Vbias - vctrl is a V
* with its minimum near 0 V (inversion above, accumulation below). Each level gives positive Kvco only
* while vctrl is 0.1-1.1 V under it and negative Kvco above it. The unit counts are a minimax fit of
* the summed slopes to 200 MHz/V over vctrl 0.45-1.25 V at all five corners, from large-signal C-V runs
* of one unit at each corner's tank swing. The junctions carry no voltage and add nothing to the tank.
.subckt varactor vdd vss tankp tankn vctrl

* bias levels: t0 = 0.325 vdd, t1 = 0.375 vdd, t2 = 0.825 vdd, and vdd itself
* xhigh_po, 90 kohm in all (20 uA)
XRD1 vdd t2 vss sky130_fd_pr__res_xhigh_po w=1 l=7.875
XRD2 t2 t1 vss sky130_fd_pr__res_xhigh_po w=1 l=20.25
XRD3 t1 t0 vss sky130_fd_pr__res_xhigh_po w=1 l=2.25
XRD4 t0 vss vss sky130_fd_pr__res_xhigh_po w=1 l=14.625

* Every unit is w=6 l=0.5 with 63 um^2 of coupling MIM (about 5x its largest C), so its gate sees
* 85-90 % of the tank's swing. Each bias resistor is about 100 kohm, and its loss across the tank stays
* under 1 % of the coil's.

* level 0 (0.325 vdd): the bottom of the control range
XCCp0 tankp gp0 sky130_fd_pr__cap_mim_m3_1 w=26.37 l=26.37
XRBp0 gp0 t0 vss sky130_fd_pr__res_xhigh_po w=0.5 l=25
XMVp0 vctrl gp0 vctrl vctrl sky130_fd_pr__nfet_01v8 w=6 l=0.5 m=11 mult=11 ad=1.74 as=1.74 pd=12.58 ps=12.58   ; 11 units
XCCn0 tankn gn0 sky130_fd_pr__cap_mim_m3_1 w=26.37 l=26.37
XRBn0 gn0 t0 vss sky130_fd_pr__res_xhigh_po w=0.5 l=25
XMVn0 vctrl gn0 vctrl vctrl sky130_fd_pr__nfet_01v8 w=6 l=0.5 m=11 mult=11 ad=1.74 as=1.74 pd=12.58 ps=12.58

* level 1 (0.375 vdd)
XCCp1 tankp gp1 sky130_fd_pr__cap_mim_m3_1 w=17.78 l=17.78
XRBp1 gp1 t1 vss sky130_fd_pr__res_xhigh_po w=0.5 l=25
XMVp1 vctrl gp1 vctrl vctrl sky130_fd_pr__nfet_01v8 w=6 l=0.5 m=5 mult=5 ad=1.74 as=1.74 pd=12.58 ps=12.58   ; 5 units
XCCn1 tankn gn1 sky130_fd_pr__cap_mim_m3_1 w=17.78 l=17.78
XRBn1 gn1 t1 vss sky130_fd_pr__res_xhigh_po w=0.5 l=25
XMVn1 vctrl gn1 vctrl vctrl sky130_fd_pr__nfet_01v8 w=6 l=0.5 m=5 mult=5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* level 2 (0.825 vdd): fills the middle, where level 0 turns negative
XCCp2 tankp gp2 sky130_fd_pr__cap_mim_m3_1 w=17.78 l=17.78
XRBp2 gp2 t2 vss sky130_fd_pr__res_xhigh_po w=0.5 l=25
XMVp2 vctrl gp2 vctrl vctrl sky130_fd_pr__nfet_01v8 w=6 l=0.5 m=5 mult=5 ad=1.74 as=1.74 pd=12.58 ps=12.58   ; 5 units
XCCn2 tankn gn2 sky130_fd_pr__cap_mim_m3_1 w=17.78 l=17.78
XRBn2 gn2 t2 vss sky130_fd_pr__res_xhigh_po w=0.5 l=25
XMVn2 vctrl gn2 vctrl vctrl sky130_fd_pr__nfet_01v8 w=6 l=0.5 m=5 mult=5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* level 3 (vdd): the only level with slope at vctrl 1.2-1.3 V, so the largest
* Its gates ride vdd plus the coupled swing, which sets the stress row (2.25 V against vctrl 0.4 V at ff).
XCCp3 tankp gp3 sky130_fd_pr__cap_mim_m3_1 w=39.75 l=39.75
XRBp3 gp3 vdd vss sky130_fd_pr__res_xhigh_po w=0.5 l=25
XMVp3 vctrl gp3 vctrl vctrl sky130_fd_pr__nfet_01v8 w=6 l=0.5 m=25 mult=25 ad=1.74 as=1.74 pd=12.58 ps=12.58   ; 25 units
XCCn3 tankn gn3 sky130_fd_pr__cap_mim_m3_1 w=39.75 l=39.75
XRBn3 gn3 vdd vss sky130_fd_pr__res_xhigh_po w=0.5 l=25
XMVn3 vctrl gn3 vctrl vctrl sky130_fd_pr__nfet_01v8 w=6 l=0.5 m=25 mult=25 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends varactor
