# bhima-boost

bhima-boost is a power-gated switched-capacitor integrator hard macro for SKY130. It is the first integrator of a duty-cycled sensor readout that sleeps between bursts, and it settles a 0.5 V output step to 0.1% within 60 ns. A modest folded-cascode OTA does the fine settling, while an open-loop slew booster, after Stevens and Miller ("A High-Slew Integrator for Switched-Capacitor Circuits", IEEE JSSC 1994, sections II and III), samples the input on a small copy of the input capacitor and pushes about the charge that the step needs straight onto the output. A SystemVerilog sequencer holds the integrator in reset after power-down and raises READY after a fixed count of clocks.

The circuits are SPICE and xschem on the sky130A kit, simulated in ngspice. The OTA and the booster are drawn, and every row that uses them runs on their extracted layouts. The other blocks are schematics with estimated wire loads and junction areas on every device.

The datasheet ([doc/datasheet.md](doc/datasheet.md)) is the place to start when using the macro. It gives the ports, the operation, every row with its worst figure and corner, the booster's benefit, power and wake-up, and what the pins need, with plots that `make datasheet` draws from a signoff run's data.

## Block diagram

```
            PHI1 PHI2 PD                                         IBIAS 10 uA
              |    |   |                                             |
          +---v----v---v---+   RST, READY  +-----------+  sleep  +---v--------+
          |      seq       |-------------->|  clkdrv   |-------->|    bias    |
          | gated PHI1,    |--> READY      | phases,   |         | mirrors,   |
          | async PD       |               | arm, tout |         | cascodes,  |
          +----------------+               +--+-----+--+         | PD switches|
                                              |     |            +--+------+--+
  VIN --+------------------------------ [ scnet: S1-S5, C1 2 pF, CI 0.5 pF ]
        |                                     |     |  x            |      |
        |                                     |     |  +--[ ota ]---+------+--> VOUT
        |                                     |     |                          ^  (0.5 pF)
        +--[ booster: C2 250 fF and its switches, charge amplifier M1-M4 around vb,
             P and N mirrors x8 with source followers, DONE detector gating the
             output cascodes ]---------------------------------------------------+
  VCM ------ scnet, C2's bottom plate in phi2, OTA non-inverting input
```

## Results

Every figure in this section comes from the CI run of commit 5c84de2 (`.ci/run` on a clean clone, which runs `signoff run` on each configuration in `signoff/`). Each is the worst over the corners that its row names. The source column names the blocks that are extracted layouts, capacitance only. The other blocks are schematics with estimated wire loads. The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 85 C) and ff_hot (1.98 V, 85 C), with the passives following the process. The mismatch rows run 30 fixed seeds at ss_cold. `signoff/ota.toml` gives the drawn OTA's gain as 71.6 dB at ss_hot, and `signoff/booster.toml` the drawn booster's zero-input charge as +21.6 fC at ff_hot, both met. The planted fault that draws C2 as two units is caught by `booster_time_constant`, the one that draws the booster timeout's gate capacitor a tenth of its length by `booster_charge_up`, the one that raises READY one count early by `sequencer_bench`, and the one that wires an OTA source unit to the wrong folding node by LVS.

