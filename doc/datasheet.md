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
segments, about 0.97 % of the path's gain a code (code 0 and code 31 at
-15.6 % and +14.5 % against code 16 at tt; `gm`, clean-clone CI run of
ef4d08d, extracted), which nulls the fundamental residual that mismatch
leaves. A TIA, a rectifier with integrate-and-dump and hold, and an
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
frequency measured, once the ring has settled, in the tone runs' own deck
without a tone; a tone run whose own LO puts its IF more than 1 % from 5 MHz
is placed again from that LO. The IF is measured at its actual frequency over
whole periods.

### 4.2 Reading sequence

The sequencer runs at 40 MHz. One reading takes 24 cycles (600 ns), in the order
below. A new reading always goes to the hold cap that does not hold the best
reading so far, and is compared with the best one before it. The rectifier's
held level falls as the IF amplitude rises, so the new reading is the better
one when it is the higher.

| cycles | signal high | action |
|---|---|---|
| 0 to 5 | none | settling after a trim change (150 ns) |
| 6 to 19 | int | gate armed; the rectified IF is integrated over one IF period |
| 20 | hold_a or hold_b | integrator sampled onto the cap not holding the best reading (both caps in the first reading) |
| 21 | az | comparator preamp stores its offset (not in a reference reading) |
| 22 | cmp_clk | StrongARM decision, held in its SR latch (not in a reference reading) |
| 23 | dump | integrator reset; the decision is registered at the end of the cycle |

The integration window is taken from the IF itself, because the IF moves one
for one with the LO's error. While int is high the rectifier opens its gate
at the first sign change of the IF and closes it one IF period later, at the
next sign change of the same polarity. The 14 cycles of int hold half a
period of wait and a whole period down to an IF of 4.7 MHz.

While the sequencer is in reset, dump and both holds are high, so the
integrator is empty and both caps follow its idle level. The first reading
goes on both caps and is not compared. A cap left at its power-up level would
move the other one by up to 5 mV through the comparator's input stage when it
is first written (`doc/notes/search-first-decisions.md`).

A reading taken while the sequencer's `reference` input is high is a
reference: it is held as the best with no auto-zero and no compare. The trim
search asks for one before every trial, so each trial is compared with a
reading of the best code taken just before it (section 6.2). The start-up
tone is a CW tone at f_LO + 5 MHz, -22 dBm at the port.

### 4.3 Phasor model

The model (`harmix/model.py`) carries a tone through the three quads as a
linear periodically time-varying network in the differential half circuit.
A quad is its two switch conductances: gA(t), on with the positive drive
(rfp to ifp, rfn to ifn), and gB(t), on with the negative one. With u half
the pin voltage and w_k half the IF-side voltage of path k, quad k passes

    i_IF,k = s_k(t) u - sigma_k(t) w_k        s = gA - gB
    i_RF,k = sigma_k(t) u - s_k(t) w_k        sigma = gA + gB

into its IF side and out of the pins. Each g(t) is the switch's channel
conductance at the instant's drive voltage, from one period of the ring's six
drives, so the drives' edges and duty count. Over the sidebands
f_IF + m f_LO (m = -12 to 12) the products become Toeplitz blocks of the
Fourier coefficients of s_k and sigma_k. With the pin network's admittance
(balun, pads, termination and the open quads) and the IF sides' 3 x 3
admittance (Cac, the Gm gates, and their coupling through the Gm's Miller
capacitance and the TIA's virtual ground), they form one nodal system, which
the source drives at the tone's sideband. The output is

    V_IF = sum_k t_k(code_k) 2 w_k(f_IF)

with t_k the transfer from path k's IF side to the TIA output at that path's
code. A tone at n f_LO + f_IF reaches path k as exp(-j n theta_k), so
harmonics 1 and 7 meet the paths in one order and harmonic 5 in the other,
and all three cancel when the paths are equal, while the third adds.

The parameters come from short runs at the same corner, which the model's
benches make themselves (`harmix/parameters.py`), as listed below.

| parameter | run |
|---|---|
| the six quad drives over one LO period | ring transient with the core's gate load (`lo_load`), 95 ns |
| switch conductance against gate voltage | DC sweep of one quad switch, 1 mV across |
| pin admittance, source transfer, IF sides' admittance and transfers | AC of the core with its IF sides brought out, quads open, TIA, rectifier and comparator as load, at the 25 sideband frequencies |
| transfer and TIA output DC at each code of paths 2 and 3 | AC at the IF for each code (`model_codes`: all 32; `model_trim`: code 0 and each segment alone, which add) |
| IF chain noise | `.noise` of the same deck, each IF side held by the source impedance that the model finds for it |
| comparator offset | `benches/comp_offset.sp` as it stands, on the draw |

The DSB noise figure is an estimate. A switch of conductance g(t) makes white
noise whose sideband correlation is 4kT G(m-l). The source, the pin network's
loss and the switches reach the output through the sideband system, and the
IF chain's own noise comes from `.noise`. The 50 ohm source at 290 K at the
wanted tone and its image is the reference.

`model_trim` runs one mismatch draw a sample. Its table holds the residual
|sum of the path phasors| at the blocker, f_LO + 5 MHz, at every code pair,
in units of path 1's amplitude, with the draw's comparator offset and each
code's DC at the TIA output. `cal_top` runs in Icarus on the table
(`logic/cal_tb.sv` with `+only_draws`). Each reading is the table's amplitude,
plus the share of the DC change since the reading before, plus a normal draw
of one reading's noise. At each compare the held reading moves by what
`detect_start` measures at the corner (at the first compare after reset and
at each later one). The noise is the model's output noise at the TIA output
at the IF (the switches and pins through the sideband system, the IF chain
from `.noise`) through one IF period's full-wave integration,
(pi/2) sqrt(S/2T) of IF amplitude. The comparator offset, the DC share and
the moves are referred to the IF through `detect`'s figures at the corner,
typed in (see `model_trim_detector` in section 8). The DC step's sign follows
the IF's phase at the window, so the search runs with each sign and ten fixed
noise seeds each, and the worst of the twenty results is the row. The
rejection at the codes found is `rej_after_db`.

## 5. Performance

The table below gives the figures of the clean-clone CI run of commit ef4d08d
(`.ci/run`, empty HOME; SIGNOFF OPEN with only the rows of `signoff/pending`
open). "extracted" marks a bench that simulates the drawn cell `mixgm` from
its extraction, with the other blocks from their schematics; "schematic" marks
a bench whose blocks are all schematics; "model" marks a figure of the phasor
model, whose parameters come from runs on the extracted core. Mismatch rows
are the sigma of 40 fixed-seed draws, or the worst of them where so named;
every row is at its corner: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C,
high res and cap) and ff_hot (ff, 1.98 V, 85 C, low res and cap).

