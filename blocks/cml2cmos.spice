* cml2cmos: div2cml's output to a rail-to-rail clock for the TSPC stage

* Each phase is AC-coupled into an inverter that a poly resistor biases at its own switching point,
* so the duty follows the symmetric CML swing and not the inverter's skew. The first cycles after a
* start run up to 60 % duty while the coupling caps charge (about 2 ns), so judge duty after that.
.subckt cml2cmos vdd vss inp inn out
* coupling and self-bias
XCp inp ap sky130_fd_pr__cap_mim_m3_1 w=5 l=5   ; 50 fF against 8 fF of gate: 85 % of the swing
XCn inn an sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XRfp bp ap vss sky130_fd_pr__res_xhigh_po w=0.69 l=12   ; 38 kohm: recovers within a few cycles of a start
XRfn bn an vss sky130_fd_pr__res_xhigh_po w=0.69 l=12

* first inverters, class A at their switching point
XM1n bp ap vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; gain about 8: 0.2 V a side gives nearly the rail
XM1p bp ap vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2n bn an vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2p bn an vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* second inverters
XM3n cp bp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as wide as the output stage: at half this width out lost the rail at 2.9 GHz, ss and cold
XM3p cp bp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4n cn bn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4p cn bn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cross-coupled keepers, 0.2 of the second inverters: hold the phases complementary without slowing them
XM5n cn cp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM5p cn cp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM6n cp cn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM6p cp cn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* output from cn, in phase with inp, and its dummy on cp
XM7n out cn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; drives the TSPC clock, about 10 fF
XM7p out cn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM8n dum cp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM8p dum cp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends cml2cmos
