* ======================================================================================================
* enc_rst.sp: enc's recovery from non-one-hot states, and tx_rst
* ======================================================================================================
.include header.spice
.include spice/enc.sp
* 1 Gohm from every node to ground, as bench/tx_digital_fixture.sp: without it the operating point with the .ic
* states failed at tt (node x1.xfme, the bit flop's master, doc/notes/167)
.options rshunt=1e9
vdd vdd 0 {vdd}
* ideal clocks: ck6g4 high until its fall at 100 ps (50 %), period 156.25 ps, 10 ps edges; ckb complement
vck ck 0 pulse({vdd} 0 95p 10p 10p {156.25p/2-10p} 156.25p)
vckb ckb 0 pulse(0 {vdd} 95p 10p 10p {156.25p/2-10p} 156.25p)
* rst high from 500 to 900 ps while de and do keep toggling
vrst rst 0 pwl(0 0 495p 0 505p {vdd} 895p {vdd} 905p 0)
vde de 0 pwl(0 {vdd} 295p {vdd} 305p 0 450p 0 460p {vdd} 610p {vdd} 620p 0 770p 0 780p {vdd})
vdo do 0 pwl(0 {vdd} 335p {vdd} 345p 0 530p 0 540p {vdd} 690p {vdd} 700p 0)
* three encs, latch B started in 110, 000 and 111 (ck6g4 high, so latch B holds)
X1 vdd 0 de do ck ckb rst a1 b1 c1 enc
X2 vdd 0 de do ck ckb rst a2 b2 c2 enc
X3 vdd 0 de do ck ckb rst a3 b3 c3 enc
.ic v(x1.xba)=0 v(x1.xbb)=0 v(x1.xbc)={vdd}
.ic v(x2.xba)={vdd} v(x2.xbb)={vdd} v(x2.xbc)={vdd}
.ic v(x3.xba)=0 v(x3.xbb)=0 v(x3.xbc)=0
* --- measurements -------------------------------------------------------------------------------------
.tran 0.5p 1000p 0 0.5p
.control
run
let h = v(vdd)[0]/2
* the start states are there: at 60 ps (ck6g4 high, the mux shows S_B) no enc is one-hot
let m = 0
foreach i 1 2 3
  meas tran r_a find v(a$i) at=60p
  meas tran r_b find v(b$i) at=60p
  meas tran r_c find v(c$i) at=60p
  let k = (r_a gt h) + (r_b gt h) + (r_c gt h)
  if k ne 1
    let m = m + 1
  end
end
echo start_nonhot = $&m
let n = 0
foreach i 1 2 3
  meas tran r_a find v(a$i) at=140p
  meas tran r_b find v(b$i) at=140p
  meas tran r_c find v(c$i) at=140p
  if r_a gt h & r_b lt h & r_c lt h
    let n = n + 1
  end
end
set nh = "$&n"
let bad = 0
foreach t 600p 678p 756p 834p 900p
  foreach i 1 2 3
    meas tran r_a find v(a$i) at=$t
    meas tran r_b find v(b$i) at=$t
    meas tran r_c find v(c$i) at=$t
    if r_a lt h | r_b gt h | r_c gt h
      let bad = bad + 1
    end
  end
end
echo nonhot_ok = $nh
if bad eq 0
  echo rst_ok = 1
else
  echo rst_ok = 0
end
quit
.endc
.end
