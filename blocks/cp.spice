* cp: low-mismatch charge pump, Icp = 200 uA

* Self-biased low-voltage cascode mirrors (Sooch) copy one reference: a poly resistor between mirror
* gate and cascode gate sets the drop across mirror device and switch to about I*R, so vctrl can span
* 0.4-1.3 V at 1.71 V. The switches steer each source between its output cascode and an identical idle
* cascode into vc, which the error amplifier holds at vctrl. Half-size dummies in opposite phase remove
* the switches' charge, and each reference branch carries an always-on copy of its switch.
* m=N devices also pass mult=N, because the kit scales mismatch by 1/sqrt(w*l*mult) and ignores m.
.subckt cp vdd vss en iref up upb dn dnb vctrl

* ---- enable -------------------------------------------------------------------------------------
XMen1 enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; inverter: enb for the NMOS off switch
XMen2 enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMoffp pg en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; en low: PMOS mirror gates to vdd
XMoffn ng enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; en low: NMOS mirror gates to vss
XMoffc ncg enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; and the NMOS cascode gate, so no branch floats on

* ---- PMOS reference: 20 uA out of iref ----------------------------------------------------------
* pg = mirror gate = cascode drain; iref = cascode gate, I*R below pg.
XMPr1 pr1 pg vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=4 mult=4   ; mirror unit x4: 20 uA at Vov about 0.1 V
XMPr2 pr2 vss pr1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1   ; always-on copy of one switch unit: same Vds drop as the outputs
XMPr3 pg iref pr2 vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=4 mult=4   ; cascode, same unit as the mirror so Vsg cancel
XRp pg iref vdd sky130_fd_pr__res_high_po w=1 l=34                 ; about 11.5 kohm x 20 uA = 0.23 V: leaves the up output cascode headroom at 1.71 V

* ---- PMOS copy feeding the NMOS reference (200 uA) ---------------------------------------------
* x10, the same size as the up source: the small reference's own mismatch is common to both, and
* up/down mismatch comes only from equal large pairs (PMOS copy vs up source, NMOS reference vs
* down source). With a 20 uA NMOS reference the 20-sample run gave up to 10.6 %.
XMPn1 pn1 pg vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=40 mult=40   ; x10 copy, as the up source
XMPn2 pn2 vss pn1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=10 mult=10   ; switch copy, always on
XMPn3 ncg iref pn2 vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=40 mult=40   ; cascode

* ---- NMOS reference (200 uA): ng = mirror gate = cascode drain, ncg = cascode gate, I*R above ng -
XRn ncg ng vss sky130_fd_pr__res_high_po w=4 l=11.7                ; about 1.03 kohm x 200 uA = 0.21 V: sets where the down switch turns on, so it centres the static phase error
XMNr3 ng ncg nr2 vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=20 mult=20   ; cascode, same as the down source's
XMNr2 nr2 vdd nr1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=10 mult=10   ; always-on copy of the down switch
XMNr1 nr1 ng vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=20 mult=20   ; mirror, the down source's twin

* ---- up source: 200 uA (x10), steered to vctrl (upb low) or to vc (up low) ------------------
XMPu1 ps pg vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=40 mult=40   ; x10 of the reference
XMPsu pa upb ps vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=10 mult=10   ; up switch, in the cascode; w=1 x10 like the down switch, so up/upb load the PFD as dn/dnb do (spe)
XMPsi pai up ps vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=10 mult=10   ; idle switch, opposite phase
XMPdu pa up pa vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=10 mult=10   ; charge removal: half size, opposite phase
XMPdi pai upb pai vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=10 mult=10
XMPcu vctrl iref pa vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=40 mult=40   ; output cascode
XMPci vc iref pai vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=40 mult=40   ; idle cascode, identical

* ---- down source: 200 uA (x10), steered to vctrl (dn high) or to vc (dnb high) ------------------
XMNd1 ns ng vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=20 mult=20   ; x10 of the 20 uA unit: the same size as the NMOS reference XMNr1, its twin
XMNsd na dn ns vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=10 mult=10   ; down switch, in the cascode
XMNsi nai dnb ns vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=10 mult=10   ; idle switch, opposite phase
XMNdd na dnb na vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=10 mult=10   ; charge removal: half size, opposite phase
XMNdi nai dn nai vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=10 mult=10
XMNcd vctrl ncg na vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=20 mult=20   ; output cascode
XMNci vc ncg nai vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=20 mult=20   ; idle cascode, identical

* ---- error amplifier: vc follows vctrl --------------------------------------------------------
* First stage: folded cascode with an NMOS pair (works above about 0.75 V) and a PMOS lvt pair
* (works below about 0.9 V at 1.71 V; the standard pfet's 1 V threshold would leave a gap), so the
* input covers 0.3-1.4 V. The right-hand gates (vctrl) are the non-inverting input of the whole amplifier.
XMat ntl ng vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=2 mult=2   ; NMOS tail 20 uA
XMna fta vc ntl vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=1   ; NMOS pair, 10 uA a side
XMnb ftb vctrl ntl vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=1
XMpt ptl pg vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=4 mult=4   ; PMOS tail 20 uA
XMpa fba vc ptl vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=1   ; PMOS lvt pair, 10 uA a side
XMpb fbb vctrl ptl vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=1
XMta fta pg vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=4 mult=4   ; top sources 20 uA each
XMtb ftb pg vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=4 mult=4
XMtca oa iref fta vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=4 mult=4   ; top cascodes on the reference's cascode gate
XMtcb ob iref ftb vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=4 mult=4
XMbca oa ncg fba vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2 mult=2   ; bottom wide-swing cascode mirror
XMbcb ob ncg fbb vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2 mult=2
XMba fba oa vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2 mult=2   ; bottom sinks, gates on the left drain
XMbb fbb oa vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2 mult=2
* Second stage, class A: PMOS common source, NMOS sink of 240 uA, so vc can take 200 uA either way
* (up only: the down source's 200 uA leaves vc; down only: the up source's 200 uA enters it).
XMo vc ob vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=8 mult=8   ; sources up to about 500 uA
XMos vc ng vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=24 mult=24   ; 12 x 20 uA sink
XCc ob ccz sky130_fd_pr__cap_mim_m3_1 w=28 l=28                     ; Miller, about 1.6 pF: at 0.45 pF a 20 mV step overshot 45 %; at 1.6 pF none at 0.35, 0.85, 1.35 V (scratch step test)
XRz ccz vc vss sky130_fd_pr__res_high_po w=1 l=3                    ; about 1.3 kohm: puts the Miller zero in the left half plane
XCvc vc vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30                    ; about 1.8 pF on the idle node: holds vc through switch edges

* ---- wire load until drawn -------------------------------------------------------------------
Ccw_vctrl vctrl vss 50f
.ends cp
