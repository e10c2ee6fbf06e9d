* ======================================================================================================
* drv.sp: current-steering line driver, +2/-1/-1 mA
* ======================================================================================================
* A 2 mA source is steered into the high wire X, sink 1 (1 mA) onto the wire after X and sink 2 onto the wire
* before it. Each tail always delivers its current to some wire, so ia + ib + ic = 0 whatever the skew, and no
* wire is ever tied to a rail.
.subckt drv vdd vss sa sb sc nbias pbias pa pb pc

* --- decode -------------------------------------------------------------------------------------------
* a three-way latch per wire, eX = sX + eX.(no other input high). A new state sets in two gates and the old one
* clears in three, so each group makes before it breaks. A gap holds the last state, and sA has priority when
* all three are high, so the decode never drives three wires.
* hold enables NOR2, priority terms NAND2, lvt 2-4 fins, ~5 ps a gate
* nbc = not(sb or sc) holds A, nca holds B, nab holds C
Nnbc1 nbc sb vss vss nmos_lvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Nnbc2 nbc sc vss vss nmos_lvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Npbc1 xbc sb vdd vdd pmos_lvt nfin=4 asej=8.84e-16 adej=4.42e-16 psej=2.98e-07 pdej=1.36e-07
Npbc2 nbc sc xbc vdd pmos_lvt nfin=4 asej=4.42e-16 adej=8.84e-16 psej=1.36e-07 pdej=2.98e-07
Nnca1 nca sc vss vss nmos_lvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Nnca2 nca sa vss vss nmos_lvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Npca1 xca sc vdd vdd pmos_lvt nfin=4 asej=8.84e-16 adej=4.42e-16 psej=2.98e-07 pdej=1.36e-07
Npca2 nca sa xca vdd pmos_lvt nfin=4 asej=4.42e-16 adej=8.84e-16 psej=1.36e-07 pdej=2.98e-07
Nnab1 nab sa vss vss nmos_lvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Nnab2 nab sb vss vss nmos_lvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Npab1 xab sa vdd vdd pmos_lvt nfin=4 asej=8.84e-16 adej=4.42e-16 psej=2.98e-07 pdej=1.36e-07
Npab2 nab sb xab vdd pmos_lvt nfin=4 asej=4.42e-16 adej=8.84e-16 psej=1.36e-07 pdej=2.98e-07
* kac = not(sa and sc) lets B set unless A and C are both high, kab the same for C
Nkac1 kac sa ykac vss nmos_lvt nfin=3 asej=3.315e-16 adej=6.63e-16 psej=1.02e-07 pdej=2.235e-07
Nkac2 ykac sc vss vss nmos_lvt nfin=3 asej=6.63e-16 adej=3.315e-16 psej=2.235e-07 pdej=1.02e-07
Nmkac1 kac sa vdd vdd pmos_lvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Nmkac2 kac sc vdd vdd pmos_lvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Nkab1 kab sa ykab vss nmos_lvt nfin=3 asej=3.315e-16 adej=6.63e-16 psej=1.02e-07 pdej=2.235e-07
Nkab2 ykab sb vss vss nmos_lvt nfin=3 asej=6.63e-16 adej=3.315e-16 psej=2.235e-07 pdej=1.02e-07
Nmkab1 kab sa vdd vdd pmos_lvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Nmkab2 kab sb vdd vdd pmos_lvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07

