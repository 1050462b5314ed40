* pfd: tristate phase-frequency detector with reset delay and a hold input (design review, finding DR-1).
* Ports: vdd vss hold ref fb up upb dn dnb.
* Two identical resettable TSPC flip-flops with D tied high, clocked by ref (up side) and fb (dn side).
* Reset r = (both flip-flops fired, delayed) OR hold OR hold retimed on ref's falling edge, so hold
* asserts the reset at once and releases it half a reference period away from the next rising ref edge
* (released at the falling edge, the first edge the PFD compares is the next rising ref or fb edge, so a
* phase error of less than half a period starts with a pulse of the right sign and no runt).
* The up and dn sides are mirror images, loads included (the fb side carries a dummy of the retiming
* flip-flop), so their paths match; each output pair is made by one inverter and one always-on
* transmission gate from the same node, then one inverter each, with a weak cross-coupled pair that
* pulls the crossing of up/upb (dn/dnb) to mid-rail for the pump's NMOS and PMOS switches.
* Nfet bodies on vss, pfet bodies on vdd; L = 0.15 everywhere for speed unless a comment says otherwise.
* Scratch runs (ref and fb aligned, 50 ps edges, 15 fF on each output): up/upb cross within 6 ps of
* each other at tt, ss, ff and fs, but 30 ps apart at sf (fast n, slow p); hold releases on the falling
* ref edge and the first pulse follows the next rising edge.

* ---- resettable TSPC flip-flop, D = 1: qb falls on a rising c edge, rises while r is high ------------
.subckt pfd_ff vdd vss c r qb
XP1 n1 r vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15    ; arming pull-up, off in reset
XP2 a c n1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15      ; arms a while c is low
XN1 a r vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15    ; reset disarms a
XP3 qb a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15     ; a low (reset) pulls qb high: the flop clears
XN3 qb c n2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15      ; clock device on top, so qb never shares charge with n2
XN2 n2 a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15     ; armed and clocked: qb falls (the flop fires)
.ends pfd_ff

* ---- output pair: q = not qb and qn = qb, crossing together ------------------------------------------
.subckt pfd_out vdd vss qb q qn p
XPi p qb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ; inverting branch: p = not qb
XNi p qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XDp vss pb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15   ; dummy gates on pb: the same load as the reset
XDq vdd pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15   ; gate's inputs on p, so both branches match
XPt pb vss qb vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ; always-on transmission gate: pb = qb, delayed
XNt pb vdd qb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ; about as much as the inverter beside it
XPq q pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15     ; q = not pb = not qb; drives a pump switch gate
XNq q pb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XPn qn p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15     ; qn = not p = qb; same size as the q driver
XNn qn p vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XPk1 q qn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ; weak cross-coupled pair: aligns the crossing
XNk1 q qn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3  ; of q and qn near mid-rail, a fifth of the drivers
XPk2 qn q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XNk2 qn q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3
.ends pfd_out

* ---- static inverter and NOR2, minimum-width n, p twice as wide for equal edges --------------------
.subckt pfd_inv vdd vss a y
XP y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XN y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends pfd_inv

.subckt pfd_nor2 vdd vss a b y
XPa m a vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15   ; two pfets in series: twice the inverter's width
XPb y b m vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15
XNa y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends pfd_nor2

* ---- static flip-flop on the falling edge of c (cb = not c), for retiming hold -----------------------
.subckt pfd_dffn vdd vss d c cb q
XPm1 m cb d vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15   ; master transparent while c is high
XNm1 m c d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XIm vdd vss m mb pfd_inv
XPf1 f1 c vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ; master keeper, clocked: holds m while c is low
XPf2 m mb f1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XNf2 m mb f2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNf1 f2 cb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPs1 s c mb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15   ; slave transparent while c is low
XNs1 s cb mb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XIs vdd vss s q pfd_inv
XPg1 g1 cb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ; slave keeper, clocked: holds s while c is high
XPg2 s q g1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XNg2 s q g2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNg1 g2 c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends pfd_dffn

* ---- the detector ---------------------------------------------------------------------------------
.subckt pfd vdd vss hold ref fb up upb dn dnb
* input buffers, identical on both sides: the flip-flops see sharp, equal clock edges
XBr1 vdd vss ref rfb pfd_inv
XBr2 vdd vss rfb rc pfd_inv
XBf1 vdd vss fb fbb pfd_inv
XBf2 vdd vss fbb fc pfd_inv
* hold retimed on ref's falling edge; the fb side carries an identical dummy so the clock loads match
XRt vdd vss hold rc rfb hq pfd_dffn
XRd vdd vss vss fc fbb hqd pfd_dffn
* the two flip-flops and their output pairs
XFu vdd vss rc r qbu pfd_ff
XFd vdd vss fc r qbd pfd_ff
XOu vdd vss qbu up upb pu pfd_out
XOd vdd vss qbd dn dnb pd pfd_out
* reset r = (pu AND pd) OR hr, as one and-or-invert gate (rn) and an inverter. pu and pd are the
* output pairs' inverting nodes, one gate after qb, so the reset path adds no slow series-pfet NOR.
* Reset delay: the pu-pd pull-down of rn is starved by XOrNs, a copy of the diode XNb fed from vdd through
* a poly resistor, so its current is (vdd - Vgs)/R. Pure gate delays spread 1.75:1 from ss to ff
* (slow n and p, 125 C and 1.71 V against fast, -40 C, 1.89 V); this starved edge spreads about 1.4:1
* (poly R +-15 %, Vgs lower when hot), so the more of the pulse it makes, the narrower the spread.
* m = 12 sets the share (m = 3 gave 1.54:1 but 284 ps at tt). Scratch runs, 15 fF on each output:
* reset pulse 201 ps tt, 265 ss, 156 ff, 243 fs; up/dn skew 0.1-0.2 ps; 0.12 mW at tt.
* The hold path (hr) has its own unstarved pull-down, so hold resets at once.
XHo vdd vss hold hq hh pfd_nor2                                   ; hh = not (hold or hold retimed)
XHi vdd vss hh hr pfd_inv
XOrPa mo pu vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15          ; rn pull-up: pu or pd low, and hr low
XOrPb mo pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XOrPh rn hr mo vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XOrNa rn pu n5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15          ; rn pull-down: pu and pd high (both fired)
XOrNb n5 pd ns vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XOrNs ns vb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=12     ; starving device, 12 copies of XNb
XOrNh rn hr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15       ; or hold: unstarved
XRb vdd vb vss sky130_fd_pr__res_high_po w=0.35 l=50           ; about 47 kohm (325 ohm/sq): some 23 uA into the diode
XNb vb vb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5              ; l = 0.5 so the copy tracks (less short-channel spread)
XPr r rn vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15             ; r drives the four arming devices of both flops
XNr r rn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends pfd
