Control logic
=============

The control logic (``rtl/synth_ctrl.sv``) starts the synthesizer, chooses the bank code, closes the
loop and watches the lock. Everything runs on the 100 MHz reference (``clk_ref``) except the
modulator, which runs on ``fdiv``. The design is synthesisable SystemVerilog with an asynchronous
active-low reset, and every file is lint clean under ``verilator --lint-only -Wall``.

========================  ===========================================================
Module                    Function
========================  ===========================================================
``synth_ctrl``            Top: resets, calibrated ratio, S forcing, hold and band muxes
``registers``             APB register block
``sequencer``             Start-up, calibration, retries and the FAILED state
``band_search``           Successive approximation, neighbour check and reach check
``lock_detector``         Lock and loss of lock from the synchronised window flag
``synchronizer``          Two-flop synchroniser, also the reset synchronisers of both domains
``mash11``                MASH 1-1 modulator on fdiv
========================  ===========================================================

Ports
-----

=====================================================================  =========  ===========================================================
Port                                                                   Direction  Meaning
=====================================================================  =========  ===========================================================
``clk_ref``, ``rst_n``                                                 in         Reference clock, asynchronous active-low reset (synchronised inside)
``fdiv``                                                               in         Divided clock, clocks the modulator
``in_window``                                                          in         Lock-window flag, synchronised inside
``psel``, ``penable``, ``pwrite``, ``paddr[3:0]``, ``pwdata[15:0]``    in         APB bus in the ``clk_ref`` domain
``prdata[15:0]``, ``pready``                                           out        APB read data (``pready`` is always high)
``pslverr``                                                            out        APB error, with the access phase of a refused write
``cal_count[10:0]``                                                    in         Calibration counter, read three cycles after the gate closes
``band[5:0]``                                                          out        Bank code
``div_p[3:0]``, ``div_s[1:0]``                                         out        Divider moduli, N = 4P + S
``hold[1:0]``                                                          out        0 loop closed, 1 centre, 2 low edge, 3 high edge
``cal_gate``                                                           out        Calibration window
``pump_en``, ``pd``                                                    out        Pump enable, bias power-down
``lock``                                                               out        Lock indicator
=====================================================================  =========  ===========================================================

Registers
---------

The registers are 16 bits wide at word addresses 0 to 6. Reads have no side effects, and
``prdata`` is 0 outside a read.

=======  ===============  ======  =========  =====================================================
Address  Register         Access  Reset      Bits
=======  ===============  ======  =========  =====================================================
0x0      CTRL             RW      0x0001     0 enable, 1 start calibration (reads 0), 2 fractional
                                             enable, 3 automatic recalibration, 4 manual band
0x1      NINT             RW      30         5:0 integer part of N
0x2      NFRAC            RW      0          15:0 fraction of N in units of 2^-16
0x3      BAND             RW      32         5:0 code used in manual band mode
0x4      STATUS           R/W1C   0          0 lock, 1 loss of lock (sticky), 2 calibration done,
                                             3 calibration failed, 4 request out of reach, 5 retries
                                             exhausted, 6 write refused (sticky), 10:8 sequencer state
0x5      BAND_RESULT      RO      32         5:0 code chosen by the last search
0x6      CAL_WINDOW       RO      0          10:0 count of the last calibration window
=======  ===============  ======  =========  =====================================================

A refused write answers with ``pslverr`` in its access phase, sets write refused and changes
nothing else. A write is refused when it would leave a ratio that the divider cannot take, when it
would change the ratio of a closed loop, or when it cannot be stored:

- NINT outside 28 to 32 in integer mode, or other than 29 or 30 in fractional mode, so that the
  modulator's swing of -1 to +2 stays within 28 to 32.
- NINT or NFRAC while the loop is closed (LOCK_WAIT and LOCKED), because the search aimed the code
  at the old ratio.
- A CTRL write whose fractional enable bit does not suit the present NINT.
- BAND above 63, a write to BAND_RESULT or CAL_WINDOW, and a write to addresses 7 to 15.

Writing 1 to STATUS bits 1 or 6 clears them. NINT, NFRAC and fractional enable take effect at the
next calibration. ``synth_ctrl`` copies them on every cycle of WAIT, and the search and the
modulator use only the copy, so a write during a search waits for the next one and the modulator's
ratio never changes under a closed loop. Address 7 and CTRL bit 5 are kept free for the spread
registers.

Sequencer
---------

=====  ==========  ======================================================================
Code   State       Outputs and exit
=====  ==========  ======================================================================
0      OFF         ``pd`` high. Left when enable is set.
1      WAIT        ``pd`` low, hold 1, S forced to 0, for 100 cycles. Then SEARCH, or
                   LOCK_WAIT in manual band mode.
