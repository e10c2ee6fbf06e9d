* ======================================================================================================
* div_char.sp: divider's narrowest pulses, clock-to-q and power
* ======================================================================================================
.include header.spice
.include spice/div.sp
.options method=gear maxord=2
.csparam vddc={vdd}

.subckt shp vdd vss a y
Nsp1 m a vdd vdd pmos_lvt nfin=4 asej=8.84e-16 adej=8.84e-16 psej=2.98e-07 pdej=2.98e-07
Nsn1 m a vss vss nmos_lvt nfin=4 asej=8.84e-16 adej=8.84e-16 psej=2.98e-07 pdej=2.98e-07
Nsp2 y m vdd vdd pmos_lvt nfin=4 asej=8.84e-16 adej=8.84e-16 psej=2.98e-07 pdej=2.98e-07
Nsn2 y m vss vss nmos_lvt nfin=4 asej=8.84e-16 adej=8.84e-16 psej=2.98e-07 pdej=2.98e-07
Cm m 0 {0.15f*wscale*cfac}
Cy y 0 {0.15f*wscale*cfac}
.ends shp

* one case: shaper, div under test (own supply pin dvdd), next-stage div as load
.subckt tst vdd dvdd src rst ck q
xs vdd 0 src ck shp
xd dvdd 0 ck rst q qb div
* load on q: the next div's ck (15 fins) plus des's clock buffer, as one 10+10 fin inverter
Nlp ql q vdd vdd pmos_lvt nfin=10 asej=2.21e-15 adej=2.21e-15 psej=7.45e-07 pdej=7.45e-07
Nln ql q 0 0 nmos_lvt nfin=10 asej=2.21e-15 adej=2.21e-15 psej=7.45e-07 pdej=7.45e-07
Cl ql 0 {0.15f*wscale*cfac}
.ends tst

vdd vdd 0 {vdd}
vdut dvdd 0 {vdd}
vrst rst 0 pwl(0 {vdd} 120p {vdd} 125p 0)