| Row | Limit | Worst | Corner | Source | Status |
|---|---|---|---|---|---|
| `main_typical`, 0.1% settling of a 0.5 V step, whole macro | at most 60 ns | 35.4 ns | tt | extracted OTA and booster | met |
| `settle`, the same at every corner | at most 60 ns | 51.4 ns | ss_hot | extracted OTA and booster | met |
| `settle_fast` (stretch), settling at tt | at most 40 ns | 35.4 ns | tt | extracted OTA and booster | met |
| `settle_mismatch_large`, 0.5 V step, mean plus 3 sigma | at most 80 ns | 51.0 ns | ss_cold, 30 seeds | extracted OTA and booster | met |
| `settle_mismatch_small`, 20 mV step, mean plus 3 sigma | at most 80 ns | 70.9 ns | ss_cold, 30 seeds | extracted OTA and booster | met |
| `ota_gain`, OTA DC gain over 0.55 V to 1.25 V | at least 66 dB | 71.6 dB | ss_hot | extracted OTA | met at the four corners, missed at ff with 1.62 V and 85 C (65.6 dB) |
| `ota_phase_margin`, phi2 network | at least 60 deg | 81.5 deg | ff_hot | extracted OTA | met |
| `ota_stability_hold_reset`, lower of phi1 and reset | at least 45 deg | 51.6 deg | ff_hot | extracted OTA | met |
| `ota_aux_stability`, the auxiliary loops | at least 45 deg | 50.3 deg | ff_hot | extracted OTA | met |
| `noise`, input-referred with kT/C, estimate from .noise | at most 100 uVrms | 97.7 uVrms | tt, 85 C | extracted OTA | met |
| `supply_current`, averaged over a clock period | at most 500 uA | 381.2 uA | tt | extracted OTA and booster | met |
| `powerdown_current`, every supply and bias pin | at most 2 uA | 0.50 uA | ff_hot | extracted OTA and booster | met |
| `powerdown_hold_low` and `powerdown_hold_high`, VOUT over 2 us of PD | 0.55 V to 1.25 V | 0.630 V and 1.170 V | ss_cold, ss_hot | extracted OTA and booster | met |
| `wake`, PD falling to READY | at most 2000 ns | 1461.0 ns | ss_cold | extracted OTA and booster | met |
| `wake_settled`, first step after READY | at most 60 ns | 47.8 ns | ss_hot | extracted OTA and booster | met |
| `ready_at_reset_level`, VOUT against VCM at READY | at most 10 mV | 0.89 mV | tt | extracted OTA and booster | met |
| `bias_start`, bias settled after PD falls | at most 300 ns | 239.5 ns | ss_hot | extracted OTA | met |
| `booster_release`, booster off after PHI2 rises | at most 40 ns | 14.7 ns | ss_cold | extracted OTA and booster | met |
| `booster_release_mismatch`, the same over 30 seeds | at most 40 ns | 16.9 ns | ss_cold, seed 11 | extracted OTA and booster | met |
| `booster_benefit`, `gain_ns` of `unboost` | at least 0 ns | 2.51 ns | ss_cold | extracted OTA and booster | met |
| `booster_share` (stretch), booster charge over C1 times the input step | at least 70% | 89.7% | tt | extracted booster | met |
| `booster_idle_charge`, zero-input charge | -25 fC to 25 fC | +21.8 fC | ss_hot | extracted booster | met |
| `booster_charge_up`, rising step's charge | 60% to 110% | 101.5% | ff_hot | extracted booster | met |
| `booster_charge_down`, falling step's charge | 60% to 110% | 70.5% | ss_hot | extracted booster | met |
| `booster_saturation`, lowest margin of M1 to M4 and the feed | at least 0 mV | 47.0 mV | ff_hot | extracted booster | met |
| `booster_time_constant`, `tau_ratio` | 0.8 to 1.25 | 0.87 | ss_cold | extracted booster | met |
| `booster_detector`, detector ends the 0.5 V step's boost | 1 | 0 | every corner | extracted booster | missed, pending |
| `model_agreement`, model settling against the transistors | at most 10% | 1.16% | tt | model, and extracted OTA and booster | met |
| `sequencer_bench`, failed checks around the model | 0 | 0 | no corner | RTL in the model | met |
| `sequencer_reset`, unknown RST or READY after PD in Icarus | 0 | 0 | no corner | RTL and synthesised netlist | met |
| `flow_violations`, routed sequencer | 0 | 0 | no corner | OpenROAD flow | met |
| `flow_slack_slow`, worst slack with a 5% derate | at least 0 ns | 1.54 ns | ss_n40C_1v60 library | OpenROAD flow | met |
| `flow_slack_fast`, worst slack with a 5% derate | at least 0 ns | 0.51 ns | ff_100C_1v95 library | OpenROAD flow | met |

`booster_detector` is missed at every corner, and `ota_gain` at ff with 1.62 V and 85 C. Both stand in `signoff/pending`.

`top` at each corner, with the idle drift per cycle that the settling guard takes off and the input-referred offset that it implies (the drift over the gain of 4), and the booster's benefit from `unboost`:

