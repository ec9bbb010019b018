# Lunba

Lunba is a 2.45 GHz differential low-noise amplifier with an on-chip transformer balun at its input, built as hard IP on IHP SG13G2 for the receiver of a WLAN radio. A single-ended 50 ohm input is turned differential by the balun, amplified by a cascode common-source pair with inductive source degeneration and a tuned load, and delivered to the gates of a passive mixer's switch quad. A switched shunt attenuator gives a low-gain mode of at least 12 dB less gain. Every active device is an sg13_lv device at 1.2 V.

The balun and both inductors are lumped models emitted by the project's own passive generator (`lunba/`). It computes inductance by a Greenhouse segment sum, models the proximity-effect loss with a resistive ladder, follows the top metals' temperature coefficient and sheet-resistance corner, splits the substrate and inter-winding capacitance by half-winding, models the patterned ground shield under each coil with its resistance to vss, and judges the balun in mixed mode. The core of input devices, cascodes and replica is drawn by a klayout.db script in common-centroid form and simulated from its extracted netlist.

```
          lunba_balun                      lunba_core (drawn)                lunba_lload (centre tap to vdd)
rfin ──┬── primary ═╗ ╔═ secondary ──┬─ gp ── M1p ── M2p ──┬──── outp ──► mixer gates
       │            ║ ║  ct ─Rfeed─┐ ├─ gn ── M1n ── M2n ──┼──── outn ──► mixer gates
      vss           ╚═╝  (Rct+Cct) │ │  Cex   sp│   sn│    │ lunba_tank (Ct, Rload, Cmid)
                                   nb  lunba_match │     │  gates of M2 at vdd
                                       lunba_ldeg (centre tap ── Rtail ── vss)
ibias ──► M3 (one finger of M1, diode-connected, source on Rrep) = nb
gain_lo ──► lunba_attenuator: one shunt arm across gp/gn, one across outp/outn
```

## Results

Figures come from the run `signoff run signoff/lunba.toml` on this commit. lunba_core is simulated from its extracted layout (Magic, capacitance only) and every other block from its schematic with estimated wire loads and the generated passives, so the source of each figure is "extracted core, other blocks schematic". signoff's own table calls that mix "on the schematic", while each run's `cells.spice` holds the extracted core. The rows that need the behavioural model are not measured yet. Worst is the lowest figure for a lower limit and the highest for an upper limit over the five corners, and over 30 mismatch samples at each corner where the row has samples.

| Row | Limit | tt | Worst | Worst corner | Status |
|---|---|---|---|---|---|
| Transient gain at 2.45 GHz, typical corner (function_typical) | at least 14 dB | 20.78 dB | 20.78 dB | tt | met |
| Transient gain at 2.45 GHz (function) | at least 14 dB | 20.78 dB | 16.72 dB | ss_hot_rc_fast | met |
| Voltage gain, lowest from 2.40 to 2.50 GHz (gain) | at least 14 dB | 20.13 dB | 15.87 dB | ss_hot_rc_fast | met |
| Noise figure with balun loss (noise_figure) | at most 5.0 dB | 2.84 dB | 4.31 dB | ss_hot | met |
| S11 from 2.40 to 2.50 GHz, both modes (s11) | at most -8 dB | -11.83 dB | -11.32 dB | ff_cold | met |
| Phase imbalance, both modes, with mismatch (phase_imbalance) | at most 6 deg | 3.10 deg | 3.89 deg | ss_hot, sample 28 | met |
| Gain drop at -22 dBm (compression) | at most 1 dB | 0.015 dB | 0.026 dB | ss_cold | met |
| High-gain IIP3 (iip3) | at least -12 dBm | | | | not measured, model not built |
| Supply power (power) | at most 12 mW | 10.59 mW | | tt only | met |
| Rollett K, 0.1 to 10 GHz, both modes (stability) | above 1 | 35.4 | 32.6 | ff_cold | met |
| Model against transistors (model_agreement) | at most 0.5 dB | | | | not measured, model not built |
| Noise figure at tt, stretch (noise_figure_typical) | at most 4.0 dB | 2.84 dB | | tt only | met |
| Low-gain IIP3, stretch (iip3_low_gain) | at least +5 dBm | | | | not measured, model not built |
| Gain step with mismatch, project row (gain_step) | at least 12 dB | 16.67 dB | 13.63 dB | ss_hot_rc_fast, sample 27 | met |
| Common-mode K to 40 GHz, all wire and input cases, project row (stability_cm) | above 1 | 1.0079 | 1.0076 | ss_hot | met |
| The same with mismatch, project row (stability_cm_mismatch) | above 1 | | 1.0079 | ff_cold, sample 3 | met |
| Transient gain through a 1 nH input wire, project row (gain_wire) | at least 14 dB | 20.96 dB | 16.95 dB | ss_hot_rc_fast | met |
| Largest oxide voltage at the stated input, project row (gate_rating) | at most 1.65 V | 1.28 V | 1.43 V | ff_cold | met |
| Largest drain-source voltage at the stated input, project row (drain_rating) | at most 1.65 V | 1.07 V | 1.13 V | ss_cold | met |
| Lowest junction voltage at the stated input, project row (junction_rating) | at least -0.5 V | -0.456 V | -0.469 V | ff_cold | met |
| Common-mode ring ratio, project row (cm_ring) | at most 0.5 | 0.021 | 0.025 | ss_cold | met |
| Common-mode ring with the input open, project row (cm_ring_open) | at most 0.5 | 0.250 | 0.278 | ss_hot_rc_fast | met |
| Gain switch settling, project row (mode_settle) | at most 100 ns | 2.4 ns | 3.2 ns | ss_cold | met |
| Bias settling at power-up, project row (bias_settle) | at most 2000 ns | 715 ns | 853 ns | ss_hot | met |

