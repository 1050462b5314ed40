div: the feedback divider chain (div2cml, cml2cmos, div2tspc, div8) and its headroom above the VCO
* Part 1: the oscillator in its top band (b = 0000), vctrl at 0.4 V and at 1.3 V, drives the chain
* from its tank: the VCO's highest frequency (fosc_max_ghz), the tank's amplitude, the count through
* the chain (osc_div32_ok) and the slower of fb's rise and fall (10-90 %) into a PFD-like load
* (fb_slew_ps).
* Part 2: the oscillator off, a source of the tank's own common mode (vdd) and swing (the smaller
* amplitude of part 1, differential sine) drives the same chain, on a grid of 40 % steps of fosc_max
* from 1.8 fosc_max, up until the chain no longer divides by exactly 32 or down until it does, then
* bisected four times: fdiv_max_ghz, the highest input divided by exactly 32 (within 2.5 % of
* fosc_max), and headroom_pct = (fdiv_max/fosc_max - 1)*100.
* Exactly 32: the last two fb periods of a 130-cycle run are each 32 input periods within half an input
* period; in part 1, two consecutive fb periods after 4 ns.
* Edges are counted before they are measured, so a chain that stops dividing fails no measure.
.include blocks/coil.spice
.include blocks/vco.spice
.include blocks/varactor.spice
.include blocks/capbank.spice
.include blocks/osc.spice
.include blocks/div2cml.spice
.include blocks/cml2cmos.spice
.include blocks/div2tspc.spice
.include blocks/div8.spice
.include blocks/divider.spice
.include blocks/bias.spice
.include blocks/cp.spice

.param fin=5e9 amp=0.4 vc=1.3 en=1 rosc=1m rsrc=1G

Vdd vdd 0 {vdd}
* vbn from the bias cell, with the idle pump on its iref and the pump's output held at 0.85 V
Venb enb 0 {vdd}
Xbias vdd 0 enb 0 0 iref vbn vpre bias
Vupb upb 0 {vdd}
Vdnb dnb 0 {vdd}
Vcp vcp 0 0.85
Xcp vdd 0 enb iref 0 upb 0 dnb vcp cp

* oscillator, top band (b3..b0 = 0000), enabled in part 1 only
Ven en 0 {en*vdd}
Vvc vctrl 0 {vc}
* (the coil, its centre tap at vdd, is inside osc)
Xosc vdd 0 en vbn vctrl 0 0 0 0 tankp tankn osc

* the tank's swing and common mode as a source, for part 2
Vsp sp 0 dc {vdd} sin({vdd} {amp} {fin} 0 0 0)
Vsn sn 0 dc {vdd} sin({vdd} {amp} {fin} 0 0 180)

* the chain's input: the tank in part 1 (rosc = 1 mohm, rsrc = 1 Gohm), the source in part 2
Rtp tankp dinp {rosc}
Rtn tankn dinn {rosc}
Rsp sp dinp {rsrc}
Rsn sn dinn {rsrc}
Xdiv vdd 0 vbn dinp dinn fb fb4 divider
* the PFD's input on fb (div8 carries fb's wire load); the logic's input on fb4
Cfb fb 0 10f
Cfb4 fb4 0 10f
* thresholds for the measures: half, 10 % and 90 % of the supply
Eh vh 0 vdd 0 0.5
Elo vlo 0 vdd 0 0.1
Ehi vhi 0 vdd 0 0.9

* defined start (no reset in the dividers): div2cml's master latch apart (its slave, which feeds
* cml2cmos's coupling caps, is left at its own DC point: forcing it charged those caps 0.3 V off and
* held cml2cmos for several cycles at ss), the TSPC at 0, the first toggle
* flip-flop at 1 and the others at 0 (an edge from the release of the .ic itself can still come first)
.ic v(xdiv.xcml.mp)={vdd-0.45} v(xdiv.xtspc.d)=0
+ v(xdiv.xdiv8.q1)={vdd} v(xdiv.xdiv8.s1)=0 v(xdiv.xdiv8.q2)=0 v(xdiv.xdiv8.s2)={vdd}
+ v(xdiv.xdiv8.q3)=0 v(xdiv.xdiv8.s3)={vdd} v(xdiv.xdiv8.q4)=0 v(xdiv.xdiv8.s4)={vdd}
+ v(xdiv.xdiv8.q5)=0 v(xdiv.xdiv8.s5)={vdd}
* kick the tank apart so the oscillator starts at once
.ic v(tankp)={vdd+0.1} v(tankn)={vdd-0.1}

