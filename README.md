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

RESULTS_TABLE

## Set-up

The main job, the whole chain at the typical corner (LO tuned to channel 37,
conversion gain and fundamental rejection):

    make chain

The tests, as CI runs them (pytest of the measurement code, then `signoff run`
whole on each configuration in `signoff/`):

    make check

Both need `signoff`, the sign-off command installed on this machine
(`signoff help`); only its verdict SIGNOFF PASS counts as signed off. They also
need ngspice 45 with XSPICE and KLU, Icarus Verilog, the SKY130 kit under
`$PDK_ROOT`, and Python 3 with numpy and scipy (`pip install -e ".[test]"`).
`make CORNER=ss_cold chain` and the other bench names (`make top`, `make
lo_range`, ...) run one bench at one corner.

## Contents

The table below lists where each part lies.

| path | contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block, and `harmix.spice`, which wires them with estimated wire loads |
| `logic/` | the reading sequencer (`seq.sv`) and its one-vector wrapper for ngspice's d_cosim |
| `benches/` | ngspice decks and the command benches that tune the LO and run the whole circuit |
| `harmix/` | measurement code: tone amplitude, LO frequency, LO tuning, decisions, settling, margins |
| `signoff/` | the sign-off configuration, its locked limits and the pending list |
| `doc/` | datasheet, design review table and notes on design failures |
| `tests/` | pytest of the measurement code, with its inputs in `tests/cases/` |

Items not met yet or not built yet are listed in `signoff/pending`, each with its
reason; CI prints that list.
