"""Tests of joining an extraction's parallel fingers into the schematic's devices."""

from pathlib import Path

import pytest

from espira.reduce import ReduceError, mos, number, reduce

CASES = Path(__file__).parent / "cases"
SCHEMATIC = (CASES / "reduce_schematic.spice").read_text()
EXTRACTED = (CASES / "reduce_extracted.spice").read_text()


def devices(text):
    return [d for d in (mos(line) for line in text.splitlines()) if d]


def test_fingers_become_the_schematic_devices():
    out = devices(reduce(EXTRACTED, SCHEMATIC, "mirror"))
    by_drain = sorted((d[1][0], d[3]["m"]) for d in out)
    assert by_drain == [("outa", "1"), ("outa", "1"), ("outb", "1"), ("ref", "3")]


def test_junction_areas_keep_their_sum():
    out = devices(reduce(EXTRACTED, SCHEMATIC, "mirror"))
    diode = next(d for d in out if d[1][0] == "ref")
    assert number(diode[3]["m"]) * number(diode[3]["ad"]) == pytest.approx(0.68e-12 + 0.4e-12 + 0.4e-12)
    assert number(diode[3]["m"]) * number(diode[3]["as"]) == pytest.approx(0.4e-12 + 0.4e-12 + 0.68e-12)


def test_dummies_dropped_and_capacitors_kept():
    out = reduce(EXTRACTED, SCHEMATIC, "mirror")
    assert "vdd vdd vdd vdd" not in out
    assert "C0 ref vss 2.5f" in out and "C1 outa outb 0.3f" in out


def test_a_missing_finger_fails():
    short = EXTRACTED.replace("X4 outa ref vdd vdd", "X4 outa ref vdd vss")
    with pytest.raises(ReduceError):
        reduce(short, SCHEMATIC, "mirror")


def test_a_finger_of_another_size_fails():
    with pytest.raises(ReduceError):
        reduce(EXTRACTED.replace("X5 outb ref vdd vdd sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u",
                                 "X5 outb ref vdd vdd sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=1u"),
               SCHEMATIC, "mirror")


def test_a_missing_cell_fails():
    with pytest.raises(ReduceError):
        reduce(EXTRACTED, SCHEMATIC, "other")
