* div_char: narrowest high pulse, least low time, clock-to-q and power of spice/div.sp
* run: python3 -m toril.spicerun bench/div_char.sp --corner tt
* Each case: an ideal pulse source (6 ps ramps) -> two-inverter shaper (real edges, like sdly's output) -> div
* under test -> a load on q equal to the next div's ck pin plus des's clock buffer (a 10+10 fin inverter).
* Widths are measured at the div's ck pin at vdd/2 (duty x period over the count window), not at the source.
* A case passes when q toggles on every rising ck edge of the window (q edges = ck rises, +-1), q swings
* beyond 10 % / 90 % of vdd, and both clock-to-q delays stay within 2 ps of the nominal case's (a late or an
* early edge both mean the divider runs on half-charged dynamic nodes). div_min_pulse_ps (low time ~60 ps) and div_min_low_ps (high time ~20 ps;
* div_min_low_h35_ps at ~35 ps) are the narrowest measured widths from which every wider case passes.
* The nominal case (20 ps pulses every 78.125 ps) gives div_clk_q_*_ps and the power of the div alone.
.include header.spice
.include spice/div.sp
.options method=gear maxord=2
.csparam vddc={vdd}

.subckt shp vdd vss a y
Nsp1 m a vdd vdd pmos_lvt nfin=4
Nsn1 m a vss vss nmos_lvt nfin=4
Nsp2 y m vdd vdd pmos_lvt nfin=4
Nsn2 y m vss vss nmos_lvt nfin=4
Cm m 0 {0.15f*wscale*cfac}
Cy y 0 {0.15f*wscale*cfac}
.ends shp

* one case: shaper, div under test (own supply pin dvdd), next-stage div as load
.subckt tst vdd dvdd src rst ck q
xs vdd 0 src ck shp
xd dvdd 0 ck rst q qb div
* load on q: the next div's ck (15 fins) plus des's clock buffer, as one 10+10 fin inverter
Nlp ql q vdd vdd pmos_lvt nfin=10
Nln ql q 0 0 nmos_lvt nfin=10
Cl ql 0 {0.15f*wscale*cfac}
.ends tst

vdd vdd 0 {vdd}
vdut dvdd 0 {vdd}
vrst rst 0 pwl(0 {vdd} 120p {vdd} 125p 0)

* high-pulse cases: 50 % width at the source 6..12.5 ps in 0.5 ps steps (pw + 6 ps ramp), period one UI
vp0  sp0  0 pulse(0 {vdd} 10p 6p 6p 0.1p 78.125p)
vp1  sp1  0 pulse(0 {vdd} 10p 6p 6p 0.5p 78.125p)
vp2  sp2  0 pulse(0 {vdd} 10p 6p 6p 1.0p 78.125p)
vp3  sp3  0 pulse(0 {vdd} 10p 6p 6p 1.5p 78.125p)
vp4  sp4  0 pulse(0 {vdd} 10p 6p 6p 2.0p 78.125p)
vp5  sp5  0 pulse(0 {vdd} 10p 6p 6p 2.5p 78.125p)
vp6  sp6  0 pulse(0 {vdd} 10p 6p 6p 3.0p 78.125p)
vp7  sp7  0 pulse(0 {vdd} 10p 6p 6p 3.5p 78.125p)
vp8  sp8  0 pulse(0 {vdd} 10p 6p 6p 4.0p 78.125p)
vp9  sp9  0 pulse(0 {vdd} 10p 6p 6p 4.5p 78.125p)
vp10 sp10 0 pulse(0 {vdd} 10p 6p 6p 5.0p 78.125p)
vp11 sp11 0 pulse(0 {vdd} 10p 6p 6p 5.5p 78.125p)
vp12 sp12 0 pulse(0 {vdd} 10p 6p 6p 6.0p 78.125p)
vp13 sp13 0 pulse(0 {vdd} 10p 6p 6p 6.5p 78.125p)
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

* low-time cases: high 20 ps at the source (pw 14 ps), low 3..9.5 ps at the source in 0.5 ps steps
vl0  sl0  0 pulse(0 {vdd} 10p 6p 6p 14p 23.0p)
vl1  sl1  0 pulse(0 {vdd} 10p 6p 6p 14p 23.5p)
vl2  sl2  0 pulse(0 {vdd} 10p 6p 6p 14p 24.0p)
vl3  sl3  0 pulse(0 {vdd} 10p 6p 6p 14p 24.5p)
vl4  sl4  0 pulse(0 {vdd} 10p 6p 6p 14p 25.0p)
vl5  sl5  0 pulse(0 {vdd} 10p 6p 6p 14p 25.5p)
vl6  sl6  0 pulse(0 {vdd} 10p 6p 6p 14p 26.0p)
vl7  sl7  0 pulse(0 {vdd} 10p 6p 6p 14p 26.5p)
vl8  sl8  0 pulse(0 {vdd} 10p 6p 6p 14p 27.0p)
vl9  sl9  0 pulse(0 {vdd} 10p 6p 6p 14p 27.5p)
vl10 sl10 0 pulse(0 {vdd} 10p 6p 6p 14p 28.0p)
vl11 sl11 0 pulse(0 {vdd} 10p 6p 6p 14p 28.5p)
vl12 sl12 0 pulse(0 {vdd} 10p 6p 6p 14p 29.0p)
vl13 sl13 0 pulse(0 {vdd} 10p 6p 6p 14p 29.5p)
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