| figure | unit | limit | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|---|
| conversion gain, 50 ohm port to IF (`cg`) | dB | ≥ 20 | 25.23 | 26.42 | 23.46 | `chain`, extracted |
| rejection of a blocker at f_LO + 5 MHz, mid trim (`fund_rej`) | dB | ≥ 35 | 63.9 | 60.4 | 66.5 | `chain`, extracted |
| IF of the wanted tone in `chain` (`chain_if`) | MHz | 4.9 to 5.1 | 5.02 | 5.00 | 5.00 | `chain`, extracted |
| gain change at -32 dBm (`compression`) | dB | ≤ 1 | — | 0.004 | — | `compress`, extracted |
| supply power, whole circuit (`power`) | mW | ≤ 4.5 | 3.98 | (3.13) | (5.41) | `top`, extracted |
| right decisions, 4-LSB steps (`function`) | | ≥ 3 | 3 | 3 | 3 | `top`, extracted |
| right decisions, 1-LSB steps (`function_lsb`) | | ≥ 3 | 3 | — | — | `top_lsb`, extracted |
| TIA loop phase margin (`tia_pm`) | deg | ≥ 45 | 86.1 | 89.6 | 90.6 | `tia_stb`, extracted core as source |
| TIA common-mode loop phase margin (`tia_cm_pm`) | deg | ≥ 45 | 75.0 | 88.2 | 67.2 | `tia_stb`, extracted |
| TIA loss at 5 MHz, core as source (`tia_gain`) | dB | ≤ 2.5 | 0.86 | 0.96 | 1.00 | `tia_stb`, extracted |
| settling after a supply ramp (`startup`) | us | ≤ 10 | 4.84 | 6.14 | 3.85 | `startup`, extracted |
| core settling after ramps of 1 to 20 us (`core_startup`) | us | ≤ 10 | 4.22 | 7.42 | 4.06 | `core_startup`, extracted |
| LO range uncovered, -40 and 85 C (`lo_range`) | MHz | 0 | 0 | 0 | 0 | `lo_range`, schematic |
| LO phase spacing at the quads, sigma of 40 (`lo_phase`) | deg | ≤ 2 | 1.20 | 1.18 | 1.52 | `lo_phase`, schematic |
| Gm a side at 5 MHz (`gm_5mhz`) | mS | ≥ 2 | 2.28 | 2.49 | 2.10 | `gm`, extracted |
| Gm common-mode loop phase margin (`gm_cm_pm`), with an ideal stand-in (20 kohm, 0.5 pF) for the TIA's inputs, not the TIA attached | deg | ≥ 45 | 58.8 | 69.7 | 53.1 | `gm`, extracted |
| mid-code carry step, nominal (`gm_carry_nominal`) | LSB | 0.75 to 1.25 | 1.11 | 1.22 | 1.02 | `gm`, extracted |
| carry step spread, sigma of 40 at tt (`gm_carry`) | LSB | ≤ 0.25 | 0.127 | | | `gm`, extracted |
| comparator offset after auto-zero, sigma of 40 at tt (`comp_offset`) | mV | ≤ 0.3 | 0.099 | | | `comp_offset`, schematic |
| held-reading change, 10 % at 7 mV (`detect_step`) | mV | ≥ 1.5 | 2.19 | 2.48 | 1.77 | `detect`, schematic |
| held-reading change, 10 % at 30 mV (`detect_step_large`) | mV | ≥ 1.5 | 14.2 | 13.6 | 18.9 | `detect`, schematic |
| right decisions on known amplitudes (`detect_decisions`) | | ≥ 6 | 6 | 6 | 6 | `detect`, schematic |
| droop of a held reading over 4 us (`detect_droop`) | mV | ≤ 0.3 | 0.028 | 0.021 | 0.090 | `detect`, schematic |
| hold caps A against B (`detect_ab`) | mV | ≤ 0.3 | 0.042 | 0.171 | 0.051 | `detect`, schematic |
| reading change after a 20 mV DC step (`detect_dc_step`) | mV | ≤ 1.5 | 0.52 | 0.80 | 0.06 | `detect`, schematic |
| decisions on 5 % steps at 4.7 and 5.3 MHz, 8 phases (`detect_if`) | | 67 | 67 | 67 | 67 | `detect_if`, schematic |
| decisions from power-up in the search's order, four 5 % trials at 7 mV against one reference, both orders (`detect_start`) | | 8 | 8 | 8 | 8 | `detect_start`, schematic |
| DC step at the TIA output, 1 LSB and the carry, worst of 40 (`code_dc_step`) | mV | ≤ 20 | 31.4 (missed) | 34.3 (missed) | 27.1 (missed) | `code_step`, schematic |
| IF phasor error 150 ns after a code change, worst of 40 (`code_settle`) | | ≤ 0.1 | 0.052 | 0.040 | 0.219 (missed) | `code_step`, schematic |
| LO lines of the drawn cell, largest difference (`lo_lines`) | fF | ≤ 2 | 0.49 | 0.49 | 0.49 | `lines` (`signoff/core.toml`), extracted |
| trim logic testbench, failed checks (`logic_bench`) | | 0 | 0 | | | `logic`, RTL in Icarus |
| unknown outputs after reset (`logic_reset`) | | 0 | 0 | | | `logic`, RTL in Icarus |
| DSB noise figure, estimate from .noise (`nf`, stretch) | dB | ≤ 18 | 19.3 (missed) | 17.2 | 21.4 (missed) | `noise`, extracted |
| model conversion gain against the chain's (`model_cg`) | dB | ≤ 1 | 0.04 | 0.02 | 0.04 | `model_cg`, model against extracted |
| rejection after trim, worst of 40 draws, each searched with 20 noisy tables (`trim`) | dB | ≥ 30 | 41.0 | 39.2 | 39.9 | `model_trim`, model |
| rejection at mid code, worst of 40 draws (printed beside) | dB | | 26.6 | 25.3 | 25.6 | `model_trim`, model |
| 5th-harmonic rejection after trim, worst of 40 (`h5_rej`, stretch) | dB | ≥ 25 | 25.6 | 26.3 | 22.9 (missed) | `model_trim`, model |
| largest code-step departure from 1 LSB, paths 2 and 3 (`model_dnl`) | LSB | ≤ 0.5 | 0.10 | 0.21 | 0.05 | `model_codes`, model |
| DSB noise figure, model estimate (printed) | dB | | 28.3 | 26.5 | 30.0 | `model_cg`, model |

