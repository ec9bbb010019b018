Lunba datasheet
===============

Lunba is a 2.45 GHz differential low-noise amplifier for the receiver of a WLAN radio, delivered as hard IP on IHP SG13G2. A single-ended 50 ohm input is turned differential by an on-chip transformer balun, amplified by a cascode common-source pair with inductive source degeneration and a tuned load, and delivered to the gates of a passive mixer's switch quad. A pin selects a low-gain mode for strong signals, and another powers the LNA down while the radio transmits. Every active device is an sg13_lv device at 1.2 V. The balun and both inductors are drawn by the project's own passive generator, whose lumped model of the same geometry keeps the proximity-effect loss, the top metals' temperature coefficient and sheet-resistance corner, and the inter-winding capacitance split by half-winding.

.. code-block:: text

             lunba_balun                      lunba_core (drawn)                lunba_lload (centre tap to vdd)
   rfin ──┬── primary ═╗ ╔═ secondary ──┬─ gp ── M1p ── M2p ──┬──── outp ──► mixer gates
          │            ║ ║  ct ─Rfeed─┐ ├─ gn ── M1n ── M2n ──┼──── outn ──► mixer gates
         vss           ╚═╝  (Rct+Cct) │ │  Cex   sp│   sn│    │ lunba_tank (Ct, Rload, Cmid)
                                      nb  lunba_match │     │  gates of M2 on the cascode line cg
                                          lunba_ldeg (centre tap ── Rtail ── vss)
   ibias ──► M3 (one finger of M1, diode-connected, source on Rrep) = nb
   gain_lo ──► lunba_attenuator: one shunt arm across gp/gn, one across outp/outn
   pd ──► clamp nb to vss, cg to vss (else vdd), both attenuator arms closed

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - rfin
     - input
     - 50 ohm single-ended RF input, with a DC path of about 3 ohm to vss through the balun's primary
   * - outp, outn
     - output
     - differential output to the gates of the mixer's switch quad
   * - ibias
     - input
     - 100 uA reference current, sunk by a diode-connected replica (0.65 V at tt, 0.74 V at ss_cold)
   * - gain_lo
     - input
     - high selects the low-gain mode; a pull-down of about 8.6 Mohm selects high gain when it floats. Drive it between vss and vdd, because a high level below vdd raises the off current.
   * - pd
     - input
     - high powers the LNA down; a pull-down of about 8.6 Mohm leaves it on when it floats. Drive it between vss and vdd, because a high level below vdd raises the off current.
   * - vdd, vss
     - supply
     - 1.2 V supply and ground

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Supply vdd
     - 1.08 to 1.32 V
   * - Temperature
     - -40 to 85 C
   * - Reference current into ibias
     - 100 uA
   * - Source
     - 50 ohm at rfin, with no DC from outside
   * - Load
     - the gates of a passive mixer's switch quad, four sg13_lv_nmos of 10 um / 0.13 um (ng = 5), two on each output
   * - Supply and ground
     - vdd and vss each reached through 1 nH and 0.2 ohm of bond wire, with 1 pF from the die to the board
   * - Largest input within the device ratings
     - -10 dBm in high gain, +9 dBm in low gain

Every figure is simulated with vdd and vss each reached through 1 nH and 0.2 ohm of bond wire, and S11 with a 100 ohm port across the outputs beside the mixer load. The ground wire lies in the input's return path and lowers S11, so a chip with a lower-inductance ground sees a higher S11 than the tables give. Feed vdd through a wire like the ground's, or from a supply referred to the chip's vss. With vdd tied to the board and only vss on a short wire (0.5 nH), the low-gain phase imbalance fails 6 deg at ss_hot (Lunba LNA design notes, "Supply and ground wires").

The device ratings are 1.65 V across any gate oxide or channel (SG13G2 Process Specification Rev. 1.2, section 2.1) and no junction forward-biased beyond 0.5 V. The project rows gate_rating, drain_rating and junction_rating hold them at the largest stated input in both modes and at every corner.

