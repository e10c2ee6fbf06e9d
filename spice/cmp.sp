* ======================================================================================================
* cmp.sp: continuous-time comparator with cal switches and trim DAC
* ======================================================================================================
* Decks with several comparators need .options rshunt=1e9 for their operating point, because the many nodes
* held only by off devices send the first Newton steps far out (note 031).
.subckt cmp vdd vss inp inn cal vcal trim0 trim1 trim2 trim3 trim4 trim5 sgn bias out

* --- cal switches -------------------------------------------------------------------------------------
* cal = 0 passes the pads, cal = 1 ties both internal inputs to vcal
Ncali calb cal vss vss nmos_rvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
Ncalp calb cal vdd vdd pmos_rvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
* pass, nmos_slvt 8 fins. Vgs 0.31-0.6 V over CM 0.1-0.355 V (0.31 V at 0.665 V) gives ~1 kOhm or more
* into the pair's ~2.5 fF.
Nspp ip calb inp vss nmos_slvt nfin=8 asej=1.768e-15 adej=1.768e-15 psej=5.96e-07 pdej=5.96e-07
Nspn in calb inn vss nmos_slvt nfin=8 asej=1.768e-15 adej=1.768e-15 psej=5.96e-07 pdej=5.96e-07
* tie, 1 fin lvt (~8 kOhm into ~3 fF) settles in tens of ps, and cal is held for ns
Nscp ip cal vcal vss nmos_lvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
Nscn in cal vcal vss nmos_lvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08

* --- preamp -------------------------------------------------------------------------------------------
* Inputs sit at 0.15-0.30 V, so a PMOS slvt pair in weak inversion on a tail of trim base cells keeps the tail's
* Vsd at the top of the range (note 140). Sizes from doc/tables/gmid_tt.md.
* tail, 112 copies of the DAC base cell (1.25 uA each, 140 uA). I_tail / I_unit = 112 at every corner, so the
* LSB = 2 / (112 gm/ID) follows only the pair's gm/ID (note 141). Saturated from ~0.13 V of Vsd.
Nta vdd bias ta vdd pmos_slvt nfin=1 m=112 asej=1.105e-16 adej=2.21e-16 psej=3.4e-08 pdej=7.45e-08
Ntb ta bias tb vdd pmos_slvt nfin=1 m=112 asej=1.105e-16 adej=1.105e-16 psej=3.4e-08 pdej=3.4e-08
Ntc tb bias tc vdd pmos_slvt nfin=1 m=112 asej=1.105e-16 adej=1.105e-16 psej=3.4e-08 pdej=3.4e-08
Ntd tc bias s vdd pmos_slvt nfin=1 m=112 asej=2.21e-16 adej=1.105e-16 psej=7.45e-08 pdej=3.4e-08
* pair, 40 fins a side at 1.75 uA a fin (gm/ID ~17.5, |Vgs| ~0.235 V, gm ~1.2 mS). The source sits <= 0.54 V
* at CM 0.30 V (tt) and the tail keeps > 0.12 V at 0.665 V. sigma(Vt) 2.7 mV a device.
N1 d1 ip s vdd pmos_slvt nfin=40 asej=8.84e-15 adej=8.84e-15 psej=2.98e-06 pdej=2.98e-06
N2 d2 in s vdd pmos_slvt nfin=40 asej=8.84e-15 adej=8.84e-15 psej=2.98e-06 pdej=2.98e-06
* loads, nmos_slvt 16 fins at 4.4 uA a fin (gm/ID ~15). The pair keeps its Vsd at CM 0.15 V, where 12 fins
* left it 0.09 V at ss_hot and the trip moved 9 mV with CM (note 142). Their mismatch refers to the
* input times gm_load / gm_pair ~0.85.
Nl1 d1 d1 vss vss nmos_slvt nfin=16 asej=3.536e-15 adej=3.536e-15 psej=1.192e-06 pdej=1.192e-06
Nl2 d2 d2 vss vss nmos_slvt nfin=16 asej=3.536e-15 adej=3.536e-15 psej=1.192e-06 pdej=1.192e-06