* high-pulse cases: 50 % width at the source 6.1, then 6.75..23.25 ps in 0.75 ps steps (pw + 6 ps ramp), period one UI
vp0  sp0  0 pulse(0 {vdd} 10p 6p 6p 0.1p 78.125p)
vp1  sp1  0 pulse(0 {vdd} 10p 6p 6p 0.75p 78.125p)
vp2  sp2  0 pulse(0 {vdd} 10p 6p 6p 1.5p 78.125p)
vp3  sp3  0 pulse(0 {vdd} 10p 6p 6p 2.25p 78.125p)
vp4  sp4  0 pulse(0 {vdd} 10p 6p 6p 3p 78.125p)
vp5  sp5  0 pulse(0 {vdd} 10p 6p 6p 3.75p 78.125p)
vp6  sp6  0 pulse(0 {vdd} 10p 6p 6p 4.5p 78.125p)
vp7  sp7  0 pulse(0 {vdd} 10p 6p 6p 5.25p 78.125p)
vp8  sp8  0 pulse(0 {vdd} 10p 6p 6p 6p 78.125p)
vp9  sp9  0 pulse(0 {vdd} 10p 6p 6p 6.75p 78.125p)
vp10 sp10 0 pulse(0 {vdd} 10p 6p 6p 7.5p 78.125p)
vp11 sp11 0 pulse(0 {vdd} 10p 6p 6p 8.25p 78.125p)
vp12 sp12 0 pulse(0 {vdd} 10p 6p 6p 9p 78.125p)
vp13 sp13 0 pulse(0 {vdd} 10p 6p 6p 9.75p 78.125p)
vp14 sp14 0 pulse(0 {vdd} 10p 6p 6p 10.5p 78.125p)
vp15 sp15 0 pulse(0 {vdd} 10p 6p 6p 11.25p 78.125p)
vp16 sp16 0 pulse(0 {vdd} 10p 6p 6p 12p 78.125p)
vp17 sp17 0 pulse(0 {vdd} 10p 6p 6p 12.75p 78.125p)
vp18 sp18 0 pulse(0 {vdd} 10p 6p 6p 13.5p 78.125p)
vp19 sp19 0 pulse(0 {vdd} 10p 6p 6p 14.25p 78.125p)
vp20 sp20 0 pulse(0 {vdd} 10p 6p 6p 15p 78.125p)
vp21 sp21 0 pulse(0 {vdd} 10p 6p 6p 15.75p 78.125p)
vp22 sp22 0 pulse(0 {vdd} 10p 6p 6p 16.5p 78.125p)
vp23 sp23 0 pulse(0 {vdd} 10p 6p 6p 17.25p 78.125p)
xp0  vdd vdd sp0  rst ckp0  qp0  tst
xp1  vdd vdd sp1  rst ckp1  qp1  tst
xp2  vdd vdd sp2  rst ckp2  qp2  tst
xp3  vdd vdd sp3  rst ckp3  qp3  tst
xp4  vdd vdd sp4  rst ckp4  qp4  tst
xp5  vdd vdd sp5  rst ckp5  qp5  tst
xp6  vdd vdd sp6  rst ckp6  qp6  tst
xp7  vdd vdd sp7  rst ckp7  qp7  tst
xp8  vdd vdd sp8  rst ckp8  qp8  tst
xp9  vdd vdd sp9  rst ckp9  qp9  tst
xp10 vdd vdd sp10 rst ckp10 qp10 tst
xp11 vdd vdd sp11 rst ckp11 qp11 tst
xp12 vdd vdd sp12 rst ckp12 qp12 tst
xp13 vdd vdd sp13 rst ckp13 qp13 tst
xp14 vdd vdd sp14 rst ckp14 qp14 tst
xp15 vdd vdd sp15 rst ckp15 qp15 tst
xp16 vdd vdd sp16 rst ckp16 qp16 tst
xp17 vdd vdd sp17 rst ckp17 qp17 tst
xp18 vdd vdd sp18 rst ckp18 qp18 tst
xp19 vdd vdd sp19 rst ckp19 qp19 tst
xp20 vdd vdd sp20 rst ckp20 qp20 tst
xp21 vdd vdd sp21 rst ckp21 qp21 tst
xp22 vdd vdd sp22 rst ckp22 qp22 tst
xp23 vdd vdd sp23 rst ckp23 qp23 tst

