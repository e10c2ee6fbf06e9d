* ======================================================================================================
* des_latch.sp: setup and hold of des's 1:2 sampling latches
* ======================================================================================================
.include header.spice
.include spice/div.sp
.include spice/des.sp
.include spice/sdly.sp
.options method=gear maxord=2
* KLU agrees with Sparse 1.3 at tt and ss_hot (doc/notes/270)
.options klu
* 100 G shunts: des's many bistable latches stall the DC operating point without them (doc/notes/052)
.options rshunt=1e10
.csparam vddc={vdd}
.param s1=0 s2=0 s3=0 s4=0 h5=0 h6=0 h7=0 h8=0
.param tre=100p tfe=178p

* --- bench --------------------------------------------------------------------------------------------
* release the reset about 70 ps before the first rckd rise, because a release closer to the edge may
* lose it (doc/notes/055)
vdd vdd 0 {vdd}
vrst rst 0 pwl(0 {vdd} 7.5p {vdd} 12.5p 0)
vrck rck 0 pulse(0 {vdd} 47.5p 5p 5p 13p 78.125p)

xs1 vdd 0 rck 0 rckd1 sdly
xv1 vdd 0 rckd1 rst ck1 ckb1 div
Nlp1 ckl1 ck1 vdd vdd pmos_slvt nfin=7 asej=1.547e-15 adej=1.547e-15 psej=5.215e-07 pdej=5.215e-07
Nln1 ckl1 ck1 0 0 nmos_slvt nfin=8 asej=1.768e-15 adej=1.768e-15 psej=5.96e-07 pdej=5.96e-07
vd1 rd1 0 pwl(0 0 {tre - s1 - 3p} 0 {tre - s1 + 3p} {vdd})
xd1 vdd 0 rd1 ck1 0 0 0 q0_1 q1_1 q2_1 q3_1 q4_1 q5_1 q6_1 q7_1 rck_1 des
xs2 vdd 0 rck 0 rckd2 sdly
xv2 vdd 0 rckd2 rst ck2 ckb2 div
Nlp2 ckl2 ck2 vdd vdd pmos_slvt nfin=7 asej=1.547e-15 adej=1.547e-15 psej=5.215e-07 pdej=5.215e-07
Nln2 ckl2 ck2 0 0 nmos_slvt nfin=8 asej=1.768e-15 adej=1.768e-15 psej=5.96e-07 pdej=5.96e-07
vd2 rd2 0 pwl(0 {vdd} {tre - s2 - 3p} {vdd} {tre - s2 + 3p} 0)
xd2 vdd 0 rd2 ck2 0 0 0 q0_2 q1_2 q2_2 q3_2 q4_2 q5_2 q6_2 q7_2 rck_2 des
xs3 vdd 0 rck 0 rckd3 sdly
xv3 vdd 0 rckd3 rst ck3 ckb3 div
Nlp3 ckl3 ck3 vdd vdd pmos_slvt nfin=7 asej=1.547e-15 adej=1.547e-15 psej=5.215e-07 pdej=5.215e-07
Nln3 ckl3 ck3 0 0 nmos_slvt nfin=8 asej=1.768e-15 adej=1.768e-15 psej=5.96e-07 pdej=5.96e-07
vd3 rd3 0 pwl(0 0 {tfe - s3 - 3p} 0 {tfe - s3 + 3p} {vdd})
xd3 vdd 0 rd3 ck3 0 0 0 q0_3 q1_3 q2_3 q3_3 q4_3 q5_3 q6_3 q7_3 rck_3 des
xs4 vdd 0 rck 0 rckd4 sdly
xv4 vdd 0 rckd4 rst ck4 ckb4 div
Nlp4 ckl4 ck4 vdd vdd pmos_slvt nfin=7 asej=1.547e-15 adej=1.547e-15 psej=5.215e-07 pdej=5.215e-07
Nln4 ckl4 ck4 0 0 nmos_slvt nfin=8 asej=1.768e-15 adej=1.768e-15 psej=5.96e-07 pdej=5.96e-07
vd4 rd4 0 pwl(0 {vdd} {tfe - s4 - 3p} {vdd} {tfe - s4 + 3p} 0)
xd4 vdd 0 rd4 ck4 0 0 0 q0_4 q1_4 q2_4 q3_4 q4_4 q5_4 q6_4 q7_4 rck_4 des
xs5 vdd 0 rck 0 rckd5 sdly
xv5 vdd 0 rckd5 rst ck5 ckb5 div
Nlp5 ckl5 ck5 vdd vdd pmos_slvt nfin=7 asej=1.547e-15 adej=1.547e-15 psej=5.215e-07 pdej=5.215e-07
Nln5 ckl5 ck5 0 0 nmos_slvt nfin=8 asej=1.768e-15 adej=1.768e-15 psej=5.96e-07 pdej=5.96e-07
vd5 rd5 0 pwl(0 {vdd} {tre + h5 - 3p} {vdd} {tre + h5 + 3p} 0)
xd5 vdd 0 rd5 ck5 0 0 0 q0_5 q1_5 q2_5 q3_5 q4_5 q5_5 q6_5 q7_5 rck_5 des
xs6 vdd 0 rck 0 rckd6 sdly
xv6 vdd 0 rckd6 rst ck6 ckb6 div
Nlp6 ckl6 ck6 vdd vdd pmos_slvt nfin=7 asej=1.547e-15 adej=1.547e-15 psej=5.215e-07 pdej=5.215e-07
Nln6 ckl6 ck6 0 0 nmos_slvt nfin=8 asej=1.768e-15 adej=1.768e-15 psej=5.96e-07 pdej=5.96e-07
vd6 rd6 0 pwl(0 0 {tre + h6 - 3p} 0 {tre + h6 + 3p} {vdd})
xd6 vdd 0 rd6 ck6 0 0 0 q0_6 q1_6 q2_6 q3_6 q4_6 q5_6 q6_6 q7_6 rck_6 des
xs7 vdd 0 rck 0 rckd7 sdly
xv7 vdd 0 rckd7 rst ck7 ckb7 div
Nlp7 ckl7 ck7 vdd vdd pmos_slvt nfin=7 asej=1.547e-15 adej=1.547e-15 psej=5.215e-07 pdej=5.215e-07
Nln7 ckl7 ck7 0 0 nmos_slvt nfin=8 asej=1.768e-15 adej=1.768e-15 psej=5.96e-07 pdej=5.96e-07
vd7 rd7 0 pwl(0 {vdd} {tfe + h7 - 3p} {vdd} {tfe + h7 + 3p} 0)
xd7 vdd 0 rd7 ck7 0 0 0 q0_7 q1_7 q2_7 q3_7 q4_7 q5_7 q6_7 q7_7 rck_7 des
xs8 vdd 0 rck 0 rckd8 sdly
xv8 vdd 0 rckd8 rst ck8 ckb8 div
Nlp8 ckl8 ck8 vdd vdd pmos_slvt nfin=7 asej=1.547e-15 adej=1.547e-15 psej=5.215e-07 pdej=5.215e-07
Nln8 ckl8 ck8 0 0 nmos_slvt nfin=8 asej=1.768e-15 adej=1.768e-15 psej=5.96e-07 pdej=5.96e-07
vd8 rd8 0 pwl(0 0 {tfe + h8 - 3p} 0 {tfe + h8 + 3p} {vdd})
xd8 vdd 0 rd8 ck8 0 0 0 q0_8 q1_8 q2_8 q3_8 q4_8 q5_8 q6_8 q7_8 rck_8 des

