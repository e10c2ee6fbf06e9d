* ======================================================================================================
* tx.sp: transmitter, the wiring of its cells
* ======================================================================================================
.subckt tx vdd vss d0 d1 d2 d3 d4 d5 d6 d7 ck1g6i ck3g2i ck6g4i rst iin pa pb pc
xck   vdd vss ck1g6i ck3g2i ck6g4i ck1g6 ck1g6b ck3g2 ck3g2b ck6g4 ck6g4b txck
xser  vdd vss d0 d1 d2 d3 d4 d5 d6 d7 ck1g6 ck1g6b ck3g2 ck3g2b de do ser
xenc  vdd vss de do ck6g4 ck6g4b rst sa sb sc enc
xdrv  vdd vss sa sb sc nbias pbias pa pb pc drv
xbias vdd vss iin nbias pbias bias_tx
.ends tx
