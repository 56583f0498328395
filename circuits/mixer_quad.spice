* ----------------------------------------------------------------------------
* mixer_quad.spice    double-balanced passive NMOS switch quad
* ----------------------------------------------------------------------------

.subckt mixer_quad rfp rfn lop lon ifp ifn vss

* switches
* W 5u in 2 fingers: Ron about 90 ohm with the gate at the full supply. The IF
* side holds its charge (Cac and the Gm gates), so away from the third harmonic
* each quad loads the pins with about two Ron; three quads at W 10u pulled the
* 400 ohm pins down to about 30 ohm and cost 2 dB of gain against W 5u.
xm1 ifp lop rfp vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
xm2 ifn lop rfn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
xm3 ifn lon rfp vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
xm4 ifp lon rfn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16

.ends mixer_quad
