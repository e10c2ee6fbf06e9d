* bias_rx bench: vcal, dbias, cbias and the cell's power at one corner, iin = 20 uA from vdd
* run: python3 -m toril.spicerun bench/bias_rx.sp --corner tt
* dbias_ref_v is an ideal 10 uA into a separate diode nmos_lvt nfin=2 (the definition of dbias);
* dbias_err_mv = dbias - dbias_ref. cbias_ua_cell is the current of one DAC base cell replica at cbias
* (4-stack pmos_slvt 1 fin into 0.28 V, the comparator's load level). vcal's DC load is three comparators'
* cal switches (gates only: none); vcal_rth_kohm is its source resistance from a 1 uA test sink (second op),
* vcal_hold_ff its hold-up capacitor: a cal step moves ~0.5 fC (6 inputs x ~1.2 fF x 75 mV), ~5 mV for ~1.5 ns.
.include header.spice
.include spice/bias_rx.sp
vdd vdd 0 {vdd}
iin vdd iin 20u
xb vdd 0 iin cbias dbias vcal bias_rx
itest vcal 0 0
* reference: ideal 10 uA into a diode nmos_lvt nfin=2
vref vref 0 {vdd}
iref vref dref 10u
Nref dref dref 0 0 nmos_lvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
* one DAC base cell replica at cbias, into 0.28 V
vbase bd 0 0.28
Nba vref cbias ba vref pmos_slvt nfin=1 asej=1.105e-16 adej=2.21e-16 psej=3.4e-08 pdej=7.45e-08
Nbb ba cbias bb vref pmos_slvt nfin=1 asej=1.105e-16 adej=1.105e-16 psej=3.4e-08 pdej=3.4e-08
Nbc bb cbias bc vref pmos_slvt nfin=1 asej=1.105e-16 adej=1.105e-16 psej=3.4e-08 pdej=3.4e-08
Nbd bc cbias bd vref pmos_slvt nfin=1 asej=2.21e-16 adej=1.105e-16 psej=7.45e-08 pdej=3.4e-08
.control
op
let pw = -v(vdd)*i(vdd)*1e3
let ib = i(vbase)*1e6
let idb = @n.xb.ndb[ids]*1e6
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
alter itest dc = 1u
op
let rth = ($vc0v - v(vcal))/1e-6/1e3
echo "vcal_rth_kohm = $&rth"
echo "vcal_hold_ff = 100"
quit
.endc
.end
