bench spe: static phase error and reference spur from pfd, cp, lf and the oscillator's control port
* Plan: leitclock architecture, Benches and rows (bench spe). benches/spe_post.py reads what this deck
* writes and prints the figures.
* Part 1, static phase error: pfd, cp, lf and the varactor (the VCO's control port) with vctrl held by a
*   source at 0.4, 0.85 and 1.3 V, fed by the bias cell; ref and fb at 156.25 MHz, fb delayed by -20 ps
*   and +20 ps. The net charge into vctrl over one reference cycle, leakage included, is found zero
*   between the two delays by linear interpolation: that offset is the static phase error at that vctrl.
*   The current into the holding source Vc is the charge the pump, the filter's switch and the varactor
*   put into vctrl (ngspice's i(Vc) runs from vctrl through the source). The cycle integrated is the 7th
*   (window centred on its edges): the pump's switch nodes carry the cascodes' gate capacitance and
*   recover over several cycles (scratch runs: cycle 1 to 6 moved by up to 75 fC, cycle 6 to 8 by under
*   0.2 fC). The 6th cycle is written too, and the post script reports the difference as a settling check.
*   Steps: at most 50 ps, with chgtol 1e-17 so that the truncation-error control follows the charges of
*   the small PFD and switch devices (at the default 1e-14 it ignores them and steps 50 ps straight
*   through the pump's edges: the charge slope read half of Icp). Scratch runs at tt, vctrl 0.85 V:
*   -12.55 ps here (28 s for the pair), -12.30 ps with 4 ps steps and chgtol 1e-16 (90 s), -12.55 ps
*   with chgtol 1e-18; 4 ps steps at the default chgtol read -10.66 ps (less accurate, not more).
* Part 2, the oscillator's gain at each vctrl: a second varactor driven from a 5.0 GHz differential sine
*   of 0.45 V peak a side about vdd (the tank's swing and common mode); its fundamental current gives the
*   large-signal capacitance that tunes the tank, at vctrl +-25 mV, and Kvco = f/2 * dC/dV / C, with C the
*   tank's capacitance at 5.0 GHz with the 1 nH coil. This is its own 4 ns transient with steps bounded
*   to 4 ps (50 a 5 GHz cycle); the post script takes the last 2 ns. The drive amplitude ak is 0 during the
*   pump's transients, so the 5 GHz sine does not hold their steps down. (Against the 49 ns window of
*   the earlier single run: Kvco within 0.4 % at tt.)
* Part 3, the filter's impedance at 156.25 MHz, from an AC run of lf with the varactor on vctrl. The pump's
*   own output capacitance is left out, so the impedance, and the spur, read high (on the safe side).
*   A 1 Gohm resistor to 0.85 V gives the filter node a DC level for the operating point (far above the
*   500 ohm of C2 at 156 MHz, so it does not change the impedance).
.include blocks/bias.spice
.include blocks/pfd.spice
.include blocks/cp.spice
.include blocks/lf.spice
.include blocks/varactor.spice
.param vc=0.85 dly=0 dvk=0 ak=0
.options chgtol=1e-17
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vps0 ps0 0 0
Vps1 ps1 0 0
Vhold hold 0 0
Vpr pre 0 0
Vprb preb 0 {vdd}
Xbias vdd 0 en ps0 ps1 iref vbn vpre bias
* part 1: ref and fb, 40 ps edges, fb delayed by dly
Vref ref 0 pulse(0 {vdd} 1n 40p 40p 3.16n 6.4n)
Vfb fb 0 pulse(0 {vdd} {1n + dly} 40p 40p 3.16n 6.4n)
Xpfd vdd 0 hold ref fb up upb dn dnb pfd
Xcp vdd 0 en iref up upb dn dnb vctrl cp
Xlf vctrl 0 pre preb vpre lf
Xvar vdd 0 vdd vdd vctrl varactor
Vc vctrl 0 {vc}
* part 2: the varactor in the tank's large signal
Vtp tp 0 sin({vdd} {ak} 5e9)
Vtn tn 0 sin({vdd} {-ak} 5e9)
Vk vk 0 {vc + dvk}
Xvk vdd 0 tp tn vk varactor
* part 3: the filter and the control port, driven by 1 A of AC
Iac 0 va dc 0 ac 1
Xlf2 va 0 pre preb vpre2 lf
Vpre2 vpre2 0 0.85
Rdc va vpre2 1G
Xvar2 vdd 0 vdd vdd va varactor
.control
let runs = 0
* 1n + 7.5 reference cycles: the 7th cycle's window ends at 49.0 ns
foreach v 0.4 0.85 1.3
  alterparam vc = $v
  alterparam ak = 0
  alterparam dvk = 0
  alterparam dly = -20p
  reset
  tran 1p 49.2n 0 50p
  wrdata spe_{$v}_m.txt i(vc)
  alterparam dly = 20p
  reset
  tran 1p 49.2n 0 50p
  wrdata spe_{$v}_p.txt i(vc)
  alterparam ak = 0.45
  alterparam dvk = -0.025
  reset
  tran 1p 4n 0 4p
  wrdata spe_{$v}_km.txt i(vtp)
  alterparam dvk = 0.025
  reset
  tran 1p 4n 0 4p
  wrdata spe_{$v}_kp.txt i(vtp)
  let runs = runs + 4
end
ac lin 1 156.25e6 156.25e6
let zr = real(v(va))
let zi = imag(v(va))
echo "zlf_re_ohm = $&zr"
echo "zlf_im_ohm = $&zi"
echo "spe_runs = $&runs"
.endc
.end
