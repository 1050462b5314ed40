pump: charge pump and bias cell, up/down current mismatch over vctrl 0.4-1.3 V (DC)
* The bias cell sinks iref from the pump's PMOS reference, as in the loop. vctrl is held by a source
* and swept in 150 mV steps (7 points, 0.85 V the fourth); up only (up=1, upb=0, dn=0, dnb=1), then
* down only, then idle for the output leakage.
* signoff's HSPICE mode runs a whole operating point through gmin stepping at each point of a .dc, so
* the cost follows the point count. The currents are smooth and the mismatch is largest at an end of
* the range: the 50 mV sweep gave the same figures at every corner and mismatch sample.
* Figures: mismatch_pct = largest |Iup - Idn| over the sweep as a share of their mean at that point;
* iup_ua, idn_ua at 0.85 V; vpre_v for psel 00; leak_na = largest |I(vctrl)| idle over the sweep;
* also vpre at psel 01 and 10, the pump's supply current and the bias cell's.
.include blocks/bias.spice
.include blocks/cp.spice

Vdd vdd 0 {vdd}
Vddb vddb 0 {vdd}
Ven en 0 {vdd}
Vp0 psel0 0 0
Vp1 psel1 0 0
Vup up 0 {vdd}
Vupb upb 0 0
Vdn dn 0 0
Vdnb dnb 0 {vdd}
Vctl vctrl 0 0.85

Xbias vddb 0 en psel0 psel1 iref vbn vpre bias
Xcp vdd 0 en iref up upb dn dnb vctrl cp
* the VCO's tail unit as vbn's load (the real tails are gates only)
XMt tail vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=65
Vtail vddt 0 {vdd}
Rt vddt tail 1
* a probe of the loop filter's poly (res_high_po w=1 l=28.8, the filter's 9.6 kohm in half its width) fed 1 V: Icp*R for DR-4
Vrp rp 0 1
XRp rp 0 0 sky130_fd_pr__res_high_po w=1 l=28.8

* Direct Newton never converged at a sweep point here, and ngspice tried it first each time. Skipping
* it took 26 % off the bench at tt with every figure the same to six digits.
.options noopiter

.control
let errs = 0
* ---- operating point: vpre at the three codes, supply currents ----
* (scalars are kept in variables: a vector belongs to its own plot)
op
let x = v(vdd)
set vsup = $&x
let x = v(vpre)
set vpre00 = $&x
let x = -i(Vdd)*1e6
set ipump = $&x
let x = -i(Vddb)*1e6
set ibias = $&x
let x = v(vbn)
set vbn_v = $&x
let x = -i(Vtail)*1e3
set itail_ma = $&x
let x = -1/i(Vrp)
set rprobe = $&x
alter Vp0 dc = $vsup
op
let x = v(vpre)
set vpre01 = $&x
alter Vp0 dc = 0
alter Vp1 dc = $vsup
op
let x = v(vpre)
set vpre10 = $&x
alter Vp1 dc = 0

* ---- up only ----
dc Vctl 0.4 1.3 0.15
let iup = i(Vctl)
let vsw = v(vctrl)
set pup = $curplot
* ---- down only ----
alter Vup dc = 0
alter Vupb dc = $vsup
alter Vdn dc = $vsup
alter Vdnb dc = 0
dc Vctl 0.4 1.3 0.15
let idn = -i(Vctl)
set pdn = $curplot
* ---- idle: both off ----
alter Vdn dc = 0
alter Vdnb dc = $vsup
dc Vctl 0.4 1.3 0.15
let ileak = abs(i(Vctl))
set pidle = $curplot

setplot const
* ---- figures ----
let n1 = length({$pup}.iup)
let n2 = length({$pdn}.idn)
if n1 <> 7 or n2 <> 7
  echo "ERROR: a sweep did not complete"
  let errs = errs + 1
end
let iu = {$pup}.iup
let id = {$pdn}.idn
let imean = (iu + id)/2
if minimum(imean) < 100e-6
  echo "ERROR: the pump does not deliver its current somewhere in the sweep"
  let errs = errs + 1
end
let mm = abs(iu - id)/imean*100
let mismatch_pct = maximum(mm)
let iup_ua = iu[3]*1e6
let idn_ua = id[3]*1e6
let icp_r_v = (iu[3] + id[3])/2*$rprobe
let leak_na = maximum({$pidle}.ileak)*1e9
let iup_min = minimum(iu)*1e6
let iup_max = maximum(iu)*1e6
let idn_min = minimum(id)*1e6
let idn_max = maximum(id)*1e6
let vchk = {$pup}.vsw[3]
echo "check: vctrl at index 3 = $&vchk V"
echo "mismatch_pct = $&mismatch_pct"
echo "iup_ua = $&iup_ua"
echo "idn_ua = $&idn_ua"
echo "vpre_v = $vpre00"
echo "vpre01_v = $vpre01"
echo "vpre10_v = $vpre10"
echo "leak_na = $&leak_na"
echo "icp_r_v = $&icp_r_v"
echo "iup_min_ua = $&iup_min"
echo "iup_max_ua = $&iup_max"
echo "idn_min_ua = $&idn_min"
echo "idn_max_ua = $&idn_max"
echo "pump_supply_ua = $ipump"
echo "bias_supply_ua = $ibias"
echo "vbn_v = $vbn_v"
echo "tail65_ma = $itail_ma"
if errs > 0
  echo "ERROR: $&errs check(s) failed"
  quit 1
end
.endc
.end
