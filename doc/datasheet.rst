dropinsynth datasheet
=====================

dropinsynth is a fractional-N charge-pump clock synthesizer on SKY130. It makes the 2.92 to
3.06 GHz half-rate clock of a 6 Gb/s serial transmitter from a 100 MHz reference, from 1.8 V plus
or minus 5 % over -40 to 125 C. The oscillator is an NP-core LC oscillator with no tail source,
tuned by a 6-bit switched-capacitor bank. The three MSBs pick a band through a binary-to-thermometer
decoder and switch a varactor bank that holds Kvco constant across bands, and the three LSBs are a
plain binary bank. The control logic powers the loop up and calibrates the band automatically, by counting the
divided oscillator against the reference. It then detects lock and runs a MASH 1-1 modulator for
the fractional ratio.

Every figure in this datasheet names its run and says whether it comes from the model, the
schematic or the extracted layout. "Extracted oscillator" means that the three drawn oscillator
cells (core, capacitor bank, varactor bank) are simulated from their layout's extraction
(capacitance only) and every other block from its schematic. Jitter and phase noise are estimates
from simulated device noise and sensitivities, because ngspice has no periodic noise analysis. "CI
run of d67c0a0" is ``.ci/run`` on a clean clone of commit d67c0a0, whose corners are tt (1.80 V,
25 C), ss (1.71 V, 125 C, high R and C) and ff (1.89 V, -40 C, low R and C). "CI run of f27a975"
is the same on the final design, with the serializer, the logic's flow and the register stages
that the flow needed. The product's analog blocks did not change between the two runs. The
analog rows they share differ by a few per cent at most (model agreement at tt 6.2 and 6.02 %,
temperature_hold at ss -61.5 and -61.3 mV), because the oscillator's own benches now load the
divider buffer with the prescaler's input capacitance and the output buffer with 25 fF a side.
"CI run of 69f4f4e" is the same on the design with the reset synchroniser, with benches that run
their decks in turn, the buffer driven from a tank model, the spur bench on the loaded-oscillator
rig and a temperature hold that judges both sides of the search error. The spur bench's pushing
is now read over a few cycles after a supply step on that rig (-142 against -182 MHz/V at tt), and
the slow nodes' part of it, about 20 % more after 40 cycles, is left out (design note "Spur bench: Kvco and pushing on the loaded oscillator rig").
"CI run of db1a25e" is the same on the design whose loop bench was split into the transistor,
settling and bandwidth benches. The CI run of 9b0f40a, whose transistor bench calibrates its start
state for 240 ns instead of 200, printed the same values in every row below that names the CI run
of db1a25e.

Since commit 5132fef every bench simulates each kit standard cell from the kit's layout, extracted
(capacitance only), so "schematic" means our schematic around extracted kit cells. "signoff sim
of X" is ``signoff sim signoff/dropinsynth.toml BENCH --corner tt,ss,ff`` run by hand on commit X.
The rows that the kit cells reach were run again that way on the PFD and counters that the
extraction needed (commits be905ae and c3a154f), and the rows that the PFD reaches on its input
stages for the divider's edge (commit c63b23e).

Block diagram
-------------

::

   ref 100 MHz -> PFD -+-> pump -> 3rd-order filter -> vctrl -> oscillator --+--> CML buffer -> CML-to-CMOS -> clk_out -> serializer
                  ^    +-> lock window -> in_window         band[5:0] -----+  |
                  |                                                           v
                 fdiv <---- main counter P, swallow counter S <---- TSPC 4/5 prescaler <---- divider buffer
                                     ^
        logic (rtl/synth_ctrl.sv): sequencer, band search, lock detector, registers, MASH 1-1

The serializer is the transmitter's half-rate 2:1 serializer of CMOS latches and a mux
(``xschem/serializer.sch``), which ``clk_out`` and ``clk_outb`` clock. Each clock phase sees about
24 fF of its gates and wiring. It is part of the IP's verification, as the load the buffer is
designed for, and retimes two 3 Gb/s streams into 6 Gb/s.

