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
* value per 600 ns reading, stepped at an IF zero crossing. In the last
* reading a 1 uA differential DC step (20 mV at the TIA output) arrives with
* the code change, at the start of the settle cycles.
vam    am   0 pwl(0u 0.03 0.6u 0.03 0.6001u 0.03 1.2u 0.03 1.2001u 0.027 1.8u 0.027 1.8001u 0.027
+ 2.4u 0.027 2.4001u 0.03 3.0u 0.03 3.0001u 0.007 3.6u 0.007 3.6001u 0 4.2u 0 4.2001u 0
+ 4.8u 0 4.8001u 0.007 5.4u 0.007 5.4001u 0.007 6.0u 0.007 6.0001u 0.0077 6.6u 0.0077 6.6001u 0.0077
+ 7.2u 0.0077 7.2001u 0.007 7.8u 0.007 7.8001u 0.03 8.4u 0.03 8.4001u 0.03 9.0u 0.03 9.0001u 0.03
+ 9.6u 0.03 9.6001u 0.03 10.2u 0.03 10.2001u 0.03 10.8u 0.03 10.8001u 0.03 11.4u 0.03 11.4001u 0.03
+ 12.0u 0.03 12.0001u 0.03 12.6u 0.03 12.6001u 0.03 13.2u 0.03 13.2001u 0.03
+ 13.8u 0.03 13.8001u 0.03 14.4u 0.03 14.4001u 0.03 15.0u 0.03 15.0001u 0.03
+ 15.6u 0.03 15.6001u 0.007 16.2u 0.007 16.2001u 0.007 16.8u 0.007 16.8001u 0.007
+ 17.4u 0.007 17.4001u 0.007 18u 0.007)
vdcs   dcs  0 pwl(0 0 17400n 0 17400.1n 1u)
bip    0 tinp i = v(am)/2/20k*sin(2*pi*5e6*time) + v(dcs)/2
bin    0 tinn i = -v(am)/2/20k*sin(2*pi*5e6*time) - v(dcs)/2
cinp   tinp 0 1p
cinn   tinn 0 1p

* sequencer through buffer-like edges: int cycles 6-19, hold cycle 20, az 21,
* clk 22, dump 23
vint   ints 0 pulse(0 {vdd} 150n 100p 100p 349.9n 600n)
vha    has  0 pwl(0 0 500n 0 500.1n {vdd} 525n {vdd} 525.1n 0
+ 1100n 0 1100.1n {vdd} 1125n {vdd} 1125.1n 0 2300n 0 2300.1n {vdd} 2325n {vdd} 2325.1n 0
+ 3500n 0 3500.1n {vdd} 3525n {vdd} 3525.1n 0 4700n 0 4700.1n {vdd} 4725n {vdd} 4725.1n 0
+ 5900n 0 5900.1n {vdd} 5925n {vdd} 5925.1n 0 7100n 0 7100.1n {vdd} 7125n {vdd} 7125.1n 0
+ 8300n 0 8300.1n {vdd} 8325n {vdd} 8325.1n 0 9500n 0 9500.1n {vdd} 9525n {vdd} 9525.1n 0
+ 16100n 0 16100.1n {vdd} 16125n {vdd} 16125.1n 0 17300n 0 17300.1n {vdd} 17325n {vdd} 17325.1n 0)
vhb    hbs  0 pwl(0 0 1700n 0 1700.1n {vdd} 1725n {vdd} 1725.1n 0
+ 2900n 0 2900.1n {vdd} 2925n {vdd} 2925.1n 0 4100n 0 4100.1n {vdd} 4125n {vdd} 4125.1n 0
+ 5300n 0 5300.1n {vdd} 5325n {vdd} 5325.1n 0 6500n 0 6500.1n {vdd} 6525n {vdd} 6525.1n 0
+ 7700n 0 7700.1n {vdd} 7725n {vdd} 7725.1n 0 8900n 0 8900.1n {vdd} 8925n {vdd} 8925.1n 0
+ 10100n 0 10100.1n {vdd} 10125n {vdd} 10125.1n 0 10700n 0 10700.1n {vdd} 10725n {vdd} 10725.1n 0
+ 11300n 0 11300.1n {vdd} 11325n {vdd} 11325.1n 0 11900n 0 11900.1n {vdd} 11925n {vdd} 11925.1n 0
+ 12500n 0 12500.1n {vdd} 12525n {vdd} 12525.1n 0 13100n 0 13100.1n {vdd} 13125n {vdd} 13125.1n 0
+ 13700n 0 13700.1n {vdd} 13725n {vdd} 13725.1n 0 14300n 0 14300.1n {vdd} 14325n {vdd} 14325.1n 0
+ 14900n 0 14900.1n {vdd} 14925n {vdd} 14925.1n 0 15500n 0 15500.1n {vdd} 15525n {vdd} 15525.1n 0
+ 16700n 0 16700.1n {vdd} 16725n {vdd} 16725.1n 0 17900n 0 17900.1n {vdd} 17925n {vdd} 17925.1n 0)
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
tran 0.1n 18u
linearize v(ha) v(hb) v(q) v(vddt) i(vddt) i(vddr) i(vddc)