| Corner | `settle_rise_ns` | `settle_fall_ns` | `drift_mv` | Offset | Unboosted | `gain_ns` | Share of `tau_lin_ns` |
|---|---|---|---|---|---|---|---|
| tt | 35.4 ns | 29.0 ns | -7.0 mV | -1.8 mV | 39.2 ns | 3.66 ns | 0.72 |
| ss_cold | 45.1 ns | 42.1 ns | -8.9 mV | -2.2 mV | 47.6 ns | 2.51 ns | 0.42 |
| ss_hot | 51.4 ns | 48.1 ns | 1.6 mV | 0.4 mV | 55.0 ns | 3.62 ns | 0.51 |
| ff_hot | 34.3 ns | 28.1 ns | -4.5 mV | -1.1 mV | 38.2 ns | 3.92 ns | 0.83 |

The booster pays at every corner, above the aim of 0.4 of `tau_lin_ns`. `boost` sets each step's charge against the corner's own C1 times the input step, because the MIM capacitance moves by about 13% with the corner's cap setting and C2 moves with it. Its figures at each corner:

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| `q_idle_fc` | +11.0 fC | -9.7 fC | +21.8 fC | +21.2 fC |
| `charge_up_pct` | 93.4% | 82.4% | 86.1% | 101.5% |
| `charge_down_pct` | 89.7% | 89.8% | 70.5% | 87.5% |
| `tau_ratio` | 1.18 | 0.87 | 1.16 | 1.11 |
| `sat_min_mv` | 105.4 mV | 51.7 mV | 111.7 mV | 47.0 mV |
| `timeout_ns` | 11.6 ns | 13.5 ns | 12.8 ns | 12.8 ns |
| `iq_ua` | 68.9 uA | 53.5 uA | 63.3 uA | 79.3 uA |
| `done_tripped` | 0 | 0 | 0 | 0 |

In power-down, `pd` gives a droop of 0.31 mV/us at tt, 1.40 mV/us at ss_cold, 0.19 mV/us at ss_hot and -0.96 mV/us at ff_hot, against an aim of 5 mV/us.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 V to 1.98 V |
| VIN | input | Sampled in phi1, VCM ± 0.175 V; a 0.5 V output step takes 0.125 V |
| VCM | input | Common-mode level, 0.9 V |
| IBIAS | input | 10 uA sunk into the macro. The chip's bias generator sleeps with PD. |
| PHI1, PHI2 | input | Non-overlapping 5 MHz clocks, 95 ns high, 5 ns gaps, also running in power-down |
| PD | input | Power-down, active high and asynchronous. It must be high while the supply ramps. |
| VOUT | output | Integrator output, 0.55 V to 1.25 V, for a 0.5 pF load |
| READY | output | High once the integrator is reset and settled after PD falls |

## Operation

In phi1 the input is sampled on C1 (eight 250 fF MIM units) and on the booster's C2 (one unit). At the rising edge of phi2, C1 dumps C1·(VIN - VCM) into the OTA's virtual ground x, and C2 is flipped onto the booster's charge amplifier, whose current is mirrored eight times onto VOUT. The mirrors conduct while the macro is powered, and their outputs are steered to VCM while the booster is idle, so that no switching transient reaches VOUT. The booster is armed at phi2's rising edge and steers its outputs back to VCM once the detector has seen a starved mirror and both conduct again, or at a timeout from a ramp of IBIAS's current on an NMOS gate capacitor, 11.6 ns at tt and 13.5 ns at ss_cold. The OTA settles the rest with the booster disconnected. The gain C1/CI is 4.

While PD is high every phase is low, every branch is off and VOUT is held on CI. When PD falls the bias restarts, the sequencer's gated clock starts, RST holds CI shorted so that the OTA sits in unity gain at VCM, and a count runs. RST falls one period before READY rises, 1.4 us to 1.6 us after PD falls. The integration phase is held off until READY, so the output is still at VCM when READY rises, whatever the input. When PD rises, RST rises and READY falls without waiting for a clock.

## Blocks