The output frequency is N times the reference, with N = 4P + S (P of 7 or 8, S of 0 to 3, through
the 4/5 prescaler). In integer mode N is NINT, from 28 to 32. In fractional mode the modulator adds
-1 to +2 to NINT (29 or 30) on every fdiv cycle, and the mean ratio is NINT + (2 NFRAC + 1) / 2^17.
This gives 1.53 kHz steps with a fixed 0.76 kHz offset. The range 2.92 to 3.06 GHz is a mean ratio
of 29.2 to 30.6.

Pins
----

The analog top is the subcircuit ``dropinsynth`` in ``spice/dropinsynth.spice``. Its buses are
written bit by bit there (``band0`` to ``band5``, and so on).

.. list-table:: Analog top
   :header-rows: 1
   :widths: 22 10 48 20

   * - Pin
     - Direction
     - Meaning
     - Domain
   * - ``vdd``
     - supply
     - 1.8 V for every block except the oscillator
     - vdd
   * - ``vdd_osc``
     - supply
     - 1.8 V for the oscillator (core, bank, band decoder, varactors), from a quiet domain
     - vdd_osc
   * - ``vss``
     - supply
     - Ground
     -
   * - ``ref``
     - in
     - 100 MHz CMOS reference
     - clk_ref
   * - ``clk_out``, ``clk_outb``
     - out
     - CMOS half-rate clock pair to the serializer, 2.92 to 3.06 GHz
     - oscillator
   * - ``fdiv``
     - out
     - Divided clock to the logic, 100 MHz in lock
     - fdiv
   * - ``band[5:0]``
     - in
     - Bank code. Bits 5:3 go to the band decoder, bits 2:0 to the binary bank. Code 0 is the
       highest frequency.
     - clk_ref
   * - ``div_p[3:0]``, ``div_s[1:0]``
     - in
     - Divider moduli, N = 4P + S, loaded at the start of the next count
     - fdiv
   * - ``hold[1:0]``
     - in
     - 0 releases vctrl. 1, 2 and 3 hold it at the calibration level, the low window edge and the
       high window edge.
     - clk_ref
   * - ``cal_gate``
     - in
     - Opens the calibration counter for one window
     - clk_ref
   * - ``cal_count[10:0]``
     - out
     - Prescaler edges counted in the last window, static once the gate has closed
     - prescaler
   * - ``in_window``
     - out
     - High while the last cycle's phase error was inside the lock window, held for the cycle
     - asynchronous
   * - ``pump_en``
     - in
     - Pump enable
     - clk_ref
   * - ``pd``
     - in
     - Power-down of the bias, and so of the pump, its amplifier and the CML buffer
     - clk_ref
   * - ``vctrl``
     - test
     - Control voltage, an analog test port left open in the product
     - analog

The logic top is ``synth_ctrl`` in ``rtl/synth_ctrl.sv``. Its analog-side ports connect one to one
to the pins of the same name above.

.. list-table:: Logic top
   :header-rows: 1
   :widths: 34 10 38 18

   * - Port
     - Direction
     - Meaning
     - Domain
   * - ``clk_ref``
     - in
     - Reference clock, 100 MHz
     - clk_ref
   * - ``rst_n``
     - in
     - Reset, asynchronous, active low. It is released through a two-flop synchroniser on
       ``clk_ref``, and the fdiv domain's reset follows the reference domain's.
     - asynchronous
   * - ``fdiv``
     - in
     - Divided clock, clocks the modulator
     - fdiv
   * - ``in_window``
     - in
     - Lock-window flag, through a two-flop synchroniser inside
     - asynchronous
   * - ``psel``, ``penable``, ``pwrite``, ``paddr[3:0]``, ``pwdata[15:0]``
     - in
     - APB register bus
     - clk_ref
   * - ``prdata[15:0]``, ``pready``
     - out
     - APB read data. ``pready`` is always high and ``prdata`` is 0 outside a read.
     - clk_ref
   * - ``pslverr``
     - out
     - APB error, high in the access phase of a refused write
     - clk_ref
   * - ``cal_count[10:0]``
     - in
     - Calibration count, read three cycles after ``cal_gate`` has closed
     - static when read
   * - ``band[5:0]``, ``hold[1:0]``, ``cal_gate``, ``pump_en``, ``pd``
     - out
     - To the analog top
     - clk_ref
   * - ``div_p[3:0]``, ``div_s[1:0]``
     - out
     - To the analog top, from the modulator
     - fdiv
   * - ``lock``
     - out
     - Lock indicator
     - clk_ref

