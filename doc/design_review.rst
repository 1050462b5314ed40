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
     - The slip is in the layout script now: tests/faults/cp_layout_down_source.patch draws one of the
       down source's fingers 20 µm short (380 µm against its twin's 400 µm). The pump has its layout key
       in pll.toml. The second circuit fault leaves one of the output buffer's twin load resistors out
       (tests/faults/cmlbuf_load_twin.patch); the model's fault (the filter's R at half length) also
       stays on a schematic block.
     - cp.toml's fault table (LVS refuses it, W 380 against 400) and pll.toml's (pump_mismatch on the
       extraction, 5.17 % at tt in a scratch run of the patched copy; duty_cycle 34.7 to 39.2 % under
       the buffer fault at the five corners), CI.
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
     - pll.toml gives cp its layout key, so benches pump, spe, hold, loop and model simulate
       build/extracted/cp.spice; signoff/cp.toml signs the drawn pump off alone, CI.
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
     - Bench spe is the closed pump bench with oscillator gain: pfd, cp, lf and bias on transistors
       with a phase-domain oscillator (model/spe_osc.va) of the Kvco measured at the corner, locked at
       0.4, 0.85 and 1.3 V in turn; the offset at the PFD's pins is the static phase error and vctrl's
       ripple at fref through Kvco the spur.
     - Bench spe at every corner and its ten samples on the pump's extraction (rows
       static_phase_error, static_phase_error_mc, reference_spur), CI; the figures are in the README.
       Every sample gives a value since the start holds vctrl, the filter's C1 node and, at the
       operating point, the pump's vc (doc/failures.md).
   * - R-2
     - The pump's output charge is a tail of nanoseconds, not a pulse.
     - serious
     - The switches moved to the cascode drains and steer each source into vctrl or into vc, with
       local drivers, so the sources and cascodes never switch. The pump alone erred by −50.6, −26.8 and
       −6.2 ps at tt, sf and fs before and +0.6, −2.2 and +1.3 ps after (scratch split runs). On the
       drawn pump the drivers are four to six times as wide for the gate nets' wire, the switch gate trunks
       are kept apart, and the down switch's turn-off driver is sized to centre the offset (attempt 4). Not yet
       met: the switched nodes settle in about 230 and 185 ps, not 70 ps (on the schematic).
     - doc/attempts/static_phase_error.md (attempts 3 and 4) and bench spe, CI. The settling target
       stays open (pending pump_settling).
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
       18.7 ps at tt. Mended under R-9.
     - Scratch charge sweeps and the sf rerun, recorded in doc/failures.md (bench loop); row
       model_agreement, open at tt only in the clean-clone CI run of 0e59822 (20.97 %; the step moved
       the offset 17.65 ps there, 1.75 to 5.65 ps at the other corners; doc/attempts/model_agreement.md).

