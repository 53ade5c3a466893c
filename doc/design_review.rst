Design review
=============

The plan was reviewed before any design work by readers who had no part in it. Each row below is a case that they
worked through and showed to fail, with the fix we took and the test or run that covers it. Rows R2-1 and R2-2 come
from a second reading of the plan and the specification. "Not covered yet" means that no test in the tree exercises
the row so far.

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 26 20

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - The booster's bias stack was fed by a PMOS source and an NMOS sink in series. A 3% mismatch between them
       moves the stack by 150 mV, so ``vb`` and M1's operating point land wherever the random error puts them.
     - Blocks the settling and mismatch rows
     - One source feeds M2 and the PMOS diode M4 returns ``vb`` to VSS, so ``vb`` is VSG4 at a low impedance.
     - ``boost`` prints ``vb_mv``, ``a_mv`` and the saturation margins of M1 to M4 and the feed source. ``top``
       prints ``vb_mv``.
   * - DR-2
     - After reset a 0.5 V step from 0.9 V leaves the output range, and the integrated OTA offset (4 Vos a cycle)
       makes a 20 mV step miss a plain 5% guard in most mismatch samples.
     - Blocks the mismatch rows
     - ``mc`` runs 0.9, 0.65, 1.15, 0.65, 0.67, 0.65 V, and the guard compares each step with its intended size
       after the drift of an idle cycle is taken off.
     - ``tests/test_settle.py`` (drift of +3 mV and -3 mV, wrong gain, inverted integrator), ``mc``.
   * - DR-3
     - 0.1% of a 20 mV step is 20 uV, below what ngspice's default tolerance resolves at a 0.9 V node.
     - Measurement not honest
     - ``mc`` runs at reltol 1e-5 and ``top`` at 1e-4, set in the decks.
     - ``tests/test_settle.py`` reads a simulated RC's 20 mV step at 0.9 V as 6.91 tau within 2%. One ``mc``
       sample at 1e-5 and 1e-6 is recorded in the README.
   * - DR-4
     - A voltage injection at the OTA output, a high-impedance node driving a larger load, reads T + 8.6 (1 + T) and
       never crosses unity.
     - Phase margin not measured
     - ``ota_ac`` breaks each loop at the OTA output by Tian's method.
     - ``tests/test_loopgain.py`` on a two-pole loop whose margins are computed by hand, where voltage injection alone
       finds no crossing.
   * - DR-5
     - An inverter-delay blanking window and an IBIAS-paced detector drift apart, so at ff_hot the boost stops early.
     - Degrades settling and booster share
     - The outputs are armed at PHI2's rising edge and turn off once a starved mirror has been seen and both conduct
       again, or at a timeout biased from IBIAS, 12.4 ns at tt in ``boost`` on the schematic.
     - ``boost`` prints ``timeout_ns``, ``charge_pct`` and whether the detector tripped. It never trips yet, so the
       timeout ends every boost, which stands on the pending list. ``boost`` runs at tt in CI and was run by hand at
       ss_cold and ff_hot.
   * - DR-6
     - A free-running sequencer clock in PD costs about 1.5 uA at ff_hot.
     - Blocks the power-down row
     - PHI1 reaches the sequencer through the kit's clock-gating cell, enabled by PD low.
     - ``pd`` prints the sequencer's share, ``ipd_seq_ua``. ``seq`` counts gated clock edges while PD is high,
       with the clocks running and stopped, and fails on any.
   * - DR-7
     - Tying the mirror output gates to a rail dumps 40 fC to 75 fC into the mirror at every arm, so the detector keeps
       the outputs on and the N side pulls charge from VOUT at zero input.
     - Blocks booster share and the small-step row
     - The output gates stay on the mirror and the output cascodes' gates are switched.
     - ``boost`` prints ``q_idle_fc`` and ``charge_pct``.
   * - DR-8
     - PD passed through the synchroniser, so READY stayed high for up to 400 ns after PD rose, and a short PD pulse
       could be missed.
     - Wrong data flagged valid
     - PD asserts RST and clears READY and the count asynchronously. Only the release is synchronised.
     - ``seq``, row ``sequencer_bench``: PD rises in PHI1 high, in the gap and in PHI2 high, and two 20 ns pulses
       arrive, each requiring RST high and READY low within 5 ns, and the clocks stop and restart in power-down.
       The planted fault ``tests/faults/ready_count_short.patch`` raises READY one period early and must fail it.
       0 failures in ``signoff sim`` of ``seq``.
   * - DR-9
     - In phi1 and reset the crossover is 4 to 6 times higher than in phi2, where alone stability was checked.
     - About 50 deg of margin there
     - ``ota_ac`` measures the phi1 and reset networks too, held to 45 deg by their own row.
     - ``ota_ac``, row ``ota_stability_hold_reset``.
   * - DR-10
     - The IBIAS clamp carries the bias generator's 10 uA through the whole sleep, and a VDD-only reading misses it.
     - Blocks the power-down row
     - The benches turn IBIAS off while PD is high, and ``ipd_ua`` counts VDD, IBIAS and VCM.
     - ``pd`` prints each pin's current.
   * - DR-11
     - The folding sources at full current make the OTA's noise factor about 4.4, and with CI = 1 pF the noise is
       126 uVrms.
     - Blocks the noise row
     - CI = 0.5 pF, the input pair in weak inversion, folding sources about 15% above the input current.
     - ``noise`` prints each device's share.
   * - DR-12
     - With M4's well at VDD, body effect leaves 0.20 V for two saturated devices at ss_cold.
     - Blocks the mismatch rows and ss_cold settling
     - M3 and M4 sit in their own n-wells and M1 and M2 in deep-n-well p-wells, each tied to its source.
     - ``boost`` saturation margins, at tt in CI and by hand at the other corners. M3 is below saturation except at
       ss_cold, which ``doc/failures.md`` records.
   * - DR-13
     - The VIN range did not match the steps.
     - Cosmetic
     - Made consistent with the gain of 4.
     - None needed.
   * - DR-14
     - The low-Vt switches and the booster are slower at ss_hot than planned.
     - Degrades settling
     - Switches sized at ss_hot, M1 and M3 at 10 uA to 20 uA, and tau computed from the simulated operating point.
     - ``boost`` prints ``tau_ns`` and ``tau_calc_ns``. ``top`` at ss_hot.
   * - DR-15
     - The plan's own CI times add up to more than 30 minutes.
     - Misses the CI aim
     - The times of one ``top`` corner and one ``mc`` sample are measured and recorded.
     - README, section on run times.
   * - R2-1
     - RST falls one period before READY, so with VIN held at an allowed level the integrator takes one sample
       before READY and VOUT leaves its reset level.
     - Wrong output at READY
     - ``clkdrv`` gates p2, p2d and the booster's arm with READY, so nothing is integrated before READY.
     - ``top`` wakes with VIN 0.125 V above VCM and withholds ``wake_ns`` unless VOUT is within 10 mV of VCM when
       READY rises. Row ``ready_at_reset_level``.
   * - R2-2
     - If the detector never sees both mirrors conduct, the booster stays connected for the whole of phi2, and no row
       fails although its mirrors add noise and offset.
     - Booster not disconnected
     - The timeout is unconditional, so the outputs always turn off within it.
     - ``top`` and ``mc`` withhold the settling figures unless the booster turns off within 40 ns of PHI2's rising
       edge and stays off. Rows ``booster_release`` and ``booster_release_mismatch``.

