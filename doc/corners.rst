Corners and crossings
=====================

Every block bench runs inside ``signoff run`` at the three corners of the specification: tt
(1.80 V, 25 C), ss (1.71 V, 125 C, high R and C) and ff (1.89 V, -40 C, low R and C). Before the
corners count as closed, the shortest bench of each block was also run once, outside CI, at the
crossings that the specification's ranges allow. The crossings used here are:

* slow and cold: ss, 1.71 V, -40 C (high R and C for the divider and the pump, typical for the buffer)
* fast and hot at low supply: ff, 1.71 V, 125 C
* slow transistors with low R and C: ss, 1.71 V, 125 C
* fast transistors with high R and C: ff, 1.89 V, -40 C

Each run is on the schematic netlists, with ``signoff sim`` and a configuration of kind models
whose corners are the crossings. The divider's and the PFD's runs were repeated with every kit
cell simulated from its extracted layout (commit 5132fef on); the other blocks' tables were made
with the kit's plain netlists. Two blocks failed at a crossing and were mended: the output buffer
did not switch at slow and cold (``doc/notes/buffer-slow-cold.md``), and the bias core did not
start at ss and -40 C (``doc/notes/bias-startup-cold.md``, held by the row bias_start_cold). The
oscillator's own crossings are left to its layout, together with its slow-cold start-up.

Phase detector, pump, bias and filter
--------------------------------------

Block benches on the schematic netlists, one run a corner with ``signoff sim``. The locked
corners are tt (1.80 V, 25 C), ss (1.71 V, 125 C, high R and C) and ff (1.89 V, -40 C, low R
and C). The crossings were run once, outside CI, from a private configuration whose corners
are the crossings of the specification's ranges:

* ss_cold: ss, 1.71 V, -40 C, high R and C
* ff_lowv_hot: ff, 1.71 V, 125 C, low R and C
* ss_low_rc: ss, 1.71 V, 125 C, low R and C
* ff_high_rc: ff, 1.89 V, -40 C, high R and C

Pump bench
~~~~~~~~~~

Icp is the current at the window centre. Icp R2 uses a res_high_po_1p41 of R2's size in the
same run, and its ratio is against the tt value (0.964 V). Match is the worst of 0.40 V,
VDD/2 and VDD - 0.40 V. The hold levels are read with the loop filter as load.

.. list-table::
   :header-rows: 1

   * - Corner
     - Icp up (uA)
     - Icp down (uA)
     - R2 (kOhm)
     - Icp R2 ratio
     - Worst match (%)
     - Hold low (V)
     - Hold high below VDD (V)
   * - tt
     - 100.4
     - 100.4
     - 9.60
     - 1.000
     - 0.25
     - 0.427
     - 0.427
   * - ss
     - 79.9
     - 79.6
     - 11.50
     - 0.952
     - -1.01
     - 0.407
     - 0.406
   * - ff
     - 126.0
     - 125.9
     - 8.03
     - 1.049
     - 0.43
     - 0.448
     - 0.448
   * - ss_cold
     - 86.5
     - 87.2
     - 10.55
     - 0.950
     - 0.83
     - 0.406
     - 0.407
   * - ff_lowv_hot
     - 104.8
     - 104.3
     - 8.76
     - 0.950
     - -1.06
     - 0.409
     - 0.407
   * - ss_low_rc
     - 106.1
     - 106.1
     - 8.62
     - 0.949
     - 0.88
     - 0.407
     - 0.407
   * - ff_high_rc
     - 94.5
     - 94.4
     - 10.72
     - 1.050
     - 0.57
     - 0.448
     - 0.447

At ss_cold the bias core did not start on the 10 us supply ramp (CML output 0.9 uA against
33 uA in the running rig). The start-up device was changed to inject from vdd, and the
pump bench now prints the ratio of the started to the running reference currents.
After the change the ss_cold run gives a ratio of 1.000 for both the CML and the pump
reference (pump bench rerun at ss_cold; the table's ss_cold row is from that run, which
matches the first to 0.1 uA).

PFD bench
~~~~~~~~~

Reset pulse with coincident edges and the pump as load, with the kit cells extracted (``signoff
sim`` of be905ae at the corners, and of the same PFD from the private configuration at the
crossings).

.. list-table::
   :header-rows: 1

   * - Corner
     - Reset pulse (ps)
   * - tt
     - 297
   * - ss
     - 390
   * - ff
     - 239
   * - ss_cold
     - 421
   * - ff_lowv_hot
     - 286
   * - ss_low_rc
     - 389
   * - ff_high_rc
     - 239

