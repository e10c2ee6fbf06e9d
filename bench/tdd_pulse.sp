* ======================================================================================================
* tdd_pulse.sp: wta, tdd and sdly on comparator-like edges
* ======================================================================================================
.title tdd_pulse
.include header.spice
.include spice/wta.sp
.include spice/tdd.sp
.include spice/sdly.sp
.include spice/div.sp
* rshunt: the ss_cold operating point fails without it (doc/notes/045)
.options method=gear maxord=2 rshunt=1e10

.param ui=78.125p t0=100p tr=10p sk=5p
.param T1={t0+1*ui} T2={t0+2*ui} T3={t0+3*ui} T4={t0+4*ui} T5={t0+5*ui} T6={t0+6*ui}
.param T7={t0+7*ui} T8={t0+8*ui} T9={t0+9*ui} T10={t0+10*ui} T11={t0+11*ui} T12={t0+12*ui} T13={t0+13*ui}
.param th={vdd/2}

* supplies: vdds for sources' loads, vddc for the three cells (power figure)
vdds vdds 0 {vdd}
vddc vddc 0 {vdd}
vth vth 0 {vdd/2}

* bias: ideal 20 uA into bias_rx's input diode (an 8-stack of nmos_lvt 16 fins), dbias its gate
ibias vdds dbias 20u
Nbd1    dbias  dbias  xbd1    0    nmos_lvt nfin=16 asej=1.768e-15 adej=3.536e-15 psej=5.44e-07 pdej=1.192e-06
Nbd2    xbd1    dbias  xbd2    0    nmos_lvt nfin=16 asej=1.768e-15 adej=1.768e-15 psej=5.44e-07 pdej=5.44e-07
Nbd3    xbd2    dbias  xbd3    0    nmos_lvt nfin=16 asej=1.768e-15 adej=1.768e-15 psej=5.44e-07 pdej=5.44e-07
Nbd4    xbd3    dbias  xbd4    0    nmos_lvt nfin=16 asej=1.768e-15 adej=1.768e-15 psej=5.44e-07 pdej=5.44e-07
Nbd5    xbd4    dbias  xbd5    0    nmos_lvt nfin=16 asej=1.768e-15 adej=1.768e-15 psej=5.44e-07 pdej=5.44e-07
Nbd6    xbd5    dbias  xbd6    0    nmos_lvt nfin=16 asej=1.768e-15 adej=1.768e-15 psej=5.44e-07 pdej=5.44e-07
Nbd7    xbd6    dbias  xbd7    0    nmos_lvt nfin=16 asej=1.768e-15 adej=1.768e-15 psej=5.44e-07 pdej=5.44e-07
Nbd8    xbd7    dbias  0      0    nmos_lvt nfin=16 asej=3.536e-15 adej=1.768e-15 psej=1.192e-06 pdej=5.44e-07
Cwb_xbd1 xbd1 0 {0.15f*wscale*cfac}
Cwb_xbd2 xbd2 0 {0.15f*wscale*cfac}
Cwb_xbd3 xbd3 0 {0.15f*wscale*cfac}
Cwb_xbd4 xbd4 0 {0.15f*wscale*cfac}
Cwb_xbd5 xbd5 0 {0.15f*wscale*cfac}
Cwb_xbd6 xbd6 0 {0.15f*wscale*cfac}
Cwb_xbd7 xbd7 0 {0.15f*wscale*cfac}

* --- stimulus and cells -------------------------------------------------------------------------------
* comparator outputs: transitions 1..11 to B C A C B A B A C A B (cw cw cw ccw ccw ccw cw ccw ccw cw cw),
* then 12 to C with hold high
vcab cab 0 pwl(0 {vdd} {T1} {vdd} {T1+tr} 0 {T3} 0 {T3+tr} {vdd} {T5} {vdd} {T5+tr} 0
+ {T6+sk} 0 {T6+sk+tr} {vdd} {T7} {vdd} {T7+tr} 0 {T8} 0 {T8+tr} {vdd} {T11} {vdd} {T11+tr} 0
+ {T12+40p} 0 {T12+43p} {vdd} {T12+48p} {vdd} {T12+51p} 0)
vcbc cbc 0 pwl(0 0 {T1+sk} 0 {T1+sk+tr} {vdd} {T2+sk} {vdd} {T2+sk+tr} 0 {T3+40p} 0 {T3+40p+tr} {vdd}
+ {T4} {vdd} {T4+tr} 0 {T5+sk} 0 {T5+sk+tr} {vdd}
+ {T8+30p} {vdd} {T8+33p} 0 {T8+38p} 0 {T8+41p} {vdd}
+ {T9+sk} {vdd} {T9+sk+tr} 0 {T11+sk} 0 {T11+sk+tr} {vdd} {T12} {vdd} {T12+tr} 0)
vcca cca 0 pwl(0 0 {T2} 0 {T2+tr} {vdd} {T3+sk} {vdd} {T3+sk+tr} 0 {T4+sk} 0 {T4+sk+tr} {vdd}
+ {T6} {vdd} {T6+tr} 0 {T7+30p} 0 {T7+33p} {vdd} {T7+38p} {vdd} {T7+41p} 0
+ {T9} 0 {T9+tr} {vdd} {T10} {vdd} {T10+tr} 0 {T12+sk} 0 {T12+sk+tr} {vdd})
vhold hold 0 pwl(0 0 {T11+40p} 0 {T11+50p} {vdd})

