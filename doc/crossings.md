# Crossings of the specification's ranges

The four locked corners pair the slow process with the low supply and the fast process with the high supply, and the passives always follow the process. The crossings take each block where those ranges meet the other way. `make crossings` runs each block's shortest bench once at three crossings and writes everything that the benches printed, rows missed and figures withheld included, to `build/crossings/results.md`. Its configuration, `crossings/crossings.toml`, includes the project's and adds the three corners. It lives outside `signoff/`, so CI never runs it.

## Corners

The passives go against the transistors at every crossing, since the kit lets R and C leave the process corner.

| Corner | Process | Supply | Temperature | R and C |
|---|---|---|---|---|
| `ss_cold_low_passives` | ss | 1.62 V | -40 C | low |
| `ff_hot_low_supply` | ff | 1.62 V | 85 C | high |
| `ff_cold_high_supply` | ff | 1.98 V | -40 C | high |

## Benches

| Block | Bench | What it shows |
|---|---|---|
| `ota` with `bias` | `ota_dc` | The operating point and the gain over the output range |
| `booster` with `clkdrv` and `scnet` | `boost` | The booster's charge, idle charge, timeout and saturation margins |
| `seq` with the whole macro | `top` | Wake-up, READY at the reset level, and settling through the step sequence |

Each row of `signoff/bhima.toml` that holds at every corner is judged at the crossings too. The target runs two corners at a time. Its run at commit c1ffbe4 took 48 minutes while other simulations shared the machine.

## Results

Every figure below comes from one run of `make crossings` at commit c1ffbe4, on the booster with standard-Vt P steering switches, with the extracted OTA and booster (that is, `signoff sim` of each bench at each crossing). `boost` sets each step's charge against the crossing's own C1 times the input step, and its steps at the range ends hold VOUT at the level that each ends at.

| Figure | ss_cold_low_passives | ff_hot_low_supply | ff_cold_high_supply |
|---|---|---|---|
| `ota_dc` `gain_db`, lowest over 0.55 V to 1.25 V | 85.6 dB | 65.6 dB | 87.9 dB |
| `ota_dc` `gain_low_db`, at 0.55 V | 94.1 dB | 80.6 dB | 88.0 dB |
| `ota_dc` `aux_p_sat_mv` | 141.6 mV | 66.0 mV | 110.1 mV |
| `ota_dc` `aux_n_sat_mv` | 259.0 mV | 13.7 mV | 171.4 mV |
| `boost` `q_idle_fc` | -20.5 fC | +21.9 fC | -16.4 fC |
| `boost` `q_small_fc` | -12.8 fC | +29.6 fC | -7.0 fC |
| `boost` `charge_up_pct` | 86.0% | 93.9% | 93.5% |
| `boost` `charge_down_pct` | 103.2% | 74.9% | 104.7% |
| `boost` `q_idle_bottom_fc`, at 0.55 V | +28.6 fC | +59.5 fC | +20.8 fC |
| `boost` `q_idle_top_fc`, at 1.25 V | -122.4 fC | -68.8 fC | -55.8 fC |
| `boost` `charge_bottom_pct`, falling step to 0.55 V | 80.1% | 60.7% | 90.5% |
| `boost` `charge_top_pct`, rising step to 1.25 V | 37.0% | 52.8% | 78.6% |
| `boost` `done_tripped` | 0 | 0 | 0 |
| `boost` `timeout_ns` | 13.5 ns | 11.3 ns | 10.9 ns |
| `boost` `sat_min_mv` | 50.7 mV | 46.0 mV | 102.8 mV |
| `boost` `tau_ratio` | 0.83 | 0.89 | 1.17 |
| `boost` `iq_ua` | 52.6 uA | 71.5 uA | 75.0 uA |
| `top` `settle_ns` | 37.6 ns | 47.1 ns | 29.1 ns |
| `top` `settle_rise_ns` | 37.6 ns | 47.1 ns | 29.1 ns |
| `top` `settle_fall_ns` | 35.1 ns | 40.7 ns | 21.4 ns |
| `top` `drift_mv` | -11.3 mV | 8.9 mV | -18.5 mV |
| `top` `first_settle_ns` | 34.3 ns | 39.9 ns | 18.0 ns |
| `top` `wake_ns` | 1461.0 ns | 1460.6 ns | 1460.4 ns |
| `top` `ready_offset_mv` | 1.1 mV | 1.8 mV | 1.2 mV |
| `top` `en_off_ns` | 14.7 ns | 12.1 ns | 11.5 ns |
| `top` `iavg_ua` | 338.4 uA | 380.8 uA | 402.2 uA |

The whole macro settles within 47.1 ns at every crossing, and every row of `top` that holds at every corner holds here. The rising step to 1.25 V at `ff_hot_low_supply`, which the first cut fell 5.7% short of, settles.

## Failures at the crossings

The OTA gives 65.6 dB at `ff_hot_low_supply`, 0.4 dB under its 66 dB row, at 1.25 V. There the NMOS cascode's auxiliary amplifier keeps only 13.7 mV of saturation margin, against 61 mV at ff_hot, because the low supply and the high temperature squeeze its output range.

The booster's idle charge, step charges, saturation margins and `tau_ratio` are met at every crossing. Its detector never ends a boost before the timeout, as at the locked corners. The shares at the range ends, a stretch figure at typical only, are low at the low-supply crossings, where the P stack has 0.37 V at 1.25 V.
