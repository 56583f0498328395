<!-- ----------------------------------------------------------------------------
  README.md    harmix front end: what it is and how to run it
----------------------------------------------------------------------------- -->

# harmix

harmix is a self-calibrating third-harmonic passive-mixer-first wake-up front end
for SKY130. It takes a BLE advertising channel near 2.4 GHz from a 50 ohm port
through an off-chip balun and mixes it with a ring LO at one third of the RF, in
three double-balanced passive quads at LO phases 0, 120 and 240 degrees. The third
harmonic adds in the three paths and the fundamental cancels. Trimmed inverter
transconductors sum the paths into a TIA, and a rectifier with integrate-and-dump
and hold and an auto-zeroed comparator give the better-or-worse decisions with
which a start-up search trims paths 2 and 3 against path 1, so that a blocker near
the LO fundamental is rejected.

```
 50 ohm port - balun (off-chip, Q 20) - rfp/rfn -+- R_T 2 x 200 ohm to vss
                                                 +- quad1 - Cac - gm1 (trim 10000) -+
 en, vctrl, c[3:0] - lo_vco - 0/120/240 deg -----+- quad2 - Cac - gm2 (t2[4:0]) ----+- tia - ifp/ifn
                                                 +- quad3 - Cac - gm3 (t3[4:0]) ----+        |
 seq (40 MHz): int, dump, hold_a, hold_b, az, cmp_clk ----------> rect (I&D, hold A/B) - comp - q
 bias: beta-multiplier reference -> core, tia, rect, comp
```

## Results

The table is `spec/table.md` of `signoff run signoff/harmix.toml`, run whole by
`.ci/run` in a clean clone of commit 0a7e639 on 2026-12-20 (verdict SIGNOFF
OPEN), the first cut, from the schematic. This release draws the quads and Gm
as one cell and runs every whole-circuit bench on its extraction; its figures,
from single-bench runs named beside them, are in `doc/datasheet.md` (section
5), and no whole run of it is recorded here yet. Rows marked not measured
belong to parts not built yet; they and the missed rows stand in
`signoff/pending` with their reasons.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Conversion gain, 50 ohm port to differential IF at 5 MHz, extracted core (transistors) | at least 20 | 21.004 | dB | ff_hot | 21.004 | 23.919 | met on the schematic |
| Rejection of a tone 5 MHz above the LO fundamental, nominal devices, mid trim, extracted core (transistors) | at least 35 | 74.278 | dB | tt | 74.278 | 81.346 | met on the schematic |
| Part of 798 to 826 MHz that no coarse code reaches over the control-voltage range (transistors) | at most 0 | 0 | MHz | tt temp=-40 | 0 | 0 | met on the schematic |
| Gain change at -32 dBm in-band input against small-signal gain, absolute (transistors) | at most 1 | 0.22977 | dB | ss_cold | 0.22977 | 0.22977 | met on the schematic |
| Total supply power, whole circuit running (transistors) | at most 4.5 | 2.8696 | mW | tt | 2.8696 | 2.8696 | met on the schematic |
| Fundamental rejection after trim, worst of 40 fixed-seed mismatch draws at each corner (model) | at least 30 |  | dB |  |  |  | not measured |
| Whole circuit with its sequencer: three better-or-worse decisions on 4-LSB trim steps under the start-up tone, all right (transistors) | at least 3 | 3 |  | tt | 3 | 3 | met on the schematic |
| Whole circuit with its sequencer: three decisions on 1-LSB trim steps around the optimum, all right (transistors) | at least 3 | 3 |  | tt | 3 | 3 | met on the schematic |
| TIA differential loop phase margin, with its real source and load (transistors) | at least 45 | 106.64 | deg | ff_hot | 106.64 | 114.86 | met on the schematic |
| TIA common-mode feedback loop phase margin (transistors) | at least 45 | 53.311 | deg | ff_hot | 53.311 | 72.24 | met on the schematic |
| After a supply ramp, every self-biased block within 5% of its final current and the ring oscillating differentially (transistors) | at most 10 | 2.254 | us | ss_cold | 1.554 | 2.254 | met on the schematic |
| Model conversion gain against the transistor chain's, absolute difference (model) | at most 1 |  | dB |  |  |  | not measured |
| Self-checking bench of the trim logic around the model: failed checks | at most 0 |  |  |  |  |  | not measured |
| Outputs unknown after reset in Icarus | at most 0 |  |  |  |  |  | not measured |
| Worst setup slack of the routed trim logic, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack of the routed trim logic, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Routing DRC and antenna violations of the trim logic | at most 0 |  |  |  |  |  | not measured |
| Double-sideband noise figure, estimate from .noise of the IF chain with switch resistance | at most 18 |  | dB |  |  |  | not measured (stretch) |
| 5th-harmonic rejection after trim, worst of 40 draws (model) | at least 25 |  | dB |  |  |  | not measured (stretch) |
| Transconductance of a path a side at 5 MHz, mid code (transistors) | at least 2 | 2.0914 | mS | ff_hot | 2.0914 | 2.4234 | met on the schematic |
| Phase margin of the Gm common-mode loop (transistors) | at least 45 | 91.498 | deg | ff_hot | 91.498 | 97.225 | met on the schematic |
| Spread of the mid-code carry step 16 to 15, in LSB (transistors) | at most 0.25 | 0.15482 |  | tt, sigma of 40 samples | 0.15482 | 0.15482 | met on the schematic |
| Core current and common-mode current within 5 % after supply ramps of 1 to 20 us (transistors) | at most 10 | 8.2218 | us | ss_cold tramp=15u | -0.83296 | 8.2218 | met on the schematic |
| TIA transimpedance loss at 5 MHz against 10 kHz, with the core as its source (transistors) | at most 2.5 | 4.4422 | dB | ff_hot | 4.1184 | 4.4422 | missed on the schematic |
| Comparator input offset after auto-zero, sigma under mismatch (transistors) | at most 0.3 | 1.3575 | mV | tt, sigma of 20 samples | 1.3575 | 1.3575 | missed on the schematic |
| Held-reading change for a 10 % amplitude change at 7 mV, four times the offsets' sigma (transistors) | at least 1.5 | 2.3224 | mV | ff_hot | 2.3224 | 2.707 | met on the schematic |
| Held-reading change for a 10 % amplitude change at 30 mV (transistors) | at least 1.5 | 10.45 | mV | ss_cold | 10.45 | 19.018 | met on the schematic |
| Rectifier and comparator: six decisions on known amplitudes in both orders, all right (transistors) | at least 6 | 6 |  | tt | 6 | 6 | met on the schematic |
| Droop of a held reading over 4 us (transistors) | at most 0.3 | 0.30005 | mV | ff_hot | 0.015347 | 0.30005 | missed on the schematic |
| Difference between hold caps A and B for one input (transistors) | at most 0.3 | 0.13173 | mV | tt | 0.0086219 | 0.13173 | met on the schematic |
| Change of a 7 mV reading when a 20 mV DC step at the TIA output precedes it by the settle time (transistors) | at most 1.5 | 4.7539 | mV | ss_cold | 0.31915 | 4.7539 | missed on the schematic |

