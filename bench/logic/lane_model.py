# ============================================================================
# lane_model.py: the analog lane as the logic bench sees it
# ============================================================================
import collections

import cocotb
from cocotb.triggers import Event, FallingEdge, RisingEdge, Timer
from cocotb.utils import get_sim_steps, get_sim_time

PERIOD_FS = 625000
UI_FS = PERIOD_FS // 8
KEEP_BITS = 1 << 16


def _now_fs():
    return round(get_sim_time("fs"))


def _read(handle):
    try:
        return int(handle.value)
    except ValueError:
        return 0


class LaneModel:
    """One lane from the TX gear's d[7:0] to the RX gear's q[7:0] and rck1g6.

    The bit sent as d[j] at the ck1g6 rising edge at time t is placed at t + j UI; the word put on q at a
    falling edge of rck1g6 at time T holds the eight bits that are latency_bits UI or more old, q[0] the
    oldest. rck1g6 rises at times phase_ps + n * 625 ps (the simulator's precision must be 1 fs) and stops,
    low, while running is false.
    """

    def __init__(self, ck1g6, d, q, rck1g6, latency_bits=24, phase_ps=0.0, running=True):
        if latency_bits < 1:
            raise ValueError(f"latency_bits must be >= 1, got {latency_bits}")
        try:
            get_sim_steps(PERIOD_FS // 2, "fs")
        except ValueError:
            raise RuntimeError("the lane model needs a simulator precision of 1 fs (timescale 1ps/1fs)") from None
        self.ck1g6, self.d, self.q, self.rck1g6 = ck1g6, d, q, rck1g6
        self.latency_bits = int(latency_bits)
        self.phase_ps = phase_ps
        self._running = bool(running)
        self._wake = Event()
        self._sent = collections.deque(maxlen=KEEP_BITS)
        self._first_index = 0
        self._start_fs = None
        self._received = 0
        self._base = None
        self._slip = 0
        self._pending = collections.defaultdict(list)
        self._generation = 0
        self.rck1g6.value = 0
        self.q.value = 0
        self._tasks = [cocotb.start_soon(self._transmit()), cocotb.start_soon(self._receive())]

    # ------------------------------------------------------------------------
    # Control
    # ------------------------------------------------------------------------
    @property
    def running(self):
        return self._running

    @running.setter
    def running(self, value):
        value = bool(value)
        if value and not self._running:
            self._generation += 1
            self._base = None
            self._wake.set()
        self._running = value

    def restart(self, phase_ps, latency_bits=None):
        """Stop the recovered clock and start it again at a new phase (a stop loses the TSPC phase)."""
        if latency_bits is not None:
            if latency_bits < 1:
                raise ValueError(f"latency_bits must be >= 1, got {latency_bits}")
            self.latency_bits = int(latency_bits)
        self.phase_ps = phase_ps
        self._running = False
        self.running = True

    def insert_bit(self, position=0):
        """One extra bit, a copy of the bit before it, at q[position] of the next word."""
        self._pending[self._received + position].append("insert")

    def delete_bit(self, position=0):
        """The bit due at q[position] of the next word is lost."""
        self._pending[self._received + position].append("delete")

    def flip_bit(self, position=0):
        """The bit at q[position] of the next word is inverted."""
        self._pending[self._received + position].append("flip")

    def stop(self):
        for task in self._tasks:
            task.cancel()

    # ------------------------------------------------------------------------
    # TX side: d as the ck1g6 rising edge takes it
    # ------------------------------------------------------------------------
    async def _transmit(self):
        while True:
            await FallingEdge(self.ck1g6)
            byte = _read(self.d)
            await RisingEdge(self.ck1g6)
            if self._start_fs is None:
                self._start_fs = _now_fs()
            if len(self._sent) == self._sent.maxlen:
                self._first_index += 8
            for j in range(8):
                self._sent.append((byte >> j) & 1)

    def _sent_bit(self, index):
        offset = index - self._first_index
        if 0 <= offset < len(self._sent):
            return self._sent[offset]
        return 0

    # ------------------------------------------------------------------------
    # RX side: rck1g6, q changing on its falling edge
    # ------------------------------------------------------------------------
    async def _receive(self):
        half = PERIOD_FS // 2
        while True:
            if not self._running:
                self._wake.clear()
                await self._wake.wait()
            generation = self._generation
            wait = (round(self.phase_ps * 1000) - _now_fs()) % PERIOD_FS
            if wait:
                await Timer(wait, unit="fs")
            while self._running and generation == self._generation:
                self.rck1g6.value = 1
                await Timer(half, unit="fs")
                self.rck1g6.value = 0
                if not (self._running and generation == self._generation):
                    break
                self.q.value = self._word(_now_fs())
                await Timer(half, unit="fs")

    def _word(self, now_fs):
        if self._start_fs is None:
            return 0
        if self._base is None:
            newest = (now_fs - self.latency_bits * UI_FS - self._start_fs) // UI_FS
            self._base = newest - 7 - self._received
            self._slip = 0
        word = 0
        for j in range(8):
            count = self._received + j
            flip = False
            for action in self._pending.pop(count, []):
                if action == "insert":
                    self._slip += 1
                elif action == "delete":
                    self._slip -= 1
                else:
                    flip = True
            bit = self._sent_bit(self._base + count - self._slip) ^ flip
            word |= bit << j
        self._received += 8
        return word
