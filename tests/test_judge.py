"""The one judge (ufcimlatch.judge): every row of the specification and every datasheet limit by
one code path, at each corner, temperature and input common mode. Limits and row conditions are
read from the specification, never written here."""
import dataclasses
import itertools

import pytest

from ufcimlatch import CheckError
from ufcimlatch.judge import judge_records, margin
from ufcimlatch.spec import UNITS, Row, parse

SPEC = parse()
KIT = "sky130A"
SUPPLY = SPEC.kit(KIT).supply
ROWS = [r for r in SPEC.rows if r.key in ("delay", "energy", "kickback")]
CORNERS, TEMPS = SPEC.corners, SPEC.temperatures
VCMS = (0.70, 0.85, 1.00)


def _cond(row, corner, temp, vcm, sign=1):
    c = {"corner": corner, "temperature": temp, "vcm": vcm, "vdd": SUPPLY, "vlat": SUPPLY,
         "vid": 0.005, "fclk": 50e6, "cin": 1e-12}
    for name, value in row.conditions:
        c[name] = value
    c["vid"] = sign * abs(c["vid"])
    return c


def _rec(row, value_in_row_unit, **kw):
    return {"param": row.key, "parameter": row.key, "conditions": _cond(row, **kw),
            "value": value_in_row_unit, "unit": row.unit}


def _all_points(row, frac=0.5):
    return [_rec(row, row.value * frac, corner=c, temp=t, vcm=v, sign=s)
            for c, t, v, s in itertools.product(CORNERS, TEMPS, VCMS, (1, -1))]


def _flip(row, recs, where, value):
    corner, temp, vcm, sign = where
    for r in recs:
        c = r["conditions"]
        if (c["corner"], c["temperature"], c["vcm"], c["vid"] > 0) == (corner, temp, vcm, sign > 0):
            r["value"] = value
            return recs
    raise AssertionError("no such point")


def _verdicts(rows):
    return {(r["corner"], r["temp"], r["vcm"]): r["passed"] for r in rows}


@pytest.mark.parametrize("row", ROWS, ids=lambda r: r.key)
def test_every_condition_gets_one_row_record(row):
    rows, checks = judge_records(SPEC, KIT, _all_points(row), {}, "schematic", "runner")
    assert len(rows) == len(CORNERS) * len(TEMPS) * len(VCMS)
    assert all(r["passed"] and r["n"] == 2 and r["unit"] == row.si_unit for r in rows)
    assert checks == []


@pytest.mark.proves("sky130A/comparator: CI: each measured figure held against the specification's table at typical and at least two extreme corners")
@pytest.mark.parametrize("row", ROWS, ids=lambda r: r.key)
@pytest.mark.parametrize("where", [("ss", -40.0, 0.70, -1), ("ff", 85.0, 1.00, 1), ("tt", 27.0, 0.85, 1)])
def test_one_condition_just_past_the_limit_fails_alone(row, where):
    recs = _flip(row, _all_points(row), where, row.value * 1.0001)
    rows, _ = judge_records(SPEC, KIT, recs, {}, "extracted", "runner")
    v = _verdicts(rows)
    assert v.pop(where[:3]) is False
    assert all(v.values())


@pytest.mark.parametrize("row", ROWS, ids=lambda r: r.key)
def test_at_the_limit_passes_and_just_inside_passes(row):
    for frac in (1.0, 0.9999):
        recs = _flip(row, _all_points(row), ("tt", 27.0, 0.85, 1), row.value * frac)
        rows, _ = judge_records(SPEC, KIT, recs, {}, "schematic", "runner")
        assert all(_verdicts(rows).values())


