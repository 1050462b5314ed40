* Clock drivers for the benches: the reference input buffer and fb through div8's own output stage

* ---- reference input buffer: two inverters sized as the kit's buf_4 cell -------------------------
* The bench drives in from a pulse source through 50 ohm.
.subckt refdrv vdd vss in out
XMin rb in vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMip rb in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMon out rb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=4 mult=4   ; buf_4 output, four fingers
XMop out rb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4
Ccw_ref out vss 10f   ; wire to the PFD and refdiv2
.ends refdrv

* ---- fb as div8 makes it: the last flop's output inverter, then div8's fb output stage -------------
* in is the ideal divided clock; out follows it. Needs blocks/div8.spice.
.subckt fbdrv vdd vss in out
XMan qb in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMap qb in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMbn q qb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; the flop's q driver, n 0.5/p 1
XMbp q qb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMkn vss q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; gate loads on q: the flop's keeper
XMkp vdd q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMcn vss q vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; and the fb4 flop's clock inverter
XMcp vdd q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xout vdd vss q out div8_fbout
.ends fbdrv
