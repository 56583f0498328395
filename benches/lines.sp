* ----------------------------------------------------------------------------
* lines.sp    capacitance of the drawn cell's LO and IF lines
* ----------------------------------------------------------------------------

vsup vdd 0 {vdd}

* RF pins behind the balun's 200 ohm a side
rsrcp rfp 0 200
rsrcn rfn 0 200

* LO lines at the supply, each in turn driven at 800 MHz
vl1p l1p 0 {vdd} ac 0
vl1n l1n 0 {vdd} ac 0
vl2p l2p 0 {vdd} ac 0
vl2n l2n 0 {vdd} ac 0
vl3p l3p 0 {vdd} ac 0
vl3n l3n 0 {vdd} ac 0

* IF lines at 0 V, as the coupling capacitors hold them, each in turn driven
vi1p if1p 0 0 ac 0
vi1n if1n 0 0 ac 0
vi2p if2p 0 0 ac 0
vi2n if2n 0 0 ac 0
vi3p if3p 0 0 ac 0
vi3n if3n 0 0 ac 0

* Gm inputs and outputs held where the core holds them, biases near theirs
vg1p g1p 0 {vdd/2}
vg1n g1n 0 {vdd/2}
vg2p g2p 0 {vdd/2}
vg2n g2n 0 {vdd/2}
vg3p g3p 0 {vdd/2}
vg3n g3n 0 {vdd/2}
vop outp 0 {vdd/2}
von outn 0 {vdd/2}
vbp vbp 0 {vdd - 0.55}
vbn vbn 0 0.5
rt20 0 t2_0 1k
rt21 0 t2_1 1k
rt22 0 t2_2 1k
rt23 0 t2_3 1k
rt24 vdd t2_4 1k
rt30 0 t3_0 1k
rt31 0 t3_1 1k
rt32 0 t3_2 1k
rt33 0 t3_3 1k
rt34 vdd t3_4 1k

xdut vdd 0 rfp rfn l1p l1n l2p l2n l3p l3n if1p if1n if2p if2n if3p if3n
+ g1p g1n g2p g2n g3p g3n outp outn vbp vbn t2_0 t2_1 t2_2 t2_3 t2_4
+ t3_0 t3_1 t3_2 t3_3 t3_4 mixgm

.control
op

* capacitance of each line with the others at AC ground; the results are
* kept in the constants plot, which outlives each analysis
setplot const
let lo = vector(6)
let if = vector(6)
let k = 0
foreach line 1p 1n 2p 2n 3p 3n
  alter vl$line ac = 1
  ac lin 1 800e6 800e6
  let c_ff = -imag(i(vl$line)) / (2 * pi * 800e6) * 1e15
  let const.lo[const.k] = c_ff
  echo "c_l$line = $&c_ff"
  alter vl$line ac = 0
  alter vi$line ac = 1
  ac lin 1 800e6 800e6
  let c_ff = -imag(i(vi$line)) / (2 * pi * 800e6) * 1e15
  let const.if[const.k] = c_ff
  echo "c_if$line = $&c_ff"
  alter vi$line ac = 0
  let const.k = const.k + 1
end
setplot const
let lo_spread = vecmax(lo) - vecmin(lo)
let if_spread = vecmax(if) - vecmin(if)
echo "lo_spread_ff = $&lo_spread"
echo "if_spread_ff = $&if_spread"
.endc