* --- measurements -------------------------------------------------------------------------------------
.control
* the ck6g4r edges (all eight divs are alike): first rise and first fall after the reset
tran 0.2p 240p 0 0.2p
let th = vddc/2
meas tran r_edge when v(ck1)=$&th rise=1
meas tran r_fall when v(ck1)=$&th fall=1 td=$&r_edge
let r_at_r = r_edge + 30e-12
let r_at_f = r_fall + 30e-12
let des_ck6g4r_rise_ps = r_edge*1e12
let des_ck6g4r_fall_ps = r_fall*1e12
print des_ck6g4r_rise_ps des_ck6g4r_fall_ps
set vth = "$&th"
set ter = "$&r_edge"
set tef = "$&r_fall"
set atr = "$&r_at_r"
set atf = "$&r_at_f"
alterparam tre = $ter
alterparam tfe = $tef
* the first rise within one UI of the first rck fall (68 ps), the fall one UI (+-8 ps) after it
if (r_edge lt 68e-12) or (r_edge gt 146e-12) or (abs(r_fall - r_edge - 78.125e-12) gt 8e-12)
  echo error: des_latch ck6g4r edges not where the cases expect them
end
setplot const
let th = $vth
let lo1 = -30e-12
let hi1 = 40e-12
let lo2 = -30e-12
let hi2 = 40e-12
let lo3 = -30e-12
let hi3 = 40e-12
let lo4 = -30e-12
let hi4 = 40e-12
let lo5 = -30e-12
let hi5 = 40e-12
let lo6 = -30e-12
let hi6 = 40e-12
let lo7 = -30e-12
let hi7 = 40e-12
let lo8 = -30e-12
let hi8 = 40e-12
repeat 7
  setplot const
  foreach i 1 2 3 4 5 6 7 8
    let midx = (lo$i + hi$i)/2
    let mid$i = midx
    set m = "$&midx"
    if $i lt 5
      alterparam s$i = $m
    else
      alterparam h$i = $m
    end
  end
  reset
  tran 0.2p 240p 0 0.2p
  meas tran lv1 find v(xd1.a1) at=$atr
  let pass1 = lv1 gt th
  meas tran lv2 find v(xd2.a1) at=$atr
  let pass2 = lv2 lt th
  meas tran lv3 find v(xd3.b1) at=$atf
  let pass3 = lv3 gt th
  meas tran lv4 find v(xd4.b1) at=$atf
  let pass4 = lv4 lt th
  meas tran lv5 find v(xd5.a1) at=$atr
  let pass5 = lv5 gt th
  meas tran lv6 find v(xd6.a1) at=$atr
  let pass6 = lv6 lt th
  meas tran lv7 find v(xd7.b1) at=$atf
  let pass7 = lv7 gt th
  meas tran lv8 find v(xd8.b1) at=$atf
  let pass8 = lv8 lt th
  set tp = $curplot
  foreach i 1 2 3 4 5 6 7 8
    let px = pass$i
    set pv = "$&px"
    setplot const
    let hi$i = hi$i + (mid$i - hi$i)*$pv
    let lo$i = lo$i + (mid$i - lo$i)*(1 - $pv)
    setplot $tp
  end
  setplot const
  destroy $tp
