* ----------------------------------------------------------------------------
* rect.spice    rectifier, integrate-and-dump and hold
* ----------------------------------------------------------------------------

.subckt rect vdd vss inp inn ib int dump hold_a hold_b ha hb

* bias
xmb    ib   ib   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=10  l=2 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xmpd   pd   ib   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=4   l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpd    pd   pd   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=4   l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input coupling
* 0.6 pF and 67 kohm: a 4 MHz corner, -2.1 dB at 5 MHz. A step in the TIA's
* DC after a code change decays by 40 ns a neper, so little of it is left
* when the gate opens, 150 ns or more after the change.
xcap   inp  gp             sky130_fd_pr__cap_mim_m3_1 w=17.2 l=17.2
xcan   inn  gn             sky130_fd_pr__cap_mim_m3_1 w=17.2 l=17.2
xrbp   gp   vbg  vss       sky130_fd_pr__res_high_po w=0.35 l=67
xrbn   gn   vbg  vss       sky130_fd_pr__res_high_po w=0.35 l=67

* gate bias replica
* vbg sits one pair Vgs above 0.2 V, the tail's headroom at every corner;
* vcas one cascode Vgs above that
xpbg   vcas pd   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=4   l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbk   vcas vcas vbg  vss  sky130_fd_pr__nfet_01v8_lvt w=10  l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmbg   vbg  vbg  sr   vss  sky130_fd_pr__nfet_01v8_lvt w=10  l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrh    sr   vss  vss       sky130_fd_pr__res_high_po w=0.35 l=100

* transconductor
* weak inversion: gm/I at its largest, and the tanh of the pair compresses the
* top of the range; the cascodes keep the commutator's steps off the gates
xmt    tg   ib   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=4.2 l=2 nf=1 ad=1.218 as=1.218 pd=8.98 ps=8.98
xg1    k1   gp   tg   vss  sky130_fd_pr__nfet_01v8_lvt w=8   l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xg2    k2   gn   tg   vss  sky130_fd_pr__nfet_01v8_lvt w=8   l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xk1    d1   vcas k1   vss  sky130_fd_pr__nfet_01v8_lvt w=4   l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xk2    d2   vcas k2   vss  sky130_fd_pr__nfet_01v8_lvt w=4   l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* commutator
* The larger drain current goes to the integrator, the smaller to the mirror,
* which returns it: the integrator sees |i1 - i2|, and the pair's own offset
* averages out over each IF period.
xc1a   d1   g1a  itg  vdd  sky130_fd_pr__pfet_01v8_lvt w=1   l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc1b   d1   g1b  mir  vdd  sky130_fd_pr__pfet_01v8_lvt w=1   l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc2a   d2   g2a  itg  vdd  sky130_fd_pr__pfet_01v8_lvt w=1   l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc2b   d2   g2b  mir  vdd  sky130_fd_pr__pfet_01v8_lvt w=1   l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* mirror
* Outside the gate both pair currents and the mirror output meet at the
* diode, so the operating point does not move when the gate toggles. Low-voltage
* cascodes hold the output current while the integrator swings 0.45 V.
xmd    md   mir  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=8   l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmdc   mir  pcas md   vdd  sky130_fd_pr__pfet_01v8_lvt w=8   l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmo    mo2  mir  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=8   l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmoc   mo   pcas mo2  vdd  sky130_fd_pr__pfet_01v8_lvt w=8   l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xso1   mo   gate_b itg vdd  sky130_fd_pr__pfet_01v8_lvt w=1   l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xso2   mo   gate mir  vdd  sky130_fd_pr__pfet_01v8_lvt w=1   l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cascode bias
* 0.15 V across the resistor is the mirror devices' Vds
xrc    vdd  pa   vss       sky130_fd_pr__res_high_po w=0.35 l=75
xpc    pcas pcas pa   vdd  sky130_fd_pr__pfet_01v8_lvt w=10  l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpc   pcas ib   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=4   l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* integrator
xci    itg  vss            sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7

* reset
* The integrator is held at vrst whenever int and both holds are low, not only
* during dump, so each reading starts from the same level.
xrs1   itg  busy vrst vdd  sky130_fd_pr__pfet_01v8_lvt w=2   l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrs2   itg  dump_b vrst vdd sky130_fd_pr__pfet_01v8_lvt w=2  l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrv    vdd  vrst vss       sky130_fd_pr__res_high_po w=0.69 l=62
xmrv   vrst ib   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=20  l=2 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* follower
* 15 uA: the hold cap charges at 30 mV/ns when the new reading is lower
xmf    vdd  itg  bus  vss  sky130_fd_pr__nfet_01v8_lvt w=30  l=1 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
xmfs   bus  ib   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=30  l=2 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32

* hold
* Half-size dummies on the held side take back most of the channel charge.
xha    bus  hold_a ha vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhad   ha   hold_a_b ha vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xhb    bus  hold_b hb vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhbd   hb   hold_b_b hb vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcha   ha   vss            sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
xchb   hb   vss            sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7

