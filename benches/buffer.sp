leitclock bench buffer: the output buffer on the oscillator's tank, duty cycle at the differential crossing
* The oscillator (vco, varactor, capbank and the coil's pi model) in a mid band (code 8, b3 high) at
* vctrl 0.85 V drives cmlbuf, which drives the serializer's load: 100 fF a side plus 40 fF of wire.
* vbn comes from the bias cell, whose unit nfet_01v8 w=4 l=0.5 both the VCO tail and the buffer's tails
* mirror. Its iref sink pulls on the idle pump's PMOS reference, as in the loop.
* The buffer has a supply source of its own (Vddb, same {vdd}) so that its current is printed apart.
* A differential current pulse of 0.75 pC starts the tank, whose two sides are otherwise symmetric.
* Figure: duty_pct, the share of a period that v(outp) - v(outn) is positive, over 10 periods from 6 ns,
* after start-up. The run fails loudly (no duty_pct, exit 1) if a crossing is not found, if the frequency
* is not near 5 GHz, or if the output does not swing.
* Also printed: f_ghz, swing_v (peak-to-peak of outp - outn) and ibuf_ma (the buffer's mean supply
* current over the same window, against its 5 mA budget).
.include blocks/coil.spice
.include blocks/vco.spice
.include blocks/varactor.spice
.include blocks/capbank.spice
.include blocks/osc.spice
.include blocks/bias.spice
.include blocks/cmlbuf.spice
.include blocks/cp.spice

Vdd vdd 0 {vdd}
Vddb vddb 0 {vdd}
Ven en 0 {vdd}
Vctl vctrl 0 0.85
* band code 8 of 0..15 (b3 high): the middle of the bank
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
Vb3 b3 0 {vdd}
* bias cell, preset select low, with the idle pump on its iref and the pump's output held at 0.85 V
Vps0 psel0 0 0
Vps1 psel1 0 0
Xbias vdd 0 en psel0 psel1 iref vbn vpre bias
Vupb upb 0 {vdd}
Vdnb dnb 0 {vdd}
Vcp vcp 0 0.85
Xcp vdd 0 en iref 0 upb 0 dnb vcp cp

Xosc vdd 0 en vbn vctrl b0 b1 b2 b3 tankp tankn osc
* start-up kick: 15 mA for 50 ps from tankn into tankp (0.75 pC, as in bench osc)
* Against a 0.05 pC kick read from 15 ns, duty_pct moved by 0.007 % at most (five corners, 20 mismatch
* samples), and swing_v and ibuf_ma by under 0.7 %, as the start-up is not quite over at 6 ns.
Ikick tankn tankp pwl(0 0 10p 15m 60p 15m 70p 0)
Xbuf vddb 0 vbn tankp tankn outp outn cmlbuf
* the serializer's load and its wire, each side
Clp outp 0 100f
Cwp outp 0 40f
Cln outn 0 100f
Cwn outn 0 40f

* 4 ps steps: 50 a cycle at 5 GHz; 8.8 ns holds 11 rising crossings after 6 ns down to 4.0 GHz
.tran 4p 8.8n 0 4p

.control
run
let d = v(outp) - v(outn)
* A failed meas keeps its old value, so each one is preset to a sentinel and checked.
let bad = 0
let r1 = -1
let r11 = -1
meas tran r1 when d=0 rise=1 td=6n
meas tran r11 when d=0 rise=11 td=6n
if r1 < 0
  let bad = 1
end
if r11 < 0
  let bad = 1
end
* high time of period k: rise k (after 15 ns) to fall k after rise 1, summed over 10 periods
let hsum = 0
let k = 1
while k <= 10
  let rr = -1
  let ff = -1
  meas tran rr when d=0 rise=$&k td=6n
  meas tran ff when d=0 fall=$&k td=$&r1
  if rr < 0
    let bad = 1
  end
  if ff < rr
    let bad = 1
  end
  let hsum = hsum + ff - rr
  let k = k + 1
end
let vhi = 0
let vlo = 0
meas tran vhi max d from=6n to=8.8n
meas tran vlo min d from=6n to=8.8n
let ibuf = 0
meas tran ibuf avg i(Vddb) from=6n to=8.8n
let ibuf_ma = -1e3*ibuf
let per = (r11 - r1)/10
let f_ghz = 1e-9/per
let swing_v = vhi - vlo
* the oscillator must run near 5 GHz and the output must switch, or the duty means nothing
if f_ghz < 4.0
  let bad = 1
end
if f_ghz > 6.0
  let bad = 1
end
if swing_v < 0.4
  let bad = 1
end
* the bias cell must have started: the buffer draws about 5 mA
if ibuf_ma < 1
  let bad = 1
end
if bad > 0
  echo "ERROR: buffer bench: a crossing was not found, or the oscillator or buffer did not run"
  print r1 r11 f_ghz swing_v ibuf_ma
  quit 1
end
let duty_pct = 100*hsum/(r11 - r1)
echo "duty_pct = $&duty_pct"
echo "f_ghz = $&f_ghz"
echo "swing_v = $&swing_v"
echo "ibuf_ma = $&ibuf_ma"
.endc
.end
