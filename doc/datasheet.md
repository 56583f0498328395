<!-- ----------------------------------------------------------------------------
  datasheet.md    harmix front end datasheet
----------------------------------------------------------------------------- -->

# harmix: third-harmonic passive-mixer-first wake-up front end

## 1. Description

harmix receives the BLE advertising channels near 2.4 GHz with a ring LO at one
third of the RF. Three double-balanced passive NMOS quads are driven at LO phases
0, 120 and 240 degrees. A tone at LO harmonic n reaches path k's IF at phase
n·k·120 degrees, so the third harmonic adds in the three paths while the
fundamental, fifth and seventh cancel in the current sum. Each path has an
inverter transconductor; paths 2 and 3 carry a 5-bit gain trim of binary
segments (gain (84 + code)/100), which nulls the fundamental residual that
mismatch leaves. A TIA, a rectifier with integrate-and-dump and hold, and an
auto-zeroed StrongARM comparator give the better-or-worse decisions that the trim
search uses at start-up. The technique follows the third-harmonic front end of
"Ultra-Low Power Receivers for IoT Applications: A Review", Section IV.

The circuits are hand-written SPICE on the SKY130 kit, the sequencer is
SystemVerilog, and the measurements are Python. The quads and the Gm with
their trim segments are drawn as one cell, `mixgm`, in common centroid across
the three paths; every whole-circuit figure is simulated on its extraction.

## 2. Block diagram

```
 50 ohm port - balun (off-chip, Q 20) - rfp/rfn -+- R_T 2 x 200 ohm to vss
                                                 +- quad1 - Cac - gm1 (trim 10000) -+
 en, vctrl, c[3:0] - lo_vco - 0/120/240 deg -----+- quad2 - Cac - gm2 (t2[4:0]) ----+- tia - ifp/ifn
                                                 +- quad3 - Cac - gm3 (t3[4:0]) ----+        |
 seq (40 MHz): int, dump, hold_a, hold_b, az, cmp_clk ----------> rect (I&D, hold A/B) - comp - q
 bias: beta-multiplier reference -> core, tia, rect, comp
```

## 3. Pins

The top level, `circuits/harmix.spice`, has the pins below. Digital inputs are
0 V / vdd levels.

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| rfp, rfn | input | differential RF from the balun, DC 0 V (on-chip 2 x 200 ohm to vss) |
| en | input | ring enable; low holds the ring's first stage at a defined state |
| vctrl | input | LO fine tune, 0 to vdd, frequency rising with vctrl |
| c0 to c3 | input | LO coarse code, c0 the LSB, frequency rising with the code |
| t2_0 to t2_4, t3_0 to t3_4 | input | gain trims of paths 2 and 3, bit 0 the LSB; path 1 is fixed at 10000 |
| int, dump, hold_a, hold_b, az, cmp_clk | input | detector controls from the sequencer |
| q | output | comparator decision, high when the reading on A exceeds the one on B |
| ifp, ifn | output | differential IF at the TIA output |

## 4. Operation

### 4.1 Frequency plan

The LO runs at one third of the RF less the IF, low side. The three advertising
channels need the LO frequencies below; the benches use channel 37.

| channel | RF (MHz) | LO (MHz) | blocker at LO + 5 MHz (MHz) |
|---|---|---|---|
| 37 | 2402 | 799 | 804 |
| 38 | 2426 | 807 | 812 |
| 39 | 2480 | 825 | 830 |

A level in dBm is the available power of the 50 ohm source. Conversion gain is the
differential IF amplitude over the source's EMF/2. Rejection compares the IF
amplitude per differential pin amplitude of the wanted tone (3 f_LO + 5 MHz) and
of the blocker (f_LO + 5 MHz), both measured in the run, which takes the balun
out; the two tones enter at the same port power. Tones are placed from the LO
frequency measured in a short whole-circuit run, and the IF is measured at its
actual frequency over whole periods.

### 4.2 Reading sequence

The sequencer runs at 40 MHz. One reading takes 16 cycles (400 ns), in the order
below. A new reading always goes to the hold cap that does not hold the best
reading so far, so every reading is compared with the best one before it. The
rectifier's held level falls as the IF amplitude rises, so the new reading is the
better one when it is the higher.

