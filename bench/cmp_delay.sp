* cmp delay bench: delay at 75 and 150 mV overdrive, rising and falling, from both start states, CM 0.15-0.30 V
* run: python3 -m toril.spicerun bench/cmp_delay.sp --corner tt
* Each case is one comparator (code 0, cal 0, biased by bias_rx with iin = 20 uA) driven from two ideal PWL
* wires through 25 ohm each (the 50 ohm star seen from a pad: line || termination), out loaded by two 2-fin rvt
* inverter inputs (the wta's gates). Edges are 20 ps linear ramps at 150 ps and 228.125 ps (one UI later).
* Delay = time out crosses vdd/2 - time inp - inn crosses 0 at the comparator's pins (last crossing of each);
* a case is bad (cmp_bad_case_<case>) when out does not end on the other side of vdd/2 from where it was at 225 ps.
* Cases: f = full swing (-150 mV settled -> +OD: one wire rises, the other falls; crossing CM 0.15/0.225/0.30 V),
*        h = half (the two-low-wires state, held 8 mV on the wrong side as a residual offset, -> +OD: one wire
*            rises from V_L = 0.15/0.1875/0.225 V, which is also its crossing CM; V_L + 150 mV stays within the
*            full sets' 0.075..0.375 V), u = full swing one UI after the opposite decision.
*        r/f = out rising/falling; 75/150 = final overdrive in mV.
* Figures: cmp_delay_ps (worst case), cmp_delay_spread_ps (worst - best over all 28 cases), cmp_d_ps_<case>,
* cmp_power_mw (one comparator toggling every UI at full swing, code 0, average over 4 UI),
* cmp3_power_mw = 3 x cmp_power_mw (the DAC's share at code +-63 is printed by bench/cmp_trim.sp).
.include header.spice
.include spice/bias_rx.sp
.include spice/cmp.sp
* rshunt: 1 GOhm from every node to ground (<= 0.7 nA a node) lets the operating point of many comparators
* converge (without it, 12 or more instances fail gmin and source stepping: doc/notes/031-cmp-op-convergence.md)
.options method=gear maxord=2 rshunt=1e9
vdd vdd 0 {vdd}
vdb vdb 0 {vdd}
iin vdb iin 20u
xb vdb 0 iin cbias dbias vcal bias_rx

.subckt case vdd vss cb vc p n o pa=0 pb=0 pc=0 na=0 nb=0 nc=0
vp ps 0 pwl(0 {pa} 150p {pa} 170p {pb} 228.125p {pb} 248.125p {pc})
vn ns 0 pwl(0 {na} 150p {na} 170p {nb} 228.125p {nb} 248.125p {nc})
rp ps p 25
rn ns n 25
xc vdd vss p n vss vc vss vss vss vss vss vss vss cb o cmp
Nla z o vss vss nmos_rvt nfin=2 m=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Nlb z o vdd vdd pmos_rvt nfin=2 m=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
.ends case

* crossing CM 0.15 V: full swing between 0.075 and 0.225 V; half transitions from both wires at 0.15 V
xfr75_cm150 vdd 0 cbias vcal p_fr75_cm150 n_fr75_cm150 o_fr75_cm150 case pa=0.075 pb=0.075 pc=0.1875 na=0.225 nb=0.225 nc=0.1125
xff75_cm150 vdd 0 cbias vcal p_ff75_cm150 n_ff75_cm150 o_ff75_cm150 case pa=0.225 pb=0.225 pc=0.1125 na=0.075 nb=0.075 nc=0.1875
xhr75_cm150 vdd 0 cbias vcal p_hr75_cm150 n_hr75_cm150 o_hr75_cm150 case pa=0.142 pb=0.142 pc=0.225 na=0.15 nb=0.15 nc=0.15
xhf75_cm150 vdd 0 cbias vcal p_hf75_cm150 n_hf75_cm150 o_hf75_cm150 case pa=0.15 pb=0.15 pc=0.15 na=0.142 nb=0.142 nc=0.225
xfr150_cm150 vdd 0 cbias vcal p_fr150_cm150 n_fr150_cm150 o_fr150_cm150 case pa=0.075 pb=0.075 pc=0.225 na=0.225 nb=0.225 nc=0.075
xff150_cm150 vdd 0 cbias vcal p_ff150_cm150 n_ff150_cm150 o_ff150_cm150 case pa=0.225 pb=0.225 pc=0.075 na=0.075 nb=0.075 nc=0.225
xhr150_cm150 vdd 0 cbias vcal p_hr150_cm150 n_hr150_cm150 o_hr150_cm150 case pa=0.142 pb=0.142 pc=0.3 na=0.15 nb=0.15 nc=0.15
xhf150_cm150 vdd 0 cbias vcal p_hf150_cm150 n_hf150_cm150 o_hf150_cm150 case pa=0.15 pb=0.15 pc=0.15 na=0.142 nb=0.142 nc=0.3
* crossing CM 0.225 V: full swing between 0.15 and 0.3 V; half transitions from both wires at 0.1875 V
xfr75_cm225 vdd 0 cbias vcal p_fr75_cm225 n_fr75_cm225 o_fr75_cm225 case pa=0.15 pb=0.15 pc=0.2625 na=0.3 nb=0.3 nc=0.1875
xff75_cm225 vdd 0 cbias vcal p_ff75_cm225 n_ff75_cm225 o_ff75_cm225 case pa=0.3 pb=0.3 pc=0.1875 na=0.15 nb=0.15 nc=0.2625
xhr75_cm225 vdd 0 cbias vcal p_hr75_cm225 n_hr75_cm225 o_hr75_cm225 case pa=0.1795 pb=0.1795 pc=0.2625 na=0.1875 nb=0.1875 nc=0.1875
xhf75_cm225 vdd 0 cbias vcal p_hf75_cm225 n_hf75_cm225 o_hf75_cm225 case pa=0.1875 pb=0.1875 pc=0.1875 na=0.1795 nb=0.1795 nc=0.2625
xfr150_cm225 vdd 0 cbias vcal p_fr150_cm225 n_fr150_cm225 o_fr150_cm225 case pa=0.15 pb=0.15 pc=0.3 na=0.3 nb=0.3 nc=0.15
xff150_cm225 vdd 0 cbias vcal p_ff150_cm225 n_ff150_cm225 o_ff150_cm225 case pa=0.3 pb=0.3 pc=0.15 na=0.15 nb=0.15 nc=0.3
xhr150_cm225 vdd 0 cbias vcal p_hr150_cm225 n_hr150_cm225 o_hr150_cm225 case pa=0.1795 pb=0.1795 pc=0.3375 na=0.1875 nb=0.1875 nc=0.1875
xhf150_cm225 vdd 0 cbias vcal p_hf150_cm225 n_hf150_cm225 o_hf150_cm225 case pa=0.1875 pb=0.1875 pc=0.1875 na=0.1795 nb=0.1795 nc=0.3375
* crossing CM 0.3 V: full swing between 0.225 and 0.375 V; half transitions from both wires at 0.225 V
xfr75_cm300 vdd 0 cbias vcal p_fr75_cm300 n_fr75_cm300 o_fr75_cm300 case pa=0.225 pb=0.225 pc=0.3375 na=0.375 nb=0.375 nc=0.2625
xff75_cm300 vdd 0 cbias vcal p_ff75_cm300 n_ff75_cm300 o_ff75_cm300 case pa=0.375 pb=0.375 pc=0.2625 na=0.225 nb=0.225 nc=0.3375
xhr75_cm300 vdd 0 cbias vcal p_hr75_cm300 n_hr75_cm300 o_hr75_cm300 case pa=0.217 pb=0.217 pc=0.3 na=0.225 nb=0.225 nc=0.225
xhf75_cm300 vdd 0 cbias vcal p_hf75_cm300 n_hf75_cm300 o_hf75_cm300 case pa=0.225 pb=0.225 pc=0.225 na=0.217 nb=0.217 nc=0.3
xfr150_cm300 vdd 0 cbias vcal p_fr150_cm300 n_fr150_cm300 o_fr150_cm300 case pa=0.225 pb=0.225 pc=0.375 na=0.375 nb=0.375 nc=0.225
xff150_cm300 vdd 0 cbias vcal p_ff150_cm300 n_ff150_cm300 o_ff150_cm300 case pa=0.375 pb=0.375 pc=0.225 na=0.225 nb=0.225 nc=0.375
xhr150_cm300 vdd 0 cbias vcal p_hr150_cm300 n_hr150_cm300 o_hr150_cm300 case pa=0.217 pb=0.217 pc=0.375 na=0.225 nb=0.225 nc=0.225
xhf150_cm300 vdd 0 cbias vcal p_hf150_cm300 n_hf150_cm300 o_hf150_cm300 case pa=0.225 pb=0.225 pc=0.225 na=0.217 nb=0.217 nc=0.375
* one UI after the opposite decision (the edge at 150 ps swings the other way first), crossing CM 0.225 V
xur75_cm225 vdd 0 cbias vcal p_ur75_cm225 n_ur75_cm225 o_ur75_cm225 case pa=0.3 pb=0.15 pc=0.2625 na=0.15 nb=0.3 nc=0.1875
xuf75_cm225 vdd 0 cbias vcal p_uf75_cm225 n_uf75_cm225 o_uf75_cm225 case pa=0.15 pb=0.3 pc=0.1875 na=0.3 nb=0.15 nc=0.2625
xur150_cm225 vdd 0 cbias vcal p_ur150_cm225 n_ur150_cm225 o_ur150_cm225 case pa=0.3 pb=0.15 pc=0.3 na=0.15 nb=0.3 nc=0.15
xuf150_cm225 vdd 0 cbias vcal p_uf150_cm225 n_uf150_cm225 o_uf150_cm225 case pa=0.15 pb=0.3 pc=0.15 na=0.3 nb=0.15 nc=0.3

* power: one comparator on its own supply, toggling every UI at full swing (CM 0.225 V), code 0
vdp vdp 0 {vdd}
vpp pps 0 pulse(0.15 0.30 150p 20p 20p 58.125p 156.25p)
vpn pns 0 pulse(0.30 0.15 150p 20p 20p 58.125p 156.25p)
rpp pps pp 25
rpn pns pn 25
xpw vdp 0 pp pn 0 vcal 0 0 0 0 0 0 0 cbias opw cmp
Npla zp opw 0 0 nmos_rvt nfin=2 m=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Nplb zp opw vdp vdp pmos_rvt nfin=2 m=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07

.control
set noaskquit
tran 0.25p 470p
let h = v(vdd)[0]/2
set halfv = "$&h"
meas tran pwr avg i(vdp) from=150p to=462.5p
let pwm = -pwr*v(vdp)[0]*1e3
let p3 = 3*pwm
set trp = $curplot
setplot new
set resplot = $curplot
let d = vector(28)*0
let bad = 0
let k = 0
setplot $trp
foreach c fr75_cm150 ff75_cm150 hr75_cm150 hf75_cm150 fr150_cm150 ff150_cm150 hr150_cm150 hf150_cm150 fr75_cm225 ff75_cm225 hr75_cm225 hf75_cm225 fr150_cm225 ff150_cm225 hr150_cm225 hf150_cm225 fr75_cm300 ff75_cm300 hr75_cm300 hf75_cm300 fr150_cm300 ff150_cm300 hr150_cm300 hf150_cm300 ur75_cm225 uf75_cm225 ur150_cm225 uf150_cm225
  meas tran tx when v(p_$c)=v(n_$c) cross=last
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
