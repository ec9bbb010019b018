Lunba design notes
==================

These notes keep the design decisions, every failure met on the way with its cause and fix, and the runs that the design reviews ask for.

Unless a figure says otherwise, it comes from ``signoff run signoff/lunba.toml`` on the commit that carries these notes, with lunba_core simulated from its extracted layout (capacitance only) and every other block from its schematic with estimated wire loads and the generated passives. Its values are left in ``build/signoff/lunba/spec/values.csv``. A figure that names ``signoff sim`` was printed by ``signoff sim signoff/lunba.toml BENCH --corner CORNER --samples 0`` on the same circuit, and one marked schematic by the same command with ``--schematic``. The runs of the first cut (schematic core, substrate capacitors tied straight to vss, 9.6 pF input capacitor) are kept below under their own heading, with their figures as they were.

Operating point and sizes
-------------------------

The reference current of 100 uA flows into M3, one 5 um finger of the input device. Each input device is ten repeated rfmode=1 instances of five 5 um fingers, so M1 has 50 fingers a side and runs at about 4.4 mA at tt. Eight instances, as first planned, gave only 3.6 mA a side, because M1 sits at a drain voltage of vdd less Vgs of M2 while the replica sits at its own Vgs.

The centre tap of lunba_ldeg reaches vss through a 7.3 ohm tail resistor, which lifts the input devices' sources by about 66 mV, and M3's source sits on a 660 ohm resistor of the same length at 1/90 of the width, so the replica keeps the input devices' Vgs. The reference input ibias therefore sits at 0.65 V at tt and 0.74 V at ss_cold, which leaves 0.34 V for the chip's reference source at 1.08 V, 10 mV less than the plan allowed for. The check with a pMOS mirror feeding ibias (R7) was not repeated with the new level. Both resistors are there for common-mode stability (see R10, R11 and R16 below).

The balun primary takes rfin directly. With k near 0.9 the secondary shows the reflected source in series with about 1.5 nH of leakage inductance a side, so Cex is 1.0 pF a side and no shunt capacitor at the port improved S11.

The gates' common mode reaches vss through 38 pF on the balun centre tap, each 9.6 pF capacitor behind about 110 ohm. The supply is decoupled by 29 pF direct and 38 pF through about 14 ohm. The tank's two load resistors meet at a midpoint that 9.6 pF ties to vss, which loads only the outputs' common mode.

Against the budgets
-------------------

Every binding row that has a bench is met at every corner (see the README). These figures run past the plan's budgets while staying inside their limits:

.. list-table::
   :header-rows: 1

   * - Figure
     - Budget
     - Achieved
     - Limit
   * - noise figure at ss_hot
     - 3.8 dB
     - 4.31 dB
     - 5.0 dB
   * - S11 at tt
     - -14 dB
     - -11.83 dB
     - -8 dB
   * - supply power at tt
     - 9.7 mW
     - 10.59 mW
     - 12 mW
   * - stability, common mode (project row)
     - 1.2
     - 1.0076 (ss_hot)
     - 1

The noise and match overruns come from the balun's leakage inductance, which forced the larger Cex. The power overrun comes from the mirror ratio of 50. The common-mode K approaches 1 near 40 GHz and between 4 and 9 GHz with the input open, where the common-mode pair is a nearly lossless passive network, so it cannot rise much above 1 there.

Passive generator figures
-------------------------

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
     - Lp 4.32 nH, Ls 8.06 nH, k 0.898
     - 12.5 primary, 12.8 secondary (23.1 and 29.2 for the series branches)
     - 8.4 and 8.7
     - 0.52 dB at 27 C, 0.77 dB at 85 C with metal_rsh 1.32
   * - lunba_ldeg
     - 230 um, 12 um, spacing 2 um, 2 turns
     - 1.78 nH differential
     - 15.7
     - 10.4
     -
   * - lunba_lload
     - 215 um, 10 um, spacing 2 um, 3 turns
     - 3.07 nH differential
     - 17.2
     - 11.1
     -

The balun's minimum insertion loss moves as expected with the path below it: 0.46 and 0.70 dB with an ideal shield (the first cut's model), 0.57 and 0.83 dB with twice the shield resistance, and 0.67 and 0.93 dB over the bare substrate.

Repairs after the review of the first cut
-----------------------------------------

