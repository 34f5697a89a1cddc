# Transistor bench: the idle rig still drifts half the replay's response

The idle rig run must drift by less than a tenth of the replay's response, so that the start state
cannot stand in for the loop. At tt it does not. Runs under `signoff sim`, extracted oscillator cells,
25 steps a tank cycle; the drift is the idle run's mean frequency over the last divided cycle less
that over the first.

| Start state | Idle drift | Replay response | Share |
|---|---|---|---|
| vctrl held by a source at the lock voltage for 60 ns (first run) | -0.82 MHz | 1.72 MHz | 0.48 |
| Pump node held, vctrl behind R3 (second run) | -0.68 MHz | 1.20 MHz | 0.57 |
| Pump node held, vctrl also through 1 kOhm to the lock voltage (bench as it stands) | -0.56 MHz | 1.20 MHz | 0.47 |
| As above, tank taken where the coil's own voltage is zero (idle rig alone) | -0.61 MHz | | |
| As above, with every node of the tank's loads too (idle rig alone) | -0.63 MHz | | |
| Calibration of 200 ns, tank where the coil's voltage is zero (idle rig alone) | -0.043 MHz | 1.20 MHz | 0.036 |

With vctrl held by a source the tank's ripple on vctrl went into the source, so the idle run began
with vctrl's mean 18 mV low and recovered through R3 over some 60 ns. Behind R3 alone vctrl was still
4 mV low after the 60 ns calibration. The 1 kOhm path settles it, and vctrl's mean in the idle run now
moves by only 0.7 mV over 120 ns (about 0.07 MHz). The tank's swing settles within 20 ns in every case.

The remaining drift is a decay of about 1 MHz with a time constant near 45 ns, and neither the tank's
exact energy at the start nor the loads' nodes change it. It continues a settling that the 60 ns
calibration has not finished, most likely the varactor gate buses through their bias resistors.

The calibration now runs for 200 ns, and the tank is taken where the coil's own voltage is zero, so
that the operating point gives it its real energy. On the idle rig alone (tt, over the 121 ns of the
second run's top) the drift fell to -0.043 MHz, under 4 % of that run's replay response, for
3.2 CPU minutes of calibration against 1.6. The drift is printed (idle_drift_mhz, idle_drift_share)
and is not part of `locked`.

## 240 ns

In the CI run of db1a25e the 200 ns calibration left the idle run at ss drifting -0.105 MHz against
the replay's 0.920 MHz, 0.114 of it (0.029 at tt, 0.015 at ff). A 300 ns run of the calibration at
tt named the slow part: the varactor gate bias network (gp, gn and gbias behind their bias
resistors) settles with a time constant of about 34 ns, while the tank's swing has settled by 60 ns
(doc/notes/transistor-bench-cpu.md). At 240 ns, under `signoff sim` of the whole bench at ss, the
idle drift was -0.074 MHz against a replay response of 0.924 MHz, 0.080 of it, with the ratio at
0.918 (0.916 at 200 ns). The calibration now runs 240 ns, about 0.6 CPU minutes more a corner.