| cycles | signal high | action |
|---|---|---|
| 0 to 3 | none | settling after a trim change |
| 4 to 11 | int | rectified IF integrated for 200 ns, one IF period |
| 12 | hold_a or hold_b | integrator sampled onto the cap not holding the best reading |
| 13 | az | comparator preamp stores its offset |
| 14 | cmp_clk | StrongARM decision, held in its SR latch |
| 15 | dump | integrator reset; the decision is registered at the end of the cycle |

The integrator is held dumped while the sequencer is in reset, so the first
reading starts from zero; the first reading is not compared. The start-up tone is
a CW tone at f_LO + 5 MHz, -22 dBm at the port.

## 5. Performance

All figures in this section are from the schematic: no block is drawn yet, so
none comes from an extracted layout, and the model is not built yet, so none
comes from it. The sign-off table of the same run is in `README.md`.

They are the figures of the clean-clone CI run of commit 0a7e639 (`signoff run
signoff/harmix.toml`, whole), schematic, one value a corner; a dash marks a
corner that the row does not name. `lo_range` met at both temperatures of
every corner. The carry step's spread (`gm_carry`) was 0.155 LSB sigma over
40 draws at tt, the comparator's offset (`comp_offset`) 1.36 mV sigma over 20
draws at tt (missed), and the core's settling (`core_startup`) at most
8.22 us, after a 15 us ramp at ss_cold.

| figure | unit | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| conversion gain, 50 ohm port to IF (`cg`) | dB | ≥ 20 | 23.1 | 23.9 | 21 |
| rejection of a blocker at f_LO + 5 MHz, mid trim (`fund_rej`) | dB | ≥ 35 | 74.3 | 81.3 | 80.8 |
| gain change at -32 dBm (`compression`) | dB | ≤ 1 | — | 0.23 | — |
| supply power, whole circuit (`power`) | mW | ≤ 4.5 | 2.87 | — | — |
| right decisions, 4-LSB steps (`function`) |  | ≥ 3 | 3 | 3 | 3 |
| right decisions, 1-LSB steps (`function_lsb`) |  | ≥ 3 | 3 | — | — |
| TIA loop phase margin (`tia_pm`) | deg | ≥ 45 | 108 | 115 | 107 |
| TIA common-mode loop phase margin (`tia_cm_pm`) | deg | ≥ 45 | 61.8 | 72.2 | 53.3 |
| settling after a supply ramp (`startup`) | us | ≤ 10 | 1.8 | 2.25 | 1.55 |
| Gm a side at 5 MHz (`gm_5mhz`) | mS | ≥ 2 | 2.25 | 2.42 | 2.09 |
| Gm common-mode loop phase margin (`gm_cm_pm`) | deg | ≥ 45 | 92.6 | 97.2 | 91.5 |
| TIA loss at 5 MHz, core as source (`tia_gain`) | dB | ≤ 2.5 | 4.12 (missed) | 4.31 (missed) | 4.44 (missed) |
| held change, 10 % at 7 mV (`detect_step`) | mV | ≥ 1.5 | 2.62 | 2.71 | 2.32 |
| droop of a held reading over 4 us (`detect_droop`) | mV | ≤ 0.3 | 0.126 | 0.0153 | 0.30005 (missed) |
| reading change after a 20 mV DC step (`detect_dc_step`) | mV | ≤ 1.5 | 0.319 | 4.75 (missed) | 2.37 (missed) |
| part of 798 to 826 MHz not reached, -40 and 85 C (`lo_range`) | MHz | 0 | 0 | 0 | 0 |

![LO frequency against coarse code](lo_range.png)

LO frequency at vctrl 0 and vdd for each coarse code, tt at -40 and 85 C
(`lo_range`, same run, schematic). Drawn by `doc/plots.py`.

![supply currents after a 1 us ramp](startup.png)

Block supply currents after a 1 us ramp at ss_cold, ring held off (`startup`,
same run, schematic); the TIA is the last to settle, 2.25 us after the ramp.
Drawn by `doc/plots.py`.

![IF and decisions under the start-up tone](top.png)

Differential IF through the four readings of the 4-LSB sequence at tt, with
the sequencer's outputs (`top`, same run, schematic): trims (24,16), (20,16),
(16,16), (16,20), decisions better, better, worse. valid and better rise
together at the first decision. Drawn by `doc/plots.py`.