**R9, the path under the balun.** The shield model of the previous section replaced capacitors tied straight to vss. On a copy of the first cut, with only the passives changed, ``signoff sim ... noise`` moved from 2.90 to 2.95 dB at tt and from 4.37 to 4.44 dB at ss_hot, the gain at ss_hot from 16.68 to 16.59 dB and S11 at ss_hot from -10.49 to -10.44 dB. Over the bare substrate the same copy gave 4.28 dB at ss_hot, lower than with capacitors tied to vss in spite of its larger loss, because the smaller effective substrate capacitance retunes the input match. On the extracted core the noise figure at ss_hot is 4.31 dB, so 0.69 dB of margin is left and the circuit needed no change for R9.

**R10 and R11, common-mode stability.** The sp bench now sweeps the four-port at the gates and outputs from 0.1 to 40 GHz over eight pairs of supply and ground wires (0.5, 1, 1.5 and 2 nH equal, and 2/1, 1/2, 2/0.5 and 0.5/2 nH unequal), and with the input port open, shorted, behind 1 nH and at 300 ohm, in both gain modes. It prints the lowest K_cm and mu_cm over all of them and the lowest K_cm of each group. Four changes were tried in this order at ff_cold, high gain, on the schematic core:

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

The last change was dropped, because it took the phase imbalance at ss_hot from 2.6 to 33 deg and the noise figure from 4.35 to 4.93 dB, as it had in the first cut. About 3.3 or 6.7 ohm in series with the direct supply capacitors took the phase imbalance at ss_hot to 11 and 16 deg. Referring the gate and output ports to the chip's vss instead of the bench ground would have given K_cm above 2.3 for the first cut too, so it would have hidden the finding, and the ports stay on the bench ground.

With the drawn core the open-input case fell to 0.85 at 18.8 GHz (see R16). A tail resistor under lunba_ldeg's centre tap removed it: 0.5 ohm gave 0.896 and 1 ohm 0.938, 2 ohm lifted K_cm to 1.002, and the first 2.9 ohm resistor lowered the supply current by 20% (8.65 mW at tt) until the replica got its matching resistor. With the full current back, 5 ohm gave 1.002 and 6.7 ohm 1.003. The committed 7.3 ohm gives 1.0076 to 1.0083 over the five corners, and 1.0079 at worst over 30 mismatch samples at ff_cold. The die capacitance of R12 raised the open-input case from 1.003 to about 1.008.

A kick of 25 fC into each gate and output with the input open rings at about 0.8 GHz against the bench ground, where the whole die bounces on its wires (about 50 mV on vss, decaying with a time constant near 6 ns). Against the chip's vss the outputs' common mode falls to a quarter in 4 ns (row cm_ring_open, 0.239 to 0.278).

**R12, a wire at rfin in the transient.** The bisection ran 10 trials of a 1 ns transient at tt with a 1 nH wire:

.. list-table::
   :header-rows: 1

   * - Trial
     - Result
   * - as committed
     - stops at 5.4e-14 s, node xfix.vdd_wire
   * - balun ladder inductors Lf removed
     - stops
   * - Cin replaced by an ideal 9.6 pF
     - stops
   * - no tone
     - stops
   * - 1 pF on the board side of the wire
     - stops
   * - input devices at rfmode=0
     - runs
   * - fixture wires at 1 pH
     - runs
   * - no operating point (uic)
     - runs
   * - 1 pF from the die's vss to the bench ground
     - runs
   * - 400 ohm source at rfmode=0
     - runs

The die had no capacitance to the bench ground, so with a wire or a high-impedance source at rfin every path from the die to ground ran through an inductor or a current source. The kit's RF card cuts the second time step after the operating point from 20 fs to 28 as, and at such steps the die floats on its wires and the matrix becomes singular at vdd_wire. The fixture now gives the die 1 pF to the board (``cdie``), as its backside has. 0.2 nH, a 1 kohm source, 300 fF and 100 fF all run with it. The tran_wire bench feeds -40 dBm through 1 nH at every corner (row gain_wire, 16.95 dB at worst).

**R13, the largest safe input.** The ratings are 1.65 V across any gate oxide or channel (SG13G2 Process Specification Rev. 1.2, section 2.1, which gives Vgs at most 1.65 V and a breakdown of at least 2.0 V, so 1.65 V is applied to Vds as well) and 0.5 V of forward bias on any junction, where the kit's model passes 0.12 uA through a 60 um switch at 85 C (3 uA at 0.6 V). The kit's model card warns at 1.6 V. A sweep outside CI, on the circuit of that time, gave:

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

