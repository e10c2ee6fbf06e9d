# 011 bench: a deck with a .control block ran its transient twice

**Failure.** bench/tx_digital.sp first took 13 minutes and kept running after its waveforms were written.

**Cause.** In batch mode (`ngspice -b`) a deck whose .control block says `run` is simulated by the block, and
ngspice runs the deck's analysis again after .endc.

**Fix.** Every bench deck of this range that has a .control block ends it with `quit` (tx_digital.sp,
o5_ser_enc.sp, ser_char.sp). A maximum step of 0.5 ps instead of 0.25 ps halves the run again: the
11.5 ns PRBS deck takes about 5 minutes at tt.
