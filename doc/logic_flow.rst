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

- Core utilisation 35 %, aspect ratio 1, 2 um margin. The die is about 209 um square.
- Placement density 0.55.
- 2,165 standard cells after routing, of which 192 are flip-flops and 561 are repair buffers.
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
``prdata``, ``pready``                 clk_ref         output delay 3.0 ns max, 0 min
``cal_count``, ``rst_n``               clk_ref         input delay 3.0 ns max, 0.5 ns min
``in_window``                          none            2 ns to the synchroniser, no hold
``band``, ``hold``, ``cal_gate``,      clk_ref         output delay 2.0 ns max, 0 min
``pump_en``, ``pd``, ``lock``
``div_p``, ``div_s``                   fdiv            output delay 2.0 ns max, 0 min
``div_s``                              clk_ref, added  output delay 2.0 ns max, 0 min
=====================================  ==============  =================================

- A read passes from ``paddr`` to ``prdata`` through the read multiplexer alone, so the APB budgets
  leave it 4 ns.
- ``rst_n`` is taken as released on ``clk_ref`` by its source, so recovery and removal are timed.
  The reference domain has no reset synchroniser of its own.
- The divider loads P and S at the start of its next count, about one fdiv period after the
  modulator's edge. ``div_s`` is also forced to 0 from the reference domain, so it carries a second
  output delay on ``clk_ref``.
- Inputs are driven by a ``buf_2`` and every output carries 20 fF.
- Clock uncertainty is 0.2 ns for setup and 0.05 ns for hold, and the clock transition 0.15 ns.

The two clocks are unrelated. Every crossing ends either in a two-flop synchroniser (the window
flag, the fdiv reset and the fractional enable) or on NINT and NFRAC, which are written only while
the loop is open. We keep a bound rather than cutting the crossings with clock groups. Each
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

The figures below are from ``signoff sim signoff/dropinsynth.toml flow`` on the RTL with the
registered count targets, search comparisons and modulator carries (about 20 minutes on one thread
beside other runs). The first runs, before those register stages, are described in the note on
setup at the slow corner.

======================  =========  ==================
Figure                  Value      Limit
======================  =========  ==================
setup_slack_ns          0.11       at least 0
hold_slack_ns           0.07       at least 0
drc_violations          0          at most 0
antenna_violations      0          at most 0
power_ma                1.43       plan's budget 1.0
cell_count              1813
======================  =========  ==================

Routing and antennas are clean, and setup and hold are met at both corners. The modulator's two
chained accumulators now set the worst setup path. The power is 0.97 mA at the slow corner and
1.43 mA at the fast one, over the plan's 1 mA at the fast corner, and is discussed in the note on
the power budget.

Running
-------

``flow/run.sh [FOLDER]`` runs the flow and ``python3 benches/flow.py`` runs it and prints the
figures. ``python3 benches/flow.py --folder FOLDER --reuse`` reads a finished run again. Under
signoff the bench works in its own run folder.
