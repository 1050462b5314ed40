# Review table

Each finding of the leitclock design review of the plan (first round, DR-1 to DR-8) and of the second
review of the plan (cases 1 and 2), with the test or run that answers it and where that stands.
"Done" means the run exists and is part of `make check`; "to come" names the part not built yet, whose
entry stands on signoff/pending.

| finding | what was found | test or run that answers it | state |
|---|---|---|---|
| DR-1 | the pump fought the preset during the band search | bench hold (benches/hold.sp): pfd, cp, lf and bias with hold and preset high, fb 3 % off; row hold_drift, vctrl within 5 mV of vpre | done: 0.016 mV worst (fs), CI run in the README |
| DR-2 | the model's phase grew without bound, its detector never slipped | the settling run of bench loop integrates only the excess phase (model/loop.py); the model's cold start at every corner (row calibration) and a start 250 MHz off | settling run done; the model's rows to come with the model |
| DR-3 | the lock detector could not see a loop that slips cycles | logic bench case: the model 20 MHz off after lock must flag loss of lock | to come with the logic |
| DR-4 | the bandwidth row had no margin | bench osc prints Kvco at the 5 GHz point of each band that holds it (kvco_min/max); the model's bandwidth and margin rows at five corners | Kvco printed at five corners (down to 115 MHz/V at fs: open, README); the model's rows to come |
| DR-5 | the oscillator's current could not give its amplitude | bench osc prints the amplitude (amp_v); bench div is driven at the tank's own swing and common mode | done: bench osc prints amp_v at all five corners (0.767 V at ss, under the plan's 0.8 V; README, open budget items); bench div at all five |
| DR-6 | lock was judged on absolute phase error | bench loop prints locked (within 20 ps of the run's own settled mean) and the settled offset apart (model/phase.py) | done |
| DR-7 | the whole transistor loop is about two million steps | bench loop times its ten transistor cycles and prints the wall time per simulated µs (tran_s_per_us); the README records it and names the run of each loop figure | done |
| DR-8 | the search could not tell whether its band reaches 5 GHz | logic bench cases: the closest band at 0.85 V cannot reach 5 GHz; no band can (the can't-succeed case) | to come with the logic |
| second review, case 1 | the drawn pump's static phase error and spur could be signed off on its schematic | the pump's layout configuration must carry the pump mismatch, static phase error and reference spur rows, with benches pump and spe run on the extracted cp | to come with the layout; rule written in the layout plan below |
| second review, case 2 | after a loss of lock without re-search, the lock flag could never return | logic: on loss of lock with re-search off, go back to locking, clear the sum on entering locking and whenever it leaves ±1 there, restart the four-window count; logic bench case: slip 20 feedback cycles, relock, STATUS.locked returns after four good windows with the sticky flag still set | to come with the logic; rule written in the logic plan below |

## Rules for parts not built yet

- Layout (second review, case 1): the drawn pump is judged on its extracted netlist by every row that
  switching charge can move, not by DC mismatch alone: its configuration of kind analog carries
  pump_mismatch, static_phase_error and reference_spur, with benches pump and spe run on the extraction.
- Logic (second review, case 2): seq returns from loss of lock to locking when auto re-search is off;
  lockdet clears its running sum on entering locking, and clears it and restarts the four-window count
  whenever the sum leaves ±1 there; the sticky loss-of-lock flag stays set until software clears it.
