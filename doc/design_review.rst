Design review findings
======================

The Lunba plan was reviewed before design work by reading it against the specification and its locked limits, again in a second review of the plan, and the landed first cut was reviewed in its turn. Each finding below names its failing case, the fix taken, and the test or run that covers it. Figures come from schematic runs, which the commit log records with the design notes of the time; no limit was eased.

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
     - Each input device is repeated rfmode=1 instances (eight in the first cut, ten since the core was drawn).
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
     - noise bench at ss_hot, with its largest contributions recorded once in the Lunba LNA design notes ("Noise contributions").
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
     - Project rows for the gain step (at least 12 dB), common-mode K (at least 1), the common-mode ring ratio, gain-switch settling and bias settling, at every corner. The first common-mode K was 0.06, and the decoupling was redesigned (Lunba LNA design notes, "Damping and decoupling networks").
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

Review of the first cut
-----------------------

The landed first cut was reviewed by reading its netlists and benches and by short runs of its schematic. Every row held at its stated corners, and the findings below are cases that the benches did not see. The figures after each fix come from runs on the extracted core, named in the Lunba LNA design notes where the figure still describes the design and in the commit log otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 30 20

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R9
     - high
     - The balun's substrate capacitors went straight to vss, so its Q and the noise figure rested on metal loss alone. With 300 ohm in series with each, the noise figure at ss_hot rose from 4.37 to 4.70 dB.
     - Every passive is drawn over a Metal1 patterned ground shield, which the generator now models as the oxide capacitance to the shield, the shield's resistance to vss (2.2 ohm for the balun, with Metal1's tc1) and the shield's capacitance into the silicon below. The bare substrate is modelled too, for comparison. The balun's minimum insertion loss rose from 0.46 to 0.52 dB at 27 C and from 0.70 to 0.77 dB at 85 C. The noise figure at ss_hot is 4.31 dB on the extracted core, 0.69 dB inside the limit, so the circuit needed no change for it.
     - ``tests/test_passives.py``: no resistance gives the old model, the shunt branch against its closed form, the loss against doubled resistance and resistivity, and the emitted netlist in ngspice against the model. Noise bench at ss_hot. ``signoff sim ... noise`` on a copy of the first cut with only the passives changed: 2.90 to 2.95 dB at tt and 4.37 to 4.44 dB at ss_hot with the shield, 4.28 dB at ss_hot over the bare substrate.
   * - R10
     - medium
     - Common-mode stability held only for 1 nH supply and ground wires. At ff_cold K_cm was 0.90 to 0.99 with 0.5, 1.5 and 2 nH, and with unequal wires.
     - The centre-tap decoupling now sits behind about 27 ohm, which damps the resonance of the half-secondaries with the gate capacitance, and a 7.3 ohm tail resistor from the centre tap of lunba_ldeg to vss damps the sources' common mode. The replica's source carries a matching resistor, so the mirror ratio holds.
     - sp bench: eight pairs of supply and ground wires from 0.5 to 2 nH, equal and unequal, in both modes. Row stability_cm reads the lowest, and stability_cm_mismatch the same with 30 mismatch samples at every corner.
   * - R11
     - medium
     - With rfin open, shorted, behind a bond wire or at 300 ohm, K_cm fell below 1 near 20 GHz (-0.18 with the port open).
     - A 9.6 pF capacitor from the midpoint of the tank's load resistors puts 140 ohm on the outputs' common mode. The drawn core's lower gate resistance brought the mode back (K_cm 0.85 with the port open), and the tail resistor of R10 removed it.
     - sp bench cases with the input open, shorted, behind 1 nH and at 300 ohm, to 40 GHz, with mu printed beside K. tran_wire bench: a kick with the input open, row cm_ring_open.
   * - R12
     - medium
     - Any inductance in series with rfin, or a source above about 400 ohm, stopped every transient at its first step at xfix.vdd_wire.
     - Bisection found the cause in the bench. The die had no capacitance to the bench ground, so with a wire at rfin every path from the die ran through an inductor, and the RF card's first steps after the operating point (some 30 as) left the die floating. The fixture now gives the die 1 pF to the board.
     - tran_wire bench: -40 dBm through a 1 nH bond wire at every corner, row gain_wire.
   * - R13
     - low
     - At 0 dBm in high gain the outputs reached 2.29 V over vss at ff_cold and the off switch's node -0.73 V, and no figure stated the largest safe input.
     - Ratings of 1.65 V across any oxide or channel (SG13G2 Process Specification Rev. 1.2, section 2.1) and 0.5 V of forward junction bias. The largest safe input is -10 dBm in high gain, limited by the off attenuator switch's channel, and +9 dBm in low gain as held by the bench (+13 dBm at tt and ff_cold in a longer run).
     - tran_stress bench at every corner, rows gate_rating, drain_rating and junction_rating.
   * - R14
     - low
     - With res bcs, cap bcs and metal 1.32 against ss at 85 C and 1.08 V, gain_step was 11.91 dB.
     - The output arm's resistors went from 2 x 50 to 2 x 33 ohm, and that crossing is the project's own corner ss_hot_rc_fast. The lowest step with mismatch is 13.6 dB there.
     - corner ss_hot_rc_fast in ``signoff/lunba.toml``; gain_step with 30 mismatch samples at every corner; ``make crossings``.
   * - R15
     - low
     - rfin's only element was a pad-facing 9.6 pF MIM capacitor, an ESD hazard.
     - Cin is removed. The primary takes rfin directly, so the pad has a DC path of about 3 ohm to vss through the winding and must see no DC from outside. S11 improved by 1 to 2 dB and the noise figure by 0.1 dB.
     - sp and noise benches. ``signoff sim`` on the schematic core with and without Cin: S11 at tt -11.22 and -12.29 dB, noise figure at ss_hot 4.35 and 4.25 dB.
   * - R16
     - medium
     - Found while drawing the core. The extracted core's gate resistance is lower than the schematic's rfmode=1 instances give, so a common-mode resonance of the sources near 19 GHz returned with the input open (K_cm 0.85 at ff_cold).
     - Tail resistor of 7.3 ohm under lunba_ldeg's centre tap, and a 660 ohm resistor under the replica's source so that M3 keeps the input devices' Vgs.
     - sp bench, input open, at every corner; core bench row half_ratio.
   * - R17
     - low
     - Found by the crossing runs. With ff devices at -40 C and 1.32 V but slow resistors and capacitors and metal_rsh 0.68, the transient gain (22.5 dB) still moves by 0.06 dB between the last two windows, so the tran bench refuses it.
     - Found in the next review to be a bench fault, see R18.
     - ``make crossings``.

