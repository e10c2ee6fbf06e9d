* div: TSPC divide-by-2 with reset, toggles on the rising edge of ck (the recovered-clock dividers of the RX)
* ports: vdd vss ck rst q qb
*   rst = 1: a = 1, s = 1 held static (clock running or stopped), so q = 0, qb = 1.
*   rst = 0: q toggles on every rising edge of ck.
* Stages (Yuan-Svensson TSPC, the state s fed back as D):
*   a : p-stage, a = not s while ck is low; during ck high a can only fall.
*   b : precharged while ck is low; during ck high b = not a (can only fall).
*   s : during ck high s = not b; during ck low s holds (dynamic; reset defines it when the clock stops).
* Each low phase does one pull-up only (a rises, or b recharges), so the low-time need is one PMOS charging a
* small node; each high phase does one or two stages. The mid node of the a pull-up stays at vdd while ck is high
* (p(s) is next to vdd), so it helps a rise when ck falls.
* Sizes from doc/tables/delay_tt.md and gmid_tt.md: a lvt fin gives ~24 uA at 0.7 V and ~44 aF of gate; every node
* carries 0.15 fF of wire, so 2-4 fin devices set the node time constants near 2-3 ps. The clocked and
* low-time paths are slvt (fastest flavour; the dynamic nodes hold for one UI only, leakage is no concern at tt).
* Loads: ck pin 15 fins (slvt: 4 + 3 p, 4 + 4 n); rst pin 2 fins.
* Figures (schematic, junction areas; python3 -m toril.spicerun bench/div_char.sp --corner C, q loaded by the
* next div's ck and des's clock input): clock-to-q 16.8 / 18.5 ps (q rising / falling) at tt, 22.1 / 24.7 ps at
* ss_hot, 13.9 / 14.9 ps at ff_cold; the least low time with a 20 ps high pulse 13.8 ps at ss_hot and 9.3 ps at
* ss_cold, the narrowest high pulse 17.0 and 14.7 ps; the lane's clock (low 15-22 ps, UI 56 or 78 ps) toggles it
* at every corner; 16-18 uW at 12.8 GHz. Reset recovery: a release 7.5 ps before a ck rise lost that edge, 30 ps
* before did not (doc/notes/055, first-cut cell).
* These figures are of the lvt q pull-up (before doc/notes/161). With the rvt pull-up, in the blocks bench's
* rx_back deck (python3 bench/model.py --corner C, schematic): rckd rise to q rise / fall 14.7-16.1 / 14.5-15.1 ps
* at ff_cold, 24.5-26.2 / 23.9-24.5 ps at ss_hot; first divider's low-time need (rx.div_low_need) 7.25 ps at
* tt, 10.23 at ss_hot, 4.92 at ff_cold, 6.07 at ff_hot.
.subckt div vdd vss ck rst q qb
* reset inverter (static, slow path): minimal size
Nrp rstb rst vdd vdd pmos_rvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
Nrn rstb rst vss vss nmos_rvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
Cw_rstb rstb 0 {0.15f*wscale*cfac}
* stage a: the low-time path. p(s) 4 fins next to vdd, p(ck) 4 fins next to a: two series slvt devices charge
* a (0.15 fF wire + 4 fins of b's pull-down + drains) in ~3 ps once ck falls.
Np1 ma s vdd vdd pmos_slvt nfin=4 asej=8.84e-16 adej=4.42e-16 psej=2.98e-07 pdej=1.36e-07
Np2 a ck ma vdd pmos_slvt nfin=4 asej=4.42e-16 adej=8.84e-16 psej=1.36e-07 pdej=2.98e-07
Cw_ma ma 0 {0.15f*wscale*cfac}
* a falls during ck high (after s rises); it has a whole period, so 2 series 1-fin devices (reset in series)
Nn1 a s na vss nmos_lvt nfin=1 asej=1.105e-16 adej=2.21e-16 psej=3.4e-08 pdej=7.45e-08
Nn2 na rstb vss vss nmos_lvt nfin=1 asej=2.21e-16 adej=1.105e-16 psej=7.45e-08 pdej=3.4e-08
Cw_na na 0 {0.15f*wscale*cfac}
* reset pull-up of a (1 fin: static hold only)
Np3 a rstb vdd vdd pmos_rvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
Cw_a a 0 {0.15f*wscale*cfac}
* stage b: precharge 3 fins (the other low-time path, a single device); pull-down n(a) on top, n(ck) at the
* bottom so that b never shares charge with the stack node when a is low; 4 fins each so b falls in ~3 ps
Np4 b ck vdd vdd pmos_slvt nfin=3 asej=6.63e-16 adej=6.63e-16 psej=2.235e-07 pdej=2.235e-07
Nn3 b a nb vss nmos_slvt nfin=4 asej=4.42e-16 adej=8.84e-16 psej=1.36e-07 pdej=2.98e-07
Nn4 nb ck vss vss nmos_slvt nfin=4 asej=8.84e-16 adej=4.42e-16 psej=2.98e-07 pdej=1.36e-07
Cw_b b 0 {0.15f*wscale*cfac}
Cw_nb nb 0 {0.15f*wscale*cfac}
* stage s: p(b) 3 fins pulls s up after b falls; n(ck) on top keeps s isolated from the stack node during ck low
* (no charge-sharing droop while s floats), n(b) below; 4 fins each to discharge s plus the output inverter
Np5 s b vdd vdd pmos_slvt nfin=3 asej=6.63e-16 adej=6.63e-16 psej=2.235e-07 pdej=2.235e-07
Nn5 s ck ns vss nmos_slvt nfin=4 asej=4.42e-16 adej=8.84e-16 psej=1.36e-07 pdej=2.98e-07
Nn6 ns b vss vss nmos_slvt nfin=4 asej=8.84e-16 adej=4.42e-16 psej=2.98e-07 pdej=1.36e-07
Cw_ns ns 0 {0.15f*wscale*cfac}
* reset pull-up of s (1 fin: static hold only)
Np6 s rstb vdd vdd pmos_rvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
Cw_s s 0 {0.15f*wscale*cfac}
* output q = not s drives the next divider's ck (15 fins) and des's clock buffer (3 fins). s rises one stage
* (b's fall) later than it falls, so the n side (q falling) is the stronger: 4 n fins lvt, and the p side
* 2 fins rvt (lvt 2 fins rose 2-3 ps before the fall with the junctions and set the hold side of the timing
* margin at ff_cold; rvt balances ff_cold and rises 1.7 ps after the fall at ss_hot: doc/notes/161).
Nop q s vdd vdd pmos_rvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Non q s vss vss nmos_lvt nfin=4 asej=8.84e-16 adej=8.84e-16 psej=2.98e-07 pdej=2.98e-07
Cw_q q 0 {0.15f*wscale*cfac}
* qb = not q, for a local load only
Nobp qb q vdd vdd pmos_lvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
Nobn qb q vss vss nmos_lvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
Cw_qb qb 0 {0.15f*wscale*cfac}
.ends div