* --- decision stage -----------------------------------------------------------------------------------
* both load currents mirrored 1:1 onto x, which swings rail to rail. Np3/Np4 slvt 10 fins hold p near x's
* vdd/2, so N3 and N4 see about the same Vds at the trip. p is the one extra pole of the d1 path, which turns
* the half transitions' common-mode kick into a differential one (note 033).
N3 p d1 vss vss nmos_slvt nfin=16 asej=3.536e-15 adej=3.536e-15 psej=1.192e-06 pdej=1.192e-06
Np3 p p vdd vdd pmos_slvt nfin=10 asej=2.21e-15 adej=2.21e-15 psej=7.45e-07 pdej=7.45e-07
Np4 x p vdd vdd pmos_slvt nfin=10 asej=2.21e-15 adej=2.21e-15 psej=7.45e-07 pdej=7.45e-07
N4 x d2 vss vss nmos_slvt nfin=16 asej=3.536e-15 adej=3.536e-15 psej=1.192e-06 pdej=1.192e-06
* output inverter, lvt 4 fins into wta's 23 slvt gate fins and wire. x is low when inp > inn.
Nion out x vss vss nmos_lvt nfin=4 asej=8.84e-16 adej=8.84e-16 psej=2.98e-07 pdej=2.98e-07
Niop out x vdd vdd pmos_lvt nfin=4 asej=8.84e-16 adej=8.84e-16 psej=2.98e-07 pdej=2.98e-07

