# Design failures

Each failure met while building the first cut, with its cause and its fix. Every figure here is from the schematic: from `signoff sim` of the bench named, at the corner named, or, where no bench is named, from a scratch deck of the single block that was run while it was designed and is not kept. "Open" marks a failure that this cut does not mend and that stands in signoff/pending.

## Integration

**VOUT 97 mV from VCM at READY.** The first `top` run at tt settled every step, but VOUT sat 97 mV below VCM when READY rose. The inner nets `pd` and `rst` of `bhima_core` carried clkdrv's buffered outputs, and ngspice, which ignores case, read them as the ports `PD` and `RST`. The sequencer's RST therefore fought clkdrv's reset buffer and left the reset switch half on. A `bhima_core` run with RST from an ideal source hid it. Fix: the nets are now `sleep`, `sleepb`, `reset` and `resetb`, and clkdrv's own inputs are `PD_in` and `RST_in`.

**11 mV step at RST falling.** With a 16/40 um reset switch, its channel charge moved VOUT by 11 mV when RST fell, so VOUT missed VCM at READY. The switch only has to close the OTA into unity gain for over a microsecond. A 2/1 um pair cut the step but put its R·CI lag at the reset crossover, and the reset phase margin fell from 53 deg to 45 deg. Fix: a 0.42/2 um switch of each type, whose equal channel areas cancel and whose resistance puts the lag well below the crossover. The step is now 1.7 mV and the reset margin 58 deg at tt.

**First step after READY 31 mV short at ff_hot.** S4 opens first at the end of phi2 and leaves half its channel charge on x, which every integration carries into the next phase. The phi2 just before READY is gated off, so the first integration missed that charge while the idle cycle's drift counted it, and the guard withheld `first_settle_ns`. Fix: a half-size dummy on x, switched against S4, moves that charge to the start of the next integration, so every integration carries the same. A second dummy for S2 on C1's top plate was tried and taken out, because S2's charge had been set against S4's, and without it the drift per cycle rose from -2 mV to +12 mV at tt and to +39 mV at ff_hot.

**Settling of 59 ns at ss_cold and a first step of 61 ns.** The booster's outputs stayed on until the 25 ns timeout at ss_cold, although the boost itself was over by about 15 ns, and for the rest of that time the idle imbalance of the mirrors held VOUT 50 mV to 65 mV off against the OTA. Fix: the timeout shortened from 20 ns to 13 ns at tt, with a 151 fF ramp capacitor in place of 233 fF. Settling is now 52 ns at ss_cold and 37 ns at tt.

**The booster costs settling time at ss_cold and ff_hot (open).** `signoff sim` of `unboost` runs bhima beside a copy whose booster is never armed. The booster gains 2.83 ns at tt and 4.46 ns at ss_hot, but the unboosted copy settles 5.24 ns sooner at ss_cold and 0.16 ns sooner at ff_hot. At those corners the booster's idle charge is larger than a whole 0.5 V step's 250 fC, and the OTA must settle what it leaves on VOUT. The booster's lower idle current, tracking mirrors and a detector that trips must close it.

**VOUT not held in power-down at the hot corners.** In `signoff sim` of `pd` on the first cut, VOUT held from 1.15 V stepped by 37 mV to 69 mV as PD rose in mid-phi2, then climbed by 12 mV over 2 us at tt, 23 mV at ss_hot and 675 mV at ff_hot, where it reached 1.79 V. The low-Vt PMOS output devices of the OTA and the booster leaked about 0.2 uA into VOUT. Fix: in power-down the OTA's PMOS cascode is driven fully off through its auxiliary output and its mirror is pulled down, and the booster's outputs reach VOUT only through standard-Vt steering switches in series with the off mirror switches. Scratch decks of each block with PD high give the OTA about 30 pA and the booster under 2 pA into VOUT at ff_hot. `signoff sim` of `pd` at ff_hot now gives a step of 11.7 mV and a change of -0.9 mV over the next 2 us, with VOUT between 0.647 V and 1.162 V.

## OTA and bias

**Reset phase margin of 26 deg.** Long-channel cascodes put the folding-node pole at 1.6 Grad/s with about 190 fF on it. Fix: a short NMOS cascode above each input device, a short cascode on the mirror side and an output cascode at L = 0.75 um.

**Slew current of 49 uA.** With the tail current above the folding sources' current, the slew current is about twice the source current less the tail. Fix: eight 10 uA source units a side against thirteen tail units.

**Noise of 102 uV to 104 uV.** The kit's low-Vt NMOS channel noise is about 1.6 times 2qI, and the mirror and sources added to it. Fix: a narrow mirror and 16 um source units. The estimate is now just under 100 uV.

**Folding-source VDS drifting with temperature.** A plain diode for the PMOS cascode bias moved the sources' VDS from 0.21 V at ss_cold to 0.33 V at ss_hot, since the cascode sits in weak inversion and the diode in strong. Fix: a replica diode with a poly resistor carrying 10 uA.

