"""Names of the channel's inner nets and devices, as the top level and the leaf schematics give them.

The fixture instantiates the channel as xdut; the top level names its blocks xbias, xdac1, xdac4,
xcore, xbufp, xbufn; c4_core names its halves xp and xn and the CMFB xcm. Device parameters are read
through the kit's OSDI instance inside each MOS subcircuit (n.<path>.n<model>)."""

HALVES = ("xp", "xn")


def net(name: str) -> str:
    """A net of the top level, e.g. net('vs') -> 'v(xdut.vs)'."""
    return f"v(xdut.{name})"


def dev(path: str, model: str, param: str) -> str:
    """A device parameter, e.g. dev('xcore.xp.xm4', 'sg13_lv_pmos', 'gm')."""
    return f"@n.xdut.{path}.n{model}[{param}]"


# Every branch of the core and its CMFB: (label, device path, model).
CORE_BRANCHES = [
    *[(f"M1 {h}", f"xcore.{h}.xm1", "sg13_lv_pmos") for h in HALVES],
    *[(f"M4 {h}", f"xcore.{h}.xm4", "sg13_lv_pmos") for h in HALVES],
    *[(f"M3 {h}", f"xcore.{h}.xm3", "sg13_hv_nmos") for h in HALVES],
    ("CMFB Ma1", "xcore.xcm.xma1", "sg13_lv_pmos"),
    ("CMFB Ma2", "xcore.xcm.xma2", "sg13_lv_pmos"),
    ("CMFB Mb1", "xcore.xcm.xmb1", "sg13_lv_pmos"),
    ("CMFB Mb2", "xcore.xcm.xmb2", "sg13_lv_pmos"),
    ("CMFB Md1", "xcore.xcm.xmd1", "sg13_hv_nmos"),
    ("CMFB Md2", "xcore.xcm.xmd2", "sg13_hv_nmos"),
]
