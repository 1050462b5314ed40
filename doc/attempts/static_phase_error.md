# Attempts on static_phase_error and static_phase_error_mc (limit 25 ps)

Each attempt: what was changed, what bench spe printed (signoff sim of bench spe, or the CI run named).

## Attempt 1: matched switch loads, centred NMOS mirror I*R

- Changed: pump switches both w=1 x10 with half-size charge-removal dummies (the PMOS switches had four
  times the gate load, which left the PFD's up pulse at 0.6 V and about 150 ps of error); the NMOS
  mirror's resistor XRn (it sets where the down switch turns on, about -12 ps per um of its length)
  set to l=11.9 to centre the corners.
- Printed: -10.7 ps tt, -13.2 ps ff, +52.9 ps ss (at vctrl 1.3 V); in the full run of the project,
  +66.6 ps fs; ten samples at tt 2.0 to 27.9 ps.
- Reading: at 1.71 V and 125 C the up output cascode had about 0.12 V across it at vctrl 1.3 V.

## Attempt 2: cascode headroom at 1.71 V

- Changed: the PMOS reference's resistor XRp from l=40 to l=34 (its drop from 0.27 to 0.23 V), XRn
  re-centred to l=11.7. Tried and put back: both switches w=2 x10 (-65.5 ps at ss).
- Printed (CI run of 2026-12-21, bench spe): 22.9 ps tt, 19.5 ss, 22.2 ff, 27.1 sf, 28.0 fs; ten samples
  at tt 14.1 to 37.4 ps.
- Reading: the sf-to-fs spread (about 56 ps before the re-centring) is set by the n/p timing skew of the
  PFD's edges against the pump's switches, more than the 50 ps window; the samples spread about 8 ps
  sigma, source not yet measured.

## Split before attempt 3

Scratch decks at vctrl 0.85 V held by a source (build/h4/split/run.py), the charge into vctrl over
the 10th cycle interpolated to zero between skews of -20 and +20 ps. "Pump alone" drives the pump's
four inputs from exactly complementary 30 ps edges with 250 ps pulses; "with the PFD" drives the PFD
from ideal 30 ps clocks.

| pump | drive | tt | sf | fs |
|---|---|---|---|---|
| attempt 2 (switches under the output cascodes) | pump alone | -50.6 ps | -26.8 ps | -6.2 ps |
| attempt 2 | with the PFD | -10.2 ps | -14.0 ps | +12.6 ps |
| attempt 3 (this netlist) | pump alone | +0.6 ps | -2.2 ps | +1.3 ps |
| attempt 3 | with the PFD | -5.5 ps | -8.4 ps | -8.2 ps |

The old pump alone was 50 ps off at tt, and the PFD's edges pulled it back by 40 ps at tt and by 19 ps
at fs, so the figure rested on edge shapes, and the sf-to-fs spread (27 ps) came from the pump, not
from the PFD. The PFD's own output timing is balanced: at the zero-charge skew the up and down pulses,
measured at their crossings, differ by less than 1 ps at all three corners.

Over ten mismatch samples at tt (seeds 1-10 of these decks) the old pump alone spread -47.8 to -52.8 ps
(sigma about 1.5 ps) and the new one -3.9 to +7.5 ps (sigma about 3.2 ps, the small switch drivers).
With the PFD the sum spreads -14.8 to +5.9 ps for the new pump (sigma about 6.6 ps), of which the
PFD's crossing skew is -8.0 to +3.8 ps (sigma about 3.7 ps). With the old pump and the PFD of
attempt 2 the ten samples gave -18.3 to +4.3 ps, the PFD's share -9.3 to +9.2 ps.

## Attempt 3: steering at the cascode drains, switch drivers in the pump

- Changed: each source and its cascode now carry their current all the time, and a switch pair at
  the cascode's drain (pa, na) steers it into vctrl or into vc. The idle cascodes and the
  always-on switch copies in the reference branches are gone, since the switch no longer sits in the
  mirror's drop. The cascodes are w=5 l=0.5 (a quarter of the old gate area, same W/L as the
  mirror). Each switch pair is driven by its own skewed inverters (turn-on edge strong, turn-off edge
  weak), so the PFD sees one small gate load a pin, and the half-size charge-removal dummies now sit on
  vctrl and vc. The wire load Ccw_vctrl was removed.
