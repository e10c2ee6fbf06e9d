* ======================================================================================================
* wta.sp: static winner-take-all latch with hold
* ======================================================================================================
* The outputs wa, wb, wc are the state nodes, each held by a weak keeper. Condition sX = cX.!pX sets wX through
* a pmos 2-stack and resets the other two through nmos 2-stacks. The reset stacks see each comparator at least
* one gate before the set stack does, so the old winner falls before the new one rises (break before make),
* and a short gap with no winner is the only intermediate state.
.subckt wta vdd vss cab cbc cca hold wa wb wc

* --- comparator copies --------------------------------------------------------------------------------
* c_h = NOR2(c, hold) drives two reset gates and c_d = not c_h one set gate. hold = 1 turns every stack off, so
* the keepers hold the outputs during calibration and reset.
* NOR pmos 9 fins with hold next to vdd, its rise starts the falling comparator's set path. nmos 3 fins on c,
* 1 fin on hold. c_d slvt 5 fins, the falling comparator's second gate, kept fast (note 165).
Nhcab_p1 cab_hp hold vdd vdd pmos_slvt nfin=9 asej=1.989e-15 adej=9.945e-16 psej=6.705e-07 pdej=3.06e-07
Nhcab_p2 cab_h cab cab_hp vdd pmos_slvt nfin=9 asej=9.945e-16 adej=1.989e-15 psej=3.06e-07 pdej=6.705e-07
Nhcab_n1 cab_h cab vss vss nmos_slvt nfin=3 asej=6.63e-16 adej=6.63e-16 psej=2.235e-07 pdej=2.235e-07
Nhcab_n2 cab_h hold vss vss nmos_slvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
Ndcab_p cab_d cab_h vdd vdd pmos_slvt nfin=5 asej=1.105e-15 adej=1.105e-15 psej=3.725e-07 pdej=3.725e-07
Ndcab_n cab_d cab_h vss vss nmos_slvt nfin=5 asej=1.105e-15 adej=1.105e-15 psej=3.725e-07 pdej=3.725e-07
Cw_cab_hp cab_hp 0 {0.15f*wscale*cfac}
Cw_cab_h cab_h 0 {0.15f*wscale*cfac}
Cw_cab_d cab_d 0 {0.15f*wscale*cfac}
Nhcbc_p1 cbc_hp hold vdd vdd pmos_slvt nfin=9 asej=1.989e-15 adej=9.945e-16 psej=6.705e-07 pdej=3.06e-07
Nhcbc_p2 cbc_h cbc cbc_hp vdd pmos_slvt nfin=9 asej=9.945e-16 adej=1.989e-15 psej=3.06e-07 pdej=6.705e-07
Nhcbc_n1 cbc_h cbc vss vss nmos_slvt nfin=3 asej=6.63e-16 adej=6.63e-16 psej=2.235e-07 pdej=2.235e-07
Nhcbc_n2 cbc_h hold vss vss nmos_slvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
Ndcbc_p cbc_d cbc_h vdd vdd pmos_slvt nfin=5 asej=1.105e-15 adej=1.105e-15 psej=3.725e-07 pdej=3.725e-07
Ndcbc_n cbc_d cbc_h vss vss nmos_slvt nfin=5 asej=1.105e-15 adej=1.105e-15 psej=3.725e-07 pdej=3.725e-07
Cw_cbc_hp cbc_hp 0 {0.15f*wscale*cfac}
Cw_cbc_h cbc_h 0 {0.15f*wscale*cfac}
Cw_cbc_d cbc_d 0 {0.15f*wscale*cfac}
Nhcca_p1 cca_hp hold vdd vdd pmos_slvt nfin=9 asej=1.989e-15 adej=9.945e-16 psej=6.705e-07 pdej=3.06e-07
Nhcca_p2 cca_h cca cca_hp vdd pmos_slvt nfin=9 asej=9.945e-16 adej=1.989e-15 psej=3.06e-07 pdej=6.705e-07
Nhcca_n1 cca_h cca vss vss nmos_slvt nfin=3 asej=6.63e-16 adej=6.63e-16 psej=2.235e-07 pdej=2.235e-07
Nhcca_n2 cca_h hold vss vss nmos_slvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
Ndcca_p cca_d cca_h vdd vdd pmos_slvt nfin=5 asej=1.105e-15 adej=1.105e-15 psej=3.725e-07 pdej=3.725e-07
Ndcca_n cca_d cca_h vss vss nmos_slvt nfin=5 asej=1.105e-15 adej=1.105e-15 psej=3.725e-07 pdej=3.725e-07
Cw_cca_hp cca_hp 0 {0.15f*wscale*cfac}
Cw_cca_h cca_h 0 {0.15f*wscale*cfac}
Cw_cca_d cca_d 0 {0.15f*wscale*cfac}

