* pll: the whole loop, a level that only instantiates the leaf blocks (decks .include it).
* Ports: supplies; the logic's controls (en, hold, preset/presetb, psel, band b0..b3); the reference;
* the logic's clock (ref/2) and band-search clock fb4; the 5.0 GHz output pair; fb, vctrl and the tank
* brought out for the benches.
.subckt pll vdd vss en hold preset presetb psel0 psel1 b0 b1 b2 b3 ref clk fb fb4 clkp clkn vctrl tankp tankn
Xbias vdd vss en psel0 psel1 iref vbn vpre bias
Xpfd  vdd vss hold ref fb up upb dn dnb pfd
Xcp   vdd vss en iref up upb dn dnb vctrl cp
Xlf   vctrl vss preset presetb vpre lf
Xosc  vdd vss en vbn vctrl b0 b1 b2 b3 tankp tankn osc
Xdiv  vdd vss vbn tankp tankn fb fb4 divider
Xbuf  vdd vss vbn tankp tankn clkp clkn cmlbuf
Xref  vdd vss ref clk refdiv2
.ends pll
