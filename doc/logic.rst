Control logic
=============

The logic runs on the 100 MHz reference, apart from the modulator, which runs on fdiv. Only the
modulator (``rtl/mash11.sv``) is written so far. The rules below bind the rest when it is written.

Modulator
---------

A MASH 1-1 with a 17-bit first accumulator fed with {NFRAC, 1} and a 17-bit second accumulator. Its
output c is in -1 to +2, and the divider gets N = NINT + c as P = N / 4 and S = N mod 4, which it
loads at the start of its next count. The mean fraction is (2 NFRAC + 1) / 2^17, which gives
1.53 kHz steps and a fixed 0.76 kHz offset.

Band search
-----------

- The search is a 6-step successive approximation with vctrl held at the window centre, followed
  by a comparison with both neighbours. Each step opens ``cal_gate`` for 64 reference cycles.
- S is forced to 0 from before the first window opens until the last window closes, so the
  prescaler divides by 4 and one count is 6.25 MHz. With S left at the request's value the
  prescaler swallows (N = 30 as P = 7, S = 2 gives 7 edges per 30 oscillator cycles) and the
  search settles near 3.21 GHz.
- The logic bench's model of the count depends on P and S, and one window is checked on the
  transistor divider.

Lock detector
-------------

- Lock is declared after 32 consecutive reference cycles with the fdiv edge within 1 ns of the
  reference edge.
- The window is measured by a lock-window cell beside the PFD, which compares the width of the
  UP and DOWN pulses with a delay. Its output reaches the logic through a synchronizer. A flop
  that samples fdiv on clk_ref cannot measure the window, since the edges coincide in lock.
- Loss of lock is declared when the fdiv edge stays outside the window for a set number of
  reference cycles. A prescaler count is not used, because in fractional mode it moves with the
  modulator's pattern in perfect lock (448 to about 454 counts over 64 cycles at N = 30.5). The
  rule is tested at N = 30.5 for at least 2 ms.

Sequencer
---------

- At reset exit pd is released with hold at the window centre, and the 100-cycle wait is timed
  from there.
- After each search the sequencer waits for lock with a timeout. A timeout counts as a failed
  attempt and restarts the search, up to three attempts before FAILED, which only a CTRL write
  leaves.
- With automatic recalibration set, a loss of lock restarts the search. The attempt count clears
  once lock has held for a set time, so that separate recoveries do not use up the attempts.
- At code 0 or 63 one more window is counted with hold at the window edge that gives the
  extreme frequency. Only a count still on the wrong side sets calibration failed and out of reach.