* --- trim DAC -----------------------------------------------------------------------------------------
* unit sources from the bias line switched onto ts, ts steered to d1 or d2
* base cell, 4 pmos_slvt 1-fin in series, the tail's own cell (1.25 uA). sigma(Vt) ~8.5 mV, so sigma(I)/I is
* ~13 % a base cell and ~4.6 % an 8-cell unit.
* binary bits trim0 (1 cell), trim1 (m=2), trim2 (m=4), enable switch 1 fin, gate = not bit
Nb0a vdd bias b0a vdd pmos_slvt nfin=1 asej=1.105e-16 adej=2.21e-16 psej=3.4e-08 pdej=7.45e-08
Nb0b b0a bias b0b vdd pmos_slvt nfin=1 asej=1.105e-16 adej=1.105e-16 psej=3.4e-08 pdej=3.4e-08
Nb0c b0b bias b0c vdd pmos_slvt nfin=1 asej=1.105e-16 adej=1.105e-16 psej=3.4e-08 pdej=3.4e-08
Nb0d b0c bias b0d vdd pmos_slvt nfin=1 asej=1.105e-16 adej=1.105e-16 psej=3.4e-08 pdej=3.4e-08
Nb0s ts e0b b0d vdd pmos_slvt nfin=1 asej=1.105e-16 adej=2.21e-16 psej=3.4e-08 pdej=7.45e-08
Nb1a vdd bias b1a vdd pmos_slvt nfin=1 m=2 asej=1.105e-16 adej=2.21e-16 psej=3.4e-08 pdej=7.45e-08
Nb1b b1a bias b1b vdd pmos_slvt nfin=1 m=2 asej=1.105e-16 adej=1.105e-16 psej=3.4e-08 pdej=3.4e-08
Nb1c b1b bias b1c vdd pmos_slvt nfin=1 m=2 asej=1.105e-16 adej=1.105e-16 psej=3.4e-08 pdej=3.4e-08
Nb1d b1c bias b1d vdd pmos_slvt nfin=1 m=2 asej=2.21e-16 adej=1.105e-16 psej=7.45e-08 pdej=3.4e-08
Nb1s ts e1b b1d vdd pmos_slvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
Nb2a vdd bias b2a vdd pmos_slvt nfin=1 m=4 asej=1.105e-16 adej=2.21e-16 psej=3.4e-08 pdej=7.45e-08
Nb2b b2a bias b2b vdd pmos_slvt nfin=1 m=4 asej=1.105e-16 adej=1.105e-16 psej=3.4e-08 pdej=3.4e-08
Nb2c b2b bias b2c vdd pmos_slvt nfin=1 m=4 asej=1.105e-16 adej=1.105e-16 psej=3.4e-08 pdej=3.4e-08
Nb2d b2c bias b2d vdd pmos_slvt nfin=1 m=4 asej=2.21e-16 adej=1.105e-16 psej=7.45e-08 pdej=3.4e-08
Nb2s ts e2b b2d vdd pmos_slvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
* thermometer units t1..t7, 8 base cells each, switch 1 fin (10 uA, ~20 mV drop)
Nu1a vdd bias u1a vdd pmos_slvt nfin=1 m=8 asej=1.105e-16 adej=2.21e-16 psej=3.4e-08 pdej=7.45e-08
Nu1b u1a bias u1b vdd pmos_slvt nfin=1 m=8 asej=1.105e-16 adej=1.105e-16 psej=3.4e-08 pdej=3.4e-08
Nu1c u1b bias u1c vdd pmos_slvt nfin=1 m=8 asej=1.105e-16 adej=1.105e-16 psej=3.4e-08 pdej=3.4e-08
Nu1d u1c bias u1d vdd pmos_slvt nfin=1 m=8 asej=2.21e-16 adej=1.105e-16 psej=7.45e-08 pdej=3.4e-08
Nu1s ts t1b u1d vdd pmos_slvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
Nu2a vdd bias u2a vdd pmos_slvt nfin=1 m=8 asej=1.105e-16 adej=2.21e-16 psej=3.4e-08 pdej=7.45e-08
Nu2b u2a bias u2b vdd pmos_slvt nfin=1 m=8 asej=1.105e-16 adej=1.105e-16 psej=3.4e-08 pdej=3.4e-08
Nu2c u2b bias u2c vdd pmos_slvt nfin=1 m=8 asej=1.105e-16 adej=1.105e-16 psej=3.4e-08 pdej=3.4e-08
Nu2d u2c bias u2d vdd pmos_slvt nfin=1 m=8 asej=2.21e-16 adej=1.105e-16 psej=7.45e-08 pdej=3.4e-08
Nu2s ts t2b u2d vdd pmos_slvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
Nu3a vdd bias u3a vdd pmos_slvt nfin=1 m=8 asej=1.105e-16 adej=2.21e-16 psej=3.4e-08 pdej=7.45e-08
Nu3b u3a bias u3b vdd pmos_slvt nfin=1 m=8 asej=1.105e-16 adej=1.105e-16 psej=3.4e-08 pdej=3.4e-08
Nu3c u3b bias u3c vdd pmos_slvt nfin=1 m=8 asej=1.105e-16 adej=1.105e-16 psej=3.4e-08 pdej=3.4e-08
Nu3d u3c bias u3d vdd pmos_slvt nfin=1 m=8 asej=2.21e-16 adej=1.105e-16 psej=7.45e-08 pdej=3.4e-08
Nu3s ts t3b u3d vdd pmos_slvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
Nu4a vdd bias u4a vdd pmos_slvt nfin=1 m=8 asej=1.105e-16 adej=2.21e-16 psej=3.4e-08 pdej=7.45e-08
Nu4b u4a bias u4b vdd pmos_slvt nfin=1 m=8 asej=1.105e-16 adej=1.105e-16 psej=3.4e-08 pdej=3.4e-08
Nu4c u4b bias u4c vdd pmos_slvt nfin=1 m=8 asej=1.105e-16 adej=1.105e-16 psej=3.4e-08 pdej=3.4e-08
Nu4d u4c bias u4d vdd pmos_slvt nfin=1 m=8 asej=2.21e-16 adej=1.105e-16 psej=7.45e-08 pdej=3.4e-08
Nu4s ts t4b u4d vdd pmos_slvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
Nu5a vdd bias u5a vdd pmos_slvt nfin=1 m=8 asej=1.105e-16 adej=2.21e-16 psej=3.4e-08 pdej=7.45e-08
Nu5b u5a bias u5b vdd pmos_slvt nfin=1 m=8 asej=1.105e-16 adej=1.105e-16 psej=3.4e-08 pdej=3.4e-08
Nu5c u5b bias u5c vdd pmos_slvt nfin=1 m=8 asej=1.105e-16 adej=1.105e-16 psej=3.4e-08 pdej=3.4e-08
Nu5d u5c bias u5d vdd pmos_slvt nfin=1 m=8 asej=2.21e-16 adej=1.105e-16 psej=7.45e-08 pdej=3.4e-08
Nu5s ts t5b u5d vdd pmos_slvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
Nu6a vdd bias u6a vdd pmos_slvt nfin=1 m=8 asej=1.105e-16 adej=2.21e-16 psej=3.4e-08 pdej=7.45e-08
Nu6b u6a bias u6b vdd pmos_slvt nfin=1 m=8 asej=1.105e-16 adej=1.105e-16 psej=3.4e-08 pdej=3.4e-08
Nu6c u6b bias u6c vdd pmos_slvt nfin=1 m=8 asej=1.105e-16 adej=1.105e-16 psej=3.4e-08 pdej=3.4e-08
Nu6d u6c bias u6d vdd pmos_slvt nfin=1 m=8 asej=2.21e-16 adej=1.105e-16 psej=7.45e-08 pdej=3.4e-08
Nu6s ts t6b u6d vdd pmos_slvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
Nu7a vdd bias u7a vdd pmos_slvt nfin=1 m=8 asej=1.105e-16 adej=2.21e-16 psej=3.4e-08 pdej=7.45e-08
Nu7b u7a bias u7b vdd pmos_slvt nfin=1 m=8 asej=1.105e-16 adej=1.105e-16 psej=3.4e-08 pdej=3.4e-08
Nu7c u7b bias u7c vdd pmos_slvt nfin=1 m=8 asej=1.105e-16 adej=1.105e-16 psej=3.4e-08 pdej=3.4e-08
Nu7d u7c bias u7d vdd pmos_slvt nfin=1 m=8 asej=2.21e-16 adej=1.105e-16 psej=7.45e-08 pdej=3.4e-08
Nu7s ts t7b u7d vdd pmos_slvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
* sign steering, 6 fins in triode at up to 79 uA. The 4-stacks' gates sit ~0.35 V below vdd, so ts may rise
* to ~0.5 V, and fewer fins keep d1 and d2's junctions small.
* sgn = 0 to d1 (trip at +code), sgn = 1 to d2
Nsg1 d1 sgn ts vdd pmos_slvt nfin=6 asej=1.326e-15 adej=1.326e-15 psej=4.47e-07 pdej=4.47e-07
Nsg2 d2 sgnn ts vdd pmos_slvt nfin=6 asej=1.326e-15 adej=1.326e-15 psej=4.47e-07 pdej=4.47e-07

