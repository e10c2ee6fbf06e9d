* tdd: TORIL transition-direction detector: clockwise / counter-clockwise pulses, recovered clock and data.
* ports: vdd vss wa wb wc bias cw ccw rck rdat
*   wa wb wc: one-hot winner from wta (a brief none between winners, never two).
*   bias: dbias, the gate of a diode-connected nmos_lvt nfin=2 carrying 10 uA in bias_rx (5 uA a fin).
*   A delay cell D per wire delays wX to WWX (both edges). Design review O4, written out:
*     cw  = wb.WWa + wc.WWb + wa.WWc   (A->B, B->C, C->A: clockwise, a 1)
*     ccw = wa.WWb + wb.WWc + wc.WWa   (B->A, C->B, A->C: counter-clockwise, a 0)
*     rck = cw + ccw; a pulse starts when the new winner rises and ends when the old winner's WW falls: width D
*     (less the wta's brief none, plus the slower pulse-end path below). rdat = SR latch set by cw, reset by ccw.
* Input buffers: two inverters per wire (2 then 4 fins lvt), so the wta's outputs see 4 gate fins.
* Delay cell (sdly.sp holds its replica): two current-starved inverters, each starved on its falling output
*   by an nmos_lvt nfin=5 mirror of dbias (25 uA while it switches, no static current), so the first stage times
*   the rising input edge and the second the falling one; two restoring inverters (2, then 4 fins) follow.
*   D = 22.5 ps (falling edge, the one that ends a pulse) at tt; the rck pulse is 18.1-21.0 ps (D, less the
*   wta's 3-5 ps none, plus ~2 ps of the slower pulse-end path). Mirror 4 fins gave D 24 ps and pulses
*   19.7-22.5 ps, 6 fins pulses 16.8-19.7 ps: the starved stages are ~half of D (first cut; see
*   doc/notes/041-tdd-pulse-path.md).
* Logic, the same path for all six terms (so every pulse has one shape): t = NAND2(new winner, WW of old one),
*   six of them; cw = NAND3(t1,t2,t3), ccw = NAND3(t4,t5,t6); rck = not NOR2(cw, ccw);
*   rdat = NOR SR latch (cw sets, ccw resets), both changes brought to one time after the rck rise.
* Figures: python3 -m toril.spicerun bench/tdd_pulse.sp --corner tt; O4: python3 bench/o4_check.py
.subckt tdd vdd vss wa wb wc bias cw ccw rck rdat
* --- input buffers ------------------------------------------------------------------------------------------
Nba1p    wan    wa     vdd    vdd  pmos_lvt nfin=2
Nba1n    wan    wa     vss    vss  nmos_lvt nfin=2
Nba2p    wai    wan    vdd    vdd  pmos_lvt nfin=4
Nba2n    wai    wan    vss    vss  nmos_lvt nfin=4
Cw_wan wan 0 {0.15f*wscale*cfac}
Cw_wai wai 0 {0.15f*wscale*cfac}
Nbb1p    wbn    wb     vdd    vdd  pmos_lvt nfin=2
Nbb1n    wbn    wb     vss    vss  nmos_lvt nfin=2
Nbb2p    wbi    wbn    vdd    vdd  pmos_lvt nfin=4
Nbb2n    wbi    wbn    vss    vss  nmos_lvt nfin=4
Cw_wbn wbn 0 {0.15f*wscale*cfac}
Cw_wbi wbi 0 {0.15f*wscale*cfac}
Nbc1p    wcn    wc     vdd    vdd  pmos_lvt nfin=2
Nbc1n    wcn    wc     vss    vss  nmos_lvt nfin=2
Nbc2p    wci    wcn    vdd    vdd  pmos_lvt nfin=4
Nbc2n    wci    wcn    vss    vss  nmos_lvt nfin=4
Cw_wcn wcn 0 {0.15f*wscale*cfac}
Cw_wci wci 0 {0.15f*wscale*cfac}
* --- delay cell wai -> wwa --------------------------------------------------------------------------------
* stage 1: starved on the rising input (da1 falls through the mirror, 5 fins = 25 uA); 2-fin input nmos so the
* source sets the current; 1-fin pmos (its rise is the fast edge)
NdA1p    da1    wai    vdd    vdd  pmos_lvt nfin=1
NdA1n    da1    wai    ta1    vss  nmos_lvt nfin=2
NdA1c    ta1    bias   vss    vss  nmos_lvt nfin=5
* stage 2: starved on the falling input
NdA2p    da2    da1    vdd    vdd  pmos_lvt nfin=1
NdA2n    da2    da1    ta2    vss  nmos_lvt nfin=2
NdA2c    ta2    bias   vss    vss  nmos_lvt nfin=5
* restore: 2 fins, then 4 fins driving two NAND2 inputs (3 fins each) and the wire
NdA3p    da3    da2    vdd    vdd  pmos_lvt nfin=2
NdA3n    da3    da2    vss    vss  nmos_lvt nfin=2
NdA4p    wwa    da3    vdd    vdd  pmos_lvt nfin=4
NdA4n    wwa    da3    vss    vss  nmos_lvt nfin=4
Cw_da1 da1 0 {0.15f*wscale*cfac}
Cw_ta1 ta1 0 {0.15f*wscale*cfac}
Cw_da2 da2 0 {0.15f*wscale*cfac}
Cw_ta2 ta2 0 {0.15f*wscale*cfac}
Cw_da3 da3 0 {0.15f*wscale*cfac}
Cw_wwa wwa 0 {0.15f*wscale*cfac}
* --- delay cell wbi -> wwb --------------------------------------------------------------------------------
* stage 1: starved on the rising input (d1 falls through the mirror); 2-fin input nmos so the source sets the
* stage 1 (as wa)
NdB1p    db1    wbi    vdd    vdd  pmos_lvt nfin=1
NdB1n    db1    wbi    tb1    vss  nmos_lvt nfin=2
NdB1c    tb1    bias   vss    vss  nmos_lvt nfin=5
* stage 2: starved on the falling input
NdB2p    db2    db1    vdd    vdd  pmos_lvt nfin=1
NdB2n    db2    db1    tb2    vss  nmos_lvt nfin=2
NdB2c    tb2    bias   vss    vss  nmos_lvt nfin=5
* restore: 2 fins, then 4 fins driving two NAND2 inputs (3 fins each) and the wire
NdB3p    db3    db2    vdd    vdd  pmos_lvt nfin=2
NdB3n    db3    db2    vss    vss  nmos_lvt nfin=2
NdB4p    wwb    db3    vdd    vdd  pmos_lvt nfin=4
NdB4n    wwb    db3    vss    vss  nmos_lvt nfin=4
Cw_db1 db1 0 {0.15f*wscale*cfac}
Cw_tb1 tb1 0 {0.15f*wscale*cfac}
Cw_db2 db2 0 {0.15f*wscale*cfac}
Cw_tb2 tb2 0 {0.15f*wscale*cfac}
Cw_db3 db3 0 {0.15f*wscale*cfac}
Cw_wwb wwb 0 {0.15f*wscale*cfac}
* --- delay cell wci -> wwc --------------------------------------------------------------------------------
* stage 1: starved on the rising input (d1 falls through the mirror); 2-fin input nmos so the source sets the
* stage 1 (as wa)
NdC1p    dc1    wci    vdd    vdd  pmos_lvt nfin=1
NdC1n    dc1    wci    tc1    vss  nmos_lvt nfin=2
NdC1c    tc1    bias   vss    vss  nmos_lvt nfin=5
* stage 2: starved on the falling input
NdC2p    dc2    dc1    vdd    vdd  pmos_lvt nfin=1
NdC2n    dc2    dc1    tc2    vss  nmos_lvt nfin=2
NdC2c    tc2    bias   vss    vss  nmos_lvt nfin=5
* restore: 2 fins, then 4 fins driving two NAND2 inputs (3 fins each) and the wire
NdC3p    dc3    dc2    vdd    vdd  pmos_lvt nfin=2
NdC3n    dc3    dc2    vss    vss  nmos_lvt nfin=2
NdC4p    wwc    dc3    vdd    vdd  pmos_lvt nfin=4
NdC4n    wwc    dc3    vss    vss  nmos_lvt nfin=4
Cw_dc1 dc1 0 {0.15f*wscale*cfac}
Cw_tc1 tc1 0 {0.15f*wscale*cfac}
Cw_dc2 dc2 0 {0.15f*wscale*cfac}
Cw_tc2 tc2 0 {0.15f*wscale*cfac}
Cw_dc3 dc3 0 {0.15f*wscale*cfac}
Cw_wwc wwc 0 {0.15f*wscale*cfac}
* --- six product terms t = NAND2(new winner, WW of the old one): new winner on top (it starts the pulse),
*     nmos 3 fins slvt a device (2-stack), pmos 2 fins lvt each (their rise ends the pulse); load: a NAND3 input
Nt1p1    t1     wbi    vdd    vdd  pmos_slvt nfin=2
Nt1p2    t1     wwa    vdd    vdd  pmos_slvt nfin=2
Nt1n1    t1     wbi    xt1    vss  nmos_slvt nfin=3
Nt1n2    xt1    wwa    vss    vss  nmos_slvt nfin=3
Cw_t1 t1 0 {0.15f*wscale*cfac}
Cw_xt1 xt1 0 {0.15f*wscale*cfac}
Nt2p1    t2     wci    vdd    vdd  pmos_slvt nfin=2
Nt2p2    t2     wwb    vdd    vdd  pmos_slvt nfin=2
Nt2n1    t2     wci    xt2    vss  nmos_slvt nfin=3
Nt2n2    xt2    wwb    vss    vss  nmos_slvt nfin=3
Cw_t2 t2 0 {0.15f*wscale*cfac}
Cw_xt2 xt2 0 {0.15f*wscale*cfac}
Nt3p1    t3     wai    vdd    vdd  pmos_slvt nfin=2
Nt3p2    t3     wwc    vdd    vdd  pmos_slvt nfin=2
Nt3n1    t3     wai    xt3    vss  nmos_slvt nfin=3
Nt3n2    xt3    wwc    vss    vss  nmos_slvt nfin=3
Cw_t3 t3 0 {0.15f*wscale*cfac}
Cw_xt3 xt3 0 {0.15f*wscale*cfac}
Nt4p1    t4     wai    vdd    vdd  pmos_slvt nfin=2
Nt4p2    t4     wwb    vdd    vdd  pmos_slvt nfin=2
Nt4n1    t4     wai    xt4    vss  nmos_slvt nfin=3
Nt4n2    xt4    wwb    vss    vss  nmos_slvt nfin=3
Cw_t4 t4 0 {0.15f*wscale*cfac}
Cw_xt4 xt4 0 {0.15f*wscale*cfac}
Nt5p1    t5     wbi    vdd    vdd  pmos_slvt nfin=2
Nt5p2    t5     wwc    vdd    vdd  pmos_slvt nfin=2
Nt5n1    t5     wbi    xt5    vss  nmos_slvt nfin=3
Nt5n2    xt5    wwc    vss    vss  nmos_slvt nfin=3
Cw_t5 t5 0 {0.15f*wscale*cfac}
Cw_xt5 xt5 0 {0.15f*wscale*cfac}
Nt6p1    t6     wci    vdd    vdd  pmos_slvt nfin=2
Nt6p2    t6     wwa    vdd    vdd  pmos_slvt nfin=2
Nt6n1    t6     wci    xt6    vss  nmos_slvt nfin=3
Nt6n2    xt6    wwa    vss    vss  nmos_slvt nfin=3
Cw_t6 t6 0 {0.15f*wscale*cfac}
Cw_xt6 xt6 0 {0.15f*wscale*cfac}
* --- cw = NAND3(t1,t2,t3) (wb.WWa + wc.WWb + wa.WWc), ccw = NAND3(t4,t5,t6) (wa.WWb + wb.WWc + wc.WWa):
*     pmos 3 fins slvt rise the pulse (load: NOR2 and SR-latch inputs, 8 fins); nmos 3-stack 4 fins lvt ends it
Ncwp1    cw     t1     vdd    vdd  pmos_slvt nfin=3
Ncwp2    cw     t2     vdd    vdd  pmos_slvt nfin=3
Ncwp3    cw     t3     vdd    vdd  pmos_slvt nfin=3
Ncwn1    cw     t1     ycw1   vss  nmos_slvt nfin=4
Ncwn2    ycw1   t2     ycw2   vss  nmos_slvt nfin=4
Ncwn3    ycw2   t3     vss    vss  nmos_slvt nfin=4
Cw_cw cw 0 {0.15f*wscale*cfac}
Cw_ycw1 ycw1 0 {0.15f*wscale*cfac}
Cw_ycw2 ycw2 0 {0.15f*wscale*cfac}
Nccwp1   ccw    t4     vdd    vdd  pmos_slvt nfin=3
Nccwp2   ccw    t5     vdd    vdd  pmos_slvt nfin=3
Nccwp3   ccw    t6     vdd    vdd  pmos_slvt nfin=3
Nccwn1   ccw    t4     yccw1  vss  nmos_slvt nfin=4
Nccwn2   yccw1  t5     yccw2  vss  nmos_slvt nfin=4
Nccwn3   yccw2  t6     vss    vss  nmos_slvt nfin=4
Cw_ccw ccw 0 {0.15f*wscale*cfac}
Cw_yccw1 yccw1 0 {0.15f*wscale*cfac}
Cw_yccw2 yccw2 0 {0.15f*wscale*cfac}
* --- rck = cw + ccw: NOR2 (pmos 2-stack 3 fins lvt, nmos 2 fins lvt), then an inverter (3 fins lvt) driving
*     sdly's input (3 gate fins) and the wire
Nrkp1    yrk    cw     vdd    vdd  pmos_slvt nfin=3
Nrkp2    rckb   ccw    yrk    vdd  pmos_slvt nfin=3
Nrkn1    rckb   cw     vss    vss  nmos_lvt nfin=2
Nrkn2    rckb   ccw    vss    vss  nmos_lvt nfin=2
Nrkip    rck    rckb   vdd    vdd  pmos_lvt nfin=3
Nrkin    rck    rckb   vss    vss  nmos_lvt nfin=3
Cw_yrk yrk 0 {0.15f*wscale*cfac}
Cw_rckb rckb 0 {0.15f*wscale*cfac}
Cw_rck rck 0 {0.15f*wscale*cfac}
* --- rdat: NOR SR latch, rdat = NOR(ccwd, rdatb), rdatb = NOR(cw, rdat); set by cw, reset by ccw.
*     A set reaches rdat two gates after cw (rdatb, then rdat); a reset one gate after ccw: ccwd = ccw through
*     two inverters (1, then 2 fins lvt) brings the reset to the same place, so rdat changes at one time after
*     the rck rise for both directions (the sampling edge sits after both). rdat drives the deserialiser's first
*     latch (~4 gate fins): pmos 2-stack 3 fins, nmos 2 fins lvt; rdatb side 2 fins / 1 fin.
Nrdip1   ccwn   ccw    vdd    vdd  pmos_lvt nfin=1
Nrdin1   ccwn   ccw    vss    vss  nmos_lvt nfin=1
Nrdip2   ccwd   ccwn   vdd    vdd  pmos_lvt nfin=2
Nrdin2   ccwd   ccwn   vss    vss  nmos_lvt nfin=2
Nrdp1    yrd    ccwd   vdd    vdd  pmos_lvt nfin=3
Nrdp2    rdat   rdatb  yrd    vdd  pmos_lvt nfin=3
Nrdn1    rdat   ccwd   vss    vss  nmos_lvt nfin=2
Nrdn2    rdat   rdatb  vss    vss  nmos_lvt nfin=2
Nrbp1    yrb    cw     vdd    vdd  pmos_lvt nfin=2
Nrbp2    rdatb  rdat   yrb    vdd  pmos_lvt nfin=2
Nrbn1    rdatb  cw     vss    vss  nmos_lvt nfin=1
Nrbn2    rdatb  rdat   vss    vss  nmos_lvt nfin=1
Cw_ccwn ccwn 0 {0.15f*wscale*cfac}
Cw_ccwd ccwd 0 {0.15f*wscale*cfac}
Cw_yrd yrd 0 {0.15f*wscale*cfac}
Cw_rdat rdat 0 {0.15f*wscale*cfac}
Cw_yrb yrb 0 {0.15f*wscale*cfac}
Cw_rdatb rdatb 0 {0.15f*wscale*cfac}
.ends tdd
