Lunba driver design notes
=========================

lunba_driver is the transmit side of the Lunba family: a class-AB cascode pair on the upconversion mixer's differential output, tuned at its drains and combined into a single-ended 50 ohm pad by the output balun lunba_obalun, which the same passive generator emits as the LNA's input balun. It runs from the LNA's 1.2 V supply. This is the first cut: every block is a transistor-level schematic with estimated wire loads, and the balun and gate inductors are the generator's netlists. Corners, drawing and a behavioural model follow in later work. The history of each choice is in the design review table (R23 to R27) and the commit log.

Every figure below names its run. "signoff run" means ``signoff run signoff/lunba_driver.toml`` on the schematic.

Output balun
------------

The primary is the generator's centre-tapped winding (dp, dn and ct, which takes the drains' supply current from vdd), and the secondary its single-ended winding from rfout to vss, drawn over the Metal1 patterned shield in the model. The plan's coil (450 um outer, 12 um traces at 3 um, two segments per half) can't be drawn: the crossover columns need an outer side of at least 43p + 16w + 2s for two segments at turns 2:3 (p the pitch, w the width, s the spacing), 843 um for that coil. A sweep of 11 geometries with ``python3 -m lunba.passives describe --output-balun`` gave, at 2.45 GHz (loss as connected and minimum loss at 27 C and at 85 C with metal_rsh 1.32, imbalance of dp against dn at 27 C):

.. list-table::
   :header-rows: 1

   * - Outer/width/spacing/segments (um)
     - Drawable
     - L primary/secondary (nH)
     - k
     - Loss as connected (dB)
     - Minimum loss (dB)
     - Tuned primary (ohm)
     - Amplitude (dB)
   * - 450/12/3/2 (plan)
     - no
     - 3.019 / 1.885
     - 0.838
     - 0.700 / 1.068
     - 0.531 / 0.824
     - 104
     - -0.547
   * - 450/12/3/1
     - yes
     - 6.553 / 3.514
     - 0.798
     - 0.852 / 1.287
     - 0.606 / 0.935
     - 156
     - -0.270
   * - 450/6/2/2
     - yes
     - 5.901 / 3.145
     - 0.886
     - 0.777 / 1.209
     - 0.631 / 0.993
     - 118
     - -0.741
   * - 400/12/2/1
     - yes
     - 5.580 / 2.992
     - 0.803
     - 0.835 / 1.263
     - 0.624 / 0.962
     - 147
     - -0.335
   * - 430/13/2/1 (chosen)
     - yes
     - 6.012 / 3.223
     - 0.803
     - 0.789 / 1.188
     - 0.587 / 0.897
     - 148
     - -0.393
   * - 460/14/2/1
     - yes
     - 6.444 / 3.454
     - 0.803
     - 0.752 / 1.126
     - 0.556 / 0.843
     - 149
     - -0.456
   * - 240/6/2/1
     - yes
     - 3.449 / 1.846
     - 0.810
     - 1.660 / 2.508
     - 1.202 / 1.907
     - 123
     - -0.115

Two segments interleave twice as much winding edge, so rfout couples unequally to the two drain ends (36 fF to dp against 17 fF to dn in the chosen coil) and every drawable two-segment coil misses the 0.5 dB amplitude limit. The chosen coil (430 um, 13 um, 2 um, one segment, turns 2:3) is the smallest that holds the balun's own rows at both temperatures. It has twice the plan's inductance, so 0.652 pF across dp-dn tunes the primary alone, and the tuned primary is 148 ohm differential against the plan's 110 ohm, which gives up about 1.3 dB of output at the same drain swing. At 85 C with cap_cpara 0.9 the loss as connected is 1.193 dB against the 1.2 dB limit, and the field-solver check of the LNA's coils found the generator's Q 30 to 48% high, so the balun's loss has no real margin until it is solved.

The loss as connected is the inverse of the operating power gain from the differential primary into 50 ohm on rfout (``mixedmode.il_connected_db``). A lossless capacitor across the primary does not change it, and it is never below the minimum insertion loss, which the tests hold for the emitted balun at every point of both Touchstone files. The current-density rule (SG13G2 Process Specification Rev. 1.2, section 2.15, 105 C) gives each winding 195 mA through its 13 um TopMetal1 underpasses, but the centre-tap lead leaves on 13 um of Metal5, good for 26 mA at 2 mA/um, while the driver draws about 38 mA at full output. The lead must be widened to 19 um of Metal5 or taken out on a top metal when the driver is drawn.

Benches
-------

The fixture feeds vdd through the LNA's 1 nH and 0.2 ohm supply wire and ties vss to the bench ground at the die, so rfout's load returns with no wire in its path. The 100 uA reference flows into ibias_tx.

.. list-table::
   :header-rows: 1

   * - Bench
     - What it runs
     - Figures
   * - ``driver_sp``
     - three ports (inp, inn and rfout at 50 ohm), 0.1 to 10 GHz at 40 points a decade and the band in 5 MHz steps, turned into the two-port from the differential input to rfout by ``lunba.driver``
     - gain_db at 2.45 GHz, s11_max_db, s22_max_db, k_min, mu_min
   * - ``driver_dc``
     - operating point with pd low, then high
     - idle_ma, off_current_ua (supply and pd pin)
   * - ``driver_balun``
     - the output balun alone as a three-port at the corner's metal and capacitor settings
     - loss_connected_db, amplitude and phase imbalance
   * - ``driver_power``
     - a command (``python3 -m lunba.driver power``) that runs each input level as its own ngspice process
     - op1db_dbm, pae_pct, h2_dbc, h3_dbc and rating_v at every corner, psat_dbm printed, and the mismatch figures at ff_cold

