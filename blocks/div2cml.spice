* div2cml: CML master-slave divide-by-two, first stage of the feedback divider

* The inputs hang on the tank, whose common mode is vdd, so each is AC-coupled into its clock pair's
* gate and biased there at 0.62 vdd. Switching devices are lvt: with regular nfets the latch pairs'
* body effect starved the tails and the latch collapsed.
.subckt div2cml vdd vss vbn inp inn outp outn
* wire load from the tank until drawn
Ccw_inp inp vss 10f
Ccw_inn inn vss 10f

* clock bias vcb = 0.62 vdd
* The clock pair's common source then sits near 0.3 V, where the tails still carry their current.
XRb1 vdd vcb vss sky130_fd_pr__res_xhigh_po w=0.69 l=10   ; 31.5k over 51.3k, 22 uA: the ratio sets the bias
XRb2 vcb vss vss sky130_fd_pr__res_xhigh_po w=0.69 l=16.3
XCdec vcb vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10   ; 200 fF against the clock's kickback

* input coupling
XCcp inp ckp sky130_fd_pr__cap_mim_m3_1 w=10 l=7.5   ; 150 fF against 25 fF of gate: 85 % of the swing
XCcn inn ckn sky130_fd_pr__cap_mim_m3_1 w=10 l=7.5
XRcp vcb ckp vss sky130_fd_pr__res_xhigh_po w=0.69 l=6   ; 19 kohm: 3 ns, far below 4.4 GHz
XRcn vcb ckn vss sky130_fd_pr__res_xhigh_po w=0.69 l=6

* master latch, tracks while ckp is high
XMt1 t1 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=10 mult=10 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; 1 mA tail, 10 units
XMc1 s1t ckp t1 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58   ; switched fully by 0.35 V a side
XMc2 s1h ckn t1 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMd1 mp outp s1t vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58   ; track pair, about 0.2 V overdrive at 0.5 mA
XMd2 mn outn s1t vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMh1 mn mp s1h vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58   ; hold pair, loop gain well above one
XMh2 mp mn s1h vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XRm1 vdd mp vss sky130_fd_pr__res_high_po w=2.85 l=3   ; 490 ohm: 0.49 V a side at 1 mA
XRm2 vdd mn vss sky130_fd_pr__res_high_po w=2.85 l=3

* slave latch, tracks while ckn is high, same sizes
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
