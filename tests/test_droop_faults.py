"""The droop bench's planted fault: tests/faults/droop_reset_source_on_vdd.patch puts the source of
the reset pfet M7, which precharges latn during reset, on the vdd pin instead of vlat in a copy of the
comparator's schematic (a one-label slip between the two 1.2 V rails). Every bench with a limit apart
from the droop benches (delay with its sign, energy, kickback, offset, noise) runs vdd = vlat, where the
slip changes no voltage; with one rail stepped down while the reset is still on, latn is precharged
from the other rail than latp and the latch starts its evaluation with the two nodes apart by the step.

Run through the runner (the schematic exported from each copy) and the project's one judge
(ufcimlatch.signoff.judge_bench), limits from the copy's datasheet:

- the droop bench, droop_step, at tt, 27 °C, vcm 0.70 V, |vid| 5 mV, fixed inputs (vcm_follow 0), each
  of droop_vdd and droop_vlat at 0 and 15 % (four runs, ten decisions each), on the patched copy and on
  the unpatched copy: the patched copy must fail wrong_step (the limit 0) with one rail drooped, and for
  the sign the fault predicts (vdd low: latn starts low and outp wins where outn should; vlat low: the
  other way round), and pass with neither or both drooped; the unpatched copy must pass all four;
- the static benches delay, energy, kickback and offset (40 samples) at tt, 27 °C on the patched copy:
  every row and every check with a limit (the decisions' sign, the offset's inrange and undecided) must
  pass. The noise bench is not run here (about 2 minutes on two processes at one condition).

Figures of this file's runs (runner, schematic, sky130A libs.tech/combined, tt, 27 °C, vcm 0.70 V, 5 mV):
patched, vdd stepped alone, vid -5 mV at t_s = -0.5 ns and 0: outn never crossed vdd/2 (dd 1 s), outp
rose to 0.850 of the nominal vdd (the drooped vdd pin, 1.019 V), wrong 1; vlat stepped alone, vid +5 mV
at the same t_s: outn rose to 1.000 of vdd, wrong 1; every other decision right (dd 0.60 to 0.97 ns).
Unpatched: all 40 decisions right, dd 0.80 to 0.97 ns, glitch at most 0.037. Static, patched: delay
0.801 / 0.673 / 0.686 ns, energy 87.1 / 97.7 / 109.2 fJ, kickback 8.06 / 10.69 / 13.47 mV (vcm 0.70 /
0.85 / 1.00 V), offset 16.11 / 29.99 mV (vcm 0.70 / 1.00 V), the unpatched copy's figures to these
digits; the offset at 1.00 V sits 0.013 mV inside its 30 mV in both copies. About 100 s wall-clock on
two processes (40 s the droop runs, 65 s the static ones). Should the datasheet run vlat below vdd, the
static benches see the slip too and the last test fails: the fault then no longer needs the droop bench.
"""
import dataclasses
from pathlib import Path

import pytest

from conftest import comparator_copy
from ufcimlatch.bench import run_runner
from ufcimlatch.signoff import judge_bench
from ufcimlatch.spec import parse

SPEC = parse()
KIT = "sky130A"
PATCH = "droop_reset_source_on_vdd"
JOBS = 2
POINT = {"corner": "tt", "temperature": 27}
DROOP = {"vcm": [0.70], "vid": [5], "vcm_follow": [0], "droop_vdd": [0, 15], "droop_vlat": [0, 15]}
STATIC = ["delay", "energy", "kickback", "offset"]
# (droop_vdd, droop_vlat) -> the sign of vid whose decisions the fault turns wrong (None: none)
EXPECT = {(0.0, 0.0): None, (15.0, 15.0): None, (15.0, 0.0): -1, (0.0, 15.0): +1}
# the step times at which the step begins while the reset is still on (rstn rises t_dR = 100 ps
# after the clk edge): measured, the only ones with a wrong decision
T_S_WRONG = {-0.5e-9, 0.0}


def _run(root: Path, patch: str | None, params: list[str], conditions: dict | None):
    ds = comparator_copy(root / "tree", patch)
    return run_runner(ds, root / "runner", JOBS, params=params, conditions=conditions, **POINT)


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """{"fault_droop", "clean_droop", "fault_static"} -> the runner's result, run one after another
    (each with at most JOBS ngspice processes)."""
    wd = tmp_path_factory.mktemp("droop_faults")
    return {"fault_droop": _run(wd / "fault_droop", PATCH, ["droop_step"], DROOP),
            "clean_droop": _run(wd / "clean_droop", None, ["droop_step"], DROOP),
            "fault_static": _run(wd / "fault_static", PATCH, STATIC, None)}


def _case(rec) -> tuple[float, float]:
    c = rec["conditions"]
    return float(c["droop_vdd"]), float(c["droop_vlat"])


