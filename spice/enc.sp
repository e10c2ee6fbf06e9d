* ======================================================================================================
* enc.sp: last 2:1 of the serialiser and the three-phase state
* ======================================================================================================
* The state S is one-hot (A, B or C). rot(S, 1) steps it clockwise (A to B to C to A), rot(S, 0) the other way.
.subckt enc vdd vss de do ck6g4 ck6g4b rst sa sb sc

* --- bit flop -----------------------------------------------------------------------------------------
* de and do taken at each ck6g4 fall and held a whole period as de1 and do1. ser changes them about 60 ps
* after a fall, too late for logic behind them to close at the next fall (note 167).
* master transparent while ck6g4 is high (q the complement), slave while low (q the bit)
Xfm_e vdd vss de ck6g4 ck6g4b dem xfme enc_lat
Xfs_e vdd vss dem ck6g4b ck6g4 de1 xfse enc_lat
Xfm_o vdd vss do ck6g4 ck6g4b dom xfmo enc_lat
Xfs_o vdd vss dom ck6g4b ck6g4 do1 xfso enc_lat

* --- reset --------------------------------------------------------------------------------------------
* rst sets latches A and B to A at their q at once. The decodes see rsts = rst or its flopped copy, so they are
* let go a latch delay after a fall. Released straight into the decodes 56 ps before a fall, rst left latch L
* between two states (note 167).
Xfm_r vdd vss rst ck6g4 ck6g4b rstm xfmr enc_lat
Xfs_r vdd vss rstm ck6g4b ck6g4 rst1 xfsr enc_lat
Xor vdd vss rst rst1 rsts enc_or
Xrb vdd vss rst rstb enc_inv

* --- side A -------------------------------------------------------------------------------------------
* S_A = rot(S_B, de1), outside the state loop, latch A transparent while ck6g4 is high
Xda vdd vss qba qbb qbc xba xbb xbc de1 rsts nxaa nxab nxac enc_next
Xla_a vdd vss nxaa ck6g4 ck6g4b rstb qaa xaa enc_lat1
Xla_b vdd vss nxab ck6g4 ck6g4b rst qab xab enc_lat0
Xla_c vdd vss nxac ck6g4 ck6g4b rst qac xac enc_lat0

* --- look-ahead ---------------------------------------------------------------------------------------
* T = rot(rot(S_B, de1), do1), the state two symbols on, latch L transparent while ck6g4 is high. The loop
* from latch B through the decode and both muxes to L has a whole period (note 167).
Xdl vdd vss qba qbb qbc xba xbb xbc de1 do1 rsts nxla nxlb nxlc enc_next2
* L stores T true, so its q is the complement latch B stores
Xll_a vdd vss nxla ck6g4 ck6g4b nxba xla enc_lat
Xll_b vdd vss nxlb ck6g4 ck6g4b nxbb xlb enc_lat
Xll_c vdd vss nxlc ck6g4 ck6g4b nxbc xlc enc_lat

* --- latch B ------------------------------------------------------------------------------------------
* S_B = T, transparent while ck6g4 is low
Xlb_a vdd vss nxba ck6g4b ck6g4 rstb qba xba enc_lat1
Xlb_b vdd vss nxbb ck6g4b ck6g4 rst qbb xbb enc_lat0
Xlb_c vdd vss nxbc ck6g4b ck6g4 rst qbc xbc enc_lat0

* --- output mux ---------------------------------------------------------------------------------------
* sa sb sc = S_B while ck6g4 is high, S_A while low, so a symbol leaves one mux delay after each edge
Xo_a vdd vss qba qaa ck6g4 ck6g4b sa enc_omux
Xo_b vdd vss qbb qab ck6g4 ck6g4b sb enc_omux
Xo_c vdd vss qbc qac ck6g4 ck6g4b sc enc_omux
.ends enc

* --- reset logic --------------------------------------------------------------------------------------
* rst's complement for the set latches' nand2s (2 x 6 fins), lvt 2 fins
.subckt enc_inv vdd vss a y
Np y a vdd vdd pmos_lvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Nn y a vss vss nmos_lvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Cw_y y 0 {0.15f*wscale*cfac}
.ends enc_inv