end
* a case that never passed, or passed at the bottom of the range, has no figure: fail
foreach i 1 2 3 4 5 6 7 8
  if (hi$i gt 39e-12) or (lo$i lt -29e-12)
    echo error: des_latch case $i has no pass/fail boundary inside -30..40 ps
  end
end
let des_setup_rise_d1_ps = hi1*1e12
let des_setup_rise_d0_ps = hi2*1e12
let des_setup_fall_d1_ps = hi3*1e12
let des_setup_fall_d0_ps = hi4*1e12
let des_hold_rise_d1_ps = hi5*1e12
let des_hold_rise_d0_ps = hi6*1e12
let des_hold_fall_d1_ps = hi7*1e12
let des_hold_fall_d0_ps = hi8*1e12
let sa = (hi1 gt hi2)*hi1 + (hi1 le hi2)*hi2
let sb = (hi3 gt hi4)*hi3 + (hi3 le hi4)*hi4
let des_setup_ps = ((sa gt sb)*sa + (sa le sb)*sb)*1e12
let ha = (hi5 gt hi6)*hi5 + (hi5 le hi6)*hi6
let hb = (hi7 gt hi8)*hi7 + (hi7 le hi8)*hi8
let des_hold_ps = ((ha gt hb)*ha + (ha le hb)*hb)*1e12
let des_window_ps = des_setup_ps + des_hold_ps
print des_setup_rise_d1_ps des_setup_rise_d0_ps des_setup_fall_d1_ps des_setup_fall_d0_ps
print des_hold_rise_d1_ps des_hold_rise_d0_ps des_hold_fall_d1_ps des_hold_fall_d0_ps
print des_setup_ps des_hold_ps des_window_ps
quit
.endc
.end