* decisions, and the readings compared at the start of az
let right = 0
let ra = 1e3*v(ha)[17240]
let rb = 1e3*v(hb)[17240]
let dec = 0
if v(q)[17990] > 0.5*v(vddt)[0]
  let dec = 1
end
if dec = 0
  let right = right + 1
end
echo "ha1_mv = $&ra"
echo "hb1_mv = $&rb"
echo "dec1 = $&dec"
let ra = 1e3*v(ha)[29240]
let rb = 1e3*v(hb)[29240]
let dec = 0
if v(q)[29990] > 0.5*v(vddt)[0]
  let dec = 1
end
if dec = 1
  let right = right + 1
end
echo "ha2_mv = $&ra"
echo "hb2_mv = $&rb"
echo "dec2 = $&dec"
let ra = 1e3*v(ha)[41240]
let rb = 1e3*v(hb)[41240]
let dec = 0
if v(q)[41990] > 0.5*v(vddt)[0]
  let dec = 1
end
if dec = 0
  let right = right + 1
end
echo "ha3_mv = $&ra"
echo "hb3_mv = $&rb"
echo "dec3 = $&dec"
let ra = 1e3*v(ha)[53240]
let rb = 1e3*v(hb)[53240]
let dec = 0
if v(q)[53990] > 0.5*v(vddt)[0]
  let dec = 1
end
if dec = 1
  let right = right + 1
end
echo "ha4_mv = $&ra"
echo "hb4_mv = $&rb"
echo "dec4 = $&dec"
let ra = 1e3*v(ha)[65240]
let rb = 1e3*v(hb)[65240]
let dec = 0
if v(q)[65990] > 0.5*v(vddt)[0]
  let dec = 1
end
if dec = 1
  let right = right + 1
end
echo "ha5_mv = $&ra"
echo "hb5_mv = $&rb"
echo "dec5 = $&dec"
let ra = 1e3*v(ha)[77240]
let rb = 1e3*v(hb)[77240]
let dec = 0
if v(q)[77990] > 0.5*v(vddt)[0]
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
let s30 = 1e3*((v(hb)[17990] - v(hb)[29990]) + (v(ha)[23990] - v(ha)[11990]))/2
let s7 = 1e3*((v(ha)[59990] - v(ha)[71990]) + (v(hb)[77990] - v(hb)[65990]))/2
echo "step_30mv_mv = $&s30"
echo "step_7mv_mv = $&s7"

* the same reading on A and B
let ab = 1e3*abs(v(hb)[89990] - v(ha)[95990])
echo "ab_mismatch_mv = $&ab"

* droop of A over 4 us, B written to the same level meanwhile
let dr = 1e3*abs(v(ha)[135990] - v(ha)[95990])
echo "droop_mv = $&dr"

* kickback: the cap not written moves only through the comparator
let kb = 0
let d = 1e3*abs(v(ha)[17990] - v(ha)[17000])
if d > kb
  let kb = d
end
let d = 1e3*abs(v(ha)[29990] - v(ha)[29000])
if d > kb
  let kb = d
end
let d = 1e3*abs(v(ha)[41990] - v(ha)[41000])
if d > kb
  let kb = d
end
let d = 1e3*abs(v(ha)[53990] - v(ha)[53000])
if d > kb
  let kb = d
end
let d = 1e3*abs(v(ha)[65990] - v(ha)[65000])
if d > kb
  let kb = d
end
let d = 1e3*abs(v(ha)[77990] - v(ha)[77000])
if d > kb
  let kb = d
end
let d = 1e3*abs(v(hb)[23990] - v(hb)[23000])
if d > kb
  let kb = d
end
let d = 1e3*abs(v(hb)[35990] - v(hb)[35000])
if d > kb
  let kb = d
end
let d = 1e3*abs(v(hb)[47990] - v(hb)[47000])
if d > kb
  let kb = d
end
let d = 1e3*abs(v(hb)[59990] - v(hb)[59000])
if d > kb
  let kb = d
end
let d = 1e3*abs(v(hb)[71990] - v(hb)[71000])
if d > kb
  let kb = d
end
echo "kickback_mv = $&kb"

* reading after a 20 mV DC step at the TIA output, against the one before
let ds = 1e3*abs(v(hb)[179990] - v(hb)[167990])
echo "dcstep_mv = $&ds"

* average power over two readings
let vd = v(vddt)[0]
let pt = -1e3*vd*mean(i(vddt)[84000,96000])
let pr = -1e3*vd*mean(i(vddr)[84000,96000])
let pc = -1e3*vd*mean(i(vddc)[84000,96000])
echo "tia_power_mw = $&pt"
echo "rect_power_mw = $&pr"
echo "comp_power_mw = $&pc"
.endc
.end
