"""The C4 model (espira.model) against a case worked by hand from the equations of "A Low-Power
Programmable Bandpass Filter Section for Higher Order Filter Applications" (sections II-C and III-A),
and its parts (the half circuit from device stamps, the follower's fit, the noise by the matrix method,
the netlist's flattening) on cases written here."""

import math

import numpy as np
import pytest

from espira.extract import bandpass
from espira.model import (C4Half, Finger, Follower, Matrices, ac_grid, channel_bandpass, fit_follower,
                          mos_noise, output_noise_density)
from espira.netlist import NetlistError, flatten, number

# The hand-worked case: gm1 40 nS, gm4 80 nS, C1 13.5 pF, C2 70 fF, CW 250 fF, CL 5 pF, go = g1 = 0.
#   CT = 13.5 + 0.07 + 0.25 = 13.82 pF, CO = 0.07 + 5 = 5.07 pF
#   a2 = CT CO - C2^2 = 70.0674e-24 - 0.0049e-24 = 70.0625e-24 F^2
#   a1 = gm1 CO + C2 (gm4 - gm1) = 202.8e-21 + 2.8e-21 = 205.6e-21
#   a0 = gm1 gm4 = 3.2e-15
#   f0 = sqrt(a0/a2) / 2 pi = sqrt(4.56735e7) / 2 pi = 6758.2 / 6.28319 = 1075.60 Hz
#   Q = sqrt(a0 a2) / a1 = 4.7350e-19 / 2.056e-19 = 2.3030
#   equation (9), sqrt(gm1 gm4 / (CO CT)) / 2 pi, drops the C2^2 term: 1075.56 Hz
HAND = C4Half(gm1=40e-9, g1=0.0, gm4=80e-9, go=0.0, c1=13.5e-12, c2=70e-15, cw=250e-15, cl=5e-12)


def test_hand_worked_f0_and_q():
    assert HAND.ct == pytest.approx(13.82e-12)
    assert HAND.co == pytest.approx(5.07e-12)
    assert HAND.f0_hz() == pytest.approx(1075.60, abs=0.01)
    assert HAND.q() == pytest.approx(2.3030, abs=1e-4)
    assert HAND.f0_paper_hz() == pytest.approx(1075.56, abs=0.01)


def test_h_is_the_papers_equation_7():
    # equation (7): -(C1/C2) s tau_l (1 - s tau_f) / (1 + s (tau_l + tau_f (CO/C2 - 1)) + s^2 tau_h tau_l)
    tau_l = HAND.c2 / HAND.gm1
    tau_f = HAND.c2 / HAND.gm4
    tau_h = (HAND.ct * HAND.co - HAND.c2 ** 2) / (HAND.c2 * HAND.gm4)
    for f in (100.0, 1075.6, 1e4, 1e6):
        s = 2j * math.pi * f
        eq7 = -(HAND.c1 / HAND.c2) * s * tau_l * (1 - s * tau_f) / (
            1 + s * (tau_l + tau_f * (HAND.co / HAND.c2 - 1)) + s ** 2 * tau_h * tau_l)
        assert HAND.h(s) == pytest.approx(eq7, rel=1e-12)


def test_finite_gain_adds_ct_over_a_to_c2():
    # with go, the s term gains CT go: the plan's C2' = C2 + CT/A, A = gm4/go
    half = C4Half(gm1=40e-9, g1=0.0, gm4=80e-9, go=80e-12, c1=13.5e-12, c2=70e-15, cw=250e-15, cl=5e-12)
    assert half.a == pytest.approx(1000.0)
    a2, a1, a0 = half.denominator()
    c2p = half.c2 + half.ct / half.a
    assert a1 == pytest.approx(half.gm1 * half.co + c2p * half.gm4 - half.c2 * half.gm1, rel=1e-12)
    assert half.q() < HAND.q()


def test_peak_of_the_model_is_its_pole_for_a_high_q_and_an_ideal_follower():
    fol = Follower(1.0, 1e9, 0.5)
    bp = channel_bandpass(HAND, fol)
    # the zero at the origin and the feedthrough zero move the |H| peak a little from the pole
    assert bp.f0_hz == pytest.approx(HAND.f0_hz(), rel=0.01)
    assert bp.q == pytest.approx(HAND.q(), rel=0.02)
    # passband gain about Q^2 C1/CT times ... the figure must at least be the |H| peak of the grid
    f = ac_grid()
    peak = 20 * np.log10(np.max(np.abs(HAND.h(2j * np.pi * f))))
    assert bp.peak_gain_db == pytest.approx(peak, abs=0.05)


def test_follower_fit_recovers_a_known_second_order_response():
    true = Follower(0.99, 700e3, 0.68)
    f = ac_grid()
    h = true.h(2j * np.pi * f)
    fol, misfit = fit_follower(f, h, 1e6)
    assert fol.a == pytest.approx(0.99, rel=1e-9)
    assert fol.fp_hz == pytest.approx(700e3, rel=1e-6)
    assert fol.qp == pytest.approx(0.68, rel=1e-6)
    assert misfit < 1e-9


def test_follower_fit_refuses_what_is_no_low_pass():
    f = ac_grid()
    with pytest.raises(ValueError):
        fit_follower(f, 1.0 + 2j * np.pi * f / 1e5, 1e6)  # a zero, not poles
    with pytest.raises(ValueError):
        fit_follower(f[:5], np.ones(5), 1e6)


def _finger(path, nets, **op):
    full = {k: 0.0 for k in ["ids", "gm", "gmb", "gds", *[f"c{x}{y}" for x in "dgsb" for y in "dgsb"],
                             "cgsol", "cgdol", "cjs", "cjd", "sid", "sfl"]}
    full.update(op)
    return Finger(path, nets, full)