Registers
---------

The registers are 16 bits wide at word addresses 0x0 to 0x6 on the APB bus, in the ``clk_ref``
domain. Reads have no side effects. Bits not listed read 0. A write is refused when it would leave
a ratio that the divider cannot take, when it would change the ratio of a closed loop, or when it
cannot be stored. A refused write answers with ``pslverr`` in its access phase, sets STATUS bit 6
and changes nothing else. Writes to BAND_RESULT, CAL_WINDOW and the unmapped addresses 0x7 to 0xF
are refused, and the unmapped addresses read 0.

NINT and NFRAC are refused while the loop is closed (states LOCK_WAIT and LOCKED), because the
chosen code was aimed at the old ratio. Written while the loop is open, they and frac_en take
effect at the next calibration: the logic takes the ratio during the start-up wait, and the search
and the modulator keep it until the next one. A new ratio on a locked loop therefore needs a CTRL
write with start, or enable cleared and set again, after the write.

.. list-table:: CTRL
   :header-rows: 1
   :widths: 9 18 6 7 8 52

   * - Address
     - Field
     - Bits
     - Reset
     - Access
     - Meaning
   * - 0x0
     - enable
     - 0
     - 1
     - RW
     - Runs the sequencer. Clearing it returns to OFF with ``pd`` high.
   * -
     - start
     - 1
     - 0
     - W
     - Restarts from the start-up wait in any state and clears the attempt count. Reads 0.
   * -
     - frac_en
     - 2
     - 0
     - RW
     - Fractional mode. The write is refused unless NINT suits the mode asked for. It takes
       effect at the next calibration.
   * -
     - auto_recal
     - 3
     - 0
     - RW
     - A loss of lock restarts the band search
   * -
     - manual_band
     - 4
     - 0
     - RW
     - Uses the BAND register and skips the search

.. list-table:: NINT
   :header-rows: 1
   :widths: 9 18 6 7 8 52

   * - Address
     - Field
     - Bits
     - Reset
     - Access
     - Meaning
   * - 0x1
     - nint
     - 5:0
     - 30
     - RW
     - Integer part of N. The write is refused unless the whole 16-bit value is 28 to 32 in integer
       mode, or 29 or 30 in fractional mode, and while the loop is closed. It takes effect at the
       next calibration.

.. list-table:: NFRAC
   :header-rows: 1
   :widths: 9 18 6 7 8 52

   * - Address
     - Field
     - Bits
     - Reset
     - Access
     - Meaning
   * - 0x2
     - nfrac
     - 15:0
     - 0
     - RW
     - Fraction of N in units of 2^-16. The modulator's mean fraction is (2 NFRAC + 1) / 2^17.
       The write is refused while the loop is closed and takes effect at the next calibration.

.. list-table:: BAND
   :header-rows: 1
   :widths: 9 18 6 7 8 52

   * - Address
     - Field
     - Bits
     - Reset
     - Access
     - Meaning
   * - 0x3
     - band_manual
     - 5:0
     - 32
     - RW
     - Bank code in manual band mode. A write with any of bits 15:6 set is refused.

.. list-table:: STATUS
   :header-rows: 1
   :widths: 9 18 6 7 8 52

   * - Address
     - Field
     - Bits
     - Reset
     - Access
     - Meaning
   * - 0x4
     - lock
     - 0
     - 0
     - RO
     - Lock, as on the ``lock`` port
   * -
     - lost
     - 1
     - 0
     - W1C
     - Loss of lock, sticky
   * -
     - cal_done
     - 2
     - 0
     - RO
     - The last search chose a code
   * -
     - cal_failed
     - 3
     - 0
     - RO
     - The last search failed
   * -
     - out_of_reach
     - 4
     - 0
     - RO
     - The request is beyond the bank at either window edge
   * -
     - retries_exhausted
     - 5
     - 0
     - RO
     - The third failed attempt ended in FAILED
   * -
     - write_refused
     - 6
     - 0
     - W1C
     - A write was refused, sticky
   * -
     - state
     - 10:8
     - 0
     - RO
     - Sequencer state: 0 OFF, 1 WAIT, 2 SEARCH, 3 LOCK_WAIT, 4 LOCKED, 5 FAILED

