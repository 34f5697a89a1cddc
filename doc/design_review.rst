Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the
plan. A second review of the plan added five cases (C1 to C5), the first cut was then reviewed as a
designer reads it (D1 to D12), and the revised plan was reviewed once more (P1 to P5). Each finding
below names the test or run that covers it, or the work that will. Every finding still open also
has a row in ``signoff/pending``.

The benches named here run inside ``signoff run signoff/dropinsynth.toml`` at tt, ss and ff unless
the row says otherwise. The logic bench's cases are those of ``benches/logic/test_logic.py``, run
by ``benches/logic_bench.py`` and described in ``doc/logic.rst``.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 26 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - R1
     - serious
     - A band search that counted fdiv over 32-cycle windows had 94 MHz a count, and a wrong
       early bit ended 50 to 80 MHz off, beyond what the control window tunes.
     - Count the prescaler output in the 11-bit ``cal_counter`` over 64-cycle windows (6.25 MHz a
       count) and end with a comparison against both neighbours.
     - Logic bench case ``r1_p2_search_error``: requests 0.5, 1, 5 and 7 codes from a trial
       threshold at 8 fdiv start phases each. The lock time of the model bench runs the search
       from reset at every corner. The divider bench reads one calibration window on transistors.
   * - R2
     - serious
     - The first filter gave 59.7 degrees at tt and 50 degrees at ss with the spreads stacked, and
       left the varactors' 1 pF out of C3.
     - Zero at fc/6, poles at 6 fc and 30 fc with the varactor load counted: C1 5.7 pF,
       R2 9.6 kohm, C2 200 pF, R3 11 kohm, C3 0.2 pF.
     - The model bench prints the least phase margin over all 64 codes at their lowest and
       highest slope (row phase_margin) and ``z_error_pct``, the model's Z(s) against the filter
       cell's AC response, at every corner.
   * - R3
     - serious
     - A 0.45 to 1.35 V window left 0.36 V of compliance for the PMOS stack at 1.71 V, and a code
       chosen cold could leave the window when hot.
     - Window 0.40 V to VDD - 0.40 V centred at VDD/2, pump match within 5 % across it at every
       corner.
     - The pump bench prints the up/down match at the window's centre and edges at every corner
       (a row of the project's own). The osc bench runs the chosen code at the other end of the
       temperature range at each process corner (stretch row temperature_hold, see D2).
   * - R4
     - serious
     - A request out of reach with automatic recalibration set looped forever, and reach was
       judged at the window centre.
     - A terminal FAILED state left only by a CTRL write, at most three recalibrations after a held
       lock, and one more count at code 0 or 63 with hold at the window edge.
     - Logic bench cases ``r4_reach`` (just inside and just outside the reach at both ends, with
       automatic recalibration, and a loss after a held lock) and ``out_of_reach``.
   * - R5
     - serious
     - The CPU budget came to 250 to 290 core-minutes, over the limit on a 2-core machine.
     - The loop bench measures only its preset code, sweeps run as one job a corner, the settling
       run's oscillator is a phase accumulator that steps on 100 MHz edges, and faults aim at short
       benches.
     - ``.ci/run`` prints its own wall time and each bench run's time. The CI run of f27a975 took
       4991 s on 8 cores and used 29,654 s of user CPU in all (measured with ``/usr/bin/time``
       around ``.ci/run``), so a run with ``-j 2`` would need at least 4.1 hours. That run is not
       timed, and ``timed_two_core_run`` and ``ci_time`` stay in ``signoff/pending``. The deck
       limits count CPU time, not wall time, since a loaded CI machine stopped a deck in an
       earlier run. The model sweep runs in eight parts rather than as one job a corner, and the
       pump-mirror fault still reruns the model bench at each corner.
   * - R6
     - minor
     - The MASH line of the jitter budget was low, and pump mismatch folds the MASH error into a
       noise floor.
     - Jitter budget rebuilt by corner; keep Icp times R2 from rising at ss and use no bleed
       current.
     - The model bench prints the jitter of each source at every corner, with the MASH
       quantization (``jitter_mash_ps``) and the folding from the measured pump mismatch
       (``jitter_folding_ps``) apart.
   * - R7
     - minor
     - The prescaler was rated from 2.5 GHz, but the lowest codes reach about 2.3 GHz at ss after
       extraction.
     - Rate the prescaler over the oscillator's whole range with 20 % margin at the top.
     - The prescaler bench divides by 4 and 5 from 2.3 GHz to 4.3 GHz at every corner (rows of the
       project's own). The extracted oscillator spans 2.54 to 3.54 GHz at ss and 2.63 to 3.54 GHz
       at tt in the CI run of commit d67c0a0, so 4.3 GHz is 1.21 times its highest.
   * - R8
     - minor
     - The sequencer held pd through the wait and the search, so every count was 0.
     - Release pd at reset exit with hold at the window centre.
     - Logic bench case ``r8_start_up``: pd falls at reset exit with hold 1, and the first count is
       nonzero.
   * - R9
     - minor
     - A 16-bit accumulator with its LSB forced to 1 has only odd numerators, so steps were
       3.05 kHz and N = 30.000 became 30 + 1/65536.
     - First accumulator 17 bits wide with input {NFRAC, 1}.
     - ``benches/mash11_tb.sv`` compares the modulator's long-run mean with NFRAC (``make mash``,
       and the logic bench's ``r9_modulator_mean``).

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 26 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - C1
     - serious
     - With P and S left at the request the prescaler swallows (N = 30 gives 7 edges per 30
       cycles), so a 64-cycle window counts 448 where 480 is expected and the search settles near
       3.21 GHz.
     - S is forced to 0 from before the first search window until the last one closes, and the
       logic bench's count model depends on P and S.
     - Logic bench case ``c1_s_forced_zero``, and the planted fault
       ``tests/faults/search_swallow.patch``, which leaves S at the request and must turn
       logic_bench.
   * - C2
     - serious
     - In a locked fractional loop the prescaler count moves with the MASH pattern, so a
       count-drift loss-of-lock rule trips in perfect lock.
     - Loss of lock only from the phase window, 8 consecutive cycles outside it.
     - Logic bench case ``c2_fractional_hold``: N = 30.5 held for 2 ms with no loss, and a real
       loss flagged within 8 cycles.
   * - C3
     - serious
     - The logic sees only clk_ref and fdiv, so it cannot tell a 0.3 ns edge difference from 3 ns.
     - A lock-window cell beside the PFD flags a cycle whose UP or DN pulse outlasts a delay, and
       its output reaches the logic through a two-flop synchroniser.
     - The lock-window bench prints the window for lead and lag at every corner (rows of the
       project's own, 0.6 to 1.6 ns), with a 2 ns error flagged and a 0.35 ns one passed. The
       settling run reads the cell's flag and needs 256 cycles in the window.
   * - C4
     - serious
     - The oscillator's rows could be judged on the schematic while the extracted layout is 8 %
       lower.
     - CI extracts the drawn oscillator and passes that netlist to the osc, spur, model and loop
       benches.
     - The three cells have layout keys with ``parasitics = "c"`` in ``signoff/dropinsynth.toml``,
       so every bench simulates their extraction, and ``signoff/oscillator.toml`` checks DRC, LVS
       and band_coverage on them alone. What extraction moved is in ``doc/extraction_shift.rst``.
   * - C5
     - serious
     - Automatic recalibration never retried after a search that did not relock, and three
       recoveries days apart used up the retries.
     - A lock timeout after each search counts as a failed attempt, up to three before FAILED, and
       the count clears once lock has held for 10,000 cycles.
     - Logic bench case ``c5_attempts``.

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 26 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - D1
     - serious
     - The loop bench read the pump current as the negative sum of both output devices' drain
       currents, so the sign figure was +1 for any error.
     - The current into the filter is the DN source's id less the UP sink's, each sign checked
       (ngspice gives a pfet's id as positive out of its drain).
     - ``tests/test_pump_sign.py`` runs ``tests/cases/pump_sign.sp``: a DN-only pulse gives positive
       charge into the filter and an UP-only pulse negative, read through a 0 V source in the
       test's own rig and from the output devices. The transistor run's sign comes from the same
       device currents. The offset bench's row offset_charge_sign fails if UP and DN swap.
   * - D2
     - serious
     - A code chosen cold cannot hold lock hot at ss.
     - The calibration level (hold 1) now tracks temperature: two stacked pnp junctions fed from
       the bias, divided by 0.80, give -3.6 mV/C about VDD/2 at 40 C
       (``doc/notes/pump-cal-level.md``). The other way, a threshold-tracking gate-bus bias, was
       set aside because any gate-bus bias moves the whole tuning curve (P4).
     - The pump bench prints the level at -40 C, 40 C and 125 C and its slope at every corner
       (project rows pump_cal_*, and pump_hold_cal with the fault ``pump_cal_centre_tap``). The osc
       bench chooses a code at each end of the temperature range at that level with the search's
       worst error and finds its lock point at the other end (stretch row temperature_hold, both
       ways, at every corner, on the extraction). In the CI run of commit d67c0a0 the least margin
       was +153 mV at tt and +496 mV at ff, and -61.5 mV at ss, where the curve
       flattens below about 0.5 V when hot. The ss case stays open in ``signoff/pending``.
   * - D3
     - serious
     - Off bank switches and the varactors' gate-to-well see up to 2.9 V and 2.3 V.
     - Off bank nodes sit at a 5/12 VDD tap and on nodes at 1/12 VDD (``doc/notes/capbank-off-bias.md``).
       The varactors are lvt devices whose gate buses sit at a low tap of the park divider, which
       cuts the gate's negative excursion (``doc/notes/varactor-gate-swing.md``).
     - The osc bench prints the largest voltage across any terminal pair of every 1.8 V MOSFET in the
       extracted oscillator over a cycle, at codes 0 and 63 and both window edges (project row
       osc_device_stress, 1.95 V). The bank now peaks at 1.92 V and the varactors at 1.82 V, but the
       core's cross-coupled PMOS reaches 2.06 V at ff, because a tail-less core swings about 9 %
       past its supply (``doc/notes/core-swing-stress.md``). The row stays open in
       ``signoff/pending``: only a vdd_osc of 1.78 V or less at ff clears it.
   * - D4
     - serious
     - The tail-less core pushes at about -160 MHz/V, and every bench used an ideal supply.
     - The oscillator has its own supply pin ``vdd_osc`` on the analog top.
     - The model bench measures pushing and adds the supply term (``jitter_supply_ps``) for the
       20 nV/rtHz that the datasheet will allow. The spur bench prints the spur of 1 mV of
       100 MHz ripple on vdd_osc and the ripple that reaches -45 dBc.
   * - D5
     - minor
     - vctrl carries 100 to 130 mV of ripple at twice the oscillation frequency in the loop, while
       the oscillator benches forced vctrl from an ideal source.
     - Benches that measure the oscillator drive vctrl through the filter's R3 and C3.
     - The model bench's sweep drives vctrl through the loop_filter cell, and it prints
       ``kvco_r3c3_shift_pct``, Kvco through R3 and C3 against an ideal source at the preset code.
   * - D6
     - minor
     - The settling run put a fixed 1 pF on vctrl for the varactors.
     - Take the measured capacitance at the preset code.
     - The loop bench measures the varactor load at its preset code and prints it
       (``varactor_pf``) before the settling run uses it.
   * - D7
     - minor
     - The modulator loaded NINT into its output registers at reset.
     - Reset to the constant ratio 30 (P 7, S 2).
     - ``benches/reset_tb.sv`` prints the ratio in reset and counts unknown outputs (row
       logic_reset). The flow's netlist is checked with the flow.
   * - D8
     - minor
     - The schematics were written by a program, rows of devices joined by labels.
     - The writer is deleted and every cell is redrawn by hand.
     - Each redrawn cell's netlist was compared once with the first cut's, device for device, by a
       script outside the project; the results are in the notes of each block.
   * - D9
     - minor
     - The 64-code sweep took 25 minutes a corner and the divider bench 42 minutes at tt.
     - Shorter runs, only the points that rows need, and a short gate for the divider's window.
     - ``.ci/run`` prints each bench run's time at every corner. The divider bench now takes 1.5 to
       3.6 CPU minutes a corner with an 8-cycle calibration window. The model bench's 64-code sweep
       still takes 6.3, 5.3 and 24 CPU minutes at tt, ss and ff on a quiet machine (12, 12 and 36
       in the CI run, in two halves side by side), over the 5-minute target, and stays open
       (``doc/notes/oscmeas-sweep-time.md``).
   * - D10
     - minor
     - Static phase offset before any mismatch reached -35.5 ps at the ss high edge.
     - Find the cause and bring the offset under 20 ps over the window at every corner.
     - The offset bench without mismatch prints the offset at the window's centre and edges and at
       the calibration level, held at 20 ps by the project's row static_phase_nominal. The cause and fix are in
       ``doc/notes/pump-static-offset.md``.
   * - D11
     - minor
     - The oscillator's start-up loop gain is 1.7 at ss and -40 C.
     - The PMOS pair is now pfet_01v8_lvt 100/0.35 and the NMOS pair nfet_01v8_lvt 120/0.15
       (``doc/notes/core-slow-cold-startup.md``), 6.9 mA at tt.
     - The osc bench prints the start-up loop gain at code 63 and the high window edge at every
       corner and at the corner's process and supply at -40 C (project rows osc_startup_gain and
       osc_startup_gain_cold, at least 3). The CI run of commit d67c0a0 on the extraction gave
       3.57 at ss and 4.04 at ss and -40 C. The fault ``core_pmos_standard_vt`` (the pair back on pfet_01v8) gave 0.21 at
       the slow-cold crossing in a run outside CI.
   * - D12
     - minor
     - The plan said pd powers down the oscillator, but a tail-less core has no switch for it.
     - pd powers down the bias, pump, amplifier and CML buffer. The core stops only with its
       supply.
     - None needed. The pending row for a core power-down is removed.

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 26 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - P1
     - serious
     - Lock declared after 32 cycles in the window is declared during settling, and 13 to 14 % of
       integer start-ups then lose it.
     - Lock after 256 consecutive cycles in the window.
     - Logic bench case ``p1_integer_start_ups``: start phases from -5 to +5 ns and frequency
       errors up to 10 MHz, no loss after lock. With 32 cycles, 5 of its 25 start-ups lose lock.
   * - P2
     - serious
     - A 64-cycle window reads plus or minus one count, so the neighbour comparison could pick a
       code 13.75 MHz off, and the calibration slope followed the tt drift.
     - Neighbour comparison over 128-cycle windows, and a calibration slope from the ss drift.
     - Logic bench case ``r1_p2_search_error`` (chosen code within 10.6 MHz at 8 start phases).
       The osc bench's temperature_hold takes a code 10.6 MHz off on the side that hurts, chosen at
       -40 C and run at 125 C (and the reverse), at every corner; see D2 for its figures.
   * - P3
     - serious
     - Off bank nodes biased at 1.0 V still peak at 1.95 to 2.01 V.
     - Off nodes sit at a 5/12 tap of a res_high_po divider of vdd (0.75 V at tt, 0.79 V at ff),
       driven by an lvt pull-up in each unit.
     - The osc bench's device stress figure at every corner (see D3). The bank's worst pair is
       1.92 V at ff, the gate of an on switch to vss, and its lowest node -0.04 V.
   * - P4
     - serious
     - Biasing the varactor gate bus shifts the whole C-V curve.
     - The varactors became pfet_01v8_lvt, whose C-V knee lies about 0.25 V lower, and the gate
       buses sit at about 0.14 VDD, which brings the knee back to the window centre and lifts the
       gate's negative peak by the same amount. The coupling (0.75 pF) then cuts the swing to about
       0.6 of the tank's, and the varactors grew by about 1.1 times instead of five. The trials,
       the five-times route among them, are in ``doc/notes/varactor-gate-swing.md``.
     - The osc bench's device stress (see D3) and Kvco per code at every corner on the extraction
       (row kvco_flatness). The CI run of commit d67c0a0 gave a Kvco of -100, -91 and -102 MHz/V with a spread of 5.7,
       6.4 and 7.9 % at tt, ss and ff.
   * - P5
     - serious
     - Icp times R2 rose 29 % at ss, which with the stacked spreads leaves 54.5 degrees and 1.6 ps.
     - Derive Icp from a voltage over res_high_po so that Icp times R2 stays within 10 %.
     - The pump bench prints Icp times R2 against tt at every corner, held by the project's row
       pump_icp_r2. The model bench takes the measured Icp and R2 for its margin and jitter.

Review of the built design
--------------------------

The whole specification was built and met at tt, ss and ff in the CI run of f27a975. This review
read the cells, benches, model, RTL, constraints and CI logs, and ran short single-block decks.
The rows below are the findings that the work on the verification's CPU budget covers; S1, S3, S4,
S6, S7 and S12 belong to the pump, model and regulator work and are listed at the end of the
section with where they stand.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 26 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - S2
     - serious
     - The spur bench ran its oscillator decks one after another at 2.5 to 4.5 minutes each on a
       loaded machine, passed its 10-minute limit at all three corners in a clean-clone run, and
       left reference_spur with no figure.
     - The spur bench runs five decks in turn on the project's one loaded-oscillator rig: the
       static offset, the ripple in lock, the rig's calibration, one tuning deck (the preset code
       and its Kvco) and one pushing deck. Its ``minutes`` is 15.
     - The CI run of 69f4f4e: the spur bench used 3.0, 3.1 and 3.0 CPU minutes at tt, ss and ff
       (5.6 to 7.5 before under ``signoff sim``), reference_spur -102.5, -105.3 and -99.3 dBc
       (``doc/notes/spur-oscillator-rig.md`` gives every figure that moved). CI prints the spur
       bench's CPU at each corner.
   * - S5
     - moderate
     - The ten-cycle transistor run's ``locked`` checked the counts and the sign of the pump's
       charge times a slope fitted on a separate rig, so a break between vctrl and the varactors
       in the top netlist would still read 1.
     - The transistor bench judges the oscillator's own response against an idle and a replay
       run of the same oscillator on the loaded rig (T1, T2 below), and the pump's charge in each
       cycle against a short deck (U1). The drafted prediction from the filter's state equations
       and a fitted slope is gone.
     - Transistor bench, rows lock_transistor_typical and lock_transistor_every_corner, and the
       fault ``varactors_on_cal_level`` (rows T1, T2 and U1 below).
   * - S8
     - serious
     - With rst_n released inside one edge's recovery window the sequencer left reset an edge
       before its timer, and the search started 10 ns after pd fell instead of 1 us.
     - A two-flop reset synchroniser on clk_ref resets every reference-domain flop and the fdiv
       domain's synchroniser. The SDC false-paths rst_n, and recovery and removal are timed from
       the synchroniser's flop.
     - ``benches/reset_tb.sv`` releases rst_n at eight phases against clk_ref (5 ns, 1 ns, 10 ps
       and 3 ps before an edge, on it, and 3 ps, 0.5 ns and 4 ns after). The wait is 100 cycles
       every time and pd falls 20 to 30 ns after the release, which the RTL without the
       synchroniser fails at all eight phases. A zero-delay simulation cannot put a flop inside
       its recovery window, so that part is the flow's: removal from ``reference_reset`` is the
       fast corner's worst hold path, with 0.09 ns of slack (flow bench).
   * - S9
     - moderate
     - Rounded count targets let the neighbour check pick a code 11.5 to 11.9 MHz from the request
       in fractional mode.
     - The search compares counts with the whole ratio in units of 2^-17.
     - Logic bench case ``s9_fraction_targets`` (100 requests at NFRAC mod 2048 = 1023 and 1024)
       prints the worst error: 8.74 MHz on the plant of ``tests/cases/measured_tt.json`` and
       9.15 MHz on that of ``tests/cases/model_measured.json``, against 8.50 and 9.95 MHz with
       rounded targets. Neither plant reproduces the review's 11.9 MHz.
   * - S10
     - moderate
     - The plant applied the hold level and settled cal_count at once, so a one-cycle start-up
       wait, the skew of S8 or a short READ_DELAY all passed.
     - The plant starts vctrl from 0 V, released 0.51 us after pd falls at the hold amplifier's
       3.1 V/us slew (fitted to a transistor deck of the bias, pump and filter at tt), and settles
       cal_count one reference cycle after its last edge.
     - Fault ``startup_wait_one_cycle`` (the sequencer's wait cut to one cycle) turns logic_bench:
       six cases fail, among them ``r1_p2_search_error`` (63 MHz off) and ``r10_reset_release``.
   * - S11
     - serious
     - CI took 4991 s on 8 cores and 29,654 s of CPU. The model bench ran its 448-point sweep in
       eight processes inside ``signoff -j 8``, and the loop bench took 48 minutes a corner.
     - No bench starts processes side by side. The oscillator is measured by band and LSB weight
       (59 points) and every code derived from the tank equation. The loop bench drops its
       alignment run and runs its decks in turn. The start-up gain has a bench of its own, and
       each fault aims at a short bench. The two configurations share the cores in CI (one for
       the drawn oscillator, the rest for the synthesizer).
     - CI prints every bench's CPU at each corner (from the bench's ``cpu_minutes`` line or its
       ngspice run's own CPU line), each fault's CPU and the signoff phase's total. The CI run of
       69f4f4e took 5713 s on 8 cores, and its signoff phase 373.8 CPU minutes (494 for f27a975)
       against 215, with the loop bench at 46.2, 42.7 and 49.6 CPU minutes a corner. The model
       bench checks its derivation on six codes measured directly (0.56, 0.73 and 0.74 MHz and
       1.0, 0.51 and 0.76 % of Kvco at tt, ss and ff, against 2 MHz and 3 %). Every bench still
       over its target, and the 30-minute aim, are in ``signoff/pending``.
   * - S13
     - moderate
     - An integrating measurement past the end of a run returned 0 with no error and pinned an
       offset level at 20 ps. The duty-cycle bench drove the buffer from an ideal sine and an
       ideal 50 uA source.
     - Every deck compares the last time point of each run with the end of the last window it
       reads and quits with an error if the run ends first. ``finish_deck`` resolves every window
       of a command bench's deck against the analysis before it. The buffer is driven from a
       model of the tank (coil, 2.77 pF a side, 0.59 V peak differential) and biased by the bias
       cell.
     - ``tests/cases/window_past_end.sp`` must fail and ``window_inside.sp`` must pass, in the
       deck and through ``finish_deck`` (``tests/test_corner.py``). duty_cycle with ten samples:
       49.26-50.15, 49.28-50.44 and 47.58-48.20 % at tt, ss and ff (CI run of 69f4f4e).
   * - S14
     - moderate
     - With resistance extracted too, the drawn core's start-up gain is 2.77 at ss and 125 C
       against 3, and the pending list did not say so.
     - Listed; the regulator's work re-measures it on the regulator's output in dropout.
     - ``startup_gain_extracted_r`` in ``signoff/pending``.

The other findings of this review are open and listed in ``signoff/pending`` or in the work that
follows: S1 (the pump's measured charge in the model, under ``jitter_fractional_grid``), S3 and S6
(the pump's flicker weighting and its bias mirrors' noise), S4 (the margin at the lock points that
calibration, search error, spread and temperature allow), S7 (``osc_device_stress``, 2.06 V at ff)
and S12 (``temperature_hold``, -61.3 mV at ss, and about -752 mV at ff now that both sides of the
search error are judged).

Review of the CPU landing and of the fourth revision
-----------------------------------------------------

The landing of 69f4f4e was rerun as CI runs it and its benches and logic were read again (T1 to
T11), and the fourth revision of the plan was reviewed with short calculations (U1 to U6). The
rows below are the findings that the split of the loop bench and the work on the other benches'
CPU cover. The other findings (T3,
T5 to T9, U3 and U6) are listed under ``DESIGN REVIEW FINDINGS STILL OPEN`` in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 26 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - T1
     - serious
     - ``locked`` checked the counts and the sign of the pump's charge times a fitted slope. With
       vctrl open at the varactors it stayed 1 unless the open node ran the tank over about
       20 MHz fast, and at ff the oscillator's own drift outweighed the loop's correction.
     - The transistor bench judges the oscillator's own response: the same oscillator alone on
       the loaded rig runs idle and with the top's recorded pump current replayed into the filter,
       and ``locked`` requires r = (f_top - f_idle) / (f_replay - f_idle) within 0.75 to 1.33.
     - New fault ``varactors_on_cal_level`` (the oscillator's vctrl pin on the pump's calibration
       level) aimed at lock_transistor_typical. In the CI run of db1a25e it reads locked = 0 at tt: the
       tank ran 3.47 MHz slower than the idle rig where the replay ran 1.29 MHz faster (ratio -2.70,
       sign -1); in the CI run of 9b0f40a, with the 240 ns start state, ratio -2.699 and sign -1
       again. ``tests/faults/vctrl_open_at_varactors.patch`` run once the same way: ratio 0.25,
       locked = 0, with the counts, the sign and every cycle's charge right.
   * - T2
     - serious
     - The drafted response check compared the change with a prediction while the oscillator
       drifted about 2 MHz from its start state (-0.17 on the drawn top, 0.65 with vctrl open),
       and the run sat 0.2 to 0.26 V above the window's centre at a code chosen for N = 30.25.
     - The idle and replay runs cancel the start drift and the start pull. The top and both rig
       runs start from a state calibrated on the rig at the preset code and the lock voltage, share
       one time step (25 a tank cycle), and run at the code nearest 3.000 GHz for N = 30.
     - Transistor bench at every corner prints r, the idle drift and the replay's response.
       CI run of db1a25e (extracted oscillator): locked = 1 at tt, ss and ff with ratios 0.884,
       0.916 and 0.881, start offsets 0.07, 0.03 and 0.61 MHz taken out, idle drift 0.029, 0.114
       and 0.015 of the replay's response, worst charge cycle 0.31, 0.46 and 0.18 of the allowed.
       CI run of 9b0f40a, start state calibrated for 240 ns: locked = 1 at every corner, ratios
       0.883, 0.918 and 0.921, idle drift 0.020, 0.080 and 0.022, worst charge cycle 0.311, 0.455
       and 0.181 of the allowed (``doc/notes/transistor-start-state.md``). At 50 steps a tank cycle the ratio at tt moved from 0.96 to 1.38
       with the first start state, which the start offset now taken out brings to 1.24
       (``doc/notes/transistor-time-step.md``).
   * - T4
     - moderate
     - The buffer bench drove the buffer at 0.59 V peak differential, where the CI run's
       oscillator swings 1.43 V (ss, code 63) to 2.06 V (ff, code 0), and read clk_out alone. At
       the real swing the review read the nominal ff duty at 46.64 % against 47.98 %.
     - The tank model is driven at the swing that the osc bench measured on the extracted
       oscillator at each corner at codes 0 and 63 (1.897 and 1.721 V at tt, 1.724 and 1.433 V at
       ss, 2.060 and 1.942 V at ff, CI run of 9b0f40a), one after the other in one run. The duty of
       clk_out and clk_outb is read over four cycles at each swing, and duty_pct is the farthest of
       the four from 50 %. A corner the deck does not know, a missed swing or a short window fails
       the run.
     - Buffer bench (schematic bias, buffer and serializer), CI run of 71eef54: 49.20-50.21, 49.56-50.99 and 46.62-47.24 % at tt, ss and
       ff, least margin 1.62 points (ff sample 2, clk_outb at code 0). The review's 46.64 % was read
       before the duty settled; it drifts for about 12 ns at the real swing
       (``doc/notes/buffer-tank-swing.md``). With clk_outb's output PMOS shrunk from 16 to 4 um (a
       scratch copy run once at tt) clk_outb read 37.04 % and duty_pct 37.04 %, where the old
       deck, reading clk_out alone, passes. Known clocks in both orders of the worse output
       (``tests/test_buffer_windows.py``).
   * - T10
     - serious
     - The clean-clone rerun of b531dcb took 9320 s, past CI's 120 minutes. The loop bench took
       66 to 77 CPU minutes a corner and started 14 minutes into the phase behind 66 short runs,
       and the model-row fault reran the model bench three times in turn.
     - The lock orders its rows longest first. The loop is two benches (transistor, settling),
       KLU runs on every deck of the whole top, the settling run stops once settled, and the pump
       fault is aimed at the short bandwidth bench.
     - CI prints each bench's CPU at each corner, each fault's CPU, the specification phase's and
       the fault phase's wall time and the signoff phase's total. The CI run of db1a25e took 3047 s
       (5713 s for 69f4f4e): the specification rows 2130 s, with the transistor bench first at
       20.9, 18.2 and 25.2 CPU minutes a corner, and the faults 856 s and 28.5 CPU minutes, the
       pump-mirror fault on the bandwidth bench at 1.6 to 1.9 a corner (caught at 1009, 897 and
       1129 kHz). The signoff phase used 275.2 CPU minutes against the plan's 250, and every bench
       over its share is in ``signoff/pending``. The CI run of 9b0f40a took 3891 s on a slower
       machine: 348.3 CPU minutes, the transistor bench 25.7, 22.1 and 29.3 a corner, the
       settling bench, unchanged, 11.5, 7.6 and 14.4 for the same figures. Where the transistor
       bench's CPU goes, from
       ngspice's own counts, and six attempts to cut it, of which one was kept, are in
       ``doc/notes/transistor-bench-cpu.md``.
   * - T11
     - moderate
     - ``settle_us`` measured the entry into the 1 ns lock window, which the 286 ps start error is
       already inside, so it read 0.002 us at tt, and the run always took 12 us.
     - Settled means the loop's error (the modulator's quantization taken off each divided edge,
       averaged over 8 cycles) stays within 20 ps of its mean over the last 2 us, with the lock
       flag's 256 cycles and the drift check met. ngspice runs in pipe mode, pauses every 0.5 us
       from 4.5 us and stops once settled, at most at 10 us.
     - Settling bench, CI run of db1a25e: settled at tt, ss and ff, settling times 3.16, 0.45
       and 3.64 us, runs of 6.5, 4.5 and 7.0 us, model_agreement 11.96, 6.52 and 15.14 %. With
       the pump's UP and DN inputs swapped the run read settled = 0 (mean error 298 ps). Unit
       tests on synthetic records in ``tests/test_settling.py``.
   * - U1
     - serious
     - With the UP pair swapped at the pump UP sinks for about 9.4 ns of every 10 ns, yet the
       counts, the sign and the response ratio (the same current replayed) all read right.
     - ``locked`` also holds each reference cycle's charge in the top within 30 % (or 3 fC) of what
       a short PFD and pump deck of the same bench gives at that cycle's measured error.
     - ``tests/faults/pump_up_pair_swap.patch`` run once at tt: counts 30 in every cycle, sign +1 and response ratio 0.99
       (the replay carries the same current), but every cycle sank -859 to -914 fC against the
       table's -33 fC at 299 ps, the error ran from +299 to -302 ps, and locked read 0 through the
       charge check alone (``signoff sim`` at tt, 25 steps a tank cycle, with the 60 ns start state
       of the bench's first version; ``doc/notes/transistor-lock-judgement.md``). Unit tests on a
       recorded current: the clean record passes, one cycle scaled 25 times and one cycle with DN
       removed fail (``tests/test_transistor.py``).
   * - U2
     - serious
     - The row's crossover is the loop's own, from the pump's slope near lock, which is 1.3 to 1.4
       times its DC current, so the review put tt near 680 kHz and ff at 710 to 755 kHz.
     - The bandwidth bench measures the PFD and pump's charge against errors of -20 to +20 ps,
       the filter, and the Kvco at the lock point of the code nearest 3.00 GHz, and gives the
       crossover and phase margin of the exact third-order loop, with the DC-current crossover
       beside it. The pump-mirror fault aims at loop_bandwidth.
     - Bandwidth bench, CI run of db1a25e: 581.5, 517.3 and 633.4 kHz at tt, ss and ff (DC
       current 467.6, 431.0 and 504.4 kHz), margin 65.7, 64.9 and 66.2 degrees, the slope 1.26,
       1.22 and 1.28 times the DC current. The pump-mirror fault at tt read 1009 kHz under
       ``signoff sim``. A known
       Z(s) and gain check the crossover in ``tests/test_bandwidth.py``.
   * - U4
     - serious
     - The per-bench targets summed to 172 CPU minutes, the faults cost 55 to 70, and the
       realistic total was about 266 to 296 against 215.
     - One table that sums to about 250. The offset deck holds one phase a run from an operating
       point with the PFD's latches held, steps by truncation error and brackets every level's
       zero (the span doubles up to 1.28 ns, and past that the run fails); the pump bench runs one
       rig; the prescaler bench alters its sources in place instead of resetting; the lock-window
       sweep runs coarse then fine; the osc bench's loaded rig runs on KLU; the model's kick deck
       carries the pushing points.
     - CI prints each bench's CPU at each corner, each fault's, and the phases' wall time and
       total. CI run of c97db68, on a host about twice as fast as that of 71eef54: 1726 s, the
       signoff phase 129.9 CPU minutes (293.2 for 71eef54), the specification's benches 108.3 and
       the faults 16.2. The transistor bench at ff and the prescaler and divider benches stay over
       their shares, each with its figures in ``signoff/pending``. Tests on a toy pump
       with known zeros, a zero past the first span and past the widest, and a run short of its
       window (``tests/test_offset_bench.py``); the lock-window sweep on an ideal window cell in
       both orders of unequal thresholds (``tests/test_lock_window_bench.py``).
   * - U5
     - serious
     - .ci/run gave the synthesizer's configuration ``cores - 1`` jobs, one on a 2-core machine.
     - On 4 cores or fewer the synthesizer's configuration takes every core and the oscillator's
       runs after it. The README states that CI needs 8 cores.
     - A clean clone of 8dbf42b run by ``.ci/run`` under ``taskset -c 6,7``: ``nproc`` read 2,
       the 4-cores-or-fewer branch ran, and CI exited 0 in 8689 s with the same verdicts (the
       oscillator's configuration SIGNOFF PASS, the synthesizer's SIGNOFF OPEN with every failing
       row on the pending list, 9 of 9 faults caught). The signoff phase took 8616 s and 276.0 CPU
       minutes: the synthesizer's specification rows 6967 s, its faults 1132 s, the oscillator's
       configuration 529 s after them. 145 minutes is over CI's 120, as the README states.

Findings of the later runs
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 26 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - K1
     - serious
     - With the kit cells extracted the main counter missed a po period at ss, so fdiv never rose.
     - One gate per D input, TSPC load and mc registers.
     - divider_band_counts at the corners and at ss -40 C: 10 before, 0 after.
   * - K2
     - serious
     - fdiv from the counter's flop, as on the top: static_phase 82.0 ps at ss.
     - Skewed lvt input inverters in the PFD.
     - The offset bench drives fdiv from that flop at four held levels: 81.96 ps before, 37.87 ps
       after, at ss.
   * - K3
     - moderate
     - nfet_01v8_lvt in the counters' TSPC registers and the PFD's input inverters.
     - Standard-threshold counter registers; the PFD's stage is pending.
     - Row lvt_nfet_placement: 10 before, 2 after.