* low-time cases with 35 ps high pulses (pw 29 ps), low 3..9.5 ps at the source in 0.5 ps steps
vh0  sh0  0 pulse(0 {vdd} 10p 6p 6p 29p 38.0p)
vh1  sh1  0 pulse(0 {vdd} 10p 6p 6p 29p 38.5p)
vh2  sh2  0 pulse(0 {vdd} 10p 6p 6p 29p 39.0p)
vh3  sh3  0 pulse(0 {vdd} 10p 6p 6p 29p 39.5p)
vh4  sh4  0 pulse(0 {vdd} 10p 6p 6p 29p 40.0p)
vh5  sh5  0 pulse(0 {vdd} 10p 6p 6p 29p 40.5p)
vh6  sh6  0 pulse(0 {vdd} 10p 6p 6p 29p 41.0p)
vh7  sh7  0 pulse(0 {vdd} 10p 6p 6p 29p 41.5p)
vh8  sh8  0 pulse(0 {vdd} 10p 6p 6p 29p 42.0p)
vh9  sh9  0 pulse(0 {vdd} 10p 6p 6p 29p 42.5p)
vh10 sh10 0 pulse(0 {vdd} 10p 6p 6p 29p 43.0p)
vh11 sh11 0 pulse(0 {vdd} 10p 6p 6p 29p 43.5p)
vh12 sh12 0 pulse(0 {vdd} 10p 6p 6p 29p 44.0p)
vh13 sh13 0 pulse(0 {vdd} 10p 6p 6p 29p 44.5p)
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

* nominal case: 20 ps pulses (pw 14 ps) every 78.125 ps; the div under test on its own supply vdut.
* ck rises at the pin before the reset release (120 ps): ~18 and ~96 ps, so q rise m follows ck rise 2m+1.
vn sn 0 pulse(0 {vdd} 10p 6p 6p 14p 78.125p)
xn vdd dvdd sn rst ckn qn tst

.control
tran 0.1p 1100p 0 0.2p
let th = vddc/2
* clock-to-q, rising and falling q (q rise 6 follows ck rise 13, q fall 6 follows ck rise 14)
meas tran tcq_r trig v(ckn) val=$&th rise=13 targ v(qn) val=$&th rise=6
meas tran tcq_f trig v(ckn) val=$&th rise=14 targ v(qn) val=$&th fall=6
meas tran wn trig v(ckn) val=$&th rise=13 targ v(ckn) val=$&th fall=13
* power of the div under test: 10 whole periods after start-up
meas tran idut avg i(vdut) from=300p to=1081.25p
let div_clk_q_rise_ps = tcq_r*1e12
let div_clk_q_fall_ps = tcq_f*1e12
let div_clk_q_ps = (tcq_r gt tcq_f)*div_clk_q_rise_ps + (tcq_r le tcq_f)*div_clk_q_fall_ps
set cqr = "$&tcq_r"
set cqf = "$&tcq_f"
set vth = "$&th"
let div_nominal_pulse_ps = wn*1e12
let div_power_uw = -idut*vddc*1e6
print div_clk_q_rise_ps div_clk_q_fall_ps div_clk_q_ps div_nominal_pulse_ps div_power_uw
* a clk-q outside 0..40 ps means the edge pairing above is wrong: make it a failed figure
if (tcq_r lt 0) or (tcq_r gt 40e-12) or (tcq_f lt 0) or (tcq_f gt 40e-12)
  echo error: div_char clock-to-q pairing out of range
end
* count window 200..1100 ps, on a uniform 0.1 ps grid
linearize
let tt = time
let win = (tt ge 200e-12) and (tt le 1100e-12)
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
let stepl = 0.5
let baseh = 38
let steph = 0.5
let selp = 1
let sell = 0
let selh = 0
* a case passes when: q changes at every ck rise of the window (counts equal within 1), q swings beyond
* 10/90 % of vdd, and the clock-to-q of both q edges (two successive ck rises after 800 ps) stays within
* 2 ps of the nominal case's (a slower or an early edge both fail: the divider runs on half-charged nodes).
foreach g p l h
  let allok = 1
  let minw = 999
  foreach k 13 12 11 10 9 8 7 6 5 4 3 2 1 0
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
let div_min_pulse_ps = minw_p
let div_min_low_ps = minw_l
let div_min_low_h35_ps = minw_h
print div_min_pulse_ps div_min_low_ps div_min_low_h35_ps
quit
.endc
.end
