* ======================================================================================================
* cmp_delay.sp: comparator delay, spread and power from its trip
* ======================================================================================================
.include header.spice
.include spice/bias_rx.sp
.include spice/cmp.sp
* rshunt: 1 GOhm from every node to ground (<= 0.7 nA a node) lets the operating point of many comparators
* converge (without it, 12 or more instances fail gmin and source stepping: doc/notes/031-cmp-op-convergence.md)
.options method=gear maxord=2 rshunt=1e9
* --- bias ---------------------------------------------------------------------------------------------
vdd vdd 0 {vdd}
vdb vdb 0 {vdd}
iin vdb iin 20u
xb vdb 0 iin cbias dbias vcal bias_rx

* --- one case and the trip servo ----------------------------------------------------------------------
* out loaded by the wta's gates, two 2-fin rvt inverter inputs
.subckt case vdd vss cb vc p n o t pa=0 pb=0 pc=0 na=0 nb=0 nc=0
* inp's levels ride on the trip T (node t)
et ps ps0 t 0 1
vp ps0 0 pwl(0 {pa} 150p {pa} 170p {pb} 228.125p {pb} 248.125p {pc})
vn ns 0 pwl(0 {na} 150p {na} 170p {nb} 228.125p {nb} 248.125p {nc})
rp ps p 25
rn ns n 25
xc vdd vss p n vss vc vss vss vss vss vss vss vss cb o cmp
Nla z o vss vss nmos_rvt nfin=2 m=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Nlb z o vdd vdd pmos_rvt nfin=2 m=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
.ends case

