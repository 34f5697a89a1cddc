# Settling run: stopping once settled

The settling run used to run 12 µs at every corner, and its `settle_us` gave the entry into the
lock detector's 1 ns window. The 286 ps start error already lies inside that window, so the figure
read 0.002 µs at tt and proved no settling at all. On a loaded machine the old bench also ran past
its 30 minutes at tt and gave no figure (`signoff sim`, tt, schematic).

The run now pauses every 0.5 µs from 4.5 µs and the bench judges the record so far. It stops once
the run has settled, and at 10 µs otherwise. ngspice runs in pipe mode (`ngspice -p`): the bench
sends `tran` with a `stop when time > ...` breakpoint, writes the record at each pause with
`wrdata`, and sends `resume`. Every batch of commands ends with an `echo` of a marker, which the
bench waits for. A dead ngspice (end of its output before the marker), an error line or a missing
file fails the bench. We saw this once when the ngspice of a tt run was stopped at 6 µs: the
bench exited 1 and the three rows had no value.

## Settled

The run has settled when all of these hold:

- Every error from some divided edge on lies within 20 ps of the final mean, and that edge comes
  no later than the start of the last 2 µs span. The final mean is the mean over the last 2 µs.
- The lock-window cell's flag has been high for 256 consecutive reference cycles.
- The mean error moved by less than 20 ps between the last two 2 µs spans.
- The last 256 errors lie within the 1 ns lock window.

`settle_us` is the time of that divided edge, counted from the first divided edge. The band is
checked on the loop's own error. Each divided edge carries the modulator's quantization, which is
up to about one oscillator period (330 ps) either way, so the bench takes off each edge the phase
that the moduli put on it, (m_k − 30.25) oscillator periods summed over the cycles before it. What
is left is averaged over 8 divided cycles. The printed `phase_error_ps` and `drift_ps` are still
those of the raw errors.

## First version: quantization averaged only

The first version averaged the raw errors over 8 divided cycles, the period of a first-order
sequence at a quarter fraction. The MASH 1-1's second stage adds moduli of 29 and 32 at irregular
edges, which left excursions of 25–30 ps in the 8-cycle mean long after the loop had settled. The
tt run went on to 10 µs and printed `settled = 0` with `settle_us = 9.930` (drift 2.25 ps, 1000
window cycles). The same record reads settled at its 6.5 µs check with the quantization taken
off, which the bench now does.

## CPU

The run's steps were timed on 1 µs copies of the deck at tt, by their transient iterations, since
a loaded machine changes the CPU of an iteration by up to 30 % between runs. About three quarters
of the run's time is spent in device loads, at four iterations a step and about 116 steps a reference
cycle, of which a fifth are rejected.

| Change | Iterations, first µs | Largest edge change | Kept |
|---|---|---|---|
| None (default solver, trtol 1 as XSPICE sets it) | 59,643 | | |
| KLU | 59,648 | 0.00 ps | yes |
| KLU and device bypass | 60,090 | 0.83 ps | yes |
| Largest step 5 ns instead of 2 ns | 60,007 | 1.17 ps | no, the same steps |
| reltol 2e-3 | 49,672 | 1.95 ps | no, see below |
| trtol 2 (`set xtrtol=2`) | 50,291 | 4.07 ps | no, the mean moved by 2.6 ps |
| trtol 7 (`set xtrtol=7`) | 35,607 | 46 ps | no, see below |

KLU cut the CPU of the first microsecond from 159 s to 111 s with identical steps. XSPICE lowers
trtol to 1 in any circuit with code models. Back at 7, ngspice took single steps of over 100 ps
across the reference's 50 ps edge, so the reference edge read up to 36 ps late and the PFD saw a
slower edge. A reference from a d_osc and a dac_bridge, like the divided clock, did no better. At
reltol 2e-3 the mean error of a whole tt run moved by 2.4 to 2.9 ps from 4.5 to 6 µs, and the
shift did not shrink, so reltol stays at its default.

## Why the run length differs between corners

The filter starts with every node at the window centre, as the band search leaves it, and the
loop's slowest part is C2 charging through R2 to the lock voltage. The code that the search picks
lands 1.5 MHz low at tt and 3.9 MHz low at ff, so the lock voltage lies 16 mV and 38 mV off the
centre, and the drift check holds the run to 6.5 µs and 7 µs. At ss the code lands within 0.5 mV,
and the run settles at its first check.

## Results

The figures below are from `signoff sim` of the settling bench, schematic, on a machine shared with
other runs. The before column is the old 12 µs deck at tt, rerun in ngspice alone because the old
bench passed its 30 minutes under signoff, and judged with the old bench's code.

| Figure | tt before (12 µs) | tt | ss | ff |
|---|---|---|---|---|
| settled | 1 | 1 | 1 | 1 |
| settle_us | 0.002 (window entry) | 3.160 | 0.450 | 3.640 |
| phase_error_ps | −8.27 | −2.36 | −16.26 | −9.02 |
| drift_ps | 0.64 | 15.33 | 6.35 | 12.93 |
| window_cycles | 1200 | 650 | 450 | 700 |
| run length (µs) | 12 | 6.5 | 4.5 | 7.0 |
| model_error_pct | 11.79 | 11.96 | 6.52 | 15.14 |
| settling run (CPU min) | about 24 | 9.38 | 6.88 | 10.76 |
| cpu_minutes | about 27 | 13.15 | 10.77 | 16.01 |

At tt these figures moved by more than 1 %:

- `phase_error_ps`, `drift_ps` and `window_cycles` are now taken over the spans that end at 6.5 µs
  instead of 12 µs, and the mean error still falls by about 1.5 ps a microsecond there. The old
  deck's record, judged at 6.5 µs, gives −2.23 ps and a drift of 15.47 ps.
- `settle_us` has its new meaning.
- `model_error_pct` rose from 11.79 to 11.96 % with device bypass. KLU alone took the same steps.
  Over the whole 10 µs the errors of the old and the new deck differ by at most 3.0 ps (0.7 ps rms).

The bench misses the 8 CPU-minute target at every corner. The preset search and fit (2.4 to
3.1 CPU-minutes) and the pump's and filter's decks for the model (1.3 to 2.2) are shared code and
take about half of the target alone. The settling run costs about 1.4 CPU-minutes a microsecond on
this machine, and the drift check and the model's 4 µs need at least 4.5 µs.

A broken loop fails as it must: with the pump's UP and DN inputs swapped in the deck at tt, the
record at 5 µs had a mean error of 298 ps, a drift of 81 ps and no cycle in the lock window, and
read `settled = 0`.