* cells
xwta  vddc 0 cab cbc cca hold wa wb wc wta
xtdd  vddc 0 wa wb wc dbias cw ccw rck rdat tdd
xsdly vddc 0 rck dbias rckd sdly

* loads: the first divider on rckd (reset released 30 ps and more before its first edge, doc/notes/055), its
* q loaded by a stand-in of the next divider's clock input and des's clock buffer; rdat a 2-fin inverter
vrst rst 0 pwl(0 {vdd} 100p {vdd} 110p 0)
xdiv vdds 0 rckd rst q qb div
Nlkp lk q vdds vdds pmos_slvt nfin=7 asej=1.547e-15 adej=1.547e-15 psej=5.215e-07 pdej=5.215e-07
Nlkn lk q 0 0 nmos_slvt nfin=8 asej=1.768e-15 adej=1.768e-15 psej=5.96e-07 pdej=5.96e-07
Clk lk 0 {0.15f*wscale*cfac}
Nldp ld rdat vdds vdds pmos_lvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Nldn ld rdat 0 0 nmos_lvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Cld ld 0 {0.15f*wscale*cfac}

.ic v(rdat)=0 v(xtdd.rdatb)={vdd}

* --- rck pulse widths ---------------------------------------------------------------------------------
* pulses 1..11
.meas tran w1 trig v(rck) val={th} rise=1 targ v(rck) val={th} fall=1
.meas tran w2 trig v(rck) val={th} rise=2 targ v(rck) val={th} fall=2
.meas tran w3 trig v(rck) val={th} rise=3 targ v(rck) val={th} fall=3
.meas tran w4 trig v(rck) val={th} rise=4 targ v(rck) val={th} fall=4
.meas tran w5 trig v(rck) val={th} rise=5 targ v(rck) val={th} fall=5
.meas tran w6 trig v(rck) val={th} rise=6 targ v(rck) val={th} fall=6
.meas tran w7 trig v(rck) val={th} rise=7 targ v(rck) val={th} fall=7
.meas tran w8 trig v(rck) val={th} rise=8 targ v(rck) val={th} fall=8
.meas tran w9 trig v(rck) val={th} rise=9 targ v(rck) val={th} fall=9
.meas tran w10 trig v(rck) val={th} rise=10 targ v(rck) val={th} fall=10
.meas tran w11 trig v(rck) val={th} rise=11 targ v(rck) val={th} fall=11
.meas tran rck_width_min_ps param='1e12*min(min(min(min(w1,w2),min(w3,w4)),min(min(w5,w6),min(w7,w8))),min(min(w9,w10),w11))'
.meas tran rck_width_max_ps param='1e12*max(max(max(max(w1,w2),max(w3,w4)),max(max(w5,w6),max(w7,w8))),max(max(w9,w10),w11))'
* each pulse must start within 30 ps of its transition (a missing or extra pulse shifts the count)
.meas tran r1 when v(rck)={th} rise=1
.meas tran r11 when v(rck)={th} rise=11
.meas tran rck_first_ps param='1e12*(r1-T1)'
.meas tran rck_last_ps param='1e12*(r11-T11)'

