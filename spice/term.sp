* ======================================================================================================
* term.sp: receiver termination, three 50 ohm to a star
* ======================================================================================================
.subckt term vdd vss ra rb rc rs

* --- star ---------------------------------------------------------------------------------------------
Rta ra rs {50*rfac}
Rtb rb rs {50*rfac}
Rtc rc rs {50*rfac}

* --- common-mode termination --------------------------------------------------------------------------
* Rt 4 ohm matches the bundle's common mode, Z_cm 20.4 ohm less 50/3 ohm (note 021). Ct 10 pF halves the
* common-mode wander of 2 pF at half the area of 20 pF. Ct is a MOS or MOM capacitor in layout.
Rtcm rs  rcm {4*rfac}
Ctcm rcm vss {10p*cfac}

* --- wire loads ---------------------------------------------------------------------------------------
Cw_rs  rs  0 {0.15f*wscale*cfac}
Cw_rcm rcm 0 {0.15f*wscale*cfac}
.ends term