* low-time cases: high 20 ps at the source (pw 14 ps), low 3.0..20.25 ps at the source in 0.75 ps steps
vl0  sl0  0 pulse(0 {vdd} 10p 6p 6p 14p 23p)
vl1  sl1  0 pulse(0 {vdd} 10p 6p 6p 14p 23.75p)
vl2  sl2  0 pulse(0 {vdd} 10p 6p 6p 14p 24.5p)
vl3  sl3  0 pulse(0 {vdd} 10p 6p 6p 14p 25.25p)
vl4  sl4  0 pulse(0 {vdd} 10p 6p 6p 14p 26p)
vl5  sl5  0 pulse(0 {vdd} 10p 6p 6p 14p 26.75p)
vl6  sl6  0 pulse(0 {vdd} 10p 6p 6p 14p 27.5p)
vl7  sl7  0 pulse(0 {vdd} 10p 6p 6p 14p 28.25p)
vl8  sl8  0 pulse(0 {vdd} 10p 6p 6p 14p 29p)
vl9  sl9  0 pulse(0 {vdd} 10p 6p 6p 14p 29.75p)
vl10 sl10 0 pulse(0 {vdd} 10p 6p 6p 14p 30.5p)
vl11 sl11 0 pulse(0 {vdd} 10p 6p 6p 14p 31.25p)
vl12 sl12 0 pulse(0 {vdd} 10p 6p 6p 14p 32p)
vl13 sl13 0 pulse(0 {vdd} 10p 6p 6p 14p 32.75p)
vl14 sl14 0 pulse(0 {vdd} 10p 6p 6p 14p 33.5p)
vl15 sl15 0 pulse(0 {vdd} 10p 6p 6p 14p 34.25p)
vl16 sl16 0 pulse(0 {vdd} 10p 6p 6p 14p 35p)
vl17 sl17 0 pulse(0 {vdd} 10p 6p 6p 14p 35.75p)
vl18 sl18 0 pulse(0 {vdd} 10p 6p 6p 14p 36.5p)
vl19 sl19 0 pulse(0 {vdd} 10p 6p 6p 14p 37.25p)
vl20 sl20 0 pulse(0 {vdd} 10p 6p 6p 14p 38p)
vl21 sl21 0 pulse(0 {vdd} 10p 6p 6p 14p 38.75p)
vl22 sl22 0 pulse(0 {vdd} 10p 6p 6p 14p 39.5p)
vl23 sl23 0 pulse(0 {vdd} 10p 6p 6p 14p 40.25p)
xl0  vdd vdd sl0  rst ckl0  ql0  tst
xl1  vdd vdd sl1  rst ckl1  ql1  tst
xl2  vdd vdd sl2  rst ckl2  ql2  tst
xl3  vdd vdd sl3  rst ckl3  ql3  tst
xl4  vdd vdd sl4  rst ckl4  ql4  tst
xl5  vdd vdd sl5  rst ckl5  ql5  tst
xl6  vdd vdd sl6  rst ckl6  ql6  tst
xl7  vdd vdd sl7  rst ckl7  ql7  tst
xl8  vdd vdd sl8  rst ckl8  ql8  tst
xl9  vdd vdd sl9  rst ckl9  ql9  tst
xl10 vdd vdd sl10 rst ckl10 ql10 tst
xl11 vdd vdd sl11 rst ckl11 ql11 tst
xl12 vdd vdd sl12 rst ckl12 ql12 tst
xl13 vdd vdd sl13 rst ckl13 ql13 tst
xl14 vdd vdd sl14 rst ckl14 ql14 tst
xl15 vdd vdd sl15 rst ckl15 ql15 tst
xl16 vdd vdd sl16 rst ckl16 ql16 tst
xl17 vdd vdd sl17 rst ckl17 ql17 tst
xl18 vdd vdd sl18 rst ckl18 ql18 tst
xl19 vdd vdd sl19 rst ckl19 ql19 tst
xl20 vdd vdd sl20 rst ckl20 ql20 tst
xl21 vdd vdd sl21 rst ckl21 ql21 tst
xl22 vdd vdd sl22 rst ckl22 ql22 tst
xl23 vdd vdd sl23 rst ckl23 ql23 tst

