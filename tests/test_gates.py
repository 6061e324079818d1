"""Gates against the specification's limits: at the limit passes, just past fails, a single bad
item among good ones fails, the worst value is the max of a '≤' row and the min of a '≥' row."""
import math
from types import SimpleNamespace

import pytest

from ufcimlatch import CheckError, gates
from ufcimlatch.spec import Row, parse

SPEC = parse()
DELAY = SPEC.row("delay")
AREA = SPEC.row("area")
LIM_S = DELAY.limit_si  # read from the specification
GE_ROW = Row("synthetic_ge", "synthetic ≥ row", ">=", 2.0, "mV", True)  # the other side of a limit


def M(v, **c):
    return gates.Measurement(v, c)


def test_delay_at_limit_passes():
    assert gates.judge(DELAY, [M(LIM_S)]).passed


def test_delay_just_past_limit_fails():
    assert not gates.judge(DELAY, [M(LIM_S * 1.0001)]).passed


def test_area_at_limit_passes_and_just_past_fails():
    assert AREA.holds(AREA.value)
    assert not AREA.holds(AREA.value + 0.01)


def test_ge_row_at_limit_passes_just_below_fails():
    assert gates.judge(GE_ROW, [M(2e-3)]).passed
    assert not gates.judge(GE_ROW, [M(2e-3 * 0.9999)]).passed


@pytest.mark.parametrize("bad", [0, 1, 2])
def test_single_failing_item_fails_le(bad):
    vals = [LIM_S * 0.5, LIM_S * 0.7, LIM_S * 0.9]
    vals[bad] = LIM_S * 1.001
    v = gates.judge(DELAY, [M(x, i=i) for i, x in enumerate(vals)])
    assert not v.passed and [m.conditions["i"] for m in v.failing] == [bad]


@pytest.mark.parametrize("bad", [0, 1, 2])
def test_single_failing_item_fails_ge(bad):
    vals = [3e-3, 4e-3, 5e-3]
    vals[bad] = 1.999e-3
    v = gates.judge(GE_ROW, [M(x, i=i) for i, x in enumerate(vals)])
    assert not v.passed and [m.conditions["i"] for m in v.failing] == [bad]


@pytest.mark.parametrize("order", [(1e-9, 2e-9), (2e-9, 1e-9)])
def test_worst_of_le_row_is_max_in_both_orders(order):
    v = gates.judge(DELAY, [M(order[0]), M(order[1])])
    assert v.worst == 2e-9


@pytest.mark.parametrize("order", [(3e-3, 4e-3), (4e-3, 3e-3)])
def test_worst_of_ge_row_is_min_in_both_orders(order):
    v = gates.judge(GE_ROW, [M(order[0]), M(order[1])])
    assert v.worst == 3e-3


@pytest.mark.parametrize("bad", [None, math.nan])
def test_missing_value_raises(bad):
    with pytest.raises(CheckError):
        gates.judge(DELAY, [M(1e-9), M(bad)])


def test_no_values_raises():
    with pytest.raises(CheckError):
        gates.judge(DELAY, [])


def test_sign_flags():
    assert gates.judge_all_true("sign", [({}, 1), ({}, 1)])
    assert not gates.judge_all_true("sign", [({}, 1), ({}, 0)])
    assert not gates.judge_all_true("sign", [({}, 0), ({}, 1)])
    with pytest.raises(CheckError):
        gates.judge_all_true("sign", [({}, 1), ({}, None)])
    with pytest.raises(CheckError):
        gates.judge_all_true("sign", [])


@pytest.mark.parametrize("rel", [0.05, 0.02])
def test_agreement_inside_and_just_past_on_both_sides(rel):
    a = 1.4e-9
    assert gates.agree(a, a * (1 + rel), rel) and gates.agree(a, a * (1 - rel), rel)
    assert not gates.agree(a, a * (1 + rel * 1.001), rel)
    assert not gates.agree(a, a * (1 - rel * 1.001), rel)


def test_agreement_catches_a_factor_of_two_both_ways():
    assert not gates.agree(1.4e-9, 2.8e-9, 0.05) and not gates.agree(2.8e-9, 1.4e-9, 0.05)


@pytest.mark.parametrize("bad", [(None, 1.0), (1.0, math.nan), (0.0, 0.0)])
def test_agreement_without_values_raises(bad):
    with pytest.raises(CheckError):
        gates.agree(*bad, 0.05)
