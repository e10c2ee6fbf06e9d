* ======================================================================================================
* rx.sp: receiver, the wiring of its cells
* ======================================================================================================
.subckt rx vdd vss ra rb rc hold rst cal iin
+ tab0 tab1 tab2 tab3 tab4 tab5 sab tbc0 tbc1 tbc2 tbc3 tbc4 tbc5 sbc tca0 tca1 tca2 tca3 tca4 tca5 sca
+ q0 q1 q2 q3 q4 q5 q6 q7 rck1g6

* --- front end ----------------------------------------------------------------------------------------
xterm vdd vss ra rb rc rs term
xcab  vdd vss ra rb cal vcal tab0 tab1 tab2 tab3 tab4 tab5 sab cbias cab cmp
xcbc  vdd vss rb rc cal vcal tbc0 tbc1 tbc2 tbc3 tbc4 tbc5 sbc cbias cbc cmp
xcca  vdd vss rc ra cal vcal tca0 tca1 tca2 tca3 tca4 tca5 sca cbias cca cmp

* --- recovered clock and data -------------------------------------------------------------------------
xwta  vdd vss cab cbc cca hold wa wb wc wta
xtdd  vdd vss wa wb wc dbias cw ccw rck rdat tdd
* rck to sdly, then three dividers in series
xsdly vdd vss rck dbias rckd sdly
xdiv1 vdd vss rckd rst ck6g4r ck6g4rb div
xdiv2 vdd vss ck6g4r rst ck3g2r ck3g2rb div
xdiv3 vdd vss ck3g2r rst ck1g6r ck1g6rb div

* --- deserialiser and bias ----------------------------------------------------------------------------
xdes  vdd vss rdat ck6g4r ck3g2r ck1g6r rst q0 q1 q2 q3 q4 q5 q6 q7 rck1g6 des
xbias vdd vss iin cbias dbias vcal bias_rx
.ends rx