Blank cells are corners at which the row is not run: `gm_carry` and
`comp_offset` are drawn at tt, `compression` and `function_lsb` are stated at
one corner, the logic's rows simulate RTL, which no corner bears on, and power
is bounded at tt alone (the figures in brackets are printed, not bounded).
`core_startup` gives its worst over the corners and ramps. The tones are
placed from the LO read once the ring has settled, in the tone runs' own deck
without a tone, so the wanted tone's IF lands within 1 % of 5 MHz
(`chain_if`; `doc/notes/chain-if-placement.md`). The
noise figure is an estimate from `.noise` with the LO held in one state,
referred to the source through the measured pin divider and an ideal LO's
third-harmonic conversion (2/pi of the static gain), which is about 2.6 dB
above the chain's measured conversion, so the estimate reads low by up to that
much; the gate-bias poly resistors make 4 % of the output noise. The static
divider also overstates the signal at the pins: at 2.4 GHz, with the quads
switching, the chain's pins carry about 0.17 of the voltage behind the balun
(0.97 mV for 5.66 mV at tt) against 0.50 at 5 MHz, so the printed estimate
reads about 9 dB low; the referral stands in `signoff/pending` as
`nf_referral`. The model's estimate (section 4.3), which takes the source's
noise through the switching quads, reads 28.3, 26.5 and 30.0 dB at tt, ss_cold
and ff_hot. The IF chain's own noise (Gm, gate bias, TIA) makes 82 to 87 % of
its output noise and the switches 12 to 17 %; each IF side sees 385 to 407
ohm from the quads and pins.

### 5.1 Trim over mismatch

`model_trim` draws 40 fixed-seed mismatch samples at each corner; each is one
draw of the whole front end's devices, and the model runs the search on it,
once on the plain table and twenty times with each reading's noise, the DC
steps and the held reference's moves (section 4.3). A draw's figure after the
search is the worst of its twenty. The table gives the worst and the median
of the 40, and the spreads that the draws held, from the clean-clone CI run of
ef4d08d (model, with its parameters from runs on the extracted core).

| figure | unit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| rejection at mid code, worst / median | dB | 26.6 / 35.0 | 25.3 / 34.4 | 25.6 / 33.5 |
| rejection after the search, worst of 20 noisy searches a draw, worst / median (`trim`, at least 30) | dB | 41.0 / 46.8 | 39.2 / 48.0 | 39.9 / 46.3 |
| rejection after the search on the plain table, worst / median | dB | 43.8 / 48.6 | 39.2 / 49.9 | 42.6 / 49.2 |
| rejection at the table's best code, worst | dB | 46.3 | 45.2 | 46.3 |
| draws ending 0 / 1 LSB from the best code, in their worst noisy search | | 18 / 22 | 22 / 18 | 15 / 25 |
| one reading's noise, IF amplitude | mV | 0.70 to 0.79 | 0.65 to 0.74 | 0.70 to 0.79 |
| 5th-harmonic rejection after trim, worst (`h5_rej`, stretch, at least 25) | dB | 25.6 | 26.3 | 22.9 (missed) |
| phase spacing at the quads, 2-1 / 3-2 / 1-3, sigma | deg | 1.19 / 1.07 / 0.96 | 1.17 / 1.07 / 0.99 | 1.52 / 1.30 / 1.12 |
| gain of paths 2 and 3 against path 1, sigma | % | 0.32 / 0.34 | 0.39 / 0.41 | 0.28 / 0.30 |
| comparator offset, sigma | mV | 0.098 | 0.088 | 0.28 |
| largest DC step at the TIA output between neighbouring codes | mV | 9.5 to 41.0 | 10.8 to 45.4 | 7.7 to 36.3 |

