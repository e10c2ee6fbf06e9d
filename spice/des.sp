* ======================================================================================================
* des.sp: 1:8 deserialiser of the recovered data
* ======================================================================================================
* A deck with des needs .options rshunt=1e10 (or a supply ramp) for its DC operating point, because the closed
* latches are bistable loops that Newton does not settle from zero (note 052).

* --- latches ------------------------------------------------------------------------------------------
* fast latch of stage 1, transparent while en = 1, x = not d, q = d
.subckt des_latf vdd vss d en enb q x
* input clocked inverter, data device at the rail. 2 lvt fins so x (~0.4 fF) follows d in ~5 ps. The p side
* has 3 fins so a falling rdat reaches x as soon as a rising one (with 2 p fins 2-5 ps later, note 054).
Nip1 mp d vdd vdd pmos_lvt nfin=3 asej=6.63e-16 adej=3.315e-16 psej=2.235e-07 pdej=1.02e-07
Nip2 x enb mp vdd pmos_lvt nfin=3 asej=3.315e-16 adej=6.63e-16 psej=1.02e-07 pdej=2.235e-07
Nin2 x en mn vss nmos_lvt nfin=2 asej=2.21e-16 adej=4.42e-16 psej=6.8e-08 pdej=1.49e-07
Nin1 mn d vss vss nmos_lvt nfin=2 asej=4.42e-16 adej=2.21e-16 psej=1.49e-07 pdej=6.8e-08
* output inverter, into the next latch's input and the feedback
Nop q x vdd vdd pmos_lvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Non q x vss vss nmos_lvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
* feedback clocked inverter, rvt 1 fin, off while open
Nfp1 fp q vdd vdd pmos_rvt nfin=1 asej=2.21e-16 adej=1.105e-16 psej=7.45e-08 pdej=3.4e-08
Nfp2 x en fp vdd pmos_rvt nfin=1 asej=1.105e-16 adej=2.21e-16 psej=3.4e-08 pdej=7.45e-08
Nfn2 x enb fn vss nmos_rvt nfin=1 asej=1.105e-16 adej=2.21e-16 psej=3.4e-08 pdej=7.45e-08
Nfn1 fn q vss vss nmos_rvt nfin=1 asej=2.21e-16 adej=1.105e-16 psej=7.45e-08 pdej=3.4e-08
Cw_x x 0 {0.15f*wscale*cfac}
Cw_q q 0 {0.15f*wscale*cfac}
Cw_mp mp 0 {0.15f*wscale*cfac}
Cw_mn mn 0 {0.15f*wscale*cfac}
Cw_fp fp 0 {0.15f*wscale*cfac}
Cw_fn fn 0 {0.15f*wscale*cfac}
.ends des_latf

* slow latch of stages 2 and 3, 1-fin rvt throughout for leakage and clock load (156 or 312 ps a phase)
.subckt des_lats vdd vss d en enb q x
Nip1 mp d vdd vdd pmos_rvt nfin=1 asej=2.21e-16 adej=1.105e-16 psej=7.45e-08 pdej=3.4e-08
Nip2 x enb mp vdd pmos_rvt nfin=1 asej=1.105e-16 adej=2.21e-16 psej=3.4e-08 pdej=7.45e-08
Nin2 x en mn vss nmos_rvt nfin=1 asej=1.105e-16 adej=2.21e-16 psej=3.4e-08 pdej=7.45e-08
Nin1 mn d vss vss nmos_rvt nfin=1 asej=2.21e-16 adej=1.105e-16 psej=7.45e-08 pdej=3.4e-08
Nop q x vdd vdd pmos_rvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
Non q x vss vss nmos_rvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
Nfp1 fp q vdd vdd pmos_rvt nfin=1 asej=2.21e-16 adej=1.105e-16 psej=7.45e-08 pdej=3.4e-08
Nfp2 x en fp vdd pmos_rvt nfin=1 asej=1.105e-16 adej=2.21e-16 psej=3.4e-08 pdej=7.45e-08
Nfn2 x enb fn vss nmos_rvt nfin=1 asej=1.105e-16 adej=2.21e-16 psej=3.4e-08 pdej=7.45e-08
Nfn1 fn q vss vss nmos_rvt nfin=1 asej=2.21e-16 adej=1.105e-16 psej=7.45e-08 pdej=3.4e-08
Cw_x x 0 {0.15f*wscale*cfac}
Cw_q q 0 {0.15f*wscale*cfac}
Cw_mp mp 0 {0.15f*wscale*cfac}
Cw_mn mn 0 {0.15f*wscale*cfac}
Cw_fp fp 0 {0.15f*wscale*cfac}
Cw_fn fn 0 {0.15f*wscale*cfac}
.ends des_lats

