"""The datasheet table and the written datasheet (ufcimlatch.datasheet_doc) from synthetic results
(tests/cases/results: results.json made by make_results.py against datasheet.yaml; no simulation).

Each gap in the results (a curve without records, a record without its condition, a row record
without a value, an unknown unit) must raise; the worst figure of a row is the greatest for '≤' and
the least for '≥', on unequal inputs in both orders; the margin's sign is right just inside and just
past the limit on each side."""
import copy
import dataclasses
import importlib.util
import json
import re

import pytest
import yaml
from PIL import Image

from conftest import CASES, REPO
from ufcimlatch import CheckError

from ufcimlatch import datasheet_doc as dd
from ufcimlatch.spec import parse

HERE = CASES / "results"
DS = HERE / "datasheet.yaml"
REAL_DS = REPO / "comparator" / "cace" / "comparator.yaml"
SPEC = parse()
_spec = importlib.util.spec_from_file_location("make_results", HERE / "make_results.py")
make_results = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(make_results)


@pytest.fixture
def R():
    return json.loads((HERE / "results.json").read_text(encoding="utf-8"))


def _table(R, spec=SPEC, ds=DS):
    return dd.table(R, spec, ds)


def _rows_of(text, key, view="schematic"):
    return [ln.split() for ln in text.splitlines() if re.match(rf"^\s+{key}\s+{view}\s", ln)]


def _delay_rec(R, corner, temp, vcm, view="schematic"):
    return next(r for r in R["rows"] if r["row"] == "delay" and r["view"] == view and r["corner"] == corner
                and r["temp"] == temp and r["vcm"] == vcm)


def _set_value(rec, si, row):
    """Give a row record the figure `si` with the verdict and margin the specification gives it."""
    rec["value"] = si
    rec["passed"] = row.holds(si)
    rec["margin"] = dd.margin(row, si)[1]
    rec["points"] = [dict(p, value=si) for p in rec["points"]]


# ---------------------------------------------------------------- what is printed
def test_table_has_every_condition_of_the_delay_row_with_limit_margin_verdict_and_path(R):
    t = _table(R)
    rows = _rows_of(t, "delay")
    assert len(rows) == 27
    got = {(r[2], r[3], r[4]) for r in rows}
    assert got == {(c, t_, v) for c in ("tt", "ss", "ff") for t_ in ("−40", "27", "85")
                   for v in ("0.70", "0.85", "1.00")}
    ss85 = next(r for r in rows if r[2:5] == ["ss", "85", "0.70"])
    # figure, at, limit, margin, margin %, verdict, path
    assert ss85[5:] == ["1.761", "ns", "vid−", "≤", "3", "ns", "+1.239", "ns", "+41.3", "%", "met", "cace"]
    assert len(_rows_of(t, "delay", "extracted")) == 3
    assert all(r[-1] == "runner" for r in _rows_of(t, "delay", "extracted"))
    assert "offset: not measured in this run" in t and "noise: not measured in this run" in t
    assert "delay: worst 1.761 ns at schematic ss 85 °C vcm 0.70 V vid−, limit ≤ 3 ns" in t
    assert "met at all 30 conditions" in t
    assert "delay independent schematic: pass: 4 pairs" in t


def test_table_leaves_the_results_unchanged(R):
    before = copy.deepcopy(R)
    _table(R)
    assert R == before


def test_curves_in_the_table(R):
    t = _table(R)
    block = t[t.index("overdrive_typ [schematic]"):t.index("  supply_typ [schematic]")].splitlines()
    assert "tt, 27 °C, vcm 0.85 V" in block[0]
    assert block[1].split()[:3] == ["|vid|", "mV", "delay_od"]
    first = block[2].split()
    assert first[0] == "0.1" and first[1] == "0.8724" and first[2:4] == ["no", "decision"]
    assert len(block) == 2 + 6
    sup = t[t.index("supply_typ [schematic]"):t.index("  tdr_typ [schematic]")].splitlines()
    assert len(sup) == 2 + 9 and sup[1].split()[:4] == ["vdd", "V", "vlat", "V"]


def test_curve_axes():
    R = json.loads((HERE / "results.json").read_text(encoding="utf-8"))
    cv = {c.parameter: c for c in dd.curves(R, dd.read_datasheet(DS))}
    assert set(cv) == {"overdrive_typ", "supply_typ", "tdr_typ"}
    assert (cv["overdrive_typ"].x, cv["overdrive_typ"].lines, cv["overdrive_typ"].xlog) == ("vid", [], True)
    assert (cv["supply_typ"].x, cv["supply_typ"].lines, cv["supply_typ"].xlog) == ("vdd", ["vlat"], False)
    assert (cv["tdr_typ"].x, cv["tdr_typ"].xlog) == ("t_dR", False)
    assert cv["tdr_typ"].plotted() == ["delay_tdr", "dv_tdr"]  # the sign flag has no unit: table only


