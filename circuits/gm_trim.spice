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

* A unit is a header of 8u/2u (1 uA at Vsg near 0.55 V at tt), inverters of
* 5u a side (0.35 p, 0.26 n; weak inversion, gm/Id near 24 n and 17 p) and a
* footer of 7.5u/1.5u (Vdsat near 0.08 V). The header and footer are shared by
* the two sides of a segment: their nodes are AC ground for the differential
* input, so gm is gm_n + gm_p a side with no bypass capacitor.
*
* Weights are set by W, with few long fingers, because every drawn finger is a
* device of its own in the extracted runs. A narrow finger carries less
* current per um than a wide one at the same bias, so every header and footer
* finger is 7.5u or wider and every inverter finger 5u or wider; the mid-code
* carry step is then 1.02 to 1.22 LSB over the corners (gm). The segments of 4 units and more are built as halves a
* and b, placed mirrored about the centre of the drawn cell for a common
* centroid of the three paths; the 2-unit and 1-unit segments are too small to
* halve and sit at the centre.

* main segment, 84 units, always on
xh_maina   head_maina vbp    vdd        vdd sky130_fd_pr__pfet_01v8_lvt w=336  l=2    nf=4 ad=48.72 as=73.08 pd=337.2 ps=505.7
xpp_maina  outn       inp    head_maina vdd sky130_fd_pr__pfet_01v8_lvt w=210  l=0.35 nf=2 ad=60.9 as=30.45 pd=421.2 ps=210.6
xpn_maina  outp       inn    head_maina vdd sky130_fd_pr__pfet_01v8_lvt w=210  l=0.35 nf=2 ad=30.45 as=30.45 pd=210.6 ps=210.6
xnp_maina  outn       inp    foot_maina vss sky130_fd_pr__nfet_01v8_lvt w=210  l=0.26 nf=2 ad=60.9 as=30.45 pd=421.2 ps=210.6
xnn_maina  outp       inn    foot_maina vss sky130_fd_pr__nfet_01v8_lvt w=210  l=0.26 nf=2 ad=30.45 as=30.45 pd=210.6 ps=210.6
xf_maina   foot_maina vbn    vss        vss sky130_fd_pr__nfet_01v8_lvt w=315  l=1.5  nf=3 ad=60.9 as=60.9 pd=421.2 ps=421.2
xh_mainb   head_mainb vbp    vdd        vdd sky130_fd_pr__pfet_01v8_lvt w=336  l=2    nf=4 ad=48.72 as=73.08 pd=337.2 ps=505.7
xpp_mainb  outn       inp    head_mainb vdd sky130_fd_pr__pfet_01v8_lvt w=210  l=0.35 nf=2 ad=60.9 as=30.45 pd=421.2 ps=210.6
xpn_mainb  outp       inn    head_mainb vdd sky130_fd_pr__pfet_01v8_lvt w=210  l=0.35 nf=2 ad=30.45 as=30.45 pd=210.6 ps=210.6
xnp_mainb  outn       inp    foot_mainb vss sky130_fd_pr__nfet_01v8_lvt w=210  l=0.26 nf=2 ad=60.9 as=30.45 pd=421.2 ps=210.6
xnn_mainb  outp       inn    foot_mainb vss sky130_fd_pr__nfet_01v8_lvt w=210  l=0.26 nf=2 ad=30.45 as=30.45 pd=210.6 ps=210.6
xf_mainb   foot_mainb vbn    vss        vss sky130_fd_pr__nfet_01v8_lvt w=315  l=1.5  nf=3 ad=60.9 as=60.9 pd=421.2 ps=421.2

