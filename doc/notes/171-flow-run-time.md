# 171 flow: one run of the eight-lane logic is too long for the sign-off

**Failure.** The stock ORFS flow on the whole logic (31,373 cells and 5,100 flops after synthesis, 97 µm square
core at 50 % utilisation) took 144 minutes wall and 276 CPU minutes (`NUM_CORES=4 python3 bench/flow.py --out
build/run/flow-pa`, beside other runs, the detailed router at low priority for most of it). The sign-off would run
it twice, as the bench and as its planted fault, against a CI bound of 75 minutes for everything.

**Cause.** Detailed routing: pin access alone took 6.5 minutes (22 CPU minutes, 4 threads), iteration 0 about 28
minutes with 8452 violations left, then 875, 417, 8 and 0 over four more iterations. The global router's own
pin-access pass, 12 of its 16 minutes at 2 threads, repeated work the detailed router does again; flow/pre_grt.tcl
leaves it out (global routing then took 1.5 minutes). Stripping the platform grid's M1-M2 vias and M2 rails from
a copy of the placed block did not make pin access faster (its instance-pattern stage was still running after 6
minutes at 2 threads), so the grid's vias are not the cost.

**Fix.** The lane is hardened once and placed eight times, with its registers moved into it (doc/notes/181);
the figures of that flow are in the datasheet's section 10.9.
