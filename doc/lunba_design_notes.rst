Lunba LNA design notes
======================

The Lunba LNA takes a single-ended 50 ohm input at rfin, turns it differential in an on-chip transformer balun and amplifies it in a cascode common-source pair with inductive source degeneration and a tuned load, which drives the gates of a passive mixer's switch quad at 2.45 GHz. A shunt attenuator gives the low-gain mode, and the pin pd powers the LNA down. These notes give the design as it now stands, topic by topic, with the run behind each figure.

The history of the design is kept elsewhere. Each repair, with the case that called for it and the run that covers it, is an item of the design review (Design review findings, R1 to R32), and the commit log keeps the order of the work with the figures of each step. A figure that a later run has superseded is not repeated here.

Each figure names its run as far as these notes know it: the command or make target, the commit, and whether it comes from the behavioural model, the schematic or the extracted layout. A figure quoted from ``signoff sim`` was printed by ``signoff sim signoff/lunba.toml BENCH --corner CORNER --samples 0``, and one marked schematic by the same command with ``--schematic``. A sign-off run leaves its values in ``build/signoff/lunba/spec/values.csv``. Up to commit ccc0169 the benches of ``signoff/lunba.toml`` simulated lunba_core from its extracted layout (capacitance only) and every other block from its schematic with estimated wire loads. From that commit on they simulate the extracted blocks and routes with the generated netlists of the balun and both coils. Where a figure names its bench or configuration but no commit, ``git log --follow -S`` on this file gives the commit that recorded it.

Operating point and sizes
-------------------------

Bias
~~~~

The reference current of 100 uA flows into M3, one 5 um finger of the input device. Each input device is ten repeated rfmode=1 instances of five 5 um fingers, so M1 has 50 fingers a side and runs at about 4.4 mA at tt. It takes ten instances, because M1 sits at a drain voltage of vdd less Vgs of M2 while the replica sits at its own Vgs, and the plan's eight (R2) gave only 3.6 mA a side.

The centre tap of lunba_ldeg reaches vss through a 7.3 ohm tail resistor, which lifts the input devices' sources by about 66 mV, and M3's source sits on a 660 ohm resistor of the same length at 1/90 of the width, so the replica keeps the input devices' Vgs. Both resistors are there for common-mode stability (R10, R16, see "Damping and decoupling networks"). The reference input ibias therefore sits at 0.65 V at tt and 0.74 V at ss_cold, which leaves 0.34 V for the chip's reference source at 1.08 V, 10 mV less than the plan allowed for. On the first cut a pMOS mirror (two 10 um / 1 um devices) fed the reference once, outside CI, at ss_cold and 1.08 V. Its output device kept 0.42 V across it and nb fell by 3 mV against the ideal source (R7). That check has not been repeated at the present level of ibias.

The supply current moves from 8.05 mA at ss_cold to 9.32 mA at ff_cold (``make checks`` on commit ce1f663, extracted core), wider than the 6% of the plan, because the replica does not share M1's drain voltage. The power limit holds at tt, where the specification states it (10.582 mW, sign-off run of commit 7ce3e37, extracted core).

Input network and tank
~~~~~~~~~~~~~~~~~~~~~~

