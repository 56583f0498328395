* ----------------------------------------------------------------------------
* lo_vco.spice    three-phase current-starved ring oscillator
* ----------------------------------------------------------------------------

.subckt lo_vco vdd vss en vctrl c0 c1 c2 c3 l1p l1n l2p l2n l3p l3n

* enable buffer
* ena and enb drive the enable devices of all three stages alike, so that the
* three stages stay identical
xen_n enb en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xen_p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xena_n ena enb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xena_p ena enb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* unit reference: (vdd - Vgs)/R into eight units, about 8 uA a unit at tt
* Every unit is W 3u, so the kit's width-dependent corner shift of Vt is
* equal in every leg and the code steps stay even at the ss and ff corners.
* A leg is one instance with m and mult: the kit divides its mismatch by
* sqrt(mult), as for that many units drawn apart, and the whole circuit
* evaluates 19 devices fewer at every time point.
xref_r vdd vbr vss sky130_fd_pr__res_high_po w=0.35 l=12.7
xref_d vbr vbr vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 nf=1 mult=8 m=8 ad=0.87 as=0.87 pd=6.58 ps=6.58

* base: 2 units, always on
xbase_s vbp vdd sb vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xbase_m sb vbr vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 nf=1 mult=2 m=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
* c0: 1 unit
xleg0_s vbp c0 s0 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xleg0_m s0 vbr vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* c1: 2 units
xleg1_s vbp c1 s1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xleg1_m s1 vbr vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 nf=1 mult=2 m=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
* c2: 4 units
xleg2_s vbp c2 s2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xleg2_m s2 vbr vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 nf=1 mult=4 m=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
* c3: 8 units
xleg3_s vbp c3 s3 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xleg3_m s3 vbr vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 nf=1 mult=8 m=8 ad=0.87 as=0.87 pd=6.58 ps=6.58

* vctrl leg: (vctrl - Vgs)/3R, about 2.7 units at vctrl = vdd, so the fine range
* of a code spans about two code steps at every corner
xfine_s vbp vdd sf vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xfine_m sf vctrl rf1 vss sky130_fd_pr__nfet_01v8 w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xfine_r1 rf1 rf2 vss sky130_fd_pr__res_high_po w=0.35 l=12.7
xfine_r2 rf2 rf3 vss sky130_fd_pr__res_high_po w=0.35 l=12.7
xfine_r3 rf3 vss vss sky130_fd_pr__res_high_po w=0.35 l=12.7

* bias mirrors, 1:2 to the headers and footers
* A low ratio keeps the bias lines fast: the start of the ring kicks them
* through the gate-drain capacitance of the headers and footers, and they
* settle with a time constant near 15 ns at ff_hot.
xbp_d vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=2 nf=6 ad=5.22 as=6.96 pd=37.74 ps=50.32
xbn_m vbn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=2 nf=6 ad=5.22 as=6.96 pd=37.74 ps=50.32
xbn_d vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=18 l=2 nf=6 ad=2.61 as=3.48 pd=19.74 ps=26.32

* stage 1
* header and footer shared by the stage's four inverters
* Their current mismatch sets most of the phase spread at ff_hot, where a
* stage with 1 % more current moves its phase by about 1.2 deg. L 2u with
* W/L 36 (header) and 18 (footer) puts them at gm/Id 6 and 9 there, against
* 10 and 14 at L 1u with twice the W/L, for the same gate area.
xh1 t1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=72 l=2 nf=18 ad=10.44 as=11.6 pd=77.22 ps=85.8
xf1 b1 vbn vss vss sky130_fd_pr__nfet_01v8 w=36 l=2 nf=18 ad=5.22 as=5.8 pd=41.22 ps=45.8
* main inverters, enable devices in series (3x wide) in every stage
* L 0.15u for speed at ss_cold. The kit's nfet Vt spread grows fast below
* W 2u at this length (20 mV at W 1u, 11 mV at W 2u), and the main and cross
* nfets, the first buffer inverters and the latch set the rest of the phase
* spread: the whole ring is twice the width that its speed needs.
xp1_pe up1 enb t1 vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xp1_p p1 p3 up1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp1_n p1 p3 dp1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp1_ne dp1 vdd b1 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xn1_pe un1 vss t1 vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xn1_p n1 n3 un1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn1_n n1 n3 dn1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1_ne dn1 ena b1 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* cross pair, 0.6 of the main inverters: between common mode and latching
xp1_xp p1 n1 t1 vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
xp1_xn p1 n1 b1 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xn1_xp n1 p1 t1 vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
xn1_xn n1 p1 b1 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98

