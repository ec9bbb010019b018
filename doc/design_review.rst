Design review findings
======================

The Lunba plan was reviewed before design work by reading it against the specification and its locked limits, and again in a second review of the plan. Each finding below names its failing case, the fix taken, and the test or run that covers it. Figures come from the schematic runs listed in the design notes; no limit was eased.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 30 20

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - high
     - A balun of 300 um outer side resonates the gate loop near 3.0 GHz, and pulling it back to 2.45 GHz costs gain, noise or current.
     - The committed balun comes from the generator's own figures (see the table in the README). Its secondary is near 8 nH.
     - ``python3 -m lunba.passives describe`` on the committed geometry; ac bench at tt prints ``gain_peak_ghz``.
   * - R2
     - high
     - One wide rfmode=1 input device puts 40 ohm of gate resistance in series with Cgs and costs about 0.9 dB of noise figure.
     - Each input device is eight repeated rfmode=1 instances.
     - noise bench at tt and ss_hot.
   * - R3
     - high
     - Generated passives that follow temperature alone flatter the balun's Q at ss_hot and overdamp the stability check at ff_cold.
     - Every generated resistor scales with ``metal_rsh`` and its metal's tc1, every generated capacitor with ``cap_cpara``.
     - Every row at all four corners; ``tests/test_passives.py`` runs an emitted resistor at two values of ``metal_rsh`` and two temperatures.
   * - R4
     - high
     - The noise budget at ss_hot used the typical gm, so the recomputed noise figure ran past the budget.
     - Larger balun, split input devices, and a per-contribution noise budget at tt and ss_hot.
     - noise bench at ss_hot, with its largest contributions recorded once in the design notes.
   * - R5
     - medium
     - MIM tuning capacitance moves 10% at the cap corners and shifts the tank centre out of the band.
     - Low loaded Q tank, gain budgeted at the band edge.
     - ac bench ``gain_min_db`` at ss_hot and ff_cold.
   * - R6
     - medium
     - A single shunt across the gates breaks the input match in low-gain mode.
     - Input arm for about 4 dB and output arm for the rest of the step. S11, K and phase imbalance hold in both modes.
     - sp bench in both modes; ac bench ``gain_lg_db`` and ``gain_step_db``.
   * - R7
     - medium
     - A wide-swing cascode bias left ibias too little headroom at ss_cold and 1.08 V.
     - Cascode gates at vdd and a diode-connected replica M3 at ibias.
     - power bench at every corner, which prints ``nb_v``.
   * - R8
     - medium
     - Common-mode stability could not be seen with an ideal vss and a differential K alone.
     - vss bond wire in every bench, common-mode K from a four-port mixed-mode run, and a common-mode kick in the transient.
     - sp bench ``k_cm_min`` and tran bench ``cm_ring_decay`` at every corner.

Second review
-------------

A second reading of the plan found three cases. Each was checked by the shortest run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 30 20

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - S1
     - high
     - The low-gain step and common-mode stability had no limit. A top level that never drives the attenuator's switches, a common-mode K below 1 or a growing common-mode ring would all pass.
     - Project rows for the gain step (at least 12 dB), common-mode K (at least 1), the common-mode ring ratio, gain-switch settling and bias settling, at every corner. The first common-mode K was 0.06, and the decoupling was redesigned (see the design notes).
     - rows gain_step, stability_cm, cm_ring, mode_settle and bias_settle in ``signoff/lunba.toml``.
   * - S2
     - high
     - No configuration holds the extracted core to the acceptance rows, so drawn wiring that costs noise figure would not be seen.
     - A configuration of kind analog must run the tran, ac, noise, sp and power benches on the extracted lunba_core inside lunba_lna at the same corners and limits. The core is not drawn yet.
     - open item ``core_analog`` in ``signoff/pending``.
   * - S3
     - medium
     - The attenuator arms load only the differential signal, so common mode at the outputs grows relative to it in low gain and the phase imbalance grows by the step ratio.
     - The mechanism holds in simulation (0.11 deg in high gain and 0.68 deg in low gain at tt), but the common mode is small. The gates' common mode is tied to vss by 38 pF, and the mixer load is referred to the chip's vss. An inductor from the centre tap of lunba_ldeg to vss was tried and did not help.
     - ac bench ``phase_imbalance_lg_deg`` and the phase_imbalance row, both modes, 30 mismatch samples at every corner.
