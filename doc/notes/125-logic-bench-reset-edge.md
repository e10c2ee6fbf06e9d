# 125 logic bench: the recovered domain never left X

**Failure.** The first run of the system bench (test_system.train_eight_lanes, by hand through the cocotb runner
as bench/logic.py does it) left all eight lanes in TX_PATTERN for 1400 cycles. rck1g6 ran, but lane_logic's
rck1g6 activity counter and its reset synchroniser read X, so train_seq never saw an activity edge.

**Cause.** tb_system_top declared `rst_n = 1'b0`. A variable initialised at its declaration makes no event at time
0, and the bench's later write of 0 made none either, so no `negedge rst_n` ever ran the asynchronous clears. The
clk-domain flops recovered because their synchroniser shifts in ones, but the activity counter in the rck1g6
domain counts from its own value, and X + 1 stays X.

**Fix.** rst_n starts as X in the testbench, so the bench's first write of 0 is a falling edge, as a real
power-on reset is. The reset test (test_system.reset_outputs_known) now checks every output of toril_logic for X
and Z during and after reset with the lanes' clocks stopped.
