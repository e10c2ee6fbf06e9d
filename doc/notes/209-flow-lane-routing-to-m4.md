# 209 flow: the lane routed only up to M4 is not cheaper to route

**Failure.** The lane's global route puts 1.7 % and 2.8 % of its demand on M4 and M5 and the rest on M2 and M3, so
the lane was routed up to M4 only (MAX_ROUTING_LAYER = M4, its top and bottom pins on M3, its clock on M3 and M4),
to take M5's tracks out of the detailed router's grid (`make -C $FLOW_HOME DESIGN_CONFIG=...
WORK_HOME=build/run/lane-m4 NUM_CORES=1 generate_abstract`, one thread, beside another run). Pin access took 3 min
44 s of CPU and the first pass 8 min 24 s, leaving 870 violations; the unchanged lane took 3 min 21 s and 7 min 23 s
at four threads and left 719, and the lane with padded cells (doc/notes/206) 8 min 46 s at one thread with 887. The
run was stopped in the second pass.

**Cause.** The router's time goes into M2 and M3 round the cells' pins (eolKeepOut, spacing and short markers on M2
make most of each pass's violations), which the layers above do not change.

**Fix.** Not kept: the lane is routed up to M5 as before.
