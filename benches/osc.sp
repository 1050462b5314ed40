osc bench: tuning range, band overlap, Kvco at 5 GHz, amplitude and device stress of the LC oscillator
* The oscillator (vco, varactor, capbank, coil) with its real tank loads, one band and one control voltage a run.
* Every band runs at vctrl 0.4 V and 1.3 V; each band that holds 5.0 GHz then gets a secant step to
* its 5 GHz point and a 0.1 V step there for Kvco. A 50 ps current kick starts the tank near its
* amplitude, and each run is read over a 1.5 ns stretch at its end. The period is measured over five
* cycles from the start of that stretch, so six crossings fit down to 4.1 GHz. The step is held to
* 3.3 ps, which gives a 6 GHz cycle 50 steps.
* The band ends take a 0.85 pC kick and are read from 1.5 to 3.0 ns. The three runs of the 5 GHz search
* keep a 0.75 pC kick read from 2.0 to 3.5 ns. Kvco is the difference of two runs 0.1 V apart, and it
* moved by 0.55 % at tt when those runs were started like the band ends. Against every run at 0.75 pC
* read from 2.0 to 3.5 ns, no band frequency at any corner moved by more than 0.023 %, no amplitude by
* more than 0.21 %, and the stress, overlap and Kvco by no more than 0.5 mV, 0.1 points and 0.07 %.
.include blocks/vco.spice
.include blocks/varactor.spice
.include blocks/capbank.spice
.include blocks/osc.spice
.include blocks/coil.spice
.include blocks/div2cml.spice
.include blocks/cmlbuf.spice
.include blocks/bias.spice
.include blocks/cp.spice

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
* bias cell (psel low, en high) with the idle pump on its iref, the pump's output held at 0.85 V
Xbias vdd 0 en 0 0 iref vbn vpre bias
Vupb upb 0 {vdd}
Vdnb dnb 0 {vdd}
Vcp vcp 0 0.85
Xcp vdd 0 en iref 0 upb 0 dnb vcp cp
Vc vctrl 0 0.85
* band code bits, rail to rail; s0..s3 (0 or 1) are set per run
Vs0 s0 0 0
Vs1 s1 0 0
Vs2 s2 0 0
Vs3 s3 0 0
Bb0 b0 0 V=v(vdd)*v(s0)
Bb1 b1 0 V=v(vdd)*v(s1)
Bb2 b2 0 V=v(vdd)*v(s2)
Bb3 b3 0 V=v(vdd)*v(s3)

Xo vdd 0 en vbn vctrl b0 b1 b2 b3 tankp tankn osc
* the real tank loads: the feedback divider's first stage and the output buffer, both straight on the
* tank and biased from the same vbn; the buffer drives the serializer's input (140 fF a side)
Xdiv vdd 0 vbn tankp tankn dp dn div2cml
Xbuf vdd 0 vbn tankp tankn op on cmlbuf
Cserp op 0 140f
Csern on 0 140f
* start-up kick across the tank for 50 ps, its current set for each run
Ikick tankp tankn pwl(0 0 10p 15m 60p 15m 70p 0)

* operating point start
* The divider's latches sit balanced at DC and, at the cold corners, the bank's on switches stop direct
* Newton, so every run went through gmin or source stepping (500 iterations at tt, up to 3000 at ff).
* These are tt values, the varactor taps and vpu scaled with vdd and every bank switch node at 0. The
* operating point is still a converged solution; only its start changes.
.include benches/osc_nodeset.spice
.nodeset v(iref)=0.4403 v(xcp.ccz)=0.85 v(xcp.enb)=0 v(xcp.fba)=0.1819 v(xcp.fbb)=0.1817
.nodeset v(xcp.fta)=1.564 v(xcp.ftb)=1.564 v(xcp.gsd)=0 v(xcp.gsi)=0 v(xcp.gsn)=1.8
.nodeset v(xcp.gsu)=1.8 v(xcp.na)=0.7804 v(xcp.ncg)=0.8373 v(xcp.ng)=0.6319 v(xcp.nr1)=0.1276
.nodeset v(xcp.ns)=0.1288 v(xcp.ntl)=0.1738 v(xcp.oa)=0.6553 v(xcp.ob)=0.6128 v(xcp.pa)=1.102
.nodeset v(xcp.pg)=0.6653 v(xcp.pn1)=1.572 v(xcp.pr1)=1.57 v(xcp.ps)=1.574 v(xcp.ptl)=1.422
.nodeset v(xcp.vc)=0.85 v(xcp.x4.rb)=0.85 v(xcp.x68.rb)=0.6594 v(xcp.x84.rb)=0.8211

