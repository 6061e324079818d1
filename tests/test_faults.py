"""Planted faults: each patch in tests/faults is applied to a copy of comparator/, never to the
product, and the named check must catch it for the reason the patch gives (the rule, the net,
the pin, the property).  Every test also runs an unpatched copy, made the same way, through the
same functions, and that copy must pass: a check that fails everything catches nothing."""
import json
import shutil
import subprocess
from pathlib import Path

import pytest

from conftest import REPO
from ufcimlatch import CheckError, layout_flow, reports

FAULTS = REPO / "tests" / "faults"
SCH = REPO / "comparator" / "netlist" / "comparator.spice"


def tree_copy(tmp_path: Path, patch: str | None) -> Path:
    """A copy of comparator/ under tmp_path, with one fault patch applied (None: unpatched);
    returns the copy's root."""
    root = tmp_path / ("tree-" + (patch or "unpatched").removesuffix(".patch"))
    shutil.copytree(REPO / "comparator", root / "comparator", ignore=shutil.ignore_patterns("runs"))
    if patch is not None:
        text = (FAULTS / patch).read_text()
        assert "deliberate test bug" in "\n".join(text.splitlines()[:5]).lower()
        p = subprocess.run(["patch", "-p1", "--no-backup-if-mismatch"], input=text, cwd=root,
                           capture_output=True, text=True, timeout=60)
        assert p.returncode == 0, f"patch {patch} does not apply: {p.stdout}{p.stderr}"
    return root


def _layout(root: Path) -> Path:
    return root / "comparator" / "layout"


def lvs_verdict(layout_spice, schematic_spice, out):
    rpt = layout_flow.lvs(layout_spice, schematic_spice, out)
    return reports.parse_netgen(rpt, rpt.with_suffix(".json"), layout_flow.WRAP_CELL, cell=layout_flow.CELL)


def _lvs_cell(out: Path, cell: str = "comparator") -> dict:
    """netgen's JSON entry of `cell` from the LVS run in `out`."""
    cells = json.loads((out / "comparator.lvs.json").read_text())
    return next(c for c in cells if c.get("name") == [cell, cell])


# ----------------------------------------------------------------- layout faults: DRC
def drc_path(tmp_path: Path, patch: str | None, step=layout_flow.drc) -> reports.DrcReport:
    root = tree_copy(tmp_path, patch)
    out = tmp_path / ("out-" + (patch or "unpatched"))
    layout_flow.draw(out, script_dir=_layout(root))
    return reports.parse_drc(step(out, script_dir=_layout(root)), "comparator")


@pytest.mark.proves('sky130A/comparator: CI planted fault: a spacing cut')
@pytest.mark.proves("sky130A/comparator: CI: zero errors on the kit's full DRC deck")
def test_drc_fails_spacing_cut(tmp_path):
    assert drc_path(tmp_path, None).clean
    rep = drc_path(tmp_path, "sky130_comparator_spacing_cut.patch")
    assert not rep.clean and rep.total > 0
    # the rule the 0.12 um gap breaks, and only that one
    assert [t for _, t in rep.rules] == ["Metal2 spacing < 0.14um (met2.2)"], rep.rules


@pytest.mark.proves("sky130A/comparator: CI: zero errors on the kit's full DRC deck")
@pytest.mark.parametrize("step", [layout_flow.drc, layout_flow.drc_gds], ids=["drc", "drc_gds"])
def test_drc_fails_mistyped_style(tmp_path, step):
    rep = drc_path(tmp_path, None, step)
    assert rep.clean and rep.style == "drc(full)" and rep.cell == "comparator" and rep.subcells == 0
    # Magic keeps drc(fast) when told an unknown style: the report states what it read
    with pytest.raises(CheckError, match=r"style 'drc\(fast\)'"):
        drc_path(tmp_path, "sky130_comparator_drc_style_mistyped.patch", step)