At ss_cold the pulse is 21 ps over the 400 ps that the row pfd_reset_pulse allows at the corners,
and ``signoff/pending`` lists it. The reset line's gate load trades this against the pump's
linearity near lock at ff (``doc/notes/pfd-reset-extracted-cells.md``).

Filter bench
~~~~~~~~~~~~

Values and roots from the filter's AC response with 1 pF of varactor estimate on vctrl.

.. list-table::
   :header-rows: 1

   * - Corner
     - C1 (pF)
     - C2 (pF)
     - R2 (kOhm)
     - R3 (kOhm)
     - Zero (kHz)
     - Pole 1 (MHz)
     - Pole 2 (MHz)
   * - tt
     - 5.71
     - 200.0
     - 9.60
     - 11.00
     - 82.9
     - 2.38
     - 15.2
   * - ss
     - 6.39
     - 224.4
     - 11.51
     - 13.18
     - 61.6
     - 1.81
     - 12.1
   * - ff
     - 5.06
     - 176.9
     - 8.03
     - 9.20
     - 112.1
     - 3.13
     - 19.0
   * - ss_cold
     - 6.39
     - 224.4
     - 10.55
     - 12.09
     - 67.2
     - 1.98
     - 13.2
   * - ff_lowv_hot
     - 5.06
     - 176.9
     - 8.76
     - 10.03
     - 102.8
     - 2.87
     - 17.4
   * - ss_low_rc
     - 5.06
     - 176.9
     - 8.62
     - 9.88
     - 104.4
     - 2.92
     - 17.7
   * - ff_high_rc
     - 6.39
     - 224.4
     - 10.72
     - 12.28
     - 66.2
     - 1.95
     - 13.0

Static phase offset before mismatch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Offset bench without mismatch (schematic PFD, pump and bias, kit cells extracted, fdiv from the
main counter's output flop with the top's loads), signoff sim of c63b23e. The phase is fdiv's
mid-supply crossing at the PFD pin minus the reference's, so negative means fdiv leads.

.. list-table::
   :header-rows: 1

   * - Corner
     - Low edge (ps)
     - Centre (ps)
     - High edge (ps)
     - Calibration level (ps)
   * - tt
     - -4.3
     - 3.3
     - 8.1
     - 7.3 at 0.960 V
   * - ss
     - -14.5
     - -8.6
     - -6.9
     - -19.8 at 0.586 V
   * - ff
     - 4.8
     - 9.3
     - 17.6
     - 19.5 at 1.189 V

Lock window at the corners and crossings
----------------------------------------

The lock-window bench was run on the schematic netlists of pfd, charge_pump, bias, loop_filter and lock_window. The PFD is driven by ref and fdiv from 50 ohm sources with 100 ps edges, the pump loads up, upb, dn and dnb, and in_window carries 5 fF for the synchroniser and its route. The window is the smallest phase error, stepped in 20 ps from 0.55 to 1.65 ns, that sets in_window low. Lag means that fdiv is late (UP pulses), and lead that it is early (DN pulses). The limits are the plan's: a window of 0.6 to 1.6 ns at every corner and crossing, a 2 ns error flagged and a 0.35 ns error passed on both sides. The current is the cell's own supply current over one aligned cycle (lock) and over the 2 ns pair.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - vdd (V)
     - Temperature (°C)
     - R and C
     - Window, lag (ns)
     - Window, lead (ns)
     - 2 ns flagged
     - 0.35 ns passed
     - Current in lock (µA)
     - Current at 2 ns (µA)
   * - tt
     - tt
     - 1.8
     - 25
     - typical
     - 0.95
     - 0.97
     - yes
     - yes
     - 9.8
     - 22.8
   * - ss
     - ss
     - 1.71
     - 125
     - high
     - 1.31
     - 1.31
     - yes
     - yes
     - 9.3
     - 21.8
   * - ff
     - ff
     - 1.89
     - −40
     - low
     - 0.75
     - 0.75
     - yes
     - yes
     - 10.3
     - 24.2
   * - ss_cold
     - ss
     - 1.71
     - −40
     - high
     - 1.33
     - 1.35
     - yes
     - yes
     - 8.8
     - 20.4
   * - ff_hot
     - ff
     - 1.71
     - 125
     - low
     - 0.89
     - 0.89
     - yes
     - yes
     - 9.8
     - 22.8

