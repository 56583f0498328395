* ----------------------------------------------------------------------------
* comp.spice    auto-zeroed comparator with StrongARM latch
* ----------------------------------------------------------------------------

.subckt comp vdd vss inp inn ib az clk q

* bias
xmb    ib   ib   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=10  l=2 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xmpd   pd   ib   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=10  l=2 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xpd    pd   pd   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=10  l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* input selector
* inp reaches the preamp only while clk is high; the rest of the time both
* inputs see inn, so a hold write is common mode to the preamp. The selector
* follows clk by two gate delays, after az has released the storage.
xsp    inp  sel_b pa  vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xspn   inp  sel   pa  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsz    inn  sel   pa  vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xszn   inn  sel_b pa  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* mirror selector
* Each comparison the selector pumps a little channel charge from inp to inn:
* what it takes from inp while clk is high it leaves on its node, which then
* returns to inn. A copy switched the other way, with a dummy gate of the
* input device's size, pumps the same charge back.
xmsp   inn  sel_b pm  vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmspn  inn  sel   pm  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsz   inp  sel   pm  vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmszn  inp  sel_b pm  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdg   t1   pm   t1   t1   sky130_fd_pr__pfet_01v8_lvt w=1.5   l=0.35 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* preamplifier
* pfet inputs: the held readings reach down to 0.2 V at the slow corner. The
* input pair is small to keep the selector's load small; its offset is stored.
xm1t   t1   pd   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=16   l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xm1a   p1n  pa   t1   t1   sky130_fd_pr__pfet_01v8_lvt w=1.5   l=0.35 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm1b   p1p  inn  t1   t1   sky130_fd_pr__pfet_01v8_lvt w=1.5   l=0.35 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xr1a   p1n  vss  vss       sky130_fd_pr__res_high_po w=0.35 l=150
xr1b   p1p  vss  vss       sky130_fd_pr__res_high_po w=0.35 l=150

* interstage storage
* The second stage sees only the change at the first stage's output, so the
* first stage's offset cannot saturate it.
xc1p   p1p  g2p            sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc1n   p1n  g2n            sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xr2p   g2p  azd  vb2  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr2n   g2n  azd  vb2  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb2s   vb2  pd   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=4   l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrb2   vb2  vss  vss       sky130_fd_pr__res_high_po w=0.35 l=300
xcb2   vb2  vss            sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* second stage
xm2t   t2   pd   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=32   l=1 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xm2a   p2n  g2p  t2   t2   sky130_fd_pr__pfet_01v8_lvt w=8   l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xm2b   p2p  g2n  t2   t2   sky130_fd_pr__pfet_01v8_lvt w=8   l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xr2a   p2n  vss  vss       sky130_fd_pr__res_high_po w=0.35 l=50
xr2b   p2p  vss  vss       sky130_fd_pr__res_high_po w=0.35 l=50

* storage
* Reset while az is high with both inputs on inn: the preamp's offset is
* stored, and the latch then sees only the signal applied at clk.
xcop   p2p  lp             sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcon   p2n  ln             sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xrsp   lp   az_b vlb  vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrsn   ln   az_b vlb  vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlb    vlb  vlb  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=1   l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlbs   vlb  ib   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=2   l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* StrongARM
xs0    sx   lclk vss  vss  sky130_fd_pr__nfet_01v8 w=4    l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs1    x1   lp   sx   vss  sky130_fd_pr__nfet_01v8 w=8    l=1  nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xs2    x2   ln   sx   vss  sky130_fd_pr__nfet_01v8 w=8    l=1  nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xs3    o1   o2   x1   vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs4    o2   o1   x2   vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs5    o1   o2   vdd  vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs6    o2   o1   vdd  vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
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

* control
x3a    az   az_b vdd  vss  comp_inv
x3b    az_b azd  vdd  vss  comp_inv
x3c    clk  clk_b vdd vss  comp_inv
x3d    clk_b sel vdd  vss  comp_inv
x3e    sel  sel_b vdd vss  comp_inv

* latch clock
* The latch fires about 10 ns after clk rises, once the preamp has answered the
* selector, and is released as soon as clk falls.
xrd    sel  cd   vss       sky130_fd_pr__res_high_po w=0.35 l=100
xcd    cd   vss            sky130_fd_pr__cap_mim_m3_1 w=7 l=7
x4a    cd   cd_b vdd  vss  comp_inv
x4b    cd_b clk_b lclk_a vdd vss comp_nor
x4c    lclk_a lclk_b vdd vss comp_inv
x4d    lclk_b lclk vdd vss comp_inv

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
