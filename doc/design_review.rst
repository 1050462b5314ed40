Design review
=============

The plan was reviewed before design work by readers who had no part in it, and again after the first
loop landed. Each finding below names the failing case that was shown, its severity, the fix or the
reason for none, and the test or run that answers it. "CI" means the clean-clone run of ``bash .ci/run``
named in the README's results.

Severity: *serious* breaks a binding row or the lock at some corner; *moderate* makes a run or a row
judge the wrong thing; *minor* is a matter of form.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 27 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-1
     - During the band search the pump fought the preset switch (about 100 µA through 1.5 kΩ, 30 MHz at
       the oscillator), so bands near 5 GHz counted alike.
     - serious
     - The PFD has a hold input that keeps it in reset while the search presets vctrl, released on a
       ref edge. The model's PFD is held the same way.
     - Bench hold (row hold_drift, at most 5 mV) at every corner, CI.
   * - DR-2
     - An averaged detector in the model carried every cycle gathered during the search, and the
       absolute phase swamped ngspice's tolerance.
     - serious
     - The model integrates only the excess phase and puts out fb = sin(2π·fref·t + φe). Its PFD is an
       XSPICE tristate that slips as the real one does, and vctrl is clamped to the pump's range.
     - Bench model at every corner: row calibration (cold start through the logic) and the start
       250 MHz off (figure off250_locked), CI.
   * - DR-3
     - With one count window a loop 20 MHz off still read locked.
     - serious
     - The fb4 counter runs freely and lockdet sums (count − 128) over windows; loss of lock when the sum
       leaves ±3.
     - Logic bench, case research (the reference moves so that the locked band ends 20 MHz short at its clamp: loss of lock flagged, re-search relocks), CI.
   * - DR-4
     - The bandwidth row had no margin for the spread of Kvco and Icp·R.
     - serious
     - Kvco 175–225 MHz/V at the 5 GHz point of every band that holds 5 GHz; Icp·R within ±5 % with a
       V/R reference on the filter's poly.
     - Bench osc prints kvco_min_mhzv and kvco_max_mhzv; bench pump prints icp_r_v; bench model prints
       bw_mhz and pm_deg for every band that can hold 5 GHz (rows loop_bandwidth, phase_margin), CI.
       Kvco reaches 155–239 MHz/V over the corners, not 175–225 (doc/attempts, loop bandwidth), and
       the bandwidth row is judged on the model.
   * - DR-5
     - 4 mA in the oscillator could not give the amplitude the divider and buffer were sized for.
     - serious
     - 6.5 mA; bank and varactor Q of at least 30; the divider bench is driven at the tank's own swing
       and common mode.
     - Bench osc prints amp_v; bench div and bench buffer at every corner, CI.
   * - DR-6
     - Lock was judged on absolute phase error, tighter than the static phase error limit.
     - moderate
     - Lock means within ±20 ps of the run's own settled mean; compared responses start from their own
       offsets; the model's pump carries its mismatch only while up or dn is high.
     - Bench loop prints locked and the settled offset apart (model/phase.py, with its tests), CI.
   * - DR-7
     - The whole transistor loop is about two million steps, over 30 minutes a corner.
     - moderate
     - Bench loop makes the settling run (phase-domain oscillator and dividers) and ten reference
       cycles on transistors.
     - Bench loop prints tran_s_per_us; the README records it, CI.
   * - DR-8
     - Counting only at 0.85 V, the search could not tell whether its band reaches 5 GHz.
     - serious
     - The chosen band is counted with vctrl preset at 0.45 V and 1.25 V; the counts must bracket W/2,
       else the neighbour, else cal_fail.
     - Logic bench, cases neighbour and no_band, CI; the logic fault (the neighbour tried on the wrong side) is caught by case neighbour.
   * - DR-9
     - The planted pump fault stops failing once the pump is drawn.
     - moderate
     - The slip moves into the layout script when the pump gets its layout key; the second circuit
       fault aims at a block that stays a schematic.
     - Open: comes with the pump's layout (signoff/pending, cp_layout and fault_layout). The circuit
       fault of the model (the filter's R at half length) already aims at a schematic block.
   * - DR-10
     - CI ran past 30 minutes if every bench measured 16 tuning curves point by point.
     - moderate
     - Bench loop measures only the picked band. Bench model measures each band in one deck of five
       short transients, each from its own operating point: one transient with vctrl stepped read Kvco
       16 % low, because the varactor's gates settle with about 120 ns after a step.
     - The command benches print their own wall time (model_wall_s, logic_wall_s) and .ci/run prints the
       check's wall and CPU time; the README records them. Clean-clone CI run of 0e59822: 1658 s of wall
       time on 8 cores and 10685 s of CPU (178 core-minutes), bench model 178 to 219 s a corner.
   * - DR-11
     - Nothing drove presetb, and no run drove the analog blocks from the logic.
     - serious
     - pll_ctrl drives preset and presetb from one flop (rtl/seq.sv). Bench loop's settling run has
       pll_ctrl in d_cosim on the transistor refdiv2's clock: the bus writes the band in manual mode, and
       the sequencer enables the bias, presets, closes and releases the loop, with no source on hold,
       preset or presetb. A preset left on after the close holds vctrl at vpre, far from the lock point.
     - presetb: the reset test and the logic bench's monitor (presetb always the complement of preset).
       The closed run: bench loop at every corner (rows loop_lock and settled_offset, at most 100 ps),
       CI.
   * - DR-12
     - Four windows called a loop that slips at up to 9.8 MHz locked.
     - serious
     - Locked after 32 windows (105 µs, about 1.2 MHz), never together with cal_fail. The run of good
       windows also restarts on the sum's first step after a restart and on a step the same way as the
       one before, because the clear alone let a loop 2 MHz off read locked.
     - Logic bench, cases clamp_8mhz, clamp_2mhz and no_band (locked stays low), CI.
   * - DR-13
     - Losing the reference froze the logic with locked set.
     - serious
     - refwatch in the fb4 domain clears locked, sets the sticky flag and raises ref_lost.
     - Logic bench, case ref_stop; the reset test with fb4 stopped, CI.
   * - Case 1 (second round)
     - The drawn pump could be signed off on its schematic.
     - moderate
     - Every bench of the loop configuration runs the pump's extraction once it is drawn.
     - Open: comes with the pump's layout (signoff/pending, cp_layout).
   * - Case 2 (second round)
     - After a loss of lock without re-search the lock flag could never return.
     - serious
     - Back to locking; the sum is cleared on entry and whenever it leaves ±1; the sticky flag is kept.
     - Logic bench, case slip20, CI.

Review of the first loop
------------------------

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 27 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R-1
     - Bench spe held vctrl, so its static phase error was not the loop's (up to 13 ps apart).
     - serious
     - Open: bench spe becomes the closed pump bench with oscillator gain, together with the pump's
       output dynamics.
     - Open (signoff/pending, static_phase_error rows).
   * - R-2
     - The pump's output charge is a tail of nanoseconds, not a pulse.
     - serious
     - Open: every switched node of the pump must settle within a third of the reset pulse.
     - Open (signoff/pending, static_phase_error rows; doc/attempts).
   * - R-3
     - ref and fb reached the PFD from ideal sources; a source stood in for the pump on the bias cell.
     - moderate
     - ref through a 50 Ω source and an input buffer of kit devices (benches/drivers.spice); fb through
       div8's own output stage; the real pump loads the bias cell in benches osc, buffer and div.
     - Benches spe, hold, osc, buffer and div, and bench loop's settling, step and ten-cycle runs, CI.
   * - R-4
     - The PFD's wire loads sat in bench hold, not in the PFD.
     - moderate
     - Every cw load sits in the block whose net it is.
     - Benches spe, hold and loop run the PFD with its loads (blocks/pfd.spice), CI.
   * - R-5
     - The review table was in a file the specification does not name.
     - minor
     - This table.
     - None needed.
   * - R-6
     - Leaf files opened with long histories of scratch runs.
     - minor
     - One short line at the top, reasons beside the devices, histories in doc/failures.md and
       doc/attempts.
     - None needed.
   * - R-7
     - The project's measurements had no tests.
     - moderate
     - Short tests with known answers, both orders of a worst, and garbled inputs.
     - ``make tests`` (pytest over tests/), run by CI before signoff.
   * - R-8
     - The settling run at sf wandered 7.7 ps peak in its last microsecond.
     - moderate
     - Neither a dead zone nor a limit cycle: the settling run's step control mis-counted the pump's
       switching charge (a 7 fC jump between −12 and −10 ps of error at sf; smooth at 0.17 fC/ps with
       2 ps steps). The same ragged charge let a 100 ps reference step move the settled offset by
       18.7 ps at tt. Finer numerics cost three times the settling run or more at five corners, so the
       settling run keeps the default charge tolerance and the 50 ps step bound around the PFD's
       edges (1 ns between them, model/stepcap.va), whose wander stays inside the 20 ps lock window.
     - Scratch charge sweeps and the sf rerun, recorded in doc/failures.md (bench loop); row
       model_agreement, open at tt only in the clean-clone CI run of 0e59822 (20.97 %; the step moved
       the offset 17.65 ps there, 1.75 to 5.65 ps at the other corners; doc/attempts/model_agreement.md).
