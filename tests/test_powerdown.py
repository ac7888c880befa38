"""The power-down bench's figures (benches.powerdown.release_figures) on made-up waveforms."""

import numpy as np
import pytest

from benches.powerdown import VCM, release_figures
from espira.sim import SimulationError

VDD = 1.2
UP = 3.2e-3
SETTLED = {"v(outp)": 0.61, "v(outn)": 0.59, VCM: 0.25}


def waves(wake=0.5e-3, idd=4e-9, vout=2e-3):
    """pd high from 0.2 ms to UP; the supply at idd (A) in power-down and 1 uA running; both outputs
    at vout (V) in power-down, then back to their settled values with a 1 ms time constant until
    UP + wake, and exactly there after that."""
    t = np.linspace(0.0, UP + 5e-3, 16001)
    pd = np.where((t >= 0.2e-3) & (t <= UP), VDD, 0.0)
    current = np.where(pd > 0, idd, 1e-6)
    common = 0.6 - 0.5 * np.exp(-(t - UP) / 1e-3)
    common = np.where(t <= UP, vout, np.where(t < UP + wake, common - 0.02, 0.6))
    outp, outn = common + 0.01 * (t > UP), common - 0.01 * (t > UP)
    vcm = np.where(t <= UP, 0.0, 0.25 - 0.01 * np.exp(-(t - UP) / 0.1e-3))
    return t, pd, current, outp, outn, vcm


def test_known_figures():
    got = release_figures(*waves(), UP, VDD, SETTLED, "made-up")
    assert got["idd_pd_na"] == pytest.approx(4.0, rel=1e-9)
    assert got["vout_pd_mv"] == pytest.approx(2.0, rel=1e-9)
    assert got["t_wake_ms"] == pytest.approx(0.5, abs=0.001)
    assert got["vcm_err_mv"] == pytest.approx(10 * np.exp(-10.01), rel=1e-3)  # 1 ms after the 1 us edge


def test_wake_time_follows_the_release_not_the_start():
    early, late = (release_figures(*waves(wake=w), UP, VDD, SETTLED, "made-up")["t_wake_ms"]
                   for w in (0.3e-3, 2.0e-3))
    assert early == pytest.approx(0.3, abs=0.001) and late == pytest.approx(2.0, abs=0.001)


def test_never_settled_is_a_lower_bound():
    t, pd, current, outp, outn, vcm = waves()
    got = release_figures(t, pd, current, outp + 0.1, outn + 0.1, vcm, UP, VDD, SETTLED, "made-up")
    assert got["t_wake_ms"] == pytest.approx(5.0)


def test_pd_low_in_the_window_fails():
    t, pd, current, outp, outn, vcm = waves()
    pd[(t > UP - 0.5e-3) & (t < UP - 0.4e-3)] = 0.0
    with pytest.raises(SimulationError, match="held high"):
        release_figures(t, pd, current, outp, outn, vcm, UP, VDD, SETTLED, "made-up")


def test_pd_still_high_at_the_end_fails():
    t, pd, current, outp, outn, vcm = waves()
    with pytest.raises(SimulationError, match="fall back"):
        release_figures(t, np.full_like(pd, VDD), current, outp, outn, vcm, UP, VDD, SETTLED, "made-up")