* --- latch --------------------------------------------------------------------------------------------
* eXb = not(sX.kX + eX.nX), AOI22 with A's second set input tied high for the same stack, eX = not eXb
* AOI22 nmos 3 fins a stack device, pmos 4 fins, latch inverter 2 + 2 fins
Na1  eab sa   za1 vss nmos_lvt nfin=3 asej=3.315e-16 adej=6.63e-16 psej=1.02e-07 pdej=2.235e-07
Na2  za1 vdd  vss vss nmos_lvt nfin=3 asej=6.63e-16 adej=3.315e-16 psej=2.235e-07 pdej=1.02e-07
Na3  eab ea   za3 vss nmos_lvt nfin=3 asej=3.315e-16 adej=6.63e-16 psej=1.02e-07 pdej=2.235e-07
Na4  za3 nbc  vss vss nmos_lvt nfin=3 asej=6.63e-16 adej=3.315e-16 psej=2.235e-07 pdej=1.02e-07
Nma1  wa1 sa   vdd vdd pmos_lvt nfin=4 asej=8.84e-16 adej=8.84e-16 psej=2.98e-07 pdej=2.98e-07
Nma2  wa1 vdd  vdd vdd pmos_lvt nfin=4 asej=8.84e-16 adej=8.84e-16 psej=2.98e-07 pdej=2.98e-07
Nma3  eab ea   wa1 vdd pmos_lvt nfin=4 asej=8.84e-16 adej=8.84e-16 psej=2.98e-07 pdej=2.98e-07
Nma4  eab nbc  wa1 vdd pmos_lvt nfin=4 asej=8.84e-16 adej=8.84e-16 psej=2.98e-07 pdej=2.98e-07
Nia  ea  eab  vss vss nmos_lvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Nmia  ea  eab  vdd vdd pmos_lvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Nb1  ebb sb   zb1 vss nmos_lvt nfin=3 asej=3.315e-16 adej=6.63e-16 psej=1.02e-07 pdej=2.235e-07
Nb2  zb1 kac  vss vss nmos_lvt nfin=3 asej=6.63e-16 adej=3.315e-16 psej=2.235e-07 pdej=1.02e-07
Nb3  ebb eb   zb3 vss nmos_lvt nfin=3 asej=3.315e-16 adej=6.63e-16 psej=1.02e-07 pdej=2.235e-07
Nb4  zb3 nca  vss vss nmos_lvt nfin=3 asej=6.63e-16 adej=3.315e-16 psej=2.235e-07 pdej=1.02e-07
Nmb1  wb1 sb   vdd vdd pmos_lvt nfin=4 asej=8.84e-16 adej=8.84e-16 psej=2.98e-07 pdej=2.98e-07
Nmb2  wb1 kac  vdd vdd pmos_lvt nfin=4 asej=8.84e-16 adej=8.84e-16 psej=2.98e-07 pdej=2.98e-07
Nmb3  ebb eb   wb1 vdd pmos_lvt nfin=4 asej=8.84e-16 adej=8.84e-16 psej=2.98e-07 pdej=2.98e-07
Nmb4  ebb nca  wb1 vdd pmos_lvt nfin=4 asej=8.84e-16 adej=8.84e-16 psej=2.98e-07 pdej=2.98e-07
Nib  eb  ebb  vss vss nmos_lvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Nmib  eb  ebb  vdd vdd pmos_lvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Nc1  ecb sc   zc1 vss nmos_lvt nfin=3 asej=3.315e-16 adej=6.63e-16 psej=1.02e-07 pdej=2.235e-07
Nc2  zc1 kab  vss vss nmos_lvt nfin=3 asej=6.63e-16 adej=3.315e-16 psej=2.235e-07 pdej=1.02e-07
Nc3  ecb ec   zc3 vss nmos_lvt nfin=3 asej=3.315e-16 adej=6.63e-16 psej=1.02e-07 pdej=2.235e-07
Nc4  zc3 nab  vss vss nmos_lvt nfin=3 asej=6.63e-16 adej=3.315e-16 psej=2.235e-07 pdej=1.02e-07
Nmc1  wc1 sc   vdd vdd pmos_lvt nfin=4 asej=8.84e-16 adej=8.84e-16 psej=2.98e-07 pdej=2.98e-07
Nmc2  wc1 kab  vdd vdd pmos_lvt nfin=4 asej=8.84e-16 adej=8.84e-16 psej=2.98e-07 pdej=2.98e-07
Nmc3  ecb ec   wc1 vdd pmos_lvt nfin=4 asej=8.84e-16 adej=8.84e-16 psej=2.98e-07 pdej=2.98e-07
Nmc4  ecb nab  wc1 vdd pmos_lvt nfin=4 asej=8.84e-16 adej=8.84e-16 psej=2.98e-07 pdej=2.98e-07
Nic  ec  ecb  vss vss nmos_lvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Nmic  ec  ecb  vdd vdd pmos_lvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07