In high gain the off attenuator switch's AC-coupled channel limits the input. -9 dBm held with 1 mV to spare at ss_cold, so the stated limit and the tran_stress bench level are -10 dBm. In low gain the mixer's gates limit it. +13 dBm holds at tt and ff_cold, but above about +11 dBm the RF card needs ten times the time points (69,921 against 8,555 at ff_cold, 8 minutes), so the bench holds +9 dBm. The bench prints, at every corner, the peak output over vss, M2's Vds, the mixer's Vgs, the lowest switch channel and junction, and the largest oxide and drain-source voltages in each mode. The rows gate_rating (1.43 V at worst), drain_rating (1.13 V) and junction_rating (-0.469 V) hold them.

**R14, resistor and capacitor corners.** ss devices at 85 C and 1.08 V with bcs resistors and capacitors and metal_rsh 1.32 gave a gain step of 11.95 dB. The output arm's resistors went from 2 x 50 to 2 x 33 ohm, which gave 13.3 dB there on the schematic core, and the case is now the corner ss_hot_rc_fast of ``signoff/lunba.toml``. The step there is 13.63 dB at worst over 30 mismatch samples. The low-gain phase imbalance rose with it (3.1 deg at that corner).

**R15, the input capacitor.** Cin is removed, so the pad has a DC path of about 3 ohm to vss through the primary. On the schematic core ``signoff sim`` gave, with and without it:

.. list-table::
   :header-rows: 1

   * - Figure
     - with Cin
     - without
   * - S11 at tt
     - -11.22 dB
     - -12.29 dB
   * - S11 at ss_hot
     - -11.26 dB
     - -13.18 dB
   * - noise figure at tt
     - 2.92 dB
     - 2.82 dB
   * - noise figure at ss_hot
     - 4.35 dB
     - 4.25 dB
   * - gain at tt, band minimum
     - 19.99 dB
     - 20.14 dB

Drawn core
----------

``layout/lunba_core.py`` draws lunba_core with the kit's PCells, one at a time, and flattens the cell. The input devices form three rows. The upper row is an end dummy, A B B A A, a centre dummy, B B A A B and another end dummy (A is the p half, B the n half), the lower row is its mirror with the halves exchanged, and the middle row holds the replica M3 at the centre between two dummies. Neighbouring devices share their guard rings, dummies are tied to vss, and a ptap1 ring surrounds the core. M2p sits above the array and M2n below it, as mirror images. Each device is strapped with Metal3 to Metal4 trunks (1.2 um for gates, 2.6 um for the labelled sources and 2 um for the rest), and Metal5 jumpers join the upper and lower trunks. The n-side jumpers are the p-side ones turned by 180 degrees, so the paired nets have equal length and crossings, and their extracted capacitances agree within 0.2% (gp and gn 130.3 fF each, sp 183.3 and sn 183.1 fF, dp and dn 218.2 fF, outp 32.9 and outn 33.0 fF). M3's source leaves on a Metal3 wire along the axis to the port nr.

``signoff run signoff/lunba_core.toml`` passes with zero DRC errors, an LVS match of 23 devices and 10 ports, and 669.2 fF of extracted wiring. The core measures 98.06 x 45.60 um (4471.5 um2). Magic extracts each drawn input cell as five 5 um fingers and each cascode as 20, and the 32 dummy fingers, with every terminal on vss, are dropped by LVS. ``make extract`` merges the fingers back into one device per drawn cell (R20), and every bench simulates that netlist.

The core bench feeds the core alone as the front end does (100 uA into nb, 2 kohm from nb to each gate, the inductors' DC resistances, 7.3 ohm under the sources' common node and 660 ohm under nr), and its row half_ratio holds each half's current over the reference between 30 and 60:

.. list-table::
   :header-rows: 1

   * - Corner
     - half_ratio
   * - tt
     - 43.5
   * - ss_hot
     - 40.4
   * - ss_cold
     - 39.7
   * - ff_cold
     - 46.3

The halves' balance reads 0% at every corner, because the layout is symmetric, so it cannot serve as the row. The planted layout fault ``core_drain_crossed`` straps one p-side input device's drain to dn in the upper row, and the mirrored lower row carries the slip to the n side. The halves' currents stay equal, so LVS is the check that catches it (7 parallel device groups against 5).

Schematic against extracted core
--------------------------------

The comparison of the schematic with the extracted core, one device a drawn cell, is under R20 below. The first comparison ran on Magic's fingers, five ng = 1 devices for each cell with a fifth of the drawn cell's gate resistance, which made the extracted core look 0.1 dB quieter than the schematic.