def test_the_other_side_of_a_limit_ge_row():
    ge = Row("delay", "synthetic ≥ row at 5 mV input", ">=", 2.0, "ns", True, (("vid", 0.005),))
    spec = dataclasses.replace(SPEC, rows=[ge if r.key == "delay" else r for r in SPEC.rows])
    recs = [_rec(ge, 3.0, corner=c, temp=t, vcm=v, sign=s)
            for c, t, v, s in itertools.product(CORNERS, TEMPS, VCMS, (1, -1))]
    rows, _ = judge_records(spec, KIT, _flip(ge, recs, ("ff", -40.0, 0.70, 1), 2.0 * 0.9999), {}, "schematic", "x")
    v = _verdicts(rows)
    assert v.pop(("ff", -40.0, 0.70)) is False and all(v.values())
    rows, _ = judge_records(spec, KIT, _flip(ge, recs, ("ff", -40.0, 0.70, 1), 2.0), {}, "schematic", "x")
    assert all(_verdicts(rows).values())


@pytest.mark.parametrize("order", [0, 1])
def test_worst_is_the_greatest_for_a_le_row_in_both_orders(order):
    row = SPEC.row("energy")
    recs = [_rec(row, 100.0, corner="tt", temp=27.0, vcm=0.85, sign=1),
            _rec(row, 120.0, corner="tt", temp=27.0, vcm=0.85, sign=-1)]
    if order:
        recs.reverse()
    rows, _ = judge_records(SPEC, KIT, recs, {}, "schematic", "runner")
    assert rows[0]["value"] == pytest.approx(120.0 * UNITS["fJ"])
    assert rows[0]["worst_conditions"]["vid"] < 0


@pytest.mark.parametrize("order", [0, 1])
def test_worst_is_the_least_for_a_ge_row_in_both_orders(order):
    ge = Row("kickback", "synthetic ≥ row onto a 1 pF input node", ">=", 2.0, "mV", True, (("cin", 1e-12),))
    spec = dataclasses.replace(SPEC, rows=[ge if r.key == "kickback" else r for r in SPEC.rows])
    recs = [_rec(ge, 3.0, corner="tt", temp=27.0, vcm=0.85, sign=1),
            _rec(ge, 5.0, corner="tt", temp=27.0, vcm=0.85, sign=-1)]
    if order:
        recs.reverse()
    rows, _ = judge_records(spec, KIT, recs, {}, "schematic", "runner")
    assert rows[0]["value"] == pytest.approx(3e-3)


def test_margin_sign_on_both_sides():
    row = SPEC.row("delay")
    assert margin(row, row.limit_si * 0.5) == pytest.approx(0.5)
    assert margin(row, row.limit_si * 1.1) == pytest.approx(-0.1)


@pytest.mark.parametrize("name,value", [("vdd", 1.08), ("vlat", 1.32), ("vid", 0.02)])
def test_a_row_figure_made_off_its_conditions_raises(name, value):
    row = SPEC.row("delay")
    rec = _rec(row, 1.0, corner="tt", temp=27.0, vcm=0.85)
    rec["conditions"][name] = value
    with pytest.raises(CheckError, match=name):
        judge_records(SPEC, KIT, [rec], {}, "schematic", "runner")


def test_energy_made_at_another_clock_raises():
    row = SPEC.row("energy")
    rec = _rec(row, 100.0, corner="tt", temp=27.0, vcm=0.85)
    rec["conditions"]["fclk"] = 25e6
    with pytest.raises(CheckError, match="fclk"):
        judge_records(SPEC, KIT, [rec], {}, "schematic", "runner")


def test_kickback_made_on_another_input_node_raises():
    row = SPEC.row("kickback")
    rec = _rec(row, 1.0, corner="tt", temp=27.0, vcm=0.85)
    rec["conditions"]["cin"] = 0.5e-12
    with pytest.raises(CheckError, match="cin"):
        judge_records(SPEC, KIT, [rec], {}, "schematic", "runner")


@pytest.mark.parametrize("missing", ["vcm", "corner", "temperature", "vdd", "vid"])
def test_a_row_figure_without_a_condition_raises(missing):
    rec = _rec(SPEC.row("delay"), 1.0, corner="tt", temp=27.0, vcm=0.85)
    del rec["conditions"][missing]
    with pytest.raises(CheckError, match=missing):
        judge_records(SPEC, KIT, [rec], {}, "schematic", "runner")


