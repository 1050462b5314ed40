hold: the design review's test of DR-1, vctrl held at vpre while the search holds the PFD
* pfd, cp, lf and bias with hold and preset high, ref at 156.25 MHz and fb 3 % fast. The held PFD keeps
* the pump idle while the filter's switch presets vctrl, so vctrl must stay at vpre. drift_mv is the
* largest |vctrl - vpre| from 30 to 245 ns: one period of fb's 4.69 MHz beat against ref (213.3 ns),
* so fb's edges pass every phase of ref.
* A second PFD with its own supply runs free with ref on both inputs, as in lock, for its power over 32
* reference cycles. Its reset pulse is not measured here.
.include blocks/pfd.spice
.include blocks/cp.spice
.include blocks/lf.spice
.include blocks/bias.spice
.include blocks/div8.spice
.include benches/drivers.spice

.param fref=156.25e6 ffb={1.03*156.25e6} tr=100p

Vdd vdd 0 {vdd}
Vss vss 0 0
Ven en 0 {vdd}
Vp0 psel0 0 0
Vp1 psel1 0 0
Vhold hold 0 {vdd}
Vpre preset 0 {vdd}
Vpreb presetb 0 0

* ref through 50 ohm and the input buffer, fb through div8's output stage
Vrefs refs 0 PULSE(0 {vdd} 1n {tr} {tr} {0.5/fref-tr} {1/fref})
Rrefs refs refin 50
Xrefdrv vdd vss refin ref refdrv
Vfbs fbs 0 PULSE(0 {vdd} 1n 40p 40p {0.5/ffb-40p} {1/ffb})
Xfbdrv vdd vss fbs fb fbdrv

Xbias vdd vss en psel0 psel1 iref vbn vpre bias
Xpfd vdd vss hold ref fb up upb dn dnb pfd
Xcp vdd vss en iref up upb dn dnb vctrl cp
Xlf vctrl vss preset presetb vpre lf

* free-running PFD for its power: ref on both inputs, hold low; 15 fF stands for a pump switch
Vdd2 vdd2 0 {vdd}
Vlo lo 0 0
X2 vdd2 vss lo ref ref u2 ub2 d2 db2 pfd
Cu2 u2 vss 15f
Cub2 ub2 vss 15f
Cd2 d2 vss 15f
Cdb2 db2 vss 15f

* The run starts from its DC point with the switch closed, so vctrl starts at vpre (the switch and
* the filter's 32 pF: 45 ns). The clock edges set the steps: a 1 ns cap in place of 100 ps left the
* drift as it was and moved the power by 0.04 %. After the first 25 ns, |vctrl - vpre| shows the same
* edge glitches in every 25 ns slice, so the window starts at 30 ns.
* One beat period is enough: against two, the largest |vctrl - vpre| came out the same at four
* corners and 5 nV lower at ss. The free PFD's current rides on the beat by about 0.4 %, so its
* average over 32 cycles (0.96 of a beat) reads 0.07 to 0.22 % under the one over 64.
.tran 20p 246n 0 1n

* KLU: the same figures to six digits at tt in 22 % less time
.option klu

.control
run
let dd = abs(v(vctrl) - v(vpre))
let dmax = -1
meas tran dmax max dd from=30n to=245n
let ipd = 1
meas tran ipd avg i(Vdd2) from=40n to=244.8n
let vpav = -1
meas tran vpav avg v(vpre) from=30n to=245n
if dmax < 0
  echo "ERROR: drift measure failed"
  quit 1
end
if ipd > 0 | vpav < 0
  echo "ERROR: PFD supply current or vpre measure failed"
  quit 1
end
let drift_mv = dmax*1e3
let pfd_mw = -ipd*mean(v(vdd))*1e3
let vpre_v = vpav
echo "drift_mv = $&drift_mv"
echo "pfd_mw = $&pfd_mw"
echo "vpre_v = $&vpre_v"
.endc
.end