* --- source switch pre-drive --------------------------------------------------------------------------
* eXb through two inverters to gpX (low = on), FO ~8 a stage into 12.4 fF. The final stage is balanced (10 n,
* 12 p fins) so the new switch's gate falls while the old one's rises and their kicks into the pads cancel.
Nqa1 qa  eab vss vss nmos_lvt nfin=3 asej=6.63e-16 adej=6.63e-16 psej=2.235e-07 pdej=2.235e-07
Nmqa1 qa  eab vdd vdd pmos_lvt nfin=3 asej=6.63e-16 adej=6.63e-16 psej=2.235e-07 pdej=2.235e-07
Nqa2 gpa qa  vss vss nmos_lvt nfin=10 asej=2.21e-15 adej=2.21e-15 psej=7.45e-07 pdej=7.45e-07
Nmqa2 gpa qa  vdd vdd pmos_lvt nfin=12 asej=2.652e-15 adej=2.652e-15 psej=8.94e-07 pdej=8.94e-07
Nqb1 qb  ebb vss vss nmos_lvt nfin=3 asej=6.63e-16 adej=6.63e-16 psej=2.235e-07 pdej=2.235e-07
Nmqb1 qb  ebb vdd vdd pmos_lvt nfin=3 asej=6.63e-16 adej=6.63e-16 psej=2.235e-07 pdej=2.235e-07
Nqb2 gpb qb  vss vss nmos_lvt nfin=10 asej=2.21e-15 adej=2.21e-15 psej=7.45e-07 pdej=7.45e-07
Nmqb2 gpb qb  vdd vdd pmos_lvt nfin=12 asej=2.652e-15 adej=2.652e-15 psej=8.94e-07 pdej=8.94e-07
Nqc1 qc  ecb vss vss nmos_lvt nfin=3 asej=6.63e-16 adej=6.63e-16 psej=2.235e-07 pdej=2.235e-07
Nmqc1 qc  ecb vdd vdd pmos_lvt nfin=3 asej=6.63e-16 adej=6.63e-16 psej=2.235e-07 pdej=2.235e-07
Nqc2 gpc qc  vss vss nmos_lvt nfin=10 asej=2.21e-15 adej=2.21e-15 psej=7.45e-07 pdej=7.45e-07
Nmqc2 gpc qc  vdd vdd pmos_lvt nfin=12 asej=2.652e-15 adej=2.652e-15 psej=8.94e-07 pdej=8.94e-07

* --- sink switch pre-drive ----------------------------------------------------------------------------
* eX through two inverters to gnX (high = on), into 2 x 6.5 fF, balanced as above
Nra1 ra1 ea vss vss nmos_lvt nfin=3 asej=6.63e-16 adej=6.63e-16 psej=2.235e-07 pdej=2.235e-07
Nmra1 ra1 ea vdd vdd pmos_lvt nfin=3 asej=6.63e-16 adej=6.63e-16 psej=2.235e-07 pdej=2.235e-07
Nra2 gna ra1 vss vss nmos_lvt nfin=10 asej=2.21e-15 adej=2.21e-15 psej=7.45e-07 pdej=7.45e-07
Nmra2 gna ra1 vdd vdd pmos_lvt nfin=12 asej=2.652e-15 adej=2.652e-15 psej=8.94e-07 pdej=8.94e-07
Nrb1 rb1 eb vss vss nmos_lvt nfin=3 asej=6.63e-16 adej=6.63e-16 psej=2.235e-07 pdej=2.235e-07
Nmrb1 rb1 eb vdd vdd pmos_lvt nfin=3 asej=6.63e-16 adej=6.63e-16 psej=2.235e-07 pdej=2.235e-07
Nrb2 gnb rb1 vss vss nmos_lvt nfin=10 asej=2.21e-15 adej=2.21e-15 psej=7.45e-07 pdej=7.45e-07
Nmrb2 gnb rb1 vdd vdd pmos_lvt nfin=12 asej=2.652e-15 adej=2.652e-15 psej=8.94e-07 pdej=8.94e-07
Nrc1 rc1 ec vss vss nmos_lvt nfin=3 asej=6.63e-16 adej=6.63e-16 psej=2.235e-07 pdej=2.235e-07
Nmrc1 rc1 ec vdd vdd pmos_lvt nfin=3 asej=6.63e-16 adej=6.63e-16 psej=2.235e-07 pdej=2.235e-07
Nrc2 gnc rc1 vss vss nmos_lvt nfin=10 asej=2.21e-15 adej=2.21e-15 psej=7.45e-07 pdej=7.45e-07
Nmrc2 gnc rc1 vdd vdd pmos_lvt nfin=12 asej=2.652e-15 adej=2.652e-15 psej=8.94e-07 pdej=8.94e-07