def test_write_markdown_and_small_pngs(R, tmp_path):
    paths = dd.write(R, DS, tmp_path, SPEC)
    assert [p.name for p in paths] == ["datasheet.md", "overdrive_typ.png", "supply_typ.png", "tdr_typ.png"]
    md = paths[0].read_text(encoding="utf-8")
    assert "Input common-mode range: 0.7 V to 1.0 V, typical 0.85 V. Input common-mode range (synthetic" in md
    assert md.count("Run: `python -m ufcimlatch characterise --kit sky130A` at commit 2cb85d2 plus "
                    "uncommitted changes") == 2
    assert "bench path per view: schematic cace, extracted runner" in md
    for p in paths[1:]:
        assert f"]({p.name})" in md
        with Image.open(p) as im:
            assert im.size == dd.PNG_PX
        assert p.stat().st_size < 40_000
    assert "- schematic: delay_od at vid 0.1 mV, vid−: no decision" in md
    assert md.count("| delay | schematic |") == 27


def test_write_two_views(R, tmp_path):
    R["values"]["extracted"] = [dict(r, value=r["value"] * 1.3) for r in R["values"]["schematic"]]
    md = dd.write(R, DS, tmp_path, SPEC)[0].read_text(encoding="utf-8")
    assert md.count("\nextracted:\n") == 3 and md.count("\nschematic:\n") == 3


def test_no_decision_row_is_printed_as_such(R):
    row = SPEC.row("delay")
    _set_value(_delay_rec(R, "tt", 27.0, 0.85), 1.0, row)
    t = _table(R)
    line = next(r for r in _rows_of(t, "delay") if r[2:5] == ["tt", "27", "0.85"])
    assert line[5:7] == ["no", "decision"] and "MISSED" in line and line[-4:-2] == ["-", "-"]
    assert ("delay: worst no decision at schematic tt 27 °C vcm 0.85 V vid−, limit ≤ 3 ns: "
            "MISSED at 1 of 30 conditions") in t


# ---------------------------------------------------------------- gaps raise
def test_a_curve_without_records_raises(R):
    R["values"]["schematic"] = [r for r in R["values"]["schematic"] if r["parameter"] != "supply_typ"]
    with pytest.raises(CheckError, match="curve supply_typ: no records in the schematic results"):
        _table(R)


def test_no_values_at_all_raises(R):
    del R["values"]
    with pytest.raises(CheckError, match="no bench values"):
        _table(R)


def test_a_curve_point_missing_raises(R):
    recs = R["values"]["schematic"]
    i = next(i for i, r in enumerate(recs) if r["param"] == "dv_tdr" and r["conditions"]["t_dR"] == 2e-10
             and r["conditions"]["vid"] < 0)
    del recs[i]
    with pytest.raises(CheckError, match=r"curve tdr_typ schematic: 1 points without a value, first dv_tdr at "
                                         r"t_dR 2e-10, vid−"):
        _table(R)


@pytest.mark.parametrize("param,cond", [("delay_od", "vid"), ("delay_sup", "vlat"), ("dv_tdr", "t_dR")])
def test_a_curve_record_without_its_condition_raises(R, param, cond):
    rec = next(r for r in R["values"]["schematic"] if r["param"] == param)
    del rec["conditions"][cond]
    with pytest.raises(CheckError, match=f"without its condition {cond}"):
        _table(R)


def test_a_curve_record_off_the_datasheets_values_raises(R):
    rec = next(r for r in R["values"]["schematic"] if r["param"] == "delay_sup")
    rec["conditions"]["vdd"] = 1.25
    with pytest.raises(CheckError, match="vdd = 1.25 is not among the datasheet's values"):
        _table(R)


@pytest.mark.parametrize("cond", ["corner", "temp", "vcm"])
def test_a_row_record_without_its_condition_raises(R, cond):
    del _delay_rec(R, "ss", -40.0, 0.7)[cond]
    name = {"temp": "temperature"}.get(cond, cond)
    with pytest.raises(CheckError, match=f"without its condition {name}"):
        _table(R)


@pytest.mark.parametrize("how", ["none", "missing", "nan"])
def test_a_row_record_without_value_raises(R, how):
    rec = _delay_rec(R, "ff", 85.0, 1.0)
    if how == "none":
        rec["value"] = None
    elif how == "missing":
        del rec["value"]
    else:
        rec["value"] = float("nan")
    with pytest.raises(CheckError, match="no value"):
        _table(R)


def test_a_curve_record_without_value_raises(R):
    next(r for r in R["values"]["schematic"] if r["param"] == "dv_od")["value"] = None
    with pytest.raises(CheckError, match="no value"):
        _table(R)


