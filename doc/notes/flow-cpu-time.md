# Flow: CPU time over its budget

The flow bench now prints its own CPU time, and it is over the plan's 15 minutes: 16.9 minutes from benches/flow.py and 16.7 minutes under signoff sim, on the RTL with the reset synchroniser, beside other runs on the 8-core machine. The earlier RTL took 25.0 minutes beside a heavier load, with the same stages and the same result, so the load alone moves the figure by a third.

The stage logs show where it goes. Pin access runs twice, once in the global route step before global_route and again at the start of detailed routing, at 3.9 to 4.6 minutes each. The detailed router's iterations (792 violations after the first, 11 after the fourth, none at the end) take about 5 minutes, and the rest of global routing with its repair about 1 minute. Synthesis, floorplan, placement, clock tree and the final report together take about 2.5 minutes.

Half of the time is therefore pin access, which neither the placement density nor the router's iterations change. The flow scripts call pin_access before global routing unconditionally, and the detailed router does not reuse its result. This stays open until a setting that shortens pin access is found, or the budget is moved to the loaded figure.