* segment of 16 units, bit t4
* Source switches cut the current of a disabled segment and leave its gates
* on the input; their drop is a few mV at 1 uA a unit.
xhs_s16a   hs_s16a    t4_bar vdd        vdd sky130_fd_pr__pfet_01v8     w=8    l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xh_s16a    head_s16a  vbp    hs_s16a    vdd sky130_fd_pr__pfet_01v8_lvt w=64   l=2    nf=1 ad=18.56 as=18.56 pd=128.6 ps=128.6
xpp_s16a   outn       inp    head_s16a  vdd sky130_fd_pr__pfet_01v8_lvt w=40   l=0.35 nf=1 ad=11.6 as=5.8 pd=80.58 ps=40.29
xpn_s16a   outp       inn    head_s16a  vdd sky130_fd_pr__pfet_01v8_lvt w=40   l=0.35 nf=1 ad=11.6 as=5.8 pd=80.58 ps=40.29
xnp_s16a   outn       inp    foot_s16a  vss sky130_fd_pr__nfet_01v8_lvt w=40   l=0.26 nf=1 ad=11.6 as=5.8 pd=80.58 ps=40.29
xnn_s16a   outp       inn    foot_s16a  vss sky130_fd_pr__nfet_01v8_lvt w=40   l=0.26 nf=1 ad=11.6 as=5.8 pd=80.58 ps=40.29
xf_s16a    foot_s16a  vbn    fs_s16a    vss sky130_fd_pr__nfet_01v8_lvt w=60   l=1.5  nf=1 ad=17.4 as=17.4 pd=120.6 ps=120.6
xfs_s16a   fs_s16a    t4     vss        vss sky130_fd_pr__nfet_01v8     w=8    l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xhs_s16b   hs_s16b    t4_bar vdd        vdd sky130_fd_pr__pfet_01v8     w=8    l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xh_s16b    head_s16b  vbp    hs_s16b    vdd sky130_fd_pr__pfet_01v8_lvt w=64   l=2    nf=1 ad=18.56 as=18.56 pd=128.6 ps=128.6
xpp_s16b   outn       inp    head_s16b  vdd sky130_fd_pr__pfet_01v8_lvt w=40   l=0.35 nf=1 ad=11.6 as=5.8 pd=80.58 ps=40.29
xpn_s16b   outp       inn    head_s16b  vdd sky130_fd_pr__pfet_01v8_lvt w=40   l=0.35 nf=1 ad=11.6 as=5.8 pd=80.58 ps=40.29
xnp_s16b   outn       inp    foot_s16b  vss sky130_fd_pr__nfet_01v8_lvt w=40   l=0.26 nf=1 ad=11.6 as=5.8 pd=80.58 ps=40.29
xnn_s16b   outp       inn    foot_s16b  vss sky130_fd_pr__nfet_01v8_lvt w=40   l=0.26 nf=1 ad=11.6 as=5.8 pd=80.58 ps=40.29
xf_s16b    foot_s16b  vbn    fs_s16b    vss sky130_fd_pr__nfet_01v8_lvt w=60   l=1.5  nf=1 ad=17.4 as=17.4 pd=120.6 ps=120.6
xfs_s16b   fs_s16b    t4     vss        vss sky130_fd_pr__nfet_01v8     w=8    l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* segment of 8 units, bit t3
xhs_s8a    hs_s8a     t3_bar vdd        vdd sky130_fd_pr__pfet_01v8     w=4    l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xh_s8a     head_s8a   vbp    hs_s8a     vdd sky130_fd_pr__pfet_01v8_lvt w=32   l=2    nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xpp_s8a    outn       inp    head_s8a   vdd sky130_fd_pr__pfet_01v8_lvt w=20   l=0.35 nf=1 ad=5.8 as=2.9 pd=40.58 ps=20.29
xpn_s8a    outp       inn    head_s8a   vdd sky130_fd_pr__pfet_01v8_lvt w=20   l=0.35 nf=1 ad=5.8 as=2.9 pd=40.58 ps=20.29
xnp_s8a    outn       inp    foot_s8a   vss sky130_fd_pr__nfet_01v8_lvt w=20   l=0.26 nf=1 ad=5.8 as=2.9 pd=40.58 ps=20.29
xnn_s8a    outp       inn    foot_s8a   vss sky130_fd_pr__nfet_01v8_lvt w=20   l=0.26 nf=1 ad=5.8 as=2.9 pd=40.58 ps=20.29
xf_s8a     foot_s8a   vbn    fs_s8a     vss sky130_fd_pr__nfet_01v8_lvt w=30   l=1.5  nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
xfs_s8a    fs_s8a     t3     vss        vss sky130_fd_pr__nfet_01v8     w=4    l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhs_s8b    hs_s8b     t3_bar vdd        vdd sky130_fd_pr__pfet_01v8     w=4    l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xh_s8b     head_s8b   vbp    hs_s8b     vdd sky130_fd_pr__pfet_01v8_lvt w=32   l=2    nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xpp_s8b    outn       inp    head_s8b   vdd sky130_fd_pr__pfet_01v8_lvt w=20   l=0.35 nf=1 ad=5.8 as=2.9 pd=40.58 ps=20.29
xpn_s8b    outp       inn    head_s8b   vdd sky130_fd_pr__pfet_01v8_lvt w=20   l=0.35 nf=1 ad=5.8 as=2.9 pd=40.58 ps=20.29
xnp_s8b    outn       inp    foot_s8b   vss sky130_fd_pr__nfet_01v8_lvt w=20   l=0.26 nf=1 ad=5.8 as=2.9 pd=40.58 ps=20.29
xnn_s8b    outp       inn    foot_s8b   vss sky130_fd_pr__nfet_01v8_lvt w=20   l=0.26 nf=1 ad=5.8 as=2.9 pd=40.58 ps=20.29
xf_s8b     foot_s8b   vbn    fs_s8b     vss sky130_fd_pr__nfet_01v8_lvt w=30   l=1.5  nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
xfs_s8b    fs_s8b     t3     vss        vss sky130_fd_pr__nfet_01v8     w=4    l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* segment of 4 units, bit t2
xhs_s4a    hs_s4a     t2_bar vdd        vdd sky130_fd_pr__pfet_01v8     w=2    l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xh_s4a     head_s4a   vbp    hs_s4a     vdd sky130_fd_pr__pfet_01v8_lvt w=16   l=2    nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpp_s4a    outn       inp    head_s4a   vdd sky130_fd_pr__pfet_01v8_lvt w=10   l=0.35 nf=1 ad=2.9 as=1.45 pd=20.58 ps=10.29
xpn_s4a    outp       inn    head_s4a   vdd sky130_fd_pr__pfet_01v8_lvt w=10   l=0.35 nf=1 ad=2.9 as=1.45 pd=20.58 ps=10.29
xnp_s4a    outn       inp    foot_s4a   vss sky130_fd_pr__nfet_01v8_lvt w=10   l=0.26 nf=1 ad=2.9 as=1.45 pd=20.58 ps=10.29
xnn_s4a    outp       inn    foot_s4a   vss sky130_fd_pr__nfet_01v8_lvt w=10   l=0.26 nf=1 ad=2.9 as=1.45 pd=20.58 ps=10.29
xf_s4a     foot_s4a   vbn    fs_s4a     vss sky130_fd_pr__nfet_01v8_lvt w=15   l=1.5  nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
xfs_s4a    fs_s4a     t2     vss        vss sky130_fd_pr__nfet_01v8     w=2    l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhs_s4b    hs_s4b     t2_bar vdd        vdd sky130_fd_pr__pfet_01v8     w=2    l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xh_s4b     head_s4b   vbp    hs_s4b     vdd sky130_fd_pr__pfet_01v8_lvt w=16   l=2    nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpp_s4b    outn       inp    head_s4b   vdd sky130_fd_pr__pfet_01v8_lvt w=10   l=0.35 nf=1 ad=2.9 as=1.45 pd=20.58 ps=10.29
xpn_s4b    outp       inn    head_s4b   vdd sky130_fd_pr__pfet_01v8_lvt w=10   l=0.35 nf=1 ad=2.9 as=1.45 pd=20.58 ps=10.29
xnp_s4b    outn       inp    foot_s4b   vss sky130_fd_pr__nfet_01v8_lvt w=10   l=0.26 nf=1 ad=2.9 as=1.45 pd=20.58 ps=10.29
xnn_s4b    outp       inn    foot_s4b   vss sky130_fd_pr__nfet_01v8_lvt w=10   l=0.26 nf=1 ad=2.9 as=1.45 pd=20.58 ps=10.29
xf_s4b     foot_s4b   vbn    fs_s4b     vss sky130_fd_pr__nfet_01v8_lvt w=15   l=1.5  nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
xfs_s4b    fs_s4b     t2     vss        vss sky130_fd_pr__nfet_01v8     w=2    l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* segment of 2 units, bit t1
xhs_s2     hs_s2      t1_bar vdd        vdd sky130_fd_pr__pfet_01v8     w=2    l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xh_s2      head_s2    vbp    hs_s2      vdd sky130_fd_pr__pfet_01v8_lvt w=16   l=2    nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpp_s2     outn       inp    head_s2    vdd sky130_fd_pr__pfet_01v8_lvt w=10   l=0.35 nf=1 ad=2.9 as=1.45 pd=20.58 ps=10.29
xpn_s2     outp       inn    head_s2    vdd sky130_fd_pr__pfet_01v8_lvt w=10   l=0.35 nf=1 ad=2.9 as=1.45 pd=20.58 ps=10.29
xnp_s2     outn       inp    foot_s2    vss sky130_fd_pr__nfet_01v8_lvt w=10   l=0.26 nf=1 ad=2.9 as=1.45 pd=20.58 ps=10.29
xnn_s2     outp       inn    foot_s2    vss sky130_fd_pr__nfet_01v8_lvt w=10   l=0.26 nf=1 ad=2.9 as=1.45 pd=20.58 ps=10.29
xf_s2      foot_s2    vbn    fs_s2      vss sky130_fd_pr__nfet_01v8_lvt w=15   l=1.5  nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
xfs_s2     fs_s2      t1     vss        vss sky130_fd_pr__nfet_01v8     w=2    l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* segment of 1 unit, bit t0
xhs_s1     hs_s1      t0_bar vdd        vdd sky130_fd_pr__pfet_01v8     w=1    l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xh_s1      head_s1    vbp    hs_s1      vdd sky130_fd_pr__pfet_01v8_lvt w=8    l=2    nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpp_s1     outn       inp    head_s1    vdd sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35 nf=1 ad=1.45 as=0.725 pd=10.58 ps=5.29
xpn_s1     outp       inn    head_s1    vdd sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35 nf=1 ad=1.45 as=0.725 pd=10.58 ps=5.29
xnp_s1     outn       inp    foot_s1    vss sky130_fd_pr__nfet_01v8_lvt w=5    l=0.26 nf=1 ad=1.45 as=0.725 pd=10.58 ps=5.29
xnn_s1     outp       inn    foot_s1    vss sky130_fd_pr__nfet_01v8_lvt w=5    l=0.26 nf=1 ad=1.45 as=0.725 pd=10.58 ps=5.29
xf_s1      foot_s1    vbn    fs_s1      vss sky130_fd_pr__nfet_01v8_lvt w=7.5  l=1.5  nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xfs_s1     fs_s1      t0     vss        vss sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends gm_trim
