# ======================================================================================================
# tx_phase.py: bench-clock phase window of the transmitter
# ======================================================================================================
"""Window of bench-clock phases in which txck + ser + enc send PRBS7 with no error, at one corner.

Exits 1 when a run fails to simulate or the nominal point has an error.
"""
import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from toril import spicerun  # noqa: E402
import tx_digital_check as txc  # noqa: E402
from tx_digital_check import deck_params  # noqa: E402

T6 = 156.25e-12
PH3_STEPS = range(-2, 4)            # ph3 = nominal + k * T6 / 6: one whole period
PH1_STEPS = (-1, 1)                 # ph1 - ph3 = nominal + k * 45 ps
PH1_STEP = 45e-12
TRST = 500e-12                      # tx_rst falls
SETTLE = 800e-12                    # word 0 (held from t = 0) has left enc this long after its launch
BITS = 24                           # symbols compared at each point


# ---- points -----------------------------------------------------------------------------------------

def check_start(fixture, ph1):
    """First symbol edge checked: after reset and after the last repeat of word 0."""
    p = deck_params(fixture)
    t0 = float(p["t0"].rstrip("p")) * 1e-12
    return max(TRST + 200e-12, t0 + ph1 + 100e-12 + SETTLE)


def point_deck(fixture, ph3, ph1):
    """The tx_digital fixture at phases ph3, ph1 (s), with a short reset and run."""
    text = re.sub(r"^\.param ph3=\S+ ph1=\S+$", f".param ph3={ph3 * 1e12:.3f}p ph1={ph1 * 1e12:.3f}p", fixture,
                  flags=re.M)
    text = re.sub(r"^\.param trst=\S+$", f".param trst={TRST * 1e12:.0f}p", text, flags=re.M)
    tstop = check_start(fixture, ph1) + (BITS + 4) * 78.125e-12
    if f"ph3={ph3 * 1e12:.3f}p" not in text or f"trst={TRST * 1e12:.0f}p" not in text:
        raise RuntimeError("the fixture's .param lines for ph3, ph1 and trst were not found")
    return "\n".join([
        "* tx_phase point: the tx_digital fixture at one pair of source phases",
        ".include header.spice",
        text,
        f".tran 0.5p {tstop * 1e12:.0f}p 0 0.5p",
        ".control",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata wave.txt v(ck6g4) v(sa) v(sb) v(sc)",
        f"echo tstop_ps = {tstop * 1e12:.0f}",
        "quit",
        ".endc",
        ".end",
    ]) + "\n"


def run_point(fixture, corner, ph3, ph1, folder, reuse=False):
    """(errors, compared) of one point; errors = BITS when the symbols can't be decoded at all."""
    if reuse:
        log = (folder / "run.log").read_text()
    else:
        log = spicerun.run_deck(point_deck(fixture, ph3, ph1), folder, corner)
    vals = spicerun.values(log)
    w = txc.load(folder / "wave.txt")
    if w["time"][-1] < vals.get("tstop_ps", 0) * 1e-12 * 0.999:
        raise RuntimeError(f"run in {folder} did not reach its stop time")
    vdd = float(spicerun.corners()[corner]["vdd"])
    try:
        r = txc.analyse(w, vdd, {"tlaunch_s": 0.0}, check_start(fixture, ph1), min_bits=BITS)
    except (RuntimeError, TypeError):
        return BITS, 0
    return r["tx_bit_errors"], r["tx_bits_compared"]


# ---- windows ----------------------------------------------------------------------------------------

def window(values, passed, nominal):
    """Outermost passing grid values of the unbroken passing run that holds nominal (None if nominal fails)."""
    order = np.argsort(values)
    v = np.asarray(values)[order]
    p = np.asarray(passed)[order]
    i = int(np.argmin(abs(v - nominal)))
    if not p[i]:
        return None
    lo = hi = i
    while lo > 0 and p[lo - 1]:
        lo -= 1
    while hi < len(v) - 1 and p[hi + 1]:
        hi += 1
    return v[lo], v[hi]


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--jobs", type=int, default=1, help="ngspice runs at once")
    ap.add_argument("--reuse", action="store_true", help="analyse the last runs' waveforms without running")
    args = ap.parse_args(argv)
    root = spicerun.ROOT
    fixture = (root / "bench" / "tx_digital_fixture.sp").read_text()
    p = txc.deck_params(fixture)
    ph3_0 = float(p["ph3"].rstrip("p")) * 1e-12
    ph1_0 = float(p["ph1"].rstrip("p")) * 1e-12
    off_0 = ph1_0 - ph3_0
    points = [(ph3_0 + k * T6 / 6, ph3_0 + k * T6 / 6 + off_0) for k in PH3_STEPS]
    points += [(ph3_0, ph3_0 + off_0 + k * PH1_STEP) for k in PH1_STEPS if k != 0]
    base = root / "build" / "run" / f"tx_phase-{args.corner}"

    def one(pt):
        folder = base / f"{pt[0] * 1e12:.1f}-{pt[1] * 1e12:.1f}"
        return run_point(fixture, args.corner, pt[0], pt[1], folder, args.reuse)

    try:
        with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            results = list(pool.map(one, points))
    except RuntimeError as err:
        print(err, file=sys.stderr)
        return 1
    print(f"# corner {args.corner}: {BITS} symbols a point, nominal ph3 {ph3_0 * 1e12:.2f} ps, "
          f"ph1 {ph1_0 * 1e12:.2f} ps")
    print("# ph3_ps  ph1_ps  errors  compared")
    for (a, b), (e, n) in zip(points, results):
        print(f"# {a * 1e12:7.2f} {b * 1e12:7.2f} {e:6d} {n:8d}")
    ok = [e == 0 and n >= BITS for e, n in results]
    n3 = len(PH3_STEPS)
    k0 = list(PH3_STEPS).index(0)
    sweeps = (("ph3", [a for a, _ in points[:n3]], ok[:n3], ph3_0),
              ("ph1", [points[k0][1]] + [b for _, b in points[n3:]], [ok[k0]] + ok[n3:], ph1_0))
    status = 0
    for name, values, passed, nominal in sweeps:
        win = window(values, passed, nominal)
        if win is None:
            print(f"{name}_nominal_fails = 1")
            status = 1
            continue
        print(f"{name}_pass_min_ps = {win[0] * 1e12:.2f}")
        print(f"{name}_pass_max_ps = {win[1] * 1e12:.2f}")
        print(f"{name}_margin_low_ps = {(nominal - win[0]) * 1e12:.2f}")
        print(f"{name}_margin_high_ps = {(win[1] - nominal) * 1e12:.2f}")
    return status


if __name__ == "__main__":
    sys.exit(main())
