* ======================================================================================================
* tx_digital_fixture.sp: transmitter's digital cells with the lane bench's sources
* ======================================================================================================
* included after header.spice by bench/tx_digital.sp and bench/enc_window.sp
.include spice/txck.sp
.include spice/ser.sp
.include spice/enc.sp
.param ph3=125p ph1=185p
.param t0=200p tlaunch={t0+ph1+100p}
.param trst=1500p
* 1 Gohm from every node to ground: without it the operating point fails at ff_cold (stack nodes held only by
* off devices); 0.7 nA a node
.options rshunt=1e9
* supplies: the three cells on vdut (measured); the drv stand-in apart
vdut vdut 0 {vdd}
vld vld 0 {vdd}
* ck6g4i is the reference, ck3g2i follows it by ph3 and ck1g6i by ph1
* bench clocks: pulses 0..vdd, 12 ps edges, 50 % duty, through 50 ohm (bench side) into txck
vc6 c6s 0 pulse(0 {vdd} {t0} 12p 12p {156.25p/2-12p} 156.25p)
vc3 c3s 0 pulse(0 {vdd} {t0+ph3} 12p 12p {312.5p/2-12p} 312.5p)
vc1 c1s 0 pulse(0 {vdd} {t0+ph1} 12p 12p {625p/2-12p} 625p)
rc6 c6s ck6g4i 50
rc3 c3s ck3g2i 50
rc1 c1s ck1g6i 50
* tx_rst: high until trst (forces state A), 10 ps edge
vrst rst 0 pwl(0 {vdd} {trst} {vdd} {trst+10p} 0)
.include bench/tx_digital_prbs.sp
Xck vdut 0 ck1g6i ck3g2i ck6g4i ck1g6 ck1g6b ck3g2 ck3g2b ck6g4 ck6g4b txck
Xser vdut 0 d0 d1 d2 d3 d4 d5 d6 d7 ck1g6 ck1g6b ck3g2 ck3g2b de do ser
Xenc vdut 0 de do ck6g4 ck6g4b rst sa sb sc enc
* drv's input stand-in on each wire: 4-fin lvt inverter + wire, on its own supply (not counted)
Nlap la sa vld vld pmos_lvt nfin=4 asej=8.84e-16 adej=8.84e-16 psej=2.98e-07 pdej=2.98e-07
Nlan la sa 0 0 nmos_lvt nfin=4 asej=8.84e-16 adej=8.84e-16 psej=2.98e-07 pdej=2.98e-07
Nlbp lb sb vld vld pmos_lvt nfin=4 asej=8.84e-16 adej=8.84e-16 psej=2.98e-07 pdej=2.98e-07
Nlbn lb sb 0 0 nmos_lvt nfin=4 asej=8.84e-16 adej=8.84e-16 psej=2.98e-07 pdej=2.98e-07
Nlcp lc sc vld vld pmos_lvt nfin=4 asej=8.84e-16 adej=8.84e-16 psej=2.98e-07 pdej=2.98e-07
Nlcn lc sc 0 0 nmos_lvt nfin=4 asej=8.84e-16 adej=8.84e-16 psej=2.98e-07 pdej=2.98e-07
Cwla la 0 {0.15f*wscale*cfac}
Cwlb lb 0 {0.15f*wscale*cfac}
Cwlc lc 0 {0.15f*wscale*cfac}