.. list-table:: BAND_RESULT
   :header-rows: 1
   :widths: 9 18 6 7 8 52

   * - Address
     - Field
     - Bits
     - Reset
     - Access
     - Meaning
   * - 0x5
     - band_result
     - 5:0
     - 32
     - RO
     - Code chosen by the last search

.. list-table:: CAL_WINDOW
   :header-rows: 1
   :widths: 9 18 6 7 8 52

   * - Address
     - Field
     - Bits
     - Reset
     - Access
     - Meaning
   * - 0x6
     - last_count
     - 10:0
     - 0
     - RO
     - Count of the last calibration window

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Parameter
     - Condition
   * - ``vdd``
     - 1.8 V, plus or minus 5 %
   * - ``vdd_osc``
     - 1.8 V, plus or minus 5 %, from its own quiet domain (below). The benches set it to the
       corner's ``vdd``.
   * - Temperature
     - -40 to 125 C
   * - Reference
     - 100 MHz CMOS clock. The benches drive it through 50 ohm with real edges.
   * - Reference phase noise assumed by the jitter figures
     - -150 dBc/Hz floor, -130 dBc/Hz at 10 kHz

The oscillator domain
~~~~~~~~~~~~~~~~~~~~~

The tail-less core pushes its frequency with its supply more strongly than vctrl tunes it, so the
oscillator runs from ``vdd_osc``, which must be a quiet domain of its own. The jitter and spur
figures assume the noise and ripple below. Ripple at frequencies other than 100 MHz has not been
simulated.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 24

   * - Figure
     - tt
     - ss
     - ff
     - Source and run
   * - Supply pushing at the preset code, over a few cycles after a supply step
     - -142.4 MHz/V
     - -109.0 MHz/V
     - -160.7 MHz/V
     - Extracted oscillator, spur bench, CI run of 69f4f4e
   * - Noise on ``vdd_osc`` assumed by the jitter figures
     - 20 nV/rtHz
     - 20 nV/rtHz
     - 20 nV/rtHz
     - Model input
   * - Jitter from that noise, 10 kHz to 20 MHz
     - 0.30 ps
     - 0.25 ps
     - 0.35 ps
     - Model on the extracted oscillator, estimate, model bench, CI run of d67c0a0
   * - Ripple amplitude on ``vdd_osc`` at 100 MHz that reaches -45 dBc
     - 7.9 mV
     - 10.3 mV
     - 7.0 mV
     - Extracted oscillator, spur bench, CI run of 69f4f4e

The supply also sets the stress on the core. A core without a tail swings about 9 % past its own
supply, so at ff (1.89 V, -40 C) the cross-coupled PMOS sees 2.06 V from drain to gate at code 0,
against the project's limit of 1.95 V for a 1.8 V device. The design note "Core: device voltage at
the fast corner" shows that a ``vdd_osc`` of 1.78 V or less at ff would clear the limit on the
extracted core (1.93 V at 1.78 V). A lower supply costs start-up margin at ss, where every 0.1 V
below 1.71 V comes off the overdrive. This is open (row osc_device_stress), because the supply of
the oscillator domain is not yet decided.

Operation
---------

Start-up
~~~~~~~~

CTRL enable resets to 1, so the sequence runs from reset without a register write. ``pd`` is high
in reset and falls at the third ``clk_ref`` edge after ``rst_n`` rises (two for the reset
synchroniser), with hold at 1 (the calibration level). The registers take writes from the same
edge.
The sequencer then waits 100 reference cycles, searches the band, releases hold,
enables the pump and the modulator and waits for lock. The model's lock time from reset, search
included, is 10.9 us at tt (table below).