* low-time cases with 35 ps high pulses (pw 29 ps), low 3.0..20.25 ps at the source in 0.75 ps steps
vh0  sh0  0 pulse(0 {vdd} 10p 6p 6p 29p 38p)
vh1  sh1  0 pulse(0 {vdd} 10p 6p 6p 29p 38.75p)
vh2  sh2  0 pulse(0 {vdd} 10p 6p 6p 29p 39.5p)
vh3  sh3  0 pulse(0 {vdd} 10p 6p 6p 29p 40.25p)
vh4  sh4  0 pulse(0 {vdd} 10p 6p 6p 29p 41p)
vh5  sh5  0 pulse(0 {vdd} 10p 6p 6p 29p 41.75p)
vh6  sh6  0 pulse(0 {vdd} 10p 6p 6p 29p 42.5p)
vh7  sh7  0 pulse(0 {vdd} 10p 6p 6p 29p 43.25p)
vh8  sh8  0 pulse(0 {vdd} 10p 6p 6p 29p 44p)
vh9  sh9  0 pulse(0 {vdd} 10p 6p 6p 29p 44.75p)
vh10 sh10 0 pulse(0 {vdd} 10p 6p 6p 29p 45.5p)
vh11 sh11 0 pulse(0 {vdd} 10p 6p 6p 29p 46.25p)
vh12 sh12 0 pulse(0 {vdd} 10p 6p 6p 29p 47p)
vh13 sh13 0 pulse(0 {vdd} 10p 6p 6p 29p 47.75p)
vh14 sh14 0 pulse(0 {vdd} 10p 6p 6p 29p 48.5p)
vh15 sh15 0 pulse(0 {vdd} 10p 6p 6p 29p 49.25p)
vh16 sh16 0 pulse(0 {vdd} 10p 6p 6p 29p 50p)
vh17 sh17 0 pulse(0 {vdd} 10p 6p 6p 29p 50.75p)
vh18 sh18 0 pulse(0 {vdd} 10p 6p 6p 29p 51.5p)
vh19 sh19 0 pulse(0 {vdd} 10p 6p 6p 29p 52.25p)
vh20 sh20 0 pulse(0 {vdd} 10p 6p 6p 29p 53p)
vh21 sh21 0 pulse(0 {vdd} 10p 6p 6p 29p 53.75p)
vh22 sh22 0 pulse(0 {vdd} 10p 6p 6p 29p 54.5p)
vh23 sh23 0 pulse(0 {vdd} 10p 6p 6p 29p 55.25p)
xh0  vdd vdd sh0  rst ckh0  qh0  tst
xh1  vdd vdd sh1  rst ckh1  qh1  tst
xh2  vdd vdd sh2  rst ckh2  qh2  tst
xh3  vdd vdd sh3  rst ckh3  qh3  tst
xh4  vdd vdd sh4  rst ckh4  qh4  tst
xh5  vdd vdd sh5  rst ckh5  qh5  tst
xh6  vdd vdd sh6  rst ckh6  qh6  tst
xh7  vdd vdd sh7  rst ckh7  qh7  tst
xh8  vdd vdd sh8  rst ckh8  qh8  tst
xh9  vdd vdd sh9  rst ckh9  qh9  tst
xh10 vdd vdd sh10 rst ckh10 qh10 tst
xh11 vdd vdd sh11 rst ckh11 qh11 tst
xh12 vdd vdd sh12 rst ckh12 qh12 tst
xh13 vdd vdd sh13 rst ckh13 qh13 tst
xh14 vdd vdd sh14 rst ckh14 qh14 tst
xh15 vdd vdd sh15 rst ckh15 qh15 tst
xh16 vdd vdd sh16 rst ckh16 qh16 tst
xh17 vdd vdd sh17 rst ckh17 qh17 tst
xh18 vdd vdd sh18 rst ckh18 qh18 tst
xh19 vdd vdd sh19 rst ckh19 qh19 tst
xh20 vdd vdd sh20 rst ckh20 qh20 tst
xh21 vdd vdd sh21 rst ckh21 qh21 tst
xh22 vdd vdd sh22 rst ckh22 qh22 tst
xh23 vdd vdd sh23 rst ckh23 qh23 tst

* the lane's cases: rckd low for the rck pulse (15..22 ps), high for the rest of the UI; UI 56 ps (the
* shortest) and 78.125 ps (v1 = vdd: low pulses of pw + 6 ps at the source)
vc0 sc0 0 pulse({vdd} 0 10p 6p 6p 9p 56p)
vc1 sc1 0 pulse({vdd} 0 10p 6p 6p 16p 56p)
vc2 sc2 0 pulse({vdd} 0 10p 6p 6p 9p 78.125p)
vc3 sc3 0 pulse({vdd} 0 10p 6p 6p 16p 78.125p)
xc0 vdd vdd sc0 rst ckc0 qc0 tst
xc1 vdd vdd sc1 rst ckc1 qc1 tst
xc2 vdd vdd sc2 rst ckc2 qc2 tst
xc3 vdd vdd sc3 rst ckc3 qc3 tst

* nominal case: a square clock of one UI (39 ps high, 39 ps low at the source), both phases far above the needs:
* the reference clock-to-q. The div under test on its own supply vdut. ck rises at the pin before the reset
* release (120 ps): ~18 and ~96 ps, so q rise m follows ck rise 2m+1.
vn sn 0 pulse(0 {vdd} 10p 6p 6p 33.0625p 78.125p)
xn vdd dvdd sn rst ckn qn tst