| Block | Source | Contents |
|---|---|---|
| `ota` | `xschem/ota.py` | Folded cascode with a low-Vt NMOS input pair in weak inversion, cascoded input drains, PMOS folding sources with NMOS catches, and output cascodes held by two auxiliary amplifiers with clamped outputs. In power-down its output devices are driven off. |
| `bias` | `xschem/bias.py` | Everything from IBIAS, with replica cascode and auxiliary-amplifier references, power-down switches and a weak IBIAS clamp |
| `booster` | `xschem/booster.py` | C2 and its switches, charge amplifier M1 to M4 at 5 uA idle, P and N mirrors of gain 8 with cascoded inputs whose outputs are steered between VOUT and VCM, DONE detector with legs of their own current and its latches |
| `scnet` | `xschem/scnet.py` | C1, CI, low-Vt transmission gates S1 to S4 for bottom-plate sampling, a dummy on x for S4, and the reset switch |
| `clkdrv` | `xschem/clkdrv.py` | Phase gates and buffers, delayed phases, power-down gating at the first gate, booster arm and timeout |
| `seq` | `rtl/seq.sv` | Wake-up sequencer, synthesised by Yosys to sky130_fd_sc_hd and written out as SPICE |
| `bhima_core`, `bhima` | `spice/` | The hand-written levels above the leaves |

The OTA is also drawn, by the Magic script `layout/ota.tcl`, which places the kit's device generators in a fixed floorplan and draws every wire. The input pair and the folding sources are interdigitated in common centroid with dummies at the ends, and the NMOS mirror is a common-centroid row. The block is 53.7 um by 62.0 um. Its layout matches the sheet, and every row that uses the OTA runs on its extracted netlist. `signoff/ota.toml` holds the drawn block to the gain row on its own.

![Layout of the OTA](doc/ota_layout.png)

The booster is drawn by `layout/booster.tcl` in the same manner, in bands of rows that each share one channel of metal2 tracks, one track a net, joined between bands by metal4 spines. M1 and M2 sit in three p-wells of one deep n-well, M1's pockets at the ends and M2's in the middle with dummies outside, and M3 and M4 in n-well islands in the same order. The P and N mirrors are common-centroid rows with the input unit in the middle and dummies at the ends, and every logic gate is an NMOS under its PMOS in one slot. C2 is one 250 fF unit of C1. The mirror gates take their band's top track above a supply track, and the spines of the mirror gates and of the charge amplifier's bias run outside the block, clear of the S3, window and enable lines, because each femtofarad from a line that swings once in a boost returns about 14 fC on VOUT. The block is 77.8 um by 210.3 um, over its budget of 60 um by 50 um. Its layout matches the sheet, and every row that uses the booster runs on its extracted netlist. `signoff/booster.toml` holds the drawn booster to the zero-input charge row on its own.

![Layout of the booster](doc/booster_layout.png)

Each leaf's sheet `xschem/<block>.sch` is typed out by its script, which holds the sizes and the reason for each. Edit the script and run it, never the sheet; `tests/test_schematics.py` fails when the two differ. The benches are plain ngspice decks in `bench/`, and the figures that ngspice's own `meas` cannot give are computed by the Python package `measure/`, which has its own tests.

The sequencer has two benches of its own, each run once and not at the analog corners. `seq` runs in Icarus with the kit's Verilog cell views. Its self-checking bench `bench/seq_tb.sv` places the RTL inside the macro's real-number model and counts failed checks. Each wake-up must raise READY on the eighth PHI1 edge after PD falls, 1.4 us to 1.6 us after it and one period after RST falls, with VOUT within 1 mV of VCM. PD rising in PHI1 high, in the gap or in PHI2 high, and a 20 ns PD pulse, must set RST and clear READY within 5 ns, and no gated clock edge may reach the flops while PD is high, also when the clocks stop and restart. The reset test `bench/seq_reset_tb.sv` counts unknown samples of RST and READY from the first PD assertion on, on the RTL and on the synthesised netlist. `flow` takes `rtl/seq.sv` through the stock OpenROAD-flow-scripts on sky130hd with `flow/seq.mk` and `flow/seq.sdc`, then times the routed block with OpenSTA at the kit's ss_n40C_1v60 and ff_100C_1v95 libraries, one at a time, with a 5% derate. `measure/seq.py` and `measure/flow.py` run them and read their results.

## Model

