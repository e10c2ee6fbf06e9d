* ======================================================================================================
* bias_rx.sp: bias_rx's vcal, dbias, cbias and power
* ======================================================================================================
.include header.spice
.include spice/bias_rx.sp
* --- bias_rx at iin = 20 uA ---------------------------------------------------------------------------
vdd vdd 0 {vdd}
iin vdd iin 20u
xb vdd 0 iin cbias dbias vcal bias_rx
itest vcal 0 0
* --- replicas -----------------------------------------------------------------------------------------
* reference: ideal 20 uA into an 8-stack of nmos_lvt 16 fins
vref vref 0 {vdd}
iref vref dref 20u
Nref1    dref   dref   xr1    0    nmos_lvt nfin=16 asej=1.768e-15 adej=3.536e-15 psej=5.44e-07 pdej=1.192e-06
Nref2    xr1    dref   xr2    0    nmos_lvt nfin=16 asej=1.768e-15 adej=1.768e-15 psej=5.44e-07 pdej=5.44e-07
Nref3    xr2    dref   xr3    0    nmos_lvt nfin=16 asej=1.768e-15 adej=1.768e-15 psej=5.44e-07 pdej=5.44e-07
Nref4    xr3    dref   xr4    0    nmos_lvt nfin=16 asej=1.768e-15 adej=1.768e-15 psej=5.44e-07 pdej=5.44e-07
Nref5    xr4    dref   xr5    0    nmos_lvt nfin=16 asej=1.768e-15 adej=1.768e-15 psej=5.44e-07 pdej=5.44e-07
Nref6    xr5    dref   xr6    0    nmos_lvt nfin=16 asej=1.768e-15 adej=1.768e-15 psej=5.44e-07 pdej=5.44e-07
Nref7    xr6    dref   xr7    0    nmos_lvt nfin=16 asej=1.768e-15 adej=1.768e-15 psej=5.44e-07 pdej=5.44e-07
Nref8    xr7    dref   0      0    nmos_lvt nfin=16 asej=3.536e-15 adej=1.768e-15 psej=1.192e-06 pdej=5.44e-07
CwNref_xr1 xr1 0 {0.15f*wscale*cfac}
CwNref_xr2 xr2 0 {0.15f*wscale*cfac}
CwNref_xr3 xr3 0 {0.15f*wscale*cfac}
CwNref_xr4 xr4 0 {0.15f*wscale*cfac}
CwNref_xr5 xr5 0 {0.15f*wscale*cfac}
CwNref_xr6 xr6 0 {0.15f*wscale*cfac}
CwNref_xr7 xr7 0 {0.15f*wscale*cfac}
* tdd's D mirror: a copy on dbias (8 times the input diode), drain at vdd/2
vcopy dc 0 {vdd/2}
Ncp1    dc     dbias  xc1    0    nmos_lvt nfin=128 asej=1.414e-14 adej=2.829e-14 psej=4.352e-06 pdej=9.536e-06
Ncp2    xc1    dbias  xc2    0    nmos_lvt nfin=128 asej=1.414e-14 adej=1.414e-14 psej=4.352e-06 pdej=4.352e-06
Ncp3    xc2    dbias  xc3    0    nmos_lvt nfin=128 asej=1.414e-14 adej=1.414e-14 psej=4.352e-06 pdej=4.352e-06
Ncp4    xc3    dbias  xc4    0    nmos_lvt nfin=128 asej=1.414e-14 adej=1.414e-14 psej=4.352e-06 pdej=4.352e-06
Ncp5    xc4    dbias  xc5    0    nmos_lvt nfin=128 asej=1.414e-14 adej=1.414e-14 psej=4.352e-06 pdej=4.352e-06
Ncp6    xc5    dbias  xc6    0    nmos_lvt nfin=128 asej=1.414e-14 adej=1.414e-14 psej=4.352e-06 pdej=4.352e-06
Ncp7    xc6    dbias  xc7    0    nmos_lvt nfin=128 asej=1.414e-14 adej=1.414e-14 psej=4.352e-06 pdej=4.352e-06
Ncp8    xc7    dbias  0      0    nmos_lvt nfin=128 asej=2.829e-14 adej=1.414e-14 psej=9.536e-06 pdej=4.352e-06
Cwc_xc1 xc1 0 {0.15f*wscale*cfac}
Cwc_xc2 xc2 0 {0.15f*wscale*cfac}
Cwc_xc3 xc3 0 {0.15f*wscale*cfac}
Cwc_xc4 xc4 0 {0.15f*wscale*cfac}
Cwc_xc5 xc5 0 {0.15f*wscale*cfac}
Cwc_xc6 xc6 0 {0.15f*wscale*cfac}
Cwc_xc7 xc7 0 {0.15f*wscale*cfac}
* one DAC base cell replica at cbias, into 0.28 V
vbase bd 0 0.28
Nba vref cbias ba vref pmos_slvt nfin=1 asej=1.105e-16 adej=2.21e-16 psej=3.4e-08 pdej=7.45e-08
Nbb ba cbias bb vref pmos_slvt nfin=1 asej=1.105e-16 adej=1.105e-16 psej=3.4e-08 pdej=3.4e-08
Nbc bb cbias bc vref pmos_slvt nfin=1 asej=1.105e-16 adej=1.105e-16 psej=3.4e-08 pdej=3.4e-08
Nbd bc cbias bd vref pmos_slvt nfin=1 asej=2.21e-16 adej=1.105e-16 psej=7.45e-08 pdej=3.4e-08
* --- measurements -------------------------------------------------------------------------------------
.control
op
let pw = -v(vdd)*i(vdd)*1e3
let ib = i(vbase)*1e6
let idb = -i(vcopy)*1e6
echo "dbias_ua = $&idb"
echo "vcal_v = $&v(vcal)"
echo "dbias_v = $&v(dbias)"
echo "dbias_ref_v = $&v(dref)"
let derr = (v(dbias)-v(dref))*1e3
echo "dbias_err_mv = $&derr"
echo "cbias_v = $&v(cbias)"
echo "cbias_ua_cell = $&ib"
echo "bias_rx_power_mw = $&pw"
echo "bias_rx_iin_ua = 20"
let vc0 = v(vcal)
set vc0v = "$&vc0"
* vcal's source resistance from a 1 uA test sink
alter itest dc = 1u
op
let rth = ($vc0v - v(vcal))/1e-6/1e3
echo "vcal_rth_kohm = $&rth"
* a cal step moves about 0.5 fC (6 inputs, 1.2 fF, 75 mV), about 5 mV for 1.5 ns
echo "vcal_hold_ff = 100"
quit
.endc
.end