2      SEARCH      The band search drives band, hold and ``cal_gate``. Done leads to
                   LOCK_WAIT, out of reach to FAILED.
3      LOCK_WAIT   Hold 0, pump and modulator on, lock detector running. Lock leads to
                   LOCKED. A timeout of 4096 cycles is a failed attempt.
4      LOCKED      ``lock`` follows the detector. A loss with automatic recalibration set
                   is a failed attempt.
5      FAILED      Pump off, hold 1, lock low, band parked. Left only by a CTRL write that
                   sets start or clears enable.
=====  ==========  ======================================================================

Enable resets to 1, so the sequence runs from reset without a register write. ``pd`` is high in
reset and falls at the third ``clk_ref`` edge after ``rst_n`` rises, with hold already at 1. A CTRL write with start set
restarts from WAIT in any state and clears the attempt count.

A failed attempt returns to WAIT and so to a new search. The third failed attempt enters FAILED and
sets retries exhausted. The attempt count clears once lock has held for 10,000 cycles, so that
separate recoveries do not use up the attempts. Without automatic recalibration a loss of lock only
sets the sticky flag, and the loop stays closed.

Reset
-----

``rst_n`` clears every flop at once but reaches only the two flops of the reset synchroniser on
``clk_ref``. Every other flop of the reference domain is reset by the synchroniser's output, so
the whole domain leaves reset on one clock edge, two edges after ``rst_n`` rises. The fdiv domain's
synchroniser is cleared by the reference domain's reset and clocked by ``fdiv``, so the modulator
never leaves reset before the sequencer. The flow cuts ``rst_n`` and times recovery and removal
from the synchroniser's second flop.

Without the synchroniser a release inside one edge's recovery window let the sequencer's state
leave reset an edge before its timer, which lost the timer's load and cut the 1 us start-up wait to
10 ns. The reset test below checks the wait after releases at eight phases against ``clk_ref``.

Band search
-----------

Code 0 is the highest frequency and code 63 the lowest, so a count above the target sets the trial
bit.

- Vctrl is held at the calibration level (hold 1) and S is forced to 0 from the start-up wait until
  the last window closes, so the prescaler divides by 4 and one count in a 64-cycle window is 6.25 MHz.
- Six successive-approximation steps, from trial code 32, each with a 64-cycle window compared with
  16 N, that is 480 at N = 30.
- Two 128-cycle windows then count the result and its neighbour on the side of the request, and the
  code whose count is nearer 32 N is kept.
- The targets keep the whole fraction. A count is scaled to N in units of 2^-17 and compared with
  {NINT, NFRAC, 1}, the modulator's own mean ratio. Targets rounded to a whole count put the
  chosen code up to 11.9 MHz from the request in fractional mode, over the 10.6 MHz that the
  temperature budget allows.
- If the result is code 0 with a count still below the target, or code 63 with a count still above,
  one more 128-cycle window is counted with hold at the window edge that moves it towards the request
  (hold 2, the low edge, at code 0, hold 3 at code 63). Only a count still on the wrong side sets
  calibration failed and out of reach, and the code stays at that end.
- A window is preceded by 4 cycles of settling after a code change (32 after a change of hold level),
  and ``cal_count`` is read after the gate has been closed for three cycles: two for the count to
  settle and one for the registered comparisons, which keep the search within the reference period
  at the flow's slow corner.

A search takes about 690 reference cycles, and about 850 with the reach window.

Lock detector
-------------

``in_window`` passes through a two-flop synchroniser. Lock is declared after 256 consecutive cycles
in the window, longer than the loop's settling tail, and lost after 8 consecutive cycles out of it.
The calibration count is never used for lock, because in fractional mode it moves with the
modulator's pattern in perfect lock.

Modulator
---------

A MASH 1-1 with a 17-bit first accumulator fed with {NFRAC, 1} and a 17-bit second accumulator. Its
output c is in -1 to +2, and the divider gets N = NINT + c as P = N / 4 and S = N mod 4, which it
loads at the start of its next count. The two carries are registered before the ratio adder, so
the sequence comes one fdiv cycle later and the path to P and S starts from flops. The mean
fraction is (2 NFRAC + 1) / 2^17, which gives
1.53 kHz steps and a fixed 0.76 kHz offset. Its registers reset to the constant ratio 30 (P 7, S 2).
The fdiv domain leaves reset through its own reset synchroniser, and the modulator runs
fractional only while the loop is closed and the calibrated fractional enable is set (synchronised
to fdiv).

Verification
------------

``benches/logic_bench.py`` builds ``synth_ctrl`` in Icarus under cocotb and closes each loop around
the plant model (``dropinsynth/plant.py``): oscillator per code and vctrl from a table, hold levels,
the prescaler count for the loaded P and S, the PFD and pump into the exact third-order filter with
the varactor load per code, and the lock window. The plant is stepped once per reference cycle and
places the fdiv edges in the harness. The default parameters (``tests/cases/measured_tt.json``) are
typed from the first cut's tt figures, not measured.

