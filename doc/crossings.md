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

## Results of the first cut

Every figure below comes from the schematic of the first cut, from one run of `make crossings` (that is, `signoff sim` of each bench at each crossing). They must be taken again on the revised design.

| Figure | ss_cold_low_passives | ff_hot_low_supply | ff_cold_high_supply |
|---|---|---|---|
| `ota_dc` `gain_db`, lowest over 0.55 V to 1.25 V | 44.9 dB | 33.0 dB | 60.8 dB |
| `ota_dc` `gain_09_db`, at 0.9 V | 55.1 dB | 57.0 dB | 62.9 dB |
| `boost` `charge_up_pct` | -35.6% | 194.6% | 85.2% |
| `boost` `charge_down_pct` | 186.0% | -12.8% | 121.4% |
| `boost` `q_idle_fc` | -276.7 fC | 257.1 fC | -44.3 fC |
| `boost` `timeout_ns` | 13.2 ns | 12.9 ns | 13.7 ns |
| `boost` `sat_m3_mv` | 80.0 mV | -181.3 mV | -52.5 mV |
| `boost` `rs2_ohm`, S2 in phi2 | 2110 ohm | 304 ohm | 150 ohm |
| `top` `settle_ns` | 48.9 ns | withheld | 33.7 ns |
| `top` `settle_rise_ns` | 48.9 ns | withheld | 33.4 ns |
| `top` `settle_fall_ns` | 46.7 ns | 43.5 ns | 33.7 ns |
| `top` `drift_mv` | -9.1 mV | 18.7 mV | -13.7 mV |
| `top` `first_settle_ns` | 49.1 ns | 45.2 ns | 35.1 ns |
| `top` `wake_ns` | 1461.0 ns | 1460.6 ns | 1460.4 ns |
| `top` `ready_offset_mv` | 1.4 mV | 0.06 mV | 2.1 mV |
| `top` `en_off_ns` | 14.6 ns | 14.0 ns | 14.4 ns |
| `top` `iavg_ua` | 308.3 uA | 322.8 uA | 354.4 uA |

The sequencer and the wake-up work at every crossing. READY rises 1.46 us after PD falls with VOUT within 2.1 mV of VCM, and the first integration after READY settles within 49.1 ns.

## Failures at the crossings

The OTA misses its 66 dB gain at every crossing, worst at `ff_hot_low_supply` with 33.0 dB against 35.0 dB at ss_hot, the locked corner of the same supply and temperature. This is the gain failure that the locked corners show already.

At `ff_hot_low_supply` the whole macro gives no settling figure. The rising 0.5 V step from 0.75 V to 1.25 V moves VOUT by 490.3 mV, and with the idle cycle's drift of 18.7 mV taken off it is 5.7% short of its 500 mV, so the step guard withholds `settle_ns` and `settle_rise_ns`. The falling steps settle in 43.5 ns. The low gain near 1.25 V is the cause, so the gain-boosted output cascodes must mend it.

The booster's idle charge is -276.7 fC at `ss_cold_low_passives` and 257.1 fC at `ff_hot_low_supply`, larger than the 250 fC of a whole step, so the step's charge reads from -35.6% to 194.6% of C1 times the input step. M3 sits 181.3 mV below saturation at `ff_hot_low_supply` and 52.5 mV below at `ff_cold_high_supply`. Note that S2 measures 2110 ohm at `ss_cold_low_passives`, seven times its resistance at `ff_cold_high_supply`. Each of these is the booster failure of the locked corners, and the booster's revision must close it at the crossings as well.

Every failure above stands in `signoff/pending` under `crossings` until the revised design is run again, and one that remains then must be kept as a row at its crossing or listed with its figure.