The window spans 0.75 ns (ff) to 1.35 ns (slow and cold), inside 0.6 to 1.6 ns with 0.15 ns to spare at ff and 0.25 ns at the slow crossing.

Divider
-------

The divider's two testbenches ran once at four crossings of the specification's supply, temperature and process ranges, outside CI, on the schematics, with ``signoff sim`` and a configuration of kind models of their own. The prescaler testbench covers the divider buffer and the prescaler, and the divider testbench the counters. Both run on one thread.

.. list-table:: Crossings
   :header-rows: 1

   * - Crossing
     - Process, supply, temperature, R and C
   * - ss cold
     - ss, 1.71 V, -40 °C, high R and C
   * - ff hot at low supply
     - ff, 1.71 V, 125 °C, low R and C
   * - ss with low R and C
     - ss, 1.71 V, 125 °C, low R and C
   * - ff with high R and C
     - ff, 1.89 V, -40 °C, high R and C

The prescaler testbench drives the buffer from a differential sine through 200 Ω a side at 0.6 V peak, checks four output periods in division by 4 and four in division by 5 at 2.3, 2.7, 3.1, 3.5, 3.9 and 4.3 GHz, and counts a point as failed when a period is more than 0.4 input cycles off.

The table is from ``signoff sim`` of 27e4840, with the kit cells extracted and po loaded by both counters as now drawn (P = 7, S = 0, counting) and the calibration counter, at the corners and from the private configuration at the crossings.

.. list-table:: Prescaler testbench
   :header-rows: 1

   * - Run
     - Failures
     - Range divided correctly
     - Largest period error
     - CPU
   * - tt
     - 0
     - 2.3-4.3 GHz
     - 0.06 cycles
     - 2.5 min
   * - ss
     - 0
     - 2.3-4.3 GHz
     - 0.05 cycles
     - 1.9 min
   * - ff
     - 0
     - 2.3-4.3 GHz
     - 0.06 cycles
     - 2.8 min
   * - ss cold
     - 1
     - 2.3-3.9 GHz
     - 0.06 cycles
     - 2.2 min
   * - ff hot at low supply
     - 0
     - 2.3-4.3 GHz
     - 0.06 cycles
     - 2.1 min
   * - ss with low R and C
     - 0
     - 2.3-4.3 GHz
     - 0.04 cycles
     - 1.7 min
   * - ff with high R and C
     - 0
     - 2.3-4.3 GHz
     - 0.06 cycles
     - 2.6 min

At ss cold the prescaler divides by 5 with mc low at 4.3 GHz, so its range there ends at 3.9 GHz, which still covers the oscillator's highest code (3.54 GHz at ss) by 10 %. With the kit's plain netlists and the first cut's counters it reached 4.3 GHz there. The row prescaler_high holds at the three corners, and ``signoff/pending`` lists the crossing.

