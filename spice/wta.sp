* wta: TORIL receive winner-take-all latch (static), after the three CT comparators.
* ports: vdd vss cab cbc cca hold wa wb wc
*   cab = A above B, cbc = B above C, cca = C above A (CMOS levels from cmp; the comparator of the two low wires
*   sits at ~0 V input and may be at either level or chatter).
*   Set conditions (mutually exclusive by logic): sA = cab.!cca, sB = cbc.!cab, sC = cca.!cbc (sX = cX.!pX).
*   wX = 1 while sX; the codes 000 and 111 (no set) hold the last winner; hold = 1 freezes the state.
* Structure: the outputs wa wb wc are the state nodes themselves, each held by a weak keeper. Per comparator c:
*   c_h = NOR2(c, hold) (= not c, forced 0 by hold), c_d = not c_h (= c, forced 1 by hold) and c_s = not c, a
*   set-only inverter with a 1-fin pull-down. Per condition sX:
*     set   X:    a pmos 2-stack from vdd to wX, gates pX_d (next to the output) and cX_s;
*     reset Y, Z: an nmos 2-stack from wY and one from wZ to vss, gates cX and pX_h (same condition).
*   The set stack sees a rising cX one slow gate late (cX_s) and a falling pX two gates late (pX_h, pX_d): the
*   1-fin pull-down of cX_s and the 9-fin NOR / 5-fin c_d path are sized so both arrive about together, and
*   pX_d sits next to the output so that the pX-late set finds its mid node at vdd (doc/notes/165). The reset
*   stacks see each comparator at least one gate earlier than the set stack does (cX against cX_s, pX_h
*   against pX_d), so whichever comparator decides, and whichever way it switches, the old winner is pulled
*   low before the new winner is pulled high: break before make, never two winners; a short gap with no winner is the only
*   intermediate state. Where the old winner's own set stack is still on while it is reset (its condition
*   ended on the pX edge), the nmos reset stack (slvt 4 fins) is stronger than the pmos set stack (slvt 4
*   fins), so that output falls below vdd/2.
*   Order within the reset stacks (doc/notes/160): in each output's reset stack for the previous wire's
*   condition the comparator sits next to the output (rCA: cca), in the one for the next wire's condition the
*   copy (rBA: cab_h). For a new winner X both are then 0 (cPrev = pX = 0, pNext_h = not cX = 0), so no stack's
*   mid node hangs on the rising winner whatever the comparator of the two low wires holds.
*   hold = 1 turns every set stack off (pX_d = 1, whatever cX_s holds) and every reset stack off (pX_h = 0):
*   the keepers hold the outputs and no pulse goes downstream during calibration or reset.
* Sizes from doc/tables/delay_tt.md (slvt 2 fins FO2 ~3.9 ps) and gmid_tt.md (~24 uA a fin at 0.7 V): each
*   output carries ~0.8 fF (tdd's 4-fin input buffer, 12 fins of stack drains, keeper, wire), moved by a 2-stack
*   of 4 fins slvt in ~6 ps; the keepers are 2-stacks of 1-fin rvt (~10 uA) so every stack overwrites them.
*   Each comparator output sees 23 slvt gate fins (NOR 9 p + 3 n, c_s 2 p + 1 n, two reset stacks 4 + 4).
* Figures (schematic, transistors) at ss_hot (python3 -m toril.spicerun bench/tdd_pulse.sp --corner ss_hot,
*   comparator edges of 10 ps, the two deciding ones 5 ps apart): set 19.0-20.9 ps from the later deciding
*   comparator (budget 10 ps: open, see doc/notes/040-wta-set-time.md), none between winners 5.2 ps mean, two
*   winners 0 ps, rdat errors 0.
*   rck's delay from the later deciding comparator over the fourteen transitions of the blocks bench's rx_back
*   deck (rx.rck_delay_min / max of python3 bench/blocks.py --corner C --parts rx, at ss_hot and ff_cold of
*   the blocks run inside python3 bench/model.py --corner C; before doc/notes/165 in brackets): ss_hot 55.92-58.86 (56.23-61.79), tt 41.42-43.51 (40.81-44.20), ss_cold 50.49-53.25,
*   ff_hot 36.40-38.11 (35.98-38.69), ff_cold 33.15-34.66 (33.08-35.33) ps.
.subckt wta vdd vss cab cbc cca hold wa wb wc
* --- comparator copies: c_h = NOR2(c, hold) drives two reset gates (4 fins each) and the c_d inverter: pmos
*     2-stack slvt 9 fins (hold next to vdd; its rise starts the falling comparator's set path), nmos slvt 3
*     fins; c_d = not c_h, slvt 5 fins (one 4-fin set gate: the falling comparator's second gate, kept fast)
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
* --- set-only copies: c_s = not c, pmos slvt 2 fins (a fast rise ends the old winner's set), nmos slvt 1 fin
*     (a slow fall into one 4-fin set gate: one NOR rise plus one inverter fall at ss_hot, doc/notes/165)
Nscab_p cab_s cab vdd vdd pmos_slvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Nscab_n cab_s cab vss vss nmos_slvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
Cw_cab_s cab_s 0 {0.15f*wscale*cfac}
Nscbc_p cbc_s cbc vdd vdd pmos_slvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Nscbc_n cbc_s cbc vss vss nmos_slvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
Cw_cbc_s cbc_s 0 {0.15f*wscale*cfac}
Nscca_p cca_s cca vdd vdd pmos_slvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Nscca_n cca_s cca vss vss nmos_slvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
Cw_cca_s cca_s 0 {0.15f*wscale*cfac}
* --- sA = cab.!cca: set wa (pmos, cca_d next to the output), reset wb (nmos, cab next to the output) and
*     wc (nmos, cca_h next to the output: A is C's next wire)
NsA1 wa cca_d sa1 vdd pmos_slvt nfin=4 asej=4.42e-16 adej=8.84e-16 psej=1.36e-07 pdej=2.98e-07
NsA2 sa1 cab_s vdd vdd pmos_slvt nfin=4 asej=8.84e-16 adej=4.42e-16 psej=2.98e-07 pdej=1.36e-07
Cw_sa1 sa1 0 {0.15f*wscale*cfac}
NrAB1 wb cab rab vss nmos_slvt nfin=4 asej=4.42e-16 adej=8.84e-16 psej=1.36e-07 pdej=2.98e-07
NrAB2 rab cca_h vss vss nmos_slvt nfin=4 asej=8.84e-16 adej=4.42e-16 psej=2.98e-07 pdej=1.36e-07
Cw_rab rab 0 {0.15f*wscale*cfac}
NrAC1 wc cca_h rac vss nmos_slvt nfin=4 asej=4.42e-16 adej=8.84e-16 psej=1.36e-07 pdej=2.98e-07
NrAC2 rac cab vss vss nmos_slvt nfin=4 asej=8.84e-16 adej=4.42e-16 psej=2.98e-07 pdej=1.36e-07
Cw_rac rac 0 {0.15f*wscale*cfac}
* --- sB = cbc.!cab: set wb (pmos, cab_d next to the output), reset wc (nmos, cbc next to the output) and
*     wa (nmos, cab_h next to the output: B is A's next wire)
NsB1 wb cab_d sb1 vdd pmos_slvt nfin=4 asej=4.42e-16 adej=8.84e-16 psej=1.36e-07 pdej=2.98e-07
NsB2 sb1 cbc_s vdd vdd pmos_slvt nfin=4 asej=8.84e-16 adej=4.42e-16 psej=2.98e-07 pdej=1.36e-07
Cw_sb1 sb1 0 {0.15f*wscale*cfac}
NrBA1 wa cab_h rba vss nmos_slvt nfin=4 asej=4.42e-16 adej=8.84e-16 psej=1.36e-07 pdej=2.98e-07
NrBA2 rba cbc vss vss nmos_slvt nfin=4 asej=8.84e-16 adej=4.42e-16 psej=2.98e-07 pdej=1.36e-07
Cw_rba rba 0 {0.15f*wscale*cfac}
NrBC1 wc cbc rbc vss nmos_slvt nfin=4 asej=4.42e-16 adej=8.84e-16 psej=1.36e-07 pdej=2.98e-07
NrBC2 rbc cab_h vss vss nmos_slvt nfin=4 asej=8.84e-16 adej=4.42e-16 psej=2.98e-07 pdej=1.36e-07
Cw_rbc rbc 0 {0.15f*wscale*cfac}
* --- sC = cca.!cbc: set wc (pmos, cbc_d next to the output), reset wa (nmos, cca next to the output) and
*     wb (nmos, cbc_h next to the output: C is B's next wire)
NsC1 wc cbc_d sc1 vdd pmos_slvt nfin=4 asej=4.42e-16 adej=8.84e-16 psej=1.36e-07 pdej=2.98e-07
NsC2 sc1 cca_s vdd vdd pmos_slvt nfin=4 asej=8.84e-16 adej=4.42e-16 psej=2.98e-07 pdej=1.36e-07
Cw_sc1 sc1 0 {0.15f*wscale*cfac}
NrCA1 wa cca rca vss nmos_slvt nfin=4 asej=4.42e-16 adej=8.84e-16 psej=1.36e-07 pdej=2.98e-07
NrCA2 rca cbc_h vss vss nmos_slvt nfin=4 asej=8.84e-16 adej=4.42e-16 psej=2.98e-07 pdej=1.36e-07
Cw_rca rca 0 {0.15f*wscale*cfac}
NrCB1 wb cbc_h rcb vss nmos_slvt nfin=4 asej=4.42e-16 adej=8.84e-16 psej=1.36e-07 pdej=2.98e-07
NrCB2 rcb cca vss vss nmos_slvt nfin=4 asej=8.84e-16 adej=4.42e-16 psej=2.98e-07 pdej=1.36e-07
Cw_rcb rcb 0 {0.15f*wscale*cfac}
* --- keepers: k = not w (rvt 1 fin); w <- not k through 2-stacks of rvt 1 fin (~10 uA), so each set or
*     reset stack (~60 uA) overwrites them at once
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
Cw_wa wa 0 {0.15f*wscale*cfac}
Cw_wb wb 0 {0.15f*wscale*cfac}
Cw_wc wc 0 {0.15f*wscale*cfac}
.ends wta