- Tried on the way (scratch, same decks): the topology without drivers, with the PFD on the switches
  (-5.0, -4.1, -7.6 ps at tt, sf, fs with the PFD, but pa rose by 80-120 mV in the dead time at every
  crossing and settled in 230 ps); lvt PMOS switches (-2.3, -9.0, -2.0 ps); cascodes of w=2 l=0.2 or
  twice the current density (pump mismatch 3.2 % and 1.6 %); PMOS switches w=3 and NMOS w=1.5 x10
  with 25 % stronger drivers (bench spe at tt 9.2 ps at 0.4 V, against 4.7 ps).
- Bench pump (`signoff sim signoff/pll.toml pump --out build/h4/pump_final -j 2`, corners and 20
  samples): mismatch 0.28 % tt, 0.49 % ss, 0.21 % ff, 0.19 % sf, 0.62 % fs; 20 samples 0.28-1.44 %;
  icp_r_v 2.1225 V at tt (2.020 sf, 2.198 fs); idle leakage at most 0.16 nA.
- Bench spe, closed loop (`signoff sim signoff/pll.toml spe --out build/h4/spe_final -j 2`, deck of
  23:40 UTC): tt 7.6 ps (+7.6, +1.2, -4.6 ps at 0.4, 0.85, 1.3 V), ff 5.8 ps, sf 9.9 ps, spur at most
  -79 dBc. With tighter numerics (`--corner tt --at tight=1`) tt reads 7.5, 1.3 and -5.0 ps, within
  0.4 ps. Ss and fs gave no value, because the deck's operating point (vctrl set by .ic alone) lands
  with vc at a rail. Ten samples at tt: 3.5 to 17.4 ps, every sample with a value.
- Reading: the n/p corner no longer sets the error (sf and fs within 3 ps of each other with the
  PFD in the scratch decks), and the samples' spread is now shared by the PFD and the switch drivers.
  The switched nodes still settle slower than a third of the reset pulse: after a 60 ps edge pa
  comes within 10 mV of its final level in about 230 ps and na in about 185 ps, because the turn-off
  edge of each pair is slow by design and pa sees about 0.2 pF through a switch of about 1 mS.

## On the drawn pump

Bench spe on the pump's extraction (signoff sim of bench spe at every corner and its ten samples, on
052d7ff) gave no value at any corner: at tt, ff and six samples the open-loop estimate at 0.85 V did
not come within 10 ps of its start, and at sf and four samples the operating point did not hold
vctrl (0.91 V, -0.78 V or 2.49 V after a start at 0.85 V). The same deck on the schematic read the
figures of attempt 3. The drawn pump's switching charge differs from its schematic's (bench loop on
the extraction, doc/attempts/model_agreement.md), which the open-loop estimate of the deck's start
does not allow for. A start-up hold of vctrl through switches (scratch decks) mended tt, ff and sf on
the schematic, within 0.23 ps of the figures above, but broke the operating point at ss and fs.

A dump of one closed cycle at tt also showed that the deck's fine window (from 230 ps before to 500 ps
after ref's source edge) ends before the pump's switches turn off (634 to 676 ps) and settle (about
875 ps). The tight run only tightens the same window, so it can't show this. The window is to start
just before the PFD's pins and end about 100 ps after the switches turn off.

## Attempt 4: the drawn pump's drivers and gate nets, a centring size, and a start that holds

- Changed: the switch drivers four times as wide and the gate trunks kept three pitches from every
  other trunk (the drawn pump's charge a cycle moved 2.2 times as much per ps of skew as its
  schematic's, doc/attempts/
  model_agreement.md, attempt 6). That left the loop's offset about 9 ps above the schematic's at
  every lock point (16.7, 9.5 and 1.5 ps at 0.4, 0.85 and 1.3 V, tt), and sample 8 at 29.2 ps. The
  down switch's turn-off driver XMGdn then went from w=3 to w=4.5 µm, which shortens the down pulse's
  tail: w=2, 3 and 4.5 gave 24.4, 16.7 and 6.8 ps at 0.4 V at tt (scratch runs of the extraction).
- The bench's start now holds vctrl and the filter's C1 node at the lock point through conductances
  that fall to zero at the end of the start, and the pump's vc by 1 mS at the operating point only;
  every node has 1 TΩ to ground. The open-loop estimate divides the charge by its slope against skew
  measured over the last two cycles, because at 0.4 V at ss the slope is 2.3 icp and moves of charge
  over icp swung ±12 ps without end (doc/failures.md, bench spe).