Review of the logic, the model and the corners
----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 27 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R-9
     - The loop benches' phase figures rested on numerics with a floor near the limits: a pure 100 ps
       step moved the settled offset 17.65 ps at tt.
     - serious
     - The settling run's step is bounded at 5 and 10 ps where the PFD and pump switch, 100 ps through
       the pump's tail and 1 ns elsewhere (model/stepcap.va), with chgtol 1e-15 (on the drawn pump
       ngspice's 1e-14 moved the settled offset 1.5 ps); bench spe at 2 ps around its edges with
       ngspice's chgtol of 1e-14 (model/spe_osc.va; the 1e-17 the deck named never reached a run,
       since a reset dropped it). Each has a run with half the bounds and a lower charge tolerance
       (3e-16 with device bypass off, and 1e-15). Bench loop's run goes at looser numerics only while
       the PFD is held, until 2.45 us.
     - ``make loop-tight``'s command (chgtol 3e-16, no bypass, tight from the start) against bench
       loop's settling run at tt on the drawn pump: settled offset 1.91 against 2.37 ps, step offset
       2.95 against 3.36 ps (doc/failures.md, the check's CPU, third pass).
       ``make spe-tight``'s command against bench spe at tt and sf: under 0.2 ps at every lock point
       (doc/attempts/static_phase_error.md, attempt 4 and its correction).
       Row model_agreement at every corner, CI.
   * - R-10
     - The static phase error followed the edge rate of whatever drove ref.
     - serious
     - Identical four-inverter squaring stages on ref and fb inside the PFD.
     - Scratch bench of the stage with an ideal source at the pin: a 20 to 152 ps pin edge moves the
       delay by 7.5 ps at tt (33.9 ps with the old input pair) and by up to 14.9 ps at fs
       (doc/failures.md, bench spe as a closed loop). ``make spe-edges``: bench spe at tt with 30 and
       150 ps edges on ref's source against the usual 100 ps (doc/attempts/static_phase_error.md,
       attempt 4). The reference buffer regenerates the edge, so the source's edge barely reaches
       the pin.
   * - R-11
     - CI cost 400 core-minutes on one machine of this kind and 178 on another.
     - serious
     - Benches buffer, hold, div, pump and model cut without dropping a row, corner or sample
       (doc/failures.md, the check's CPU); the pump's layout drawn in wide fingers so its extraction
       has 105 transistors, not 442.
     - .ci/run prints the check's CPU in core-minutes; the README records it. Second pass: bench
       loop's response cut to 1.5 us with device bypass, bench spe's Kvco runs on the loop's varactor
       and its flops cleared at the operating point, benches hold, osc, div and pump cut again
       (doc/failures.md, the check's CPU, second pass). Clean-clone CI of 76e76d6: 129 core-minutes,
       from 203. Third pass: bench loop at looser numerics while the PFD is held and a 1.0 us
       response, KLU in its ten-cycle run, operating-point starts for the oscillator decks, bench pump's sweeps in
       150 mV steps (doc/failures.md, the check's CPU, third pass). Clean-clone CI of 0433093:
       113 core-minutes. Not met after three attempts (pending ci_budget, doc/attempts/ci_budget.md).
   * - R-12
     - The oscillator's devices see 2.25 V at ff (stretch row osc_stress).
     - moderate
     - None yet: the stretch row stays printed as missed.
     - Bench osc, row osc_stress (stretch), CI.
   * - R-13
     - model/loop.py, bench_model.py and measure.py imported each other.
     - minor
     - The deck runner and environment helpers moved to model/runner.py.
     - ``make tests`` imports each module, CI.

Review of the drawn pump
------------------------

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 27 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R-14
     - ``make`` on a fresh clone stopped at "there is no file build/layout/cp.mag": target loop ran
       ``signoff sim`` without drawing the pump or compiling the model, and the Python packages came
       only from .ci/run.
     - serious
     - Target loop builds what it runs on: make deps (pip installs numpy, scipy, matplotlib and
       pytest where one is missing), the model's Verilog-A, the pll_ctrl harness and the pump's
       drawing with its LVS, redrawn only when its sources change. make check runs make deps first.
     - ``make`` on a fresh clone of 7948aa2 with python3 a new virtual environment and an empty HOME:
       381 s, bench loop's rows at tt printed (README, Commands). CI.
   * - R-15
     - doc/crossings.md reported the pump before it was drawn (35.8 and 55.2 ps of static phase error
       at the hot, low-supply crossings, called listed), signoff/pending no longer listed it, and no
       crossing had run on the drawn pump.
     - moderate
     - ``make crossings`` runs every bench that simulates the blocks (loop, model, spe, osc, div,
       buffer, hold, pump) at the four crossings on the pump's extraction, and doc/crossings.md is
       written from that run. The static phase error now reads 7.8 to 11.2 ps there. At ff_rc_high
       the varactor's 123 MHz/V leaves the model's bandwidth at 1.224 MHz and bench loop's settling
       run locking 1.037 µs after the release, too late for its run: not mended, listed on
       signoff/pending (crossing_ff_rc_high) with its figures.
     - ``make crossings`` of dd9494f, 2026-12-24 (doc/crossings.md, build/crossings/*.log).
   * - R-16
     - The check cost 140 core-minutes on another machine of this kind and 129 here against 100, and
       the flow and the bring-up add to it.
     - moderate
     - Third pass on bench loop and the oscillator decks (R-11). Fourth attempt: the flow at 30 %
       utilisation (27 % less CPU than at 40 %), with its CPU printed by bench flow (flow_cpu_s).
       Fifth: the phase detector's gain (R-17) in a third fewer cycles. Bench bringup prints its own
       wall and CPU time (bringup_wall_s, bringup_cpu_s), as benches logic and flow do.
     - Clean-clone CI of 4b518fe: 116 core-minutes with bench flow in it (flow_cpu_s 388 s), against
       113 without the flow in that of 0433093; with the gain measured, 148 core-minutes in that of
       3ae0b5a and 150 in that of 3fadfb0 (bench model's CPU 35 s a corner less, the rest slower in
       that run); 149 core-minutes in that of 362dfac with the C bring-up in it (bench bringup 86 s of
       CPU). Not met after five attempts (pending ci_budget, doc/attempts/ci_budget.md).
   * - R-17
     - Bench model built its loop on the pump's DC current, but near lock pfd and the drawn pump
       deliver about 15 % more charge per picosecond of skew (197-199 µA DC, 223-237 µA a ps at fs and
       ss); at fs band 5 would cross near 2.55 MHz against the row's 2.5 MHz.
     - serious
     - Bench model measures the phase detector's gain at every corner: a transient of pfd and the
       pump's extraction with the bias cell and bench spe's drivers, vctrl held at 0.4, 0.85 and
       1.3 V, the charge of a settled cycle against fb's skew over ±30 ps, the slope at the zero
       crossing (model/measure.py). The open loop, the closed form, pllcore's pump (both sources
       scaled by the gain, a parabola in vctrl), the noise budget and bench loop's model step take
       it. On it the model read 2.523 MHz at fs (row missed), so the filter was scaled: R 9.6 kΩ,
       C1 33 pF, C2 2.2 pF (doc/attempts/loop_bandwidth.md, attempt 4). The gain comes from the
       PFD's reset timing about coincident edges, not from the pump's switched nodes
       (doc/attempts/static_phase_error.md).
     - Bench model at every corner: gain 1.11-1.17 times the DC current, bandwidth 1.83-2.30 MHz,
       phase margin at least 57.3° (signoff sim at each corner, 2026-12-24); ``make model-tight``
       (half the step bound) moved the gain by at most 0.36 %. Unit tests of the reduction in
       tests/test_model_measure.py (known charge and skew, a factor of 2, a falling charge, too few
       points, garbled input). Bench loop at tt: model_agreement 6.68 %. CI of 3fadfb0: every loop row
       met at every corner (bandwidth 1.83-2.30 MHz, model_agreement at most 7.16 %).
   * - R-18
     - The compiled pll_ctrl harness was a cache in build/harness/KEY/ that benches loop, model and
       logic shared, built by whichever ran first.
     - minor
     - ``make harness`` (part of ``make build``) compiles it with the key of its sources and tools;
       the benches only look it up and fail with "run make harness" when it is missing or its key is
       not today's. The logic fault remakes it in its patched copy. The bring-up's harness (pll_ctrl
       with tb/fwmaster.sv and the C driver) is a second entry, built and checked the same way.
     - tests/test_cosim.py (a missing, a stale and a matching harness), ``make tests``. With
       build/harness removed, ``make logic-case CASE=neighbour`` stopped with that message. CI
       (bench logic, failures 0; the logic fault caught). Bench bringup looks up its own harness the
       same way (``signoff sim signoff/pll.toml bringup --corner tt``, failures 0).
