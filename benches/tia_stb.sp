tia_stb
* ----------------------------------------------------------------------------
* tia_stb.sp    TIA loop gain, differential and common mode
* ----------------------------------------------------------------------------

* supplies and bias
vdda   vdda 0 {vdd}
vddb   vddb 0 {vdd}
vrect  vrect 0 0.7

* loop broken at the amplifier outputs
* Each copy carries a series voltage probe and a shunt current probe on both
* sides (Middlebrook's double injection), driven in the differential or the
* common mode. The source is the core itself, LO held at one instant and trims
* at mid: its outputs are about 1.2 to 2 kohm a side with 1.5 pF, which sets the
* noise gain, and its vcm feeds the amplifier. Load: the rectifier's coupling
* capacitor and bias resistor, its gates and 20 fF of wire.
.include circuits/core.spice
.subckt stb_loop vdd ibg ibt opa ona opf onf vrect vp=0 vn=0 ip=0 in=0
xcore  vdd 0 rfp rfn vdd 0 0 vdd vdd 0 0 0 0 0 vdd 0 0 0 0 vdd ibg inp inn vcm core
rsp    rfp  0 200
rsn    rfn  0 200
cpp    rfp  0 0.3p
cpn    rfn  0 0.3p
xamp   vdd 0 inp inn vcm ibt opa ona cms tia_amplifier
vprp   opf  opa dc 0 ac {vp}
vprn   onf  ona dc 0 ac {vn}
iprp   0    opa dc 0 ac {ip}
iprn   0    ona dc 0 ac {in}
xfb    0 inp inn opf onf cms outp outn tia_feedback
cwip   inp  0 20f
cwin   inn  0 20f
ccp    outp rp 0.6p
ccn    outn rn 0.6p
crp    rp   0 30f
crn    rn   0 30f
rrp    rp   vrect 130k
rrn    rn   vrect 130k
cwp    outp 0 20f
cwn    outn 0 20f
.ends stb_loop

iig1   0 ig1 5u
iig2   0 ig2 5u
iig3   0 ig3 5u
iig4   0 ig4 5u
iib1   vdda ib1 5u
iib2   vdda ib2 5u
iib3   vdda ib3 5u
iib4   vdda ib4 5u
xdmv   vdda ig1 ib1 dva dvb dvf dvg vrect stb_loop vp=1 vn=-1
xdmi   vdda ig2 ib2 dia dib dif dig vrect stb_loop ip=1 in=-1
xcmv   vdda ig3 ib3 cva cvb cvf cvg vrect stb_loop vp=1 vn=1
xcmi   vdda ig4 ib4 cia cib cif cig vrect stb_loop ip=1 in=1

* closed loop on the core, for the transimpedance and the operating point
vddc   vddc 0 {vdd}
iigb   0 igb 5u
iibb   vddb ibb 5u
xcoreb vddc 0 rfpb rfnb vddc 0 0 vddc vddc 0 0 0 0 0 vddc 0 0 0 0 vddc igb inpb innb vcmb core
rspb   rfpb 0 200
rsnb   rfnb 0 200
xtia   vddb 0 inpb innb vcmb ibb outpb outnb tia
iinp   0 inpb dc 0 ac 0.5
iinn   0 innb dc 0 ac -0.5
cwipb  inpb 0 20f
cwinb  innb 0 20f
ccpb   outpb rpb 0.6p
ccnb   outnb rnb 0.6p
crpb   rpb  0 30f
crnb   rnb  0 30f
rrpb   rpb  vrect 130k
rrnb   rnb  vrect 130k
cwpb   outpb 0 20f
cwnb   outnb 0 20f

.control
* vcm is the core's own at each corner
set pm_min = 1000
set cm_pm_min = 1000
set ugf_min = 1e6
set cm_ugf_min = 1e6
set zt_min = 1e6
set loss_max = -1e6
set p_max = 0
set tail_min = 10
set load_min = 10
set sink_min = 10
set cmfb_min = 10

repeat 1
  * operating point
  op
  let p_mw = -i(vddb)*v(vddb)*1e3
  let m_tail = @m.xtia.xamplifier.xmt.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xtia.xamplifier.xmt.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let m_l1 = abs(@m.xtia.xamplifier.xm3.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xtia.xamplifier.xm3.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let m_l2 = abs(@m.xtia.xamplifier.xm4.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xtia.xamplifier.xm4.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let m_s1 = @m.xtia.xamplifier.xm7.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xtia.xamplifier.xm7.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let m_s2 = @m.xtia.xamplifier.xm8.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xtia.xamplifier.xm8.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let m_ct = @m.xtia.xamplifier.xmct.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xtia.xamplifier.xmct.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let m_load = min(m_l1, m_l2)
  let m_sink = min(m_s1, m_s2)
  if m_tail < $tail_min
    set tail_min = "$&m_tail"
  end
  if m_load < $load_min
    set load_min = "$&m_load"
  end
  if m_sink < $sink_min
    set sink_min = "$&m_sink"
  end
  if m_ct < $cmfb_min
    set cmfb_min = "$&m_ct"
  end
  if p_mw > $p_max
    set p_max = "$&p_mw"
  end

  * transimpedance at 5 MHz against 10 kHz, with the core's output resistance
  ac lin 1 5meg 5meg
  let zt5 = mag(v(outpb) - v(outnb))
  set zt5v = "$&zt5"

  * loop gains
  ac dec 40 10k 10g
  let ztlf = mag(v(outpb)[0] - v(outnb)[0])
  let zt5 = $zt5v
  let loss = 20*log10(ztlf/zt5)
  let ztk = zt5/1000
  if ztk < $zt_min
    set zt_min = "$&ztk"
  end
  if loss > $loss_max
    set loss_max = "$&loss"
  end
  let n = length(frequency)

  * differential
  let tv = -(v(dva) - v(dvb))/(v(dvf) - v(dvg))
  let il = -i(v.xdmi.vprp) + i(v.xdmi.vprn)
  let ti = (2 - il)/il
  let tl = (tv*ti - 1)/(tv + ti + 2)
  let tmag = mag(tl)
  let tph = 180*cph(tl)/pi
  let k = 1
  let kf = 0
  while k < n
    let tk = tmag[k]
    if tk < 1
      if kf < 0.5
        let kf = k
      end
    end
    let k = k + 1
  end
  let ta = tmag[kf-1]
  let tb = tmag[kf]
  let fa = mag(frequency[kf-1])
  let fb = mag(frequency[kf])
  let x = ln(ta)/(ln(ta) - ln(tb))
  let ugf = fa*exp(ln(fb/fa)*x)/1e6
  let pm = 180 + tph[kf-1] + x*(tph[kf] - tph[kf-1])
  if pm < $pm_min
    set pm_min = "$&pm"
  end
  if ugf < $ugf_min
    set ugf_min = "$&ugf"
  end

  * common mode
  let tv = -(v(cva) + v(cvb))/(v(cvf) + v(cvg))
  let il = -i(v.xcmi.vprp) - i(v.xcmi.vprn)
  let ti = (2 - il)/il
  let tl = (tv*ti - 1)/(tv + ti + 2)
  let tmag = mag(tl)
  let tph = 180*cph(tl)/pi
  let k = 1
  let kf = 0
  while k < n
    let tk = tmag[k]
    if tk < 1
      if kf < 0.5
        let kf = k
      end
    end
    let k = k + 1
  end
  let ta = tmag[kf-1]
  let tb = tmag[kf]
  let fa = mag(frequency[kf-1])
  let fb = mag(frequency[kf])
  let x = ln(ta)/(ln(ta) - ln(tb))
  let ugf = fa*exp(ln(fb/fa)*x)/1e6
  let pm = 180 + tph[kf-1] + x*(tph[kf] - tph[kf-1])
  if pm < $cm_pm_min
    set cm_pm_min = "$&pm"
  end
  if ugf < $cm_ugf_min
    set cm_ugf_min = "$&ugf"
  end
end

echo "pm_deg = $pm_min"
echo "cm_pm_deg = $cm_pm_min"
echo "ugf_mhz = $ugf_min"
echo "cm_ugf_mhz = $cm_ugf_min"
echo "zt_5mhz_kohm = $zt_min"
echo "zt_loss_5mhz_db = $loss_max"
echo "tia_power_mw = $p_max"
echo "margin_tail = $tail_min"
echo "margin_load = $load_min"
echo "margin_sink = $sink_min"
echo "margin_cmfb_tail = $cmfb_min"
.endc
.end
