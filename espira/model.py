"""The C4 model of the channel: the core's differential half circuit solved as two nodal equations,
then the output follower as a fitted second-order low-pass. It gives each code's transfer function,
f0, Q, peak gain and output noise from gm1, gm4, go and the capacitances. Every figure it returns is
the model's, and the model bench compares them with the transistors."""

from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np

from .extract import Bandpass, bandpass

TWO_PI = 2.0 * math.pi


# The half circuit follows "A Low-Power Programmable Bandpass Filter Section for Higher Order Filter
# Applications" (section II, parts A to C; section III, part A), with go, g1 and Cio kept:
#
#     node vx:    s C1 (vin - vx) = s CW vx + s C2 (vx - vout) + gm1 (vx - vout) + g1 vx
#     node vout:  0 = s CL vout + s C2 (vout - vx) + s Cio (vout - vin) + gm4 vx + go vout
#
# M1 (gate vout, source and well at vx) feeds vout back to vx, and M4 (gate vx, source at the tail, a
# virtual ground for the differential signal) drives vout. With CT = C1 + C2 + CW and
# CO = C2 + CL + Cio the two equations solve to
#
#               s C1 (s C2 - gm4) + s Cio (s CT + gm1 + g1)
#     H(s) = --------------------------------------------------------------------------------------------
#            s^2 (CT CO - C2^2) + s (CT go + (gm1 + g1) CO + C2 (gm4 - gm1)) + gm1 gm4 + (gm1 + g1) go
#
# which with go = g1 = Cio = 0 is the paper's equation (7), and whose centre frequency and Q reduce to
# its equation (9), f0 = sqrt(gm1 gm4 / (CO CT)) / 2 pi, and to
# Q = sqrt(CT CO) / (C2' sqrt(gm4/gm1) + CO sqrt(gm1/gm4)) with C2' = C2 + CT/A.
@dataclass(frozen=True)
class C4Half:
    """The differential half circuit of the C4 core, in SI units (S, F)."""

    gm1: float
    g1: float
    gm4: float
    go: float
    c1: float
    c2: float
    cw: float
    cl: float
    cio: float = 0.0

    @property
    def ct(self) -> float:
        """CT = C1 + C2 + CW: all the capacitance on vx (the paper's C_T)."""
        return self.c1 + self.c2 + self.cw

    @property
    def co(self) -> float:
        """CO = C2 + CL (+ Cio): all the capacitance on vout (the paper's C_O)."""
        return self.c2 + self.cl + self.cio

    @property
    def a(self) -> float:
        """A = gm4 / go, the gain from vx to vout at low frequency (the paper's section II-B)."""
        return self.gm4 / self.go if self.go > 0 else math.inf

    def denominator(self) -> tuple[float, float, float]:
        """(a2, a1, a0) of the denominator a2 s^2 + a1 s + a0."""
        a2 = self.ct * self.co - self.c2 ** 2
        a1 = self.ct * self.go + (self.gm1 + self.g1) * self.co + self.c2 * (self.gm4 - self.gm1)
        a0 = self.gm1 * self.gm4 + (self.gm1 + self.g1) * self.go
        return a2, a1, a0

    def h(self, s: np.ndarray | complex) -> np.ndarray | complex:
        """vout / vin of the half circuit (the differential output over the differential input)."""
        a2, a1, a0 = self.denominator()
        num = s * self.c1 * (s * self.c2 - self.gm4) + s * self.cio * (s * self.ct + self.gm1 + self.g1)
        return num / (a2 * s ** 2 + a1 * s + a0)

    def f0_hz(self) -> float:
        """The pole frequency, sqrt(a0/a2)/2 pi: equation (9) with go, g1 and the C2^2 term kept."""
        a2, _, a0 = self.denominator()
        return math.sqrt(a0 / a2) / TWO_PI

    def q(self) -> float:
        """The pole Q, sqrt(a0 a2)/a1."""
        a2, a1, a0 = self.denominator()
        return math.sqrt(a0 * a2) / a1

    def f0_paper_hz(self) -> float:
        """Equation (9) as the paper writes it: sqrt(gm1 gm4 / (CO CT)) / 2 pi."""
        return math.sqrt(self.gm1 * self.gm4 / (self.co * self.ct)) / TWO_PI

    def q_plan(self) -> float:
        """The architecture plan's Q: sqrt(CT CO) / (C2' sqrt(gm4/gm1) + CO sqrt(gm1/gm4)), C2' = C2 + CT/A."""
        c2p = self.c2 + self.ct / self.a
        return math.sqrt(self.ct * self.co) / (c2p * math.sqrt(self.gm4 / self.gm1) + self.co * math.sqrt(self.gm1 / self.gm4))

    def admittance(self, s: complex) -> np.ndarray:
        """Y(s) of the half circuit on (vx, vout), the input at AC ground."""
        return np.array([[s * self.ct + self.gm1 + self.g1, -(s * self.c2 + self.gm1)],
                         [self.gm4 - s * self.c2, s * self.co + self.go]], dtype=complex)


