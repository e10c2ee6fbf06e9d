# ============================================================================
# test_system.py: eight lanes trained around the lane and comparator models
# ============================================================================
import json
import os
import sys
from pathlib import Path

import cocotb
import numpy as np
from cocotb.handle import Force, Release
from cocotb.triggers import ClockCycles, First, RisingEdge, Timer
from cocotb.utils import get_sim_time

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
for folder in (str(ROOT), str(HERE)):
    if folder not in sys.path:
        sys.path.insert(0, folder)

from comparator import Comparator, LaneComparators, signed_code, spread  # noqa: E402
from lane_model import LaneModel  # noqa: E402
from toril import offset  # noqa: E402

HDL = ["rtl/toril_pkg.sv", "rtl/toril_ctrl_pkg.sv", "rtl/prbs_gen.sv", "rtl/prbs_chk.sv", "rtl/tx_gear.sv",
       "rtl/rx_gear.sv", "rtl/afifo.sv", "rtl/offset_cal.sv", "rtl/train_seq.sv", "rtl/lane_regs.sv", "rtl/regs.sv",
       "rtl/lane_logic.sv", "rtl/toril_logic.sv", "bench/logic/tb_system_top.sv"]
TOPLEVEL = "tb_system_top"

# ----------------------------------------------------------------------------
# Design constants (rtl/toril_ctrl_pkg.sv, rtl/regs.sv)
# ----------------------------------------------------------------------------
LANES = 8
STATES = ["RESET", "CAL", "TX_PATTERN", "ALIGN", "CHECK", "LINK_UP", "FAIL"]
RESET, CAL, TX_PATTERN, ALIGN, CHECK, LINK_UP, FAIL = range(7)
CAUSE = {"NONE": 0, "RESET_TXCLK": 1, "CAL_TIMEOUT": 2, "CAL_RANGE": 3, "CAL_STEPS": 4, "TXP_PEER": 5,
         "TXP_RCLK": 6, "ALIGN_LOCK": 7, "ALIGN_FILL": 8, "CHECK_MARKER": 9, "CHECK_PRBS": 10, "SLIP_LIMIT": 11}
RESET_LIMIT, CAL_LIMIT, TXP_LIMIT, ALIGN_LIMIT, CHECK_LIMIT = 256, 512, 4096, 1024, 1024
SLIP_LIMIT = 4
DEPTH = 8
A_ID, A_CONTROL, A_RESTART, A_FORCE, A_SUMMARY = 0x00, 0x01, 0x02, 0x03, 0x04
A_STATUS, A_TRIM, A_CAL, A_TRIM_VALUE, A_CYCLES, A_ERRORS, A_SLIPS = 0x10, 0x20, 0x28, 0x30, 0x38, 0x40, 0x48
CONTROL_TEST, CONTROL_PRBS15, CONTROL_FLAG_IGNORE = 1 << 8, 1 << 9, 1 << 10

