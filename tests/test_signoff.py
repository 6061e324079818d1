"""The comparator's sign-off on SKY130: schematic and extracted delay, area, DRC, LVS, and the
independent checks of each reported figure. The flow runs once (conftest.signoff_sky130)."""
import json

import pytest

from conftest import SIGNOFF_OUT
from ufcimlatch.signoff import independent_conditions, table
from ufcimlatch.spec import parse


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


@pytest.mark.proves('sky130A/comparator: CI: the short form of every test bench runs in CI')
def test_delay_schematic_tt_27_met(signoff_sky130):
    r = _row(signoff_sky130, "delay", "schematic")
    assert r["passed"] and r["n"] == 2  # both signs of input


@pytest.mark.proves('sky130A/comparator: Milestone 1: DRC, LVS, and an extracted re-run of every bench.')
@pytest.mark.proves('sky130A/comparator: CI: meets its figures after parasitic extraction')
def test_delay_extracted_tt_27_met(signoff_sky130):
    r = _row(signoff_sky130, "delay", "extracted")
    assert r["passed"] and r["n"] == 2


@pytest.mark.proves('sky130A/comparator: Milestone 1: DRC, LVS, and an extracted re-run of every bench.')
@pytest.mark.proves('sky130A/comparator: CI: meets its figures after parasitic extraction')
def test_extraction_check_passes_on_the_benchs_netlist(signoff_sky130):
    # the extraction check (device counts and W per model against the schematic, parasitic C on
    # every internal net) passed, on the very netlist the extracted bench ran
    c = _check(signoff_sky130, "extraction")
    assert c["passed"], c["detail"]
    assert signoff_sky130["pex_netlist"].endswith("comparator.pex.spice")
    for n in ("latn", "latp", "sn", "sp", "outp", "outn"):
        assert f" {n} " in c["detail"]


def test_results_carry_provenance_and_commit(signoff_sky130):
    prov = signoff_sky130["provenance"]
    assert prov["commit"].startswith(signoff_sky130["commit"]) and len(prov["tree"]) == 64
    assert prov["spec"] == signoff_sky130["spec"]


def test_decision_signs_right(signoff_sky130):
    assert _check(signoff_sky130, "sign schematic")["passed"]
    assert _check(signoff_sky130, "sign extracted")["passed"]


@pytest.mark.proves('sky130A/comparator: Milestone 1: Hand-over: LEF, a Verilog-A model compiled by OpenVAF, and a datasheet.')
def test_area_met(signoff_sky130):
    r = _row(signoff_sky130, "area", "layout", corner=None)
    assert r["passed"]


@pytest.mark.proves('sky130A/comparator: CI: every reported figure compared with an independent simulation')
def test_area_agrees_with_gds(signoff_sky130):
    assert _check(signoff_sky130, "area independent")["passed"]


@pytest.mark.proves('sky130A/comparator: Milestone 1: DRC, LVS, and an extracted re-run of every bench.')
@pytest.mark.proves('sky130A/comparator: Milestone 1: Magic layout with a common-centroid input pair, dummies and a guard ring.')
@pytest.mark.proves("sky130A/comparator: CI: zero errors on the kit's full DRC deck")
@pytest.mark.proves('sky130A/comparator: CI: the central block laid out whole')
def test_drc_clean(signoff_sky130):
    c = _check(signoff_sky130, "drc")
    assert c["passed"], c["detail"]


@pytest.mark.proves('sky130A/comparator: Milestone 1: DRC, LVS, and an extracted re-run of every bench.')
@pytest.mark.proves('sky130A/comparator: Milestone 1: Magic layout with a common-centroid input pair, dummies and a guard ring.')
@pytest.mark.proves('sky130A/comparator: CI: matches its schematic in LVS with pins and device sizes (no property errors, no black box of own cells)')
@pytest.mark.proves('sky130A/comparator: CI: the central block laid out whole')
def test_lvs_match(signoff_sky130):
    c = _check(signoff_sky130, "lvs")
    assert c["passed"], c["detail"]


