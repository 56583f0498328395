* ----------------------------------------------------------------------------
* mixgm.spice    drawn core: three quads and three trimmed Gm
* ----------------------------------------------------------------------------

.subckt mixgm vdd vss rfp rfn l1p l1n l2p l2n l3p l3n
+ if1p if1n if2p if2n if3p if3n g1p g1n g2p g2n g3p g3n outp outn vbp vbn
+ t2_0 t2_1 t2_2 t2_3 t2_4 t3_0 t3_1 t3_2 t3_3 t3_4

* quads
xquad1 rfp rfn l1p l1n if1p if1n vss mixer_quad
xquad2 rfp rfn l2p l2n if2p if2n vss mixer_quad
xquad3 rfp rfn l3p l3n if3p if3n vss mixer_quad

* transconductors; path 1 is the reference, tied to mid code 10000
xgm1 vdd vss g1p g1n outp outn vbp vbn vss vss vss vss vdd gm_trim
xgm2 vdd vss g2p g2n outp outn vbp vbn t2_0 t2_1 t2_2 t2_3 t2_4 gm_trim
xgm3 vdd vss g3p g3n outp outn vbp vbn t3_0 t3_1 t3_2 t3_3 t3_4 gm_trim

.ends mixgm