No draw ends more than one LSB from its table's best code on either path, in
any of its searches. The worst draws are those where coordinate descent on
axes 120 degrees apart stops one LSB short on both paths, as the plan
expects. With the DC steps taken at the worst-case bounds instead of
`detect`'s figures, one ff_hot draw ended 6 LSB away at 26.6 dB
(`doc/notes/model-trim-detector.md`). The 5th-harmonic row is missed at
ff_hot by the draw with the largest phase errors (draw 23), because trimming
the fundamental moves the fifth's residual by the phase errors that it nulls.
The phase spacings match `lo_phase`'s own 40 draws (1.19, 1.06 and 0.95 deg
at tt in the CI run of bbca89e) within 0.01 deg, and the comparator offset at
tt matches `comp_offset` (0.099 mV).

![rejection before and after trim, 40 draws a corner](trim.png)

Fundamental rejection at mid code and after the search (the worst of each
draw's twenty noisy searches) for the 40 draws at each corner, with the 30 dB
row dashed (`model_trim`, clean-clone CI run of ef4d08d, model). Drawn by
`doc/plots.py` from the run's `model_trim` folder.

### 5.2 First cut

The first cut's figures, from the schematic in the clean-clone CI run of commit
0a7e639, are kept below for comparison.

| figure | unit | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| conversion gain, 50 ohm port to IF (`cg`) | dB | ≥ 20 | 23.1 | 23.9 | 21 |
| rejection of a blocker at f_LO + 5 MHz, mid trim (`fund_rej`) | dB | ≥ 35 | 74.3 | 81.3 | 80.8 |
| gain change at -32 dBm (`compression`) | dB | ≤ 1 | — | 0.23 | — |
| supply power, whole circuit (`power`) | mW | ≤ 4.5 | 2.87 | — | — |
| TIA loss at 5 MHz, core as source (`tia_gain`) | dB | ≤ 2.5 | 4.12 (missed) | 4.31 (missed) | 4.44 (missed) |

![LO frequency against coarse code](lo_range.png)

LO frequency at vctrl 0 and vdd for each coarse code, tt at -40 and 85 C
(`lo_range`, first cut, clean-clone CI run of 0a7e639, schematic); the ring
of this release runs faster per code at twice the current. Drawn by
`doc/plots.py`, which needs a `lo_range` run with `--at sweep=1`.

![supply currents after a 1 us ramp](startup.png)

Block supply currents after a 1 us ramp at ss_cold, ring held off (`startup`,
first cut, clean-clone CI run of 0a7e639, schematic); the TIA is the last to settle, 2.25 us after the ramp.
Drawn by `doc/plots.py`.

![IF and decisions under the start-up tone](top.png)

Differential IF through the four readings of the 4-LSB sequence at tt, with
the sequencer's outputs (`top`, first cut, clean-clone CI run of 0a7e639,
schematic): trims (24,16), (20,16),
(16,16), (16,20), decisions better, better, worse. valid and better rise
together at the first decision. Drawn by `doc/plots.py`.

### 5.3 Start-up search on transistors

`make calibrate` runs the whole start-up search on transistors, outside CI:
`cal_top` in Icarus through d_cosim drives the trim pins and the detector of
the whole circuit (drawn cell from its extraction, the other blocks from
their schematics) through 100 ohm, under the start-up tone at -22 dBm from
enable, with the 10 us wait, one mismatch draw a run. The best code of each
draw comes from blocker tone runs of the same draw at (16, 16), (17, 16) and
(16, 17), whose phasors a plane fits, confirmed by a tone run at the code it
predicts. The table below gives the runs of commit 09302e5; `model_trim` with
nominal devices finds (16, 16) at both corners.

| draw | readings | codes found | best code | rejection before / after / at best (dB) | LSB from best |
|---|---|---|---|---|---|
| tt 1 | 4 | (16, 16) | (17, 16) | 38.7 / 38.7 / 56.2 | 1 |
| tt 2 | | not ended | | | |
| ss_cold 1 | 4 | (16, 16) | (17, 16) | 45.1 / 45.1 / 46.4 | 1 |
| ss_cold 2 | 16 | (20, 19) | (20, 17) | 29.8 / 36.9 / not ended | 2 (missed) |

These runs used the search as it stood at 09302e5, before the fix below,
and have not been repeated with the present logic. The draws at mid code
stopped 1 LSB from the best code, but tt 1 lost 17.5 dB by it. In both, the
comparator's q stayed high through every compare, so each trial read not
better, although the IF residual at the TIA output fell from 4.0 to 2.3 mV at
(17, 16) in the tt run. ss_cold 2 walked the right way from 29.8 dB and ended
2 LSB from its best code on path 3, a miss, with decisions near the null that
disagreed with each other (path 3 read (20, 19) not better than (20, 18), and
four compares later better, with residuals of 9.2 against 3.3 mV).