The corners are tt (1.2 V, 27 C), ss_hot (1.08 V, 85 C), ss_cold (1.08 V, -40 C), ff_cold (1.32 V, -40 C) and the project's own ss_hot_rc_fast (ss devices at 1.08 V and 85 C with fast resistors and capacitors). The slow corners take the top metals' sheet resistance at 1.32 times nominal and the fast corner at 0.68 times. The project rows have no limit in the specification. They guard the low-gain mode, common-mode stability, the input bond wire, the device ratings and settling, which no row of the specification reads.

The drawn core passes `signoff run signoff/lunba_core.toml` (SIGNOFF PASS on this commit): zero DRC errors, an LVS match of 23 devices and 10 ports, and a capacitance-only extraction with 667 fF of wiring. Its own row, each half's current over the 100 uA reference, reads 43.5 at tt and stays from 39.7 (ss_cold) to 46.3 (ff_cold) against a window of 30 to 60. The core measures 98.06 x 45.60 um (4471.5 um2).

![Drawn core](doc/lunba_core_layout.png)

The picture is generated by `make layout-png` from the GDS that `make layout` draws.

## Operating limits

The pad rfin has a DC path of about 3 ohm to vss through the balun's primary, so it must see no DC from outside, and it needs no DC block of its own for ESD. The largest input at which every device stays within its ratings (1.65 V across any gate oxide or channel, SG13G2 Process Specification Rev. 1.2, section 2.1, and no junction forward-biased beyond 0.5 V) is -10 dBm in high gain, where the off attenuator switch's channel swings to -0.469 V at ff_cold, and +9 dBm in low gain, as held by the tran_stress bench at every corner. A longer run outside CI kept low gain within the ratings up to +13 dBm at tt and ff_cold.

## Passives

The balun comes from `python3 -m lunba.passives describe --style interleaved --outer 590 --width 8 --spacing 2 --turns 2:3 --segments 2` and is drawn over a Metal1 patterned ground shield: Lp 4.32 nH, Ls 8.06 nH, k 0.898, and a Q at 2.45 GHz of 12.5 (primary) and 12.8 (secondary) with the other winding open, shield and inter-winding capacitance included (23.1 and 29.2 for the series branches alone). Its minimum insertion loss is 0.52 dB at 27 C and 0.77 dB at 85 C with the sheet resistance at 1.32 times nominal. The design notes keep the figures of each run that the design review asks for.

## Getting started

The project needs the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45 or later, GNU make, Python 3.11 with pip, KLayout's Python module in `$PYTHON_EXE` (default `/opt/eda/bin/python3`), Magic and Netgen for the extraction, and `signoff`, the project's sign-off command, on the PATH. Only a `signoff run` whose last line reads SIGNOFF PASS is signed off. While rows of `signoff/pending` are open, the verdict is SIGNOFF OPEN.

These two commands do all the set-up on a fresh machine (they install the Python packages of `requirements.txt` first):

| Command | What it does |
|---|---|
| `make results` | emits the passives from `passives/*.toml`, draws the core and runs every bench once at tt, printing its figures |
| `make test` | emits the passives and runs the generator and measurement tests |

`make layout` draws the core into `build/layout/lunba_core.gds`, and `make layout-png` renders its picture. `make signoff` runs `signoff run` on `signoff/lunba.toml` (every corner, the mismatch samples and the planted tank fault) and on `signoff/lunba_core.toml` (DRC, LVS, extraction, the core's own row and the planted layout fault), and prints `signoff/pending`. `make sim-ac CORNER=ss_hot` runs one bench at one corner. `make crossings` runs every bench once at the corner crossings, outside CI, into `build/crossings/`. CI runs `.ci/run`, which checks its tools, runs `make test`, draws the core, runs `signoff run` on every configuration in `signoff/`, and prints the open items. A whole CI run takes about 10 minutes on 8 cores.

## Layout of the project

| Folder | Contents |
|---|---|
| `circuits/` | one hand-written SPICE subcircuit a block, and the top level `lunba_lna` |
| `layout/` | the klayout.db script that draws lunba_core |
| `passives/` | the geometry of the balun and both inductors |
| `lunba/` | the passive generator, mixed-mode conversion and bench measurements |
| `benches/` | the ngspice testbenches, the bench fixture and the mixer load |
| `signoff/` | the sign-off configurations, the locked limits and the open items |
| `crossings/` | the configuration of the corner crossings, kept outside `signoff/` so that CI does not run it |
| `tests/` | generator and measurement tests, their input files, and the planted faults |
| `doc/` | design notes, the design review and the picture of the drawn core |

## Ports

| Port | Direction | Function |
|---|---|---|
| rfin | input | 50 ohm single-ended RF input |
| outp, outn | output | differential output to the mixer's switch gates |
| ibias | input | 100 uA reference current, sunk by a diode-connected replica; sits at 0.65 V at tt and 0.74 V at ss_cold |
| gain_lo | input | high selects the low-gain mode; a weak pull-down selects high gain when it floats |
| vdd, vss | supply | 1.2 V supply and ground |

## Open items

`signoff/pending` lists what is not met or not built: the behavioural model and its rows, the model fault, the datasheet, and one corner crossing (fast devices with slow resistors and capacitors) whose transient gain does not settle within the tran bench's windows. The design contains no logic, so no logic bench, flow or logic fault is owed.