* first latch of each path of stage 3 (q0l1..q7l1). Its bit comes only ~95 ps before it closes (ss_hot, doubled
* wires) and c1b moves before c1, cutting one half of the write early (note 240). The write is lvt, 1 fin, so
* d and the clocks see the same load as des_lats (2 output fins loaded x and wrote slower).
.subckt des_latm vdd vss d en enb q x
Nip1 mp d vdd vdd pmos_lvt nfin=1 asej=2.21e-16 adej=1.105e-16 psej=7.45e-08 pdej=3.4e-08
Nip2 x enb mp vdd pmos_lvt nfin=1 asej=1.105e-16 adej=2.21e-16 psej=3.4e-08 pdej=7.45e-08
Nin2 x en mn vss nmos_lvt nfin=1 asej=1.105e-16 adej=2.21e-16 psej=3.4e-08 pdej=7.45e-08
Nin1 mn d vss vss nmos_lvt nfin=1 asej=2.21e-16 adej=1.105e-16 psej=7.45e-08 pdej=3.4e-08
Nop q x vdd vdd pmos_lvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
Non q x vss vss nmos_lvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
* Feedback rvt 1 fin with its q devices at x and its clock devices at the rails, so x never shares charge with
* fp or fn (a 0 just written bumped 110 mV). This order needs the lvt write, with the rvt write it lost 29 bits
* (note 241).
Nfp1 x q fp vdd pmos_rvt nfin=1 asej=1.105e-16 adej=2.21e-16 psej=3.4e-08 pdej=7.45e-08
Nfp2 fp en vdd vdd pmos_rvt nfin=1 asej=2.21e-16 adej=1.105e-16 psej=7.45e-08 pdej=3.4e-08
Nfn2 fn enb vss vss nmos_rvt nfin=1 asej=2.21e-16 adej=1.105e-16 psej=7.45e-08 pdej=3.4e-08
Nfn1 x q fn vss nmos_rvt nfin=1 asej=1.105e-16 adej=2.21e-16 psej=3.4e-08 pdej=7.45e-08
Cw_x x 0 {0.15f*wscale*cfac}
Cw_q q 0 {0.15f*wscale*cfac}
Cw_mp mp 0 {0.15f*wscale*cfac}
Cw_mn mn 0 {0.15f*wscale*cfac}
Cw_fp fp 0 {0.15f*wscale*cfac}
Cw_fn fn 0 {0.15f*wscale*cfac}
.ends des_latm

* first latch of each path of stage 2 (aa1, ab1, ba1, bb1), des_latm with a 2-fin input. Its bit comes only
* 72-109 ps before it closes and c3b moves ~17 ps before c3. With 1 input fin x rose at ~9 mV/ps and came
* within 63 mV of vdd/2 in the lane (note 242).
.subckt des_latw vdd vss d en enb q x
Nip1 mp d vdd vdd pmos_lvt nfin=2 asej=4.42e-16 adej=2.21e-16 psej=1.49e-07 pdej=6.8e-08
Nip2 x enb mp vdd pmos_lvt nfin=2 asej=2.21e-16 adej=4.42e-16 psej=6.8e-08 pdej=1.49e-07
Nin2 x en mn vss nmos_lvt nfin=2 asej=2.21e-16 adej=4.42e-16 psej=6.8e-08 pdej=1.49e-07
Nin1 mn d vss vss nmos_lvt nfin=2 asej=4.42e-16 adej=2.21e-16 psej=1.49e-07 pdej=6.8e-08
Nop q x vdd vdd pmos_lvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
Non q x vss vss nmos_lvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
Nfp1 x q fp vdd pmos_rvt nfin=1 asej=1.105e-16 adej=2.21e-16 psej=3.4e-08 pdej=7.45e-08
Nfp2 fp en vdd vdd pmos_rvt nfin=1 asej=2.21e-16 adej=1.105e-16 psej=7.45e-08 pdej=3.4e-08
Nfn2 fn enb vss vss nmos_rvt nfin=1 asej=2.21e-16 adej=1.105e-16 psej=7.45e-08 pdej=3.4e-08
Nfn1 x q fn vss nmos_rvt nfin=1 asej=1.105e-16 adej=2.21e-16 psej=3.4e-08 pdej=7.45e-08
Cw_x x 0 {0.15f*wscale*cfac}
Cw_q q 0 {0.15f*wscale*cfac}
Cw_mp mp 0 {0.15f*wscale*cfac}
Cw_mn mn 0 {0.15f*wscale*cfac}
Cw_fp fp 0 {0.15f*wscale*cfac}
Cw_fn fn 0 {0.15f*wscale*cfac}
.ends des_latw

