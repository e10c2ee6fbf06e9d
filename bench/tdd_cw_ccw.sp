* ======================================================================================================
* tdd_cw_ccw.sp: tdd on known clockwise and counter-clockwise winners
* ======================================================================================================
.title tdd_cw_ccw
.include header.spice
.include spice/tdd.sp
.options method=gear maxord=2

.param ui=78.125p t0=100p tr=10p gp=3p th={vdd/2}
.param T1={t0+1*ui} T2={t0+2*ui} T3={t0+3*ui} T4={t0+4*ui} T5={t0+5*ui} T6={t0+6*ui}
.param T7={t0+7*ui} T8={t0+8*ui} T9={t0+9*ui} T10={t0+10*ui} T11={t0+11*ui} T12={t0+12*ui}

vdds vdds 0 {vdd}
vddc vddc 0 {vdd}
vth vth 0 {vdd/2}
* bias: ideal 20 uA into bias_rx's input diode (an 8-stack of nmos_lvt 16 fins)
ibias vdds dbias 20u
Nbd1    dbias  dbias  xbd1   0    nmos_lvt nfin=16 asej=1.768e-15 adej=3.536e-15 psej=5.44e-07 pdej=1.192e-06
Nbd2    xbd1   dbias  xbd2   0    nmos_lvt nfin=16 asej=1.768e-15 adej=1.768e-15 psej=5.44e-07 pdej=5.44e-07
Nbd3    xbd2   dbias  xbd3   0    nmos_lvt nfin=16 asej=1.768e-15 adej=1.768e-15 psej=5.44e-07 pdej=5.44e-07
Nbd4    xbd3   dbias  xbd4   0    nmos_lvt nfin=16 asej=1.768e-15 adej=1.768e-15 psej=5.44e-07 pdej=5.44e-07
Nbd5    xbd4   dbias  xbd5   0    nmos_lvt nfin=16 asej=1.768e-15 adej=1.768e-15 psej=5.44e-07 pdej=5.44e-07
Nbd6    xbd5   dbias  xbd6   0    nmos_lvt nfin=16 asej=1.768e-15 adej=1.768e-15 psej=5.44e-07 pdej=5.44e-07
Nbd7    xbd6   dbias  xbd7   0    nmos_lvt nfin=16 asej=1.768e-15 adej=1.768e-15 psej=5.44e-07 pdej=5.44e-07
Nbd8    xbd7   dbias  0      0    nmos_lvt nfin=16 asej=3.536e-15 adej=1.768e-15 psej=1.192e-06 pdej=5.44e-07
CwNbd_xbd1 xbd1 0 {0.15f*wscale*cfac}
CwNbd_xbd2 xbd2 0 {0.15f*wscale*cfac}
CwNbd_xbd3 xbd3 0 {0.15f*wscale*cfac}
CwNbd_xbd4 xbd4 0 {0.15f*wscale*cfac}
CwNbd_xbd5 xbd5 0 {0.15f*wscale*cfac}
CwNbd_xbd6 xbd6 0 {0.15f*wscale*cfac}
CwNbd_xbd7 xbd7 0 {0.15f*wscale*cfac}

* --- winners ------------------------------------------------------------------------------------------
* transitions 1..6 clockwise, 7..12 counter-clockwise, the old winner falling 3 ps before the new one rises
* winners: A high in UIs 0, 3, 6, 9, 12; B in 1, 4, 8, 11; C in 2, 5, 7, 10 (falls at T, rises at T+gp)
va wa 0 pwl(0 {vdd} {T1} {vdd} {T1+tr} 0 {T3+gp} 0 {T3+gp+tr} {vdd} {T4} {vdd} {T4+tr} 0
+ {T6+gp} 0 {T6+gp+tr} {vdd} {T7} {vdd} {T7+tr} 0 {T9+gp} 0 {T9+gp+tr} {vdd} {T10} {vdd} {T10+tr} 0
+ {T12+gp} 0 {T12+gp+tr} {vdd})
vb wb 0 pwl(0 0 {T1+gp} 0 {T1+gp+tr} {vdd} {T2} {vdd} {T2+tr} 0 {T4+gp} 0 {T4+gp+tr} {vdd} {T5} {vdd} {T5+tr} 0
+ {T8+gp} 0 {T8+gp+tr} {vdd} {T9} {vdd} {T9+tr} 0 {T11+gp} 0 {T11+gp+tr} {vdd} {T12} {vdd} {T12+tr} 0)
vc wc 0 pwl(0 0 {T2+gp} 0 {T2+gp+tr} {vdd} {T3} {vdd} {T3+tr} 0 {T5+gp} 0 {T5+gp+tr} {vdd} {T6} {vdd} {T6+tr} 0
+ {T7+gp} 0 {T7+gp+tr} {vdd} {T8} {vdd} {T8+tr} 0 {T10+gp} 0 {T10+gp+tr} {vdd} {T11} {vdd} {T11+tr} 0)