* --- decoder ------------------------------------------------------------------------------------------
* static CMOS, rvt 1 fin, DC control lines from the logic
* inverters e0b..e2b = not trim0..2, sgnn = not sgn
Ne0n e0b trim0 vss vss nmos_rvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
Ne0p e0b trim0 vdd vdd pmos_rvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
Ne1n e1b trim1 vss vss nmos_rvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
Ne1p e1b trim1 vdd vdd pmos_rvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
Ne2n e2b trim2 vss vss nmos_rvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
Ne2p e2b trim2 vdd vdd pmos_rvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
Nsgn sgnn sgn vss vss nmos_rvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
Nsgp sgnn sgn vdd vdd pmos_rvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
* top bits b = trim3 + 2 trim4 + 4 trim5, tKb = not (b >= K), active-low unit enables
* t1b = nor3(trim3, trim4, trim5)
Nt1n1 t1b trim3 vss vss nmos_rvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
Nt1n2 t1b trim4 vss vss nmos_rvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
Nt1n3 t1b trim5 vss vss nmos_rvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
Nt1p1 t1x1 trim5 vdd vdd pmos_rvt nfin=1 asej=2.21e-16 adej=1.105e-16 psej=7.45e-08 pdej=3.4e-08
Nt1p2 t1x2 trim4 t1x1 vdd pmos_rvt nfin=1 asej=1.105e-16 adej=1.105e-16 psej=3.4e-08 pdej=3.4e-08
Nt1p3 t1b trim3 t1x2 vdd pmos_rvt nfin=1 asej=1.105e-16 adej=2.21e-16 psej=3.4e-08 pdej=7.45e-08
* t2b = nor2(trim4, trim5)
Nt2n1 t2b trim4 vss vss nmos_rvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
Nt2n2 t2b trim5 vss vss nmos_rvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
Nt2p1 t2x1 trim5 vdd vdd pmos_rvt nfin=1 asej=2.21e-16 adej=1.105e-16 psej=7.45e-08 pdej=3.4e-08
Nt2p2 t2b trim4 t2x1 vdd pmos_rvt nfin=1 asej=1.105e-16 adej=2.21e-16 psej=3.4e-08 pdej=7.45e-08
* t3b = not(trim5 + trim4 trim3), aoi21
Nt3n1 t3b trim5 vss vss nmos_rvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
Nt3n2 t3b trim4 t3x1 vss nmos_rvt nfin=1 asej=1.105e-16 adej=2.21e-16 psej=3.4e-08 pdej=7.45e-08
Nt3n3 t3x1 trim3 vss vss nmos_rvt nfin=1 asej=2.21e-16 adej=1.105e-16 psej=7.45e-08 pdej=3.4e-08
Nt3p1 t3x2 trim5 vdd vdd pmos_rvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
Nt3p2 t3b trim4 t3x2 vdd pmos_rvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
Nt3p3 t3b trim3 t3x2 vdd pmos_rvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
* t4b = not trim5
Nt4n t4b trim5 vss vss nmos_rvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
Nt4p t4b trim5 vdd vdd pmos_rvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
* t5b = not(trim5 (trim4 + trim3)), oai21
Nt5n1 t5b trim5 t5x1 vss nmos_rvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
Nt5n2 t5x1 trim4 vss vss nmos_rvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
Nt5n3 t5x1 trim3 vss vss nmos_rvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
Nt5p1 t5b trim5 vdd vdd pmos_rvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
Nt5p2 t5x2 trim4 vdd vdd pmos_rvt nfin=1 asej=2.21e-16 adej=1.105e-16 psej=7.45e-08 pdej=3.4e-08
Nt5p3 t5b trim3 t5x2 vdd pmos_rvt nfin=1 asej=1.105e-16 adej=2.21e-16 psej=3.4e-08 pdej=7.45e-08
* t6b = nand2(trim5, trim4)
Nt6n1 t6b trim5 t6x1 vss nmos_rvt nfin=1 asej=1.105e-16 adej=2.21e-16 psej=3.4e-08 pdej=7.45e-08
Nt6n2 t6x1 trim4 vss vss nmos_rvt nfin=1 asej=2.21e-16 adej=1.105e-16 psej=7.45e-08 pdej=3.4e-08
Nt6p1 t6b trim5 vdd vdd pmos_rvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
Nt6p2 t6b trim4 vdd vdd pmos_rvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
* t7b = nand3(trim5, trim4, trim3)
Nt7n1 t7b trim5 t7x1 vss nmos_rvt nfin=1 asej=1.105e-16 adej=2.21e-16 psej=3.4e-08 pdej=7.45e-08
Nt7n2 t7x1 trim4 t7x2 vss nmos_rvt nfin=1 asej=1.105e-16 adej=1.105e-16 psej=3.4e-08 pdej=3.4e-08
Nt7n3 t7x2 trim3 vss vss nmos_rvt nfin=1 asej=2.21e-16 adej=1.105e-16 psej=7.45e-08 pdej=3.4e-08
Nt7p1 t7b trim5 vdd vdd pmos_rvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
Nt7p2 t7b trim4 vdd vdd pmos_rvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
Nt7p3 t7b trim3 vdd vdd pmos_rvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08

