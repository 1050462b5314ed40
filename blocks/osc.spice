* osc: the LC oscillator as one level, instantiating only: vco, varactor, capbank and the coil (its centre
* tap at vdd). The coil's pi model is .included by the decks (blocks/coil.spice), not here.
.subckt osc vdd vss en vbn vctrl b0 b1 b2 b3 tankp tankn
Xvco vdd vss en vbn tankp tankn vco
Xvar vdd vss tankp tankn vctrl varactor
Xbank vdd vss tankp tankn b0 b1 b2 b3 capbank
Xcoil tankp tankn vdd coil
.ends osc
