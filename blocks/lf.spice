* lf: passive second-order loop filter with the band search's preset switch

* The block has no vdd port, so the switch pfets' n-well nw is taken from whichever of preset and
* presetb is high. MIM top plates (c0) sit on the signal, bottom plates on vss.
.subckt lf vctrl vss preset presetb vpre
XR vctrl n1 vss sky130_fd_pr__res_high_po w=2 l=58.2   ; R 9.6 kohm with its heads: 0.9 of the plan's, for the PFD's 1.15 Icp of gain; the bias cell's poly, so Icp*R tracks
XC1 n1 vss sky130_fd_pr__cap_mim_m3_1 w=29.85 l=24.85 m=22 mult=22   ; C1 33 pF: 22 units of 30 x 25 um drawn, R*C1 (the zero) as planned
XC2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=24.85 l=21.85 m=2 mult=2   ; C2 2.2 pF, C1/C2 = 15

* n-well of the switch pfets
XW1 nw presetb preset nw sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; preset high: nw = preset
XW2 nw preset presetb nw sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; preset low: nw = presetb

* preset switch on vctrl
* lvt devices because the standard ones are too weak at 1.71 V when cold. The nfet carries the low
* presets, the pfet the high ones.
XSn1 vctrl preset vpre vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; l=0.5 for low leakage and channel charge
XSp1 vctrl presetb vpre nw sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58   ; at most 1.4 kohm on, with XSn1

* preset switch on the R-C1 node, so C1 charges directly and not through R
XSn2 n1 preset vpre vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSp2 n1 presetb vpre nw sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
.ends lf
