# bhima-boost datasheet

bhima-boost is a power-gated, noninverting switched-capacitor integrator hard macro for SKY130, the first integrator of a duty-cycled geophone and MEMS-accelerometer readout that sleeps between bursts. It samples VIN on C1 (2 pF) in phi1 and integrates it onto CI (0.5 pF) in phi2, a gain of 4, and settles a 0.5 V output step to 0.1% within 60 ns. A folded-cascode OTA with gain-boosted output cascodes does the fine settling. An open-loop slew booster after Stevens and Miller ("A High-Slew Integrator for Switched-Capacitor Circuits", IEEE JSSC 1994) samples VIN on C2 (C1/8) and pushes about the charge C1·ΔVIN straight onto VOUT through two mirrors of gain 8, then disconnects for the rest of the phase. A wake-up sequencer holds the integrator in reset after power-down and raises READY once the output sits at VCM. There is no trim.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 V to 1.98 V, -40 C to 85 C |
| VIN | input | Sampled in phi1, VCM ± 0.175 V. A 0.5 V output step takes 0.125 V. |
| VCM | input | Common-mode level, 0.9 V |
| IBIAS | input | 10 uA sunk into the macro |
| PHI1, PHI2 | input | Non-overlapping 5 MHz clocks, rail to rail |
| PD | input | Power-down, active high, asynchronous |
| VOUT | output | Integrator output, 0.55 V to 1.25 V |
| READY | output | High once the integrator has been reset and VOUT sits at VCM after PD falls |

## Operation

In phi1 the input is sampled on C1 and on the booster's C2, with the switches at the OTA's virtual ground and at VCM opening first (bottom-plate sampling). At the rising edge of PHI2, C1 dumps C1·(VIN − VCM) into the virtual ground, and C2 is flipped onto the source-coupled input of the booster's charge amplifier. The amplifier's current is mirrored eight times onto VOUT, so the booster delivers about the charge that CI needs while the OTA slews the rest. The booster is armed at PHI2's rising edge and steers its mirror outputs back to VCM at a timeout, a ramp of IBIAS's current on a gate capacitor that lasts 11.6 ns to 13.5 ns over the corners. The OTA then settles the remainder alone, with the booster disconnected, so the booster hardly touches the loop's noise or stability. Note that the integrator also integrates the OTA's offset, so VOUT drifts by up to 9 mV a cycle at zero input (`drift_mv` of `top`).

While PD is high every phase is low, every branch is off and VOUT is held on CI. When PD falls the bias restarts, the sequencer's clock (PHI1 through a clock gate) starts, and RST holds CI shorted, so the OTA sits in unity gain at VCM. Two flops synchronise the release to PHI1, and a count then runs. RST falls as the count reaches 5, and READY rises one PHI1 period later, about 1.46 us after PD falls. Integration starts with the first phi2 after READY, so VOUT is still at VCM when READY rises, whatever the input. When PD rises, RST rises and READY falls at once, without waiting for a clock.

![Wake-up at tt](wake.png)

The plot shows PD, READY, VOUT and the supply current of `top` at tt, from PD falling to the first integration after READY. VOUT first moves from its held level to VCM under reset.

## Results

Every figure in this section comes from the CI run of commit 5c84de2 (`signoff run` on each configuration in `signoff/`), unless it names another run. Each is the worst over the corners that its row names. The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 85 C) and ff_hot (1.98 V, 85 C), with the resistors and capacitors following the process, and the mismatch rows run 30 fixed seeds at ss_cold. The OTA and the booster are drawn, and every bench that instantiates them simulates their extracted layouts (capacitance only). The other blocks (bias, scnet, clkdrv and the synthesised sequencer) are schematics with estimated wire loads. The source column names the blocks that are extracted in the row's bench.

### Rows

