detect_start
* ----------------------------------------------------------------------------
* detect_start.sp    first decisions after power-up, in the search's order
* ----------------------------------------------------------------------------

* supplies and bias
vddt   vddt 0 {vdd}
vddr   vddr 0 {vdd}
vddc   vddc 0 {vdd}
iibtu  vddt ibtu 5u
iibru  vddr ibru 5u
iibcu  vddc ibcu 5u
iibtd  vddt ibtd 5u
iibrd  vddr ibrd 5u
iibcd  vddc ibcd 5u
vvcm   vcms 0 0.7
rvcm   vcms vcm 10k

* IF current from the core
* Amplitudes at the TIA output (R_F times the input current), one a 600 ns
* frame. Frames 0 and 1 read 7 mV, as at mid code; frames 2 to 5 are trials
* 5 % above and below it. Copy u starts with the larger amplitude, copy d
* with the smaller.
.param f_if = 5.02e6
* The frame's parity comes from time itself: a node holding the frame
* number can solve a hair below an integer and fail a comparison.
bodd   odd  0 v = floor(time/600n) - 2*floor(time/1200n)
bamu   amu  0 v = time < 1200n ? 7m : (v(odd) > 0.5 ? 6.65m : 7.35m)
bamd   amd  0 v = time < 1200n ? 7m : (v(odd) > 0.5 ? 7.35m : 6.65m)
bipu   0 tinpu i = v(amu)/2/20k*sin(2*pi*f_if*time)
binu   0 tinnu i = -v(amu)/2/20k*sin(2*pi*f_if*time)
bipd   0 tinpd i = v(amd)/2/20k*sin(2*pi*f_if*time)
bind   0 tinnd i = -v(amd)/2/20k*sin(2*pi*f_if*time)
cinpu  tinpu 0 1p
cinnu  tinnu 0 1p
cinpd  tinpd 0 1p
cinnd  tinnd 0 1p

* sequencer edges in the search's order: int cycles 6-19, hold cycle 20, az
* 21, clk 22, dump 23. Out of reset both holds and dump are high until the
* first edge (25 ns), so both caps start at the idle level. Frame 0 goes on
* both caps and frame 1, a reference, on B, neither compared. Every trial
* then goes on A and is compared with B, which is not written again.
vint   ints 0 pulse(0 {vdd} 150n 100p 100p 349.9n 600n)
vha    has  0 pwl(0 {vdd} 25n {vdd} 25.1n 0 500n 0 500.1n {vdd} 525n {vdd} 525.1n 0
+ 1700n 0 1700.1n {vdd} 1725n {vdd} 1725.1n 0 2300n 0 2300.1n {vdd} 2325n {vdd} 2325.1n 0
+ 2900n 0 2900.1n {vdd} 2925n {vdd} 2925.1n 0 3500n 0 3500.1n {vdd} 3525n {vdd} 3525.1n 0)
vhb    hbs  0 pwl(0 {vdd} 25n {vdd} 25.1n 0 500n 0 500.1n {vdd} 525n {vdd} 525.1n 0
+ 1100n 0 1100.1n {vdd} 1125n {vdd} 1125.1n 0)
vaz    azs  0 pulse(0 {vdd} 1725n 100p 100p 24.9n 600n)
vclk   clks 0 pulse(0 {vdd} 1750n 100p 100p 24.9n 600n)
vdump  dumps 0 pwl(0 {vdd} 25n {vdd} 25.1n 0 575n 0 575.1n {vdd} 600n {vdd} 600.1n 0
+ 1175n 0 1175.1n {vdd} 1200n {vdd} 1200.1n 0 1775n 0 1775.1n {vdd} 1800n {vdd} 1800.1n 0
+ 2375n 0 2375.1n {vdd} 2400n {vdd} 2400.1n 0 2975n 0 2975.1n {vdd} 3000n {vdd} 3000.1n 0
+ 3575n 0 3575.1n {vdd} 3600n {vdd})
rint   ints  int    100
rha    has   hold_a 100
rhb    hbs   hold_b 100
raz    azs   az     100
rclk   clks  clk    100
rdump  dumps dump   100

* two chains
xtiau  vddt 0 tinpu tinnu vcm ibtu ifpu ifnu tia
xrectu vddr 0 ifpu ifnu ibru int dump hold_a hold_b hau hbu rect
xcompu vddc 0 hau hbu ibcu az clk qu comp
xtiad  vddt 0 tinpd tinnd vcm ibtd ifpd ifnd tia
xrectd vddr 0 ifpd ifnd ibrd int dump hold_a hold_b had hbd rect
xcompd vddc 0 had hbd ibcd az clk qd comp
cwpu   ifpu 0 20f
cwnu   ifnu 0 20f
cwau   hau  0 10f
cwbu   hbu  0 10f
cqu    qu   0 5f
cwpd   ifpd 0 20f
cwnd   ifnd 0 20f
cwad   had  0 10f
cwbd   hbd  0 10f
cqd    qd   0 5f

.ic v(qu)=0 v(qd)=0
.options reltol=1e-4 gmin=1e-15

.control
* from the operating point, as at power-up
tran 0.1n 3.6u
linearize v(hau) v(hbu) v(had) v(hbd) v(qu) v(qd) v(vddt)

* Trial k is held on A at 600k + 500 ns and compared as clk falls at
* 600k + 575 ns; q is high when A holds the higher level, that is when the
* trial has the smaller amplitude.
let right = 0
let half = 0.5*v(vddt)[0]
let k = 2
while k < 6
  let odd = k - 2*floor(k/2)
  let qu_k = 0
  if v(qu)[6000*k + 5990] > half
    let qu_k = 1
  end
  let qd_k = 0
  if v(qd)[6000*k + 5990] > half
    let qd_k = 1
  end
  if qu_k = odd
    let right = right + 1
  end
  if qd_k = 1 - odd
    let right = right + 1
  end
  let au = 1e3*v(hau)[6000*k + 5740]
  let bu = 1e3*v(hbu)[6000*k + 5740]
  let ad = 1e3*v(had)[6000*k + 5740]
  let bd = 1e3*v(hbd)[6000*k + 5740]
  echo "trial $&k: u ha $&au hb $&bu q $&qu_k, d ha $&ad hb $&bd q $&qd_k"
  let k = k + 1
end
echo "right_decisions = $&right"

* How far B moves from just before the first write of A with a trial to the
* first compare, and then from one compare to the next; the mean of both
* copies. The first reading, written to both caps from their idle level,
* against the reference after it, for both copies.
let first = 1e3*((v(hbu)[17740] - v(hbu)[16950]) + (v(hbd)[17740] - v(hbd)[16950]))/2
let later = 1e3*((v(hbu)[35740] - v(hbu)[17740]) + (v(hbd)[35740] - v(hbd)[17740]))/6
let prime = 1e3*((v(hau)[10950] - v(hbu)[16950]) + (v(had)[10950] - v(hbd)[16950]))/2
echo "first_move_mv = $&first"
echo "later_move_mv = $&later"
echo "first_reading_offset_mv = $&prime"
.endc
.end