Corner crossings
----------------

``make crossings`` runs every bench once at the crossings that the specification's ranges allow, outside CI, into ``build/crossings/``. The supply and temperature crossings use ``signoff sim ... --at``, and the crossings of the passives and of the kit's resistors and capacitors against the MOS corner use the corners of ``crossings/lunba_crossings.toml``. The slow, hot case with fast resistors and capacitors failed gain_step before R14 and is now a corner of ``signoff/lunba.toml``.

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
     - 17.80
     - 3.00
     - -11.71
     - 2.86
     - 14.42
     - 1.0079
     - 18.91
     - 19.15
     - -0.383
     - 9.69
   * - ss, -40 C, 1.32 V
     - 19.52
     - 2.37
     - -11.62
     - 3.07
     - 16.69
     - 1.0079
     - 20.64
     - 20.76
     - -0.486
     - 11.61
   * - ss_metal_low
     - 18.82
     - 3.51
     - -10.48
     - 3.26
     - 16.57
     - 1.0073
     - 20.01
     - 20.13
     - -0.430
     - 8.95
   * - ff_metal_high
     - 18.43
     - 2.07
     - -12.51
     - 2.85
     - 14.54
     - 1.0085
     - 19.48
     - 19.69
     - -0.435
     - 12.29
   * - ff_rc_slow
     - 21.04
     - 1.99
     - -10.36
     - 2.75
     - 17.71
     - 1.0076
     - refused
     - refused
     - -0.487
     - 12.35

Every row holds at every crossing except at ff_rc_slow, where the tran and tran_wire benches refuse their gain because the tone has not settled (22.535 then 22.477 dB, and 22.656 then 22.595 dB, over the last two 10-period windows at -40 dBm). A run with 50 periods of the small tone settled it, but its -22 dBm window then moved by 0.05 dB. The centre tap and nb move by less than 0.2 mV over that run, so the bias is not the cause. The cause is not found, and the case is listed in ``signoff/pending``. The supply power exceeds 12 mW at the fast crossings (12.29 to 12.35 mW) as it does at ff_cold (12.43 mW), while the specification states it at the typical corner alone. The core's own bench gives half_ratio 44.5 at ff, 85 C and 1.08 V, and 42.9 at ss, -40 C and 1.32 V.

Behavioural model
-----------------

The model bench (``lunba/modelbench.py``, bench model of ``signoff/lunba.toml``) runs four block decks and two sweeps of the transistors at each corner, composes the parameters of ``model/lunba_lna.va`` from them, and then runs the compiled model:

.. list-table::
   :header-rows: 1

   * - Deck
     - Circuit
     - Parameters
   * - ``benches/model_input.sp``
     - balun, match, bias, core, degeneration and the attenuator's input arm, outputs held at vdd
     - series R-L-C of the port impedance (value and slope at 2.45 GHz), port-to-gate voltage ratio, imbalance of the output currents
   * - ``benches/model_core.sp``
     - core with match and degeneration, gates driven by an ideal differential source
     - transconductance, supply current, reference voltage
   * - ``benches/model_load.sp``
     - load inductor, tank, output arm, mixer gates and wire loads, with the core biased and its gates at AC ground
     - parallel R-L-C of the differential load (value and slope at 2.45 GHz)
   * - ``benches/model_chain.sp``
     - whole front end in the bench fixture, AC and .noise
     - the gain the model is compared with, and the noise figure that sizes the input noise source
   * - ``benches/model_sweep.sp``
     - whole front end, one 2.45 GHz tone rising in four steps, in each mode
     - cubic term on the gate voltage

The block decks wire the blocks as the architecture gives them, with the top level's estimated wire loads, so the model stands for the design as intended, while the chain deck simulates ``lunba_lna`` as it is written. The composed gain (port match times gate ratio times transconductance times load) is checked against the model's own AC run within 0.05 dB, which catches a model that does not do what its parameters say.

