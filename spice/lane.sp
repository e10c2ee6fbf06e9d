* ======================================================================================================
* lane.sp: transmitter, channel and receiver
* ======================================================================================================
.subckt lane vdd_tx vdd_rx vss d0 d1 d2 d3 d4 d5 d6 d7 ck1g6i ck3g2i ck6g4i tx_rst iin_tx rx_hold rx_rst cal
+ iin_rx tab0 tab1 tab2 tab3 tab4 tab5 sab tbc0 tbc1 tbc2 tbc3 tbc4 tbc5 sbc tca0 tca1 tca2 tca3 tca4 tca5 sca
+ q0 q1 q2 q3 q4 q5 q6 q7 rck1g6
* chan is a bench fixture, so a deck that instantiates lane includes model/channel.sp
xtx vdd_tx vss d0 d1 d2 d3 d4 d5 d6 d7 ck1g6i ck3g2i ck6g4i tx_rst iin_tx pa pb pc tx
xch pa pb pc ra rb rc chan
xrx vdd_rx vss ra rb rc rx_hold rx_rst cal iin_rx
+ tab0 tab1 tab2 tab3 tab4 tab5 sab tbc0 tbc1 tbc2 tbc3 tbc4 tbc5 sbc tca0 tca1 tca2 tca3 tca4 tca5 sca
+ q0 q1 q2 q3 q4 q5 q6 q7 rck1g6 rx
.ends lane