@dataclass(frozen=True)
class Follower:
    """The output follower: gain a and a pair of poles at fp_hz with quality qp (its shunt feedback makes
    it a second-order low-pass: a / (1 + s/(wp qp) + s^2/wp^2))."""

    a: float
    fp_hz: float
    qp: float

    def h(self, s: np.ndarray | complex) -> np.ndarray | complex:
        wp = TWO_PI * self.fp_hz
        return self.a / (1.0 + s / (wp * self.qp) + (s / wp) ** 2)


def fit_follower(f: np.ndarray, h: np.ndarray, f_max: float) -> tuple[Follower, float]:
    """The follower fitted to its AC response up to f_max: 1/H = (1 + b1 s + b2 s^2)/a is linear in
    (1, s, s^2) with real coefficients, fitted by least squares on its real and imaginary parts. Returns
    the follower and the largest relative misfit |H_fit/H - 1| over the fitted points."""
    f = np.asarray(f, dtype=float)
    h = np.asarray(h, dtype=complex)
    keep = f <= f_max
    if keep.sum() < 10:
        raise ValueError(f"too few points under {f_max} Hz to fit the follower")
    w = TWO_PI * f[keep]
    wn = TWO_PI * f_max  # the fit runs in u = w / wn, so that its columns are of one size
    u = w / wn
    y = 1.0 / h[keep]
    # Re(1/H) = alpha - gamma w^2, Im(1/H) = beta w
    zeros = np.zeros_like(u)
    rows = np.concatenate([np.stack([np.ones_like(u), zeros, -u ** 2], 1), np.stack([zeros, u, zeros], 1)])
    weight = np.concatenate([np.abs(y), np.abs(y)])
    (alpha, beta_n, gamma_n), *_ = np.linalg.lstsq(rows / weight[:, None], np.concatenate([y.real, y.imag]) / weight,
                                                   rcond=None)
    beta, gamma = beta_n / wn, gamma_n / wn ** 2
    if alpha <= 0 or beta <= 0 or gamma <= 0:
        raise ValueError(f"the follower's response fits no second-order low-pass (coefficients {alpha:.4g}, "
                         f"{beta:.4g}, {gamma:.4g})")
    wp = math.sqrt(alpha / gamma)
    fol = Follower(float(1.0 / alpha), float(wp / TWO_PI), float(alpha / (beta * wp)))
    misfit = float(np.max(np.abs(fol.h(1j * w) / h[keep] - 1.0)))
    return fol, misfit


def channel_h(half: C4Half, fol: Follower, f: np.ndarray) -> np.ndarray:
    """The channel's differential gain at frequencies f: the C4 half circuit, then the follower."""
    s = 1j * TWO_PI * np.asarray(f, dtype=float)
    return half.h(s) * fol.h(s)


def ac_grid(f_start: float = 20.0, f_stop: float = 5e6, per_decade: int = 120) -> np.ndarray:
    """The benches' AC grid (espira.sim.AC_SWEEP: 120 points a decade, 20 Hz to 5 MHz)."""
    n = int(round(per_decade * math.log10(f_stop / f_start)))
    return f_start * 10.0 ** (np.arange(n + 1) / per_decade)