Figures of the model bench in ``signoff run signoff/lunba.toml`` (the sign-off run of commit 8bf457e, on the extracted core; the transistors' and the model's high-gain voltage gain in dB at 2.45 GHz, intercepts in dBm per tone, and the largest NF difference in dB from 2.40 to 2.50 GHz):

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - Model
     - gain_error_db
     - gain_error_lg_db
     - iip3_dbm (cubic term by hand)
     - iip3_lg_dbm (by hand)
     - NF difference
   * - tt
     - 20.76
     - 20.67
     - 0.090
     - 0.067
     - -1.13 (-1.03)
     - 10.95 (11.01)
     - 0.059
   * - ss_hot
     - 17.42
     - 17.38
     - 0.037
     - 0.056
     - 3.94 (4.07)
     - 9.63 (9.70)
     - 0.078
   * - ss_cold
     - 20.39
     - 20.36
     - 0.034
     - 0.065
     - 1.94 (2.06)
     - 8.43 (8.49)
     - 0.059
   * - ff_cold
     - 20.48
     - 20.33
     - 0.158
     - 0.075
     - -0.36 (-0.13)
     - 11.13 (11.18)
     - 0.038
   * - ss_hot_rc_fast
     - 16.66
     - 16.51
     - 0.145
     - 0.061
     - 4.72 (4.88)
     - 9.74 (9.80)
     - 0.056

The model's noise source is sized so that its noise figure at 2.45 GHz equals the transistors', so only the difference across the band says anything (at most 0.08 dB). The low-gain IIP3 meets the stretch row of +5 dBm at every corner.

**The cubic term.** Single-tone compression of the transistors at tt in high gain is 0.024 dB at -20 dBm, 0.106 dB at -15 dBm and 1.14 dB at -10 dBm, so it grows much faster than a cubic would between -15 and -10 dBm. The cubic term is a least-squares fit over the sweep's levels (-40, -20, -15 and -10 dBm in high gain, -35, -15, -10 and -5 dBm in low gain), which the -10 dBm level dominates, so the model carries the compression near the largest stated input and its intercept lies below the one that the transistors show at low levels. The model's two-tone run uses five whole-dBm levels per tone, from 40 to 20 dB under the intercept that its cubic term gives by hand (-41 to -21 dBm in high gain and -29 to -9 dBm in low gain at tt). Its intercept lies within 0.3 dB of the one that its cubic term gives by hand, the rest being the fundamental's own compression in the two-tone run, which is three times the single-tone figure.

**Against the transistors.** ``make iip3-transistors`` runs the same two-tone test on the transistor front end at tt in high gain (``longruns/lunba_long.toml``, four levels in parallel, trapezoidal integration at reltol 1e-6 with a 2 ps step, a 200 ns window after 20 periods). Its run with the deck as committed with these notes, on the extracted core as in the sign-off run, gave:

.. list-table::
   :header-rows: 1

   * - Level per tone (dBm)
     - Fundamental (dBV)
     - IM3 lower (dBV)
     - IM3 upper (dBV)
     - Intercept of this level alone (dBm)
   * - -35
     - -24.24
     - -102.78
     - -102.83
     - +4.3
   * - -30
     - -19.25
     - -88.68
     - -88.77
     - +4.7
   * - -25
     - -14.26
     - -74.94
     - -74.87
     - +5.3
   * - -20
     - -9.35
     - -54.32
     - -53.92
     - +2.5

The lines of slope 1 and 3 give an IIP3 of +4.16 dBm (+4.20 and +4.16 dBm from the lower and upper products), with free slopes of 0.99 and 3.21. The products grow faster than a cubic between -25 and -20 dBm, as the single-tone compression does. Against it, the model's intercept at tt (-1.13 dBm in the same sign-off run as the table above) is conservative by 5.3 dB, because of the cubic fit above; the row iip3 (at least -12 dBm) holds on either figure. A run at a 1 ps step, or at reltol 1e-7, stopped at its first time point (timestep too small), so the transistor figures were not checked against a finer step.

**The model fault.** ``tests/faults/ldeg_tap_on_vss.patch`` wires the degeneration inductor's centre tap to vss in ``lunba_lna`` instead of to the tail node, so the tail resistor leaves the input pair's source path while the replica keeps its own. The block decks keep the intended wiring, so the model does not see the slip, and the front end's current and gain rise. In the fault run of the same sign-off run, row model_agreement fails at every corner:

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - Model
     - gain_error_db
     - iip3_dbm
     - iip3_lg_dbm
   * - tt
     - 22.76 (20.76 without the fault)
     - 20.67
     - 2.09
     - -3.01 (-1.13)
     - 16.25 (10.95)
   * - ss_hot
     - 19.23 (17.42)
     - 17.38
     - 1.85
     - 2.10 (3.94)
     - 11.21 (9.63)
   * - ss_cold
     - 22.22 (20.39)
     - 20.36
     - 1.86
     - -0.62 (1.94)
     - 10.07 (8.43)
   * - ff_cold
     - 22.41 (20.48)
     - 20.33
     - 2.08
     - -2.18 (-0.36)
     - 19.55 (11.13)
   * - ss_hot_rc_fast
     - 18.19 (16.66)
     - 16.51
     - 1.68
     - 3.96 (4.72)
     - 11.27 (9.74)