* trip servo: inn at cm and inp at cm + T, with T = vh - out at DC (loop gain the comparator's). The 1 MOhm
* and 1 nF hold freezes T over the 470 ps transient, so every case counts from its CM's trip (doc/notes/092).
.subckt trip vdd vss cb vc hv t cm=0.225
vcn n 0 {cm}
vcp pb 0 {cm}
ep p pb t 0 1
xc vdd vss p n vss vc vss vss vss vss vss vss vss cb o cmp
Nla z o vss vss nmos_rvt nfin=2 m=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Nlb z o vdd vdd pmos_rvt nfin=2 m=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
eq tq 0 hv o 1
rq tq t 1meg
cq t 0 1n
.ends trip
vhv hv 0 {vdd/2}
xtr150 vdd 0 cbias vcal hv t150 trip cm=0.15
xtr1875 vdd 0 cbias vcal hv t1875 trip cm=0.1875
xtr225 vdd 0 cbias vcal hv t225 trip cm=0.225
xtr300 vdd 0 cbias vcal hv t300 trip cm=0.30

* --- cases --------------------------------------------------------------------------------------------
* f full swing, h half (two low wires, 8 mV on the wrong side), u one UI after the opposite decision
* r/f out rising/falling, 75/150 final overdrive in mV
* crossing CM 0.15 V: full swing between 0.075 and 0.225 V; half transitions from both wires at 0.15 V
xfr75_cm150 vdd 0 cbias vcal p_fr75_cm150 n_fr75_cm150 o_fr75_cm150 t_fr75_cm150 case pa=0.075 pb=0.075 pc=0.1875 na=0.225 nb=0.225 nc=0.1125
et_fr75_cm150 t_fr75_cm150 0 t150 0 1
xff75_cm150 vdd 0 cbias vcal p_ff75_cm150 n_ff75_cm150 o_ff75_cm150 t_ff75_cm150 case pa=0.225 pb=0.225 pc=0.1125 na=0.075 nb=0.075 nc=0.1875
et_ff75_cm150 t_ff75_cm150 0 t150 0 1
xhr75_cm150 vdd 0 cbias vcal p_hr75_cm150 n_hr75_cm150 o_hr75_cm150 t_hr75_cm150 case pa=0.142 pb=0.142 pc=0.225 na=0.15 nb=0.15 nc=0.15
et_hr75_cm150 t_hr75_cm150 0 t150 0 1
xhf75_cm150 vdd 0 cbias vcal p_hf75_cm150 n_hf75_cm150 o_hf75_cm150 t_hf75_cm150 case pa=0.15 pb=0.15 pc=0.15 na=0.142 nb=0.142 nc=0.225
et_hf75_cm150 t_hf75_cm150 0 t150 0 1
xfr150_cm150 vdd 0 cbias vcal p_fr150_cm150 n_fr150_cm150 o_fr150_cm150 t_fr150_cm150 case pa=0.075 pb=0.075 pc=0.225 na=0.225 nb=0.225 nc=0.075
et_fr150_cm150 t_fr150_cm150 0 t150 0 1
xff150_cm150 vdd 0 cbias vcal p_ff150_cm150 n_ff150_cm150 o_ff150_cm150 t_ff150_cm150 case pa=0.225 pb=0.225 pc=0.075 na=0.075 nb=0.075 nc=0.225
et_ff150_cm150 t_ff150_cm150 0 t150 0 1
xhr150_cm150 vdd 0 cbias vcal p_hr150_cm150 n_hr150_cm150 o_hr150_cm150 t_hr150_cm150 case pa=0.142 pb=0.142 pc=0.3 na=0.15 nb=0.15 nc=0.15
et_hr150_cm150 t_hr150_cm150 0 t150 0 1
xhf150_cm150 vdd 0 cbias vcal p_hf150_cm150 n_hf150_cm150 o_hf150_cm150 t_hf150_cm150 case pa=0.15 pb=0.15 pc=0.15 na=0.142 nb=0.142 nc=0.3
et_hf150_cm150 t_hf150_cm150 0 t150 0 1
* crossing CM 0.225 V: full swing between 0.15 and 0.3 V; half transitions from both wires at 0.1875 V
xfr75_cm225 vdd 0 cbias vcal p_fr75_cm225 n_fr75_cm225 o_fr75_cm225 t_fr75_cm225 case pa=0.15 pb=0.15 pc=0.2625 na=0.3 nb=0.3 nc=0.1875
et_fr75_cm225 t_fr75_cm225 0 t225 0 1
xff75_cm225 vdd 0 cbias vcal p_ff75_cm225 n_ff75_cm225 o_ff75_cm225 t_ff75_cm225 case pa=0.3 pb=0.3 pc=0.1875 na=0.15 nb=0.15 nc=0.2625
et_ff75_cm225 t_ff75_cm225 0 t225 0 1
xhr75_cm225 vdd 0 cbias vcal p_hr75_cm225 n_hr75_cm225 o_hr75_cm225 t_hr75_cm225 case pa=0.1795 pb=0.1795 pc=0.2625 na=0.1875 nb=0.1875 nc=0.1875
et_hr75_cm225 t_hr75_cm225 0 t1875 0 1
xhf75_cm225 vdd 0 cbias vcal p_hf75_cm225 n_hf75_cm225 o_hf75_cm225 t_hf75_cm225 case pa=0.1875 pb=0.1875 pc=0.1875 na=0.1795 nb=0.1795 nc=0.2625
et_hf75_cm225 t_hf75_cm225 0 t1875 0 1
xfr150_cm225 vdd 0 cbias vcal p_fr150_cm225 n_fr150_cm225 o_fr150_cm225 t_fr150_cm225 case pa=0.15 pb=0.15 pc=0.3 na=0.3 nb=0.3 nc=0.15
et_fr150_cm225 t_fr150_cm225 0 t225 0 1
xff150_cm225 vdd 0 cbias vcal p_ff150_cm225 n_ff150_cm225 o_ff150_cm225 t_ff150_cm225 case pa=0.3 pb=0.3 pc=0.15 na=0.15 nb=0.15 nc=0.3
et_ff150_cm225 t_ff150_cm225 0 t225 0 1
xhr150_cm225 vdd 0 cbias vcal p_hr150_cm225 n_hr150_cm225 o_hr150_cm225 t_hr150_cm225 case pa=0.1795 pb=0.1795 pc=0.3375 na=0.1875 nb=0.1875 nc=0.1875
et_hr150_cm225 t_hr150_cm225 0 t1875 0 1
xhf150_cm225 vdd 0 cbias vcal p_hf150_cm225 n_hf150_cm225 o_hf150_cm225 t_hf150_cm225 case pa=0.1875 pb=0.1875 pc=0.1875 na=0.1795 nb=0.1795 nc=0.3375
et_hf150_cm225 t_hf150_cm225 0 t1875 0 1
* crossing CM 0.3 V: full swing between 0.225 and 0.375 V; half transitions from both wires at 0.225 V
xfr75_cm300 vdd 0 cbias vcal p_fr75_cm300 n_fr75_cm300 o_fr75_cm300 t_fr75_cm300 case pa=0.225 pb=0.225 pc=0.3375 na=0.375 nb=0.375 nc=0.2625
et_fr75_cm300 t_fr75_cm300 0 t300 0 1
xff75_cm300 vdd 0 cbias vcal p_ff75_cm300 n_ff75_cm300 o_ff75_cm300 t_ff75_cm300 case pa=0.375 pb=0.375 pc=0.2625 na=0.225 nb=0.225 nc=0.3375
et_ff75_cm300 t_ff75_cm300 0 t300 0 1
xhr75_cm300 vdd 0 cbias vcal p_hr75_cm300 n_hr75_cm300 o_hr75_cm300 t_hr75_cm300 case pa=0.217 pb=0.217 pc=0.3 na=0.225 nb=0.225 nc=0.225
et_hr75_cm300 t_hr75_cm300 0 t225 0 1
xhf75_cm300 vdd 0 cbias vcal p_hf75_cm300 n_hf75_cm300 o_hf75_cm300 t_hf75_cm300 case pa=0.225 pb=0.225 pc=0.225 na=0.217 nb=0.217 nc=0.3
et_hf75_cm300 t_hf75_cm300 0 t225 0 1
xfr150_cm300 vdd 0 cbias vcal p_fr150_cm300 n_fr150_cm300 o_fr150_cm300 t_fr150_cm300 case pa=0.225 pb=0.225 pc=0.375 na=0.375 nb=0.375 nc=0.225
et_fr150_cm300 t_fr150_cm300 0 t300 0 1
xff150_cm300 vdd 0 cbias vcal p_ff150_cm300 n_ff150_cm300 o_ff150_cm300 t_ff150_cm300 case pa=0.375 pb=0.375 pc=0.225 na=0.225 nb=0.225 nc=0.375
et_ff150_cm300 t_ff150_cm300 0 t300 0 1
xhr150_cm300 vdd 0 cbias vcal p_hr150_cm300 n_hr150_cm300 o_hr150_cm300 t_hr150_cm300 case pa=0.217 pb=0.217 pc=0.375 na=0.225 nb=0.225 nc=0.225
et_hr150_cm300 t_hr150_cm300 0 t225 0 1
xhf150_cm300 vdd 0 cbias vcal p_hf150_cm300 n_hf150_cm300 o_hf150_cm300 t_hf150_cm300 case pa=0.225 pb=0.225 pc=0.225 na=0.217 nb=0.217 nc=0.375
et_hf150_cm300 t_hf150_cm300 0 t225 0 1
* one UI after the opposite decision (the edge at 150 ps swings the other way first), crossing CM 0.225 V
xur75_cm225 vdd 0 cbias vcal p_ur75_cm225 n_ur75_cm225 o_ur75_cm225 t_ur75_cm225 case pa=0.3 pb=0.15 pc=0.2625 na=0.15 nb=0.3 nc=0.1875
et_ur75_cm225 t_ur75_cm225 0 t225 0 1
xuf75_cm225 vdd 0 cbias vcal p_uf75_cm225 n_uf75_cm225 o_uf75_cm225 t_uf75_cm225 case pa=0.15 pb=0.3 pc=0.1875 na=0.3 nb=0.15 nc=0.2625
et_uf75_cm225 t_uf75_cm225 0 t225 0 1
xur150_cm225 vdd 0 cbias vcal p_ur150_cm225 n_ur150_cm225 o_ur150_cm225 t_ur150_cm225 case pa=0.3 pb=0.15 pc=0.3 na=0.15 nb=0.3 nc=0.15
et_ur150_cm225 t_ur150_cm225 0 t225 0 1
xuf150_cm225 vdd 0 cbias vcal p_uf150_cm225 n_uf150_cm225 o_uf150_cm225 t_uf150_cm225 case pa=0.15 pb=0.3 pc=0.15 na=0.3 nb=0.15 nc=0.3
et_uf150_cm225 t_uf150_cm225 0 t225 0 1

* --- power --------------------------------------------------------------------------------------------
* power: one comparator on its own supply, toggling every UI at full swing (CM 0.225 V), code 0
vdp vdp 0 {vdd}
vpp pps 0 pulse(0.15 0.30 150p 20p 20p 58.125p 156.25p)
vpn pns 0 pulse(0.30 0.15 150p 20p 20p 58.125p 156.25p)
rpp pps pp 25
rpn pns pn 25
xpw vdp 0 pp pn 0 vcal 0 0 0 0 0 0 0 cbias opw cmp
Npla zp opw 0 0 nmos_rvt nfin=2 m=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Nplb zp opw vdp vdp pmos_rvt nfin=2 m=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07

* --- measurements -------------------------------------------------------------------------------------
* delay from inp - inn crossing T to out crossing vdd/2, last crossing of each. A case is bad when out
* does not end on the other side of vdd/2 from where it was at 225 ps.
.control
set noaskquit
tran 0.25p 470p
let h = v(vdd)[0]/2
set halfv = "$&h"
meas tran pwr avg i(vdp) from=150p to=462.5p
let pwm = -pwr*v(vdp)[0]*1e3
let p3 = 3*pwm
set trp = $curplot
let t150 = v(t150)[0]*1e3
let t1875 = v(t1875)[0]*1e3
let t225 = v(t225)[0]*1e3
let t300 = v(t300)[0]*1e3
echo "cmp_trip_mv_cm150 = $&t150"
echo "cmp_trip_mv_cm1875 = $&t1875"
echo "cmp_trip_mv_cm225 = $&t225"
echo "cmp_trip_mv_cm300 = $&t300"
setplot new
set resplot = $curplot
let d = vector(28)*0
let bad = 0
let k = 0
setplot $trp
foreach c fr75_cm150 ff75_cm150 hr75_cm150 hf75_cm150 fr150_cm150 ff150_cm150 hr150_cm150 hf150_cm150 fr75_cm225 ff75_cm225 hr75_cm225 hf75_cm225 fr150_cm225 ff150_cm225 hr150_cm225 hf150_cm225 fr75_cm300 ff75_cm300 hr75_cm300 hf75_cm300 fr150_cm300 ff150_cm300 hr150_cm300 hf150_cm300 ur75_cm225 uf75_cm225 ur150_cm225 uf150_cm225
  let tvv = v(t_$c)[0]
  let dpn = v(p_$c) - v(n_$c) - tvv
  meas tran tx when dpn=0 cross=last
  meas tran to when v(o_$c)=$halfv cross=last
  let dd = (to - tx)*1e12
  meas tran vini find v(o_$c) at=225p
  let vfin = v(o_$c)[length(v(o_$c))-1]
  echo "cmp_d_ps_$c = $&dd"
  set ddv = "$&dd"
  set okv = 1
  if dd < 0
    set okv = 0
  end
  if abs(vfin - vini) < $halfv
    set okv = 0
  end
  setplot $resplot
  let d[k] = $ddv
  if $okv = 0
    let bad = bad + 1
    echo "cmp_bad_case_$c = 1"
  end
  let k = k + 1
  setplot $trp
end
setplot $resplot
let dmax = maximum(d)
let dmin = minimum(d)
let spr = dmax - dmin
echo "cmp_delay_ps = $&dmax"
echo "cmp_delay_min_ps = $&dmin"
echo "cmp_delay_spread_ps = $&spr"
echo "cmp_bad_cases = $&bad"
setplot $trp
echo "cmp_power_mw = $&pwm"
echo "cmp3_power_mw = $&p3"
quit
.endc
.end
