bench spe: static phase error and reference spur of the closed loop, pfd, cp, lf and bias on transistors
* benches/spe_post.py reads the files written here and prints the figures.
*
* The loop is closed through a phase-domain oscillator and divider (model/spe_osc.va) whose gain is the
* Kvco measured here at each lock point and whose free frequency puts fb at fref exactly with vctrl at
* 0.4, 0.85 or 1.3 V. ref comes from a 50 ohm source with tedge edges through the reference input
* buffer, fb through div8's own output stage. Vmeter is a 0 V ammeter in the wire from pump to filter.
*
* The loop is too slow to settle from a cold start within a run this short (the filter's zero alone
* is 0.3 us), so each lock point is started near lock and its last cycles judged, all in one
* transient that the control stops and resumes:
* - start: nstart cycles from the operating point at a 20 ps bound, with fb held at the guess (the
*   offset of the lock point before, or dlyg). The pump's nodes settle from their DC levels, and the
*   last cycle's charge over icp moves fb when that move is under 15 ps.
* - open: nwarm cycles at the fine bound with fb held. The last cycle's charge over its slope against
*   skew (icp at first, then the slope between the last two cycles: 2.3 icp at 0.4 V, ss) moves fb to
*   the offset; a move over 2 ps gets two more open cycles (three times at most), so the pump's
*   slow tails have settled at about the closing skew. A last move over 10 ps fails the run.
* - closed: fb's free frequency goes to the last open cycle's mean vctrl, a few mV from the lock
*   point where the open cycles' charge left the filter, and the loop runs closed for nlock cycles.
*   The post script takes skew - charge/icp over the last two of them as the offset, since the
*   loop moves by a fraction of a ps in that time, and prints how far the skew moved, how far the
*   offset moved from one cycle to the next, and the mean vctrl.
* With the pump's output cascodes slow to settle after their first pulses (design review R-2), the
* start pulled 65-110 fC out of vctrl at tt and left the filter's two nodes 10-20 mV apart when the
* loop closed, so those runs show a few ps of drift in spe_hold_ps and spe_settle_ps.
*
* Numerics: spe_osc bounds the step to tfine from 0.1 ns before the earlier of ref's and fb's source
* edges to tpost after the later, where the buffers, the PFD and the pump's switches move, and to
* 200 ps between; chgtol is chg, ngspice's own default of 1e-14. A reset reloads the circuit with the
* deck's options alone, so the control sets chgtol again after every reset. It used to be set once,
* before the first reset, so every earlier run of this bench ran at 1e-14 whatever chg said. The
* convergence run (--at tight=1) halves tfine and divides chg by ten: it moved every offset by
* 0.16 ps at most at tt and sf.
*
* The pump's error amplifier gets a nodeset at vctrl: without it every operating point went through
* gmin stepping. The master of the PFD's hold retiming flop starts at hold's level (.ic); vctrl and
* the filter's C1 node are held at the lock point through the start (below).
*
* Kvco: the loop's own varactor, its tank pins driven with the tank's 5 GHz swing about vdd while
* vctrl is held at the lock point +-25 mV, in six 1.4 ns runs with the clocks held off; the last five
* 5 GHz cycles give the large-signal capacitance. In the lock runs the tank pins sit at vdd. The
* bench used to carry a varactor of its own for each lock point, which stayed in every lock run and
* took a third of its CPU there (the kit's bias resistors in it are behavioural sources).
.include blocks/bias.spice
.include blocks/pfd.spice
.include blocks/cp.spice
.include blocks/lf.spice
.include blocks/varactor.spice
.include blocks/div8.spice
.include benches/drivers.spice
.param vc=0.85 kv=200e6 dlyg=0.866n tstart=0 ak=0 tref=1n tedge=100p tfine=2p chg=1e-14 ghold=0.1
* tpost: in lock the pump's switches turn off 634 to 676 ps after ref's source edge (tt)
.param tpost=0.8n tight=0 numerics={tight}
.csparam chgx={chg/(1 + 9*numerics)}
.csparam dlygx={dlyg}
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vps0 ps0 0 0
Vps1 ps1 0 0
Vhold hold 0 0
Vpr pre 0 0
Vprb preb 0 {vdd}
Xbias vdd 0 en ps0 ps1 iref vbn vpre bias

* ref: tedge edges through 50 ohm into the input buffer, mid-rise at 1 ns
Vrefs refs 0 pulse(0 {vdd} {tref + tstart - tedge/2} {tedge} {tedge} {3.2n - tedge} 6.4n)
Rrefs refs refin 50
Xrefdrv vdd 0 refin ref refdrv

* oscillator and dividers, then fb through div8's output stage, set by the control: vcl, vjump, vlk, vlax
Vcl cl 0 0
Vjump jump 0 0
Vlk lk 0 {vc}
Vlax lax 0 0
Nosc vctrl fbq dly cl jump lk lax spe_osc
.model spe_osc spe_osc kvco={kv} vdd={vdd} dly0={dlyg + tstart} ref_at={tref} fine={tfine/(1 + numerics)} post={tpost}
Xfbdrv vdd 0 fbq fb fbdrv

Xpfd vdd 0 hold ref fb up upb dn dnb pfd
Xcp vdd 0 en iref up upb dn dnb vcp cp
Vmeter vcp vctrl 0
Xlf vctrl 0 pre preb vpre lf
Vtp tp 0 sin({vdd} {ak} 5e9)
Vtn tn 0 sin({vdd} {-ak} 5e9)
Xvar vdd 0 tp tn vctrl varactor
* 1 Tohm from every node to ground: without it the first operating point at fs and ss failed gmin and
* source stepping (singular at the varactors' gate nodes), and ngspice's transient fallback, which runs
* the Kvco runs' 5 GHz sources, had not ended after 15 minutes. It adds under 2 pA at vctrl.
* KLU: 8 % less CPU than the default solver at tt, the figures within 0.1 ps.
.options rshunt=1e12 klu
* Only what the control and the post script read is kept.
.save v(vdd) v(vctrl) v(ref) v(fb) v(dly) v(cl) v(jump) v(lk) i(vmeter) i(vtp)
.nodeset v(xcp.vc)={vc} v(xcp.ccz)={vc} v(xcp.oa)={vdd - 1.14} v(xcp.ob)={vdd - 1.18}
* The PFD's two flops start cleared. With ref and fb low at the operating point their outputs float,
* and at ff two operating points fell to ngspice's transient fallback, over 2 minutes each.
.ic v(xpfd.xrt.m)=0 v(xpfd.qbu)={vdd} v(xpfd.qbd)={vdd}
* vctrl and the filter's C1 node are held at the lock point through the start by 0.1 S to a source,
* scaled by init (1 through the start, then down to 0 in 0.1 ns: no current at all after it), so every
* operating point has vctrl where the run needs it. The pump's vc is held by 1 mS at the operating
* point only (initc falls in the first 100 ps), which takes most of the error amplifier's loop gain
* there. Held by 0.1 S, or through the start, an amplifier with a few mV of offset sat at a rail and
* came back too slowly at 0.4 V (200 fC a cycle after the start). An .ic on vctrl was lost
* where the operating point fell back (vctrl at -0.66 V at 0.4 V, tt, on the drawn pump), an .ic beside
* the hold stopped the Kvco runs' operating point at tt, and without the hold on vc the operating point
* failed at ss or fs (gmin and source stepping both).
Vset vset 0 {vc}
Vinit init 0 pwl(0 1 1 1)
Bhv vctrl 0 i=v(init)*ghold*(v(vctrl)-v(vset))
Bhn xlf.n1 0 i=v(init)*0.1*(v(xlf.n1)-v(vset))
Vinitc initc 0 pwl(0 1 100p 0)
Bhc xcp.vc 0 i=v(initc)*1e-3*(v(xcp.vc)-v(vset))

.control
pre_osdi $ROOT/build/osdi/spe_osc.osdi
* Scalars that outlive a run are kept as variables: each run starts a new plot.
set runs = 0
set period = 6.4e-9
set nstart = 10
set nwarm = 4
set nlock = 4
set icp = 200e-6
set levels = ( 0.4 0.85 1.3 )

* Kvco at the three lock points, clocks held off past the end
* vctrl is held by 1 kS here, so the varactor's 5 GHz current leaves it flat. Only the 4 ps limit
* bounds the step (lax). These 1.4 ns runs read Kvco within 0.25 % of 2.4 ns runs that also took
* spe_osc's 2 ps window, at every corner, for under half their CPU.
alterparam tstart = 10n
alterparam ak = 0.45
alterparam ghold = 1e3
reset
option chgtol=$&chgx
alter vlax dc=1
foreach side 0 1
  foreach src 1 2 3
    let level = $levels[$src] + 0.05*($side - 0.5)
    alter vset dc=$&level
    tran 1p 1.4n 0 4p
    let runs = $runs + 1
    set runs = "$&runs"
    let vh = v(vdd)[0]/2
    set vh = "$&vh"
    let iq = i(vtp)*cos(2*pi*5e9*time)
    let a = 0
    meas tran a integ iq from=0.4n to=1.4n
    let c = abs(a)/1n*2/(2*0.45*2*pi*5e9)
    set c{$side}{$src} = "$&c"
    wrdata spe_k{$side}_{$src}.txt i(vtp)
  end
end
let ctank = 1/((2*pi*5e9)^2*1e-9)
let kv1 = -2.5e9*($c11 - $c01)/0.05/ctank
let kv2 = -2.5e9*($c12 - $c02)/0.05/ctank
let kv3 = -2.5e9*($c13 - $c03)/0.05/ctank
set kv1 = "$&kv1"
set kv2 = "$&kv2"
set kv3 = "$&kv3"
let kvm = kv1/1e6
echo "kvco_0p4_mhz_per_v = $&kvm"
let kvm = kv2/1e6
echo "kvco_0p85_mhz_per_v = $&kvm"
let kvm = kv3/1e6
echo "kvco_1p3_mhz_per_v = $&kvm"
if kv1 <= 0 | kv2 <= 0 | kv3 <= 0
  echo "ERROR: Kvco not positive at a lock point"
  quit 1
end
alterparam tstart = 0
alterparam ak = 0
alterparam ghold = 0.1

* Lock points, the middle one first: its offset is the others' first guess. Window k of a run is
* the reference cycle that ends at 5.65 ns + (k-1)*period, when fbq is flat, so the run stops there to
* read it and alter the oscillator's sources. move is the estimated offset less the skew, in ps.
let dly = dlygx
set dly = "$&dly"
foreach v 0.85 0.4 1.3
  alterparam vc = $v
  if $v = 0.4
    alterparam kv = $kv1
  end
  if $v = 0.85
    alterparam kv = $kv2
  end
  if $v = 1.3
    alterparam kv = $kv3
  end
  * start: nstart cycles at the coarse bound
  alterparam dlyg = $dly
  reset
  option chgtol=$&chgx
  alter vlax dc=1
  let tp = 5.65n + ($nstart - 1)*$period
  set tp = "$&tp"
  let tp2 = $tp + 0.1n
  alter @Vinit[pwl] = [ 0 1 $tp 1 $&tp2 0 ]
  let tw = tp + $nwarm*$period
  set tw = "$&tw"
  let tend = tw + (6 + $nlock)*$period + 0.5n
  set tend = "$&tend"
  stop when time > $tp
  tran 1p $tend 0 200p
  delete all
  let tpm = $tp - $period
  let q1 = 1
  let vc0 = -1
  meas tran q1 integ i(vmeter) from=$&tpm to=$tp
  meas tran vc0 avg v(vctrl) from=$&tpm to=$tp
  * A failed operating point falls back to one that ignores .ic, and vctrl starts anywhere.
  if abs(vc0 - $v) > 0.05
    echo "ERROR: vctrl is at $&vc0 V after the start at $v V: the operating point did not hold it"
    quit 1
  end
  let mps = -q1/$icp*1e12
  echo "start at $v V: charge $&q1 C, fb moves by $&mps ps"
  if abs(mps) > 15
    let mps = 0
  end
  set jumpps = "$&mps"
  alter vjump dc=$jumpps
  alter vlax dc=0
  stop when time > $tw
  resume
  let runs = $runs + 1
  set runs = "$&runs"

  * open: nwarm cycles, two more while the move is over 2 ps
  set tries = 0
  set again = 1
  while $again = 1
    delete all
    let tries = $tries + 1
    set tries = "$&tries"
    let twm = $tw - $period
    let tr1 = -1
    let tf1 = -1
    let q1 = 1
    let vc1 = -1
    meas tran tr1 when v(ref)=$vh rise=1 td=$&twm
    meas tran tf1 when v(fb)=$vh rise=1 td=$&twm
    meas tran q1 integ i(vmeter) from=$&twm to=$tw
    meas tran vc1 avg v(vctrl) from=$&twm to=$tw
    if tr1 < 0 | tf1 < 0 | vc1 < 0
      echo "ERROR: no edge or level in the open loop at vctrl $v"
      quit 1
    end
    let skew = tf1 - tr1
    * the charge's slope against skew from the last two cycles, icp until there are two
    let gain = $icp
    if $tries > 1
      let ds = skew - $skewp
      if abs(ds) > 1e-12
        let kq = (q1 - $qp)/ds
        if kq > 0.5*$icp and kq < 4*$icp
          let gain = kq
        end
      end
    end
    set skewp = "$&skew"
    set qp = "$&q1"
    let move = -q1/gain*1e12
    set move = "$&move"
    echo "open loop at $v V: skew $&skew s, charge $&q1 C, estimate moves fb by $move ps"
    let jumpps = $jumpps + move
    set jumpps = "$&jumpps"
    alter vjump dc=$jumpps
    set again = 0
    if abs(move) > 2
      if $tries < 4
        set again = 1
      else
        if abs(move) > 10
          echo "ERROR: the estimate at vctrl $v did not come within 10 ps of its start"
          quit 1
        end
      end
    end
    if $again = 1
      let tw = $tw + 2*$period
      set tw = "$&tw"
      stop when time > $tw
      resume
    end
  end

  * closed for nlock cycles, fb's free frequency at the last open cycle's mean vctrl
  alter vlk dc=$&vc1
  alter vcl dc=1
  let tstop = $tw + $nlock*$period + 0.25n
  set tstop = "$&tstop"
  stop when time > $tstop
  resume
  delete all
  wrdata spe_lock_{$v}.txt i(vmeter) v(vctrl) v(ref) v(fb) v(dly) v(cl) v(jump) v(lk)
  let dly = $dly + $jumpps*1e-12
  set dly = "$&dly"
end
echo "spe_runs = $runs"
.endc
.end