The intercepts move too, because the cubic term comes from the sweep of the faulty front end. The figures in parentheses are those of the same run without the fault. The low-gain intercept rises by up to 8.4 dB (ff_cold), which the levels placed under the fitted intercept follow.

Runs of the first cut
---------------------

These runs were made on the first cut (schematic core, substrate capacitors tied to vss, Cin at the port, no tail resistor) and are kept as they were.

**R1, balun size.** The generator figures above put Ls at 8.06 nH. The high-gain peak from ``signoff sim ... ac --corner tt`` is at 2.49 GHz, inside 2.40 to 2.50 GHz.

**R2 and R4, noise.** ``signoff sim ... noise`` gives a noise figure of 2.90 dB at tt and 4.37 dB at ss_hot (highest in band), which leaves 0.63 dB of margin at ss_hot, so M1's current density was kept. The largest added noise factors at 2.45 GHz, from the per-device contributions of the same deck with every device's noise printed:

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

**R5, tank shift.** ``signoff sim ... ac`` gives gain_min_db of 16.68 dB at ss_hot with the peak at 2.381 GHz, and 19.29 dB at ff_cold with the peak at or above 2.60 GHz, the end of the sweep.

**R6, both gain modes.** ``signoff sim ... sp`` splits by mode as follows.

.. list-table::
   :header-rows: 1

   * - Corner, mode
     - S11, highest in band
     - K, lowest
     - mu, lowest
     - common-mode K, lowest
   * - tt, high gain
     - -10.55 dB
     - 36.8
     - 1.008
     - 1.14
   * - tt, low gain
     - -12.55 dB
     - 328
     - 1.037
     - 1.13
   * - ff_cold, high gain
     - -10.54 dB
     - 32.3
     - 1.010
     - 1.12
   * - ff_cold, low gain
     - -12.09 dB
     - 304
     - 1.026
     - 1.10

The gain step from ``signoff sim ... ac`` is 14.5 dB at tt and 12.7 dB at ff_cold, where the tank peaks above the band.

**R7, bias headroom.** ``signoff sim ... power`` gives:

.. list-table::
   :header-rows: 1

   * - Corner
     - Supply power
     - nb
     - nb settling after the supply ramp
   * - tt
     - 10.98 mW
     - 0.578 V
     - 535 ns
   * - ss_hot
     - 8.75 mW
     - 0.604 V
     - 637 ns
   * - ss_cold
     - 8.61 mW
     - 0.660 V
     - 622 ns
   * - ff_cold
     - 13.36 mW
     - 0.559 V
     - 442 ns

The supply current moves from 7.9 mA (ss_cold) to 10.0 mA (ff_cold), wider than the 6% of the plan, because the replica does not share M1's drain voltage. The power limit holds at tt, where the specification states it. Once, outside CI, the reference was fed through a pMOS mirror (two 10 um / 1 um devices) at ss_cold and 1.08 V. The output device kept 0.42 V across it, and nb fell by 3 mV against the ideal source, so the mirror keeps its current within a few percent.

**R8, common mode.** At ff_cold ``signoff sim ... sp`` gives a common-mode K of 1.10 and ``signoff sim ... tran`` a ring ratio of 0.023 after the output kick.

Design failures
---------------

**Segmented balun too small.** A segmented 450 um balun gave Lp 2.35 nH and Ls 4.06 nH. Splitting each trace into two segments widens the winding and shrinks the inner turns. The fix is an outer side of 590 um with 8 um segments, which brings Ls back to 8 nH with k 0.90 and a lower loss than an unsegmented 470 um balun (0.70 dB against 0.88 dB at 85 C).

**Passivity check of the insertion loss.** The first minimum-insertion-loss code accepted an active reciprocal network, because it tested K alone. It now requires the largest singular value of S to be at most 1.

**Attenuator couplers too small.** With 0.6 pF couplers (108 ohm at 2.45 GHz) the gain step was 4.3 dB. The couplers are now 3 pF and the arm resistors smaller.

**Input match with the real balun.** S11 was -4 to -7 dB once the generated balun replaced the first stand-in, because the secondary shows its leakage inductance, not its self inductance. The fix is a DC block in place of the series capacitor, no shunt capacitor, and Cex of 1.0 pF. This costs some noise against the plan.

