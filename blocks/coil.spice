* coil: the external 1 nH differential coil as a pi model (not a drawn block, not a listed cell).
* Q = 11 at 5 GHz: series R = w*L/Q = 2*pi*5e9*1n/11 = 2.86 ohm for the whole coil, so the coil alone
* has a parallel resistance Rp = Q*w*L = 346 ohm across the tank (design review, finding DR-5).
* The centre tap ct goes to vdd; the tank's common mode is vdd.
.subckt coil tankp tankn ct
L1 tankp m1 0.5n        ; half of the 1 nH differential inductance
R1 m1 ct 1.43           ; half of the 2.86 ohm series loss (Q = 11 at 5 GHz)
L2 tankn m2 0.5n        ; the other half
R2 m2 ct 1.43
Csh1 tankp 0 25f        ; coil's shunt capacitance to the substrate at each end
Csh2 tankn 0 25f
.ends coil
