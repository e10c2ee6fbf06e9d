* term: TORIL receiver termination, 3 x 50 ohm star with a series R-C common-mode termination (design review O2).
* ra rb rc: receiver pads; rs: the star (the comparators' common level follows it, no DC path to vss).
* Differential modes see 50 ohm a wire (the star). The common-mode wave (all three wires together) sees
* 50/3 + Rt to the AC ground of Ct. Rt = 4 ohm matches the bundle's common-mode impedance: from the channel's
* L and C matrices (model/channel.sp header) Z_cm = sqrt(L_cm/C_cm) = 20.4 ohm, and 20.4 - 50/3 = 3.7 ohm.
* Ct = 10 pF is an AC short for the edges' common-mode content (16 ohm at 1 GHz, 1.6 ohm at 10 GHz) and sets
* the slow common-mode wander from the charge the driver leaves in the bundle each edge: bench/term_cm.sp
* at tt gives 7.2 / 5.5 / 3.9 / 2.7 mV at rs for Ct = 2 / 5 / 10 / 20 pF (Rt = 4 ohm); Rt from 0 to 17 ohm
* moves it by less than 1.2 mV. 10 pF: half the wander of 2 pF at half the area of 20 pF (doc/notes/021).
.subckt term vdd vss ra rb rc rs
Rta ra rs {50*rfac}
Rtb rb rs {50*rfac}
Rtc rc rs {50*rfac}
* common-mode termination: Rt in series with Ct to vss (Ct a MOS or MOM capacitor in layout)
Rtcm rs  rcm {4*rfac}
Ctcm rcm vss {10p*cfac}
Cw_rs  rs  0 {0.15f*wscale*cfac}
Cw_rcm rcm 0 {0.15f*wscale*cfac}
.ends term