**No operating point for .noise.** The noise analysis found no operating point of its own and wrote no integrated plot. Fix: a `.nodeset` of 0.9 V on x and VOUT.

**DC gain 52 dB at tt and 35 dB at ss_hot.** The low-Vt PMOS has a gm/gds of only 8 to 30 at the 0.15 V to 0.3 V left for each device at 1.62 V, and at ss_hot with VOUT at 1.25 V the output cascode sat at its saturation edge. Longer devices load the folding node and lose the reset margin. Fix: weak-inversion output cascodes whose levels come from replicas, each held by an auxiliary amplifier. With the auxiliary amplifiers disabled, a scratch deck of the schematic gives the plain branch 55.1 dB at tt, 55.4 dB at ss_cold, 48.0 dB at ss_hot and 53.5 dB at ff_hot, lowest at 1.25 V. `signoff sim` of `ota_dc` then gives 73.7 dB at ss_hot, the lowest corner.

**Auxiliary loop slower than the reset loop.** The PMOS cascode's amplifier crossed unity at 80 MHz to 112 MHz (`signoff sim` of `ota_ac`), under the phi1 and reset crossovers of 108 MHz to 166 MHz, because the gate and well of its 20 um by 2 um clamp loaded aux_p. Fix: a clamp of one 1 um finger, with its replica diode drawn in 1 um fingers alike.

**vclampp restarting in 907 ns at tt.** Its replica diode was fed 50 nA, so vclampp slewed down to its level long after the other lines had settled. Fix: 0.4 uA in a diode of 32 fingers, so that the clamp still carries a thirty-second of it at the output's level. This moved the gain the wrong way, from 75.0 dB to 73.7 dB at ss_hot, since the clamp at L = 0.5 um leaks more than its replica at the output's drain voltage.

**aux_p 0.39 V above its level on falling steps (open).** In `top` at ss_cold fold2 falls to 0.76 V on each falling 0.5 V step, and aux_p rises from 0.71 V to 1.11 V, against an aim of 150 mV. The one-finger clamp needs that much to take the amplifier's current. aux_n stays within 0.19 V of its level. The falling steps still settle in 46.0 ns, under the rising steps' 50.3 ns (`signoff sim` of `top` at ss_cold). A wider clamp loads aux_p and slows vclampp's restart, as in the two entries above.

**Reset and auxiliary margins lost to the drawn folding node.** On the extracted layout `signoff sim` of `ota_ac` gave a hold and reset margin of 31.3 deg and an auxiliary margin of 30.8 deg at ss_cold. Only fold2 matters here, since taking fold1's wiring out of the extracted netlist changed neither figure. Its 42 fF of wiring nearly doubled the node's capacitance, and Mcascode2 carried only 10.8 uA there (0.19 mS). Fix: forty source fingers a side instead of 35, so that the output branch carries 26 uA at tt, a 17 um Cout (0.58 pF instead of 0.34 pF) that lowers the phi1 and reset crossovers, and a 4 um Caux_p. The larger branch current alone gave 47.2 deg and 45.3 deg at ss_cold, but it raised the noise estimate to 101.7 uVrms on the schematic. The larger Cout brings the noise back down. The margins below come from `signoff sim` of `ota_ac` on the extracted OTA.

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| `pm_hold_reset_deg` | 54.9 | 55.5 | 56.5 | 52.2 |
| `pm_aux_deg` | 53.6 | 55.7 | 56.7 | 50.4 |
| `pm_deg` | 84.3 | 98.9 | 89.2 | 81.7 |

These changes move three figures the wrong way. `top` now settles in 37.6 ns at tt and 52.2 ns at ss_cold, where it took 35.0 ns and 48.5 ns before. The gain of `signoff/ota.toml` falls from 74.1 dB to 71.6 dB at ss_hot, and the average supply current in `top` at tt rises to 387 uA. A scratch copy of the noise deck without the per-device shares gives 96.9 uVrms at tt and 85 C on the extracted OTA, where the earlier design gave 96.1 uVrms. Halving the PMOS cascodes to 15 um was also tried. It left the reset margin where it was and cut the auxiliary margin, because the smaller gate load on aux_p raised that loop's crossover.

**Saturation margins not read.** In an ngspice control block `$model[vds]` reads as an element of a list, so the `ota_dc` deck found no device. Fix: each suffix variable carries its bracket.

**Step to 1.25 V short by 5.7% at ff, 1.62 V and 85 C.** At that crossing `make crossings` gave the first cut's OTA 33.0 dB, and in `top` the rising 0.5 V step from 0.75 V to 1.25 V fell 5.7% short once the idle cycle's drift was taken off, so the guard withheld its settling. Fix: the gain-boosted output cascodes. The revised design settles that step in 46.0 ns there.

**Gain of 65.6 dB at ff, 1.62 V and 85 C (open).** `make crossings` on the revised design gives the extracted OTA 65.6 dB at 1.25 V at that crossing, 0.4 dB under its row. The NMOS cascode's auxiliary amplifier keeps only 13.7 mV of saturation margin there, against 61 mV at ff_hot, because the low supply and the high temperature squeeze its output range. Its output stage needs more room at the low supply.

