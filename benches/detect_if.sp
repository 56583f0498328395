detect_if
* ----------------------------------------------------------------------------
* detect_if.sp    decisions on 5 % steps at the IF's extremes
* ----------------------------------------------------------------------------

* supplies and bias
vddr   vddr 0 {vdd}
vddc   vddc 0 {vdd}
iibr   vddr ibr 5u
iibc   vddc ibc 5u

* IF at the TIA output
* A first reading at 30 mV and 4.7 MHz brings the holds and the comparator to
* their working levels. Then 68 readings of 600 ns: 34 at 4.7 MHz and 34 at
* 5.3 MHz, with the phase running on, so the readings start at 8 phases over
* an IF period. Each IF has 17 readings at 30 mV and 17 at 7 mV, stepping by
* 5 % in the pattern a, 1.05a, 1.1025a, 1.05a: up twice and down twice.
.param t_if = 21u
bk     kf   0 v = floor(time/600n) - 1
bam    am   0 v = time < 600n ? 30m : ((v(kf) - 34*floor(v(kf)/34)) < 17 ? 30m : 7m)
+ * pow(1.05, (v(kf) - 4*floor(v(kf)/4)) == 0 ? 0 : ((v(kf) - 4*floor(v(kf)/4)) == 2 ? 2 : 1))
bph    ph   0 v = time < t_if ? 4.7e6*time : 4.7e6*t_if + 5.3e6*(time - t_if)
bifp   ifp  0 v = 0.7 + v(am)/2*sin(2*pi*v(ph))
bifn   ifn  0 v = 0.7 - v(am)/2*sin(2*pi*v(ph))

* sequencer edges: int cycles 6-19, hold cycle 20, az 21, clk 22, dump 23;
* the readings go to A and B in turn, the first to A
vint   ints 0 pulse(0 {vdd} 150n 100p 100p 349.9n 600n)
vha    has  0 pulse(0 {vdd} 500n 100p 100p 24.9n 1200n)
vhb    hbs  0 pulse(0 {vdd} 1100n 100p 100p 24.9n 1200n)
vaz    azs  0 pulse(0 {vdd} 525n 100p 100p 24.9n 600n)
vclk   clks 0 pulse(0 {vdd} 550n 100p 100p 24.9n 600n)
vdump  dumps 0 pulse(0 {vdd} 575n 100p 100p 24.9n 600n)
rint   ints  int    100
rha    has   hold_a 100
rhb    hbs   hold_b 100
raz    azs   az     100
rclk   clks  clk    100
rdump  dumps dump   100

* chain
cwp    ifp  0 20f
cwn    ifn  0 20f
xrect  vddr 0 ifp ifn ibr int dump hold_a hold_b ha hb rect
cwa    ha   0 10f
cwb    hb   0 10f
xcomp  vddc 0 ha hb ibc az clk q comp
cq     q    0 5f

.ic v(q)=0
.options reltol=1e-4 gmin=1e-15

.control
tran 0.1n 41.4u
linearize v(ha) v(hb) v(q) v(am)

* Frame k holds its reading at cycle 20 and compares it with frame k-1's on
* the other cap; q is high when ha > hb, and a held reading falls as the
* amplitude rises.
let right = 0
let wrong = 0
let k = 2
while k < 69
  let now = 6000*k + 3000
  let before = now - 6000
  let rise = 0
  if v(am)[now] > v(am)[before]
    let rise = 1
  end
  let a_new = 1
  if k - 2*floor(k/2) = 1
    let a_new = 0
  end
  let expect = 1
  if a_new = rise
    let expect = 0
  end
  let dec = 0
  if v(q)[6000*k + 5990] > 0.9
    let dec = 1
  end
  if dec = expect
    let right = right + 1
  else
    let wrong = wrong + 1
    let ra = 1e3*v(ha)[6000*k + 5240]
    let rb = 1e3*v(hb)[6000*k + 5240]
    echo "wrong decision on frame $&k: ha $&ra mV, hb $&rb mV, q $&dec"
  end
  let k = k + 1
end
echo "right_decisions = $&right"
echo "wrong_decisions = $&wrong"

* spread of the 7 mV readings held at the base amplitude, at each IF
let worst = 0
foreach first 18 52
  let lo = 10
  let hi = 0
  let k = $first
  while k < $first + 17
    if k - 1 - 4*floor((k - 1)/4) = 0
      let held = v(ha)[6000*k + 5240]
      if k - 2*floor(k/2) = 1
        let held = v(hb)[6000*k + 5240]
      end
      let lo = min(lo, held)
      let hi = max(hi, held)
    end
    let k = k + 1
  end
  let worst = max(worst, hi - lo)
end
let spread = 1e3*worst
echo "spread_7mv_mv = $&spread"
.endc
.end