* limiter
* The first stage's offset, not the pair's, limits the smallest amplitude that
* is rectified; its cascodes keep the later stages' swing off the gates.
xl1t   lt1  ib   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=8   l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xl1a   c1n  gp   lt1  vss  sky130_fd_pr__nfet_01v8_lvt w=6  l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xl1b   c1p  gn   lt1  vss  sky130_fd_pr__nfet_01v8_lvt w=6  l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xl1c   o1n  vcas c1n  vss  sky130_fd_pr__nfet_01v8_lvt w=4  l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl1d   o1p  vcas c1p  vss  sky130_fd_pr__nfet_01v8_lvt w=4  l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr1a   vdd  o1n  vss       sky130_fd_pr__res_high_po w=0.35 l=75
xr1b   vdd  o1p  vss       sky130_fd_pr__res_high_po w=0.35 l=75
xl2t   lt2  ib   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=8   l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xl2a   o2n  o1p  lt2  vss  sky130_fd_pr__nfet_01v8_lvt w=4   l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl2b   o2p  o1n  lt2  vss  sky130_fd_pr__nfet_01v8_lvt w=4   l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr2a   vdd  o2n  vss       sky130_fd_pr__res_high_po w=0.35 l=75
xr2b   vdd  o2p  vss       sky130_fd_pr__res_high_po w=0.35 l=75
xl3t   lt3  ib   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=16   l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xl3a   n3a  o2p  lt3  vss  sky130_fd_pr__nfet_01v8_lvt w=4   l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl3b   n3b  o2n  lt3  vss  sky130_fd_pr__nfet_01v8_lvt w=4   l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp3a   n3a  n3a  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=4   l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp3b   n3b  n3b  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=4   l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp3c   n3c  n3a  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=4   l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp3d   lx   n3b  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=4   l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn3c   n3c  n3c  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=2   l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn3d   lx   n3c  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=2   l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sign
xsa    s0   lx   vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsb    s0   lx   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsc    sb   s0   vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsd    sb   s0   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xse    s    sb   vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsf    s    sb   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* commutator drive
x1a    s    gate g1a  vdd vss rect_nand
x1b    g1a  g1b  vdd vss  rect_inv
x2a    sb   gate g2a  vdd vss rect_nand
x2b    g2a  g2b  vdd vss  rect_inv

* one IF period
* int only arms the gate. The gate opens at the first sign edge after int and
* closes one IF period later, at the next edge of the same polarity, so a
* reading integrates whole periods whatever the IF and its phase; int falling
* clears it. The latch keeps the sign seen when int rose, and the XOR rises at
* every second sign edge after it. The flip-flops' clock is held low until
* about 1 ns after int rises: a sign edge caught by the closing latch leaves a
* runt on the XOR, which would otherwise set q1 as the clear lets go and close
* the gate half a period early. The clock is then also low whenever the clear
* is released, which the flip-flops need.
x4a    int  int_b vdd vss rect_inv
x4b    s    int_b int  p    p_b  vdd vss rect_latch
x4c    s    sb   p    p_b  edge_x vdd vss rect_xor
x4d    edge_x int_d edge_b vdd vss rect_nand
x4e    edge_b edge vdd vss  rect_inv
x4k    int_b int_d vdd vss  rect_delay
x4f    vdd  edge edge_b int_b q1 q1_b vdd vss rect_dff
x4g    q1   edge edge_b int_b q2 q2_b vdd vss rect_dff
x4i    q1_b q2   gate vdd vss rect_nor2
x4j    gate gate_b vdd vss  rect_inv

* control
x3b    dump dump_b vdd vss rect_inv
x3c    hold_a hold_a_b vdd vss rect_inv
x3d    hold_b hold_b_b vdd vss rect_inv
x3e    int  hold_a hold_b idle vdd vss rect_nor3
x3f    idle busy vdd vss  rect_inv

.ends rect

* ----------------------------------------------------------------------------
* logic
* ----------------------------------------------------------------------------

.subckt rect_inv a y vdd vss
xp     y    a    vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn     y    a    vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends rect_inv

.subckt rect_nand a b y vdd vss
xpa    y    a    vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpb    y    b    vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xna    y    a    mid  vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnb    mid  b    vss  vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends rect_nand

.subckt rect_nor2 a b y vdd vss
xpa    m1   a    vdd  vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xpb    y    b    m1   vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xna    y    a    vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnb    y    b    vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends rect_nor2

* about 1 ns from a to y, inverted, from long channels
.subckt rect_delay a y vdd vss
xp1    d1   a    vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=1 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn1    d1   a    vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp2    d2   d1   vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=1 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn2    d2   d1   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp3    d3   d2   vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=1 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn3    d3   d2   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp4    d4   d3   vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=1 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn4    d4   d3   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp5    y    d4   vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn5    y    d4   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends rect_delay

* on while en is high
.subckt rect_tg a b en en_b vdd vss
xn     a    en   b    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp     a    en_b b    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends rect_tg

* transparent while en is high
.subckt rect_latch d en en_b q q_b vdd vss
xi     d    la   en   en_b vdd vss rect_tg
xa     la   q_b  vdd vss  rect_inv
xb     q_b  q    vdd vss  rect_inv
xf     q    la   en_b en  vdd vss rect_tg
.ends rect_latch

* a XOR p from a and its complement
.subckt rect_xor a a_b p p_b y vdd vss
xt     a    y    p_b  p    vdd vss rect_tg
xc     a_b  y    p    p_b  vdd vss rect_tg
.ends rect_xor

* rising edge; clr high holds q low and leaves it low when released
.subckt rect_dff d clk clk_b clr q q_b vdd vss
xmi    d    ma   clk_b clk vdd vss rect_tg
xmn    ma   clr  mb   vdd vss rect_nor2
xmv    mb   mc   vdd vss  rect_inv
xmf    mc   ma   clk  clk_b vdd vss rect_tg
xsi    mb   sa   clk  clk_b vdd vss rect_tg
xsn    sa   clr  q    vdd vss rect_nor2
xsv    q    q_b  vdd vss  rect_inv
xsf    q_b  sa   clk_b clk vdd vss rect_tg
.ends rect_dff

.subckt rect_nor3 a b c y vdd vss
xpa    m1   a    vdd  vdd  sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xpb    m2   b    m1   vdd  sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xpc    y    c    m2   vdd  sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xna    y    a    vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnb    y    b    vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnc    y    c    vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends rect_nor3
