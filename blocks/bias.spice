* bias: V/R current reference, the pump's iref sink, vbn for the NMOS tails, and the preset voltage vpre.
* Poly: every resistor here is sky130_fd_pr__res_high_po, w = 1 um (about 325 ohm/sq plus 0.3 kohm of
* head); the loop filter's R must use the same poly so that Icp*R cancels the sheet and its TC.
* Reference: Iout = 1.5*I1 + I2 = (1.5*Vgs(MN1)/R1 + dVgs/R2), i.e. V/R with
*   a CTAT part, the Vgs of an nfet in moderate inversion across R1 (I1*R falls about 12 % from
*   -40 to 125 C), and a PTAT part, the dVgs of a weak-inversion beta multiplier, n*Ut*ln 8 across R2
*   (I2*R rises about 60 % over the same span),
* weighted from a scratch run of the two loops alone (tt, 1.71 V), in which this sum of I*R(same poly)
* moves about +-0.4 % over -40..125 C. First cut: V still tracks the nfet threshold across process corners (the
* CTAT part is a Vgs). Bench pump, Icp*R(probe of the filter's poly), with junction geometry on every
* device and the wide iref sink below: 2.144 V tt, 2.164 ss, 2.151 ff, 2.000 sf (-6.7 %), 2.251 fs (+5.0 %):
* sf and fs, the -40 C and 125 C corners at 1.71 V, are outside the +-5 % of DR-4 (open).
* Every MOSFET gives its junction geometry: ad = as = 0.29*w, pd = ps = 2*(w + 0.29).
* m=N devices also pass mult=N (the kit's mismatch scales with 1/sqrt(w*l*mult), not with m).
* Each loop has its own start-up, and en low turns everything off (vbn and the mirror gates to a rail).
* Sum: about 20 uA at 27 C: 1.5 x 10.3 uA (CTAT) + 4.1 uA (PTAT) = 19.6 uA.
.subckt bias vdd vss en psel0 psel1 iref vbn vpre

* ---- enable ----------------------------------------------------------------------------------
XMe1 enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMe2 enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMe3 pb1 en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; en low: CTAT mirror gate to vdd
XMe4 pb2 en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; en low: PTAT mirror gate to vdd
XMe5 vbn enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; en low: tails off
XMe6 nsum enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; en low: iref sink off

* ---- CTAT loop: I1 = Vgs(MN1)/R1, about 10 uA ----------------------------------------------------
* PMOS lvt here: node a sits at Vgs(MN1) + Vgs(MN2) = 1.3 V, and the diode pb1 must stay above x at
* 1.71 V and -40 C, which the standard pfet's 1 V threshold does not allow.
XMP1 a pb1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2 mult=2   ; mirror unit: 2 fingers = I1
XMP2 pb1 pb1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2 mult=2   ; diode
XMN1 a x vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; Vgs about 0.66 V at 10 uA: the CTAT voltage
XMN2 pb1 a x vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58   ; follower putting Vgs(MN1) across R1; lvt for headroom
XR1 x vss vss sky130_fd_pr__res_high_po w=1 l=196                    ; about 64 kohm: 0.66 V / 10.3 uA

* ---- PTAT loop: I2 = n*Ut*ln(8)/R2, about 4 uA ---------------------------------------------------
XMP3 c pb2 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58   ; 1:1 PMOS mirror
XMP4 pb2 pb2 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN3 c c vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2 mult=2   ; 0.2 uA/um: weak inversion
XMN4 pb2 c e vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=16 mult=16   ; K = 8
XR2 e vss vss sky130_fd_pr__res_high_po w=1 l=53                      ; about 17.6 kohm: sets the PTAT weight

* ---- start-up, one for each loop ---------------------------------------------------------------
* A weak pfet (about 0.4 uA) holds s1 (s2) high; a copy of the loop's nfet pulls it low once the loop runs.
* While s1 (s2) is high and en is high, XMs3 over XMs4 (XMs7 over XMs8) pulls the loop's PMOS diode gate down.
XMs1 s1 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMs2 s1 x vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; copy of MN1: 10 uA when running
XMs3 pb1 s1 st1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMs4 st1 en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMs5 s2 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMs6 s2 c vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58   ; copy of half MN3: 2 uA when running
XMs7 pb2 s2 st2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMs8 st2 en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- sum: 20 uA into nsum, iref sink ------------------------------------------------------------
XMa1 nsum pb1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=3 mult=3   ; 1.5 x I1
XMa2 nsum pb2 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=1   ; 1 x I2
XMa3 nsum nsum vss vss sky130_fd_pr__nfet_01v8 w=40 l=8 ad=11.6 as=11.6 pd=80.58 ps=80.58 m=1   ; diode, wide and long: low Vdsat, so the sink copies it at 0.2 V
XMa4 iref nsum vss vss sky130_fd_pr__nfet_01v8 w=40 l=8 ad=11.6 as=11.6 pd=80.58 ps=80.58 m=1   ; sinks 20 uA from the pump; at sf its drain sits at 0.19 V (w=10 l=4 lost 2.3 % there)

* ---- vbn: 100 uA through the unit tail device -----------------------------------------------------
XMb1 vbn pb1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=15 mult=15   ; 5 x 1.5 x I1
XMb2 vbn pb2 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=5 mult=5   ; 5 x I2
XMb3 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; the unit every tail mirrors

* ---- preset divider: vdd * 9/72, 17/72, 25/72 ------------------------------------------------------
* The buffer below has a gain of 2, so the taps read 0.225, 0.425, 0.625 V at 1.8 V and vpre is
* 0.45, 0.85, 1.25 V. One string of res_high_po, 144 kohm (12.5 uA), lengths include the head.
XMd0 d0 en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; en low: string off (drop about 1 mV)
XRd1 d0 t1 vss sky130_fd_pr__res_high_po w=1 l=54.22                  ; 18 kohm: 9/72
XRd2 t1 t2 vss sky130_fd_pr__res_high_po w=1 l=48.06                  ; 16 kohm: 8/72
XRd3 t2 t3 vss sky130_fd_pr__res_high_po w=1 l=48.06                  ; 16 kohm: 8/72
XRd4 t3 t4 vss sky130_fd_pr__res_high_po w=1 l=143.45                 ; 47 kohm
XRd5 t4 vdd vss sky130_fd_pr__res_high_po w=1 l=143.45                ; 47 kohm: 47/72 with the one above

* ---- psel decode: 00 -> 0.85 V, 01 (psel0) -> 0.45 V, 10 (psel1) -> 1.25 V, 11 -> 0.85 V -----------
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
* transmission gates onto the buffer's input (a gate: no DC current, so small devices)
XMg1 t1 s45 vsel vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMg2 t1 s45b vsel vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMg3 t2 s85 vsel vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMg4 t2 s85b vsel vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMg5 t3 s125 vsel vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMg6 t3 s125b vsel vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- vpre buffer: gain 2 (feedback divider of two equal poly resistors) -------------------------
* Taps are at 0.225-0.625 V, inside a PMOS lvt pair's range at 1.71 V (the standard pfet would not
* reach 0.625 V); a wide lvt nfet mirror load so the pair stays saturated at the lowest tap (drain at
* about 0.4 V; a w=2 load sat at 0.6 V at fs 125 C and vpre(01) read 0.38 V). Second stage: lvt nfet common source with a 60 uA PMOS source, so vpre can sink hard and
* source 60 uA. The filter's C1 has its own preset switch straight to vpre (lf: XSn2/XSp2), so a
* rising preset step is not limited to 0.4 V / 12.2 kohm = 33 uA through R: vpre slews at the 60 uA
* source (lf's header). C2 charges in ~20 ns.
XMv1 vt pb1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2 mult=2   ; tail 10 uA
XMv2 o1a fb vt vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58   ; pair, feedback side
XMv3 o1 vsel vt vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58   ; pair, input side (non-inverting overall)
XMv4 o1a o1a vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58   ; mirror load, 0.5 uA/um: about 0.4 V even at fs 125 C
XMv5 o1 o1a vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMv6 vpre o1 vss vss sky130_fd_pr__nfet_01v8_lvt w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 m=8 mult=8   ; 60 uA at the load's density: little offset
XMv7 vpre pb1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=12 mult=12   ; 60 uA source
XMv8 o1 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; en low: output stage off
XRf1 vpre fb vss sky130_fd_pr__res_high_po w=1 l=122                  ; 40 kohm
XRf2 fb vss vss sky130_fd_pr__res_high_po w=1 l=122                   ; 40 kohm: gain 2, 15.6 uA at 1.25 V
XCc o1 cz sky130_fd_pr__cap_mim_m3_1 w=20 l=20                        ; Miller, about 0.8 pF
XRz cz vpre vss sky130_fd_pr__res_high_po w=1 l=5                     ; about 2 kohm, near 1/gm of the second stage
.ends bias