# Counts this bench holds the design to
TRAIN_CYCLES = 1400          # reset to LINK_UP, every lane
CAL_WORST = 280              # cycles with cal high, a search to the range end
RELOCK_WORDS = 400           # slip to LINK_UP again
USER_WORDS = 10000
FILL_RANGE = (DEPTH // 2 - 2, DEPTH // 2 + 2)
LATENCY_BITS = 24
PERIOD_PS = 625.0
SEED = 7

RUN_DIR = Path(os.environ.get("TORIL_LOGIC_RUN", "."))
TRACE_CYCLES = 360


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
def lane_net(dut, name, i):
    return getattr(dut, f"{name}_{i}")


def inner(dut, i):
    return dut.u_logic.lane[i].u_lane


class Bench:
    """toril_logic with each lane's TX looped to its own RX through a lane model, the sideband too, so each lane
    is its own far end; with pair, lanes 0-1, 2-3, ... are each other's far end (TX, RX and sideband)."""

    def __init__(self, dut, phases_ps=None, comparators=None, latency_bits=LATENCY_BITS, seed=SEED, pair=False):
        self.dut = dut
        self.far = [i ^ 1 if pair else i for i in range(LANES)]
        dut.pair.value = int(pair)
        self.rng = np.random.default_rng(seed)
        if phases_ps is None:
            phases_ps = [k * PERIOD_PS / LANES for k in range(LANES)]
        if comparators is None:
            comparators = spread(3 * LANES, seed)
        self.comparators = comparators
        self.models, self.cmp_models = [], []
        self.blocked = [False] * LANES
        for i in range(LANES):
            lane_net(dut, "sb_cut", i).value = 0
            lane_net(dut, "tx_data", i).value = 0
            self.models.append(LaneModel(dut.ck1g6, lane_net(dut, "d", self.far[i]), lane_net(dut, "q", i),
                                         lane_net(dut, "rck", i), latency_bits=latency_bits,
                                         phase_ps=phases_ps[i], running=False))
            self.cmp_models.append(LaneComparators(lane_net(dut, "cal", i), lane_net(dut, "trim", i),
                                                   lane_net(dut, "cmp", i), comparators[3 * i:3 * i + 3]))
        self.starts = [0] * LANES
        self.trace = []
        self._tasks = [cocotb.start_soon(self._supervise(i)) for i in range(LANES)]

    async def _supervise(self, i):
        """rck1g6 runs while the wta is free, the far TX sends and div is out of reset; each start after the
        first comes at a new phase."""
        nets = [lane_net(self.dut, "hold", i), lane_net(self.dut, "tx_rst", self.far[i]),
                lane_net(self.dut, "rx_rst", i)]
        model = self.models[i]
        while True:
            values = [str(n.value) for n in nets]
            run = values == ["0", "0", "0"] and not self.blocked[i]
            if run and not model.running:
                if self.starts[i]:
                    model.restart(float(self.rng.uniform(0, PERIOD_PS)))
                else:
                    model.running = True
                self.starts[i] += 1
            elif not run and model.running:
                model.running = False
            await First(*[n.value_change for n in nets], Timer(100, unit="ns"))

    async def reset(self, enable=0xFF, control=0):
        dut = self.dut
        dut.rst_n.value = 0
        dut.we.value = 0
        await ClockCycles(dut.clk, 4)
        dut.rst_n.value = 1
        await ClockCycles(dut.clk, 3)
        await self.write(A_CONTROL, control | enable)

    async def write(self, addr, data):
        dut = self.dut
        await RisingEdge(dut.clk)
        dut.addr.value, dut.wdata.value, dut.we.value = addr, data, 1
        await RisingEdge(dut.clk)
        dut.we.value = 0

    async def read(self, addr):
        dut = self.dut
        await RisingEdge(dut.clk)
        dut.addr.value = addr
        # the bus flop, then rdata's
        for _ in range(3):
            await RisingEdge(dut.clk)
        return int(dut.rdata.value)

    def state(self, i):
        return int(lane_net(self.dut, "state", i).value)

    async def wait_states(self, lanes, wanted, limit, record=True):
        """Clock cycles until every lane of lanes is in one of wanted; records each state change."""
        lanes = list(lanes)
        last = {i: None for i in range(LANES)}
        for cycle in range(limit + 1):
            now = [self.state(i) for i in range(LANES)]
            for i in range(LANES):
                if now[i] != last[i]:
                    if record:
                        self.trace.append((get_sim_time("ns"), i, now[i]))
                    last[i] = now[i]
            if all(now[i] in wanted for i in lanes):
                return cycle
            await RisingEdge(self.dut.clk)
        raise AssertionError(f"after {limit} cycles lanes are in " +
                             ", ".join(f"{i}:{STATES[self.state(i)]}" for i in lanes))

    async def status(self, i):
        word = await self.read(A_STATUS + i)
        return {"state": word & 7, "cause": (word >> 4) & 0xF, "cal_done": (word >> 8) & 1,
                "rx_locked": (word >> 9) & 1, "marker_sync": (word >> 10) & 1, "prbs_locked": (word >> 11) & 1,
                "offset": (word >> 12) & 0xF, "fill": (word >> 16) & 0xF, "overflow": (word >> 20) & 1,
                "underflow": (word >> 21) & 1, "peer": (word >> 22) & 3}

    async def cal_result(self, i):
        word = await self.read(A_CAL + i)
        codes = [signed_code((word >> (8 * k)) & 0x7F) for k in range(3)]
        flags = [(word >> (24 + k)) & 1 for k in range(3)]
        return codes, flags


def cause_name(code):
    return {v: k for k, v in CAUSE.items()}[code]


class UserData:
    """Seeded 16-bit words into tx_data on each tx_take; rx_data recorded on each rx_valid."""

    def __init__(self, dut, lanes, words=4 * USER_WORDS, seed=SEED):
        rng = np.random.default_rng(seed)
        self.dut, self.lanes = dut, list(lanes)
        self.sent = {i: [int(w) for w in rng.integers(0, 1 << 16, words)] for i in self.lanes}
        self.next = {i: 0 for i in self.lanes}
        self.received = {i: [] for i in self.lanes}
        for i in self.lanes:
            lane_net(dut, "tx_data", i).value = self.sent[i][0]
        self._task = cocotb.start_soon(self._run())

    async def _run(self):
        dut = self.dut
        take = {i: lane_net(dut, "tx_take", i) for i in self.lanes}
        valid = {i: lane_net(dut, "rx_valid", i) for i in self.lanes}
        data = {i: lane_net(dut, "rx_data", i) for i in self.lanes}
        while True:
            await RisingEdge(dut.clk)
            for i in self.lanes:
                if str(take[i].value) == "1":
                    self.next[i] += 1
                    lane_net(dut, "tx_data", i).value = self.sent[i][self.next[i]]
                if str(valid[i].value) == "1":
                    self.received[i].append(int(data[i].value))

    def check(self, i, source=None):
        """Words received on lane i from lane source's TX (its own by default), in order and none lost or
        doubled, from the first one on."""
        got = self.received[i]
        if not got:
            return 0
        sent = self.sent[i if source is None else source]
        starts = [k for k in range(len(sent) - len(got) + 1) if sent[k] == got[0] and sent[k:k + len(got)] == got]
        assert starts, f"lane {i}: the {len(got)} words received are not a run of the words sent"
        return len(got)


async def train(bench, lanes=range(LANES), enable=0xFF, control=0, limit=TRAIN_CYCLES):
    await bench.reset(enable=enable, control=control)
    cycles = await bench.wait_states(lanes, {LINK_UP, FAIL}, limit)
    for i in lanes:
        assert bench.state(i) == LINK_UP, f"lane {i} in {STATES[bench.state(i)]}"
    return cycles


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------
@cocotb.test()
async def train_eight_lanes(dut):
    """Reset to LINK_UP on eight lanes, rck1g6 at eight phases."""
    bench = Bench(dut)
    codes = []

    async def watch_codes():
        for _ in range(TRACE_CYCLES):
            await RisingEdge(dut.clk)
            row = []
            for i in range(LANES):
                try:
                    lines = int(lane_net(dut, "trim", i).value)
                except ValueError:
                    lines = 0
                row += [signed_code((lines >> (7 * k)) & 0x7F) for k in range(3)]
            codes.append((get_sim_time("ns"), row))

    cocotb.start_soon(watch_codes())
    cycles = await train(bench)
    entries = {}
    for t, i, s in bench.trace:
        entries.setdefault(i, []).append((t, STATES[s]))
    for i in range(LANES):
        times = entries[i]
        steps = ", ".join(f"{name} {round((t1 - t0) / 1.25)}" for (t0, name), (t1, _) in zip(times, times[1:]))
        dut._log.info(f"lane {i} cycles in each state: {steps}")
    cal_cycles = [await bench.read(A_CYCLES + i) for i in range(LANES)]
    dut._log.info(f"all eight in LINK_UP after {cycles} cycles; cal cycles {cal_cycles}")
    dut._log.info("RESET: RESET_CYCLES and ck1g6 seen; CAL: the longest search of three; TX_PATTERN: rx_rst "
                  "RX_RST_CYCLES, then four rck1g6 activity edges; ALIGN: flush, four markers to lock, FIFO "
                  "half full, lock held ALIGN_STABLE; CHECK: the far TX turns to data at its next slot 0, then "
                  "CHECK_WORDS good words")
    for i in range(LANES):
        found, flags = await bench.cal_result(i)
        for k in range(3):
            model = bench.comparators[3 * i + k]
            assert abs(found[k] - model.ideal()) <= 1 and not flags[k], \
                f"lane {i} comparator {k}: code {found[k]}, ideal {model.ideal()}"
    (RUN_DIR / "training_trace.json").write_text(json.dumps({"trace": bench.trace, "codes": codes}))


@cocotb.test()
async def flagged_comparator(dut):
    """One comparator 90 mV off: flagged at the end of the range, lane in FAIL with its cause, others up; with
    flag_ignore set the lane trains after a restart."""
    comparators = spread(3 * LANES, SEED)
    comparators[3 * 3 + 1] = Comparator(90.0, 1.0, 0)
    bench = Bench(dut, comparators=comparators)
    await bench.reset()
    others = [i for i in range(LANES) if i != 3]
    cycles = await bench.wait_states([3], {FAIL, LINK_UP}, CAL_LIMIT + 64)
    await bench.wait_states(others, {LINK_UP, FAIL}, TRAIN_CYCLES)
    status = await bench.status(3)
    found, flags = await bench.cal_result(3)
    cal_cycles = await bench.read(A_CYCLES + 3)
    dut._log.info(f"lane 3 in {STATES[status['state']]} after {cycles} cycles, cause "
                  f"{cause_name(status['cause'])}, codes {found}, flags {flags}; its search (the longest, "
                  f"63 steps to the range end) held cal {cal_cycles} cycles = {cal_cycles * 1.25:.1f} ns")
    assert cal_cycles <= CAL_WORST
    assert status["state"] == FAIL and status["cause"] == CAUSE["CAL_RANGE"]
    assert found[1] == -63 and flags == [0, 1, 0]
    for i in others:
        assert bench.state(i) == LINK_UP, f"lane {i} in {STATES[bench.state(i)]}"
    summary = await bench.read(A_SUMMARY)
    assert summary & 0xFF == 0xFF & ~(1 << 3) and (summary >> 8) & 0xFF == 1 << 3
    await bench.write(A_CONTROL, 0xFF | CONTROL_FLAG_IGNORE)
    await bench.write(A_RESTART, 1 << 3)
    await ClockCycles(dut.clk, 3)
    await bench.wait_states([3], {LINK_UP, FAIL}, TRAIN_CYCLES)
    assert bench.state(3) == LINK_UP, "flag_ignore set: lane 3 should train with the comparator held at -63"


@cocotb.test()
async def stale_first_read(dut):
    """Every comparator's last data decision opposes its offset's sign (design review M5)."""
    rng = np.random.default_rng(SEED + 1)
    magnitudes = rng.uniform(1.5, 40.0, 3 * LANES)
    signs = np.where(rng.integers(0, 2, 3 * LANES) > 0, 1.0, -1.0)
    lsbs = 1.0 + 0.05 * rng.standard_normal(3 * LANES)
    comparators = []
    for m, s, lsb in zip(magnitudes, signs, lsbs):
        comparators.append(Comparator(m * s, lsb, decision=1 if s > 0 else 0))
    for c in comparators:
        assert c.decision != c.output(0), "the stale decision must oppose the settled one"
    bench = Bench(dut, comparators=comparators)
    await bench.reset()
    await bench.wait_states(range(LANES), {TX_PATTERN, ALIGN, CHECK, LINK_UP, FAIL}, CAL_LIMIT + 64)
    worst = 0
    for i in range(LANES):
        found, flags = await bench.cal_result(i)
        for k in range(3):
            c = comparators[3 * i + k]
            expected, _ = offset.calibrate(lambda code, c=c: bool(c.output(code)))
            assert found[k] == expected and not flags[k], \
                f"lane {i} comparator {k} (offset {c.offset_mv:.1f} mV): code {found[k]}, search {expected}"
            assert abs(found[k] - c.ideal()) <= 1
            worst = max(worst, abs(found[k] - c.ideal()))
    cal_cycles = max([await bench.read(A_CYCLES + i) for i in range(LANES)])
    dut._log.info(f"24 comparators, stale decision against the offset: every code as toril.offset.calibrate, "
                  f"within {worst} code of the ideal; longest search {cal_cycles} cycles")


@cocotb.test()
async def bit_slip_in_link_up(dut):
    """A bit inserted on lane 2 and one deleted on lane 5 in LINK_UP: relock, slip counters +1 (M2)."""
    bench = Bench(dut)
    data = UserData(dut, range(LANES))
    await train(bench)
    await ClockCycles(dut.clk, 100)
    bench.models[2].insert_bit(3)
    bench.models[5].delete_bit(5)
    start = get_sim_time("ns")
    left, found_at = {}, {}
    for cycle in range(RELOCK_WORDS + 1):
        for i in (2, 5):
            if i not in left and bench.state(i) != LINK_UP:
                left[i] = cycle
            elif i in left and i not in found_at and bench.state(i) == LINK_UP:
                found_at[i] = round((get_sim_time("ns") - start) / 1.25)
        if len(found_at) == 2:
            break
        await RisingEdge(dut.clk)
    assert len(found_at) == 2, f"no relock within {RELOCK_WORDS} words: left {left}, back {found_at}"
    slips = [await bench.read(A_SLIPS + i) for i in range(LANES)]
    dut._log.info(f"slip seen after {left[2]} and {left[5]} words, relock in {found_at[2]} words (bit "
                  f"inserted) and {found_at[5]} words (bit deleted); slip counters {slips}")
    assert slips == [1 if i in (2, 5) else 0 for i in range(LANES)]
    for i in range(LANES):
        assert bench.state(i) == LINK_UP
    await ClockCycles(dut.clk, 200)
    for i in (2, 5):
        before = len(data.received[i])
        data.received[i] = []
        await ClockCycles(dut.clk, 100)
        assert data.check(i) > 90, f"lane {i}: user data after the relock"
        assert before > 0


@cocotb.test()
async def user_data_no_false_slip(dut):
    """At least USER_WORDS user words a lane in LINK_UP, every word in order, no slip."""
    bench = Bench(dut)
    data = UserData(dut, range(LANES))
    await train(bench)
    for i in range(LANES):
        data.received[i] = []
    cycles = 0
    while min(len(data.received[i]) for i in range(LANES)) < USER_WORDS:
        await ClockCycles(dut.clk, 500)
        cycles += 500
        for i in range(LANES):
            assert bench.state(i) == LINK_UP, f"lane {i} left LINK_UP after {cycles} cycles"
    counts = [data.check(i) for i in range(LANES)]
    slips = [await bench.read(A_SLIPS + i) for i in range(LANES)]
    dut._log.info(f"user words received in order: {counts} in {cycles} cycles; slips {slips}")
    assert slips == [0] * LANES


@cocotb.test()
async def fifo_fill_every_phase(dut):
    """FIFO fill after ALIGN at sixteen start phases of rck1g6 (design review M1)."""
    results = []
    for round_ in range(2):
        phases = [(k + 0.5 * round_) * PERIOD_PS / LANES for k in range(LANES)]
        bench = Bench(dut, phases_ps=phases, seed=SEED + round_)
        await bench.reset()
        await bench.wait_states(range(LANES), {CHECK, LINK_UP, FAIL}, TRAIN_CYCLES)
        low, high = [99] * LANES, [-1] * LANES
        for _ in range(300):
            await RisingEdge(dut.clk)
            for i in range(LANES):
                if bench.state(i) in (CHECK, LINK_UP):
                    fill = int(inner(dut, i).fill.value)
                    low[i], high[i] = min(low[i], fill), max(high[i], fill)
        for i in range(LANES):
            status = await bench.status(i)
            assert status["state"] == LINK_UP, f"phase {phases[i]:.1f} ps: {STATES[status['state']]}"
            assert not status["overflow"] and not status["underflow"], f"phase {phases[i]:.1f} ps: flags"
            assert FILL_RANGE[0] <= low[i] and high[i] <= FILL_RANGE[1], \
                f"phase {phases[i]:.1f} ps: fill {low[i]}..{high[i]}"
            results.append(f"{phases[i]:.1f} ps {low[i]}-{high[i]}")
        for model in bench.models:
            model.running = False
    dut._log.info("fill after ALIGN (min-max over CHECK and LINK_UP): " + ", ".join(results))


async def forced_timeout(dut, state_name, cause, limit, force=None, value=0, setup=None, control=0):
    """Lane 0 alone: one condition forced, the lane leaves state_name for FAIL with cause."""
    bench = Bench(dut)
    if setup:
        setup(bench)
    if force:
        handle = getattr(inner(dut, 0), force)
        handle.value = Force(value)
    await bench.reset(enable=0x01, control=control)
    await bench.wait_states([0], {STATES.index(state_name)}, TRAIN_CYCLES)
    entered = get_sim_time("ns")
    await bench.wait_states([0], {FAIL}, limit + 64)
    spent = round((get_sim_time("ns") - entered) / 1.25)
    status = await bench.status(0)
    if force:
        handle.value = Release()
    dut._log.info(f"{state_name} time-out after {spent} cycles, cause {cause_name(status['cause'])}")
    assert status["state"] == FAIL and status["cause"] == CAUSE[cause]
    assert limit - 2 <= spent <= limit + 2
    await bench.write(A_RESTART, 0x01)
    await ClockCycles(dut.clk, 4)
    status = await bench.status(0)
    assert status["state"] == RESET and status["cause"] == CAUSE["NONE"]


@cocotb.test()
async def timeout_reset(dut):
    """RESET: ck1g6 never seen."""
    await forced_timeout(dut, "RESET", "RESET_TXCLK", RESET_LIMIT, force="txck_seen")


@cocotb.test()
async def timeout_cal(dut):
    """CAL: offset_cal never done."""
    await forced_timeout(dut, "CAL", "CAL_TIMEOUT", CAL_LIMIT, force="cal_done")


@cocotb.test()
async def timeout_tx_pattern_peer(dut):
    """TX_PATTERN: the far TX never reports on (sideband cut)."""
    def cut(bench):
        lane_net(dut, "sb_cut", 0).value = 1
    await forced_timeout(dut, "TX_PATTERN", "TXP_PEER", TXP_LIMIT, setup=cut)
    lane_net(dut, "sb_cut", 0).value = 0


@cocotb.test()
async def timeout_tx_pattern_rclk(dut):
    """TX_PATTERN: rck1g6 never runs."""
    def block(bench):
        bench.blocked[0] = True
    await forced_timeout(dut, "TX_PATTERN", "TXP_RCLK", TXP_LIMIT, setup=block)


@cocotb.test()
async def timeout_align_lock(dut):
    """ALIGN: rx_gear never locks."""
    await forced_timeout(dut, "ALIGN", "ALIGN_LOCK", ALIGN_LIMIT, force="rx_locked")


@cocotb.test()
async def timeout_align_fill(dut):
    """ALIGN: the FIFO never gives a word."""
    await forced_timeout(dut, "ALIGN", "ALIGN_FILL", ALIGN_LIMIT, force="fifo_valid")


@cocotb.test()
async def timeout_check_marker(dut):
    """CHECK: the marker slot is never found."""
    await forced_timeout(dut, "CHECK", "CHECK_MARKER", CHECK_LIMIT, force="marker_sync")


@cocotb.test()
async def timeout_check_prbs(dut):
    """CHECK in test mode: the PRBS checker never locks."""
    await forced_timeout(dut, "CHECK", "CHECK_PRBS", CHECK_LIMIT, force="prbs_locked", control=CONTROL_TEST)


@cocotb.test()
async def slip_limit_link_up(dut):
    """LINK_UP: SLIP_LIMIT slips within one window end in FAIL."""
    bench = Bench(dut)
    await train(bench, lanes=[0], enable=0x01)
    relocks = []
    for n in range(SLIP_LIMIT):
        await ClockCycles(dut.clk, 50)
        bench.models[0].insert_bit(0)
        start = get_sim_time("ns")
        await bench.wait_states([0], {ALIGN, FAIL}, 200)
        if n < SLIP_LIMIT - 1:
            await bench.wait_states([0], {LINK_UP}, RELOCK_WORDS)
            relocks.append(round((get_sim_time("ns") - start) / 1.25))
    status = await bench.status(0)
    slips = await bench.read(A_SLIPS)
    dut._log.info(f"relocks after {relocks} cycles; slip {SLIP_LIMIT}: {STATES[status['state']]}, cause "
                  f"{cause_name(status['cause'])}, slip counter {slips}; FAIL has no time-out, it waits "
                  f"for a restart")
    assert status["state"] == FAIL and status["cause"] == CAUSE["SLIP_LIMIT"] and slips == SLIP_LIMIT


@cocotb.test()
async def prbs_test_mode(dut):
    """Test mode: PRBS7 and PRBS15 locked in LINK_UP with no error; one flipped bit counts one error."""
    for mode, control in (("PRBS7", CONTROL_TEST), ("PRBS15", CONTROL_TEST | CONTROL_PRBS15)):
        bench = Bench(dut)
        await train(bench, control=control)
        await ClockCycles(dut.clk, 1000)
        errors = [await bench.read(A_ERRORS + i) for i in range(LANES)]
        locked = [(await bench.status(i))["prbs_locked"] for i in range(LANES)]
        assert errors == [0] * LANES and locked == [1] * LANES, f"{mode}: errors {errors}, locked {locked}"
        # a data bit well clear of the next marker
        while int(inner(dut, 4).tx_slot.value) != 8:
            await RisingEdge(dut.clk)
        bench.models[4].flip_bit(2)
        await ClockCycles(dut.clk, 200)
        errors = [await bench.read(A_ERRORS + i) for i in range(LANES)]
        slips = [await bench.read(A_SLIPS + i) for i in range(LANES)]
        dut._log.info(f"{mode}: 1000 cycles with no error on eight lanes; one bit flipped on lane 4: errors "
                      f"{errors}, slips {slips}")
        assert errors == [1 if i == 4 else 0 for i in range(LANES)] and slips == [0] * LANES
        for model in bench.models:
            model.running = False


@cocotb.test()
async def registers(dut):
    """ID, control read back, trim override per comparator, restart of one lane."""
    bench = Bench(dut)
    await train(bench)
    assert await bench.read(A_ID) == 0x544F5231
    assert await bench.read(A_CONTROL) == 0xFF
    await bench.write(A_TRIM_VALUE + 6, (0x45 << 16) | (0x3F << 8) | 0x01)
    await bench.write(A_FORCE, 0b100 << 18)
    await ClockCycles(dut.clk, 2)
    lines = int(lane_net(dut, "trim", 6).value)
    found, _ = await bench.cal_result(6)
    assert (lines >> 14) & 0x7F == 0x45 and signed_code(lines & 0x7F) == found[0]
    assert signed_code((await bench.read(A_TRIM + 6) >> 16) & 0x7F) == -5
    await bench.write(A_FORCE, 0)
    await bench.write(A_RESTART, 1 << 1)
    await ClockCycles(dut.clk, 3)
    assert bench.state(1) == RESET
    await bench.wait_states([1], {LINK_UP}, TRAIN_CYCLES)
    for i in range(LANES):
        assert bench.state(i) == LINK_UP
    dut._log.info("ID read, control read back, lane 6 comparator 2 forced to -5 and back, lane 1 restarted "
                  "to LINK_UP while the others stayed up")


@cocotb.test()
async def two_ended_links(dut):
    """Lanes in pairs as each other's far end: both ends up; a slip on one direction, then a restart of one end
    (its TX stops, so the other end's rck1g6 stops too), each time both ends back in LINK_UP."""
    bench = Bench(dut, pair=True)
    data = UserData(dut, range(LANES))
    await train(bench)
    await ClockCycles(dut.clk, 100)
    bench.models[2].insert_bit(1)
    start = get_sim_time("ns")
    await bench.wait_states([2], {ALIGN, FAIL}, 200)
    for _ in range(RELOCK_WORDS):
        assert bench.state(3) == LINK_UP, "lane 3 left LINK_UP while lane 2 relocked"
        if bench.state(2) == LINK_UP:
            break
        await RisingEdge(dut.clk)
    assert bench.state(2) == LINK_UP
    relock = round((get_sim_time("ns") - start) / 1.25)
    await ClockCycles(dut.clk, 100)
    await bench.write(A_RESTART, 1 << 4)
    start = get_sim_time("ns")
    await bench.wait_states([4], {CAL}, 20)
    await bench.wait_states([5], {TX_PATTERN, FAIL}, 200)
    await bench.wait_states([4, 5], {LINK_UP, FAIL}, TRAIN_CYCLES)
    both = round((get_sim_time("ns") - start) / 1.25)
    slips = [await bench.read(A_SLIPS + i) for i in range(LANES)]
    for i in range(LANES):
        assert bench.state(i) == LINK_UP, f"lane {i} in {STATES[bench.state(i)]}"
    assert slips == [0, 0, 1, 0, 0, 1, 0, 0], f"slip counters {slips}"
    for i in range(LANES):
        data.received[i] = []
    await ClockCycles(dut.clk, 300)
    counts = [data.check(i, bench.far[i]) for i in range(LANES)]
    assert min(counts) > 280
    dut._log.info(f"pairs up; lane 2's slip relocked in {relock} words with lane 3 up throughout; lane 4 "
                  f"restarted, lane 5 saw rck1g6 stop (one slip) and both were back in LINK_UP after {both} "
                  f"cycles; slip counters {slips}; user data in order on every lane after")


@cocotb.test()
async def reset_outputs_known(dut):
    """After reset, no output of toril_logic is x or z (clocks of the lanes stopped)."""
    bench = Bench(dut)
    dut.rst_n.value = 0
    await ClockCycles(dut.clk, 2)
    nets = ["d", "cal", "hold", "rx_rst", "tx_rst", "trim", "sb_out", "tx_take", "rx_data", "rx_valid"]
    bad = []
    for when in ("in reset", "after reset"):
        for i in range(LANES):
            for n in nets:
                value = str(lane_net(dut, n, i).value).lower()
                if "x" in value or "z" in value:
                    bad.append(f"{n}_{i} {when} = {value}")
        if "x" in str(dut.rdata.value).lower() or "z" in str(dut.rdata.value).lower():
            bad.append(f"rdata {when}")
        dut.rst_n.value = 1
        await ClockCycles(dut.clk, 4)
    assert not bad, "; ".join(bad)
    dut._log.info(f"{len(nets) * LANES + 1} outputs known in and after reset")