Review of the drawn core and the model
--------------------------------------

The landed design, with every row met on the extracted core at five corners, was reviewed by reading its netlists, layout script and model, by short runs of the extracted core at single corners, and by a CI run in a clean clone. The figures after each fix come from the runs named in the Lunba LNA design notes, or in the commit log where a later run has superseded them.

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 30 20

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R18
     - medium
     - The open crossing ff_rc_slow is a bench fault. The loaded tank rings with Q near 9 at 2.375 GHz, and the gain windows opened only 10 periods after each level change, so the gain still moved by 0.06 dB between them.
     - The gain windows of the tran and tran_wire benches open 20 periods after each level change, when a Q 9 ring has fallen to 1e-3, and the measurement refuses windows that open earlier. The crossing now gives 22.874 dB of transient gain and its pending row is gone.
     - ``test_gain_windows_after_a_q9_onset`` (a Q 9 onset that the old windows refuse and the new ones accept), ``test_tran_refuses_windows_before_the_tank_settles``, and tran and tran_wire at ff_rc_slow in ``make crossings``.
   * - R19
     - medium
     - Each source trunk carried the whole half, 4.66 mA at ff_cold, through 2.0 um of Metal4 (2.33 mA/um against the Process Specification's 2 mA/um). The Metal5 drain jumpers carried the same on 2.0 um.
     - The labelled source trunks and the drain jumpers are 2.6 um wide, in both mirrored halves. The core keeps its size.
     - ``tests/test_layout.py`` reads every DC-carrying trunk, jumper and exit from the GDS against its current at ff_cold, and ``signoff run signoff/lunba_core.toml`` (DRC, LVS, half_ratio, the planted fault).
   * - R20
     - medium
     - The extracted core held 173 devices against the schematic's 23, because Magic splits every drawn rfnmos cell into five ng = 1 fingers, each with the kit's per-instance gate resistance. It flattered the noise figure by about 0.1 dB and slowed every run.
     - ``make extract`` merges Magic's fingers into one device per drawn cell (w 25 um, ng 5, rfmode=1) and refuses a netlist whose fingers do not add up to the drawn cells. Both configurations simulate that netlist through their ``extracted`` key.
     - ``tests/test_extracted.py``, signoff's own match of the netlist against the schematic, and the table of the Lunba LNA design notes ("Schematic against extracted core": noise at tt and ss_hot, gain at ss_hot, S11 and K_cm at ff_cold).
   * - R21
     - high
     - CI failed on a busy 8-core machine after 41.6 minutes, when the tran bench at ff_cold passed its 6-minute time-out. The benches' runs added up to 157 minutes, so a 2-core machine would have passed CI's limit.
     - One device per drawn cell (R20), the sp cases terminated in Python from one seven-port sweep a gain mode, the ac sweep in 5 MHz steps, and a shorter model bench. Every row, corner, case and mismatch sample stays, and K_cm is now sampled at every corner.
     - ``.ci/run`` prints each step's time and, after each sign-off run, every bench's runs, longest run and summed time (``python3 -m lunba.runtimes``). The sign-off run of commit ad91325 before the repair, and that of commit 2d67753 after it (``python3 -m lunba.runtimes build/signoff/lunba``: 20.6 minutes of summed runs, 3 minutes 23 s on 8 cores), and ``.ci/run`` in a clean clone of commit 147d5ab (4 minutes 18 s on 8 cores).
   * - R22
     - low
     - The model's noise source was sized to the chain's noise figure, so its noise agreement was zero by construction, only the input block's imbalance entered the model, and its intercept (-1.13 dBm at tt) lay 5.3 dB under the transistors' two-tone result, because the cubic was fitted where the fifth order dominates.
     - The noise is composed from the blocks' .noise runs (input, core, load), the core's differential and common-mode transconductance carry its imbalance, the outputs carry a common-mode load of their own, and the cubic is fitted from -40 to -15 dBm with a fifth-order check. The model's intercept is +3.75 dBm at tt and +4.51 dBm at ss_hot, against the transistors' +3.96 and +4.18 dBm.
     - model bench figures at every corner (chain NF printed beside the model's, composed noise and imbalance checks), ``tests/test_modelbench.py`` and ``tests/test_linearity.py``, and ``make iip3-transistors`` at tt and ss_hot.

Review of the power-down plan and of the review repairs
-------------------------------------------------------

The plan of the power-down mode was reviewed before it was built (R25 and R26), and the landed repairs R18 to R22 were reviewed by reading the changed files, by short runs and by a CI run in a clean clone (R28 to R31). The figures after each fix come from the sign-off run of commit 7ce3e37 on the extracted core, or from the run named in the Lunba LNA design notes.

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 30 20

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R25
     - medium
     - With pd high the clamp turns only M1's gates off, while M2 with its gate at vdd lets M1's drain float near vdd, so M1 leaks about 5 to 10 uA at ff, 85 C and 1.32 V.
     - The cascode gates move to a core port cg, driven by a pMOS from vdd and an nMOS to vss in lunba_bias and decoupled by 2.4 pF, so pd turns the cascodes off too. The drawn core gained the port (LVS of 11 ports). The supply now draws 1.3 to 5.3 nA with pd high at the five corners and 0.25 uA at ff, 85 C and 1.32 V. Every row ran again, and stability_cm rose to 1.0317.
     - Rows off_current at every corner and off_current_hot at ff, 85 C and 1.32 V in CI (0.71 uA with the pins), ``signoff run signoff/lunba_core.toml``, and the whole sign-off run, compared row by row between the sign-off runs of commit 4cf2cab and commit 7ce3e37 on the extracted core.
   * - R26
     - medium
     - A 160 kohm pull-down on pd, as on gain_lo, draws 5 to 11 uA whenever the pin is driven high, which a row reading only the supply would miss.
     - Both pins have an rhigh pull-down of about 8.6 Mohm at 27 C (0.5 um x 200 um, 15 bends). The planned 2 Mohm would draw 1.2 uA for the two pins at 1.2 V, past the row alone. The off-current rows count the supply and both pins driven high.
     - Rows off_current (0.14 to 0.32 uA) and off_current_hot, which print each pin's current (0.10 to 0.24 uA).
   * - R28
     - medium
     - The row stability_cm tried the input cases only behind 1 nH wires and the wire pairs only at 50 ohm, so it missed the lowest case, the input open behind 2 nH wires (1.0037 at ss_cold against 1.0077 reported).
     - ``python3 -m lunba.measure sp`` crosses every input case (50 ohm, open, shorted, behind 1 nH, 300 ohm) with every wire pair, 40 terminations a mode, and writes the lowest case's name in the post log. Before the power-down mode the crossed K_cm was 1.0041 at ss_cold. It is 1.0317 now (low gain, input open, 2 nH wires, 4.73 GHz), and 1.0313 with mismatch.
     - ``test_sp_worst_common_mode_case_is_a_crossed_one`` (a synthetic seven-port whose lowest K_cm needs a crossed case, below the old search's figure), ``test_sp_figures_match_nodal_algebra``, and rows stability_cm and stability_cm_mismatch.
   * - R29
     - low
     - The model bench's longest run times three on a machine 2.5 times slower exceeded its time-out, and the configuration's comments gave stale run times.
     - Every bench of every configuration states its time-out, the model bench's is 15 minutes, and the run-time table flags any bench whose longest run times 7.5 exceeds it. The comments name no run times now. To keep the summed runs within CI's hour with the power-down benches, the mismatch samples of K_cm run a deck of the wide sweeps alone (sp_cm), and the sp post step terminates each wire pair once and imports SciPy's spline only where it is used.
     - ``python3 -m lunba.runtimes RUN --config CONFIG``, printed by ``.ci/run`` after each sign-off run, and ``tests/test_runtimes.py``.
   * - R30
     - low
     - The damping networks' comments quoted K_cm figures that no longer held, and the eleven 80 um MIM capacitors of lunba_bias took about 70,000 um2.
     - Each network was run with and without it, halved and quartered, and sized for the row it serves: the direct supply capacitors for the phase imbalance (41.6 deg without them), the supply damping for cm_ring and cm_ring_open (0.56 with its resistors at a hundredth), the centre tap's resistors for K_cm (1.018 without them). The centre tap keeps a quarter of its capacitance, the supply damping half, and Cmid a quarter. The MIM area of the bias and the tank falls from 76,800 to 41,600 um2, every unit under the kit's 8 pF cell.
     - The table in the Lunba LNA design notes ("Damping and decoupling networks"), and rows stability_cm, cm_ring, cm_ring_open and phase_imbalance in the sign-off run.
   * - R31
     - low
     - Nothing stated how much pad and ESD capacitance may be added at rfin.
     - The datasheet states the largest capacitance at rfin for which every row holds, with the figures at 150 and 300 fF.
     - ``make pad-capacitance`` outside CI, on commit 42b64f1 with the estimated wires (up to 400 fF, S11 setting the bound at ss_hot_rc_fast) and on the extracted blocks and routes after the retuning for the drawn wires (up to 300 fF behind the fixture's 1 nH ground wire), recorded in the Lunba LNA design notes ("Pad and ESD capacitance").

Review of the driver plan
-------------------------

The plan of the transmit driver was reviewed before it was built (R23, R24 and R27). R25 and R26 apply to its pd pin as to the LNA's. The figures after each fix come from the first cut's run of ``signoff run signoff/lunba_driver.toml`` on the schematic, named in the Lunba driver design notes.

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 30 20

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R23
     - high
     - An sg13_lv cascode with its gate at vdd carries about vdd + Vth - Vknee when the drain peaks near 2 vdd, past the 1.65 V rating at ff_cold.
     - An sg13_lv cascode whose gate follows its drain through a capacitive divider (0.26 pF over 1.54 pF), biased from the cascode line through 2.0 kohm. A 1000 um sg13_hv cascode left M1 0.23 V of Vds at idle at ss_hot and compressed at +5.6 dBm at ff_cold. With the gate held at vdd M2's Vds reached 2.2 V into a 3:1 load at ff_cold. The divider holds 1.27 V into 50 ohm 3 dB past compression at ff_cold, but 1.77 V into a 3:1 load there, which stays open.
     - Rows rating (every corner) and rating_mismatch (ff_cold) of the driver_power bench.
   * - R24
     - medium
     - With only a tuning capacitor across the drains S22 stays near -3 dB, and the damping that fixes it takes power and raises the devices' peak current.
     - Rdamp of 295 ohm differential in lunba_driver_tank, with the cascode gates' dividers lowering the drains' output resistance, M1 240 um a side, and the balun's loss taken as connected. The drawable output balun's tuned primary is 148 ohm against the planned 110 ohm.
     - Rows s22 (-10.70 to -13.77 dB over the corners), function and balun_loss of the driver's sign-off run.
   * - R27
     - medium
     - The driver's power sweep at the LNA's recorded rates past compression would take about 48 minutes a corner in one run.
     - Each level runs as its own ngspice process, two at a time, settling 12 periods and read over 5, and a count-bounded search brackets 1 and 3 dB of compression with at most seven levels and three extra, plus the compression point and 3 dB past it, and the four 3:1 phases at ff_cold. The whole configuration runs in about 90 s on 8 cores.
     - ``python3 -m lunba.runtimes build/signoff/lunba_driver``, printed by ``.ci/run``, and ``tests/test_driver.py``.


Review of the documents
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 30 20

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R32
     - medium
     - The datasheet omitted the bench's bond wires and overstated pad capacitance, wake-up, pin levels and the field-solver margin.
     - Each statement names the condition it holds under.
     - Reruns on commit cf38e84 in the Lunba LNA design notes.