@pytest.mark.proves('sky130A/comparator: CI: every reported figure compared with an independent simulation')
def test_delay_agrees_with_independent_bench(signoff_sky130):
    for view in ("schematic", "extracted"):
        c = _check(signoff_sky130, f"delay independent {view}")
        assert c["passed"], c["detail"]
        # one verdict per (corner, temperature, sign) of the datasheet's t_delay conditions
        pts = independent_conditions(parse(), "sky130A")["points"]
        assert {(p["corner"], p["temp"], p["sign"]) for p in c["pairs"]} == {
            (k, t, s) for k, t in pts for s in "+-"}


def test_delay_rows_keep_each_sign(signoff_sky130):
    for view in ("schematic", "extracted"):
        r = _row(signoff_sky130, "delay", view)
        assert sorted(d["vid"] for d in r["per_sign"]) == [-5e-3, 5e-3]
        assert r["value"] == max(d["value"] for d in r["per_sign"])


def test_cace_path_ran_and_is_reported(signoff_sky130):
    bp = signoff_sky130["bench_path"]
    assert bp["schematic"] == "cace", f"CACE did not run the datasheet: {bp.get('fallback_reason')}"
    assert bp["extracted"] == "runner"
    assert "bench path: schematic=cace" in table(signoff_sky130)


@pytest.mark.proves('sky130A/comparator: Milestone 1: Hand-over: LEF, a Verilog-A model compiled by OpenVAF, and a datasheet.')
def test_committed_lef_is_the_layouts(signoff_sky130):
    # the hand-over LEF in comparator/layout is the one this layout writes, unchanged
    from conftest import REPO
    fresh = (SIGNOFF_OUT / "layout" / "comparator.lef").read_text()
    assert (REPO / "comparator" / "layout" / "comparator.lef").read_text() == fresh


@pytest.mark.proves('sky130A/comparator: Milestone 1: Hand-over: LEF, a Verilog-A model compiled by OpenVAF, and a datasheet.')
def test_lef_has_every_pin_with_its_direction(signoff_sky130):
    import re
    from ufcimlatch.bench import PIN_ORDER
    text = (SIGNOFF_OUT / "layout" / "comparator.lef").read_text()
    pins = dict(re.findall(r"^\s*PIN (\S+)\s*\n\s*DIRECTION (\S+) ;", text, flags=re.M))
    assert list(pins) == list(PIN_ORDER)
    want = {"inp": "INPUT", "inn": "INPUT", "clk": "INPUT", "rstn": "INPUT", "outp": "OUTPUT",
            "outn": "OUTPUT", "vdd": "INOUT", "vlat": "INOUT", "vss": "INOUT"}
    assert pins == want


# ================================================================= without the full flow
import shutil  # noqa: E402
import subprocess  # noqa: E402
from pathlib import Path  # noqa: E402

import yaml  # noqa: E402

from conftest import CASES, REPO  # noqa: E402
from ufcimlatch import CheckError, bench, delaycheck, reports, signoff as S  # noqa: E402

SPEC = parse()
TOL = S.DELAY_AGREE


# ----------------------------------------------------------------- start of a run
class _Interrupted(BaseException):
    """Stands for Ctrl-C in the first step: not an Exception, so no step records it."""


def test_stale_results_are_gone_once_the_signoff_starts(tmp_path, monkeypatch):
    out = tmp_path / "out"
    (out / "layout").mkdir(parents=True)
    (out / "results.json").write_text('{"checks": [{"check": "lvs", "passed": true}]}')
    (out / "layout" / "comparator.lvs.spice").write_text("* an earlier run's\n")
    (out / "notes.txt").write_text("not the sign-off's\n")
    seen = {}

    def first_step(*a, **k):
        seen["results"] = (out / "results.json").exists()
        seen["layout"] = (out / "layout").exists()
        raise _Interrupted()
    monkeypatch.setattr(S, "run_bench", first_step)
    with pytest.raises(_Interrupted):
        S.signoff("sky130A", out)
    assert seen == {"results": False, "layout": False}
    assert not (out / "results.json").exists() and not (out / "layout").exists()
    assert (out / "notes.txt").exists()  # only what the sign-off writes is removed


