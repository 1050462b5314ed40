hold: the design review's test of DR-1, vctrl held at vpre while the search holds the PFD
* pfd, cp, lf and bias on transistors, with hold and preset high, psel 00, en high, ref at
* 156.25 MHz and fb 3 % fast (160.94 MHz, a square wave). The band search presets vctrl through
* the filter's switch; the held PFD keeps the pump idle, so vctrl must stay at vpre.
* The deck starts from the operating point (vctrl preset to vpre), lets the bias and the pump's
* amplifier settle for 0.5 us, then takes the largest |v(vctrl) - v(vpre)| over the next 2 us:
* drift_mv. A second PFD (X2, its own supply) runs free with ref on both inputs, as in lock, for its
* power (pfd_mw). Its reset pulse is not printed here: a 100 ps step misreads it by some 15 ps and a
* 25 ps step nearly doubles the run time; the PFD's scratch deck (pump switch gates as loads) measures it.
.include blocks/pfd.spice
.include blocks/cp.spice
.include blocks/lf.spice
.include blocks/bias.spice

.param fref=156.25e6 ffb={1.03*156.25e6} tr=50p

Vdd vdd 0 {vdd}
Vss vss 0 0
Ven en 0 {vdd}
Vp0 psel0 0 0
Vp1 psel1 0 0
Vhold hold 0 {vdd}
Vpre preset 0 {vdd}
Vpreb presetb 0 0
Vref ref 0 PULSE(0 {vdd} 1n {tr} {tr} {0.5/fref-tr} {1/fref})
Vfb fb 0 PULSE(0 {vdd} 1n {tr} {tr} {0.5/ffb-tr} {1/ffb})

Xbias vdd vss en psel0 psel1 iref vbn vpre bias
Xpfd vdd vss hold ref fb up upb dn dnb pfd
Xcp vdd vss en iref up upb dn dnb vctrl cp
Xlf vctrl vss preset presetb vpre lf
* wire loads until the blocks are drawn
Ccw_vctrl vctrl vss 50f
Ccw_up up vss 10f
Ccw_upb upb vss 10f
Ccw_dn dn vss 10f
Ccw_dnb dnb vss 10f

* free-running PFD for its power: ref on both inputs, hold low; 15 fF stands for a pump switch
Vdd2 vdd2 0 {vdd}
Vlo lo 0 0
X2 vdd2 vss lo ref ref u2 ub2 d2 db2 pfd
Cu2 u2 vss 15f
Cub2 ub2 vss 15f
Cd2 d2 vss 15f
Cdb2 db2 vss 15f

* 50 steps per reference cycle at most: 128 ps
.tran 20p 2.5u 0 100p

.control
run
let dd = abs(v(vctrl) - v(vpre))
let dmax = -1
meas tran dmax max dd from=0.5u to=2.5u
let ipd = 1
meas tran ipd avg i(Vdd2) from=100n to=2.5u
let vpav = -1
meas tran vpav avg v(vpre) from=0.5u to=2.5u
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