## 6. Blocks

| block | file | what sets it | current at tt |
|---|---|---|---|
| LO | `circuits/lo_vco.spice` | three-stage current-starved differential ring with cross pairs; starving current in units of about 2.7 uA from a (vdd − Vgs)/R reference, two always on and 1, 2, 4 and 8 on the coarse code; vctrl adds up to about 2.7 units, about two code steps; en low holds the ring at rest | see `top.power_mw` (whole circuit) |
| mixer quad | `circuits/mixer_quad.spice` | NMOS switches W 5 um in two fingers, Ron about 90 ohm at full gate drive; W 10 um loaded the 400 ohm pins to about 30 ohm (`doc/notes/mixer-pin-loading.md`) | none |
| Gm | `circuits/gm_trim.spice` | inverter pair in weak inversion (gm/Id near 24 n, 17 p), shared header and footer, 84 units main plus binary trim segments of 1 to 16 units; gain (84 + code)/100; a unit is a 8u/2u header, 5u inverters (L 0.35 p, 0.26 n) and a 7.5u/1.5u footer, weights set by W in fingers of 7.5 um or wider for the headers and footers | about 1 uA a unit, 100 units a path |
| core | `circuits/core.spice` | the drawn cell `mixgm` (`circuits/mixgm.spice`: three quads and three Gm), Cac 4 pF with 1.3 Mohm gate bias, trip-point replica for vcm, pfet-input common-mode loop on a 2 × 3 pF integrator, power-up precharge of the Gm gates | bias 5 uA in |
| TIA | `circuits/tia.spice` | two-stage Miller amplifier, W 360 um input pair at 40 uA a side in weak inversion, Cc 0.66 pF, R_F 20 kohm and C_F 0.3 pF, CMFB pair W 60 with 9 kohm degeneration, start-up sinks | bias 5 uA in |
| rectifier | `circuits/rect.spice` | 0.6 pF and 130 kohm coupling (2 MHz corner), weak-inversion pair with commutator and mirror, integrator with dump, follower and two hold caps A and B with half-size dummies | bias 5 uA in |
| comparator | `circuits/comp.spice` | pfet preamp with its offset stored on az, input selector with a charge-returning mirror copy, second stage, StrongARM and SR latch | bias 5 uA in |
| bias | `circuits/bias.spice` | beta multiplier of a standard and a low-Vt nfet of equal size, low-Vt pfet mirror, kick start-up, four 5 uA outputs with L 2 um | four 5 uA outputs |
| sequencer | `logic/seq.sv` | 40 MHz, 16 cycles a reading, best-cap bookkeeping; run in ngspice through d_cosim and the kit's buffer cells | digital |

The reasons for each size stand in comments beside the devices; the design
failures met while sizing them are in `doc/notes/`.

### 6.1 Drawn core

`mixgm` is drawn by `layout/mixgm.tcl` from the kit's device generators
(`make layout` writes `build/layout/mixgm.gds`). The Gm devices stand in six
rows (p trim switches, headers, p inverters, n inverters, footers, n trim
switches) and the quads in a seventh, each device in its own guard ring, with
tap joining the rings of a row and a dummy at each end of every row. A column
of the rows is one segment of one path. The segments of 4 units and more are
built as halves, placed mirrored about the cell's centre in the order main,
16, 8, 4 and paths 1, 2, 3, so the three paths share one centroid; the 2-unit
and 1-unit segments sit at the centre. The quads' switches are halved and
mirrored the same way. Metal 1 tracks run across the channels between the
rows and metal 2 drops from each terminal to its track. Each LO pair and each
IF pair runs the full width of the cell between grounded tracks, and every LO
and IF drop crosses its whole group of six lines, so each line has the same
length, neighbours and crossings.

The cell is 225 um by 521 um (0.116 mm²) and has 350 transistors after
extraction, 14 of them dummies. `signoff/core.toml` holds it to zero DRC
errors (KLayout's deck and Magic's full rules), an LVS match and a
capacitance-only extraction, with one row on the cell alone: the six LO lines
within 2 fF of each other.

![drawn core](layout.png)

The drawn core, metal 1 and 2 with the devices below them, from
`build/layout/mixgm.gds`. Drawn by `doc/layout_plot.py`.

## 7. Verification