**Supply decoupling and noise.** With 0.3 pF of supply decoupling the noise figure rose from 2.3 to 3.9 dB, because the core's common-mode noise current closed through the bond wires. With 2.4 pF the decoupling resonated with the bond wires near the band and the noise figure reached 5.9 dB. The decoupling is now tens of picofarads.

**Phase imbalance against the bench ground.** The first bench held the mixer's switches at the bench ground, while the chip's vss bounces on its bond wire with the input current. The low-gain phase imbalance then read 11 deg at ss_hot. The mixer sits on the same die, so ``mixer_quad`` is now referred to the chip's vss and the outputs are measured against it. The same circuit then reads below 2 deg in either mode.

**Common-mode instability.** The first sp run gave a common-mode K of 0.06 from 0.5 to 1.3 GHz, with ``|Scc11|`` up to 1.3 at the gates. The 1 nH supply and ground wires resonate with the on-chip decoupling near 0.6 GHz, and between that resonance and the series resonance of the decoupling with the supply wire, near 0.8 GHz, vss looks capacitive from the gates. A capacitive source impedance turns M1's common mode into a negative resistance. With ideal bond wires the same circuit gives K above 8. These attempts were recorded:

1. Putting all the supply decoupling behind series resistors raised K to 1.2 but took the phase imbalance to 28 deg and the ss_hot noise figure to 4.8 dB, because the band's common-mode current then moved the supply.
2. An inductor from the centre tap of lunba_ldeg to vss (0.5 and 2 nH) and a separate RC-filtered cascode gate node both made K worse.
3. Tying the gates' common mode to vss with 38 pF on the balun centre tap, and splitting the supply decoupling into 29 pF direct and 38 pF through 14 ohm, gave K of 1.10 to 1.15 at every corner, a phase imbalance below 1 deg and a noise figure of 4.37 dB at ss_hot. This is the committed fix.

**Slow power-up.** With 38 pF on the centre tap and a 9.8 kohm feed, nb took over 1 us to settle. The feed is now 2 kohm, whose noise only reaches the common mode that the centre-tap capacitors short. By hand, the 100 uA reference needs about 220 ns to charge 38 pF to 0.58 V, and nb settles in 440 to 640 ns.

**Tank resistor bodies.** The load resistors' bodies first sat at the tank's midpoint, a signal node. They now sit on vss, the substrate, and lunba_tank has a vss port for that.

**Bench faults.** A 10 ps transient step read the gain 0.1 dB high, so the tran bench holds the step at 5 ps. A 5 fC common-mode kick left a ring near the simulator's tolerance, so the kick is 50 fC. The first ac bench read its high-gain results after ``reset``, which voided the run. ngspice heats the 50 ohm source to the circuit temperature in .noise, and a resistor's ``temp`` parameter did not change that (the source read 317 K at 85 C). The noise bench marks the source ``noisy=0`` and adds its noise at 290 K in the formula, which agrees with a sum of the printed contributions to 0.001 dB.

**Common-mode resonance of the extracted core (R16).** The extracted core simulates its RF devices finger by finger with less gate resistance than the schematic's instances, and the sources' common mode then resonated near 18.8 GHz with the input open (K_cm 0.85 at ff_cold). A 3 ohm resistor in series with each gate only reached 0.89, a snubber at rfin, a larger midpoint capacitor, other centre-tap resistors, and 2 kohm across the primary, the gates or the outputs did nothing. A resistor under lunba_ldeg's centre tap fixed it, see R10 and R11.

**Tail resistor without the replica's.** The first 2.9 ohm tail resistor lifted the sources by 26 mV while the replica stayed on vss, so the supply current fell by 20% (8.65 mW at tt) and the noise figure at ss_hot rose to 4.55 dB. M3's source moved to its own port nr, on 1/90 of the tail's conductance, which restored the current. The layout gained that port.

**The core on the gate resistance of the layout.** In the first layout the two gate trunks ran side by side, with 31 fF between gp and gn. Putting each gate beside its own drain moved about 50 fF to gp to dp, where the inverted drain swing multiplies it. Each gate trunk now runs beside the other half's drain trunk, which swings with it in differential mode, and gp to gn is 1.2 fF.

**Layout checks.** Via arrays larger than 3 x 3 need 0.29 um spacing (V3.b1, V4.b1), so the via helper widens it. The ptap1 ring's Metal1 starts 0.11 um in from its end, so the corners got Metal1 fills (M1.b). The PCells carry labels (S, D, G, TIE and sub!) that Magic reads as net names, so the script deletes them after flattening.

