* ======================================================================================================
* term_cm.sp: choice of the common-mode termination in term
* ======================================================================================================
.include header.spice
.include spice/drv.sp
.include spice/bias_tx.sp
.include model/channel.sp

* --- drv, channel and the star written flat -----------------------------------------------------------
* ideal one-hot PWL, states 000120210101212 (0 = A), 10 ps edges
Vdd  vdd  0 {vdd}
Iin  vdd  iin 25u
Vsa sa 0 PWL(0.0000p {vdd} 329.3750p {vdd} 339.3750p 0 485.6250p 0 495.6250p {vdd} 563.7500p {vdd} 573.7500p 0 720.0000p 0 730.0000p {vdd} 798.1250p {vdd} 808.1250p 0 876.2500p 0 886.2500p {vdd} 954.3750p {vdd} 964.3750p 0)
Vsb sb 0 PWL(0.0000p 0 329.3750p 0 339.3750p {vdd} 407.5000p {vdd} 417.5000p 0 641.8750p 0 651.8750p {vdd} 720.0000p {vdd} 730.0000p 0 798.1250p 0 808.1250p {vdd} 876.2500p {vdd} 886.2500p 0 954.3750p 0 964.3750p {vdd} 1032.5000p {vdd} 1042.5000p 0 1110.6250p 0 1120.6250p {vdd} 1188.7500p {vdd} 1198.7500p 0)
Vsc sc 0 PWL(0.0000p 0 407.5000p 0 417.5000p {vdd} 485.6250p {vdd} 495.6250p 0 563.7500p 0 573.7500p {vdd} 641.8750p {vdd} 651.8750p 0 1032.5000p 0 1042.5000p {vdd} 1110.6250p {vdd} 1120.6250p 0 1188.7500p 0 1198.7500p {vdd})
Xbias vdd 0 iin nbias pbias bias_tx
Xdrv  vdd 0 sa sb sc nbias pbias pa pb pc drv
Xch  pa pb pc ra rb rc chan
* rt and ct scale with rfac and cfac as in the cell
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

* --- measurements -------------------------------------------------------------------------------------
* each (Rt, Ct) point is a fresh run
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
