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
`.ci/run` in a clean clone of commit ef4d08d on 2026-12-23 with an empty HOME
(verdict SIGNOFF OPEN: every row that failed stands in `signoff/pending`).
Every whole-circuit bench (`chain`, `compress`, `top`, `top_lsb`, `startup`,
`tia_stb`, `gm`, `core_startup`, `noise`) simulates the drawn cell `mixgm` from
its extraction, with the other blocks from their schematics; signoff labels
such a row "met on the schematic" because the other blocks have no layout.
The rows marked (model) are figures of the phasor model, whose parameters come
from runs on the extracted core. `doc/datasheet.md` (section 5) gives every
row at each corner. The run took 311.8 CPU-min and 46 min wall (2749 s), alone
on an idle eight-core machine; a second clean-clone run, of e28c8db (documents
alone changed), took 377.3 CPU-min and 55 min wall on the same machine, its
benches printing 20 to 60 % more CPU. CI is 12 to 77 CPU-min over the budget
of 300 (`ci_cpu` in `signoff/pending`).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Conversion gain, 50 ohm port to differential IF at 5 MHz, extracted core (transistors) | at least 20 | 23.455 | dB | ff_hot | 23.455 | 26.419 | met on the schematic |
| Rejection of a tone 5 MHz above the LO fundamental, nominal devices, mid trim, extracted core (transistors) | at least 35 | 60.358 | dB | ss_cold | 60.358 | 66.454 | met on the schematic |
| Part of 798 to 826 MHz that no coarse code reaches over the control-voltage range (transistors) | at most 0 | 0 | MHz | tt temp=-40 | 0 | 0 | met on the schematic |
| Gain change at -32 dBm in-band input against small-signal gain, absolute (transistors) | at most 1 | 0.0042501 | dB | ss_cold | 0.0042501 | 0.0042501 | met on the schematic |
| Total supply power, whole circuit running (transistors) | at most 4.5 | 3.9784 | mW | tt | 3.9784 | 3.9784 | met on the schematic |
| Fundamental rejection after trim, worst of 40 fixed-seed mismatch draws at each corner (model) | at least 30 | 39.18 | dB | ss_cold sample 1 | 39.18 | 66.195 | met on the schematic |
| Whole circuit with its sequencer: three better-or-worse decisions on 4-LSB trim steps under the start-up tone, all right (transistors) | at least 3 | 3 |  | tt | 3 | 3 | met on the schematic |
| Whole circuit with its sequencer: three decisions on 1-LSB trim steps around the optimum, all right (transistors) | at least 3 | 3 |  | tt | 3 | 3 | met on the schematic |
| TIA differential loop phase margin, with its real source and load (transistors) | at least 45 | 86.05 | deg | tt | 86.05 | 90.554 | met on the schematic |
| TIA common-mode feedback loop phase margin (transistors) | at least 45 | 67.226 | deg | ff_hot | 67.226 | 88.198 | met on the schematic |
| After a supply ramp, every self-biased block within 5% of its final current and the ring oscillating differentially (transistors) | at most 10 | 6.144 | us | ss_cold | 3.852 | 6.144 | met on the schematic |
| Model conversion gain against the transistor chain's, absolute difference (model) | at most 1 | 0.042321 | dB | ff_hot | 0.023397 | 0.042321 | met on the schematic |
| Self-checking bench of the trim logic around the model: failed checks | at most 0 | 0 |  | tt | 0 | 0 | met |
| Outputs unknown after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack of the routed trim logic, slow and fast corners, 5% derate | at least 0 | 15.348 | ns | tt | 15.348 | 15.348 | met |
| Worst hold slack of the routed trim logic, slow and fast corners, 5% derate | at least 0 | 0.1228 | ns | tt | 0.1228 | 0.1228 | met |
| Routing DRC and antenna violations of the trim logic | at most 0 | 0 |  | tt | 0 | 0 | met |
| Double-sideband noise figure, estimate from .noise of the IF chain with switch resistance | at most 18 | 21.366 | dB | ff_hot | 17.166 | 21.366 | missed on the schematic (stretch) |
| 5th-harmonic rejection after trim, worst of 40 draws (model) | at least 25 | 22.856 | dB | ff_hot sample 23 | 22.856 | 59.708 | missed on the schematic (stretch) |
| IF of the wanted tone at the third harmonic, placed from the LO that its own run measured (transistors, extracted core) | at least 4.9, at most 5.1 | 5.0185 | MHz | tt | 5.0032 | 5.0185 | met on the schematic |
| Transconductance of a path a side at 5 MHz, mid code (transistors) | at least 2 | 2.1046 | mS | ff_hot | 2.1046 | 2.4886 | met |
| Phase margin of the Gm common-mode loop (transistors) | at least 45 | 53.054 | deg | ff_hot | 53.054 | 69.728 | met |
| Spread of the mid-code carry step 16 to 15, in LSB (transistors) | at most 0.25 | 0.12745 |  | tt, sigma of 40 samples | 0.12745 | 0.12745 | met |
| Spread of the phase spacing of quad drives 1 and 2 less 120 deg, fundamental at the gates (transistors) | at most 2 | 1.5153 | deg | ff_hot, sigma of 40 samples | 1.182 | 1.5153 | met on the schematic |
| Mid-code carry step 16 to 15 of path 2 with nominal devices, in LSB (transistors) | at least 0.75, at most 1.25 | 1.2151 |  | ss_cold | 1.0241 | 1.2151 | met |
| Core current and common-mode current within 5 % after supply ramps of 1 to 20 us (transistors) | at most 10 | 7.4196 | us | ss_cold tramp=15u | -0.78887 | 7.4196 | met |
| TIA transimpedance loss at 5 MHz against 10 kHz, with the core as its source (transistors) | at most 2.5 | 1.0005 | dB | ff_hot | 0.85802 | 1.0005 | met on the schematic |
| Comparator input offset after auto-zero, sigma under mismatch (transistors) | at most 0.3 | 0.09906 | mV | tt, sigma of 40 samples | 0.09906 | 0.09906 | met on the schematic |
| Held-reading change for a 10 % amplitude change at 7 mV, four times the offsets' sigma (transistors) | at least 1.5 | 1.7677 | mV | ff_hot | 1.7677 | 2.4815 | met on the schematic |
| Held-reading change for a 10 % amplitude change at 30 mV (transistors) | at least 1.5 | 13.634 | mV | ss_cold | 13.634 | 18.879 | met on the schematic |
| Rectifier and comparator: six decisions on known amplitudes in both orders, all right (transistors) | at least 6 | 6 |  | tt | 6 | 6 | met on the schematic |
| Droop of a held reading over 4 us (transistors) | at most 0.3 | 0.090373 | mV | ff_hot | 0.021152 | 0.090373 | met on the schematic |
| Difference between hold caps A and B for one input (transistors) | at most 0.3 | 0.17066 | mV | ss_cold | 0.042006 | 0.17066 | met on the schematic |
| Change of a 7 mV reading when a 20 mV DC step at the TIA output precedes it by the settle time (transistors) | at most 1.5 | 0.8017 | mV | ss_cold | 0.063163 | 0.8017 | met on the schematic |
| Decisions on 5 % steps at 7 and 30 mV in both orders, 8 start phases, IF of 4.7 and 5.3 MHz, all right (transistors) | at least 67 | 67 |  | tt | 67 | 67 | met on the schematic |
| Decisions from power-up in the search's order, four 5 % trials at 7 mV against one reference, both orders, all right (transistors) | at least 8 | 8 |  | tt | 8 | 8 | met on the schematic |
| Differential DC step at the TIA output for a 1-LSB change and the carry 16 to 15, worst under mismatch (transistors) | at most 20 | 34.324 | mV | ss_cold sample 25 | 1.1433 | 34.324 | missed on the schematic |
| Error of the TIA output's IF phasor over one period from the start of integration, 150 ns after a code change, as a fraction of its step (transistors) | at most 0.1 | 0.21893 |  | ff_hot sample 6 | 0.0062597 | 0.21893 | missed on the schematic |
| Largest departure of a 1-code step from one LSB in the model's code table of paths 2 and 3 (model) | at most 0.5 | 0.20672 | LSB | ss_cold | 0.04526 | 0.20672 | met on the schematic |

