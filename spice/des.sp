* des: 1:8 deserialiser of the recovered bit rdat, clocked by the three divider outputs
* ports: vdd vss rdat ck6g4r ck3g2r ck1g6r rst q0 q1 q2 q3 q4 q5 q6 q7 rck1g6
* Wiring in rx.sp (every divider's q output is the clock of the next stage and of des; qb is unused):
*   rckd -> div1.ck, div1.q = ck6g4r -> div2.ck and des.ck6g4r, div2.q = ck3g2r -> div3.ck and des.ck3g2r,
*   div3.q = ck1g6r -> des.ck1g6r; rx_rst -> div1..3.rst and des.rst.
* Each rising rckd edge makes one edge of ck6g4r (rise or fall); each edge samples one bit of rdat.
* Every stage is a 1:2 demultiplexer of static C2MOS latches on its clock c (local buffers c and cb):
*   "old" path  : latch open on c low (closes at the rise) -> open on c high -> open on c low
*   "new" path  : latch open on c high (closes at the fall) -> open on c low
*   so both outputs change at the FALLING edge of c and hold for one period of c. The next stage's clock edges
*   come one divider delay after the rising edges of c, half a period from these changes.
* Stage 1 (ck6g4r): rdat -> sa (old), sb (new).  Stage 2 (ck3g2r): sa -> saa, sab ; sb -> sba, sbb,
*   in bit order saa, sba, sab, sbb (oldest first).  Stage 3 (ck1g6r): each stream X -> X_old, X_new.
* Outputs: q0..q3 = saa, sba, sab, sbb of the earlier half word, q4..q7 = the same of the later half word;
*   q0 the oldest bit, q7 the newest. They change after the FALLING edge of ck1g6r (so after the falling edge of
*   rck1g6, the buffered ck1g6r) and hold for a whole period: the logic captures them on the rising edge.
* rst = 1 holds q0..q7 at 0 (output NOR gates); the latches are static, the dividers' reset stops the clocks.
* Sizes: delay_tt.md (lvt 2-fin inverter ~4.5 ps at FO2); stage 1 has 78 ps per phase, stages 2 and 3 have
* 156 and 312 ps, so they use 1-fin rvt devices (leakage and clock load over speed), except the first latch of
* each path of stages 2 and 3 (des_latw, des_latm: lvt write, feedback q devices at x), whose bit comes only
* 72-109 ps before it closes (doc/notes/240-242).
* Pin loads: rdat 10 lvt fins (two latch inputs), ck6g4r 7 fins, ck3g2r 4, ck1g6r 8, rst 24 (the NORs).
* Figures (schematic, junction areas): sampling latches at the ck6g4r pin (ck6g4r from a div behind sdly),
* python3 -m toril.spicerun bench/des_latch.sp --corner C: setup / hold 2.3 / 1.2 ps at tt and ss_cold,
* 2.8 / 0.1 at ss_hot (6.6 / 0.6 before doc/notes/130), 1.7 / 0.1 at ff_hot, 1.7 / 0.6 at ff_cold; the blocks
* bench's window (python3 bench/blocks.py --corner C --parts rx, 0.5 ps steps): 3.0 / 1.0 ps at tt, 2.0 / 1.0
* at ss_hot, 3.0 / 0.5 at ff_cold and ff_hot.
* div x3 + des on a 12.8 Gb/s PRBS7 (python3 bench/rx_back_check.py --corner C): 0 errors in 184 bits, q0..q7
* change 32.9-50.5 ps after rck1g6 falls at tt and 47.2-73.2 ps at ss_hot, 0.080 mW at tt, 0.069 mW at ss_hot
* (q0..q7 delays and the tt power as before doc/notes/130).
* In the lane (python3 bench/lane.py --corner C): 0 bit errors at tt, ss_hot, ff_hot, ff_cold; q0..q7
* 26.3-44.2 ps after rck1g6 falls at tt, 37.1-63.9 ps at ss_hot (ss_cold not run: doc/notes/133).
* (figures above: the des before doc/notes/242, stage 1 unchanged since.) With the first latches of stages 2
* and 3 in lvt (doc/notes/242), seeded mismatch on every transistor (bench/lane.py RX_MISMATCH): the lane at
* ss_hot, wscale 2, 0 of 381 wrong (4 before), stage 2's stored nodes 187 mV or more from vdd/2, q0..q7
* 45.2-83.3 ps after rck1g6 falls; python3 bench/des_keep.py --corner C --set wscale=2 (lane's seeds): 158 mV or
* more at ss_hot (39 before), 197.7 mV at ss_cold; tt, ff and wscale 1 not run with this cell.
* A deck with des needs `.options rshunt=1e10` (or a supply ramp) for its DC operating point: doc/notes/052.

* fast latch (stage 1): transparent while en = 1 (enb = 0); x = not d inside, q = d
.subckt des_latf vdd vss d en enb q x
* input clocked inverter: data device at the rail, clock device at x; 2 lvt fins so x (wire + inverter +
* feedback drains, ~0.4 fF) follows d in ~5 ps; the p side 3 fins (p-rvt 25 uA/fin against n-rvt 31, and two in
* series) so a falling rdat reaches x as soon as a rising one (2 p fins: 2-5 ps later, doc/notes/054)
Nip1 mp d vdd vdd pmos_lvt nfin=3 asej=6.63e-16 adej=3.315e-16 psej=2.235e-07 pdej=1.02e-07
Nip2 x enb mp vdd pmos_lvt nfin=3 asej=3.315e-16 adej=6.63e-16 psej=1.02e-07 pdej=2.235e-07
Nin2 x en mn vss nmos_lvt nfin=2 asej=2.21e-16 adej=4.42e-16 psej=6.8e-08 pdej=1.49e-07
Nin1 mn d vss vss nmos_lvt nfin=2 asej=4.42e-16 adej=2.21e-16 psej=1.49e-07 pdej=6.8e-08
* output inverter: drives the next latch's 3p/2n input pair and the feedback (1 fin each side)
Nop q x vdd vdd pmos_lvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Non q x vss vss nmos_lvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
* feedback clocked inverter, 1 rvt fin: holds x while closed, off while open (no fight)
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

* slow latch (stages 2 and 3): the same, 1-fin rvt throughout (156 / 312 ps per phase)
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

* first latch of each path of stage 3 (q0l1..q7l1): its bit comes only ~95 ps before it closes (lane at ss_hot,
* doubled wires), and c1b moves before c1, cutting one half of the input early (doc/notes/240). So the input and
* output inverters are lvt (1 fin: the same loads on d and the clocks; 2 output fins loaded x and wrote slower).
* The feedback (rvt, 1 fin, weak) has its q devices at x and its clock devices at the rails: x then never shares
* charge with fp/fn, which held the other rail (a 0 just written bumped 110 mV when the feedback closed). This
* order needs the write through q before the edge: with the 1-fin rvt write it lost 29 bits (doc/notes/241).
.subckt des_latm vdd vss d en enb q x
Nip1 mp d vdd vdd pmos_lvt nfin=1 asej=2.21e-16 adej=1.105e-16 psej=7.45e-08 pdej=3.4e-08
Nip2 x enb mp vdd pmos_lvt nfin=1 asej=1.105e-16 adej=2.21e-16 psej=3.4e-08 pdej=7.45e-08
Nin2 x en mn vss nmos_lvt nfin=1 asej=1.105e-16 adej=2.21e-16 psej=3.4e-08 pdej=7.45e-08
Nin1 mn d vss vss nmos_lvt nfin=1 asej=2.21e-16 adej=1.105e-16 psej=7.45e-08 pdej=3.4e-08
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
.ends des_latm

* first latch of each path of stage 2 (aa1 ab1 ba1 bb1): as des_latm with a 2-fin lvt input. Its bit comes
* only 72-109 ps before it closes (stage 1 moves sa, sb at ck6g4r's falls, ck3g2r moves one divider delay after
* its rises; lane at ss_hot, doubled wires) and c3b moves ~17 ps before c3; with 1 input fin x rose at ~9 mV/ps
* and came within 63 mV of vdd/2 in the lane (doc/notes/242). sa and sb each see 8 fins (stage 1's 2-fin
* output), c3 and c3b 4 more.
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


.subckt des vdd vss rdat ck6g4r ck3g2r ck1g6r rst q0 q1 q2 q3 q4 q5 q6 q7 rck1g6

* ---- local clocks. Stage 1 (the sampling latches): c6b = not ck6g4r through one slow inverter (sram
* flavour, 1 p fin, 2 n fins, into 5 latches x 4 fins), c6 = ck6g4r through two fast ones (c6m, then 4p/2n
* lvt fins); c6 = not c6b, one stage later, cost a 10.6 ps window (doc/notes/054). A latch closes its n side
* (rdat rising at a rise of ck6g4r, a1; falling at a fall, b1) on one phase and its p side on the other:
* a1 n on c6b falling, p on c6 rising; b1 n on c6 falling, p on c6b rising. All four must close together.
* With the junction areas the lvt/rvt c6b fell 7 ps before c6 rose (a1's n side sampled 7 ps early: setup
* 7.5 ps at ss_hot, doc/notes/130). The sram c6b falls later, c6's 2-fin pull-down falls later:
* the four closings within 2 ps of each other at ss_hot.
Nc6bp c6b ck6g4r vdd vdd pmos_sram nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
Nc6bn c6b ck6g4r vss vss nmos_sram nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Nc6mp c6m ck6g4r vdd vdd pmos_lvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Nc6mn c6m ck6g4r vss vss nmos_lvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Nc6p c6 c6m vdd vdd pmos_lvt nfin=4 asej=8.84e-16 adej=8.84e-16 psej=2.98e-07 pdej=2.98e-07
Nc6n c6 c6m vss vss nmos_lvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Cw_c6b c6b 0 {0.15f*wscale*cfac}
Cw_c6m c6m 0 {0.15f*wscale*cfac}
Cw_c6 c6 0 {0.15f*wscale*cfac}
* stages 2 and 3: cN = not cNb, one stage later; their data has half a period of margin each side.
* stage 2: 6 latches x 2 fins and 4 (des_latw) x 3 a phase
Nc3bp c3b ck3g2r vdd vdd pmos_rvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Nc3bn c3b ck3g2r vss vss nmos_rvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Nc3p c3 c3b vdd vdd pmos_rvt nfin=3 asej=6.63e-16 adej=6.63e-16 psej=2.235e-07 pdej=2.235e-07
Nc3n c3 c3b vss vss nmos_rvt nfin=3 asej=6.63e-16 adej=6.63e-16 psej=2.235e-07 pdej=2.235e-07
Cw_c3b c3b 0 {0.15f*wscale*cfac}
Cw_c3 c3 0 {0.15f*wscale*cfac}
* stage 3: 20 latches x 2 fins a phase
Nc1bp c1b ck1g6r vdd vdd pmos_rvt nfin=3 asej=6.63e-16 adej=6.63e-16 psej=2.235e-07 pdej=2.235e-07
Nc1bn c1b ck1g6r vss vss nmos_rvt nfin=3 asej=6.63e-16 adej=6.63e-16 psej=2.235e-07 pdej=2.235e-07
Nc1p c1 c1b vdd vdd pmos_rvt nfin=4 asej=8.84e-16 adej=8.84e-16 psej=2.98e-07 pdej=2.98e-07
Nc1n c1 c1b vss vss nmos_rvt nfin=4 asej=8.84e-16 adej=8.84e-16 psej=2.98e-07 pdej=2.98e-07
Cw_c1b c1b 0 {0.15f*wscale*cfac}
Cw_c1 c1 0 {0.15f*wscale*cfac}

* ---- stage 1 on ck6g4r: latches open on c6 low take (en, enb) = (c6b, c6)
xa1 vdd vss rdat c6b c6 a1 xa1x des_latf
xa2 vdd vss a1 c6 c6b a2 xa2x des_latf
xa3 vdd vss a2 c6b c6 sa xa3x des_latf
xb1 vdd vss rdat c6 c6b b1 xb1x des_latf
xb2 vdd vss b1 c6b c6 sb xb2x des_latf

* ---- stage 2 on ck3g2r: sa -> saa (old), sab (new); sb -> sba (old), sbb (new)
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

* ---- stage 3 on ck1g6r: stream X -> old (q0..q3 order) and new (q4..q7); the last latch's x node feeds the
* output NOR, so qN = not x = the bit, and rst forces qN = 0
* q0 / q4 from saa
xq0l1 vdd vss saa c1b c1 p0a p0a_x des_latm
xq0l2 vdd vss p0a c1 c1b p0b p0b_x des_lats
xq0l3 vdd vss p0b c1b c1 d0 d0x des_lats
xq4l1 vdd vss saa c1 c1b p4a p4a_x des_latm
xq4l2 vdd vss p4a c1b c1 d4 d4x des_lats
* q1 / q5 from sba
xq1l1 vdd vss sba c1b c1 p1a p1a_x des_latm
xq1l2 vdd vss p1a c1 c1b p1b p1b_x des_lats
xq1l3 vdd vss p1b c1b c1 d1 d1x des_lats
xq5l1 vdd vss sba c1 c1b p5a p5a_x des_latm
xq5l2 vdd vss p5a c1b c1 d5 d5x des_lats
* q2 / q6 from sab
xq2l1 vdd vss sab c1b c1 p2a p2a_x des_latm
xq2l2 vdd vss p2a c1 c1b p2b p2b_x des_lats
xq2l3 vdd vss p2b c1b c1 d2 d2x des_lats
xq6l1 vdd vss sab c1 c1b p6a p6a_x des_latm
xq6l2 vdd vss p6a c1b c1 d6 d6x des_lats
* q3 / q7 from sbb
xq3l1 vdd vss sbb c1b c1 p3a p3a_x des_latm
xq3l2 vdd vss p3a c1 c1b p3b p3b_x des_lats
xq3l3 vdd vss p3b c1b c1 d3 d3x des_lats
xq7l1 vdd vss sbb c1 c1b p7a p7a_x des_latm
xq7l2 vdd vss p7a c1b c1 d7 d7x des_lats

* ---- outputs: qN = nor(dNx, rst). 2 series pmos lvt fins, 1 nmos fin each input: drives the logic's flop
* input and its wire (~1 fF) in ~10 ps, well inside the 312 ps half period.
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

* ---- exported word clock: rck1g6 = ck1g6r through two inverters (1 -> 4 fins) for the logic's clock input
Nr1p r1 ck1g6r vdd vdd pmos_lvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
Nr1n r1 ck1g6r vss vss nmos_lvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
Nr2p rck1g6 r1 vdd vdd pmos_lvt nfin=4 asej=8.84e-16 adej=8.84e-16 psej=2.98e-07 pdej=2.98e-07
Nr2n rck1g6 r1 vss vss nmos_lvt nfin=4 asej=8.84e-16 adej=8.84e-16 psej=2.98e-07 pdej=2.98e-07
Cw_r1 r1 0 {0.15f*wscale*cfac}
Cw_rck1g6 rck1g6 0 {0.15f*wscale*cfac}
.ends des