def channel_bandpass(half: C4Half, fol: Follower, f: np.ndarray | None = None) -> Bandpass:
    """f0, Q and peak gain of the model's response, by the specification's extraction (the very
    function that the benches apply to the transistors' AC sweeps)."""
    f = ac_grid() if f is None else f
    return bandpass(f, channel_h(half, fol, f))


# ---- the half circuit from the devices and capacitors of the core ------------------------------------

# In differential mode each net of the core is a multiple of one node of the half circuit (vin, vx or
# vout), or an AC ground: the two halves in antiphase; the tail vs and the CMFB's output ng still (the
# CMFB's two pairs move ng by equal and opposite currents); each CMFB tail follows half of the output
# that drives its pair, whose other gate sits at vcm.
DM_NETS = {"inp": ("in", 1.0), "inn": ("in", -1.0), "vxp": ("x", 1.0), "vxn": ("x", -1.0),
           "voutp": ("o", 1.0), "voutn": ("o", -1.0), "cmta": ("o", 0.5), "cmtb": ("o", -0.5)}
ROWS = ("vxp", "vxn", "voutp", "voutn")  # the nets whose node equations make the half circuit
NODES = ("in", "x", "o")

# The operating-point quantities read for each MOS finger (PSP's names): currents and conductances,
# the intrinsic capacitance matrix (cXY = -dQX/dVY off the diagonal, dQX/dVX on it), overlaps,
# junctions, and the noise current densities (thermal sid; flicker sfl at 1 Hz).
TERMS = "dgsb"
CAP_MATRIX = [f"c{x}{y}" for x in TERMS for y in TERMS]
MOS_PARAMS = ["ids", "gm", "gmb", "gds", *CAP_MATRIX, "cgsol", "cgdol", "cjs", "cjd", "sid", "sfl"]


@dataclass(frozen=True)
class Finger:
    """One MOS finger at its operating point: nets (d, g, s, b) in the physical orientation (the source
    is the terminal nearer its supply: the higher of the two for a PMOS), and its PSP quantities."""

    path: str
    nets: tuple[str, str, str, str]
    op: dict[str, float]


class Matrices:
    """G and C of the half circuit on (in, x, o), rows x and o, each the mean of the two halves' rows."""

    def __init__(self) -> None:
        self.g = np.zeros((3, 3))
        self.c = np.zeros((3, 3))

    def _add(self, m: np.ndarray, row_net: str, col_net: str, value: float) -> None:
        if row_net not in ROWS or col_net not in DM_NETS:
            return
        r_node, r_sign = DM_NETS[row_net]
        c_node, c_sign = DM_NETS[col_net]
        m[NODES.index(r_node), NODES.index(c_node)] += 0.5 * c_sign / r_sign * value

    def capacitor(self, a: str, b: str, c: float) -> None:
        """A two-terminal capacitor between nets a and b."""
        for m_row, m_col, v in ((a, a, c), (a, b, -c), (b, b, c), (b, a, -c)):
            self._add(self.c, m_row, m_col, v)

    def finger(self, fg: Finger) -> None:
        """A MOS finger: its conductances, its charge matrix, its overlap and junction capacitors."""
        d, g, s, b = fg.nets
        op = fg.op
        # current leaving the drain into the device, and entering the source from it
        for net, sign in ((d, 1.0), (s, -1.0)):
            self._add(self.g, net, g, sign * op["gm"])
            self._add(self.g, net, b, sign * op["gmb"])
            self._add(self.g, net, d, sign * op["gds"])
            self._add(self.g, net, s, -sign * (op["gm"] + op["gmb"] + op["gds"]))
        nets = dict(zip(TERMS, fg.nets))
        for x in TERMS:
            for y in TERMS:
                v = op[f"c{x}{y}"]
                self._add(self.c, nets[x], nets[y], v if x == y else -v)
        self.capacitor(g, s, op["cgsol"])
        self.capacitor(g, d, op["cgdol"])
        self.capacitor(s, b, op["cjs"])
        self.capacitor(d, b, op["cjd"])

    def half(self, extra_cl: float = 0.0) -> tuple[C4Half, dict[str, float]]:
        """The C4 half circuit that these matrices hold, with extra_cl more on vout (the follower's input),
        and what the lumping leaves out (checks: each should be small)."""
        i, x, o = (NODES.index(n) for n in NODES)
        g, c = self.g, self.c
        gm1 = -g[x, o]
        c2x, c2o = -c[x, o], -c[o, x]
        c2 = 0.5 * (c2x + c2o)
        c1, cio = -c[x, i], -c[o, i]
        half = C4Half(gm1=gm1, g1=g[x, x] - gm1, gm4=g[o, x], go=g[o, o], c1=c1, c2=c2,
                      cw=c[x, x] - c1 - c2, cl=c[o, o] - c2 - cio + extra_cl, cio=cio)
        left = {"c2_asymmetry_f": c2x - c2o, "g_x_in": g[x, i], "g_o_in": g[o, i]}
        return half, left


