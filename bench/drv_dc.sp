* ======================================================================================================
* drv_dc.sp: DC levels and static power of drv, channel, term
* ======================================================================================================
.include header.spice
.include spice/drv.sp
.include spice/term.sp
.include spice/bias_tx.sp
.include model/channel.sp
.options savecurrents

* --- transmitter, channel and termination -------------------------------------------------------------
Vdd  vdd 0 {vdd}
Iin  vdd iin 25u
Vsa  sa 0 {vdd}
Vsb  sb 0 0
Vsc  sc 0 0
Xbias vdd 0 iin nbias pbias bias_tx
Xdrv  vdd 0 sa sb sc nbias pbias ta tb tc drv
* ammeters between the drv pins and the channel's TX pads
Vma ta pa 0
Vmb tb pb 0
Vmc tc pc 0
Xch  pa pb pc ra rb rc chan
Xterm vdd 0 ra rb rc rs term

* --- measurements -------------------------------------------------------------------------------------
.control
op
alter vsa dc=0
alter vsb dc={vdd}
op
alter vsb dc=0
alter vsc dc={vdd}
op
* plots op1, op2, op3: states A, B, C high
let vh_a = op1.v(ra)
let vl_a = (op1.v(rb)+op1.v(rc))/2
let vh_b = op2.v(rb)
let vl_b = (op2.v(rc)+op2.v(ra))/2
let vh_c = op3.v(rc)
let vl_c = (op3.v(ra)+op3.v(rb))/2
let x = 1000*vh_a
echo "v_h_mv_a = $&x"
let x = 1000*vl_a
echo "v_l_mv_a = $&x"
let x = 1000*(vh_a-vl_a)
echo "v_hl_mv_a = $&x"
let x = 1000*vh_b
echo "v_h_mv_b = $&x"
let x = 1000*vl_b
echo "v_l_mv_b = $&x"
let x = 1000*(vh_b-vl_b)
echo "v_hl_mv_b = $&x"
let x = 1000*vh_c
echo "v_h_mv_c = $&x"
let x = 1000*vl_c
echo "v_l_mv_c = $&x"
let x = 1000*(vh_c-vl_c)
echo "v_hl_mv_c = $&x"
let x = 1000*op1.v(rs)
echo "v_rs_mv_a = $&x"
let x = 1000*op2.v(rs)
echo "v_rs_mv_b = $&x"
let x = 1000*op3.v(rs)
echo "v_rs_mv_c = $&x"
let x = 1000*(op1.v(ra)+op1.v(rb)+op1.v(rc))/3
echo "v_cm_rx_mv_a = $&x"
let x = 1000*(op1.v(pa)+op1.v(pb)+op1.v(pc))/3
echo "v_cm_tx_mv_a = $&x"
let x = 1000*(op1.v(vdd)-op1.v(pa))
echo "headroom_src_mv_a = $&x"
let x = 1000*(op2.v(vdd)-op2.v(pb))
echo "headroom_src_mv_b = $&x"
let x = 1000*(op3.v(vdd)-op3.v(pc))
echo "headroom_src_mv_c = $&x"
let x = 1000*((op1.v(pb)+op1.v(pc))/2-abs(op1.v(pb)-op1.v(pc))/2)
echo "headroom_snk_mv_a = $&x"
let x = 1000*((op2.v(pc)+op2.v(pa))/2-abs(op2.v(pc)-op2.v(pa))/2)
echo "headroom_snk_mv_b = $&x"
let x = 1000*((op3.v(pa)+op3.v(pb))/2-abs(op3.v(pa)-op3.v(pb))/2)
echo "headroom_snk_mv_c = $&x"
let x = 1000*(op1.v(vdd)-op1.v(xdrv.ts))
echo "vds_src_mv_a = $&x"
let x = 1000*op1.v(xdrv.t1)
echo "vds_sink1_mv_a = $&x"
let x = 1000*op1.v(xdrv.t2)
echo "vds_sink2_mv_a = $&x"
let x = 1000*op1.i(vma)
echo "i_pad_a_ma_a = $&x"
let x = 1000*op1.i(vmb)
echo "i_pad_b_ma_a = $&x"
let x = 1000*op1.i(vmc)
echo "i_pad_c_ma_a = $&x"
let x = 1000*op1.v(xdrv.vl)
echo "v_loop_mv_a = $&x"
let x = 1000*op1.v(nbias)
echo "v_nbias_mv = $&x"
let x = 1000*op1.v(pbias)
echo "v_pbias_mv = $&x"
let x = -1e6*op1.i(vdd)*op1.v(vdd)
echo "p_static_uw_a = $&x"
let x = -1e6*op2.i(vdd)*op2.v(vdd)
echo "p_static_uw_b = $&x"
let x = -1e6*op3.i(vdd)*op3.v(vdd)
echo "p_static_uw_c = $&x"
.endc
.end
