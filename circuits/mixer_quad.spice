* ----------------------------------------------------------------------------
* mixer_quad.spice    double-balanced passive NMOS switch quad
* ----------------------------------------------------------------------------

.subckt mixer_quad rfp rfn lop lon ifp ifn vss

* switches
* W 10u in 4 fingers of 2.5u: Ron about 45 ohm with the gate at the full supply,
* small beside the 200 ohm a side that the balun presents; L minimum for speed
xm1 ifp lop rfp vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74
xm2 ifn lop rfn vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74
xm3 ifn lon rfp vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74
xm4 ifp lon rfn vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74

.ends mixer_quad