* --- rdat ---------------------------------------------------------------------------------------------
* changes at pulses 1 (to 1), 4 (0), 7 (1), 8 (0), 10 (1), crossing after the rck rise
.meas tran s1 trig v(rck) val={th} rise=1 targ v(rdat) val={th} cross=1
.meas tran s4 trig v(rck) val={th} rise=4 targ v(rdat) val={th} cross=2
.meas tran s7 trig v(rck) val={th} rise=7 targ v(rdat) val={th} cross=3
.meas tran s8 trig v(rck) val={th} rise=8 targ v(rdat) val={th} cross=4
.meas tran s10 trig v(rck) val={th} rise=10 targ v(rdat) val={th} cross=5
.meas tran rdat_settle_ps param='1e12*max(max(max(s1,s4),max(s7,s8)),s10)'
.meas tran rdat_settle_min_ps param='1e12*min(min(min(s1,s4),min(s7,s8)),s10)'
* rdat 105 ps after each transition (the comparator-to-rdat path is ~55 ps at tt, ~70 ps at ss_hot; the next
* change comes one UI later plus that path): 1 after cw, 0 after ccw
.meas tran d1 find v(rdat) at={T1+105p}
.meas tran d2 find v(rdat) at={T2+105p}
.meas tran d3 find v(rdat) at={T3+105p}
.meas tran d4 find v(rdat) at={T4+105p}
.meas tran d5 find v(rdat) at={T5+105p}
.meas tran d6 find v(rdat) at={T6+105p}
.meas tran d7 find v(rdat) at={T7+105p}
.meas tran d8 find v(rdat) at={T8+105p}
.meas tran d9 find v(rdat) at={T9+105p}
.meas tran d10 find v(rdat) at={T10+105p}
.meas tran d11 find v(rdat) at={T11+105p}
.meas tran rdat_errors param='(d1>th?0:1)+(d2>th?0:1)+(d3>th?0:1)+(d4<th?0:1)+(d5<th?0:1)+(d6<th?0:1)+(d7>th?0:1)+(d8<th?0:1)+(d9<th?0:1)+(d10>th?0:1)+(d11>th?0:1)'

* --- wta set ------------------------------------------------------------------------------------------
* later deciding comparator at vdd/2 (known from the stimulus) to the new winner at vdd/2
.meas tran e1 when v(wb)={th} rise=1 td={T1}
.meas tran e2 when v(wc)={th} rise=1 td={T2}
.meas tran e3 when v(wa)={th} rise=1 td={T3}
.meas tran e4 when v(wc)={th} rise=1 td={T4}
.meas tran e5 when v(wb)={th} rise=1 td={T5}
.meas tran e6 when v(wa)={th} rise=1 td={T6}
.meas tran e7 when v(wb)={th} rise=1 td={T7}
.meas tran e8 when v(wa)={th} rise=1 td={T8}
.meas tran e9 when v(wc)={th} rise=1 td={T9}
.meas tran e10 when v(wa)={th} rise=1 td={T10}
.meas tran e11 when v(wb)={th} rise=1 td={T11}
.meas tran wta_set_ps param='1e12*max(max(max(max(e1-T1-sk,e2-T2-sk),max(e3-T3-sk,e4-T4-sk)),max(max(e5-T5-sk,e6-T6-sk),max(e7-T7,e8-T8))),max(max(e9-T9-sk,e10-T10),e11-T11-sk))-1e12*tr/2'
.meas tran wta_set_min_ps param='1e12*min(min(min(min(e1-T1-sk,e2-T2-sk),min(e3-T3-sk,e4-T4-sk)),min(min(e5-T5-sk,e6-T6-sk),min(e7-T7,e8-T8))),min(min(e9-T9-sk,e10-T10),e11-T11-sk))-1e12*tr/2'

* --- tdd's delay element D ----------------------------------------------------------------------------
* rck rise to its capacitor node at vdd/2, and the hold copy of wa
.meas tran dcm trig v(rck) val={th} rise=1 targ v(xtdd.m) val={th} fall=1
.meas tran dch trig v(wa) val={th} fall=1 targ v(xtdd.wwa) val={th} fall=1
.meas tran tdd_d_ps param='1e12*dcm'
.meas tran tdd_hold_ps param='1e12*dch'

