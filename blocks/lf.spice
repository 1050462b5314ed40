* lf: passive second-order loop filter with the band search's preset switch (design review, finding DR-1).
* Ports: vctrl vss preset presetb vpre.
* R = 10.7 kohm of res_high_po (the bias cell's reference poly, so Icp*R tracks) in series with
* C1 = 30 pF, and C2 = 2.0 pF across, both MIM to vss: zero at 0.5 MHz, pole at 8 MHz (C1/C2 = 15).
* While preset is high, transmission gates tie vctrl to vpre and also the R-C1 node to vpre: through R
* alone, C1 would settle with (R + Ron)*C1 = 370 ns and a 0.8 V step would still be 3.6 mV off after
* 2 us; with its own switch C1 settles in about Ron*C1 = 30 ns once the vpre buffer stops slewing.
* The block has no vdd port, so the switch pfets' n-well nw is taken from whichever of preset and
* presetb is high (one of them is always at vdd): the well never sits below a p+ terminal.
* MIM: c0 (top plate) on the signal, c1 (bottom plate) on vss, so the bottom plate's parasitic to the
* substrate (not in the model) lands on ground.

.subckt lf vctrl vss preset presetb vpre
* R: rsh 325 ohm/sq; w = 2 um for matching and low current density; l trimmed in simulation (tt 27 C)
* to 10.7 kohm including the contact head: 325*(l+0.247)/2 + 346/2.16 = 10.7 k -> l = 64.7 um;
* the scratch run read 10.70 kohm at tt (12.85 k ss, 8.92 k ff: the kit's spread, shared with the bias).
XR vctrl n1 vss sky130_fd_pr__res_high_po w=2 l=64.7
* C1 = 30 pF: 2 fF/um2, 20 units of 30 x 25 um (the kit's drawn size grows by 0.15 um a side).
XC1 n1 vss sky130_fd_pr__cap_mim_m3_1 w=29.85 l=24.85 m=20 mult=20
* C2 = 2.0 pF: 2 units of 25 x 20 um.
XC2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=24.85 l=19.85 m=2 mult=2

* n-well of the switch pfets: always at vdd, from preset (switch on) or presetb (switch off)
XW1 nw presetb preset nw sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; preset high, presetb low: nw = preset
XW2 nw preset presetb nw sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; preset low, presetb high: nw = presetb

* preset switch on vctrl: lvt devices, since at 1.71 V the standard pfet (|Vt| near 1 V cold) gave
* 9.9 kohm at vpre = 1.25 V (sf) and the standard nfet 5 kohm at 0.85 V (ss). The nfet carries the low
* presets, the pfet the high ones; l = 0.5 for low leakage and little channel charge.
* Scratch runs (switch on vctrl in parallel with R and the C1 switch): 0.65/0.94/0.76 kohm at
* vpre = 0.45/0.85/1.25 V at tt, at most 1.40 kohm at any corner (sf at 0.85 V); off-leakage with vctrl
* at 0.4 or 1.3 V and vpre at 0.85 V: 74 pA at most (fs, 125 C), far below 10 nA. With the bias cell's
* vpre buffer (which sources 60 uA, so charging C1 slews), a 0.45 -> 1.25 V preset step settles to 1 mV
* in 0.72 us at tt and 0.52 us at ff, and 1.25 -> 0.45 V in 0.17 us (tt).
* With junction geometry on every FET (ad = as = 0.29*w, pd = ps = 2*(w + 0.29)) and mult on the MIM
* arrays, rerun: on-resistance unchanged (at most 1.40 kohm, sf at 0.85 V); off-leakage at most 0.13 nA
* (fs); 0.45 -> 1.25 V settles to 1 mV in 0.72 us tt, 0.52 ff, 0.68 sf, 0.77 fs (R-C1 node 0.63-0.98 us),
* 1.25 -> 0.45 V in 0.11-0.26 us. (ss not run here: the scratch ss model header stops on the bias cell.)
XSn1 vctrl preset vpre vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSp1 vctrl presetb vpre nw sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
* preset switch on the R-C1 node: the same pair, so C1 is charged directly
XSn2 n1 preset vpre vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSp2 n1 presetb vpre nw sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
.ends lf
