* Ideal stand-ins with the ports of the leaf blocks, for closing the loop one swap at a time
* (model/loop.py with LEITCLOCK_IDEAL=pfd,cp,lf,bias). Plan values at the typical corner.

* tristate PFD: XSPICE flip-flops with D high and an AND with a 200 ps reset delay; hold keeps it reset
.subckt ideal_pfd vdd vss hold ref fb up upb dn dnb
Ahi hi dhi
.model dhi d_pullup(load=0)
Aadc [ref fb hold] [refd fbd holdd] adc
.model adc adc_bridge(in_low=0.8 in_high=1.0 rise_delay=1p fall_delay=1p)
Aup hi refd nset rst upd upbd dff
Adn hi fbd nset rst dnd dnbd dff
.model dff d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p)
Anset nset dlo
.model dlo d_pulldown(load=0)
Aand [upd dnd] andout and1
.model and1 d_and(rise_delay=10p fall_delay=10p)
Aor [andout holdd] rstn or1
.model or1 d_or(rise_delay=10p fall_delay=10p)
Adel rstn rst buf1
.model buf1 d_buffer(rise_delay=170p fall_delay=10p)
Adac [upd upbd dnd dnbd] [up upb dn dnb] dac
.model dac dac_bridge(out_low=0 out_high=1.8 t_rise=20p t_fall=20p)
.ends ideal_pfd

* pump: +-200 uA while up or dn is high, no leakage, no mismatch
.subckt ideal_cp vdd vss en iref up upb dn dnb vctrl
Bcp vss vctrl i = 200u*(v(up) - v(dn))/1.8
Riref iref vdd 90k
.ends ideal_cp

* filter of the plan: R = 10.7 k, C1 = 30 pF, C2 = 2 pF; preset switch of 1.5 k
.subckt ideal_lf vctrl vss preset presetb vpre
R1 vctrl n1 10.7k
C1 n1 vss 30p
C2 vctrl vss 2p
Sw vctrl vpre preset vss swm
.model swm sw(vt=0.9 vh=0.05 ron=1.5k roff=1e12)
.ends ideal_lf

* bias: vpre from psel, a vbn for the unit tail, iref as a 20 uA sink
.subckt ideal_bias vdd vss en psel0 psel1 iref vbn vpre
Bpre vpre vss v = v(psel0) > 0.9 ? 0.45 : (v(psel1) > 0.9 ? 1.25 : 0.85)
Iref iref vss 20u
Ibn vdd vbn 100u
XMn vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5
.ends ideal_bias