- Printed (`signoff sim signoff/pll.toml spe -j 6`, the deck and pump of this attempt): see the
  table below, and the clean-clone CI run in the README.

| run | 0.4 V | 0.85 V | 1.3 V | spur |
|---|---|---|---|---|
| tt | 6.8 ps | 2.5 ps | -6.3 ps | -82.8 dBc |
| ss | -0.4 ps | -5.9 ps | -7.5 ps | -76.8 dBc |
| ff | 4.3 ps | -1.1 ps | -7.9 ps | -88.1 dBc |
| sf | 5.2 ps | 4.1 ps | 12.7 ps | -87.6 dBc |
| fs | 2.4 ps | -9.0 ps | -6.3 ps | -85.5 dBc |
| tt sample 1 | 3.6 ps | -3.5 ps | -9.2 ps | -84.9 dBc |
| tt sample 2 | 11.6 ps | 4.2 ps | 0.6 ps | -84.2 dBc |
| tt sample 3 | 10.8 ps | 0.7 ps | -12.9 ps | -80.5 dBc |
| tt sample 4 | 0.9 ps | 2.4 ps | -2.7 ps | -94.8 dBc |
| tt sample 5 | -4.3 ps | -3.5 ps | -11.2 ps | -88.5 dBc |
| tt sample 6 | 0.6 ps | -0.8 ps | -14.0 ps | -83.2 dBc |
| tt sample 7 | 3.1 ps | 2.5 ps | -10.3 ps | -82.2 dBc |
| tt sample 8 | 8.6 ps | 4.2 ps | -1.7 ps | -83.9 dBc |
| tt sample 9 | 9.8 ps | 5.5 ps | -5.9 ps | -81.4 dBc |
| tt sample 10 | -0.5 ps | -0.5 ps | -7.4 ps | -90.2 dBc |

Worst 12.7 ps over the corners (sf, 1.3 V) and 14.0 ps over the samples (sample 6, 1.3 V), spur at
most -76.8 dBc (ss); every sample gave a value. The stretch limit of 10 ps is missed at sf only.

Numerics and edges at tt on the same deck and pump:

| run | 0.4 V | 0.85 V | 1.3 V |
|---|---|---|---|
| the command of `make spe-tight` (tfine 1 ps) | 6.73 ps | 2.46 ps | -6.27 ps |
| as above, normal numerics (tfine 2 ps) | 6.80 ps | 2.47 ps | -6.28 ps |
| the command of `make spe-edges`, 30 ps edges on ref's source | 7.13 ps | 2.21 ps | -6.10 ps |
| the same, 150 ps edges | 7.13 ps | 2.20 ps | -6.36 ps |
| normal run, 100 ps edges | 6.80 ps | 2.47 ps | -6.28 ps |

The tight run moves every figure by under 0.1 ps. The source's edge moves the error by at most
0.33 ps, because the reference buffer regenerates it before the PFD's own squaring stage.

Correction to the table above: the deck set chgtol (1e-17, and 1e-18 in the tight run) once before
the first reset, and a reset reloads the circuit with the deck's own options, so both runs ran at
ngspice's default of 1e-14 and differ only in their step bound. The deck now sets chgtol after every
reset, at 1e-14 in normal runs (the same numerics as every figure above) and 1e-15 in the tight run.
With that, `signoff sim signoff/pll.toml spe --corner tt --samples 0 --at tight=1` (1 ps bound, chgtol
1e-15) read 6.89, 2.44 and -6.28 ps against 6.73, 2.48 and -6.28 ps for the normal run, and the same
at sf read 5.10, 4.16 and 12.79 ps against 5.23, 4.06 and 12.68 ps: every offset moves by under
0.2 ps.

## Sweeps behind attempts 1 and 2

Scratch runs of bench spe at vctrl 0.85 V with fb at +-20 ps, unless a corner is named.