The balun's primary takes rfin directly, with no capacitor at the pad (R15), so the pad has a DC path of about 3 ohm to vss through the winding and must see no DC from outside. With k near 0.9 the secondary shows the reflected source in series with about 1.5 nH of leakage inductance a side, and no shunt capacitor at the port improved S11. The match's Cex resonates the gate loop with 0.94 pF a side (25 um square, at tt in the kit's model), and the tank's capacitor is two halves of 19.2 um, 1.11 pF in all. Both are sized for the drawn wires ("Retuning for the drawn wires").

The gates' common mode reaches vss through the balun's centre tap, which two 4.8 pF units decouple, each behind about 55 ohm. The supply is decoupled by six 4.8 pF units direct (28.8 pF) and by four damped 4.8 pF units, each behind about 155 ohm. The tank's two 280 ohm load resistors meet at a midpoint that Cmid (2.4 pF) ties to vss, which loads only the outputs' common mode. The cascodes' gates sit on the line cg, which lunba_bias holds at vdd while the LNA is on and decouples with 2.4 pF. "Damping and decoupling networks" gives the row that each network serves.

Noise contributions
~~~~~~~~~~~~~~~~~~~

The input devices set the noise. The largest added noise factors at 2.45 GHz below come from ``signoff sim ... noise`` with every device's noise printed, on the first cut (schematic core, substrate capacitors tied to vss, Cin at the port, no tail resistor). They are the reason M1 keeps the plan's current density (R2, R4). These notes hold no later split by device.

.. list-table::
   :header-rows: 1

   * - Contribution
     - tt
     - ss_hot
   * - M1, both sides (channel, induced gate and gate resistance)
     - 0.51
     - 0.86
   * - balun windings
     - 0.15
     - 0.29
   * - tank rppd
     - 0.12
     - 0.20
   * - lunba_lload windings
     - 0.07
     - 0.21
   * - lunba_ldeg windings
     - 0.02
     - 0.05
   * - cascodes M2
     - 0.02
     - 0.05
   * - noise figure at 2.45 GHz
     - 2.84 dB
     - 4.30 dB

Every kit rppd and rhigh shows thermal noise in .noise.

Against the plan's budgets
~~~~~~~~~~~~~~~~~~~~~~~~~~

Every binding row that has a bench is met at every corner. These figures run past the plan's budgets while staying inside their limits:

.. list-table::
   :header-rows: 1

   * - Figure
     - Budget
     - Achieved
     - Limit
     - Run
   * - noise figure, worst
     - 3.8 dB at ss_hot
     - 4.72 dB
     - 5.0 dB
     - retuning sweep at Cex 25 um and Ct 19.2 um, five corners, extracted blocks and routes ("Retuning for the drawn wires")
   * - S11, worst
     - -14 dB at tt
     - -10.59 dB
     - -8 dB
     - the same
   * - supply power at tt
     - 9.7 mW
     - 10.582 mW
     - 12 mW
     - sign-off run of commit 7ce3e37, extracted core
   * - stability, common mode (project row)
     - 1.2
     - 1.0317
     - 1
     - the same

The noise and match overruns come from the balun's leakage inductance, which calls for the large Cex. The power overrun comes from the mirror ratio of 50. The common-mode K approaches 1 near 40 GHz and between 4 and 9 GHz with the input open, where the common-mode pair is a nearly lossless passive network, so it cannot rise much above 1 there.

Passives
--------

Generator figures
~~~~~~~~~~~~~~~~~

Every passive is drawn over a Metal1 patterned ground shield: 4 um strips with 1 um slots across the windings, ending on a 10 um collector ring that is cut opposite its vss tie. The generator models the coil's oxide capacitance to the shield (measured to the top of the shield, 1.46 um up), the shield's resistance to vss (2.2 ohm for the balun, Metal1's 110 mohm/sq with its tc1) and the shield's 11.2 pF into the silicon below (376 ohm in parallel with 0.14 pF at 50 ohm cm). Each substrate capacitor takes a share of that path in proportion to its value. A bare substrate can be chosen instead (``substrate = "bare"`` in the geometry file), and is used for comparison only. The figures below come from ``python3 -m lunba.passives describe`` and from the headers of the emitted subcircuits (27 C, metal_rsh 1 unless stated). Q is taken from the one-port impedance of each winding with the other open, shield and inter-winding capacitance included, and the header gives the Q of the series branches alone beside it.

.. list-table::
   :header-rows: 1

   * - Passive
     - Geometry
     - L
     - Q at 2.45 GHz, 27 C
     - Q at 85 C, metal_rsh 1.32
     - Minimum insertion loss
   * - lunba_balun
     - interleaved, 590 um, 2 segments of 8 um, spacing 2 um, turns 2:3
     - Lp 4.26 nH, Ls 8.02 nH, k 0.888
     - 10.8 primary, 10.9 secondary (21.3 and 26.2 for the series branches)
     - 7.3 and 7.3
     - 0.56 dB at 27 C, 0.84 dB at 85 C with metal_rsh 1.32
   * - lunba_ldeg
     - 230 um, 12 um, spacing 2 um, 2 turns
     - 1.75 nH differential
     - 14.9
     - 9.8
     -
   * - lunba_lload
     - 215 um, 10 um, spacing 2 um, 3 turns
     - 3.06 nH differential
     - 16.2
     - 10.4
     -

These are the figures of the drawn geometry ("Drawn passives") at commit 254475d.

Drawn passives
~~~~~~~~~~~~~~

``python3 -m lunba.passives draw`` (run by ``make passives``) writes the GDS of the balun and both inductors into ``build/passives/`` from the same geometry object that the Greenhouse sum, the resistances and the capacitances read. The windings are TopMetal2 paths, each tagged with its conductor (GDS property 1, for example ``s2.0`` for the secondary's second half, segment 0), the underpasses are TopMetal1 with TopVia2 arrays, and the Metal1 patterned ground shield lies under the whole footprint. Each coil lies under the kit's inductor marker (IND, GDS layer 27), drawn over the shield's square and over each lead out to its end, as the SG13G2 Layout Rules ask of a custom inductor (section "Inductors"). No fill is generated inside the marker, so the drawn coil is the one that the generator and the field solver describe. The marker carries no IND pins or labels, because the kit's LVS is not run on the coils. ``make passives-png`` renders the pictures ``doc/lunba_balun_layout.png``, ``doc/lunba_ldeg_layout.png`` and ``doc/lunba_lload_layout.png``.

Every half-ring meets the next one on the top or bottom midline, and the conductors that change ring there pass a crossover column. Each column is a set of rounds of adjacent swaps, chosen so that the rounds read the same from either end, so the column is its own mirror image. At a swap the conductor moving inward jogs on TopMetal2 and the one moving outward passes under it on TopMetal1 for one pitch either side, with a TopVia2 array at both ends. Before the column's middle round the inward conductor stays on top, and after it the inward conductor passes under, so both halves of a balanced winding carry the same TopMetal1 and vias. Each via landing runs one width along the winding's own track (4 x 8 TopVia2 in the balun, 6 x 12 in lunba_ldeg, 5 x 10 in lunba_lload). The balun has 16 swaps on the top midline and 10 on the bottom one, lunba_lload one on each and lunba_ldeg one at the top.

The port rings open at the bottom, the outer ring widest, so every lead drops straight out through the gaps of the rings outside it. The leads run 20 um past the outer edge. The balun joins its two segments' leads on a bus a port (TopMetal1 where the bus passes under the other port's lead), joins the primary's two paths beside the bottom column, and takes its centre tap out on Metal5 under the windings and the top column, as lunba_lload does. lunba_ldeg drops its centre tap between its port leads. Ports are labelled on metal in the top cell:

.. list-table::
   :header-rows: 1

   * - Passive
     - Ports and layers
     - Size (signoff)
   * - lunba_balun
     - prim, ref (TopMetal1), sp, sn (TopMetal2), ct (Metal5), sub (Metal1)
     - 395280 um2
   * - lunba_ldeg
     - a, b, ct (TopMetal2), sub (Metal1)
     - 67500 um2
   * - lunba_lload
     - a, b (TopMetal2), ct (Metal5), sub (Metal1)
     - 63450 um2

The drawing needed more than the lumped model had. Each item was added to the model or is stated in the netlist's header with its size:

.. list-table::
   :header-rows: 1

   * - Drawn item
     - In the model
   * - crossover jogs and underpasses
     - pieces of the Greenhouse sum, each at its own layer's height, and TopMetal1 length in the Rx resistors (was half a jump a conductor)
   * - TopVia2 arrays, two an underpass
     - in the Rx resistors at 1.1 ohm a via (34.4, 15.3 and 22.0 mohm an array)
   * - port leads, 20 um past the outer edge
     - pieces of the windings
   * - TopMetal1 under TopMetal2 of another conductor
     - 13 aF/um2 of overlap capacitance
   * - inter-ring capacitance
     - over the common length of parallel runs on adjacent tracks, each taken half a pitch past its ends (was matched piece by piece)
   * - shield strips, cut at the diagonals
     - their drawn area to the silicon (the model first took 80% of the footprint, the drawn strips cover 76 to 78%)
   * - segment buses, the primary's joint, centre-tap leads, the tie tab
     - left out and stated: each carries no differential current or joins segments at a port, 14 to 45 mohm, the balun's Metal5 centre-tap lead 1.1 ohm

The drawing tests (``tests/test_drawn_passives.py``) read the GDS back: the drawn centre-line length of each winding equals the model's segment sum (within 1%, in fact to the printed digit), the merged TopMetal1 underpasses number exactly the model's crossovers, the two halves of each balanced winding are mirror images on their centre lines, the shield is one piece of Metal1 with no hole whose area is the model's, and a klayout netlist extraction puts every port label on its own winding's net with no other net. A known-answer test holds lunba_lload's crossing resistance to the sum of 3 pitches of TopMetal1 and two arrays of 50 vias, written out in the test.

The windings keep 2 um between TopMetal2 lines 8 to 12 um wide over runs of several hundred um. The layout rule TM2.bR asks for 5 um beside a TopMetal2 line wider than 5 um over a parallel run of more than 50 um, and is not checked inside IND regions (SG13G2 Layout Rules, "TopMetal2", note 1), so it holds for the coils only under their marker. ``lunba/wide_metal.py`` applies the rule to a GDS, gaps inside one polygon included, because the kit's KLayout deck that signoff runs reports none of these gaps even on a coil drawn without the marker. ``tests/test_drawn_passives.py`` finds no such gap outside the marker on any drawn passive, and 64, 6 and 12 gaps on the balun, lunba_ldeg and lunba_lload with the marker removed. It also holds every winding, lead and via inside the marker and every port pin within 10 um of its edge. ``tests/test_wide_metal.py`` holds the rule's three limits on drawn cases with known answers.

``signoff run signoff/lunba_passives.toml`` finds zero DRC errors on all three in the kit's KLayout deck. It can't do more for a coil. Magic extracts a coil as one piece of metal, so LVS finds its ports shorted, and the generator's netlist holds inductors, which neither LVS nor the extracted view may contain. Three configurations were tried on lunba_ldeg: the generator's netlist as schematic and extracted view ("the schematic holds ideal elements" in LVS, "cannot read the value in 'C1 a b {...*cap_cpara}'" in the extraction), the same netlist with plain values and ``scale=`` ("Ll1 is no kit device, resistor or capacitor"), and a netlist whose one instance calls the coil's model from ``spice.include`` ("the schematic of lunba_ldeg has no .subckt lunba_ldeg_coil"). With layout keys in ``signoff/lunba.toml`` every bench refused the passives' netlists the same way. Those items, the three rows and the passives' layout keys in ``signoff/lunba.toml`` are listed in ``signoff/pending`` with reasons that start with "tool:". ``make passives-check``, run by CI, simulates each passive's row on its generated netlist at every corner through ``signoff sim --schematic`` (run of commit 254475d):

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - ldeg_q (a to b at 2.45 GHz)
     - at least 8
     - 14.9
     - 9.80
     - 15.1
     - 25.3
   * - lload_q
     - at least 10
     - 16.2
     - 10.39
     - 16.4
     - 29.1
   * - balun_loss (minimum insertion loss)
     - at most 1.1 dB
     - 0.561 dB
     - 0.875 dB
     - 0.567 dB
     - 0.312 dB

Drawing the passives moved the worst figures of ``signoff run signoff/lunba.toml`` as below, from the run of commit 561e0e7 to the run of commit 254475d, the first with the drawn passives (both SIGNOFF PASS, other blocks from their schematics, lunba_core extracted). Later runs supersede both columns, and the table is kept for what the drawing cost. The phase imbalance is its largest value, not the table's margin-based worst.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Before (561e0e7)
     - Drawn passives (254475d)
     - Margin
   * - function
     - at least 14 dB
     - 16.74 dB
     - 16.46 dB
     - 2.46 dB
   * - gain
     - at least 14 dB
     - 15.88 dB
     - 15.63 dB
     - 1.63 dB
   * - noise_figure (ss_hot)
     - at most 5 dB
     - 4.42 dB
     - 4.57 dB
     - 0.43 dB
   * - noise_figure_typical (stretch)
     - at most 4 dB
     - 2.96 dB
     - 3.03 dB
     - 0.97 dB
   * - s11
     - at most -8 dB
     - -11.15 dB
     - -11.55 dB
     - 3.55 dB
   * - phase_imbalance (largest, ss_hot)
     - at most 6 deg
     - 3.74 deg
     - 3.66 deg
     - 2.34 deg
   * - gain_step
     - at least 12 dB
     - 13.57 dB
     - 13.48 dB
     - 1.48 dB
   * - gain_wire
     - at least 14 dB
     - 17.00 dB
     - 16.70 dB
     - 2.70 dB
   * - stability_cm
     - at least 1
     - 1.0077
     - 1.0084
     - 0.0084
   * - junction_rating
     - at least -0.5 V
     - -0.476 V
     - -0.470 V
     - 30 mV
   * - model_agreement
     - at most 0.5 dB
     - 0.061 dB
     - 0.053 dB
     - 0.447 dB

Every other row moved by less than 2% of its margin (iip3 3.16 to 3.19 dBm, power 10.59 to 10.58 mW, compression 0.027 to 0.026 dB).

Field-solver check of the passives
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make em`` (outside CI, with the packages of ``requirements-em.txt``) builds a 3D model of each drawn passive from its GDS and the kit's layer stack (heights from ``sg13g2_for_EM.xs``, permittivities from ``sg13g2_typ.itf``, the metals' conductivity from the sheet resistances in ``lunba/passives/process.py``), meshes it with gmsh and solves it with Palace at 1, 2.45, 4 and 6 GHz. The metals are meshed inside, each via array is one block of the array's resistance, the shield strips are 0.11 ohm/sq sheets, the silicon has 50 ohm cm, and the passivation is a planar slab. The collector ring is the ground, each port drops from its lead onto the ring, and an inductor's L and Q come from its two ports' Z matrix with the centre tap open, as the generator's figures are taken. Every run used first-order elements on 4 ranks. Mesh 2 refines the metal from 3 to 2 um. The table below was made by ``python3 -m lunba.passives.em --drawings build/passives --runs RUNS --out OUT --passive NAME --substrate SHIELD_OR_BARE --mesh 1_OR_2`` for each run on the drawings of commit 254475d, with em.py of commits 049aa45 to 2e00489 (the set-up is the same in all of them), and gathered by ``--reuse-only`` at commit 989dd89. The last column is the model against the finer mesh, or against mesh 1 where only that ran.

.. list-table::
   :header-rows: 1

   * - Passive, substrate
     - Figure
     - GHz
     - Model
     - Mesh 1
     - Mesh 2
     - Change
     - Model against solver
   * - lunba_ldeg, shield
     - L (nH)
     - 1 / 2.45 / 4 / 6
     - 1.760 / 1.777 / 1.818 / 1.911
     - 1.684 / 1.688 / 1.742 / 1.893
     - 1.685 / 1.690 / 1.744 / 1.892
     - +0.1 / +0.1 / +0.1 / -0.0 %
     - +4.4 / **+5.2** / +4.2 / +1.0 %
   * - lunba_ldeg, shield
     - Q
     - 1 / 2.45 / 4 / 6
     - 6.72 / 14.85 / 21.29 / 27.43
     - 6.11 / 11.27 / 14.57 / 16.57
     - 6.15 / 11.47 / 14.94 / 17.07
     - +0.5 / +1.8 / +2.6 / +3.0 %
     - +9.4 / **+29.5** / +42.5 / +60.7 %
   * - lunba_ldeg, bare
     - L (nH)
     - 1 / 2.45 / 4 / 6
     - 1.759 / 1.768 / 1.791 / 1.844
     - 1.682 / 1.682 / 1.729 / 1.859
     - not run
     -
     - +4.6 / **+5.1** / +3.6 / -0.8 %
   * - lunba_ldeg, bare
     - Q
     - 1 / 2.45 / 4 / 6
     - 6.71 / 14.58 / 20.40 / 25.37
     - 6.13 / 11.43 / 15.06 / 17.77
     - not run
     -
     - +9.5 / **+27.7** / +35.4 / +42.8 %
   * - lunba_lload, shield
     - L (nH)
     - 1 / 2.45 / 4 / 6
     - 3.081 / 3.183 / 3.411 / 3.989
     - 2.960 / 3.072 / 3.436 / 4.651
     - 2.962 / 3.071 / 3.423 / 4.570
     - +0.1 / -0.0 / -0.4 / -1.7 %
     - +4.0 / +3.6 / -0.3 / -12.7 %
   * - lunba_lload, shield
     - Q
     - 1 / 2.45 / 4 / 6
     - 7.20 / 16.22 / 23.02 / 27.13
     - 6.37 / 10.73 / 12.46 / 11.18
     - 6.41 / 10.98 / 12.91 / 11.80
     - +0.7 / +2.4 / +3.7 / +5.5 %
     - +12.3 / **+47.7** / +78.3 / +129.9 %

.. list-table::
   :header-rows: 1

   * - Run
     - Tetrahedra
     - Unknowns
     - Solve
     - Peak memory
   * - lunba_ldeg, shield, mesh 1 / 2
     - 216775 / 266101
     - 255762 / 313971
     - 674 / 894 s
     - 6.9 / 8.0 GB
   * - lunba_ldeg, bare, mesh 1
     - 140473
     - 165150
     - 395 s
     - 4.5 GB
   * - lunba_lload, shield, mesh 1 / 2
     - 208554 / 270827
     - 245791 / 319292
     - 768 / 952 s
     - 6.8 / 8.0 GB

The pictures ``doc/lunba_ldeg_em.png`` and ``doc/lunba_lload_em.png`` show L and Q against frequency, model against solver.

Bold figures exceed the bounds at 2.45 GHz (5% in L, 10% in Q). Their causes, as far as they were found:

* **Q of both inductors.** The model's series resistance at 2.45 GHz is 1.15 times its DC value in both coils, from its proximity ladder. A 2D filament solution of each coil's cross-section, every turn in series, gives 1.32 for lunba_ldeg and 1.355 for lunba_lload, and the solver's finer mesh 1.42 and 1.64 (2.268 against 1.842 ohm, and 4.306 against 3.021 ohm). The ladder therefore underrates the proximity loss of these coils, which explains 0.32 of lunba_ldeg's 0.43 ohm and 0.75 of lunba_lload's 1.29 ohm. The solver's self-resonance also lies lower, with about 1.4 and 1.6 times the model's effective capacitance, which adds about 0.03 and 0.28 ohm. About 0.07 ohm (3%) and 0.26 ohm (7%) are not explained. The shield is not the cause: lunba_ldeg over the bare substrate shows the same gap.
* **L of lunba_ldeg.** 5.2% over the solver, 0.2% past the bound. The model's leads run to the pins 20 um past the outer edge while the solver's ports sit 5 um past it (about 0.7%), and current crowding lowers L by 1.8% at 2.45 GHz in the 2D section, which the model's inductance sum leaves out. The rest is not found. The mesh (0.1%) and the shield (0.4%) are not the cause.

The generator is not corrected yet, so the figures of ``signoff/lunba.toml`` still use the ladder. To see what the solver's loss does to the specification's rows, the series resistors of each inductor's netlist (Rdc, Rx and Rf) were scaled by 1.36 for lunba_ldeg and 1.53 for lunba_lload, which brings the netlist's Q at 2.45 GHz and 27 C from 14.6 to 11.2 and from 15.7 to 10.6 (a to b with b and sub grounded, a ratio of 1.30 and 1.48 against the solver's 1.30 and 1.48). ``signoff sim signoff/lunba.toml ac noise --corner ss_hot --samples 0 -D passives=COPY`` on commit cf38e84 then gives a lowest gain in band of 14.28 dB and a highest noise figure of 4.96 dB behind the fixture's wires, and 14.09 dB and 5.08 dB with both wires tied directly (decks run again as in "Supply and ground wires"), against the specification's 14 dB and 5.0 dB. With the solver's Q in both inductors the ss_hot corner falls to the gain and noise-figure limits and fails one of them, so both rows are met on the generator's netlists only. The balun keeps the generator's loss in these runs. A correction must replace the ladder's proximity term by one that holds for a coil's whole cross-section, checked against the 2D solution, and then every row must run again. The balun was not solved: its prim and ref pads and its sp and sn buses join two leads each, which em.py's single-element ports can't terminate. These items are listed in ``signoff/pending``.

Core and layout
---------------

Drawn core
~~~~~~~~~~

``layout/lunba_core.py`` draws lunba_core with the kit's PCells, one at a time, and flattens the cell. The input devices form three rows. The upper row is an end dummy, A B B A A, a centre dummy, B B A A B and another end dummy (A is the p half, B the n half), the lower row is its mirror with the halves exchanged, and the middle row holds the replica M3 at the centre between two dummies. Neighbouring devices share their guard rings, dummies are tied to vss, and a ptap1 ring surrounds the core. M2p sits above the array and M2n below it, as mirror images. Each device is strapped with Metal3 to Metal4 trunks (1.2 um for gates, 2.6 um for the labelled sources and 2 um for the rest), and Metal5 jumpers join the upper and lower trunks. The n-side jumpers are the p-side ones turned by 180 degrees, so the paired nets have equal length and crossings, and their extracted capacitances agree within 0.2% (every capacitor of Magic's extraction at commit 7038ad9 that touches the net: gp and gn 128.75 fF each, sp 187.0 and sn 186.8 fF, dp 218.2 and dn 218.1 fF, outp 33.0 and outn 33.0 fF). M3's source leaves on a Metal3 wire along the axis to the port nr. The cascodes' gates leave on Metal4 straps to the cascode line cg, a 1.2 um Metal4 bar along the right edge that joins both halves and carries the port cg on the axis. It is kept apart from the Metal5 vdd bar beside it, which joins no device of the core now that lunba_bias drives cg for the power-down mode (R25). cg carries 22.5 fF of wiring in the same extraction, 15.4 fF of it to vss and 1.0 fF to vdd.

``signoff run signoff/lunba_core.toml`` passes with zero DRC errors, an LVS match of 23 devices and 11 ports, and 672.7 fF of extracted wiring. The core measures 98.06 x 45.60 um (4471.5 um2). Magic extracts each drawn input cell as five 5 um fingers and each cascode as 20, and the 32 dummy fingers, with every terminal on vss, are dropped by LVS. ``make extract`` merges the fingers back into one device per drawn cell (R20), and every bench simulates that netlist.

Every DC-carrying trunk, jumper and exit of the core is held to the rule of 2 mA/um for Metal3 to Metal5 wider than 0.3 um and 0.4 mA a via (SG13G2 Process Specification Rev. 1.2, section 2.15) at its current at ff_cold (R19), and ``tests/test_layout.py`` reads each from the GDS. The half current of 4.66 mA is the power bench's 12.431 mW at 1.32 V at ff_cold, less the reference. A labelled trunk carries the whole half and an unlabelled one its own row of five devices. The labelled source trunks sp and sn are 2.6 um of Metal4, and so are the Metal5 drain jumpers, which carry the whole half to the cascodes.

.. list-table::
   :header-rows: 1

   * - Item
     - Width
     - Current at ff_cold
     - Allowed
   * - labelled source trunk
     - 2.6 um
     - 4.66 mA
     - 5.2 mA
   * - unlabelled source or drain trunk
     - 2.0 or 2.6 um
     - 2.33 mA
     - 4.0 mA or more
   * - drain jumper
     - 2.6 um
     - 4.66 mA
     - 5.2 mA
   * - source jumper
     - 2.0 um
     - 2.33 mA
     - 4.0 mA
   * - cascode bars
     - 2.2 um
     - 2.80 mA
     - 4.4 mA
   * - outp and outn exits
     - 3.0 um
     - 4.66 mA
     - 6.0 mA

Every via landing holds 20 vias (8 mA).

The core bench feeds the core alone as the front end does (100 uA into nb, 2 kohm from nb to each gate, the inductors' DC resistances, 7.3 ohm under the sources' common node and 660 ohm under nr), and its row half_ratio holds each half's current over the reference between 30 and 60. With the trunks of R19, ``signoff run signoff/lunba_core.toml`` gives half_ratio from 39.73 (ss_cold) to 46.31 (ff_cold).

The halves' balance reads 0% at every corner, because the layout is symmetric, so it cannot serve as the row. The planted layout fault ``core_drain_crossed`` straps one p-side input device's drain to dn in the upper row, and the mirrored lower row carries the slip to the n side. The halves' currents stay equal, so LVS is the check that catches it (7 parallel device groups against 5).

Schematic against extracted core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each of Magic's ng = 1 fingers carries the kit's per-instance gate resistance, so the five fingers of a drawn input cell hold a fifth of the cell's gate resistance. ``make extract`` therefore runs ``signoff extract`` for Magic's netlist of the core and ``python3 -m lunba.extracted``, which merges Magic's fingers into the drawn cells that the layout script lists in ``build/layout/lunba_core.cells.json`` (R20). The merge refuses a netlist whose fingers do not add up to the drawn cells in count, finger width, length, nets, model and RF flag. It keeps all 53 capacitors and every net name and leaves the 8 shorted dummies out, as LVS does. The merged netlist holds 23 devices (10 rfmode=1 devices of w 25 um and ng 5 a side, M2p, M2n and M3) against Magic's 173 fingers, and both configurations simulate it through their ``extracted`` key. The table compares it with the schematic and with Magic's split netlist, each run one at a time on the same machine:

.. list-table::
   :header-rows: 1

   * - Figure
     - Schematic
     - Extracted, one device a cell
     - Extracted, Magic's fingers
   * - noise figure at tt
     - 2.938 dB
     - 2.956 dB
     - 2.843 dB
   * - noise figure at ss_hot
     - 4.386 dB
     - 4.418 dB
     - 4.309 dB
   * - gain at ss_hot, band minimum
     - 16.646 dB
     - 16.859 dB
     - 16.505 dB
   * - S11 at ff_cold
     - -11.313 dB
     - -11.469 dB
     - -11.321 dB
   * - K_cm at ff_cold
     - 1.0087
     - 1.0082
     - 1.0081
   * - sp run at ff_cold
     - 12.8 s
     - 10.2 s
     - 78.9 s

Magic's fingers flatter the noise figure by 0.09 to 0.11 dB. The merged netlist sits within 0.04 dB of the schematic's noise figure and 0.21 dB above its gain at ss_hot. The extracted core's extra input capacitance moves the tank by under 1%.

Drawn blocks
~~~~~~~~~~~~

Every block of the front end is now drawn with the kit's PCells by a short klayout.db script in ``layout/``, run by ``make layout``, and signed off by a configuration of its own that includes the locked block limits: zero DRC errors, an LVS match, a capacitance-only extraction and one row on the block alone at every corner. Each is mirror symmetric about its differential axis, which ``tests/test_layout_NAME.py`` holds from the GDS.

**Attenuator** (``signoff/lunba_attenuator.toml``, 206.0 x 106.0 um). Both arms are their own mirror images about the axis. Every switch is a chain of 15 um single-finger segments whose shared gate lies on the axis, with drains above and sources below, because a multi-finger switch can't be its own mirror with drain and source exchanged. The schematic says the same (XMi and XMo ``w=15u ng=1 m=4``, XMipd and XMopd ``m=2``), and the pull-down on gain_lo is two rhigh halves in series, one on each side of the axis, under the couplers. Each drain and source feeds a 2.4 um Metal2 bus, which joins its rppd, and a via stack carries the rppd up to the Metal5 plate of its 45 um coupler, whose TopMetal1 plate runs straight out to the pin. swpd runs along the axis on Metal4 and sw as a mirrored Metal3 pair, so that neither crosses the other's via stacks. A ptap1 ring and a ptap1 strip under each bus tie the substrate (LU.b). The configuration extracts resistance as well ("rc"), so its row, the input arm's resistance from gp to gn at 2.45 GHz with the switches on, includes the wiring: 114.8 ohm at tt and 123.9 ohm at ss_hot against a window of 95 to 125 ohm, which the rppd corners and a 5 to 15 ohm switch set (run of commit 047d3d3). Magic adds 2 to 3.5 ohm at each rppd head and via stack, so both ends of Rip and Rop carry twice the vias. The single-finger switches carry more diffusion than the schematic's ng = 12 devices, so the off arm is more capacitive: 79.6 - j849 ohm at tt against 130.1 - j1463 ohm, about 32 fF more across the gates in high gain, which the retuning below takes in.

**Bias** (``signoff/lunba_bias.toml``, 275.7 x 214.0 um). Every capacitor is one cap_cmim unit on a regular Metal5 grid of 81.2 x 41.2 um plates. The six direct and four damped supply units form a two-column array whose TopMetal1 top plates make one vdd sheet, and the right-hand column's plates are merged into a vss spine that also carries the two centre-tap units and the cascode-line unit. Each damping resistor sits in the gap beside its own unit. The tail resistor lies under the top edge with its replica 1.5 um from its end, in the same row, with the same 1 um length and current entering both from above, and both share one vss pad, so the tail's return drop lifts both alike. Both contacts carry about two Via1 per um of width, so contact and via resistance also scale 90 to 1. The row, the replica's resistance over the tail's, reads 88.30 to 88.42 over the corners against a window of 60 to 120, within which the core's half-current row stays between 34.0 and 52.8 at every corner on the schematic core (run of commit 6e2fad2). With resistance extracted as well (a scratch run outside the configuration) the ratio is 88.9 to 89.1, and Magic adds about 0.65 ohm of wiring to the tail path, 9% more common-mode degeneration than the 7.3 ohm resistor, which the capacitance-only sign-off leaves out.

**Tank** (``signoff/lunba_tank.toml``, 95.5 x 41.2 um). The tuning capacitor is two MIM halves side by side, turned against each other, so that each output carries one top plate and one bottom plate. A single capacitor put its whole bottom-plate substrate capacitance on outn (12.7 fF against 6.9 fF on outp), and the halves give 15.9 and 16.1 fF. The two 4 x 4 um load resistors stand as mirror images on either side of the axis, their inner contacts meet on a Metal1 strap across it, and mid rises there to the top plate of Cmid. A ptap strip beside the pair ties the substrate to Cmid's bottom plate, which carries the vss pin. The row is the peak of the differential impedance with the load coil's 3.06 nH and 224 fF across the outputs, which is what the extracted blocks and routes on outp and outn add at 2.45 GHz and tt (the model bench's load deck without the tank, less the susceptance of 3.06 nH). It reads 2.379 to 2.583 GHz against 2.29 to 2.63 GHz, the band scaled by the MIM corners. The planted layout fault ``tank_load_shorted`` extends the mid strap across one load resistor's body, and LVS catches it. The row can't: with the resistor shorted the peak moves by 0.5 MHz and only its height halves.

**Match** (``signoff/lunba_match.toml``, 26.2 x 54.4 um). XCexp lies above the axis and XCexn is its exact mirror below, with 2 um between their bottom plates. Each top plate is the gate side and is led out on TopMetal1 over its bottom plate's edge to the gate pin, and each bottom plate carries the source pin on Metal5 at the same edge. The PCell insets its top plate by an amount that depends on the side (0.4 um at 26 um, 0.53 um at 25 um), so the script reads the inset from the PCell before it draws the gate lead. The row, each side's capacitance at 2.45 GHz, reads 0.849 (ff_cold) to 1.037 pF against 0.847 to 1.087 pF, the kit model's 0.9415 pF at tt scaled by the MIM corners with 5% more above for the fringe and wiring.

Assembly
~~~~~~~~

``layout/lunba_lna.py`` places the blocks and the generated passives in line along the IP's differential axis: the balun turned so that its leads face the core, the degeneration coil, the match, the core, the attenuator, the tank and the load coil, with the bias below the core and the supply buses along the bottom. Each coil's leads face the core, so its p lead lands above the axis. The routes are a cell of their own, lunba_lna_routes, whose schematic holds ports and no device, so that signoff extracts it like a block and every bench of ``signoff/lunba.toml`` simulates its capacitance. Each differential wire is drawn once and mirrored. The gate wires rise beside the balun's leads, pass over the degeneration coil 16 um clear of it and drop beside the core, with branches to the match and the attenuator under the output wires. The source wires run straight from the coil's leads over the match to the core's source trunks. The output wires rise from the cascodes' drains and run over the attenuator and tank, which they tap, to the load coil's leads, and on past it to the right edge. rfin leaves the primary's bus on TopMetal1, crosses under the gp wire and rises on TopMetal2 to the top edge, and the primary's ref takes the mirror path to the vss bus, so gp and gn each cross one pad lead. The DC wires (ibias, nr, tail, cg, pd, gain_lo, ct) run on lower metals and cross under the n-side wires, which adds 0.4 to 2.2 fF between them. vdd and vss run as buses stacked on TopMetal1 and TopMetal2 along the bottom, 16 um wide, and every DC wire is at least as wide as 2 mA/um asks for at ff_cold (``tests/test_assembly.py``). A ptap strip under the core's vss tie holds the substrate under the wires at vss, so the extraction has no untied substrate. The IP measures 1817 x 752 um (1.366 mm2), of which the balun alone is 0.395 mm2.

signoff can't run LVS on the assembly, because each coil's netlist holds inductors and Magic extracts a drawn coil as one piece of metal, and so can't extract it either (``signoff/pending``). ``layout/lunba_lna_nets.py`` stands in. It takes each block as a box whose labelled pins are its terminals (a pin's whole polygon, or only its pin box where one polygon holds two ports, as a coil's winding does), traces the routes cell through its vias, and requires every net of ``circuits/lunba_lna.spice`` in one piece, no two nets joined, and no wire on a block's metal away from its pins. It found two shorts that DRC passed (design failures below). The LEF abstract, written by the same script, gives the size, each pin on its layer and every used metal obstructed over the whole cell except the pins, and passes signoff's lef check. ``tests/test_assembly.py`` also finds no TopMetal2 gap under 5 um beside a line wider than 5 um over a run of more than 50 um outside the coils' markers, and no wire of another cell more than 10 um inside a marker, where the routes land on the coils' leads.

Retuning for the drawn wires
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With every block and route extracted, the gate wires hold 80 fF each to vss and the output wires 76 fF, against the estimated 15 and 20 fF, and the attenuator's drawn off arm adds about 32 fF across the gates. The gain peak fell from 2.485 to 2.40 GHz at tt and to 2.30 GHz at ss_hot, where the gain at the band edge fell to 14.25 dB against 14 and the noise figure rose to 4.89 dB against 5 (``signoff sim signoff/lunba.toml ac noise sp`` on the extracted blocks and routes). Narrower gate and output wires (3 um) and gate branches taken from the drop instead of over the output wires took off 18 fF a side. A sweep of the match's side (26, 25, 24.5, 24 and 23.5 um) against the tank's halves (19.85, 19.4, 19.2 and 19.0 um) at ss_hot, ss_cold, tt, ff_cold and ss_hot_rc_fast gave:

.. list-table::
   :header-rows: 1

   * - Cex side, Ct half (um)
     - Gain, worst (dB)
     - Noise figure, worst (dB)
     - S11, worst (dB)
   * - 26, 19.85
     - 14.25 (ss_hot)
     - 4.89
     - -11.03
   * - 25, 19.85
     - 14.52 (ss_hot)
     - 4.72
     - not run
   * - 25, 19.4
     - 15.58 (ss_hot)
     - 4.72
     - not run
   * - 24.5, 19.4
     - 15.71 (ss_hot)
     - 4.64
     - not run
   * - 24, 19.2
     - 16.24 (ss_hot_rc_fast)
     - 4.57
     - -9.94
   * - 24, 19.0
     - 15.93 (ss_hot_rc_fast)
     - 4.57
     - not run
   * - 23.5, 19.2
     - 16.34 (ss_hot_rc_fast)
     - 4.49
     - -9.61

A smaller Cex lowers the noise figure and raises S11 at ff_cold, which leaves less room for the pad's capacitance at rfin. The same benches with 200 and 300 fF across the balun's primary (as ``make pad-capacitance`` adds it) gave:

.. list-table::
   :header-rows: 1

   * - Cex side, Ct half (um), pad
     - Gain, worst (dB)
     - Noise figure, worst (dB)
     - S11, worst (dB)
   * - 24, 19.2, 200 fF
     - 16.03
     - 4.70
     - -8.41
   * - 24, 19.2, 300 fF
     - 15.90
     - 4.79
     - -7.72 (missed)
   * - 25, 19.2, none
     - 16.02
     - 4.72
     - -10.59
   * - 25, 19.2, 200 fF
     - 15.83
     - 4.85
     - -8.87
   * - 25, 19.2, 300 fF
     - 15.71
     - 4.93
     - -8.12
   * - 26, 19.2, none
     - 15.75
     - 4.89
     - -11.02
   * - 26, 19.2, 300 fF
     - 15.48
     - 5.08 (missed)
     - -8.49

The match is 25 um square (0.94 pF a side at tt in the kit's model) and each tank half 19.2 um (1.11 pF in all). That puts the gain peak back near 2.46 GHz at tt, keeps the noise figure 0.28 dB under its limit and S11 2.6 dB under its own, and holds both with up to 300 fF of pad capacitance at rfin behind the fixture's 1 nH ground wire. 24 um would gain 0.15 dB of noise figure and hold only 200 fF.

Pad and ESD capacitance
~~~~~~~~~~~~~~~~~~~~~~~

The pad and its ESD devices belong to the chip, so their capacitance is not in the IP. ``make pad-capacitance`` (outside CI) adds a capacitor across the balun's primary port, from rfin to vss, in a copy of the generated netlists for each value, and runs every bench at every corner on it without mismatch samples, so the rows with mismatch samples run nominal only. On the extracted blocks and routes, after the retuning, it gave these worst figures over the five corners:

.. list-table::
   :header-rows: 1

   * - Added at rfin
     - Gain, worst (dB)
     - Noise figure, worst (dB)
     - S11, worst (dB)
     - Every other row
   * - 150 fF
     - 15.88
     - 4.82
     - -9.27
     - met
   * - 300 fF
     - 15.71
     - 4.93
     - -8.12
     - met
   * - 400 fF
     - 15.57
     - 5.01, missed (ss_hot)
     - -7.44, missed (ff_cold)
     - met

The noise figure and S11 set the bound at 300 fF, but only behind the fixture's 1 nH ground wire ("Supply and ground wires"). The same runs with both wires tied directly, made as in that section on commit cf38e84, give the highest S11 in band in high gain with 150 fF as -7.95 dB at tt, -7.64 dB at ff_cold and -8.43 dB at ss_hot (sp bench terminated again), and the noise figure at ss_hot with 300 fF as 5.09 dB (noise deck run again, 4.93 dB behind the wires). With vss tied directly to the source's ground, S11 therefore fails the -8 dB limit already with 150 fF at tt and ff_cold, and the noise figure fails 5 dB with 300 fF at ss_hot (R31, R32).

Modes
-----

Gain modes
~~~~~~~~~~

gain_lo high closes both attenuator arms, one across the gates and one across the outputs, so that S11, K and the phase imbalance hold in both modes (R6). The output arm's resistors are 2 x 33 ohm, so that the gain step holds with ss devices at 85 C and 1.08 V, fast resistors and capacitors and metal_rsh 1.32, the corner ss_hot_rc_fast (R14). The smaller resistors raise the low-gain phase imbalance there (3.1 deg at that corner). In the sign-off run of commit 7ce3e37 (extracted core) the gain step is 13.601 dB at worst over the corners and 30 mismatch samples, and mode_settle 3.3256 ns at worst.

The ratings are 1.65 V across any gate oxide or channel (SG13G2 Process Specification Rev. 1.2, section 2.1, which gives Vgs at most 1.65 V and a breakdown of at least 2.0 V, so 1.65 V is applied to Vds as well) and 0.5 V of forward bias on any junction, where the kit's model passes 0.12 uA through a 60 um switch at 85 C (3 uA at 0.6 V). The kit's model card warns at 1.6 V. The largest input within the ratings depends on the mode (R13). A sweep outside CI, on an earlier circuit, gave:

.. list-table::
   :header-rows: 1

   * - Input, high gain
     - Lowest switch channel, tt
     - ff_cold
   * - -10 dBm
     - -0.457 V
     - -0.470 V
   * - -9 dBm
     - -0.483 V
     - -0.496 V
   * - -8.5 dBm
     - -0.495 V
     - -0.508 V
   * - -8 dBm
     - -0.507 V
     - -0.520 V

.. list-table::
   :header-rows: 1

   * - Input, low gain
     - Largest gate voltage, tt
     - ff_cold
   * - +7 dBm
     - 1.26 V
     - 1.39 V
   * - +9 dBm
     - 1.28 V
     - 1.43 V
   * - +11 dBm
     - 1.32 V
     - 1.53 V
   * - +13 dBm
     - 1.48 V
     - 1.61 V
   * - +15 dBm
     - 1.75 V
     - stopped after 4 minutes

In high gain the off attenuator switch's AC-coupled channel limits the input. -9 dBm held with 1 mV to spare at ss_cold, so the stated limit and the tran_stress bench level are -10 dBm. In low gain the mixer's gates limit it. +13 dBm holds at tt and ff_cold, but above about +11 dBm the RF card needs ten times the time points (69,921 against 8,555 at ff_cold, 8 minutes), so the bench holds +9 dBm. The bench prints, at every corner, the peak output over vss, M2's Vds, the mixer's Vgs, the lowest switch channel and junction, and the largest oxide and drain-source voltages in each mode. The rows gate_rating, drain_rating and junction_rating hold them, at worst 1.4469 V, 1.3252 V and -0.45745 V in the sign-off run of commit 7ce3e37 (extracted core).

Power-down
~~~~~~~~~~

The pin pd (active high) switches the LNA off while the radio transmits, without any logic cell. Three groups of devices act on it, and every one is an sg13_lv device at 1.2 V.

.. list-table::
   :header-rows: 1

   * - Element
     - Block
     - Size
     - Action with pd high
   * - XMclamp, gate from pd through 10 kohm (XRclamp)
     - lunba_bias
     - 10 um / 0.13 um
     - sinks the whole 100 uA reference at 5 to 9 mV, so M1 and M3 carry no current
   * - XMcgon (pMOS from vdd) and XMcgoff (nMOS to vss), gates on pd, with XCcg (2.4 pF) on the line
     - lunba_bias
     - 4 um and 2 um
     - take the cascode line cg from vdd to vss, so M2 turns off too and the stack leaks through two devices (R25)
   * - XMipd and XMopd, beside each arm's switch, gates from pd through 9.8 kohm
     - lunba_attenuator
     - 30 um / 0.13 um each, half the arm's switch
     - close both arms whatever gain_lo is, so the gates and the tank are damped
   * - XRpull on pd and on gain_lo
     - lunba_bias, lunba_attenuator
     - rhigh 0.5 um x 200 um, 15 bends (about 8.6 Mohm at 27 C)
     - hold a floating pin low, drawing 0.10 to 0.16 uA each when driven high at the five corners (R26)

Decoupling the cascode line to the core's vss improves the common mode, because the cascodes' gates no longer sit on vdd, which rides on the supply bond wire. With the line, the lowest K_cm over the crossed cases is 1.032 at ss_cold against 1.0041 with the gates on vdd, and cm_ring_open 0.050 against 0.244 (``signoff sim signoff/lunba.toml sp tran_wire --corner ff_cold,ss_cold --samples 0`` on commit 8487bd4 against the same run on 0bbb2d6 with the crossed measurement). The line's nMOS holds the whole supply across its channel while the LNA is on, and it sets the worst drain rating (1.33 V at ff_cold, sign-off run of commit 7ce3e37).

Every bench ties pd low through 1 kohm from a source, as gain_lo is tied. The off rows come from their own benches (the sign-off run of CI on commit ce531d4, extracted core):

.. list-table::
   :header-rows: 1

   * - Row
     - Bench
     - tt
     - Worst
     - Limit
   * - off_current: supply, pd and gain_lo pins driven high, reference excluded
     - off (operating point)
     - 0.24 uA
     - 0.32 uA (ff_cold)
     - 1 uA
   * - off_current_hot: the same at ff, 85 C and 1.32 V
     - off
     - 0.71 uA
     - 0.71 uA
     - 1 uA
   * - off_bias: nb with the reference on
     - off
     - 6.3 mV
     - 8.7 mV (ss_hot_rc_fast)
     - 50 mV
   * - wakeup: pd falling to the gain within 0.5 dB of its final value, -40 dBm
     - wakeup
     - 302 ns
     - 347 ns (ss_cold)
     - 2000 ns
   * - shutdown: pd rising to the outputs 30 dB under their on amplitude, -40 dBm
     - shutdown
     - 2.9 ns
     - 4.3 ns (ss_hot)
     - 200 ns
   * - gain_off: highest gain from 2.40 to 2.50 GHz with pd high
     - ac
     - -54.0 dB
     - -51.5 dB (ff_cold)
     - -10 dB
   * - off_gate_rating, off_drain_rating: peaks with pd high under 0 dBm
     - off_stress
     - 1.24 V, 1.23 V
     - 1.36 V, 1.36 V (ff_cold)
     - 1.65 V
   * - off_junction_rating
     - off_stress
     - -0.071 V
     - -0.078 V (ss_cold)
     - -0.5 V

Most of the off current is the two pull-downs. The supply itself draws 1.3 to 5.3 nA at the five corners and 0.25 uA at ff, 85 C and 1.32 V, where the pins draw 0.22 and 0.24 uA. The goal of 0.2 uA is met at ss_hot and ss_cold only. With pd high and 0 dBm at rfin the gates swing 0.39 V differential at tt, and S11 with pd high is -8.0 dB at tt (sp bench, printed only, s11_off_max_db). The shut-down is the attenuator's arms closing and the cascode line falling, a few nanoseconds. The wake-up is the reference charging nb and the centre tap, whose decoupling is now 9.6 pF (see below), so the 0.5 us goal is met at every corner.

The shut-down and wake-up benches use trapezoidal steps at the default tolerance, because each judges its envelope against its own on or final value. Trapezoidal steps warp the tank's resonance a little, so the wake-up bench reads the settled gain within 0.7 dB of the tran bench (20.74 against 20.68 dB at tt, 19.59 against 20.30 dB at ss_cold).

The wake-up bench judges its envelope against the mean gain 0.5 to 0.7 us after pd falls, while the gain still rises as the reference charges nb and the centre tap, so its figure reads short. The deck that ``signoff sim signoff/lunba.toml wakeup --corner ss_cold --samples 0`` wrote on commit cf38e84, run again with ngspice to 1.5 us after the edge, shows it. The mean of 0.5 to 0.7 us lies 0.17 dB under the mean of 1.3 to 1.5 us, which has settled (the means of 1.3 to 1.4 us and 1.4 to 1.5 us differ by 0.001 dB). Against the first the wake-up reads 348 ns, as the sign-off run gives, and against the second 395 ns. At 0.35 us the gain is still 0.66 dB short of its settled value. The project row wakeup (2000 ns) holds either way.

Driving pd and gain_lo to a high level below vdd leaves the cascode line's pMOS XMcgon partly on. The deck of ``signoff sim signoff/lunba.toml off --corner ff_cold --at temp=85 --at vdd=1.32 --samples 0`` on commit cf38e84, run again with both pins driven to 1.08 V, draws 2.95 uA with pd high (2.61 uA of it from the supply), against 0.71 uA with the pins at vdd and the 1 uA of the row off_current_hot.

The planted fault ``tests/faults/clamp_gate_on_vss.patch`` leaves the clamp's gate on vss. Because pd also turns the cascodes off, only M2's own leakage then reaches the supply, 9.2 nA at tt against 4.0 nA as built, and off_current stays under 1 uA at the five corners. The row off_current_hot catches it (1.03 uA against 0.71 uA at ff, 85 C and 1.32 V), and off_bias catches it at every corner (nb 623 to 679 mV), so the configuration lists one fault for each.

Damping and decoupling networks
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The networks of lunba_bias and the tank's Cmid serve common-mode stability, which the sp bench judges (R10, R11, R28). It simulates one seven-port a gain mode from 0.1 to 40 GHz, with ports at rfin, the gates, the outputs and in place of the supply and ground bond wires, and ``lunba.measure`` terminates that result with scikit-rf into every case: the input at 50 ohm, open, shorted, behind 1 nH and at 300 ohm, each crossed with eight pairs of supply and ground wires (0.5, 1, 1.5 and 2 nH equal, and 2/1, 1/2, 2/0.5 and 0.5/2 nH unequal), 40 terminations a mode. Each wire port carries a 1 mF DC block, and the fixture's wires are 1 H during the sweep, which carries the DC and is open at every swept frequency. Against a bench that swept each case on its own at tt and ff_cold, the gating K_cm agrees within 1e-6 and every other figure within 0.13%, the rest coming from that bench's 1 pH, 1 mohm and 1 Gohm links, which the ideal terminations leave out. The bench prints the lowest K_cm and mu_cm and names the lowest case. The gate and output ports stay on the bench ground, because referring them to the chip's vss gave K_cm above 2.3 even for the first cut and would hide the finding. In the sign-off run of commit 7ce3e37 (extracted core) the lowest K_cm is 1.0317, and 1.0313 with 30 mismatch samples at every corner. The nominal sweep takes 40 points a decade. The mismatch samples (bench sp_cm) take 20, because taking every other point of the 150 samples of the clean-clone CI run of commit 3f4b318 moved no sample's lowest K_cm by more than 2.1e-4 (0.02%), the lowest over all of them not at all (1.0322), and mu_cm by at most 4.9e-5, with every minimum between 4.47 and 4.73 GHz. A run then takes 3.6 s instead of 8.5 s (ff_cold sample 1, one thread), which saves about 12 of CI's summed sign-off minutes.

The damping of the centre tap and Cmid come from the study below, at ff_cold, high gain, on the schematic core, in which each change adds to the one above (R10, R11). The last change is not taken, because the direct supply capacitors hold the phase imbalance (see the sizing table below).

.. list-table::
   :header-rows: 1

   * - Circuit
     - wires 2/2 nH
     - wires 0.5/0.5 nH
     - input open
     - input behind 1 nH
   * - first cut
     - 0.903 (0.40 GHz)
     - 0.925 (3.76 GHz)
     - 0.085 (19.95 GHz)
     - 0.751 (19.95 GHz)
   * - 9.6 pF from the tank's midpoint to vss
     - 0.919
     - 1.057
     - 0.731 (3.76 GHz)
     - 1.014
   * - and about 27 ohm in series with the centre-tap decoupling
     - 1.109
     - 1.127
     - 1.001 (5.62 GHz)
     - 1.014
   * - and the supply decoupling all behind resistors
     - 1.071
     - 1.136
     - 1.006
     - 1.016

The drawn core's lower gate resistance brought back a common-mode resonance of the sources near 18.8 GHz with the input open (K_cm 0.85 at ff_cold, R16), which a tail resistor under lunba_ldeg's centre tap removes. 0.5 ohm gave 0.896 and 1 ohm 0.938, and 2 ohm lifted K_cm to 1.002. With the full current back (the replica has its own resistor, see "Design failures"), 5 ohm gave 1.002 and 6.7 ohm 1.003, and the tail resistor is 7.3 ohm.

The networks of lunba_bias and the tank's Cmid were sized again for the rows they serve (R30), on the circuit with the cascode line. Each variant below ran ``signoff sim signoff/lunba.toml sp tran tran_wire power ac --samples 0`` on a copy of the circuits (``-D circuits=``). The figures are the worst of ff_cold, ss_cold and ss_hot: K_cm over the crossed cases, cm_ring, cm_ring_open, the power-up settling and the nominal phase imbalance.

.. list-table::
   :header-rows: 1

   * - Variant
     - K_cm
     - cm_ring
     - cm_ring_open
     - bias_settle (ns)
     - phase imbalance (deg)
   * - as built (4 x 9.6 pF centre tap, 3 x 9.6 pF direct, 4 x 9.6 pF damped)
     - 1.0322
     - 0.013
     - 0.065
     - 851
     - 3.65
   * - direct supply capacitors removed
     - 1.0772
     - 0.030
     - 0.152
     - 851
     - 41.6
   * - direct supply capacitors halved
     - 1.0311
     - 0.015
     - 0.060
     - 851
     - 8.89
   * - supply damping networks removed
     - 1.0318
     - 0.266
     - 0.322
     - 851
     - 3.00
   * - supply damping resistors cut to a hundredth
     - 1.0336
     - 0.437
     - 0.563
     - 851
     - 1.40
   * - supply damping halved
     - 1.0321
     - 0.041
     - 0.080
     - 851
     - 3.46
   * - centre-tap resistors cut to a hundredth
     - 1.0180
     - 0.010
     - 0.144
     - 853
     - 2.41
   * - centre tap at a quarter, same resistance
     - 1.0320
     - 0.014
     - 0.226
     - 422
     - 3.65
   * - chosen, with Cmid at a quarter
     - 1.0317
     - 0.084
     - 0.231
     - 422
     - 3.26

The direct capacitors serve the phase imbalance through the load's centre tap and keep their 28.8 pF. The supply damping serves both ring rows and keeps half its capacitance. The centre tap's resistors hold K_cm, while its capacitance holds little, so a quarter of it remains and the wake-up and power-up halve. Cmid serves K_cm (without it K_cm falls to -0.75 near 15 GHz, from the study on the circuit before the cascode line), and a quarter of it changes no figure. Every capacitor is now a 4.8 pF (80 x 40 um) or 2.4 pF unit, under the kit's largest MIM cell of 8 pF. The MIM area of lunba_bias and the tank falls from 76,800 um2 to 41,600 um2.

A kick of 25 fC into each gate and output with the input open rings at about 0.8 GHz against the bench ground, where the whole die bounces on its wires (about 50 mV on vss, decaying with a time constant near 6 ns). Row cm_ring_open reads that ring against the chip's vss, and row cm_ring the ring after an output current kick. In the sign-off run of commit 7ce3e37 (extracted core) they are 0.23078 and 0.083722 at worst.

Behavioural model
-----------------

Decks and checks
~~~~~~~~~~~~~~~~

The model bench (``lunba/modelbench.py``, bench model of ``signoff/lunba.toml``) runs four block decks and two sweeps of the transistors at each corner, composes the parameters of ``model/lunba_lna.va`` from them, and then runs the compiled model:

.. list-table::
   :header-rows: 1

   * - Deck
     - Circuit
     - Parameters
   * - ``benches/model_input.sp``
     - balun, match, bias, core, degeneration and the attenuator's input arm, outputs held at vdd
     - series R-L-C of the port impedance (value and slope at 2.45 GHz), port-to-gate voltage ratio, the gates' imbalance, and the network's noise referred to the source EMF, then the series R-L-C of the port with pd high
   * - ``benches/model_core.sp``
     - core with match and degeneration, gates driven by an ideal source, differentially and in common
     - differential and common-mode transconductance, whose matrix carries the core's imbalance, supply current, reference voltage, the core's noise as a differential output current, then the supply current and the clamped reference voltage with pd high
   * - ``benches/model_load.sp``
     - load inductor, tank, output arm, mixer gates and wire loads, with the core biased and its gates at AC ground
     - parallel R-L-C of the differential load (value and slope at 2.45 GHz), the common-mode load as a series R-L with a capacitor across it, the load's noise current, then both loads again with pd high
   * - ``benches/model_chain.sp``
     - whole front end in the bench fixture, AC and .noise
     - the gain and output imbalance the model is compared with, the noise figure printed beside the model's as a check, and the gain and S11 with pd high
   * - ``benches/model_sweep.sp``
     - whole front end, one 2.45 GHz tone rising in four steps, in each mode
     - cubic term on the gate voltage, and a fifth-order fit that checks it

The block decks wire the blocks as the architecture gives them, with the routes cell lunba_lna_routes between them, so the model stands for the design as intended, while the chain deck simulates ``lunba_lna`` as it is written. The composed gain (port match times gate ratio times transconductance times load), noise figure and output imbalance are checked against the model's own AC and noise runs within 0.05 dB (and 0.1 deg), which catches a model that does not do what its parameters say. The model's S11 with pd high is held to the off network's in the same way.

Power-down state
~~~~~~~~~~~~~~~~

Every pd-high run keeps gain_lo low. The off load differs from the low-gain load by more than the fit's accuracy (at tt rt is 81.3 ohm against 76.7 ohm, because the core's drains are off), so the off state has a tank and common-mode load of its own. The model bench prints the gain and S11 at 2.45 GHz with pd high (the CI sign-off run of commit 7038ad9, model and extracted core):

.. list-table::
   :header-rows: 1

   * - Corner
     - Model gain (dB)
     - Transistor gain (dB)
     - Model S11 (dB)
     - Transistor S11 (dB)
   * - tt
     - -168.8
     - -54.5
     - -7.72
     - -8.39
   * - ss_cold
     - -151.6
     - -55.8
     - -6.83
     - -7.36
   * - ff_cold
     - -185.0
     - -51.8
     - -7.35
     - -8.04

The model's gain with pd high is the residue of the logistic blend, which falls with vdd, not a modelled path. The transistors' S11 lies 0.53 to 0.69 dB under the model's because the chain runs in the bench fixture with 1 nH supply and ground wires. With 1 pH wires the chain gave -7.80 dB at tt, 0.07 dB from the model (a run on commit ab60549, before the networks were resized).

Figures at the corners
~~~~~~~~~~~~~~~~~~~~~~

Figures of the model bench in ``signoff run signoff/lunba.toml`` (the sign-off run of commit 2d67753, on the extracted core with one device a drawn cell): the transistors' and the model's high-gain voltage gain in dB at 2.45 GHz, the low-gain intercept in dBm per tone, the noise figures at 2.45 GHz and their largest difference from 2.40 to 2.50 GHz in dB, and the output phase imbalance of the chain and the model at 2.45 GHz in degrees. The high-gain intercepts of the drawn front end are under "Against the transistors".

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - Model
     - gain_error_db
     - gain_error_lg_db
     - iip3_lg_dbm (closed form)
     - chain NF
     - model NF
     - NF difference in band
     - chain phase hg
     - model phase hg
     - chain phase lg
     - model phase lg
   * - tt
     - 20.85
     - 20.73
     - 0.117
     - 0.060
     - 10.92 (10.98)
     - 2.90
     - 2.98
     - 0.095
     - 0.25
     - 0.28
     - 2.61
     - -0.21
   * - ss_hot
     - 17.72
     - 17.66
     - 0.061
     - 0.049
     - 9.57 (9.64)
     - 4.34
     - 4.43
     - 0.109
     - 0.77
     - 0.17
     - 3.35
     - 0.20
   * - ss_cold
     - 20.75
     - 20.69
     - 0.061
     - 0.057
     - 8.33 (8.39)
     - 2.50
     - 2.57
     - 0.085
     - 0.51
     - 0.06
     - 2.64
     - -0.26
   * - ff_cold
     - 20.42
     - 20.25
     - 0.172
     - 0.069
     - 11.09 (11.14)
     - 1.78
     - 1.84
     - 0.068
     - -0.13
     - 0.44
     - 2.11
     - -0.42
   * - ss_hot_rc_fast
     - 16.68
     - 16.52
     - 0.161
     - 0.055
     - 9.69 (9.75)
     - 3.88
     - 3.96
     - 0.086
     - 0.06
     - 0.61
     - 2.80
     - 0.31

The model's noise is composed from the blocks' own .noise runs, never sized from the chain: a voltage in series with rfin for the input network (0.37 nV per root Hz at tt in high gain), and currents across the outputs for the core (12.0 pA per root Hz) and the load (7.1 pA per root Hz). Its noise figure lies 0.06 to 0.10 dB above the chain's at every corner, because the block decks leave out the small correlation between the core's noise and the input network. The core's own imbalance is under 0.004 deg at every corner, and its common-mode transconductance (25.2 mS against 20.7 mS differential at tt) now enters the model. With the common-mode load of the outputs fitted from the load deck, the model's high-gain output imbalance lies within 0.6 deg and 0.21 dB of the chain's. In low gain it lies 2.5 to 3.2 deg and 0.76 to 1.05 dB off, because the chain runs in the bench fixture with 1 nH supply and ground wires that the blocks and the model do not carry. The chain without its wires (1 pH) gives 0.79 deg at tt against the model's -0.21 deg. No row reads the imbalance of the model.

In the sign-off run of commit 7ce3e37 (model against the extracted core) model_agreement is 0.18197 dB at worst.

Cubic term
~~~~~~~~~~

Single-tone compression of the transistors at tt in high gain is 0.024 dB at -20 dBm, 0.106 dB at -15 dBm and 1.14 dB at -10 dBm, so it grows much faster than a cubic would between -15 and -10 dBm. The cubic term is therefore a least-squares fit over the sweep's levels of -40, -25, -20 and -15 dBm in high gain (-35, -15, -10 and -5 dBm in low gain, R22). Two tones of -20 dBm, the top level of the transistors' two-tone run, peak like one tone of -14 dBm, so the fit covers the range over which the intercept is judged. A fifth-order fit of the same levels must find the fifth-order term smaller than the third at the top level (fifth_share, at most 0.67 at the five corners), or the bench withholds that mode's intercept. Each high-gain level is held for 33 periods, so that its two 5-period windows open once a Q 9 ring has fallen under the sweep's settling bound of 0.003 dB. The model's two-tone run uses five whole-dBm levels per tone, from 40 to 20 dB under the intercept that its cubic term gives in closed form, and its intercept lies within 0.15 dB of that figure.

Against the transistors
~~~~~~~~~~~~~~~~~~~~~~~

``make iip3-transistors`` (and ``signoff sim longruns/lunba_long.toml iip3_transistors --corner ss_hot``, both on commit d76c5ea) runs the same two-tone test on the transistor front end in high gain (``longruns/lunba_long.toml``, four levels in parallel, trapezoidal integration at reltol 1e-6 with a 2 ps step, a 200 ns window after 20 periods). It now takes about 3 minutes. On the extracted core with one device a drawn cell it gave at tt:

.. list-table::
   :header-rows: 1

   * - Level per tone (dBm)
     - Fundamental (dBV)
     - IM3 lower (dBV)
     - IM3 upper (dBV)
     - Intercept of this level alone (dBm)
   * - -35
     - -24.16
     - -102.43
     - -102.38
     - +4.1
   * - -30
     - -19.16
     - -88.29
     - -88.27
     - +4.6
   * - -25
     - -14.18
     - -74.57
     - -74.40
     - +5.2
   * - -20
     - -9.27
     - -53.87
     - -53.39
     - +2.2

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors (free slopes of the fundamental and IM3)
     - Model
     - Difference
   * - tt
     - +3.96 dBm (0.99, 3.22)
     - +3.75 dBm
     - -0.21 dB
   * - ss_hot
     - +4.18 dBm (0.99, 2.96)
     - +4.51 dBm
     - +0.33 dB

At tt and ss_hot the model's intercept lies within 0.4 dB of the transistors' (R22). A run at a 1 ps step, or at reltol 1e-7, stopped at its first time point, so the transistor figures were not checked against a finer step.

On the drawn front end (extracted blocks and routes) the model bench withholds its high-gain intercept at tt and ff_cold, where the fifth-order term of the single-tone compression reaches 1.01 and 1.70 times the third at -15 dBm (0.122 and 0.129 dB of compression there, against 0.116 and 0.094 dB on the estimated wires). At ss_hot, ss_cold and ss_hot_rc_fast it gives 4.58, 3.13 and 5.22 dBm. ``make iip3-transistors`` at tt gives +4.4, +4.8, +5.1 and +1.7 dBm from the levels of -35, -30, -25 and -20 dBm each alone, and its IM3 slope of 3.32 over them shows the same fifth order, so the run stops on its slope check. The row stands in ``signoff/pending`` until the model carries a fifth-order term.

Model fault
~~~~~~~~~~~

``tests/faults/ldeg_tap_on_vss.patch`` wires the degeneration inductor's centre tap to vss in ``lunba_lna`` instead of to the tail node, so the tail resistor leaves the input pair's source path while the replica keeps its own. The block decks keep the intended wiring, so the model does not see the slip, and the front end's current and gain rise. CI judges the fault by row power at tt, which it misses with 20.18 mW against 12 mW, because the pair draws about twice its current. Row model_agreement fails under it too, at every corner with 1.74 to 2.17 dB against 0.5 dB on the extracted blocks and routes, but its five model runs took 4.9 minutes of CI's hour of summed sign-off runs, which no longer holds them. The cubic term then comes from the sweep of the faulty front end, so the intercepts move as well, and at tt and ff_cold the faulty front end's fifth-order term outweighs its third (fifth_share near -9, sign-off run of commit 2d67753), so its high-gain intercept is withheld there.

Corners and crossings
---------------------

Corners
~~~~~~~

``signoff/lunba.toml`` runs its rows at tt, ss_hot, ss_cold, ff_cold and the project's own ss_hot_rc_fast, which takes ss devices at 85 C and 1.08 V with fast resistors and capacitors and metal_rsh 1.32, because the gain step is lowest there (R14).

The loaded tank rings with Q up to about 9 (8.8 with ff devices at -40 C and 1.32 V, wcs resistors and capacitors and metal_rsh 0.68), so its ring falls by a factor of exp(pi/Q) a period, and a window that opens 10 periods after a level change still holds 3% of it. The gain windows of the tran and tran_wire benches therefore open 20 periods after each level change, the time for a Q 9 ring to fall to 1e-3, and ``lunba.measure`` refuses windows that open earlier (``SETTLE_PERIODS``, R18). Each level of the tran bench lasts 40 periods and the tran_wire tone 40 periods, and the settling check reads 0.05 dB between the last two 10-period windows. The test ``test_gain_windows_after_a_q9_onset`` switches a tone on into a 2.375 GHz resonator of Q 9 and reads it with windows that open 10 and 20 periods after the onset. The first move by 0.062 dB and are refused, and the second read the steady gain within 0.001 dB.

Supply and ground wires
~~~~~~~~~~~~~~~~~~~~~~~

Every bench reaches the die's vdd and vss through the fixture's wires, 1 nH and 0.2 ohm each, and gives the die 1 pF to the board (``benches/lunba_fixture.spice``). The sp bench takes S11 with a floating 100 ohm port across the outputs beside the mixer load. The ground wire lies in the return path of the single-ended input, in series with the balun's primary, so it lowers S11. The output balance rests on vdd and vss reaching the board through like impedances.

The runs below, on commit cf38e84 with the extracted blocks and routes, show what the wires are worth. For S11 the seven-port of ``signoff sim signoff/lunba.toml sp --corner tt,ff_cold --samples 0`` was terminated again with both wire ports shorted and the outputs left to the mixer alone. For the phase imbalance the deck that ``signoff sim signoff/lunba.toml ac --corner ss_hot --samples 8`` wrote for sample 7 was run again with ngspice after the fixture's wires were changed as the table gives (1 pH stands for a direct tie). The 0.2 ohm resistors and the 1 pF stay in every case.

.. list-table::
   :header-rows: 1

   * - Supply and ground
     - Figure
     - Corner
     - Fixture
     - Changed
   * - both tied directly, the mixer the only load
     - highest S11 in band, high gain
     - tt / ff_cold
     - -11.01 / -10.59 dB
     - -9.05 / -8.68 dB
   * - vdd tied directly, vss on 0.5 / 1 / 2 nH
     - low-gain phase imbalance, sample 7
     - ss_hot
     - 3.10 deg
     - 6.48 / 5.36 / 4.94 deg
   * - vdd on 0.5 nH, vss on 2 nH
     - the same
     - ss_hot
     - 3.10 deg
     - 4.38 deg
   * - vdd from a supply referred to the chip's vss, vss on 0.5 / 2 nH
     - the same
     - ss_hot
     - 3.10 deg
     - 0.77 / 0.76 deg

S11 keeps the specification's -8 dB with both wires tied directly, but the tables' figures hold only behind the ground wire. With vdd tied to the board and only vss on a 0.5 nH wire, the phase imbalance fails its 6 deg, so the datasheet asks for a vdd wire like the ground's or a supply referred to the chip's vss.

Crossings
~~~~~~~~~

``make crossings`` runs every bench once at the crossings that the specification's ranges allow, outside CI, into ``build/crossings/``. The supply and temperature crossings use ``signoff sim ... --at``, and the crossings of the passives and of the kit's resistors and capacitors against the MOS corner use the corners of ``crossings/lunba_crossings.toml``. The slow, hot case with fast resistors and capacitors is the corner ss_hot_rc_fast of ``signoff/lunba.toml`` (R14).

The crossings of ``crossings/lunba_crossings.toml`` are ss_metal_low (ss devices at 85 C and 1.08 V with wcs resistors and capacitors and metal_rsh 0.68), ff_metal_high (ff devices at -40 C and 1.32 V with bcs resistors and capacitors and metal_rsh 1.32) and ff_rc_slow (ff devices at -40 C and 1.32 V with wcs resistors and capacitors and metal_rsh 0.68). The phase imbalance and gain step are nominal here, without mismatch.

.. list-table::
   :header-rows: 1

   * - Crossing
     - gain (dB)
     - NF (dB)
     - S11 (dB)
     - phase (deg)
     - step (dB)
     - K_cm
     - tran gain (dB)
     - wire gain (dB)
     - junction (V)
     - power (mW)
   * - ff, 85 C, 1.08 V
     - 17.75
     - 3.12
     - -11.03
     - 2.67
     - 14.29
     - 1.0081
     - 18.86
     - 19.14
     - -0.384
     - 9.69
   * - ss, -40 C, 1.32 V
     - 19.93
     - 2.48
     - -12.13
     - 2.92
     - 16.92
     - 1.0080
     - 20.99
     - 21.16
     - -0.498
     - 11.61
   * - ss_metal_low
     - 19.23
     - 3.63
     - -10.95
     - 3.09
     - 16.82
     - 1.0074
     - 20.36
     - 20.53
     - -0.441
     - 8.95
   * - ff_metal_high
     - 18.40
     - 2.16
     - -11.49
     - 2.68
     - 14.42
     - 1.0087
     - 19.47
     - 19.70
     - -0.436
     - 12.29
   * - ff_rc_slow
     - 21.50
     - 2.11
     - -10.84
     - 2.61
     - 17.98
     - 1.0078
     - 22.641 (a4f5539)
     - 22.777 (a4f5539)
     - -0.494
     - 12.35

Each figure holds its row's limit at every crossing, on the extracted core with one device a drawn cell (``make crossings`` on commit c062657), except the supply power, which the specification states at tt alone, and the model's high-gain intercept. The transient and wire gains of ff_rc_slow come from a later run (model, tran and tran_wire at ff_rc_slow and at ff, 85 C and 1.08 V on commit a4f5539, with the power-down devices and the resized networks). In that run the model bench withholds its high-gain intercept at both crossings, because the fifth-order term of the single-tone compression is not under the third-order term there, and that case is listed in ``signoff/pending``. model_agreement is 0.027 and 0.191 dB and the low-gain intercept 10.89 and 11.05 dBm at the two crossings. The lowest junction voltage comes within 3 mV of the 0.5 V rating at ss, -40 C and 1.32 V, and within 7 mV at ff_rc_slow, against 24 mV at the locked corners. The supply power exceeds 12 mW at the fast crossings (12.29 to 12.35 mW) as it does at ff_cold (12.43 mW), while the specification states it at the typical corner alone. The core's own bench gives half_ratio 44.5 at ff, 85 C and 1.08 V, and 42.9 at ss, -40 C and 1.32 V.

Runs outside CI
---------------

These make targets take too long for CI or need packages of their own, so they run outside it. None of them holds a row.

.. list-table::
   :header-rows: 1

   * - Target
     - What it runs
     - Recorded result
   * - ``make crossings``
     - every bench once at the corner crossings, into ``build/crossings/``
     - every row's limit holds except the supply power and the model's high-gain intercept ("Crossings")
   * - ``make checks``
     - ``longruns/lunba_checks.toml``: the reference current cut and doubled at ss_cold and ff_cold, gain_lo toggled under a -22 dBm tone at ff_cold, pd toggled twice under the same tone at tt
     - every device within its ratings, and the gain back after each toggle (below)
   * - ``make iip3-transistors``
     - the two-tone test on the transistor front end at tt, into ``build/iip3_transistors/``
     - on the drawn front end the run stops on its slope check ("Against the transistors")
   * - ``make pad-capacitance``
     - every bench at every corner with 150, 300 and 400 fF at rfin, into ``build/pad/``
     - every row holds up to 300 fF behind the fixture's 1 nH ground wire ("Pad and ESD capacitance")
   * - ``make em``
     - the drawn inductors in the Palace field solver, with the packages of ``requirements-em.txt``
     - the generator's Q of both inductors and L of lunba_ldeg exceed their bounds ("Field-solver check of the passives")

Reference current, gain and pd toggles
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make checks`` runs ``longruns/lunba_checks.toml`` once, outside CI, on the extracted core (run on commit ce1f663, with the core as merged before R19). The reference current is cut to zero or doubled to 200 uA for 20 us with the input idle in high gain, then returns over 10 ns:

.. list-table::
   :header-rows: 1

   * - Case
     - Supply before
     - Supply during
     - nb before, during
     - Largest oxide, channel
     - Lowest junction
     - nb back within 1%
   * - absent, ss_cold
     - 8.05 mA
     - 0.011 mA
     - 0.737, 0.382 V
     - 0.76, 0.75 V
     - -0.063 V
     - 670 ns
   * - doubled, ss_cold
     - 8.05 mA
     - 14.85 mA
     - 0.737, 0.883 V
     - 0.88, 0.88 V
     - -0.049 V
     - 436 ns
   * - absent, ff_cold
     - 9.32 mA
     - 0.018 mA
     - 0.625, 0.259 V
     - 0.72, 0.93 V
     - -0.047 V
     - 524 ns
   * - doubled, ff_cold
     - 9.32 mA
     - 17.55 mA
     - 0.625, 0.760 V
     - 0.78, 0.77 V
     - -0.036 V
     - 339 ns

Every device stays well within its ratings (1.65 V and 0.5 V forward) in both cases. Without the reference the amplifier draws under 20 uA, and nb is still falling slowly after 20 us, so the recovery after a longer absence can take somewhat longer than the table gives. A doubled reference nearly doubles the supply current (17.5 mA, 23 mW at ff_cold), which the integrator's reference must never allow. With a -22 dBm tone at ff_cold, gain_lo switched to low gain and back 16.3 ns later gives 20.509 dB, then 5.767 dB, then 20.497 dB (0.012 dB under the first), settling within 10% in 2.06 ns and 3.02 ns, with the largest oxide voltage 1.29 V, the largest channel voltage 0.82 V and the lowest junction -0.14 V.

``make checks`` toggles pd twice under a -22 dBm tone at tt (``longruns/lunba_checks.toml``, bench pd_toggle): 102 ns off, then 1.22 us on, twice. On commit 7ce3e37 the gain was 20.649 dB before the first edge and 20.648 dB late in each return, so it came back within 0.001 dB. Over the whole run the largest oxide voltage was 1.558 V, the largest channel voltage 1.245 V and the lowest junction -0.359 V, all within the ratings. The run took about 16 minutes.

Design failures
---------------

Each note gives the cause of a failure met on the way and its fix.

Passives and the generator
~~~~~~~~~~~~~~~~~~~~~~~~~~

**Segmented balun too small.** A segmented 450 um balun gave Lp 2.35 nH and Ls 4.06 nH. Splitting each trace into two segments widens the winding and shrinks the inner turns. The fix is an outer side of 590 um with 8 um segments, which brings Ls back to 8 nH with k 0.90 and a lower loss than an unsegmented 470 um balun (0.70 dB against 0.88 dB at 85 C).

**A geometry that can't be drawn.** The architecture's first balun, 450 um with 10 um traces, needs a top crossover column 406 um wide in an innermost side of 224 um. ``build`` and ``draw`` refuse it, and ``describe`` squeezes the columns for its figures and says so.

**Passivity check of the insertion loss.** The first minimum-insertion-loss code accepted an active reciprocal network, because it tested K alone. It now requires the largest singular value of S to be at most 1.

**Every underpass on one half.** The first crossover column kept the inward conductor on TopMetal2 at every swap. Every winding's outward half moves inward, so all the TopMetal1 and vias fell on the second half: lunba_ldeg's second half carried 0.1 ohm more than its first. The inward conductor now passes under after the column's middle round, and the bottom column's middle round is turned over, so the halves of lunba_lload and of the balun's secondary carry the same (lunba_ldeg has a single crossover, which one half must take).

**Square via landings.** With one 4 x 4 TopVia2 array in an 8 x 8 um landing, the balun's 14 via arrays a secondary half added 0.96 ohm to a segment path: the loss rose from 0.52 to 0.59 dB at 27 C and lunba_lload's Q fell from 17.2 to 15.7. The landings now run one width along the track, which doubles the vias, and the figures are 0.56 dB and 16.2.

**Capacitances matched by coordinates.** The inter-ring capacitance paired each piece with the piece one ring inward by scaling its coordinates, which found no partner once the crossover columns split the pieces. It now couples parallel runs over their common length.

**Shield area.** The model took 80% of the footprint for the strips, the ratio of strip to pitch, while the drawn strips, stopped a slot short of the diagonals, cover 76% of the inductors' footprints and 78% of the balun's. The model now sums the drawn strips.

**Shield strips split by the field solver.** The first runs gave lunba_ldeg a Q of 6.8 at 2.45 GHz, because Palace 0.18 splits every interior boundary in two by default, so each shield strip became two walls that blocked the coil's field (a straight test line over the strips read 70% more resistance at 1 GHz than the same line over bare silicon, and 25% more inductance at 0.1 GHz). With the split turned off, the shielded and bare lines agree and the test line's resistance is within 1% of its DC value at 0.1 GHz.

Input network and common mode
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

**Input match with the real balun.** S11 was -4 to -7 dB once the generated balun replaced the first stand-in, because the secondary shows its leakage inductance, not its self inductance. The fix is a DC block in place of the series capacitor, no shunt capacitor, and Cex of 1.0 pF, 0.94 pF since the retuning for the drawn wires. This costs some noise against the plan.

**Supply decoupling and noise.** With 0.3 pF of supply decoupling the noise figure rose from 2.3 to 3.9 dB, because the core's common-mode noise current closed through the bond wires. With 2.4 pF the decoupling resonated with the bond wires near the band and the noise figure reached 5.9 dB. The decoupling is now tens of picofarads.

**Phase imbalance against the bench ground.** The first bench held the mixer's switches at the bench ground, while the chip's vss bounces on its bond wire with the input current. The low-gain phase imbalance then read 11 deg at ss_hot. The mixer sits on the same die, so ``mixer_quad`` is now referred to the chip's vss and the outputs are measured against it. The same circuit then reads below 2 deg in either mode.

**Common-mode instability.** The first sp run gave a common-mode K of 0.06 from 0.5 to 1.3 GHz, with ``|Scc11|`` up to 1.3 at the gates. The 1 nH supply and ground wires resonate with the on-chip decoupling near 0.6 GHz, and between that resonance and the series resonance of the decoupling with the supply wire, near 0.8 GHz, vss looks capacitive from the gates. A capacitive source impedance turns M1's common mode into a negative resistance. With ideal bond wires the same circuit gives K above 8. These attempts were recorded:

1. Putting all the supply decoupling behind series resistors raised K to 1.2 but took the phase imbalance to 28 deg and the ss_hot noise figure to 4.8 dB, because the band's common-mode current then moved the supply.
2. An inductor from the centre tap of lunba_ldeg to vss (0.5 and 2 nH) and a separate RC-filtered cascode gate node both made K worse.
3. Tying the gates' common mode to vss with 38 pF on the balun centre tap, and splitting the supply decoupling into 29 pF direct and 38 pF through 14 ohm, gave K of 1.10 to 1.15 at every corner, a phase imbalance below 1 deg and a noise figure of 4.37 dB at ss_hot. This is the fix, and R30 has since sized each network for the row it serves ("Damping and decoupling networks").

**Slow power-up.** With 38 pF on the centre tap and a 9.8 kohm feed, nb took over 1 us to settle. The feed is now 2 kohm, whose noise only reaches the common mode that the centre-tap capacitors short. The 100 uA reference needs about 220 ns to charge 38 pF to 0.58 V. The centre tap now holds 9.6 pF (R30).

**Common-mode resonance of the extracted core (R16).** The extracted core simulates its RF devices finger by finger with less gate resistance than the schematic's instances, and the sources' common mode then resonated near 18.8 GHz with the input open (K_cm 0.85 at ff_cold). A 3 ohm resistor in series with each gate only reached 0.89, a snubber at rfin, a larger midpoint capacitor, other centre-tap resistors, and 2 kohm across the primary, the gates or the outputs did nothing. A resistor under lunba_ldeg's centre tap fixed it ("Damping and decoupling networks").

**Tail resistor without the replica's.** The first 2.9 ohm tail resistor lifted the sources by 26 mV while the replica stayed on vss, so the supply current fell by 20% (8.65 mW at tt) and the noise figure at ss_hot rose to 4.55 dB. M3's source moved to its own port nr, on 1/90 of the tail's conductance, which restored the current. The layout gained that port.

Core layout and extraction
~~~~~~~~~~~~~~~~~~~~~~~~~~

**The core on the gate resistance of the layout.** In the first layout the two gate trunks ran side by side, with 31 fF between gp and gn. Putting each gate beside its own drain moved about 50 fF to gp to dp, where the inverted drain swing multiplies it. Each gate trunk now runs beside the other half's drain trunk, which swings with it in differential mode, and gp to gn is 1.2 fF.

**Layout checks.** Via arrays larger than 3 x 3 need 0.29 um spacing (V3.b1, V4.b1), so the via helper widens it. The ptap1 ring's Metal1 starts 0.11 um in from its end, so the corners got Metal1 fills (M1.b). The PCells carry labels (S, D, G, TIE and sub!) that Magic reads as net names, so the script deletes them after flattening.

**Drain jumpers over the current rule.** The Metal5 drain jumpers carried the whole half up to the cascodes on 2.0 um (2.33 mA/um at ff_cold), which the review had not named. The new trunk test found them, and they are 2.6 um wide now, as are the source trunks.

**Shorted dummies in the merged netlist.** With the 8 shorted dummies kept, an sp run at ff_cold took 20.5 s against 13.6 s without them, with the same figures. The merge checks their fingers and leaves them out, as LVS does.

Drawn blocks and assembly
~~~~~~~~~~~~~~~~~~~~~~~~~

**Tank resistor bodies.** The load resistors' bodies first sat at the tank's midpoint, a signal node. They now sit on vss, the substrate, and lunba_tank has a vss port for that.

**Tank capacitor on one side.** A single tuning capacitor put its bottom plate's 12.7 fF to the substrate on outn against 6.9 fF on outp. It is now two halves turned against each other. The first split drawing left one half's bottom-plate tab off the outn bus, which LVS reported ("port outn lacks 1 cap_cmim bottom plate"), and its outp and outn risers drew TopVia1 arrays over each other's (TV1.a and TV1.b).

**Attenuator row over its window.** The drawn input arm first read 125.35 and then 126.6 ohm at ss_hot against 125, because Magic adds 2 to 3.5 ohm at each rppd head and via stack, and the extraction takes off only 1.1 ohm an end. Twice the vias at both ends of Rip and Rop brought tt from 117.5 to 114.8 ohm. Its hold resistors were first tied to vss only through the substrate, which LVS refuses, and stood too close to Rop.

**Match's gate plate over its source pin.** The match's TopMetal1 gate plate reaches the cell's top edge over the source pin, so the first source feed, a via stack from Metal5 straight up to the source wire on TopMetal2, joined gp to sp on TopMetal1. DRC passed it. The trace of the assembly's nets found it, and the feed now lands beside the plate on a Metal5 tongue.

**vdd strap across a gate feed.** The core's vdd strap ran on TopMetal1 across the attenuator's gate feed, also on TopMetal1, after the output wires were lowered. The trace of the nets found gp and gn joined to vdd. The strap now runs on Metal5 under the feeds.

**Stacked pins of the attenuator.** gain_lo, pd and vss leave the attenuator's right edge on Metal3, Metal5 and Metal4 at one point. The first vss drop to the bus stacked Metal4 to TopMetal2 across pd's Metal5 wire, which the trace found as a pd to vss short. The stack now stands clear of the pd wire.

**Gain peak below the band after the assembly.** The drawn wires put 80 fF on each gate and 76 fF on each output, four to five times the estimates, and the gain at ss_hot fell to 14.25 dB at the band edge with a noise figure of 4.89 dB. The match and the tank's capacitor were made smaller ("Retuning for the drawn wires").

Gain modes and power-down
~~~~~~~~~~~~~~~~~~~~~~~~~

**Attenuator couplers too small.** With 0.6 pF couplers (108 ohm at 2.45 GHz) the gain step was 4.3 dB. The couplers are now 3 pF and the arm resistors smaller.

**Pull-downs of 2 Mohm.** Two 2 Mohm pull-downs on pd and gain_lo, as first planned, draw 1.2 uA between them at 1.2 V with both pins high, past the 1 uA off-current row on their own, and rhigh falls to 60% of its value at 85 C with fast resistors. Each pull-down is about 8.6 Mohm at 27 C now.

**Clamp fault hidden by the cascode line.** The planned fault, the clamp's gate on vss, was to fail the off-current row at the five corners. With the cascodes off, the supply sees only M2's leakage, so it moved no value past 1 uA. The hottest crossing, where the leakage shows, is now a row of its own in CI.

**Wake-up bench at the default tolerance.** The first wake-up bench ran gear steps of 40 ps at reltol 1e-4 and took 10 minutes at tt for 2 us. At the default tolerance gear steps damped the tank and read the settled gain 5 dB low. Trapezoidal steps of 40 ps at the default tolerance still read it up to 1.9 dB off the tran bench at the slow and fast corners, because they warp the tank's resonance by about 3%. The bench now takes trapezoidal steps of 25 ps over 0.7 us after the edge, about 80 s a corner, and reads the gain within 0.7 dB.

Benches and the simulator
~~~~~~~~~~~~~~~~~~~~~~~~~

**Die floating on its wires (R12).** With a 1 nH wire at rfin every transient stopped at its first step (5.4e-14 s, node xfix.vdd_wire). The die had no capacitance to the bench ground, so with a wire or a high-impedance source at rfin every path from the die to ground ran through an inductor or a current source. The kit's RF card cuts the second time step after the operating point from 20 fs to 28 as, and at such steps the die floats on its wires and the matrix becomes singular at vdd_wire. A bisection of 10 trials of a 1 ns transient at tt found that the run went on with the input devices at rfmode=0, with the fixture's wires at 1 pH, with no operating point (uic), with 1 pF from the die's vss to the bench ground, or with a 400 ohm source at rfmode=0, and that it still stopped without the balun's ladder inductors Lf, with an ideal 9.6 pF in place of Cin, without the tone, or with 1 pF on the board side of the wire. The fixture gives the die 1 pF to the board (``cdie``), as its backside has, and 0.2 nH, a 1 kohm source, 300 fF and 100 fF all run with it.

**An open crossing that was a bench fault (R17, R18).** At ff_rc_slow the transient gain still moved by 0.06 dB between the last two windows, so the tran bench refused it and the crossing stood open. The tank rings with Q near 9 there, and the windows opened only 10 periods after each level change. They open after 20 periods now ("Corners").

**Bench faults.** A 10 ps transient step read the gain 0.1 dB high, so the tran bench holds the step at 5 ps. A 5 fC common-mode kick left a ring near the simulator's tolerance, so the kick is 50 fC. The first ac bench read its high-gain results after ``reset``, which voided the run. ngspice heats the 50 ohm source to the circuit temperature in .noise, and a resistor's ``temp`` parameter did not change that (the source read 317 K at 85 C). The noise bench marks the source ``noisy=0`` and adds its noise at 290 K in the formula, which agrees with a sum of the printed contributions to 0.001 dB.

**Low-gain stress level.** The first low-gain window of tran_stress started at the gain_lo edge and picked up the switch-over at the high-gain level. It now starts at the low-gain level. An aborted transient still writes its vectors up to the abort, so every transient measurement checks the stop time.

**Slow transients on the extracted core.** The tran bench takes about 80 s at tt on the extracted core, while the whole sign-off of the first cut took under 30 s. Putting the wire case and the stress case in the same deck would have passed two minutes, so they are separate decks. Since R20 the tran bench takes about 14 s at ff_cold.

**Stalled mismatch samples.** In one run, with every row sampled at every corner and another job on the machine, 4 of 150 sp samples stalled in true gmin stepping at their operating point and timed out. Each sp run then held 28 sweeps and took about 40 s, so K_cm was sampled at ff_cold alone, and none stalled after that. Since R20 and R21 an sp run is one seven-port sweep a mode and takes about 8 s, so K_cm is sampled at every corner again.

**Settling windows against printed times.** The tran bench's setup file prints its times to six digits, so the first check that the windows open 20 periods after a level change refused exactly 20.0 periods. The check now allows 0.01 period.

**Wire ports of the sp bench.** A port straight across the 1 H ground wire sent the high-gain operating point at ff_cold into gmin stepping (12.7 s against 0.55 s), so each wire port has a DC block in series. A 1 F block lost digits in the AC solve (k_min 0.6% off), and 1 uF adds a visible 1.6 mohm, so the block is 1 mF. When an sp analysis fails, ngspice's wrdata writes the previous analysis's vectors under the new name, so the measurement checks where each sweep starts and ends.

**KLU in the sp decks.** KLU solved the nominal seven-port sweeps at tt a sixth faster than the default solver, with K_cm alike to six digits, so the sp decks took it. On the mismatch samples its operating point hits a singular matrix at the input devices' noise node and goes through gmin stepping, 5.3 s against 0.9 s for both modes, so an sp_cm run took 10.5 to 11.8 s against 7.6 to 9.4 s with the default solver, and the summed sign-off runs reached 62.6 minutes in one CI run. The decks use the default solver again.

**Pad study through a parameter.** The first pad-capacitance run set the capacitor's value with ``signoff sim --at``, which refuses a parameter that the bench decks never use, and this one lives in the balun's netlist. ``make pad-capacitance`` now copies the netlists once for each value.

Behavioural model and two-tone runs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

**Model bench faults.** The first fits of the port and load R-L-C lacked a factor of omega in the capacitive term and returned a 47 H inductor, which the check on positive elements let through because it was positive. The composed gain against the model's own AC run now catches such a slip. The first imbalance was the gates' (1.7 dB and 15 deg from the balun) added to the core's, while the outputs show about 3 deg, because the core turns the gates' common mode into little differential current. It is now the imbalance of the output currents with the real input network. The model first scaled each output's current by the imbalance, which lowered the differential gain by cos(phi/2), 0.05 dB in low gain. The imbalance now moves only the common mode. At ss_cold the first level of the sweep still moved by 0.020 dB between its last two windows, because the tone started at the operating point, so the first level is now held 20 periods longer. A ``save`` line before .noise left no noise vectors, so the model decks save nothing by name. A fifth-order fit out to -10 dBm gave a positive third-order term at tt, because the seventh order matters there, and a cubic fitted only at small levels put the intercept 1.2 to 2.2 dB above the transistors'. The cubic is now fitted over the two-tone test's own range. Gear integration at 10 ps moved the compression at -25 and -20 dBm by 0.007 and 0.013 dB, while the trapezoidal rule at 10 ps stays within 0.001 dB of gear at 2.5 ps. The first fifth-order check stopped the whole bench under the planted fault, so model_agreement went unmeasured instead of failing, and a note with the word error on the bench's output voids every figure of the run. A check that fails now withholds only that mode's intercept. The first common-mode load of the model, a plain series R-L, left a bare inductor driven by ``ddt`` and stopped the two-tone transient (timestep too small), and the measured reactance slope called for the capacitor across it.

**Two-tone windows.** The model's two-tone window first started before the first saved point, and ngspice's default tolerance left the products 0.18 dB off on a known cubic, so the run saves two periods either side of the window and runs at reltol 1e-6. In the sign-off run of commit ed393ca the lowest level's products still came out up to 1.4 dB high against a run at reltol 1e-8 (IM3 slope 2.88 at ff_cold, and an intercept 0.59 dB under the one its cubic term gives), because the 10 ps step set the floor; with a 2 ps step they lie within 0.04 dB of it and the slopes are 3.00.

**Fixed two-tone levels.** The model's two-tone levels were first fixed (-40 to -20 dBm per tone in high gain, -35 to -15 dBm in low gain). With the model fault applied, the low-gain cubic term at tt fell to -0.29 per V squared, the intercept rose to +16.3 dBm, and the products at -35 dBm lay at -133 dBV, at the simulator's floor of about -130 dBV, so the IM3 slope came out at 2.54 and the bench gave no value: the CI run of commit d4ca0f0 failed because the fault then moved no row from pass to fail. The levels now sit from 40 to 20 dB under the intercept of the fitted cubic term, so the products lie 40 to 80 dB under the tones whatever the cubic term is.

**Model sweep at the crossing.** After R18 the model bench's own single-tone sweep still refused its first level at ff_rc_slow (0.0042 dB between its windows against 0.003 dB), because 30 periods were not enough for a Q 9 ring at that bound. Each high-gain level is now held for 33 periods, set from the tank's Q and the bound.

**Transistor two-tone run.** The first ``make iip3-transistors`` run stopped at its 30-minute limit while a sign-off run shared the machine, so the long-run configuration sets patience = 4. The second ran levels from -30 to -15 dBm per tone, and the measurement refused its lines: the -15 dBm level (fundamental already 0.9 dB down) bent the IM3 slope to 3.57. The third ran levels from -35 to -20 dBm with gear integration at reltol 1e-5 and a 5 ps step, and the measurement refused its lines again (IM3 slope 2.17): the products at -35 dBm came out at -85.9 dBV, only 1.6 dB under those at -30 dBm. A longer settling (100 periods) left them unchanged, so the start-up was not the cause; reltol 1e-6 lowered them to -90.2 dBV, and trapezoidal integration at reltol 1e-6 with a 2 ps step to -102.8 dBV, on the line of slope 3. The deck now runs that way, and the products of the gear runs at -30 and -25 dBm were 2 dB high as well.

**Transistor two-tone deck on the merged core.** With one device a drawn cell the deck stopped at its first time point at tt, at reltol 1e-6 with the default abstol and vntol. At ss_hot it stopped there on Magic's fingers too, on the mixer load's 0.6 V source. The deck now runs with abstol 0.1 nA, vntol 0.1 uV and 1 Tohm from every node to ground.

Flow and tools
~~~~~~~~~~~~~~

**Time stamps in the GDS.** The first datasheet generated after ``make iip3-transistors`` found one of the sign-off run's 21 input files changed: that target redraws the core, and KLayout wrote the time of writing into the GDS, so the same drawing gave other bytes. The layout script now writes no time stamps.

**Placement order in the GDS.** Drawing the replica row in another order gave other GDS bytes for the same geometry, so the layout script keeps the old placement order.

**Faults of drawn blocks patched into the netlist alone.** With the blocks drawn, a fault patched into a block's schematic alone no longer reaches the simulation, which runs on the drawing's extraction, and signoff reported tank_cap_decimal and both clamp faults as not caught. Each is now patched into the drawing script and the netlist alike, as LVS would pass it, and the drawings are built again (``build = "make extract"``). The tank's slip became a dropped digit (9.2 um for 19.2 um), because a decimal slip (1.92 um) draws a capacitor that breaks TopMetal1's width and space rules.

**Drawings racing in the temporary folder.** In the first CI run of the assembly, three fault runs drew the blocks side by side, and one stopped because the kit's PCell library removed a file another had written in /tmp. Every drawing in ``make layout`` now gets a temporary folder of its own.

**Source of the datasheet's rows.** Once the core was simulated from the project's own extraction, the datasheet named its rows' source "schematic core", because it knew only Magic's heading. It now knows both headings of an extracted core.

Known warnings
--------------

The kit's rppd model warns that several resistors' terminals sit above its vmax against their bodies, because the bodies are on vss and the terminals are near 0.6 V or at vdd. The warning has no effect on the results.

Importing the kit's PCell library writes and removes files such as ``bondpad_code_pre.py`` in the temporary folder, so two drawing scripts started at once with the same folder can stop with FileNotFoundError. ``make layout`` gives each drawing a folder of its own.

The core's drawing script prints "Box.destroy: already destroyed!" eight times from KLayout's Python binding. The drawing is complete and its GDS the same on every run.
