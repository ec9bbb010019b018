Lunba design notes
==================

These notes keep the design decisions of the first cut, every failure met on the way with its cause and fix, and the runs that the design review asks for. All figures are from the schematic with estimated wire loads and the generated passives. Nothing has been drawn or extracted yet.

Where a figure names ``signoff sim``, it was printed by ``signoff sim signoff/lunba.toml BENCH --corner CORNER --samples 0`` on the circuit as committed with these notes. Figures named ``signoff run`` come from ``signoff run signoff/lunba.toml`` on the same circuit, whose values are left in ``build/signoff/lunba/spec/values.csv``.

Operating point and sizes
-------------------------

The reference current of 100 uA flows into M3, one 5 um finger of the input device. Each input device is ten repeated rfmode=1 instances of five 5 um fingers, so M1 has 50 fingers a side and runs at about 4.5 mA at tt. Eight instances, as first planned, gave only 3.6 mA a side, because M1 sits at a drain voltage of vdd less Vgs of M2 while the replica sits at its own Vgs. Ten instances also cut the gate resistance to 4 ohm a side.

The balun primary is driven directly through a 9.6 pF DC block. With k near 0.9 the secondary does not look like its 8 nH self inductance. It shows the reflected source in series with about 1.5 nH of leakage inductance a side (45 + j23 ohm at 2.45 GHz), so Cex is 1.0 pF a side rather than the planned 0.65 pF, and no shunt capacitor at the port improved S11.

The gates' common mode is tied to vss by 38 pF on the balun centre tap, and the supply is decoupled by 29 pF direct and 38 pF through about 14 ohm. The reasons are given under the common-mode failure below.

Against the budgets
-------------------

Every binding row that has a bench is met at every corner (see the README). Three figures run past the plan's budgets while staying inside their limits, from ``signoff run``:

.. list-table::
   :header-rows: 1

   * - Figure
     - Budget
     - Achieved
     - Limit
   * - noise figure at ss_hot
     - 3.8 dB
     - 4.37 dB
     - 5.0 dB
   * - S11 at tt
     - -14 dB
     - -10.55 dB
     - -8 dB
   * - supply power at tt
     - 9.7 mW
     - 10.98 mW
     - 12 mW

The noise and match overruns come from the balun's leakage inductance, which forced the larger Cex (see the input match failure below). The power overrun comes from the mirror ratio of 50 (ten input instances of five fingers), chosen because eight instances gave only 3.6 mA a side with M1 at a lower drain voltage than the replica.

Passive generator figures
-------------------------

The committed geometries give these figures from ``python3 -m lunba.passives describe`` and from the headers of the emitted subcircuits (27 C, metal_rsh 1 unless stated).

.. list-table::
   :header-rows: 1

   * - Passive
     - Geometry
     - L
     - k
     - Q at 2.45 GHz
     - Minimum insertion loss
   * - lunba_balun
     - interleaved, 590 um, 2 segments of 8 um, spacing 2 um, turns 2:3
     - Lp 4.32 nH, Ls 8.06 nH
     - 0.898
     - 23.1 primary, 29.2 secondary
     - 0.46 dB at 27 C, 0.70 dB at 85 C with metal_rsh 1.32
   * - lunba_ldeg
     - 230 um, 12 um, spacing 2 um, 2 turns
     - 1.78 nH differential
     - 0.61 between halves
     - 15.9, and 10.5 at 85 C with metal_rsh 1.32
     -
   * - lunba_lload
     - 215 um, 10 um, spacing 2 um, 3 turns
     - 3.07 nH differential
     - 0.63 between halves
     - 17.9, and 11.6 at 85 C with metal_rsh 1.32
     -

The balun Q is higher than the plan's 13 and 17 because the model has no substrate resistance (its capacitors go straight to the substrate node). Treat it as optimistic until the balun is measured or simulated by a field solver.

Runs for the design review
--------------------------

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

Known warnings
--------------

The kit's rppd model warns that the feed resistor's terminals sit above its vmax against its body, because the body is on vss and both terminals are near 0.6 V. The warning has no effect on the results.