.control
let nb = 16
let fl = vector(16)*0
let fh = vector(16)*0
let amp = vector(16)*0
let kv = vector(16)*0
let v5 = vector(16)*0
let hold = vector(16)*0
let stress = 0
let ampmin = 100
let nfail = 0
let f1 = 0
let fa = 0
let va = 0
let v1 = 0
let v2 = 0
let vv = 0
let b = 0
while b lt nb
  let x0 = b - 2*floor(b/2)
  let x1 = floor(b/2) - 2*floor(b/4)
  let x2 = floor(b/4) - 2*floor(b/8)
  let x3 = floor(b/8)
  alter vs0 dc = $&x0
  alter vs1 dc = $&x1
  alter vs2 dc = $&x2
  alter vs3 dc = $&x3
  let s = 0
  while s lt 5
    * choose this step's control voltage
    if s eq 0
      let vv = 0.4
    end
    if s eq 1
      let vv = 1.3
    end
    if s eq 2
      let vv = 0.4 + (5 - fl[b])/(fh[b] - fl[b])*0.9
      let v1 = vv
    end
    if s eq 3
      * secant step from the first estimate toward the end that brackets 5 GHz
      if f1 lt 5
        let v2 = v1 + (5 - f1)/(fh[b] - f1)*(1.3 - v1)
      else
        let v2 = 0.4 + (5 - fl[b])/(f1 - fl[b])*(v1 - 0.4)
      end
      let vv = v2 - 0.05
      if vv lt 0.4
        let vv = 0.4
      end
      if vv gt 1.2
        let vv = 1.2
      end
      let va = vv
    end
    if s eq 4
      let vv = va + 0.1
    end
    alter vc dc = $&vv

    * kick and read stretch
    if s lt 2
      alter @ikick[pwl] = [ 0 0 10p 17m 60p 17m 70p 0 ]
      let t0 = 1.5n
      let t1 = 3.0n
    else
      alter @ikick[pwl] = [ 0 0 10p 15m 60p 15m 70p 0 ]
      let t0 = 2.0n
      let t1 = 3.5n
    end
    tran 3.3p $&t1 0 3.3p
    let d = v(tankp) - v(tankn)
    let tper = 0
    meas tran tper TRIG d VAL=0 TD=$&t0 RISE=1 TARG d VAL=0 TD=$&t0 RISE=6
    let dmax = 0
    let dmin = 0
    meas tran dmax MAX d FROM=$&t0 TO=$&t1
    meas tran dmin MIN d FROM=$&t0 TO=$&t1
    if tper le 0
      echo "error: no oscillation measured in band $&b at vctrl $&vv"
      let nfail = nfail + 1
      let fr = 0
    else
      let fr = 5/tper/1e9
    end
    let a = (dmax - dmin)/2
    if a lt ampmin
      let ampmin = a
    end
    * device stress over the measured stretch: largest |Vgs|, |Vgd|, |Vds| of every device
    * vco: pair (tank to tank, tank to tail), tail (tail, tail to its gate), enable devices (within the rails)
    let tl = v(xo.xvco.tail)
    let st = abs(d)
    let y = abs(v(tankp) - tl)
    let st = (st + y + abs(st - y))/2
    let y = abs(v(tankn) - tl)
    let st = (st + y + abs(st - y))/2
    let y = abs(tl - v(xo.xvco.tg))
    let st = (st + y + abs(st - y))/2
    let y = abs(tl)
    let st = (st + y + abs(st - y))/2
    let y = v(vdd)
    let st = (st + y + abs(st - y))/2
    * varactor: gate to source/drain (vctrl)
    let y = abs(v(xo.xvar.gp0) - v(vctrl))
    let st = (st + y + abs(st - y))/2
    let y = abs(v(xo.xvar.gp1) - v(vctrl))
    let st = (st + y + abs(st - y))/2
    let y = abs(v(xo.xvar.gp2) - v(vctrl))
    let st = (st + y + abs(st - y))/2
    let y = abs(v(xo.xvar.gp3) - v(vctrl))
    let st = (st + y + abs(st - y))/2
    let y = abs(v(xo.xvar.gn0) - v(vctrl))
    let st = (st + y + abs(st - y))/2
    let y = abs(v(xo.xvar.gn1) - v(vctrl))
    let st = (st + y + abs(st - y))/2
    let y = abs(v(xo.xvar.gn2) - v(vctrl))
    let st = (st + y + abs(st - y))/2
    let y = abs(v(xo.xvar.gn3) - v(vctrl))
    let st = (st + y + abs(st - y))/2
    * bank: switch drain to source and to gate, pull-up pfet drain to source (vpu) and gate to drain
    let y = abs(v(xo.xbank.np0))
    let st = (st + y + abs(st - y))/2
    let y = abs(v(xo.xbank.np0) - v(b0))
    let st = (st + y + abs(st - y))/2
    let y = abs(v(xo.xbank.nn0))
    let st = (st + y + abs(st - y))/2
    let y = abs(v(xo.xbank.nn0) - v(b0))
    let st = (st + y + abs(st - y))/2
    let y = abs(v(xo.xbank.np1))
    let st = (st + y + abs(st - y))/2
    let y = abs(v(xo.xbank.np1) - v(b1))
    let st = (st + y + abs(st - y))/2
    let y = abs(v(xo.xbank.nn1))
    let st = (st + y + abs(st - y))/2
    let y = abs(v(xo.xbank.nn1) - v(b1))
    let st = (st + y + abs(st - y))/2
    let y = abs(v(xo.xbank.np2))
    let st = (st + y + abs(st - y))/2
    let y = abs(v(xo.xbank.np2) - v(b2))
    let st = (st + y + abs(st - y))/2
    let y = abs(v(xo.xbank.nn2))
    let st = (st + y + abs(st - y))/2
    let y = abs(v(xo.xbank.nn2) - v(b2))
    let st = (st + y + abs(st - y))/2
    let y = abs(v(xo.xbank.np3))
    let st = (st + y + abs(st - y))/2
    let y = abs(v(xo.xbank.np3) - v(b3))
    let st = (st + y + abs(st - y))/2
    let y = abs(v(xo.xbank.nn3))
    let st = (st + y + abs(st - y))/2
    let y = abs(v(xo.xbank.nn3) - v(b3))
    let st = (st + y + abs(st - y))/2
    let y = abs(v(xo.xbank.up0) - v(xo.xbank.vpu))
    let st = (st + y + abs(st - y))/2
    let y = abs(v(xo.xbank.up0) - v(b0))
    let st = (st + y + abs(st - y))/2
    let y = abs(v(xo.xbank.un0) - v(xo.xbank.vpu))
    let st = (st + y + abs(st - y))/2
    let y = abs(v(xo.xbank.un0) - v(b0))
    let st = (st + y + abs(st - y))/2
    let y = abs(v(xo.xbank.up1) - v(xo.xbank.vpu))
    let st = (st + y + abs(st - y))/2
    let y = abs(v(xo.xbank.up1) - v(b1))
    let st = (st + y + abs(st - y))/2
    let y = abs(v(xo.xbank.un1) - v(xo.xbank.vpu))
    let st = (st + y + abs(st - y))/2
    let y = abs(v(xo.xbank.un1) - v(b1))
    let st = (st + y + abs(st - y))/2
    let y = abs(v(xo.xbank.up2) - v(xo.xbank.vpu))
    let st = (st + y + abs(st - y))/2
    let y = abs(v(xo.xbank.up2) - v(b2))
    let st = (st + y + abs(st - y))/2
    let y = abs(v(xo.xbank.un2) - v(xo.xbank.vpu))
    let st = (st + y + abs(st - y))/2
    let y = abs(v(xo.xbank.un2) - v(b2))
    let st = (st + y + abs(st - y))/2
    let y = abs(v(xo.xbank.up3) - v(xo.xbank.vpu))
    let st = (st + y + abs(st - y))/2
    let y = abs(v(xo.xbank.up3) - v(b3))
    let st = (st + y + abs(st - y))/2
    let y = abs(v(xo.xbank.un3) - v(xo.xbank.vpu))
    let st = (st + y + abs(st - y))/2
    let y = abs(v(xo.xbank.un3) - v(b3))
    let st = (st + y + abs(st - y))/2
    let smax = 0
    meas tran smax MAX st FROM=$&t0 TO=$&t1
    if smax gt stress
      let stress = smax
    end
    * file this step's frequency
    if s eq 0
      let fl[b] = fr
      let amp[b] = a
    end
    if s eq 1
      let fh[b] = fr
      if a lt amp[b]
        let amp[b] = a
      end
      if fl[b] gt 5
        let s = 9
      end
      if fh[b] lt 5
        let s = 9
      end
    end
    if s eq 2
      let f1 = fr
    end
    if s eq 3
      let fa = fr
    end
    if s eq 4
      let kv[b] = (fr - fa)/0.1*1000
      let v5[b] = va + (5 - fa)/(fr - fa)*0.1
      let hold[b] = 1
    end
    destroy all
    let s = s + 1
  end
  let e1 = fl[b]
  let e2 = fh[b]
  let e3 = amp[b]
  let e4 = kv[b]
  let e5 = v5[b]
  echo "band $&b: $&e1 GHz at 0.4 V, $&e2 GHz at 1.3 V, amplitude $&e3 V, Kvco $&e4 MHz/V at $&e5 V"
  let b = b + 1