.. include:: datasheet_results.rst

The corners are tt (1.2 V, 27 C), ss_hot (1.08 V, 85 C), ss_cold (1.08 V, -40 C), ff_cold (1.32 V, -40 C) and the project's own ss_hot_rc_fast (ss devices at 1.08 V and 85 C with fast resistors and capacitors). The slow corners take the top metals' sheet resistance at 1.32 times nominal and the fast corner at 0.68 times. Rows with samples also run 30 fixed-seed mismatch samples at each of their corners.

Normal operation
----------------

In high gain (gain_lo low) the amplifier draws about 8.7 mA from the supply. Its gain peaks near 2.48 GHz at tt, and the tank's capacitor corners move the peak by about 5%, so the band edge away from the shift sets the worst gain. The noise figure includes the balun's loss and is taken from .noise with the source referred to 290 K.

.. figure:: datasheet_gain.png

   Voltage gain against frequency in both modes at tt, ss_hot and ff_cold, from the ac bench of the sign-off run named in the results, on the extracted blocks and routes.

.. figure:: datasheet_nf.png

   Noise figure against frequency in high gain at tt, ss_hot and ff_cold, from the noise bench of the same run, on the extracted blocks and routes.

.. figure:: datasheet_s11.png

   S11 in both modes at tt, ss_hot and ff_cold, from the sp bench of the same run, on the extracted blocks and routes.

.. figure:: datasheet_phase_spread.png

   Output phase imbalance over the 30 mismatch samples at each corner, from the ac bench of the same run, on the extracted blocks and routes.

Linearity
---------

The gain falls by at most a few hundredths of a dB at -22 dBm (row compression, transistor transient). The two-tone intercept is taken on the behavioural model, because a two-tone transient of the transistors over a whole 5 MHz beat takes far longer than CI allows. The model's cubic term is a least-squares fit to a single-tone sweep of the transistors from -40 to -15 dBm in high gain (-35 to -5 dBm in low gain). That range ends where two tones of -20 dBm peak, the top level of the two-tone check on the transistors, and a fifth-order fit of the same sweep must show the third order dominant there, or the intercept is withheld. On the drawn front end the bench withholds the high-gain intercept at tt and ff_cold, where the fifth order outweighs the third, and that row stands in the pending list. The two-tone run of the transistors at tt (``make iip3-transistors``, outside CI) gives +4.4 to +5.1 dBm from its levels of -35 to -25 dBm (Lunba LNA design notes, "Against the transistors").

.. figure:: datasheet_twotone.png

   Two-tone test of the behavioural model at tt in both modes: fundamental and third-order products against the input level per tone, with the fitted lines of slope 1 and 3 and their intercept. A mode whose intercept the bench withholds at tt shows the bench's reason in its panel instead. From the model bench of the same run.

Low-gain mode
-------------

Driving gain_lo high closes both attenuator arms. The input arm shunts the gates and lowers the gain by about 4 dB with S11 still in limit, and the output arm shunts the tank for the rest of a step of at least 12 dB (project row gain_step, with mismatch at every corner). The switch-over settles within a few nanoseconds (project row mode_settle). The noise figure is stated for high gain only, because the low-gain mode places its attenuation ahead of the amplifier by design.

Power-down
----------

Driving pd high powers the LNA down, whatever gain_lo is. A clamp pulls nb to a few millivolts, the cascode line falls to vss, and both attenuator arms close, so the input devices and the cascodes carry no current and the gates and the tank are damped against what the transmitter leaks into rfin. If the chip leaves the 100 uA reference on, the clamp sinks it, and that current is not counted below. A floating pd pin leaves the LNA on. The outputs fall 30 dB within a few nanoseconds of pd rising, and the gain is back within 0.5 dB of its settled value within a few hundred nanoseconds of pd falling, longest at ss_cold, as the reference charges nb and the centre tap.