The plant starts vctrl from 0 V. After ``pd`` falls, the bias and the hold amplifier start 0.51 us
later, the held level slews at 3.1 V/us, and 1.36 kOhm of amplifier and transmission gate sits in
series with R2 while the zero capacitor charges. These figures are fitted to a transistor run of
the bias, pump and filter at tt. At the first search window vctrl is therefore 0.81 V, not 0.90 V.
``cal_count`` reaches its final value one reference cycle after the last counted edge, for the
ripple through the counter.

======================  ================================================================  ============
Case                    Check                                                             Result
======================  ================================================================  ============
r1_p2_search_error      Requests 0.5, 1, 5 and 7 codes from trial thresholds 32 and 40,   pass, worst
                        and 0.4 and 0.6 of a code past 36, at 8 fdiv start phases each:   6.9 MHz
                        code within 10.6 MHz of the request at the centre
s9_fraction_targets     Every fractional request with NFRAC mod 2048 at 1023 or 1024      pass, worst
                        between codes 32 and 43 (100 requests), same limit                8.7 MHz
c1_s_forced_zero        S is 0 at the divider through every window                        pass
r8_start_up             ``pd`` falls on the third edge after ``rst_n`` rises with hold 1; pass, 492
                        first window 100 cycles later, first count nonzero
p1_integer_start_ups    Start phases -5 to +5 ns, frequency errors to 10 MHz: no loss     pass
c2_fractional_hold      N = 30.5 locked for 2 ms without a loss; a real loss flagged      pass, 8
                        within 8 cycles of the synchronised flag                          cycles
c5_attempts             Three failed attempts end in FAILED; four recoveries separated    pass
                        by held lock do not; three quick losses do
r4_reach                8 MHz inside and outside the reach at both ends, with automatic   pass
                        recalibration; a loss after a held lock restarts the search
out_of_reach            Request beyond the bank; only a CTRL write leaves FAILED          pass
register_writes         With the loop open, refused writes answer ``pslverr``, are        pass
                        flagged and change nothing; accepted writes do not; manual band
closed_loop_writes      NINT and NFRAC written while locked at N = 30.25 answer           pass
                        ``pslverr`` and leave the ratio and the lock alone
next_calibration_ratio  N = 29.5 written during a search at N = 30 is taken, the loop     pass
                        locks at 30, and at 29.5 after a restart
lock_time               One start-up from reset at N = 30.25                              pass, 10.73 us
r9_modulator_mean       ``benches/mash11_tb.sv``: long-run mean against NFRAC             pass
r10_reset_release       ``benches/reset_tb.sv``: releases at eight phases against         pass, 100
                        ``clk_ref`` (5 ns, 1 ns, 10 ps and 3 ps before an edge, on it,    cycles
                        3 ps, 0.5 ns and 4 ns after); ``pd`` falls 20 to 30 ns after the
                        release and the start-up wait is exactly 100 cycles
======================  ================================================================  ============

The figures are from the RTL with the plant at tt. With the lock declared after 32 cycles instead of
256, 5 of the 25 start-ups of p1_integer_start_ups lose lock during settling, as the design review
found. The MASH excursion of the phase error at N = 30.5 is 0.33 ns. The reset test also counts the
outputs that are unknown in reset, with no clock edge, after it and after every release (none), and
prints the ratio in reset (30). A zero-delay simulation never puts a flop inside its recovery
window, so the test cannot show the original fault by the wait alone. It catches a missing
synchroniser by ``pd`` falling less than two periods after the release, and the flow times the
recovery window itself. ``--lock-time FILE.json`` runs the lock_time case alone with the given plant
parameters and prints ``lock_us``. The bench prints its own CPU time last, about 1.9 minutes of one
core.

The search error of the fractional case was 8.5 MHz with the earlier rounded targets on this plant
and 9.95 MHz on the model bench's measured tt parameters, against 8.7 and 9.1 MHz with the whole
fraction kept. Neither plant reaches the 11.9 MHz of the design review.

Two planted faults are run on a copy of the project:

- ``tests/faults/search_swallow.patch`` leaves S at the request during the search. The search
  settles about 225 MHz off, and ten cases fail.
- ``tests/faults/startup_wait_one_cycle.patch`` cuts the start-up wait to one cycle, so the first
  window opens before the bias has started. The search then ends up to 84 MHz off, and six cases
  fail (r1_p2_search_error, s9_fraction_targets, r8_start_up, r10_reset_release, and the two cases
  whose start-up writes now miss the wait).
