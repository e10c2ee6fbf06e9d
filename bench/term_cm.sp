* term_cm: choice of the common-mode termination (series Rt-Ct from the star rs to vss) in spice/term.sp.
* run: python3 -m toril.spicerun bench/term_cm.sp --corner tt
* drv + channel + the star of spice/term.sp written flat here (so .param rt, ct can be swept), driven
* through a short walk of clockwise and counter-clockwise steps (states
* 000120210101212, 0 = A; ideal one-hot PWL, 10 ps edges, 12.8 GBd); Rt and Ct are swept with alterparam and reset (each point a fresh run).
* Prints, for each (Rt, Ct): rt_ohm, ct_f, then cm_dip_mv = largest |v(rs) - v(rs) at t=0| after the first edge, and
* cm_rx_dip_mv, the same for the receiver pads' average (ra+rb+rc)/3.
* R in ohm, C in F (1e-15: the open star of the first plan); both scale with rfac, cfac as in the cell.
.include header.spice
.include spice/drv.sp
.include spice/bias_tx.sp
.include model/channel.sp

Vdd  vdd  0 {vdd}
Iin  vdd  iin 25u
Vsa sa 0 PWL(0.0000p {vdd} 329.3750p {vdd} 339.3750p 0 485.6250p 0 495.6250p {vdd} 563.7500p {vdd} 573.7500p 0 720.0000p 0 730.0000p {vdd} 798.1250p {vdd} 808.1250p 0 876.2500p 0 886.2500p {vdd} 954.3750p {vdd} 964.3750p 0)
Vsb sb 0 PWL(0.0000p 0 329.3750p 0 339.3750p {vdd} 407.5000p {vdd} 417.5000p 0 641.8750p 0 651.8750p {vdd} 720.0000p {vdd} 730.0000p 0 798.1250p 0 808.1250p {vdd} 876.2500p {vdd} 886.2500p 0 954.3750p 0 964.3750p {vdd} 1032.5000p {vdd} 1042.5000p 0 1110.6250p 0 1120.6250p {vdd} 1188.7500p {vdd} 1198.7500p 0)
Vsc sc 0 PWL(0.0000p 0 407.5000p 0 417.5000p {vdd} 485.6250p {vdd} 495.6250p 0 563.7500p 0 573.7500p {vdd} 641.8750p {vdd} 651.8750p 0 1032.5000p 0 1042.5000p {vdd} 1110.6250p {vdd} 1120.6250p 0 1188.7500p 0 1198.7500p {vdd})
Xbias vdd 0 iin nbias pbias bias_tx
Xdrv  vdd 0 sa sb sc nbias pbias pa pb pc drv
Xch  pa pb pc ra rb rc chan
.param rt=4 ct=10p
Rta ra rs {50*rfac}
Rtb rb rs {50*rfac}
Rtc rc rs {50*rfac}
Rtcm rs rcm {rt*rfac}
Ctcm rcm 0 {ct*cfac}
.nodeset v(iin)=0.36 v(nbias)=0.36 v(pbias)=0.32
.options method=gear
* the transient is run from .control (tran below), so batch mode has no deck analysis to repeat
.save v(rs) v(ra) v(rb) v(rc)

.control
foreach c 1e-15 2e-12 5e-12 10e-12 20e-12
  foreach r 0.01 2 4 8 17
    alterparam rt = $r
    alterparam ct = $c
    reset
    tran 0.25p 1430p 0 0.25p
    let w = time ge 329p
    let x = 1000*vecmax(abs(v(rs)-v(rs)[0])*w)
    echo "rt_ohm = $r"
    echo "ct_f = $c"
    echo "cm_dip_mv = $&x"
    let cr = (v(ra)+v(rb)+v(rc))/3
    let x = 1000*vecmax(abs(cr-cr[0])*w)
    echo "cm_rx_dip_mv = $&x"
    destroy all
  end
end
quit
.endc
.end
