Logic through the OpenROAD flow
===============================

The control logic (``rtl/synth_ctrl.sv`` and the modules it instantiates) goes from SystemVerilog
to a routed sky130hd block through the stock OpenROAD flow scripts, with no copy of the flow in the
repository. ``flow/run.sh`` runs the flow's own Makefile on ``flow/config.mk`` and
``flow/constraint.sdc`` into a work folder, ``build/flow`` by default, one stage at a time on one
thread. ``benches/flow.py`` runs the script and reads the figures from the flow's reports.

Synthesis and floorplan
-----------------------

Yosys reads the SystemVerilog through its built-in slang front end. We leave out the platform's
adder map and synthesise module by module, which gave the best setup slack at the slow corner of
the settings we tried (see the note on setup at the slow corner).

- Core utilisation 35 %, aspect ratio 1, 2 um margin. The die is about 217 um square.
- Placement density 0.55.
- 1,983 standard cells after routing (fill and tap cells left out), of which 242 are flip-flops
  and 284 are timing repair buffers.
- Fixed seed (``OR_SEED`` 17) and one thread, so a run repeats.

Constraints
-----------

Both clocks enter on ports. ``fdiv`` runs at 100 MHz in lock and is constrained at 135 MHz, its
fastest during the band search.

=====================================  ==============  =================================
Ports                                  Clock           Budget
=====================================  ==============  =================================
``clk_ref``                            clk_ref         10 ns period
``fdiv``                               fdiv            7.4 ns period
APB inputs                             clk_ref         input delay 3.0 ns max, 0.5 ns min
``prdata``, ``pready``, ``pslverr``    clk_ref         output delay 3.0 ns max, 0 min
``cal_count``                          clk_ref         input delay 3.0 ns max, 0.5 ns min
``rst_n``                              none            false path
``in_window``                          none            2 ns to the synchroniser, no hold
``band``, ``hold``, ``cal_gate``,      clk_ref         output delay 2.0 ns max, 0 min
``pump_en``, ``pd``, ``lock``
``div_p``, ``div_s``                   fdiv            output delay 2.0 ns max, 0 min
``div_s``                              clk_ref, added  output delay 2.0 ns max, 0 min
=====================================  ==============  =================================

- A read passes from ``paddr`` to ``prdata`` through the read multiplexer alone, so the APB budgets
  leave it 4 ns.
- ``rst_n`` reaches only the reset synchroniser on ``clk_ref`` and is cut. Recovery and removal of
  every other flop are timed from the synchroniser's second flop, in the reference domain, and
  from the fdiv synchroniser's flop in the fdiv domain.
- The divider loads P and S at the start of its next count, about one fdiv period after the
  modulator's edge. ``div_s`` is also forced to 0 from the reference domain, so it carries a second
  output delay on ``clk_ref``.
- Inputs are driven by a ``buf_2`` and every output carries 20 fF.
- Clock uncertainty is 0.2 ns for setup and 0.05 ns for hold, and the clock transition 0.15 ns.

The two clocks are unrelated. Every crossing ends either in a two-flop synchroniser (the window
flag, the fdiv reset and the fractional enable) or on the modulator's NINT and NFRAC, which change
only while the sequencer waits with the loop open. We keep a bound rather than cutting the crossings with clock groups. Each
crossing must arrive within one fdiv period, counted without clock latency, and hold is not checked
across, so a bus that crosses lands within one edge of the capturing clock.

Corners
-------

The flow times and repairs both corners in one session. A derate of 5 % (0.95 early, 1.05 late)
applies to every cell and net, and hold is repaired with a margin of 0.1 ns.

======  =================================  ==========================
Corner  Liberty                            Conditions
======  =================================  ==========================
slow    ``sky130_fd_sc_hd__ss_100C_1v60``  ss, 100 °C, 1.60 V
fast    ``sky130_fd_sc_hd__ff_n40C_1v95``  ff, -40 °C, 1.95 V
======  =================================  ==========================

The kit has no slow Liberty at 125 °C and 1.71 V, and the ss view at 100 °C and 1.60 V is the
nearest it has.

Figures
-------

``benches/flow.py`` prints the following. Each is read from the flow's own reports, and a missing
report, a failed stage or a line that cannot be read stops the bench with an error.

======================  ==================================================================
Figure                  Source
======================  ==================================================================
setup_slack_ns          Worst of the ``report_checks -path_delay max`` paths after routing,
                        at either corner, checked against the worst slack line
hold_slack_ns           Worst of the ``report_checks -path_delay min`` paths after routing
drc_violations          The detailed router's count after its last iteration, checked
                        against its DRC report
antenna_violations      Net violations from the last ``check_antennas`` of the route step
power_ma                Total power of the larger corner in the final report, over 1.8 V
cell_count              Final cell usage, fill and tap cells left out
======================  ==================================================================

Results
-------

The figures below are from ``python3 benches/flow.py`` on the RTL with the reset synchroniser, the
calibrated ratio and the fractional targets, at a load of about 11 on the 8-core machine.
The earlier RTL, run the same way, is in the second column.

======================  =========  =========  ==================
Figure                  Value      Earlier    Limit
======================  =========  =========  ==================
setup_slack_ns          0.16       0.11       at least 0
hold_slack_ns           0.09       0.07       at least 0
drc_violations          0          0          at most 0
antenna_violations      0          0          at most 0
power_ma                1.49       1.43       plan's budget 1.0
cell_count              1983       1813
cpu_minutes             16.9       25.0       plan's budget 15
======================  =========  =========  ==================

Routing and antennas are clean, and setup and hold are met at both corners. The modulator's two
chained accumulators still set the worst setup path (slow corner). The worst reference-domain path
runs from ``cal_count`` to the search's neighbour comparison, now 24 bits wide, with 0.49 ns. The
worst min path is the removal check from the reset synchroniser to the sequencer at the fast
corner. The wider search comparison, the calibrated ratio and the reset tree add about 170 cells,
and the power at the fast corner rises from 1.43 to 1.49 mA (0.97 to 1.02 mA at the slow one),
which the note on the power budget discusses.

The flow does not meet its CPU budget. Pin access runs twice, once before global routing and
again in the detailed router, at about 4 minutes each, and the detailed router's iterations take
about 5 minutes more. The CPU time also grows with the machine's load, so the earlier run, beside a
heavier load, took 25 minutes for the same stages. Under ``signoff sim`` the same RTL gave the same
figures in 16.7 minutes.

Running
-------

``flow/run.sh [FOLDER]`` runs the flow and ``python3 benches/flow.py`` runs it and prints the
figures. ``python3 benches/flow.py --folder FOLDER --reuse`` reads a finished run again. Under
signoff the bench works in its own run folder.
