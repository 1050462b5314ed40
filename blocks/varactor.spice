* varactor: nfet_01v8 MOS varactors, source/drain and body (p-well in deep n-well) on vctrl, gates AC-coupled
* from the tank by MIM and biased through poly resistors at four levels.
* Higher vctrl lowers each device's Vgs = Vbias - vctrl and with it its capacitance: positive Kvco.
* With the tank's swing on the gates (about 0.5 V a side), each device's capacitance against Vbias - vctrl
* is a V with its minimum near 0 V and slopes of about 17 fF/V per unit (w=6 l=0.5) between 0.2 and 0.9 V
* (measured at tt with a 0.5 V, 5 GHz sine). The levels are weighted so that the slopes add to a nearly flat
* dC/dV over vctrl 0.4-1.3 V: the 1.8 V level covers the top of the range, the 0.9-1.2 V levels the bottom.
* Bench osc (junctions and the real loads in): Kvco 172-215 MHz/V at tt, 177-229 at ss, 118-197 at ff,
* 129-244 at sf, 115-216 at fs at the 5 GHz points; it falls where a band's 5 GHz point lies near either
* end of 0.4-1.3 V (open). 17 units on the vdd level moved the sag, not removed it (147 MHz/V at 1.22 V, tt).
* Stress (open, stretch row): the vdd level's gates ride vdd plus about 0.7 V of coupled swing in the top
* bands, so against vctrl 0.4 V their Vgs reaches 2.05 V at tt and 2.27 V at ff.
* Junctions: each device gives its drawn geometry (ad = as = 0.29*w, pd = ps = 2*(w + 0.29)); source, drain
* and body all sit on vctrl, so the junctions carry no voltage and add nothing to the tank. m=N passes mult=N.
.subckt varactor vdd vss tankp tankn vctrl
* Bias levels from a 90 kohm divider (20 uA): t2 = 1.2 V, t1 = 1.05 V, t0 = 0.9 V at vdd = 1.8 V;
* the fourth level is vdd itself. xhigh_po 2 kohm/sq, w=1.
XRD1 vdd t2 vss sky130_fd_pr__res_xhigh_po w=1 l=15
XRD2 t2 t1 vss sky130_fd_pr__res_xhigh_po w=1 l=3.75
XRD3 t1 t0 vss sky130_fd_pr__res_xhigh_po w=1 l=3.75
XRD4 t0 vss vss sky130_fd_pr__res_xhigh_po w=1 l=22.5
* Each gate: coupling MIM about 5x the device's largest capacitance (keeps 70 % of the device's swing in C),
* bias resistor about 100 kohm (50 squares), whose loss across the tank stays under 1 % of the coil's.
* level 0 (0.9 V): 8 units a side (7 gave Kvco 166 MHz/V at vctrl 0.45 V against 200 in mid-range, tt)
XCCp0 tankp gp0 sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5
XRBp0 gp0 t0 vss sky130_fd_pr__res_xhigh_po w=0.5 l=25
XMVp0 vctrl gp0 vctrl vctrl sky130_fd_pr__nfet_01v8 w=6 l=0.5 m=8 mult=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
XCCn0 tankn gn0 sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5
XRBn0 gn0 t0 vss sky130_fd_pr__res_xhigh_po w=0.5 l=25
XMVn0 vctrl gn0 vctrl vctrl sky130_fd_pr__nfet_01v8 w=6 l=0.5 m=8 mult=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
* level 1 (1.05 V): 2 units a side
XCCp1 tankp gp1 sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
XRBp1 gp1 t1 vss sky130_fd_pr__res_xhigh_po w=0.5 l=25
XMVp1 vctrl gp1 vctrl vctrl sky130_fd_pr__nfet_01v8 w=6 l=0.5 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XCCn1 tankn gn1 sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
XRBn1 gn1 t1 vss sky130_fd_pr__res_xhigh_po w=0.5 l=25
XMVn1 vctrl gn1 vctrl vctrl sky130_fd_pr__nfet_01v8 w=6 l=0.5 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
* level 2 (1.2 V): 1 unit a side
XCCp2 tankp gp2 sky130_fd_pr__cap_mim_m3_1 w=7.95 l=7.95
XRBp2 gp2 t2 vss sky130_fd_pr__res_xhigh_po w=0.5 l=25
XMVp2 vctrl gp2 vctrl vctrl sky130_fd_pr__nfet_01v8 w=6 l=0.5 m=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XCCn2 tankn gn2 sky130_fd_pr__cap_mim_m3_1 w=7.95 l=7.95
XRBn2 gn2 t2 vss sky130_fd_pr__res_xhigh_po w=0.5 l=25
XMVn2 vctrl gn2 vctrl vctrl sky130_fd_pr__nfet_01v8 w=6 l=0.5 m=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* level 3 (vdd): 16 units a side; the largest, since only it still has slope at vctrl 1.2-1.3 V
XCCp3 tankp gp3 sky130_fd_pr__cap_mim_m3_1 w=31.75 l=31.75
XRBp3 gp3 vdd vss sky130_fd_pr__res_xhigh_po w=0.5 l=25
XMVp3 vctrl gp3 vctrl vctrl sky130_fd_pr__nfet_01v8 w=6 l=0.5 m=16 mult=16 ad=1.74 as=1.74 pd=12.58 ps=12.58
XCCn3 tankn gn3 sky130_fd_pr__cap_mim_m3_1 w=31.75 l=31.75
XRBn3 gn3 vdd vss sky130_fd_pr__res_xhigh_po w=0.5 l=25
XMVn3 vctrl gn3 vctrl vctrl sky130_fd_pr__nfet_01v8 w=6 l=0.5 m=16 mult=16 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends varactor
