# 208 flow: the top's outputs left unbuffered cost its detailed router more

**Failure.** With the inputs still buffered (they hold the bus, doc/notes/205) and the 456 output buffers left out
(BUFFER_PORTS_ARGS = -inputs), the top placed without its routability loop and OpenMP's idle threads sleeping (`make
-C $FLOW_HOME DESIGN_CONFIG=... WORK_HOME=build/run/top-c NUM_CORES=4 finish`, the lane's results of the unchanged
flow reused), the repair after the tree inserted 463 hold buffers (325 with the output buffers) and the detailed
router's first pass took 20 min 33 s of CPU and left 488 violations, against 18 min 8 s and 379 in the unchanged
flow. The run was stopped in the second pass.

**Cause.** The output buffers' delay met the outputs' hold budgets (0 ps at the port, -20 ps at d) with the 40 ps
margin; without them the repair adds 138 hold buffers, and the wire to each port stays the same, so the router has
as much to route with fewer cells to land on.

**Fix.** Not kept: every port is buffered, as the flow does by default.