Each bench lies under `benches/` and is registered in `signoff/harmix.toml`;
`make BENCH` runs it at one corner (`CORNER=tt` by default).

| bench | kind | what it shows |
|---|---|---|
| `chain` | command | LO tuned to 799 MHz by code search and false position on vctrl, the LO measured in the whole circuit, then conversion gain and fundamental rejection from two tone runs |
| `compress` | command | gain at -32 dBm against the small-signal gain, ss_cold |
| `top`, `top_lsb` | command | whole circuit with the sequencer in d_cosim: four readings on trim steps under the start-up tone, three decisions, supply power |
| `startup` | deck + post | block currents and the ring after 1 us and 50 us supply ramps |
| `lo_range` | deck + post | frequency of every coarse code at vctrl 0 and vdd, at -40 and 85 C |
| `tia_stb` | deck | differential and common-mode loop margins with the core as the source; transimpedance loss at 5 MHz |
| `core_startup` | deck | core and common-mode currents after ramps of 1 to 20 us |
| `gm` | deck | Gm transconductance at 5 MHz, its common-mode loop's margin, the carry step under mismatch |
| `comp_offset` | deck | comparator offset after auto-zero, under mismatch |
| `detect` | deck | rectifier and hold: step resolution, droop, A/B mismatch, DC-step rejection |

Each whole-circuit run prints the Vds − Vdsat margin of every current source at
its operating point (`harmix/margins.py`).

### 7.1 CPU time

Command benches print their CPU time (`cpu_min`, the ngspice child processes)
and the rate of their longest whole-circuit run (`rate_ns_per_cpu_min`); for
decks the table gives the wall time from each run folder's first to last file,
one ngspice thread a run on a loaded 8-core machine, close to its CPU time. All
from the clean-clone CI run of commit 0a7e639.

| bench | runs | plan (CPU-min) | measured (min) | rate (simulated ns per CPU-min) |
|---|---|---|---|---|
| chain | 3 corners, 10 to 12 simulations each | 36 | 87.6 CPU (27.7 to 30.4 a corner) | 59 to 66 |
| compress | ss_cold | 12 | 26.6 CPU | 67 |
| top | 3 corners | 30 | 112.3 CPU (36.1 to 39.4 a corner) | 56 to 60 |
| top_lsb | tt | 10 | 36.1 CPU | 61 |
| lo_range | 3 corners × 2 temperatures | 12 | 58.6 wall | |
| startup | 3 corners | 6 | 65.8 wall | |
| detect | 3 corners | | 20.2 wall | |
| comp_offset | 20 draws at tt | | 20.7 wall | |
| tia_stb, gm, core_startup | 3, 43 and 15 runs | 3 | 8.3 wall | |
| total | | 109 of the plan's 240 for these benches | about 436 | |

The plan assumed about 5 CPU-min per simulated microsecond of the whole chain
(200 ns per CPU-min); the measured rate is 56 to 67 ns per CPU-min, about 3.3
times slower, with KLU, a 20 ps largest step and only the measured nodes saved
(DR-8). The whole CI took 3554 s (59 min) wall against an aim of 30 min, and a second
clean-clone run, of commit 2d62cd3 on a machine with nothing else running,
gave the same figures in 2682 s (45 min); the
three top runs and the three chain runs, 36 to 40 and 28 to 31 min each, set
it. Shorter settling before the tone windows and fewer LO tuning runs are the
next steps; this stands in `signoff/pending` as `ci_time`.

## 8. Open items

`signoff/pending` lists every figure not met and every part not built yet,
with its reason and best figure; CI prints it. In short, at this release:

- not built yet: the phasor model (`model_cg`, `trim`, the stretch row
  `h5_rej`), the calibration logic with its start input, bench, reset test and
  OpenROAD flow, the drawn core, the noise bench (stretch row `nf`) and the
  four planted faults;
- missed, not yet attempted: the TIA's transimpedance loss at 5 MHz with the
  core as its source (`tia_gain`), the comparator's offset under mismatch
  (`comp_offset`), the droop of a held reading at ff_hot (`detect_droop`) and
  the rectifier's response to a DC step at ss_cold and ff_hot
  (`detect_dc_step`);
- at risk: the ring's phase spread of 2 to 4 degrees (sigma), seen in the
  ring's own runs, against the trim row (`doc/design_review.rst`, R-4).