The mode table is generated by ``make datasheet`` from the sign-off run named in the results, on the extracted blocks and routes, over the five corners. Each figure names the bench and the printed figure it comes from. The off current counts the supply and the pd and gain_lo pins driven high. At ff, 85 C and 1.32 V it is 0.71 uA (row off_current_hot). With pd high every device stays within its ratings with 0 dBm at rfin (rows off_gate_rating, off_drain_rating and off_junction_rating). The wake-up figures are read against the mean gain 0.5 to 0.7 us after pd falls, while the gain still rises, so they read short.

.. include:: datasheet_modes.rst

Pad and ESD capacitance
~~~~~~~~~~~~~~~~~~~~~~~

The pad at rfin and its ESD devices belong to the chip. With the 1 nH ground wire of the tables, every row holds with up to 300 fF of their capacitance from rfin to vss. With 150 fF the highest S11 is -9.27 dB and the highest noise figure 4.82 dB, with 300 fF -8.12 dB and 4.93 dB, and with 400 fF S11 reaches -7.44 dB at ff_cold and the noise figure 5.01 dB at ss_hot, past their limits. These figures come from ``make pad-capacitance``, a run of the extracted blocks and routes outside CI, without mismatch samples. With vss tied directly to the source's ground, S11 fails the -8 dB limit already with 150 fF at tt and ff_cold, and the noise figure fails 5 dB with 300 fF at ss_hot (Lunba LNA design notes, "Pad and ESD capacitance").

Balun
-----

.. include:: datasheet_balun.rst

Passives
--------

The balun and both inductors are drawn on TopMetal2 with TopMetal1 underpasses over a Metal1 patterned ground shield, whose single tie is the port sub. The figures below are those of the generated netlists (27 C, typical metal, commit 254475d), which the drawing tests hold to the drawn geometry.

.. list-table::
   :header-rows: 1

   * - Passive
     - Ports
     - Inductance
     - Q at 2.45 GHz, at 27 C and at 85 C with metal_rsh 1.32
     - Area
   * - lunba_balun
     - prim, ref, sp, sn, ct, sub
     - Lp 4.26 nH, Ls 8.02 nH, k 0.888
     - 10.8 and 7.3 primary, 10.9 and 7.3 secondary
     - 395280 um2
   * - lunba_ldeg
     - a, b, ct, sub
     - 1.75 nH differential
     - 14.9 and 9.8
     - 67500 um2
   * - lunba_lload
     - a, b, ct, sub
     - 3.06 nH differential
     - 16.2 and 10.4
     - 63450 um2

A field solver (Palace, ``make em``, outside CI) on the drawn inductors agrees with the generator's inductance within 5.2% at 2.45 GHz but gives a lower Q: 11.5 against 14.9 for lunba_ldeg and 11.0 against 16.2 for lunba_lload, because the generator's proximity ladder underrates the coils' loss at frequency. With the field solver's Q in both inductors, the ss_hot corner falls to the specification's gain and noise-figure limits and fails one of them, so both rows are met on the generator's netlists only. The Lunba LNA design notes ("Field-solver check of the passives") give the whole table with two mesh densities. The balun was not solved.

.. image:: lunba_ldeg_em.png
   :width: 48%
.. image:: lunba_lload_em.png
   :width: 48%

.. image:: lunba_balun_layout.png
   :width: 45%
.. image:: lunba_ldeg_layout.png
   :width: 25%
.. image:: lunba_lload_layout.png
   :width: 25%

Layout and floorplan
--------------------

The IP is delivered as the cell lunba_lna in ``build/layout/lunba_lna.gds`` with its LEF abstract ``build/layout/lunba_lna.lef``, both drawn by ``make layout``. The blocks lie in line along the differential axis: the balun, the degeneration coil, the match, the core, the attenuator, the tank and the load coil, with the bias below the core and the vdd and vss buses along the bottom edge. Every differential pair runs as mirror-image wires, and no active device lies under a coil or its shield. The pins are on the cell's edges: rfin on the top edge, outp, outn, vdd and vss on the right, and ibias, gain_lo and pd on the bottom. The LEF obstructs every metal the cell uses, up to TopMetal2, over the whole cell except the pins, so you must route to each pin from outside the cell and keep your own wires off the cell's area.