* --- 2 mA source --------------------------------------------------------------------------------------
* pmos_slvt 216 fins at ~9.3 uA a fin (|Vgs| 0.40 V, gm/ID ~8, |Vds| >= 0.15 V at ss), 54 copies of bias_tx's
* 4-fin diode, not 47.6, because the source sits at |Vds| 0.22 V and the diode at 0.42 V. The switches, 200 fins
* slvt each (10 uA a fin at |Vgs| 0.47 V, |Vds| 0.12 V), act as cascodes while on.
Nsrc ts  pbias vdd vdd pmos_slvt nfin=4 m=54 asej=8.84e-16 adej=8.84e-16 psej=2.98e-07 pdej=2.98e-07
Nswa pa  gpa   ts  vdd pmos_slvt nfin=4 m=50 asej=8.84e-16 adej=8.84e-16 psej=2.98e-07 pdej=2.98e-07
Nswb pb  gpb   ts  vdd pmos_slvt nfin=4 m=50 asej=8.84e-16 adej=8.84e-16 psej=2.98e-07 pdej=2.98e-07
Nswc pc  gpc   ts  vdd pmos_slvt nfin=4 m=50 asej=8.84e-16 adej=8.84e-16 psej=2.98e-07 pdej=2.98e-07

* --- 1 mA sinks ---------------------------------------------------------------------------------------
* |Vds| ~0.09 V. Fixed part 0.75 mA from nbias (nmos_lvt 152 fins, ~5 uA a fin), loop part 0.25 mA from the
* CM loop's vl (48 fins)
Nk1f t1  nbias vss vss nmos_lvt nfin=4 m=38 asej=8.84e-16 adej=8.84e-16 psej=2.98e-07 pdej=2.98e-07
Nk1l t1  vl    vss vss nmos_lvt nfin=4 m=12 asej=8.84e-16 adej=8.84e-16 psej=2.98e-07 pdej=2.98e-07
Nk2f t2  nbias vss vss nmos_lvt nfin=4 m=38 asej=8.84e-16 adej=8.84e-16 psej=2.98e-07 pdej=2.98e-07
Nk2l t2  vl    vss vss nmos_lvt nfin=4 m=12 asej=8.84e-16 adej=8.84e-16 psej=2.98e-07 pdej=2.98e-07
* switches nmos_slvt 96 fins (~10.7 uA a fin at Vgs 0.6 V, Vds 0.06 V). Sink 1 to the wire after the high one,
* sink 2 to the wire before it
Nw1b pb  gna   t1  vss nmos_slvt nfin=4 m=24 asej=8.84e-16 adej=8.84e-16 psej=2.98e-07 pdej=2.98e-07
Nw1c pc  gnb   t1  vss nmos_slvt nfin=4 m=24 asej=8.84e-16 adej=8.84e-16 psej=2.98e-07 pdej=2.98e-07
Nw1a pa  gnc   t1  vss nmos_slvt nfin=4 m=24 asej=8.84e-16 adej=8.84e-16 psej=2.98e-07 pdej=2.98e-07
Nw2c pc  gna   t2  vss nmos_slvt nfin=4 m=24 asej=8.84e-16 adej=8.84e-16 psej=2.98e-07 pdej=2.98e-07
Nw2a pa  gnb   t2  vss nmos_slvt nfin=4 m=24 asej=8.84e-16 adej=8.84e-16 psej=2.98e-07 pdej=2.98e-07
Nw2b pb  gnc   t2  vss nmos_slvt nfin=4 m=24 asej=8.84e-16 adej=8.84e-16 psej=2.98e-07 pdej=2.98e-07

* --- common-mode loop ---------------------------------------------------------------------------------
* The line network has no DC path but the sinks, so this loop sets the level. It compares the pads' average
* with vref = 0.32 vdd and integrates onto the loop part of both sinks. vref is a ratio of vdd so that the sinks
* keep their headroom at low supply.
* pads' average, 20 k each (0.25 % of the 2 mA swing lost in them)
Rsa  pa  vcm {20k*rfac}
Rsb  pb  vcm {20k*rfac}
Rsc  pc  vcm {20k*rfac}
* vref, 7 uA
Rr1  vdd vref {68k*rfac}
Rr2  vref vss {32k*rfac}
Cref vref vss {50f*cfac}
* Five-transistor OTA. PMOS pair slvt 4 fins at ~9 uA (gm/ID ~20, |Vgs| ~0.27 V), so the tail (slvt 2 fins
* from pbias, ~18 uA) keeps 0.2 V at an input of 0.23 V. NMOS mirror load lvt 2 fins, its diode near the sinks'
* gate level.
Not  ot  pbias vdd vdd pmos_slvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Noi1 od1 vcm  ot  vdd pmos_slvt nfin=4 asej=8.84e-16 adej=8.84e-16 psej=2.98e-07 pdej=2.98e-07
Noi2 vl  vref ot  vdd pmos_slvt nfin=4 asej=8.84e-16 adej=8.84e-16 psej=2.98e-07 pdej=2.98e-07
Nol1 od1 od1  vss vss nmos_lvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Nol2 vl  od1  vss vss nmos_lvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
* vl integrates on Cc = 1 pF through Rz = 10 k (zero at 16 MHz), so no static error. vcm up turns vl up and
* the sinks draw more. Above the zero the gain is 0.18 mS x Rz x ~4 mS of the loop sinks on ~11.6 pF (term's
* 10 pF, pads, lines), unity at ~100 MHz with ~80 deg of phase. The vl pole (10 k on ~5.5 fF) is at ~3 GHz.
Rz   vl  vz   {10k*rfac}
Cc   vz  vss  {1p*cfac}