# ----------------------------------------------------------------- layout faults: LVS
def lvs_path(tmp_path: Path, patch: str | None):
    """draw -> extract -> lvs -> parse_netgen of a (patched) copy; returns (verdict, lvs folder)."""
    root = tree_copy(tmp_path, patch)
    out = tmp_path / ("out-" + (patch or "unpatched"))
    layout_flow.draw(out, script_dir=_layout(root))
    lvs_spice, _ = layout_flow.extract(out, script_dir=_layout(root))
    return lvs_verdict(lvs_spice, SCH, out / "lvs"), out / "lvs"


def _nfet_gates(fanout) -> int:
    """nfet gate terminals (netgen pin '2' of the kit fets) in a badnets fan-out list."""
    return sum(n for model, pin, n in fanout if model == "sky130_fd_pr__nfet_01v8_lvt" and pin == "2")


@pytest.mark.proves('sky130A/comparator: Faults: cross-coupled gate opened in layout: LVS')
@pytest.mark.proves('sky130A/comparator: CI planted fault: a net shorted or opened in the layout')
@pytest.mark.proves('sky130A/comparator: CI: matches its schematic in LVS with pins and device sizes (no property errors, no black box of own cells)')
def test_lvs_fails_crosscoupled_gate_open(tmp_path):
    v, _ = lvs_path(tmp_path, None)
    assert v.match, v.reasons
    v, out = lvs_path(tmp_path, "sky130_comparator_crosscoupled_gate_open.patch")
    assert not v.match
    assert "netlists do not match" in v.reasons
    assert any(r.startswith("comparator: badnets") and "'latp'" in r for r in v.reasons), v.reasons
    # the opened net: latp has one nfet gate in the layout (M4's) against two in the schematic
    # (M3, M4), and M3's gate is a layout net of its own that matches nothing
    frag_lay, frag_sch = _lvs_cell(out)["badnets"][0]
    lay, sch = dict(frag_lay), dict(frag_sch)
    assert _nfet_gates(lay["latp"]) == 1 and _nfet_gates(sch["latp"]) == 2, (lay, sch)
    assert "(no matching net)" in sch
    extra = [n for n in lay if n not in sch]
    assert len(extra) == 1 and _nfet_gates(lay[extra[0]]) == 1, lay


@pytest.mark.proves('sky130A/comparator: CI: matches its schematic in LVS with pins and device sizes (no property errors, no black box of own cells)')
def test_lvs_fails_black_box(tmp_path):
    v, _ = lvs_path(tmp_path, None)
    assert v.match, v.reasons
    v, out = lvs_path(tmp_path, "sky130_comparator_no_devices.patch")
    # netgen itself ends with a match under the wrapper: only the black-box check fails it
    assert v.final == "Circuits match uniquely."
    assert not v.match and any("no devices" in r for r in v.reasons), v.reasons
    assert "contains no devices" in (out / "lvs.log").read_text()


# ----------------------------------------------------------------- damaged schematic copies
@pytest.fixture(scope="module")
def layout_netlist(tmp_path_factory):
    """The extracted LVS netlist of an unpatched copy of the layout."""
    tmp = tmp_path_factory.mktemp("layout")
    root = tree_copy(tmp, None)
    layout_flow.draw(tmp / "out", script_dir=_layout(root))
    lvs_spice, _ = layout_flow.extract(tmp / "out", script_dir=_layout(root))
    return lvs_spice


def schematic_path(tmp_path: Path, layout_netlist: Path, patch: str | None):
    """lvs -> parse_netgen of the layout netlist against a (patched) copy of the schematic netlist."""
    root = tree_copy(tmp_path, patch)
    out = tmp_path / ("lvs-" + (patch or "unpatched"))
    return lvs_verdict(layout_netlist, root / "comparator" / "netlist" / "comparator.spice", out), out