* rsts = rst or its flopped copy, nor2 then inverter, lvt
.subckt enc_or vdd vss a b y
Np1 pr a vdd vdd pmos_lvt nfin=4 asej=8.84e-16 adej=4.42e-16 psej=2.98e-07 pdej=1.36e-07
Np2 r b pr vdd pmos_lvt nfin=4 asej=4.42e-16 adej=8.84e-16 psej=1.36e-07 pdej=2.98e-07
Nn1 r a vss vss nmos_lvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Nn2 r b vss vss nmos_lvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
* inverter 6 fins into the six decode nors' rst inputs (42 fins) and wire
Nyp y r vdd vdd pmos_lvt nfin=6 asej=1.326e-15 adej=1.326e-15 psej=4.47e-07 pdej=4.47e-07
Nyn y r vss vss nmos_lvt nfin=6 asej=1.326e-15 adej=1.326e-15 psej=4.47e-07 pdej=4.47e-07
Cw_pr pr 0 {0.15f*wscale*cfac}
Cw_r r 0 {0.15f*wscale*cfac}
Cw_y y 0 {0.15f*wscale*cfac}
.ends enc_or

* --- look-ahead next state ----------------------------------------------------------------------------
* T = rot(rot(S, de), do) from the held state s (true), sn (complement) and both bits, as true values
* (latch L's TG stores them). de = do = 0 is one clockwise step, de = do = 1 one counter-clockwise step and
* de != do leaves the state. A mux on do, then one on de, behind the one-hot decodes oX (0 under rst):
*   next_b = de ? (do ? oC : oB) : (do ? oB : oA)      next_c = de ? (do ? oA : oC) : (do ? oC : oB)
*   next_a = nor(next_b, next_c), so a non-one-hot S and rst give A.
* The bits come a latch delay after the fall, after the state. de passes two gates to L (deb, OAI22), do three
* (dob, AOI22, OAI22), and a fourth (the nor) for next_a.
.subckt enc_next2 vdd vss s_a s_b s_c sn_a sn_b sn_c de do rst nt_a nt_b nt_c
* deb 2 fins slvt into two OAI22 inputs (12 fins), dob 3 fins into four AOI22 inputs (24 fins), off the loop
Ndebp deb de vdd vdd pmos_slvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Ndebn deb de vss vss nmos_slvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Ndobp dob do vdd vdd pmos_slvt nfin=3 asej=6.63e-16 adej=6.63e-16 psej=2.235e-07 pdej=2.235e-07
Ndobn dob do vss vss nmos_slvt nfin=3 asej=6.63e-16 adej=6.63e-16 psej=2.235e-07 pdej=2.235e-07
* One-hot decodes oX = nor(nand3(s_X, sn_Y, sn_Z), rst), slvt, as in enc_next. In the loop, so nand3 3 fins
* and the nor's pmos stack 6 fins for up to 18 fins on an o. With 2 and 4 fins the loop closed late at ss_hot
* with doubled wires (note 167).
Nt_ap1 t_a s_a vdd vdd pmos_slvt nfin=3 asej=6.63e-16 adej=6.63e-16 psej=2.235e-07 pdej=2.235e-07
Nt_ap2 t_a sn_b vdd vdd pmos_slvt nfin=3 asej=6.63e-16 adej=6.63e-16 psej=2.235e-07 pdej=2.235e-07
Nt_ap3 t_a sn_c vdd vdd pmos_slvt nfin=3 asej=6.63e-16 adej=6.63e-16 psej=2.235e-07 pdej=2.235e-07
Nt_an1 t_a s_a n1a vss nmos_slvt nfin=3 asej=3.315e-16 adej=6.63e-16 psej=1.02e-07 pdej=2.235e-07
Nt_an2 n1a sn_b n2a vss nmos_slvt nfin=3 asej=3.315e-16 adej=3.315e-16 psej=1.02e-07 pdej=1.02e-07
Nt_an3 n2a sn_c vss vss nmos_slvt nfin=3 asej=6.63e-16 adej=3.315e-16 psej=2.235e-07 pdej=1.02e-07
No_ap1 po_a rst vdd vdd pmos_slvt nfin=6 asej=1.326e-15 adej=6.63e-16 psej=4.47e-07 pdej=2.04e-07
No_ap2 o_a t_a po_a vdd pmos_slvt nfin=6 asej=6.63e-16 adej=1.326e-15 psej=2.04e-07 pdej=4.47e-07
No_an1 o_a t_a vss vss nmos_slvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
No_an2 o_a rst vss vss nmos_slvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Nt_bp1 t_b s_b vdd vdd pmos_slvt nfin=3 asej=6.63e-16 adej=6.63e-16 psej=2.235e-07 pdej=2.235e-07
Nt_bp2 t_b sn_c vdd vdd pmos_slvt nfin=3 asej=6.63e-16 adej=6.63e-16 psej=2.235e-07 pdej=2.235e-07
Nt_bp3 t_b sn_a vdd vdd pmos_slvt nfin=3 asej=6.63e-16 adej=6.63e-16 psej=2.235e-07 pdej=2.235e-07
Nt_bn1 t_b s_b n1b vss nmos_slvt nfin=3 asej=3.315e-16 adej=6.63e-16 psej=1.02e-07 pdej=2.235e-07
Nt_bn2 n1b sn_c n2b vss nmos_slvt nfin=3 asej=3.315e-16 adej=3.315e-16 psej=1.02e-07 pdej=1.02e-07
Nt_bn3 n2b sn_a vss vss nmos_slvt nfin=3 asej=6.63e-16 adej=3.315e-16 psej=2.235e-07 pdej=1.02e-07
No_bp1 po_b rst vdd vdd pmos_slvt nfin=6 asej=1.326e-15 adej=6.63e-16 psej=4.47e-07 pdej=2.04e-07
No_bp2 o_b t_b po_b vdd pmos_slvt nfin=6 asej=6.63e-16 adej=1.326e-15 psej=2.04e-07 pdej=4.47e-07
No_bn1 o_b t_b vss vss nmos_slvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
No_bn2 o_b rst vss vss nmos_slvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Nt_cp1 t_c s_c vdd vdd pmos_slvt nfin=3 asej=6.63e-16 adej=6.63e-16 psej=2.235e-07 pdej=2.235e-07
Nt_cp2 t_c sn_a vdd vdd pmos_slvt nfin=3 asej=6.63e-16 adej=6.63e-16 psej=2.235e-07 pdej=2.235e-07
Nt_cp3 t_c sn_b vdd vdd pmos_slvt nfin=3 asej=6.63e-16 adej=6.63e-16 psej=2.235e-07 pdej=2.235e-07
Nt_cn1 t_c s_c n1c vss nmos_slvt nfin=3 asej=3.315e-16 adej=6.63e-16 psej=1.02e-07 pdej=2.235e-07
Nt_cn2 n1c sn_a n2c vss nmos_slvt nfin=3 asej=3.315e-16 adej=3.315e-16 psej=1.02e-07 pdej=1.02e-07
Nt_cn3 n2c sn_b vss vss nmos_slvt nfin=3 asej=6.63e-16 adej=3.315e-16 psej=2.235e-07 pdej=1.02e-07
No_cp1 po_c rst vdd vdd pmos_slvt nfin=6 asej=1.326e-15 adej=6.63e-16 psej=4.47e-07 pdej=2.04e-07
No_cp2 o_c t_c po_c vdd pmos_slvt nfin=6 asej=6.63e-16 adej=1.326e-15 psej=2.04e-07 pdej=4.47e-07
No_cn1 o_c t_c vss vss nmos_slvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
No_cn2 o_c rst vss vss nmos_slvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
* mux on do, AOI22 y = !(do & x1 | dob & x0), 3 fins slvt in the loop, do at the output side of the stacks
*   p1b = !(do ? oC : oB)  p0b = !(do ? oB : oA)  p1c = !(do ? oA : oC)  p0c = !(do ? oC : oB)
Np1bn1 p1b do kp1b1 vss nmos_slvt nfin=3 asej=3.315e-16 adej=6.63e-16 psej=1.02e-07 pdej=2.235e-07
Np1bn2 kp1b1 o_c vss vss nmos_slvt nfin=3 asej=6.63e-16 adej=3.315e-16 psej=2.235e-07 pdej=1.02e-07
Np1bn3 p1b dob kp1b0 vss nmos_slvt nfin=3 asej=3.315e-16 adej=6.63e-16 psej=1.02e-07 pdej=2.235e-07
Np1bn4 kp1b0 o_b vss vss nmos_slvt nfin=3 asej=6.63e-16 adej=3.315e-16 psej=2.235e-07 pdej=1.02e-07
Np1bp1 qp1b do vdd vdd pmos_slvt nfin=3 asej=6.63e-16 adej=6.63e-16 psej=2.235e-07 pdej=2.235e-07
Np1bp2 qp1b o_c vdd vdd pmos_slvt nfin=3 asej=6.63e-16 adej=6.63e-16 psej=2.235e-07 pdej=2.235e-07
Np1bp3 p1b dob qp1b vdd pmos_slvt nfin=3 asej=6.63e-16 adej=6.63e-16 psej=2.235e-07 pdej=2.235e-07
Np1bp4 p1b o_b qp1b vdd pmos_slvt nfin=3 asej=6.63e-16 adej=6.63e-16 psej=2.235e-07 pdej=2.235e-07
Np0bn1 p0b do kp0b1 vss nmos_slvt nfin=3 asej=3.315e-16 adej=6.63e-16 psej=1.02e-07 pdej=2.235e-07
Np0bn2 kp0b1 o_b vss vss nmos_slvt nfin=3 asej=6.63e-16 adej=3.315e-16 psej=2.235e-07 pdej=1.02e-07
Np0bn3 p0b dob kp0b0 vss nmos_slvt nfin=3 asej=3.315e-16 adej=6.63e-16 psej=1.02e-07 pdej=2.235e-07
Np0bn4 kp0b0 o_a vss vss nmos_slvt nfin=3 asej=6.63e-16 adej=3.315e-16 psej=2.235e-07 pdej=1.02e-07
Np0bp1 qp0b do vdd vdd pmos_slvt nfin=3 asej=6.63e-16 adej=6.63e-16 psej=2.235e-07 pdej=2.235e-07
Np0bp2 qp0b o_b vdd vdd pmos_slvt nfin=3 asej=6.63e-16 adej=6.63e-16 psej=2.235e-07 pdej=2.235e-07
Np0bp3 p0b dob qp0b vdd pmos_slvt nfin=3 asej=6.63e-16 adej=6.63e-16 psej=2.235e-07 pdej=2.235e-07
Np0bp4 p0b o_a qp0b vdd pmos_slvt nfin=3 asej=6.63e-16 adej=6.63e-16 psej=2.235e-07 pdej=2.235e-07
Np1cn1 p1c do kp1c1 vss nmos_slvt nfin=3 asej=3.315e-16 adej=6.63e-16 psej=1.02e-07 pdej=2.235e-07
Np1cn2 kp1c1 o_a vss vss nmos_slvt nfin=3 asej=6.63e-16 adej=3.315e-16 psej=2.235e-07 pdej=1.02e-07
Np1cn3 p1c dob kp1c0 vss nmos_slvt nfin=3 asej=3.315e-16 adej=6.63e-16 psej=1.02e-07 pdej=2.235e-07
Np1cn4 kp1c0 o_c vss vss nmos_slvt nfin=3 asej=6.63e-16 adej=3.315e-16 psej=2.235e-07 pdej=1.02e-07
Np1cp1 qp1c do vdd vdd pmos_slvt nfin=3 asej=6.63e-16 adej=6.63e-16 psej=2.235e-07 pdej=2.235e-07
Np1cp2 qp1c o_a vdd vdd pmos_slvt nfin=3 asej=6.63e-16 adej=6.63e-16 psej=2.235e-07 pdej=2.235e-07
Np1cp3 p1c dob qp1c vdd pmos_slvt nfin=3 asej=6.63e-16 adej=6.63e-16 psej=2.235e-07 pdej=2.235e-07
Np1cp4 p1c o_c qp1c vdd pmos_slvt nfin=3 asej=6.63e-16 adej=6.63e-16 psej=2.235e-07 pdej=2.235e-07
Np0cn1 p0c do kp0c1 vss nmos_slvt nfin=3 asej=3.315e-16 adej=6.63e-16 psej=1.02e-07 pdej=2.235e-07
Np0cn2 kp0c1 o_c vss vss nmos_slvt nfin=3 asej=6.63e-16 adej=3.315e-16 psej=2.235e-07 pdej=1.02e-07
Np0cn3 p0c dob kp0c0 vss nmos_slvt nfin=3 asej=3.315e-16 adej=6.63e-16 psej=1.02e-07 pdej=2.235e-07
Np0cn4 kp0c0 o_b vss vss nmos_slvt nfin=3 asej=6.63e-16 adej=3.315e-16 psej=2.235e-07 pdej=1.02e-07
Np0cp1 qp0c do vdd vdd pmos_slvt nfin=3 asej=6.63e-16 adej=6.63e-16 psej=2.235e-07 pdej=2.235e-07
Np0cp2 qp0c o_c vdd vdd pmos_slvt nfin=3 asej=6.63e-16 adej=6.63e-16 psej=2.235e-07 pdej=2.235e-07
Np0cp3 p0c dob qp0c vdd pmos_slvt nfin=3 asej=6.63e-16 adej=6.63e-16 psej=2.235e-07 pdej=2.235e-07
Np0cp4 p0c o_b qp0c vdd pmos_slvt nfin=3 asej=6.63e-16 adej=6.63e-16 psej=2.235e-07 pdej=2.235e-07
* Mux on de, OAI22 next = !((deb | p1) & (de | p0)) = de ? !p1 : !p0, slvt, de at the output side. nmos 2 fins,
* pmos stacks 4 fins because with 2 the rise took 100 ps at ss_hot with doubled wires. Into latch L's TG and the
* nor (12 fins).
Nxbp1 nt_b deb uxb1 vdd pmos_slvt nfin=4 asej=4.42e-16 adej=8.84e-16 psej=1.36e-07 pdej=2.98e-07
Nxbp2 uxb1 p1b vdd vdd pmos_slvt nfin=4 asej=8.84e-16 adej=4.42e-16 psej=2.98e-07 pdej=1.36e-07
Nxbp3 nt_b de uxb0 vdd pmos_slvt nfin=4 asej=4.42e-16 adej=8.84e-16 psej=1.36e-07 pdej=2.98e-07
Nxbp4 uxb0 p0b vdd vdd pmos_slvt nfin=4 asej=8.84e-16 adej=4.42e-16 psej=2.98e-07 pdej=1.36e-07
Nxbn1 nt_b deb vxb vss nmos_slvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Nxbn2 nt_b p1b vxb vss nmos_slvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Nxbn3 vxb de vss vss nmos_slvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Nxbn4 vxb p0b vss vss nmos_slvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Nxcp1 nt_c deb uxc1 vdd pmos_slvt nfin=4 asej=4.42e-16 adej=8.84e-16 psej=1.36e-07 pdej=2.98e-07
Nxcp2 uxc1 p1c vdd vdd pmos_slvt nfin=4 asej=8.84e-16 adej=4.42e-16 psej=2.98e-07 pdej=1.36e-07
Nxcp3 nt_c de uxc0 vdd pmos_slvt nfin=4 asej=4.42e-16 adej=8.84e-16 psej=1.36e-07 pdej=2.98e-07
Nxcp4 uxc0 p0c vdd vdd pmos_slvt nfin=4 asej=8.84e-16 adej=4.42e-16 psej=2.98e-07 pdej=1.36e-07
Nxcn1 nt_c deb vxc vss nmos_slvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Nxcn2 nt_c p1c vxc vss nmos_slvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Nxcn3 vxc de vss vss nmos_slvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Nxcn4 vxc p0c vss vss nmos_slvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
* next_a = nor(next_b, next_c), pmos stack 6 fins, nmos 2 fins slvt, onto latch L's TG
Nap1 pna nt_b vdd vdd pmos_slvt nfin=6 asej=1.326e-15 adej=6.63e-16 psej=4.47e-07 pdej=2.04e-07
Nap2 nt_a nt_c pna vdd pmos_slvt nfin=6 asej=6.63e-16 adej=1.326e-15 psej=2.04e-07 pdej=4.47e-07
Nan1 nt_a nt_b vss vss nmos_slvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Nan2 nt_a nt_c vss vss nmos_slvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
* wire loads
Cw_deb deb 0 {0.15f*wscale*cfac}
Cw_dob dob 0 {0.15f*wscale*cfac}
Cw_t_a t_a 0 {0.15f*wscale*cfac}
Cw_n1a n1a 0 {0.15f*wscale*cfac}
Cw_n2a n2a 0 {0.15f*wscale*cfac}
Cw_po_a po_a 0 {0.15f*wscale*cfac}
Cw_o_a o_a 0 {0.15f*wscale*cfac}
Cw_t_b t_b 0 {0.15f*wscale*cfac}
Cw_n1b n1b 0 {0.15f*wscale*cfac}
Cw_n2b n2b 0 {0.15f*wscale*cfac}
Cw_po_b po_b 0 {0.15f*wscale*cfac}
Cw_o_b o_b 0 {0.15f*wscale*cfac}
Cw_t_c t_c 0 {0.15f*wscale*cfac}
Cw_n1c n1c 0 {0.15f*wscale*cfac}
Cw_n2c n2c 0 {0.15f*wscale*cfac}
Cw_po_c po_c 0 {0.15f*wscale*cfac}
Cw_o_c o_c 0 {0.15f*wscale*cfac}
Cw_kp1b1 kp1b1 0 {0.15f*wscale*cfac}
Cw_kp1b0 kp1b0 0 {0.15f*wscale*cfac}
Cw_qp1b qp1b 0 {0.15f*wscale*cfac}
Cw_p1b p1b 0 {0.15f*wscale*cfac}
Cw_kp0b1 kp0b1 0 {0.15f*wscale*cfac}
Cw_kp0b0 kp0b0 0 {0.15f*wscale*cfac}
Cw_qp0b qp0b 0 {0.15f*wscale*cfac}
Cw_p0b p0b 0 {0.15f*wscale*cfac}
Cw_kp1c1 kp1c1 0 {0.15f*wscale*cfac}
Cw_kp1c0 kp1c0 0 {0.15f*wscale*cfac}
Cw_qp1c qp1c 0 {0.15f*wscale*cfac}
Cw_p1c p1c 0 {0.15f*wscale*cfac}
Cw_kp0c1 kp0c1 0 {0.15f*wscale*cfac}
Cw_kp0c0 kp0c0 0 {0.15f*wscale*cfac}
Cw_qp0c qp0c 0 {0.15f*wscale*cfac}
Cw_p0c p0c 0 {0.15f*wscale*cfac}
Cw_uxb1 uxb1 0 {0.15f*wscale*cfac}
Cw_uxb0 uxb0 0 {0.15f*wscale*cfac}
Cw_vxb vxb 0 {0.15f*wscale*cfac}
Cw_nx_b nt_b 0 {0.15f*wscale*cfac}
Cw_uxc1 uxc1 0 {0.15f*wscale*cfac}
Cw_uxc0 uxc0 0 {0.15f*wscale*cfac}
Cw_vxc vxc 0 {0.15f*wscale*cfac}
Cw_nx_c nt_c 0 {0.15f*wscale*cfac}
Cw_pna pna 0 {0.15f*wscale*cfac}
Cw_nx_a nt_a 0 {0.15f*wscale*cfac}
.ends enc_next2

* --- side A next state --------------------------------------------------------------------------------
* rot(S, d) from the other latch's state s (true), sn (complement) and the bit d, as complements of next_a/b/c
* (the latch's TG stores them and its q is true)
.subckt enc_next vdd vss s_a s_b s_c sn_a sn_b sn_c d rst nx_a nx_b nx_c
* db, inverter 2 fins into three AOI22 db inputs (12 fins). d is de1 from the bit flop.
Ndbp db d vdd vdd pmos_lvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Ndbn db d vss vss nmos_lvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
* One-hot decodes oX = s_X & !s_Y & !s_Z & !rst = nor(nand3(s_X, sn_Y, sn_Z), rst), slvt. Side A is outside
* the state loop and has a period. Its sizes are those the earlier half-period loop needed (note 018).
* nand3 2 fins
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
* oX = nor(t_X, rst), nmos 2 fins, 4-fin pmos stack for the 20 fins on o_a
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
* next_a's terms u1 = nor(oA, oB) (taken when d = 1), u0 = nor(oA, oC) (d = 0), sized as the o nors
Nu1p1 pu1 o_a vdd vdd pmos_slvt nfin=4 asej=8.84e-16 adej=4.42e-16 psej=2.98e-07 pdej=1.36e-07
Nu1p2 u1 o_b pu1 vdd pmos_slvt nfin=4 asej=4.42e-16 adej=8.84e-16 psej=1.36e-07 pdej=2.98e-07
Nu1n1 u1 o_a vss vss nmos_slvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Nu1n2 u1 o_b vss vss nmos_slvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Nu0p1 pu0 o_a vdd vdd pmos_slvt nfin=4 asej=8.84e-16 adej=4.42e-16 psej=2.98e-07 pdej=1.36e-07
Nu0p2 u0 o_c pu0 vdd pmos_slvt nfin=4 asej=4.42e-16 adej=8.84e-16 psej=1.36e-07 pdej=2.98e-07
Nu0n1 u0 o_a vss vss nmos_slvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Nu0n2 u0 o_c vss vss nmos_slvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
* AOI22 nx = !(d & x1 | db & x0), 2 fins slvt, into the latch's TG and storage node
* nx_a with x1 = u1, x0 = u0
Nxa_n1 nx_a d ka1 vss nmos_slvt nfin=2 asej=2.21e-16 adej=4.42e-16 psej=6.8e-08 pdej=1.49e-07
Nxa_n2 ka1 u1 vss vss nmos_slvt nfin=2 asej=4.42e-16 adej=2.21e-16 psej=1.49e-07 pdej=6.8e-08
Nxa_n3 nx_a db ka0 vss nmos_slvt nfin=2 asej=2.21e-16 adej=4.42e-16 psej=6.8e-08 pdej=1.49e-07
Nxa_n4 ka0 u0 vss vss nmos_slvt nfin=2 asej=4.42e-16 adej=2.21e-16 psej=1.49e-07 pdej=6.8e-08
Nxa_p1 pa d vdd vdd pmos_slvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Nxa_p2 pa u1 vdd vdd pmos_slvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Nxa_p3 nx_a db pa vdd pmos_slvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Nxa_p4 nx_a u0 pa vdd pmos_slvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
* nx_b with x1 = oA, x0 = oC
Nxb_n1 nx_b d kb1 vss nmos_slvt nfin=2 asej=2.21e-16 adej=4.42e-16 psej=6.8e-08 pdej=1.49e-07
Nxb_n2 kb1 o_a vss vss nmos_slvt nfin=2 asej=4.42e-16 adej=2.21e-16 psej=1.49e-07 pdej=6.8e-08
Nxb_n3 nx_b db kb0 vss nmos_slvt nfin=2 asej=2.21e-16 adej=4.42e-16 psej=6.8e-08 pdej=1.49e-07
Nxb_n4 kb0 o_c vss vss nmos_slvt nfin=2 asej=4.42e-16 adej=2.21e-16 psej=1.49e-07 pdej=6.8e-08
Nxb_p1 pb d vdd vdd pmos_slvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Nxb_p2 pb o_a vdd vdd pmos_slvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Nxb_p3 nx_b db pb vdd pmos_slvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Nxb_p4 nx_b o_c pb vdd pmos_slvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
* nx_c with x1 = oB, x0 = oA
Nxc_n1 nx_c d kc1 vss nmos_slvt nfin=2 asej=2.21e-16 adej=4.42e-16 psej=6.8e-08 pdej=1.49e-07
Nxc_n2 kc1 o_b vss vss nmos_slvt nfin=2 asej=4.42e-16 adej=2.21e-16 psej=1.49e-07 pdej=6.8e-08
Nxc_n3 nx_c db kc0 vss nmos_slvt nfin=2 asej=2.21e-16 adej=4.42e-16 psej=6.8e-08 pdej=1.49e-07
Nxc_n4 kc0 o_a vss vss nmos_slvt nfin=2 asej=4.42e-16 adej=2.21e-16 psej=1.49e-07 pdej=6.8e-08
Nxc_p1 pc d vdd vdd pmos_slvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Nxc_p2 pc o_b vdd vdd pmos_slvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Nxc_p3 nx_c db pc vdd pmos_slvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Nxc_p4 nx_c o_a pc vdd pmos_slvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
* wire loads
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

* --- latches ------------------------------------------------------------------------------------------
* static TG latch, x = d while en is high, q = !x (bit flop, reset flop, latch L)
.subckt enc_lat vdd vss d en enb q x
* TG 2 fins, ~3 ps into the storage node
Ntgn d en x vss nmos_lvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Ntgp d enb x vdd pmos_lvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
* q inverter 2 fins slvt. The bit flop's slave drives the decodes' bit inputs (de1 32 gate fins, do1 30),
* the reset flop's slave enc_or (6), a master or latch L the next latch's TG.
Nqp q x vdd vdd pmos_slvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Nqn q x vss vss nmos_slvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
* keeper from q to x, on while en is low, rvt 1 fin and weaker than the input through the TG
Nkp1 pk q vdd vdd pmos_rvt nfin=1 asej=2.21e-16 adej=1.105e-16 psej=7.45e-08 pdej=3.4e-08
Nkp2 x en pk vdd pmos_rvt nfin=1 asej=1.105e-16 adej=2.21e-16 psej=3.4e-08 pdej=7.45e-08
Nkn2 x enb nk vss nmos_rvt nfin=1 asej=1.105e-16 adej=2.21e-16 psej=3.4e-08 pdej=7.45e-08
Nkn1 nk q vss vss nmos_rvt nfin=1 asej=2.21e-16 adej=1.105e-16 psej=7.45e-08 pdej=3.4e-08
Cw_x x 0 {0.15f*wscale*cfac}
Cw_q q 0 {0.15f*wscale*cfac}
Cw_pk pk 0 {0.15f*wscale*cfac}
Cw_nk nk 0 {0.15f*wscale*cfac}
.ends enc_lat

* latch with q set by rst (latches A and B, bit a). q = nand(x, rb), so S_A and S_B show A a gate delay after
* rst rises, whatever the clock. x follows through the keeper, and the decodes behind see rsts, so the release
* leaves a consistent state.
.subckt enc_lat1 vdd vss d en enb rb q x
* TG 3 fins. In latch B the storage node x feeds four nand3 inputs of the two decodes (20 fins).
Ntgn d en x vss nmos_lvt nfin=3 asej=6.63e-16 adej=6.63e-16 psej=2.235e-07 pdej=2.235e-07
Ntgp d enb x vdd pmos_lvt nfin=3 asej=6.63e-16 adej=6.63e-16 psej=2.235e-07 pdej=2.235e-07
* q nand2 slvt, nmos stack 4 fins, pmos 2 fins
Nqp q x vdd vdd pmos_slvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Nqr q rb vdd vdd pmos_slvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Nqn q x mq vss nmos_slvt nfin=4 asej=4.42e-16 adej=8.84e-16 psej=1.36e-07 pdej=2.98e-07
Nqm mq rb vss vss nmos_slvt nfin=4 asej=8.84e-16 adej=4.42e-16 psej=2.98e-07 pdej=1.36e-07
* keeper as enc_lat's
Nkp1 pk q vdd vdd pmos_rvt nfin=1 asej=2.21e-16 adej=1.105e-16 psej=7.45e-08 pdej=3.4e-08
Nkp2 x en pk vdd pmos_rvt nfin=1 asej=1.105e-16 adej=2.21e-16 psej=3.4e-08 pdej=7.45e-08
Nkn2 x enb nk vss nmos_rvt nfin=1 asej=1.105e-16 adej=2.21e-16 psej=3.4e-08 pdej=7.45e-08
Nkn1 nk q vss vss nmos_rvt nfin=1 asej=2.21e-16 adej=1.105e-16 psej=7.45e-08 pdej=3.4e-08
Cw_x x 0 {0.15f*wscale*cfac}
Cw_q q 0 {0.15f*wscale*cfac}
Cw_pk pk 0 {0.15f*wscale*cfac}
Cw_nk nk 0 {0.15f*wscale*cfac}
Cw_mq mq 0 {0.15f*wscale*cfac}
.ends enc_lat1

* latch with q cleared by rst (latches A and B, bits b and c), q = nor(x, r), as enc_lat1
.subckt enc_lat0 vdd vss d en enb r q x
* TG 3 fins, as enc_lat1's
Ntgn d en x vss nmos_lvt nfin=3 asej=6.63e-16 adej=6.63e-16 psej=2.235e-07 pdej=2.235e-07
Ntgp d enb x vdd pmos_lvt nfin=3 asej=6.63e-16 adej=6.63e-16 psej=2.235e-07 pdej=2.235e-07
* q nor2 slvt, pmos stack 4 fins, nmos 2 fins
Nqm mq r vdd vdd pmos_slvt nfin=4 asej=8.84e-16 adej=4.42e-16 psej=2.98e-07 pdej=1.36e-07
Nqp q x mq vdd pmos_slvt nfin=4 asej=4.42e-16 adej=8.84e-16 psej=1.36e-07 pdej=2.98e-07
Nqn q x vss vss nmos_slvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Nqr q r vss vss nmos_slvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
* keeper as enc_lat's
Nkp1 pk q vdd vdd pmos_rvt nfin=1 asej=2.21e-16 adej=1.105e-16 psej=7.45e-08 pdej=3.4e-08
Nkp2 x en pk vdd pmos_rvt nfin=1 asej=1.105e-16 adej=2.21e-16 psej=3.4e-08 pdej=7.45e-08
Nkn2 x enb nk vss nmos_rvt nfin=1 asej=1.105e-16 adej=2.21e-16 psej=3.4e-08 pdej=7.45e-08
Nkn1 nk q vss vss nmos_rvt nfin=1 asej=2.21e-16 adej=1.105e-16 psej=7.45e-08 pdej=3.4e-08
Cw_x x 0 {0.15f*wscale*cfac}
Cw_q q 0 {0.15f*wscale*cfac}
Cw_pk pk 0 {0.15f*wscale*cfac}
Cw_nk nk 0 {0.15f*wscale*cfac}
Cw_mq mq 0 {0.15f*wscale*cfac}
.ends enc_lat0

* --- output mux ---------------------------------------------------------------------------------------
* one wire, y = s ? a : b, clocked inverters 2 fins onto m
.subckt enc_omux vdd vss a b s sb y
Nap1 pa a vdd vdd pmos_lvt nfin=2 asej=4.42e-16 adej=2.21e-16 psej=1.49e-07 pdej=6.8e-08
Nap2 m sb pa vdd pmos_lvt nfin=2 asej=2.21e-16 adej=4.42e-16 psej=6.8e-08 pdej=1.49e-07
Nan2 m s na vss nmos_lvt nfin=2 asej=2.21e-16 adej=4.42e-16 psej=6.8e-08 pdej=1.49e-07
Nan1 na a vss vss nmos_lvt nfin=2 asej=4.42e-16 adej=2.21e-16 psej=1.49e-07 pdej=6.8e-08
Nbp1 pb b vdd vdd pmos_lvt nfin=2 asej=4.42e-16 adej=2.21e-16 psej=1.49e-07 pdej=6.8e-08
Nbp2 m s pb vdd pmos_lvt nfin=2 asej=2.21e-16 adej=4.42e-16 psej=6.8e-08 pdej=1.49e-07
Nbn2 m sb nb vss nmos_lvt nfin=2 asej=2.21e-16 adej=4.42e-16 psej=6.8e-08 pdej=1.49e-07
Nbn1 nb b vss vss nmos_lvt nfin=2 asej=4.42e-16 adej=2.21e-16 psej=1.49e-07 pdej=6.8e-08
* output inverter 4 fins into drv's decode inputs (24-29 gate fins) and wire
Nyp y m vdd vdd pmos_lvt nfin=4 asej=8.84e-16 adej=8.84e-16 psej=2.98e-07 pdej=2.98e-07
Nyn y m vss vss nmos_lvt nfin=4 asej=8.84e-16 adej=8.84e-16 psej=2.98e-07 pdej=2.98e-07
Cw_pa pa 0 {0.15f*wscale*cfac}
Cw_na na 0 {0.15f*wscale*cfac}
Cw_pb pb 0 {0.15f*wscale*cfac}
Cw_nb nb 0 {0.15f*wscale*cfac}
Cw_m m 0 {0.15f*wscale*cfac}
Cw_y y 0 {0.15f*wscale*cfac}
.ends enc_omux
