"""The output follower's devices found by their nets (espira.probes.buffer_roles), the loop's probe
(benches.follower) on a hand-written flat out_buffer (tests/cases/out_buffer_flat.spice) and on the
schematic's netlist as xschem writes it, the hand estimate of the loop's DC gain, and the bench's copy
of the fixture with a 1 pF load."""

from pathlib import Path

import pytest

from benches.follower import LIGHT, dc_loop_gain, light_fixture, probed_cells, probed_top
from espira.probes import buffer_block, buffer_roles
from espira.sim import FIXTURE, TOP, SimulationError

FLAT = (Path(__file__).parent / "cases" / "out_buffer_flat.spice").read_text()

SCHEMATIC = """.subckt out_buffer vdd vss in out vbpb vbnb pd
*.PININFO vdd:B vss:B in:B out:B vbpb:B vbnb:B pd:B
XMB out vbpb vdd vdd sg13_lv_pmos w=0.4u l=2u ng=1 m=9
XMF y in out out sg13_lv_pmos w=1u l=4u ng=1 m=1
XMSH out x vss vss sg13_lv_nmos w=0.15u l=2u ng=1 m=8
XMD x x vss vss sg13_lv_nmos w=0.15u l=2u ng=1 m=1
XMS y vbnb vss vss sg13_lv_nmos w=0.5u l=8u ng=1 m=4
XMPD out pd vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XMC x vss y vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 m=1
Cwx x vss 3f m=1
Cwy y vss 2f m=1
Cwo out vss 5f m=1
.ends
"""


def test_flat_roles_collect_fingers_and_skip_the_dummy():
    roles = buffer_roles(buffer_block(FLAT))
    assert roles["MSH"] == (["x2", "x3", "x4"], "sg13_lv_nmos")
    assert roles["MF"] == (["x1"], "sg13_lv_pmos")
    assert roles["MC"] == (["x10"], "sg13_lv_pmos")
    assert roles["MD"] == (["x5"], "sg13_lv_nmos")
    assert roles["MS"] == (["x6", "x7"], "sg13_lv_nmos")
    assert roles["MB"] == (["x0"], "sg13_lv_pmos")
    assert roles["MPD"] == (["x9"], "sg13_hv_nmos")


def test_schematic_roles_are_the_named_devices():
    roles = buffer_roles(buffer_block(SCHEMATIC))
    assert {label: names for label, (names, _) in roles.items()} == {
        "MF": ["xmf"], "MB": ["xmb"], "MC": ["xmc"], "MSH": ["xmsh"], "MD": ["xmd"], "MS": ["xms"],
        "MPD": ["xmpd"]}


def test_a_device_that_fits_no_role_is_an_error():
    with pytest.raises(ValueError, match="x6"):
        buffer_roles(buffer_block(FLAT.replace("X6 y vbnb vss", "X6 y vbpb vss")))


def test_a_missing_role_is_an_error():
    with pytest.raises(ValueError, match="MD"):
        buffer_roles(buffer_block(FLAT.replace("X5 x x vss vss sg13_lv_nmos w=0.15u l=2u\n", "")))


def probed_block(text):
    out = probed_cells(text)
    assert out.startswith(text)  # the original cell stays for Xbufn
    start = out.index(".subckt out_buffer_probed ")
    return out[start:].splitlines()


def test_flat_probe_moves_only_the_shunt_gates_onto_xg():
    lines = probed_block(FLAT)
    assert [ln.split()[0] for ln in lines if " xg " in f" {ln} " and ln[0] == "X"] == ["X2", "X3", "X4"]
    assert "X3 vss xg out vss sg13_lv_nmos w=0.15u l=2u" in lines
    assert "X5 x x vss vss sg13_lv_nmos w=0.15u l=2u" in lines
    assert "X10 y vss x vdd sg13_lv_pmos w=0.5u l=0.5u" in lines
    assert "Cw0 x vss 2.1e-15" in lines
    assert lines[-3:] == ["Vinj xg x dc 0 ac 0", "Iinj 0 x dc 0 ac 0", ".ends"]


