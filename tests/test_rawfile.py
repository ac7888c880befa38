"""Tests of the ngspice raw-file reader.

The good inputs are rc_lowpass_binary.raw and rc_lowpass_ascii.raw, written by
ngspice from the deck tests/cases/rc_lowpass.sp into a temporary folder once per
test session (the project commits no raw files). Truncated and garbled files are
made here from the good ones in a temporary folder.
"""

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from espira.rawfile import Plot, RawFileError, read_raw

CASES = Path(__file__).parent / "cases"
DECK = CASES / "rc_lowpass.sp"
GOOD: dict[str, Path] = {}


@pytest.fixture(scope="session", autouse=True)
def _good_files(tmp_path_factory):
    """Run ngspice on the deck once; a run that fails fails every test that reads its files."""
    folder = tmp_path_factory.mktemp("rc_lowpass")
    shutil.copy(DECK, folder / DECK.name)
    run = subprocess.run(
        ["ngspice", "-b", DECK.name], cwd=folder, capture_output=True, text=True, timeout=60
    )
    assert run.returncode == 0, run.stdout + run.stderr
    GOOD["binary"] = folder / "rc_lowpass_binary.raw"
    GOOD["ascii"] = folder / "rc_lowpass_ascii.raw"

# Deck values: R1 = 1 kOhm, C1 = 159.155 nF, V1 = AC 1, SIN(0 1 1k).
TAU = 1e3 * 159.155e-9
W = 2 * np.pi * 1e3


def rc_ac(f):
    return 1.0 / (1.0 + 2j * np.pi * f * TAU)


def rc_tran(t):
    """Response of the RC low-pass to sin(W t) switched on at t = 0."""
    wt = W * TAU
    return (np.sin(W * t) - wt * np.cos(W * t) + wt * np.exp(-t / TAU)) / (1 + wt * wt)


@pytest.mark.parametrize("fmt", ["binary", "ascii"])
def test_good_file_has_both_plots(fmt):
    """Both formats give the AC (complex) and transient (real) plots with their headers."""
    plots = read_raw(GOOD[fmt])
    assert [p.plotname for p in plots] == ["AC Analysis", "Transient Analysis"]
    ac, tran = plots
    assert isinstance(ac, Plot)
    assert ac.flags == "complex" and ac.is_complex
    assert tran.flags == "real" and not tran.is_complex
    assert ac.names == ["frequency", "v(in)", "v(out)"]
    assert tran.names == ["time", "v(in)", "v(out)"]
    assert ac.types == ["frequency", "voltage", "voltage"]
    assert ac.title.startswith("* espira reader test input")
    assert ac.npoints == 21 and tran.npoints == 63
    assert ac["v(out)"].dtype == np.complex128
    assert tran["v(out)"].dtype == np.float64


@pytest.mark.parametrize("fmt", ["binary", "ascii"])
def test_complex_plot_values(fmt):
    """The AC plot reads back the closed-form RC response at 10 points a decade from 100 Hz."""
    ac = read_raw(GOOD[fmt])[0]
    f = ac.scale
    assert f.dtype == np.float64
    np.testing.assert_allclose(f, 100.0 * 10 ** (np.arange(21) / 10), rtol=1e-12)
    np.testing.assert_allclose(ac["v(in)"], 1.0, atol=1e-15)
    np.testing.assert_allclose(ac["v(out)"], rc_ac(f), rtol=1e-9, atol=1e-12)
    assert abs(ac["v(out)"][10] - (0.5 - 0.5j)) < 1e-6  # the pole, 1 kHz


@pytest.mark.parametrize("fmt", ["binary", "ascii"])
def test_real_plot_values(fmt):
    """The transient plot reads back the sine input exactly and the RC response within 2 mV."""
    tran = read_raw(GOOD[fmt])[1]
    t = tran.scale
    assert t[0] == 0.0 and abs(t[-1] - 1e-3) < 1e-15
    assert np.all(np.diff(t) > 0)
    np.testing.assert_allclose(tran["v(in)"], np.sin(W * t), atol=1e-12)
    assert np.max(np.abs(tran["v(out)"] - rc_tran(t))) < 2e-3


