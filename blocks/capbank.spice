* capbank: 4-bit binary bank of cap_mim_m3_1 units, each switched to vss by an nfet_01v8, plus the tank's
* fixed MIM. A bit high switches its capacitors in and lowers the frequency: code 15 is the lowest band.
* Unit: MIM 5.55 x 5.55 um (65 fF) a side; bit k uses 2^k units (m=2^k, so the weights are exactly binary).
* Switch: 60 um per unit (Ron about 12 ohm, from 750 ohm*um at tt): a switched-in unit keeps Q = 1/(w Ron C)
* about 40 at 5 GHz; switched out, its drain (about 0.6 fF/um) leaves about 24 fF of each unit in the tank, so a unit
* steps the tank by about 40 fF a side: 1.0-1.3 % band steps (bench osc at ss).
* Off: the switch node is pulled to vdd through 50 kohm by a pfet gated by the same bit, so the drain junction
* stays reverse-biased under the tank's swing and no current flows while the bit is on. The 50 kohm loads
* each tank side by less than 1 % of the coil's loss.
.subckt capbank vdd vss tankp tankn b0 b1 b2 b3
* fixed part of the tank's C, across the tank (182 um2, 0.39 pF differential): puts 5.0 GHz in the middle bands
XCF tankp tankn sky130_fd_pr__cap_mim_m3_1 w=13.5 l=13.5
* bit 0: 1 unit a side
XCp0 tankp np0 sky130_fd_pr__cap_mim_m3_1 w=5.55 l=5.55 m=1
XSp0 np0 b0 vss vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 m=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
XRp0 np0 up0 vss sky130_fd_pr__res_xhigh_po w=0.5 l=12.5
XUp0 up0 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
XCn0 tankn nn0 sky130_fd_pr__cap_mim_m3_1 w=5.55 l=5.55 m=1
XSn0 nn0 b0 vss vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 m=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
XRn0 nn0 un0 vss sky130_fd_pr__res_xhigh_po w=0.5 l=12.5
XUn0 un0 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
* bit 1: 2 units a side
XCp1 tankp np1 sky130_fd_pr__cap_mim_m3_1 w=5.55 l=5.55 m=2
XSp1 np1 b1 vss vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 m=8 ad=2.175 as=2.175 pd=15.58 ps=15.58
XRp1 np1 up1 vss sky130_fd_pr__res_xhigh_po w=0.5 l=12.5
XUp1 up1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
XCn1 tankn nn1 sky130_fd_pr__cap_mim_m3_1 w=5.55 l=5.55 m=2
XSn1 nn1 b1 vss vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 m=8 ad=2.175 as=2.175 pd=15.58 ps=15.58
XRn1 nn1 un1 vss sky130_fd_pr__res_xhigh_po w=0.5 l=12.5
XUn1 un1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
* bit 2: 4 units a side
XCp2 tankp np2 sky130_fd_pr__cap_mim_m3_1 w=5.55 l=5.55 m=4
XSp2 np2 b2 vss vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 m=16 ad=2.175 as=2.175 pd=15.58 ps=15.58
XRp2 np2 up2 vss sky130_fd_pr__res_xhigh_po w=0.5 l=12.5
XUp2 up2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
XCn2 tankn nn2 sky130_fd_pr__cap_mim_m3_1 w=5.55 l=5.55 m=4
XSn2 nn2 b2 vss vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 m=16 ad=2.175 as=2.175 pd=15.58 ps=15.58
XRn2 nn2 un2 vss sky130_fd_pr__res_xhigh_po w=0.5 l=12.5
XUn2 un2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
* bit 3: 8 units a side
XCp3 tankp np3 sky130_fd_pr__cap_mim_m3_1 w=5.55 l=5.55 m=8
XSp3 np3 b3 vss vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 m=32 ad=2.175 as=2.175 pd=15.58 ps=15.58
XRp3 np3 up3 vss sky130_fd_pr__res_xhigh_po w=0.5 l=12.5
XUp3 up3 b3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
XCn3 tankn nn3 sky130_fd_pr__cap_mim_m3_1 w=5.55 l=5.55 m=8
XSn3 nn3 b3 vss vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 m=32 ad=2.175 as=2.175 pd=15.58 ps=15.58
XRn3 nn3 un3 vss sky130_fd_pr__res_xhigh_po w=0.5 l=12.5
XUn3 un3 b3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
.ends capbank
