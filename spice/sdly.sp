* sdly: TORIL sampling delay, rck -> rckd (three inverters; rckd rises on the falling edge of rck).
* ports: vdd vss rck bias rckd
*   bias: not used since the one-shot tdd; kept so that rx.sp's wiring stands.
* The sampling edge is placed by tdd's delay element D: rck falls D (plus one gate) after it rises, rckd rises
*   three gates later, and the first divider toggles on that edge. rdat settles one term gate, one NAND3 and
*   the SR latch after the new winner, so both ends of the window are set by the same kind of logic and the
*   capacitor-timed D sits between them.
* rckd is low for the rck pulse width (15-22 ps) and high for the rest of the UI, so the divider's low-time
*   need (~6.5 ps at tt, doc/notes/050) and high-pulse need are met with margin at the shortest UI.
* Figures (schematic, transistors; python3 -m toril.spicerun bench/tdd_pulse.sp --corner CORNER; wta and div
*   after doc/notes/160, 161 and 165, tdd after doc/notes/164 and 166):
*   corner    rck fall to rckd rise   divider q edge after rdat settles (same transition)
*   tt        13.0                    26.4-30.3
*   ss_hot    16.8                    29.2-35.2
*   ss_cold   15.6                    29.8-34.8
*   ff_hot    11.5                    23.3-26.9
*   ff_cold   10.5                    23.9-26.8
*   (ps; the own rows ask 17.9-37 ps)
.subckt sdly vdd vss rck bias rckd
* --- two slvt stages, then the divider driver (15 gate fins of div's clock input plus wire)
Ns1p  s1    rck   vdd  vdd  pmos_slvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Ns1n  s1    rck   vss  vss  nmos_slvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Ns2p  s2    s1    vdd  vdd  pmos_slvt nfin=3 asej=6.63e-16 adej=6.63e-16 psej=2.235e-07 pdej=2.235e-07
Ns2n  s2    s1    vss  vss  nmos_slvt nfin=3 asej=6.63e-16 adej=6.63e-16 psej=2.235e-07 pdej=2.235e-07
Ns3p  rckd  s2    vdd  vdd  pmos_slvt nfin=5 asej=1.105e-15 adej=1.105e-15 psej=3.725e-07 pdej=3.725e-07
Ns3n  rckd  s2    vss  vss  nmos_slvt nfin=5 asej=1.105e-15 adej=1.105e-15 psej=3.725e-07 pdej=3.725e-07
Cw_s1 s1 0 {0.15f*wscale*cfac}
Cw_s2 s2 0 {0.15f*wscale*cfac}
Cw_rckd rckd 0 {0.15f*wscale*cfac}
.ends sdly
