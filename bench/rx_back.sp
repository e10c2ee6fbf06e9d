* ======================================================================================================
* rx_back.sp: div x3 and des on an ideal recovered clock
* ======================================================================================================
.include header.spice
.include spice/div.sp
.include spice/des.sp
.include spice/sdly.sp
.options method=gear maxord=2
* 100 G shunts: des's many bistable latches stall the DC operating point without them (doc/notes/052)
.options rshunt=1e10
.csparam vddc={vdd}

* --- clock, reset and data ----------------------------------------------------------------------------
vdd vdd 0 {vdd}
vdut dvdd 0 {vdd}
* rst (rx_rst) high until 400 ps, with the clock already running
vrst rst 0 pwl(0 {vdd} 397.5p {vdd} 402.5p 0)
* rck: one-shot pulses every UI, 18 ps wide at vdd/2, first rise at 50 ps
vrck rck 0 pulse(0 {vdd} 47.5p 5p 5p 13p 78.125p)
* sdly on the bench supply (its bias pin is unused)
xsdly vdd 0 rck 0 rckd sdly
* rdat: lines printed by python3 bench/rx_back_check.py --pwl
vrdat rdat 0 pwl(0.0000p {vdd} 604.3750p {vdd} 609.3750p 0 1073.1250p 0 1078.1250p {vdd} 1151.2500p {vdd}
+ 1156.2500p 0 1541.8750p 0 1546.8750p {vdd} 1698.1250p {vdd} 1703.1250p 0 2010.6250p 0 2015.6250p {vdd}
+ 2088.7500p {vdd} 2093.7500p 0 2166.8750p 0 2171.8750p {vdd} 2245.0000p {vdd} 2250.0000p 0 2479.3750p 0
+ 2484.3750p {vdd} 2791.8750p {vdd} 2796.8750p 0 2948.1250p 0 2953.1250p {vdd} 3026.2500p {vdd} 3031.2500p 0
+ 3260.6250p 0 3265.6250p {vdd} 3338.7500p {vdd} 3343.7500p 0 3416.8750p 0 3421.8750p {vdd} 3573.1250p {vdd}
+ 3578.1250p 0 3729.3750p 0 3734.3750p {vdd} 3963.7500p {vdd} 3968.7500p 0 4041.8750p 0 4046.8750p {vdd}
+ 4120.0000p {vdd} 4125.0000p 0 4198.1250p 0 4203.1250p {vdd} 4276.2500p {vdd} 4281.2500p 0 4432.5000p 0
+ 4437.5000p {vdd} 4823.1250p {vdd} 4828.1250p 0 4901.2500p 0 4906.2500p {vdd} 4979.3750p {vdd} 4984.3750p 0
+ 5291.8750p 0 5296.8750p {vdd} 5526.2500p {vdd} 5531.2500p 0 5760.6250p 0 5765.6250p {vdd} 5838.7500p {vdd}
+ 5843.7500p 0 5995.0000p 0 6000.0000p {vdd} 6073.1250p {vdd} 6078.1250p 0 6229.3750p 0 6234.3750p {vdd}
+ 6385.6250p {vdd} 6390.6250p 0 6463.7500p 0 6468.7500p {vdd} 6620.0000p {vdd} 6625.0000p 0 6698.1250p 0
+ 6703.1250p {vdd} 6776.2500p {vdd} 6781.2500p 0 6854.3750p 0 6859.3750p {vdd} 7010.6250p {vdd} 7015.6250p 0
+ 7088.7500p 0 7093.7500p {vdd} 7401.2500p {vdd} 7406.2500p 0 7479.3750p 0 7484.3750p {vdd} 7635.6250p {vdd}
+ 7640.6250p 0 7870.0000p 0 7875.0000p {vdd} 8026.2500p {vdd} 8031.2500p 0 8104.3750p 0 8109.3750p {vdd}
+ 8182.5000p {vdd} 8187.5000p 0 8338.7500p 0 8343.7500p {vdd} 8416.8750p {vdd} 8421.8750p 0 8495.0000p 0
+ 8500.0000p {vdd} 8729.3750p {vdd} 8734.3750p 0 8807.5000p 0 8812.5000p {vdd} 9041.8750p {vdd} 9046.8750p 0
+ 9198.1250p 0 9203.1250p {vdd} 9354.3750p {vdd} 9359.3750p 0 9510.6250p 0 9515.6250p {vdd} 9588.7500p {vdd}
+ 9593.7500p 0 9666.8750p 0 9671.8750p {vdd} 9745.0000p {vdd} 9750.0000p 0 9823.1250p 0 9828.1250p {vdd}
+ 9901.2500p {vdd} 9906.2500p 0 9979.3750p 0 9984.3750p {vdd} 10526.2500p {vdd} 10531.2500p 0 10995.0000p 0
+ 11000.0000p {vdd} 11073.1250p {vdd} 11078.1250p 0 11463.7500p 0 11468.7500p {vdd} 11620.0000p {vdd}
+ 11625.0000p 0 11932.5000p 0 11937.5000p {vdd} 12010.6250p {vdd} 12015.6250p 0 12088.7500p 0
+ 12093.7500p {vdd} 12166.8750p {vdd} 12171.8750p 0 12401.2500p 0 12406.2500p {vdd} 12713.7500p {vdd}
+ 12718.7500p 0 12870.0000p 0 12875.0000p {vdd} 12948.1250p {vdd} 12953.1250p 0 13182.5000p 0
+ 13187.5000p {vdd} 13260.6250p {vdd} 13265.6250p 0 13338.7500p 0 13343.7500p {vdd} 13495.0000p {vdd}
+ 13500.0000p 0 13651.2500p 0 13656.2500p {vdd} 13885.6250p {vdd} 13890.6250p 0 13963.7500p 0
+ 13968.7500p {vdd} 14041.8750p {vdd} 14046.8750p 0 14120.0000p 0 14125.0000p {vdd} 14198.1250p {vdd}
+ 14203.1250p 0 14354.3750p 0 14359.3750p {vdd} 14745.0000p {vdd} 14750.0000p 0 14823.1250p 0
+ 14828.1250p {vdd} 14901.2500p {vdd} 14906.2500p 0 15213.7500p 0 15218.7500p {vdd} 15448.1250p {vdd}
+ 15453.1250p 0 15682.5000p 0 15687.5000p {vdd} 15760.6250p {vdd} 15765.6250p 0 15916.8750p 0
+ 15921.8750p {vdd} 15995.0000p {vdd} 16000.0000p 0 16151.2500p 0 16156.2500p {vdd})