def test_failed_steps_still_write_results_with_provenance(tmp_path, monkeypatch):
    """Every step fails fast (bench and layout replaced by ones that raise): the results file
    holds failed checks, the commit and the provenance stamp, and does not pass."""
    from ufcimlatch import layout_flow

    def boom(*a, **k):
        raise CheckError("stand-in step that fails")
    monkeypatch.setattr(S, "run_bench", boom)
    monkeypatch.setattr(layout_flow, "draw", boom)
    R = S.signoff("sky130A", tmp_path)
    on_disk = yaml.safe_load((tmp_path / "results.json").read_text())
    assert on_disk["provenance"]["commit"].startswith(on_disk["commit"])
    assert on_disk["provenance"]["spec_sha256"] and on_disk["provenance"]["tree"]
    assert not S.passed(R)
    names = {c["check"]: c for c in R["checks"]}
    for view in S.VIEWS:
        c = names[f"delay independent {view}"]
        assert not c["passed"] and f"no {view} datasheet bench result" in c["detail"]


# ----------------------------------------------------------------- conditions of the check
def _datasheet(tmp_path, corners=None, temps=None, edit=None):
    ds = yaml.safe_load(S.DATASHEET.read_text())
    conds = ds["parameters"]["t_delay"]["conditions"]
    if corners:
        conds["corner"]["enumerate"] = corners
    if temps:
        conds["temperature"]["enumerate"] = temps
    if edit:
        edit(ds)
    p = tmp_path / "comparator.yaml"
    p.write_text(yaml.safe_dump(ds, allow_unicode=True))
    return p


def test_conditions_come_from_specification_and_datasheet():
    c = S.independent_conditions(SPEC, "sky130A")
    ds = yaml.safe_load(S.DATASHEET.read_text())
    d = ds["default_conditions"]
    assert c["vdd"] == SPEC.kit("sky130A").supply
    assert "at 5 mV input" in SPEC.row("delay").text and c["vid"] == pytest.approx(5e-3)
    assert c["vcm"] == pytest.approx(d["vcm"]["typical"])
    assert c["t_dR"] == pytest.approx(d["t_dR"]["typical"] * 1e-12)
    assert c["cload"] == pytest.approx(d["cload"]["typical"] * 1e-15)
    pc = ds["parameters"]["t_delay"]["conditions"]
    assert c["points"] == [(k, float(t)) for k in pc["corner"]["enumerate"] for t in pc["temperature"]["enumerate"]]


def test_every_corner_temperature_and_sign_is_run_with_those_conditions(tmp_path, monkeypatch):
    """With two corners and two temperatures in the datasheet, the independent bench runs all
    eight points, each at the specification's vdd and |vid| and the datasheet's defaults."""
    ds = _datasheet(tmp_path, ["tt", "ss"], [27, -40])
    cond = S.independent_conditions(SPEC, "sky130A", ds)
    calls = []

    def fake_run(workdir, dut, vid, kit, corner, temp, vdd, vcm, t_dr, cload):
        calls.append((corner, temp, vid, vdd, vcm, t_dr, cload))
        return {"delay": 1e-9, "rose": "outp" if vid > 0 else "outn", "both_rose": False}
    monkeypatch.setattr(delaycheck, "run", fake_run)
    got = S.run_independent(cond, "sky130A", "schematic", S.SCHEMATIC_NETLIST, tmp_path, 2)
    assert set(got) == {(k, t, s) for k in ("tt", "ss") for t in (27.0, -40.0) for s in "+-"}
    assert sorted((c[0], c[1], c[2]) for c in calls) == sorted(
        (k, t, v) for k in ("tt", "ss") for t in (27.0, -40.0) for v in (5e-3, -5e-3))
    for c in calls:
        assert c[3:] == (1.2, 0.6, 1e-10, pytest.approx(1e-14))


def test_wrong_output_rising_fails_that_point(tmp_path, monkeypatch):
    monkeypatch.setattr(delaycheck, "run", lambda *a, **k: {"delay": 1e-9, "rose": "outp", "both_rose": False})
    got = S.run_independent(S.independent_conditions(SPEC, "sky130A"), "sky130A", "schematic",
                            S.SCHEMATIC_NETLIST, tmp_path, 1)
    assert got[("tt", 27.0, "+")]["error"] is None
    assert "outp rose" in got[("tt", 27.0, "-")]["error"]