The phase margin of the Gm common-mode loop is that of `benches/gm.sp`, whose
Gm outputs see an ideal stand-in for the TIA's inputs (20 kohm and 0.5 pF),
not the TIA attached.

The drawn cell's own configuration, `signoff/core.toml`, passed whole in the
same run (SIGNOFF PASS: DRC with KLayout's deck and Magic's rules, LVS,
capacitance-only extraction, and the layout fault caught):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Largest difference in capacitance between the drawn cell's six LO lines (extracted) | at most 2 | 0.49456 | fF | tt | 0.49456 | 0.49456 | met |

## Set-up

The main job, the whole chain at the typical corner (LO tuned to channel 37,
conversion gain and fundamental rejection on the extracted core):

    make chain

The tests, as CI runs them (pytest of the measurement code and the model, then `signoff run`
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
bench at one corner; `make model_trim` runs the model's trim on the 40
mismatch draws of one corner. `make crossings` runs each block's shortest bench and the
chain at the crossing corners of `crossings/crossings.toml`, outside CI.
`make calibrate` runs the whole start-up search on transistors, outside CI:
the trim logic in d_cosim drives the trims and the detector of the whole
circuit under the start-up tone, two mismatch draws at tt and two at
ss_cold, each a run of about 4 to 8 CPU-hours (a search of 60 to 100
readings at about 3.5 CPU-min a reading, after the 10 us wait), and writes
`build/calibrate/table.md` with the codes found, the best code from tone
runs of the same draw and the rejection before and after.

The trim logic has two targets of its own. `make cal` runs its self-checking
testbench and its reset test in Icarus, and `make flow` takes it through the
OpenROAD flow scripts under `$FLOW_HOME` (sky130hd, slow and fast corners) in
`build/flow`, on one core unless `NUM_CORES` is set. The tables of mismatch
draws that the testbench reads are copied from a `model_trim` run by
`tests/cases/trim_tables.py`.

## Contents

The table below lists where each part lies.

| path | contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block; `mixgm.spice` is the drawn cell (quads and Gm), `core.spice` wraps it, and `harmix.spice` wires the blocks with estimated wire loads |
| `layout/` | `mixgm.tcl`, the Magic script that draws the core cell from the kit's device generators |
| `logic/` | the reading sequencer (`seq.sv`) and its one-vector wrapper for ngspice's d_cosim, the trim search (`cal.sv`, with `cal_top.sv` joining the two), and their testbenches |
| `flow/` | the OpenROAD flow settings, constraints and script of the trim logic |
| `benches/` | ngspice decks and the command benches that tune the LO and run the whole circuit |
| `harmix/` | measurement code (tone amplitude, LO frequency and phase, LO tuning, decisions, settling, margins, the flow's slack and violations), the phasor model (`model.py`), the short runs that give it its parameters (`parameters.py`) and the trim search on its tables (`trim.py`) |
| `signoff/` | the sign-off configurations (`harmix.toml`, and `core.toml` for the drawn cell), the locked limits and the pending list |
| `crossings/` | the main configuration with the crossing corners added, for `make crossings` |
| `doc/` | datasheet with its plots and their generators (`plots.py`, `layout_plot.py`), design review table and notes on design failures |
| `tests/` | pytest of the measurement code and the model, with its inputs in `tests/cases/`, and the planted faults in `tests/faults/` |

Items not met yet or not built yet are listed in `signoff/pending`, each with its
reason; CI prints that list.