def test_stamps_give_the_half_circuit():
    m = Matrices()
    # M1 of both halves: gate vout, source and well at vx, drain at vss
    for s in "pn":
        m.finger(_finger(f"m1{s}", ("vss", f"vout{s}", f"vx{s}", f"vx{s}"), gm=40e-9, gmb=9e-9, gds=1e-11, cgsol=3e-15))
        # M4: gate vx, source at the tail vs, well at vdd, drain vout
        m.finger(_finger(f"m4{s}", (f"vout{s}", f"vx{s}", "vs", "vdd"), gm=80e-9, gmb=15e-9, gds=2e-11, cgdol=2e-15))
        # M3: drain vout, gate ng, source and bulk at vss
        m.finger(_finger(f"m3{s}", (f"vout{s}", "ng", "vss", "vss"), gm=30e-9, gds=3e-11))
        m.capacitor(f"vx{s}", f"in{s}", 13.5e-12)
        m.capacitor(f"vx{s}", f"vout{s}", 70e-15)
        m.capacitor(f"vout{s}", "vss", 5e-12)
    m.capacitor("vxp", "vxn", 1e-15)       # a cross coupling: 2 fF to ground in the half circuit
    m.capacitor("voutp", "cmta", 4e-15)    # cmta follows half of voutp: 2 fF to ground
    m.capacitor("inp", "voutp", 6e-15)     # input to output
    half, left = m.half(extra_cl=3e-15)
    assert half.gm1 == pytest.approx(40e-9)
    assert half.g1 == pytest.approx(1e-11)          # gmb of M1 cancels: its well is at its source
    assert half.gm4 == pytest.approx(80e-9)
    assert half.go == pytest.approx(2e-11 + 3e-11)
    assert half.c1 == pytest.approx(13.5e-12)
    assert half.c2 == pytest.approx(70e-15 + 3e-15 + 2e-15)  # MIM, M1's gate to source, M4's gate to drain
    assert half.cw == pytest.approx(2e-15)
    # the input-to-output coupling sits on one half only: half of it in the mean of the two halves
    assert half.cio == pytest.approx(3e-15)
    assert half.cl == pytest.approx(5e-12 + 2e-15 + 3e-15)
    assert left["c2_asymmetry_f"] == pytest.approx(0.0)


def test_noise_by_the_matrix_method_matches_a_two_by_two_inverse():
    f = np.array([100.0, 1075.6, 1e4])
    s_i = 1e-28
    total, shares = output_noise_density(HAND, Follower(1.0, 1e12, 0.5), [("M3", "o", np.full(3, s_i))], f)
    for k, fk in enumerate(f):
        s = 2j * math.pi * fk
        a = s * HAND.ct + HAND.gm1
        b = -(s * HAND.c2 + HAND.gm1)
        c = HAND.gm4 - s * HAND.c2
        d = s * HAND.co
        z_oo = a / (a * d - b * c)  # the (vout, vout) element of the inverse of [[a, b], [c, d]]
        assert total[k] == pytest.approx(abs(z_oo) ** 2 * s_i, rel=1e-9)
    assert np.allclose(shares["M3"], total)


def test_mos_noise_adds_flicker_over_f():
    assert mos_noise(1e-28, 1e-26, np.array([100.0]))[0] == pytest.approx(2e-28)


HIER = """* a hand-written hierarchical core for the flattening test
.subckt c4_half vdd vss in vx vout vs ng
XM4 vout vx vs vdd sg13_lv_pmos w=16u l=2u ng=1 m=1
XC1 vx in cap_cmim w=28.5u l=28.5u
.ends
.subckt c4_core vdd vss inp inn voutp voutn vxp vxn vs cmta cmtb vcm
Xp vdd vss inp vxp voutp vs ng c4_half
Xn vdd vss inn vxn voutn vs ng
+ c4_half
Cw0 vxp vss 1.5f
.ends
"""


def test_flatten_a_hierarchy():
    els = flatten(HIER)
    mos = [e for e in els if e.kind == "mos"]
    assert [(e.path, e.nets) for e in mos] == [("xp.xm4", ("voutp", "vxp", "vs", "vdd")),
                                                ("xn.xm4", ("voutn", "vxn", "vs", "vdd"))]
    assert sorted(e.nets for e in els if e.kind == "mim") == [("vxn", "inn"), ("vxp", "inp")]
    cw = [e for e in els if e.kind == "c"]
    assert number(cw[0].params["c"]) == pytest.approx(1.5e-15)


def test_flatten_refuses_what_it_does_not_know():
    with pytest.raises(NetlistError):
        flatten(HIER.replace("+ c4_half", "+ c4_halves"))  # a subcircuit not in the file
    with pytest.raises(NetlistError):
        flatten(HIER, top="c4_nothing")
    with pytest.raises(NetlistError):
        flatten(HIER.replace("Cw0 vxp vss 1.5f", "Rw0 vxp vss 10"))
    with pytest.raises(NetlistError):
        number("fF1.5")  # no digits first


def test_flatten_the_flat_extraction_case():
    text = open("tests/cases/c4_core_flat.spice").read()
    els = flatten(text)
    assert sum(e.kind == "mos" for e in els) >= 14
    assert all(len(e.nets) == 4 for e in els if e.kind == "mos")


def test_bandpass_of_the_model_uses_the_benches_extraction():
    f = ac_grid()
    h = HAND.h(2j * np.pi * f)
    got = channel_bandpass(HAND, Follower(1.0, 1e12, 0.5))
    want = bandpass(f, h)
    assert got.f0_hz == pytest.approx(want.f0_hz, rel=1e-9)
    assert got.q == pytest.approx(want.q, rel=1e-9)
    assert got.peak_gain_db == pytest.approx(want.peak_gain_db, abs=1e-9)
