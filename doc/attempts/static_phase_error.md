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