* --- measurements -------------------------------------------------------------------------------------
.control
tran 0.1p 1100p 0 0.2p
let th = vddc/2
* clock-to-q, rising and falling q (q rise 6 follows ck rise 13, q fall 6 follows ck rise 14)
meas tran tcq_r trig v(ckn) val=$&th rise=13 targ v(qn) val=$&th rise=6
meas tran tcq_f trig v(ckn) val=$&th rise=14 targ v(qn) val=$&th fall=6
meas tran wn trig v(ckn) val=$&th rise=13 targ v(ckn) val=$&th fall=13
meas tran wnl trig v(ckn) val=$&th fall=13 targ v(ckn) val=$&th rise=14
* power of the div under test: 10 whole periods after start-up
meas tran idut avg i(vdut) from=300p to=1081.25p
let div_clk_q_rise_ps = tcq_r*1e12
let div_clk_q_fall_ps = tcq_f*1e12
let div_clk_q_ps = (tcq_r gt tcq_f)*div_clk_q_rise_ps + (tcq_r le tcq_f)*div_clk_q_fall_ps
set cqr = "$&tcq_r"
set cqf = "$&tcq_f"
set vth = "$&th"
let div_nominal_high_ps = wn*1e12
let div_nominal_low_ps = wnl*1e12
let div_power_uw = -idut*vddc*1e6
print div_clk_q_rise_ps div_clk_q_fall_ps div_clk_q_ps div_nominal_high_ps div_nominal_low_ps div_power_uw
* a clk-q outside 0..40 ps means the edge pairing above is wrong: make it a failed figure
if (tcq_r lt 0) or (tcq_r gt 40e-12) or (tcq_f lt 0) or (tcq_f gt 40e-12)
  echo error: div_char clock-to-q pairing out of range
end
* count window 300..1100 ps, on a uniform 0.1 ps grid: the first edges after the reset release (120 ps) are
* not judged (a release 26 ps before a rise gave a runt on q: doc/notes/086)
linearize
let tt = time
let win = (tt ge 300e-12) and (tt le 1100e-12)
let nwin = mean(win)*length(win)
let n = length(win)
let th = $vth
let vddc = 2*th
let hi = 0.9*vddc
let lo = 0.1*vddc
let cqr = $cqr
let cqf = $cqf
let cqmax = (cqr gt cqf)*cqr + (cqr le cqf)*cqf
let cqmin = (cqr gt cqf)*cqf + (cqr le cqf)*cqr
* per group: period of each case (base + step x k, ps) and whether the high (1) or the low (0) width is the swept one
let basep = 78.125
let stepp = 0
let basel = 23
let stepl = 0.75
let baseh = 38
let steph = 0.75
let selp = 1
let sell = 0
let selh = 0
* a case passes when: q changes at every ck rise of the window (counts equal within 1), q swings beyond
* 10/90 % of vdd, and the clock-to-q of both q edges (two successive ck rises after 800 ps) stays within
* 2 ps of the nominal case's (a slower or an early edge both fail: the divider runs on half-charged nodes).
foreach g p l h
  let allok = 1
  let minw = 999
  foreach k 23 22 21 20 19 18 17 16 15 14 13 12 11 10 9 8 7 6 5 4 3 2 1 0
    let per = base$g + step$g*$k
    let sel = sel$g
    let cc = v(ck$g$k) gt th
    let duty = mean(cc*win)*n/nwin
    let w = (sel*duty + (1 - sel)*(1 - duty))*per
    let nck = mean(win[1,n-1]*(cc[1,n-1] gt cc[0,n-2]))*(n-1)
    let qq = v(q$g$k) gt th
    let nq = mean(win[1,n-1]*(qq[1,n-1] ne qq[0,n-2]))*(n-1)
    let qmax = vecmax(v(q$g$k)*win)
    let qmin = vecmin(v(q$g$k)*win + (1 - win)*vddc)
    let ok = (abs(nq - nck) lt 1.5) and (nck gt 9.5) and (qmax gt hi) and (qmin lt lo)
    let d1 = 0
    let d2 = 0
    if ok
      meas tran tc1 when v(ck$g$k)=$&th rise=1 td=800p
      meas tran tq1 when v(q$g$k)=$&th cross=1 td=$&tc1
      let tn = tc1 + 1e-12
      meas tran tc2 when v(ck$g$k)=$&th rise=1 td=$&tn
      meas tran tq2 when v(q$g$k)=$&th cross=1 td=$&tc2
      let d1 = tq1 - tc1
      let d2 = tq2 - tc2
      let dmax = (d1 gt d2)*d1 + (d1 le d2)*d2
      let dmin = (d1 gt d2)*d2 + (d1 le d2)*d1
      let ok = (abs(dmax - cqmax) lt 2e-12) and (abs(dmin - cqmin) lt 2e-12)
    end
    let allok = allok and ok
    if allok
      let minw = w
    end
    let case_w_ps = w
    let case_ok = ok
    let case_d1_ps = d1*1e12
    let case_d2_ps = d2*1e12
    echo case $g $k
    print case_w_ps case_ok case_d1_ps case_d2_ps
  end
  if minw gt 900
    echo error: div_char found no passing case in group $g
  end
  let minw_$g = minw