**ota_dc and noise void on the extracted OTA.** Both benches probed the OTA's devices by their sheet names, and the extracted netlist numbers its devices afresh, so ngspice stopped on the first probe and neither `ota_gain` nor `noise` was measured on the layout. Net names survive extraction. Fix: `ota_dc` reads each auxiliary-amplifier device's VDS and VDS,sat from a probe replica of the same model and size in the testbench, whose terminals are ideal copies of the OTA's node voltages, so it draws nothing from the OTA. On the schematic the replicas give every device's margin as the direct probes did, within 1 nV at tt and ss_hot. `tests/test_ota_dc_replicas.py` holds the replicas to the sheet's sizes and nets. The noise bench now writes every contributor's integrated noise, and `measure.noise` sums the shares by top-level instance and names the five largest single contributors by whatever names the run gives. On the extracted OTA, `signoff sim` of `ota_dc` gives 74.1 dB at ss_hot, the lowest of the four corners, and `noise` gives 96.1 uVrms at tt and 85 C. The layout moves the noise the wrong way, from 93.9 uVrms on the schematic, and the bias's share rises from 3.3% to 4.5%.

## Switched-capacitor network, clock driver and sequencer

**Drift of -15 mV to +26 mV a cycle.** S4's channel charge reached C1's top plate. Fix: S4's NMOS width set against S2's, 30 um against 12 um.

**Narrow low-Vt NMOS fingers.** In 2 um fingers the low-Vt NMOS had 35 kohm at ss_cold, against 4.2 kohm in 8 um fingers, because narrow fingers raise the threshold. Fix: fingers of 6 um or wider.

**Leaking logic PMOS.** pfet_01v8 at L = 0.15 um leaks 55 nA/um at ff_hot. Fix: the logic PMOS in clkdrv and in the booster's gates are pfet_01v8_hvt, at 86 pA/um. Low-Vt logic PMOS had drawn 4.3 uA in power-down in the booster alone.

**Non-overlap margin under 1 ns.** Gate capacitors on the slow delay stages stretched the chain. Fix: those loads taken out, and each phase's first NAND waits for the other phase's delayed complement.

**Unwanted cells from Yosys.** It mapped an lpflow isolation buffer and one PD inverter per flop. Fix: the lpflow cells are excluded and `opt` runs after `dfflibmap`. Yosys also does not expand `$PDK_ROOT`, so the script links the Liberty into its build folder.

## Sequencer

**RST never fell in Icarus.** A scratch run of the RTL with the kit's functional cell models showed RST never falling after PD fell. The same symptom appears whenever PD is high from time zero without an edge, for example when PD is set high by its declaration. Icarus raises no event for a declaration's initial value, so the flops' clear on `posedge PD` never runs. `awake` and `count` stay unknown, RST is computed from them, and `count + 1` keeps the count unknown after PD falls, so RST stays unknown and never falls. The kit's models are not the cause. With the same stimulus the synthesised netlist is cleared by the PD level, because the kit's flops are user-defined primitives, and it wakes after the count with -DFUNCTIONAL and with the timing views, with or without UNIT_DELAY. USE_POWER_PINS must stay undefined, because the RTL instantiates the clock gate without supply pins, and with it defined the gate's VPWR floats and the gated clock is unknown. Fix: the reset test drives PD from unknown to high 5 ns after time zero, as a supply ramp does, and the model passes PD to the sequencer through a 0.1 ns delay for the same reason. A scratch copy of the reset test with PD high from its declaration counts 2045 unknown samples on the RTL and none on the netlist.

## Booster

**C2's charge arrived before the outputs were enabled.** arm and p2/p2d come from the same edge. Fix: S3 closes through a local delay after p2d.

**Enable kick of -180 fC a phase.** Enabling the cascodes kicked the mirror gate lines through the output drains. Fix: one dummy mirror unit a side, switched against en.

**Slow cascode gates after enable.** Charge sharing with a 10 uA follower left the gates settling for 10 ns to 20 ns. Fix: MOS reservoirs and small MIM capacitors driven from en and its complement.

**S2's channel charge multiplied by 8.** It entered the charge amplifier at closing and came out as -36 fC. Fix: S2's PMOS twice its NMOS width, so the two charges cancel near 0.64 V.

**Detector leg at mid-rail at idle.** The short P replica carried about twice its current at a high drain voltage. Fix: cascoded replicas.

**No model bin at ss.** pfet_01v8_hvt at W = 0.42 um, L = 0.5 um has no valid bin at ss. Fix: L = 1 um.

**DONE detector never trips (open).** A 0.125 V step discharges C2 in about 1.5 ns, shorter than the mirror pole and the legs' response, and a starved gate line discharges only through its own shrinking current, so no leg reaches the 2:1 trip. The timeout ends every boost.