xtdd vddc 0 wa wb wc dbias cw ccw rck rdat tdd

* loads: rdat a 2-fin lvt inverter, rck sdly's input stand-in
Nldp ld rdat vdds vdds pmos_lvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Nldn ld rdat 0 0 nmos_lvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Cld ld 0 {0.15f*wscale*cfac}
Nlkp lk rck vdds vdds pmos_slvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Nlkn lk rck 0 0 nmos_slvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Clk lk 0 {0.15f*wscale*cfac}

* rdat starts at 0, so the first cw pulse must set it
.ic v(rdat)=0 v(xtdd.rdatb)={vdd}

* --- measurements -------------------------------------------------------------------------------------
.control
* T12 + 1 UI = t0 + 13 ui = 1115.625 ps
tran 0.25p 1116p 0 0.25p
let th = v(vth)[0]
let n = length(time)
let m = n - 1
let k = m - 1
let tt = time[1,$&m]
* the cw phase ends and the ccw phase begins at T7 = t0 + 7 ui = 646.875 ps (each pulse comes 30-60 ps after
* its transition, inside its own phase)
let ph_cw = tt lt 646.875p
let ph_ccw = tt ge 646.875p
let r = v(cw) gt th
let e = (r[1,$&m] - r[0,$&k]) gt 0.5
let cw_pulses = mean(e*ph_cw)*length(e)
let cw_in_ccw_phase = mean(e*ph_ccw)*length(e)
let r = v(ccw) gt th
let e = (r[1,$&m] - r[0,$&k]) gt 0.5
let ccw_pulses = mean(e*ph_ccw)*length(e)
let ccw_in_cw_phase = mean(e*ph_cw)*length(e)
let r = v(rck) gt th
let e = (r[1,$&m] - r[0,$&k]) gt 0.5
let rck_pulses = mean(e)*length(e)
* rdat at the end of each UI, T_k + 76 ps = 176 + 78.125 k ps: 1 after a cw step, 0 after a ccw step
meas tran d1 find v(rdat) at=254.125p
meas tran d2 find v(rdat) at=332.25p
meas tran d3 find v(rdat) at=410.375p
meas tran d4 find v(rdat) at=488.5p
meas tran d5 find v(rdat) at=566.625p
meas tran d6 find v(rdat) at=644.75p
meas tran d7 find v(rdat) at=722.875p
meas tran d8 find v(rdat) at=801p
meas tran d9 find v(rdat) at=879.125p
meas tran d10 find v(rdat) at=957.25p
meas tran d11 find v(rdat) at=1035.38p
meas tran d12 find v(rdat) at=1113.5p
let rdat_errors = (d1 lt th)+(d2 lt th)+(d3 lt th)+(d4 lt th)+(d5 lt th)+(d6 lt th)+(d7 gt th)+(d8 gt th)+(d9 gt th)+(d10 gt th)+(d11 gt th)+(d12 gt th)
let cw_ccw_errors = abs(cw_pulses - 6) + abs(ccw_pulses - 6) + cw_in_ccw_phase + ccw_in_cw_phase + abs(rck_pulses - 12) + rdat_errors
echo "cw_pulses = $&cw_pulses"
echo "ccw_pulses = $&ccw_pulses"
echo "cw_in_ccw_phase = $&cw_in_ccw_phase"
echo "ccw_in_cw_phase = $&ccw_in_cw_phase"
echo "rck_pulses = $&rck_pulses"
echo "rdat_errors = $&rdat_errors"
echo "cw_ccw_errors = $&cw_ccw_errors"
quit
.endc
.end
