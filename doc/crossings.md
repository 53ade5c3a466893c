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

Each row of `signoff/bhima.toml` that holds at every corner is judged at the crossings too. The target runs two corners at a time and takes about 8 minutes on this machine.

## Results of the revised design

Every figure below comes from one run of `make crossings` on the revised design, with the extracted OTA and the booster's schematic (that is, `signoff sim` of each bench at each crossing).

| Figure | ss_cold_low_passives | ff_hot_low_supply | ff_cold_high_supply |
|---|---|---|---|
| `ota_dc` `gain_db`, lowest over 0.55 V to 1.25 V | 85.6 dB | 65.6 dB | 87.9 dB |
| `ota_dc` `gain_low_db`, at 0.55 V | 94.1 dB | 80.6 dB | 88.0 dB |
| `ota_dc` `aux_p_sat_mv` | 141.7 mV | 66.0 mV | 110.1 mV |
| `ota_dc` `aux_n_sat_mv` | 259.0 mV | 13.7 mV | 171.4 mV |
| `boost` `q_idle_fc` | -36.8 fC | 10.2 fC | -21.8 fC |
| `boost` `q_small_fc` | -31.9 fC | 12.9 fC | -17.8 fC |
| `boost` `charge_up_pct` | 59.4% | 83.6% | 100.7% |
| `boost` `charge_down_pct` | 100.2% | 74.0% | 112.9% |
| `boost` `done_tripped` | 0 | 0 | 1 |
| `boost` `timeout_ns` | 13.9 ns | 13.4 ns | 14.0 ns |
| `boost` `sat_min_mv` | 118.4 mV | 42.4 mV | 92.4 mV |
| `boost` `tau_ratio` | 1.21 | 1.28 | 1.44 |
| `boost` `iq_ua` | 54.4 uA | 74.6 uA | 78.4 uA |
| `top` `settle_ns` | 37.6 ns | 46.0 ns | 28.5 ns |
| `top` `settle_rise_ns` | 37.6 ns | 46.0 ns | 28.5 ns |
| `top` `settle_fall_ns` | 35.3 ns | 41.0 ns | 22.6 ns |
| `top` `drift_mv` | -11.0 mV | 8.1 mV | -18.8 mV |
| `top` `first_settle_ns` | 36.6 ns | 41.7 ns | 21.6 ns |
| `top` `wake_ns` | 1461.0 ns | 1460.5 ns | 1460.4 ns |
| `top` `ready_offset_mv` | 1.1 mV | 1.8 mV | 1.2 mV |
| `top` `en_off_ns` | 14.6 ns | 13.9 ns | 10.3 ns |
| `top` `iavg_ua` | 337.1 uA | 380.6 uA | 401.1 uA |

The whole macro settles within 46.0 ns at every crossing, and every row of `top` that holds at every corner holds here. The rising step to 1.25 V at `ff_hot_low_supply`, which the first cut fell 5.7% short of, now settles.

## Failures at the crossings

The OTA gives 65.6 dB at `ff_hot_low_supply`, 0.4 dB under its 66 dB row, at 1.25 V. There the NMOS cascode's auxiliary amplifier keeps only 13.7 mV of saturation margin, against 61 mV at ff_hot, because the low supply and the high temperature squeeze its output range.

The booster misses its own rows at the crossings as it does at the locked corners. Its zero-input charge is -36.8 fC at `ss_cold_low_passives`, where the rising step's charge is 59.4% of C1 times the input step, just under 60%, and the locked stretch row of 70% is missed too. The falling step's charge is 112.9% at `ff_cold_high_supply`. The detector ends the boost only at `ff_cold_high_supply`, and `tau_ratio` is 1.28 and 1.44 at the two fast crossings. Each of these has the causes that the booster's failures at the locked corners record.

These failures stand in `signoff/pending` under `crossings`. The run of the first cut, whose OTA gain was 33.0 dB at `ff_hot_low_supply` and whose booster's idle charge reached -277 fC, is in the history of this document.