def test_binary_and_ascii_agree():
    """The binary and ASCII files hold the same values to the 16 digits ASCII keeps."""
    for pb, pa in zip(read_raw(GOOD["binary"]), read_raw(GOOD["ascii"]), strict=True):
        assert pb.names == pa.names
        for name in pb.names:
            np.testing.assert_allclose(pa[name], pb[name], rtol=1e-14, atol=1e-300)


def test_plot_lookup():
    """plot[name] ignores case and a missing name raises KeyError listing the variables."""
    ac = read_raw(GOOD["binary"])[0]
    assert ac["V(OUT)"] is ac.data["v(out)"]
    with pytest.raises(KeyError, match="v\\(in\\), v\\(out\\)"):
        ac["v(nope)"]


# Corrupted copies. Each function returns the damaged bytes of a good file.


def _replace_once(data: bytes, old: bytes, new: bytes) -> bytes:
    assert data.count(old) >= 1, old
    return data.replace(old, new, 1)


def _data_start(data: bytes, plot: int) -> int:
    """Byte offset just after the 'Binary:' / 'Values:' line of plot number `plot` (0-based)."""
    pos = -1
    for _ in range(plot + 1):
        pos = max(data.find(b"Binary:\n", pos + 1), data.find(b"Values:\n", pos + 1))
        assert pos > 0
    return pos + len(b"Binary:\n")


TRUNCATIONS = {
    # file ends in the middle of the data of the last plot
    "data cut in last plot": (lambda d: d[: len(d) - 77], "cut short|values end after"),
    # file ends in the middle of the data of the first plot
    "data cut in first plot": (lambda d: d[: _data_start(d, 0) + 101], "cut short|values end after"),
    # file ends inside the last number (the ASCII text still parses as a number)
    "last value cut": (lambda d: d[:-3], "cut short|file ends inside a line of values"),
    # file ends in the first header
    "header cut short": (lambda d: d[: d.find(b"No. Points")], "file ends inside the header"),
    # file ends inside the variable list
    "variables cut short": (
        lambda d: d[: d.find(b"\t1\tv(in)")],
        "file ends inside the variable list",
    ),
    # header declares more points than the data holds
    "fewer points than header": (
        lambda d: _replace_once(d, b"No. Points: 63", b"No. Points: 64"),
        "cut short|values end after",
    ),
    # first plot declares more points: its data runs into the second header
    "fewer points in first plot": (
        lambda d: _replace_once(d, b"No. Points: 21", b"No. Points: 22"),
        "values stop after 21 of 22|unexpected data after plot 1",
    ),
}

GARBLES = {
    "unknown header line": (
        lambda d: _replace_once(d, b"Plotname:", b"Plotnme:"),
        "unknown header line",
    ),
    "unknown flag": (lambda d: _replace_once(d, b"Flags: complex", b"Flags: cmplx"), "Flags"),
    "variable count too high": (
        lambda d: _replace_once(d, b"No. Variables: 3", b"No. Variables: 4"),
        "variable list has 3 entries, 'No. Variables' says 4",
    ),
    "variable count too low": (
        lambda d: _replace_once(d, b"No. Variables: 3", b"No. Variables: 2"),
        "more entries than 'No. Variables: 2'",
    ),
    "variable index wrong": (
        lambda d: _replace_once(d, b"\t1\tv(in)", b"\t7\tv(in)"),
        "should start with index 1",
    ),
    "no data line": (
        lambda d: d.replace(b"Binary:\n", b"", 1).replace(b"Values:\n", b"", 1),
        "Binary:' or 'Values:'",
    ),
    "data line renamed": (
        lambda d: d.replace(b"Binary:\n", b"Data:\n", 1).replace(b"Values:\n", b"Data:\n", 1),
        "Binary:' or 'Values:'",
    ),
    "not a raw file": (lambda d: b"hello\n" + d, "unknown header line"),
    "junk after last plot": (lambda d: d + b"\x01\x02garbage\n", "unexpected data after plot 2"),
    "empty file": (lambda d: b"", "empty file"),
}

