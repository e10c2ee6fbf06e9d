# ======================================================================================================
# channel.py: the interposer channel's model and SPICE ladder
# ======================================================================================================
"""TORIL's channel: 2 mm of three coupled interposer lines beside a ground line, [G A B C].

One model gives both the scikit-rf 6-port and the generated SPICE ladder model/channel.sp, so the
statistical model and the transistor lane see the same wires. The same model gives the bundle's channel, three
lanes side by side with the victim in the middle (shielded and dense): the 18-port bundle_network() and the
ladders model/channel_bundle_shielded.sp and model/channel_bundle_dense.sp.
"""
import argparse
import sys
from pathlib import Path

import numpy as np
import scipy.optimize

ROOT = Path(__file__).resolve().parent.parent
LADDER = ROOT / "model" / "channel.sp"
PLOT = ROOT / "doc" / "plots" / "channel_loss.png"

# ---- cross-section, SI units -------------------------------------------------------------------------

LENGTH = 2.0e-3     # m, die-to-die run on the interposer (specification)
W = 1.78e-6         # m, signal line width; tuned for 2.5 dB at 6.4 GHz (python3 -m toril.channel --tune)
W_G = 4.0e-6        # m, ground line width, twice a signal line so it stays a good return beside A
S = 2.0e-6          # m, edge-to-edge spacing of all four lines (interposer RDL pitch of about 4 um)
T = 1.0e-6          # m, copper thickness of the routing layer
H = 1.5e-6          # m, oxide between the plane and the bottom of the lines
EPS_R = 3.9         # PECVD oxide around the lines (one dielectric above and below: TEM)
TAN_D = 0.005       # loss tangent of that oxide at GHz (thermal oxide is ~0.001; 0.005 is the safe side)
RHO = 1.8e-8        # ohm*m, damascene copper of 1 um (bulk 1.72e-8 plus grain and barrier scattering)

# ---- ports, pads, frequencies -----------------------------------------------------------------------

Z_PORT = 50.0       # ohm, port and termination reference
C_PAD = 120e-15     # F, microbump + ESD at each end of each line (scaled by cfac in SPICE)
F_EVAL = 6.4e9      # Hz, Nyquist of 12.8 Gb/s
LOSS_TARGET = 2.5   # dB at F_EVAL, each line, pads excluded (architecture.md, Channel)
F_MAX = 40e9        # Hz, top of the scikit-rf network
DF = 50e6           # Hz, grid step (20 ns period for the FFT, far beyond the response)
LINES = "abc"

# ---- ladder -----------------------------------------------------------------------------------------

N_SECTIONS = 20     # pi-sections: 0.66 ps each, section cutoff far above 40 GHz
N_SKIN = 3          # R||L rungs per section per line for the skin impedance (doc/notes/060)
N_DIEL = 3          # series R-C branches per capacitor for the dielectric loss (doc/notes/060)
F_FIT = (0.5e9, 30e9)

MU0 = 4e-7 * np.pi
EPS0 = 8.8541878128e-12
C_LIGHT = 1 / np.sqrt(MU0 * EPS0)


# ---- conductors and the 2-D solve -------------------------------------------------------------------

def conductors(w=W):
    """Rectangles (x_left, width) of G, A, B, C; all T thick, bottom at H."""
    x, out = 0.0, []
    for width in (W_G, w, w, w):
        out.append((x, width))
        x += width + S
    return out


def _panels(x0, width, n_w=24, n_t=10):
    """Perimeter panels of one rectangle, refined toward the corners (cosine spacing), as start and end points."""
    def edge(a, b, n):
        u = 0.5 - 0.5 * np.cos(np.linspace(0, np.pi, n + 1))
        return a[None, :] + u[:, None] * (b - a)[None, :]
    c = [np.array(p) for p in ((x0, H), (x0 + width, H), (x0 + width, H + T), (x0, H + T))]
    pts = [edge(c[0], c[1], n_w), edge(c[1], c[2], n_t), edge(c[2], c[3], n_w), edge(c[3], c[0], n_t)]
    starts = np.vstack([p[:-1] for p in pts])
    ends = np.vstack([p[1:] for p in pts])
    return starts, ends


def _log_integral(p, a, b):
    """Integral of ln|p - r'| ds' over the straight segments a->b, for every point p (rows) and segment (cols)."""
    d_vec = b - a
    length = np.hypot(d_vec[:, 0], d_vec[:, 1])
    u = d_vec / length[:, None]
    rel = p[:, None, :] - a[None, :, :]
    x0 = rel[..., 0] * u[None, :, 0] + rel[..., 1] * u[None, :, 1]
    d = np.abs(rel[..., 0] * u[None, :, 1] - rel[..., 1] * u[None, :, 0])

    def prim(x):  # d/dx prim = ln sqrt(x^2 + d^2)
        r2 = x * x + d * d
        xlog = np.where(r2 > 0, 0.5 * x * np.log(np.where(r2 > 0, r2, 1.0)), 0.0)
        return xlog - x + d * np.arctan2(x, d)
    return prim(length[None, :] - x0) - prim(-x0)


def capacitance_vacuum(w=W, rects=None):
    """Maxwell capacitance matrix C0 (F/m) over the plane, in vacuum (method of moments): of [G A B C] by default,
    or of the rectangles (x_left, width) given, in that order."""
    rects = conductors(w) if rects is None else rects
    n = len(rects)
    starts, ends, owner = [], [], []
    for k, (x0, width) in enumerate(rects):
        s, e = _panels(x0, width)
        starts.append(s), ends.append(e), owner.append(np.full(len(s), k))
    a, b, owner = np.vstack(starts), np.vstack(ends), np.concatenate(owner)
    mid = 0.5 * (a + b)
    mirror = np.array([1.0, -1.0])
    # potential at panel i of a unit surface charge on panel j and its image: (ln r_image - ln r) / (2 pi eps0)
    p = (_log_integral(mid, a * mirror, b * mirror) - _log_integral(mid, a, b)) / (2 * np.pi * EPS0)
    v = (owner[:, None] == np.arange(n)[None, :]).astype(float)
    q = np.linalg.solve(p, v) * np.hypot(*(b - a).T)[:, None]
    return np.array([[q[owner == m, k].sum() for k in range(n)] for m in range(n)])


def matrices(w=W):
    """Per-unit-length matrices: C4, L4 over [G A B C], and the reduced C3, L3 over [A B C] (G grounded)."""
    c0 = capacitance_vacuum(w)
    c4 = EPS_R * c0
    l4 = MU0 * EPS0 * np.linalg.inv(c0)
    s, g = slice(1, 4), slice(0, 1)
    c3 = c4[s, s]
    l3 = l4[s, s] - l4[s, g] @ np.linalg.inv(l4[g, g]) @ l4[g, s]
    return c4, l4, c3, l3


def r_dc(w=W):
    """DC resistance per metre of one signal line (ohm/m)."""
    return RHO / (w * T)


def r_skin(w=W):
    """R_s (ohm/m/sqrt(Hz)): surface resistance sqrt(pi*mu0*rho*f) over the strip perimeter 2(W+T), plus the
    plane under it, whose return current (density ~ 1/(1+(x/H)^2)) dissipates as a strip W + 2*pi*H wide."""
    return np.sqrt(np.pi * MU0 * RHO) * (1 / (2 * (w + T)) + 1 / (w + 2 * np.pi * H))


# ---- 6-port network ---------------------------------------------------------------------------------

def frequencies():
    return np.arange(0.0, F_MAX + DF / 2, DF)