`model/bhima_model.sv` is a timed real-number model of `bhima` for Icarus, with the ports VIN, VCM, PHI1, PHI2, PD, VOUT and READY. IBIAS and the supplies are left out, so the model assumes a bias current of 10 uA and a supply inside its range. The model holds the sequencer's own RTL (`rtl/seq.sv`, with the kit's functional model of the clock-gating cell), so READY and RST follow the real count from PD falling. In phi1 the input is sampled. When S3 closes after PHI2 rises, C1's charge kicks VOUT away from its new final value, the booster injects its share of C1·(VIN - VCM) as a delayed exponential until its outputs turn off, and the OTA drives the effective load with a tanh law that slews at its slew current and settles with its closed-loop time constant. VOUT is stepped every 0.1 ns by the midpoint rule while the booster runs or the OTA slews, and by the exact exponential once the OTA is linear. The settled value takes the OTA's finite gain into account. VOUT holds while PD is high and goes to VCM while RST is high.

Every parameter is a physical quantity with its unit in its name, and the defaults are the tt values below. The `model` bench sets them at its corner from its own block runs: the `boost` deck for the booster's charge, delay, time constant, on-time and idle charge, C1's unit and the S3 delay, an OTA deck (`bench/model_ota.sp`) for the capacitance at x and VOUT and the gain, an unboosted copy of the core (`bench/model_network.sp`) for the linear time constant and the slewing time of a rising and a falling 0.5 V step, and `bias_start` for the bias restart. It then runs the model and the transistors of `top` on the same sequence and compares the settling of the four 0.5 V steps. Because the unboosted network's tail decays faster on falling steps, the model keeps one effective transconductance and one slew current for each direction, and each slew current is the one that gives the network's time from 80% to 40% of the step's error with the tanh law.

The model's parameters at tt, from `signoff sim` of `model` at tt at commit 9598d5d on the schematic with the extracted OTA and booster:

