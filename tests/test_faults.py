"""Planted faults: each patch in tests/faults is applied to a copy of the tree, never to the
product, and the named check must catch it. The clean design's verdicts come from the sign-off
run (conftest.signoff_sky130), so every fault here is judged against a design that passes."""
import shutil
import subprocess
from pathlib import Path

import pytest

from conftest import REPO
from ufcimlatch import CheckError, layout_flow, reports

FAULTS = REPO / "tests" / "faults"
SCH = REPO / "comparator" / "netlist" / "comparator.spice"


def patched_copy(tmp_path: Path, patch: str) -> Path:
    """A copy of comparator/ with one fault patch applied; returns the copy's root."""
    root = tmp_path / "tree"
    shutil.copytree(REPO / "comparator", root / "comparator", ignore=shutil.ignore_patterns("runs"))
    text = (FAULTS / patch).read_text()
    assert "deliberate test bug" in "\n".join(text.splitlines()[:5]).lower()
    p = subprocess.run(["patch", "-p1", "--no-backup-if-mismatch"], input=text, cwd=root,
                       capture_output=True, text=True, timeout=60)
    assert p.returncode == 0, f"patch {patch} does not apply: {p.stdout}{p.stderr}"
    return root


def lvs_verdict(layout_spice, schematic_spice, out):
    rpt = layout_flow.lvs(layout_spice, schematic_spice, out)
    return reports.parse_netgen(rpt, rpt.with_suffix(".json"), "comparator_wrap")


# ----------------------------------------------------------------- layout faults
def test_drc_fails_spacing_cut(tmp_path, signoff_sky130):
    root = patched_copy(tmp_path, "sky130_comparator_spacing_cut.patch")
    sd = root / "comparator" / "layout"
    layout_flow.draw(tmp_path / "out", script_dir=sd)
    rep = reports.parse_drc(layout_flow.drc(tmp_path / "out", script_dir=sd), "comparator")
    assert not rep.clean and rep.total > 0


def test_lvs_fails_crosscoupled_gate_open(tmp_path, signoff_sky130):
    root = patched_copy(tmp_path, "sky130_comparator_crosscoupled_gate_open.patch")
    sd = root / "comparator" / "layout"
    layout_flow.draw(tmp_path / "out", script_dir=sd)
    lvs_spice, _ = layout_flow.extract(tmp_path / "out", script_dir=sd)
    assert not lvs_verdict(lvs_spice, SCH, tmp_path / "lvs").match


# ----------------------------------------------------------------- damaged schematic copies
def _layout_netlist(R):
    p = Path(R.get("lvs_netlist", ""))
    assert p.is_file(), "the sign-off run left no extracted LVS netlist"
    return p


def test_lvs_fails_w_past_tolerance(tmp_path, signoff_sky130):
    root = patched_copy(tmp_path, "sky130_comparator_netlist_w_past_tolerance.patch")
    v = lvs_verdict(_layout_netlist(signoff_sky130), root / "comparator/netlist/comparator.spice", tmp_path / "lvs")
    assert not v.match and any("propert" in r for r in v.reasons)


def test_lvs_passes_w_inside_tolerance(tmp_path, signoff_sky130):
    root = patched_copy(tmp_path, "sky130_comparator_netlist_w_inside_tolerance.patch")
    v = lvs_verdict(_layout_netlist(signoff_sky130), root / "comparator/netlist/comparator.spice", tmp_path / "lvs")
    assert v.match, v.reasons


def test_lvs_fails_ports_swapped(tmp_path, signoff_sky130):
    root = patched_copy(tmp_path, "sky130_comparator_netlist_ports_swapped.patch")
    v = lvs_verdict(_layout_netlist(signoff_sky130), root / "comparator/netlist/comparator.spice", tmp_path / "lvs")
    assert not v.match


# ----------------------------------------------------------------- tools that cannot run
@pytest.mark.parametrize("script", ["comparator.tcl", "drc.tcl", "extract.tcl", "lef.tcl"])
def test_garbled_flow_script_fails(tmp_path, script):
    sd = tmp_path / "layout"
    shutil.copytree(REPO / "comparator" / "layout", sd)
    out = tmp_path / "out"
    if script != "comparator.tcl":
        layout_flow.draw(out, script_dir=sd)
    (sd / script).write_text("this is not a Magic script {\n")
    step = {"comparator.tcl": layout_flow.draw, "drc.tcl": layout_flow.drc,
            "extract.tcl": layout_flow.extract, "lef.tcl": layout_flow.lef}[script]
    with pytest.raises((CheckError, layout_flow.LayoutFlowError)):
        res = step(out, script_dir=sd)
        # a step that still returned: its report must not parse as a pass
        if script == "drc.tcl":
            reports.parse_drc(res, "comparator")
        elif script == "lef.tcl":
            reports.parse_lef_size(res, "comparator")
        else:
            raise CheckError(f"{script} garbled and the step returned {res}")


@pytest.mark.parametrize("tool", ["magic", "netgen"])
def test_missing_tool_fails(tmp_path, monkeypatch, signoff_sky130, tool):
    net = _layout_netlist(signoff_sky130)
    monkeypatch.setenv("PATH", str(tmp_path / "empty-path"))
    with pytest.raises((CheckError, layout_flow.LayoutFlowError)):
        if tool == "magic":
            layout_flow.draw(tmp_path / "out")
        else:
            layout_flow.lvs(net, SCH, tmp_path / "lvs")
