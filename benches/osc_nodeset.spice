* Oscillator operating-point start: bench osc's tt operating point to four digits, taps scaled with vdd
.nodeset v(dn)=1.584 v(dp)=1.584 v(on)=1.561 v(op)=1.561 v(tankn)=1.795
.nodeset v(tankp)=1.795 v(vbn)=0.9383 v(vpre)=0.8558 v(xbias.a)=1.28 v(xbias.c)=0.5673
.nodeset v(xbias.cz)=0.8558 v(xbias.d0)=0.004879 v(xbias.e)=0.07222 v(xbias.enb)=0 v(xbias.fb)=0.4279
.nodeset v(xbias.n45)=0 v(xbias.n85)=0 v(xbias.n125)=0 v(xbias.nsum)=0.7039 v(xbias.o1)=0.4961
.nodeset v(xbias.o1a)=0.5089 v(xbias.p0b)=1.8 v(xbias.p1b)=1.8 v(xbias.pb1)=1.125 v(xbias.pb2)=0.6906
.nodeset v(xbias.s1)=0.003461 v(xbias.s2)=0.01291 v(xbias.s45)=0 v(xbias.s45b)=1.8 v(xbias.s85)=1.8
.nodeset v(xbias.s85b)=0 v(xbias.s125)=0 v(xbias.s125b)=1.8 v(xbias.st1)=0 v(xbias.st2)=0
.nodeset v(xbias.t1)=0.2293 v(xbias.t2)=0.4287 v(xbias.t3)=0.6282 v(xbias.t4)=1.214 v(xbias.vsel)=0.4287
.nodeset v(xbias.vt)=1.046 v(xbias.x)=0.667 v(xbias.xr1.rb)=0.6638 v(xbias.xr2.rb)=0.07113 v(xbias.xrd1.rb)=0.008614
.nodeset v(xbias.xrd2.rb)=0.233 v(xbias.xrd3.rb)=0.4325 v(xbias.xrd4.rb)=0.6319 v(xbias.xrd5.rb)=1.218 v(xbias.xrf1.rb)=0.8526
.nodeset v(xbias.xrf2.rb)=0.4247 v(xbias.xrz.rb)=0.8558 v(xo.xvco.enb)=0 v(xo.xvco.tail)=0.793 v(xo.xvco.tg)=0.9383
.nodeset v(xo.xvar.gn0)={0.324993*vdd} v(xo.xvar.gn1)={0.375284*vdd} v(xo.xvar.gn2)={0.824971*vdd} v(xo.xvar.gn3)={1.000000*vdd} v(xo.xvar.gp0)={0.324993*vdd}
.nodeset v(xo.xvar.gp1)={0.375284*vdd} v(xo.xvar.gp2)={0.824971*vdd} v(xo.xvar.gp3)={1.000000*vdd} v(xo.xvar.t0)={0.324993*vdd} v(xo.xvar.t1)={0.375284*vdd}
.nodeset v(xo.xvar.t2)={0.824971*vdd} v(xo.xvar.xrbn0.t1)={0.324993*vdd} v(xo.xvar.xrbn0.t2)={0.324993*vdd} v(xo.xvar.xrbn1.t1)={0.375284*vdd} v(xo.xvar.xrbn1.t2)={0.375284*vdd}
.nodeset v(xo.xvar.xrbn2.t1)={0.824971*vdd} v(xo.xvar.xrbn2.t2)={0.824971*vdd} v(xo.xvar.xrbn3.t1)={1.000000*vdd} v(xo.xvar.xrbn3.t2)={1.000000*vdd} v(xo.xvar.xrbp0.t1)={0.324993*vdd}
.nodeset v(xo.xvar.xrbp0.t2)={0.324993*vdd} v(xo.xvar.xrbp1.t1)={0.375284*vdd} v(xo.xvar.xrbp1.t2)={0.375284*vdd} v(xo.xvar.xrbp2.t1)={0.824971*vdd} v(xo.xvar.xrbp2.t2)={0.824971*vdd}
.nodeset v(xo.xvar.xrbp3.t1)={1.000000*vdd} v(xo.xvar.xrbp3.t2)={1.000000*vdd} v(xo.xvar.xrd1.t1)={0.999163*vdd} v(xo.xvar.xrd1.t2)={0.825808*vdd} v(xo.xvar.xrd2.t1)={0.824134*vdd}
.nodeset v(xo.xvar.xrd2.t2)={0.376121*vdd} v(xo.xvar.xrd3.t1)={0.374447*vdd} v(xo.xvar.xrd3.t2)={0.325830*vdd} v(xo.xvar.xrd4.t1)={0.324156*vdd} v(xo.xvar.xrd4.t2)={0.000837*vdd}
.nodeset v(xo.xbank.vpu)={0.55*vdd} v(xo.xbank.xru1.t1)={vdd} v(xo.xbank.xru1.t2)={0.55*vdd} v(xo.xbank.xru2.t1)={0.55*vdd} v(xo.xbank.xru2.t2)=0
.nodeset v(xo.xbank.np0)=0 v(xo.xbank.nn0)=0 v(xo.xbank.np1)=0 v(xo.xbank.nn1)=0 v(xo.xbank.np2)=0
.nodeset v(xo.xbank.nn2)=0 v(xo.xbank.np3)=0 v(xo.xbank.nn3)=0 v(xdiv.ckn)=1.116 v(xdiv.ckp)=1.116
.nodeset v(xdiv.mn)=1.584 v(xdiv.mp)=1.584 v(xdiv.s1h)=0.8224 v(xdiv.s1t)=0.8391 v(xdiv.s2h)=0.8224
.nodeset v(xdiv.s2t)=0.8391 v(xdiv.t1)=0.3116 v(xdiv.t2)=0.3116 v(xdiv.vcb)=1.116 v(xdiv.xrb1.t1)=1.798
.nodeset v(xdiv.xrb1.t2)=1.118 v(xdiv.xrb2.t1)=1.114 v(xdiv.xrb2.t2)=0.001997 v(xdiv.xrcn.t1)=1.116 v(xdiv.xrcn.t2)=1.116
.nodeset v(xdiv.xrcp.t1)=1.116 v(xdiv.xrcp.t2)=1.116 v(xdiv.xrm1.rb)=1.749 v(xdiv.xrm2.rb)=1.749 v(xdiv.xrs1.rb)=1.749
.nodeset v(xdiv.xrs2.rb)=1.749 v(xbuf.cs1)=0.8246 v(xbuf.cs2)=0.5902 v(xbuf.s1n)=1.555 v(xbuf.s1p)=1.555
.nodeset v(xbuf.xr1.rb)=1.743 v(xbuf.xr2.rb)=1.743 v(xbuf.xr3.rb)=1.758 v(xbuf.xr3b.rb)=1.758 v(xbuf.xr4.rb)=1.758
.nodeset v(xbuf.xr4b.rb)=1.758
