"""The core's devices found by their nets (espira.probes.core_roles) and the common-mode loop's probe
(benches.cmloop.probed_netlist), on a hand-written flat core (tests/cases/c4_core_flat.spice) and
on small schematic-like texts written here."""

from pathlib import Path

import pytest

from benches.cmloop import probed_netlist
from espira.probes import core_roles
from espira.sim import SimulationError

FLAT = (Path(__file__).parent / "cases" / "c4_core_flat.spice").read_text()

SCHEMATIC = """.subckt c4_core vdd vss inp inn voutp voutn vxp vxn vs cmta cmtb vcm
Xp vdd vss inp vxp voutp vs ng c4_half
Xn vdd vss inn vxn voutn vs ng c4_half
Xcm vdd vss voutp voutn vcm cmta cmtb ng cmfb
.ends
"""


def test_flat_roles_collect_fingers_and_skip_dummies():
    roles = core_roles(FLAT)
    assert roles["M1 xp"][0] == ["xcore.x1", "xcore.x2"]
    assert roles["M4 xp"][0] == ["xcore.x3", "xcore.x4"]
    assert roles["M4 xn"][0] == ["xcore.x7"]          # a continuation line joined
    assert roles["CMFB Md1+Md2"] == (["xcore.x13", "xcore.x14"], "sg13_hv_nmos", 2)
    every = [p for paths, _, _ in roles.values() for p in paths]
    assert "xcore.x15" not in every                   # the dummy
    assert len(every) == 14


def test_schematic_roles_are_the_named_devices():
    roles = core_roles(SCHEMATIC)
    assert roles["M4 xn"] == (["xcore.xn.xm4"], "sg13_lv_pmos", 1)
    assert roles["CMFB Md2"] == (["xcore.xcm.xmd2"], "sg13_hv_nmos", 1)


def test_a_device_that_fits_no_role_is_an_error():
    bad = FLAT.replace("X5 voutp ng vss vss", "X5 voutp vcm vss vss")
    with pytest.raises(ValueError, match="x5"):
        core_roles(bad)


def test_a_missing_role_is_an_error():
    bad = FLAT.replace("X12 ng vcm cmtb cmtb sg13_lv_pmos w=0.5u l=8u\n", "")
    with pytest.raises(ValueError, match="CMFB Mb2"):
        core_roles(bad)


def test_flat_probe_moves_only_the_cmfb_output_onto_ng_drv():
    out = probed_netlist(FLAT)
    lines = out.splitlines()
    moved = [ln.split()[0] for ln in lines if "ng_drv" in ln and not ln.startswith("Vinj")]
    assert sorted(moved) == ["X10", "X12", "X13", "X14"]
    assert "Vinj ng ng_drv dc 0 ac 1" in lines
    assert lines.index("Vinj ng ng_drv dc 0 ac 1") < lines.index(".ends")
    assert "X5 voutp ng vss vss sg13_hv_nmos w=4u l=8u" in lines   # a load gate stays on ng
    assert "Cw0 ng vss 1.5e-15" in lines


def test_schematic_probe_renames_the_cmfb_pin():
    out = probed_netlist(SCHEMATIC)
    assert "Xcm vdd vss voutp voutn vcm cmta cmtb ng_drv cmfb" in out.splitlines()


def test_no_core_is_an_error():
    with pytest.raises(SimulationError):
        probed_netlist(".subckt other a b\n.ends\n")