# ---- noise ---------------------------------------------------------------------------------------------

K_BOLTZMANN = 1.380649e-23
Q_ELECTRON = 1.602176634e-19


# Noise follows "Matrix Methods for the Dynamic Range Optimization of Continuous-Time Gm-C Filters"
# (section II): a noise current i_k at node k of one half reaches the differential output as
# Z_out,k i_k, where Z is the inverse of the half circuit's nodal admittance matrix
#
#     Y(s) = [[s CT + gm1 + g1, -(s C2 + gm1)],
#             [gm4 - s C2,       s CO + go   ]]
#
# The density is the sum of |Z_out,k|^2 S_k over the sources of both halves, times the follower's
# |gain|^2, plus the followers' own noise. The paper's wide-band form, equation (3),
# q (I4/gm4) CT / (CO C2), is the same sum with M4's noise alone and no follower.
def mos_noise(sid: float, sfl: float, f: np.ndarray) -> np.ndarray:
    """A MOS finger's drain noise current density (A^2/Hz): PSP's thermal sid and flicker sfl/f (sfl at
    1 Hz)."""
    return sid + sfl / np.asarray(f, dtype=float)


def output_noise_density(half: C4Half, fol: Follower, sources: list[tuple[str, str, np.ndarray]], f: np.ndarray,
                         follower_density: np.ndarray | None = None) -> tuple[np.ndarray, dict[str, np.ndarray]]:
    """The differential output noise density (V^2/Hz) at frequencies f, and each label's share.

    sources: (label, node 'x' or 'o', density in A^2/Hz at f) for every noise current of either half
    (each half's own devices separately: they are uncorrelated), the other end at an AC ground. A
    current that the two halves share in antiphase (the difference of the I1 DAC's two outputs) is one
    source with the density of that difference. follower_density is the two followers' own
    differential output noise (V^2/Hz), added as it is."""
    f = np.asarray(f, dtype=float)
    total = np.zeros_like(f)
    shares: dict[str, np.ndarray] = {}
    row = {"x": 0, "o": 1}
    for k, fk in enumerate(f):
        s = 1j * TWO_PI * fk
        z = np.linalg.inv(half.admittance(s))
        gain2 = abs(fol.h(s)) ** 2
        for label, node, dens in sources:
            v2 = abs(z[1, row[node]]) ** 2 * float(dens[k]) * gain2
            shares.setdefault(label, np.zeros_like(f))[k] += v2
            total[k] += v2
    if follower_density is not None:
        shares["followers"] = np.asarray(follower_density, dtype=float)
        total = total + shares["followers"]
    return total, shares


def paper_wideband_noise_v(half: C4Half, i4: float) -> float:
    """Equation (3): sqrt(q (I4/gm4) CT / (CO C2)), the wide-band C4's integrated output noise."""
    return math.sqrt(Q_ELECTRON * (i4 / half.gm4) * half.ct / (half.co * half.c2))