def test_schematic_probe():
    lines = probed_block(SCHEMATIC)
    assert "XMSH out xg vss vss sg13_lv_nmos w=0.15u l=2u ng=1 m=8" in lines
    assert "XMD x x vss vss sg13_lv_nmos w=0.15u l=2u ng=1 m=1" in lines
    assert "XMC x vss y vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 m=1" in lines
    assert "Cwx x vss 3f m=1" in lines


def test_no_follower_is_an_error():
    with pytest.raises(SimulationError):
        probed_cells(".subckt other a b\n.ends\n")


def test_top_level_probes_xbufp_only():
    lines = probed_top(TOP.read_text()).splitlines()
    assert "Xbufp vdd vss voutp outp vbpb vbnb pd out_buffer_probed" in lines
    assert "Xbufn vdd vss voutn outn vbpb vbnb pd out_buffer" in lines
    with pytest.raises(SimulationError, match="xbufp"):
        probed_top("Xbufn vdd vss voutn outn vbpb vbnb pd out_buffer\n")


def test_dc_loop_gain_from_conductances():
    """tt, code 0 of range 0 (uS): c = (0.2777 + 0.0376 + 0.0010) / (0.2539 + 0.0034 + 0.0010) = 1.2245;
    b = (0.9074 + 0.0037) / (0.0037 + 0.0146 + 0.3153 + 0.0010 (1 - 1.2245)) = 2.7330; T = 1.2245 x 2.7330 x
    2.3061 / (0.0179 + 0.0031 + 0.9074 + 0.0037 (1 - 2.7330)) = 8.371 (18.46 dB), against 18.45 dB from the
    injections at the same operating point."""
    g = {("MF", "gm"): 0.9074, ("MF", "gds"): 0.0037, ("MC", "gm"): 0.2777, ("MC", "gmb"): 0.0376,
         ("MC", "gds"): 0.0010, ("MD", "gm"): 0.2539, ("MD", "gds"): 0.0034, ("MS", "gds"): 0.0146,
         ("MSH", "gm"): 2.3061, ("MSH", "gds"): 0.0179, ("MB", "gds"): 0.0031}
    assert dc_loop_gain(g) == pytest.approx(8.371, rel=1e-3)


def test_light_fixture_has_one_cap_a_side_and_keeps_the_rest():
    text = FIXTURE.read_text()
    lines = light_fixture(text).splitlines()
    loads = [ln for ln in lines if ln.lower().startswith("xcl")]
    assert loads == [f"XCLp outp 0 {LIGHT}", f"XCLn outn 0 {LIGHT}"]
    rest = [ln for ln in text.splitlines() if not ln.lower().startswith("xcl")]
    assert [ln for ln in lines if not ln.lower().startswith("xcl")] == rest


def test_light_load_is_one_picofarad():
    """The kit's cap_cmim at the typical corner: 1.5 fF/um2 of area and 40 aF/um of perimeter."""
    side = float(LIGHT.split("w=")[1].split("u")[0])
    assert side == float(LIGHT.split("l=")[1].split("u")[0])
    assert 1.5e-15 * side**2 + 40e-18 * 4 * side == pytest.approx(1.000e-12, rel=2e-3)


def test_light_fixture_refuses_a_fixture_it_does_not_understand():
    with pytest.raises(SimulationError, match="one set a side"):
        light_fixture("Vdd vdd 0 1.2\n")
    with pytest.raises(SimulationError, match="one set a side"):
        light_fixture("XCLp1 outp 0 cap_cmim w=28.5u l=28.5u\n")
    with pytest.raises(SimulationError, match="expected outn"):
        light_fixture("XCLp1 outp 0 cap_cmim w=28.5u l=28.5u\nXCLn1 outp 0 cap_cmim w=28.5u l=28.5u\n")
