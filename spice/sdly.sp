* sdly: TORIL sampling delay, rck -> rckd, a replica of tdd's delay cell on the same bias (dbias).
* ports: vdd vss rck bias rckd
* rckd clocks the first TSPC divider (div, ck input: 7 pmos_slvt + 8 nmos_slvt gate fins); the divider's output
* edge is the deserialiser's sampling edge.
* Placement arithmetic (tt; figures from python3 -m toril.spicerun bench/tdd_pulse.sp --corner tt; the divider's
* clock-to-output delay t_div is assumed 12 ps until its helper measures it):
*   target: sampling edge (div output edge) = rdat settled + 25 ps (window 16-37 ps at every corner)
*   rdat settles r after the rck rise (vdd/2 to vdd/2, latest of a run): rdat_settle_ps = 8.4 ps (set and reset
*   land within 2.4 ps of each other: rdat_settle_min_ps = 5.9 ps)
*   sampling edge = rck rise + d_sdly + t_div, so d_sdly = 25 + r - t_div = 25 + 8.4 - 12 = 21.4 ps
*   built: sdly_delay_ps = 21.2 ps (mirror 8 fins; 10 fins gave 20.5 ps, 12 fins 20.1 ps: the restoring stages
*   set the floor) -> sampling edge 21.2 + 12 - 8.4 = 24.9 ps after rdat settles (bench: sample_after_rdat_ps),
*   and 27.3 ps after the earliest rdat change: both inside 16-37 ps.
*   Hold side (sampling edge - rdat settling - latch setup >= 15.6 ps): 24.9 - setup >= 15.6 holds for a
*   deserialiser latch setup <= 9.3 ps.
*   Setup side (next rdat change - sampling edge - latch hold >= 15.6 ps): the next rdat change comes one shortest
*   UI at 1e-12 (~56 ps) after the rck rise, plus the earliest settling 5.9 ps; the sampling edge is 21.2 + 12 =
*   33.2 ps after the rck rise; 56 + 5.9 - 33.2 = 28.7 ps, so hold <= 13.1 ps.
* Cell: tdd's delay cell (two nmos-starved inverters, so both edges of rck are delayed alike and the pulse keeps
*   most of its width: rck 18.1 ps min -> rckd 16.5 ps min; then two restoring inverters), on the same dbias with
*   an 8-fin mirror (40 uA while switching) where tdd has 5; the last inverter drives the divider's 15 gate fins.
* Figures: python3 -m toril.spicerun bench/tdd_pulse.sp --corner tt (sdly_delay_ps, rckd_width_min_ps,
*   sample_after_rdat_ps)
.subckt sdly vdd vss rck bias rckd
* stage 1: starved on rck rising (s1 falls through the mirror of dbias, 8 fins = 40 uA)
Ns1p s1 rck  vdd vdd pmos_lvt nfin=1
Ns1n s1 rck  t1  vss nmos_lvt nfin=2
Ns1c t1 bias vss vss nmos_lvt nfin=8
* stage 2: starved on rck falling
Ns2p s2 s1   vdd vdd pmos_lvt nfin=1
Ns2n s2 s1   t2  vss nmos_lvt nfin=2
Ns2c t2 bias vss vss nmos_lvt nfin=8
* restore: 2 fins (FO4 into the driver), then the divider driver, 4 fins slvt a side (15 gate fins + wire)
Ns3p s3 s2 vdd vdd pmos_lvt nfin=2
Ns3n s3 s2 vss vss nmos_lvt nfin=2
Ns4p rckd s3 vdd vdd pmos_slvt nfin=4
Ns4n rckd s3 vss vss nmos_slvt nfin=4
Cw_s1 s1 0 {0.15f*wscale*cfac}
Cw_t1 t1 0 {0.15f*wscale*cfac}
Cw_s2 s2 0 {0.15f*wscale*cfac}
Cw_t2 t2 0 {0.15f*wscale*cfac}
Cw_s3 s3 0 {0.15f*wscale*cfac}
Cw_rckd rckd 0 {0.15f*wscale*cfac}
.ends sdly
