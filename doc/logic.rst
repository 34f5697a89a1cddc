Control logic
=============

The control logic (``rtl/synth_ctrl.sv``) starts the synthesizer, chooses the bank code, closes the
loop and watches the lock. Everything runs on the 100 MHz reference (``clk_ref``) except the
modulator, which runs on ``fdiv``. The design is synthesisable SystemVerilog with an asynchronous
active-low reset, and every file is lint clean under ``verilator --lint-only -Wall``.

========================  ===========================================================
Module                    Function
========================  ===========================================================
``synth_ctrl``            Top: wiring, count targets, S forcing, hold and band muxes
``registers``             APB register block
``sequencer``             Start-up, calibration, retries and the FAILED state
``band_search``           Successive approximation, neighbour check and reach check
``lock_detector``         Lock and loss of lock from the synchronised window flag
``synchronizer``          Two-flop synchroniser (also used as the fdiv reset synchroniser)
``mash11``                MASH 1-1 modulator on fdiv
========================  ===========================================================

Ports
-----

=====================================================================  =========  ===========================================================
Port                                                                   Direction  Meaning
=====================================================================  =========  ===========================================================
``clk_ref``, ``rst_n``                                                 in         Reference clock, asynchronous active-low reset
``fdiv``                                                               in         Divided clock, clocks the modulator
``in_window``                                                          in         Lock-window flag, synchronised inside
``psel``, ``penable``, ``pwrite``, ``paddr[3:0]``, ``pwdata[15:0]``    in         APB bus in the ``clk_ref`` domain
``prdata[15:0]``, ``pready``                                           out        APB read data (``pready`` is always high)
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

A write is refused, sets write refused and changes nothing else when it would leave a ratio that
the divider cannot take, or when it cannot be stored:

- NINT outside 28 to 32 in integer mode, or other than 29 or 30 in fractional mode, so that the
  modulator's swing of -1 to +2 stays within 28 to 32.
- A CTRL write whose fractional enable bit does not suit the present NINT.
- BAND above 63, a write to BAND_RESULT or CAL_WINDOW, and a write to addresses 7 to 15.

Writing 1 to STATUS bits 1 or 6 clears them. NINT and NFRAC reach the modulator without a
synchroniser, so they should be written while the loop is open (enable low, or during the start-up
wait). A write while locked can give the divider one mixed ratio.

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
reset and falls at the first clock edge after it, with hold already at 1. A CTRL write with start set
restarts from WAIT in any state and clears the attempt count.

A failed attempt returns to WAIT and so to a new search. The third failed attempt enters FAILED and
sets retries exhausted. The attempt count clears once lock has held for 10,000 cycles, so that
separate recoveries do not use up the attempts. Without automatic recalibration a loss of lock only
sets the sticky flag, and the loop stays closed.

Band search
-----------

Code 0 is the highest frequency and code 63 the lowest, so a count above the target sets the trial
bit.

- Vctrl is held at the calibration level (hold 1) and S is forced to 0 from the start-up wait until
  the last window closes, so the prescaler divides by 4 and one count in a 64-cycle window is 6.25 MHz.
- Six successive-approximation steps, from trial code 32, each with a 64-cycle window compared with
  16 NINT + NFRAC/4096 (rounded), that is 480 at N = 30.
- Two 128-cycle windows then count the result and its neighbour on the side of the request, and the
  code nearer the target 32 NINT + NFRAC/2048 is kept.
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
The fdiv domain leaves reset through a two-flop reset synchroniser, and the modulator runs
fractional only while the loop is closed and fractional enable is set (synchronised to fdiv).

Verification
------------

``benches/logic_bench.py`` builds ``synth_ctrl`` in Icarus under cocotb and closes each loop around
the plant model (``dropinsynth/plant.py``): oscillator per code and vctrl from a table, hold levels,
the prescaler count for the loaded P and S, the PFD and pump into the exact third-order filter with
the varactor load per code, and the lock window. The plant is stepped once per reference cycle and
places the fdiv edges in the harness. The default parameters (``tests/cases/measured_tt.json``) are
typed from the first cut's tt figures, not measured. The whole bench costs about a minute of one
core.

======================  ================================================================  ============
Case                    Check                                                             Result
======================  ================================================================  ============
r1_p2_search_error      Requests 0.5, 1, 5 and 7 codes from trial thresholds 32 and 40,   pass, worst
                        and 0.4 and 0.6 of a code past 36, at 8 fdiv start phases each:   8.4 MHz
                        code within 10.6 MHz of the request at the centre
c1_s_forced_zero        S is 0 at the divider through every window                        pass
r8_start_up             ``pd`` falls at reset exit with hold 1; first count nonzero       pass, 490
p1_integer_start_ups    Start phases -5 to +5 ns, frequency errors to 10 MHz: no loss     pass
c2_fractional_hold      N = 30.5 locked for 2 ms without a loss; a real loss flagged      pass, 8
                        within 8 cycles of the synchronised flag                          cycles
c5_attempts             Three failed attempts end in FAILED; four recoveries separated    pass
                        by held lock do not; three quick losses do
r4_reach                8 MHz inside and outside the reach at both ends, with automatic   pass
                        recalibration; a loss after a held lock restarts the search
out_of_reach            Request beyond the bank; only a CTRL write leaves FAILED          pass
register_writes         Refused writes flagged and without effect; manual band            pass
lock_time               One start-up from reset at N = 30.25                              pass, 10.87 us
r9_modulator_mean       ``benches/mash11_tb.sv``: long-run mean against NFRAC             pass
======================  ================================================================  ============

The figures are from the RTL with the plant at tt. With the lock declared after 32 cycles instead of
256, 5 of the 25 start-ups of p1_integer_start_ups lose lock during settling, as the design review
found. The MASH excursion of the phase error at N = 30.5 is 0.37 ns. ``benches/reset_tb.sv`` counts
the outputs that are unknown in reset, with no clock edge, and after it (none), and prints the
ratio in reset (30). ``--lock-time FILE.json``
runs the lock_time case alone with the given plant parameters and prints ``lock_us``.
The planted fault ``tests/faults/search_swallow.patch`` leaves S at the request during the search.
The search then settles about 225 MHz off, and six cases fail.