The core has no power-down, because a series switch would act as the tail that the technique
leaves out. It stops only with ``vdd_osc``. ``pd`` powers down the bias and with it the pump, the
amplifier and the CML buffer.

Band search
~~~~~~~~~~~

During the search vctrl is held at the calibration level and S is forced to 0, so the prescaler
divides by 4. The calibration level tracks temperature at about -3.6 mV/C, high when cold and low
when hot, so that a code chosen at one end of the temperature range keeps room to lock at the
other.

- Six successive-approximation steps from code 32 each count the prescaler over 64 reference
  cycles and compare the count with 16 N, the fraction kept whole (480 at N = 30). One count is
  6.25 MHz.
- Two 128-cycle windows then count the result and its neighbour on the side of the request, and
  the code whose count is nearer 32 N is kept. The chosen code is at most 10.6 MHz from the
  request at the calibration level, in integer and in fractional mode.
- If the result is code 0 or 63 with the count still on the wrong side of the request, one more
  window is counted with vctrl held at the window edge that moves the frequency towards it. Only a
  count still on the wrong side then sets cal_failed and out_of_reach, parks the code at that end
  and enters FAILED with the pump off and lock low.

A search takes about 690 reference cycles, and about 850 with the reach window. In manual band
mode the search is skipped and BAND sets the code.

Lock detection and retries
~~~~~~~~~~~~~~~~~~~~~~~~~~

Lock is declared after 256 consecutive reference cycles with ``in_window`` high, longer than the
loop's settling tail. It is lost after 8 consecutive cycles with ``in_window`` low. The prescaler
count is not used for lock, because in fractional mode it moves with the modulator's pattern in
perfect lock.

- A lock wait longer than 4096 cycles is a failed attempt and starts a new search.
- With auto_recal set, a loss of lock is also a failed attempt and starts a new search. Without
  it, a loss only sets the sticky STATUS bit and the loop stays closed.
- The third failed attempt enters FAILED and sets retries_exhausted. The attempt count clears once
  lock has held for 10,000 cycles.
- FAILED is left only by a CTRL write that sets start or clears enable.

Fractional mode
~~~~~~~~~~~~~~~

To run fractional, we clear enable, write NINT (29 or 30) and NFRAC, and then write CTRL with
enable and frac_en set. The search target carries the fraction. The modulator runs on ``fdiv`` and
turns fractional only once the loop is closed, through a synchroniser on ``fdiv``. Its registers
reset to the constant ratio 30 (P 7, S 2).

Performance
-----------

The table gives every row of the specification with its limit and its figure at each corner. A
stretch row is printed and gates nothing. Rows that run at one corner show n/a at the others.

