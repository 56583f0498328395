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
SystemVerilog, and the measurements are Python.

## 2. Block diagram

```
 50 ohm port - balun (off-chip, Q 20) - rfp/rfn -+- R_T 2 x 200 ohm to vss
                                                 +- quad1 - Cac - gm1 (trim 10000) -+
 en, vctrl, c[3:0] - lo_vco - 0/120/240 deg -----+- quad2 - Cac - gm2 (t2[4:0]) ----+- tia - ifp/ifn
                                                 +- quad3 - Cac - gm3 (t3[4:0]) ----+        |
 seq (40 MHz): int, dump, hold_a, hold_b, az, cmp_clk ----------> rect (I&D, hold A/B) - comp - q
 bias: beta-multiplier reference -> core, tia, rect, comp
```