* KLU factors this matrix in less time than the default solver
.option klu

.control
let bad = 0

* only the nodes measured are kept, and vbn for the check of part 2's operating point
save v(tankp) v(tankn) v(fb) v(vh) v(vlo) v(vhi) v(vbn)

* ---------------- part 1: the oscillator through the chain ----------------
let fosc = vector(2)
let aosc = vector(2)
let okosc = 1
let slew = 0
let vclist = vector(2)
compose vclist values 0.4 1.3
let k = 0
while k < 2
  let vcv = vclist[k]
  alterparam vc = $&vcv
  alterparam en = 1
  alterparam rosc = 1m
  alterparam rsrc = 1G
  alterparam amp = 0
  reset
  * 33 steps a cycle at up to 6 GHz. The trapezoidal rule reads the tank's frequency low by about
  * (2 pi f h)^2/12, 0.26 % at 5.6 GHz and a 5 ps step (0.11 % at 3.3 ps). The frequency is taken
  * from 10 ns (within 0.05 % of the one from 24 ns at tt), the count from 4 ns, when the tank is
  * already near its full swing: three fb periods end by 23 ns at 5.2 GHz.
  * The run pauses at 22 ns and goes on to 25 ns only when fb's third edge after 4 ns has not come by
  * 21.5 ns. The amplitude is the largest from 20 to 22 ns, since the swing still sinks slowly there:
  * its peak from 20 to 25 ns fell before 21.8 ns at every corner.
  stop when time > 22n
  tran 5p 25n
  delete all
  let hp = v(fb) gt v(vh)
  let np = length(hp)
  let npm1 = np - 1
  let npm2 = np - 2
  let hpa = hp[1,$&npm1]
  let hpb = hp[0,$&npm2]
  let tp = time[1,$&npm1]
  let npart = mean(hpa*(1 - hpb)*(tp gt 4n))*length(hpa)
  let fp3 = 1
  if npart > 2.5
    meas tran fp3 when v(fb)=v(vh) rise=3 from=4n
  end
  if fp3 > 21.5n
    resume
  end
  let vbnx = v(vbn)[0]
  set vbnr = $&vbnx
  let vd = v(tankp) - v(tankn)
  * the oscillator's zero crossings after 10 ns, counted before they are measured
  let hv = vd gt 0
  let nn = length(hv)
  let nm1 = nn - 1
  let nm2 = nn - 2
  let hva = hv[1,$&nm1]
  let hvb = hv[0,$&nm2]
  let tm = time[1,$&nm1]
  let nz = mean(hva*(1 - hvb)*(tm gt 10n))*length(hva)
  let tz1 = -1
  let tz2 = -1
  let ap = -1
  if nz > 42
    meas tran tz1 when vd=0 rise=1 from=10n
    meas tran tz2 when vd=0 rise=41 from=10n
    meas tran ap max vd from=20n to=22n
  end
  if tz1 < 0 or tz2 < 0 or ap < 0
    echo "ERROR: the oscillator did not run at vctrl = $&vcv"
    let bad = 1
    let fosc[k] = 0
  else
    let fosc[k] = 40/(tz2 - tz1)
    let aosc[k] = ap/2
  end
  * the count through the chain: two fb periods of 32 tank periods each, after 4 ns
  let hf = v(fb) gt v(vh)
  let hfa = hf[1,$&nm1]
  let hfb = hf[0,$&nm2]
  let nf = mean(hfa*(1 - hfb)*(tm gt 4n))*length(hfa)
  let f1 = -1
  let f2 = -1
  let f3 = -1
  if nf > 2.5
    meas tran f1 when v(fb)=v(vh) rise=1 from=4n
    meas tran f2 when v(fb)=v(vh) rise=2 from=4n
    meas tran f3 when v(fb)=v(vh) rise=3 from=4n
  end
  if f1 < 0 or f2 < 0 or f3 < 0 or bad > 0
    echo "ERROR: fb did not toggle three times with the oscillator at vctrl = $&vcv"
    let okosc = 0
  else
    let n1 = (f2 - f1)*fosc[k]
    let n2 = (f3 - f2)*fosc[k]
    if abs(n1 - 32) > 0.5 or abs(n2 - 32) > 0.5
      let okosc = 0
    end
    * fb's 10-90 % rise and 90-10 % fall into the PFD's load: the fall after the second rising edge
    * and the third rising edge (each edge's second crossing is looked for after its first)
    let r1 = -1
    let r2 = -1
    let s1 = -1
    let s2 = -1
    meas tran s1 when v(fb)=v(vhi) fall=1 from=$&f2
    meas tran s2 when v(fb)=v(vlo) fall=1 from=$&s1
    meas tran r1 when v(fb)=v(vlo) rise=1 from=$&s2
    meas tran r2 when v(fb)=v(vhi) rise=1 from=$&r1
    if r1 > 0 and r2 > 0 and s1 > 0 and s2 > 0
      let sr = (r2 - r1)*1e12
      let sf = (s2 - s1)*1e12
      if sr > slew
        let slew = sr
      end
      if sf > slew
        let slew = sf
      end
    else
      echo "ERROR: fb's edges were not measured at vctrl = $&vcv"
      let okosc = 0
    end
  end
  let k = k + 1
end
let fosc_max = vecmax(fosc)
let amp_src = vecmin(aosc)
if bad > 0
  let amp_src = 0.4
end
let fosc_max_ghz = fosc_max/1e9
let fosc_lo_ghz = fosc[0]/1e9
let fosc_hi_ghz = fosc[1]/1e9
let amp_mv = amp_src*1000
echo "fosc_max_ghz = $&fosc_max_ghz"
echo "fosc_vlo_ghz = $&fosc_lo_ghz"
echo "fosc_vhi_ghz = $&fosc_hi_ghz"
echo "amp_mv = $&amp_mv"
echo "osc_div32_ok = $&okosc"
echo "fb_slew_ps = $&slew"

* ---------------- part 2: the tank's swing from a source, swept up ----------------
alterparam en = 0
alterparam rosc = 1G
alterparam rsrc = 1m
alterparam amp = $&amp_src
* the sweep's state lives in the const plot (a vector made in one transient's plot is not seen from
* the next one's), so fosc_max and bad are carried over through control variables
set fmx = $&fosc_max
set bads = $&bad
setplot const
let fosc_max = $fmx
let bad = $bads
let fpass = 0
let ffail = 0
let step = 2
let nrun = 0
let f = fosc_max
let ts = 0
let tstop = 0
let pass = 0
let fg = 0
let m1 = 0
let m2 = 0
let ng = 0
let vbnref = $vbnr
let vbd = 0
let vbz = 0
let tries = 0
let opok = 0
let usebypass = 1
while nrun < 12
  * coarse: from 1.8 fosc_max in steps of 40 %, up while the chain divides and down while it fails;
  * once a pass and a failure bracket the limit, halve the interval
  * The grid is that of a sweep up from fosc_max, so the figures are the same. The start saves one
  * passing run where the headroom is 80 % or more and costs one failing run where it is under 40 %.
  * fosc_max itself is run only when 1.4 fosc_max fails, since part 1 has already counted the chain
  * there on the oscillator.
  if ffail = 0 or fpass = 0
    let f = fosc_max*(1 + 0.4*step)
  else
    let f = (fpass + ffail)/2
  end
  alterparam fin = $&f
  let ts = 1/(20*f)
  let tstop = 130/f
  let tcheck = 68/f
  * 20 steps a cycle: at tt the limit fell between the same two points 0.3 % apart (10.84 and 10.87
  * GHz) as with 50, while 15 moved a period next to the limit by 0.7 input period. Device bypass
  * skips the idle bias cell, pump and oscillator (17 % less time a run).
  * With bypass, ngspice's gmin stepping can end the operating point on a false solution. At tt it
  * put vbn at 1.57 V and drew 134 mA from vdd, vbn was still at 1.27 V after 130 cycles, and the
  * sweep read 87.5 % where the right operating point reads 92.5 %. It hit tt under signoff and ff
  * in plain ngspice runs of the same deck (155 % where 167.5 % is right), so which corner it hits is
  * chance. Each run therefore pauses at its first step, and one whose vbn is more than 1 mV off part
  * 1's (no bypass) is started again without bypass, as are the later runs, which share the same
  * operating point.
  let tries = 0
  let opok = 0
  while opok < 0.5
    reset
    if tries < 0.5 and usebypass > 0.5
      option bypass=1
    else
      option bypass=0
    end
    * delete also clears the saved list, so each run names its own
    delete all
    save v(fb) v(vh) v(vbn)
    stop when time > 1p
    tran $&ts $&tstop
    delete all
    let vbd = abs(v(vbn)[0] - vbnref)
    if vbd < 1m
      let opok = 1
    else
      let tries = tries + 1
      let usebypass = 0
      let vbz = v(vbn)[0]
      echo "note: operating point with vbn at $&vbz V, run again without bypass"
      if tries > 1.5
        echo "ERROR: the operating point without bypass is off part 1's as well"
        let bad = 1
        let opok = 1
      end
    end
  end
  * A passing point needs two fb edges in its first 67 input cycles, since the last two periods end by
  * 130. The run pauses after 68 cycles, and a chain with fewer edges by then is judged without the rest.
  * ngspice logs each pause as "Too many iterations without convergence" and "tran simulation
  * interrupted"; a resumed run puts fb's edges within 2.5 ps of an uninterrupted one (tt, 10.8 GHz).
  stop when time > $&tcheck
  resume
  let he = v(fb) gt v(vh)
  let nhe = length(he)
  let nem1 = nhe - 1
  let nem2 = nhe - 2
  let hea = he[1,$&nem1]
  let heb = he[0,$&nem2]
  let nearly = mean(hea*(1 - heb))*length(hea)
  delete all
  if nearly > 1.5
    resume
  end
  * fb's rising edges are counted first, so a chain that stops toggling fails no measure
  let hg = v(fb) gt v(vh)
  let nn = length(hg)
  let nm1 = nn - 1
  let nm2 = nn - 2
  let hga = hg[1,$&nm1]
  let hgb = hg[0,$&nm2]
  let ng = mean(hga*(1 - hgb))*length(hga)
  * The chain can take 20 input cycles or more to start (ss, cold), and fb's first edge can come from
  * the release of the .ic itself, so the last two fb periods of the run are judged. The first real
  * period is not to be trusted near the limit: at tt and 10.8 GHz it read 32.7 input periods, and
  * the next two 32.0.
  let pass = 0
  if ng > 3.5
    let ngi = floor(ng + 0.5)
    let ngj = ngi - 1
    let ngk = ngi - 2
    meas tran g1 when v(fb)=v(vh) rise=$&ngk
    meas tran g2 when v(fb)=v(vh) rise=$&ngj
    meas tran g3 when v(fb)=v(vh) rise=$&ngi
    let m1 = (g2 - g1)*f
    let m2 = (g3 - g2)*f
    if abs(m1 - 32) < 0.5 and abs(m2 - 32) < 0.5
      let pass = 1
    end
  end
  let fg = f/1e9
  echo "point $&fg GHz divides by 32: $&pass"
  if pass = 1
    let fpass = f
  else
    if ffail = 0
      let ffail = f
    else
      if f < ffail
        let ffail = f
      end
    end
  end
  let nrun = nrun + 1
  if fpass = 0 and f = fosc_max
    break
  end
  if ffail = 0 and step > 4.5
    break
  end
  if ffail = 0
    let step = step + 1
  end
  if fpass = 0
    let step = step - 1
  end
  * four halvings of the 40 % step: fdiv_max within 2.5 % of fosc_max under the chain's limit
  if ffail > 0 and fpass > 0 and ffail - fpass < 0.026*fosc_max
    break
  end
end
if fpass = 0
  echo "ERROR: the chain does not divide the source at the oscillator's highest frequency"
  let bad = 1
end
if ffail = 0
  echo "note: no failure up to 3 times fosc_max; fdiv_max is the last point run"
end
let fdiv_max_ghz = fpass/1e9
let headroom = (fpass/fosc_max - 1)*100
echo "fdiv_max_ghz = $&fdiv_max_ghz"
echo "headroom_pct = $&headroom"
if bad > 0
  echo "ERROR: the figures above are void"
  quit 1
end
.endc
.end
