# ======================================================================================================
# progress.py: a bench's phase and transient progress on stderr
# ======================================================================================================
"""Lines such as `[lane tt] lane_run: transient 2.4 of 34.1 ns`, flushed to stderr, never stdout."""
import re
import sys
import threading
import time

# ngspice prints the analysis' reference value (the time of a transient) every 0.25 s of its CPU time, each
# fragment ended by a carriage return, unless `set norefvalue`
REFERENCE = re.compile(rb" Reference value : +([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)\r")
REFERENCE_LONGEST = 64      # bytes of a fragment, at most

STEP = 0.05                 # a transient's line every 5 % of its stop time
LEAST_S = 10.0              # no line within 10 s of the last (short decks stay silent)
MOST_S = 30.0               # a line at least every 30 s while a deck runs

ANALYSIS = re.compile(r"^\s*\.?(tran|ac|dc|op|noise|pz|sens|tf|disto|pss|sp)\b\s*(.*)$", re.I | re.M)
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}

_current = None
_lock = threading.Lock()


# ---- numbers -----------------------------------------------------------------------------------------

def spice_number(text):
    """A SPICE number with its scale suffix (33.2n, 2250p, 1e-9s); None when it is not one."""
    m = re.match(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", text.strip().lower())
    if not m:
        return None
    return float(m.group(1)) * SCALE.get(m.group(2), 1.0)


def transient_stop(deck):
    """The stop time of a deck's one transient, or None when the deck runs anything else or more than one
    analysis (its reference values then are not one transient's time)."""
    analyses = [(m.group(1).lower(), m.group(2).split()) for m in ANALYSIS.finditer(deck)]
    if len(analyses) != 1 or analyses[0][0] != "tran" or len(analyses[0][1]) < 2:
        return None
    return spice_number(analyses[0][1][1])


# ---- the bench's reporter ----------------------------------------------------------------------------

class Progress:
    """One bench's progress lines: `[BENCH CORNER] text`."""

    def __init__(self, bench, corner=None, stream=None, clock=time.monotonic):
        self.tag = f"[{bench}{' ' + corner if corner else ''}]"
        self.stream = stream
        self.clock = clock

    def say(self, text):
        stream = self.stream if self.stream is not None else sys.stderr
        with _lock:
            print(f"{self.tag} {text}", file=stream, flush=True)

    def phase(self, name):
        self.say(name)

    def follow(self, name, stop=None):
        """A follower of one ngspice run named name; stop is its transient's stop time (s), if it has one."""
        return Follower(self, name, stop)


class Follower:
    """Reads the reference values out of one ngspice run's stdout as it arrives, and says how far it has come.

    A fragment that is not a whole reference value (a garbled number, a cut line) is no progress and stays in
    the log as it came."""

    def __init__(self, progress, name, stop=None):
        self.progress, self.name, self.stop = progress, name, stop
        self.start = self.last = progress.clock()
        self.mark = 0.0
        self.reached = None
        self.tail = b""
        self.lock = threading.Lock()

    def feed(self, chunk):
        """Takes the next bytes of ngspice's stdout; returns the reference values found in them."""
        data = self.tail + chunk
        found, end = [], 0
        for m in REFERENCE.finditer(data):
            found.append(float(m.group(1)))
            end = m.end()
        # the end of the chunk may hold a fragment cut short
        self.tail = data[max(end, len(data) - REFERENCE_LONGEST):]
        for value in found:
            self.at(value)
        self.tick()
        return found

    def at(self, value):
        """A reference value: the simulated time of a transient."""
        self.reached = value

    def tick(self):
        """Says how far the run has come, at every STEP of its stop time or MOST_S of wall, never within LEAST_S."""
        with self.lock:
            now = self.progress.clock()
            if now - self.last < LEAST_S:
                return
            fraction = None
            if self.stop and self.reached is not None:
                fraction = self.reached / self.stop
            if now - self.last < MOST_S and (fraction is None or fraction < self.mark + STEP):
                return
            self.last = now
            if fraction is None:
                self.progress.say(f"{self.name}: running, {now - self.start:.0f} s")
                return
            self.mark = fraction - fraction % STEP
            self.progress.say(f"{self.name}: transient {self.reached * 1e9:.1f} of {self.stop * 1e9:.1f} ns")


def strip_references(data):
    """ngspice's stdout bytes without its reference-value fragments: the log as `set norefvalue` leaves it."""
    return REFERENCE.sub(b"", data)


def corner_tag(corner, wscale=None, vdd_tx=None, vdd_rx=None):
    """The corner and the settings a run by hand changes (`tt wscale 2`); wscale 1 is the corner's own."""
    settings = [("wscale", wscale if wscale not in (None, 1) else None), ("vdd_tx", vdd_tx), ("vdd_rx", vdd_rx)]
    return " ".join([corner] + [f"{name} {value:g}" for name, value in settings if value is not None])


# ---- the process's reporter --------------------------------------------------------------------------

def start(bench, corner=None, stream=None):
    """Makes the bench's reporter the process's own (spicerun follows every deck with it) and returns it."""
    global _current
    _current = Progress(bench, corner, stream)
    return _current


def current():
    """The process's reporter, or None when no bench started one (ngspice then runs with `set norefvalue`)."""
    return _current


def phase(name):
    """Names the bench's phase, when a bench started a reporter."""
    if _current is not None:
        _current.phase(name)