* --- wire loads ---------------------------------------------------------------------------------------
Cw_nbc nbc 0 {0.15f*wscale*cfac}
Cw_nca nca 0 {0.15f*wscale*cfac}
Cw_nab nab 0 {0.15f*wscale*cfac}
Cw_xbc xbc 0 {0.15f*wscale*cfac}
Cw_xca xca 0 {0.15f*wscale*cfac}
Cw_xab xab 0 {0.15f*wscale*cfac}
Cw_kac kac 0 {0.15f*wscale*cfac}
Cw_kab kab 0 {0.15f*wscale*cfac}
Cw_ykac ykac 0 {0.15f*wscale*cfac}
Cw_ykab ykab 0 {0.15f*wscale*cfac}
Cw_eab eab 0 {0.15f*wscale*cfac}
Cw_ebb ebb 0 {0.15f*wscale*cfac}
Cw_ecb ecb 0 {0.15f*wscale*cfac}
Cw_ea ea 0 {0.15f*wscale*cfac}
Cw_eb eb 0 {0.15f*wscale*cfac}
Cw_ec ec 0 {0.15f*wscale*cfac}
Cw_za1 za1 0 {0.15f*wscale*cfac}
Cw_za3 za3 0 {0.15f*wscale*cfac}
Cw_zb1 zb1 0 {0.15f*wscale*cfac}
Cw_zb3 zb3 0 {0.15f*wscale*cfac}
Cw_zc1 zc1 0 {0.15f*wscale*cfac}
Cw_zc3 zc3 0 {0.15f*wscale*cfac}
Cw_wa1 wa1 0 {0.15f*wscale*cfac}
Cw_wb1 wb1 0 {0.15f*wscale*cfac}
Cw_wc1 wc1 0 {0.15f*wscale*cfac}
Cw_qa qa 0 {0.15f*wscale*cfac}
Cw_qb qb 0 {0.15f*wscale*cfac}
Cw_qc qc 0 {0.15f*wscale*cfac}
Cw_gpa gpa 0 {0.15f*wscale*cfac}
Cw_gpb gpb 0 {0.15f*wscale*cfac}
Cw_gpc gpc 0 {0.15f*wscale*cfac}
Cw_ra1 ra1 0 {0.15f*wscale*cfac}
Cw_rb1 rb1 0 {0.15f*wscale*cfac}
Cw_rc1 rc1 0 {0.15f*wscale*cfac}
Cw_gna gna 0 {0.15f*wscale*cfac}
Cw_gnb gnb 0 {0.15f*wscale*cfac}
Cw_gnc gnc 0 {0.15f*wscale*cfac}
Cw_ts ts 0 {0.15f*wscale*cfac}
Cw_t1 t1 0 {0.15f*wscale*cfac}
Cw_t2 t2 0 {0.15f*wscale*cfac}
Cw_vcm vcm 0 {0.15f*wscale*cfac}
Cw_vref vref 0 {0.15f*wscale*cfac}
Cw_ot ot 0 {0.15f*wscale*cfac}
Cw_od1 od1 0 {0.15f*wscale*cfac}
Cw_vl vl 0 {0.15f*wscale*cfac}
Cw_vz vz 0 {0.15f*wscale*cfac}
Cw_pa pa 0 {0.15f*wscale*cfac}
Cw_pb pb 0 {0.15f*wscale*cfac}
Cw_pc pc 0 {0.15f*wscale*cfac}
.ends drv