.. list-table:: Rows of the specification
   :header-rows: 1
   :widths: 26 11 10 10 10 33

   * - Row
     - Limit
     - tt
     - ss
     - ff
     - Source and run
   * - range_low, lowest frequency of the bank over the control window
     - at most 2.92 GHz
     - 2.627 GHz
     - 2.543 GHz
     - 2.703 GHz
     - Extracted oscillator, osc bench, CI run of d67c0a0
   * - range_high, highest frequency of the bank over the control window
     - at least 3.06 GHz
     - 3.544 GHz
     - 3.535 GHz
     - 3.514 GHz
     - Extracted oscillator, osc bench, CI run of d67c0a0
   * - code_overlap, least overlap of adjacent codes in use
     - at least 0 MHz
     - 50.6 MHz
     - 41.1 MHz
     - 52.7 MHz
     - Extracted oscillator, osc bench, CI run of d67c0a0
   * - kvco_flatness, largest Kvco deviation from its mean over the codes in use
     - at most 15 %
     - 5.7 %
     - 6.4 %
     - 7.9 %
     - Extracted oscillator, osc bench, CI run of d67c0a0
   * - temperature_hold, least margin to the window edge when a code chosen at one end of the
       temperature range, with the search's worst error on either side, runs at the other
     - at least 0 mV
     - +153 mV
     - -61.3 mV, not met
     - -751.8 mV, not met
     - Extracted oscillator, osc bench, CI run of 69f4f4e
   * - band_coverage, least margin by which the drawn oscillator alone covers 2.92 to 3.06 GHz
     - at least 0 MHz
     - 50.4 MHz
     - 40.9 MHz
     - 52.8 MHz
     - Extracted, drawn cells alone, osc bench of ``signoff/oscillator.toml``, CI run of d67c0a0
   * - reference_spur
     - at most -45 dBc
     - -101.4 dBc
     - -103.6 dBc
     - -97.4 dBc
     - Schematic PFD and pump with the extracted oscillator's Kvco at the preset code, spur bench,
       signoff sim of be905ae
   * - static_phase, worst of 10 fixed-seed mismatch samples, no trim, fdiv from the main counter's
       output flop
     - at most 80 ps
     - 28.9 ps
     - 37.9 ps
     - 35.8 ps
     - Schematic, offset bench, signoff sim of c63b23e
   * - duty_cycle at the serializer's clock input, 10 fixed-seed mismatch samples, no trim
     - 45 to 55 %
     - 49.20 to 50.21 %
     - 49.56 to 50.99 %
     - 46.62 to 47.24 %
     - Schematic buffer driven from a tank model at the extracted oscillator's swing at codes 0
       and 63, biased by the bias cell and loaded by the schematic serializer, worse of clk_out
       and clk_outb, buffer bench, CI run of 71eef54
   * - jitter, integrated from 10 kHz to 20 MHz in fractional mode, linear pump at its DC current,
       fractional spurs not included; not met at near-integer ratios in fractional mode
     - at most 1.7 ps
     - 1.48 ps
     - 1.42 ps
     - 1.47 ps
     - Model on the extracted oscillator, estimate, model bench, signoff sim of be905ae. At
       near-integer ratios such as N = 29.998 and 30.002 the pump's measured charge puts a
       fractional spur inside the loop bandwidth, and the jitter there fails the 1.7 ps limit
   * - phase_margin, least over the 64 codes at their lowest and highest slope
     - at least 55 deg
     - 62.6 deg
     - 60.4 deg
     - 56.3 deg
     - Model on the extracted oscillator, model bench, CI run of d67c0a0
   * - lock_time (stretch), from reset with the band search
     - at most 25 us
     - 10.9 us
     - 10.6 us
     - 11.0 us
     - Model and RTL, model bench, CI run of f27a975
   * - fractional_spur (stretch), worst over the fractional range, linear pump (fails -45 dBc at
       near-integer ratios with the pump's measured charge)
     - at most -45 dBc
     - -55.6 dBc
     - -56.9 dBc
     - -54.9 dBc
     - Model on the extracted oscillator, model bench, CI run of d67c0a0
   * - lock_transistor_typical, ten cycles of the whole top on transistors started in lock: counts,
       correction sign, each cycle's pump charge and the oscillator's response (1 = locked)
     - 1 at tt
     - 1
     - n/a
     - n/a
     - Extracted oscillator, transistor bench, signoff sim of c3a154f
   * - lock_transistor_every_corner, as lock_transistor_typical (1 = locked)
     - 1
     - 1
     - 1
     - 1
     - Extracted oscillator, transistor bench, signoff sim of c3a154f
   * - power, supply power of the transistor loop on ``vdd`` and ``vdd_osc``, logic not included
     - at most 70 mW at tt
     - 19.88 mW
     - n/a
     - n/a
     - Extracted oscillator, transistor bench, signoff sim of c3a154f
   * - lock_settling_typical, settling run from the window centre reaches and holds lock (1 = settled)
     - 1 at tt
     - 1
     - n/a
     - n/a
     - Schematic loop blocks, oscillator and dividers fitted to the extracted oscillator, settling
       bench, signoff sim of c63b23e
   * - lock_settling_every_corner, as lock_settling_typical (1 = settled)
     - 1
     - 1
     - 1
     - 1
     - As lock_settling_typical
   * - model_agreement, model against transistors on the settling run's phase step, largest
       difference over 4 us
     - at most 20 %
     - 15.11 %
     - 9.47 %
     - 16.30 %
     - Model and extracted oscillator, settling bench, signoff sim of c63b23e
   * - loop_bandwidth, the loop's own crossover at the code nearest 3.00 GHz from the pump's charge
       slope near lock
     - 375 to 700 kHz
     - 560.4 kHz
     - 512.6 kHz
     - 619.7 kHz
     - Schematic pump and filter, extracted oscillator, bandwidth bench, signoff sim of c63b23e
   * - phase_margin_temperature, least margin at the lock points a code chosen at one end of -40 to
       125 C reaches at the other
     - at least 55 deg
     - not built
     - not built
     - not built
     - The model does not yet measure the oscillator at the other temperature
   * - logic_bench, failed checks of the logic bench around the model
     - 0
     - 0
     - n/a
     - n/a
     - RTL around the plant model, logic bench, CI run of f27a975
   * - logic_reset, unknown outputs after reset in Icarus
     - 0
     - 0
     - n/a
     - n/a
     - RTL, logic bench, CI run of f27a975
   * - logic_setup_slack, worst setup slack of the routed logic at slow and fast corners
     - at least 0 ns
     - 0.11 ns
     - n/a
     - n/a
     - Routed sky130hd logic, flow bench, CI run of f27a975
   * - logic_hold_slack, worst hold slack of the routed logic at slow and fast corners
     - at least 0 ns
     - 0.07 ns
     - n/a
     - n/a
     - Routed sky130hd logic, flow bench, CI run of f27a975
   * - logic_routing, routing violations after detailed routing
     - 0
     - 0
     - n/a
     - n/a
     - Routed sky130hd logic, flow bench, CI run of f27a975
   * - logic_antenna, antenna violations of the routed logic
     - 0
     - 0
     - n/a
     - n/a
     - Routed sky130hd logic, flow bench, CI run of f27a975

The rows below are the project's own and matter to an integrator. Power at ss and ff has no row
and is given for supply planning.

.. list-table:: Rows of the project
   :header-rows: 1
   :widths: 26 11 10 10 10 33

   * - Row
     - Limit
     - tt
     - ss
     - ff
     - Source and run
   * - Supply power of the transistor loop on ``vdd`` and ``vdd_osc``, logic not included
     - at most 70 mW at tt (row power), none at ss and ff
     - 19.88 mW
     - 16.67 mW
     - 24.83 mW
     - Extracted oscillator, transistor bench, signoff sim of c3a154f
   * - serializer_bit_errors, output bits of 40 at 6 Gb/s that differ from the two PRBS7 streams
     - 0
     - 0
     - 0
     - 0
     - Schematic serializer clocked by the schematic buffer, serializer bench, CI run of f27a975
   * - serializer_eye_margin, least distance from a crossing of dout to a bit centre
     - at least 50 ps
     - 81.0 ps
     - 76.6 ps
     - 79.8 ps
     - Schematic serializer clocked by the schematic buffer, serializer bench, CI run of f27a975
   * - Logic power from the flow's final report (no row), against the plan's 1 mA
     - 1 mA in the plan's budget
     - 0.97 mA slow, 1.43 mA fast
     - n/a
     - n/a
     - Routed sky130hd logic, flow bench, CI run of f27a975
   * - osc_device_stress, largest voltage across a terminal pair of a 1.8 V device in the
       oscillator, codes 0 and 63 at both window edges
     - at most 1.95 V
     - 1.89 V
     - 1.77 V
     - 2.06 V, not met
     - Extracted oscillator, osc bench, CI run of d67c0a0
   * - osc_startup_gain, small-signal start-up loop gain at code 63 with vctrl at the high window
       edge
     - at least 3
     - 5.98
     - 3.57
     - 9.22
     - Extracted oscillator, osc bench, CI run of d67c0a0
   * - osc_startup_gain_cold, the same at -40 C
     - at least 3
     - 6.59
     - 4.04
     - 9.22
     - Extracted oscillator, osc bench, CI run of d67c0a0
   * - pump_cal_hot, calibration level at 125 C
     - at least 0.52 V
     - 0.594 V
     - 0.586 V
     - 0.601 V
     - Schematic, pump bench, CI run of d67c0a0
   * - pump_cal_cold, calibration level at -40 C as its distance below VDD
     - at least 0.52 V
     - 0.61687 V
     - 0.53362 V
     - 0.70118 V
     - Schematic, pump bench, CI run of d67c0a0
   * - pump_cal_slope, slope of the calibration level from -40 to 125 C
     - -4.5 to -2.5 mV/C
     - -3.57 mV/C
     - -3.58 mV/C
     - -3.56 mV/C
     - Schematic, pump bench, CI run of d67c0a0

The block benches' rows (pump, PFD, filter, lock window, prescaler and divider) are in
``signoff/dropinsynth.toml``, and their crossings of the specification's ranges are in the
document "Corners and crossings".

Plots
-----

.. image:: tuning_corners.png

Tuning curves of the 64 codes and Kvco at VDD/2 at tt, ss and ff, model bench, CI run of d67c0a0,
extracted oscillator.

.. image:: loop_settling.png

vctrl and phase error of the settling run at N = 30.25 at tt with the model's response to the same
step, settling bench, CI run of db1a25e, extracted oscillator.

.. image:: loop_transistor.png

Reference, divided clock and pump current of the ten-cycle transistor run at N = 30 at tt,
transistor bench, CI run of db1a25e, extracted oscillator.

.. image:: phase_noise.png

Phase noise by source at ff in fractional mode, model bench, CI run of d67c0a0, model on the
extracted oscillator, estimate.

.. image:: layout_vco_core.png

Layout of vco_core as drawn by ``layout/vco_core.tcl``. Its extraction is simulated in every bench
of the CI run of d67c0a0.

.. image:: layout_cap_bank.png

Layout of cap_bank as drawn by ``layout/cap_bank.tcl``, extracted in the CI run of d67c0a0.

.. image:: layout_varactor_bank.png

Layout of varactor_bank as drawn by ``layout/varactor_bank.tcl``, extracted in the CI run of
d67c0a0.

Layout
------

Three cells of the oscillator are drawn in Magic. They pass DRC (the PDK's KLayout deck and Magic's
full rules) and LVS, and their extraction (capacitance only) replaces their schematic in the osc,
spur, model and loop benches. The figures are from ``signoff/oscillator.toml`` in the CI run of
d67c0a0.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 40

   * - Cell
     - Area
     - Extracted wiring
     - LVS
   * - vco_core
     - 860 um2
     - 215 fF
     - 4 devices and 4 ports match
   * - cap_bank
     - 41,770 um2
     - 1,450 fF
     - 96 devices and 14 ports match
   * - varactor_bank
     - 16,934 um2
     - 558 fF
     - 66 devices and 12 ports match

The other blocks are schematic only. These are the coil (a pi model outside the cells), the band
decoder, the PFD, pump, filter, bias, lock window, divider, output buffer, serializer and the top
level. The logic is placed and routed by the stock OpenROAD flow for sky130hd (1,813 cells,
``doc/logic_flow.rst``), and its layout is not part of the analog simulations.

Known limits
------------

The open items below are those of ``signoff/pending``.

- At ff the core's PMOS sees 2.06 V against the 1.95 V limit (osc_device_stress). The
  oscillator's own regulator is the planned fix.
- A code chosen at one end of the temperature range does not hold lock at the other at ss
  (-61.3 mV outside the window) and at ff (about -752 mV for a request 10.6 MHz under the code
  chosen cold), so temperature_hold is open. The planned fix cuts the tank's drift with a
  temperature-compensation varactor.
- The spread-spectrum mode is not built, so its four rows have no figure.
- The logic draws 1.49 mA at the flow's fast corner against the plan's 1 mA line, mostly in its
  clocks and flip-flops. No row reads it, and the synthesizer's power row is met.
- The oscillator's crossings at fast and hot with low supply, and with passives against
  transistors, have not been run.
- The transistor, settling, bandwidth, model, osc, offset and flow benches, and the divider bench
  at ff, take longer than their CPU targets, so a whole CI run is over its 30-minute aim.
