# ======================================================================================================
# cost.py: a bench's own CPU and wall time
# ======================================================================================================
"""The CPU and wall time of a bench process, printed as its last figures (datasheet section 14).

bench_cpu_s counts the process and every child it has waited for, user and system. bench_wall_s counts
from the import of this module, which is among the first lines of a bench.
"""
import os
import time

_START = time.monotonic()


def figures(times=None, now=None):
    """{bench_cpu_s, bench_wall_s} from an os.times() result and a monotonic time (the current ones by default)."""
    t = os.times() if times is None else times
    now = time.monotonic() if now is None else now
    cpu = t.user + t.system + t.children_user + t.children_system
    if cpu < 0 or now < _START:
        raise ValueError("CPU or wall time went backwards")
    return {"bench_cpu_s": cpu, "bench_wall_s": now - _START}


def report():
    """Prints the two figures as `name = number` lines."""
    for name, value in figures().items():
        print(f"{name} = {value:.1f}", flush=True)
