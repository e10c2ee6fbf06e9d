* ======================================================================================================
* ser_char.sp: delays and latch windows of ser and enc
* ======================================================================================================
.include header.spice
.include spice/ser.sp
.include spice/enc.sp
.param tss=5p tse=5p ths=5p the=5p tc=250p
vdd vdd 0 {vdd}
ven en 0 pwl(0 0 45p 0 55p {vdd} {tc-5p} {vdd} {tc+5p} 0)
venb enb 0 pwl(0 {vdd} 45p {vdd} 55p 0 {tc-5p} 0 {tc+5p} {vdd})
* setup cases: data changes ts* before the close; hold cases: the captured value changes th* after it
vss1 ss1 0 pwl(0 0 {tc-tss-5p} 0 {tc-tss+5p} {vdd})
vss0 ss0 0 pwl(0 {vdd} {tc-tss-5p} {vdd} {tc-tss+5p} 0)
vse1 se1 0 pwl(0 0 {tc-tse-5p} 0 {tc-tse+5p} {vdd})
vse0 se0 0 pwl(0 {vdd} {tc-tse-5p} {vdd} {tc-tse+5p} 0)
vhs1 hs1 0 pwl(0 {vdd} {tc+ths-5p} {vdd} {tc+ths+5p} 0)
vhs0 hs0 0 pwl(0 0 {tc+ths-5p} 0 {tc+ths+5p} {vdd})
vhe1 he1 0 pwl(0 {vdd} {tc+the-5p} {vdd} {tc+the+5p} 0)
vhe0 he0 0 pwl(0 0 {tc+the-5p} 0 {tc+the+5p} {vdd})
* delay cases: data steps at 150 ps while transparent. Clock-to-q pair on en2: transparent to 20 ps (takes 0),
* data rises at 40 ps while it holds, opens at 100 ps
vdq ddq 0 pwl(0 0 145p 0 155p {vdd})
vdck dck 0 pwl(0 0 35p 0 45p {vdd})
ven2 en2 0 pwl(0 {vdd} 15p {vdd} 25p 0 95p 0 105p {vdd})
venb2 enb2 0 pwl(0 0 15p 0 25p {vdd} 95p {vdd} 105p 0)
* ser latches, each on a 1-fin inverter (its mux input's clocked inverter)
Xss1 vdd 0 ss1 en enb qss1 ser_lat
Xss0 vdd 0 ss0 en enb qss0 ser_lat
Xhs1 vdd 0 hs1 en enb qhs1 ser_lat
Xhs0 vdd 0 hs0 en enb qhs0 ser_lat
Xsdq vdd 0 ddq en enb qsdq ser_lat
Xsck vdd 0 dck en2 enb2 qsck ser_lat
Nl1p l1 qss1 vdd vdd pmos_lvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
Nl1n l1 qss1 0 0 nmos_lvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
Nl2p l2 qss0 vdd vdd pmos_lvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
Nl2n l2 qss0 0 0 nmos_lvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
Nl3p l3 qhs1 vdd vdd pmos_lvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
Nl3n l3 qhs1 0 0 nmos_lvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
Nl4p l4 qhs0 vdd vdd pmos_lvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
Nl4n l4 qhs0 0 0 nmos_lvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
Nl5p l5 qsdq vdd vdd pmos_lvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
Nl5n l5 qsdq 0 0 nmos_lvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
Nl6p l6 qsck vdd vdd pmos_lvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
Nl6n l6 qsck 0 0 nmos_lvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
* muxes: a = vdd, b = 0, select = en, so y follows en
Xm1 vdd 0 vdd 0 en enb ym ser_mux
Xm2 vdd 0 vdd 0 en enb ymo ser_muxo
* ser_mux's load: a 4:2 latch input (1-fin clocked inverter pair) ~ a 1-fin inverter
Nm1p lm1 ym vdd vdd pmos_lvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
Nm1n lm1 ym 0 0 nmos_lvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
* ser_muxo's load: enc's de input (db inverter 2 fins, three AOI22 d inputs 2 fins) ~ an 8-fin inverter
Nm2p lm2 ymo vdd vdd pmos_lvt nfin=8 asej=1.768e-15 adej=1.768e-15 psej=5.96e-07 pdej=5.96e-07
Nm2n lm2 ymo 0 0 nmos_lvt nfin=8 asej=1.768e-15 adej=1.768e-15 psej=5.96e-07 pdej=5.96e-07
* enc data path with state A on the decode inputs (s = A, rst low): nx_b = !de, so the latch's q = de
vsa sa 0 {vdd}
vsz sz 0 0
Xnse1 vdd 0 sa sz sz sz sa sa se1 sz nx1a nse1 nx1c enc_next
Xnse0 vdd 0 sa sz sz sz sa sa se0 sz nx2a nse0 nx2c enc_next
Xnhe1 vdd 0 sa sz sz sz sa sa he1 sz nx3a nhe1 nx3c enc_next
Xnhe0 vdd 0 sa sz sz sz sa sa he0 sz nx4a nhe0 nx4c enc_next
Xnedq vdd 0 sa sz sz sz sa sa ddq sz nx5a nedq nx5c enc_next
Xneck vdd 0 sa sz sz sz sa sa dck sz nx6a neck nx6c enc_next
* the same with state C on the decode inputs: nx_b = de through the db inverter (the slower of the two data
* paths into a latch bit), so that latch's q = !de
Xnce1 vdd 0 sz sz sa sa sa sz se1 sz nx7a nce1 nx7c enc_next
Xnce0 vdd 0 sz sz sa sa sa sz se0 sz nx8a nce0 nx8c enc_next
Xnch1 vdd 0 sz sz sa sa sa sz he1 sz nx9a nch1 nx9c enc_next
Xnch0 vdd 0 sz sz sa sa sa sz he0 sz nx0a nch0 nx0c enc_next
Xce1 vdd 0 nce1 en enb qce1 xce1 enc_lat
Xce0 vdd 0 nce0 en enb qce0 xce0 enc_lat
Xch1 vdd 0 nch1 en enb qch1 xch1 enc_lat
Xch0 vdd 0 nch0 en enb qch0 xch0 enc_lat
Nc1p c1 qce1 vdd vdd pmos_lvt nfin=3 asej=6.63e-16 adej=6.63e-16 psej=2.235e-07 pdej=2.235e-07
Nc1n c1 qce1 0 0 nmos_lvt nfin=3 asej=6.63e-16 adej=6.63e-16 psej=2.235e-07 pdej=2.235e-07
Nc2p c2 qce0 vdd vdd pmos_lvt nfin=3 asej=6.63e-16 adej=6.63e-16 psej=2.235e-07 pdej=2.235e-07
Nc2n c2 qce0 0 0 nmos_lvt nfin=3 asej=6.63e-16 adej=6.63e-16 psej=2.235e-07 pdej=2.235e-07
Nc3p c3 qch1 vdd vdd pmos_lvt nfin=3 asej=6.63e-16 adej=6.63e-16 psej=2.235e-07 pdej=2.235e-07
Nc3n c3 qch1 0 0 nmos_lvt nfin=3 asej=6.63e-16 adej=6.63e-16 psej=2.235e-07 pdej=2.235e-07
Nc4p c4 qch0 vdd vdd pmos_lvt nfin=3 asej=6.63e-16 adej=6.63e-16 psej=2.235e-07 pdej=2.235e-07
Nc4n c4 qch0 0 0 nmos_lvt nfin=3 asej=6.63e-16 adej=6.63e-16 psej=2.235e-07 pdej=2.235e-07
Xse1 vdd 0 nse1 en enb qse1 xse1 enc_lat
Xse0 vdd 0 nse0 en enb qse0 xse0 enc_lat
Xhe1 vdd 0 nhe1 en enb qhe1 xhe1 enc_lat
Xhe0 vdd 0 nhe0 en enb qhe0 xhe0 enc_lat
Xedq vdd 0 nedq en enb qedq xedq enc_lat
Xeck vdd 0 neck en2 enb2 qeck xeck enc_lat
* enc_lat's q load: omux clocked inverter (2 fins) + a nand3 input ~ a 3-fin inverter
Ne1p e1 qse1 vdd vdd pmos_lvt nfin=3 asej=6.63e-16 adej=6.63e-16 psej=2.235e-07 pdej=2.235e-07
Ne1n e1 qse1 0 0 nmos_lvt nfin=3 asej=6.63e-16 adej=6.63e-16 psej=2.235e-07 pdej=2.235e-07
Ne2p e2 qse0 vdd vdd pmos_lvt nfin=3 asej=6.63e-16 adej=6.63e-16 psej=2.235e-07 pdej=2.235e-07
Ne2n e2 qse0 0 0 nmos_lvt nfin=3 asej=6.63e-16 adej=6.63e-16 psej=2.235e-07 pdej=2.235e-07
Ne3p e3 qhe1 vdd vdd pmos_lvt nfin=3 asej=6.63e-16 adej=6.63e-16 psej=2.235e-07 pdej=2.235e-07
Ne3n e3 qhe1 0 0 nmos_lvt nfin=3 asej=6.63e-16 adej=6.63e-16 psej=2.235e-07 pdej=2.235e-07
Ne4p e4 qhe0 vdd vdd pmos_lvt nfin=3 asej=6.63e-16 adej=6.63e-16 psej=2.235e-07 pdej=2.235e-07
Ne4n e4 qhe0 0 0 nmos_lvt nfin=3 asej=6.63e-16 adej=6.63e-16 psej=2.235e-07 pdej=2.235e-07
Ne5p e5 qedq vdd vdd pmos_lvt nfin=3 asej=6.63e-16 adej=6.63e-16 psej=2.235e-07 pdej=2.235e-07
Ne5n e5 qedq 0 0 nmos_lvt nfin=3 asej=6.63e-16 adej=6.63e-16 psej=2.235e-07 pdej=2.235e-07
Ne6p e6 qeck vdd vdd pmos_lvt nfin=3 asej=6.63e-16 adej=6.63e-16 psej=2.235e-07 pdej=2.235e-07
Ne6n e6 qeck 0 0 nmos_lvt nfin=3 asej=6.63e-16 adej=6.63e-16 psej=2.235e-07 pdej=2.235e-07
.tran 0.25p 360p 0 0.25p
.control
* --- run 1, delays ------------------------------------------------------------------------------------
* the sweep cases sit at 40 ps, where they must pass
alterparam tss = 40p
alterparam tse = 40p
alterparam ths = 40p
alterparam the = 40p
reset
run
let hv = v(vdd)[0]/2
set hvs = $&hv
meas tran lat_dq_s trig v(ddq) val=$&hv rise=1 targ v(qsdq) val=$&hv rise=1
meas tran enc_dq_s trig v(ddq) val=$&hv rise=1 targ v(qedq) val=$&hv rise=1
meas tran lat_ckq_s trig v(en2) val=$&hv rise=1 targ v(qsck) val=$&hv rise=1
meas tran enc_ckq_s trig v(en2) val=$&hv rise=1 targ v(qeck) val=$&hv rise=1
meas tran mux_sq_s trig v(en) val=$&hv rise=1 targ v(ym) val=$&hv rise=1
meas tran muxo_sq_r_s trig v(en) val=$&hv rise=1 targ v(ymo) val=$&hv rise=1
meas tran muxo_sq_f_s trig v(en) val=$&hv fall=1 targ v(ymo) val=$&hv fall=1
let lat_dq = lat_dq_s*1e12
let enc_dq = enc_dq_s*1e12
let lat_ckq = lat_ckq_s*1e12
let enc_ckq = enc_ckq_s*1e12
let mux_sq = mux_sq_s*1e12
let muxo_sq_r = muxo_sq_r_s*1e12
let muxo_sq_f = muxo_sq_f_s*1e12
echo lat_dq = $&lat_dq
echo enc_dq = $&enc_dq
echo lat_ckq = $&lat_ckq
echo enc_ckq = $&enc_ckq
echo mux_sq = $&mux_sq
echo muxo_sq_r = $&muxo_sq_r
echo muxo_sq_f = $&muxo_sq_f
meas tran r_s1 find v(qss1) at=350p
meas tran r_s0 find v(qss0) at=350p
meas tran r_e1 find v(qse1) at=350p
meas tran r_e0 find v(qse0) at=350p
meas tran r_h1 find v(qhs1) at=350p
meas tran r_h0 find v(qhs0) at=350p
meas tran r_g1 find v(qhe1) at=350p
meas tran r_g0 find v(qhe0) at=350p
meas tran r_c1 find v(qce1) at=350p
meas tran r_c0 find v(qce0) at=350p
meas tran r_k1 find v(qch1) at=350p
meas tran r_k0 find v(qch0) at=350p
let allok = r_s1 gt hv & r_s0 lt hv & r_e1 gt hv & r_e0 lt hv & r_h1 gt hv & r_h0 lt hv & r_g1 gt hv & r_g0 lt hv & r_c1 lt hv & r_c0 gt hv & r_k1 lt hv & r_k0 gt hv
if allok
  echo sweep_start_ok = 1
else
  echo sweep_start_ok = 0
  echo Error: a latch case fails at 40 ps
end
* --- bisection ----------------------------------------------------------------------------------------
* lo fails (assumed at -30 ps), hi passes (checked at 40 ps)
set ss_lo = -30
set ss_hi = 40
set se_lo = -30
set se_hi = 40
set hs_lo = -30
set hs_hi = 40
set he_lo = -30
set he_hi = 40
foreach k 1 2 3 4 5 6 7 8
  let m = ($ss_lo + $ss_hi)/2
  set ss_m = $&m
  let m = m*1e-12
  set ss_ms = $&m
  let m = ($se_lo + $se_hi)/2
  set se_m = $&m
  let m = m*1e-12
  set se_ms = $&m
  let m = ($hs_lo + $hs_hi)/2
  set hs_m = $&m
  let m = m*1e-12
  set hs_ms = $&m
  let m = ($he_lo + $he_hi)/2
  set he_m = $&m
  let m = m*1e-12
  set he_ms = $&m
  alterparam tss = $ss_ms
  alterparam tse = $se_ms
  alterparam ths = $hs_ms
  alterparam the = $he_ms
  reset
  run
  meas tran r_s1 find v(qss1) at=350p
  meas tran r_s0 find v(qss0) at=350p
  meas tran r_e1 find v(qse1) at=350p
  meas tran r_e0 find v(qse0) at=350p
  meas tran r_h1 find v(qhs1) at=350p
  meas tran r_h0 find v(qhs0) at=350p
  meas tran r_g1 find v(qhe1) at=350p
  meas tran r_g0 find v(qhe0) at=350p
  meas tran r_c1 find v(qce1) at=350p
  meas tran r_c0 find v(qce0) at=350p
  meas tran r_k1 find v(qch1) at=350p
  meas tran r_k0 find v(qch0) at=350p
  let ok = r_s1 gt $hvs & r_s0 lt $hvs
  if ok
    set ss_hi = $ss_m
  else
    set ss_lo = $ss_m
  end
  let ok = r_e1 gt $hvs & r_e0 lt $hvs & r_c1 lt $hvs & r_c0 gt $hvs
  if ok
    set se_hi = $se_m
  else
    set se_lo = $se_m
  end
  let ok = r_h1 gt $hvs & r_h0 lt $hvs
  if ok
    set hs_hi = $hs_m
  else
    set hs_lo = $hs_m
  end
  let ok = r_g1 gt $hvs & r_g0 lt $hvs & r_k1 lt $hvs & r_k0 gt $hvs
  if ok
    set he_hi = $he_m
  else
    set he_lo = $he_m
  end
end
echo ser_setup_need = $ss_hi
echo enc_setup_need = $se_hi
echo ser_hold_need = $hs_hi
echo enc_hold_need = $he_hi
quit
.endc
.end