.. figure:: lunba_lna_layout.png

   The assembled IP, generated by ``make layout-png`` from the GDS that ``make layout`` draws.

.. include:: datasheet_floorplan.rst

.. figure:: lunba_core_layout.png

   The drawn core (input devices, cascodes and replica), generated by ``make layout-png``.

Every row of the results table is simulated from the extracted blocks and routes (source "extracted blocks and routes"), that is the capacitance-only extraction of the core, the attenuator, the tank, the match, the bias and the routes between them, with the generated netlists of the balun and both coils. The drawn gate and output wires hold about 80 fF and 76 fF each to vss, against the 15 fF and 20 fF estimated before the assembly was drawn, so the match's Cex and the tank's capacitor were made smaller to keep the band where it was (Lunba LNA design notes, "Retuning for the drawn wires"). The rows iip3 and iip3_low_gain come from the behavioural model, whose parameters come from block simulations on the same extracted netlists.

Behavioural model
-----------------

``model/lunba_lna.va`` is a Verilog-A model with the top level's ports, compiled by OpenVAF (``make model``). It presents the port's impedance near the band as a series R-L-C, scales the port voltage to the gates, applies the core's transconductance with a cubic term on the gate voltage, and drives a parallel R-L-C tank from each output to vdd. An imbalance puts part of the output current into the common mode. A noise voltage in series with rfin carries the input network's noise, and two noise currents across the outputs carry the core's and the load's. Each parameter has a high-gain and a low-gain value, blended smoothly by gain_lo.

A second blend of the same shape follows pd. With pd high the transconductance is zero, the port presents the off network's series R-L-C, the tank takes the off load's values, the supply draws the off current and the reference sink holds ibias at the clamp's few millivolts. The model has no path from the input to the outputs other than the core, so its gain with pd high is only the residue of the blend (under -150 dB). Use the transistors' figure for the isolation with pd high.

The model bench (``python3 -m lunba.modelbench``) takes every parameter from block simulations at the same corner: the input network loaded by the core for the port impedance, the gate transfer and its own noise, the core alone, driven differentially and in common, for its transconductance and imbalance, the load as the core sees it for the tank and its noise, and a single-tone sweep of the front end in each mode for the cubic term. The front end's own noise figure is printed beside the model's as a check, never used to size a source. The model is never fitted to the front end's gain, which is the figure that row model_agreement compares.

Figures at a glance
-------------------

The figures of this datasheet are those of the results table above. The model's parameters and the figures it prints at each corner are in the model bench's run folder (``build/signoff/lunba/spec/model/CORNER``).

Transmit driver
---------------

lunba_driver is a class-AB cascode pair with an on-chip output balun that takes the upconversion mixer's differential output and drives a single-ended 50 ohm pad from the 1.2 V supply. This is its first cut, a transistor-level schematic with the generated balun, gate coils and trap coil, signed off by ``signoff run signoff/lunba_driver.toml`` at the LNA's five corners. Its block diagram and the reasons for its sizes are in the README and the Lunba driver design notes.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - inp, inn
     - input
     - differential input from the mixer, matched to 100 ohm
   * - rfout
     - output
     - single-ended output to the 50 ohm pad
   * - ibias_tx
     - input
     - 100 uA reference current into the diode-connected replica
   * - pd
     - input
     - high powers the driver down; a pull-down leaves it on when it floats
   * - vdd, vss
     - supply
     - 1.2 V supply and ground

.. include:: driver_results.rst

.. figure:: driver_power.png

   Output power, gain and power-added efficiency against the available input power at 2.45 GHz, at the levels that the power bench ran at tt, ss_hot and ff_cold. Generated by ``make datasheet`` from the driver's sign-off run.

.. figure:: driver_match.png

   Differential input reflection (100 ohm) and output reflection at rfout (50 ohm) at tt, ss_hot and ff_cold. Generated by ``make datasheet`` from the driver's sign-off run.