**Slow transients on the extracted core.** The tran bench takes about 80 s at tt on the extracted core, while the whole sign-off of the first cut took under 30 s. Putting the wire case and the stress case in the same deck would have passed two minutes, so they are separate decks. Since R20 the tran bench takes about 14 s at ff_cold.

**Stalled mismatch samples.** In one run, with every row sampled at every corner and another job on the machine, 4 of 150 sp samples stalled in true gmin stepping at their operating point and timed out. Each sp run then held 28 sweeps and took about 40 s, so K_cm was sampled at ff_cold alone, and none stalled after that. Since R20 and R21 an sp run is one seven-port sweep a mode and takes about 8 s, so K_cm is sampled at every corner again.

**Low-gain stress level.** The first low-gain window of tran_stress started at the gain_lo edge and picked up the switch-over at the high-gain level. It now starts at the low-gain level. An aborted transient still writes its vectors up to the abort, so every transient measurement checks the stop time.

**Model bench faults.** The first fits of the port and load R-L-C lacked a factor of omega in the capacitive term and returned a 47 H inductor, which the check on positive elements let through because it was positive. The composed gain against the model's own AC run now catches such a slip. The first imbalance was the gates' (1.7 dB and 15 deg from the balun) added to the core's, while the outputs show about 3 deg, because the core turns the gates' common mode into little differential current. It is now the imbalance of the output currents with the real input network. The model first scaled each output's current by the imbalance, which lowered the differential gain by cos(phi/2), 0.05 dB in low gain. The imbalance now moves only the common mode. At ss_cold the first level of the sweep still moved by 0.020 dB between its last two windows, because the tone started at the operating point, so the first level is now held 20 periods longer. A ``save`` line before .noise left no noise vectors, so the model decks save nothing by name.

**Two-tone windows.** The model's two-tone window first started before the first saved point, and ngspice's default tolerance left the products 0.18 dB off on a known cubic, so the run saves two periods either side of the window and runs at reltol 1e-6. In the sign-off run of commit ed393ca the lowest level's products still came out up to 1.4 dB high against a run at reltol 1e-8 (IM3 slope 2.88 at ff_cold, and an intercept 0.59 dB under the one its cubic term gives), because the 10 ps step set the floor; with a 2 ps step they lie within 0.04 dB of it and the slopes are 3.00.

**Transistor two-tone run.** The first ``make iip3-transistors`` run stopped at its 30-minute limit while a sign-off run shared the machine, so the long-run configuration sets patience = 4. The second ran levels from -30 to -15 dBm per tone, and the measurement refused its lines: the -15 dBm level (fundamental already 0.9 dB down) bent the IM3 slope to 3.57. The third ran levels from -35 to -20 dBm with gear integration at reltol 1e-5 and a 5 ps step, and the measurement refused its lines again (IM3 slope 2.17): the products at -35 dBm came out at -85.9 dBV, only 1.6 dB under those at -30 dBm. A longer settling (100 periods) left them unchanged, so the start-up was not the cause; reltol 1e-6 lowered them to -90.2 dBV, and trapezoidal integration at reltol 1e-6 with a 2 ps step to -102.8 dBV, on the line of slope 3. The deck now runs that way, and the products of the gear runs at -30 and -25 dBm were 2 dB high as well.

**Fixed two-tone levels.** The model's two-tone levels were first fixed (-40 to -20 dBm per tone in high gain, -35 to -15 dBm in low gain). With the model fault applied, the low-gain cubic term at tt fell to -0.29 per V squared, the intercept rose to +16.3 dBm, and the products at -35 dBm lay at -133 dBV, at the simulator's floor of about -130 dBV, so the IM3 slope came out at 2.54 and the bench gave no value: the CI run of commit d4ca0f0 failed because the fault then moved no row from pass to fail. The levels now sit from 40 to 20 dB under the intercept of the fitted cubic term, so the products lie 40 to 80 dB under the tones whatever the cubic term is.

**Time stamps in the GDS.** The first datasheet generated after ``make iip3-transistors`` found one of the sign-off run's 21 input files changed: that target redraws the core, and KLayout wrote the time of writing into the GDS, so the same drawing gave other bytes. The layout script now writes no time stamps.

Known warnings
--------------

The kit's rppd model warns that several resistors' terminals sit above its vmax against their bodies, because the bodies are on vss and the terminals are near 0.6 V or at vdd. The warning has no effect on the results.
