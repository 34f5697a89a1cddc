# lvt NMOS outside the prescaler and the core

The specification keeps nfet_01v8_lvt to where the prescaler or the core needs speed. The divider repair put it into the TSPC load register of the main counter and the mc register of the swallow counter (M5, M6, M8, M9 in each), and the static-phase repair into the PFD's two input inverters (MA1N, MB1N). No row counted them. The device bench now counts nfet_01v8_lvt instances in every netlist but the prescaler's and vco_core's, and the row lvt_nfet_placement must read 0. It read 10 before this fix and reads 2 after it.

## Counter registers

Both registers are now built from nfet_01v8 and pfet_01v8:

| Device | Load register | mc register | Was |
|---|---|---|---|
| M5, M6 evaluate | 2.4/0.15 | 2.4/0.15 | lvt 1.2 |
| M7 output pull-up | 2.0/0.15 | 2.0/0.15 | 1.5 |
| M8, M9 output stack | 1.3/0.15 | 1.1/0.15 | lvt 1.0 and 0.84 |

Hand runs of the divider deck at 3.06 GHz (po rising to the output, rise / fall, ps):

| Registers | Corner | po to mc | po to reload_n | mcb dip |
|---|---|---|---|---|
| lvt | ss | 146.6 / 165.9 | 224.9 / 239.2 | 1.326 V |
| Standard, same sizes | ss | 169.1 / 189.5 | 247.7 / 262.1 | 1.263 V |
| Standard, chosen | ss | 157.4 / 168.1 | 233.3 / 237.4 | 1.306 V |
| lvt | ss -40 C | 153.5 / 161.9 | 239.2 / 220.2 | 1.240 V |
| Standard, chosen | ss -40 C | 168.9 / 172.3 | 253.6 / 224.8 | 1.229 V |

A wider evaluate stack alone (3.0 um) hardly helped, because the standard clock device turns on later in po's rise whatever its width. Wider output stacks (1.5 and 1.4 um) were faster but let the mcb node dip to 1.09 and 1.16 V.

signoff sim of 644529c (schematic, kit cells extracted): divider rows met at tt, ss and ff and at -40 C, mode_control_loop 1.41, 1.62 and 1.01 periods (1.71 at ss -40 C, 1.66 with lvt); prescaler rows met at tt, ss and ff (2.3 to 4.3 GHz); the transistor run counts 30 every cycle and reads locked at tt, ss and ff, power 19.90, 16.69 and 24.85 mW.

## PFD input stages

About forty standard-threshold stages were tried on the offset deck, screened by the skew that its 5 ns delay run measures plus the pump's offset at each held level (the screen matched three full runs within 0.4 ps). Figures are static_phase_nominal at tt, ss and ff (ps):

| Stage on both inputs | tt | ss | ff |
|---|---|---|---|
| nfet_01v8 8/0.15, pfet 0.42/0.15 | 7.4 | 21.4 | 23.0 |
| nfet_01v8 6/0.15, hvt pfet 0.42/0.15 | 11.0 | 26.3 | 17.8 |
| nfet_01v8 4/0.15, hvt pfet 0.84/0.15 | 16.6 | 32.2 | 9.2 |
| Three inverters, first nfet 3/0.15 against hvt 0.42 | 12.8 | 24.9 | 8.4 |
| Three inverters, first nfet 6/0.15 | 7.6 | 18.7 | 21.8 |
| Three inverters, reference side's last NMOS 0.46 in place of 0.65 (full run) | 6.43 | 10.44 | 12.17 |

A stronger first NMOS helps at ss and hurts at ff, as with lvt, and no equal pair held both. The unequal chain delays the reference by about 18, 9 and 6 ps at ss, tt and ff, which is what the pump's offset asks. It held static_phase at ss and ff (44.2 and 29.2 ps of ten samples) and the reset pulse (297, 389, 238 ps), and its balance moved by +0.02, 0.00 and +0.05 ps per ps of fdiv's edge. At tt, however, samples 8 and 9 gave the same charge at 640 ps lead and lag at the 1.4 V level, because the reference side did not set UP, and the deck found no zero. The cause was not found, so the lvt stage stays and the row is pending.

## Near-integer jitter

A hand harness outside the repository put the transistor PFD and pump's charge against edge error (±500 ps, fdiv from the counter's flop, pump node held at vdd/2) into the model's sampled loop at N = 30.002. On 557642f it gave 6.34, 4.82 and 7.67 ps at tt, ss and ff, not the 7.3, 3.8 and 9.7 ps quoted by the issue, and 6.41, 4.73 and 8.11 ps on fa2484a's PFD. The counter registers do not reach the PFD, the pump or fdiv's edge, so the harness was not rerun for them.
