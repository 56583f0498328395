* ----------------------------------------------------------------------------
* fixture.spice    off-chip lattice balun and board parts
* ----------------------------------------------------------------------------

* lattice balun 50 -> 400 ohm centred at 2.44 GHz: X = sqrt(50 * 400) = 141 ohm,
* L = 9.22 nH and C = 0.461 pF, each with Q 20 as a series loss of X / 20
.subckt balun port outp outn
l1  port  n1    9.2246n
r1  n1    outp  7.071
l2  0     n2    9.2246n
r2  n2    outn  7.071
c1  port  n3    0.46123p
r3  n3    outn  7.071
c2  0     n4    0.46123p
r4  n4    outp  7.071
.ends balun

* pad, ESD and bond estimate at each RF pin
.subckt rf_pads rfp rfn
cpadp rfp 0 0.3p
cpadn rfn 0 0.3p
.ends rf_pads

* LO load as the core presents it: wires and three quads with RF and IF returned
* through about the source and gate impedances; 45 fF a line is the drawn
* cell's lines (37 fF, lines at tt, extracted) and the 8 fF from the ring
.subckt lo_load l1p l1n l2p l2n l3p l3n
cw1 l1p 0 45f
cw2 l1n 0 45f
cw3 l2p 0 45f
cw4 l2n 0 45f
cw5 l3p 0 45f
cw6 l3n 0 45f
rrp rfp 0 200
rrn rfn 0 200
xq1 rfp rfn l1p l1n i1p i1n 0 mixer_quad
xq2 rfp rfn l2p l2n i2p i2n 0 mixer_quad
xq3 rfp rfn l3p l3n i3p i3n 0 mixer_quad
ci1p i1p 0 0.3p
ci1n i1n 0 0.3p
ci2p i2p 0 0.3p
ci2n i2n 0 0.3p
ci3p i3p 0 0.3p
ci3n i3n 0 0.3p
.ends lo_load
