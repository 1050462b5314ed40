* cp: the low-mismatch charge pump (Icp = 200 uA).
* Low-voltage cascode mirrors copied from one reference: the bias cell sinks 20 uA from iref, and the
* pump's own PMOS reference holds iref up. Each mirror is self-biased (Sooch): a poly resistor between
* the mirror gate and the cascode gate sets the drop across mirror device plus switch to about I*R
* (PMOS 0.23 V, NMOS 0.21 V), so the stack needs about 0.4 V at either rail and vctrl can span
* 0.4-1.3 V at 1.71 V.
* The up and down switches steer each source between its output cascode (to vctrl) and an identical
* idle cascode (to vc); they sit between the mirror device and its cascode, never at vctrl's rails.
* vc is held at vctrl by an error amplifier (unity-gain buffer, complementary input pair for 0.3-1.4 V),
* so the mirror device's drain sees the same voltage whether its current goes to vctrl or idles. The
* node between a switch and its output cascode (pa, na) does move: it carries the cascode's gate-source
* capacitance, and after the switch opens the cascode goes on drawing (na) or giving (pa) charge at vctrl
* in a subthreshold tail of a few ns (spe scratch runs: pa 1.46-1.54 V, na 0.17-0.28 V at tt). Over a
* whole cycle the charge still equals I*t_on; the up and down tails nearly cancel.
* Half-size dummies driven in opposite phase sit on each switch node (charge removal). Every reference
* branch carries an always-on copy of its switch, so mirror device Vds match between reference and output.
* Static phase error (bench spe; scratch runs at vctrl 0.85 V with fb at +-20 ps):
* - switch sizes: PMOS and NMOS switches are both w=1 x10 (dummies w=0.5 x10), so up/upb and dn/dnb load
*   the PFD alike. With the PMOS switches at w=4 x10 (4x the gate load on up/upb) the PFD's up pulse at
*   lock reached only 0.6 V and the error was about 150 ps; at w=2 and w=1.5 on both sides, +110 and +55 ps.
*   The w=1 PMOS switch drops about 80 mV. The PMOS reference's I*R was 0.27 V to keep the mirror 0.19 V
*   (at 0.19 V I*R the mirror kept 0.11 V and mismatch rose to 1.4 % at ss and fs), but at 1.71 V and
*   vctrl 1.3 V that left the output cascode about 0.12 V, at the edge of saturation at 125 C: the up
*   pulse's charge fell short and spe read +52.3 ps at ss and +65.3 ps at fs at 1.3 V (+17.8 and
*   +19.3 ps at 0.85 V). At I*R 0.23 V (XRp l=34): +16.9 ps ss and +25.7 ps fs at 1.3 V, mismatch
*   0.29-0.98 % over the corners. Widening both switch pairs to w=2 x10 (dummies w=1) with I*R 0.23 V
*   moved spe at ss to -65.5 ps (switch timing) and the charge slope to 162 uA: not kept.
* - the PMOS and NMOS switches turn on at different points of the PFD's edges, so the NMOS mirror's I*R,
*   which sets the down switch's source, moves the error: at tt +7.2 ps with XRn l=10.4 (0.19 V), -11.8 ps
*   with l=12, about -12 ps per um of XRn. It also moves with the n/p skew: with l=11, -7.9 ps sf and
*   +29.1 ps fs (tt about 0). With XRp at l=34 and XRn l=11.9 the corners read -25.1 tt, -30.0 sf,
*   -23.9 ff, +16.9 ss, +25.7 fs (worst vctrl each); XRn is set to l=11.7 to centre sf against fs
*   (about +2.4 ps on all, expected). This follows the PFD's output edges: rerun bench spe when the PFD changes (the figures
*   above are with the PFD's w=4/2 output drivers; with w=2/1 drivers the same sweep read about -7.5 ps
*   per um of XRn). Local inverter drivers on the four switch gates were tried with the
*   earlier PFD and gave +22/+34/+38 ps at tt/sf/fs; halving the cascodes' gate area gave -33 ps at tt.
* en low pulls the PMOS gates to vdd and the NMOS gates to vss: no current, outputs float.
* Bench pump (junction geometry on every device; XRp l=34, XRn l=11.7): mismatch 0.47 % tt, 1.01 % ss, 0.30 % ff, 0.56 % sf, 0.98 % fs, 1.56 % worst of 20 samples at tt; earlier (XRp l=40) 0.34 % tt, 0.82 % ss, 0.21 % ff, 0.41 % sf,
* 0.81 % fs over 0.4-1.3 V; Icp 199 uA at tt; idle leakage 9.8 nA at fs (125 C).
* Bench spe (worst vctrl of 0.4/0.85/1.3 V): with XRp l=34 and XRn l=11.9, -25.1 ps tt, +16.9 ss, -23.9 ff,
* -30.0 sf, +25.7 fs; with XRn l=11.7 (this netlist; CI run of 2026-12-21, bench spe, |spe| at the worst
* vctrl): 22.9 ps tt, 19.5 ss, 22.2 ff, 27.1 sf, 28.0 fs, and 14.1-37.4 ps over ten samples at tt. Still
* open: the sf/fs spread is wider than the 25 ps limit allows, and the sample spread (sigma about 8 ps)
* remains. Spur -50.5 dBc or lower at every corner.
* m=N devices also pass mult=N: the kit scales a device's mismatch by 1/sqrt(w*l*mult) and
* ignores m, so without it N fingers would mismatch like one.
* Units (20 uA): PMOS 4 x pfet, NMOS 2 x nfet; mirror devices w=20 l=2, cascodes and amplifier devices
* w=10 l=1 (same W/L, so about the same Vgs for the self-biased cascode). The mirrors got 4x the area of
* w=10 l=1 after the 20-sample run gave 2.5 % (sigma 0.55 %); cascodes are shielded and stay small.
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
XRp pg iref vdd sky130_fd_pr__res_high_po w=1 l=34                 ; about 11.5 kohm x 20 uA = 0.23 V: mirror Vsd about 0.15 V above the up switch's ~0.08 V drop (w=1 x10), leaving the output cascode about 0.04 V more than at 0.27 V (spe at ss/fs, 1.3 V; see the header)

* ---- PMOS copy feeding the NMOS reference (200 uA) ---------------------------------------------
* x10, the same size as the up source: the small reference's own mismatch is common to both, and
* up/down mismatch comes only from equal large pairs (PMOS copy vs up source, NMOS reference vs
* down source). With a 20 uA NMOS reference the 20-sample run gave up to 10.6 %.
XMPn1 pn1 pg vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=40 mult=40   ; x10 copy, as the up source
XMPn2 pn2 vss pn1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=10 mult=10   ; switch copy, always on
XMPn3 ncg iref pn2 vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=40 mult=40   ; cascode

* ---- NMOS reference (200 uA): ng = mirror gate = cascode drain, ncg = cascode gate, I*R above ng -
XRn ncg ng vss sky130_fd_pr__res_high_po w=4 l=11.7                ; about 1.03 kohm x 200 uA = 0.21 V: mirror Vds; sets where the down switch turns on (spe), see the header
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