end
* the lane's cases: the same three tests; the widths at the pin are printed, low first
let perc0 = 56
let perc1 = 56
let perc2 = 78.125
let perc3 = 78.125
let nlanefail = 0
foreach k 0 1 2 3
  let per = perc$k
  let cc = v(ckc$k) gt th
  let duty = mean(cc*win)*n/nwin
  let nck = mean(win[1,n-1]*(cc[1,n-1] gt cc[0,n-2]))*(n-1)
  let qq = v(qc$k) gt th
  let nq = mean(win[1,n-1]*(qq[1,n-1] ne qq[0,n-2]))*(n-1)
  let qmax = vecmax(v(qc$k)*win)
  let qmin = vecmin(v(qc$k)*win + (1 - win)*vddc)
  let ok = (abs(nq - nck) lt 1.5) and (nck gt 9.5) and (qmax gt hi) and (qmin lt lo)
  let d1 = 0
  let d2 = 0
  if ok
    meas tran tc1 when v(ckc$k)=$&th rise=1 td=800p
    meas tran tq1 when v(qc$k)=$&th cross=1 td=$&tc1
    let tn = tc1 + 1e-12
    meas tran tc2 when v(ckc$k)=$&th rise=1 td=$&tn
    meas tran tq2 when v(qc$k)=$&th cross=1 td=$&tc2
    let d1 = tq1 - tc1
    let d2 = tq2 - tc2
    let dmax = (d1 gt d2)*d1 + (d1 le d2)*d2
    let dmin = (d1 gt d2)*d2 + (d1 le d2)*d1
    let ok = (abs(dmax - cqmax) lt 2e-12) and (abs(dmin - cqmin) lt 2e-12)
  end
  let nlanefail = nlanefail + 1 - ok
  let lane_low_ps = (1 - duty)*per
  let lane_high_ps = duty*per
  let lane_ok = ok
  let lane_d1_ps = d1*1e12
  let lane_d2_ps = d2*1e12
  echo lane case $k
  print lane_low_ps lane_high_ps lane_ok lane_d1_ps lane_d2_ps
end
let div_lane_cases_failed = nlanefail
print div_lane_cases_failed
if nlanefail gt 0
  echo error: div_char failed a lane case (low 15..22 ps)
end
let div_min_pulse_ps = minw_p
let div_min_low_ps = minw_l
let div_min_low_h35_ps = minw_h
print div_min_pulse_ps div_min_low_ps div_min_low_h35_ps
quit
.endc
.end