@pytest.mark.proves("sky130A/comparator: CI damaged copy: one device's W or L just past the setup's tolerance")
@pytest.mark.proves('sky130A/comparator: CI: matches its schematic in LVS with pins and device sizes (no property errors, no black box of own cells)')
def test_lvs_fails_w_past_tolerance(tmp_path, layout_netlist):
    v, _ = schematic_path(tmp_path, layout_netlist, None)
    assert v.match, v.reasons
    v, out = schematic_path(tmp_path, layout_netlist, "sky130_comparator_netlist_w_past_tolerance.patch")
    assert not v.match and "a cell matched with property errors" in v.reasons, v.reasons
    # the property error is the W of the widened device M1: 6.0 in the layout, 6.065 in the copy
    (lay_dev, lay_props), (sch_dev, sch_props) = _lvs_cell(out)["properties"][0]
    assert sch_dev.endswith(":M1") and sch_props == [["W", "6.065"]], (sch_dev, sch_props)
    assert lay_props == [["w", "6.0"]], (lay_dev, lay_props)


@pytest.mark.proves("sky130A/comparator: CI damaged copy: one device's W or L just past the setup's tolerance")
def test_lvs_passes_w_inside_tolerance(tmp_path, layout_netlist):
    v, _ = schematic_path(tmp_path, layout_netlist, "sky130_comparator_netlist_w_inside_tolerance.patch")
    assert v.match, v.reasons


@pytest.mark.proves('sky130A/comparator: CI damaged copy: two ports swapped in the subcircuit line')
@pytest.mark.proves('sky130A/comparator: CI: matches its schematic in LVS with pins and device sizes (no property errors, no black box of own cells)')
def test_lvs_fails_ports_swapped(tmp_path, layout_netlist):
    v, _ = schematic_path(tmp_path, layout_netlist, None)
    assert v.match, v.reasons
    v, out = schematic_path(tmp_path, layout_netlist, "sky130_comparator_netlist_ports_swapped.patch")
    assert not v.match
    assert v.final == "Top level cell failed pin matching." and "pin matching failed" in v.reasons
    # the wrapper's pins P1, P2 (inp, inn) find no partner; P3..P9 match
    lay_pins, sch_pins = _lvs_cell(out, "comparator_wrap")["pins"]
    assert sch_pins[:2] == ["(no matching pin)"] * 2 and lay_pins[2:] == sch_pins[2:], (lay_pins, sch_pins)


# ----------------------------------------------------------------- tools that cannot run
@pytest.mark.parametrize("script", ["comparator.tcl", "drc.tcl", "drc_report.tcl", "extract.tcl", "lef.tcl"])
def test_garbled_flow_script_fails(tmp_path, script):
    sd = tmp_path / "layout"
    shutil.copytree(REPO / "comparator" / "layout", sd)
    out = tmp_path / "out"
    if script != "comparator.tcl":
        layout_flow.draw(out, script_dir=sd)
    (sd / script).write_text("this is not a Magic script {\n")
    step = {"comparator.tcl": layout_flow.draw, "drc.tcl": layout_flow.drc, "drc_report.tcl": layout_flow.drc,
            "extract.tcl": layout_flow.extract, "lef.tcl": layout_flow.lef}[script]
    with pytest.raises((CheckError, layout_flow.LayoutFlowError)):
        res = step(out, script_dir=sd)
        # a step that still returned: its report must not parse as a pass
        if script in ("drc.tcl", "drc_report.tcl"):
            reports.parse_drc(res, "comparator")
        elif script == "lef.tcl":
            reports.lef_pin_access(res, "comparator")
        else:
            raise CheckError(f"{script} garbled and the step returned {res}")


@pytest.mark.parametrize("tool", ["magic", "netgen"])
def test_missing_tool_fails(tmp_path, monkeypatch, layout_netlist, tool):
    monkeypatch.setenv("PATH", str(tmp_path / "empty-path"))
    with pytest.raises(layout_flow.LayoutFlowError, match=f"tool not found on PATH: {tool}"):
        if tool == "magic":
            layout_flow.draw(tmp_path / "out")
        else:
            layout_flow.lvs(layout_netlist, SCH, tmp_path / "lvs")