| Parameter | Value | Source |
|---|---|---|
| `c1_f`, `ci_f` | 1989 fF, 497 fF | eight and two MIM units, from the `boost` deck's probe unit |
| `cx_f` | 482 fF | OTA deck, x's capacitance less C1 and CI |
| `cload_f` | 1193 fF | OTA deck, VOUT's capacitance less CI, with the 0.5 pF load |
| `gm_rise_s`, `gm_fall_s` | 1.91 mS, 2.42 mS | unboosted network, tails of 5.03 ns and 3.97 ns (the OTA deck's small-signal gm is 1.73 mS) |
| `islew_rise_a`, `islew_fall_a` | 85.3 uA, 92.9 uA | unboosted network, slewing in 4.78 ns and 4.10 ns (103 uA and 106 uA at the OTA deck's operating points) |
| `ota_gain` | 89.3 dB | OTA deck, gm over the output conductance at 1 kHz, VOUT at 0.9 V |
| `phase_delay_s` | 2.21 ns | `boost` deck, PHI2 to S3 closing |
| `boost_fraction_rise`, `boost_fraction_fall` | 88.3%, 94.1% | `boost` deck, net of the idle phase |
| `boost_idle_c` | 12.1 fC | `boost` deck, zero input |
| `boost_delay_s`, `tau_boost_s` | 3.13 ns, 5.36 ns | `boost` deck, exponential fitted up to turn-off |
| `boost_on_s` | 12.28 ns | `boost` deck, PHI2 to the outputs turning off |
| `wake_s` | 224 ns | `bias_start` |

Settling of the worst 0.5 V step on the model and on the transistors of `top`'s sequence, from `signoff sim` of `model` at each corner at commit 9598d5d (the CI run of 5c84de2 runs it at tt and gives the same figures). The locked row `model_agreement` holds `settle_err_pct`, the largest step-by-step difference, to 10% at tt.

| Corner | Model | Transistors | `settle_err_pct` | Model and transistors, each step in order | Bench time |
|---|---|---|---|---|---|
| tt | 35.53 ns | 35.43 ns | 1.2% | 35.53/35.15, 28.64/28.66, 35.53/35.43, 28.64/28.98 ns | 7.3 min |
| ss_cold | 43.98 ns | 45.08 ns | 4.3% | 43.98/44.23, 40.29/42.05, 43.98/45.08, 40.29/42.09 ns | 6.1 min |
| ss_hot | 49.30 ns | 51.43 ns | 4.2% | 49.30/49.51, 47.79/48.11, 49.30/51.43, 47.79/47.98 ns | 7.3 min |
| ff_hot | 32.08 ns | 34.27 ns | 14.6% | 32.08/33.58, 23.97/27.53, 32.08/34.27, 23.97/28.09 ns | 6.4 min |

The row is met at tt. At ff_hot the model settles the falling steps too early, because the booster delivers less in the running macro than in its own deck, as the model's failures record. The model's READY comes 1460 ns after PD falls at every corner, and the transistors' within 1 ns of it.

`make record` runs the model alone for 50000 cycles of a seeded random input and 50000 cycles of a sine, and writes each settled sample and a summary (gain, settled error, error against an ideal integrator, READY latency) under `build/record/`. In a run at commit 9598d5d the 100000 cycles took 155 s, 644 cycles a second, against 27.0 s for one transistor cycle (the top deck's 435 s for 16.1 PHI periods in the tt run above), so the model runs about 17400 times faster. It gave a gain of 3.9991 (-0.024% from the OTA's finite gain), a worst settled error of 0.008 uV against the model's own final value, a worst error of 3.1 mV against an ideal integrator of gain 4, and READY 1460 ns after PD falls. The planted fault `tests/faults/short_timeout.patch` draws the booster timeout's gate capacitor 0.7 um long, which ends each boost about 2 ns after PHI2. It moves the model's on-time and charge share, and `booster_charge_up` catches it (2.1% at tt and 2.4% at ss_cold in `signoff sim` of `boost` on a patched copy).

## Building and testing

The project needs the machine's `signoff` command, the project's sign-off tool, which runs the benches at every corner and holds each figure to the specification. Only its last line SIGNOFF PASS is a sign-off. It also needs ngspice, xschem, Yosys with `read_slang`, Icarus Verilog, OpenROAD with OpenROAD-flow-scripts under `FLOW_HOME` (by default /opt/orfs/flow), Python 3 and the sky130A kit under `PDK_ROOT`.

| Command | What it does |
|---|---|
| `make build` | Netlists the five leaf sheets, synthesises the sequencer to SPICE and draws the OTA's and the booster's layouts |
| `make png` | Draws `doc/ota_layout.png` and `doc/booster_layout.png` from the layouts |
| `make sim` | Builds, then runs `top` at tt and prints its figures |
| `make record` | Runs the model's long record and prints its summary and speed |
| `make datasheet` | Draws the datasheet's plots into `doc/` from a signoff run's data files, by default CI's own under `build/signoff` |
| `make test` | What CI runs: builds, runs `signoff run` on each configuration in `signoff/`, prints `signoff/pending` and runs the unit tests |

`.ci/run` installs what the build needs, calls `make test`, and then `make datasheet`, which checks that the plots can be drawn from the run's own data.

## Run times

The CI run of commit 5c84de2 took 45.3 minutes on this machine (8 cores, one ngspice thread a run), with 300 minutes of CPU.

| Part | Wall time |
|---|---|
| `make build`, sheets, sequencer and both layouts | 11 s |
| `signoff run signoff/bhima.toml`, every bench at every corner and the three planted faults | 2544 s, of which the rows took 2210 s and the faults 334 s |
| `signoff run signoff/booster.toml` | 71 s |
| `signoff run signoff/ota.toml` | 68 s |
| Unit tests | 5 s |

`unboost` is the longest bench, at about half an hour with its four corners side by side. The 30 `mc` samples run at reltol 1e-5, which resolves the 20 uV band of the small step: two seeds at reltol 1e-5 and 1e-6 agreed within 0.014 ns.

## Open items

`signoff/pending` lists what is still open: a DONE detector that trips, a booster within its area budget, and the misses at the crossings of the specification's ranges on the reworked booster. Note that the model agrees with the transistors within 4.3% at ss_cold and ss_hot but only within 14.6% at ff_hot, where the locked row does not apply. `doc/failures.md` records each design failure met so far, and `doc/design_review.rst` the review of the plan with the test that covers each finding.