Each large-signal level starts from the operating point, settles for 12 periods (the loaded Q is about 2) and is read over the last 5 periods by Fourier over whole periods, which must agree with the 5 before within 0.05 dB. The power bench first runs -25 dBm for the small-signal gain, then four levels 3 dB apart around the plan's compression point, and adds at most three more, one at a time, until the levels bracket 1 and 3 dB of compression. The compression point is interpolated between its bracketing levels and run again exactly, with a level 3 dB above it for the ratings into 50 ohm and, at ff_cold, into the four 3:1 loads. The power-added efficiency takes the available input power and the supply power with the reference. The level runs two at a time, so a corner takes 7 to 11 runs of about 20 s each.

Blocks and sizes
----------------

Each input device is eight rfmode=1 instances of 30 um (240 um a side), so the gate resistance is 5 ohm a side. The replica is one 6 um finger, so the 100 uA reference sets 4.2 mA a side at tt and the idle current is 8.39 mA. The cascodes are sg13_lv devices of 480 um whose gates follow their drains through a divider of 0.26 pF over 1.54 pF, biased from the cascode line cg through 2.0 kohm (R23). The match steps the 100 ohm port up to about 1 kohm at each gate with 0.51 pF across the port and a generated 12.5 nH coil (lunba_lgate) in series with each gate, behind 2.8 pF DC blocks, and 1.76 kohm from nbt biases each gate. The tank tunes the 6 nH primary with the cascodes' drains and a third-harmonic trap (2 x 0.47 pF in series with the generated 2.0 nH coil lunba_ltrap, resonant at 7.35 GHz), and damps the drains with 2 x 148 ohm (R24). lunba_driver_bias holds the pd clamp on nbt, the cascode line's pMOS and nMOS, a pull-down on pd and the supply decoupling with its damping, as in the LNA.

First-cut figures
-----------------

From ``signoff run signoff/lunba_driver.toml`` on commit a6f4e6b (schematic, every corner):

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - Worst
     - Limit
   * - function (small-signal power gain)
     - 14.38 dB
     - 11.88 dB at ss_hot_rc_fast
     - at least 12 dB
   * - op1db
     - 7.88 dBm
     - 4.53 dBm at ss_hot_rc_fast
     - at least 6 dBm
   * - pae at compression
     - 21.1 %
     - tt only
     - at least 15 %
   * - idle current
     - 8.39 mA
     - tt only
     - at most 10 mA
   * - s11
     - -14.57 dB
     - -9.83 dB at ff_cold
     - at most -10 dB
   * - s22
     - -12.72 dB
     - -10.70 dB at ss_hot_rc_fast
     - at most -10 dB
   * - balun loss as connected
     - 0.79 dB
     - 1.19 dB at ss_hot_rc_fast
     - at most 1.2 dB
   * - second / third harmonic at compression
     - -32.4 / -47.1 dBc
     - -29.95 dBc at ss_hot / -30.5 dBc at ff_cold
     - at most -30 / -25 dBc
   * - K / mu, 0.1 to 10 GHz
     - 1.73 / 1.11
     - 1.39 / 1.05 at ff_cold
     - above 1
   * - rating, 3 dB past compression into 50 ohm
     - 1.09 V
     - 1.27 V at ff_cold
     - at most 1.65 V
   * - rating into 3:1 at four phases
     - ff_cold only
     - 1.77 V
     - at most 1.65 V
   * - settling into 3:1 at four phases
     - ff_cold only
     - 0.023 dB
     - at most 0.05 dB
   * - current with pd high
     - 0.12 uA
     - 0.17 uA at ss_hot_rc_fast
     - at most 1 uA

The rows missed at a corner stand in ``signoff/pending`` with their figures. The gain and compression at the slow corners fall short because the drawable balun's primary is 148 ohm, and the mismatch rating because the divider shares the drain's peak only at the matched load. A planted fault (the damping resistor a decade too long) takes S22 to -4.3 dB and K to 0.69 at tt, and the configuration lists it.

Design failures
---------------

**Plan's balun not drawable.** Two segments of 12 um need columns wider than a 450 um coil allows, and every drawable two-segment coil missed the amplitude imbalance, so the balun has one segment.

**Cascode gate bias too slow.** With 9.8 kohm from the cascode line, the gates' mean drifted for about 40 periods after the drive came on and slowed the output's settling at ff_cold by some 10 periods, so the resistors are 2.0 kohm.

**Third harmonic at compression.** Clipping at the drains set -24 dBc at tt, which neither the balun nor a shunt capacitor at rfout filters, so the tank carries a trap at the third harmonic (-47 dBc at tt).

**Source power off by 6 dB.** The power bench first took half the differential EMF as each half's amplitude, which put the transient gain 6 dB under the sp bench's. The test of the source against its available power now holds it.
