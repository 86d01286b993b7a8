"""ocova.area: a known small netlist, lines it cannot size, the calibration inputs."""

import hashlib
import json
from pathlib import Path

import pytest

from ocova import area

ROOT = Path(__file__).resolve().parent.parent

# KNOWN SMALL NETLIST
# Drawn cells: tiamirror two NMOS 8u/0.5u; inpair one PMOS 10u/1u ng=2 and one NMOS 4u/0.5u.
# Footprints (um2): NMOS 8 x (0.88 + 0.30) = 9.44 each, 18.88 for tiamirror;
# PMOS 5 x (2 x 1.38 + 0.30) = 15.3; NMOS 4 x 1.18 = 4.72.
# Drawn 37.76 and 47.69 give NMOS factor 2 and PMOS factor (47.69 - 2 x 4.72)/15.3 = 2.5.
KNOWN = """\
* known netlist
.subckt tiamirror a b vss
XM1  a a vss vss sg13_hv_nmos w=8u l=0.5u
XM2  b a vss vss sg13_hv_nmos w=8u l=0.5u   $ copy
.ends tiamirror
.subckt inpair a b s vss vdd
XP1  a b s vdd sg13_hv_pmos w=10u l=1u ng=2
XN1  s b vss vss sg13_hv_nmos w=4u l=0.5u
.ends inpair
.subckt blk a b vss vdd
* two NMOS through m, a folded rsil, a MIM cap, a probe
XN2  a b vss vss sg13_hv_nmos w=2u l=2u m=2
XR1  a b vss rsil w=0.5u
+ l=100u
XC1  a vss cap_cmim w=10u l=10u
V1   a b 0
.ends blk
.subckt top a b vss vdd
X1 a b vss tiamirror
X2 a b a vss vdd inpair
X3 a b vss vdd blk
X4 b a vss vdd blk
.ends top
"""
DRAWN = {"tiamirror": 37.76, "inpair": 47.69}


def known():
    return area.parse(KNOWN, "known")


def test_known_netlist_gives_known_area():
    res = area.estimate(known(), DRAWN)
    k = res["factors"]
    assert k["n"] == pytest.approx(2.0)
    assert k["p"] == pytest.approx(2.5)
    rows = {r["block"]: r for r in res["rows"]}
    # blk: NMOS 2 x 2 x (2.38 + 0.30) x 2 = 21.44; rsil 100 x 0.68 = 68; MIM 11.2^2 = 125.44
    assert rows["blk"]["mos"] == pytest.approx(21.44)
    assert rows["blk"]["rsil"] == pytest.approx(68.0)
    assert rows["blk"]["mim"] == pytest.approx(125.44)
    assert rows["blk"]["area"] == pytest.approx(214.88)
    assert rows["blk"]["count"] == 2
    assert rows["tiamirror"]["area"] == pytest.approx(37.76)
    assert rows["inpair"]["area"] == pytest.approx(47.69)
    assert res["top"] == "top"
    assert res["total"]["area"] == pytest.approx(37.76 + 47.69 + 2 * 214.88)
    assert res["total"]["rsil_mm"] == pytest.approx(0.2)
    # one factor on W x L: NMOS 37.76 / 8 = 4.72, PMOS (47.69 - 4.72 x 2) / 10 = 3.825
    assert k["gn"] == pytest.approx(4.72)
    assert k["gp"] == pytest.approx(3.825)


def test_ramp_resistors_count_as_poly_strips():
    # rppd and rhigh (the ramp DAC's strings) read as rsil does: L x (W + 0.18 um)
    text = (".subckt r a b vss\nXR1 a b vss rppd w=3u l=43u\n"
            "XR2 a b vss rhigh w=0.5u l=4.7u m=2\n.ends r\n")
    sc = area.parse(text, "r")["r"]
    assert area.sums(sc)["rsil"] == pytest.approx(43 * 3.18 + 2 * 4.7 * 0.68)


def test_suffixes_and_plain_numbers():
    assert area.number("2071u", "t") == pytest.approx(2071e-6)
    assert area.number("1meg", "t") == pytest.approx(1e6)
    assert area.number("0.5e-6", "t") == pytest.approx(0.5e-6)
    assert area.number("3", "t") == 3