The divider testbench runs the whole divider at 3.00 GHz. An 8-cycle calibration window with S = 0 comes first, then kit flip-flops clocked by fdiv step N through 28 to 32 in consecutive fdiv periods. The window holds 60 gated po edges, give or take one with the phase of the gate, and the counter must hold exactly the edges it was given. The mode-control loop runs from the ck edge that raises po (the last one before the prescaler's q1 rises) to the mc edge that follows, in oscillator periods at 3.00 GHz. Two shorter runs then step N through 28 to 32 at 2.92 and 3.06 GHz, and a case fails when no period at its N is seen or one is not N input cycles long.

The table is from ``signoff sim`` of c3a154f, with the kit cells extracted, at the corners and from the private configuration at the crossings. The counters were changed for it (``doc/notes/divider-counter-slow-corner.md``): on the first cut's counters the divider gave no fdiv edge at ss or at ss cold.

.. list-table:: Divider testbench
   :header-rows: 1

   * - Run
     - Counts for N = 28 to 32 at 3.00 GHz
     - Mode-control loop
     - Calibration count (gated edges)
     - Failures
     - Band-edge cases wrong, of 10
     - CPU
   * - tt
     - 27.997, 29.003, 30.008, 30.992, 32.004
     - 1.16 periods
     - 61 (61)
     - 0
     - 0
     - 2.8 min
   * - ss
     - 28.01, 29.00, 30.00, 31.00, 32.00
     - 1.59 periods
     - 60 (60)
     - 0
     - 0
     - 2.2 min
   * - ff
     - 27.99, 29.02, 29.98, 31.02, 31.98
     - 0.99 periods
     - 60 (60)
     - 0
     - 0
     - 4.8 min
   * - ss cold
     - 28.00, 29.00, 30.00, 31.01, 31.99
     - 1.66 periods
     - 60 (60)
     - 0
     - 0
     - 2.0 min
   * - ff hot at low supply
     - 28.00, 29.00, 30.00, 31.00, 32.00
     - 1.25 periods
     - 60 (60)
     - 0
     - 0
     - 1.9 min
   * - ss with low R and C
     - 28.01, 29.00, 30.00, 31.00, 32.00
     - 1.60 periods
     - 60 (60)
     - 0
     - 0
     - 2.0 min
   * - ff with high R and C
     - 28.01, 29.00, 30.01, 31.00, 31.99
     - 1.17 periods
     - 60 (60)
     - 0
     - 0
     - 4.8 min

With the kit cells extracted, the divider counts right at every crossing and the prescaler divides correctly to 3.9 GHz at ss cold and to 4.3 GHz at the others. Before the extraction, at ss cold the prescaler testbench first flagged 4.3 GHz, because the slow start pushed its check for division by 4 past the switch of mc, and the testbench was corrected (see the note on the prescaler check at 4.3 GHz at ss and -40 °C).

Output buffer at the corners and crossings
------------------------------------------

The buffer bench was run on the schematic netlist of out_buffer (the slow-cold fix with 880 ohm loads, 13.5/5 um first inverters and 200 fF coupling), with a 0.6 V peak differential tank swing at 3 GHz through 190 ohm a side. Its load is 30 fF on each of clk_out and clk_outb. That load is an estimate of the serializer's clock input and wire, because the serializer is not built yet, so the duty cycle must be rerun once the serializer's clock input exists. Each corner was run once without mismatch and then with ten fixed-seed mismatch samples (seeds 1 to 10, no trim). The limit is the specification's duty cycle of 45 to 55 % at the serializer's clock input.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - vdd (V)
     - Temperature (°C)
     - R and C
     - Duty cycle, nominal (%)
     - Duty cycle, 10 samples (%)
     - Sigma (%)
     - Input capacitance (fF)
     - Supply current (mA)
   * - tt
     - tt
     - 1.8
     - 25
     - typical
     - 49.67
     - 49.33 to 49.96
     - 0.23
     - 13.72
     - 2.44
   * - ss
     - ss
     - 1.71
     - 125
     - high
     - 49.88
     - 49.47 to 50.20
     - 0.27
     - 13.64
     - 2.41
   * - ff
     - ff
     - 1.89
     - -40
     - low
     - 47.94
     - 47.59 to 48.17
     - 0.22
     - 14.13
     - 2.58
   * - Slow, cold
     - ss
     - 1.71
     - -40
     - typical
     - 50.25
     - 49.71 to 50.60
     - 0.32
     - 14.06
     - 2.23
   * - Fast, hot
     - ff
     - 1.71
     - 125
     - typical
     - 51.77
     - 51.40 to 52.09
     - 0.23
     - 13.37
     - 2.60
   * - Slow transistors, low R and C
     - ss
     - 1.71
     - 125
     - low
     - 50.14
     - 49.65 to 50.53
     - 0.31
     - 12.80
     - 2.40
   * - Fast transistors, high R and C
     - ff
     - 1.89
     - -40
     - high
     - 48.06
     - 47.76 to 48.33
     - 0.19
     - 15.06
     - 2.53

The input capacitance is the small-signal load on each tank node at 3 GHz (13.5 to 16.1 fF at the same corners before the fix). The supply current covers the CML stage, its bias, the CML-to-CMOS inverters, the cross-coupled pair and the clock driver, against the plan's 7.0 mA at tt.

The slow-cold crossing was also run beyond the specification's ranges to show its margin.

.. list-table::
   :header-rows: 1

   * - Condition (ss, -40 °C unless stated)
     - Duty cycle, nominal (%)
     - Duty cycle, 10 samples (%)
     - Sigma (%)
   * - vdd 1.62 V
     - 50.27
     - 49.32 to 50.83
     - 0.48
   * - Tank swing 0.4 V, vdd 1.71 V
     - 48.74
     - 47.80 to 49.55
     - 0.54

At ss and 1.71 V without mismatch the duty cycle is 50.14 % at -30 °C, 50.06 % at -20 °C, 49.93 % at 0 °C and 49.84 % at 27 °C.

