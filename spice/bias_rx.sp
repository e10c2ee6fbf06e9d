* bias_rx: TORIL receive bias. The bench draws iin = 20 uA from vdd into iin (a current source vdd -> iin).
* cbias: PMOS gate line of the three comparators (tail and trim DAC units), 10 uA in an 8-cell replica of the
*        comparator's base cell (4-stack of pmos_slvt 1 fin), so each base cell carries 1.25 uA and each
*        comparator's tail (112 cells) 140 uA.
* dbias: the input diode's gate (an 8-stack of nmos_lvt 16 fins carrying iin = 20 uA) through 20 k: the bias of
*        tdd's delay element and hold mirrors, each the same 8-stack (fins in proportion to their current), so a
*        single mirror pair lies between iin and each of them.
* vcal:  from a resistor divider of vdd (ratio, no rfac) midway between the two crossing levels of the far
*        driver: half transitions cross at V_L = rs - 50 mV, full ones at (V_H + V_L) / 2 = rs + 25 mV
*        (rs = 0.32 vdd + 5 mV; swings x rfac), so vcal = rs - 12.5 mV = 0.3094 vdd; 0.2165 V at tt (schematic,
*        python3 -m toril.spicerun bench/bias_rx.sp --corner tt). Calibrating at rs left 8.09 mV at V_L at
*        ss_hot (doc/notes/039-offset-ss-hot-half-crossing.md).
* Figures: python3 -m toril.spicerun bench/bias_rx.sp --corner tt (all of them) and --corner C
.subckt bias_rx vdd vss iin cbias dbias vcal

* input diode: 8-stack of nmos_lvt 16 fins (20 uA): the reference of every mirror on iin and on dbias. The stack
* buys matching with area at a low gm/ID (about 10 at tt, like one 2-fin device at 10 uA a fin): each device
* 12 mV * sqrt(2/16) = 4.2 mV, about 1.5 mV for the stack, 1.9 % sigma for the diode and a 5x copy (DC Monte
* Carlo, 100 seeds at tt, ss_cold, ff_hot: 1.87-1.97 %); a 2-stack of 4 fins gave 5.5-6.0 %, a 4-stack of
* 8 fins 3.3-3.5 %. The copy is within 95 % of its current from 0.17-0.19 V of drain up.
Nin1    iin    iin    in1    vss  nmos_lvt nfin=16 asej=1.768e-15 adej=3.536e-15 psej=5.44e-07 pdej=1.192e-06
Nin2    in1    iin    in2    vss  nmos_lvt nfin=16 asej=1.768e-15 adej=1.768e-15 psej=5.44e-07 pdej=5.44e-07
Nin3    in2    iin    in3    vss  nmos_lvt nfin=16 asej=1.768e-15 adej=1.768e-15 psej=5.44e-07 pdej=5.44e-07
Nin4    in3    iin    in4    vss  nmos_lvt nfin=16 asej=1.768e-15 adej=1.768e-15 psej=5.44e-07 pdej=5.44e-07
Nin5    in4    iin    in5    vss  nmos_lvt nfin=16 asej=1.768e-15 adej=1.768e-15 psej=5.44e-07 pdej=5.44e-07
Nin6    in5    iin    in6    vss  nmos_lvt nfin=16 asej=1.768e-15 adej=1.768e-15 psej=5.44e-07 pdej=5.44e-07
Nin7    in6    iin    in7    vss  nmos_lvt nfin=16 asej=1.768e-15 adej=1.768e-15 psej=5.44e-07 pdej=5.44e-07
Nin8    in7    iin    vss    vss  nmos_lvt nfin=16 asej=3.536e-15 adej=1.768e-15 psej=1.192e-06 pdej=5.44e-07