def test_datasheet_range_condition_is_refused(tmp_path):
    def ranged(ds):
        ds["parameters"]["t_delay"]["conditions"]["temperature"] = {"unit": "°C", "minimum": -40, "maximum": 85}
    with pytest.raises(CheckError, match="enumerate"):
        S.independent_conditions(SPEC, "sky130A", _datasheet(tmp_path, edit=ranged))


# ----------------------------------------------------------------- pairing and tolerance
POINTS = [(k, t, s) for k in ("tt", "ss") for t in (27.0, -40.0) for s in "+-"]


def _rep(values):
    return {k: {"vid": 5e-3 if k[2] == "+" else -5e-3, "value": v} for k, v in values.items()}


def _ind(values):
    return {k: {"value": v, "error": None} for k, v in values.items()}


def test_a_single_pair_disagreeing_fails_while_the_rest_agree():
    base = {k: 1e-9 + i * 1e-11 for i, k in enumerate(POINTS)}
    ind = dict(base)
    ind[("ss", -40.0, "-")] *= 1.06
    pairs = S.compare_delays(_rep(base), _ind(ind), 5e-3)
    failed = [(p["corner"], p["temp"], p["sign"]) for p in pairs if not p["passed"]]
    assert failed == [("ss", -40.0, "-")]
    bad = next(p for p in pairs if not p["passed"])
    assert bad["diff"] == pytest.approx(0.06) and "+6.0% off" in bad["reason"]
    c = S.agreement_check("schematic", "sky130A", pairs)
    assert not c["passed"] and "ss -40 °C vid-" in c["detail"] and len(c["pairs"]) == 8


@pytest.mark.parametrize("factor, ok", [(1 + TOL, True), (1 + TOL * 1.002, False),
                                        (1 - TOL, True), (1 - TOL * 1.002, False)])
def test_just_past_tolerance_each_side(factor, ok):
    k = ("tt", 27.0, "+")
    pairs = S.compare_delays(_rep({k: 1.4e-9}), _ind({k: 1.4e-9 * factor}), 5e-3)
    assert [p["passed"] for p in pairs] == [ok]


def test_signs_are_not_swapped_nor_only_the_worst_compared():
    """+ 1.0 ns / - 1.3 ns against + 1.3 ns / - 1.0 ns: the worst (1.3 ns) agrees, but each sign
    differs by 30 %: both pairs fail."""
    rep = _rep({("tt", 27.0, "+"): 1.0e-9, ("tt", 27.0, "-"): 1.3e-9})
    ind = _ind({("tt", 27.0, "+"): 1.3e-9, ("tt", 27.0, "-"): 1.0e-9})
    assert [p["passed"] for p in S.compare_delays(rep, ind, 5e-3)] == [False, False]


def test_min_and_max_are_not_swapped():
    """The reported figure is the reference of the tolerance (|a - b| <= tol * a): 1.0 against
    1.0525 ns is 5.25 % of 1.0 and fails, though it is 4.99 % of 1.0525."""
    k = ("tt", 27.0, "+")
    assert not S.compare_delays(_rep({k: 1.0e-9}), _ind({k: 1.0525e-9}), 5e-3)[0]["passed"]
    assert S.compare_delays(_rep({k: 1.0525e-9}), _ind({k: 1.0e-9}), 5e-3)[0]["passed"]


@pytest.mark.parametrize("what, reason", [
    ("no_bench", "has no figure at this point"),
    ("no_independent", "no independent run"),
    ("no_decision", "reported no decision"),
    ("independent_error", "independent bench: it broke"),
    ("other_vid", "|vid| 0.01 V"),
])
def test_a_point_without_two_figures_fails(what, reason):
    k, k2 = ("tt", 27.0, "+"), ("tt", 27.0, "-")
    rep, ind = _rep({k: 1e-9, k2: 1e-9}), _ind({k: 1e-9, k2: 1e-9})
    if what == "no_bench":
        del rep[k2]
    elif what == "no_independent":
        del ind[k2]
    elif what == "no_decision":
        rep[k2]["value"] = None
    elif what == "independent_error":
        ind[k2] = {"value": None, "error": "it broke"}
    else:
        rep[k2]["vid"] = -1e-2
    pairs = S.compare_delays(rep, ind, 5e-3)
    assert [p["passed"] for p in pairs] == [True, False] and reason in pairs[1]["reason"]