**Zero-input charge at the corners (open).** q_idle is -430 fC at ss_cold and +343 fC at ff_hot, against -28 fC at tt. The P output's drain sits near 0.4 V while the plain diode's VSG spans 0.30 V to 0.71 V across corners, so the P mirror's gain drifts by -14% to +4%, and that acts on about 110 uA of idle output current for the whole timeout. A cascoded input diode cut ss_cold to -117 fC in a scratch run.

**M3 below saturation at tt, ss_hot and ff_hot (open).** vb tracks the PMOS threshold and the N mirror's gate tracks the NMOS threshold, so M3's margin is -70 mV to -186 mV except at ss_cold.

**Enable kick and disable tail of the switched outputs.** With a switch between the output units and their cascodes, the output units' drains moved by 0.3 V to 0.4 V at every enable, and after each disable the cascode sources relaxed into VOUT through the cascodes. The zero-input charge was these two transients (-25 fC and +20 fC to +33 fC at tt and ff_hot), not the mirrors' steady mismatch, and they did not track over corners. Smaller P cascodes (4/1) cut the tail but not its spread. Fix: the mirrors conduct while the macro is powered, and two switches at the cascode drains steer the output current to VOUT or away from it. The disable tail fell to 3 fC to 5 fC.

**A local dump node wandered.** Two diodes from the supplies took the steered-off current and let the node fall to 0.61 V at ss_cold, where the short N cascode's current then stepped at enable (-61 fC). Fix: the outputs are steered to VCM, which sits at VOUT's level. Note that VCM then carries the difference of the idle output currents, a few uA, while the outputs are off.

**S2's kick multiplied by 8 at the outputs.** The charge amplifier's currents parted by about 1.5 uA for 2 ns after S2 closed, which the mirrors turned into -25 fC at tt. Fix: S2's PMOS widened from 8 um to 14 um. The kick tracks the NMOS and PMOS thresholds, so it is cancelled at tt only.

**DONE tripped on a gap between the leg flags.** The legs respond in about 1 ns, and during a 0.125 V step there was a moment in which neither flagged while the P mirror still boosted, so done fell after 3 ns with 5% of the charge at tt and ff_hot. Fix: settled must hold for about 1.4 ns before it counts. This moves the trip later, and at ss_cold, ss_hot and ff_hot the timeout now ends the boost first (open).

**P mirror gain low at ss_cold.** The zero-input charge at ss_cold (-40.8 fC in `signoff sim` of `boost`) comes from the P mirror, not the N. In a scratch run of `boost` the P output carried 0.924 of eight input units at ss_cold and 1.028 at tt, while the N output carried 1.003 and 1.005. At ss_cold gp sits at 1.0 V and plevel at 0.16 V, so the P input cascode is close to triode and the input unit sees about 67 mV more drain voltage than the output units. Raising plevel with wider level devices brought ss_cold to 0.946 and tt to 1.000, but at ff_hot it left the P input unit too little drain voltage to follow a step (the rising step delivered 12% to 25% of its charge), so it was dropped. Widening both P switches (MPS and MPSI) changed nothing, and an input cascode as narrow as an output cascode moved ss_cold to 0.955 and tt to 1.025. The cause was the standard-Vt steering switch MPDUMP, which dropped 0.25 V at idle and left the output cascodes at 0.05 V. Fix: MPOUT and MPDUMP in low Vt at L = 0.35 um. The P output now carries 1.03 of its share at ss_cold while the outputs are off, in a scratch copy of `boost` on the drawn booster.

**Detector legs stalled below the replicas' range (open).** At ss_cold the leg gates (standard NMOS, high-Vt PMOS) switch near 0.45 V, below the replica cascodes' range of about 0.57 V to 1.05 V. A leg falling towards the gate's threshold therefore took its N replicas out of saturation, the net leg current collapsed and the leg stalled between the followers, so pboost never cleared and the timeout ended the boost. Low-Vt gates (PMOS 1.5/0.35 um) hold the legs near 0.8 V at ss_cold in a scratch run. Note that the gates must stay small, because a 4/0.35 um PMOS gate and a 4/0.35 um follower made the leg slow to resolve 1.4 uA at ff_hot.

**Enable kick through the detector replicas (open).** While the outputs are off the replica drains collapse to the rails. At enable they rise by about 0.5 V and couple through their gate-drain capacitance into gn, which raised the N mirror's input from 5.4 uA to between 8 uA and 9.7 uA for about 1 ns at tt. This kick is negative and partly cancels the P mirror's excess at tt, ss_hot and ff_hot. One replica unit a side a leg halved it (ss_cold -40 fC to -28 fC in a scratch run), and replicas that conduct at all times removed it. Without it the idle charge in a scratch run was +16 fC at tt, -17 fC at ss_cold and about +30 fC at ss_hot and ff_hot, the last two from the S2 and S3 kick on node a (about +7 uA out for 3 ns at ff_hot). Note that replicas that conduct at all times keep the leg inverters at their threshold, which raised the idle supply to 153 uA at tt and 274 uA at ff_hot. Current-starved leg inverters (4 uA from ibp and ibn) brought tt back to 97 uA but then resolved too slowly to trip at all.