@pytest.mark.parametrize("value", [None, float("nan"), "1.2", float("inf")])
def test_a_figure_without_a_value_raises(value):
    rec = _rec(SPEC.row("delay"), 1.0, corner="tt", temp=27.0, vcm=0.85)
    rec["value"] = value
    with pytest.raises(CheckError):
        judge_records(SPEC, KIT, [rec], {}, "schematic", "runner")


def test_a_figure_in_an_unknown_unit_raises():
    rec = _rec(SPEC.row("delay"), 1.0, corner="tt", temp=27.0, vcm=0.85)
    rec["unit"] = "furlong"
    with pytest.raises(CheckError, match="unit"):
        judge_records(SPEC, KIT, [rec], {}, "schematic", "runner")


def _flag(value, sign=1, corner="tt"):
    c = {"corner": corner, "temperature": 27.0, "vcm": 0.85, "vid": sign * 0.005}
    return {"param": "sign", "parameter": "delay", "conditions": c, "value": value, "unit": ""}


@pytest.mark.parametrize("bad", [0, 1, 2])
def test_a_datasheet_minimum_fails_on_one_record_just_below(bad):
    recs = [_flag(1.0, corner=c) for c in CORNERS]
    recs[bad]["value"] = 0.9999
    _, checks = judge_records(SPEC, KIT, recs, {"sign": {"min": 1.0, "max": None}}, "schematic", "cace")
    assert checks[0]["check"] == "sign schematic" and not checks[0]["passed"]
    assert CORNERS[bad] in checks[0]["detail"]


def test_a_datasheet_minimum_at_the_limit_passes():
    _, checks = judge_records(SPEC, KIT, [_flag(1.0, s) for s in (1, -1)],
                              {"sign": {"min": 1.0, "max": None}}, "extracted", "runner")
    assert checks == [{"check": "sign extracted", "kit": KIT, "passed": True,
                       "detail": "2 values, limit ≥ 1"}]


def test_a_datasheet_maximum_just_past_fails_at_passes():
    lim = {"x": {"min": None, "max": 2.0}}
    rec = {"param": "x", "parameter": "p", "conditions": {}, "value": 2.0, "unit": ""}
    assert judge_records(SPEC, KIT, [rec], lim, "schematic", "runner")[1][0]["passed"]
    rec["value"] = 2.0002
    assert not judge_records(SPEC, KIT, [rec], lim, "schematic", "runner")[1][0]["passed"]


def test_a_curve_is_recorded_not_judged():
    rec = {"param": "delay_od", "parameter": "overdrive_typ", "conditions": {"vid": 1e-4}, "value": 2.5,
           "unit": "ns"}
    assert judge_records(SPEC, KIT, [rec], {"delay_od": {"min": None, "max": None}}, "schematic", "x") == ([], [])


@pytest.mark.parametrize("order", [0, 1])
@pytest.mark.parametrize("side", ["max", "min"])
def test_a_failing_checks_detail_names_the_record_farthest_past_in_both_orders(side, order):
    # two records past the limit by unequal amounts: the detail names the farther one, whatever
    # the order (the greatest past a maximum, the least past a minimum)
    lim = {"x": {"min": 1.0 if side == "min" else None, "max": 3.0 if side == "max" else None}}
    vals = [3.2, 3.9] if side == "max" else [0.8, 0.1]
    worst = vals[1]
    recs = [{"param": "x", "parameter": "p", "conditions": {"corner": c}, "value": v, "unit": ""}
            for c, v in zip(("ss", "ff"), vals)]
    recs.append({"param": "x", "parameter": "p", "conditions": {"corner": "tt"}, "value": 2.0, "unit": ""})
    _, checks = judge_records(SPEC, KIT, recs if order == 0 else recs[::-1], lim, "schematic", "runner")
    assert not checks[0]["passed"]
    assert checks[0]["detail"].endswith(f"2 past it, worst {worst:g} at {{'corner': 'ff'}}")