end

* figures
let fmin = 100
let fmax = 0
let b = 0
while b lt nb
  if fl[b] lt fmin
    let fmin = fl[b]
  end
  if fh[b] lt fmin
    let fmin = fh[b]
  end
  if fh[b] gt fmax
    let fmax = fh[b]
  end
  if fl[b] gt fmax
    let fmax = fl[b]
  end
  let b = b + 1
end
* adjacent codes are adjacent in frequency when the steps are monotonic (checked here); overlap is
* (top of the lower band - bottom of the upper band) over the larger of the two spans
let ovmin = 1000
let mono = 1
let b = 0
while b lt nb - 1
  if fl[b+1] ge fl[b]
    let mono = 0
  end
  if fh[b+1] ge fh[b]
    let mono = 0
  end
  let sp = fh[b] - fl[b]
  if fh[b+1] - fl[b+1] gt sp
    let sp = fh[b+1] - fl[b+1]
  end
  let ov = (fh[b+1] - fl[b])/sp*100
  if ov lt ovmin
    let ovmin = ov
  end
  let b = b + 1
end
if mono eq 0
  echo "error: band steps are not monotonic"
  let ovmin = -100
end
let kmin = 1e6
let kmax = -1e6
let nh = 0
let b5 = -1
let best = 10
let b = 0
while b lt nb
  if hold[b] eq 1
    let nh = nh + 1
    if kv[b] lt kmin
      let kmin = kv[b]
    end
    if kv[b] gt kmax
      let kmax = kv[b]
    end
    if abs(v5[b] - 0.85) lt best
      let best = abs(v5[b] - 0.85)
      let b5 = b
    end
  end
  let b = b + 1
end
if nh eq 0
  echo "error: no band holds 5.0 GHz"
  let nfail = nfail + 1
end
if nfail gt 0
  echo "error: $&nfail runs failed to oscillate; figures withheld"
else
  let vc5 = v5[b5]
  echo "fmin_ghz = $&fmin"
  echo "fmax_ghz = $&fmax"
  echo "overlap_pct = $&ovmin"
  echo "stress_v = $&stress"
  echo "kvco_min_mhzv = $&kmin"
  echo "kvco_max_mhzv = $&kmax"
  echo "amp_v = $&ampmin"
  echo "band_5g = $&b5"
  echo "vctrl_5g = $&vc5"
end
.endc
.end
