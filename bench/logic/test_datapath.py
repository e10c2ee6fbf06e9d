# ============================================================================
# test_datapath.py: PRBS, gears, FIFO and lane model cases
# ============================================================================
import random
import sys
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, Timer
from cocotb.utils import get_sim_time

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
for folder in (str(ROOT), str(HERE)):
    if folder not in sys.path:
        sys.path.insert(0, folder)

from lane_model import LaneModel  # noqa: E402
from toril import prbs  # noqa: E402

# ----------------------------------------------------------------------------
# Shared constants (rtl/toril_pkg.sv)
# ----------------------------------------------------------------------------
MARKER = 0xE549
PERIOD = 32
ALIGN_MARKERS = 4
PRBS_LOCK_WORDS = 4
PRBS_LOSS_WORDS = 4
DEPTH = 8
FLUSH_CYCLES = 8

# Counts this bench holds the design to
PRBS_LOCK_MAX = PRBS_LOCK_WORDS + 1      # words from any start
ALIGN_MAX = ALIGN_MARKERS + 2            # words from reset with training on q
SLIP_LOSS_EXTRA = 4                      # words beyond PERIOD after a slip
RELOCK_MAX = ALIGN_MAX + 5               # plus the path through tx_gear and the lane model

HDL = ["rtl/toril_pkg.sv", "rtl/prbs_gen.sv", "rtl/prbs_chk.sv", "rtl/tx_gear.sv", "rtl/rx_gear.sv",
       "rtl/afifo.sv", "bench/logic/tb_datapath.sv"]
TOPLEVEL = "tb_datapath"