def _judged(res, case):
    """The judge's checks of one (droop_vdd, droop_vlat) case's records: {result: check}."""
    sub = dataclasses.replace(res, values=[r for r in res.values if _case(r) == case])
    assert sub.values, f"no records of droop_vdd, droop_vlat = {case}"
    rows, checks = judge_bench(SPEC, KIT, sub, res.view)
    assert rows == []  # no droop result is a row of the specification
    return {c["check"].split()[0]: c for c in checks}


def _decisions(res, case):
    """{(sign of vid, t_s): {result: value}} of one case's decisions."""
    out: dict = {}
    for r in res.values:
        if _case(r) == case and "t_s" in r["conditions"]:
            c = r["conditions"]
            key = (1 if c["vid"] > 0 else -1, round(float(c["t_s"]) * 1e12) / 1e12)
            out.setdefault(key, {})[r["param"]] = r["value"]
    return out


def test_limits_come_from_the_datasheet(runs):
    lim = runs["fault_droop"].limits
    assert lim["wrong_step"] == {"min": None, "max": 0.0}
    assert lim["glitch_step"] == {"min": None, "max": 0.5}
    assert lim["dd_step"] == {"min": None, "max": SPEC.row("delay").value}
    assert lim["decisions_step"] == {"min": 10.0, "max": 10.0}


@pytest.mark.parametrize("case", list(EXPECT), ids=lambda c: f"droop_vdd{c[0]:g}_vlat{c[1]:g}")
def test_unpatched_copy_passes_the_droop_bench(runs, case):
    checks = _judged(runs["clean_droop"], case)
    assert {"dd_step", "wrong_step", "glitch_step", "decisions_step"} <= set(checks)
    for name, c in checks.items():
        assert c["passed"], f"unpatched, droop_vdd, droop_vlat = {case}: {name}: {c['detail']}"
    assert len(_decisions(runs["clean_droop"], case)) == 10


@pytest.mark.parametrize("case", list(EXPECT), ids=lambda c: f"droop_vdd{c[0]:g}_vlat{c[1]:g}")
def test_droop_bench_fails_the_reset_source_on_vdd_with_one_rail_drooped(runs, case):
    res = runs["fault_droop"]
    checks = _judged(res, case)
    dec = _decisions(res, case)
    assert len(dec) == 10 and checks["decisions_step"]["passed"]
    sign = EXPECT[case]
    wrong = {k for k, v in dec.items() if v["wrong_step"] > 0}
    if sign is None:
        # neither rail or both drooped: latn and latp are precharged to the same voltage
        assert not wrong, f"droop_vdd, droop_vlat = {case}: wrong decisions {sorted(wrong)}"
        for name, c in checks.items():
            assert c["passed"], f"droop_vdd, droop_vlat = {case}: {name}: {c['detail']}"
        return
    # one rail drooped: the wrong_step check fails, past its limit 0, at the decisions of one sign
    # whose step began while the reset was on; each of them went to the other output
    lim = res.limits["wrong_step"]["max"]
    assert not checks["wrong_step"]["passed"]
    assert f"{len(wrong)} past it" in checks["wrong_step"]["detail"]
    assert wrong == {(sign, t) for t in T_S_WRONG}, sorted(wrong)
    for k in wrong:
        d = dec[k]
        assert d["wrong_step"] > lim
        assert d["dd_step"] == pytest.approx(1e9)  # 1 s in ns: the expected output never crossed vdd/2
        assert d["glitch_step"] > res.limits["glitch_step"]["max"]  # the other output rose past vdd/2
    assert not checks["glitch_step"]["passed"] and not checks["dd_step"]["passed"]
    # the drooped rail is the lower pin in those decisions
    for k in wrong:
        low, high = ("pin_vdd_step", "pin_vlat_step") if case[0] else ("pin_vlat_step", "pin_vdd_step")
        assert dec[k][low] < dec[k][high] - 0.15
    print(f"caught at droop_vdd, droop_vlat = {case}:", checks["wrong_step"]["detail"])


def test_static_benches_pass_the_patched_copy(runs):
    res = runs["fault_static"]
    rows, checks = judge_bench(SPEC, KIT, res, res.view)
    got = {}
    for r in rows:
        got.setdefault(r["row"], []).append(r)
    # delay, energy and kickback at the three input common modes, offset at both ends of the range
    assert {k: len(v) for k, v in got.items()} == {"delay": 3, "energy": 3, "kickback": 3, "offset": 2}
    for r in rows:
        assert r["corner"] == "tt" and r["temp"] == 27.0
        assert r["passed"], f"{r['row']} at vcm {r['vcm']:g}: {r['value']:g} {r['unit']} against {r['limit']}"
    names = {c["check"].split()[0] for c in checks}
    assert {"sign", "inrange", "undecided"} <= names
    for c in checks:
        assert c["passed"], f"{c['check']}: {c['detail']}"
