"""Layout report readers: Magic's DRC report, the LEF (size and pin access) and the GDS bounding
box.  A report that is missing, empty, truncated, garbled or from a crash never passes."""
import pytest

from conftest import CASES, REPO
from ufcimlatch import CheckError, reports

DRC = CASES / "drc"
LEF = CASES / "lef"


# ----------------------------------------------------------------- Magic DRC
def test_drc_clean_report_is_clean():
    r = reports.parse_drc(DRC / "clean.rpt", "comparator")
    assert r.clean and r.total == 0 and r.style == "drc(full)" and r.subcells == 0


def test_drc_just_past_limit_one_error_is_not_clean():
    r = reports.parse_drc(DRC / "just_past.rpt", "comparator")
    assert not r.clean and r.total == 1


def test_drc_one_error_is_not_clean():
    r = reports.parse_drc(DRC / "one_error.rpt", "comparator")
    assert not r.clean and r.total == 2


@pytest.mark.parametrize("case,why", [
    ("truncated", "no end line"), ("garbled", "unparsed line"), ("undecided", "unparsed line"),
    ("wrong_style", r"style 'drc\(fast\)'"), ("style_routing", r"style 'drc\(routing\)'"),
    ("two_styles", "two style lines"), ("wrong_cell", "cell 'other'"), ("not_flat", "13 subcells"),
    ("no_subcells", "no subcell count"), ("zero_with_rule", "undecided"), ("no_total", "no total line"),
    ("empty", "empty"), ("crash", "header"), ("missing", "missing")])
def test_drc_bad_report_raises(case, why):
    with pytest.raises(CheckError, match=why):
        reports.parse_drc(DRC / f"{case}.rpt", "comparator")


# ----------------------------------------------------------------- LEF size
def test_lef_size():
    assert reports.parse_lef_size(LEF / "good.lef", "comparator") == (20.5, 30.0)


@pytest.mark.parametrize("case", ["truncated", "garbled", "other_macro", "missing"])
def test_lef_bad_raises(case):
    with pytest.raises(CheckError):
        reports.parse_lef_size(LEF / f"{case}.lef", "comparator")


# ----------------------------------------------------------------- LEF pin access
def test_lef_pins_just_reachable():
    # a: met2 on the boundary over exactly the met2 minimum width 0.14 um; b: met1 open from met2
    # over exactly the 0.32 x 0.26 um via footprint
    assert reports.lef_pin_access(LEF / "access_ok.lef", "comparator") == {}


@pytest.mark.parametrize("case,pin,why", [
    ("access_boundary_short", "a", "nearest shape 0.005 µm from it"),   # stops 0.005 um short
    ("access_boundary_narrow", "a", "over 0.135 µm"),                   # 0.135 < 0.14 on the boundary
    ("access_open_small", "b", "no 0.32 x 0.26 µm via footprint"),      # 0.315 x 0.26 open
    ("access_other_pin_above", "b", "no 0.32 x 0.26 µm via footprint"),  # another pin's met2 over it
])
def test_lef_one_pin_just_unreachable(case, pin, why):
    bad = reports.lef_pin_access(LEF / f"{case}.lef", "comparator")
    assert list(bad) == [pin] and why in bad[pin], bad


@pytest.mark.parametrize("case", ["access_polygon", "good", "truncated", "garbled", "other_macro", "missing"])
def test_lef_pin_access_undecidable_raises(case):
    # geometry the check does not read, no pins, or a broken file: never a pass
    with pytest.raises(CheckError):
        reports.lef_pin_access(LEF / f"{case}.lef", "comparator")


def test_lef_of_39b468b_has_unreachable_pins():
    # the hand-over LEF before the pin change: vdd and vlat on met1 under the met2 obstruction,
    # rstn 0.53 um short of the left edge and too narrow for a via from met3
    bad = reports.lef_pin_access(LEF / "comparator_39b468b.lef", "comparator")
    assert sorted(bad) == ["rstn", "vdd", "vlat"], bad


@pytest.mark.proves('sky130A/comparator: Milestone 1: Hand-over: LEF, a Verilog-A model compiled by OpenVAF, and a datasheet.')
def test_committed_lef_every_pin_reachable():
    # sign-off level: the hand-over LEF in comparator/layout (the one the layout writes, see
    # tests/test_signoff.py::test_committed_lef_is_the_layouts)
    lef = REPO / "comparator" / "layout" / "comparator.lef"
    assert reports.lef_pin_access(lef, "comparator") == {}
    assert set(reports.parse_lef_macro(lef, "comparator").pins) == {
        "inp", "inn", "clk", "rstn", "outp", "outn", "vdd", "vlat", "vss"}


# ----------------------------------------------------------------- GDS bounding box
@pytest.fixture
def gds(tmp_path):
    """A small GDS holding cell `comparator`, a 3 x 5 um box on met1 (68/20)."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.dbu = 0.001
    c = ly.create_cell("comparator")
    c.shapes(ly.layer(68, 20)).insert(kdb.Box(0, 0, 3000, 5000))
    for i in range(40):  # enough records that a cut in half lands inside the cell
        c.shapes(ly.layer(68, 20)).insert(kdb.Box(i * 10, 0, i * 10 + 5, 5))
    path = tmp_path / "comparator.gds"
    ly.write(str(path))
    return path


def test_gds_bbox(gds):
    assert reports.gds_bbox_um(gds, "comparator") == pytest.approx((3.0, 5.0))


@pytest.mark.parametrize("damage,why", [("missing", "missing"), ("empty", "empty"),
                                        ("garbled", "could not be read"), ("truncated", "could not be read"),
                                        ("cell_absent", "has no cell")])
def test_gds_bbox_bad_raises(gds, damage, why):
    data = gds.read_bytes()
    cell = "comparator"
    if damage == "missing":
        gds.unlink()
    elif damage == "empty":
        gds.write_bytes(b"")
    elif damage == "garbled":
        gds.write_bytes(b"not a GDS stream\n" * 20)
    elif damage == "truncated":
        gds.write_bytes(data[: len(data) // 2])
    elif damage == "cell_absent":
        cell = "nocell"
    with pytest.raises(CheckError, match=why):
        reports.gds_bbox_um(gds, cell)