`detect_start` (section 7) found the cause of the stuck draws. The first trial's
write of cap B from its power-up level moved the held reference on A by 3.0 mV
at tt and 5.2 mV at ff_hot, more than a 5 % step at 7 mV moves a reading, and
every trial of the first round was compared with that one reading, whose own
noise (0.65 to 0.79 mV rms of IF amplitude) was common to all of them. The
sequencer now holds both caps at the idle level in reset and writes the first
reading to both, and the search reads the best code again before every trial
and decides each trial by votes (section 6.2,
`doc/notes/search-first-decisions.md`). Whether that also mends ss_cold 2's
disagreeing decisions is not known until the draws are run again
(`calibrate_stuck_decision` and `calibrate_near_null` in `signoff/pending`).

## 6. Blocks

| block | file | what sets it | current at tt |
|---|---|---|---|
| LO | `circuits/lo_vco.spice` | three-stage current-starved differential ring with cross pairs; starving current in units of about 2.7 uA from a (vdd − Vgs)/R reference, two always on and 1, 2, 4 and 8 on the coarse code; vctrl adds up to about 2.7 units, about two code steps; en low holds the ring at rest | see `top.power_mw` (whole circuit) |
| mixer quad | `circuits/mixer_quad.spice` | NMOS switches W 5 um in two fingers, Ron about 90 ohm at full gate drive; W 10 um loaded the 400 ohm pins to about 30 ohm (`doc/notes/mixer-pin-loading.md`) | none |
| Gm | `circuits/gm_trim.spice` | inverter pair in weak inversion (gm/Id near 24 n, 17 p), shared header and footer, 84 units main plus binary trim segments of 1 to 16 units; a step of 0.96 to 0.98 % of code 16's gain a code, code 0 at 0.843 to 0.846 and code 31 at 1.142 to 1.146 of it over tt, ss_cold and ff_hot (`gm_code0_ratio`, `gm_code31_ratio`, clean-clone CI run of ef4d08d, extracted); a unit is a 8u/2u header, 5u inverters (L 0.35 p, 0.26 n) and a 7.5u/1.5u footer, weights set by W in fingers of 7.5 um or wider for the headers and footers | about 1 uA a unit, 100 units a path |
| core | `circuits/core.spice` | the drawn cell `mixgm` (`circuits/mixgm.spice`: three quads and three Gm), Cac 4 pF with 1.3 Mohm gate bias, trip-point replica for vcm, pfet-input common-mode loop on a 2 × 3 pF integrator, 20 pF on vbn and 10 pF on vbp against the segments' switching kick, power-up precharge of the Gm gates | bias 5 uA in |
| TIA | `circuits/tia.spice` | two-stage Miller amplifier, W 360 um input pair at 40 uA a side in weak inversion, Cc 0.52 pF, R_F 20 kohm and C_F 0.3 pF, CMFB pair W 60 with 9 kohm degeneration, start-up sinks | bias 5 uA in |
| rectifier | `circuits/rect.spice` | 0.6 pF and 67 kohm coupling (4 MHz corner), weak-inversion pair with commutator and mirror, a gate of one IF period from the limited sign (latch, XOR and two flip-flops), integrator with dump, follower and two hold caps A and B with half-size dummies | bias 5 uA in |
| comparator | `circuits/comp.spice` | pfet preamp with its offset stored on az, input selector with a charge-returning mirror copy, second stage, StrongARM and SR latch | bias 5 uA in |
| bias | `circuits/bias.spice` | beta multiplier of a standard and a low-Vt nfet of equal size, low-Vt pfet mirror, kick start-up, four 5 uA outputs with L 2 um | four 5 uA outputs |
| sequencer | `logic/seq.sv` | 40 MHz, 24 cycles a reading, best-cap bookkeeping, reference readings held with no compare, both holds high in reset and in the first reading; run in ngspice through d_cosim and the kit's buffer cells | digital |
| trim search | `logic/cal.sv`, `logic/cal_top.sv` | coordinate descent on trims 2 and 3 from mid code, driving the sequencer; a reference reading of the best code before every trial reading, two agreeing votes of up to three a trial; routed on sky130hd (section 6.2) | digital |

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

### 6.2 Trim logic

`cal_top` joins the trim search (`logic/cal.sv`) and the reading sequencer
(`logic/seq.sv`) behind a two-stage reset synchroniser. Its ports are listed
below.

| port | direction | function |
|---|---|---|
| clk | input | 40 MHz |
| rst_n | input | asynchronous reset, active low; released on the clock |
| start | input | asserted by the user once the start-up tone is present; an early start is kept |
| q | input | comparator decision |
| trim2[4:0], trim3[4:0] | output | gain trims of paths 2 and 3, mid code 16 out of reset |
| int, dump, hold_a, hold_b, az, cmp_clk | output | detector controls (section 4.2) |
| done | output | high once the search has ended, codes held |

The search waits 400 cycles (10 us) after reset release, then for start, and
only then releases the sequencer, so that its first reading, which it holds
as the best, is taken with the tone present. The first reading is of the mid
codes. Path 2 then steps up by one code while each trial is better; if its
first step up is not better, the path returns to its best code and steps
down while better. A trial that is not better always returns to the best
code. Path 3 follows in the same way, and a round of both paths repeats until
a round changes nothing or eight rounds have passed, when done rises. A step
that would leave 0 to 31 is not tried. New codes are applied on the last edge
of a reading, with the sequencer's decision, so every reading settles six
cycles.

One reading's noise, 0.65 to 0.79 mV rms of IF amplitude (model), is a
sizeable part of the 1.7 to 4.2 mV by which a 1-LSB step moves the residual.
Each trial is therefore decided by votes. A vote is a reference reading of the
best code followed by a reading of the trial, compared with it. Two agreeing
votes of at most three decide, so a trial takes four to six readings. The
first trial too follows a reference reading, because the first reading
starts both caps from their idle level and holds 0.59, 0.92 and 0.08 mV above
the reference reading of the same 7 mV after it at tt, ss_cold and ff_hot
(`detect_start`, `first_reading_offset_mv`). The model's searches take about
60 readings (100 in nine of ten).

