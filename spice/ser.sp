* ser: transistor 8:4 (ck1g6) and 4:2 (ck3g2) latch-mux stages of the TORIL transmitter
*
* Bit order: d0 is the first bit of the 8-bit word on the wires, d7 the last. de carries d0 d2 d4 d6 (sent at
* ck6g4 falls), do carries d1 d3 d5 d7 (sent at ck6g4 rises); de and do change together, once per 156.25 ps,
* in pairs (d0,d1) (d2,d3) (d4,d5) (d6,d7).
*
* 4:2 stage (ck3g2): de = e0q while ck3g2 high, e1q while low (do alike from o0q, o1q). Each mux input comes
*   from a latch that is transparent while its input is not selected and holds while it is, so de/do change
*   one mux delay after each ck3g2 edge. e0/o0 latches close at the ck3g2 rise, e1/o1 latches at the fall.
* 8:4 stage (ck1g6): e0 = d0 (ck1g6 low) / d4 (high); e1 = d6 of the word before (low) / d2 (high);
*   o0 = d1 / d5; o1 = d7 / d3. The d0,d1 latches close at the ck1g6 fall; the d2..d5 latches and the d6,d7
*   pre-latches at the ck1g6 rise (so one word is taken within half a ck1g6 period); d6,d7 pass a second
*   latch that holds them through the next low phase.
*
* TIMING CONTRACT with the lane bench (all times are PULSE/PWL ramp starts at the bench source, 12 ps clock ramps,
* 10 ps data ramps; ck6g4i is the reference):
*   ck6g4i rises at 200 + k*156.25 ps                 (as the lead gave it)
*   ck3g2i rises at 200 + 27 + m*312.5 ps             (ph3 = +27 ps, NOT aligned with ck6g4i)
*   ck1g6i rises at 200 + 87 + n*625 ps               (ph1 = +87 ps, NOT aligned with ck6g4i)
*   d0..d7 change 100 ps after each ck1g6i ramp start (as given): word w starts at 387 + w*625 ps
* Why: ser has no 6.4 GHz clock, so de and do both change on the ck3g2 grid, together. enc closes latch A (de) at
* the ck6g4 fall and latch B (do) at the rise, 78 ps apart, so the widest common window is +-39 ps (O5): de/do
* must change midway, a quarter ck6g4 period (39 ps) after each ck6g4 rise at enc's inputs. Then de has 39 ps
* before the fall and 117 ps after it, do 39 ps after the rise and 117 ps before the next. ph3 = 39 ps - (ser's
* ck3g2 -> de/do delay, ~14 ps) + (txck's ck6g4 delay - its ck3g2 delay, ~+2 ps). The ck1g6 edges sit 78 ps after
* the ck3g2 rises minus the 8:4 mux delay (~15 ps), so e0..o1 change midway between the ck3g2 edges that close
* the 4:2 latches: ph1 = ph3 + 60 ps. The data launch at +100 ps leaves the 8:4 latches 238 ps before / 75 ps
* after the ck1g6 edges that take a word.
* Figures at tt (python3 bench/o5_ser_enc.py --corner tt): de 37.3 ps before / 114.9 after the fall, do 37.0 ps
* after / 115.3 before the rise; 4:2 latch inputs 78.2 / 72.6 ps; data 237.6 / 75.0 ps. Latch needs from
* python3 -m toril.spicerun bench/ser_char.sp --corner tt (ser_setup_need, ser_hold_need).
* Word framing: d0 of word w leaves enc at the ck6g4 fall 559 ps after its launch (latency_ps at tt,
* python3 bench/tx_digital_check.py --corner tt); d1 at the next rise, and so on.
*
.subckt ser vdd vss d0 d1 d2 d3 d4 d5 d6 d7 ck1g6 ck1g6b ck3g2 ck3g2b de do
* ---- 8:4 input latches (1.6 GHz: every device 1 fin, the slowest path has ~150 ps of slack) ----
* A-inputs (selected while ck1g6 low): transparent while ck1g6 high, close at the fall
Xl0 vdd vss d0 ck1g6 ck1g6b a0 ser_lat
Xl1 vdd vss d1 ck1g6 ck1g6b a1 ser_lat
* B-inputs (selected while ck1g6 high): transparent while low, close at the rise
Xl2 vdd vss d2 ck1g6b ck1g6 b2 ser_lat
Xl3 vdd vss d3 ck1g6b ck1g6 b3 ser_lat
Xl4 vdd vss d4 ck1g6b ck1g6 b4 ser_lat
Xl5 vdd vss d5 ck1g6b ck1g6 b5 ser_lat
* d6, d7: taken at the rise with d2..d5, then held through the next low phase (A-inputs of the next word)
Xl6p vdd vss d6 ck1g6b ck1g6 p6 ser_lat
Xl7p vdd vss d7 ck1g6b ck1g6 p7 ser_lat
Xl6 vdd vss p6 ck1g6 ck1g6b a6 ser_lat
Xl7 vdd vss p7 ck1g6 ck1g6b a7 ser_lat
* ---- 8:4 muxes: y = s ? a : b with s = ck1g6 (B-input while high) ----
Xm0 vdd vss b4 a0 ck1g6 ck1g6b e0 ser_mux
Xm1 vdd vss b2 a6 ck1g6 ck1g6b e1 ser_mux
Xm2 vdd vss b5 a1 ck1g6 ck1g6b o0 ser_mux
Xm3 vdd vss b3 a7 ck1g6 ck1g6b o1 ser_mux
* ---- 4:2 latches: e0/o0 transparent while ck3g2 low (close at the rise), e1/o1 while high ----
Xk0 vdd vss e0 ck3g2b ck3g2 e0q ser_lat
Xk1 vdd vss e1 ck3g2 ck3g2b e1q ser_lat
Xk2 vdd vss o0 ck3g2b ck3g2 o0q ser_lat
Xk3 vdd vss o1 ck3g2 ck3g2b o1q ser_lat
* ---- 4:2 muxes: de/do = ck3g2 ? e0q/o0q : e1q/o1q; stronger output for the enc input load ----
Xmo0 vdd vss e0q e1q ck3g2 ck3g2b de ser_muxo
Xmo1 vdd vss o0q o1q ck3g2 ck3g2b do ser_muxo
.ends ser

* static C2MOS latch (private to ser): q follows d while en high (enb low), holds while en low
.subckt ser_lat vdd vss d en enb q
* input clocked inverter, 1 fin stacks: d->q 19.1 ps, en->q 16.1 ps, setup need 21.4 ps, hold need -15.2 ps at tt
* (bench/ser_char.sp); its windows in ser are >= 72 ps (bench/o5_ser_enc.py), so 1 fin is enough
Nip1 pi d vdd vdd pmos_lvt nfin=1
Nip2 xb enb pi vdd pmos_lvt nfin=1
Nin2 xb en ni vss nmos_lvt nfin=1
Nin1 ni d vss vss nmos_lvt nfin=1
* output inverter, 1 fin: drives one 1-fin clocked inverter and the keeper
Nop q xb vdd vdd pmos_lvt nfin=1
Non q xb vss vss nmos_lvt nfin=1
* keeper: clocked inverter q -> xb, on while en low; rvt 1 fin, weaker than the input stage it hands over to
Nfp1 pf q vdd vdd pmos_rvt nfin=1
Nfp2 xb en pf vdd pmos_rvt nfin=1
Nfn2 xb enb nf vss nmos_rvt nfin=1
Nfn1 nf q vss vss nmos_rvt nfin=1
Cw_pi pi 0 {0.15f*wscale*cfac}
Cw_ni ni 0 {0.15f*wscale*cfac}
Cw_xb xb 0 {0.15f*wscale*cfac}
Cw_q q 0 {0.15f*wscale*cfac}
Cw_pf pf 0 {0.15f*wscale*cfac}
Cw_nf nf 0 {0.15f*wscale*cfac}
.ends ser_lat

* 2:1 mux (private to ser): y = s ? a : b; two clocked inverters onto m, inverter to y; 1 fin (1.6 GHz stage):
* select -> y 14.6 ps at tt (bench/ser_char.sp, mux_sq), the ~15 ps that ph1 takes off the 78 ps offset
.subckt ser_mux vdd vss a b s sb y
Nap1 pa a vdd vdd pmos_lvt nfin=1
Nap2 m sb pa vdd pmos_lvt nfin=1
Nan2 m s na vss nmos_lvt nfin=1
Nan1 na a vss vss nmos_lvt nfin=1
Nbp1 pb b vdd vdd pmos_lvt nfin=1
Nbp2 m s pb vdd pmos_lvt nfin=1
Nbn2 m sb nb vss nmos_lvt nfin=1
Nbn1 nb b vss vss nmos_lvt nfin=1
* output inverter 1 fin: drives one 4:2 latch input (2 gates) and wire
Nyp y m vdd vdd pmos_lvt nfin=1
Nyn y m vss vss nmos_lvt nfin=1
Cw_pa pa 0 {0.15f*wscale*cfac}
Cw_na na 0 {0.15f*wscale*cfac}
Cw_pb pb 0 {0.15f*wscale*cfac}
Cw_nb nb 0 {0.15f*wscale*cfac}
Cw_m m 0 {0.15f*wscale*cfac}
Cw_y y 0 {0.15f*wscale*cfac}
.ends ser_mux

* 2:1 output mux (private to ser): as ser_mux, 2-fin clocked inverters, 3-fin output inverter for de/do, which
* drive enc's d inputs (an inverter and three AOI22 inputs, 2 fins each): select -> de 14.2 ps rise / 12.7 ps fall
* at tt (bench/ser_char.sp, muxo_sq_r/f), the ~14 ps that ph3 takes off the quarter period
.subckt ser_muxo vdd vss a b s sb y
Nap1 pa a vdd vdd pmos_lvt nfin=2
Nap2 m sb pa vdd pmos_lvt nfin=2
Nan2 m s na vss nmos_lvt nfin=2
Nan1 na a vss vss nmos_lvt nfin=2
Nbp1 pb b vdd vdd pmos_lvt nfin=2
Nbp2 m s pb vdd pmos_lvt nfin=2
Nbn2 m sb nb vss nmos_lvt nfin=2
Nbn1 nb b vss vss nmos_lvt nfin=2
Nyp y m vdd vdd pmos_lvt nfin=3
Nyn y m vss vss nmos_lvt nfin=3
Cw_pa pa 0 {0.15f*wscale*cfac}
Cw_na na 0 {0.15f*wscale*cfac}
Cw_pb pb 0 {0.15f*wscale*cfac}
Cw_nb nb 0 {0.15f*wscale*cfac}
Cw_m m 0 {0.15f*wscale*cfac}
Cw_y y 0 {0.15f*wscale*cfac}
.ends ser_muxo
