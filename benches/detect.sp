detect
* ----------------------------------------------------------------------------
* detect.sp    readings, holds and decisions of the IF chain
* ----------------------------------------------------------------------------

* supplies and bias
vddt   vddt 0 {vdd}
vddr   vddr 0 {vdd}
vddc   vddc 0 {vdd}
iibt   vddt ibt 5u
iibr   vddr ibr 5u
iibc   vddc ibc 5u
vvcm   vcms 0 0.7
rvcm   vcms vcm 10k

* IF current from the core
* Amplitudes are given at the TIA output (R_F times the input current): one
* value per 400 ns reading, stepped at an IF zero crossing. In the last
* reading a 1 uA differential DC step (20 mV at the TIA output) arrives with
* the code change, at the start of the settle cycles.
vam    am   0 pwl(0u 0.03 0.4u 0.03 0.4001u 0.03 0.8u 0.03 0.8001u 0.027 1.2u 0.027 1.2001u 0.027
+ 1.6u 0.027 1.6001u 0.03 2u 0.03 2.0001u 0.007 2.4u 0.007 2.4001u 0 2.8u 0 2.8001u 0 3.2u 0
+ 3.2001u 0.007 3.6u 0.007 3.6001u 0.007 4u 0.007 4.0001u 0.0077 4.4u 0.0077 4.4001u 0.0077
+ 4.8u 0.0077 4.8001u 0.007 5.2u 0.007 5.2001u 0.03 5.6u 0.03 5.6001u 0.03 6u 0.03 6.0001u 0.03
+ 6.4u 0.03 6.4001u 0.03 6.8u 0.03 6.8001u 0.03 7.2u 0.03 7.2001u 0.03 7.6u 0.03 7.6001u 0.03
+ 8u 0.03 8.0001u 0.03 8.4u 0.03 8.4001u 0.03 8.8u 0.03 8.8001u 0.03 9.2u 0.03 9.2001u 0.03
+ 9.6u 0.03 9.6001u 0.03 10u 0.03 10.0001u 0.03 10.4u 0.03 10.4001u 0.007 10.8u 0.007 10.8001u 0.007
+ 11.2u 0.007 11.2001u 0.007 11.6u 0.007 11.6001u 0.007 12u 0.007)
vdcs   dcs  0 pwl(0 0 11600n 0 11600.1n 1u)
bip    0 tinp i = v(am)/2/20k*sin(2*pi*5e6*time) + v(dcs)/2
bin    0 tinn i = -v(am)/2/20k*sin(2*pi*5e6*time) - v(dcs)/2
cinp   tinp 0 1p
cinn   tinn 0 1p

* sequencer through buffer-like edges: int cycles 4-11, hold cycle 12, az 13,
* clk 14, dump 15
vint   ints 0 pulse(0 {vdd} 100n 100p 100p 199.9n 400n)
vha    has  0 pwl(0 0 300n 0 300.1n {vdd} 325n {vdd} 325.1n 0
+ 700n 0 700.1n {vdd} 725n {vdd} 725.1n 0 1500n 0 1500.1n {vdd} 1525n {vdd} 1525.1n 0
+ 2300n 0 2300.1n {vdd} 2325n {vdd} 2325.1n 0 3100n 0 3100.1n {vdd} 3125n {vdd} 3125.1n 0
+ 3900n 0 3900.1n {vdd} 3925n {vdd} 3925.1n 0 4700n 0 4700.1n {vdd} 4725n {vdd} 4725.1n 0
+ 5500n 0 5500.1n {vdd} 5525n {vdd} 5525.1n 0 6300n 0 6300.1n {vdd} 6325n {vdd} 6325.1n 0
+ 10700n 0 10700.1n {vdd} 10725n {vdd} 10725.1n 0 11500n 0 11500.1n {vdd} 11525n {vdd} 11525.1n 0)
vhb    hbs  0 pwl(0 0 1100n 0 1100.1n {vdd} 1125n {vdd} 1125.1n 0
+ 1900n 0 1900.1n {vdd} 1925n {vdd} 1925.1n 0 2700n 0 2700.1n {vdd} 2725n {vdd} 2725.1n 0
+ 3500n 0 3500.1n {vdd} 3525n {vdd} 3525.1n 0 4300n 0 4300.1n {vdd} 4325n {vdd} 4325.1n 0
+ 5100n 0 5100.1n {vdd} 5125n {vdd} 5125.1n 0 5900n 0 5900.1n {vdd} 5925n {vdd} 5925.1n 0
+ 6700n 0 6700.1n {vdd} 6725n {vdd} 6725.1n 0 7100n 0 7100.1n {vdd} 7125n {vdd} 7125.1n 0
+ 7500n 0 7500.1n {vdd} 7525n {vdd} 7525.1n 0 7900n 0 7900.1n {vdd} 7925n {vdd} 7925.1n 0
+ 8300n 0 8300.1n {vdd} 8325n {vdd} 8325.1n 0 8700n 0 8700.1n {vdd} 8725n {vdd} 8725.1n 0
+ 9100n 0 9100.1n {vdd} 9125n {vdd} 9125.1n 0 9500n 0 9500.1n {vdd} 9525n {vdd} 9525.1n 0
+ 9900n 0 9900.1n {vdd} 9925n {vdd} 9925.1n 0 10300n 0 10300.1n {vdd} 10325n {vdd} 10325.1n 0
+ 11100n 0 11100.1n {vdd} 11125n {vdd} 11125.1n 0 11900n 0 11900.1n {vdd} 11925n {vdd} 11925.1n 0)
vaz    azs  0 pulse(0 {vdd} 325n 100p 100p 24.9n 400n)
vclk   clks 0 pulse(0 {vdd} 350n 100p 100p 24.9n 400n)
vdump  dumps 0 pulse(0 {vdd} 375n 100p 100p 24.9n 400n)
rint   ints  int    100
rha    has   hold_a 100
rhb    hbs   hold_b 100
raz    azs   az     100
rclk   clks  clk    100
rdump  dumps dump   100