def test_bench_delays_keeps_each_sign_and_refuses_doubles():
    from types import SimpleNamespace
    vals = [{"param": "t_delay", "conditions": {"corner": "tt", "temperature": 27, "vid": v, "vdd": 1.2},
             "value": x, "unit": "ns"} for v, x in ((5e-3, 1.4), (-5e-3, 1.5))]
    got = S.bench_delays(SimpleNamespace(values=vals))
    assert got[("tt", 27.0, "+")]["value"] == pytest.approx(1.4e-9)
    assert got[("tt", 27.0, "-")]["value"] == pytest.approx(1.5e-9)
    with pytest.raises(CheckError, match="two delay values"):
        S.bench_delays(SimpleNamespace(values=vals + vals[:1]))


# ----------------------------------------------------------------- planted bench faults
FAULTS = REPO / "tests" / "faults"


def _bench_copy(tmp_path: Path, patch: str | None) -> Path:
    """A copy of comparator/ (the datasheet bench's tb_delay.sch patched when `patch` is given);
    returns the copy's datasheet."""
    root = tmp_path / "tree"
    shutil.copytree(REPO / "comparator", root / "comparator", ignore=shutil.ignore_patterns("runs"))
    if patch:
        text = (FAULTS / patch).read_text()
        assert "deliberate test bug" in "\n".join(text.splitlines()[:5]).lower()
        p = subprocess.run(["patch", "-p1", "--no-backup-if-mismatch"], input=text, cwd=root,
                           capture_output=True, text=True, timeout=60)
        assert p.returncode == 0, f"patch {patch} does not apply: {p.stdout}{p.stderr}"
    return root / "comparator" / "cace" / "comparator.yaml"


@pytest.fixture(scope="module")
def independent_schematic(tmp_path_factory):
    cond = S.independent_conditions(SPEC, "sky130A")
    return cond, S.run_independent(cond, "sky130A", "schematic", S.SCHEMATIC_NETLIST,
                                   tmp_path_factory.mktemp("independent"), 2)


def _agreement(tmp_path, patch, independent_schematic):
    cond, ind = independent_schematic
    res = bench.run_runner(_bench_copy(tmp_path, patch), tmp_path / "runner", 2)
    pairs = S.compare_delays(S.bench_delays(res), ind, cond["vid"])
    check = S.agreement_check("schematic", "sky130A", pairs)
    print(check["detail"])
    return {(p["corner"], p["temp"], p["sign"]): p for p in pairs}, check


def test_unpatched_bench_copy_agrees(tmp_path, independent_schematic):
    pairs, check = _agreement(tmp_path, None, independent_schematic)
    assert check["passed"], check["detail"]
    assert set(pairs) == {("tt", 27.0, "+"), ("tt", 27.0, "-")}
    for p in pairs.values():
        assert abs(p["diff"]) < 0.02  # the two methods: 1.41 against 1.42 ns on this schematic


@pytest.mark.proves('sky130A/comparator: CI: every reported figure compared with an independent simulation')
def test_bench_measuring_twice_the_delay_fails(tmp_path, independent_schematic):
    pairs, check = _agreement(tmp_path, "sky130_comparator_bench_twice_delay.patch", independent_schematic)
    assert not check["passed"]
    for key in (("tt", 27.0, "+"), ("tt", 27.0, "-")):
        p = pairs[key]
        assert not p["passed"] and p["reported"] / p["independent"] == pytest.approx(2.0, rel=0.03)