| Row | Limit | Worst | Corner | Source | Status |
|---|---|---|---|---|---|
| `main_typical`, 0.1% settling of a 0.5 V step | at most 60 ns | 35.4 ns | tt | extracted OTA and booster | met |
| `settle`, the same at every corner | at most 60 ns | 51.4 ns | ss_hot | extracted OTA and booster | met |
| `settle_fast` (stretch), settling at tt | at most 40 ns | 35.4 ns | tt | extracted OTA and booster | met |
| `settle_mismatch_large`, 0.5 V step, mean plus 3 sigma | at most 80 ns | 51.0 ns | ss_cold, 30 seeds | extracted OTA and booster | met |
| `settle_mismatch_small`, 20 mV step, mean plus 3 sigma | at most 80 ns | 70.9 ns | ss_cold, 30 seeds | extracted OTA and booster | met |
| `ota_gain`, OTA DC gain over 0.55 V to 1.25 V | at least 66 dB | 71.6 dB | ss_hot | extracted OTA | met at the four corners, missed at ff with 1.62 V and 85 C (65.6 dB) |
| `gain` of `signoff/ota.toml`, the drawn OTA alone | at least 66 dB | 71.6 dB | ss_hot | extracted OTA | met |
| `ota_phase_margin`, phi2 network | at least 60 deg | 81.5 deg | ff_hot | extracted OTA and booster | met |
| `ota_stability_hold_reset`, lower of phi1 and reset | at least 45 deg | 51.6 deg | ff_hot | extracted OTA and booster | met |
| `ota_aux_stability`, the two auxiliary loops | at least 45 deg | 50.3 deg | ff_hot | extracted OTA and booster | met |
| `noise`, input-referred with kT/C, estimate from .noise | at most 100 uVrms | 97.7 uVrms | tt, 85 C | extracted OTA and booster | met |
| `supply_current`, averaged over a clock period | at most 500 uA | 381.2 uA | tt | extracted OTA and booster | met |
| `powerdown_current`, every supply and bias pin | at most 2 uA | 0.50 uA | ff_hot | extracted OTA and booster | met |
| `powerdown_hold_low`, lowest VOUT over 2 us of PD | at least 0.55 V | 0.630 V | ss_cold | extracted OTA and booster | met |
| `powerdown_hold_high`, highest VOUT over 2 us of PD | at most 1.25 V | 1.170 V | ss_hot | extracted OTA and booster | met |
| `wake`, PD falling to READY | at most 2000 ns | 1461.0 ns | ss_cold | extracted OTA and booster | met |
| `wake_settled`, first step after READY | at most 60 ns | 47.8 ns | ss_hot | extracted OTA and booster | met |
| `ready_at_reset_level`, VOUT against VCM at READY | at most 10 mV | 0.89 mV | tt | extracted OTA and booster | met |
| `bias_start`, bias settled after PD falls | at most 300 ns | 239.5 ns | ss_hot | extracted OTA | met |
| `booster_release`, booster off after PHI2 rises | at most 40 ns | 14.7 ns | ss_cold | extracted OTA and booster | met |
| `booster_release_mismatch`, the same over 30 seeds | at most 40 ns | 16.9 ns | ss_cold, seed 11 | extracted OTA and booster | met |
| `booster_benefit`, `gain_ns` of `unboost` | at least 0 ns | 2.51 ns | ss_cold | extracted OTA and booster | met |
| `booster_share` (stretch), booster charge over C1·ΔVIN | at least 70% | 89.7% | tt | extracted booster | met |
| `booster_idle_charge`, zero-input charge | -25 fC to 25 fC | +21.8 fC | ss_hot | extracted booster | met |
| `booster_idle_charge` of `signoff/booster.toml`, the drawn booster alone | -25 fC to 25 fC | +21.6 fC | ff_hot | extracted booster | met |
| `booster_charge_up`, rising step's charge | 60% to 110% | 101.5% | ff_hot | extracted booster | met |
| `booster_charge_down`, falling step's charge | 60% to 110% | 70.5% | ss_hot | extracted booster | met |
| `booster_saturation`, lowest margin of M1 to M4 and the feed | at least 0 mV | 47.0 mV | ff_hot | extracted booster | met |
| `booster_time_constant`, `tau_ratio` | 0.8 to 1.25 | 0.87 | ss_cold | extracted booster | met |
| `booster_detector`, the detector ends the 0.5 V step's boost | 1 | 0 | every corner | extracted booster | missed, pending |
| `model_agreement`, model settling against the transistors | at most 10% | 1.16% | tt | model, and extracted OTA and booster | met |
| `sequencer_bench`, failed checks around the model | 0 | 0 | no corner | RTL in the model | met |
| `sequencer_reset`, unknown outputs after reset in Icarus | 0 | 0 | no corner | RTL and synthesised netlist | met |
| `flow_violations`, routed sequencer | 0 | 0 | no corner | OpenROAD flow | met |
| `flow_slack_slow`, 5% derate | at least 0 ns | 1.54 ns | ss_n40C_1v60 library | OpenROAD flow | met |
| `flow_slack_fast`, 5% derate | at least 0 ns | 0.51 ns | ff_100C_1v95 library | OpenROAD flow | met |

The drawn OTA and booster also pass DRC and LVS in their own configurations. `booster_detector` is missed because a 0.125 V input discharges C2 in about 1.5 ns, faster than the mirrors and the detector legs respond, so no leg reaches its 2:1 trip before the timeout ends the boost. The timeout ends every boost instead, which the settling rows already include.

### Settling and the booster

![A 0.5 V step boosted and unboosted](step.png)

