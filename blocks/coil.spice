* coil: the external 1 nH differential coil as a pi model, Q = 11 at 5 GHz
.subckt coil tankp tankn ct
L1 tankp m1 0.5n        ; half of the 1 nH
R1 m1 ct 1.43           ; half of w*L/Q = 2.86 ohm
L2 tankn m2 0.5n
R2 m2 ct 1.43
Csh1 tankp 0 25f        ; shunt to the substrate at each end
Csh2 tankn 0 25f
.ends coil
