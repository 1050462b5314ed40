leitclock loop on ideal blocks: the first closing of the loop, before any block is transistors
* Ideal PFD (XSPICE flip-flops and an AND with a reset delay), ideal pump (+-Icp while up or dn), the
* passive filter of the plan (R, C1, C2), and the oscillator with its dividers as one phase-domain block:
* only the excess phase phi = integral of 2*pi*(f(v)/N - fref) is integrated (design review, finding
* DR-2), and fb = sin(2*pi*fref*t + phi) squared up. Plan values at the typical corner.
* Run: ngspice -b benches/loop_ideal.sp (writes loop_ideal.txt); python3 model/phase.py loop_ideal.txt
.param fref=156.25e6 N=32 icp=200u kvco=200e6 f0=5.0e9 v0=0.85 foff=-30e6 vdd=1.8
* ---- reference: 156.25 MHz, 50 ps edges
Vref ref 0 pulse(0 {vdd} 0 50p 50p {0.5/fref-50p} {1/fref})
* ---- ideal tristate PFD: D flip-flops with D high, an AND, a 200 ps reset delay
Ahi hi dhi
.model dhi d_pullup(load=0)
Aadc [ref fb] [refd fbd] adc
.model adc adc_bridge(in_low=0.8 in_high=1.0 rise_delay=1p fall_delay=1p)
Aup hi refd nset rst up upb dff
Adn hi fbd nset rst dn dnb dff
.model dff d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p)
Anset nset dlo
.model dlo d_pulldown(load=0)
Aand [up dn] rstn and1
.model and1 d_and(rise_delay=10p fall_delay=10p)
Adel rstn rst buf1
.model buf1 d_buffer(rise_delay=180p fall_delay=10p)
Adac [up dn] [upa dna] dac
.model dac dac_bridge(out_low=0 out_high=1 t_rise=20p t_fall=20p)
* ---- ideal pump into the filter
Bcp 0 vctrl i = {icp}*(v(upa) - v(dna))
* ---- the plan's filter: R = 10.7 k, C1 = 30 pF, C2 = 2 pF
R1 vctrl n1 10.7k
C1 n1 0 30p
C2 vctrl 0 2p
* ---- oscillator and dividers as one phase-domain block
* phi integrates 2*pi*(f(v)/N - fref) on a 1 F capacitor; the tuning curve is a straight line here.
Bphi 0 phi i = 2*3.14159265*((({f0} + {foff}) + {kvco}*(v(vctrl) - {v0}))/{N} - {fref})
Cphi phi 0 1
Bfb fb 0 v = {vdd}/2*(1 + tanh(50*sin(2*3.14159265*{fref}*time + v(phi))))
* start: vctrl at the preset 0.85 V, fb 100 ps behind ref
.ic v(vctrl)=0.85 v(n1)=0.85 v(phi)={-2*3.14159265*fref*100p}
.options method=trap
.tran 10p 8u 0 20p uic
.control
run
wrdata loop_ideal.txt v(ref) v(fb) v(vctrl)
.endc
.end
