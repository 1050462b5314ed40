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

## Next

Switch drivers inside the pump that track the PFD's edges (or a PFD with matched n/p output timing), an
lvt PMOS output cascode for headroom, then the source of the sample spread. Not yet the third attempt.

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
