* ======================================================================================================
* tdd.sp: transition-direction detector, recovered clock and data
* ======================================================================================================
* Each new winner makes one direction term true (cw for A->B, B->C, C->A; ccw for the others), which sets or
* resets the rdat latch, and sets the rck latch through a short start pulse. rck starts the delay element D,
* whose end resets rck, so rck is a one-shot of D plus the reset inverter and rck's fall (notes 220-224).
* Every mirror on bias (dbias) is the same 8-stack as bias_rx's input diode, fins in proportion to current.
.subckt tdd vdd vss wa wb wc bias cw ccw rck rdat

* --- input buffers -------------------------------------------------------------------------------------
* 2 then 4 fins lvt, so each wta output sees 4 gate fins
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

* --- hold of the old winner ----------------------------------------------------------------------------
* wXn rises as X loses and fX falls through a 40 uA mirror (32 fins, the diode's fins times 2) into 1.0 fF.
* WWx must outlast the new term until rdat's latch has flipped, and fall before the wire after next reaches
* its term (notes 230-235). 0.5 fF left the term too short at ss_hot with doubled wires and 0.8 fF at ff_hot
* with this mirror; a longer hold asks a longer win of the wire between.
* fX pull-up 4 fins, so a winner's hold node is full within the shortest interval at ss_hot, doubled wires
Nfap     fa     wan    vdd    vdd  pmos_lvt nfin=4 asej=8.84e-16 adej=8.84e-16 psej=2.98e-07 pdej=2.98e-07
Nfan     fa     wan    ua     vss  nmos_lvt nfin=2 asej=2.21e-16 adej=4.42e-16 psej=6.8e-08 pdej=1.49e-07
Nfac1    ua     bias   ua1    vss  nmos_lvt nfin=32 asej=3.536e-15 adej=3.536e-15 psej=1.088e-06 pdej=1.088e-06
Nfac2    ua1    bias   ua2    vss  nmos_lvt nfin=32 asej=3.536e-15 adej=3.536e-15 psej=1.088e-06 pdej=1.088e-06
Nfac3    ua2    bias   ua3    vss  nmos_lvt nfin=32 asej=3.536e-15 adej=3.536e-15 psej=1.088e-06 pdej=1.088e-06
Nfac4    ua3    bias   ua4    vss  nmos_lvt nfin=32 asej=3.536e-15 adej=3.536e-15 psej=1.088e-06 pdej=1.088e-06
Nfac5    ua4    bias   ua5    vss  nmos_lvt nfin=32 asej=3.536e-15 adej=3.536e-15 psej=1.088e-06 pdej=1.088e-06
Nfac6    ua5    bias   ua6    vss  nmos_lvt nfin=32 asej=3.536e-15 adej=3.536e-15 psej=1.088e-06 pdej=1.088e-06
Nfac7    ua6    bias   ua7    vss  nmos_lvt nfin=32 asej=3.536e-15 adej=3.536e-15 psej=1.088e-06 pdej=1.088e-06
Nfac8    ua7    bias   vss    vss  nmos_lvt nfin=32 asej=7.072e-15 adej=3.536e-15 psej=2.384e-06 pdej=1.088e-06
Cfa fa 0 {1.0f*cfac}
Ngap     ga     fa     vdd    vdd  pmos_lvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
Ngan     ga     fa     vss    vss  nmos_lvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
Nwap     wwa    ga     vdd    vdd  pmos_lvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Nwan     wwa    ga     vss    vss  nmos_lvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Cw_fa fa 0 {0.15f*wscale*cfac}
Cw_ua ua 0 {0.15f*wscale*cfac}
Cw_ua1 ua1 0 {0.15f*wscale*cfac}
Cw_ua2 ua2 0 {0.15f*wscale*cfac}
Cw_ua3 ua3 0 {0.15f*wscale*cfac}
Cw_ua4 ua4 0 {0.15f*wscale*cfac}
Cw_ua5 ua5 0 {0.15f*wscale*cfac}
Cw_ua6 ua6 0 {0.15f*wscale*cfac}
Cw_ua7 ua7 0 {0.15f*wscale*cfac}
Cw_ga ga 0 {0.15f*wscale*cfac}
Cw_wwa wwa 0 {0.15f*wscale*cfac}

* hold of B
Nfbp     fb     wbn    vdd    vdd  pmos_lvt nfin=4 asej=8.84e-16 adej=8.84e-16 psej=2.98e-07 pdej=2.98e-07
Nfbn     fb     wbn    ub     vss  nmos_lvt nfin=2 asej=2.21e-16 adej=4.42e-16 psej=6.8e-08 pdej=1.49e-07
Nfbc1    ub     bias   ub1    vss  nmos_lvt nfin=32 asej=3.536e-15 adej=3.536e-15 psej=1.088e-06 pdej=1.088e-06
Nfbc2    ub1    bias   ub2    vss  nmos_lvt nfin=32 asej=3.536e-15 adej=3.536e-15 psej=1.088e-06 pdej=1.088e-06
Nfbc3    ub2    bias   ub3    vss  nmos_lvt nfin=32 asej=3.536e-15 adej=3.536e-15 psej=1.088e-06 pdej=1.088e-06
Nfbc4    ub3    bias   ub4    vss  nmos_lvt nfin=32 asej=3.536e-15 adej=3.536e-15 psej=1.088e-06 pdej=1.088e-06
Nfbc5    ub4    bias   ub5    vss  nmos_lvt nfin=32 asej=3.536e-15 adej=3.536e-15 psej=1.088e-06 pdej=1.088e-06
Nfbc6    ub5    bias   ub6    vss  nmos_lvt nfin=32 asej=3.536e-15 adej=3.536e-15 psej=1.088e-06 pdej=1.088e-06
Nfbc7    ub6    bias   ub7    vss  nmos_lvt nfin=32 asej=3.536e-15 adej=3.536e-15 psej=1.088e-06 pdej=1.088e-06
Nfbc8    ub7    bias   vss    vss  nmos_lvt nfin=32 asej=7.072e-15 adej=3.536e-15 psej=2.384e-06 pdej=1.088e-06
Cfb fb 0 {1.0f*cfac}
Ngbp     gb     fb     vdd    vdd  pmos_lvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
Ngbn     gb     fb     vss    vss  nmos_lvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
Nwbp     wwb    gb     vdd    vdd  pmos_lvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Nwbn     wwb    gb     vss    vss  nmos_lvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Cw_fb fb 0 {0.15f*wscale*cfac}
Cw_ub ub 0 {0.15f*wscale*cfac}
Cw_ub1 ub1 0 {0.15f*wscale*cfac}
Cw_ub2 ub2 0 {0.15f*wscale*cfac}
Cw_ub3 ub3 0 {0.15f*wscale*cfac}
Cw_ub4 ub4 0 {0.15f*wscale*cfac}
Cw_ub5 ub5 0 {0.15f*wscale*cfac}
Cw_ub6 ub6 0 {0.15f*wscale*cfac}
Cw_ub7 ub7 0 {0.15f*wscale*cfac}
Cw_gb gb 0 {0.15f*wscale*cfac}
Cw_wwb wwb 0 {0.15f*wscale*cfac}

* hold of C
Nfcp     fc     wcn    vdd    vdd  pmos_lvt nfin=4 asej=8.84e-16 adej=8.84e-16 psej=2.98e-07 pdej=2.98e-07
Nfcn     fc     wcn    uc     vss  nmos_lvt nfin=2 asej=2.21e-16 adej=4.42e-16 psej=6.8e-08 pdej=1.49e-07
Nfcc1    uc     bias   uc1    vss  nmos_lvt nfin=32 asej=3.536e-15 adej=3.536e-15 psej=1.088e-06 pdej=1.088e-06
Nfcc2    uc1    bias   uc2    vss  nmos_lvt nfin=32 asej=3.536e-15 adej=3.536e-15 psej=1.088e-06 pdej=1.088e-06
Nfcc3    uc2    bias   uc3    vss  nmos_lvt nfin=32 asej=3.536e-15 adej=3.536e-15 psej=1.088e-06 pdej=1.088e-06
Nfcc4    uc3    bias   uc4    vss  nmos_lvt nfin=32 asej=3.536e-15 adej=3.536e-15 psej=1.088e-06 pdej=1.088e-06
Nfcc5    uc4    bias   uc5    vss  nmos_lvt nfin=32 asej=3.536e-15 adej=3.536e-15 psej=1.088e-06 pdej=1.088e-06
Nfcc6    uc5    bias   uc6    vss  nmos_lvt nfin=32 asej=3.536e-15 adej=3.536e-15 psej=1.088e-06 pdej=1.088e-06
Nfcc7    uc6    bias   uc7    vss  nmos_lvt nfin=32 asej=3.536e-15 adej=3.536e-15 psej=1.088e-06 pdej=1.088e-06
Nfcc8    uc7    bias   vss    vss  nmos_lvt nfin=32 asej=7.072e-15 adej=3.536e-15 psej=2.384e-06 pdej=1.088e-06
Cfc fc 0 {1.0f*cfac}
Ngcp     gc     fc     vdd    vdd  pmos_lvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
Ngcn     gc     fc     vss    vss  nmos_lvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
Nwcp     wwc    gc     vdd    vdd  pmos_lvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Nwcn     wwc    gc     vss    vss  nmos_lvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Cw_fc fc 0 {0.15f*wscale*cfac}
Cw_uc uc 0 {0.15f*wscale*cfac}
Cw_uc1 uc1 0 {0.15f*wscale*cfac}
Cw_uc2 uc2 0 {0.15f*wscale*cfac}
Cw_uc3 uc3 0 {0.15f*wscale*cfac}
Cw_uc4 uc4 0 {0.15f*wscale*cfac}
Cw_uc5 uc5 0 {0.15f*wscale*cfac}
Cw_uc6 uc6 0 {0.15f*wscale*cfac}
Cw_uc7 uc7 0 {0.15f*wscale*cfac}
Cw_gc gc 0 {0.15f*wscale*cfac}
Cw_wwc wwc 0 {0.15f*wscale*cfac}

* --- start pulses --------------------------------------------------------------------------------------
* sbX = NAND2(wXi, wXi delayed through an inverter into 0.4 fF) is low for one slow gate as X wins and drives
* one 18-fin slvt set device on rck. It must end before rst rises, so that the reset device never fights a set
* device (notes 162, 164), and after rck is near the rail. The delay's pull-down is a 2-stack of 2 fins: one
* 1-fin device under mismatch let the pulse end 18.6-25.8 ps after rck's rise at ss_hot with doubled wires,
* past rst (note 291). At 0.3 fF one mismatched inverter cut a pulse short and rck peaked at 0.896 of vdd at
* ss_cold (note 225), at 0.35 fF 0.904. 18 set fins lift rck's peak against the 24-fin reset device.
* start pulse of A
Nda1p    da1    wai    vdd    vdd  pmos_lvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
Nda1n    da1    wai    dan1   vss  nmos_lvt nfin=2 asej=2.21e-16 adej=4.42e-16 psej=6.8e-08 pdej=1.49e-07
Nda2n    dan1   wai    vss    vss  nmos_lvt nfin=2 asej=4.42e-16 adej=2.21e-16 psej=1.49e-07 pdej=6.8e-08
Cw_dan1 dan1 0 {0.15f*wscale*cfac}
Cw_da1 da1 0 {0.15f*wscale*cfac}
Cda da1 0 {0.4f*cfac}
Nsap1    sba    wai    vdd    vdd  pmos_slvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Nsap2    sba    da1    vdd    vdd  pmos_slvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Nsan1    sba    wai    sa     vss  nmos_slvt nfin=4 asej=4.42e-16 adej=8.84e-16 psej=1.36e-07 pdej=2.98e-07
Nsan2    sa     da1    vss    vss  nmos_slvt nfin=4 asej=8.84e-16 adej=4.42e-16 psej=2.98e-07 pdej=1.36e-07
Nseta    rck    sba    vdd    vdd  pmos_slvt nfin=18 asej=3.978e-15 adej=3.978e-15 psej=1.341e-06 pdej=1.341e-06
Cw_sba sba 0 {0.15f*wscale*cfac}
Cw_sa sa 0 {0.15f*wscale*cfac}

* start pulse of B
Ndb1p    db1    wbi    vdd    vdd  pmos_lvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
Ndb1n    db1    wbi    dbn1   vss  nmos_lvt nfin=2 asej=2.21e-16 adej=4.42e-16 psej=6.8e-08 pdej=1.49e-07
Ndb2n    dbn1   wbi    vss    vss  nmos_lvt nfin=2 asej=4.42e-16 adej=2.21e-16 psej=1.49e-07 pdej=6.8e-08
Cw_dbn1 dbn1 0 {0.15f*wscale*cfac}
Cw_db1 db1 0 {0.15f*wscale*cfac}
Cdb db1 0 {0.4f*cfac}
Nsbp1    sbb    wbi    vdd    vdd  pmos_slvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Nsbp2    sbb    db1    vdd    vdd  pmos_slvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Nsbn1    sbb    wbi    sb     vss  nmos_slvt nfin=4 asej=4.42e-16 adej=8.84e-16 psej=1.36e-07 pdej=2.98e-07
Nsbn2    sb     db1    vss    vss  nmos_slvt nfin=4 asej=8.84e-16 adej=4.42e-16 psej=2.98e-07 pdej=1.36e-07
Nsetb    rck    sbb    vdd    vdd  pmos_slvt nfin=18 asej=3.978e-15 adej=3.978e-15 psej=1.341e-06 pdej=1.341e-06
Cw_sbb sbb 0 {0.15f*wscale*cfac}
Cw_sb sb 0 {0.15f*wscale*cfac}

* start pulse of C
Ndc1p    dc1    wci    vdd    vdd  pmos_lvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
Ndc1n    dc1    wci    dcn1   vss  nmos_lvt nfin=2 asej=2.21e-16 adej=4.42e-16 psej=6.8e-08 pdej=1.49e-07
Ndc2n    dcn1   wci    vss    vss  nmos_lvt nfin=2 asej=4.42e-16 adej=2.21e-16 psej=1.49e-07 pdej=6.8e-08
Cw_dcn1 dcn1 0 {0.15f*wscale*cfac}
Cw_dc1 dc1 0 {0.15f*wscale*cfac}
Cdc dc1 0 {0.4f*cfac}
Nscp1    sbc    wci    vdd    vdd  pmos_slvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Nscp2    sbc    dc1    vdd    vdd  pmos_slvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Nscn1    sbc    wci    sc     vss  nmos_slvt nfin=4 asej=4.42e-16 adej=8.84e-16 psej=1.36e-07 pdej=2.98e-07
Nscn2    sc     dc1    vss    vss  nmos_slvt nfin=4 asej=8.84e-16 adej=4.42e-16 psej=2.98e-07 pdej=1.36e-07
Nsetc    rck    sbc    vdd    vdd  pmos_slvt nfin=18 asej=3.978e-15 adej=3.978e-15 psej=1.341e-06 pdej=1.341e-06
Cw_sbc sbc 0 {0.15f*wscale*cfac}
Cw_sc sc 0 {0.15f*wscale*cfac}

* --- delay element D -----------------------------------------------------------------------------------
* m recharges through Nmp while rck is low. Nmc (8-stack, 128 fins, 160 uA) runs all the time and the slvt
* pair Nmn / Nmd steers it into m while rck is high and into vdd while it is low, so ms keeps its voltage
* and m shares no charge with it (switched, m fell to vdd/2 at once). Nmn, Nmd 8 fins: 12 lengthened D at
* every corner, 16 widened the pulse by 3 ps.
Nmp      m      rck    vdd    vdd  pmos_slvt nfin=4 asej=8.84e-16 adej=8.84e-16 psej=2.98e-07 pdej=2.98e-07
Nmn      m      rck    ms     vss  nmos_slvt nfin=8 asej=1.768e-15 adej=1.768e-15 psej=5.96e-07 pdej=5.96e-07
Nmd      vdd    rckk   ms     vss  nmos_slvt nfin=8 asej=1.768e-15 adej=1.768e-15 psej=5.96e-07 pdej=5.96e-07
Nmc1    ms     bias   mc1    vss  nmos_lvt nfin=128 asej=1.414e-14 adej=2.829e-14 psej=4.352e-06 pdej=9.536e-06
Nmc2    mc1    bias   mc2    vss  nmos_lvt nfin=128 asej=1.414e-14 adej=1.414e-14 psej=4.352e-06 pdej=4.352e-06
Nmc3    mc2    bias   mc3    vss  nmos_lvt nfin=128 asej=1.414e-14 adej=1.414e-14 psej=4.352e-06 pdej=4.352e-06
Nmc4    mc3    bias   mc4    vss  nmos_lvt nfin=128 asej=1.414e-14 adej=1.414e-14 psej=4.352e-06 pdej=4.352e-06
Nmc5    mc4    bias   mc5    vss  nmos_lvt nfin=128 asej=1.414e-14 adej=1.414e-14 psej=4.352e-06 pdej=4.352e-06
Nmc6    mc5    bias   mc6    vss  nmos_lvt nfin=128 asej=1.414e-14 adej=1.414e-14 psej=4.352e-06 pdej=4.352e-06
Nmc7    mc6    bias   mc7    vss  nmos_lvt nfin=128 asej=1.414e-14 adej=1.414e-14 psej=4.352e-06 pdej=4.352e-06
Nmc8    mc7    bias   vss    vss  nmos_lvt nfin=128 asej=2.829e-14 adej=1.414e-14 psej=9.536e-06 pdej=4.352e-06
* m's capacitance is an nmos_rvt gate, not a passive capacitor. Its charge between vdd and the trip falls
* with vdd and with Vt, so D is shorter at ss and cold, where the logic after it is slower (note 222).
Nm_cap   vss    m      vss    vss  nmos_rvt nfin=20 asej=4.42e-15 adej=4.42e-15 psej=1.49e-06 pdej=1.49e-06
* dbias decoupling against the switch's kick, so the first pulse after idle stays within 0.6 ps at ss_hot
Cbias bias vss {200f*cfac}
Cw_m m 0 {0.15f*wscale*cfac}
Cw_ms ms 0 {0.15f*wscale*cfac}
Cw_mc1 mc1 0 {0.15f*wscale*cfac}
Cw_mc2 mc2 0 {0.15f*wscale*cfac}
Cw_mc3 mc3 0 {0.15f*wscale*cfac}
Cw_mc4 mc4 0 {0.15f*wscale*cfac}
Cw_mc5 mc5 0 {0.15f*wscale*cfac}
Cw_mc6 mc6 0 {0.15f*wscale*cfac}
Cw_mc7 mc7 0 {0.15f*wscale*cfac}

* --- end of the pulse ----------------------------------------------------------------------------------
* rst = not m, skewed 24p slvt / 2n lvt to trip at or above vdd/2 while the mirror keeps its headroom
* (4/4 tripped near 0.26 V, on m's slow tail). The reset device is 24 fins, alone on rck after the start pulse.
* 24 against 16 fins took 0.9 ps from the pulse at ss_hot with doubled wires and 0.1 ps at ff_cold; 32 left
* rck at 0.75 of vdd at ss_hot (note 291).
Nxp      rst    m      vdd    vdd  pmos_slvt nfin=24 asej=5.304e-15 adej=5.304e-15 psej=1.788e-06 pdej=1.788e-06
Nxn      rst    m      vss    vss  nmos_lvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Nrst     rck    rst    vss    vss  nmos_slvt nfin=24 asej=5.304e-15 adej=5.304e-15 psej=1.788e-06 pdej=1.788e-06
Cw_rst rst 0 {0.15f*wscale*cfac}

* --- rck keeper ----------------------------------------------------------------------------------------
* rckk (4 fins lvt) also drives Nmd. The pull-up is released by rst before the reset device pulls, so it
* can be strong (an rvt 1-fin keeper left rck's peak at 77-79 % of vdd). The pull-down is overwritten by the
* set devices.
Nkip     rckk   rck    vdd    vdd  pmos_lvt nfin=4 asej=8.84e-16 adej=8.84e-16 psej=2.98e-07 pdej=2.98e-07
Nkin     rckk   rck    vss    vss  nmos_lvt nfin=4 asej=8.84e-16 adej=8.84e-16 psej=2.98e-07 pdej=2.98e-07
Nkp1     kp     rst    vdd    vdd  pmos_lvt nfin=4 asej=8.84e-16 adej=4.42e-16 psej=2.98e-07 pdej=1.36e-07
Nkp2     rck    rckk   kp     vdd  pmos_lvt nfin=4 asej=4.42e-16 adej=8.84e-16 psej=1.36e-07 pdej=2.98e-07
Nkn1     rck    rckk   kn     vss  nmos_rvt nfin=1 asej=1.105e-16 adej=2.21e-16 psej=3.4e-08 pdej=7.45e-08
Nkn2     kn     rckk   vss    vss  nmos_rvt nfin=1 asej=2.21e-16 adej=1.105e-16 psej=7.45e-08 pdej=3.4e-08
Cw_rckk rckk 0 {0.15f*wscale*cfac}
Cw_kp kp 0 {0.15f*wscale*cfac}
Cw_kn kn 0 {0.15f*wscale*cfac}
Cw_rck rck 0 {0.15f*wscale*cfac}

* --- direction terms -----------------------------------------------------------------------------------
* t = NAND2(new winner, WW of the old one), each into a NAND3 input
* t1 = wb.WWa
Nt1p1    t1     wbi    vdd    vdd  pmos_slvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Nt1p2    t1     wwa    vdd    vdd  pmos_slvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Nt1n1    t1     wbi    xt1    vss  nmos_slvt nfin=3 asej=3.315e-16 adej=6.63e-16 psej=1.02e-07 pdej=2.235e-07
Nt1n2    xt1    wwa    vss    vss  nmos_slvt nfin=3 asej=6.63e-16 adej=3.315e-16 psej=2.235e-07 pdej=1.02e-07
Cw_t1 t1 0 {0.15f*wscale*cfac}
Cw_xt1 xt1 0 {0.15f*wscale*cfac}
* t2 = wc.WWb
Nt2p1    t2     wci    vdd    vdd  pmos_slvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Nt2p2    t2     wwb    vdd    vdd  pmos_slvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Nt2n1    t2     wci    xt2    vss  nmos_slvt nfin=3 asej=3.315e-16 adej=6.63e-16 psej=1.02e-07 pdej=2.235e-07
Nt2n2    xt2    wwb    vss    vss  nmos_slvt nfin=3 asej=6.63e-16 adej=3.315e-16 psej=2.235e-07 pdej=1.02e-07
Cw_t2 t2 0 {0.15f*wscale*cfac}
Cw_xt2 xt2 0 {0.15f*wscale*cfac}
* t3 = wa.WWc
Nt3p1    t3     wai    vdd    vdd  pmos_slvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Nt3p2    t3     wwc    vdd    vdd  pmos_slvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Nt3n1    t3     wai    xt3    vss  nmos_slvt nfin=3 asej=3.315e-16 adej=6.63e-16 psej=1.02e-07 pdej=2.235e-07
Nt3n2    xt3    wwc    vss    vss  nmos_slvt nfin=3 asej=6.63e-16 adej=3.315e-16 psej=2.235e-07 pdej=1.02e-07
Cw_t3 t3 0 {0.15f*wscale*cfac}
Cw_xt3 xt3 0 {0.15f*wscale*cfac}
* t4 = wa.WWb
Nt4p1    t4     wai    vdd    vdd  pmos_slvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Nt4p2    t4     wwb    vdd    vdd  pmos_slvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Nt4n1    t4     wai    xt4    vss  nmos_slvt nfin=3 asej=3.315e-16 adej=6.63e-16 psej=1.02e-07 pdej=2.235e-07
Nt4n2    xt4    wwb    vss    vss  nmos_slvt nfin=3 asej=6.63e-16 adej=3.315e-16 psej=2.235e-07 pdej=1.02e-07
Cw_t4 t4 0 {0.15f*wscale*cfac}
Cw_xt4 xt4 0 {0.15f*wscale*cfac}
* t5 = wb.WWc
Nt5p1    t5     wbi    vdd    vdd  pmos_slvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Nt5p2    t5     wwc    vdd    vdd  pmos_slvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Nt5n1    t5     wbi    xt5    vss  nmos_slvt nfin=3 asej=3.315e-16 adej=6.63e-16 psej=1.02e-07 pdej=2.235e-07
Nt5n2    xt5    wwc    vss    vss  nmos_slvt nfin=3 asej=6.63e-16 adej=3.315e-16 psej=2.235e-07 pdej=1.02e-07
Cw_t5 t5 0 {0.15f*wscale*cfac}
Cw_xt5 xt5 0 {0.15f*wscale*cfac}
* t6 = wc.WWa
Nt6p1    t6     wci    vdd    vdd  pmos_slvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Nt6p2    t6     wwa    vdd    vdd  pmos_slvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Nt6n1    t6     wci    xt6    vss  nmos_slvt nfin=3 asej=3.315e-16 adej=6.63e-16 psej=1.02e-07 pdej=2.235e-07
Nt6n2    xt6    wwa    vss    vss  nmos_slvt nfin=3 asej=6.63e-16 adej=3.315e-16 psej=2.235e-07 pdej=1.02e-07
Cw_t6 t6 0 {0.15f*wscale*cfac}
Cw_xt6 xt6 0 {0.15f*wscale*cfac}

* --- cw and ccw ----------------------------------------------------------------------------------------
* cw = NAND3(t1, t2, t3), clockwise, a 1; ccw = NAND3(t4, t5, t6), counter-clockwise, a 0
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

* --- rdat latch ----------------------------------------------------------------------------------------
* NOR latch set by cw and reset by ccw. ccw passes two inverters first, so a set and a reset reach rdat at
* the same time and the sampling edge sits after both.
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

* The loop rck -> m -> rst -> rck also has a DC point near mid-rail. rckk is held at vdd while the operating
* point is solved, so Newton finds the rest state (note 223).
.ic v(rckk)={vdd}
.ends tdd
