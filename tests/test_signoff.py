"""The comparator's sign-off on SKY130: schematic and extracted delay, area, DRC, LVS, and the
independent checks of each reported figure. The flow runs once (conftest.signoff_sky130)."""
import json

from conftest import SIGNOFF_OUT
from ufcimlatch.signoff import table


def _row(R, key, view, corner="tt", temp=27.0):
    hits = [r for r in R["rows"] if r["row"] == key and r["view"] == view
            and r["corner"] == corner and (r["temp"] is None or float(r["temp"]) == temp)]
    assert len(hits) == 1, f"{key} {view} {corner} {temp}: {len(hits)} results"
    return hits[0]


def _check(R, name):
    hits = [c for c in R["checks"] if c["check"] == name]
    assert len(hits) == 1, f"check {name}: {len(hits)} results"
    return hits[0]


def test_no_step_failed_to_run(signoff_sky130):
    assert signoff_sky130["errors"] == []


def test_results_file_written(signoff_sky130):
    assert json.loads((SIGNOFF_OUT / "results.json").read_text())["rows"] == json.loads(
        json.dumps(signoff_sky130["rows"], default=str))


def test_delay_schematic_tt_27_met(signoff_sky130):
    r = _row(signoff_sky130, "delay", "schematic")
    assert r["passed"] and r["n"] == 2  # both signs of input


def test_delay_extracted_tt_27_met(signoff_sky130):
    r = _row(signoff_sky130, "delay", "extracted")
    assert r["passed"] and r["n"] == 2


def test_extracted_delay_is_not_faster_than_schematic(signoff_sky130):
    # parasitic capacitance only adds load: an extracted figure below the schematic one means the
    # extracted netlist did not reach the bench
    s = _row(signoff_sky130, "delay", "schematic")["value"]
    e = _row(signoff_sky130, "delay", "extracted")["value"]
    assert e >= s * 0.999


def test_decision_signs_right(signoff_sky130):
    assert _check(signoff_sky130, "sign schematic")["passed"]
    assert _check(signoff_sky130, "sign extracted")["passed"]


def test_area_met(signoff_sky130):
    r = _row(signoff_sky130, "area", "layout", corner=None)
    assert r["passed"]


def test_area_agrees_with_gds(signoff_sky130):
    assert _check(signoff_sky130, "area independent")["passed"]


def test_drc_clean(signoff_sky130):
    c = _check(signoff_sky130, "drc")
    assert c["passed"], c["detail"]


def test_lvs_match(signoff_sky130):
    c = _check(signoff_sky130, "lvs")
    assert c["passed"], c["detail"]


def test_delay_agrees_with_independent_bench(signoff_sky130):
    for view in ("schematic", "extracted"):
        c = _check(signoff_sky130, f"delay independent {view}")
        assert c["passed"], c["detail"]


def test_cace_path_ran_and_is_reported(signoff_sky130):
    bp = signoff_sky130["bench_path"]
    assert bp["schematic"] == "cace", f"CACE did not run the datasheet: {bp.get('fallback_reason')}"
    assert bp["extracted"] == "runner"
    assert "bench path: schematic=cace" in table(signoff_sky130)


def test_committed_lef_is_the_layouts(signoff_sky130):
    # the hand-over LEF in comparator/layout is the one this layout writes, unchanged
    from conftest import REPO
    fresh = (SIGNOFF_OUT / "layout" / "comparator.lef").read_text()
    assert (REPO / "comparator" / "layout" / "comparator.lef").read_text() == fresh


def test_lef_has_every_pin_with_its_direction(signoff_sky130):
    import re
    from ufcimlatch.bench import PIN_ORDER
    text = (SIGNOFF_OUT / "layout" / "comparator.lef").read_text()
    pins = dict(re.findall(r"^\s*PIN (\S+)\s*\n\s*DIRECTION (\S+) ;", text, flags=re.M))
    assert list(pins) == list(PIN_ORDER)
    want = {"inp": "INPUT", "inn": "INPUT", "clk": "INPUT", "rstn": "INPUT", "outp": "OUTPUT",
            "outn": "OUTPUT", "vdd": "INOUT", "vlat": "INOUT", "vss": "INOUT"}
    assert pins == want
