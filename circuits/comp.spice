* ----------------------------------------------------------------------------
* comp.spice    auto-zeroed comparator with StrongARM latch
* ----------------------------------------------------------------------------

.subckt comp vdd vss inp inn ib az clk q

* bias
xmb    ib   ib   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=10  l=2 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xmpd   pd   ib   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=10  l=2 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xpd    pd   pd   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=10  l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* input selector
* inp reaches the preamp only while sel is high; the rest of the time both
* inputs see inn, so a hold write is common mode to the preamp
xsp    inp  sel_b pa  vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xspn   inp  sel   pa  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsz    inn  sel   pa  vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xszn   inn  sel_b pa  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* mirror selector
* A copy switched the other way, with a dummy gate of the input device's size,
* pumps back the channel charge that the selector moves from inp to inn at
* each comparison.
xmsp   inn  sel_b pm  vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmspn  inn  sel   pm  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsz   inp  sel   pm  vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmszn  inp  sel_b pm  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdg   t1   pm   t1   t1   sky130_fd_pr__pfet_01v8_lvt w=2   l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ----------------------------------------------------------------------------
* preamplifier
* ----------------------------------------------------------------------------

* Three resistor-loaded stages of gain 3 to 4 each, every one with its
* output offset stored on the series capacitors during az. Each storage node
* settles within about 7 ns (load resistor times storage capacitor), a third
* of the az cycle: a slower node carries part of one comparison into the next.

* first stage
* pfet inputs for held readings down to 0.2 V at the slow corner; the input
* gate is kept small because every comparison shares its charge between the
* hold caps
xm1t   t1   pd   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=12  l=1 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16
xm1a   p1n  pa   t1   t1   sky130_fd_pr__pfet_01v8_lvt w=2   l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm1b   p1p  inn  t1   t1   sky130_fd_pr__pfet_01v8_lvt w=2   l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr1a   p1n  vss  vss       sky130_fd_pr__res_high_po w=0.35 l=120
xr1b   p1p  vss  vss       sky130_fd_pr__res_high_po w=0.35 l=120

* first storage
* The pair switches to vb2 open first and the switch between the two sides
* last, so the last charge injected is common mode.
xc1p   p1p  g2p            sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc1n   p1n  g2n            sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xr2p   g2p  azd  vb2  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr2n   g2n  azd  vb2  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr2s   g2p  azs  g2n  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* gate bias of the later stages
* an nfet Vgs (0.64 to 0.72 V) keeps their tails and loads in saturation at
* every corner
xb2s   vb2  pd   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=2   l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb2d   vb2  vb2  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=1   l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcb2   vb2  vss            sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* second stage
xm2t   t2   pd   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=16  l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xm2a   p2n  g2p  t2   t2   sky130_fd_pr__pfet_01v8_lvt w=8   l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xm2b   p2p  g2n  t2   t2   sky130_fd_pr__pfet_01v8_lvt w=8   l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xr2a   p2n  vss  vss       sky130_fd_pr__res_high_po w=0.35 l=100
xr2b   p2p  vss  vss       sky130_fd_pr__res_high_po w=0.35 l=100

* second storage
xc2p   p2p  g3p            sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc2n   p2n  g3n            sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xr3p   g3p  azd  vb2  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr3n   g3n  azd  vb2  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr3s   g3p  azs  g3n  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* third stage
xm3t   t3   pd   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=16  l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xm3a   p3n  g3p  t3   t3   sky130_fd_pr__pfet_01v8_lvt w=8   l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xm3b   p3p  g3n  t3   t3   sky130_fd_pr__pfet_01v8_lvt w=8   l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xr3a   p3n  vss  vss       sky130_fd_pr__res_high_po w=0.35 l=100
xr3b   p3p  vss  vss       sky130_fd_pr__res_high_po w=0.35 l=100

* output storage
* the latch inputs rest at vdd, where the StrongARM pair is strongest
xcop   p3p  lp             sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcon   p3n  ln             sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xrsp   lp   az_b vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrsn   ln   az_b vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrss   lp   azd_b ln  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* latch
* ----------------------------------------------------------------------------

* StrongARM
* The cross-coupled pairs are long to keep their share of the latch offset
* near that of the input pair, about 4 mV in all.
xs0    sx   lclk vss  vss  sky130_fd_pr__nfet_01v8 w=4    l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs1    x1   lp   sx   vss  sky130_fd_pr__nfet_01v8 w=8    l=1    nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xs2    x2   ln   sx   vss  sky130_fd_pr__nfet_01v8 w=8    l=1    nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xs3    o1   o2   x1   vss  sky130_fd_pr__nfet_01v8 w=4    l=0.5  nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs4    o2   o1   x2   vss  sky130_fd_pr__nfet_01v8 w=4    l=0.5  nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs5    o1   o2   vdd  vdd  sky130_fd_pr__pfet_01v8 w=6    l=0.5  nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs6    o2   o1   vdd  vdd  sky130_fd_pr__pfet_01v8 w=6    l=0.5  nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs7    o1   lclk vdd  vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs8    o2   lclk vdd  vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs9    x1   lclk vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs10   x2   lclk vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SR latch
* o1 falls when inp is above inn and sets q; equal inverter loads keep the
* latch state off the StrongARM's outputs
x1a    o1   set  vdd  vss  comp_inv
x1b    o2   rst  vdd  vss  comp_inv
x2a    rst  qb   q    vdd vss comp_nor
x2b    set  q    qb   vdd vss comp_nor

* storage release
* Each node's switches to its bias open before the switch between its two
* sides.
x3a    az   az_b vdd  vss  comp_inv
x3b    az_b azd  vdd  vss  comp_inv
x3c    azd  azd_b vdd vss  comp_inv
x3d    azd_b azs vdd  vss  comp_inv

* selector and latch clock
* The selector holds inp on the preamp from eight gate delays after clk
* rises, once every storage node is released, until about 7 ns after clk
* falls.
* The latch fires when clk falls, so the preamp has the whole clk cycle to
* settle, and q is valid early in the dump cycle.
x4a    clk  clk_b vdd vss  comp_inv
x4b    clk_b clk_d vdd vss comp_inv
xrd    clk_d cd  vss       sky130_fd_pr__res_high_po w=0.35 l=100
xcd    cd   vss            sky130_fd_pr__cap_mim_m3_1 w=7 l=7
x4c    cd   cd_b vdd  vss  comp_inv
x5a    clk_d cd  sel_a vdd vss comp_nor
x5b    sel_a sel_c vdd vss comp_inv
x5c    sel_c sel_d vdd vss comp_inv
x5d    sel_d sel_e vdd vss comp_inv
x5e    sel_e sel_b vdd vss comp_inv
x5f    sel_b sel  vdd  vss comp_inv
x6a    clk_d cd_b lclk_a vdd vss comp_nor
x6b    lclk_a lclk_b vdd vss comp_inv
x6c    lclk_b lclk vdd vss comp_inv

.ends comp

* ----------------------------------------------------------------------------
* logic
* ----------------------------------------------------------------------------

.subckt comp_inv a y vdd vss
xp     y    a    vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn     y    a    vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends comp_inv

.subckt comp_nor a b y vdd vss
xpa    mid  a    vdd  vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xpb    y    b    mid  vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xna    y    a    vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnb    y    b    vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends comp_nor
