* pfd: tristate phase-frequency detector with reset delay and a hold input

* ---- resettable TSPC flip-flop, D = 1: qb falls on a rising c edge, rises while r is high ------------
.subckt pfd_ff vdd vss c r qb
XP1 n1 r vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58    ; arming pull-up, off in reset
XP2 a c n1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      ; arms a while c is low
XN1 a r vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; reset disarms a; w=2 for a short unstarved reset path
XP3 qb a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; a low (reset) pulls qb high: the flop clears; w=4 for the same reason
XN3 qb c n2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58      ; clock device on top, so qb never shares charge with n2
XN2 n2 a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58     ; armed and clocked: qb falls (the flop fires)
.ends pfd_ff

* ---- output pair: q = not qb and qn = qb, crossing together ------------------------------------------
* One inverter and one always-on transmission gate from qb, then an inverter each; a weak cross-coupled
* pair pulls the crossing to mid-rail for the pump's NMOS and PMOS switches.
.subckt pfd_out vdd vss qb q qn p
XPi p qb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; inverting branch: p = not qb; 3/1.5 for the larger qn driver
XNi p qb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XDp vss pb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; dummy gates on pb: the same load as the reset
XDq vdd pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; gate's inputs on p, so both branches match
XPt pb vss qb vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; always-on transmission gate: pb = qb, delayed
XNt pb vdd qb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 2/1, two-thirds of the inverter beside it
XPq q pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; q = not qb; 4/2 for 30 fF of pump switch gates and the wire
XNq q pb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPn qn p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; qn = not p = qb; same size as the q driver
XNn qn p vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPk1 q qn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak cross-coupled pair: aligns the crossing
XNk1 q qn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; of q and qn near mid-rail, a tenth of the drivers
XPk2 qn q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNk2 qn q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends pfd_out

* ---- static inverter and NOR2, minimum-width n, p twice as wide for equal edges --------------------
.subckt pfd_inv vdd vss a y
XP y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends pfd_inv

.subckt pfd_nor2 vdd vss a b y
XPa m a vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58   ; series pfets, three times the inverter's p
XPb y b m vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XNa y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends pfd_nor2

* ---- static flip-flop on the falling edge of c (cb = not c), for retiming hold -----------------------
.subckt pfd_dffn vdd vss d c cb q
XPm1 m cb d vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; master transparent while c is high
XNm1 m c d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIm vdd vss m mb pfd_inv
XPf1 f1 c vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; master keeper, clocked: holds m while c is low
XPf2 m mb f1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNf2 m mb f2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNf1 f2 cb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPs1 s c mb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; slave transparent while c is low
XNs1 s cb mb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIs vdd vss s q pfd_inv
XPg1 g1 cb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; slave keeper, clocked: holds s while c is high
XPg2 s q g1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNg2 s q g2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNg1 g2 c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends pfd_dffn

* ---- input squaring stage: out follows in, outb one stage earlier --------------------------------
* Only the first inverter sees the driver's edge. Its strong pull-down puts the threshold well under
* mid-rail and it drives one small gate, so a slow rising edge trips it early by about as much as the
* edge's slower drive delays it: 20 and 60 ps edges at the pin reach out within 2.6-7.6 ps of each
* other over the corners, against 9.4-12 ps through a pair of minimum inverters.
.subckt pfd_sq vdd vss in out outb
XP1 a in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN1 a in vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58   ; n 7x p: threshold 0.62-0.74 V over the corners
XP2 b a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; light load on a
XN2 b a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP3 outb b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.84 ps=3.84
XN3 outb b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP4 out outb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.84 ps=3.84   ; both flops' clocks and the retiming flop's
XN4 out outb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends pfd_sq

* ---- the detector ---------------------------------------------------------------------------------
.subckt pfd vdd vss hold ref fb up upb dn dnb
* input squaring stages, identical on both sides
XSr vdd vss ref rc rfb pfd_sq
XSf vdd vss fb fc fbb pfd_sq
* hold retimed on ref's falling edge, so the first compared edge is a whole rising edge
* The fb side carries an identical dummy, so the clock loads match.
XRt vdd vss hold rc rfb hq pfd_dffn
XRd vdd vss vss fc fbb hqd pfd_dffn
* the two flip-flops and their output pairs
XFu vdd vss rc r qbu pfd_ff
XFd vdd vss fc r qbd pfd_ff
XOu vdd vss qbu up upb pu pfd_out
XOd vdd vss qbd dn dnb pd pfd_out
* reset r = (pu AND pd) OR hr, as an and-or-invert gate on the output pairs' inverting nodes
* The pu-pd pull-down is starved by XOrNs, a copy of the bank XNb fed from vdd through poly. Near weak
* inversion its Vgs falls steeply when hot, which offsets part of the poly's rise, so the pulse spreads
* less over the corners than plain gate delays. The hold pull-down XOrNh is not starved: hold resets at once.
XHo vdd vss hold hq hh pfd_nor2                                   ; hh = not (hold or hold retimed)
XHi vdd vss hh hr pfd_inv
XOrPa mo pu vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58          ; rn pull-up: pu or pd low, and hr low
XOrPb mo pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOrPh rn hr mo vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOrNa rn pu n5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58          ; rn pull-down: pu and pd high (both fired)
XOrNb n5 pd ns vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOrNs ns vb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=18 mult=18 ; starving device, 1.8x the bank: m sets the pulse
XOrNh rn hr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       ; or hold: unstarved
XRb vdd vb vss sky130_fd_pr__res_high_po w=0.35 l=60 ; about 59 kohm: 20-25 uA into the bank
XNb vb vb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=10 mult=10 ; 2.5 uA a finger, near weak inversion
XPr r rn vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58             ; r drives the four arming devices of both flops
XNr r rn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire loads to the pump until drawn
Ccw_up up vss 10f
Ccw_upb upb vss 10f
Ccw_dn dn vss 10f
Ccw_dnb dnb vss 10f
.ends pfd
