# ======================================================================================================
# txbench.py: bench clocks and data at the 16:8 boundary
# ======================================================================================================
"""The transmitter's bench stimulus, shared by the lane bench and the blocks' driver deck.

Every source is a B-source rather than a pulse or pwl source, because ngspice cuts its step to a tenth
and its order to 1 at each breakpoint. The 280 or so corners of a 6 ns run would cost a third of its
time points (doc/notes/073).
"""
import numpy as np

UI = 78.125e-12             # 12.8 Gb/s
T1G6 = 8 * UI               # 1.6 GHz word clock period, 625 ps
T0 = 200e-12                # ck6g4i's first rising ramp starts here at its source
# Source phases that ser needs (spice/ser.sp's header): ck3g2i and ck1g6i ramps start this much after ck6g4i's.
PH3 = 125e-12
PH1 = 185e-12
EDGE = 12e-12               # bench clock rise and fall time
DATA_LAUNCH = 100e-12       # d0..d7 change this long after the start of each ck1g6i source rising ramp
# d0..d7 as the 16:8 stage's flops drive them: a ramp behind the output resistance of the kit's DFFHQNx1 at tt
# (its output inverter, M11/M23, 3 fins rvt: 4.1 ps/fF rising, 3.4 ps/fF falling, 5.9 and 5.0 kohm) into ser's
# input and the route's wire load. The ramp and that R give the inverter's own 20-80 % edge at 1 fF (6.4-7.9 ps).
DATA_EDGE = 10e-12
R_DATA = 5.4e3              # their mean; a bench fact, fixed over corners like the clocks' 50 ohm
TX_RST_END = 0.6e-9         # tx_rst released (the encoder starts from state A)
WIRE = "{0.15f*wscale*cfac}"


# ---- sources ----------------------------------------------------------------------------------------

def ramp(t, edge):
    """0 before t, 1 after t + edge, linear between."""
    return f"min(1, max(0, (time-{t*1e12:.3f}p)/{edge*1e12:.3f}p))"


def clock_source(name, period, delay, supply, wire=False):
    """A 0..supply square wave of EDGE ramps, rising from delay on, behind 50 ohm (pulse() without breakpoints);
    wire: the net's wire load too."""
    x = f"(time-{delay*1e12:.3f}p)"
    phase = f"({x}-{period*1e12:.4f}p*floor({x}/{period*1e12:.4f}p))"
    fall = (period / 2 + EDGE) * 1e12
    lines = [f"Bs{name} s{name} 0 V = time < {delay*1e12:.3f}p ? 0 : {{{supply}}}*max(0, min(1, "
             f"min({phase}/{EDGE*1e12:.1f}p, ({fall:.4f}p-{phase})/{EDGE*1e12:.1f}p)))",
             f"Rs{name} s{name} {name} 50"]
    return lines + ([f"Cw{name} {name} 0 {WIRE}"] if wire else [])


def clock_sources(supply, wire=False, t0=T0):
    """ck1g6i, ck3g2i and ck6g4i at their phases, ck6g4i's first rising ramp from t0."""
    lines = []
    for name, period, phase in (("ck1g6i", T1G6, PH1), ("ck3g2i", T1G6 / 2, PH3), ("ck6g4i", T1G6 / 4, 0.0)):
        lines += clock_source(name, period, t0 + phase, supply, wire)
    return lines


def data_sources(bits, supply, dc=False, t0=T0):
    """d0..d7: word k is d[j] = bits[8k + j], launched DATA_LAUNCH after ck1g6i's rising edge k-1 with DATA_EDGE
    ramps, each behind R_DATA with the wire load of its route (dc: the first word only, for the operating point);
    t0 as in clock_sources."""
    words = np.asarray(bits).reshape(-1, 8)
    lines = []
    for j in range(8):
        if dc:
            lines.append(f"Vd{j} sd{j} 0 {{{int(words[0, j])}*{supply}}}")
        else:
            wave = str(int(words[0, j]))
            for k in range(1, len(words)):
                step = int(words[k, j]) - int(words[k - 1, j])
                if step:
                    wave += f"{'+' if step > 0 else '-'}{ramp(t0 + PH1 + (k - 1) * T1G6 + DATA_LAUNCH, DATA_EDGE)}"
            lines.append(f"Bd{j} sd{j} 0 V = {{{supply}}}*({wave})")
        lines.append(f"Rd{j} sd{j} d{j} {R_DATA:g}")
        lines.append(f"Cw_d{j} d{j} 0 {WIRE}")
    return lines
