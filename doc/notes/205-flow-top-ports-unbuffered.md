# 205 flow: the top's ports left unbuffered run its hold repair out of buffers

**Failure.** The top pass inserts a buffer at each of its ports before global placement (266 at the inputs, 456 at
the outputs), about half of its 1,748 placed cells, and each lane already buffers its own pins. With
DONT_BUFFER_PORTS = 1 and GPL_ROUTABILITY_DRIVEN = 0 for the top (the lane's routed results of the unchanged flow
reused, `make -C $FLOW_HOME DESIGN_CONFIG=... WORK_HOME=build/run/top-a NUM_CORES=4 finish`), the repair after the
tree (flow/post_cts.tcl) found 182 hold endpoints, inserted 497 hold buffers and stopped with RSZ-0060 (maximum
buffer count reached); the flow ended there, in 4_1_cts.

**Cause.** The bus inputs (addr, wdata, we) hold against regs' flops with 25 ps at the port plus the 40 ps margin of
flow/config.mk. The port buffer and its wire gave each of them part of that delay; without it every bit needs more
hold buffers than the resizer allows for a block of this size (325 in the unchanged flow).

**Fix.** None needed: the port buffers stay (the flow's default). The top's placement cost is cut instead by placing
without the routability loop (datasheet section 10.9).
