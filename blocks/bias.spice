* bias: V/R reference on the loop filter's poly, the pump's iref sink, vbn for the NMOS tails, and vpre

* Iref = 1.5*Vgs(MN1)/R1 + n*Ut*ln(8)/R2. R1 and R2 are res_high_po like the filter's R, so the sheet
* and its temperature coefficient cancel in Icp*R. R1 and R2 are weighted for a flat Icp*R from -40 to
* 125 C at tt (within 0.4 %). Every MOSFET gives its junction geometry, and m=N devices pass mult=N.
.subckt bias vdd vss en psel0 psel1 iref vbn vpre

* enable
XMe1 enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMe2 enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMe3 pb1 en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; CTAT mirror gate to vdd
XMe4 pb2 en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; PTAT mirror gate to vdd
XMe5 vbn enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; tails off
XMe6 nsum enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; iref sink off

* CTAT loop: I1 = Vgs(MN1)/R1, about 10.5 uA
* The pb1 mirrors are lvt because node a sits at 1.3 V and the diode must stay above it at 1.71 V, -40 C.
* They are l=4: the diode's Vsd runs from 0.38 V (fs) to 0.9 V (sf), and at l=2 the 1.5x copy into nsum
* moved 3.7 % between those corners.
XMP1 a pb1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=2 mult=2   ; feeds MN1
XMP2 pb1 pb1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=2 mult=2   ; diode, carries I1
XMN1 a x vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; Vgs about 0.66 V: the CTAT voltage
XMN2 pb1 a x vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58   ; follower, lvt for headroom
XR1 x vss vss sky130_fd_pr__res_high_po w=1 l=191                    ; about 62.4 kohm

* PTAT loop: I2 = n*Ut*ln(8)/R2, about 3.6 uA
XMP3 c pb2 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58   ; 1:1 mirror
XMP4 pb2 pb2 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMN3 c c vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2 mult=2   ; weak inversion
XMN4 pb2 c e vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=16 mult=16   ; K = 8
XR2 e vss vss sky130_fd_pr__res_high_po w=1 l=60                      ; about 19.8 kohm: the PTAT weight

* start-up, one for each loop
* A weak pfet holds s1 (s2) high until a copy of the loop's nfet pulls it low. While s1 (s2) is high
* and en is high, XMs3 over XMs4 (XMs7 over XMs8) pulls the loop's PMOS diode gate down.
XMs1 s1 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; about 0.4 uA
XMs2 s1 x vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; copy of MN1
XMs3 pb1 s1 st1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMs4 st1 en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMs5 s2 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMs6 s2 c vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58   ; copy of half MN3
XMs7 pb2 s2 st2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMs8 st2 en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* sum and iref sink, 20 uA
XMa1 nsum pb1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=3 mult=3   ; 1.5 x I1
XMa2 nsum pb2 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=1   ; 1 x I2
XMa3 nsum nsum vss vss sky130_fd_pr__nfet_01v8 w=40 l=8 ad=11.6 as=11.6 pd=80.58 ps=80.58 m=1   ; wide and long for a low Vdsat
XMa4 iref nsum vss vss sky130_fd_pr__nfet_01v8 w=40 l=8 ad=11.6 as=11.6 pd=80.58 ps=80.58 m=1   ; drain at 0.21 V at sf: 1.7 % short there

* vbn: about 100 uA into the unit tail device
XMb1 vbn pb1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=15 mult=15   ; 7.5 x I1
XMb2 vbn pb2 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=5 mult=5   ; 5 x I2
XMb3 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; the unit every tail copies

* preset divider: taps at 9/72, 17/72, 25/72 of vdd
* The buffer below has a gain of 2, so vpre is 0.45, 0.85 or 1.25 V at 1.8 V. Lengths include the heads.
XMd0 d0 en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; en low: string off
XRd1 d0 t1 vss sky130_fd_pr__res_high_po w=1 l=54.22                  ; 18 kohm
XRd2 t1 t2 vss sky130_fd_pr__res_high_po w=1 l=48.06                  ; 16 kohm
XRd3 t2 t3 vss sky130_fd_pr__res_high_po w=1 l=48.06                  ; 16 kohm
XRd4 t3 t4 vss sky130_fd_pr__res_high_po w=1 l=143.45                 ; 47 kohm
XRd5 t4 vdd vss sky130_fd_pr__res_high_po w=1 l=143.45                ; 47 kohm

* psel decode: 00 and 11 pick 0.85 V, 01 picks 0.45 V, 10 picks 1.25 V
XMl1 p0b psel0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMl2 p0b psel0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMl3 p1b psel1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMl4 p1b psel1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* s45b = nand(psel0, p1b)
XMl5 s45b psel0 n45 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMl6 n45 p1b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMl7 s45b psel0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMl8 s45b p1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* s125b = nand(psel1, p0b)
XMl9 s125b psel1 n125 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMl10 n125 p0b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMl11 s125b psel1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMl12 s125b p0b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* s85b = nand(s45b, s125b): low when neither of the others is chosen
XMl13 s85b s45b n85 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMl14 n85 s125b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMl15 s85b s45b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMl16 s85b s125b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMl17 s45 s45b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMl18 s45 s45b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMl19 s125 s125b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMl20 s125 s125b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMl21 s85 s85b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMl22 s85 s85b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* transmission gates onto the buffer's input (no DC current, so small devices)
XMg1 t1 s45 vsel vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMg2 t1 s45b vsel vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMg3 t2 s85 vsel vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMg4 t2 s85b vsel vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMg5 t3 s125 vsel vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMg6 t3 s125b vsel vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* vpre buffer, gain 2
* The lvt PMOS pair reaches the 0.625 V tap at 1.71 V. The output sinks hard and sources 60 uA; the
* filter's C1 has its own preset switch to vpre, so a rising preset is not limited by R.
XMv1 vt pb1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=2 mult=2   ; tail, about 10 uA
XMv2 o1a fb vt vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58   ; pair, feedback side
XMv3 o1 vsel vt vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58   ; pair, input side
XMv4 o1a o1a vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58   ; wide load: the pair stays saturated at the 0.225 V tap
XMv5 o1 o1a vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMv6 vpre o1 vss vss sky130_fd_pr__nfet_01v8_lvt w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 m=8 mult=8   ; at the load's density: little offset
XMv7 vpre pb1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=12 mult=12   ; about 60 uA source
XMv8 o1 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; en low: output stage off
XRf1 vpre fb vss sky130_fd_pr__res_high_po w=1 l=122                  ; 40 kohm
XRf2 fb vss vss sky130_fd_pr__res_high_po w=1 l=122                   ; 40 kohm
XCc o1 cz sky130_fd_pr__cap_mim_m3_1 w=20 l=20                        ; Miller, about 0.8 pF
XRz cz vpre vss sky130_fd_pr__res_high_po w=1 l=5                     ; near 1/gm of the second stage
.ends bias
