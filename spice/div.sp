* ======================================================================================================
* div.sp: TSPC divide-by-two with reset
* ======================================================================================================
.subckt div vdd vss ck rst q qb

* --- reset inverter -----------------------------------------------------------------------------------
* static, off the clock path, minimal
Nrp rstb rst vdd vdd pmos_rvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
Nrn rstb rst vss vss nmos_rvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
Cw_rstb rstb 0 {0.15f*wscale*cfac}

* --- stage a ------------------------------------------------------------------------------------------
* Yuan-Svensson TSPC with s fed back as D. The clocked and low-time devices are slvt because the dynamic nodes
* hold for one UI only, and 2-4 fins put each node near 2-3 ps with its 0.15 fF of wire. Each low phase does
* one pull-up only (a rises or b recharges).
* a = not s while ck is low, and can only fall while ck is high
* p(s) next to vdd, p(ck) next to a, 4 fins each, charge a in ~3 ps once ck falls. ma stays at vdd while ck
* is high, which helps a rise when ck falls.
Np1 ma s vdd vdd pmos_slvt nfin=4 asej=8.84e-16 adej=4.42e-16 psej=2.98e-07 pdej=1.36e-07
Np2 a ck ma vdd pmos_slvt nfin=4 asej=4.42e-16 adej=8.84e-16 psej=1.36e-07 pdej=2.98e-07
Cw_ma ma 0 {0.15f*wscale*cfac}
* pull-down with reset in series, 1 fin each (a has a whole period to fall)
Nn1 a s na vss nmos_lvt nfin=1 asej=1.105e-16 adej=2.21e-16 psej=3.4e-08 pdej=7.45e-08
Nn2 na rstb vss vss nmos_lvt nfin=1 asej=2.21e-16 adej=1.105e-16 psej=7.45e-08 pdej=3.4e-08
Cw_na na 0 {0.15f*wscale*cfac}
* reset pull-up, static hold only
Np3 a rstb vdd vdd pmos_rvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
Cw_a a 0 {0.15f*wscale*cfac}

* --- stage b ------------------------------------------------------------------------------------------
* precharged while ck is low, b = not a while ck is high
* precharge 3 fins, the other low-time path
* n(a) on top and n(ck) at the bottom, so b never shares charge with nb while a is low, 4 fins to fall in ~3 ps
Np4 b ck vdd vdd pmos_slvt nfin=3 asej=6.63e-16 adej=6.63e-16 psej=2.235e-07 pdej=2.235e-07
Nn3 b a nb vss nmos_slvt nfin=4 asej=4.42e-16 adej=8.84e-16 psej=1.36e-07 pdej=2.98e-07
Nn4 nb ck vss vss nmos_slvt nfin=4 asej=8.84e-16 adej=4.42e-16 psej=2.98e-07 pdej=1.36e-07
Cw_b b 0 {0.15f*wscale*cfac}
Cw_nb nb 0 {0.15f*wscale*cfac}

* --- stage s ------------------------------------------------------------------------------------------
* s = not b while ck is high, held dynamically while ck is low (reset defines it when the clock stops)
* n(ck) on top keeps s off ns while it floats in the low phase, 4 fins to discharge s and the output inverter
Np5 s b vdd vdd pmos_slvt nfin=3 asej=6.63e-16 adej=6.63e-16 psej=2.235e-07 pdej=2.235e-07
Nn5 s ck ns vss nmos_slvt nfin=4 asej=4.42e-16 adej=8.84e-16 psej=1.36e-07 pdej=2.98e-07
Nn6 ns b vss vss nmos_slvt nfin=4 asej=8.84e-16 adej=4.42e-16 psej=2.98e-07 pdej=1.36e-07
Cw_ns ns 0 {0.15f*wscale*cfac}
* reset pull-up, static hold only
Np6 s rstb vdd vdd pmos_rvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
Cw_s s 0 {0.15f*wscale*cfac}

* --- outputs ------------------------------------------------------------------------------------------
* q drives the next divider's ck (15 fins) and des's clock input (4-8 fins). s rises one stage later than it
* falls, so the n side is the stronger (4 fins lvt). The p side is rvt 2 fins because lvt rose 2-3 ps before
* the fall at ff_cold and set the hold side of the timing margin (note 161).
Nop q s vdd vdd pmos_rvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Non q s vss vss nmos_lvt nfin=4 asej=8.84e-16 adej=8.84e-16 psej=2.98e-07 pdej=2.98e-07
Cw_q q 0 {0.15f*wscale*cfac}
* qb for a local load only
Nobp qb q vdd vdd pmos_lvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
Nobn qb q vss vss nmos_lvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
Cw_qb qb 0 {0.15f*wscale*cfac}
.ends div
