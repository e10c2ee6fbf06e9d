# 181 flow: the lane hardened once, its registers moved into it

**Failure.** The whole logic as one block (doc/notes/171) costs 276 CPU minutes, 257 of them in the detailed
router, and the sign-off runs it twice. A first hierarchical run hardened lane_logic alone (3,574 cells, 9.6 min
wall and 31 CPU min on 8 cores, 0 violations) and placed it eight times around a channel holding regs. The top's
detailed router then took 57 CPU min in its first iteration alone and left 3,217 violations, and its routed wire
came to 121 mm for 5,600 cells (`flow/run.sh /work/hrun`, NUM_CORES 8).

**Cause.** regs held every lane's registers and read multiplexer, so about 140 nets from each lane (status,
trim values and codes, counters) ran across the channel into one block of 4,000 cells spread along it. At the
block's size the detailed router's cost follows the routed area and its pins, not the cell count.

**Fix.** Each lane holds its own registers (rtl/lane_regs.sv: the trim value, the slip counter and the read word
of the addressed group), and regs keeps the shared ones (ID, CONTROL, RESTART, FORCE, SUMMARY), registers the
bus at the port (`rdata` two clk cycles after `addr`, datasheet section 10.4) and selects a lane's 32-bit read
word. The register map and its fields are unchanged, and the logic bench gives failures = 0 (`python3
bench/logic.py`, 42 cases). The top is now 924 cells after synthesis and the lane 3,797. The lane's pins face two
edges (flow/lane/pins.tcl): the analog lane and the user data toward the die's edge, the registers toward the
channel; the upper row is mirrored (flow/macros.tcl). The routed logic is timed as one flat netlist: the lane's
routed netlist linked into the top's, with each instance's own parasitics (flow/final_timing.tcl, in sta).

That flat timing then found a hold miss of -55.67 ps at the slow corner on the bus inputs into regs. The SDC
counted their budgets from the mean clk arrival over all registers, about 75 ps before regs' flops, which the
tree at the top balances with the lanes' latest registers; the top's own pass sees only regs and could not know
it. The bus budgets now count from the clock pin of regs' addr[0] flop (flow/toril.sdc), the flops that take and
drive the bus, in both the top's pass and the flat timing. A hold margin of 100 ps for the top instead stopped
its repair after 644 buffers (RSZ-0060) and was not kept.

The top's own detailed router still costs more than the lane's, because its cost follows the die's area: with the
platform's grid for blocks and routing to M7 its first two passes took 21 and 24 CPU min at NUM_CORES 4; with
the M5 and M6 stripes at 10.8 µm (flow/pdn.tcl) and routing to M6, 16 and 21 (same lane, same floorplan, run by
hand side by side). A tighter floorplan (2.16 µm from lane to lane and to the core's edge, an 8.64 µm channel)
made it worse: 44 CPU min in the first pass and 1,271 violations, the routes detouring round the lanes; it was
not kept. In the sign-off (`.ci/run` on a clean clone of 9c95439) the flow took 21.5 min wall and 84 CPU min:
setup +19.24 ps, hold +14.73 ps, no violation; the planted ns period gives setup -346.92 ps.
