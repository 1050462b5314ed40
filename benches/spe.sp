bench spe: static phase error and reference spur from pfd, cp, lf and the oscillator's control port
* benches/spe_post.py reads the files written here and prints the figures.
*
* The pump runs hold vctrl with Vc at 0.4, 0.85 and 1.3 V and read the charge into it over the 7th
* reference cycle, with fb placed 20 ps either side of ref at the PFD's pins; the zero of that charge is
* the static phase error. ref comes from a 50 ohm source through the reference input buffer, fb from an
* ideal divided clock through div8's own output stage, so a first short run measures the two paths and
* the fb source is moved to cancel their difference. The post script interpolates over the skew it
* finds at the pins, not over the source delay.
*
* chgtol 1e-17 keeps the step control on the charges of the small PFD and switch devices. At the
* default 1e-14 it steps 50 ps straight through the pump's edges and the charge slope reads half of Icp.
* Between edges the step may grow to 200 ps. At 50 ps the trapezoidal rule rang on the clock drivers'
* outputs through the quiet half cycles, and one mismatch sample stopped on "timestep too small" at
* the next fb edge.
*
* The pump's error amplifier gets a nodeset at vctrl: without it every operating point went through
* gmin stepping, about 2000 iterations. The master of the PFD's hold retiming flop starts at hold's
* level (.ic, so the operating point keeps it): at DC it holds either state, and with the nodeset one
* mismatch sample started held at vctrl 0.85 V and missed the first compared edge.
*
* The Kvco runs drive one more varactor for each held vctrl with the tank's 5 GHz swing about vdd at
* vctrl +-25 mV, in two 2.4 ns transients of their own with the clocks held off, so the 5 GHz sine never
* holds the pump runs' steps down (ak is 0 there). The post script reads the last ten cycles, which gave
* the same Kvco within 0.1 MHz/V as those of a 4 ns run.
* The AC run gives the filter's impedance at 156.25 MHz; the pump's own output capacitance is left
* out, so the spur reads high.
.include blocks/bias.spice
.include blocks/pfd.spice
.include blocks/cp.spice
.include blocks/lf.spice
.include blocks/varactor.spice
.include blocks/div8.spice
.include benches/drivers.spice
.param vc=0.85 dly=0 dvk=0 ak=0 tclk=1n
.options chgtol=1e-17
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vps0 ps0 0 0
Vps1 ps1 0 0
Vhold hold 0 0
Vpr pre 0 0
Vprb preb 0 {vdd}
Xbias vdd 0 en ps0 ps1 iref vbn vpre bias

* ref: 100 ps edges through 50 ohm into the input buffer
Vrefs refs 0 pulse(0 {vdd} {tclk} 100p 100p 3.1n 6.4n)
Rrefs refs refin 50
Xrefdrv vdd 0 refin ref refdrv

* fb: the divided clock, delayed by dly, through div8's output stage
Vfbs fbs 0 pulse(0 {vdd} {tclk + dly} 40p 40p 3.16n 6.4n)
Xfbdrv vdd 0 fbs fb fbdrv

Xpfd vdd 0 hold ref fb up upb dn dnb pfd
Xcp vdd 0 en iref up upb dn dnb vctrl cp
Xlf vctrl 0 pre preb vpre lf
Xvar vdd 0 vdd vdd vctrl varactor
Vc vctrl 0 {vc}
.nodeset v(xcp.vc)={vc} v(xcp.ccz)={vc} v(xcp.oa)={vdd - 1.14} v(xcp.ob)={vdd - 1.18}
.ic v(xpfd.xrt.m)=0

* varactors in the tank's large signal, one for each held vctrl
Vtp1 tp1 0 sin({vdd} {ak} 5e9)
Vtn1 tn1 0 sin({vdd} {-ak} 5e9)
Vk1 vk1 0 {0.4 + dvk}
Xvk1 vdd 0 tp1 tn1 vk1 varactor
Vtp2 tp2 0 sin({vdd} {ak} 5e9)
Vtn2 tn2 0 sin({vdd} {-ak} 5e9)
Vk2 vk2 0 {0.85 + dvk}
Xvk2 vdd 0 tp2 tn2 vk2 varactor
Vtp3 tp3 0 sin({vdd} {ak} 5e9)
Vtn3 tn3 0 sin({vdd} {-ak} 5e9)
Vk3 vk3 0 {1.3 + dvk}
Xvk3 vdd 0 tp3 tn3 vk3 varactor

* filter and control port, 1 A of AC; 1 Gohm gives the node its DC level
Iac 0 va dc 0 ac 1
Xlf2 va 0 pre preb vpre2 lf
Vpre2 vpre2 0 0.85
Rdc va vpre2 1G
Xvar2 vdd 0 vdd vdd va varactor

.control
let runs = 0

* path difference: ref and fb pins at half supply, second rising edges
alterparam dly = 0
tran 1p 10n 0 50p
let vh = v(vdd)[0]/2
let tref = -1
let tfb = -1
meas tran tref when v(ref)=$&vh rise=2
meas tran tfb when v(fb)=$&vh rise=2
if tref < 0 | tfb < 0
  echo "ERROR: ref or fb did not reach the PFD"
  quit 1
end
let path_ps = (tfb - tref)*1e12
echo "path_ps = $&path_ps"
let dm = tref - tfb - 20e-12
let dp = tref - tfb + 20e-12
set dlym = "$&dm"
set dlyp = "$&dp"

* pump runs, 1n + 7.5 reference cycles: the 7th cycle's window ends at 49.0 ns
foreach v 0.4 0.85 1.3
  alterparam vc = $v
  alterparam dly = $dlym
  reset
  tran 1p 49.2n 0 200p
  wrdata spe_{$v}_m.txt i(vc) v(ref) v(fb)
  alterparam dly = $dlyp
  reset
  tran 1p 49.2n 0 200p
  wrdata spe_{$v}_p.txt i(vc) v(ref) v(fb)
  let runs = runs + 2
end

* Kvco runs: clocks held off past the end
alterparam tclk = 10n
alterparam ak = 0.45
alterparam dvk = -0.025
reset
tran 1p 2.4n 0 4p
wrdata spe_0.4_km.txt i(vtp1)
wrdata spe_0.85_km.txt i(vtp2)
wrdata spe_1.3_km.txt i(vtp3)
alterparam dvk = 0.025
reset
tran 1p 2.4n 0 4p
wrdata spe_0.4_kp.txt i(vtp1)
wrdata spe_0.85_kp.txt i(vtp2)
wrdata spe_1.3_kp.txt i(vtp3)
let runs = runs + 2

ac lin 1 156.25e6 156.25e6
let zr = real(v(va))
let zi = imag(v(va))
echo "zlf_re_ohm = $&zr"
echo "zlf_im_ohm = $&zi"
echo "spe_runs = $&runs"
.endc
.end
