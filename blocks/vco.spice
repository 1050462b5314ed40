* vco: NMOS cross-coupled pair on the LC tank, NMOS tail mirrored from vbn, gated by en.
* The tank sits at vdd through the coil's centre tap; the pair's drains are the tank nodes.
* Tail 6.5 mA: the pair gives about (2/pi)*I*Rp differential, and with the coil's Rp = 346 ohm and the
* bank and varactor losses it gives the amplitude printed by bench osc (design review DR-5).
.subckt vco vdd vss en vbn tankp tankn
* Pair: 60 um a side at minimum length. At 20 um the pair's Vgs at 3.25 mA (1.2 V at tt, 1.27 V at ss)
* left the tail 0.44 V at ss (125 C, 1.71 V) with too little gm: bands 7-15 did not start there. At 60 um
* bench osc (real divider and buffer loads, vbn from the bias cell) gives 0.77 V peak in the lowest band
* at ss, where the bias cell's vbn sets the tail to about 5.65 mA, not 6.5 (scratch run, ss, 125 C);
* wider only adds Cgs and Cdb to the tank.
* Every MOSFET gives its junction geometry as drawn: ad = as = 0.29*w, pd = ps = 2*(w + 0.29) per
* finger (the kit's default of 0 leaves the junctions out); m=N devices pass mult=N for mismatch.
XM1 tankp tankn tail vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=12 mult=12 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM2 tankn tankp tail vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=12 mult=12 ad=1.45 as=1.45 pd=10.58 ps=10.58
* Tail: 65 copies of the bias cell's unit (w=4 l=0.5 at 100 uA), 6.5 mA; its drain must stay above
* its saturation voltage, which the pair's width sets (above).
XMT tail tg vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=65 mult=65 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Enable: en high passes vbn to the tail's gate; en low clamps that gate to vss, so the oscillator draws
* no current. The gate's own 1 pF of channel capacitance filters the tail's 2f ripple.
XMPASS vbn en tg vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCLR tg enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIP enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIN enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* Wire loads until drawn: tank routing 20 fF a side.
Ccw_p tankp vss 20f
Ccw_n tankn vss 20f
.ends vco