# Garbling that only the text format can show.
ASCII_GARBLES = {
    "non-numeric value": (
        lambda d: _replace_once(d, b"9.900990028906141e-01", b"9.9009900289O6141e-01"),
        "non-numeric complex value",
    ),
    "non-numeric real value": (
        lambda d: _replace_once(d, b"3.945361146439719e-07", b"3.945361146439719e-07x"),
        "non-numeric real value",
    ),
    "real value in complex plot": (
        lambda d: _replace_once(
            d, b"9.900990028906141e-01,-9.900993569145393e-02", b"9.900990028906141e-01"
        ),
        "non-numeric complex value",
    ),
    "point index wrong": (
        lambda d: d[: _data_start(d, 0)] + d[_data_start(d, 0) :].replace(b"\n 3\t", b"\n 4\t", 1),
        "expected point index 3",
    ),
    "extra variable in data": (
        lambda d: _replace_once(
            d,
            b"9.900990028906141e-01,-9.900993569145393e-02\n",
            b"9.900990028906141e-01,-9.900993569145393e-02\n\t1.0,0.0\n",
        ),
        "expected point index 1",
    ),
}


def _damage(tmp_path: Path, fmt: str, damage) -> Path:
    data = GOOD[fmt].read_bytes()
    bad = damage(data)
    assert bad != data
    path = tmp_path / f"damaged_{fmt}.raw"
    path.write_bytes(bad)
    return path


@pytest.mark.parametrize("fmt", ["binary", "ascii"])
@pytest.mark.parametrize("case", sorted(TRUNCATIONS))
def test_truncated_file_raises(tmp_path, fmt, case):
    """A truncated copy of a good file raises RawFileError naming the file and the fault."""
    damage, message = TRUNCATIONS[case]
    path = _damage(tmp_path, fmt, damage)
    with pytest.raises(RawFileError, match=message) as info:
        read_raw(path)
    assert str(path) in str(info.value)


@pytest.mark.parametrize("fmt", ["binary", "ascii"])
@pytest.mark.parametrize("case", sorted(GARBLES))
def test_garbled_file_raises(tmp_path, fmt, case):
    """A garbled copy of a good file raises RawFileError naming the file and the fault."""
    damage, message = GARBLES[case]
    path = _damage(tmp_path, fmt, damage)
    with pytest.raises(RawFileError, match=message) as info:
        read_raw(path)
    assert str(path) in str(info.value)


@pytest.mark.parametrize("case", sorted(ASCII_GARBLES))
def test_garbled_ascii_values_raise(tmp_path, case):
    """Bad text in the ASCII values (non-numeric, wrong count, wrong index) raises RawFileError."""
    damage, message = ASCII_GARBLES[case]
    path = _damage(tmp_path, "ascii", damage)
    with pytest.raises(RawFileError, match=message) as info:
        read_raw(path)
    assert str(path) in str(info.value)


def test_raw_file_error_is_value_error():
    """RawFileError is a ValueError, so callers catching ValueError see it."""
    assert issubclass(RawFileError, ValueError)


def test_batch_output_layout(tmp_path):
    """The layout of 'ngspice -b -r' output (padded point count, index then two tabs) reads back."""
    text = (
        "Title: * batch layout\n"
        "Date: Wed Dec 23 03:59:36  2026\n"
        "Command: ngspice-45\n"
        "Plotname: AC Analysis\n"
        "Flags: complex\n"
        "No. Variables: 2\n"
        "No. Points: 2      \n"
        "Variables:\n"
        "\t0\tfrequency\tfrequency\tgrid=3\n"
        "\t1\tV(Out)\tvoltage\n"
        "Values:\n"
        "0\t\t1.000000000000000e+02,4.687961195431949e-310\n"
        "\t9.900990028906141e-01,-9.900993569145393e-02\n"
        "1\t\t1.584893192461114e+02,4.687961195431949e-310\n"
        "\t9.754966153559825e-01,-1.546058497761476e-01\n"
    )
    path = tmp_path / "batch.raw"
    path.write_text(text)
    (plot,) = read_raw(path)
    assert plot.names == ["frequency", "v(out)"]
    np.testing.assert_array_equal(plot.scale, [1.0e2, 1.584893192461114e2])
    np.testing.assert_array_equal(
        plot["v(out)"],
        [0.9900990028906141 - 0.09900993569145393j, 0.9754966153559825 - 0.1546058497761476j],
    )