**The detector's trip point against the boost's tail (open).** The mirrors' difference decays slowly after the peak (a time constant of about 3 ns at tt and 5 ns at ff_hot), so a trip at a fixed difference is either late or ends the boost early. With 2 uA a unit the flags clear at about 11 ns at tt against a 12.9 ns timeout. With 4 uA the falling step at ff_hot peaks barely above the trip, and the no-starvation window (2.6 ns after S3 at ff_hot) ended both steps' boosts at 4 ns with 26% and 21% of the charge. A longer window (C 4.25 um a side) let the flags set, but raised the idle charge to +31 fC at ff_hot and -37 fC at ss_cold and still delivered only 54% and 41%. Ratio legs (two units against three, no current of their own) tripped at 12.4 ns at tt and missed the rising step at ff_hot. A flag read at a threshold near the leg's quiet level set early, but cleared late and set falsely at idle at ff_hot. All of these were scratch runs of `boost`.

**P mirror starved at ff_hot.** On the drawn booster the rising step delivered 57.7% at ff_hot (`signoff sim` of `boost`). A scratch copy of that run with the mirror currents saved showed M1 raising its current by 10 uA within 2 ns, while the P input unit took only 1.4 uA more, so gp held about 12 fC (100 fC at the outputs) when the timeout ended the boost. The input cascode MPCI set the limit. plevel sat 0.70 V below VDD, MPCI needed 0.57 V of it at idle, and the input unit was left with 0.12 V, which shrank further as the cascode's gate voltage rose with the current. A DC sweep of the P mirror alone gave a largest input current of 16.9 uA at ff_hot, 30.9 uA at ss_hot, 36.6 uA at tt and 60.5 uA at ss_cold. Fix: mirror units at L = 0.5 um, whose higher gate voltage leaves room for both devices, short and wide cascodes (7/0.5 um at the input, 6/0.5 um at the outputs) and a 2/0.5 um level cascode. The same sweep now reaches about 50 uA at ff_hot and 56 uA to 75 uA at the other corners, and the P input follows M1 within a few fC. These changes move three figures the wrong way. The booster grows from 64.8 um to 77.8 um in width. `tau_ratio` rises from 1.16 to 1.27 at ss_cold and from 1.27 to 1.31 at ss_hot. The saturation margin at ss_cold falls from 123 mV to 52 mV, because the longer P units sit at a higher gate voltage and lower gp, which is M1's drain.

**Long cascodes too far from their taps.** The first widening used cascodes of 12/1 um and 14.1/1 um in three fingers and 32 um steering switches, and Magic found p-diffusion more than 15 um from an n-tap in the cascode and steering rows (LU.3). Fix: the short two-finger cascodes above and steering switches of 16/0.35 um and 8/0.35 um, which the DC sweep rates the same.

**Step charge following the corners' capacitors and timeout.** With the P mirror mended, the two steps averaged 99.6% at tt, 113.8% at ss_cold, 94% at ss_hot and 83.6% at ff_hot (`signoff sim` of `boost` on the extracted booster). C2 is a MIM unit, about 13% large at the ss corners and 12% small at ff_hot, and the timeout ramp on its MIM capacitor ran from 11.1 ns at ff_hot to 17.5 ns at ss_cold (PHI2 to tout in a scratch deck of clkdrv and bias), while the charge amplifier finishes soonest at ss_cold. Fix: the ramp on a 4/7 um NMOS gate capacitor, whose thinner oxide and lower threshold at ff lengthen the timeout where the MIM shortened it. `timeout_ns` now runs from 11.6 ns at tt to 13.5 ns at ss_cold. `signoff sim` of `top` with the extracted OTA and booster still settles in 45.1 ns at ss_cold and 34.3 ns at ff_hot, against 44.7 ns and 35.0 ns in the CI run of ebbba50, so ss_cold moves 0.4 ns the wrong way. The P input unit is also a tenth wider than an output unit, so that the booster leaves part of the step to the OTA at the ss corners.

**Zero-input charge from the P mirror's gain at the hot corners.** With equal units, the new P mirror carried 1.045 of its input at ff_hot while the outputs were off, because its output units sat 59 mV higher in drain voltage than the input unit, whose cascode works near triode. The idle charge rose to +31 fC at tt, +45 fC at ss_hot and +48 fC at ff_hot, and the falling step at ff_hot fell to 63.6%. Input units a tenth wider on both sides and S2's PMOS narrowed from 14 um to 9 um left ss_cold at +10.7 fC but the others at +31 fC to +49 fC, with the falling step at ff_hot at 59.3%. The N input back at the output units' width moved ss_cold to -32.1 fC and its falling step to 113.1%. Fix: an N input unit of 5.25 um, between the two. The idle charge is now +11.0 fC at tt, -9.7 fC at ss_cold, +21.8 fC at ss_hot and +21.2 fC at ff_hot, and the drawn booster's own configuration gives the same within 0.4 fC. Note that the kit's NMOS models change bin at W = 5.05 um, so these small width steps do not scale the gain in proportion. All figures here are from `signoff sim` of `boost` on the extracted booster.