* --- sdly ---------------------------------------------------------------------------------------------
* rck fall to rckd rise, and rckd's low time
.meas tran q1 trig v(rck) val={th} fall=1 targ v(rckd) val={th} rise=1
.meas tran q4 trig v(rck) val={th} fall=4 targ v(rckd) val={th} rise=4
.meas tran q7 trig v(rck) val={th} fall=7 targ v(rckd) val={th} rise=7
.meas tran q10 trig v(rck) val={th} fall=10 targ v(rckd) val={th} rise=10
.meas tran sdly_delay_ps param='1e12*(q1+q4+q7+q10)/4'
.meas tran sdly_delay_min_ps param='1e12*min(min(q1,q4),min(q7,q10))'
.meas tran sdly_delay_max_ps param='1e12*max(max(q1,q4),max(q7,q10))'
.meas tran k1 trig v(rckd) val={th} fall=1 targ v(rckd) val={th} rise=1
.meas tran k4 trig v(rckd) val={th} fall=4 targ v(rckd) val={th} rise=4
.meas tran k7 trig v(rckd) val={th} fall=7 targ v(rckd) val={th} rise=7
.meas tran k10 trig v(rckd) val={th} fall=10 targ v(rckd) val={th} rise=10
.meas tran rckd_low_min_ps param='1e12*min(min(k1,k4),min(k7,k10))'

* --- sampling edge ------------------------------------------------------------------------------------
* the divider's q edge of a pulse after the rdat change of that pulse. q toggles once a pulse, so its
* k-th crossing belongs to pulse k (rdat changes at pulses 1, 4, 7, 8, 10).
.meas tran g1 when v(q)={th} cross=1
.meas tran g4 when v(q)={th} cross=4
.meas tran g7 when v(q)={th} cross=7
.meas tran g8 when v(q)={th} cross=8
.meas tran g10 when v(q)={th} cross=10
.meas tran c1 when v(rdat)={th} cross=1
.meas tran c4 when v(rdat)={th} cross=2
.meas tran c7 when v(rdat)={th} cross=3
.meas tran c8 when v(rdat)={th} cross=4
.meas tran c10 when v(rdat)={th} cross=5
.meas tran sample_min_ps param='1e12*min(min(min(g1-c1,g4-c4),min(g7-c7,g8-c8)),g10-c10)'
.meas tran sample_max_ps param='1e12*max(max(max(g1-c1,g4-c4),max(g7-c7,g8-c8)),g10-c10)'

* --- power --------------------------------------------------------------------------------------------
* wta + tdd + sdly over ten UI of transitions (T1..T11)
.meas tran icell avg i(vddc) from={T1} to={T11}
.meas tran p_cells_uw param='-1e6*icell*vdd'

* --- counts and checks --------------------------------------------------------------------------------
.control
* T13 = t0 + 13 ui = 1115.625 ps
tran 0.25p 1116p 0 0.25p
* counts from the waveforms: rising crossings of vdd/2
let th = v(vth)[0]
let n = length(time)
let m = n - 1
let k = m - 1
let tt = time[1,$&m]
* pulses of transitions 1..11 start before 1040 ps (transition 11's up to 85 ps after T11 at ss_hot); one from
* the held transition 12 (T12 = 1037.5 ps) could not start before ~1080 ps
let hold_on = tt gt 1040p
let act = tt lt 1040p
let r = v(rck) gt th
let e = (r[1,$&m] - r[0,$&k]) gt 0.5
let rck_pulses = mean(e*act)*length(e)
let rck_pulses_in_hold = mean(e*hold_on)*length(e)
let r = v(q) gt th
let e = (r[1,$&m] - r[0,$&k]) gt 0.5
let f = (r[0,$&k] - r[1,$&m]) gt 0.5
let div_toggles = mean(e + f)*length(e)
let r = v(cw) gt th
let e = (r[1,$&m] - r[0,$&k]) gt 0.5
let cw_pulses = mean(e)*length(e)
let r = v(ccw) gt th
let e = (r[1,$&m] - r[0,$&k]) gt 0.5
let ccw_pulses = mean(e)*length(e)
* time with two or more winners above vdd/2
let two = ((v(wa) gt th) + (v(wb) gt th) + (v(wc) gt th)) gt 1.5
let dt = time[1,$&m] - time[0,$&k]
let ov = mean(two[0,$&k]*dt)*length(dt)*1e12
let none = ((v(wa) gt th) + (v(wb) gt th) + (v(wc) gt th)) lt 0.5
let nn = mean(none[0,$&k]*dt)*length(dt)*1e12/11
echo "rck_pulses = $&rck_pulses"
echo "rck_pulses_in_hold = $&rck_pulses_in_hold"
echo "div_toggles = $&div_toggles"
echo "cw_pulses = $&cw_pulses"
echo "ccw_pulses = $&ccw_pulses"
echo "wta_overlap_ps = $&ov"
echo "wta_none_mean_ps = $&nn"
quit
.endc
.end