The stock OpenROAD flow (`flow/run.sh`, sky130hd, 40 MHz, the slow
ss_n40C_1v60 and fast ff_n40C_1v95 Liberty corners, 5 % derate) routes it as
given in the table below; the figures come from the `flow` bench in the
clean-clone CI run named in section 5.

| figure | limit | value |
|---|---|---|
| worst setup slack, slow and fast (`flow_setup`) | ≥ 0 ns | 14.72 ns |
| worst hold slack, slow and fast (`flow_hold`) | ≥ 0 ns | 0.122 ns |
| routing DRC and antenna violations (`flow_drc`) | 0 | 0 |
| standard cells, tap cells not counted | | 353 |

## 7. Verification

Each bench lies under `benches/` and is registered in `signoff/harmix.toml`;
`make BENCH` runs it at one corner (`CORNER=tt` by default).

| bench | kind | what it shows |
|---|---|---|
| `chain` | command | LO tuned to 799 MHz by code search and false position on vctrl, the LO measured in the whole circuit, then conversion gain and fundamental rejection from two tone runs |
| `compress` | command | gain at -32 dBm against the small-signal gain, ss_cold |
| `top`, `top_lsb` | command | whole circuit with the sequencer in d_cosim: four readings on trim steps under the start-up tone, three decisions, supply power |
| `startup` | command | the ring alone with its load after a 1 us ramp, then the block currents after 1 us and 50 us ramps with the ring held off |
| `lo_range` | deck + post | frequency of the coarse codes that cover 798 to 826 MHz, and their neighbours while an edge of the band is open, at vctrl 0 and vdd, at -40 and 85 C |
| `lo_phase` | deck + post | spacing of the LO phases at the quads' gates, from the fundamental of each differential drive, 40 draws |
| `noise` | deck | DSB noise figure estimate from `.noise` with the LO held in one state |
| `lines` (`signoff/core.toml`) | deck | capacitance of the drawn cell's six LO and six IF lines at 800 MHz |
| `tia_stb` | deck | differential and common-mode loop margins with the core as the source; transimpedance loss at 5 MHz |
| `core_startup` | deck | core and common-mode currents after ramps of 1 to 20 us |
| `gm` | deck | Gm transconductance at 5 MHz, its common-mode loop's margin, the carry step under mismatch |
| `comp_offset` | deck | comparator offset after auto-zero, under mismatch |
| `detect` | deck | rectifier and hold: step resolution, droop, A/B mismatch, DC-step rejection |
| `detect_if` | deck | rectifier and comparator from an ideal IF: 67 decisions on 5 % steps at 7 and 30 mV, both orders, at 4.7 and 5.3 MHz, readings starting at 8 phases, counted from the second compare |
| `detect_start` | deck | TIA, rectifier and comparator in two copies from the operating point in seq's order: the idle level in reset, the reference at 7 mV on both caps, then four 5 % trials on B compared with A, in both orders; A's move at the first compare and at each later one |
| `code_step` | deck | core and TIA with the LO static: the DC step and the IF phasor's settling after a 1-LSB change and the mid-code carry, 40 draws |
| `model_cg` | command | the LO tuned and the wanted tone run as in `chain`, then the model's conversion gain at the LO and IF that the tone run measured, and its DSB noise figure estimate |
| `model_codes` | command | the model's code table of paths 2 and 3 at all 32 codes: step departure from one LSB, code 0 and code 31 gains |
| `model_trim` | command | one mismatch draw a sample, 40 a corner: the model's table, the search in Icarus on it, rejection before and after trim at the fundamental and fifth harmonic, the draw's phase and gain spreads |
| `logic` | command | the trim logic's self-checking testbench in Icarus (`logic/cal_tb.sv`: a rejected step before a path change, a wrong first vote on every trial, early, late and missing starts, nulls at codes 0 and 31, a comparator stuck at either value, every trial better, and nine `model_trim` draws, three a corner, copied by `tests/cases/trim_tables.py`; every trial must follow a reference reading of the best code, and the detector must idle with both holds high while the sequencer is in reset) and its reset test (`logic/cal_reset_tb.sv`) |
| `flow` | command | the trim logic through the stock OpenROAD flow; worst slack of the two corners and routing violations |

Each whole-circuit run prints the Vds − Vdsat margin of every current source at
its operating point (`harmix/margins.py`).

Each planted fault is a patch in `tests/faults/` that signoff applies to a copy
of the project; the row named beside it must then fail. The table below lists
them.

| patch | slip | caught by |
|---|---|---|
| `long_lo_line.patch` | the LO line of path 2 runs 60 um past the drawn cell | `lo_lines` (`signoff/core.toml`) |
| `swapped_trim_bits.patch` | bits 3 and 4 of the path 2 trim swapped where `core.spice` wires the drawn cell | `gm_carry_nominal` |
| `cal_code_wrap.patch` | the search's +1 step loses its range check, so code 31 steps on to 0 | `logic_bench` |
| `short_segment.patch` | the trim segment of weight 4 is drawn with half its units, so it weighs 2 | `model_dnl` (the model's code table) |

### 7.1 CPU time

The whole-circuit benches run on the drawn cell's extraction (350 transistors
and 1,460 capacitors), which costs about 1.6 times the schematic's CPU
(`doc/notes/ci-extraction-cost.md`). The table gives the CPU of the clean-clone
CI runs of commits ce63aba and ef4d08d, each alone on an idle eight-core
machine: each command bench prints its own (`cpu_min`, the ngspice runs it
started, not its Python); for the deck benches, which run ngspice on one
thread, the last column gives the sum of their runs' wall times in the run of
ef4d08d, read from the run folders' file times. The first cut's column is its
clean-clone CI run of 0a7e639 on the schematic.