def test_unknown_unit_of_a_row_record_raises(R):
    _delay_rec(R, "tt", 27.0, 0.85)["unit"] = "furlong"
    with pytest.raises(CheckError, match="unknown unit 'furlong'"):
        _table(R)


def test_row_record_in_a_unit_of_another_quantity_raises(R):
    _delay_rec(R, "tt", 27.0, 0.85)["unit"] = "V"
    with pytest.raises(CheckError, match="is not a unit of the row's 'ns'"):
        _table(R)


def test_unknown_unit_of_a_curve_record_raises(R):
    next(r for r in R["values"]["schematic"] if r["param"] == "delay_tdr")["unit"] = "furlong"
    with pytest.raises(CheckError, match="unknown unit 'furlong'"):
        _table(R)


def test_a_verdict_the_specification_does_not_give_raises(R):
    _delay_rec(R, "ss", 85.0, 0.7)["passed"] = False
    with pytest.raises(CheckError, match="recorded missed but 1.761 ns is inside ≤ 3 ns"):
        _table(R)


def test_a_limit_other_than_the_specifications_raises(R):
    _delay_rec(R, "ss", 85.0, 0.7)["limit"] = "≤ 4 ns"
    with pytest.raises(CheckError, match="is not the specification's '≤ 3 ns'"):
        _table(R)


def test_a_run_without_command_raises(R, tmp_path):
    del R["command"]
    with pytest.raises(CheckError, match="do not name the run's command"):
        dd.write(R, DS, tmp_path, SPEC)


def test_a_datasheet_without_the_vcm_range_raises(R, tmp_path):
    ds = yaml.safe_load(DS.read_text(encoding="utf-8"))
    del ds["default_conditions"]["vcm"]["minimum"]
    p = tmp_path / "ds.yaml"
    p.write_text(yaml.safe_dump(ds, allow_unicode=True), encoding="utf-8")
    with pytest.raises(CheckError, match="input common-mode range"):
        dd.write(R, p, tmp_path / "out", SPEC)


# ---------------------------------------------------------------- worst and margin
def _ge_spec(limit_ns):
    """The specification with its delay row turned into a '≥' row (a test of the '≥' side only)."""
    rows = [dataclasses.replace(r, op=">=", value=limit_ns) if r.key == "delay" else r for r in SPEC.rows]
    return dataclasses.replace(SPEC, rows=rows)


def _two_rows(R, spec, a, b):
    """Only two delay row records, figures a then b (SI)."""
    row = spec.row("delay")
    r1 = copy.deepcopy(_delay_rec(R, "tt", 27.0, 0.85))
    r2 = copy.deepcopy(_delay_rec(R, "ss", -40.0, 0.7))
    for rec, v in ((r1, a), (r2, b)):
        _set_value(rec, v, row)
        rec["limit"] = dd.limit_text(row)
    R["rows"] = [r1, r2]
    return R


@pytest.mark.parametrize("a,b", [(1e-9, 2e-9), (2e-9, 1e-9)])
def test_worst_of_a_le_row_is_the_greatest(R, a, b):
    t = _table(_two_rows(R, SPEC, a, b))
    assert "delay: worst 2 ns at schematic " + ("ss −40 °C vcm 0.70 V" if b > a else "tt 27 °C vcm 0.85 V") in t


@pytest.mark.parametrize("a,b", [(1e-9, 2e-9), (2e-9, 1e-9)])
def test_worst_of_a_ge_row_is_the_least(R, a, b):
    spec = _ge_spec(0.5)
    t = _table(_two_rows(R, spec, a, b), spec)
    assert "delay: worst 1 ns at schematic " + ("tt 27 °C vcm 0.85 V" if b > a else "ss −40 °C vcm 0.70 V") in t


@pytest.mark.parametrize("op,pts,good", [
    ("<=", [1e-9, 2e-9], 2e-9), ("<=", [2e-9, 1e-9], 2e-9),
    (">=", [1e-9, 2e-9], 1e-9), (">=", [2e-9, 1e-9], 1e-9)])
def test_a_row_figure_must_be_the_worst_of_its_points(R, op, pts, good):
    spec = SPEC if op == "<=" else _ge_spec(0.5)
    row = spec.row("delay")
    rec = _delay_rec(R, "tt", 27.0, 0.85)
    rec["points"] = [dict(rec["points"][i], value=v) for i, v in enumerate(pts)]
    rec["limit"] = dd.limit_text(row)
    R["rows"] = [rec]
    for v in (good, sum(pts) - good):
        rec.update(value=v, passed=row.holds(v), margin=dd.margin(row, v)[1])
        if v == good:
            assert re.search(rf"tt\s+27\s+0\.85\s+{good * 1e9:g} ns", _table(R, spec))
        else:
            with pytest.raises(CheckError, match="is not the worst of its points"):
                _table(R, spec)