def _y_lines(f, c, l, rdc, rs):
    """(nf, 2n, 2n) admittance of n coupled lines of LENGTH (ports near 0..n-1, far 0..n-1), each line with series
    R_dc + (1+j) R_s sqrt(f) and the per-metre L and C given: the multiconductor telegrapher solution."""
    n = len(c)
    out = np.empty((len(f), 2 * n, 2 * n), complex)
    for i, fi in enumerate(f):
        if fi == 0:  # the DC limit: n series resistors
            y11 = np.eye(n) / (rdc * LENGTH)
            y12 = -y11
        else:
            om = 2 * np.pi * fi
            z = (rdc + (1 + 1j) * rs * np.sqrt(fi)) * np.eye(n) + 1j * om * l
            y = om * TAN_D * c + 1j * om * c
            lam, tm = np.linalg.eig(z @ y)
            gam = np.sqrt(lam)
            gam = np.where(gam.real < 0, -gam, gam)
            zi_t, t_inv = np.linalg.solve(z, tm), np.linalg.inv(tm)
            gl = gam * LENGTH
            y11 = zi_t @ np.diag(gam / np.tanh(gl)) @ t_inv
            y12 = -zi_t @ np.diag(gam / np.sinh(gl)) @ t_inv
        out[i] = np.block([[y11, y12], [y12, y11]])
    return out


def y_matrix(f, w=W):
    """6x6 admittance matrix of the 2 mm line (ports near a b c, far a b c) at each frequency (nf x 6 x 6)."""
    _, _, c3, l3 = matrices(w)
    return _y_lines(f, c3, l3, r_dc(w), r_skin(w))


def network(f=None, w=W, pads=False):
    """scikit-rf 6-port (near A B C = ports 0 1 2, far A B C = 3 4 5, 50 ohm); pads adds C_PAD at every port."""
    import skrf
    f = frequencies() if f is None else np.asarray(f, float)
    y = y_matrix(f, w)
    if pads:
        y = y + (2j * np.pi * f * C_PAD)[:, None, None] * np.eye(6)[None]
    ntw = skrf.Network(frequency=skrf.Frequency.from_f(f, unit="Hz"), s=skrf.network.y2s(y, Z_PORT), z0=Z_PORT,
                       name="toril_channel" + ("_pads" if pads else ""))
    return ntw


def loss_db(ntw, f=F_EVAL):
    """Insertion loss (dB) of lines a, b, c at frequency f: -20 log10 |S(far x, near x)|."""
    i = int(np.argmin(np.abs(ntw.f - f)))
    return {x: float(-20 * np.log10(abs(ntw.s[i, 3 + k, k]))) for k, x in enumerate(LINES)}


def tune():
    """The signal width W that puts the mean loss of A, B, C at LOSS_TARGET (pads excluded)."""
    f = np.array([F_EVAL])

    def err(w):
        return np.mean(list(loss_db(network(f, w)).values())) - LOSS_TARGET
    return scipy.optimize.brentq(err, 1.0e-6, 6.0e-6, xtol=1e-9)


# ---- the bundle: three lanes side by side, the victim in the middle -----------------------------------
# Cross-sections, left to right (TORIL lane architecture, "Beyond the specification", Bundle floorplan and channel):
#   shielded (plan of record), 13 conductors:  G [A B C]1 G [A B C]v G [A B C]2 G
#   dense, 11 conductors:                      G [A B C]1 [A B C]v G [A B C]2
# 1 is neighbour 1 (left), v the victim, 2 neighbour 2 (right). Every ground line is 4 um wide and stitched to the
# plane (V_G = 0), so the nine signal lines reduce as the lone lane's three: C over the signal lines (the
# sub-block) and L = mu0 eps0 C0_ss^-1 (the Schur complement over the grounds).
#
# Lines and ports. The nine signal lines are taken lane by lane, victim first: line 3*lane + wire, lane 0 the
# victim, 1 neighbour 1 (left), 2 neighbour 2 (right), wire 0 1 2 = a b c, left to right in every lane. The
# 18 ports are lane by lane, near end then far end: port 6*lane + 3*end + wire (end 0 near, at the TX die;
# end 1 far, at the RX die). Ports 0-5 are the lone lane's six ports of network().

LAYOUTS = {"shielded": "G1G0G2G", "dense": "G10G2"}    # G a ground line, a digit a lane's three wires A B C
LANES = ("victim", "neighbour 1", "neighbour 2")
BUNDLE_LINES = ("a", "b", "c", "1a", "1b", "1c", "2a", "2b", "2c")   # SPICE names of the nine lines, in line order


def bundle_conductors(layout="shielded", w=W):
    """Rectangles (x_left, width) of the layout's conductors, left to right, and for each its signal line index
    (3*lane + wire) or None for a ground line."""
    x, rects, line = 0.0, [], []
    for item in LAYOUTS[layout]:
        widths = [(W_G, None)] if item == "G" else [(w, 3 * int(item) + k) for k in range(3)]
        for width, idx in widths:
            rects.append((x, width))
            line.append(idx)
            x += width + S
    return rects, line


def port(lane, end, wire):
    """Index of a bundle port: lane 0 victim, 1 neighbour 1 (left), 2 neighbour 2 (right); end 0 near (TX die),
    1 far (RX die); wire 0 1 2 = a b c."""
    return 6 * lane + 3 * end + wire


_BUNDLE_MATRICES = {}


def bundle_matrices(layout="shielded", w=W):
    """Per-metre C9 and L9 (F/m, H/m) of the nine signal lines in line order (victim a b c, neighbour 1 a b c,
    neighbour 2 a b c), with the ground lines at V_G = 0; and Cn, the full Maxwell matrix (F/m) over the
    conductors left to right."""
    key = (layout, w)
    if key not in _BUNDLE_MATRICES:
        rects, line = bundle_conductors(layout, w)
        c0 = capacitance_vacuum(w, rects)
        sig = [line.index(k) for k in range(9)]           # conductor of each line, in line order
        c0_ss = c0[np.ix_(sig, sig)]
        _BUNDLE_MATRICES[key] = (EPS_R * c0_ss, MU0 * EPS0 * np.linalg.inv(c0_ss), EPS_R * c0)
    c9, l9, cn = _BUNDLE_MATRICES[key]
    return c9.copy(), l9.copy(), cn.copy()


def bundle_y_matrix(f, layout="shielded", w=W):
    """(nf, 18, 18) complex admittance of the bundle's 2 mm lines, pads excluded. Port 6*lane + 3*end + wire:
    0-2 victim near (TX-die end) a b c, 3-5 victim far (RX-die end) a b c, 6-8 neighbour 1 (left) near a b c,
    9-11 neighbour 1 far, 12-14 neighbour 2 (right) near, 15-17 neighbour 2 far; a b c left to right."""
    f = np.atleast_1d(np.asarray(f, float))
    c9, l9, _ = bundle_matrices(layout, w)
    y = _y_lines(f, c9, l9, r_dc(w), r_skin(w))           # ports: near lines 0-8, then far lines 0-8
    order = [end * 9 + 3 * lane + wire for lane in range(3) for end in range(2) for wire in range(3)]
    return y[:, order][:, :, order]


def _bundle_s(f, c9, l9, pads, w=W):
    """(nf, 18, 18) S at Z_PORT of nine lines with per-metre C9, L9, in the bundle's port order."""
    import skrf
    order = [end * 9 + 3 * lane + wire for lane in range(3) for end in range(2) for wire in range(3)]
    y = _y_lines(f, c9, l9, r_dc(w), r_skin(w))[:, order][:, :, order]
    if pads:
        y = y + (2j * np.pi * f * C_PAD)[:, None, None] * np.eye(18)[None]
    return skrf.network.y2s(y, Z_PORT)


