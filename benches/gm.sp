* ----------------------------------------------------------------------------
* gm.sp    core transconductance, trim and common-mode loop
* ----------------------------------------------------------------------------

* supply and bias
vsup vdd 0 {vdd}
iib 0 ib_gm 5u

* RF from the balun, 200 ohm a side, pads
vrfp rf_srcp 0 dc 0 ac 0.5
vrfn rf_srcn 0 dc 0 ac 0.5 180
rsrcp rf_srcp rfp 200
rsrcn rf_srcn rfn 200
cpadp rfp 0 0.3p
cpadn rfn 0 0.3p

* LO held static: path 1 passes, paths 2 and 3 open
vl1p lo1p 0 {vdd}
vl1n lo1n 0 0
vl2p lo2p 0 0
vl2n lo2n 0 0
vl3p lo3p 0 0
vl3n lo3n 0 0
rl1p lo1p l1p 50
rl1n lo1n l1n 50
rl2p lo2p l2p 50
rl2n lo2n l2n 50
rl3p lo3p l3p 50
rl3n lo3n l3n 50

* trim pins, mid code 10000 on both paths
vt20 tr20 0 0
vt21 tr21 0 0
vt22 tr22 0 0
vt23 tr23 0 0
vt24 tr24 0 {vdd}
vt30 tr30 0 0
vt31 tr31 0 0
vt32 tr32 0 0
vt33 tr33 0 0
vt34 tr34 0 {vdd}
rt20 tr20 t2_0 1k
rt21 tr21 t2_1 1k
rt22 tr22 t2_2 1k
rt23 tr23 t2_3 1k
rt24 tr24 t2_4 1k
rt30 tr30 t3_0 1k
rt31 tr31 t3_1 1k
rt32 tr32 t3_2 1k
rt33 tr33 t3_3 1k
rt34 tr34 t3_4 1k

.include circuits/core.spice
xdut vdd 0 rfp rfn l1p l1n l2p l2n l3p l3n t2_0 t2_1 t2_2 t2_3 t2_4
+ t3_0 t3_1 t3_2 t3_3 t3_4 ib_gm outp outn vcm core

* TIA stand-in. The inputs are held at vcm differentially (an AC short read
* by the 0 V sources); their common mode follows R_F (20k) and the input
* capacitance, built from the measured currents so that the common-mode loop
* can be broken at vinj without loading it.
vop outp hold_p 0
von outn hold_n 0
evcm vcm_copy 0 vcm 0 1
ehold_p hold_p vcm_copy cm_drive 0 1
ehold_n hold_n vcm_copy cm_drive 0 1
fcm_p 0 cm_fb vop 0.5
fcm_n 0 cm_fb von 0.5
rcm cm_fb 0 20k
ccm cm_fb 0 0.5p
vinj cm_drive cm_fb dc 0 ac 0

.control
save all
op

* idle power and levels
let vdd_v = v(vdd)
set supply = "$&vdd_v"
let power_mw = -i(vsup) * vdd_v * 1e3
echo "core_power_mw = $&power_mw"
echo "vcm_v = $&v(vcm)"
let cm_offset_mv = ((v(outp) + v(outn)) / 2 - v(vcm)) * 1e3
echo "out_cm_offset_mv = $&cm_offset_mv"

* Vds - Vdsat of the current sources outside the drawn cell. The extraction
* renumbers the drawn cell's devices, so no margin is printed for its headers
* and footers.
foreach device bias_mirror foot_trim cm_mirror
  let m = abs(@m.xdut.x{$device}.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.x{$device}.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  echo "margin_{$device} = $&m"
end
foreach device foot_source cm_tail cm_outp cm_refp
  let m = abs(@m.xdut.x{$device}.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.x{$device}.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  echo "margin_{$device} = $&m"
end

* path 1 transconductance at 5 MHz
ac lin 1 5e6 5e6
let gm1 = abs((i(vop) - i(von)) / (v(xdut.gate1p) - v(xdut.gate1n))) * 1e3
let gate_gain = abs((v(xdut.gate1p) - v(xdut.gate1n)) / (v(rfp) - v(rfn)))
echo "gm_ms = $&gm1"
echo "gate_per_pin = $&gate_gain"

* path 2 through its trim pins: codes 16, 15, 0, 31
alter vl1p dc = 0
alter vl2p dc = $supply
ac lin 1 5e6 5e6
let gm = abs((i(vop) - i(von)) / (v(xdut.gate2p) - v(xdut.gate2n))) * 1e3
set gm_16 = "$&gm"
alter vt24 dc = 0
alter vt23 dc = $supply
alter vt22 dc = $supply
alter vt21 dc = $supply
alter vt20 dc = $supply
ac lin 1 5e6 5e6
let gm = abs((i(vop) - i(von)) / (v(xdut.gate2p) - v(xdut.gate2n))) * 1e3
set gm_15 = "$&gm"
alter vt23 dc = 0
alter vt22 dc = 0
alter vt21 dc = 0
alter vt20 dc = 0
ac lin 1 5e6 5e6
let gm = abs((i(vop) - i(von)) / (v(xdut.gate2p) - v(xdut.gate2n))) * 1e3
set gm_0 = "$&gm"
alter vt24 dc = $supply
alter vt23 dc = $supply
alter vt22 dc = $supply
alter vt21 dc = $supply
alter vt20 dc = $supply
ac lin 1 5e6 5e6
let gm = abs((i(vop) - i(von)) / (v(xdut.gate2p) - v(xdut.gate2n))) * 1e3
set gm_31 = "$&gm"
let lsb = ($gm_31 - $gm_0) / 31
let ratio_0 = $gm_0 / $gm_16
let ratio_31 = $gm_31 / $gm_16
let carry = ($gm_16 - $gm_15) / lsb
echo "gm_path2_ms = $gm_16"
echo "gm_code0_ratio = $&ratio_0"
echo "gm_code31_ratio = $&ratio_31"
echo "gm_carry_step_lsb = $&carry"

* common-mode loop broken at vinj, mid code on every path. At high frequency
* the core's own output capacitance against the stand-in's gives a passive
* return ratio near +9 dB at 0 degrees; the margin is therefore the smallest
* 180 - |phase| over every 0 dB crossing, not only the first.
alter vt23 dc = 0
alter vt22 dc = 0
alter vt21 dc = 0
alter vt20 dc = 0
alter vrfp acmag = 0
alter vrfn acmag = 0
alter vinj acmag = 1
ac dec 100 1e3 1e9
let loop = -v(cm_fb) / v(cm_drive)
let loop_db = db(loop)
let margin = 180 - abs(180 / pi * ph(loop))
let near = abs(loop_db) lt 0.5
let candidate = margin + 1000 * (1 - near)
let pm = vecmin(candidate)
meas ac cm_ugf when loop_db = 0 fall = 1
let ugf_khz = cm_ugf / 1e3
let low_gain = loop_db[0]
echo "cm_pm_deg = $&pm"
echo "cm_ugf_khz = $&ugf_khz"
echo "cm_loop_gain_1khz_db = $&low_gain"
.endc

.end