# LINES IT CANNOT SIZE
BAD = {
    "unknown model": "XM1 a b c d sg13_hv_nmosx w=1u l=1u",
    "missing l": "XM1 a b c d sg13_hv_nmos w=1u",
    "missing w": "XR1 a b c rsil l=10u",
    "expression": "XM1 a b c d sg13_hv_nmos w={wn} l=1u",
    "unreadable number": "XM1 a b c d sg13_hv_nmos w=1x l=1u",
    "bare resistor": "R1 a b 1k",
    "bare capacitor": "C1 a b 1p",
    "bare mosfet": "M1 a b c d nmos w=1u l=1u",
    "spaced parameter": "XM1 a b c d sg13_hv_nmos w =1u l=1u",
    "unknown parameter": "XM1 a b c d sg13_hv_nmos w=1u l=1u nf=2",
    "zero width": "XM1 a b c d sg13_hv_nmos w=0 l=1u",
    "fractional fingers": "XM1 a b c d sg13_hv_nmos w=1u l=1u ng=1.5",
    "param line": ".param wn=1u",
}


@pytest.mark.parametrize("what", sorted(BAD))
def test_line_it_cannot_parse_fails(what):
    text = f".subckt c a b c d\n{BAD[what]}\n.ends c\n"
    with pytest.raises(area.AreaError):
        area.parse(text, what)


def test_unknown_subcircuit_fails():
    subckts = known()
    subckts["top"].instances.append(("X9", "nosuchcell"))
    with pytest.raises(area.AreaError, match="nosuchcell"):
        area.estimate(subckts, DRAWN)


def test_unclosed_subcircuit_fails():
    with pytest.raises(area.AreaError):
        area.parse(".subckt c a\nXM1 a a a a sg13_hv_nmos w=1u l=1u\n", "open")


# CALIBRATION INPUTS
def test_missing_drawn_area_fails():
    with pytest.raises(area.AreaError):
        area.estimate(known(), {"tiamirror": 37.76})


def test_drawn_area_below_devices_fails():
    with pytest.raises(area.AreaError):
        area.estimate(known(), {"tiamirror": 10.0, "inpair": 47.69})


def _write_report(folder, spice_dir, figures):
    inputs = {f"spice/{c}.spice": hashlib.sha256((spice_dir / f"{c}.spice").read_bytes())
              .hexdigest() for c in area.DRAWN}
    path = folder / "report.json"
    path.write_text(json.dumps({"verdict": "PASS", "figures": figures, "inputs": inputs}))
    return path


def test_report_read_and_checked_against_the_block_files(tmp_path):
    spice = tmp_path / "spice"
    spice.mkdir()
    (spice / "tiamirror.spice").write_text(KNOWN.split(".subckt inpair")[0])
    (spice / "inpair.spice").write_text(".subckt inpair" + KNOWN.split(".subckt inpair")[1]
                                        .split(".subckt blk")[0])
    figs = {"tiamirror.area_um2": 37.76, "inpair.area_um2": 47.69}
    rep = _write_report(tmp_path, spice, figs)
    drawn, source = area.drawn_from_report(str(rep), str(spice))
    assert drawn == DRAWN and "signoff run signoff/core.toml" in source
    # a block file changed since the report: stale, fails
    with open(spice / "inpair.spice", "a") as fh:
        fh.write("* changed\n")
    with pytest.raises(area.AreaError, match="again"):
        area.drawn_from_report(str(rep), str(spice))
    # a report without the figure, and no report at all
    rep = _write_report(tmp_path, spice, {"tiamirror.area_um2": 37.76})
    with pytest.raises(area.AreaError, match="inpair.area_um2"):
        area.drawn_from_report(str(rep), str(spice))
    with pytest.raises(area.AreaError):
        area.drawn_from_report(str(tmp_path / "none.json"), str(spice))


# THE PROJECT'S OWN BLOCK FILES
def test_project_netlists_are_all_read():
    subckts = area.read_dir(str(ROOT / "spice"))
    assert area.top_of(subckts) == "vga"
    res = area.estimate(subckts, {"inpair": 2051.1, "tiamirror": 331.5})
    rows = {r["block"]: r for r in res["rows"]}
    assert set(rows) == {"vga", "tia", "bias", "inpair", "tailmirror", "tiamirror", "cmfb", "ctrl"}
    assert all(rows[b]["area"] > 0 for b in rows if b != "vga")
    assert res["total"]["area"] == pytest.approx(sum(r["area"] * r["count"]
                                                     for r in res["rows"]))
