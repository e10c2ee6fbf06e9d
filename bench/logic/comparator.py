# ============================================================================
# comparator.py: trimmed comparator as the logic bench sees it
# ============================================================================
import cocotb
import numpy as np
from cocotb.triggers import First, Timer

MAX_CODE = 63
LSB_MV = 1.0
LSB_SPREAD = 0.05          # sigma of the LSB, relative
SETTLE_PS = 1000.0         # after a code change or cal rising


def signed_code(lines):
    """Signed code of the trim lines {sgn, t5..t0}."""
    lines = int(lines)
    magnitude = lines & 0x3F
    return -magnitude if lines & 0x40 else magnitude


class Comparator:
    """Trip point offset_mv + code * lsb_mv (inp - inn); with cal the inputs are shorted, so the output is
    high while the trip point lies below zero. Before cal settles it, the output is the last data decision."""

    def __init__(self, offset_mv, lsb_mv=LSB_MV, decision=0):
        if not lsb_mv > 0:
            raise ValueError(f"lsb_mv must be positive, got {lsb_mv}")
        self.offset_mv, self.lsb_mv, self.decision = float(offset_mv), float(lsb_mv), int(decision)

    def trip(self, code):
        return self.offset_mv + code * self.lsb_mv

    def output(self, code):
        return 1 if self.trip(code) < 0 else 0

    def table(self):
        return [self.output(code) for code in range(-MAX_CODE, MAX_CODE + 1)]

    def ideal(self):
        """The code of the smallest residual trip point."""
        return min(range(-MAX_CODE, MAX_CODE + 1), key=lambda code: abs(self.trip(code)))


def spread(count, seed, sigma_mv=12.0):
    """count comparators: offsets N(0, sigma_mv), LSB 1 mV with a relative spread, data decisions at random."""
    rng = np.random.default_rng(seed)
    offsets = rng.normal(0.0, sigma_mv, count)
    lsbs = LSB_MV * (1.0 + LSB_SPREAD * rng.standard_normal(count))
    decisions = rng.integers(0, 2, count)
    return [Comparator(o, l, int(s)) for o, l, s in zip(offsets, lsbs, decisions)]


class LaneComparators:
    """The three comparators of one lane on its cal, trim and cmp nets."""

    def __init__(self, cal, trim, cmp, comparators, settle_ps=SETTLE_PS):
        if len(comparators) != 3:
            raise ValueError("a lane has three comparators")
        self.cal, self.trim, self.cmp = cal, trim, cmp
        self.comparators = list(comparators)
        self.settle_ps = float(settle_ps)
        self.bits = [c.decision for c in self.comparators]
        self._write()
        self._tasks = [cocotb.start_soon(self._follow(k)) for k in range(3)]

    def code(self, k):
        return signed_code((int(self.trim.value) >> (7 * k)) & 0x7F)

    def _write(self):
        self.cmp.value = sum(bit << k for k, bit in enumerate(self.bits))

    async def _follow(self, k):
        comparator = self.comparators[k]
        seen = (0, None)
        while True:
            await First(self.cal.value_change, self.trim.value_change)
            try:
                now = (int(self.cal.value), self.code(k))
            except ValueError:
                continue
            if now == seen:
                continue
            seen = now
            if not now[0]:
                continue
            await Timer(self.settle_ps, unit="ps")
            if int(self.cal.value):
                self.bits[k] = comparator.output(self.code(k))
                comparator.decision = self.bits[k]
                self._write()

    def stop(self):
        for task in self._tasks:
            task.cancel()
