# Lunba

Lunba is a 2.45 GHz differential low-noise amplifier with an on-chip transformer balun at its input, built as hard IP on IHP SG13G2 for the receiver of a WLAN radio. A single-ended 50 ohm input is turned differential by the balun, amplified by a cascode common-source pair with inductive source degeneration and a tuned load, and delivered to the gates of a passive mixer's switch quad. A switched shunt attenuator gives a low-gain mode of at least 12 dB less gain. Every active device is an sg13_lv device at 1.2 V.

The balun and both inductors are lumped models emitted by the project's own passive generator (`lunba/`). It computes inductance by a Greenhouse segment sum, models the proximity-effect loss with a resistive ladder, follows the top metals' temperature coefficient and sheet-resistance corner, splits the substrate and inter-winding capacitance by half-winding, and judges the balun in mixed mode.

```
          lunba_match        lunba_balun               lunba_core                 lunba_lload (centre tap to vdd)
rfin ──Cin──┬── primary ═╗ ╔═ secondary ──┬─ gp ── M1p ── M2p ──┬──── outp ──► mixer gates
            │            ║ ║  ct ─Rfeed─┐ ├─ gn ── M1n ── M2n ──┼──── outn ──► mixer gates
           vss           ╚═╝   (Cct)    │ │   Cex  sp│  sn│     │ lunba_tank (Ct, Rload)
                                        nb    lunba_ldeg (centre tap to vss)  gates of M2 at vdd
ibias ──► M3 (one finger of M1, diode-connected) = nb
gain_lo ──► lunba_attenuator: one shunt arm across gp/gn, one across outp/outn
```

## Results

Figures are from the schematic, with estimated wire loads and the generated passives, in the run `signoff run signoff/lunba.toml` on this commit. No layout has been drawn or extracted, so no figure comes from an extracted layout, and the rows that need the behavioural model are not measured yet. Worst is the lowest figure for a lower limit and the highest for an upper limit, over the four corners (and over 30 mismatch samples at each corner for the phase imbalance).

| Row | Limit | tt | Worst | Worst corner | Source | Status |
|---|---|---|---|---|---|---|
| Transient gain at 2.45 GHz, typical corner (function_typical) | at least 14 dB | 20.71 dB | 20.71 dB | tt | schematic | met |
| Transient gain at 2.45 GHz (function) | at least 14 dB | 20.71 dB | 17.44 dB | ss_hot | schematic | met |
| Voltage gain, lowest from 2.40 to 2.50 GHz (gain) | at least 14 dB | 19.99 dB | 16.68 dB | ss_hot | schematic | met |
| Noise figure with balun loss (noise_figure) | at most 5.0 dB | 2.90 dB | 4.37 dB | ss_hot | schematic | met |
| S11 from 2.40 to 2.50 GHz, both modes (s11) | at most -8 dB | -10.55 dB | -10.49 dB | ss_hot | schematic | met |
| Phase imbalance, both modes, with mismatch (phase_imbalance) | at most 6 deg | 0.72 deg | 0.92 deg | ss_cold, sample 1 | schematic | met |
| Gain drop at -22 dBm (compression) | at most 1 dB | 0.004 dB | 0.009 dB | ss_cold | schematic | met |
| High-gain IIP3 (iip3) | at least -12 dBm | | | | model | not measured, model not built |
| Supply power (power) | at most 12 mW | 10.98 mW | | tt only | schematic | met |
| Rollett K, 0.1 to 10 GHz, both modes (stability) | above 1 | 36.8 | 32.3 | ff_cold | schematic | met |
| Model against transistors (model_agreement) | at most 0.5 dB | | | | model | not measured, model not built |
| Noise figure at tt, stretch (noise_figure_typical) | at most 4.0 dB | 2.90 dB | | tt only | schematic | met |
| Low-gain IIP3, stretch (iip3_low_gain) | at least +5 dBm | | | | model | not measured, model not built |
| Gain step, project row (gain_step) | at least 12 dB | 14.50 dB | 12.72 dB | ff_cold | schematic | met |
| Common-mode K, project row (stability_cm) | above 1 | 1.13 | 1.10 | ff_cold | schematic | met |
| Common-mode ring ratio, project row (cm_ring) | at most 0.5 | 0.020 | 0.027 | ss_cold | schematic | met |
| Gain switch settling, project row (mode_settle) | at most 100 ns | 2.4 ns | 2.9 ns | ss_cold | schematic | met |
| Bias settling at power-up, project row (bias_settle) | at most 2000 ns | 535 ns | 637 ns | ss_hot | schematic | met |

The corners are tt (1.2 V, 27 C), ss_hot (1.08 V, 85 C), ss_cold (1.08 V, -40 C) and ff_cold (1.32 V, -40 C). The slow corners take the top metals' sheet resistance at 1.32 times nominal and the fast corner at 0.68 times. The project rows have no limit in the specification. They guard the low-gain mode, common-mode stability and settling, which no row of the specification reads.

The balun comes from `python3 -m lunba.passives describe --style interleaved --outer 590 --width 8 --spacing 2 --turns 2:3 --segments 2`: Lp 4.32 nH, Ls 8.06 nH, k 0.898, Q 23.1 and 29.2 at 2.45 GHz, and a minimum insertion loss of 0.46 dB at 27 C and 0.70 dB at 85 C with the sheet resistance at 1.32 times nominal. The design notes keep the figures of each run that the design review asks for.

## Getting started

The project needs the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45 or later, GNU make, Python 3.11 with pip, and `signoff`, the project's sign-off command, on the PATH. Only a `signoff run` whose last line reads SIGNOFF PASS is signed off. While rows of `signoff/pending` are open, the verdict is SIGNOFF OPEN.

These two commands do all the set-up on a fresh machine (they install the Python packages of `requirements.txt` first):

| Command | What it does |
|---|---|
| `make results` | emits the passives from `passives/*.toml` and runs every bench once at tt, printing its figures |
| `make test` | emits the passives and runs the generator and measurement tests |

`make signoff` runs `signoff run signoff/lunba.toml` over every corner, the mismatch samples and the planted fault, and prints `signoff/pending`. `make sim-ac CORNER=ss_hot` runs one bench at one corner. CI runs `.ci/run`, which installs what it needs, runs `make test` and `signoff run` on every configuration in `signoff/`, and prints the open items.

## Layout of the project

| Folder | Contents |
|---|---|
| `circuits/` | one hand-written SPICE subcircuit a block, and the top level `lunba_lna` |
| `passives/` | the geometry of the balun and both inductors |
| `lunba/` | the passive generator, mixed-mode conversion and bench measurements |
| `benches/` | the ngspice testbenches, the bench fixture and the mixer load |
| `signoff/` | the sign-off configuration, the locked limits and the open items |
| `tests/` | generator and measurement tests, their input files, and the planted faults |
| `doc/` | design notes and the design review |

## Ports

| Port | Direction | Function |
|---|---|---|
| rfin | input | 50 ohm single-ended RF input |
| outp, outn | output | differential output to the mixer's switch gates |
| ibias | input | 100 uA reference current, sunk by a diode-connected replica |
| gain_lo | input | high selects the low-gain mode; a weak pull-down selects high gain when it floats |
| vdd, vss | supply | 1.2 V supply and ground |

## Open items

`signoff/pending` lists what is not met or not built: the behavioural model and its rows, the drawn core and its extracted configuration, the layout fault, the model fault, the corner crossings and the datasheet. The design contains no logic, so no logic bench, flow or logic fault is owed.
