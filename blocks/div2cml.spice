* div2cml: CML master-slave divide-by-two, first stage of the feedback divider (about 4.4-5.8 GHz in).
* The inputs hang straight on the tank, whose common mode is vdd (0.4-0.6 V peak a side). A clock pair
* gated at vdd would leave no headroom under the latch pairs, so each input is AC-coupled by a MIM cap
* into the clock pair's gate and biased there at 0.62*vdd from a poly divider.
* Tails mirror vbn with the unit nfet_01v8 w=4 l=0.5 (100 uA each): m=10 per latch, 2 mA in all.
* outp/outn: the slave's outputs, about 0.45 V differential peak under vdd, at half the input rate.
* Switching devices are nfet_01v8_lvt at minimum length: with the regular nfet the latch pairs, whose
* sources sit near 0.8 V (body effect), did not steer their current and the latch collapsed.
* Every MOSFET carries its junction geometry: ad = as = 0.29*w, pd = ps = 2*(w + 0.29).
* With the junctions in, the chain divided by exactly 32 from a source of 0.4 V a side at 4.4-6.2 GHz
* at all five corners (0.3 and 0.6 V also at ss), and in bench div, at the oscillator's own swing
* (0.76-0.85 V a side), up to 9.99 GHz at tt, 7.77 GHz at ss and 11.2 GHz at ff.
.subckt div2cml vdd vss vbn inp inn outp outn
* wire load of the routing from the tank, until the block is drawn
Ccw_inp inp vss 10f
Ccw_inn inn vss 10f
* clock bias vcb = 0.62*vdd (1.06 V at 1.71 V): the clock pair's common source then sits near 0.3 V,
* where the tail mirrors still carry their current, and its drains near 0.8 V under the latch pairs.
* xhigh_po w=0.69: 31.5k over 51.3k, 22 uA from vdd; the ratio, not the sheet, sets the bias.
XRb1 vdd vcb vss sky130_fd_pr__res_xhigh_po w=0.69 l=10
XRb2 vcb vss vss sky130_fd_pr__res_xhigh_po w=0.69 l=16.3
* 200 fF holds vcb still against the clock current kicked back through the bias resistors
XCdec vcb vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* coupling: 150 fF MIM (10x7.5 um) against about 25 fF of clock-pair gate keeps about 85 % of the
* tank swing; 19 kohm to vcb (xhigh_po w=0.69 l=6) gives a 3 ns time constant, far below 4.4 GHz.
XCcp inp ckp sky130_fd_pr__cap_mim_m3_1 w=10 l=7.5
XCcn inn ckn sky130_fd_pr__cap_mim_m3_1 w=10 l=7.5
XRcp vcb ckp vss sky130_fd_pr__res_xhigh_po w=0.69 l=6
XRcn vcb ckn vss sky130_fd_pr__res_xhigh_po w=0.69 l=6
* ---- master latch: tracks while ckp is high ----
* tail: 1 mA, m=10 of the unit mirror device
XMt1 t1 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=10 mult=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
* clock pair: 12 um lvt carries the whole 1 mA at about 0.9 V gate-source, switched fully by the
* 0.35-0.4 V a side that reaches the gates
XMc1 s1t ckp t1 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMc2 s1h ckn t1 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
* track pair, inverting (the slave's output comes back inverted, hence the division): 16 um keeps the
* overdrive near 0.2 V at 0.5 mA, so about 0.3 V differential steers the whole tail
XMd1 mp outp s1t vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMd2 mn outn s1t vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
* hold pair: cross-coupled, 12 um, loop gain well above one at 1 mA, so the latch holds at 4.4 GHz
* and below while adding less load than the track pair
XMh1 mn mp s1h vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMh2 mp mn s1h vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
* loads: high_po w=2.85 l=3, 490 ohm at tt with its heads: 0.49 V a side at 1 mA; 394 ohm gave too
* little gain in the track pairs
XRm1 vdd mp vss sky130_fd_pr__res_high_po w=2.85 l=3
XRm2 vdd mn vss sky130_fd_pr__res_high_po w=2.85 l=3
* ---- slave latch: tracks while ckn is high; same sizes ----
XMt2 t2 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=10 mult=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMc3 s2t ckn t2 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMc4 s2h ckp t2 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMd3 outn mp s2t vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMd4 outp mn s2t vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMh3 outn outp s2h vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMh4 outp outn s2h vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XRs1 vdd outp vss sky130_fd_pr__res_high_po w=2.85 l=3
XRs2 vdd outn vss sky130_fd_pr__res_high_po w=2.85 l=3
.ends div2cml
