* vco: NMOS cross-coupled pair on the LC tank, tail mirrored from vbn, gated by en

* The tank sits at vdd through the coil's centre tap; the pair's drains are the tank nodes.
.subckt vco vdd vss en vbn tankp tankn
XM1 tankp tankn tail vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=12 mult=12 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; 60 um a side: enough gm to start every band at ss
XM2 tankn tankp tail vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=12 mult=12 ad=1.45 as=1.45 pd=10.58 ps=10.58

* tail 6.5 mA: 65 copies of the bias cell's 100 uA unit
XMT tail tg vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=65 mult=65 ad=1.16 as=1.16 pd=8.58 ps=8.58

* enable
* en low clamps the tail's gate to vss. The gate's own 1 pF of channel filters the tail's 2f ripple.
XMPASS vbn en tg vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCLR tg enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIP enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIN enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* wire loads until drawn
Ccw_p tankp vss 20f
Ccw_n tankn vss 20f
.ends vco
