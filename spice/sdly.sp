* ======================================================================================================
* sdly.sp: sampling delay from rck to the first divider
* ======================================================================================================
.subckt sdly vdd vss rck bias rckd

* --- inverters ----------------------------------------------------------------------------------------
* rckd rises three gates after rck falls, and rck falls tdd's timed D after it rises, so D places the sampling
* edge (note 047). The bias port is not connected and stays for rx.sp's wiring.
* two slvt stages, then the driver of div's clock input (15 fins and wire)
Ns1p  s1    rck   vdd  vdd  pmos_slvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Ns1n  s1    rck   vss  vss  nmos_slvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Ns2p  s2    s1    vdd  vdd  pmos_slvt nfin=3 asej=6.63e-16 adej=6.63e-16 psej=2.235e-07 pdej=2.235e-07
Ns2n  s2    s1    vss  vss  nmos_slvt nfin=3 asej=6.63e-16 adej=6.63e-16 psej=2.235e-07 pdej=2.235e-07
Ns3p  rckd  s2    vdd  vdd  pmos_slvt nfin=5 asej=1.105e-15 adej=1.105e-15 psej=3.725e-07 pdej=3.725e-07
Ns3n  rckd  s2    vss  vss  nmos_slvt nfin=5 asej=1.105e-15 adej=1.105e-15 psej=3.725e-07 pdej=3.725e-07

* --- wire loads ---------------------------------------------------------------------------------------
Cw_s1 s1 0 {0.15f*wscale*cfac}
Cw_s2 s2 0 {0.15f*wscale*cfac}
Cw_rckd rckd 0 {0.15f*wscale*cfac}
.ends sdly