| bench | runs | first cut (min) | ce63aba (min) | ef4d08d (min) |
|---|---|---|---|---|
| top | 3 corners | 112.3 CPU | 10.6, 13.5, 15.8 CPU (tt, ss_cold, ff_hot) | 16.0, 12.7, 16.0 CPU |
| top_lsb | tt | 36.1 CPU | 16.1 CPU | 14.8 CPU |
| chain | 3 corners | 87.6 CPU | 5.5, 6.0, 6.0 CPU | 6.0, 6.1, 6.3 CPU |
| compress | ss_cold | 26.6 CPU | 5.6 CPU | 6.4 CPU |
| startup | 3 corners | 65.8 wall | 3.5, 2.6, 3.8 CPU | 2.5, 2.3, 2.6 CPU |
| model_cg | 3 corners | | 5.7, 6.2, 5.9 CPU | 4.2, 4.2, 3.9 CPU |
| model_codes | 3 corners | | 1.2, 1.0, 1.2 CPU | 1.1, 1.0, 1.0 CPU |
| model_trim | 40 draws a corner | | 25.6, 24.5, 26.1 CPU (0.52 to 0.88 a draw) | 26.9, 26.9, 25.9 CPU (0.54 to 0.81 a draw) |
| detect_if | 3 corners | | | 38.8 wall (about 13 a corner) |
| detect | 3 corners | | | 18.2 wall |
| code_step | 40 draws a corner | | | 17.6 wall |
| lo_phase | 40 draws a corner | | | 9.2 wall |
| detect_start | 3 corners | | | 9.0 wall |
| comp_offset | 40 draws at tt | | | 8.0 wall |
| gm | 3 corners and 40 draws at tt | | | 3.3 wall |
| tia_stb | 3 corners | | | 2.5 wall |
| lo_range | 3 corners × 2 temperatures | 58.6 wall | | 2.5 wall |
| core_startup | 3 corners × 5 ramps | | | 2.1 wall |
| noise | 3 corners | | | 0.3 wall |

CI of ef4d08d took 311.8 CPU-min and 46 min wall (2749 s) in all, alone on an
idle eight-core machine: 12 CPU-min over the budget of 300, which stands in
`signoff/pending` as `ci_cpu`. The clean-clone CI run of e28c8db, whose
change from ef4d08d is in the documents alone, took 377.3 CPU-min and 55 min
wall (3317 s) on the same machine, also alone: its command benches printed
228.9 CPU-min against 186.9 (`top` 25.7, 19.4 and 18.3 against 16.0, 12.7 and
16.0; `model_trim` 87.6 against 79.8), and `detect_if` took 15.5 against 13.1
minutes at tt. The same work cost a fifth more in all in the second run on
this machine. Against the run of ce63aba (246.3 CPU-min, 36
min wall) CI of ef4d08d adds `detect_if` (67 readings at 0.1 ns steps, about 39 CPU-min),
`code_step` (120 draws, about 18), `detect_start` (about 9) and frames 50 %
longer in `top`, `top_lsb` and `detect`. A draw of `model_trim` spends about
25 s of its ngspice CPU in the network's 22 AC runs, each of which finds the
operating point again by gmin stepping, 13 s in the comparator's offset, 6 s
in the ring and 5 s in the IF chain's `.noise`; its twenty searches in Icarus
take about 1 s. Nodesets from a first operating point took each later one from
about 1.6 to 1.1 s on one tt draw by hand, not enough to bring CI within the
budget, and were not taken. CI of 72edddc printed 777.2 CPU-min and stopped
`detect_if` at the default 30 minutes at all three corners, against about 13
minutes a corner here on the same deck; the machine's other load during that
run was not recorded. `detect_if` now has 60 minutes.

`top` and `top_lsb` take 30 ps steps in their tuning, their placing run and
their readings, `chain` and `compress` let the 20 ps largest step set every
step of their tuning and tone runs, the trims of `top` are held behind 100 ohm
rather than through ten kit buffer cells, the LO's unit legs are one instance
each, and `comp_offset` ends after seven decisions. The cuts made and the ones
tried and dropped are listed in `doc/notes/ci-extraction-cost.md`; device
bypass, looser tolerances, a 40 ps largest step everywhere and 30 ps in
`chain` moved the simulated LO between the run that places the tones and the
tone run, and were dropped.

### 7.2 Crossings

`make crossings` runs each block's shortest bench and the chain at the four
crossing corners of `crossings/crossings.toml`: ss_cold_hv (ss, 1.98 V,
-40 C, high res and cap), ff_hot_lv (ff, 1.62 V, 85 C, low res and cap),
ss_rc_low (ss, 1.62 V, -40 C, low res and cap) and ff_rc_high (ff, 1.98 V,
85 C, high res and cap). It ran outside CI: `gm`, `core_startup` and
`lo_range` at commit b121d14, and `tia_stb`, `detect` and `chain`, which the
TIA's change of Cc touches, again at commit c8d8f3b (with the extracted core
wherever the bench includes it). Every result is below, met or missed.

