* capbank: 4-bit binary bank of cap_mim_m3_1 units, each switched to vss by an nfet_01v8, plus the tank's
* fixed MIM. A bit high switches its capacitors in and lowers the frequency: code 15 is the lowest band.
* Unit: MIM 6.3 x 6.3 um (about 80 fF) a side, sized with the switch so that the 16 bands cover
* 4.9-5.1 GHz at every corner with about 0.2 GHz to spare on both sides, with the real divider and buffer
* inputs on the tank (bench osc: fmin 4.69 GHz at ff, fmax 5.31 GHz at ss); bit k uses 2^k units
* (m=2^k, so the weights are exactly binary).
* Switch: 90 um per unit (6 fingers of 15 um; Ron about 8 ohm, from 750 ohm*um at tt). The lowest band's
* amplitude at ss (125 C, Ron up) is set partly by the bank: scratch runs with the real loads gave 0.74 V at
* 60 um a unit (MIM 6.0 um), 0.78 V at 90 um (MIM 6.3 um); 120 um gave 0.83 V but cost 0.3 GHz of the top
* band through the off switch's drain capacitance. Bench osc at ss: 0.77 V (open against 0.8 V).
* Every MOSFET gives its junction geometry as drawn: ad = as = 0.29*w, pd = ps = 2*(w + 0.29) per finger;
* m=N devices (MIM units too) pass mult=N, since the kit's mismatch scales with mult, not with m.
* Off: the switch node (the switch's drain) is pulled through 50 kohm and a pfet gated by the same bit
* to vpu = 0.55*vdd, not to vdd: the tank couples roughly 0.45 V of its swing (tt, top band) onto an off
* unit's drain, which at vdd put vdd plus that swing across the off switch (bench osc gave 2.3-2.5 V with
* the pull-up at vdd, over the 1.8 V device's rating). At 0.55*vdd the drain swings 0.53-1.45 V (tt, band 0):
* the junction stays reverse-biased and the switch's Vds and Vgd stay near 1.5 V. The 50 kohm loads each
* tank side by less than 1 % of the coil's loss. The pfet passes only leakage (0.6 uA available at |Vgs|
* 0.94 V with its body at 1.71 V, tt; an off 480 um switch, bit 3 at the earlier 60 um unit, leaked
* 5 nA at 125 C; bit 3's switch is now 720 um, 48 x 15 um, not rerun).
.subckt capbank vdd vss tankp tankn b0 b1 b2 b3
* vpu: 0.55*vdd from a 200 kohm xhigh_po divider (9 uA); the MIM holds it against the tank's kick
* through the pull-ups. Lengths give the ratio 110:90.
XRU1 vdd vpu vss sky130_fd_pr__res_xhigh_po w=1 l=45
XRU2 vpu vss vss sky130_fd_pr__res_xhigh_po w=1 l=55
XCU vpu vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* fixed part of the tank's C, across the tank: puts 5.0 GHz in the middle bands with the real loads
XCF tankp tankn sky130_fd_pr__cap_mim_m3_1 w=10.8 l=10.8
* bit 0: 1 unit a side
XCp0 tankp np0 sky130_fd_pr__cap_mim_m3_1 w=6.3 l=6.3 m=1 mult=1
XSp0 np0 b0 vss vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 m=6 mult=6 ad=4.35 as=4.35 pd=30.58 ps=30.58
XRp0 np0 up0 vss sky130_fd_pr__res_xhigh_po w=0.5 l=12.5
XUp0 up0 b0 vpu vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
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
