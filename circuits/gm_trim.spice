* ----------------------------------------------------------------------------
* gm_trim.spice    trimmed inverter transconductor, one path
* ----------------------------------------------------------------------------

.subckt gm_trim vdd vss inp inn outp outn vbp vbn t0 t1 t2 t3 t4

* trim bit inverters
xbit0p t0_bar t0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbit0n t0_bar t0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbit1p t1_bar t1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbit1n t1_bar t1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbit2p t2_bar t2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbit2n t2_bar t2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbit3p t3_bar t3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbit3n t3_bar t3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbit4p t4_bar t4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbit4n t4_bar t4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* main segment, 84 units
* A unit is one finger of each device, so the weights are set by nf and every
* segment draws its own mismatch. The header and footer are shared by the two
* sides: their nodes are AC ground for the differential input, so gm is
* gm_n + gm_p a side without a bypass capacitor.
* header: 8u / 2u a unit, 1 uA at Vsg near 0.55 V (tt), sigma(I) about 4 %
* inverters: 5u a side a unit, 0.1 uA/um, weak inversion (gm/Id near 24 n, 17 p)
* footer: 1.5u / 1.5u a unit, Vdsat near 0.1 V, sigma(I) about 6 %
xh_main head_main vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=672 l=2 nf=84 ad=97.44 as=99.76 pd=696.36 ps=712.94
xpp_main outn inp head_main vdd sky130_fd_pr__pfet_01v8_lvt w=420 l=0.35 nf=84 ad=60.9 as=62.35 pd=444.36 ps=454.94
xpn_main outp inn head_main vdd sky130_fd_pr__pfet_01v8_lvt w=420 l=0.35 nf=84 ad=60.9 as=62.35 pd=444.36 ps=454.94
xnp_main outn inp foot_main vss sky130_fd_pr__nfet_01v8_lvt w=420 l=0.25 nf=84 ad=60.9 as=62.35 pd=444.36 ps=454.94
xnn_main outp inn foot_main vss sky130_fd_pr__nfet_01v8_lvt w=420 l=0.25 nf=84 ad=60.9 as=62.35 pd=444.36 ps=454.94
xf_main foot_main vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=126 l=1.5 nf=84 ad=18.27 as=18.705 pd=150.36 ps=153.94

* segment of 1 unit, bit t0
* Source switches cut the current of a disabled segment and leave its gates on
* the input; their drop is a few mV because a unit carries 1 uA.
xhs_s1 hs_s1 t0_bar vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xh_s1 head_s1 vbp hs_s1 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpp_s1 outn inp head_s1 vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpn_s1 outp inn head_s1 vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnp_s1 outn inp foot_s1 vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.25 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnn_s1 outp inn foot_s1 vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.25 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xf_s1 foot_s1 vbn fs_s1 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xfs_s1 fs_s1 t0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* segment of 2 units, bit t1
xhs_s2 hs_s2 t1_bar vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xh_s2 head_s2 vbp hs_s2 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xpp_s2 outn inp head_s2 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xpn_s2 outp inn head_s2 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xnp_s2 outn inp foot_s2 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.25 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xnn_s2 outp inn foot_s2 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.25 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xf_s2 foot_s2 vbn fs_s2 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=1.5 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xfs_s2 fs_s2 t1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16

* segment of 4 units, bit t2
xhs_s4 hs_s4 t2_bar vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
xh_s4 head_s4 vbp hs_s4 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xpp_s4 outn inp head_s4 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xpn_s4 outp inn head_s4 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xnp_s4 outn inp foot_s4 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.25 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xnn_s4 outp inn foot_s4 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.25 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xf_s4 foot_s4 vbn fs_s4 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1.5 nf=4 ad=0.87 as=1.305 pd=7.16 ps=10.74
xfs_s4 fs_s4 t2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74

* segment of 8 units, bit t3
xhs_s8 hs_s8 t3_bar vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
xh_s8 head_s8 vbp hs_s8 vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=2 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
xpp_s8 outn inp head_s8 vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xpn_s8 outp inn head_s8 vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xnp_s8 outn inp foot_s8 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.25 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xnn_s8 outp inn foot_s8 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.25 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xf_s8 foot_s8 vbn fs_s8 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=1.5 nf=8 ad=1.74 as=2.175 pd=14.32 ps=17.9
xfs_s8 fs_s8 t3 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9

* segment of 16 units, bit t4
xhs_s16 hs_s16 t4_bar vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=16 ad=2.32 as=2.61 pd=20.64 ps=23.22
xh_s16 head_s16 vbp hs_s16 vdd sky130_fd_pr__pfet_01v8_lvt w=128 l=2 nf=16 ad=18.56 as=20.88 pd=132.64 ps=149.22
xpp_s16 outn inp head_s16 vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
xpn_s16 outp inn head_s16 vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
xnp_s16 outn inp foot_s16 vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.25 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
xnn_s16 outp inn foot_s16 vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.25 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
xf_s16 foot_s16 vbn fs_s16 vss sky130_fd_pr__nfet_01v8_lvt w=24 l=1.5 nf=16 ad=3.48 as=3.915 pd=28.64 ps=32.22
xfs_s16 fs_s16 t4 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=16 ad=2.32 as=2.61 pd=20.64 ps=23.22

.ends gm_trim
