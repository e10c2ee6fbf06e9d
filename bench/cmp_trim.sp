* ======================================================================================================
* cmp_trim.sp: comparator trip point against trim code, and cal check
* ======================================================================================================
.include header.spice
.include spice/bias_rx.sp
.include spice/cmp.sp
* rshunt: 1 GOhm a node for the operating point (doc/notes/031-cmp-op-convergence.md); <= 0.7 nA a node
.options rshunt=1e9
* --- bias and inputs ----------------------------------------------------------------------------------
vdd vdd 0 {vdd}
vdb vdb 0 {vdd}
iin vdb iin 20u
xb vdb 0 iin cbias dbias vcal bias_rx
* inputs: cm +- vd/2, cm at the crossing common mode
vcm cm 0 0.225
vd dd 0 0
ep inp cm dd 0 0.5
en inn cm dd 0 -0.5
* --- comparator ---------------------------------------------------------------------------------------
* control lines, set by the .control part
vcalc calc 0 0
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vt5 t5 0 0
vsg sg 0 0
xc vdd 0 inp inn calc vcal t0 t1 t2 t3 t4 t5 sg cbias out cmp
* out drives the wta's gate load: two 2-fin rvt inverter inputs
Nla z1 out 0 0 nmos_rvt nfin=2 m=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Nlb z1 out vdd vdd pmos_rvt nfin=2 m=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
* --- trip point against the trim code -----------------------------------------------------------------
.control
set noaskquit
op
let vs = v(vdd)
set vsv = "$&vs"
let h = vs/2
set halfv = "$&h"
setplot new
set resplot = $curplot
let codes = vector(127) - 63
let vos = vector(127)
let k = 0
while k < 127
  let c = codes[k]
  let n = abs(c)
  let sgnv = 0
  if c < 0
    let sgnv = $vsv
  end
  alter vsg dc = $&sgnv
  let bit = n - 2*floor(n/2)
  let vb = bit*$vsv
  alter vt0 dc = $&vb
  let n = floor(n/2)
  let bit = n - 2*floor(n/2)
  let vb = bit*$vsv
  alter vt1 dc = $&vb
  let n = floor(n/2)
  let bit = n - 2*floor(n/2)
  let vb = bit*$vsv
  alter vt2 dc = $&vb
  let n = floor(n/2)
  let bit = n - 2*floor(n/2)
  let vb = bit*$vsv
  alter vt3 dc = $&vb
  let n = floor(n/2)
  let bit = n - 2*floor(n/2)
  let vb = bit*$vsv
  alter vt4 dc = $&vb
  let n = floor(n/2)
  let bit = n - 2*floor(n/2)
  let vb = bit*$vsv
  alter vt5 dc = $&vb
  if k = 0
    dc vd -0.09 0.09 0.001
    meas dc trc when v(out)=$halfv
    let pr = trc
    set prv = "$&pr"
    set dcp = $curplot
    setplot $resplot
    destroy $dcp
  else
    let pr = vos[k-1]*1e-3 + 0.0011
    set prv = "$&pr"
  end
  let lo = $prv - 0.004
  let hi = $prv + 0.004
  set lov = "$&lo"
  set hiv = "$&hi"
  dc vd $lov $hiv 0.00005
  meas dc trf when v(out)=$halfv
  let trm = trf*1e3
  set trv = "$&trm"
  set dcp = $curplot
  setplot $resplot
  destroy $dcp
  let vos[k] = $trv
  let k = k + 1