@pytest.mark.parametrize("op,limit,value,sign,verdict", [
    ("<=", 3.0, 3.001, "−", "MISSED"), ("<=", 3.0, 2.999, "+", "met"),
    (">=", 0.5, 0.499, "−", "MISSED"), (">=", 0.5, 0.501, "+", "met")])
def test_margin_sign_just_past_and_just_inside(R, op, limit, value, sign, verdict):
    spec = SPEC if op == "<=" else _ge_spec(limit)
    row = spec.row("delay")
    m, f = dd.margin(row, value * 1e-9)
    assert m == pytest.approx(0.001 if sign == "+" else -0.001, rel=1e-6)
    assert (f > 0) == (sign == "+")
    rec = _delay_rec(R, "tt", 27.0, 0.85)
    _set_value(rec, value * 1e-9, row)
    rec["limit"] = dd.limit_text(row)
    R["rows"] = [rec]
    line = _rows_of(_table(R, spec), "delay")[0]
    want = "+0.001" if sign == "+" else "−0.001"
    assert line[11:15] == [want, "ns", f"{sign}{abs(f) * 100:.1f}", "%"] and line[15] == verdict


# ---------------------------------------------------------------- the project's datasheet
REAL_CURVES = {"overdrive_typ", "overdrive_slow", "supply_typ", "supply_slow", "tdr_typ", "tdr_slow"}


@pytest.mark.proves("sky130A/comparator: Milestone 1: Hand-over: LEF, a Verilog-A model compiled by OpenVAF, and a datasheet.")
def test_write_with_the_project_datasheet(R, tmp_path):
    """The curves of comparator/cace/comparator.yaml, with records made up for each of its points."""
    ds = yaml.safe_load(REAL_DS.read_text(encoding="utf-8"))
    cps = dd.curve_parameters(ds)
    assert set(cps) == REAL_CURVES
    R["values"] = {"schematic": [r for p in cps for r in make_results.curve_records(ds, p)]}
    paths = dd.write(R, REAL_DS, tmp_path, SPEC)
    assert sorted(p.name for p in paths[1:]) == sorted(f"{p}.png" for p in REAL_CURVES)
    cv = {c.parameter: c for c in dd.curves(R, ds)}
    assert cv["overdrive_typ"].xlog and cv["overdrive_slow"].xlog
    assert cv["supply_typ"].x == "vdd" and cv["supply_typ"].lines == ["vlat"]
    assert cv["tdr_slow"].x == "t_dR"
    assert cv["overdrive_slow"].fixed["corner"] == "ss" and cv["overdrive_slow"].fixed["vcm"] == 0.7


# ----------------------------------------------------------------- the droop section (issue 9)
def _droop_recs(dds, glitches, wrongs, vid=5e-3):
    """dd/glitch/wrong records of one droop case (vdd and vlat drooped, vcm 0.70, fixed inputs) at
    unequal values, one decision each."""
    out = []
    for i, (dd, gl, w) in enumerate(zip(dds, glitches, wrongs)):
        c = {"corner": ("ss", "ff", "tt")[i % 3], "temperature": -40.0, "vcm": 0.70, "vid": vid,
             "t_s": 1e-10 * i, "droop_vdd": 15, "droop_vlat": 15, "vcm_follow": 0}
        out += [{"param": "dd_step", "conditions": c, "value": dd, "unit": "ns"},
                {"param": "glitch_step", "conditions": c, "value": gl, "unit": ""},
                {"param": "wrong_step", "conditions": c, "value": w, "unit": ""}]
    return out


@pytest.mark.parametrize("order", [0, 1])
def test_droop_rows_give_the_greatest_delay_and_glitch_in_both_orders(order):
    recs = _droop_recs([1.2, 2.7], [0.05, 0.31], [0, 1])
    if order:
        recs = recs[3:] + recs[:3]
    (row,) = dd.droop_rows({"values": {"schematic": recs}})
    assert row[:7] == ["schematic", "step", "vdd and vlat", "0.7", "no", "2", "1"]
    assert row[7] == "2.7" and row[8] == "ff −40 °C, t_s 0.1 ns, vid 5 mV"
    assert row[9] == "-"  # no 1 mV record
    assert row[10] == "0.31" and row[11].startswith("ff −40 °C")


def test_droop_rows_keep_the_1mv_delay_apart_and_name_the_rails():
    recs = _droop_recs([2.9], [0.1], [0], vid=-1e-3)
    for r in recs:
        r["conditions"] = {**r["conditions"], "droop_vdd": 0}
    (row,) = dd.droop_rows({"values": {"extracted": recs}})
    assert row[2] == "vlat" and row[7] == "-" and row[9] == "2.9"