@pytest.mark.proves('sky130A/comparator: CI: every reported figure compared with an independent simulation')
def test_bench_timing_from_the_clocks_falling_edge_fails(tmp_path, independent_schematic):
    pairs, check = _agreement(tmp_path, "sky130_comparator_bench_clock_falling_edge.patch", independent_schematic)
    assert not check["passed"]
    for key in (("tt", 27.0, "+"), ("tt", 27.0, "-")):
        p = pairs[key]
        # clk's first falling edge is 10 ns before its second rising edge
        assert not p["passed"] and p["reported"] - p["independent"] == pytest.approx(10e-9, abs=0.05e-9)


@pytest.mark.proves('sky130A/comparator: CI: every reported figure compared with an independent simulation')
def test_bench_measuring_the_other_output_fails_that_sign(tmp_path, independent_schematic):
    pairs, check = _agreement(tmp_path, "sky130_comparator_bench_other_output.patch", independent_schematic)
    assert not check["passed"]
    assert pairs[("tt", 27.0, "+")]["passed"]
    neg = pairs[("tt", 27.0, "-")]
    assert not neg["passed"] and neg["reported"] is None and "no decision" in neg["reason"]
    assert "vid-: datasheet bench -" in check["detail"]


# ----------------------------------------------------------------- the extraction check
EXT = CASES / "extraction"


def test_parse_extracted_reads_devices_and_capacitance():
    nl = reports.parse_extracted(EXT / "good.pex.spice", "comparator")
    assert nl.ports == ["inp", "inn", "clk", "rstn", "outp", "outn", "vdd", "vlat", "vss"]
    assert len(nl.devices) == 18 and len(nl.caps) == 73
    assert nl.net_cap()["latp"] > 0 and nl.net_cap_count()["sn"] == 8
    ref = reports.parse_extracted(S.SCHEMATIC_NETLIST, "comparator")
    assert len(ref.devices) == 15 and not ref.caps
    assert nl.merged() == ref.merged() == {"sky130_fd_pr__nfet_01v8_lvt": (7, 20.0),
                                           "sky130_fd_pr__pfet_01v8_lvt": (8, 12.0)}


@pytest.mark.parametrize("case, reason", [
    ("missing.pex.spice", "is missing"),
    ("empty.pex.spice", "is empty"),
    ("garbled_value.pex.spice", "garbled: not a number: '0.29#568f'"),
    ("garbled_line.pex.spice", "line 14: garbled: not a device"),
    ("truncated.pex.spice", r"no \.ends for comparator \(truncated\)"),
])
def test_parse_extracted_refuses_a_damaged_file(case, reason):
    with pytest.raises(CheckError, match=reason):
        reports.parse_extracted(EXT / case, "comparator")


def test_parse_extracted_refuses_another_cell():
    with pytest.raises(CheckError, match="no .subckt comparator_x"):
        reports.parse_extracted(EXT / "good.pex.spice", "comparator_x")


def test_extraction_check_passes_on_the_good_case():
    c = S.extraction_check(EXT / "good.pex.spice", "sky130A")
    assert c["passed"], c["detail"]


@pytest.mark.parametrize("case, reason", [
    ("no_parasitics.pex.spice", "no parasitic capacitor on nets latn, latp, sn, sp, outp, outn"),
    ("sn_without_c.pex.spice", "no parasitic capacitor on net sn"),
    ("device_missing.pex.spice", "nfet_01v8_lvt: 6 devices extracted, 7 in the schematic"),
    ("finger_missing.pex.spice", "nfet_01v8_lvt: total W 17 µm extracted, 20 µm in the schematic"),
    ("black_box.pex.spice", "no devices extracted"),
])
def test_extraction_check_fails(case, reason):
    c = S.extraction_check(EXT / case, "sky130A")
    assert not c["passed"] and reason in c["detail"], c["detail"]


def test_extraction_check_one_net_bare_names_only_that_net():
    c = S.extraction_check(EXT / "sn_without_c.pex.spice", "sky130A")
    assert c["detail"].endswith("no parasitic capacitor on net sn")


@pytest.mark.proves('sky130A/comparator: Milestone 1: Hand-over: LEF, a Verilog-A model compiled by OpenVAF, and a datasheet.')
def test_every_lef_pin_reachable_in_the_signoff(signoff_sky130):
    c = _check(signoff_sky130, "lef pins")
    assert c["passed"] and c["detail"] == "every pin reachable by a router", c["detail"]
