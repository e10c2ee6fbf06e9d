* enc: last 2:1 of the serialiser merged with the three-phase state (look-ahead latch pair, no winner-take-all)
*
*   latch A (3 bits) transparent while ck6g4 high, closes at the fall:  S_A = rot(S_B, de)
*   latch B (3 bits) transparent while ck6g4 low,  closes at the rise:  S_B = rot(S_A, dor)
*   output mux: sa sb sc = S_A while ck6g4 low, S_B while high, so a symbol leaves one mux delay after each
*   ck6g4 edge; both latch outputs are settled and held when they are passed.
*   rot(S,1) is clockwise A->B->C->A, rot(S,0) counter-clockwise. With the one-hot decodes
*   oA = S==A, oB = S==B, oC = S==C (all forced 0 by rst):
*     next_b = d ? oA : oC        next_c = d ? oB : oA        next_a = d ? nor(oA,oB) : nor(oA,oC)
*   so a non-one-hot S (all decodes 0) and rst both give next = A within one symbol.
*   Each next bit is one AOI22 on (d, db) from the input. The decodes are in the state loop (latch, decode,
*   AOI22, the other latch, once a half period), so they are slvt and sized for it (doc/notes/018).
*   do is retimed first. ser changes de and do together, so without it one of the two had at most 39 ps of
*   setup, less than the AOI22 -> latch path needed (35 ps at tt, over 40 at ss_hot, doc/notes/016). A latch
*   transparent while ck6g4 high takes do at the fall, with de, and a delay chain hands it to side B as dor
*   47 ps after the rise at tt (40 ps at ff_hot), so de and dor each have 90 ps or more of setup at tt.
* Figures at tt (schematic, python3 bench/o5_ser_enc.py --corner tt): de 90.2 / 60.4 ps before / after the fall,
* do 93.1 / 57.2 at the fall, dor 106.8 / 47.5 at the rise; 0 of 119 bits wrong. rst and non-one-hot states:
* python3 -m toril.spicerun bench/enc_rst.sp --corner tt
.subckt enc vdd vss de do ck6g4 ck6g4b rst sa sb sc
* ---- side A: next state from S_B (qb*, complements xb*) and de, latch A transparent while ck6g4 high ----
Xda vdd vss qba qbb qbc xba xbb xbc de rst nxaa nxab nxac enc_next
Xla_a vdd vss nxaa ck6g4 ck6g4b qaa xaa enc_lat
Xla_b vdd vss nxab ck6g4 ck6g4b qab xab enc_lat
Xla_c vdd vss nxac ck6g4 ck6g4b qac xac enc_lat
* ---- do retimed: taken at the ck6g4 fall with de, passed on after the rise ----
Xrt vdd vss do ck6g4 ck6g4b dor enc_retime
* ---- side B: next state from S_A and dor, latch B transparent while ck6g4 low ----
Xdb vdd vss qaa qab qac xaa xab xac dor rst nxba nxbb nxbc enc_next
Xlb_a vdd vss nxba ck6g4b ck6g4 qba xba enc_lat
Xlb_b vdd vss nxbb ck6g4b ck6g4 qbb xbb enc_lat
Xlb_c vdd vss nxbc ck6g4b ck6g4 qbc xbc enc_lat
* ---- output mux: s = ck6g4 ? S_B : S_A ----
Xo_a vdd vss qba qaa ck6g4 ck6g4b sa enc_omux
Xo_b vdd vss qbb qab ck6g4 ck6g4b sb enc_omux
Xo_c vdd vss qbc qac ck6g4 ck6g4b sc enc_omux
.ends enc

