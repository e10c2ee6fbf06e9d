# ======================================================================================================
# rx_back_check.py: PRBS7 check of div x3 and des
# ======================================================================================================
"""Check of the RX back end (div x3 + des) on a PRBS7: runs bench/rx_back.sp at one corner and judges it."""
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from toril import spicerun  # noqa: E402

UI = 78.125e-12
T0 = 50e-12          # first rck rise (50 %) in the deck
NBITS = 208          # bits carried by rdat in the deck (26 words)
SKIP_WORDS = 3       # words before the reset release has cleared the pipeline
RAMP = 5e-12         # rdat ramp, 0-100 %
RDAT_DELAY = 10e-12  # rdat moves 10 ps after each rck rise (50 % points)
RELEASE_WINDOW = 100e-12  # q transitions this soon after the reset release are the release itself


# ---- stimulus ---------------------------------------------------------------------------------------

def prbs7(n, seed=0x7F):
    """PRBS7, x^7 + x^6 + 1, Fibonacci form, the first output is the MSB of the seed."""
    s, out = seed, []
    for _ in range(n):
        out.append((s >> 6) & 1)
        fb = ((s >> 6) ^ (s >> 5)) & 1
        s = ((s << 1) | fb) & 0x7F
    return out


def pwl_lines(nbits=NBITS):
    """The rdat source of the deck: bit k is on rdat from T0 + k UI + 10 ps (50 %), 5 ps ramps."""
    bits = prbs7(nbits)
    pts = [(0.0, bits[0])]
    for k in range(1, nbits):
        if bits[k] != bits[k - 1]:
            t = T0 + k * UI + RDAT_DELAY
            pts.append((t - RAMP / 2, bits[k - 1]))
            pts.append((t + RAMP / 2, bits[k]))
    words = [f"{t * 1e12:.4f}p {'{vdd}' if b else '0'}" for t, b in pts]
    lines, cur = [], "vrdat rdat 0 pwl("
    for w in words:
        if len(cur) + len(w) > 110:
            lines.append(cur.rstrip())
            cur = "+ "
        cur += w + " "
    lines.append(cur.rstrip() + ")")
    return lines


# ---- check ------------------------------------------------------------------------------------------

def crossings(t, v, th, rising):
    s = v > th
    idx = np.where((s[1:] & ~s[:-1]) if rising else (~s[1:] & s[:-1]))[0]
    # linear interpolation between the samples around each crossing
    return t[idx] + (th - v[idx]) * (t[idx + 1] - t[idx]) / (v[idx + 1] - v[idx])


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--pwl", action="store_true")
    args = ap.parse_args()
    if args.pwl:
        print("\n".join(pwl_lines()))
        return 0
    deck = (spicerun.ROOT / "bench" / "rx_back.sp").read_text()
    folder = spicerun.ROOT / "build" / "run" / f"rx_back-{args.corner}"
    try:
        log = spicerun.run_deck(deck, folder, args.corner)
    except RuntimeError as err:
        print(err, file=sys.stderr)
        return 1
    val = spicerun.values(log)
    vdd = spicerun.corners()[args.corner]["vdd"]
    th = vdd / 2
    data = np.loadtxt(folder / "rx_back.txt", skiprows=1)
    t = data[:, 0]
    if t[-1] < NBITS * UI:
        print(f"error: run stopped at {t[-1] * 1e9:.3f} ns", file=sys.stderr)
        return 1
    rck, q = data[:, 1], data[:, 2:10]
    rises = crossings(t, rck, th, True)
    falls = crossings(t, rck, th, False)
    tr = val.get("trst_release")
    if tr is None:
        print("error: the deck did not print trst_release", file=sys.stderr)
        return 1
    rises = rises[rises > tr]
    rises = rises[SKIP_WORDS:]
    bits = []
    for tw in rises:
        bits += [int(np.interp(tw, t, q[:, j]) > th) for j in range(8)]
    ref = prbs7(127)
    best = None
    for off in range(127):
        err = sum(b != ref[(off + i) % 127] for i, b in enumerate(bits))
        if best is None or err < best[0]:
            best = (err, off)
    # q delay after the falling edge of rck1g6
    delays, off_fall, at_release = [], 0, 0
    for j in range(8):
        for tc in np.concatenate([crossings(t, q[:, j], th, True), crossings(t, q[:, j], th, False)]):
            if tc < tr:
                continue
            if tc < tr + RELEASE_WINDOW:
                at_release += 1     # the output NOR lets the latch content through when rst falls
                continue
            before = falls[falls <= tc]
            if len(before) == 0 or tc - before[-1] > 150e-12:
                off_fall += 1
                continue
            delays.append(tc - before[-1])
    print(f"rx_back_bits = {len(bits)}")
    print(f"rx_back_bit_errors = {best[0]}")
    print(f"rx_back_word_offset = {best[1]}")
    print(f"rx_back_q_transitions = {len(delays)}")
    print(f"rx_back_q_changes_at_release = {at_release}")
    print(f"rx_back_q_changes_off_fall = {off_fall}")
    if delays:
        print(f"rx_back_q_delay_min_ps = {min(delays) * 1e12:.2f}")
        print(f"rx_back_q_delay_max_ps = {max(delays) * 1e12:.2f}")
    for name in ("rckd_low_ps", "rck_fall_to_rckd_rise_ps"):
        if name in val:
            print(f"{name} = {val[name]:.2f}")
    print(f"power_mw = {val['power_mw']:.4f}")
    ok = len(bits) >= 120 and best[0] == 0 and off_fall == 0 and delays
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