def bundle_network(f=None, layout="shielded", pads=False, w=W):
    """scikit-rf 18-port of the bundle's 2 mm lines, z0 = 50 ohm; pads adds C_PAD at every port as network() does.
    Port 6*lane + 3*end + wire: 0-2 victim near (TX-die end) a b c, 3-5 victim far (RX-die end) a b c (network()'s
    six ports), 6-8 neighbour 1 (left) near a b c, 9-11 neighbour 1 far, 12-14 neighbour 2 (right) near,
    15-17 neighbour 2 far; every lane's wires a b c left to right."""
    import skrf
    f = frequencies() if f is None else np.atleast_1d(np.asarray(f, float))
    c9, l9, _ = bundle_matrices(layout, w)
    return skrf.Network(frequency=skrf.Frequency.from_f(f, unit="Hz"), s=_bundle_s(f, c9, l9, pads, w),
                        z0=Z_PORT, name=f"toril_bundle_{layout}" + ("_pads" if pads else ""))


def bundle_loss_db(ntw, f=F_EVAL):
    """Insertion loss (dB) of the nine lines at f, every other line terminated: {line name: dB}."""
    i = int(np.argmin(np.abs(ntw.f - f)))
    return {name: float(-20 * np.log10(abs(ntw.s[i, port(k // 3, 1, k % 3), port(k // 3, 0, k % 3)])))
            for k, name in enumerate(BUNDLE_LINES)}


# ---- ladder fits ------------------------------------------------------------------------------------

def _fit_grid():
    return 2 * np.pi * np.logspace(np.log10(F_FIT[0]), np.log10(F_FIT[1]), 60)


def skin_rungs(w=W):
    """R_k (ohm/m) and tau_k = L_k/R_k of N_SKIN R||L rungs whose series impedance sum_k R_k jw tau_k/(1+jw tau_k)
    fits (1+j)*R_s*sqrt(f) over F_FIT (relative error, real and imaginary parts, non-negative least squares)."""
    om = _fit_grid()
    tau = 1 / (2 * np.pi * np.logspace(np.log10(F_FIT[0] / 2), np.log10(F_FIT[1] * 2.5), N_SKIN))
    target = (1 + 1j) * r_skin(w) * np.sqrt(om / (2 * np.pi))
    basis = (1j * om[:, None] * tau[None, :]) / (1 + 1j * om[:, None] * tau[None, :])
    a = np.vstack([basis.real / np.abs(target.real)[:, None], basis.imag / np.abs(target.imag)[:, None]])
    rhs = np.concatenate([np.ones(len(om)), np.ones(len(om))])
    r, _ = scipy.optimize.nnls(a, rhs)
    return r, tau


def diel_branches():
    """Per farad of line capacitance: c_main and N_DIEL series R-C branches (c_i, tau_i = R_i C_i) whose admittance
    jw c_main + sum_i c_i jw/(1+jw tau_i) fits jw(1 - j tan(delta)) over F_FIT (non-negative least squares)."""
    om = _fit_grid()
    tau = 1 / (2 * np.pi * np.logspace(np.log10(F_FIT[0] / 3), np.log10(F_FIT[1] * 3), N_DIEL))
    debye = 1 / (1 + 1j * om[:, None] * tau[None, :])           # branch admittance / (jw c_i)
    basis = np.hstack([np.ones((len(om), 1)), debye])             # columns: c_main, c_1..c_n
    # Y/(jw) = c_main + sum c_i debye_i should equal 1 - j tan(delta)
    a = np.vstack([basis.real, basis.imag / TAN_D])
    rhs = np.concatenate([np.ones(len(om)), -np.ones(len(om))])
    c, _ = scipy.optimize.nnls(a, rhs)
    return c[0], c[1:], tau


def _ladder_body(c, l, names, k_pairs, c_pairs, w=W, sep=""):
    """SPICE lines of an n-line RLGC ladder of N_SECTIONS pi-sections between pins p<x> and r<x> (x in names):
    series R_dc + L + N_SKIN skin rungs a line, a K for each pair of k_pairs (line indices), a line-to-line
    capacitor for each pair of c_pairs and a capacitor to ground of the rest of each line's Maxwell row, every
    capacitor with N_DIEL dielectric branches. sep goes between the parts of the internal names."""
    dz = LENGTH / N_SECTIONS
    rr, tr = skin_rungs(w)
    c_main, c_br, t_br = diel_branches()
    dropped_c = [(i, j) for i in range(len(c)) for j in range(len(c)) if i != j
                 and (min(i, j), max(i, j)) not in set(c_pairs)]
    g_caps = c.sum(axis=1)                      # line to ground (plane and G)
    for i, j in dropped_c:                      # a dropped line-to-line capacitor goes to ground: C_ii is kept
        g_caps[i] -= c[i, j]
    m_caps = {p: -c[p] for p in c_pairs}        # line to line
    k = {p: l[p] / np.sqrt(l[p[0], p[0]] * l[p[1], p[1]]) for p in k_pairs}
    out = []

    def node(x, n):
        return f"p{x}" if n == 0 else f"r{x}" if n == N_SECTIONS else f"{x}{sep}{n}"

    def shunt(name, a, b, cval):
        """A capacitor cval (F) with its dielectric-loss R-C branches, between nodes a and b."""
        lines = [f"C{name} {a} {b} {c_main * cval:.6g}"]
        for i, (ci, ti) in enumerate(zip(c_br, t_br)):
            if ci <= 0:
                continue
            lines.append(f"R{name}_d{i} {a} {name}_d{i} {ti / (ci * cval):.6g}")
            lines.append(f"C{name}_d{i} {name}_d{i} {b} {ci * cval:.6g}")
        return lines

    for n in range(N_SECTIONS + 1):
        share = 0.5 if n in (0, N_SECTIONS) else 1.0
        out.append(f"* node {n}: shunt, {share:g} of a section")
        for j, x in enumerate(names):
            out += shunt(f"g{x}{sep}{n}", node(x, n), "0", g_caps[j] * dz * share)
        for p in c_pairs:
            x, y = names[p[0]], names[p[1]]
            out += shunt(f"m{x}{sep}{y}{sep}{n}", node(x, n), node(y, n), m_caps[p] * dz * share)
        if n == N_SECTIONS:
            break
        out.append(f"* section {n + 1}: series")
        for j, x in enumerate(names):
            a, b, i_ = node(x, n), node(x, n + 1), f"{x}{sep}{n}"
            out.append(f"R{i_} {a} {i_}_r {r_dc(w) * dz:.6g}")
            out.append(f"L{i_} {i_}_r {i_}_s0 {l[j, j] * dz:.6g}")
            live = [(ri, ti) for ri, ti in zip(rr, tr) if ri > 0]
            for i, (ri, ti) in enumerate(live):
                end = b if i == len(live) - 1 else f"{i_}_s{i + 1}"
                out.append(f"Rs{i_}_{i} {i_}_s{i} {end} {ri * dz:.6g}")
                out.append(f"Ls{i_}_{i} {i_}_s{i} {end} {ri * ti * dz:.6g}")
        for p in k_pairs:
            x, y = names[p[0]], names[p[1]]
            out.append(f"K{x}{sep}{y}{sep}{n} L{x}{sep}{n} L{y}{sep}{n} {k[p]:.6f}")
    return out


def ladder_text(w=W):
    """The SPICE RLGC ladder: subckts chan_nopad (lines only) and chan (lines + 120 fF*cfac pads)."""
    _, _, c3, l3 = matrices(w)
    pairs = [(0, 1), (1, 2), (0, 2)]
    f6 = f"{F_EVAL / 1e9:g}"
    out = [
        "* Generated by toril/channel.py (python3 -m toril.channel --write); do not edit",
        f"* TORIL channel: {LENGTH * 1e3:g} mm of [G A B C] interposer lines, W={w * 1e6:.2f} um, W_G={W_G * 1e6:g} um, "
        f"S={S * 1e6:g} um, T={T * 1e6:g} um, H={H * 1e6:g} um, eps_r={EPS_R}, tan_d={TAN_D}, rho={RHO:g} ohm*m",
        f"* {N_SECTIONS} pi-sections; series R_dc + L (K mutual) + {N_SKIN} R||L skin rungs; shunt C matrix with "
        f"{N_DIEL} R-C dielectric branches per capacitor. Ground (node 0) is the return (G and the plane).",
        f"* per metre: R_dc = {r_dc(w):.5g} ohm, R_s = {r_skin(w):.5g} ohm/sqrt(Hz), "
        "L3 (H) = " + " ".join(f"{v:.5g}" for v in l3[np.triu_indices(3)]) +
        ", C3 (F) = " + " ".join(f"{v:.5g}" for v in c3[np.triu_indices(3)]) + " (upper triangle, a b c)",
        f"* loss at {f6} GHz, pads excluded, 50 ohm: python3 -m toril.channel --report",
        "* The line elements are fixed (a bench fixture); only the pads scale with cfac.",
        "",
        ".subckt chan pa pb pc ra rb rc",
    ]
    for x in LINES:
        out.append(f"Cpad_p{x} p{x} 0 {{{C_PAD * 1e15:g}f*cfac}}")
        out.append(f"Cpad_r{x} r{x} 0 {{{C_PAD * 1e15:g}f*cfac}}")
    out += ["Xline pa pb pc ra rb rc chan_nopad", ".ends chan", "", ".subckt chan_nopad pa pb pc ra rb rc"]
    out += _ladder_body(c3, l3, LINES, pairs, pairs, w)
    out += [".ends chan_nopad", ""]
    return "\n".join(out)


# ---- the bundle's ladder ----------------------------------------------------------------------------

BUNDLE_LADDER = {layout: ROOT / "model" / f"channel_bundle_{layout}.sp" for layout in LAYOUTS}


# Line pairs left out of the ladder (a K and a line-to-line capacitor each). A pair may be dropped only where the
# network with it zeroed keeps every victim-from-aggressor pulse (each of the six aggressor wires and their sum,
# NEXT and FEXT) within DROP_BUDGET of that term's peak, leaving the rest of 5 % to the ladder's own fit; the
# pulse test (tests/test_channel.py) then holds the ladder within 5 %. The sets are what choose_drops() finds,
# weakest coupling first (python3 -m toril.channel --drops): only pairs between the two neighbours qualify, all
# nine where a ground line shields each side of the victim, three (neighbour 1's a) in the dense layout, where
# neighbour 2 reaches the victim through neighbour 1 as strongly as across the ground line.
DROP_BUDGET = 0.025
DROPPED = {"shielded": [("1a", "2a"), ("1a", "2b"), ("1a", "2c"), ("1b", "2a"), ("1b", "2b"), ("1b", "2c"),
                        ("1c", "2a"), ("1c", "2b"), ("1c", "2c")],
           "dense": [("1a", "2a"), ("1a", "2b"), ("1a", "2c")]}


def bundle_pairs(layout="shielded", dropped=None):
    """Line pairs (i < j) of the bundle ladder: kept (a K and a line-to-line capacitor each) and dropped (DROPPED,
    by line names, unless given). A dropped pair's capacitance goes to ground, so each line keeps its C_ii."""
    names = DROPPED[layout] if dropped is None else dropped
    drop = sorted(tuple(sorted((BUNDLE_LINES.index(x), BUNDLE_LINES.index(y)))) for x, y in names)
    pairs = [(i, j) for i in range(9) for j in range(i + 1, 9)]
    return [p for p in pairs if p not in drop], drop


def dropped_matrices(layout="shielded", w=W, dropped=None):
    """C9 and L9 with the dropped pairs' mutual terms zeroed (the matrices the ladder carries) and the eigenvalues
    of L9; fails if the section's inductance matrix is not positive definite after the drop (the ladder would not
    be passive and its transient could diverge)."""
    c9, l9, _ = bundle_matrices(layout, w)
    for i, j in bundle_pairs(layout, dropped)[1]:
        c9[i, j] = c9[j, i] = 0.0
        l9[i, j] = l9[j, i] = 0.0
    eig = np.linalg.eigvalsh(l9)
    if eig.min() <= 0:
        raise ValueError(f"{layout}: the ladder's inductance matrix is not positive definite after the drop "
                         f"(smallest eigenvalue {eig.min():.4g} H/m)")
    return c9, l9, eig


def bundle_ladder_text(layout="shielded", w=W):
    """The bundle's SPICE RLGC ladder: subckts chan_bundle_nopad (lines only) and chan_bundle (lines + 120 fF*cfac
    pads at every end). Pins in the port order of bundle_network(): victim near a b c, victim far a b c,
    neighbour 1 (left) near, far, neighbour 2 (right) near, far."""
    c_full, l_full, _ = bundle_matrices(layout, w)
    _, l_drop, eig = dropped_matrices(layout, w)
    kept, dropped = bundle_pairs(layout)
    pins = " ".join(f"{end}{lane}{x}" for lane in ("", "1", "2") for end in "pr" for x in LINES)
    rows = [f"*   {name:>2} " + " ".join(f"{v:9.4g}" for v in row)
            for name, row in zip(BUNDLE_LINES, np.hstack([c_full * 1e12, l_full * 1e9]))]
    sections = LAYOUTS[layout].replace("G", "G ").replace("1", "[A B C]1 ").replace("0", "[A B C]v ") \
        .replace("2", "[A B C]2 ").strip()
    out = [
        "* Generated by toril/channel.py (python3 -m toril.channel --write); do not edit",
        f"* TORIL bundle channel, {layout}: {LENGTH * 1e3:g} mm of {sections} (left to right; v the victim, "
        "1 neighbour 1, 2 neighbour 2)",
        f"* W={w * 1e6:.2f} um, W_G={W_G * 1e6:g} um, S={S * 1e6:g} um, T={T * 1e6:g} um, H={H * 1e6:g} um, "
        f"eps_r={EPS_R}, tan_d={TAN_D}, rho={RHO:g} ohm*m; ground lines stitched to the plane (node 0)",
        f"* {N_SECTIONS} pi-sections; series R_dc + L (K mutual) + {N_SKIN} R||L skin rungs; shunt C matrix with "
        f"{N_DIEL} R-C dielectric branches per capacitor, as model/channel.sp.",
        f"* {len(kept)} of 36 line pairs coupled (K and C); dropped (within DROP_BUDGET, their C to ground): "
        + " ".join(f"{BUNDLE_LINES[i]}-{BUNDLE_LINES[j]}" for i, j in dropped) + ";",
        f"* smallest eigenvalue of the section's L after the drop: {eig.min() * 1e9:.4g} nH/m (positive definite).",
        "* per metre, lines a b c 1a 1b 1c 2a 2b 2c: C9 (pF/m) | L9 (nH/m), before the drop",
        *rows,
        "* losses, crosstalk and the pulse test: python3 -m toril.channel --report, tests/test_channel.py",
        "* The line elements are fixed (a bench fixture); only the pads scale with cfac.",
        "",
        f".subckt chan_bundle {pins}",
    ]
    for x in BUNDLE_LINES:
        out.append(f"Cpad_p{x} p{x} 0 {{{C_PAD * 1e15:g}f*cfac}}")
        out.append(f"Cpad_r{x} r{x} 0 {{{C_PAD * 1e15:g}f*cfac}}")
    out += [f"Xline {pins} chan_bundle_nopad", ".ends chan_bundle", "", f".subckt chan_bundle_nopad {pins}"]
    out += _ladder_body(c_full, l_drop, BUNDLE_LINES, kept, kept, w, sep="_")
    out += [".ends chan_bundle_nopad", ""]
    return "\n".join(out)


def ladder_size(text, subckt):
    """Elements of a subckt of a ladder text by kind, e.g. {'R': .., 'L': .., 'C': .., 'K': ..}."""
    body = text.split(f".subckt {subckt} ", 1)[1].split(f".ends {subckt}", 1)[0]
    kinds = {}
    for line in body.splitlines()[1:]:
        if line and line[0] not in "*.":
            kinds[line[0].upper()] = kinds.get(line[0].upper(), 0) + 1
    return kinds


def write_ladder(path=LADDER):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(ladder_text())
    return path


def write_bundle_ladders():
    for layout, path in BUNDLE_LADDER.items():
        path.write_text(bundle_ladder_text(layout))
    return list(BUNDLE_LADDER.values())


# ---- ngspice runs of the ladder ---------------------------------------------------------------------

def ladder_ac(folder, n_points=400):
    """ngspice .ac of chan_nopad, one instance per driven line, 50 ohm at all six ends; returns f and S21 (3 x nf).
    S21 = 2 V(far) for a 1 V source behind 50 ohm."""
    from toril.spicerun import run_deck
    deck = ["TORIL channel ladder: S21 of each line, pads excluded", ".include header.spice",
            ".include model/channel.sp"]
    for k, x in enumerate(LINES):
        ports = [f"x{k}p{y}" for y in LINES] + [f"x{k}r{y}" for y in LINES]
        deck.append(f"X{k} {' '.join(ports)} chan_nopad")
        deck.append(f"V{k} s{k} 0 dc 0 ac 1")
        deck.append(f"Rsrc{k} s{k} x{k}p{x} {Z_PORT:g}")
        deck += [f"Rt{k}_{p} {p} 0 {Z_PORT:g}" for p in ports if p != f"x{k}p{x}"]
    deck += [".control", f"ac lin {n_points} 0.1G 40G",
             "wrdata ac.txt " + " ".join(f"v(x{k}r{x})" for k, x in enumerate(LINES)), ".endc", ".end", ""]
    run_deck("\n".join(deck), folder)
    data = np.loadtxt(Path(folder) / "ac.txt", ndmin=2)
    if data.shape != (n_points, 9):
        raise RuntimeError(f"ladder .ac wrote {data.shape} values, expected ({n_points}, 9)")
    f = data[:, 0]
    s21 = np.array([2 * (data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2]) for k in range(3)])
    return f, s21


# pulse used by the test: a 2 mA current pulse into pa, 78.125 ps wide at half height, 20 ps edges
PULSE_I = 2e-3
PULSE_EDGE = 20e-12
PULSE_WIDTH = 78.125e-12   # at half height
PULSE_DELAY = 50e-12
PULSE_STOP = 2e-9
PULSE_STOP_BUNDLE = 0.6e-9  # the bundle's pulses are over by 0.4 ns; the through test's window is 600 ps
F_PULSE = 100e9     # Hz, top of the network for the bundle's pulse FFT (the pulse's envelope is < 1 % of DC there)


def ladder_pulse(folder, subckt="chan", step=0.5e-12):
    """ngspice transient: PULSE_I into pa of `subckt`, 50 ohm at all six ends; returns t and v(ra), v(rb), v(rc)."""
    from toril.spicerun import run_deck
    ports = [f"p{x}" for x in LINES] + [f"r{x}" for x in LINES]
    flat = PULSE_WIDTH - PULSE_EDGE
    deck = ["TORIL channel ladder: pulse response", ".include header.spice", ".include model/channel.sp",
            f"X1 {' '.join(ports)} {subckt}",
            f"I1 0 pa PULSE(0 {PULSE_I:g} {PULSE_DELAY:g} {PULSE_EDGE:g} {PULSE_EDGE:g} {flat:g} 1)"]
    deck += [f"Rt_{p} {p} 0 {Z_PORT:g}" for p in ports]
    deck += [".options method=trap", ".control", f"tran {step:g} {PULSE_STOP:g} 0 {step:g}",
             "linearize v(ra) v(rb) v(rc)", "wrdata tran.txt v(ra) v(rb) v(rc)", ".endc", ".end", ""]
    log = run_deck("\n".join(deck), folder)
    data = np.loadtxt(Path(folder) / "tran.txt", ndmin=2)
    if data.shape[1] != 6 or abs(data[-1, 0] - PULSE_STOP) > 2 * step:
        raise RuntimeError(f"ladder transient stopped early or wrote {data.shape}: {log[-300:]}")
    return data[:, 0], data[:, [1, 3, 5]].T


def pulse_from_s(t, f, s_col):
    """Voltages at times t at ports j of a network (50 ohm everywhere) whose port d takes the test pulse, by FFT:
    a current I into a port with Z_PORT to ground is a source Z_PORT*I behind Z_PORT, so for j != d
    V(j) = Z_PORT*I(f)/2 * S(j, d). s_col: (nf, m) of S(j, d) on the grid frequencies(), zero-padded to 1 THz."""
    # spectrum of the trapezoid: rect(width) convolved with rect(edge), delayed to its centre
    centre = PULSE_DELAY + PULSE_EDGE / 2 + PULSE_WIDTH / 2
    spec = PULSE_I * PULSE_WIDTH * np.sinc(f * PULSE_WIDTH) * np.sinc(f * PULSE_EDGE) \
        * np.exp(-2j * np.pi * f * centre)
    n_half = int(round(1e12 / DF))          # up to 1 THz: dt = 0.5 ps
    m = 2 * n_half
    tt = np.arange(m) / (m * DF)
    out = []
    for k in range(s_col.shape[1]):
        spec_v = np.zeros(n_half + 1, complex)
        spec_v[:len(f)] = Z_PORT / 2 * spec * s_col[:, k]
        v = np.fft.irfft(spec_v, m) * m * DF
        out.append(np.interp(t, tt, v))
    return np.array(out)


def bundle_ladder_pulse(folder, layout="shielded", drives=((1, 2),), subckt="chan_bundle", step=0.5e-12,
                        stop=PULSE_STOP_BUNDLE):
    """ngspice transient of the bundle ladder: one instance of `subckt` for each (lane, wire) of drives, PULSE_I
    into that wire's near end, 50 ohm at all 18 ends. Returns t and v (len(drives), 6, nt): the victim's near
    a b c and far a b c (ports 0-5) of each instance."""
    from toril.spicerun import run_deck
    pins = [f"{end}{lane}{x}" for lane in ("", "1", "2") for end in "pr" for x in LINES]
    flat = PULSE_WIDTH - PULSE_EDGE
    deck = [f"TORIL bundle channel ladder ({layout}): victim-from-aggressor pulses", ".include header.spice",
            f".include model/{BUNDLE_LADDER[layout].name}"]
    probes = []
    for k, (lane, wire) in enumerate(drives):
        nodes = [f"x{k}_{p}" for p in pins]
        deck.append(f"X{k} {' '.join(nodes)} {subckt}")
        deck.append(f"I{k} 0 {nodes[port(lane, 0, wire)]} PULSE(0 {PULSE_I:g} {PULSE_DELAY:g} {PULSE_EDGE:g} "
                    f"{PULSE_EDGE:g} {flat:g} 1)")
        deck += [f"Rt{k}_{p} {n} 0 {Z_PORT:g}" for p, n in zip(pins, nodes)]
        probes += [f"v({n})" for n in nodes[:6]]
    deck += [".options method=trap", ".control", f"tran {step:g} {stop:g} 0 {step:g}",
             "linearize " + " ".join(probes), "wrdata tran.txt " + " ".join(probes), ".endc", ".end", ""]
    log = run_deck("\n".join(deck), folder)
    data = np.loadtxt(Path(folder) / "tran.txt", ndmin=2)
    if data.shape[1] != 2 * len(probes) or abs(data[-1, 0] - stop) > 2 * step:
        raise RuntimeError(f"bundle ladder transient stopped early or wrote {data.shape}: {log[-300:]}")
    return data[:, 0], data[:, 1::2].T.reshape(len(drives), 6, -1)


AGGRESSORS = [(lane, wire) for lane in (1, 2) for wire in range(3)]   # the six aggressor wires


def bundle_model_pulse(t, layout="shielded", drives=((1, 2),), pads=True, dropped=False):
    """The same pulses from the network by FFT: (len(drives), 6, nt) at the victim's ports 0-5, the network taken
    to F_PULSE (the crosstalk grows with f: cut at F_MAX, the FEXT peak moves by 5 %). dropped: False for the full
    network, True for the ladder's matrices (DROPPED zeroed), or a list of pairs by name to zero."""
    f = np.arange(0.0, F_PULSE + DF / 2, DF)
    if dropped is False:
        c9, l9, _ = bundle_matrices(layout)
    else:
        c9, l9, _ = dropped_matrices(layout, dropped=None if dropped is True else dropped)
    s = _bundle_s(f, c9, l9, pads)
    return np.array([pulse_from_s(t, f, s[:, :6, port(lane, 0, wire)]) for lane, wire in drives])


def pulse_errors(v, ref):
    """Largest error of pulses v against ref (both (n_aggr, 6, nt)), as a fraction of each term's peak: NEXT
    (victim near a b c) and FEXT (victim far a b c), over each aggressor and over their sum."""
    out = {}
    for kind, grp in (("next", slice(0, 3)), ("fext", slice(3, 6))):
        terms = [np.abs(v[k, grp] - ref[k, grp]).max() / np.abs(ref[k, grp]).max() for k in range(len(ref))]
        total = np.abs(v[:, grp].sum(0) - ref[:, grp].sum(0)).max() / np.abs(ref[:, grp].sum(0)).max()
        out[kind] = max(max(terms), total)
    return out


def drop_errors(layout="shielded", dropped=None, t=None):
    """What a drop costs on the network: pulse_errors of the six aggressors' pulses with the pairs zeroed."""
    t = np.arange(0, PULSE_STOP_BUNDLE, 0.5e-12) if t is None else t
    ref = bundle_model_pulse(t, layout, AGGRESSORS)
    v = bundle_model_pulse(t, layout, AGGRESSORS, dropped=True if dropped is None else dropped)
    return pulse_errors(v, ref)


def choose_drops(layout="shielded", budget=DROP_BUDGET):
    """Drops pairs between lanes, weakest inductive coupling first, while drop_errors stays within budget."""
    _, l9, _ = bundle_matrices(layout)
    k = l9 / np.sqrt(np.outer(np.diag(l9), np.diag(l9)))
    cand = sorted((abs(k[i, j]), i, j) for i in range(9) for j in range(i + 1, 9) if i // 3 != j // 3)
    t = np.arange(0, PULSE_STOP_BUNDLE, 0.5e-12)
    chosen = []
    for _, i, j in cand:
        trial = chosen + [(BUNDLE_LINES[i], BUNDLE_LINES[j])]
        if max(drop_errors(layout, trial, t).values()) <= budget:
            chosen = trial
    return chosen


def model_pulse(t, pads=True, w=W):
    """Far-end voltages (a b c) at times t of the scikit-rf model for the test pulse into near a, by FFT of S."""
    ntw = network(w=w, pads=pads)
    return pulse_from_s(t, ntw.f, ntw.s[:, 3:6, 0])


def group_delay_ps(ntw, line=0, f=F_EVAL):
    """Group delay of S(far x, near x) of line index `line` at f (ps)."""
    i = int(np.argmin(np.abs(ntw.f - f)))
    ph = np.unwrap(np.angle(ntw.s[:, 3 + line, line]))
    return float(-(ph[i + 1] - ph[i - 1]) / (2 * np.pi * (ntw.f[i + 1] - ntw.f[i - 1])) * 1e12)


# ---- cost of the ladders ----------------------------------------------------------------------------

COST_STOP = 20e-9       # s, one transient of the cost comparison
COST_TMAX = 2.25e-12    # s, the lane deck's largest step (bench/lane.py TMAX)
COST_UI = 78.125e-12    # s, one bit at 12.8 Gb/s


def _prbs7(n, seed):
    state, out = seed & 0x7F or 1, []
    for _ in range(n):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        out.append(bit)
    return out


def cost_deck(ladder, subckt, n_lines):
    """A transient of COST_STOP of one ladder: every line's near end driven by a +-PULSE_I current of its own
    PRBS7 phase (20 ps edges), 50 ohm at every end, the lane deck's step settings."""
    pins = [f"{end}{lane}{x}" for lane in ("", "1", "2")[:n_lines // 3] for end in "pr" for x in LINES]
    deck = [f"TORIL channel ladder cost: {subckt}, {COST_STOP * 1e9:g} ns", ".include header.spice",
            f".include model/{ladder}", f"X1 {' '.join(pins)} {subckt}"]
    n_bits = int(round(COST_STOP / COST_UI))
    for k in range(n_lines):
        bits = _prbs7(n_bits, 1 + 17 * k)
        level = PULSE_I if bits[0] else -PULSE_I
        pwl = [f"0 {level:g}"]
        for i, bit in enumerate(bits):
            new = PULSE_I if bit else -PULSE_I
            if new != level:
                t0 = i * COST_UI
                pwl += [f"{t0:.6g} {level:g}", f"{t0 + PULSE_EDGE:.6g} {new:g}"]
                level = new
        near = pins[(k // 3) * 6 + k % 3]
        deck.append(f"I{k} 0 {near} PWL({' '.join(pwl)})")
    deck += [f"Rt_{p} {p} 0 {Z_PORT:g}" for p in pins]
    deck += [".control", f"tran 0.5p {COST_STOP * 1e12:g}p 0 {COST_TMAX * 1e12:g}p",
             "wrdata tran.txt v(ra)", ".endc", ".end", ""]
    return "\n".join(deck)


def _run_timed(deck, folder, extra_files=None):
    """ngspice -b on deck in folder (one thread, its own folder); returns its CPU seconds (user + system) and the
    last time point. Fails if the run did not reach COST_STOP."""
    import os
    import subprocess
    from toril import spicerun
    folder = Path(folder)
    if folder.exists():
        import shutil
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(spicerun.spiceinit())
    (folder / "header.spice").write_text(spicerun.header("tt"))
    for name, body in (extra_files or {}).items():
        (folder / name).write_text(body)
    (folder / "deck.sp").write_text(deck)
    with open(folder / "run.log", "wb") as log:
        proc = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
        _, status, usage = os.wait4(proc.pid, 0)
    text = (folder / "run.log").read_text(errors="replace")
    data = np.loadtxt(folder / "tran.txt", ndmin=2) if (folder / "tran.txt").exists() else np.zeros((0, 2))
    if os.waitstatus_to_exitcode(status) != 0 or spicerun.ERROR.search(text) or len(data) == 0 \
            or abs(data[-1, 0] - COST_STOP) > 1e-12:
        raise RuntimeError(f"cost run in {folder} failed or stopped early: {text[-300:]}")
    return usage.ru_utime + usage.ru_stime


def cost(folder=ROOT / "build" / "run" / "channel-cost"):
    """CPU seconds of one COST_STOP transient of each ladder, two runs side by side (one thread each) so that they
    share the machine's state: the shielded bundle ladder against the lone ladder, then the shielded bundle ladder
    with every coupling (nothing dropped) against the one as written. Returns {name: CPU s}."""
    import threading
    from toril import progress
    full = "channel_bundle_shielded_full.sp"
    pairs = [(("lone", "channel.sp", "chan", 3), ("bundle_shielded", BUNDLE_LADDER["shielded"].name,
                                                  "chan_bundle", 9)),
             (("bundle_shielded_full", full, "chan_bundle", 9), ("bundle_shielded_2", BUNDLE_LADDER["shielded"].name,
                                                                  "chan_bundle", 9))]
    saved = DROPPED["shielded"]
    DROPPED["shielded"] = []
    try:
        full_text = bundle_ladder_text("shielded")
    finally:
        DROPPED["shielded"] = saved
    out = {}
    for pair in pairs:
        progress.current() and progress.current().say("cost: " + " and ".join(p[0] for p in pair) + " side by side")
        threads, errors = [], []

        def one(name, ladder, subckt, n):
            try:
                deck = cost_deck(ladder, subckt, n)
                extra = {}
                if ladder == full:     # the full ladder is not committed: it lives in the run folder
                    extra = {full: full_text}
                    deck = deck.replace(f".include model/{full}", f".include {full}")
                out[name] = _run_timed(deck, Path(folder) / name, extra)
            except Exception as exc:   # a run that fails is reported, never a figure
                errors.append(exc)
        for p in pair:
            threads.append(threading.Thread(target=one, args=p))
            threads[-1].start()
        for th in threads:
            th.join()
        if errors:
            raise errors[0]
    return out, ladder_size(full_text, "chan_bundle_nopad")


# ---- report -----------------------------------------------------------------------------------------

def bundle_xtalk(layout, pads=False, f=None):
    """Victim-from-aggressor terms of the bundle over f: NEXT (victim near a b c from the aggressors' near ends)
    and FEXT (victim far a b c from the aggressors' near ends), |S| for the nearest aggressor wire (neighbour 1's
    c into the victim's a, no ground between them in the dense layout) and for the sum (all six aggressor wires
    driven alike, the victim's wire where it is largest). Returns f and {name: |S| (nf)}."""
    ntw = bundle_network(f, layout, pads)
    s = ntw.s
    near, far = [port(0, 0, k) for k in range(3)], [port(0, 1, k) for k in range(3)]
    aggr = [port(lane, 0, wire) for lane, wire in AGGRESSORS]
    out = {"next_nearest": np.abs(s[:, port(0, 0, 0), port(1, 0, 2)]),
           "fext_nearest": np.abs(s[:, port(0, 1, 0), port(1, 0, 2)]),
           "next_sum": np.abs(s[:, near][:, :, aggr].sum(axis=2)).max(axis=1),
           "fext_sum": np.abs(s[:, far][:, :, aggr].sum(axis=2)).max(axis=1)}
    return ntw.f, out


def worst_term(layout, f=F_EVAL):
    """The largest |S| at f from any aggressor port (near or far end of a neighbour's wire) into any victim port,
    pads excluded: (|S|, victim port, aggressor port)."""
    s = bundle_network([f], layout).s[0]
    sub = np.abs(s[:6, 6:])
    i, j = np.unravel_index(int(np.argmax(sub)), sub.shape)
    return float(sub[i, j]), int(i), int(j + 6)


def port_name(p):
    lane, end, wire = p // 6, (p // 3) % 2, p % 3
    return f"{('victim', 'n1', 'n2')[lane]}_{('near', 'far')[end]}_{LINES[wire]}"


def plot(ntw, f_lad, s21_lad, path=PLOT, xtalk=None):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    rows = 2 if xtalk else 1
    fig, axes = plt.subplots(rows, 1, figsize=(6, 3.6 * rows), dpi=90, squeeze=False)
    ax = axes[0, 0]
    colours = ("C0", "C1", "C2")
    for k, x in enumerate(LINES):
        ax.plot(ntw.f[1:] / 1e9, 20 * np.log10(np.abs(ntw.s[1:, 3 + k, k])), colours[k],
                label=f"{x.upper()} scikit-rf")
        ax.plot(f_lad / 1e9, 20 * np.log10(np.abs(s21_lad[k])), colours[k], ls="--", lw=1,
                label=f"{x.upper()} SPICE ladder")
    ax.axvline(F_EVAL / 1e9, color="k", lw=0.8, ls=":")
    ax.axhline(-LOSS_TARGET, color="k", lw=0.8, ls=":")
    ax.annotate(f"{F_EVAL / 1e9:g} GHz, -{LOSS_TARGET:g} dB", (F_EVAL / 1e9, -LOSS_TARGET), (1.5, -4.6),
                fontsize=8, arrowprops=dict(arrowstyle="->", lw=0.6))
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("|S21| (dB)")
    ax.set_title("TORIL channel, 2 mm [G A B C], pads excluded, 50 ohm (python3 -m toril.channel --report)",
                 fontsize=8)
    ax.set_xlim(0, F_MAX / 1e9)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7, ncol=2)
    if xtalk:
        ax = axes[1, 0]
        for layout, colour in (("shielded", "C0"), ("dense", "C3")):
            f, terms = xtalk[layout]
            for name, ls, lw in (("next_nearest", "-", 1.6), ("fext_nearest", "--", 1.6),
                                 ("next_sum", "-", 0.7), ("fext_sum", "--", 0.7)):
                kind, which = name.split("_")
                ax.plot(f[1:] / 1e9, 20 * np.log10(np.maximum(terms[name][1:], 1e-12)), colour, ls=ls, lw=lw,
                        label=f"{layout} {kind.upper()} {'nearest wire' if which == 'nearest' else 'sum of six'}")
        ax.axvline(F_EVAL / 1e9, color="k", lw=0.8, ls=":")
        ax.set_xlabel("frequency (GHz)")
        ax.set_ylabel("|S| victim from aggressor (dB)")
        ax.set_title("bundle, victim between two neighbours, pads excluded, 50 ohm (python3 -m toril.channel "
                     "--report)", fontsize=8)
        ax.set_xlim(0, F_MAX / 1e9)
        ax.set_ylim(-90, -10)
        ax.grid(alpha=0.3)
        ax.legend(fontsize=6.5, ncol=2)
    fig.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    import io
    from PIL import Image
    buf = io.BytesIO()
    fig.savefig(buf, format="png")
    plt.close(fig)
    Image.open(buf).convert("RGB").quantize(colors=64).save(path, optimize=True)   # a small PNG
    return path


def report():
    from toril import progress
    say = progress.start("channel").say
    c4, l4, c3, l3 = matrices()
    ntw = network()
    loss = loss_db(ntw)
    write_ladder()
    write_bundle_ladders()
    say("lone ladder: .ac in ngspice")
    f_lad, s21_lad = ladder_ac(ROOT / "build" / "run" / "channel-ac")
    i6 = int(np.argmin(np.abs(f_lad - F_EVAL)))
    say("bundle: networks and crosstalk terms")
    xtalk = {layout: bundle_xtalk(layout) for layout in LAYOUTS}
    plot(ntw, f_lad, s21_lad, xtalk=xtalk)
    print(f"geometry: W = {W * 1e6:.2f} um, W_G = {W_G * 1e6:g} um, S = {S * 1e6:g} um, T = {T * 1e6:g} um, "
          f"H = {H * 1e6:g} um, eps_r = {EPS_R}, tan_d = {TAN_D}, rho = {RHO:g} ohm*m, length = {LENGTH * 1e3:g} mm")
    np.set_printoptions(precision=4, suppress=False, linewidth=120)
    print("C4 [G A B C] (pF/m):\n", c4 * 1e12)
    print("L4 [G A B C] (nH/m):\n", l4 * 1e9)
    print("C3 [A B C] (pF/m):\n", c3 * 1e12)
    print("L3 [A B C] (nH/m):\n", l3 * 1e9)
    z0 = np.sqrt(np.diag(l3) / np.diag(c3))
    for k, x in enumerate(LINES):
        print(f"z0_diag_{x}_ohm = {z0[k]:.2f}")
    print(f"rdc_line_ohm = {r_dc() * LENGTH:.3f}")
    print(f"rskin_6g4_line_ohm = {r_skin() * np.sqrt(F_EVAL) * LENGTH:.3f}")
    print(f"delay_tem_ps = {LENGTH * np.sqrt(EPS_R) / C_LIGHT * 1e12:.2f}")
    for k, x in enumerate(LINES):
        print(f"group_delay_6g4_{x}_ps = {group_delay_ps(ntw, k):.2f}")
    for x in LINES:
        print(f"loss_6g4_{x}_db = {loss[x]:.3f}")
    print(f"loss_6g4_db = {max(loss.values()):.3f}")
    for k, x in enumerate(LINES):
        print(f"loss_6g4_ladder_{x}_db = {-20 * np.log10(abs(s21_lad[k, i6])):.3f}")
    # the bundle: three lanes, the victim in the middle
    t = np.arange(0, PULSE_STOP_BUNDLE, 0.5e-12)
    lone_size = sum(ladder_size(ladder_text(), "chan_nopad").values())
    print(f"ladder_lone_elements = {lone_size}")
    for layout in LAYOUTS:
        tag = f"bundle_{layout}"
        for x, v in bundle_loss_db(bundle_network([F_EVAL], layout)).items():
            print(f"{tag}_loss_6g4_{x}_db = {v:.3f}")
        say(f"bundle {layout}: pulses by FFT (2 mA, pads on)")
        near = bundle_model_pulse(t, layout, ((1, 2),))[0]
        every = bundle_model_pulse(t, layout, AGGRESSORS).sum(axis=0)
        print(f"{tag}_next_peak_nearest_mv = {np.abs(near[:3]).max() * 1e3:.4f}")
        print(f"{tag}_fext_peak_nearest_mv = {np.abs(near[3:]).max() * 1e3:.4f}")
        print(f"{tag}_next_peak_sum_mv = {np.abs(every[:3]).max() * 1e3:.4f}")
        print(f"{tag}_fext_peak_sum_mv = {np.abs(every[3:]).max() * 1e3:.4f}")
        mag, vp, ap = worst_term(layout)
        say(f"bundle {layout}: the worst term at 6.4 GHz is {port_name(vp)} from {port_name(ap)}")
        print(f"{tag}_worst_xtalk_6g4_db = {20 * np.log10(mag):.2f}")
        print(f"{tag}_worst_xtalk_victim_port = {vp}")
        print(f"{tag}_worst_xtalk_aggressor_port = {ap}")
        i = int(np.argmin(np.abs(xtalk[layout][0] - F_EVAL)))
        for name, v in xtalk[layout][1].items():
            print(f"{tag}_{name}_6g4_db = {20 * np.log10(v[i]):.2f}")
        errs = drop_errors(layout, t=t)
        kept, dropped = bundle_pairs(layout)
        size = ladder_size(bundle_ladder_text(layout), "chan_bundle_nopad")
        print(f"{tag}_pairs_kept = {len(kept)}")
        print(f"{tag}_drop_error_next_pct = {errs['next'] * 100:.2f}")
        print(f"{tag}_drop_error_fext_pct = {errs['fext'] * 100:.2f}")
        print(f"{tag}_ladder_elements = {sum(size.values())}")
        for kind in "RLCK":
            print(f"{tag}_ladder_{kind}_elements = {size.get(kind, 0)}")
        print(f"{tag}_ladder_min_eig_l_nh_per_m = {dropped_matrices(layout)[2].min() * 1e9:.2f}")
        say(f"bundle {layout}: ladder pulses in ngspice (neighbour 1's c, neighbour 2's a, the victim's a)")
        drives = ((1, 2), (2, 0), (0, 0))
        t_l, v_l = bundle_ladder_pulse(ROOT / "build" / "run" / f"channel-bundle-{layout}", layout, drives)
        v_m = bundle_model_pulse(t_l, layout, drives)
        for k, who in enumerate(("n1c", "n2a")):
            for kind, grp in (("next", slice(0, 3)), ("fext", slice(3, 6))):
                err = np.abs(v_l[k, grp] - v_m[k, grp]).max() / np.abs(v_m[k, grp]).max()
                print(f"{tag}_ladder_{kind}_from_{who}_error_pct = {err * 100:.2f}")
        print(f"{tag}_ladder_through_peak_ratio = {v_l[2, 3].max() / v_m[2, 3].max():.4f}")
    print(f"wrote {LADDER.relative_to(ROOT)}, " + ", ".join(str(p.relative_to(ROOT)) for p in BUNDLE_LADDER.values())
          + f" and {PLOT.relative_to(ROOT)}")


def report_cost():
    from toril import progress
    progress.start("channel")
    cpu, full = cost()
    lone, bundle = cpu["lone"], cpu["bundle_shielded"]
    print(f"cost_lone_cpu_s = {lone:.1f}")
    print(f"cost_bundle_shielded_cpu_s = {bundle:.1f}")
    print(f"cost_ratio_bundle_to_lone = {bundle / lone:.2f}")
    print(f"cost_bundle_shielded_full_cpu_s = {cpu['bundle_shielded_full']:.1f}")
    print(f"cost_bundle_shielded_again_cpu_s = {cpu['bundle_shielded_2']:.1f}")
    print(f"cost_ratio_full_to_dropped = {cpu['bundle_shielded_full'] / cpu['bundle_shielded_2']:.3f}")
    print(f"bundle_shielded_full_ladder_elements = {sum(full.values())}")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    g = ap.add_mutually_exclusive_group(required=True)
    g.add_argument("--report", action="store_true")
    g.add_argument("--write", action="store_true")
    g.add_argument("--tune", action="store_true")
    g.add_argument("--drops", action="store_true", help="the couplings the bundle ladder may drop (a minute)")
    g.add_argument("--cost", action="store_true", help="CPU of 20 ns of the bundle ladder against the lone one")
    args = ap.parse_args(argv)
    if args.write:
        print(f"wrote {write_ladder().relative_to(ROOT)}")
        for path in write_bundle_ladders():
            print(f"wrote {path.relative_to(ROOT)}")
    elif args.tune:
        w = tune()
        print(f"w_tuned_um = {w * 1e6:.4f}")
        print(" ".join(f"loss_6g4_{x}_db = {v:.3f}" for x, v in loss_db(network([F_EVAL], w)).items()))
    elif args.drops:
        for layout in LAYOUTS:
            chosen = choose_drops(layout)
            print(f"drops_{layout}_pairs = {len(chosen)}")
            print(f"{layout}: " + " ".join(f"{x}-{y}" for x, y in chosen), file=sys.stderr)
    elif args.cost:
        report_cost()
    else:
        report()
    return 0


if __name__ == "__main__":
    sys.exit(main())