The plot shows the worst 0.5 V step of `unboost` at tt and at ss_hot, the corner of the slowest step. The top row is VOUT of `bhima` and of its copy with the booster's arm on VSS, the middle row is each one's error against its final value, with the 0.1% band, and the bottom row is the booster's output current into VOUT. The bench reads that current from replicas of the two steering switches, and the plot shows the mean of each two successive time points, which removes the trapezoidal rule's ringing. The spikes near 2 ns and 12 ns are the charge that the steering switches inject as the booster is connected and disconnected. The plotted data come from the same CI run.

| Corner | Boosted | Unboosted | `gain_ns` | `tau_lin_ns` | `gain_tau` |
|---|---|---|---|---|---|
| tt | 35.5 ns | 39.2 ns | 3.66 ns | 5.05 ns | 0.72 |
| ss_cold | 45.1 ns | 47.6 ns | 2.51 ns | 6.05 ns | 0.42 |
| ss_hot | 51.4 ns | 55.0 ns | 3.62 ns | 7.08 ns | 0.51 |
| ff_hot | 34.3 ns | 38.2 ns | 3.92 ns | 4.72 ns | 0.83 |

The booster saves 0.42 to 0.83 of the OTA's linear time constant `tau_lin_ns`, which is fitted from the unboosted tail, so it pays at every corner. `boost` measures each step's charge against the corner's own C1·ΔVIN, because the MIM capacitors move by about 13% with the corner.

| Figure of `boost` | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| `charge_up_pct` | 93.4% | 82.4% | 86.1% | 101.5% |
| `charge_down_pct` | 89.7% | 89.8% | 70.5% | 87.5% |
| `q_idle_fc` | +11.0 fC | -9.7 fC | +21.8 fC | +21.2 fC |
| `tau_ratio` | 1.18 | 0.87 | 1.16 | 1.11 |
| `timeout_ns` | 11.6 ns | 13.5 ns | 12.8 ns | 12.8 ns |
| `iq_ua`, booster supply at idle | 68.9 uA | 53.5 uA | 63.3 uA | 79.3 uA |

### OTA

![OTA gain and loop gain](ota_gain.png)

The left plot is the OTA's DC gain over the output range at each corner, from `ota_dc`. The other two are the loop gain of the phi2, phi1 and reset networks, broken at the OTA's output by Tian's method in `ota_ac`, at tt and at ff_hot, the corner of the lowest margins. The curves come from the same CI run.

| Corner | `gain_db` | `pm_deg`, phi2 | `ugf_mhz`, phi2 | `pm_hold_reset_deg` | `pm_aux_deg` |
|---|---|---|---|---|---|
| tt | 87.1 dB | 84.2 deg | 28.8 MHz | 54.1 deg | 53.5 deg |
| ss_cold | 85.6 dB | 99.1 deg | 34.3 MHz | 54.6 deg | 55.8 deg |
| ss_hot | 71.6 dB | 89.2 deg | 22.9 MHz | 55.7 deg | 56.7 deg |
| ff_hot | 81.6 dB | 81.5 deg | 26.7 MHz | 51.6 deg | 50.3 deg |

### Noise

![Input-referred noise by part](noise.png)

The noise is an estimate, because ngspice has no periodic noise analysis. `noise` adds kT/C1 of the phi1 sample (49.7 uVrms at 85 C) to the `.noise` output of the phi2 network with the booster idle, integrated from 10 Hz to 10 GHz and referred to VIN through the gain of 4 (84.1 uVrms). The OTA makes about two thirds of the input-referred noise power, and the idle booster 0.2%.

### Power

| Corner | Active supply current (`iavg_ua`) | Power-down current (`ipd_ua`) | VOUT droop in power-down |
|---|---|---|---|
| tt | 381.2 uA | 0.22 uA | 0.31 mV/us |
| ss_cold | 339.3 uA | 0.19 uA | 1.40 mV/us |
| ss_hot | 364.7 uA | 0.20 uA | 0.19 mV/us |
| ff_hot | 413.7 uA | 0.50 uA | -0.96 mV/us |

The active current is averaged over the PHI period of a 0.5 V step in `top` and counts VDD and IBIAS. The power-down current is the mean over the last PHI period of 3 us in `pd` with the clocks running, and counts every supply and bias pin. As PD rises in mid-phi2, VOUT steps by 8 mV to 14 mV, and then holds within the droop above.

### Wake-up

PD falling to READY takes 1460.4 ns to 1461.0 ns over the corners, set by the sequencer's count. The bias settles within 239.5 ns (`bias_start`), and VOUT sits within 0.89 mV of VCM when READY rises. The first integration after READY settles within 47.8 ns.

### Model and sequencer