* do retiming latch (private to enc): transparent while en high; q follows d through the delay chain
.subckt enc_retime vdd vss d en enb q
* clocked inverter, 1 fin
Nip1 pi d vdd vdd pmos_lvt nfin=1 asej=2.21e-16 adej=1.105e-16 psej=7.45e-08 pdej=3.4e-08
Nip2 xb enb pi vdd pmos_lvt nfin=1 asej=1.105e-16 adej=2.21e-16 psej=3.4e-08 pdej=7.45e-08
Nin2 xb en ni vss nmos_lvt nfin=1 asej=1.105e-16 adej=2.21e-16 psej=3.4e-08 pdej=7.45e-08
Nin1 ni d vss vss nmos_lvt nfin=1 asej=2.21e-16 adej=1.105e-16 psej=7.45e-08 pdej=3.4e-08
* keeper, on while en low
Nfp1 pf y1 vdd vdd pmos_rvt nfin=1 asej=2.21e-16 adej=1.105e-16 psej=7.45e-08 pdej=3.4e-08
Nfp2 xb en pf vdd pmos_rvt nfin=1 asej=1.105e-16 adej=2.21e-16 psej=3.4e-08 pdej=7.45e-08
Nfn2 xb enb nf vss nmos_rvt nfin=1 asej=1.105e-16 adej=2.21e-16 psej=3.4e-08 pdej=7.45e-08
Nfn1 nf y1 vss vss nmos_rvt nfin=1 asej=2.21e-16 adej=1.105e-16 psej=7.45e-08 pdej=3.4e-08
* delay chain: q must change no sooner than 30 ps after the rise that closes latch B (O5), at ff too. dor changes
* 36.3 ps after the rise at ff_cold, 47.5 at tt, 66.4 at ss_hot (schematic, dor_hold_ps of python3
* bench/o5_ser_enc.py --corner C)
Ny1p y1 xb vdd vdd pmos_lvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
Ny1n y1 xb vss vss nmos_lvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
Ny2p y2 y1 vdd vdd pmos_lvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
Ny2n y2 y1 vss vss nmos_lvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
Ny3p y3 y2 vdd vdd pmos_lvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
Ny3n y3 y2 vss vss nmos_lvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
Ny4p y4 y3 vdd vdd pmos_lvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Ny4n y4 y3 vss vss nmos_lvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
* driver: side B's data input (db inverter and three AOI22 inputs, 8 fins)
Nqp q y4 vdd vdd pmos_lvt nfin=4 asej=8.84e-16 adej=8.84e-16 psej=2.98e-07 pdej=2.98e-07
Nqn q y4 vss vss nmos_lvt nfin=4 asej=8.84e-16 adej=8.84e-16 psej=2.98e-07 pdej=2.98e-07
Cw_pi pi 0 {0.15f*wscale*cfac}
Cw_ni ni 0 {0.15f*wscale*cfac}
Cw_xb xb 0 {0.15f*wscale*cfac}
Cw_pf pf 0 {0.15f*wscale*cfac}
Cw_nf nf 0 {0.15f*wscale*cfac}
Cw_y1 y1 0 {0.15f*wscale*cfac}
Cw_y2 y2 0 {0.15f*wscale*cfac}
Cw_y3 y3 0 {0.15f*wscale*cfac}
Cw_y4 y4 0 {0.15f*wscale*cfac}
Cw_q q 0 {0.15f*wscale*cfac}
.ends enc_retime

