* ======================================================================================================
* bias_rx.sp: receiver bias from the bench current
* ======================================================================================================
.subckt bias_rx vdd vss iin cbias dbias vcal

* --- input diode --------------------------------------------------------------------------------------
* 8-stack of 16 fins at 20 uA, the reference of every mirror on iin and dbias. The stack buys matching with
* area at gm/ID ~10 (4.2 mV a device, ~1.5 mV for the stack), 1.9 % sigma on a 5x copy (note 220).
Nin1    iin    iin    in1    vss  nmos_lvt nfin=16 asej=1.768e-15 adej=3.536e-15 psej=5.44e-07 pdej=1.192e-06
Nin2    in1    iin    in2    vss  nmos_lvt nfin=16 asej=1.768e-15 adej=1.768e-15 psej=5.44e-07 pdej=5.44e-07
Nin3    in2    iin    in3    vss  nmos_lvt nfin=16 asej=1.768e-15 adej=1.768e-15 psej=5.44e-07 pdej=5.44e-07
Nin4    in3    iin    in4    vss  nmos_lvt nfin=16 asej=1.768e-15 adej=1.768e-15 psej=5.44e-07 pdej=5.44e-07
Nin5    in4    iin    in5    vss  nmos_lvt nfin=16 asej=1.768e-15 adej=1.768e-15 psej=5.44e-07 pdej=5.44e-07
Nin6    in5    iin    in6    vss  nmos_lvt nfin=16 asej=1.768e-15 adej=1.768e-15 psej=5.44e-07 pdej=5.44e-07
Nin7    in6    iin    in7    vss  nmos_lvt nfin=16 asej=1.768e-15 adej=1.768e-15 psej=5.44e-07 pdej=5.44e-07
Nin8    in7    iin    vss    vss  nmos_lvt nfin=16 asej=3.536e-15 adej=1.768e-15 psej=1.192e-06 pdej=5.44e-07

* --- cbias --------------------------------------------------------------------------------------------
* sink, the input diode's 8-stack at 8 fins (10 uA)
Nkc1    cbias  iin    kc1    vss  nmos_lvt nfin=8 asej=8.84e-16 adej=1.768e-15 psej=2.72e-07 pdej=5.96e-07
Nkc2    kc1    iin    kc2    vss  nmos_lvt nfin=8 asej=8.84e-16 adej=8.84e-16 psej=2.72e-07 pdej=2.72e-07
Nkc3    kc2    iin    kc3    vss  nmos_lvt nfin=8 asej=8.84e-16 adej=8.84e-16 psej=2.72e-07 pdej=2.72e-07
Nkc4    kc3    iin    kc4    vss  nmos_lvt nfin=8 asej=8.84e-16 adej=8.84e-16 psej=2.72e-07 pdej=2.72e-07
Nkc5    kc4    iin    kc5    vss  nmos_lvt nfin=8 asej=8.84e-16 adej=8.84e-16 psej=2.72e-07 pdej=2.72e-07
Nkc6    kc5    iin    kc6    vss  nmos_lvt nfin=8 asej=8.84e-16 adej=8.84e-16 psej=2.72e-07 pdej=2.72e-07
Nkc7    kc6    iin    kc7    vss  nmos_lvt nfin=8 asej=8.84e-16 adej=8.84e-16 psej=2.72e-07 pdej=2.72e-07
Nkc8    kc7    iin    vss    vss  nmos_lvt nfin=8 asej=1.768e-15 adej=8.84e-16 psej=5.96e-07 pdej=2.72e-07
* replica of the comparator's trim base cell, m=8 (1.25 uA a cell)
Nca vdd cbias ca vdd pmos_slvt nfin=1 m=8 asej=1.105e-16 adej=2.21e-16 psej=3.4e-08 pdej=7.45e-08
Ncb ca cbias cb vdd pmos_slvt nfin=1 m=8 asej=1.105e-16 adej=1.105e-16 psej=3.4e-08 pdej=3.4e-08
Ncc cb cbias cc vdd pmos_slvt nfin=1 m=8 asej=1.105e-16 adej=1.105e-16 psej=3.4e-08 pdej=3.4e-08
Ncd cc cbias cbias vdd pmos_slvt nfin=1 m=8 asej=2.21e-16 adej=1.105e-16 psej=7.45e-08 pdej=3.4e-08
* hold-up against the kicks of three tails and DACs
Ccb cbias vdd {100f*cfac}

* --- dbias --------------------------------------------------------------------------------------------
* The input diode's gate through 20 k, no DC current. tdd's mirrors on dbias are the same 8-stack with fins in
* proportion to their current, so one mirror pair lies between iin and each of them (note 220). With tdd's
* 200 fF the 20 k is a low-pass of about 5 ns that keeps the kicks of D's switch off the cbias sink.
Rdb iin dbias {20k*rfac}

* --- vcal ---------------------------------------------------------------------------------------------
* 0.3094 vdd, 10 uA, midway between the far driver's half and full crossing levels (rs - 12.5 mV). A ratio of
* vdd, not scaled by rfac. Calibrating at rs left 8.09 mV at V_L at ss_hot (note 039).
R1 vdd vcal {48k*rfac}
R2 vcal vss {21.5k*rfac}
* hold-up for the cal switches
Ccal vcal vss {100f*cfac}

* --- wire loads ---------------------------------------------------------------------------------------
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
