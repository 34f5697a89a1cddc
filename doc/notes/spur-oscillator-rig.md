# Spur bench: Kvco and pushing on the loaded oscillator rig

The spur bench had its own oscillator deck. Each point was a separate ngspice run of 20 ns that started from `.ic` on tp and tn only and measured 30 cycles after 8 ns, and the bench ran five of them at tt, started beside its offset and ripple decks. In a clean-clone CI run these decks took 2.5 to 4.5 minutes each, and the bench passed its 10-minute limit at all three corners (S2). On our shared machine the bench took 7.5 CPU minutes at tt.

The bench now runs its decks one after another on the loaded oscillator rig of the model bench, started from its calibration:

| Deck | Contents |
|---|---|
| spur_offset | pump charge with the divided clock leading and lagging |
| spur_ripple | vctrl ripple in lock with the light and heavy varactor load |
| osc_calibration | code 32, 16 ns, the rig's start state |
| spur_tuning | the code one search step from the calibration's frequency at the window centre and 0.1 V either side, and code 32 at the centre |
| spur_pushing | the chosen code at the centre with vdd_osc 50 mV either side |

Each tuning and pushing point settles for 3 cycles and measures 6. Frequencies are moved along Kvco from where vctrl landed to the window centre, and Kvco comes from the landed vctrl of its two points. Should code 32 turn out nearer than its neighbour, the pushing deck measures its Kvco first.

## Results

| Figure | tt before / after | ss before / after | ff before / after |
|---|---|---|---|
| preset_code | 29 / 29 | 23 / 24 | 33 / 33 |
| kvco_mhz_v | -95.4 / -96.29 | -83.95 / -91.35 | -105.2 / -107.68 |
| ref_spur_dbc | -102.57 / -102.49 | -106.04 / -105.30 | -99.52 / -99.32 |
| pushing_mhz_v | -181.6 / -142.38 | -158.8 / -109.04 | -191.4 / -160.7 |
| supply_spur_dbc | -60.84 / -62.95 | -62.00 / -65.27 | -60.38 / -61.90 |
| supply_ripple_limit_mv | 6.19 / 7.90 | 7.08 / 10.31 | 5.88 / 7.00 |
| CPU minutes | 7.5 / 3.1 | 5.6 / 2.8 | 5.7 / 2.8 |

The CPU before is the user and system time of the whole `signoff sim` run, which adds about 0.2 minutes, and the machine's load moved it by tens of percent from run to run.

The offset and the ripple did not change. Kvco moved by 0.9 % at tt and 2.4 % at ff, which is 0.1 to 0.2 dB of reference spur. It is now taken over the vctrl that each point measured, where the old deck divided by the nominal 0.2 V while vctrl was still recovering from the start. At ss the preset code moved. The old deck measured code 32 at 2.91494 GHz, which rounds to 9 steps of 12.5 MHz, and code 23 then ran at 3.05227 GHz. The calibration's frequency rounds to 8 steps, and code 24 runs at 3.0334 GHz, nearer the 3.025 GHz target. The step at ss is about 15 MHz, so a one-step search from a 12.5 MHz guess can land either side, and Kvco at code 24 reads 9 % above the old figure at code 23.

Pushing fell by 16 to 31 %. The rig starts the gate buses and the park node where the calibration at the nominal supply left them, and they take 10 to 20 ns to follow a change of vdd_osc, so a point a few ns long reads the fast part of the pushing only. We checked this at tt, code 29, in one deck:

| Settle and window (cycles) | Pushing, +50 mV | Pushing, -50 mV | Kvco |
|---|---|---|---|
| 3 and 12 | -140 MHz/V | -155 MHz/V | -96.2 MHz/V |
| 40 and 20 | -167 MHz/V | -172 MHz/V | -96.5 MHz/V |

The old deck read -182 MHz/V from a single +50 mV step without correcting for where vctrl landed. A 100 MHz ripple on vdd_osc should move the slow nodes much less than a step does, so the fast figure is the nearer one for supply_spur_dbc, and it is also how the model bench measures pushing. With the settled figure the ripple that reaches -45 dBc would be about 6.6 mV instead of 7.9 mV. A transient with the ripple itself would settle the question and stays open.