## Set-up

The main job, the whole chain at the typical corner (LO tuned to channel 37,
conversion gain and fundamental rejection on the extracted core):

    make chain

The tests, as CI runs them (pytest of the measurement code, then `signoff run`
whole on each configuration in `signoff/`):

    make check

Both make what they need on first use: the Python environment under
`build/venv` (numpy, scipy and pytest from PyPI, and this package), the
sequencer under `build/logic` and the drawn core's GDS under `build/layout`.
They need these tools on the machine: `signoff`, the sign-off command
(`signoff help`), whose verdict SIGNOFF PASS alone counts as signed off;
ngspice 45 with XSPICE and KLU; Icarus Verilog; Magic with the SKY130 kit
under `$PDK_ROOT`; and Python 3 with its venv module. `make CORNER=ss_cold
chain` and the other bench names (`make top`, `make lo_range`, ...) run one
bench at one corner. `make crossings` runs each block's shortest bench and the
chain at the crossing corners of `crossings/crossings.toml`, outside CI.

## Contents

The table below lists where each part lies.

| path | contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block; `mixgm.spice` is the drawn cell (quads and Gm), `core.spice` wraps it, and `harmix.spice` wires the blocks with estimated wire loads |
| `layout/` | `mixgm.tcl`, the Magic script that draws the core cell from the kit's device generators |
| `logic/` | the reading sequencer (`seq.sv`) and its one-vector wrapper for ngspice's d_cosim |
| `benches/` | ngspice decks and the command benches that tune the LO and run the whole circuit |
| `harmix/` | measurement code: tone amplitude, LO frequency and phase, LO tuning, decisions, settling, margins |
| `signoff/` | the sign-off configurations (`harmix.toml`, and `core.toml` for the drawn cell), the locked limits and the pending list |
| `crossings/` | the main configuration with the crossing corners added, for `make crossings` |
| `doc/` | datasheet with its plots and their generators (`plots.py`, `layout_plot.py`), design review table and notes on design failures |
| `tests/` | pytest of the measurement code, with its inputs in `tests/cases/`, and the planted faults in `tests/faults/` |

Items not met yet or not built yet are listed in `signoff/pending`, each with its
reason; CI prints that list.