**Idle supply and VCM (open).** The always-on mirrors carry eight idle units a side, 43 uA at tt, so the booster draws 68.9 uA at tt (`signoff sim` of `boost` on the extracted booster at commit 1470964). Reaching 40 uA needs either a lower idle current in M1 and M3, which lengthens the tail and slows the mirror's input pole, or switched mirrors whose enable and disable transients are solved another way. VCM carries the difference of the P and N idle output currents while the outputs are off, which is the P mirror's gain error times 43 uA (about 1 uA at tt and 3 uA at ss_cold). A node that the booster holds itself would need a buffer that sinks and sources that difference at VOUT's level, and a passive dump of two diodes fell to 0.61 V at ss_cold, so VCM was kept.

**Booster share at the ends of the output range.** `boost` once held VOUT at 0.9 V only. Held at the level that each 0.125 V step ends at, the falling step to 0.55 V got 67.5% of C1 times the step and the rising step to 1.25 V 60.9% at tt, and the zero-input charge was +63.4 fC at 0.55 V and -62.9 fC at 1.25 V against +11.0 fC at 0.9 V (`signoff sim` of `boost` at commit a14e2d4). The mirrors' steady currents were not the cause at tt. In a scratch copy whose dump switches took their far side from a source at VOUT's level, the ends fell to +20.6 fC and -4.6 fC. The output drains pdrain and ndrain idle near VCM and move to VOUT's level at each enable, and their charge goes to VOUT. It is held in the low-Vt P switch's channel, in about 35 fF of devices and 37 fF of wiring on each node, and in the cascodes' channels where they near triode at the range ends. At ss_cold the P stack also runs out of headroom at 1.25 V, and the zero-input charge there was about -175 fC in a scratch run. Fix: MPOUT and MPDUMP in standard Vt at L = 0.15 um. Their channels hold about a third of the low-Vt switches' charge, and MPOUT holds pdrain near 1 V while VOUT is low, so the P drain hardly moves at the bottom of the range. The shorter switch row moved the metal4 spines. The window ramp's spine left gn (3.2 fF to 0.1 fF) and the window's came beside nlevel (3.0 fF), and the zero-input charge at 0.9 V fell by 17 fC to 22 fC at every corner, to -26.7 fC at ss_cold. A P input unit of 4.3 um instead of 4.4 um brings it back. At 4.2 um the rising step took 113.2% at ff_hot, over the 110% of `booster_charge_up`. `signoff sim` of `boost` at commit ef8b2f6 now gives 81.5% at 0.55 V and 75.4% at 1.25 V at tt, and +33.1 fC, -1.6 fC and -51.7 fC of zero-input charge at 0.55 V, 0.9 V and 1.25 V. At 1.25 V the slow corners still take 43.0% (ss_cold) and 46.8% (ss_hot), since the P stack has only 0.37 V there. Two further steps were tried in scratch copies and not taken, because each moves the layout's couplings again. Cascode gates 0.1 V further from their sources, from ideal sources, made the ends 5 fC to 9 fC smaller, and a layout without wiring on pdrain and ndrain about 15 fC smaller.

## Layout