| crossing | bench | result |
|---|---|---|
| ss_cold_hv | gm | `gm_5mhz` 2.66 mS, `gm_cm_pm` 78.1 deg, `gm_carry_nominal` 1.21 LSB: met |
| ss_cold_hv | core_startup | 2.07 us (worst of ramps 1 to 20 us): met |
| ss_cold_hv | lo_range | 0 MHz uncovered at -40 and 85 C: met |
| ss_cold_hv | tia_stb | `tia_pm` 92.1 deg, `tia_cm_pm` 88.0 deg, `tia_gain` 1.00 dB: met |
| ss_cold_hv | detect | step 3.21 mV, large step 17.8 mV, 6 decisions, droop 0.050 mV, DC step 1.48 mV: met; `detect_ab` **0.45 mV, missed** (limit 0.3) |
| ss_cold_hv | chain | 26.58 dB, 63.3 dB (IF 4.96 MHz): met; a first run at c8d8f3b did not end its LO tuning within 60 minutes on the loaded machine and was run again alone |
| ff_hot_lv | gm | 2.01 mS, 72.4 deg, 1.03 LSB: met |
| ff_hot_lv | core_startup | 1.41 us: met |
| ff_hot_lv | lo_range | 0 MHz: met |
| ff_hot_lv | tia_stb | 91.3 deg, 66.5 deg, 1.05 dB: met |
| ff_hot_lv | detect | step 2.23 mV, large step 17.1 mV, 6 decisions, droop 0.142 mV, A/B 0.145 mV: met; `detect_dc_step` **3.22 mV, missed** |
| ff_hot_lv | chain | `cg` 22.70 dB, `fund_rej` 62.8 dB (IF 6.86 MHz): met |
| ss_rc_low | gm | 2.49 mS, 76.2 deg, 1.215 LSB: met |
| ss_rc_low | core_startup | 2.84 us: met |
| ss_rc_low | lo_range | 0 MHz: met |
| ss_rc_low | tia_stb | 71.6 deg, 70.4 deg, 0.42 dB: met |
| ss_rc_low | detect | step 2.41 mV, large step 9.75 mV, 6 decisions, droop 0.016 mV, A/B 0.159 mV: met; `detect_dc_step` **4.05 mV, missed** |
| ss_rc_low | chain | 25.77 dB, 60.8 dB (IF 5.23 MHz): met |
| ff_rc_high | gm | 2.11 mS, 78.4 deg, 1.02 LSB: met |
| ff_rc_high | core_startup | 2.17 us: met |
| ff_rc_high | lo_range | 0 MHz: met |
| ff_rc_high | tia_stb | 104.2 deg, 83.5 deg, 2.08 dB: met (2.60 dB, missed, with the earlier Cc of 0.66 pF at b121d14; `doc/notes/tia-gain-rc-high.md`) |
| ff_rc_high | detect | step 2.67 mV, large step 19.7 mV, 6 decisions, droop 0.161 mV: met; A/B 0.0008 mV, which signoff did not take as printed (the bench now declares its mV figures with `as_printed`); `detect_dc_step` **3.96 mV, missed** |
| ff_rc_high | chain | 21.07 dB, 62.2 dB: met, at an IF of 9.35 MHz: the LO drifted 1.45 MHz below the short run that placed the tone (CR-6) |

The two misses stand in `signoff/pending`: the DC step under
`harmix:spec:detect_dc_step` with its crossing figures, and the A/B
difference at ss_cold_hv as `crossing_detect_ab`. The A/B difference moves
with the TIA's Cc (0.20 mV at 0.66 pF, 0.26 mV at 0.59 pF, 0.45 mV at
0.52 pF in single runs at ss_cold_hv), while `tia_gain` at ff_rc_high asks
for a smaller Cc (2.60, 2.33 and 2.08 dB): 0.59 pF meets both at the
crossings in single runs, but was not run through CI at this release.

## 8. Open items

`signoff/pending` lists every figure not met and every part not built yet,
with its reason and best figure; CI prints it. In short, at this release
(figures of the clean-clone CI run of ef4d08d unless named):

- the DC step at the TIA output for a 1-LSB change and the carry
  (`code_dc_step`), 27.1 to 34.3 mV against 20 mV, and the IF's settling 150
  ns after a code change (`code_settle`), 0.219 at ff_hot against 0.1, both
  after three recorded attempts (`doc/notes/core-code-step.md`);
- the A/B difference of the hold caps at the ss_cold_hv crossing
  (`crossing_detect_ab`, 0.45 mV against 0.3 mV, section 7.2);
- the noise bench's referral through the static pin divider (`nf_referral`,
  section 5); the stretch row `nf` reads 17.2 to 21.4 dB against 18 dB, the
  model's estimate 26.5 to 30.0 dB;
- the held-reading gain, the DC-step share and the held reference's moves
  that `model_trim` takes from `detect` and `detect_start`, typed in, rather
  than from a run of each draw (`model_trim_detector`, section 4.3);
- the stretch row `h5_rej`, 22.9 dB in the worst draw at ff_hot against
  25 dB (section 5.1);
- CI's CPU, 311.8 and 377.3 CPU-min in two runs against 300 (`ci_cpu`, section 7.1);
- the start-up tone of `top`, placed from another deck's LO, so that its IF
  is 4.35 MHz at ff_hot (`top_if`);
- the `make calibrate` draws that stopped short of their best codes at
  09302e5, not yet run again with the present search
  (`calibrate_stuck_decision`, `calibrate_near_null`, section 5.3);
- the drawn cell's header and footer margins, which the extraction no longer
  lets a bench print (`doc/design_review.rst`, LR-5).