* chain
xtia   vddt 0 tinp tinn vcm ibt ifp ifn tia
cwp    ifp  0 20f
cwn    ifn  0 20f
xrect  vddr 0 ifp ifn ibr int dump hold_a hold_b ha hb rect
cwa    ha   0 10f
cwb    hb   0 10f
xcomp  vddc 0 ha hb ibc az clk q comp
cq     q    0 5f

* latches from a defined state
.ic v(q)=0

* Readings of a few millivolts are compared: the floating integrator, hold and
* storage nodes need a tighter reltol than the default. gmin's 1e-12 S across
* every junction would drain the hold caps far faster than the devices' own
* leakage does.
.options reltol=1e-4 gmin=1e-15

.control
* operating point margins, controls low
op
let m_tail = @m.xtia.xamplifier.xmt.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xtia.xamplifier.xmt.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let m_sink = @m.xtia.xamplifier.xm7.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xtia.xamplifier.xm7.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let m_load = abs(@m.xtia.xamplifier.xm3.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xtia.xamplifier.xm3.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let m_cmfb = @m.xtia.xamplifier.xmct.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xtia.xamplifier.xmct.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let m_rtail = @m.xrect.xmt.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xrect.xmt.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let m_rfol = @m.xrect.xmfs.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xrect.xmfs.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let m_l1 = @m.xrect.xl1t.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xrect.xl1t.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let m_l2 = @m.xrect.xl2t.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xrect.xl2t.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let m_l3 = @m.xrect.xl3t.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xrect.xl3t.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let m_rlim = min(m_l1, min(m_l2, m_l3))
let m_mo = abs(@m.xrect.xmo.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xrect.xmo.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let m_moc = abs(@m.xrect.xmoc.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xrect.xmoc.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let m_md = abs(@m.xrect.xmd.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xrect.xmd.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let m_rmir = min(m_mo, min(m_moc, m_md))
let m_rbg = abs(@m.xrect.xpbg.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xrect.xpbg.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let m_c1 = abs(@m.xcomp.xm1t.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcomp.xm1t.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let m_c2 = abs(@m.xcomp.xm2t.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcomp.xm2t.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let m_ctail = min(m_c1, m_c2)
echo "margin_tia_tail = $&m_tail"
echo "margin_tia_load = $&m_load"
echo "margin_tia_sink = $&m_sink"
echo "margin_tia_cmfb_tail = $&m_cmfb"
echo "margin_rect_tail = $&m_rtail"
echo "margin_rect_follower = $&m_rfol"
echo "margin_rect_limiter = $&m_rlim"
echo "margin_rect_mirror = $&m_rmir"
echo "margin_rect_bias = $&m_rbg"
echo "margin_comp_tail = $&m_ctail"

* thirty readings
tran 0.1n 12u
linearize v(ha) v(hb) v(q) v(vddt) i(vddt) i(vddr) i(vddc)

* decisions, and the readings compared at the start of az
let right = 0
let ra = 1e3*v(ha)[11240]
let rb = 1e3*v(hb)[11240]
let dec = 0
if v(q)[11990] > 0.5*v(vddt)[0]
  let dec = 1
end
if dec = 0
  let right = right + 1
end
echo "ha1_mv = $&ra"
echo "hb1_mv = $&rb"
echo "dec1 = $&dec"
let ra = 1e3*v(ha)[19240]
let rb = 1e3*v(hb)[19240]
let dec = 0
if v(q)[19990] > 0.5*v(vddt)[0]
  let dec = 1
end
if dec = 1
  let right = right + 1
end
echo "ha2_mv = $&ra"
echo "hb2_mv = $&rb"
echo "dec2 = $&dec"
let ra = 1e3*v(ha)[27240]
let rb = 1e3*v(hb)[27240]
let dec = 0
if v(q)[27990] > 0.5*v(vddt)[0]
  let dec = 1
end
if dec = 0
  let right = right + 1
end
echo "ha3_mv = $&ra"
echo "hb3_mv = $&rb"
echo "dec3 = $&dec"
let ra = 1e3*v(ha)[35240]
let rb = 1e3*v(hb)[35240]
let dec = 0
if v(q)[35990] > 0.5*v(vddt)[0]
  let dec = 1
end
if dec = 1
  let right = right + 1
end
echo "ha4_mv = $&ra"
echo "hb4_mv = $&rb"
echo "dec4 = $&dec"
let ra = 1e3*v(ha)[43240]
let rb = 1e3*v(hb)[43240]
let dec = 0
if v(q)[43990] > 0.5*v(vddt)[0]
  let dec = 1
end
if dec = 1
  let right = right + 1
end
echo "ha5_mv = $&ra"
echo "hb5_mv = $&rb"
echo "dec5 = $&dec"
let ra = 1e3*v(ha)[51240]
let rb = 1e3*v(hb)[51240]
let dec = 0
if v(q)[51990] > 0.5*v(vddt)[0]
  let dec = 1
end
if dec = 0
  let right = right + 1
end
echo "ha6_mv = $&ra"
echo "hb6_mv = $&rb"
echo "dec6 = $&dec"
echo "right_decisions = $&right"

* reading change for a tenth of the amplitude, the mean over both caps
let s30 = 1e3*((v(hb)[11990] - v(hb)[19990]) + (v(ha)[15990] - v(ha)[7990]))/2
let s7 = 1e3*((v(ha)[39990] - v(ha)[47990]) + (v(hb)[51990] - v(hb)[43990]))/2
echo "step_30mv_mv = $&s30"
echo "step_7mv_mv = $&s7"

* the same reading on A and B
let ab = 1e3*abs(v(hb)[59990] - v(ha)[63990])
echo "ab_mismatch_mv = $&ab"

* droop of A over 4 us, B written to the same level meanwhile
let dr = 1e3*abs(v(ha)[103990] - v(ha)[63990])
echo "droop_mv = $&dr"

* kickback: the cap not written moves only through the comparator
let kb = 0
let d = 1e3*abs(v(ha)[11990] - v(ha)[11000])
if d > kb
  let kb = d
end
let d = 1e3*abs(v(ha)[19990] - v(ha)[19000])
if d > kb
  let kb = d
end
let d = 1e3*abs(v(ha)[27990] - v(ha)[27000])
if d > kb
  let kb = d
end
let d = 1e3*abs(v(ha)[35990] - v(ha)[35000])
if d > kb
  let kb = d
end
let d = 1e3*abs(v(ha)[43990] - v(ha)[43000])
if d > kb
  let kb = d
end
let d = 1e3*abs(v(ha)[51990] - v(ha)[51000])
if d > kb
  let kb = d
end
let d = 1e3*abs(v(hb)[15990] - v(hb)[15000])
if d > kb
  let kb = d
end
let d = 1e3*abs(v(hb)[23990] - v(hb)[23000])
if d > kb
  let kb = d
end
let d = 1e3*abs(v(hb)[31990] - v(hb)[31000])
if d > kb
  let kb = d
end
let d = 1e3*abs(v(hb)[39990] - v(hb)[39000])
if d > kb
  let kb = d
end
let d = 1e3*abs(v(hb)[47990] - v(hb)[47000])
if d > kb
  let kb = d
end
echo "kickback_mv = $&kb"

* reading after a 20 mV DC step at the TIA output, against the one before
let ds = 1e3*abs(v(hb)[119990] - v(hb)[111990])
echo "dcstep_mv = $&ds"

* average power over two readings
let vd = v(vddt)[0]
let pt = -1e3*vd*mean(i(vddt)[56000,64000])
let pr = -1e3*vd*mean(i(vddr)[56000,64000])
let pc = -1e3*vd*mean(i(vddc)[56000,64000])
echo "tia_power_mw = $&pt"
echo "rect_power_mw = $&pr"
echo "comp_power_mw = $&pc"
.endc
.end