* --- deserialiser -------------------------------------------------------------------------------------
.subckt des vdd vss rdat ck6g4r ck3g2r ck1g6r rst q0 q1 q2 q3 q4 q5 q6 q7 rck1g6

* --- local clocks -------------------------------------------------------------------------------------
* Stage 1. A sampling latch closes its n side on one clock phase and its p side on the other, so all four
* closings (a1 and b1, rising and falling rdat) must come together. c6b comes through one slow sram inverter
* (1 p fin, 2 n fins) and c6 through two fast lvt ones with a 2-fin pull-down. The closings then fall within
* 2 ps of each other at ss_hot, where lvt and rvt put c6b 7 ps ahead of c6 (note 130). c6 as not c6b cost a
* 10.6 ps window (note 054).
Nc6bp c6b ck6g4r vdd vdd pmos_sram nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
Nc6bn c6b ck6g4r vss vss nmos_sram nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Nc6mp c6m ck6g4r vdd vdd pmos_lvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Nc6mn c6m ck6g4r vss vss nmos_lvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Nc6p c6 c6m vdd vdd pmos_lvt nfin=4 asej=8.84e-16 adej=8.84e-16 psej=2.98e-07 pdej=2.98e-07
Nc6n c6 c6m vss vss nmos_lvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Cw_c6b c6b 0 {0.15f*wscale*cfac}
Cw_c6m c6m 0 {0.15f*wscale*cfac}
Cw_c6 c6 0 {0.15f*wscale*cfac}
* stage 2, c3 one stage after c3b, half a period of margin each side (6 latches x 2 fins and 4 x 3 a phase)
Nc3bp c3b ck3g2r vdd vdd pmos_rvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Nc3bn c3b ck3g2r vss vss nmos_rvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Nc3p c3 c3b vdd vdd pmos_rvt nfin=3 asej=6.63e-16 adej=6.63e-16 psej=2.235e-07 pdej=2.235e-07
Nc3n c3 c3b vss vss nmos_rvt nfin=3 asej=6.63e-16 adej=6.63e-16 psej=2.235e-07 pdej=2.235e-07
Cw_c3b c3b 0 {0.15f*wscale*cfac}
Cw_c3 c3 0 {0.15f*wscale*cfac}
* stage 3 (20 latches x 2 fins a phase)
Nc1bp c1b ck1g6r vdd vdd pmos_rvt nfin=3 asej=6.63e-16 adej=6.63e-16 psej=2.235e-07 pdej=2.235e-07
Nc1bn c1b ck1g6r vss vss nmos_rvt nfin=3 asej=6.63e-16 adej=6.63e-16 psej=2.235e-07 pdej=2.235e-07
Nc1p c1 c1b vdd vdd pmos_rvt nfin=4 asej=8.84e-16 adej=8.84e-16 psej=2.98e-07 pdej=2.98e-07
Nc1n c1 c1b vss vss nmos_rvt nfin=4 asej=8.84e-16 adej=8.84e-16 psej=2.98e-07 pdej=2.98e-07
Cw_c1b c1b 0 {0.15f*wscale*cfac}
Cw_c1 c1 0 {0.15f*wscale*cfac}

* --- stage 1 on ck6g4r --------------------------------------------------------------------------------
* rdat to sa (old path, three latches) and sb (new path, two), both changing at c6's fall
* a latch open on c6 low takes (en, enb) = (c6b, c6)
xa1 vdd vss rdat c6b c6 a1 xa1x des_latf
xa2 vdd vss a1 c6 c6b a2 xa2x des_latf
xa3 vdd vss a2 c6b c6 sa xa3x des_latf
xb1 vdd vss rdat c6 c6b b1 xb1x des_latf
xb2 vdd vss b1 c6b c6 sb xb2x des_latf

