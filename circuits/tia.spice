* ----------------------------------------------------------------------------
* tia.spice    differential transimpedance amplifier
* ----------------------------------------------------------------------------

.subckt tia vdd vss inp inn vcm ib outp outn
xamplifier vdd vss inp inn vcm ib op on cms tia_amplifier
xfeedback  vss inp inn op on cms outp outn tia_feedback
.ends tia

* ----------------------------------------------------------------------------
* amplifier
* ----------------------------------------------------------------------------

* The feedback network is a subcircuit of its own so that tia_stb can break
* the loop at op and on without a copy of the network.

.subckt tia_amplifier vdd vss inp inn vcm ib op on cms

* bias
* 0.25 uA/sq in the nfet mirrors: weak inversion, 50 mV vdsat for the tail
xmb    ib   ib   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=20  l=2   nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xmt    tail bt   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=160 l=2   nf=32 ad=23.2 as=24.65 pd=169.28 ps=179.86

* bias filters
* The sinks' drain overlap couples the output common mode onto their gate
* line; shared with the tail, that is a positive common-mode path. Each line
* gets its own RC from the diode.
xrbt   ib   bt   vss       sky130_fd_pr__res_high_po  w=0.35 l=50
xrbs   ib   bs   vss       sky130_fd_pr__res_high_po  w=0.35 l=50
xcbt   bt   vss            sky130_fd_pr__cap_mim_m3_1 w=16   l=16
xcbs   bs   vss            sky130_fd_pr__cap_mim_m3_1 w=22   l=22

* input pair
* W 360 at 19 uA: deep weak inversion, so vcm 0.6 V at ss_cold still leaves
* the tail 40 mV above its vdsat
xm1    a1   inp  tail vss  sky130_fd_pr__nfet_01v8_lvt w=360 l=1   nf=36 ad=52.2 as=55.1 pd=370.44 ps=391.02
xm2    a2   inn  tail vss  sky130_fd_pr__nfet_01v8_lvt w=360 l=1   nf=36 ad=52.2 as=55.1 pd=370.44 ps=391.02

* start-up sinks
* Without them the amplifier can rest with outputs and inputs near vss, the
* input pair off and the CMFB holding the loads off. A fixed pull-down on each
* first-stage output always turns the second stage on.
xms1   a1   ib   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=10  l=2   nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xms2   a2   ib   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=10  l=2   nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* loads
* L 0.5: a small gate on the CMFB diode node keeps its pole above 100 MHz
xm3    a1   pb   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=40  l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xm4    a2   pb   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=40  l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9

* second stage
* same current density as the loads: no systematic offset
xm5    op   a1   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=120 l=0.5 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54
xm6    on   a2   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=120 l=0.5 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54
xm7    op   bs   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=240 l=2   nf=48 ad=34.8 as=36.25 pd=253.92 ps=264.5
xm8    on   bs   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=240 l=2   nf=48 ad=34.8 as=36.25 pd=253.92 ps=264.5

* Miller compensation
* Rz about 6 kohm, well above 1/gm of the second stage: its zero adds lead
* near the 15 MHz crossover
xrz1   op   z1   vss       sky130_fd_pr__res_high_po  w=0.69 l=12
xrz2   on   z2   vss       sky130_fd_pr__res_high_po  w=0.69 l=12
xcc1   z1   a1             sky130_fd_pr__cap_mim_m3_1 w=22   l=22
xcc2   z2   a2             sky130_fd_pr__cap_mim_m3_1 w=22   l=22

* CMFB amplifier
* degenerated pair, so the common-mode loop crosses over below the
* differential one; the tail is sized from the measured load to diode ratio
xmct   cmt  ib   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=52  l=2   nf=10 ad=7.54 as=9.048 pd=54.9 ps=65.88
xm9    pb   cms  cd1  vss  sky130_fd_pr__nfet_01v8_lvt w=120 l=1   nf=12 ad=17.4 as=20.3 pd=123.48 ps=144.06
xm10   cr   vcm  cd2  vss  sky130_fd_pr__nfet_01v8_lvt w=120 l=1   nf=12 ad=17.4 as=20.3 pd=123.48 ps=144.06
xrd1   cd1  cmt  vss       sky130_fd_pr__res_high_po  w=0.35 l=4
xrd2   cd2  cmt  vss       sky130_fd_pr__res_high_po  w=0.35 l=4
xm11   pb   pb   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=10  l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xm12   cr   cr   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=10  l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

.ends tia_amplifier

* ----------------------------------------------------------------------------
* feedback and output network
* ----------------------------------------------------------------------------

.subckt tia_feedback vss inp inn op on cms outp outn

* CMFB sense
xrs1   op   cms  vss       sky130_fd_pr__res_high_po  w=0.35 l=106
xrs2   on   cms  vss       sky130_fd_pr__res_high_po  w=0.35 l=106
xcs1   op   cms            sky130_fd_pr__cap_mim_m3_1 w=7    l=7
xcs2   on   cms            sky130_fd_pr__cap_mim_m3_1 w=7    l=7

* feedback
* R_F 20 kohm; C_F 0.62 pF puts the zero of the feedback factor near 13 MHz
* against the 1 pF a side of the core's outputs
xrf1   op   inn  vss       sky130_fd_pr__res_high_po  w=1.41 l=85.56
xrf2   on   inp  vss       sky130_fd_pr__res_high_po  w=1.41 l=85.56
xcf1   op   inn            sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5
xcf2   on   inp            sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5

* output pole
* 5 kohm against 0.25 pF across and the rectifier's 0.6 pF a side: about 30 MHz
xro1   op   outp vss       sky130_fd_pr__res_high_po  w=0.69 l=9.5
xro2   on   outn vss       sky130_fd_pr__res_high_po  w=0.69 l=9.5
xco    outp outn           sky130_fd_pr__cap_mim_m3_1 w=11   l=11

.ends tia_feedback