* next-state logic of one side (private to enc): from the other latch's state s (true) and sn (complement)
* and the data bit d: outputs are the complements of next_a/b/c (the latch's TG stores them, its q is true)
.subckt enc_next vdd vss s_a s_b s_c sn_a sn_b sn_c d rst nx_a nx_b nx_c
* db: inverter, 2 fins, drives three AOI22 db inputs (6 fins); d itself comes from ser's 3-fin output
Ndbp db d vdd vdd pmos_lvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Ndbn db d vss vss nmos_lvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
* one-hot decodes oX = s_X & !s_Y & !s_Z & !rst = nor(nand3(s_X, sn_Y, sn_Z), rst), slvt. They sit in the state
* loop (latch -> decode -> AOI22 -> the other latch, once a half period): with 1-fin lvt nand3s and 2-fin lvt nor
* stacks next_a settled 2.6 ps before its latch closed at ss_hot (doc/notes/018)
* nand3: 2 fins
Nt_ap1 t_a s_a vdd vdd pmos_slvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Nt_ap2 t_a sn_b vdd vdd pmos_slvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Nt_ap3 t_a sn_c vdd vdd pmos_slvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Nt_an1 t_a s_a n1a vss nmos_slvt nfin=2 asej=2.21e-16 adej=4.42e-16 psej=6.8e-08 pdej=1.49e-07
Nt_an2 n1a sn_b n2a vss nmos_slvt nfin=2 asej=2.21e-16 adej=2.21e-16 psej=6.8e-08 pdej=6.8e-08
Nt_an3 n2a sn_c vss vss nmos_slvt nfin=2 asej=4.42e-16 adej=2.21e-16 psej=1.49e-07 pdej=6.8e-08
Nt_bp1 t_b s_b vdd vdd pmos_slvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Nt_bp2 t_b sn_c vdd vdd pmos_slvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Nt_bp3 t_b sn_a vdd vdd pmos_slvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Nt_bn1 t_b s_b n1b vss nmos_slvt nfin=2 asej=2.21e-16 adej=4.42e-16 psej=6.8e-08 pdej=1.49e-07
Nt_bn2 n1b sn_c n2b vss nmos_slvt nfin=2 asej=2.21e-16 adej=2.21e-16 psej=6.8e-08 pdej=6.8e-08
Nt_bn3 n2b sn_a vss vss nmos_slvt nfin=2 asej=4.42e-16 adej=2.21e-16 psej=1.49e-07 pdej=6.8e-08
Nt_cp1 t_c s_c vdd vdd pmos_slvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Nt_cp2 t_c sn_a vdd vdd pmos_slvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Nt_cp3 t_c sn_b vdd vdd pmos_slvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Nt_cn1 t_c s_c n1c vss nmos_slvt nfin=2 asej=2.21e-16 adej=4.42e-16 psej=6.8e-08 pdej=1.49e-07
Nt_cn2 n1c sn_a n2c vss nmos_slvt nfin=2 asej=2.21e-16 adej=2.21e-16 psej=6.8e-08 pdej=6.8e-08
Nt_cn3 n2c sn_b vss vss nmos_slvt nfin=2 asej=4.42e-16 adej=2.21e-16 psej=1.49e-07 pdej=6.8e-08
* oX = nor(t_X, rst): 2 fins nmos, 4-fin pmos stack for the 14 fins on o_a
No_ap1 po_a rst vdd vdd pmos_slvt nfin=4 asej=8.84e-16 adej=4.42e-16 psej=2.98e-07 pdej=1.36e-07
No_ap2 o_a t_a po_a vdd pmos_slvt nfin=4 asej=4.42e-16 adej=8.84e-16 psej=1.36e-07 pdej=2.98e-07
No_an1 o_a t_a vss vss nmos_slvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
No_an2 o_a rst vss vss nmos_slvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
No_bp1 po_b rst vdd vdd pmos_slvt nfin=4 asej=8.84e-16 adej=4.42e-16 psej=2.98e-07 pdej=1.36e-07
No_bp2 o_b t_b po_b vdd pmos_slvt nfin=4 asej=4.42e-16 adej=8.84e-16 psej=1.36e-07 pdej=2.98e-07
No_bn1 o_b t_b vss vss nmos_slvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
No_bn2 o_b rst vss vss nmos_slvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
No_cp1 po_c rst vdd vdd pmos_slvt nfin=4 asej=8.84e-16 adej=4.42e-16 psej=2.98e-07 pdej=1.36e-07
No_cp2 o_c t_c po_c vdd pmos_slvt nfin=4 asej=4.42e-16 adej=8.84e-16 psej=1.36e-07 pdej=2.98e-07
No_cn1 o_c t_c vss vss nmos_slvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
No_cn2 o_c rst vss vss nmos_slvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
* next_a's terms: u1 = nor(oA,oB) (taken when d=1), u0 = nor(oA,oC) (d=0); as the o nors
Nu1p1 pu1 o_a vdd vdd pmos_slvt nfin=4 asej=8.84e-16 adej=4.42e-16 psej=2.98e-07 pdej=1.36e-07
Nu1p2 u1 o_b pu1 vdd pmos_slvt nfin=4 asej=4.42e-16 adej=8.84e-16 psej=1.36e-07 pdej=2.98e-07
Nu1n1 u1 o_a vss vss nmos_slvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Nu1n2 u1 o_b vss vss nmos_slvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Nu0p1 pu0 o_a vdd vdd pmos_slvt nfin=4 asej=8.84e-16 adej=4.42e-16 psej=2.98e-07 pdej=1.36e-07
Nu0p2 u0 o_c pu0 vdd pmos_slvt nfin=4 asej=4.42e-16 adej=8.84e-16 psej=1.36e-07 pdej=2.98e-07
Nu0n1 u0 o_a vss vss nmos_slvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Nu0n2 u0 o_c vss vss nmos_slvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
* AOI22 nx = !(d&x1 | db&x0), 2 fins slvt: drives the latch TG and storage node (d -> q, setup and hold needs:
* python3 -m toril.spicerun bench/ser_char.sp, enc_*)
* nx_a: x1=u1, x0=u0
Nxa_n1 nx_a d ka1 vss nmos_slvt nfin=2 asej=2.21e-16 adej=4.42e-16 psej=6.8e-08 pdej=1.49e-07
Nxa_n2 ka1 u1 vss vss nmos_slvt nfin=2 asej=4.42e-16 adej=2.21e-16 psej=1.49e-07 pdej=6.8e-08
Nxa_n3 nx_a db ka0 vss nmos_slvt nfin=2 asej=2.21e-16 adej=4.42e-16 psej=6.8e-08 pdej=1.49e-07
Nxa_n4 ka0 u0 vss vss nmos_slvt nfin=2 asej=4.42e-16 adej=2.21e-16 psej=1.49e-07 pdej=6.8e-08
Nxa_p1 pa d vdd vdd pmos_slvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Nxa_p2 pa u1 vdd vdd pmos_slvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Nxa_p3 nx_a db pa vdd pmos_slvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Nxa_p4 nx_a u0 pa vdd pmos_slvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
* nx_b: x1=oA, x0=oC
Nxb_n1 nx_b d kb1 vss nmos_slvt nfin=2 asej=2.21e-16 adej=4.42e-16 psej=6.8e-08 pdej=1.49e-07
Nxb_n2 kb1 o_a vss vss nmos_slvt nfin=2 asej=4.42e-16 adej=2.21e-16 psej=1.49e-07 pdej=6.8e-08
Nxb_n3 nx_b db kb0 vss nmos_slvt nfin=2 asej=2.21e-16 adej=4.42e-16 psej=6.8e-08 pdej=1.49e-07
Nxb_n4 kb0 o_c vss vss nmos_slvt nfin=2 asej=4.42e-16 adej=2.21e-16 psej=1.49e-07 pdej=6.8e-08
Nxb_p1 pb d vdd vdd pmos_slvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Nxb_p2 pb o_a vdd vdd pmos_slvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Nxb_p3 nx_b db pb vdd pmos_slvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Nxb_p4 nx_b o_c pb vdd pmos_slvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
* nx_c: x1=oB, x0=oA
Nxc_n1 nx_c d kc1 vss nmos_slvt nfin=2 asej=2.21e-16 adej=4.42e-16 psej=6.8e-08 pdej=1.49e-07
Nxc_n2 kc1 o_b vss vss nmos_slvt nfin=2 asej=4.42e-16 adej=2.21e-16 psej=1.49e-07 pdej=6.8e-08
Nxc_n3 nx_c db kc0 vss nmos_slvt nfin=2 asej=2.21e-16 adej=4.42e-16 psej=6.8e-08 pdej=1.49e-07
Nxc_n4 kc0 o_a vss vss nmos_slvt nfin=2 asej=4.42e-16 adej=2.21e-16 psej=1.49e-07 pdej=6.8e-08
Nxc_p1 pc d vdd vdd pmos_slvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Nxc_p2 pc o_b vdd vdd pmos_slvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Nxc_p3 nx_c db pc vdd pmos_slvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Nxc_p4 nx_c o_a pc vdd pmos_slvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Cw_db db 0 {0.15f*wscale*cfac}
Cw_t_a t_a 0 {0.15f*wscale*cfac}
Cw_t_b t_b 0 {0.15f*wscale*cfac}
Cw_t_c t_c 0 {0.15f*wscale*cfac}
Cw_n1a n1a 0 {0.15f*wscale*cfac}
Cw_n2a n2a 0 {0.15f*wscale*cfac}
Cw_n1b n1b 0 {0.15f*wscale*cfac}
Cw_n2b n2b 0 {0.15f*wscale*cfac}
Cw_n1c n1c 0 {0.15f*wscale*cfac}
Cw_n2c n2c 0 {0.15f*wscale*cfac}
Cw_po_a po_a 0 {0.15f*wscale*cfac}
Cw_po_b po_b 0 {0.15f*wscale*cfac}
Cw_po_c po_c 0 {0.15f*wscale*cfac}
Cw_o_a o_a 0 {0.15f*wscale*cfac}
Cw_o_b o_b 0 {0.15f*wscale*cfac}
Cw_o_c o_c 0 {0.15f*wscale*cfac}
Cw_pu1 pu1 0 {0.15f*wscale*cfac}
Cw_pu0 pu0 0 {0.15f*wscale*cfac}
Cw_u1 u1 0 {0.15f*wscale*cfac}
Cw_u0 u0 0 {0.15f*wscale*cfac}
Cw_ka1 ka1 0 {0.15f*wscale*cfac}
Cw_ka0 ka0 0 {0.15f*wscale*cfac}
Cw_kb1 kb1 0 {0.15f*wscale*cfac}
Cw_kb0 kb0 0 {0.15f*wscale*cfac}
Cw_kc1 kc1 0 {0.15f*wscale*cfac}
Cw_kc0 kc0 0 {0.15f*wscale*cfac}
Cw_pa pa 0 {0.15f*wscale*cfac}
Cw_pb pb 0 {0.15f*wscale*cfac}
Cw_pc pc 0 {0.15f*wscale*cfac}
Cw_nx_a nx_a 0 {0.15f*wscale*cfac}
Cw_nx_b nx_b 0 {0.15f*wscale*cfac}
Cw_nx_c nx_c 0 {0.15f*wscale*cfac}
.ends enc_next

* static TG latch (private to enc): x = d while en high; q = !x (true state bit when d is next's complement)
.subckt enc_lat vdd vss d en enb q x
* TG 2 fins: ~3 ps into the storage node
Ntgn d en x vss nmos_lvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Ntgp d enb x vdd pmos_lvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
* q inverter 2 fins slvt (in the state loop): drives a 2-fin mux input, a nand3 input of the other side's decode
* and the keeper
Nqp q x vdd vdd pmos_slvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Nqn q x vss vss nmos_slvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
* keeper q -> x, on while en low; rvt 1 fin, weaker than the AOI through the TG
Nkp1 pk q vdd vdd pmos_rvt nfin=1 asej=2.21e-16 adej=1.105e-16 psej=7.45e-08 pdej=3.4e-08
Nkp2 x en pk vdd pmos_rvt nfin=1 asej=1.105e-16 adej=2.21e-16 psej=3.4e-08 pdej=7.45e-08
Nkn2 x enb nk vss nmos_rvt nfin=1 asej=1.105e-16 adej=2.21e-16 psej=3.4e-08 pdej=7.45e-08
Nkn1 nk q vss vss nmos_rvt nfin=1 asej=2.21e-16 adej=1.105e-16 psej=7.45e-08 pdej=3.4e-08
Cw_x x 0 {0.15f*wscale*cfac}
Cw_q q 0 {0.15f*wscale*cfac}
Cw_pk pk 0 {0.15f*wscale*cfac}
Cw_nk nk 0 {0.15f*wscale*cfac}
.ends enc_lat

* output mux of one wire (private to enc): y = s ? a : b, clocked inverters 2 fins onto m, output 4 fins
* ck6g4 edge at enc -> symbol edge 15.5..17.2 ps at tt (schematic, clk_to_out_ps, python3 bench/o5_ser_enc.py)
.subckt enc_omux vdd vss a b s sb y
Nap1 pa a vdd vdd pmos_lvt nfin=2 asej=4.42e-16 adej=2.21e-16 psej=1.49e-07 pdej=6.8e-08
Nap2 m sb pa vdd pmos_lvt nfin=2 asej=2.21e-16 adej=4.42e-16 psej=6.8e-08 pdej=1.49e-07
Nan2 m s na vss nmos_lvt nfin=2 asej=2.21e-16 adej=4.42e-16 psej=6.8e-08 pdej=1.49e-07
Nan1 na a vss vss nmos_lvt nfin=2 asej=4.42e-16 adej=2.21e-16 psej=1.49e-07 pdej=6.8e-08
Nbp1 pb b vdd vdd pmos_lvt nfin=2 asej=4.42e-16 adej=2.21e-16 psej=1.49e-07 pdej=6.8e-08
Nbp2 m s pb vdd pmos_lvt nfin=2 asej=2.21e-16 adej=4.42e-16 psej=6.8e-08 pdej=1.49e-07
Nbn2 m sb nb vss nmos_lvt nfin=2 asej=2.21e-16 adej=4.42e-16 psej=6.8e-08 pdej=1.49e-07
Nbn1 nb b vss vss nmos_lvt nfin=2 asej=4.42e-16 adej=2.21e-16 psej=1.49e-07 pdej=6.8e-08
* output inverter 4 fins: drives drv's input (bench load: 4-fin inverter + wire, ~0.5 fF)
Nyp y m vdd vdd pmos_lvt nfin=4 asej=8.84e-16 adej=8.84e-16 psej=2.98e-07 pdej=2.98e-07
Nyn y m vss vss nmos_lvt nfin=4 asej=8.84e-16 adej=8.84e-16 psej=2.98e-07 pdej=2.98e-07
Cw_pa pa 0 {0.15f*wscale*cfac}
Cw_na na 0 {0.15f*wscale*cfac}
Cw_pb pb 0 {0.15f*wscale*cfac}
Cw_nb nb 0 {0.15f*wscale*cfac}
Cw_m m 0 {0.15f*wscale*cfac}
Cw_y y 0 {0.15f*wscale*cfac}
.ends enc_omux