* stage 2
xh2 t2 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=72 l=2 nf=18 ad=10.44 as=11.6 pd=77.22 ps=85.8
xf2 b2 vbn vss vss sky130_fd_pr__nfet_01v8 w=36 l=2 nf=18 ad=5.22 as=5.8 pd=41.22 ps=45.8
xp2_pe up2 enb t2 vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xp2_p p2 p1 up2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp2_n p2 p1 dp2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2_ne dp2 vdd b2 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xn2_pe un2 vss t2 vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xn2_p n2 n1 un2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2_n n2 n1 dn2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2_ne dn2 ena b2 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xp2_xp p2 n2 t2 vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
xp2_xn p2 n2 b2 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xn2_xp n2 p2 t2 vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
xn2_xn n2 p2 b2 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98

* stage 3
xh3 t3 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=72 l=2 nf=18 ad=10.44 as=11.6 pd=77.22 ps=85.8
xf3 b3 vbn vss vss sky130_fd_pr__nfet_01v8 w=36 l=2 nf=18 ad=5.22 as=5.8 pd=41.22 ps=45.8
xp3_pe up3 enb t3 vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xp3_p p3 p2 up3 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp3_n p3 p2 dp3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp3_ne dp3 vdd b3 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xn3_pe un3 vss t3 vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xn3_p n3 n2 un3 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn3_n n3 n2 dn3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn3_ne dn3 ena b3 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xp3_xp p3 n3 t3 vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
xp3_xn p3 n3 b3 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xn3_xp n3 p3 t3 vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
xn3_xn n3 p3 b3 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98

* start hold: en low turns off every p-side pull-up and n-side pull-down and
* holds p1 low and n1 high; the cross pairs keep the other stages static, so
* the ring rests with no current and starts differentially. Dummies give
* every ring node the same load.
xhold_p1 p1 enb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhold_n1 n1 ena vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdum_p1 p1 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdum_n1 n1 vss vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdum_p2n p2 vss vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdum_p2p p2 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdum_n2n n2 vss vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdum_n2p n2 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdum_p3n p3 vss vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdum_p3p p3 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdum_n3n n3 vss vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdum_n3p n3 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* buffers
xb1p_n d1p p1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb1p_p d1p p1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* weak latch across the first inverters: the outputs switch near the p/n
* crossing, close to 50 % duty whatever the ring's swing center
xl1p_n d1p d1n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xl1p_p d1p d1n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xl1n_n d1n d1p vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xl1n_p d1n d1p vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* output inverters: the quad gates and about 40 fF of line each
xo1p_n l1p d1p vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
xo1p_p l1p d1p vdd vdd sky130_fd_pr__pfet_01v8 w=11 l=0.15 nf=5 ad=1.914 as=1.914 pd=14.94 ps=14.94
xb1n_n d1n n1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb1n_p d1n n1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xo1n_n l1n d1n vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
xo1n_p l1n d1n vdd vdd sky130_fd_pr__pfet_01v8 w=11 l=0.15 nf=5 ad=1.914 as=1.914 pd=14.94 ps=14.94
xb2p_n d2p p2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb2p_p d2p p2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl2p_n d2p d2n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xl2p_p d2p d2n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xl2n_n d2n d2p vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xl2n_p d2n d2p vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xo2p_n l2p d2p vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
xo2p_p l2p d2p vdd vdd sky130_fd_pr__pfet_01v8 w=11 l=0.15 nf=5 ad=1.914 as=1.914 pd=14.94 ps=14.94
xb2n_n d2n n2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb2n_p d2n n2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xo2n_n l2n d2n vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
xo2n_p l2n d2n vdd vdd sky130_fd_pr__pfet_01v8 w=11 l=0.15 nf=5 ad=1.914 as=1.914 pd=14.94 ps=14.94
xb3p_n d3p p3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb3p_p d3p p3 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl3p_n d3p d3n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xl3p_p d3p d3n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xl3n_n d3n d3p vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xl3n_p d3n d3p vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xo3p_n l3p d3p vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
xo3p_p l3p d3p vdd vdd sky130_fd_pr__pfet_01v8 w=11 l=0.15 nf=5 ad=1.914 as=1.914 pd=14.94 ps=14.94
xb3n_n d3n n3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb3n_p d3n n3 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xo3n_n l3n d3n vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
xo3n_p l3n d3n vdd vdd sky130_fd_pr__pfet_01v8 w=11 l=0.15 nf=5 ad=1.914 as=1.914 pd=14.94 ps=14.94

.ends lo_vco