**Fingers 16 times too long.** The first placement of the tail drew fingers of 80 um, because Magic's device generator takes the width of one finger and the script passed the device's whole width. Fix: the script passes the finger width (the sheet's W over nf) to every generator call.

**Pins of narrow single-finger devices too close.** The two stripes of a 0.15 um single-finger device are only 0.44 um apart, so two via1 landings at the same height broke the metal2 spacing. Fix: such a device takes its source and drain at heights 0.6 um apart.

**Long aux_p wire.** The first layout kept the clamp in the tail row, so aux_p ran 35 um up the corridor and carried 27 fF of wiring, more than Caux_p itself. Fix: the one-finger clamp sits in a well of its own beside the corridor, where aux_p passes, and the wiring fell to 13 fF.

**Capacitor plates too close to the spines.** Magic's capm.11 rule keeps a MIM top plate 1.34 um from any metal3 of another net, and the first placement put Cout and Caux_p within 1 um of the auxiliary spines and of each other. Fix: the capacitors moved right and up, clear of the corridor, and their bottom-plate risers land on the VSS track between the branch row's pins.

**Latch-up rules with taps at the edges only.** Magic's full rules (LU.2, LU.3) want every diffusion within 15 um of a tap, and the first layout tapped the substrate and the well only at the block's left and right edges, so Magic reported 140 violations in the middle of the block. Fix: rows of well taps along the bottom and top edges of the PMOS well, a substrate row below the tail row and substrate columns in the corridor and in a gap of the branch row.

**Hold, reset and auxiliary phase margins lost on the extracted layout.** `signoff sim` of `ota_ac` on the extracted OTA gave a hold and reset margin of 43.5 deg at tt and 31.3 deg at ss_cold, against 59.2 deg and 55.7 deg on the schematic, and the PMOS cascode's auxiliary loop fell from 51.0 deg to 30.8 deg at ss_cold. Each folding node carries about 42 fF of wiring, where the sheet estimated 5 fF. The source rows and the spine above the cascode row give about 26 fF of it, and some 9 fF of each node's total is the coupling between the two folding nodes. With the folding nodes' wiring taken out of the extracted netlist, ss_cold returned only to 44.7 deg and 46.0 deg, so the wiring could not be cut far enough. Fix: the sheet budgets the drawn node, with more branch current and a larger Cout, as the entry on the reset and auxiliary margins under "OTA and bias" describes.

**Output capacitor's riser too narrow.** The 17 um Cout reaches down to y = 1.4 um, and its VSS strip drops to the VSS track below it, because a riser up to the branch row would cross Caux_n. A riser that overlapped the strip by only 0.04 um left a metal4 sliver under 0.3 um (met4.1). Fix: the riser runs 1 um into the strip.

**PMOS fingers left off the gate.** The first booster layout had 10 standard-Vt PMOS devices where the sheet has 7, because the generator ends the fingers that are contacted on the far row 0.19 um short of the near row, and the script's poly bar stopped 0.025 um short of them. Fix: the poly bar of a PMOS reaches 0.2 um in from its contact row. The NMOS fingers already reach their bar.

**Notched spines in the logic slots.** An NMOS under a wider PMOS put the two rows' spines 0.18 um apart, and the merged metal3 left notches that broke met3.2. Fix: both devices of a slot take their spines at the slot's edges, so the spines of a slot coincide on shared nets and never overlap on others.

**Metal4 spines too close to spine ends, and none for VDD.** A spine's via stack cleared the metal3 spines by its width but not the end pads above it. With the clearance taken from the pads, no place inside the block was free in every channel that VDD and VSS use. Fix: the search for a spine's place runs past the block's left and right edges, where the supplies' spines now stand.

**The booster's zero-input charge moved by the layout.** The first layout gave +16.3 fC at tt, -27.5 fC at ss_cold, +27.6 fC at ss_hot and +24.9 fC at ff_hot in the CI run of commit ebbba50, against -9.2 fC at tt and +11.1 fC at ss_hot in scratch runs of `boost` with the wiring taken out of the extracted netlist. We first blamed node a, which couples about 4 fF into each mirror gate, but taking those two capacitors out changed nothing, because a returns to its level after each kick. The cause was wiring that swings once in a boost while the outputs drive VOUT. Tracks sort by name in a channel, so enb ran beside gn and gp in the switch bands (1.3 fF and 0.45 fF), and taking just those four capacitors out moved tt from +16.3 fC to -3.8 fC. Each femtofarad from a full-swing line into a mirror gate gives about 14 fC on VOUT. Reordering the tracks then moved the metal4 spines, which are placed by a search, and the window ramp's spine came to run beside ngate (8.3 fF) and close3's beside gn (3.4 fF), so tt rose to +40.8 fC in a scratch run. A clearance of 2.5 um between spines was not enough over 90 um of parallel run. Fix: the mirror gates take their band's top track above a supply track, and the spines of gn, ngate, vb and vp run left of the block and gp's right of it, outside every switching line. The same fix closed a gap in the spine search, which let two via stacks at a spine's ends come within 0.1 um. `signoff sim` of `boost` on the extracted booster now gives -4.2 fC at tt, -39.5 fC at ss_cold, +11.6 fC at ss_hot and -10.0 fC at ff_hot. The ss_cold figure moved the wrong way, because the P mirror's low gain there is no longer offset by the coupling. `top` is unchanged within 0.5 ns at every corner.

**The booster is over five times its area budget (open).** The booster is 77.8 um by 210.9 um, against 60 um by 50 um for the booster with C2. The spines of the mirror gates and of the charge amplifier's bias run outside the block, which added 13 um of width. Each band of devices has a channel with one track a net, and the two logic bands alone take 55 um of height with 27 and 35 tracks. Rows that share a channel from both sides, as the logic does, would roughly halve the analog bands.

**boost voided on the extracted booster.** The bench read M1 to M4, the feed source and the S2 and S3 switches by device name, and the extracted netlist numbers them afresh, so ngspice stopped on the first probe and no booster row was measured. Fix: each of those devices is read from a probe replica in the testbench, whose terminals are ideal copies of the booster's node voltages, as in `ota_dc`. `tests/test_boost_replicas.py` holds the replicas to the sheet's sizes and nets.

**Step charges set against the nominal C1.** `boost` divided each step's charge by 250 fC, C1 times the input step at nominal capacitance, and the time constant's prediction took C2 as 250 fF. The MIM capacitance follows the corner's cap setting, and one unit is 282.0 fF at ss_cold and ss_hot and 217.5 fF at ff_hot against 248.6 fF at tt. C1 and C2 move together, so the booster's share of the step was read 13% high at the slow corners and 12% low at ff_hot, and the prediction 13% short or long. In the CI run of commit ebbba50 this gave `booster_charge_up` 117.3% at ss_hot, and after the layout's coupling was mended, 119.4% at ss_hot and 57.7% at ff_hot. Fix: the bench ramps one probe unit apart from the circuit and sets the charges and the prediction against the corner's own C1 and C2. `signoff sim` of `boost` on the extracted booster at commit 2f6645b gives the rising step 102.6% at tt, 85.4% at ss_cold, 105.8% at ss_hot and 66.3% at ff_hot, and `tau_ratio` 1.16, 0.80, 1.13 and 0.90.

**Booster figures read against the nominal C1 during the mirror rework.** The mirror and timeout rework above was measured while `boost` still set each step's charge against 250 fC and the prediction against a 250 fF C2, so its percentages and `tau_ratio` figures are those of the nominal reading. On the corrected bench, `signoff sim` of `boost` on the extracted booster at commit 1470964 gives the rising step 93.4% at tt, 82.4% at ss_cold, 86.1% at ss_hot and 101.5% at ff_hot, the falling step 89.7%, 89.8%, 70.5% and 87.5%, and `tau_ratio` 1.18, 0.87, 1.16 and 1.11. The rework moves `top` the wrong way, because the booster now delivers less at tt and ss_hot. `signoff sim` of `top` with the extracted OTA and booster at commit 1470964 settles in 35.4 ns at tt and 51.4 ns at ss_hot, against 34.4 ns and 49.6 ns before it.

## Model

**One OTA time constant for both directions.** The first model used the OTA's small-signal transconductance from the AC deck (1.73 mS at tt) for every step, and no delay before C1's charge arrives. Against the transistor waveform of `top` in the CI run of commit 5846c7b at tt, its rising steps settled 9% early and its falling steps 15% late. The unboosted network's tails decay with 5.0 ns on a rising step and 4.0 ns on a falling one, which no single transconductance gives, and C1 starts to discharge only when S3 closes, 2.2 ns after PHI2 rises. Fix: the model takes one effective transconductance for each direction from the tails of the unboosted network's two 0.5 V steps, and waits for S3. In that CI run, the model with its booster off then settled within 1% of the unboosted macro of `unboost` on each 0.5 V step, and the boosted model within 4.3% of `top`.

**Slew currents lost between operating points.** The OTA deck set each slew current with `let` after a second `op`, and ngspice keeps a `let` vector in the plot that was current when it was made, so the later `print` found neither and the bench stopped. Fix: each current is printed straight after its own operating point. A DC sweep of x with 401 points had taken 6.4 minutes at tt, because every point restarted gmin stepping, so two operating points replace it.

**Slew currents from operating points.** The OTA deck's two operating points, with x held 0.3 V from VCM and VOUT on a source, gave slew currents of 103 uA and 106 uA at tt and 107 uA and 112 uA at ff_hot, which the running macro never reaches. With them the model settled the falling steps at ff_hot in 20.6 ns against 27.5 ns and 28.1 ns on the transistors, and `settle_err_pct` was 26.7% at ff_hot (`signoff sim` of `model`). Fix: each slew current is the one that, with the tanh law and the direction's linear time constant, gives the unboosted network's time from 80% to 40% of the step's error. At tt that is 85 uA and 93 uA. In scratch runs of the model on the block decks and `top` waveforms of those `signoff sim` runs, the agreement moved from 4.4% to 1.2% at tt, 26.7% to 14.6% at ff_hot and 6.3% to 4.2% at ss_hot, but from 3.9% to 4.3% at ss_cold, the wrong way.

**Rising steps near the top of the range (open).** The model takes one time constant and slew current for rising steps from the unboosted network's step to 1.05 V, and uses them for the step to 1.25 V too. The transistors settle the step to 1.25 V later, 51.4 ns against 49.5 ns at ss_hot, while the model gives 49.3 ns for both, so its agreement there is 4.2% where the step to 1.05 V alone would give 0.4% (`signoff sim` of `model` at ss_hot at commit 9598d5d).

**Booster charge at ff_hot (open).** At ff_hot the model settles the falling steps in 24.0 ns against 27.5 ns and 28.1 ns on the transistors, and `settle_err_pct` is 14.6% (`signoff sim` of `model` at ff_hot at commit 9598d5d). The locked row holds the agreement at tt only, where it is 1.2%. In the `top` waveform of that run, VOUT falls at about 60 mV/ns from 3 ns to 8 ns after PHI2, against about 50 mV/ns in the unboosted network, so the booster adds about 15 uA, while the `boost` deck, whose VOUT is held at 0.9 V, delivers 96% of C1 times the step within its 13.3 ns on-time at ff_hot. The booster's charge in the running macro, where VOUT moves by 0.5 V during the boost, is therefore smaller and later than in its own deck at that corner, and a model parameter taken from the `boost` deck cannot show it.