The model (`model/bhima_model.sv`) takes its parameters from the `model` bench's own block runs at the corner, then runs `top`'s step sequence on itself and on the transistors and compares the settling of the four 0.5 V steps. IBIAS and the supplies are not modelled, so the model assumes 10 uA and a supply in range.

| Figure | Value | Run |
|---|---|---|
| `settle_err_pct` of `model` at tt, largest of the four steps | 1.16% (model 35.53 ns, transistors 35.43 ns) | CI run of 5c84de2, model against extracted OTA and booster |
| `settle_err_pct` at ss_cold, ss_hot and ff_hot | 4.27%, 4.16% and 14.65% | `signoff sim` of `model` at commit 9598d5d, model against extracted OTA and booster |
| Model speed | 618 cycles a second, about 16700 times one transistor cycle of `top` (27.0 s) | `make record` at commit 5c84de2, model alone, 100000 cycles in 162 s |
| Model gain and settled error in the long record | gain 3.9991, worst settled error 0.008 uV, READY 1460 ns after PD | `make record` at commit 5c84de2, model alone |
| `failures` of `seq` | 0 | CI run of 5c84de2, sequencer RTL in the model |
| `unknown_outputs` of `seq`, RTL and netlist | 0 | CI run of 5c84de2, RTL and synthesised netlist in Icarus |
| `violations` of `flow` | 0 | CI run of 5c84de2, routed sequencer |
| Worst slack at the slow and fast libraries, 5% derate | 1.54 ns and 0.51 ns, both hold | CI run of 5c84de2, routed sequencer with its extracted parasitics |

The model settles the falling steps too early at ff_hot, because the booster delivers less in the running macro there than in its own deck with VOUT held at 0.9 V. Use it at the hot fast corner with that in mind. The transistor cycle time is the tt `top` deck's 435 s over 16.1 PHI periods.

### Known limits

The booster's detector never ends a boost, as the rows above show. The drawn booster is 77.8 um by 210.3 um, well over its area budget of 60 um by 50 um. At the crossings of the specification's ranges (`make crossings`, commit 5db8d1a), the OTA gives 65.6 dB at ff with 1.62 V and 85 C, under the 66 dB of `ota_gain`, and the booster's zero-input charge there is +30.5 fC. The booster's `tau_ratio` is 1.27 at ss with -40 C and low R and C. The whole macro still settles within 47.6 ns at every crossing.

## Integration

### Views

| View | Where | Made by |
|---|---|---|
| SPICE netlists of the leaf blocks | `build/xschem/{ota,bias,booster,scnet,clkdrv}.spice` | `make build`, from the sheets in `xschem/` |
| SPICE netlist of the sequencer | `build/seq/seq.spice` | `make build`, Yosys from `rtl/seq.sv` |
| SPICE levels above the leaves | `spice/bhima_core.spice`, `spice/bhima.spice` | hand-written |
| Layouts of the OTA and the booster | `build/layout/ota.gds`, `build/layout/booster.gds` | `make build`, Magic from `layout/` |
| Real-number model | `model/bhima_model.sv` | hand-written, parameters from the `model` bench |

The GDS files are build products and are not committed. The subcircuit to instantiate is `bhima`, with its ports in the order VDD VSS VIN VCM IBIAS PHI1 PHI2 PD VOUT READY.

### Requirements

The benches drive the macro as follows, and every figure above holds only under these conditions.

| Pin | Requirement |
|---|---|
| VDD | 1.62 V to 1.98 V. PD must be high while the supply ramps. |
| IBIAS | 10 uA sunk into the macro. The source must sleep with PD, as the chip's bias generator does, because the power-down current counts it. |
| PHI1, PHI2 | 5 MHz, 1 ns edges through 100 ohm, 95 ns high, 5 ns between one phase's falling edge and the other's rising edge at mid-supply. The clocks may run during power-down. |
| PD | Asynchronous. READY falls at once when PD rises. |
| VIN | VCM ± 0.175 V, through 200 ohm |
| VCM | 0.9 V through 100 ohm with 20 pF of decoupling. It takes the few uA of difference between the booster's idle mirror currents while the booster is disconnected. |
| VOUT | 0.5 pF load, 0.55 V to 1.25 V |
| READY | 10 fF load |

### Layouts

![Layout of the OTA](ota_layout.png)

![Layout of the booster](booster_layout.png)

## Plots

`make datasheet` draws the four plots above into `doc/` from the data files of a signoff run, by default CI's own in `build/signoff`, and `make datasheet RUNS=folder` reads another. It installs matplotlib into a virtual environment under `build/` and fails when a data file is missing or garbled. CI runs it after its tests but does not commit the plots. The layout pictures come from `make png`.