* --- set-only copies ----------------------------------------------------------------------------------
* c_s = not c into one 4-fin set gate. p 2 fins, a fast rise ends the old winner's set. n 1 fin, a slow fall
* that stands for the NOR's rise plus an inverter's fall at ss_hot (note 165).
Nscab_p cab_s cab vdd vdd pmos_slvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Nscab_n cab_s cab vss vss nmos_slvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
Cw_cab_s cab_s 0 {0.15f*wscale*cfac}
Nscbc_p cbc_s cbc vdd vdd pmos_slvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Nscbc_n cbc_s cbc vss vss nmos_slvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
Cw_cbc_s cbc_s 0 {0.15f*wscale*cfac}
Nscca_p cca_s cca vdd vdd pmos_slvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Nscca_n cca_s cca vss vss nmos_slvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
Cw_cca_s cca_s 0 {0.15f*wscale*cfac}

* --- sA = cab.!cca ------------------------------------------------------------------------------------
* Each stack is 4 fins slvt and moves an output (~0.8 fF) in ~6 ps. Where the old winner's set stack is still on
* while it is reset, the nmos reset beats the pmos set.
* set wa with cca_d next to the output, so a set late on pX finds its mid node at vdd (note 165)
NsA1 wa cca_d sa1 vdd pmos_slvt nfin=4 asej=4.42e-16 adej=8.84e-16 psej=1.36e-07 pdej=2.98e-07
NsA2 sa1 cab_s vdd vdd pmos_slvt nfin=4 asej=8.84e-16 adej=4.42e-16 psej=2.98e-07 pdej=1.36e-07
Cw_sa1 sa1 0 {0.15f*wscale*cfac}
* reset wb, cab next to the output (the previous wire's condition)
NrAB1 wb cab rab vss nmos_slvt nfin=4 asej=4.42e-16 adej=8.84e-16 psej=1.36e-07 pdej=2.98e-07
NrAB2 rab cca_h vss vss nmos_slvt nfin=4 asej=8.84e-16 adej=4.42e-16 psej=2.98e-07 pdej=1.36e-07
Cw_rab rab 0 {0.15f*wscale*cfac}
* reset wc, cca_h next to the output (the next wire's condition). For a new winner both gates next to its
* output are then 0, so no reset stack's mid node hangs on the rising winner (note 160).
NrAC1 wc cca_h rac vss nmos_slvt nfin=4 asej=4.42e-16 adej=8.84e-16 psej=1.36e-07 pdej=2.98e-07
NrAC2 rac cab vss vss nmos_slvt nfin=4 asej=8.84e-16 adej=4.42e-16 psej=2.98e-07 pdej=1.36e-07
Cw_rac rac 0 {0.15f*wscale*cfac}

* --- sB = cbc.!cab ------------------------------------------------------------------------------------
* set wb, cab_d next to the output
NsB1 wb cab_d sb1 vdd pmos_slvt nfin=4 asej=4.42e-16 adej=8.84e-16 psej=1.36e-07 pdej=2.98e-07
NsB2 sb1 cbc_s vdd vdd pmos_slvt nfin=4 asej=8.84e-16 adej=4.42e-16 psej=2.98e-07 pdej=1.36e-07
Cw_sb1 sb1 0 {0.15f*wscale*cfac}
* reset wa, cab_h next to the output (the next wire's condition)
NrBA1 wa cab_h rba vss nmos_slvt nfin=4 asej=4.42e-16 adej=8.84e-16 psej=1.36e-07 pdej=2.98e-07
NrBA2 rba cbc vss vss nmos_slvt nfin=4 asej=8.84e-16 adej=4.42e-16 psej=2.98e-07 pdej=1.36e-07
Cw_rba rba 0 {0.15f*wscale*cfac}
* reset wc, cbc next to the output (the previous wire's condition)
NrBC1 wc cbc rbc vss nmos_slvt nfin=4 asej=4.42e-16 adej=8.84e-16 psej=1.36e-07 pdej=2.98e-07
NrBC2 rbc cab_h vss vss nmos_slvt nfin=4 asej=8.84e-16 adej=4.42e-16 psej=2.98e-07 pdej=1.36e-07
Cw_rbc rbc 0 {0.15f*wscale*cfac}

* --- sC = cca.!cbc ------------------------------------------------------------------------------------
* set wc, cbc_d next to the output
NsC1 wc cbc_d sc1 vdd pmos_slvt nfin=4 asej=4.42e-16 adej=8.84e-16 psej=1.36e-07 pdej=2.98e-07
NsC2 sc1 cca_s vdd vdd pmos_slvt nfin=4 asej=8.84e-16 adej=4.42e-16 psej=2.98e-07 pdej=1.36e-07
Cw_sc1 sc1 0 {0.15f*wscale*cfac}
* reset wa, cca next to the output (the previous wire's condition)
NrCA1 wa cca rca vss nmos_slvt nfin=4 asej=4.42e-16 adej=8.84e-16 psej=1.36e-07 pdej=2.98e-07
NrCA2 rca cbc_h vss vss nmos_slvt nfin=4 asej=8.84e-16 adej=4.42e-16 psej=2.98e-07 pdej=1.36e-07
Cw_rca rca 0 {0.15f*wscale*cfac}
* reset wb, cbc_h next to the output (the next wire's condition)
NrCB1 wb cbc_h rcb vss nmos_slvt nfin=4 asej=4.42e-16 adej=8.84e-16 psej=1.36e-07 pdej=2.98e-07
NrCB2 rcb cca vss vss nmos_slvt nfin=4 asej=8.84e-16 adej=4.42e-16 psej=2.98e-07 pdej=1.36e-07
Cw_rcb rcb 0 {0.15f*wscale*cfac}

* --- keepers ------------------------------------------------------------------------------------------
* k = not w, rvt 1 fin, and w = not k through 2-stacks of rvt 1 fin (~10 uA), so every stack (~60 uA)
* overwrites them at once
Nka1p ka wa vdd vdd pmos_rvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
Nka1n ka wa vss vss nmos_rvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
Nka2p wa ka kpa vdd pmos_rvt nfin=1 asej=1.105e-16 adej=2.21e-16 psej=3.4e-08 pdej=7.45e-08
Nka3p kpa ka vdd vdd pmos_rvt nfin=1 asej=2.21e-16 adej=1.105e-16 psej=7.45e-08 pdej=3.4e-08
Nka2n wa ka kna vss nmos_rvt nfin=1 asej=1.105e-16 adej=2.21e-16 psej=3.4e-08 pdej=7.45e-08
Nka3n kna ka vss vss nmos_rvt nfin=1 asej=2.21e-16 adej=1.105e-16 psej=7.45e-08 pdej=3.4e-08
Cw_ka ka 0 {0.15f*wscale*cfac}
Cw_kpa kpa 0 {0.15f*wscale*cfac}
Cw_kna kna 0 {0.15f*wscale*cfac}
Nkb1p kb wb vdd vdd pmos_rvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
Nkb1n kb wb vss vss nmos_rvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
Nkb2p wb kb kpb vdd pmos_rvt nfin=1 asej=1.105e-16 adej=2.21e-16 psej=3.4e-08 pdej=7.45e-08
Nkb3p kpb kb vdd vdd pmos_rvt nfin=1 asej=2.21e-16 adej=1.105e-16 psej=7.45e-08 pdej=3.4e-08
Nkb2n wb kb knb vss nmos_rvt nfin=1 asej=1.105e-16 adej=2.21e-16 psej=3.4e-08 pdej=7.45e-08
Nkb3n knb kb vss vss nmos_rvt nfin=1 asej=2.21e-16 adej=1.105e-16 psej=7.45e-08 pdej=3.4e-08
Cw_kb kb 0 {0.15f*wscale*cfac}
Cw_kpb kpb 0 {0.15f*wscale*cfac}
Cw_knb knb 0 {0.15f*wscale*cfac}
Nkc1p kc wc vdd vdd pmos_rvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
Nkc1n kc wc vss vss nmos_rvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
Nkc2p wc kc kpc vdd pmos_rvt nfin=1 asej=1.105e-16 adej=2.21e-16 psej=3.4e-08 pdej=7.45e-08
Nkc3p kpc kc vdd vdd pmos_rvt nfin=1 asej=2.21e-16 adej=1.105e-16 psej=7.45e-08 pdej=3.4e-08
Nkc2n wc kc knc vss nmos_rvt nfin=1 asej=1.105e-16 adej=2.21e-16 psej=3.4e-08 pdej=7.45e-08
Nkc3n knc kc vss vss nmos_rvt nfin=1 asej=2.21e-16 adej=1.105e-16 psej=7.45e-08 pdej=3.4e-08
Cw_kc kc 0 {0.15f*wscale*cfac}
Cw_kpc kpc 0 {0.15f*wscale*cfac}
Cw_knc knc 0 {0.15f*wscale*cfac}
* outputs, ~0.8 fF each with tdd's 4-fin input buffer, 12 fins of stack drains and the keeper
Cw_wa wa 0 {0.15f*wscale*cfac}
Cw_wb wb 0 {0.15f*wscale*cfac}
Cw_wc wc 0 {0.15f*wscale*cfac}
.ends wta
