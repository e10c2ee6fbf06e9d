# 207 flow: the top routed only up to M5 costs its detailed router as much

**Failure.** The top's detailed router took 48.1 CPU min of the flow's 86.5 at NUM_CORES 4 (its first pass 18 min 8
s of CPU, 379 violations left; `NUM_CORES=4 python3 bench/flow.py --out build/run/flow-base`). The global router
puts 2.7 % of the top's wire on M6 (1.6 of 31.2 mm after detailed routing), the only layer over the lanes, so the
top was routed up to M5 to take M6's tracks out of the router's grid, with the top's placement without its
routability loop (`make -C $FLOW_HOME DESIGN_CONFIG=... WORK_HOME=build/run/top-b NUM_CORES=4 finish`, the lane's
results of flow-base reused). The first pass took 19 min 5 s of CPU and left 429 violations; the run was stopped in
the second pass.

**Cause.** The router's cost follows the wires and pins it routes in the channel and the strips round the lanes,
where M2 to M5 carry almost all of the wire in either case; the layer over the lanes is not where its time goes.

**Fix.** Not kept: the top is routed up to M6 as before.
