# 017 tx_digital fixture: no operating point at ff_cold

**Failure.** With enc's do retiming latch and the 2 kohm data sources in place, `python3 bench/o5_ser_enc.py
--corner ff_cold` stopped at the transient's operating point ("Transient op failed, timestep too small",
"trouble with node ck6g4i", after gmin and source stepping failed). The same deck converged at tt and ss_hot.

**Cause.** As in note 031: many stack nodes of the clocked inverters (ser's latches and muxes, enc's latches and
the new retiming latch) are held only by devices that are off with the clocks low, and the OSDI BSIM-CMG has no
voltage limiting, so the first Newton steps run far out at the fast corner.

**Fix.** `.options rshunt=1e9` in bench/tx_digital_fixture.sp (0.7 nA a node at most, against about 150 uA of
supply current): the operating point at ff_cold converges in 4 s. The lane deck builds its own operating point
and does not include the fixture.
