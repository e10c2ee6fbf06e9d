* tdd: TORIL transition-direction detector: clockwise / counter-clockwise pulses, recovered clock and data.
* ports: vdd vss wa wb wc bias cw ccw rck rdat
*   wa wb wc: one-hot winner from wta (a short gap with no winner between winners, never two).
*   bias: dbias, the gate of a diode-connected nmos_lvt nfin=2 carrying 10 uA in bias_rx (5 uA a fin).
* Direction terms (design review O4, written out), WWx = wx held for a while after it falls:
*     cw  = wb.WWa + wc.WWb + wa.WWc   (A->B, B->C, C->A: clockwise, a 1)
*     ccw = wa.WWb + wb.WWc + wc.WWa   (B->A, C->B, A->C: counter-clockwise, a 0)
*   rdat = SR latch set by cw, reset by ccw.
* Recovered clock: a one-shot. A new winner sets the rck latch through a short start pulse; rck itself starts
*   the delay element D, a capacitor discharged by a mirror of dbias, whose end resets rck. The width is
*   D plus one inverter and the rck fall, the same for every transition (no wta none, no term position).
*   D: 20 fins (100 uA) through a 24-fin switch into 2.10 fF plus gates.
* Figures (schematic, transistors; python3 -m toril.spicerun bench/tdd_pulse.sp --corner CORNER; wta and div
*   after doc/notes/160, 161 and 165; 2.10 fF, doc/notes/166; the hold of doc/notes/232, 234; the bench's dbias
*   from an ideal 10 uA):
*   corner    rck width      D      rdat after rck rise   WWa hold (wa falling to wwa falling)
*   tt        18.51-18.76    13.00  19.3-23.1             44.5 (50.8 before doc/notes/232)
*   ss_hot    20.45-20.54    13.59  26.2-31.5             58.6 (66.1)
*   ss_cold   21.38-21.61    13.66  24.2-29.0             54.6 (62.4)
*   ff_hot    16.03-16.10    12.88  16.8-20.1             39.0 (43.9)
*   ff_cold   16.82-17.10    12.81  15.3-18.3             36.8 (42.1)
*   (ps; D = rck rise to the capacitor node at vdd/2). With the start pulse ended before rst, D is nearly flat
*   over the corners (1.07 times); what is left of the width's spread is the tail after D (m below vdd/2, rst,
*   rck's fall), longer at cold. Inside the 15-22 ps window by 1.03 ps (ff_hot) and 0.39 ps (ss_cold), not
*   yet the 16-21 ps aimed at: doc/notes/164. The hold of doc/notes/232 loads wXn with 2 more gate fins: rck
*   rises 0.6-0.9 ps later, 0.02-0.04 ps wider.
* O4: python3 bench/o4_check.py
.subckt tdd vdd vss wa wb wc bias cw ccw rck rdat
* --- input buffers: 2 then 4 fins lvt, so each wta output sees 4 gate fins ------------------------------
Nba1p    wan    wa     vdd    vdd  pmos_lvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Nba1n    wan    wa     vss    vss  nmos_lvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Nba2p    wai    wan    vdd    vdd  pmos_lvt nfin=4 asej=8.84e-16 adej=8.84e-16 psej=2.98e-07 pdej=2.98e-07
Nba2n    wai    wan    vss    vss  nmos_lvt nfin=4 asej=8.84e-16 adej=8.84e-16 psej=2.98e-07 pdej=2.98e-07
Cw_wan wan 0 {0.15f*wscale*cfac}
Cw_wai wai 0 {0.15f*wscale*cfac}
Nbb1p    wbn    wb     vdd    vdd  pmos_lvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Nbb1n    wbn    wb     vss    vss  nmos_lvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Nbb2p    wbi    wbn    vdd    vdd  pmos_lvt nfin=4 asej=8.84e-16 adej=8.84e-16 psej=2.98e-07 pdej=2.98e-07
Nbb2n    wbi    wbn    vss    vss  nmos_lvt nfin=4 asej=8.84e-16 adej=8.84e-16 psej=2.98e-07 pdej=2.98e-07
Cw_wbn wbn 0 {0.15f*wscale*cfac}
Cw_wbi wbi 0 {0.15f*wscale*cfac}
Nbc1p    wcn    wc     vdd    vdd  pmos_lvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Nbc1n    wcn    wc     vss    vss  nmos_lvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Nbc2p    wci    wcn    vdd    vdd  pmos_lvt nfin=4 asej=8.84e-16 adej=8.84e-16 psej=2.98e-07 pdej=2.98e-07
Nbc2n    wci    wcn    vss    vss  nmos_lvt nfin=4 asej=8.84e-16 adej=8.84e-16 psej=2.98e-07 pdej=2.98e-07
Cw_wcn wcn 0 {0.15f*wscale*cfac}
Cw_wci wci 0 {0.15f*wscale*cfac}
* --- hold of the old winner: wXn rises as X loses, fX falls through an 8-fin mirror (40 uA) into 0.8 fF plus
*     its wire, junctions and ga's gate; WWx must outlast the new term until rdat's latch has flipped, and fall
*     before the wire after next reaches its term (design review R14, doc/notes/230-234).
*     fX rises through a 4-fin pmos: a winner's hold node is at 0.9 vdd 35.9 ps after it wins at ss_hot with
*     doubled wire loads (2 fins into 1.5 fF: 63.0 ps, and a one-UI winner's hold never full), so a win of the
*     shortest interval sets a whole hold. The smaller capacitor also ends the hold sooner after a long win:
*     X's hold 68.4-70.0 ps from wX's fall (73.9-77.6 before), so the term of the wire after next needs a
*     38.0 ps win of the wire between (45.4 before). 0.5 fF (33.0 ps) left the right term's pulse too short for
*     rdat's latch in 2 of 30 mismatched copies (doc/notes/234). rx_back deck of the blocks bench, schematic:
*     python3 bench/model.py --corner ss_hot --wscale 2 (blocks rx.win_need, hold_max, hold_min)
Nfap     fa     wan    vdd    vdd  pmos_lvt nfin=4 asej=8.84e-16 adej=8.84e-16 psej=2.98e-07 pdej=2.98e-07
Nfan     fa     wan    ua     vss  nmos_lvt nfin=2 asej=2.21e-16 adej=4.42e-16 psej=6.8e-08 pdej=1.49e-07
Nfac     ua     bias   vss    vss  nmos_lvt nfin=8 asej=1.768e-15 adej=8.84e-16 psej=5.96e-07 pdej=2.72e-07
Cfa fa 0 {0.8f*cfac}
Ngap     ga     fa     vdd    vdd  pmos_lvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
Ngan     ga     fa     vss    vss  nmos_lvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
Nwap     wwa    ga     vdd    vdd  pmos_lvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Nwan     wwa    ga     vss    vss  nmos_lvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Cw_fa fa 0 {0.15f*wscale*cfac}
Cw_ua ua 0 {0.15f*wscale*cfac}
Cw_ga ga 0 {0.15f*wscale*cfac}
Cw_wwa wwa 0 {0.15f*wscale*cfac}
Nfbp     fb     wbn    vdd    vdd  pmos_lvt nfin=4 asej=8.84e-16 adej=8.84e-16 psej=2.98e-07 pdej=2.98e-07
Nfbn     fb     wbn    ub     vss  nmos_lvt nfin=2 asej=2.21e-16 adej=4.42e-16 psej=6.8e-08 pdej=1.49e-07
Nfbc     ub     bias   vss    vss  nmos_lvt nfin=8 asej=1.768e-15 adej=8.84e-16 psej=5.96e-07 pdej=2.72e-07
Cfb fb 0 {0.8f*cfac}
Ngbp     gb     fb     vdd    vdd  pmos_lvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
Ngbn     gb     fb     vss    vss  nmos_lvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
Nwbp     wwb    gb     vdd    vdd  pmos_lvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Nwbn     wwb    gb     vss    vss  nmos_lvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Cw_fb fb 0 {0.15f*wscale*cfac}
Cw_ub ub 0 {0.15f*wscale*cfac}
Cw_gb gb 0 {0.15f*wscale*cfac}
Cw_wwb wwb 0 {0.15f*wscale*cfac}
Nfcp     fc     wcn    vdd    vdd  pmos_lvt nfin=4 asej=8.84e-16 adej=8.84e-16 psej=2.98e-07 pdej=2.98e-07
Nfcn     fc     wcn    uc     vss  nmos_lvt nfin=2 asej=2.21e-16 adej=4.42e-16 psej=6.8e-08 pdej=1.49e-07
Nfcc     uc     bias   vss    vss  nmos_lvt nfin=8 asej=1.768e-15 adej=8.84e-16 psej=5.96e-07 pdej=2.72e-07
Cfc fc 0 {0.8f*cfac}
Ngcp     gc     fc     vdd    vdd  pmos_lvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
Ngcn     gc     fc     vss    vss  nmos_lvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
Nwcp     wwc    gc     vdd    vdd  pmos_lvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Nwcn     wwc    gc     vss    vss  nmos_lvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Cw_fc fc 0 {0.15f*wscale*cfac}
Cw_uc uc 0 {0.15f*wscale*cfac}
Cw_gc gc 0 {0.15f*wscale*cfac}
Cw_wwc wwc 0 {0.15f*wscale*cfac}
* --- start pulses: sbX = NAND2(wXi, wXi through one 1-fin inverter slowed by 0.3 fF), low one slow gate
*     as X wins; each drives one 6-fin slvt set device on rck. The pulse ends after rck is up (the keeper and
*     D's switch then see a full rck) and before rst rises, so the reset device never fights a set device:
*     three inverters held it on past rst at tt and ss (doc/notes/162, 164).
Nda1p    da1    wai    vdd    vdd  pmos_lvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
Nda1n    da1    wai    vss    vss  nmos_lvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
Cw_da1 da1 0 {0.15f*wscale*cfac}
* sets the pulse: ends 12 ps after rck at ss_hot, 3 ps before rst
Cda da1 0 {0.3f*cfac}
Nsap1    sba    wai    vdd    vdd  pmos_slvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Nsap2    sba    da1    vdd    vdd  pmos_slvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Nsan1    sba    wai    sa     vss  nmos_slvt nfin=4 asej=4.42e-16 adej=8.84e-16 psej=1.36e-07 pdej=2.98e-07
Nsan2    sa     da1    vss    vss  nmos_slvt nfin=4 asej=8.84e-16 adej=4.42e-16 psej=2.98e-07 pdej=1.36e-07
Nseta    rck    sba    vdd    vdd  pmos_slvt nfin=6 asej=1.326e-15 adej=1.326e-15 psej=4.47e-07 pdej=4.47e-07
Cw_sba sba 0 {0.15f*wscale*cfac}
Cw_sa sa 0 {0.15f*wscale*cfac}
Ndb1p    db1    wbi    vdd    vdd  pmos_lvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
Ndb1n    db1    wbi    vss    vss  nmos_lvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
Cw_db1 db1 0 {0.15f*wscale*cfac}
* sets the pulse: ends 12 ps after rck at ss_hot, 3 ps before rst
Cdb db1 0 {0.3f*cfac}
Nsbp1    sbb    wbi    vdd    vdd  pmos_slvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Nsbp2    sbb    db1    vdd    vdd  pmos_slvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Nsbn1    sbb    wbi    sb     vss  nmos_slvt nfin=4 asej=4.42e-16 adej=8.84e-16 psej=1.36e-07 pdej=2.98e-07
Nsbn2    sb     db1    vss    vss  nmos_slvt nfin=4 asej=8.84e-16 adej=4.42e-16 psej=2.98e-07 pdej=1.36e-07
Nsetb    rck    sbb    vdd    vdd  pmos_slvt nfin=6 asej=1.326e-15 adej=1.326e-15 psej=4.47e-07 pdej=4.47e-07
Cw_sbb sbb 0 {0.15f*wscale*cfac}
Cw_sb sb 0 {0.15f*wscale*cfac}
Ndc1p    dc1    wci    vdd    vdd  pmos_lvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
Ndc1n    dc1    wci    vss    vss  nmos_lvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
Cw_dc1 dc1 0 {0.15f*wscale*cfac}
* sets the pulse: ends 12 ps after rck at ss_hot, 3 ps before rst
Cdc dc1 0 {0.3f*cfac}
Nscp1    sbc    wci    vdd    vdd  pmos_slvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Nscp2    sbc    dc1    vdd    vdd  pmos_slvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Nscn1    sbc    wci    sc     vss  nmos_slvt nfin=4 asej=4.42e-16 adej=8.84e-16 psej=1.36e-07 pdej=2.98e-07
Nscn2    sc     dc1    vss    vss  nmos_slvt nfin=4 asej=8.84e-16 adej=4.42e-16 psej=2.98e-07 pdej=1.36e-07
Nsetc    rck    sbc    vdd    vdd  pmos_slvt nfin=6 asej=1.326e-15 adej=1.326e-15 psej=4.47e-07 pdej=4.47e-07
Cw_sbc sbc 0 {0.15f*wscale*cfac}
Cw_sc sc 0 {0.15f*wscale*cfac}
* --- delay element D: m recharges while rck is low; while rck is high a slvt switch and a 20-fin mirror
*     (100 uA) discharge it. The mirror is the lower device so that its source, like the diode's, is at vss.
*     The switch is 24 fins so that it drops little of the mirror's headroom at ss (8 fins: D 1.27 times
*     longer at ss_hot than at ff_cold; 24 fins: 1.06).
Nmp      m      rck    vdd    vdd  pmos_lvt nfin=6 asej=1.326e-15 adej=1.326e-15 psej=4.47e-07 pdej=4.47e-07
Nmn      m      rck    ms     vss  nmos_slvt nfin=24 asej=2.652e-15 adej=5.304e-15 psej=8.16e-07 pdej=1.788e-06
Nmc      ms     bias   vss    vss  nmos_lvt nfin=20 asej=4.42e-15 adej=2.21e-15 psej=1.49e-06 pdej=6.8e-07
* 2.10 fF with the 4-stack dbias mirror of bias_rx (doc/notes/166): rck 15.5 ps at ff_hot, 20.7 at ss_hot on the
* blocks bench (python3 bench/model.py --corner C, rx.rck_width_min/max)
Cm m 0 {2.10f*cfac}
* dbias decoupling: the switch's edge kicks the mirror's gate through its overlap capacitance
Cbias bias vss {60f*cfac}
Cw_m m 0 {0.15f*wscale*cfac}
Cw_ms ms 0 {0.15f*wscale*cfac}
* --- end of the pulse: rst = not m resets rck. The inverter is skewed 8p/2n so that it trips near vdd/2,
*     while the mirror still runs in saturation (4/4 tripped near 0.26 V, on m's slow tail); the reset device
*     is 16 fins against rck's gates, alone on rck once the start pulse has ended.
Nxp      rst    m      vdd    vdd  pmos_slvt nfin=8 asej=1.768e-15 adej=1.768e-15 psej=5.96e-07 pdej=5.96e-07
Nxn      rst    m      vss    vss  nmos_slvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Nrst     rck    rst    vss    vss  nmos_slvt nfin=16 asej=3.536e-15 adej=3.536e-15 psej=1.192e-06 pdej=1.192e-06
Cw_rst rst 0 {0.15f*wscale*cfac}
* --- rck keeper: rvt 2-stacks, overwritten by the set and reset devices
Nkip     rckk   rck    vdd    vdd  pmos_lvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
Nkin     rckk   rck    vss    vss  nmos_lvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
Nkp1     kp     rckk   vdd    vdd  pmos_rvt nfin=1 asej=2.21e-16 adej=1.105e-16 psej=7.45e-08 pdej=3.4e-08
Nkp2     rck    rckk   kp     vdd  pmos_rvt nfin=1 asej=1.105e-16 adej=2.21e-16 psej=3.4e-08 pdej=7.45e-08
Nkn1     rck    rckk   kn     vss  nmos_rvt nfin=1 asej=1.105e-16 adej=2.21e-16 psej=3.4e-08 pdej=7.45e-08
Nkn2     kn     rckk   vss    vss  nmos_rvt nfin=1 asej=2.21e-16 adej=1.105e-16 psej=7.45e-08 pdej=3.4e-08
Cw_rckk rckk 0 {0.15f*wscale*cfac}
Cw_kp kp 0 {0.15f*wscale*cfac}
Cw_kn kn 0 {0.15f*wscale*cfac}
Cw_rck rck 0 {0.15f*wscale*cfac}
* --- six direction terms t = NAND2(new winner, WW of the old one): nmos 3 fins slvt a device (2-stack),
*     pmos 2 fins slvt each; load: a NAND3 input
Nt1p1    t1     wbi    vdd    vdd  pmos_slvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Nt1p2    t1     wwa    vdd    vdd  pmos_slvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Nt1n1    t1     wbi    xt1    vss  nmos_slvt nfin=3 asej=3.315e-16 adej=6.63e-16 psej=1.02e-07 pdej=2.235e-07
Nt1n2    xt1    wwa    vss    vss  nmos_slvt nfin=3 asej=6.63e-16 adej=3.315e-16 psej=2.235e-07 pdej=1.02e-07
Cw_t1 t1 0 {0.15f*wscale*cfac}
Cw_xt1 xt1 0 {0.15f*wscale*cfac}
Nt2p1    t2     wci    vdd    vdd  pmos_slvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Nt2p2    t2     wwb    vdd    vdd  pmos_slvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Nt2n1    t2     wci    xt2    vss  nmos_slvt nfin=3 asej=3.315e-16 adej=6.63e-16 psej=1.02e-07 pdej=2.235e-07
Nt2n2    xt2    wwb    vss    vss  nmos_slvt nfin=3 asej=6.63e-16 adej=3.315e-16 psej=2.235e-07 pdej=1.02e-07
Cw_t2 t2 0 {0.15f*wscale*cfac}
Cw_xt2 xt2 0 {0.15f*wscale*cfac}
Nt3p1    t3     wai    vdd    vdd  pmos_slvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Nt3p2    t3     wwc    vdd    vdd  pmos_slvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Nt3n1    t3     wai    xt3    vss  nmos_slvt nfin=3 asej=3.315e-16 adej=6.63e-16 psej=1.02e-07 pdej=2.235e-07
Nt3n2    xt3    wwc    vss    vss  nmos_slvt nfin=3 asej=6.63e-16 adej=3.315e-16 psej=2.235e-07 pdej=1.02e-07
Cw_t3 t3 0 {0.15f*wscale*cfac}
Cw_xt3 xt3 0 {0.15f*wscale*cfac}
Nt4p1    t4     wai    vdd    vdd  pmos_slvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Nt4p2    t4     wwb    vdd    vdd  pmos_slvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Nt4n1    t4     wai    xt4    vss  nmos_slvt nfin=3 asej=3.315e-16 adej=6.63e-16 psej=1.02e-07 pdej=2.235e-07
Nt4n2    xt4    wwb    vss    vss  nmos_slvt nfin=3 asej=6.63e-16 adej=3.315e-16 psej=2.235e-07 pdej=1.02e-07
Cw_t4 t4 0 {0.15f*wscale*cfac}
Cw_xt4 xt4 0 {0.15f*wscale*cfac}
Nt5p1    t5     wbi    vdd    vdd  pmos_slvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Nt5p2    t5     wwc    vdd    vdd  pmos_slvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Nt5n1    t5     wbi    xt5    vss  nmos_slvt nfin=3 asej=3.315e-16 adej=6.63e-16 psej=1.02e-07 pdej=2.235e-07
Nt5n2    xt5    wwc    vss    vss  nmos_slvt nfin=3 asej=6.63e-16 adej=3.315e-16 psej=2.235e-07 pdej=1.02e-07
Cw_t5 t5 0 {0.15f*wscale*cfac}
Cw_xt5 xt5 0 {0.15f*wscale*cfac}
Nt6p1    t6     wci    vdd    vdd  pmos_slvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Nt6p2    t6     wwa    vdd    vdd  pmos_slvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Nt6n1    t6     wci    xt6    vss  nmos_slvt nfin=3 asej=3.315e-16 adej=6.63e-16 psej=1.02e-07 pdej=2.235e-07
Nt6n2    xt6    wwa    vss    vss  nmos_slvt nfin=3 asej=6.63e-16 adej=3.315e-16 psej=2.235e-07 pdej=1.02e-07
Cw_t6 t6 0 {0.15f*wscale*cfac}
Cw_xt6 xt6 0 {0.15f*wscale*cfac}
* --- cw = NAND3(t1,t2,t3) (wb.WWa + wc.WWb + wa.WWc), ccw = NAND3(t4,t5,t6) (wa.WWb + wb.WWc + wc.WWa):
*     pmos 3 fins slvt rise the pulse (load: SR-latch inputs); nmos 3-stack 4 fins slvt ends it
Ncwp1    cw     t1     vdd    vdd  pmos_slvt nfin=3 asej=6.63e-16 adej=6.63e-16 psej=2.235e-07 pdej=2.235e-07
Ncwp2    cw     t2     vdd    vdd  pmos_slvt nfin=3 asej=6.63e-16 adej=6.63e-16 psej=2.235e-07 pdej=2.235e-07
Ncwp3    cw     t3     vdd    vdd  pmos_slvt nfin=3 asej=6.63e-16 adej=6.63e-16 psej=2.235e-07 pdej=2.235e-07
Ncwn1    cw     t1     ycw1   vss  nmos_slvt nfin=4 asej=4.42e-16 adej=8.84e-16 psej=1.36e-07 pdej=2.98e-07
Ncwn2    ycw1   t2     ycw2   vss  nmos_slvt nfin=4 asej=4.42e-16 adej=4.42e-16 psej=1.36e-07 pdej=1.36e-07
Ncwn3    ycw2   t3     vss    vss  nmos_slvt nfin=4 asej=8.84e-16 adej=4.42e-16 psej=2.98e-07 pdej=1.36e-07
Cw_cw cw 0 {0.15f*wscale*cfac}
Cw_ycw1 ycw1 0 {0.15f*wscale*cfac}
Cw_ycw2 ycw2 0 {0.15f*wscale*cfac}
Nccwp1   ccw    t4     vdd    vdd  pmos_slvt nfin=3 asej=6.63e-16 adej=6.63e-16 psej=2.235e-07 pdej=2.235e-07
Nccwp2   ccw    t5     vdd    vdd  pmos_slvt nfin=3 asej=6.63e-16 adej=6.63e-16 psej=2.235e-07 pdej=2.235e-07
Nccwp3   ccw    t6     vdd    vdd  pmos_slvt nfin=3 asej=6.63e-16 adej=6.63e-16 psej=2.235e-07 pdej=2.235e-07
Nccwn1   ccw    t4     yccw1  vss  nmos_slvt nfin=4 asej=4.42e-16 adej=8.84e-16 psej=1.36e-07 pdej=2.98e-07
Nccwn2   yccw1  t5     yccw2  vss  nmos_slvt nfin=4 asej=4.42e-16 adej=4.42e-16 psej=1.36e-07 pdej=1.36e-07
Nccwn3   yccw2  t6     vss    vss  nmos_slvt nfin=4 asej=8.84e-16 adej=4.42e-16 psej=2.98e-07 pdej=1.36e-07
Cw_ccw ccw 0 {0.15f*wscale*cfac}
Cw_yccw1 yccw1 0 {0.15f*wscale*cfac}
Cw_yccw2 yccw2 0 {0.15f*wscale*cfac}
* --- rdat: NOR SR latch, rdat = NOR(ccwd, rdatb), rdatb = NOR(cw, rdat); set by cw, reset by ccw.
*     A set reaches rdat two gates after cw (rdatb, then rdat); a reset one gate after ccw: ccwd = ccw through
*     two inverters (1, then 2 fins lvt) brings the reset to the same place, so a set and a reset reach rdat at
*     one time (the sampling edge sits after both). rdat drives the deserialiser's first
*     latch (~4 gate fins): pmos 2-stack 3 fins, nmos 2 fins lvt; rdatb side 2 fins / 1 fin.
Nrdip1   ccwn   ccw    vdd    vdd  pmos_lvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
Nrdin1   ccwn   ccw    vss    vss  nmos_lvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
Nrdip2   ccwd   ccwn   vdd    vdd  pmos_lvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Nrdin2   ccwd   ccwn   vss    vss  nmos_lvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Nrdp1    yrd    ccwd   vdd    vdd  pmos_lvt nfin=3 asej=6.63e-16 adej=3.315e-16 psej=2.235e-07 pdej=1.02e-07
Nrdp2    rdat   rdatb  yrd    vdd  pmos_lvt nfin=3 asej=3.315e-16 adej=6.63e-16 psej=1.02e-07 pdej=2.235e-07
Nrdn1    rdat   ccwd   vss    vss  nmos_lvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Nrdn2    rdat   rdatb  vss    vss  nmos_lvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Nrbp1    yrb    cw     vdd    vdd  pmos_lvt nfin=2 asej=4.42e-16 adej=2.21e-16 psej=1.49e-07 pdej=6.8e-08
Nrbp2    rdatb  rdat   yrb    vdd  pmos_lvt nfin=2 asej=2.21e-16 adej=4.42e-16 psej=6.8e-08 pdej=1.49e-07
Nrbn1    rdatb  cw     vss    vss  nmos_lvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
Nrbn2    rdatb  rdat   vss    vss  nmos_lvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
Cw_ccwn ccwn 0 {0.15f*wscale*cfac}
Cw_ccwd ccwd 0 {0.15f*wscale*cfac}
Cw_yrd yrd 0 {0.15f*wscale*cfac}
Cw_rdat rdat 0 {0.15f*wscale*cfac}
Cw_yrb yrb 0 {0.15f*wscale*cfac}
Cw_rdatb rdatb 0 {0.15f*wscale*cfac}
.ends tdd
