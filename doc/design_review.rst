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
     - ``pd`` prints the sequencer's share, ``ipd_seq_ua``.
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
     - Not covered yet. The sequencer's self-checking bench with PD rising at three points of the period and a 20 ns
       pulse is on the pending list.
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