* --- wire loads ---------------------------------------------------------------------------------------
Cw_out out 0 {0.15f*wscale*cfac}
Cw_x x 0 {0.15f*wscale*cfac}
Cw_p p 0 {0.15f*wscale*cfac}
Cw_d1 d1 0 {0.15f*wscale*cfac}
Cw_d2 d2 0 {0.15f*wscale*cfac}
Cw_s s 0 {0.15f*wscale*cfac}
Cw_ta ta 0 {0.15f*wscale*cfac}
Cw_tb tb 0 {0.15f*wscale*cfac}
Cw_tc tc 0 {0.15f*wscale*cfac}
Cw_ip ip 0 {0.15f*wscale*cfac}
Cw_in in 0 {0.15f*wscale*cfac}
Cw_calb calb 0 {0.15f*wscale*cfac}
Cw_ts ts 0 {0.15f*wscale*cfac}
Cw_sgnn sgnn 0 {0.15f*wscale*cfac}
Cw_e0b e0b 0 {0.15f*wscale*cfac}
Cw_e1b e1b 0 {0.15f*wscale*cfac}
Cw_e2b e2b 0 {0.15f*wscale*cfac}
Cw_t1b t1b 0 {0.15f*wscale*cfac}
Cw_t2b t2b 0 {0.15f*wscale*cfac}
Cw_t3b t3b 0 {0.15f*wscale*cfac}
Cw_t4b t4b 0 {0.15f*wscale*cfac}
Cw_t5b t5b 0 {0.15f*wscale*cfac}
Cw_t6b t6b 0 {0.15f*wscale*cfac}
Cw_t7b t7b 0 {0.15f*wscale*cfac}
Cw_t1x1 t1x1 0 {0.15f*wscale*cfac}
Cw_t1x2 t1x2 0 {0.15f*wscale*cfac}
Cw_t2x1 t2x1 0 {0.15f*wscale*cfac}
Cw_t3x1 t3x1 0 {0.15f*wscale*cfac}
Cw_t3x2 t3x2 0 {0.15f*wscale*cfac}
Cw_t5x1 t5x1 0 {0.15f*wscale*cfac}
Cw_t5x2 t5x2 0 {0.15f*wscale*cfac}
Cw_t6x1 t6x1 0 {0.15f*wscale*cfac}
Cw_t7x1 t7x1 0 {0.15f*wscale*cfac}
Cw_t7x2 t7x2 0 {0.15f*wscale*cfac}
Cw_b0a b0a 0 {0.15f*wscale*cfac}
Cw_b0b b0b 0 {0.15f*wscale*cfac}
Cw_b0c b0c 0 {0.15f*wscale*cfac}
Cw_b0d b0d 0 {0.15f*wscale*cfac}
Cw_b1a b1a 0 {0.15f*wscale*cfac}
Cw_b1b b1b 0 {0.15f*wscale*cfac}
Cw_b1c b1c 0 {0.15f*wscale*cfac}
Cw_b1d b1d 0 {0.15f*wscale*cfac}
Cw_b2a b2a 0 {0.15f*wscale*cfac}
Cw_b2b b2b 0 {0.15f*wscale*cfac}
Cw_b2c b2c 0 {0.15f*wscale*cfac}
Cw_b2d b2d 0 {0.15f*wscale*cfac}
Cw_u1a u1a 0 {0.15f*wscale*cfac}
Cw_u1b u1b 0 {0.15f*wscale*cfac}
Cw_u1c u1c 0 {0.15f*wscale*cfac}
Cw_u1d u1d 0 {0.15f*wscale*cfac}
Cw_u2a u2a 0 {0.15f*wscale*cfac}
Cw_u2b u2b 0 {0.15f*wscale*cfac}
Cw_u2c u2c 0 {0.15f*wscale*cfac}
Cw_u2d u2d 0 {0.15f*wscale*cfac}
Cw_u3a u3a 0 {0.15f*wscale*cfac}
Cw_u3b u3b 0 {0.15f*wscale*cfac}
Cw_u3c u3c 0 {0.15f*wscale*cfac}
Cw_u3d u3d 0 {0.15f*wscale*cfac}
Cw_u4a u4a 0 {0.15f*wscale*cfac}
Cw_u4b u4b 0 {0.15f*wscale*cfac}
Cw_u4c u4c 0 {0.15f*wscale*cfac}
Cw_u4d u4d 0 {0.15f*wscale*cfac}
Cw_u5a u5a 0 {0.15f*wscale*cfac}
Cw_u5b u5b 0 {0.15f*wscale*cfac}
Cw_u5c u5c 0 {0.15f*wscale*cfac}
Cw_u5d u5d 0 {0.15f*wscale*cfac}
Cw_u6a u6a 0 {0.15f*wscale*cfac}
Cw_u6b u6b 0 {0.15f*wscale*cfac}
Cw_u6c u6c 0 {0.15f*wscale*cfac}
Cw_u6d u6d 0 {0.15f*wscale*cfac}
Cw_u7a u7a 0 {0.15f*wscale*cfac}
Cw_u7b u7b 0 {0.15f*wscale*cfac}
Cw_u7c u7c 0 {0.15f*wscale*cfac}
Cw_u7d u7d 0 {0.15f*wscale*cfac}
.ends cmp
