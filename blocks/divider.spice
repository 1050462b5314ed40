* divider: the feedback divider chain, a level that only instantiates (decks .include its leaves):
* tank -> div2cml (/2, CML) -> cml2cmos -> div2tspc (/2) -> div8 (/8 to fb, /32 to fb4): fb = tank/32.
.subckt divider vdd vss vbn tankp tankn fb fb4
Xcml vdd vss vbn tankp tankn d1p d1n div2cml
Xc2c vdd vss d1p d1n c1 cml2cmos
Xtspc vdd vss c1 c2 div2tspc
Xdiv8 vdd vss c2 fb fb4 div8
.ends divider
