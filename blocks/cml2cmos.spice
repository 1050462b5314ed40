* cml2cmos: the div2cml output (common mode about vdd-0.25 V, about 0.2 V a side, 2.2-2.9 GHz) to a
* rail-to-rail clock for the TSPC stage, duty 45-55 %. No bias port: each phase is AC-coupled into an
* inverter that a poly resistor biases at its own switching point, so the duty follows the symmetric
* CML swing and not the inverter's skew. Two more inverters a side give the rail; weak cross-coupled
* inverters between the two phases hold them complementary. About 0.5 mA at 2.5 GHz.
* Duty, with the junctions in, from div2cml at 4.4-6.2 GHz in, 0.4 and 0.8 V a side at all five
* corners and 0.3 and 0.6 V at ss: 49.7-53.1 % once settled. The first two or three cycles after a start run up to
* 60 % while the coupling caps charge to the self-bias (2 ns), so a duty is judged only after a few ns.
* Biasing both inputs from a shorted replica inverter instead was tried: 46.6-49.5 % at tt, ss and fs,
* no better, and slower to settle.
* Every MOSFET carries its junction geometry: ad = as = 0.29*w, pd = ps = 2*(w + 0.29).
.subckt cml2cmos vdd vss inp inn out
* coupling: 50 fF MIM (5x5 um) against about 8 fF of inverter gate keeps 85 % of the swing
XCp inp ap sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCn inn an sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* self-bias: 38 kohm (xhigh_po w=0.69 l=12) from output to input: 2 ns with 50 fF even with the inverter
* saturated, so the bias recovers within a few cycles of a start; its corner is far below 2.2 GHz
XRfp bp ap vss sky130_fd_pr__res_xhigh_po w=0.69 l=12
XRfn bn an vss sky130_fd_pr__res_xhigh_po w=0.69 l=12
* first inverters, class A at their switching point: n 2 um / p 4 um at minimum length, about 0.12 mA
* each at tt; gain about 8, so 0.2 V a side gives nearly the rail
XM1n bp ap vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM1p bp ap vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2n bn an vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2p bn an vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* second inverters, same ratio, restore the rail
XM3n cp bp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM3p cp bp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4n cn bn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4p cn bn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* cross-coupled keepers, n 0.42 / p 0.84 (minimum width), about 0.4 of the second inverters: they pull cp and cn apart at the crossing
XM5n cn cp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM5p cn cp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM6n cp cn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM6p cp cn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* output inverter from cn (so out is in phase with inp), sized to drive the TSPC clock input (about 10 fF);
* a matching dummy on cp keeps the two phases equally loaded
XM7n out cn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM7p out cn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM8n dum cp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM8p dum cp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends cml2cmos