end
* least-squares line vos = a0 + lsb*code
let nc = 127
let sx = mean(codes)*nc
let sy = mean(vos)*nc
let sxx = mean(codes*codes)*nc
let sxy = mean(codes*vos)*nc
let lsb = (nc*sxy - sx*sy)/(nc*sxx - sx*sx)
let a0 = (sy - lsb*sx)/nc
let vos0 = vos[63]
let tpos = vos[126] - vos0
let tneg = vos[0] - vos0
let steps = vos[1,126] - vos[0,125]
let dnl = abs(steps - lsb)/abs(lsb)
let dnlmax = maximum(dnl)
let inl = abs(vos - a0 - lsb*codes)/abs(lsb)
let inlmax = maximum(inl)
let st78 = vos[71] - vos[70]
let stm78 = vos[55] - vos[56]
echo "trim_vos0_mv = $&vos0"
echo "trim_lsb_mv = $&lsb"
echo "trim_pos_mv = $&tpos"
echo "trim_neg_mv = $&tneg"
echo "trim_dnl_max_lsb = $&dnlmax"
echo "trim_inl_max_lsb = $&inlmax"
echo "trim_step_7_8_mv = $&st78"
echo "trim_step_m7_m8_mv = $&stm78"
let vp1 = vos[64]
let vm1 = vos[62]
let vp8 = vos[71]
let vm8 = vos[55]
let vp63 = vos[126]
let vm63 = vos[0]
echo "trim_vos_p1_mv = $&vp1"
echo "trim_vos_m1_mv = $&vm1"
echo "trim_vos_p8_mv = $&vp8"
echo "trim_vos_m8_mv = $&vm8"
echo "trim_vos_p63_mv = $&vp63"
echo "trim_vos_m63_mv = $&vm63"
* --- static power at codes 0 and +63 ------------------------------------------------------------------
* inp = inn
alter vd dc = 0
alter vsg dc = 0
alter vt0 dc = $vsv
alter vt1 dc = $vsv
alter vt2 dc = $vsv
alter vt3 dc = $vsv
alter vt4 dc = $vsv
alter vt5 dc = $vsv
op
let pq = -v(vdd)*i(vdd)*1e3
set pqv = "$&pq"
set opp = $curplot
setplot $resplot
destroy $opp
let p63 = $pqv
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = 0
alter vt4 dc = 0
alter vt5 dc = 0
op
let pq = -v(vdd)*i(vdd)*1e3
set pqv = "$&pq"
set opp = $curplot
setplot $resplot
destroy $opp
let p0 = $pqv
echo "cmp_static_power_code0_mw = $&p0"
echo "cmp_static_power_code63_mw = $&p63"
* --- cal check ----------------------------------------------------------------------------------------
* planted offset, code 0, through the pads
alter @n.xc.n1[delvtrand] = 0.02
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = 0
alter vt4 dc = 0
alter vt5 dc = 0
alter vsg dc = 0
let cms = vector(3)*0.075 + 0.15
let vpl = vector(3)
let j = 0
while j < 3
  let cmv = cms[j]
  alter vcm dc = $&cmv
  dc vd -0.09 0.09 0.001
  meas dc trc when v(out)=$halfv
  let lo = trc - 0.0015
  let hi = trc + 0.0015
  set lov = "$&lo"
  set hiv = "$&hi"
  set dcp = $curplot
  setplot $resplot
  destroy $dcp
  dc vd $lov $hiv 0.00005
  meas dc trp when v(out)=$halfv
  let trm = trp*1e3
  set trv = "$&trm"
  set dcp = $curplot
  setplot $resplot
  destroy $dcp
  let vpl[j] = $trv
  let j = j + 1
end
alter vcm dc = 0.225
let pl0 = vpl[1]
let cmsh = maximum(abs(vpl - pl0))
echo "cal_planted_vos_mv = $&pl0"
echo "cal_cm_shift_mv = $&cmsh"
* expected flip: first code c with pl0 + vos(c) - vos(0) > 0
let expc = 99
let k = 126
while k >= 0
  if pl0 + vos[k] - vos0 > 0
    let expc = codes[k]
  end
  let k = k - 1
end
echo "cal_expect_code = $&expc"
* cal = 1: pads at +150 mV, then at -150 mV; step the code -63..+63, first code with out low
alter vcalc dc = $vsv
let pads = vector(2)
let pads[0] = 0.15
let pads[1] = -0.15
let flips = vector(2)
let j = 0
while j < 2
  let pv = pads[j]
  alter vd dc = $&pv
  let flips[j] = 99
  let k = expc + 63 - 6
  while k <= expc + 63 + 6
    let c = codes[k]
    let n = abs(c)
    let sgnv = 0
    if c < 0
      let sgnv = $vsv
    end
    alter vsg dc = $&sgnv
    let bit = n - 2*floor(n/2)
    let vb = bit*$vsv
    alter vt0 dc = $&vb
    let n = floor(n/2)
    let bit = n - 2*floor(n/2)
    let vb = bit*$vsv
    alter vt1 dc = $&vb
    let n = floor(n/2)
    let bit = n - 2*floor(n/2)
    let vb = bit*$vsv
    alter vt2 dc = $&vb
    let n = floor(n/2)
    let bit = n - 2*floor(n/2)
    let vb = bit*$vsv
    alter vt3 dc = $&vb
    let n = floor(n/2)
    let bit = n - 2*floor(n/2)
    let vb = bit*$vsv
    alter vt4 dc = $&vb
    let n = floor(n/2)
    let bit = n - 2*floor(n/2)
    let vb = bit*$vsv
    alter vt5 dc = $&vb
    op
    let vo = v(out)
    set vov = "$&vo"
    set opp = $curplot
    setplot $resplot
    destroy $opp
    if $vov < $halfv
      if flips[j] > 98
        let flips[j] = c
      end
    end
    let k = k + 1
  end
  let j = j + 1
end
let fpos = flips[0]
let fneg = flips[1]
let cerr = maximum(abs(flips - expc))
echo "cal_flip_code_pos = $&fpos"
echo "cal_flip_code_neg = $&fneg"
echo "cal_check_err_codes = $&cerr"
quit
.endc
.end
