* bias_rx: TORIL receive bias. The bench draws iin = 20 uA from vdd into iin (a current source vdd -> iin).
* cbias: PMOS gate line of the three comparators (tail and trim DAC units), 10 uA in an 8-cell replica of the
*        comparator's base cell (4-stack of pmos_slvt 1 fin), so each base cell carries 1.25 uA and each
*        comparator's tail (112 cells) 140 uA.
* dbias: gate voltage of a diode-connected nmos_lvt nfin=2 carrying 10 uA (RX delay cells' bias).
* vcal:  from a resistor divider of vdd (ratio, no rfac) midway between the two crossing levels of the far
*        driver: half transitions cross at V_L = rs - 50 mV, full ones at (V_H + V_L) / 2 = rs + 25 mV
*        (rs = 0.32 vdd + 5 mV; swings x rfac), so vcal = rs - 12.5 mV = 0.3094 vdd; 0.2165 V at tt (schematic,
*        python3 -m toril.spicerun bench/bias_rx.sp --corner tt). Calibrating at rs left 8.09 mV at V_L at
*        ss_hot (doc/notes/039-offset-ss-hot-half-crossing.md).
* Figures: python3 -m toril.spicerun bench/bias_rx.sp --corner tt
.subckt bias_rx vdd vss iin cbias dbias vcal

* input diode: 2-stack of nmos_lvt 2 fins, m=2 -> 10 uA per unit; every NMOS mirror below is the same 2-stack
* (output resistance: a single ASAP7 device moves ~10 %/0.1 V of Vds, a 2-stack a few %)
Nin1 iin iin inx vss nmos_lvt nfin=2 m=2 asej=2.21e-16 adej=4.42e-16 psej=6.8e-08 pdej=1.49e-07
Nin2 inx iin vss vss nmos_lvt nfin=2 m=2 asej=4.42e-16 adej=2.21e-16 psej=1.49e-07 pdej=6.8e-08

* --- cbias: 10 uA sink into eight 4-stacks of pmos_slvt 1 fin (the comparator's base cell, m=8) ------------
Nkc1 cbias iin kc vss nmos_lvt nfin=2 asej=2.21e-16 adej=4.42e-16 psej=6.8e-08 pdej=1.49e-07
Nkc2 kc iin vss vss nmos_lvt nfin=2 asej=4.42e-16 adej=2.21e-16 psej=1.49e-07 pdej=6.8e-08
Nca vdd cbias ca vdd pmos_slvt nfin=1 m=8 asej=1.105e-16 adej=2.21e-16 psej=3.4e-08 pdej=7.45e-08
Ncb ca cbias cb vdd pmos_slvt nfin=1 m=8 asej=1.105e-16 adej=1.105e-16 psej=3.4e-08 pdej=3.4e-08
Ncc cb cbias cc vdd pmos_slvt nfin=1 m=8 asej=1.105e-16 adej=1.105e-16 psej=3.4e-08 pdej=3.4e-08
Ncd cc cbias cbias vdd pmos_slvt nfin=1 m=8 asej=2.21e-16 adej=1.105e-16 psej=7.45e-08 pdej=3.4e-08
* hold-up for the line shared by three tails and DACs (kick from the tails' drains): 100 fF
Ccb cbias vdd {100f*cfac}

* --- dbias: 10 uA sink -> PMOS 1:1 mirror -> diode nmos_lvt nfin=2 (the defined bias) ------------------------
* PMOS 4-stacks of pmos_slvt 6 fins: the mirror's output resistance holds dbias's current over the supply, since
* pd follows vdd while dbias does not (python3 -m toril.spicerun bench/bias_rx.sp --corner C: 9.64-10.40 uA over
* the five corners; the 2-stacks of 3 fins gave 9.57-10.60 uA, which moved tdd's D and rck's width by +-0.7 ps)
Nkd1 pd iin kd vss nmos_lvt nfin=2 asej=2.21e-16 adej=4.42e-16 psej=6.8e-08 pdej=1.49e-07
Nkd2 kd iin vss vss nmos_lvt nfin=2 asej=4.42e-16 adej=2.21e-16 psej=1.49e-07 pdej=6.8e-08
Npd1 pdx pd vdd vdd pmos_slvt nfin=6 asej=1.326e-15 adej=6.63e-16 psej=4.47e-07 pdej=2.04e-07
Npd2 pdy pd pdx vdd pmos_slvt nfin=6 asej=6.63e-16 adej=6.63e-16 psej=2.04e-07 pdej=2.04e-07
Npd3 pdz pd pdy vdd pmos_slvt nfin=6 asej=6.63e-16 adej=6.63e-16 psej=2.04e-07 pdej=2.04e-07
Npd4 pd pd pdz vdd pmos_slvt nfin=6 asej=6.63e-16 adej=1.326e-15 psej=2.04e-07 pdej=4.47e-07
Npm1 pmx pd vdd vdd pmos_slvt nfin=6 asej=1.326e-15 adej=6.63e-16 psej=4.47e-07 pdej=2.04e-07
Npm2 pmy pd pmx vdd pmos_slvt nfin=6 asej=6.63e-16 adej=6.63e-16 psej=2.04e-07 pdej=2.04e-07
Npm3 pmz pd pmy vdd pmos_slvt nfin=6 asej=6.63e-16 adej=6.63e-16 psej=2.04e-07 pdej=2.04e-07
Npm4 dbias pd pmz vdd pmos_slvt nfin=6 asej=6.63e-16 adej=1.326e-15 psej=2.04e-07 pdej=4.47e-07
Ndb dbias dbias vss vss nmos_lvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07

* --- vcal: divider 21.5k / (48k + 21.5k) = 0.3094 vdd, 10 uA; 100 fF hold-up for the cal switches -----------
R1 vdd vcal {48k*rfac}
R2 vcal vss {21.5k*rfac}
Ccal vcal vss {100f*cfac}

* --- wire load on every net the cell drives -----------------------------------------------------------------
Cw_iin iin 0 {0.15f*wscale*cfac}
Cw_cbias cbias 0 {0.15f*wscale*cfac}
Cw_dbias dbias 0 {0.15f*wscale*cfac}
Cw_vcal vcal 0 {0.15f*wscale*cfac}
Cw_inx inx 0 {0.15f*wscale*cfac}
Cw_kc kc 0 {0.15f*wscale*cfac}
Cw_ca ca 0 {0.15f*wscale*cfac}
Cw_cb cb 0 {0.15f*wscale*cfac}
Cw_cc cc 0 {0.15f*wscale*cfac}
Cw_pd pd 0 {0.15f*wscale*cfac}
Cw_kd kd 0 {0.15f*wscale*cfac}
Cw_pdx pdx 0 {0.15f*wscale*cfac}
Cw_pmx pmx 0 {0.15f*wscale*cfac}
Cw_pdy pdy 0 {0.15f*wscale*cfac}
Cw_pdz pdz 0 {0.15f*wscale*cfac}
Cw_pmy pmy 0 {0.15f*wscale*cfac}
Cw_pmz pmz 0 {0.15f*wscale*cfac}
.ends bias_rx
