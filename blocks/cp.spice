* cp: low-mismatch charge pump, Icp = 200 uA

* Low-voltage cascode mirrors copy one reference (Design of High Performance Low Current Mismatch
* Charge Pump, section 4.4). A poly resistor between mirror gate and cascode gate sets each mirror's
* drop to about I*R. Each source and its cascode carry their current all the time; a switch pair at the
* cascode's drain steers it into vctrl or into vc, which the error amplifier holds at vctrl, so the
* cascode never turns off and only the small drain node moves.
* Each pair is driven through its own skewed inverters, so the switch turning on leads the one turning
* off, and both ends of a pulse are timed by the same kind of edge.
* m=N devices also pass mult=N, because the kit scales mismatch by 1/sqrt(w*l*mult) and ignores m.
.subckt cp vdd vss en iref up upb dn dnb vctrl

* enable
XMen1 enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMen2 enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMoffp pg en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMoffn ng enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMoffc ncg enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; cascode gate too, so no branch floats on

* PMOS reference, 20 uA out of iref: pg = mirror gate = cascode drain, iref = cascode gate
XMPr1 pr1 pg vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=4 mult=4   ; 20 uA at Vov about 0.1 V
XMPr3 pg iref pr1 vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4 mult=4   ; the output cascode's unit, so both mirrors see the same drop
XRp pg iref vdd sky130_fd_pr__res_high_po w=1 l=34                 ; about 11.5 kohm x 20 uA = 0.23 V

* PMOS copy feeding the NMOS reference, 200 uA
* The same size as the up source, so up/down mismatch comes only from equal large pairs (this copy
* against the up source, the NMOS reference against the down source).
XMPn1 pn1 pg vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=40 mult=40
XMPn3 ncg iref pn1 vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=40 mult=40

* NMOS reference, 200 uA: ng = mirror gate = cascode drain, ncg = cascode gate
XRn ncg ng vss sky130_fd_pr__res_high_po w=4 l=11.7                ; about 1.03 kohm x 200 uA = 0.21 V
XMNr3 ng ncg nr1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=20 mult=20
XMNr1 nr1 ng vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=20 mult=20   ; the down source's twin

* switch drivers
* gsu/gsi drive the PMOS pair: strong fall turns a switch on early, slow rise turns the other off late.
* gsd/gsn drive the NMOS pair the other way round. Each PFD output sees one driver's gates.
* Sized for the drawn gate nets, about 35 fF of wire each beside 40-50 fF of switch gates: at a
* quarter of these widths (a sixth for XMGdn) the edges took 250-500 ps on the extraction and the
* pump's charge a cycle moved 2.2 times as much per ps of skew as its schematic's.
XMGun gsu up vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMGup gsu up vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMGin gsi upb vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMGip gsi upb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMGdp gsd dnb vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMGdn gsd dnb vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58   ; the down switch's turn-off, sized to centre the static phase error (about -7 ps a um at tt): about as strong as XMGdp, not the weak edge
XMGjp gsn dn vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMGjn gsn dn vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* up source, 200 uA: steered to vctrl (up high) or to vc
XMPu1 ps pg vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=40 mult=40   ; x10 of the reference
XMPcu pa iref ps vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=40 mult=40   ; always on: its drain is the only switched node
XMPsu vctrl gsu pa vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=10 mult=10
XMPsi vc gsi pa vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=10 mult=10
XMPdu vctrl gsi vctrl vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=10 mult=10   ; charge removal, half size, opposite phase
XMPdi vc gsu vc vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=10 mult=10

* down source, 200 uA: steered from vctrl (dn high) or from vc
XMNd1 ns ng vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=20 mult=20
XMNcd na ncg ns vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=20 mult=20
XMNsd vctrl gsd na vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=10 mult=10
XMNsi vc gsn na vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=10 mult=10
XMNdd vctrl gsn vctrl vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=10 mult=10   ; charge removal
XMNdi vc gsd vc vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=10 mult=10

* error amplifier: vc follows vctrl
* First stage: folded cascode with an NMOS pair (works above about 0.75 V) and a PMOS lvt pair
* (below about 0.9 V at 1.71 V), so the input covers 0.3-1.4 V. vctrl is the non-inverting input.
XMat ntl ng vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=2 mult=2   ; 20 uA tail
XMna fta vc ntl vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=1
XMnb ftb vctrl ntl vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=1
XMpt ptl pg vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=4 mult=4   ; 20 uA tail
XMpa fba vc ptl vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=1   ; lvt: the standard pfet's 1 V threshold would leave a gap
XMpb fbb vctrl ptl vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=1
XMta fta pg vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=4 mult=4
XMtb ftb pg vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=4 mult=4
XMtca oa iref fta vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=4 mult=4
XMtcb ob iref ftb vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=4 mult=4
XMbca oa ncg fba vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2 mult=2
XMbcb ob ncg fbb vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2 mult=2
XMba fba oa vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2 mult=2
XMbb fbb oa vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2 mult=2
* Second stage, class A: vc takes 200 uA either way (up only: the down source's current leaves vc;
* down only: the up source's enters it).
XMo vc ob vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=8 mult=8   ; sources up to about 500 uA
XMos vc ng vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=24 mult=24   ; 240 uA sink
XCc ob ccz sky130_fd_pr__cap_mim_m3_1 w=28 l=28                     ; about 1.6 pF: at 0.45 pF a 20 mV step overshot 45 %
XRz ccz vc vss sky130_fd_pr__res_high_po w=1 l=3                    ; about 1.3 kohm: zero in the left half plane
XCvc vc vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30                    ; about 1.8 pF: holds vc through the switch edges
.ends cp