def words_of(bits):
    return [int(sum(int(b) << i for i, b in enumerate(bits[16 * n:16 * n + 16]))) for n in range(len(bits) // 16)]


def pattern(mode, nbits, seed=None):
    if mode == 0:
        return prbs.prbs7(nbits) if seed is None else prbs.prbs7(nbits, seed)
    return prbs.prbs15(nbits) if seed is None else prbs.prbs15(nbits, seed)


def ones(x):
    return bin(x).count("1")


# ----------------------------------------------------------------------------
# PRBS generator and checker
# ----------------------------------------------------------------------------
def prbs_clock(dut):
    Clock(dut.prbs_clk, 1250, unit="ps").start()


async def prbs_reset(dut, mode):
    dut.prbs_mode.value = mode
    dut.gen_en.value = 0
    dut.chk_en.value = 0
    dut.prbs_rst_n.value = 0
    for _ in range(3):
        await FallingEdge(dut.prbs_clk)
    dut.prbs_rst_n.value = 1
    await FallingEdge(dut.prbs_clk)


async def check_words(dut, words):
    """Feed words to the checker, one a clock; returns (locked, lost, errors) after each."""
    seen = []
    for word in words:
        dut.chk_word.value = word
        dut.chk_en.value = 1
        await FallingEdge(dut.prbs_clk)
        seen.append((int(dut.chk_locked.value), int(dut.chk_lost.value), int(dut.chk_errors.value)))
    dut.chk_en.value = 0
    return seen


@cocotb.test()
async def prbs_gen_equals_model(dut):
    """Both modes: the word stream equals toril.prbs bit for bit, with en gaps."""
    prbs_clock(dut)
    rng = random.Random(7)
    for mode, count in ((0, 400), (1, 2100)):
        await prbs_reset(dut, mode)
        got = []
        while len(got) < count:
            enable = rng.random() < 0.8
            dut.gen_en.value = int(enable)
            await FallingEdge(dut.prbs_clk)
            if enable:
                got.append(int(dut.gen_word.value))
        dut.gen_en.value = 0
        expected = words_of(pattern(mode, 16 * count))
        assert got == expected, f"mode {mode}: first difference at word " \
            f"{next(i for i, (a, b) in enumerate(zip(got, expected)) if a != b)}"
        dut._log.info(f"prbs_gen mode {mode}: {count} words equal toril.prbs ({16 * count} bits)")


@cocotb.test()
async def prbs_chk_lock_from_any_start(dut):
    """Both modes: lock within PRBS_LOCK_MAX words from 40 random starts; no lock on zeros or random data."""
    prbs_clock(dut)
    rng = random.Random(11)
    for mode in (0, 1):
        period = 127 if mode == 0 else 32767
        stream = pattern(mode, 16 * 80 + period + 16)
        worst = 0
        for _ in range(40):
            await prbs_reset(dut, mode)
            start = rng.randrange(period)
            words = words_of(stream[start:start + 16 * 60])
            seen = await check_words(dut, words)
            first = next((n + 1 for n, s in enumerate(seen) if s[0]), None)
            assert first is not None and first <= PRBS_LOCK_MAX, f"mode {mode} start {start}: lock at {first}"
            assert all(s[0] for s in seen[first - 1:]), f"mode {mode} start {start}: lock dropped"
            assert seen[-1][2] == 0, f"mode {mode} start {start}: {seen[-1][2]} errors on a clean stream"
            worst = max(worst, first)
        dut._log.info(f"prbs_chk mode {mode}: locked within {worst} words from 40 starts (bound {PRBS_LOCK_MAX})")
        for name, words in (("zeros", [0] * 200), ("random", [rng.getrandbits(16) for _ in range(2000)])):
            await prbs_reset(dut, mode)
            seen = await check_words(dut, words)
            assert not any(s[0] for s in seen), f"mode {mode}: locked on {name}"
        dut._log.info(f"prbs_chk mode {mode}: no lock on 200 zero words or 2000 random words")


@cocotb.test()
async def prbs_chk_counts_each_bit(dut):
    """Both modes: 1, 2 and 17 injected wrong bits are counted exactly; lock is kept."""
    prbs_clock(dut)
    rng = random.Random(13)
    for mode in (0, 1):
        await prbs_reset(dut, mode)
        words = words_of(pattern(mode, 16 * 400))
        await check_words(dut, words[:10])
        assert int(dut.chk_locked.value) == 1
        # 1 bit, then 2 bits in one word, then 17 bits over three words in a row and five words apart
        plan = {20: [1], 40: [2], 60: [6, 6, 5], 100: [1, 0, 3, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 0,
                                                  0, 2, 0, 0, 0, 0, 4, 0, 0, 0, 0, 5]}
        totals = {20: 1, 40: 3, 60: 20, 100: 37}
        bad = {}
        for first, counts in plan.items():
            for k, count in enumerate(counts):
                if count:
                    bad[first + k] = rng.sample(range(16), count)
        index = 10
        for checkpoint in sorted(totals):
            end = checkpoint + len(plan[checkpoint]) + 3
            sent = []
            for n in range(index, end):
                sent.append(words[n] ^ sum(1 << b for b in bad.get(n, [])))
            seen = await check_words(dut, sent)
            index = end
            assert all(s[0] for s in seen) and not any(s[1] for s in seen), f"mode {mode}: lock lost"
            assert seen[-1][2] == totals[checkpoint], \
                f"mode {mode}: errors {seen[-1][2]} after word {end}, injected {totals[checkpoint]}"
        dut._log.info(f"prbs_chk mode {mode}: errors read 1, 3, 20, 37 after injecting 1, 2, 17, 17 bits")


@cocotb.test()
async def prbs_chk_loss_of_lock(dut):
    """Both modes: PRBS_LOSS_WORDS wrong words in a row drop lock with one lost pulse; one fewer does not."""
    prbs_clock(dut)
    for mode in (0, 1):
        await prbs_reset(dut, mode)
        bits = pattern(mode, 16 * 300)
        words = words_of(bits)
        await check_words(dut, words[:10])
        # three wrong words in a row, then clean
        sent = [w ^ (1 << (n % 16)) if 20 <= n < 20 + PRBS_LOSS_WORDS - 1 else w for n, w in
                enumerate(words[10:40], start=10)]
        seen = await check_words(dut, sent)
        assert all(s[0] for s in seen) and not any(s[1] for s in seen), \
            f"mode {mode}: lock lost after {PRBS_LOSS_WORDS - 1} wrong words"
        # a one-bit slip: every later word is wrong
        slipped = words_of(bits[40 * 16 + 1:])
        seen = await check_words(dut, slipped[:40])
        loss = next((n + 1 for n, s in enumerate(seen) if not s[0]), None)
        pulses = sum(s[1] for s in seen)
        assert loss == PRBS_LOSS_WORDS, f"mode {mode}: lock lost at word {loss} after the slip"
        assert pulses == 1 and seen[loss - 1][1] == 1, f"mode {mode}: {pulses} lost pulses"
        relock = next((n + 1 for n, s in enumerate(seen[loss:]) if s[0]), None)
        assert relock is not None and relock <= PRBS_LOCK_MAX, f"mode {mode}: relock at {relock}"
        dut._log.info(f"prbs_chk mode {mode}: lock lost at the {loss}th wrong word (one pulse, errors "
                      f"{seen[loss - 1][2] - (PRBS_LOSS_WORDS - 1)}), relocked {relock} words later; 3 wrong words kept lock")


# ----------------------------------------------------------------------------
# TX gear
# ----------------------------------------------------------------------------
class WordSource:
    """Words into tx_word at clk's rise: training (MARKER), framed data (MARKER every PERIOD words), or a list."""

    def __init__(self, dut, seed=3):
        self.dut = dut
        self.rng = random.Random(seed)
        self.mode = "training"
        self.frame = 0
        self.sent = []
        self.task = cocotb.start_soon(self.run())

    def next_word(self):
        if self.mode == "training":
            self.frame = 0
            return MARKER
        word = MARKER if self.frame == 0 else self.rng.getrandbits(16)
        while self.frame and word == MARKER:
            word = self.rng.getrandbits(16)
        self.frame = (self.frame + 1) % PERIOD
        return word

    async def run(self):
        while True:
            await FallingEdge(self.dut.clk)
            word = self.next_word()
            self.dut.tx_next.value = word
            self.sent.append(word)


async def start_ck1g6(dut):
    Clock(dut.ck1g6, 625, unit="ps").start(start_high=False)
    await Timer(1, unit="ns")


@cocotb.test()
async def tx_gear_byte_order(dut):
    """Both reset alignments: bytes are word[7:0] then word[15:8], no word lost or doubled over 2000 words."""
    await start_ck1g6(dut)
    rng = random.Random(5)
    words = [rng.getrandbits(16) for _ in range(2100)]
    latencies = {}
    for alignment in (0, 1):
        dut.tx_rst_n.value = 0
        for _ in range(4):
            await FallingEdge(dut.ck1g6)
        while int(dut.clk.value) != alignment:
            await FallingEdge(dut.ck1g6)
        dut.tx_rst_n.value = 1
        released = get_sim_time("ps")
        feed = list(words)
        received = []
        clk_edges = []

        async def source():
            for word in feed:
                await FallingEdge(dut.clk)
                dut.tx_next.value = word
                clk_edges.append(get_sim_time("ps"))

        task = cocotb.start_soon(source())
        for _ in range(2 * len(words)):
            await FallingEdge(dut.ck1g6)
            received.append((int(dut.d.value), get_sim_time("ps")))
        task.cancel()
        data = [b for b, _ in received]
        start = next(i for i in range(len(data) - 1) if data[i] == words[0] & 0xFF and data[i + 1] == words[0] >> 8)
        count = 0
        while start + 2 * count + 1 < len(data) and count < len(words):
            assert data[start + 2 * count] == words[count] & 0xFF, f"alignment {alignment}: word {count} low byte"
            assert data[start + 2 * count + 1] == words[count] >> 8, f"alignment {alignment}: word {count} high"
            count += 1
        assert count >= 2000, f"alignment {alignment}: only {count} words"
        latencies[alignment] = received[start][1] - clk_edges[0] - 625
        dut._log.info(f"tx_gear reset released with clk={alignment} at {released:.1f} ps: {count} words in order, "
                      f"low byte first; first byte {latencies[alignment]:.0f} ps after its word's clk rise")
    assert latencies[0] != latencies[1], "both alignments gave the same byte phase"


# ----------------------------------------------------------------------------
# RX gear through the lane model
# ----------------------------------------------------------------------------
class RxMonitor:
    def __init__(self, dut):
        self.dut = dut
        self.words = []
        self.task = cocotb.start_soon(self.run())

    async def run(self):
        dut = self.dut
        while True:
            await FallingEdge(dut.rck1g6)
            if int(dut.rx_valid.value):
                self.words.append((int(dut.rx_word.value), int(dut.rx_marker.value), int(dut.rx_locked.value),
                                   int(dut.rx_offset.value)))

    def mark(self):
        return len(self.words)


async def rx_setup(dut, latency=24, phase=100.0):
    await start_ck1g6(dut)
    dut.tx_rst_n.value = 0
    dut.rx_rst_n.value = 0
    dut.realign.value = 0
    source = WordSource(dut)
    lane = LaneModel(dut.ck1g6, dut.d, dut.q, dut.rck1g6, latency_bits=latency, phase_ps=phase)
    await Timer(5, unit="ns")
    await FallingEdge(dut.ck1g6)
    dut.tx_rst_n.value = 1
    await Timer(20, unit="ns")
    monitor = RxMonitor(dut)
    return source, lane, monitor


async def rx_reset_and_lock(dut, monitor):
    dut.rx_rst_n.value = 0
    await Timer(3, unit="ns")
    await FallingEdge(dut.clk)
    await FallingEdge(dut.rck1g6)
    dut.rx_rst_n.value = 1
    start = monitor.mark()
    for _ in range(60):
        await FallingEdge(dut.rck1g6)
        if int(dut.rx_locked.value):
            break
    return start, next((n - start + 1 for n in range(start, monitor.mark()) if monitor.words[n][2]), None)


async def words_until(dut, monitor, condition, limit):
    start = monitor.mark()
    for _ in range(2 * limit + 4):
        await FallingEdge(dut.rck1g6)
        if condition():
            return monitor.mark() - start
    return None


@cocotb.test()
async def rx_gear_align_every_offset(dut):
    """Training pattern: lock at each of the 16 offsets within ALIGN_MAX words; every locked word is MARKER."""
    source, lane, monitor = await rx_setup(dut)
    for phase in (5.0, 330.0):
        offsets = {}
        for step in range(16):
            lane.restart(phase_ps=phase, latency_bits=24 + step)
            await Timer(10, unit="ns")
            start, words = await rx_reset_and_lock(dut, monitor)
            assert words is not None and words <= ALIGN_MAX, f"latency {24 + step}: lock after {words} words"
            for _ in range(40):
                await FallingEdge(dut.rck1g6)
            locked = monitor.words[start + words:]
            assert all(w[2] and w[0] == MARKER and w[1] for w in locked), f"latency {24 + step}: a locked " \
                "word was not the marker"
            offsets[locked[-1][3]] = words
        assert sorted(offsets) == list(range(16)), f"phase {phase}: offsets seen {sorted(offsets)}"
        dut._log.info(f"rx_gear phase {phase} ps: 16 offsets locked, words from reset by offset "
                      f"{dict(sorted(offsets.items()))} (bound {ALIGN_MAX})")


async def lock_in_data_mode(dut, source, monitor):
    source.mode = "training"
    start, words = await rx_reset_and_lock(dut, monitor)
    assert words is not None, "no lock on training"
    source.mode = "data"
    await Timer(100, unit="ns")
    assert int(dut.rx_locked.value) == 1, "lock lost entering data mode"


def received_matches_sent(monitor, source, first):
    received = [w[0] for w in monitor.words[first:]]
    sent = source.sent
    key = tuple(received[:6])
    for lag in range(len(sent) - 6):
        if tuple(sent[lag:lag + 6]) == key:
            tail = sent[lag:lag + len(received)]
            return tail == received[:len(tail)] and len(tail) > len(received) - 10
    return False


@cocotb.test()
async def rx_gear_keeps_lock_on_data(dut):
    """10,000 data words with a marker every PERIOD: lock kept, a marker every PERIOD words, words intact."""
    source, lane, monitor = await rx_setup(dut, latency=29, phase=250.0)
    await lock_in_data_mode(dut, source, monitor)
    first = monitor.mark()
    for _ in range(2 * 10000):
        await FallingEdge(dut.rck1g6)
    window = monitor.words[first:]
    assert len(window) >= 10000
    assert all(w[2] for w in window), "lock dropped in data mode"
    markers = [n for n, w in enumerate(window) if w[1]]
    gaps = {b - a for a, b in zip(markers, markers[1:])}
    assert gaps == {PERIOD}, f"marker gaps {sorted(gaps)}"
    assert received_matches_sent(monitor, source, first), "received words differ from the sent words"
    dut._log.info(f"rx_gear: {len(window)} data words locked, {len(markers)} markers every {PERIOD} words, "
                  "every word equal to the sent word")


async def slip_case(dut, lane, source, monitor, action, after_marker):
    await lock_in_data_mode(dut, source, monitor)
    if after_marker:
        while not int(dut.rx_marker.value):
            await FallingEdge(dut.rck1g6)
    else:
        for _ in range(2 * 13):
            await FallingEdge(dut.rck1g6)
    getattr(lane, action)(3)
    lost = await words_until(dut, monitor, lambda: not int(dut.rx_locked.value), 3 * PERIOD)
    false_lock = await words_until(dut, monitor, lambda: int(dut.rx_locked.value), 3 * PERIOD)
    assert false_lock is None, f"{action}: locked on framed data {false_lock} words after the loss"
    source.mode = "training"
    relock = await words_until(dut, monitor, lambda: int(dut.rx_locked.value), 3 * PERIOD)
    return lost, relock


@cocotb.test()
async def rx_gear_slip_in_data_mode(dut):
    """A bit inserted, then one deleted: lock lost within PERIOD + SLIP_LOSS_EXTRA words, not found again on
    framed data over 3 PERIOD words, found again on training within RELOCK_MAX words."""
    source, lane, monitor = await rx_setup(dut, latency=27, phase=420.0)
    results = []
    for action in ("insert_bit", "delete_bit"):
        for after_marker in (True, False):
            lost, relock = await slip_case(dut, lane, source, monitor, action, after_marker)
            results.append((action, after_marker, lost, relock))
            assert lost is not None and lost <= PERIOD + SLIP_LOSS_EXTRA, f"{action}: lock lost after {lost} words"
            assert relock is not None and relock <= RELOCK_MAX, f"{action}: relock after {relock} words"
            assert int(dut.rx_offset.value) == monitor.words[-1][3]
    for action, after_marker, lost, relock in results:
        dut._log.info(f"rx_gear {action} {'just after a marker' if after_marker else 'mid-frame'}: lock lost "
                      f"{lost} words later (bound {PERIOD + SLIP_LOSS_EXTRA}), none on {3 * PERIOD} more data words, "
                      f"relocked {relock} words after training resumed at the source (bound {RELOCK_MAX})")


@cocotb.test()
async def rx_gear_realign(dut):
    """realign high drops lock within 3 rck1g6 cycles and holds it off; lock returns after it falls."""
    source, lane, monitor = await rx_setup(dut, latency=33, phase=10.0)
    start, words = await rx_reset_and_lock(dut, monitor)
    assert words is not None
    await FallingEdge(dut.rck1g6)
    dut.realign.value = 1
    cycles = 0
    while int(dut.rx_locked.value):
        await FallingEdge(dut.rck1g6)
        cycles += 1
        assert cycles <= 3, "lock not dropped by realign"
    for _ in range(40):
        await FallingEdge(dut.rck1g6)
        assert not int(dut.rx_locked.value), "locked while realign is high"
    dut.realign.value = 0
    relock = await words_until(dut, monitor, lambda: int(dut.rx_locked.value), 20)
    assert relock is not None and relock <= ALIGN_MAX + 2, f"relock after {relock} words"
    dut._log.info(f"rx_gear realign: lock dropped {cycles} rck1g6 cycles after realign rose, none while high, "
                  f"relocked {relock} words after it fell (two of them the synchroniser)")


@cocotb.test()
async def lane_model_controls(dut):
    """Lane model: a flipped bit changes one received bit; stopped, rck1g6 has no edge; restarted at a new phase."""
    source, lane, monitor = await rx_setup(dut, latency=30, phase=200.0)
    start, words = await rx_reset_and_lock(dut, monitor)
    assert words is not None
    for _ in range(8):
        await FallingEdge(dut.rck1g6)
    first = monitor.mark()
    lane.flip_bit(5)
    for _ in range(12):
        await FallingEdge(dut.rck1g6)
    changed = [w[0] ^ MARKER for w in monitor.words[first:]]
    assert sorted(ones(c) for c in changed) == [0] * (len(changed) - 1) + [1], f"flip gave {changed}"
    assert all(w[2] for w in monitor.words[first:]), "one flipped bit dropped lock"

    edges = []

    async def count_edges():
        while True:
            await FallingEdge(dut.rck1g6)
            edges.append(get_sim_time("ps"))

    counter = cocotb.start_soon(count_edges())
    lane.running = False
    await Timer(2, unit="ns")
    stopped = len(edges)
    await Timer(20, unit="ns")
    assert len(edges) == stopped and int(dut.rck1g6.value) == 0, "rck1g6 ran while stopped"
    lane.restart(phase_ps=470.0, latency_bits=35)
    await Timer(20, unit="ns")
    counter.cancel()
    rises = [(t - 312.5) % 625 for t in edges[stopped:]]
    assert len(rises) >= 30 and all(abs(r - 470.0) < 0.01 for r in rises), "restart phase wrong"
    start, words = await rx_reset_and_lock(dut, monitor)
    assert words is not None and words <= ALIGN_MAX, f"no lock after restart ({words})"
    dut._log.info(f"lane model: one flipped bit changed one received bit with lock kept; no rck1g6 edge over 20 ns "
                  f"stopped; restarted with rises at 470 ps + n 625 ps, relocked {words} words after reset")


# ----------------------------------------------------------------------------
# FIFO
# ----------------------------------------------------------------------------
class FifoWriter:
    def __init__(self, dut, every=2):
        self.dut = dut
        self.every = every
        self.count = 0
        self.enabled = True
        self.task = cocotb.start_soon(self.run())

    async def run(self):
        dut = self.dut
        cycle = 0
        while True:
            await FallingEdge(dut.wclk)
            cycle += 1
            if self.enabled and cycle % self.every == 0:
                dut.we.value = 1
                dut.wdata.value = self.count
                self.count = (self.count + 1) % (1 << 17)
            else:
                dut.we.value = 0


async def fifo_flush(dut):
    dut.flush.value = 1
    for _ in range(FLUSH_CYCLES):
        await FallingEdge(dut.rclk)
    dut.flush.value = 0


async def fifo_run(dut, cycles):
    """Read side for a number of rclk cycles: (rdata of each read, fill each cycle once reading, flags)."""
    reads, fills = [], []
    for _ in range(cycles):
        await FallingEdge(dut.rclk)
        if int(dut.rvalid.value):
            reads.append(int(dut.rdata.value))
        if reads:
            fills.append(int(dut.fill.value))
    return reads, fills


async def fifo_phase_case(dut, wclk_period, every, phase):
    rclk = Clock(dut.rclk, 1250, unit="ps")
    rclk.start(start_high=False)
    if phase:
        await Timer(phase, unit="ps")
    wclk = Clock(dut.wclk, wclk_period, unit="ps")
    wclk.start(start_high=False)
    dut.wrst_n.value = 0
    dut.rrst_n.value = 0
    dut.flush.value = 0
    writer = FifoWriter(dut, every)
    await Timer(5, unit="ns")
    dut.wrst_n.value = 1
    dut.rrst_n.value = 1
    await Timer(20, unit="ns")
    results = []
    for _ in range(2):
        await fifo_flush(dut)
        reads, fills = await fifo_run(dut, 400)
        gaps = [b - a for a, b in zip(reads, reads[1:])]
        bad = [(n, g) for n, g in enumerate(gaps) if g != 1]
        assert reads and not bad, f"phase {phase}: words lost, doubled or reordered at {bad[:5]}, " \
            f"fill {fills[:20]}, flags {int(dut.overflow.value)} {int(dut.underflow.value)}"
        steady = fills
        results.append((min(steady), max(steady), int(dut.overflow.value), int(dut.underflow.value), len(reads)))
        assert int(dut.overflow.value) == 0 and int(dut.underflow.value) == 0, f"phase {phase}: flag set"
    writer.task.cancel()
    rclk.stop()
    wclk.stop()
    await Timer(5, unit="ns")
    return results


@cocotb.test()
async def afifo_every_phase(dut):
    """16 phases at 1.6 GHz with we every second cycle, 8 at 800 MHz with we always: order kept, fill DEPTH/2 +-1."""
    lines = []
    for wclk_period, every, phases in ((625, 2, [78.125 * k for k in range(16)]),
                                       (1250, 1, [156.25 * k for k in range(8)])):
        for phase in phases:
            results = await fifo_phase_case(dut, wclk_period, every, phase)
            for low, high, _, _, count in results:
                assert DEPTH // 2 - 1 <= low and high <= DEPTH // 2 + 1, \
                    f"wclk {wclk_period} ps phase {phase}: fill {low}..{high}"
            lines.append(f"wclk {wclk_period} ps phase {phase:7.2f} ps: fill after flush "
                         f"{', '.join(f'{low}..{high}' for low, high, *_ in results)}")
    for line in lines:
        dut._log.info(line)


@cocotb.test()
async def afifo_flags(dut):
    """Overflow (writes at twice the rate) and underflow (writes stopped) set, sticky, cleared by flush."""
    rclk = Clock(dut.rclk, 1250, unit="ps")
    rclk.start(start_high=False)
    await Timer(300, unit="ps")
    wclk = Clock(dut.wclk, 625, unit="ps")
    wclk.start(start_high=False)
    dut.wrst_n.value = 0
    dut.rrst_n.value = 0
    writer = FifoWriter(dut, 2)
    await Timer(5, unit="ns")
    dut.wrst_n.value = 1
    dut.rrst_n.value = 1
    await fifo_flush(dut)
    await fifo_run(dut, 50)
    assert int(dut.overflow.value) == 0 and int(dut.underflow.value) == 0
    writer.every = 1
    await fifo_run(dut, 20)
    assert int(dut.overflow.value) == 1, "overflow not set at twice the write rate"
    writer.every = 2
    await fifo_run(dut, 20)
    assert int(dut.overflow.value) == 1, "overflow not sticky"
    await fifo_flush(dut)
    reads, _ = await fifo_run(dut, 100)
    assert int(dut.overflow.value) == 0 and all(b - a == 1 for a, b in zip(reads, reads[1:])), \
        "overflow not cleared by flush"
    writer.enabled = False
    await fifo_run(dut, 20)
    assert int(dut.underflow.value) == 1, "underflow not set with writes stopped"
    writer.enabled = True
    await fifo_run(dut, 20)
    assert int(dut.underflow.value) == 1, "underflow not sticky"
    await fifo_flush(dut)
    reads, _ = await fifo_run(dut, 100)
    assert int(dut.underflow.value) == 0 and int(dut.overflow.value) == 0, "underflow not cleared by flush"
    assert all(b - a == 1 for a, b in zip(reads, reads[1:]))
    dut._log.info("afifo: overflow set at twice the write rate, underflow set with writes stopped; both sticky, "
                  "both cleared by flush, order kept after")


# ----------------------------------------------------------------------------
# Runner
# ----------------------------------------------------------------------------
def main():
    from cocotb_tools.runner import get_runner
    build = ROOT / "build" / "run" / "logic_datapath"
    runner = get_runner("icarus")
    runner.build(sources=[ROOT / f for f in HDL], hdl_toplevel=TOPLEVEL, build_dir=build,
                 build_args=["-g2012"], timescale=("1ps", "1fs"), always=True)
    testcase = sys.argv[1:] or None
    runner.test(test_module="test_datapath", hdl_toplevel=TOPLEVEL, build_dir=build, test_dir=build,
                testcase=testcase, extra_env={"PYTHONPATH": f"{HERE}:{ROOT}"})


if __name__ == "__main__":
    main()