* --- stage 2 on ck3g2r --------------------------------------------------------------------------------
* sa to saa (old) and sab (new), sb to sba (old) and sbb (new)
xaa1 vdd vss sa c3b c3 aa1 xaa1x des_latw
xaa2 vdd vss aa1 c3 c3b aa2 xaa2x des_lats
xaa3 vdd vss aa2 c3b c3 saa xaa3x des_lats
xab1 vdd vss sa c3 c3b ab1 xab1x des_latw
xab2 vdd vss ab1 c3b c3 sab xab2x des_lats
xba1 vdd vss sb c3b c3 ba1 xba1x des_latw
xba2 vdd vss ba1 c3 c3b ba2 xba2x des_lats
xba3 vdd vss ba2 c3b c3 sba xba3x des_lats
xbb1 vdd vss sb c3 c3b bb1 xbb1x des_latw
xbb2 vdd vss bb1 c3b c3 sbb xbb2x des_lats

* --- stage 3 on ck1g6r --------------------------------------------------------------------------------
* each stream to an old bit (q0..q3) and a new bit (q4..q7). The last latch's x feeds the output NOR.
* q0 and q4 from saa
xq0l1 vdd vss saa c1b c1 p0a p0a_x des_latm
xq0l2 vdd vss p0a c1 c1b p0b p0b_x des_lats
xq0l3 vdd vss p0b c1b c1 d0 d0x des_lats
xq4l1 vdd vss saa c1 c1b p4a p4a_x des_latm
xq4l2 vdd vss p4a c1b c1 d4 d4x des_lats
* q1 and q5 from sba
xq1l1 vdd vss sba c1b c1 p1a p1a_x des_latm
xq1l2 vdd vss p1a c1 c1b p1b p1b_x des_lats
xq1l3 vdd vss p1b c1b c1 d1 d1x des_lats
xq5l1 vdd vss sba c1 c1b p5a p5a_x des_latm
xq5l2 vdd vss p5a c1b c1 d5 d5x des_lats
* q2 and q6 from sab
xq2l1 vdd vss sab c1b c1 p2a p2a_x des_latm
xq2l2 vdd vss p2a c1 c1b p2b p2b_x des_lats
xq2l3 vdd vss p2b c1b c1 d2 d2x des_lats
xq6l1 vdd vss sab c1 c1b p6a p6a_x des_latm
xq6l2 vdd vss p6a c1b c1 d6 d6x des_lats
* q3 and q7 from sbb
xq3l1 vdd vss sbb c1b c1 p3a p3a_x des_latm
xq3l2 vdd vss p3a c1 c1b p3b p3b_x des_lats
xq3l3 vdd vss p3b c1b c1 d3 d3x des_lats
xq7l1 vdd vss sbb c1 c1b p7a p7a_x des_latm
xq7l2 vdd vss p7a c1b c1 d7 d7x des_lats

