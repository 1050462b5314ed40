* capbank: 4-bit binary bank of cap_mim_m3_1 units switched to vss by nfet_01v8, and the tank's fixed MIM

* A bit high switches its units in and lowers the frequency, so code 15 is the lowest band. Bit k has
* 2^k units and 2^k switches (m=2^k), so the weights are exactly binary. Every MOSFET gives its junction
* geometry as drawn, and m=N devices (MIM units too) pass mult=N.
* An off unit's switch node is pulled to vpu = 0.55 vdd, not to vdd: the tank couples about 0.45 V of its
* swing onto it, which on top of vdd would put 2.3-2.5 V across the off switch.
.subckt capbank vdd vss tankp tankn b0 b1 b2 b3

* vpu: 0.55 vdd from a 200 kohm divider (9 uA)
XRU1 vdd vpu vss sky130_fd_pr__res_xhigh_po w=1 l=45
XRU2 vpu vss vss sky130_fd_pr__res_xhigh_po w=1 l=55
XCU vpu vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10   ; holds vpu against the kick through the pull-ups

* fixed part of the tank's C: puts 5.0 GHz in the middle bands with the real loads
XCF tankp tankn sky130_fd_pr__cap_mim_m3_1 w=6.25 l=6.25   ; 10.8 before the varactor grew by about 320 fF a side

* bit 0: 1 unit a side
XCp0 tankp np0 sky130_fd_pr__cap_mim_m3_1 w=6.3 l=6.3 m=1 mult=1   ; about 80 fF: 16 bands span 4.9-5.1 GHz at every corner with margin
XSp0 np0 b0 vss vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 m=6 mult=6 ad=4.35 as=4.35 pd=30.58 ps=30.58   ; 90 um, about 8 ohm: wider lifts the ss amplitude but costs the top band
XRp0 np0 up0 vss sky130_fd_pr__res_xhigh_po w=0.5 l=12.5   ; 50 kohm: under 1 % of the coil's loss
XUp0 up0 b0 vpu vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; passes only leakage
XCn0 tankn nn0 sky130_fd_pr__cap_mim_m3_1 w=6.3 l=6.3 m=1 mult=1
XSn0 nn0 b0 vss vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 m=6 mult=6 ad=4.35 as=4.35 pd=30.58 ps=30.58
XRn0 nn0 un0 vss sky130_fd_pr__res_xhigh_po w=0.5 l=12.5
XUn0 un0 b0 vpu vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* bit 1: 2 units a side
XCp1 tankp np1 sky130_fd_pr__cap_mim_m3_1 w=6.3 l=6.3 m=2 mult=2
XSp1 np1 b1 vss vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 m=12 mult=12 ad=4.35 as=4.35 pd=30.58 ps=30.58
XRp1 np1 up1 vss sky130_fd_pr__res_xhigh_po w=0.5 l=12.5
XUp1 up1 b1 vpu vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCn1 tankn nn1 sky130_fd_pr__cap_mim_m3_1 w=6.3 l=6.3 m=2 mult=2
XSn1 nn1 b1 vss vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 m=12 mult=12 ad=4.35 as=4.35 pd=30.58 ps=30.58
XRn1 nn1 un1 vss sky130_fd_pr__res_xhigh_po w=0.5 l=12.5
XUn1 un1 b1 vpu vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* bit 2: 4 units a side
XCp2 tankp np2 sky130_fd_pr__cap_mim_m3_1 w=6.3 l=6.3 m=4 mult=4
XSp2 np2 b2 vss vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 m=24 mult=24 ad=4.35 as=4.35 pd=30.58 ps=30.58
XRp2 np2 up2 vss sky130_fd_pr__res_xhigh_po w=0.5 l=12.5
XUp2 up2 b2 vpu vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCn2 tankn nn2 sky130_fd_pr__cap_mim_m3_1 w=6.3 l=6.3 m=4 mult=4
XSn2 nn2 b2 vss vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 m=24 mult=24 ad=4.35 as=4.35 pd=30.58 ps=30.58
XRn2 nn2 un2 vss sky130_fd_pr__res_xhigh_po w=0.5 l=12.5
XUn2 un2 b2 vpu vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* bit 3: 8 units a side
XCp3 tankp np3 sky130_fd_pr__cap_mim_m3_1 w=6.3 l=6.3 m=8 mult=8
XSp3 np3 b3 vss vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 m=48 mult=48 ad=4.35 as=4.35 pd=30.58 ps=30.58
XRp3 np3 up3 vss sky130_fd_pr__res_xhigh_po w=0.5 l=12.5
XUp3 up3 b3 vpu vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCn3 tankn nn3 sky130_fd_pr__cap_mim_m3_1 w=6.3 l=6.3 m=8 mult=8
XSn3 nn3 b3 vss vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 m=48 mult=48 ad=4.35 as=4.35 pd=30.58 ps=30.58
XRn3 nn3 un3 vss sky130_fd_pr__res_xhigh_po w=0.5 l=12.5
XUn3 un3 b3 vpu vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends capbank
