# ======================================================================================================
# junction.py: source and drain junction areas of every transistor
# ======================================================================================================
"""Junction areas (asej, adej, psej, pdej) of ASAP7 FinFETs, from the kit's geometry (doc/junction.md)."""
import argparse
import re
import sys
from pathlib import Path

# ---- kit geometry ------------------------------------------------------------------------------------

TFIN = 6.5e-9           # model card tfin
GATE_PITCH = 54e-9      # GATE.S.1
GATE_WIDTH = 20e-9      # GATE.W.1
L_SD = GATE_PITCH - GATE_WIDTH   # source/drain length between two gates, 34 nm

# per fin
AREA = TFIN * L_SD                  # junction footprint at the fin's base
PERIM_END = 2 * L_SD + TFIN         # two long sides and the far end; the gate-side edge is the model's CJSWG
PERIM_SHARED = 2 * L_SD             # both ends are gate edges


def areas(nfin, shared=False):
    """(area m2, perimeter m) of one source or drain of a device of nfin fins; a shared diffusion of a series
    stack is one region for two devices, so each carries half of it."""
    if shared:
        return nfin * AREA / 2, nfin * PERIM_SHARED / 2
    return nfin * AREA, nfin * PERIM_END


# ---- transistor lines -------------------------------------------------------------------------------

DEVICE = re.compile(r"^(\s*[Nn]\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+([np]mos_(?:rvt|lvt|slvt|sram))\b(.*)$")
JPARAM = re.compile(r"\s+(asej|adej|psej|pdej)\s*=\s*\S+", re.I)
PARAM = re.compile(r"(\w+)\s*=\s*([^\s]+)")


def _params(rest):
    return {k.lower(): v for k, v in PARAM.findall(JPARAM.sub("", rest))}


def _number(text):
    return float(text.strip("{}()"))


def _scopes(lines):
    """Line indices of each subcircuit (and the top level) with its ports."""
    scopes, current, ports = [], [], set()
    top = []
    inside = False
    for i, line in enumerate(lines):
        low = line.strip().lower()
        if low.startswith(".subckt"):
            inside, current = True, []
            ports = set(low.split()[2:])
            ports = {p for p in ports if "=" not in p}
        elif low.startswith(".ends"):
            scopes.append((current, ports))
            inside = False
        elif inside:
            current.append(i)
        else:
            top.append(i)
    scopes.append((top, set()))
    return scopes


def _node_use(lines, idx):
    """Per node: the source/drain terminals (line, side) of transistors, and whether anything other than a
    transistor's source/drain or a capacitor touches it."""
    sd, other = {}, set()
    for i in idx:
        line = lines[i]
        m = DEVICE.match(line)
        if m:
            d, g, s, b = (n.lower() for n in m.group(2, 3, 4, 5))
            sd.setdefault(d, []).append((i, "d"))
            sd.setdefault(s, []).append((i, "s"))
            other.update({g, b})
            continue
        words = line.split()
        if not words or words[0].startswith(("*", ".", "+")):
            if words and words[0].startswith("+"):
                other.update(w.lower() for w in words[1:])
            continue
        if words[0][0] in "Cc":
            continue
        other.update(w.lower() for w in words[1:])
    return sd, other


# ---- annotation and check ---------------------------------------------------------------------------

def annotate(text):
    """The text with the rule's junction areas on every transistor line."""
    lines = text.split("\n")
    shared = set()   # (line index, side)
    for idx, ports in _scopes(lines):
        sd, other = _node_use(lines, idx)
        for node, uses in sd.items():
            if len(uses) != 2 or node in ports or node in other or node in ("0", "vss", "vdd", "gnd"):
                continue
            (i1, s1), (i2, s2) = uses
            if i1 == i2:
                continue
            m1, m2 = DEVICE.match(lines[i1]), DEVICE.match(lines[i2])
            if m1.group(6)[0] != m2.group(6)[0]:
                continue
            if _params(m1.group(7)).get("m", "1") != _params(m2.group(7)).get("m", "1"):
                continue
            shared.update({(i1, s1), (i2, s2)})
    for i, line in enumerate(lines):
        m = DEVICE.match(line)
        if not m:
            continue
        p = _params(m.group(7))
        nfin = _number(p.get("nfin", "1")) * _number(p.get("nf", "1"))
        rest = JPARAM.sub("", m.group(7)).rstrip()
        ad, pd = areas(nfin, (i, "d") in shared)
        as_, ps = areas(nfin, (i, "s") in shared)
        head = line[:m.start(7)]
        lines[i] = f"{head}{rest} asej={as_:.4g} adej={ad:.4g} psej={ps:.4g} pdej={pd:.4g}"
    return "\n".join(lines)


def main(argv=None):
    ap = argparse.ArgumentParser(description="junction areas of ASAP7 transistors (doc/junction.md)")
    ap.add_argument("--write", action="store_true")
    ap.add_argument("--check", action="store_true")
    ap.add_argument("files", nargs="+")
    args = ap.parse_args(argv)
    bad = []
    for name in args.files:
        path = Path(name)
        old = path.read_text()
        new = annotate(old)
        if args.write and new != old:
            path.write_text(new)
        elif args.check and new != old:
            bad.append(name)
    for name in bad:
        print(f"junction areas missing or off the rule: {name}")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
