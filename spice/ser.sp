* ======================================================================================================
* ser.sp: 8:4 and 4:2 latch-mux stages of the transmitter
* ======================================================================================================
* ser has no 6.4 GHz clock, so de and do change together on the ck3g2 grid. The lane bench places ck3g2i
* 125 ps and ck1g6i 185 ps after ck6g4i and the data 100 ps after ck1g6i. The sources are fixed over corners
* and these latches are not, so a change of their delay moves the window in which the transmitter works.
.subckt ser vdd vss d0 d1 d2 d3 d4 d5 d6 d7 ck1g6 ck1g6b ck3g2 ck3g2b de do

* --- 8:4 input latches --------------------------------------------------------------------------------
* 1.6 GHz, every device 1 fin, ~150 ps of slack on the slowest path. One word is taken within half a ck1g6
* period, d0 and d1 at the fall, the rest at the rise.
* A inputs (selected while ck1g6 is low), transparent while ck1g6 is high
Xl0 vdd vss d0 ck1g6 ck1g6b a0 ser_lat
Xl1 vdd vss d1 ck1g6 ck1g6b a1 ser_lat
* B inputs (selected while ck1g6 is high), transparent while low
Xl2 vdd vss d2 ck1g6b ck1g6 b2 ser_lat
Xl3 vdd vss d3 ck1g6b ck1g6 b3 ser_lat
Xl4 vdd vss d4 ck1g6b ck1g6 b4 ser_lat
Xl5 vdd vss d5 ck1g6b ck1g6 b5 ser_lat
* d6, d7 taken at the rise with d2..d5, then held through the next low phase as A inputs of the next word
Xl6p vdd vss d6 ck1g6b ck1g6 p6 ser_lat
Xl7p vdd vss d7 ck1g6b ck1g6 p7 ser_lat
Xl6 vdd vss p6 ck1g6 ck1g6b a6 ser_lat
Xl7 vdd vss p7 ck1g6 ck1g6b a7 ser_lat

* --- 8:4 muxes ----------------------------------------------------------------------------------------
* y = s ? a : b with s = ck1g6
Xm0 vdd vss b4 a0 ck1g6 ck1g6b e0 ser_mux
Xm1 vdd vss b2 a6 ck1g6 ck1g6b e1 ser_mux
Xm2 vdd vss b5 a1 ck1g6 ck1g6b o0 ser_mux
Xm3 vdd vss b3 a7 ck1g6 ck1g6b o1 ser_mux

* --- 4:2 latches --------------------------------------------------------------------------------------
* e0 and o0 transparent while ck3g2 is low, e1 and o1 while high. Each holds while its mux input is selected,
* so de and do change one mux delay after each ck3g2 edge.
Xk0 vdd vss e0 ck3g2b ck3g2 e0q ser_lat2
Xk1 vdd vss e1 ck3g2 ck3g2b e1q ser_lat2
Xk2 vdd vss o0 ck3g2b ck3g2 o0q ser_lat2
Xk3 vdd vss o1 ck3g2 ck3g2b o1q ser_lat2

* --- 4:2 muxes ----------------------------------------------------------------------------------------
* de = ck3g2 ? e0q : e1q, do alike
Xmo0 vdd vss e0q e1q ck3g2 ck3g2b de ser_muxo
Xmo1 vdd vss o0q o1q ck3g2 ck3g2b do ser_muxo
.ends ser

