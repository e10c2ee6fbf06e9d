# 211 flow: a larger lane outline did not make its router cheaper

**Failure.** The lane's outline at 38.88 µm square (core 1.08 to 37.80 µm) in place of 34.56 µm, the rest of
flow/lane/config.mk as committed, left 935 violations after the detailed router's first iteration against 719,
and that iteration took the same 9.9 CPU min (`make -C $FLOW_HOME DESIGN_CONFIG=COPY/flow/lane/config.mk
WORK_HOME=... NUM_CORES=8 generate_abstract`, on a copy, the machine otherwise idle; stopped after the first
iteration).

**Cause.** The router's first iterations route every net, and their cost follows the wire and its pins, not the
cells' density: spreading the cells lengthens the wire and leaves the M2 and M3 conflicts as they were.

**Fix.** None: the 34.56 µm outline is kept (signoff/pending: flow_cpu).