Review of the first cut
-----------------------

The first cut on transistors was read again as a design review, with its benches' waveforms and a copy of the
macro whose booster is never armed. Rows FC-1 to FC-8 are what that reading showed, and FC-9 what a later reading of the drawn booster showed. Rows FR-1 to FR-5 come from a
reading of the revised plan against its budgets, by hand calculation. The last column names the test that covers
each row and what it gives now.

.. list-table::
   :header-rows: 1
   :widths: 6 30 28 36

   * - Row
     - Failing case
     - Fix
     - Covered by
   * - FC-1
     - The OTA's gain was 35 dB to 52 dB over the output range, against 66 dB, because the low-Vt PMOS gives a
       gm/gds of 8 to 30 in the 0.15 V to 0.3 V left to each device at 1.62 V.
     - Output cascodes boosted by two auxiliary amplifiers, a plain branch of at least 42 dB.
     - ``ota_dc`` prints the gain at both ends of the range, row ``ota_gain`` at every corner. Met on the extracted OTA, lowest 71.6 dB at ss_hot and 1.25 V in ``signoff sim`` of ``ota_dc``, just under the 72 dB aim.
   * - FC-2
     - The booster's zero-input charge was -326 fC to +263 fC over the corners, larger than a whole step's
       250 fC, and its detector never tripped.
     - A 5 uA idle current in M1 and M3, cascoded mirror inputs, mirrors that conduct while the macro is powered with their outputs steered between VOUT and VCM, detector legs with a current of their own, and a no-starvation window.
     - ``boost`` rows ``booster_idle_charge``, ``booster_charge_up``, ``booster_charge_down`` and
       ``booster_detector`` at every corner. In ``signoff sim`` of ``boost`` on the extracted booster at commit 1470964 the idle charge is -9.7 fC to +21.8 fC and the steps' charges 70.5% to 101.5% of the corner's C1 times the step, all met. Open: the detector never trips before the timeout, as signoff/pending lists.
   * - FC-3
     - The booster cost 5.2 ns of settling at ss_cold against a copy whose booster is never armed.
     - FC-2's fixes, and a bench that measures the benefit.
     - ``unboost`` prints both settling times, ``gain_ns`` and ``tau_lin_ns``, row ``booster_benefit``.
       Met at every corner on the extracted OTA and booster in ``signoff sim`` of ``unboost`` at commit 2f6645b, lowest 2.74 ns at ss_cold, before the booster's mirror and timeout rework. The CI run of the reworked booster is recorded in README.
   * - FC-4
     - ``tau_ns`` ran from PHI2 and included S3's delay and the mirror, so it did not check the time constant.
     - ``tau_ns`` is read on the charge amplifier's current from S3's closing with the idle current taken off, and
       compared with ``tau_pred_ns`` at the simulated operating point.
     - Row ``booster_time_constant`` on ``tau_ratio``, and the planted fault that doubles C2. Met on the extracted booster in ``signoff sim`` of ``boost`` at commit 1470964, 0.87 at ss_cold to 1.18 at tt, once the prediction takes C2 at the corner's capacitance.
   * - FC-5
     - M3 sat 70 mV to 186 mV below saturation at tt, ss_hot and ff_hot.
     - The levels of M1 to M4 and the feed set so that all five are saturated at every corner.
     - Row ``booster_saturation`` on ``sat_min_mv`` at every corner. Met, lowest 47.0 mV at ff_hot in ``signoff sim`` of ``boost`` on the extracted booster at commit 1470964.
   * - FC-6
     - Noise and the small-step mismatch row were met by less than 1%.
     - FC-1 and FC-2, aiming at 90 uVrms and 70 ns.
     - The locked rows ``noise`` and ``settle_mismatch_small``. Noise 97.4 uVrms and the 20 mV step 71.7 ns (mean plus 3 sigma of 30 seeds) in the CI run on the drawn OTA and booster. Both are met, and the 90 uVrms aim is missed.
   * - FC-7
     - The crossings of the specification's ranges were never run.
     - ``make crossings``, outside CI.
     - The section on crossings in its own document. Run again at commit 5db8d1a with the extracted OTA and booster.
   * - FC-8
     - VOUT ran from 1.22 V to 1.83 V in 2.2 us of power-down at ff_hot, through the leakage of the low-Vt PMOS on
       VOUT.
     - In power-down the OTA's PMOS cascode is driven fully off through its auxiliary output and its mirror is pulled down, and the booster's outputs reach VOUT only through standard-Vt switches in series with the off mirror switches.
     - ``pd`` prints ``hold_step_mv`` and ``hold_droop_mv``, rows ``powerdown_hold_low`` and
       ``powerdown_hold_high`` at every corner. Met. In ``signoff sim`` of ``pd`` with the extracted OTA and booster at commit 63afc63 VOUT stays between 0.631 V and 1.170 V, with the largest droop 2.4 mV over 2 us.
   * - FC-9
     - A 0.125 V step ending at 0.55 V or 1.25 V got 67.5% and 60.9% of its charge at tt, because the booster's
       output drains idle near VCM.
     - Standard-Vt P steering switches, P input unit 4.3 um.
     - ``boost`` row ``booster_share_ends``, ``mc`` row ``settle_mismatch_small_top``.
   * - FR-1
     - Boosting cannot rescue a cascode out of headroom, and the PMOS cascode's gate must reach about 0.73 V at
       ss_cold.
     - A plain branch of at least 42 dB at both ends of the range, and a folded auxiliary amplifier with an NMOS
       input for the PMOS cascode.
     - ``ota_dc`` prints ``gain_low_db``, ``gain_high_db`` and the auxiliary amplifiers' saturation margins.
       With the auxiliary amplifiers off, a scratch deck of the first sizing gave the plain branch at least 48 dB. The lowest auxiliary margin is 48 mV, aux_p at ff_hot, and 13.7 mV for aux_n at the hot low-supply crossing.
   * - FR-2
     - With a few uA of idle current the detector would trip only after the timeout.
     - The detector's legs draw their own current from the bias.
     - ``boost`` prints ``trip_ns`` and ``timeout_ns``, row ``booster_detector``. Open. On the extracted booster the timeout ends every boost.
   * - FR-3
     - On a falling step the folding node collapses and the PMOS cascode's auxiliary amplifier drives its output
       towards VDD, and recovery would add 5 ns to 15 ns at ss_cold.
     - NMOS catches let the tail steer fully, and a clamp holds the auxiliary output.
     - ``top`` prints ``settle_rise_ns`` and ``settle_fall_ns``. On the first sizing the auxiliary output still rose 0.39 V on falling steps at ss_cold, against an aim of 0.15 V, while the falling steps settled sooner than the rising ones. This stays open.
   * - FR-4
     - The booster can save at most about half a linear-settling time constant.
     - The aim is 0.4 of that time constant, the row at least zero.
     - ``unboost`` prints ``tau_lin_ns`` beside ``gain_ns``. ``gain_ns`` is 0.96, 0.45, 0.80 and 0.72 of ``tau_lin_ns`` at tt, ss_cold, ss_hot and ff_hot on the extracted OTA and booster in ``signoff sim`` of ``unboost`` at commit 2f6645b, before the booster's mirror and timeout rework.
   * - FR-5
     - A ratio against equation (3) cannot fail, even with C2 doubled.
     - ``tau_pred_ns`` from the weak-inversion solution at the simulated operating point, equation (3) printed as
       a bound.
     - Row ``booster_time_constant`` and the planted fault ``tests/faults/double_c2.patch``. With C2 doubled on the sheet and in the layout, ``tau_ratio`` is 2.55 at tt and 2.54 at ss_cold in a scratch ``signoff sim`` of the patched copy.