* --- latches and muxes --------------------------------------------------------------------------------
* static C2MOS latch, q follows d while en is high
.subckt ser_lat vdd vss d en enb q
* input clocked inverter, 1-fin stacks
Nip1 pi d vdd vdd pmos_lvt nfin=1 asej=2.21e-16 adej=1.105e-16 psej=7.45e-08 pdej=3.4e-08
Nip2 xb enb pi vdd pmos_lvt nfin=1 asej=1.105e-16 adej=2.21e-16 psej=3.4e-08 pdej=7.45e-08
Nin2 xb en ni vss nmos_lvt nfin=1 asej=1.105e-16 adej=2.21e-16 psej=3.4e-08 pdej=7.45e-08
Nin1 ni d vss vss nmos_lvt nfin=1 asej=2.21e-16 adej=1.105e-16 psej=7.45e-08 pdej=3.4e-08
* output inverter, 1 fin, into a 2-fin clocked inverter of ser_mux (4 gate fins) or the next latch (2)
Nop q xb vdd vdd pmos_lvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
Non q xb vss vss nmos_lvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
* keeper, clocked inverter from q to xb on while en is low, rvt 1 fin and weaker than the input stage
Nfp1 pf q vdd vdd pmos_rvt nfin=1 asej=2.21e-16 adej=1.105e-16 psej=7.45e-08 pdej=3.4e-08
Nfp2 xb en pf vdd pmos_rvt nfin=1 asej=1.105e-16 adej=2.21e-16 psej=3.4e-08 pdej=7.45e-08
Nfn2 xb enb nf vss nmos_rvt nfin=1 asej=1.105e-16 adej=2.21e-16 psej=3.4e-08 pdej=7.45e-08
Nfn1 nf q vss vss nmos_rvt nfin=1 asej=2.21e-16 adej=1.105e-16 psej=7.45e-08 pdej=3.4e-08
Cw_pi pi 0 {0.15f*wscale*cfac}
Cw_ni ni 0 {0.15f*wscale*cfac}
Cw_xb xb 0 {0.15f*wscale*cfac}
Cw_q q 0 {0.15f*wscale*cfac}
Cw_pf pf 0 {0.15f*wscale*cfac}
Cw_nf nf 0 {0.15f*wscale*cfac}
.ends ser_lat

* 4:2 latch, ser_lat with a 2-fin input stage and output inverter. With 1 fin and doubled wire loads de
* changed 28 ps before enc's ck6g4 fall at ss_cold (note 167).
.subckt ser_lat2 vdd vss d en enb q
* input clocked inverter, 2-fin stacks
Nip1 pi d vdd vdd pmos_lvt nfin=2 asej=4.42e-16 adej=2.21e-16 psej=1.49e-07 pdej=6.8e-08
Nip2 xb enb pi vdd pmos_lvt nfin=2 asej=2.21e-16 adej=4.42e-16 psej=6.8e-08 pdej=1.49e-07
Nin2 xb en ni vss nmos_lvt nfin=2 asej=2.21e-16 adej=4.42e-16 psej=6.8e-08 pdej=1.49e-07
Nin1 ni d vss vss nmos_lvt nfin=2 asej=4.42e-16 adej=2.21e-16 psej=1.49e-07 pdej=6.8e-08
* output inverter, 2 fins, into a 2-fin clocked inverter of ser_muxo (4 gate fins)
Nop q xb vdd vdd pmos_lvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Non q xb vss vss nmos_lvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
* keeper, as ser_lat's
Nfp1 pf q vdd vdd pmos_rvt nfin=1 asej=2.21e-16 adej=1.105e-16 psej=7.45e-08 pdej=3.4e-08
Nfp2 xb en pf vdd pmos_rvt nfin=1 asej=1.105e-16 adej=2.21e-16 psej=3.4e-08 pdej=7.45e-08
Nfn2 xb enb nf vss nmos_rvt nfin=1 asej=1.105e-16 adej=2.21e-16 psej=3.4e-08 pdej=7.45e-08
Nfn1 nf q vss vss nmos_rvt nfin=1 asej=2.21e-16 adej=1.105e-16 psej=7.45e-08 pdej=3.4e-08
Cw_pi pi 0 {0.15f*wscale*cfac}
Cw_ni ni 0 {0.15f*wscale*cfac}
Cw_xb xb 0 {0.15f*wscale*cfac}
Cw_q q 0 {0.15f*wscale*cfac}
Cw_pf pf 0 {0.15f*wscale*cfac}
Cw_nf nf 0 {0.15f*wscale*cfac}
.ends ser_lat2