* --- cbias: 10 uA sink (the input diode's 8-stack, 8 fins) into eight 4-stacks of pmos_slvt 1 fin (the
*     comparator's base cell, m=8); one base cell replica carries 1.250-1.302 uA over the five corners
*     (1.235-1.318 with the 2-stack sink before; python3 -m toril.spicerun bench/bias_rx.sp --corner C)
Nkc1    cbias  iin    kc1    vss  nmos_lvt nfin=8 asej=8.84e-16 adej=1.768e-15 psej=2.72e-07 pdej=5.96e-07
Nkc2    kc1    iin    kc2    vss  nmos_lvt nfin=8 asej=8.84e-16 adej=8.84e-16 psej=2.72e-07 pdej=2.72e-07
Nkc3    kc2    iin    kc3    vss  nmos_lvt nfin=8 asej=8.84e-16 adej=8.84e-16 psej=2.72e-07 pdej=2.72e-07
Nkc4    kc3    iin    kc4    vss  nmos_lvt nfin=8 asej=8.84e-16 adej=8.84e-16 psej=2.72e-07 pdej=2.72e-07
Nkc5    kc4    iin    kc5    vss  nmos_lvt nfin=8 asej=8.84e-16 adej=8.84e-16 psej=2.72e-07 pdej=2.72e-07
Nkc6    kc5    iin    kc6    vss  nmos_lvt nfin=8 asej=8.84e-16 adej=8.84e-16 psej=2.72e-07 pdej=2.72e-07
Nkc7    kc6    iin    kc7    vss  nmos_lvt nfin=8 asej=8.84e-16 adej=8.84e-16 psej=2.72e-07 pdej=2.72e-07
Nkc8    kc7    iin    vss    vss  nmos_lvt nfin=8 asej=1.768e-15 adej=8.84e-16 psej=5.96e-07 pdej=2.72e-07
Nca vdd cbias ca vdd pmos_slvt nfin=1 m=8 asej=1.105e-16 adej=2.21e-16 psej=3.4e-08 pdej=7.45e-08
Ncb ca cbias cb vdd pmos_slvt nfin=1 m=8 asej=1.105e-16 adej=1.105e-16 psej=3.4e-08 pdej=3.4e-08
Ncc cb cbias cc vdd pmos_slvt nfin=1 m=8 asej=1.105e-16 adej=1.105e-16 psej=3.4e-08 pdej=3.4e-08
Ncd cc cbias cbias vdd pmos_slvt nfin=1 m=8 asej=2.21e-16 adej=1.105e-16 psej=7.45e-08 pdej=3.4e-08
* hold-up for the line shared by three tails and DACs (kick from the tails' drains): 100 fF
Ccb cbias vdd {100f*cfac}

* --- dbias: the input diode's gate through 20 k (no DC current). With tdd's 200 fF and its mirrors' gates on
*     dbias it is a low-pass of about 5 ns, so the kicks of D's switches on its mirror's gate stay off the cbias
*     mirror Nkc. Before this, dbias came through three mirror pairs (the input diode to a 2-stack sink, a pmos
*     4-stack pair, a 2-fin diode into tdd's 20-fin mirror): about 20 % sigma on D's current and 2.2-3.5 ps
*     sigma on rck's width (doc/notes/220). The copy of D (an 8-stack of 128 fins, drain at vdd/2) carries
*     158.9-160.0 uA over the five corners (python3 -m toril.spicerun bench/bias_rx.sp --corner C, dbias_ua).
Rdb iin dbias {20k*rfac}

* --- vcal: divider 21.5k / (48k + 21.5k) = 0.3094 vdd, 10 uA; 100 fF hold-up for the cal switches -----------
R1 vdd vcal {48k*rfac}
R2 vcal vss {21.5k*rfac}
Ccal vcal vss {100f*cfac}

* --- wire load on every net the cell drives -----------------------------------------------------------------
Cw_iin iin 0 {0.15f*wscale*cfac}
Cw_cbias cbias 0 {0.15f*wscale*cfac}
Cw_dbias dbias 0 {0.15f*wscale*cfac}
Cw_vcal vcal 0 {0.15f*wscale*cfac}
Cw_in1 in1 0 {0.15f*wscale*cfac}
Cw_in2 in2 0 {0.15f*wscale*cfac}
Cw_in3 in3 0 {0.15f*wscale*cfac}
Cw_in4 in4 0 {0.15f*wscale*cfac}
Cw_in5 in5 0 {0.15f*wscale*cfac}
Cw_in6 in6 0 {0.15f*wscale*cfac}
Cw_in7 in7 0 {0.15f*wscale*cfac}
Cw_kc1 kc1 0 {0.15f*wscale*cfac}
Cw_kc2 kc2 0 {0.15f*wscale*cfac}
Cw_kc3 kc3 0 {0.15f*wscale*cfac}
Cw_kc4 kc4 0 {0.15f*wscale*cfac}
Cw_kc5 kc5 0 {0.15f*wscale*cfac}
Cw_kc6 kc6 0 {0.15f*wscale*cfac}
Cw_kc7 kc7 0 {0.15f*wscale*cfac}
Cw_ca ca 0 {0.15f*wscale*cfac}
Cw_cb cb 0 {0.15f*wscale*cfac}
Cw_cc cc 0 {0.15f*wscale*cfac}
.ends bias_rx