| change | static phase error |
|---|---|
| PMOS switches w=4 x10 (four times the gate load of dn/dnb) | about 150 ps; the up pulse reached 0.6 V |
| both switch pairs w=2 x10, then w=1.5 x10 | +110 ps, +55 ps |
| PMOS reference I*R 0.19 V instead of 0.27 V | mirror kept 0.11 V; pump mismatch 1.4 % at ss and fs |
| XRn l=10.4 (0.19 V), l=12 | +7.2 ps, -11.8 ps at tt: about -12 ps per um |
| XRn l=11 | -7.9 ps sf, +29.1 ps fs, about 0 at tt |
| XRp l=34, XRn l=11.9, worst vctrl | -25.1 tt, -30.0 sf, -23.9 ff, +16.9 ss, +25.7 fs |
| XRp l=40 (0.27 V), vctrl 1.3 V | +52.3 ps ss, +65.3 ps fs (+17.8, +19.3 at 0.85 V) |
| PFD output drivers w=2/1 instead of w=4/2 | about -7.5 ps per um of XRn |
| local inverter drivers on the four switch gates (earlier PFD) | +22, +34, +38 ps at tt, sf, fs |
| output cascodes' gate area halved | -33 ps at tt |

The output cascodes put their gate-source capacitance on the switch nodes, so after a switch opens the
cascode goes on drawing (na) or giving (pa) charge at vctrl in a subthreshold tail of a few ns: pa moved
over 1.46-1.54 V and na over 0.17-0.28 V at tt. Over a whole cycle the charge still equals I*t_on, and
the up and down tails nearly cancel, but their balance follows the n/p corner (design review, R-2).

Bench pump with this netlist (XRp l=34, XRn l=11.7): mismatch 0.47 % tt, 1.01 % ss, 0.30 % ff,
0.56 % sf, 0.98 % fs over 0.4-1.3 V, 1.56 % worst of 20 samples at tt; Icp 199 uA at tt; idle leakage
9.8 nA at fs. With XRp l=40: 0.34 % tt, 0.82 % ss, 0.21 % ff, 0.41 % sf, 0.81 % fs.

## Bench spe with real clock paths and the PFD's wire loads

Not a design change: the bench followed the design review's findings R-3 and R-4. ref now reaches the
PFD from a 50 ohm source with 100 ps edges through the reference input buffer, fb through div8's own
output stage, and the PFD carries its 10 fF output wire loads. The error is interpolated over the skew
measured at the PFD's pins. At tt (signoff sim of bench spe, worst vctrl):

| bench | static phase error |
|---|---|
| as in attempt 2 | -22.9 ps |
| with the PFD's wire loads, ideal 40 ps clock edges | -12.1 ps |
| with the wire loads and the real clock paths | -3.9 ps |

The clock paths move the error because ref arrives with a slower edge (57 ps, 10-90 %) than fb
(24 ps), and the PFD's input inverters turn the difference in slope into delay.

## Does the phase detector's gain confirm the switched nodes? (design review R-17)

No. Bench model's measured gain is 1.11 to 1.17 times the pump's DC current at every corner
(doc/attempts/loop_bandwidth.md, "The phase detector's gain"), and the pump's slow switched nodes
(pending, pump_settling) were the likely source. Two scratch runs at tt on 2026-12-24, on the pump's
extraction and the schematic pfd, bias cell and drivers as in bench model, point elsewhere:

- One source alone, the pump's dn and dnb driven straight by 20 ps pulses with up off, vctrl held at
  0.85 V: the charge of a settled cycle was 44.05, 45.02, 63.45, 122.46 and 241.31 fC for pulses of
  216, 221, 316, 616 and 1216 ps, that is 194 to 197 uA per ps of width from the reset pulse's width
  on, against the DC current of 195.35 uA. A source delivers its DC current for each extra picosecond,
  however slowly its switched node settles.
- The PFD's own pulses, in bench model's deck at 0.85 V with fb 0.8 and 5.8 ps behind ref at the PFD:
  up widened from 215.6 to 217.9 ps and dn narrowed from 214.8 to 211.1 ps, so the two differ by 6.04
  ps more for 5.03 ps more skew, 1.20 ps a ps. The reset follows the later edge sooner when the two
  edges are apart than when they coincide. The charge in the same cycles rose by 1.132 fC, 225 uA a
  ps, and 10 to 95 % of that difference flowed within 21 ps, 70 to 90 ps after the PFD's outputs rose,
  where the two sources switch on.

So the extra charge near lock comes from the PFD's reset timing about coincident edges, converted to
charge at about the DC current; the pump's settling is not what sets the gain. The pending row
pump_settling stays open for what it is (the switched nodes against a third of the reset pulse), and
its effect on the static phase error is not changed by this finding.