* --- outputs ------------------------------------------------------------------------------------------
* qN = nor(dNx, rst). Stacked p 2 fins, n 1 fin, into the logic's flop and wire (~1 fF) in ~10 ps
Nq0pa q0m rst vdd vdd pmos_lvt nfin=2 asej=4.42e-16 adej=2.21e-16 psej=1.49e-07 pdej=6.8e-08
Nq0pb q0 d0x q0m vdd pmos_lvt nfin=2 asej=2.21e-16 adej=4.42e-16 psej=6.8e-08 pdej=1.49e-07
Nq0na q0 d0x vss vss nmos_lvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
Nq0nb q0 rst vss vss nmos_lvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
Nq1pa q1m rst vdd vdd pmos_lvt nfin=2 asej=4.42e-16 adej=2.21e-16 psej=1.49e-07 pdej=6.8e-08
Nq1pb q1 d1x q1m vdd pmos_lvt nfin=2 asej=2.21e-16 adej=4.42e-16 psej=6.8e-08 pdej=1.49e-07
Nq1na q1 d1x vss vss nmos_lvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
Nq1nb q1 rst vss vss nmos_lvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
Nq2pa q2m rst vdd vdd pmos_lvt nfin=2 asej=4.42e-16 adej=2.21e-16 psej=1.49e-07 pdej=6.8e-08
Nq2pb q2 d2x q2m vdd pmos_lvt nfin=2 asej=2.21e-16 adej=4.42e-16 psej=6.8e-08 pdej=1.49e-07
Nq2na q2 d2x vss vss nmos_lvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
Nq2nb q2 rst vss vss nmos_lvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
Nq3pa q3m rst vdd vdd pmos_lvt nfin=2 asej=4.42e-16 adej=2.21e-16 psej=1.49e-07 pdej=6.8e-08
Nq3pb q3 d3x q3m vdd pmos_lvt nfin=2 asej=2.21e-16 adej=4.42e-16 psej=6.8e-08 pdej=1.49e-07
Nq3na q3 d3x vss vss nmos_lvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
Nq3nb q3 rst vss vss nmos_lvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
Nq4pa q4m rst vdd vdd pmos_lvt nfin=2 asej=4.42e-16 adej=2.21e-16 psej=1.49e-07 pdej=6.8e-08
Nq4pb q4 d4x q4m vdd pmos_lvt nfin=2 asej=2.21e-16 adej=4.42e-16 psej=6.8e-08 pdej=1.49e-07
Nq4na q4 d4x vss vss nmos_lvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
Nq4nb q4 rst vss vss nmos_lvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
Nq5pa q5m rst vdd vdd pmos_lvt nfin=2 asej=4.42e-16 adej=2.21e-16 psej=1.49e-07 pdej=6.8e-08
Nq5pb q5 d5x q5m vdd pmos_lvt nfin=2 asej=2.21e-16 adej=4.42e-16 psej=6.8e-08 pdej=1.49e-07
Nq5na q5 d5x vss vss nmos_lvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
Nq5nb q5 rst vss vss nmos_lvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
Nq6pa q6m rst vdd vdd pmos_lvt nfin=2 asej=4.42e-16 adej=2.21e-16 psej=1.49e-07 pdej=6.8e-08
Nq6pb q6 d6x q6m vdd pmos_lvt nfin=2 asej=2.21e-16 adej=4.42e-16 psej=6.8e-08 pdej=1.49e-07
Nq6na q6 d6x vss vss nmos_lvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
Nq6nb q6 rst vss vss nmos_lvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
Nq7pa q7m rst vdd vdd pmos_lvt nfin=2 asej=4.42e-16 adej=2.21e-16 psej=1.49e-07 pdej=6.8e-08
Nq7pb q7 d7x q7m vdd pmos_lvt nfin=2 asej=2.21e-16 adej=4.42e-16 psej=6.8e-08 pdej=1.49e-07
Nq7na q7 d7x vss vss nmos_lvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
Nq7nb q7 rst vss vss nmos_lvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
Cw_q0m q0m 0 {0.15f*wscale*cfac}
Cw_q1m q1m 0 {0.15f*wscale*cfac}
Cw_q2m q2m 0 {0.15f*wscale*cfac}
Cw_q3m q3m 0 {0.15f*wscale*cfac}
Cw_q4m q4m 0 {0.15f*wscale*cfac}
Cw_q5m q5m 0 {0.15f*wscale*cfac}
Cw_q6m q6m 0 {0.15f*wscale*cfac}
Cw_q7m q7m 0 {0.15f*wscale*cfac}
Cw_q0 q0 0 {0.15f*wscale*cfac}
Cw_q1 q1 0 {0.15f*wscale*cfac}
Cw_q2 q2 0 {0.15f*wscale*cfac}
Cw_q3 q3 0 {0.15f*wscale*cfac}
Cw_q4 q4 0 {0.15f*wscale*cfac}
Cw_q5 q5 0 {0.15f*wscale*cfac}
Cw_q6 q6 0 {0.15f*wscale*cfac}
Cw_q7 q7 0 {0.15f*wscale*cfac}

* --- word clock ---------------------------------------------------------------------------------------
* rck1g6 = ck1g6r through two inverters, 1 then 4 fins, for the logic's clock input
Nr1p r1 ck1g6r vdd vdd pmos_lvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
Nr1n r1 ck1g6r vss vss nmos_lvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
Nr2p rck1g6 r1 vdd vdd pmos_lvt nfin=4 asej=8.84e-16 adej=8.84e-16 psej=2.98e-07 pdej=2.98e-07
Nr2n rck1g6 r1 vss vss nmos_lvt nfin=4 asej=8.84e-16 adej=8.84e-16 psej=2.98e-07 pdej=2.98e-07
Cw_r1 r1 0 {0.15f*wscale*cfac}
Cw_rck1g6 rck1g6 0 {0.15f*wscale*cfac}
.ends des
