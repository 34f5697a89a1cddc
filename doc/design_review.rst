Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the
plan, and a second review of the plan added five cases (C1 to C5). Each finding below is either
covered by a test or run that is named, or stands open with the step that will cover it. Every
open finding also has a row in ``signoff/pending``.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 10 30 25 30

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
     - Open. The counter is built and ``benches/divider.sp`` reads one window on transistors (run
       by hand, about 42 minutes, so not in CI). The search itself is in the control logic, which
       is not written. Its logic bench cases (targets 0.5, 1, 5 and 7 codes from a trial threshold
       at several start phases) come with it.
   * - R2
     - serious
     - The first filter gave 59.7 degrees at tt and 50 degrees at ss with the spreads stacked, and
       left the varactors' 1 pF out of C3.
     - Zero at fc/6, poles at 6 fc and 30 fc with the varactor load in C3: C1 5.7 pF, R2 9.6 kohm,
       C2 200 pF, R3 11 kohm, C3 0.2 pF.
     - ``xschem/loop_filter.sch`` carries these values, and ``benches/filter.sp`` prints the AC
       response from pump current to vctrl at tt (CI runs it). The model's margin at every corner
       and code waits for the model.
   * - R3
     - serious
     - A 0.45 to 1.35 V window left 0.36 V of compliance for the PMOS stack at 1.71 V, and a code
       chosen cold could leave the window when hot.
     - Window 0.40 V to VDD - 0.40 V centred at VDD/2, pump match within 5 % across it at every
       corner.
     - ``benches/pump.sp`` prints the up/down match at the window's centre and both edges at tt
       (CI runs it), and was run by hand at ss and ff (worst 0.88 % at ss, schematic). The
       cross-temperature run of the chosen code is open.
   * - R4
     - serious
     - A request out of reach with automatic recalibration set looped forever, and reach was
       judged at the window centre.
     - A terminal FAILED state left only by a CTRL write, at most three recalibrations after a held
       lock, and one more count at code 0 or 63 with hold at the window edge.
     - Open, with the control logic. The pump's hold at both window edges, which the extra count
       needs, is built and printed by ``benches/pump.sp``.
   * - R5
     - serious
     - The CPU budget came to 250 to 290 core-minutes, over the limit on a 2-core machine.
     - The loop bench measures only its preset code, sweeps run as one job a corner, the settling
       run's oscillator is a phase accumulator that steps on 100 MHz edges, and faults aim at short
       benches.
     - ``.ci/run`` prints its own wall time, each check's time from signoff's report, and each
       bench run's time from its run folder (``benches/bench_times.py``). The timed
       run with ``-j 2`` is not made yet.
   * - R6
     - minor
     - The MASH line of the jitter budget was low, and pump mismatch folds the MASH error into a
       noise floor.
     - Jitter budget rebuilt by corner; keep Icp times R2 from rising at ss and use no bleed
       current.
     - Open, with the model's jitter by source.
   * - R7
     - minor
     - The prescaler was rated from 2.5 GHz, but the lowest codes reach about 2.3 GHz at ss after
       extraction.
     - Rate the prescaler over the oscillator's whole range with 20 % margin at the top.
     - ``benches/prescaler.sp`` checks both moduli from 2.3 GHz to 4.1 GHz at tt (CI runs it).
       Run by hand at ss and ff it divided correctly over the same range (schematic).
   * - R8
     - minor
     - The sequencer held pd through the wait and the search, so every count was 0.
     - Release pd at reset exit with hold at the window centre.
     - Open, with the control logic's start-up case.
   * - R9
     - minor
     - A 16-bit accumulator with its LSB forced to 1 has only odd numerators, so steps were
       3.05 kHz and N = 30.000 became 30 + 1/65536.
     - First accumulator 17 bits wide with input {NFRAC, 1}.
     - ``benches/mash11_tb.sv`` compares the modulator's long-run mean with NFRAC, and checks that
       NFRAC = 1 and 2 differ (``make mash``, run by the tests).

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 10 30 25 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - C1
     - serious
     - The band search expects four oscillator cycles a count, but with P and S left at the
       request's NINT the prescaler swallows (N = 30 gives 7 edges per 30 cycles), so a 64-cycle
       window counts 448 where 480 is expected and the search settles near 3.21 GHz.
     - S is forced to 0 from before the first search window until the last one closes, and the
       logic bench's count model depends on P and S.
     - Open, with the control logic. The rule is in the logic's description
       (``doc/logic.rst``). The transistor run of the loop bench prints the prescaler edges in
       each divided cycle, 7 for N = 30 as P = 7 and S = 2, which is the case's premise.
   * - C2
     - serious
     - In a locked fractional loop the prescaler count over 64 cycles moves with the MASH pattern
       (448 to about 454 at N = 30.5), so a count-drift loss-of-lock rule trips in perfect lock.
     - Loss of lock is declared when the fdiv edge stays outside the phase window for a set number
       of reference cycles, tested at N = 30.5 for at least 2 ms.
     - Open, with the lock detector. The rule is in ``doc/logic.rst``. A scratch Python model of the modulator's
       output over 40,000 cycles at NFRAC = 0x8000 gave window counts from 448 to 480, so the case
       holds for the plan.
   * - C3
     - serious
     - The logic sees only clk_ref and fdiv, so it cannot tell a 0.3 ns edge difference from 3 ns.
     - A lock-window cell beside the PFD compares the UP/DOWN pulse width with a delay, and its
       result reaches the logic through a synchronizer.
     - Open. The cell is not designed; the rule is in ``doc/logic.rst``.
   * - C4
     - serious
     - The oscillator's rows could be judged on the schematic while the extracted layout is 8 %
       lower.
     - CI extracts the drawn oscillator and passes that netlist to the osc, spur, model and loop
       benches, which fail if it is missing or older than the layout.
     - Open, with the layout. The oscillator rows stand pending until then.
   * - C5
     - serious
     - Automatic recalibration never retried after a search that did not relock, and three
       recoveries days apart used up the retries.
     - A lock timeout after each search counts as a failed attempt, up to three before FAILED, and
       the count clears once lock has held for a set time.
     - Open, with the sequencer. The rule is in ``doc/logic.rst``.
