comp_offset
* ----------------------------------------------------------------------------
* comp_offset.sp    comparator input offset by successive approximation
* ----------------------------------------------------------------------------

* supplies and bias
vdd    vdd  0 {vdd}
iiblo  vdd  iblo 5u
iibhi  vdd  ibhi 5u

* sequencer: az in cycle 13, clk in cycle 14 of each 400 ns reading
vaz    azs  0 pulse(0 {vdd} 325n 100p 100p 24.9n 400n)
vclk   clks 0 pulse(0 {vdd} 350n 100p 100p 24.9n 400n)
raz    azs  az  100
rclk   clks clk 100
caz    az   0 5f
cclk   clk  0 5f

* successive approximation of the input difference
* After each decision, in the dump cycle once q has settled, the difference
* moves by half the previous step toward the trip point: down if q is high,
* up if it is low. The first two readings only settle the storage nodes from
* the operating point, and their decisions are not used. The first step is
* 1 mV, so the search covers +-2 mV (20 times the offset's sigma); seven
* decisions end it within 16 uV, a twentieth of the row's limit. An offset
* beyond the range reads as 2 mV and fails the row.
vwin   win  0 pulse(0 1 385n 100p 100p 14.8n 400n)
vstp   stp  0 pwl(0 0 0.8u 0 0.8001u 40n 1.2u 40n 1.2001u 20n 1.6u 20n 1.6001u 10n 2u 10n 2.0001u 5n
+ 2.4u 5n 2.4001u 2.5n 2.8u 2.5n 2.8001u 1.25n 3.2u 1.25n 3.2001u 0.625n 3.6u 0.625n 3.6001u 0 4u 0)
bslo   0 dmlo i = (v(qlo) > 0.5*{vdd} ? -1 : 1)*v(stp)*v(win)
bshi   0 dmhi i = (v(qhi) > 0.5*{vdd} ? -1 : 1)*v(stp)*v(win)
cdmlo  dmlo 0 0.6p
cdmhi  dmhi 0 0.6p

* inputs at both ends of the hold range, through the hold caps' own capacitance
bplo   splo 0 v = 0.35 + v(dmlo)/2
bnlo   snlo 0 v = 0.35 - v(dmlo)/2
bphi   sphi 0 v = 0.90 + v(dmhi)/2
bnhi   snhi 0 v = 0.90 - v(dmhi)/2
rplo   splo inplo 10k
rnlo   snlo innlo 10k
rphi   sphi inphi 10k
rnhi   snhi innhi 10k
cplo   inplo 0 0.5p
cnlo   innlo 0 0.5p
cphi   inphi 0 0.5p
cnhi   innhi 0 0.5p

xclo   vdd 0 inplo innlo iblo az clk qlo comp
xchi   vdd 0 inphi innhi ibhi az clk qhi comp
cqlo   qlo  0 5f
cqhi   qhi  0 5f

* latches from a defined state
.ic v(qlo)=0 v(qhi)=0 v(dmlo)=0 v(dmhi)=0

* The storage nodes float during the decision: at the default reltol their
* charge drifts by about 1 mV input-referred from run to run.
.options reltol=1e-5

.control
* Steps of up to 1 ns between the clock edges: the offsets of two draws moved
* by less than 1 uV against steps of up to 0.2 ns, at less than half the CPU.
tran 1n 3.6u
let n = length(time)
let olo = 1e3*v(dmlo)[n-1]
let ohi = 1e3*v(dmhi)[n-1]
* the larger of the two, with its sign
let worst = olo
if abs(ohi) > abs(olo)
  let worst = ohi
end
echo "offset_mv = $&worst"
echo "offset_low_cm_mv = $&olo"
echo "offset_high_cm_mv = $&ohi"
.endc
.end