* --- div x3 and des, wired as in rx.sp ----------------------------------------------------------------
xdiv1 dvdd 0 rckd rst ck6g4r ck6g4rb div
xdiv2 dvdd 0 ck6g4r rst ck3g2r ck3g2rb div
xdiv3 dvdd 0 ck3g2r rst ck1g6r ck1g6rb div
xdes dvdd 0 rdat ck6g4r ck3g2r ck1g6r rst q0 q1 q2 q3 q4 q5 q6 q7 rck1g6 des
Cq0 q0 0 1f
Cq1 q1 0 1f
Cq2 q2 0 1f
Cq3 q3 0 1f
Cq4 q4 0 1f
Cq5 q5 0 1f
Cq6 q6 0 1f
Cq7 q7 0 1f
Crck rck1g6 0 2f

* --- measurements -------------------------------------------------------------------------------------
.control
tran 0.5p 16.6n 0 0.5p
meas tran idut avg i(vdut) from=3.4n to=13.4n
* rckd at div1's pin, one UI late in the run (vdd/2): low width, rck fall to rckd rise
let th = vddc/2
meas tran tlo trig v(rckd) val=$&th fall=100 targ v(rckd) val=$&th rise=100
meas tran tsd trig v(rck) val=$&th fall=100 targ v(rckd) val=$&th rise=100
let rckd_low_ps = tlo*1e12
let rck_fall_to_rckd_rise_ps = tsd*1e12
print rckd_low_ps rck_fall_to_rckd_rise_ps
let power_mw = -idut*vddc*1e3
let trst_release = 400e-12
print power_mw trst_release
set wr_singlescale
set wr_vecnames
wrdata rx_back.txt v(rck1g6) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
quit
.endc
.end