* 2:1 mux, y = s ? a : b, two clocked inverters onto m. 2 fins because 1 fin left e1 53 ps before the ck3g2
* fall at ss_cold with doubled wire loads (note 167).
.subckt ser_mux vdd vss a b s sb y
Nap1 pa a vdd vdd pmos_lvt nfin=2 asej=4.42e-16 adej=2.21e-16 psej=1.49e-07 pdej=6.8e-08
Nap2 m sb pa vdd pmos_lvt nfin=2 asej=2.21e-16 adej=4.42e-16 psej=6.8e-08 pdej=1.49e-07
Nan2 m s na vss nmos_lvt nfin=2 asej=2.21e-16 adej=4.42e-16 psej=6.8e-08 pdej=1.49e-07
Nan1 na a vss vss nmos_lvt nfin=2 asej=4.42e-16 adej=2.21e-16 psej=1.49e-07 pdej=6.8e-08
Nbp1 pb b vdd vdd pmos_lvt nfin=2 asej=4.42e-16 adej=2.21e-16 psej=1.49e-07 pdej=6.8e-08
Nbp2 m s pb vdd pmos_lvt nfin=2 asej=2.21e-16 adej=4.42e-16 psej=6.8e-08 pdej=1.49e-07
Nbn2 m sb nb vss nmos_lvt nfin=2 asej=2.21e-16 adej=4.42e-16 psej=6.8e-08 pdej=1.49e-07
Nbn1 nb b vss vss nmos_lvt nfin=2 asej=4.42e-16 adej=2.21e-16 psej=1.49e-07 pdej=6.8e-08
* output inverter, 2 fins, into one ser_lat2 input (4 gate fins) and wire
Nyp y m vdd vdd pmos_lvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Nyn y m vss vss nmos_lvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Cw_pa pa 0 {0.15f*wscale*cfac}
Cw_na na 0 {0.15f*wscale*cfac}
Cw_pb pb 0 {0.15f*wscale*cfac}
Cw_nb nb 0 {0.15f*wscale*cfac}
Cw_m m 0 {0.15f*wscale*cfac}
Cw_y y 0 {0.15f*wscale*cfac}
.ends ser_mux

* output mux, ser_mux with a 3-fin output inverter
.subckt ser_muxo vdd vss a b s sb y
Nap1 pa a vdd vdd pmos_lvt nfin=2 asej=4.42e-16 adej=2.21e-16 psej=1.49e-07 pdej=6.8e-08
Nap2 m sb pa vdd pmos_lvt nfin=2 asej=2.21e-16 adej=4.42e-16 psej=6.8e-08 pdej=1.49e-07
Nan2 m s na vss nmos_lvt nfin=2 asej=2.21e-16 adej=4.42e-16 psej=6.8e-08 pdej=1.49e-07
Nan1 na a vss vss nmos_lvt nfin=2 asej=4.42e-16 adej=2.21e-16 psej=1.49e-07 pdej=6.8e-08
Nbp1 pb b vdd vdd pmos_lvt nfin=2 asej=4.42e-16 adej=2.21e-16 psej=1.49e-07 pdej=6.8e-08
Nbp2 m s pb vdd pmos_lvt nfin=2 asej=2.21e-16 adej=4.42e-16 psej=6.8e-08 pdej=1.49e-07
Nbn2 m sb nb vss nmos_lvt nfin=2 asej=2.21e-16 adej=4.42e-16 psej=6.8e-08 pdej=1.49e-07
Nbn1 nb b vss vss nmos_lvt nfin=2 asej=4.42e-16 adej=2.21e-16 psej=1.49e-07 pdej=6.8e-08
* output inverter, 3 fins, into a bit-flop master latch of enc (a 2-fin TG into its storage node)
Nyp y m vdd vdd pmos_lvt nfin=3 asej=6.63e-16 adej=6.63e-16 psej=2.235e-07 pdej=2.235e-07
Nyn y m vss vss nmos_lvt nfin=3 asej=6.63e-16 adej=6.63e-16 psej=2.235e-07 pdej=2.235e-07
Cw_pa pa 0 {0.15f*wscale*cfac}
Cw_na na 0 {0.15f*wscale*cfac}
Cw_pb pb 0 {0.15f*wscale*cfac}
Cw_nb nb 0 {0.15f*wscale*cfac}
Cw_m m 0 {0.15f*wscale*cfac}
Cw_y y 0 {0.15f*wscale*cfac}
.ends ser_muxo
