"""The comparator's sign-off on SKY130: every datasheet bench on the schematic and the extracted
netlist at every condition, judged by the one judge; area, DRC, LVS; and the independent check of
each reported figure. The flow runs once (conftest.signoff_sky130)."""
import itertools
import re
import json

import pytest

from conftest import SIGNOFF_OUT
from ufcimlatch.signoff import CURVE_CHECKS as S_CURVE_CHECKS, curve_points, independent_conditions, table
from ufcimlatch.spec import parse

VIEWS_ = ("schematic", "extracted")
ROWS_ = ("delay", "energy", "kickback")
FIGURES_ = ("delay", "energy", "kickback", "dv_out")


def _rows(R, key, view, corner="tt", temp=27.0):
    return [r for r in R["rows"] if r["row"] == key and r["view"] == view
            and r["corner"] == corner and (r["temp"] is None or float(r["temp"]) == temp)]


def _row(R, key, view, corner="tt", temp=27.0):
    hits = _rows(R, key, view, corner, temp)
    assert len(hits) == 1, f"{key} {view} {corner} {temp}: {len(hits)} results"
    return hits[0]


def _check(R, name):
    hits = [c for c in R["checks"] if c["check"] == name]
    assert len(hits) == 1, f"check {name}: {len(hits)} results"
    return hits[0]


def _points():
    """(corner, temp, vcm) of each row's datasheet parameter, read from the datasheet."""
    return independent_conditions(parse(), "sky130A", ROWS_ + ("dv_out",))["points"]


def test_no_step_failed_to_run(signoff_sky130):
    assert signoff_sky130["errors"] == []


def test_results_file_written(signoff_sky130):
    assert json.loads((SIGNOFF_OUT / "results.json").read_text())["rows"] == json.loads(
        json.dumps(signoff_sky130["rows"], default=str))


@pytest.mark.proves('sky130A/comparator: CI: the short form of every test bench runs in CI')
@pytest.mark.proves('sky130A/comparator: CI: each measured figure held against the specification\'s table at typical and at least two extreme corners')
@pytest.mark.proves('sky130A/comparator: Milestone 1: DRC, LVS, and an extracted re-run of every bench.')
@pytest.mark.proves('sky130A/comparator: Milestone 1: Benches: kickback')
@pytest.mark.proves('sky130A/comparator: Milestone 1: Benches: energy')
def test_every_row_is_judged_at_every_condition_in_both_views(signoff_sky130):
    """Each binding row the benches measure has one record per view, corner, temperature and vcm
    of its datasheet parameter (all nine conditions, each end of the input range and its middle),
    each made of both signs of vid."""
    pts = _points()
    got = {(r["row"], r["view"], r["corner"], float(r["temp"]), float(r["vcm"])): r
           for r in signoff_sky130["rows"] if r["row"] in ROWS_}
    want = {(k, v, c, t, m) for k in ROWS_ for v in VIEWS_ for c, t, m in pts[k]}
    assert set(got) == want
    assert {(c, t) for c, t, _ in pts["delay"]} == set(itertools.product(parse().corners, parse().temperatures))
    for r in got.values():
        assert r["n"] == 2 and sorted(p["conditions"]["vid"] > 0 for p in r["points"]) == [False, True], r


@pytest.mark.proves('sky130A/comparator: Milestone 1: Benches: delay versus overdrive and versus supply')
@pytest.mark.proves('sky130A/comparator: Milestone 1: Benches: output difference versus reset delay t_dR')
@pytest.mark.proves('sky130A/comparator: Milestone 1: DRC, LVS, and an extracted re-run of every bench.')
def test_every_curve_is_recorded_in_both_views(signoff_sky130):
    import yaml
    from ufcimlatch.signoff import DATASHEET
    ds = yaml.safe_load(DATASHEET.read_text())
    curves = [n for n in ds["parameters"] if n.split("_")[0] in ("overdrive", "supply", "tdr")]
    assert len(curves) == 6
    for view in VIEWS_:
        have = {v["parameter"] for v in signoff_sky130["values"][view]}
        assert set(curves) <= have, (view, set(curves) - have)


@pytest.mark.proves('sky130A/comparator: Milestone 1: DRC, LVS, and an extracted re-run of every bench.')
@pytest.mark.proves('sky130A/comparator: CI: meets its figures after parasitic extraction')
def test_delay_met_at_tt_27_both_views(signoff_sky130):
    for view in VIEWS_:
        rs = _rows(signoff_sky130, "delay", view)
        assert len(rs) == 3 and all(r["passed"] for r in rs), rs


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
@pytest.mark.parametrize("figure", FIGURES_)
def test_each_figure_agrees_with_its_independent_bench_at_every_point(signoff_sky130, figure):
    pts = _points()[figure]
    for view in VIEWS_:
        c = _check(signoff_sky130, f"{figure} independent {view}")
        assert c["passed"], c["detail"]
        # one verdict per (corner, temperature, vcm, sign) of the datasheet's conditions
        assert {(p["corner"], p["temp"], p["vcm"], p["sign"]) for p in c["pairs"]} == {
            (k, t, m, s) for k, t, m in pts for s in "+-"}


@pytest.mark.proves('sky130A/comparator: CI: every reported figure compared with an independent simulation')
@pytest.mark.parametrize("result,sweep", [(r, sw) for r, _, sw in S_CURVE_CHECKS])
def test_each_checked_curve_agrees_with_its_independent_bench(signoff_sky130, result, sweep):
    want = sum(len(pts) * len(vals) * 2 for _, pts, vals in curve_points(result, sweep))
    for view in VIEWS_:
        c = _check(signoff_sky130, f"{result} independent {view}")
        assert c["passed"], c["detail"]
        assert len(c["pairs"]) == want


def test_rows_keep_each_point(signoff_sky130):
    for view in VIEWS_:
        for r in _rows(signoff_sky130, "delay", view):
            assert r["value"] == max(p["value"] for p in r["points"])


def test_cace_path_ran_and_is_reported(signoff_sky130):
    bp = signoff_sky130["bench_path"]
    # CACE ran the datasheet; the noise bench (a dut_filter, which CACE cannot run) took the runner
    assert bp["schematic"] == "cace+runner", f"CACE did not run the datasheet: {bp.get('fallback_reason')}"
    assert not bp.get("fallback_reason")
    assert bp["extracted"] == "runner"
    assert "bench path: schematic=cace+runner" in table(signoff_sky130)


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

import yaml  # noqa: E402

from conftest import CASES, REPO  # noqa: E402
from ufcimlatch import CheckError, reports, signoff as S  # noqa: E402

SPEC = parse()


# ----------------------------------------------------------------- start of a run
class _Interrupted(BaseException):
    """Stands for Ctrl-C in the first step: not an Exception, so no step records it."""


def test_stale_results_are_gone_once_the_signoff_starts(tmp_path, monkeypatch):
    from ufcimlatch import layout_flow
    out = tmp_path / "out"
    (out / "layout").mkdir(parents=True)
    (out / "results.json").write_text('{"checks": [{"check": "lvs", "passed": true}]}')
    (out / "layout" / "comparator.lvs.spice").write_text("* an earlier run's\n")
    (out / "notes.txt").write_text("not the sign-off's\n")
    seen = {}

    def first_step(*a, **k):
        seen["results"] = (out / "results.json").exists()
        raise _Interrupted()

    def first_layout_step(*a, **k):  # runs beside the benches
        seen["layout"] = (out / "layout").exists()
        raise CheckError("stand-in layout step")
    monkeypatch.setattr(S, "run_bench", first_step)
    monkeypatch.setattr(layout_flow, "draw", first_layout_step)
    with pytest.raises(_Interrupted):
        S.signoff("sky130A", out)
    # the layout step runs beside the benches: the interrupt may cancel it before it starts; if it
    # ran, the earlier run's layout folder was already gone
    assert seen["results"] is False and seen.get("layout") in (None, False), seen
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


# ----------------------------------------------------------------- conditions of the checks
def _datasheet(tmp_path, edit):
    ds = yaml.safe_load(S.DATASHEET.read_text())
    edit(ds)
    p = tmp_path / "comparator.yaml"
    p.write_text(yaml.safe_dump(ds, allow_unicode=True))
    return p


def test_independent_conditions_come_from_specification_and_datasheet():
    c = S.independent_conditions(SPEC, "sky130A", ("delay", "energy", "kickback", "dv_out"))
    ds = yaml.safe_load(S.DATASHEET.read_text())
    d = ds["default_conditions"]
    assert c["cond"]["vdd"] == c["cond"]["vlat"] == SPEC.kit("sky130A").supply
    # the rows' own conditions, from their text
    assert "at 5 mV input" in SPEC.row("delay").text and c["cond"]["vid"] == pytest.approx(5e-3)
    assert "at 50 MHz" in SPEC.row("energy").text and c["cond"]["fclk"] == pytest.approx(50e6)
    assert "onto a 1 pF input node" in SPEC.row("kickback").text and c["cond"]["cin"] == pytest.approx(1e-12)
    assert c["cond"]["t_dR"] == pytest.approx(d["t_dR"]["typical"] * 1e-12)
    assert c["cond"]["cload"] == pytest.approx(d["cload"]["typical"] * 1e-15)
    for fig, pname in (("delay", "delay"), ("energy", "energy"), ("kickback", "kickback"), ("dv_out", "delay")):
        pc = ds["parameters"][pname]["conditions"]
        assert c["points"][fig] == [(k, float(t), pytest.approx(float(v))) for k in pc["corner"]["enumerate"]
                                    for t in pc["temperature"]["enumerate"] for v in pc["vcm"]["enumerate"]]


def test_a_datasheet_range_condition_is_refused(tmp_path):
    def ranged(ds):
        ds["parameters"]["delay"]["conditions"]["temperature"] = {"unit": "°C", "minimum": -40, "maximum": 85}
    with pytest.raises(CheckError, match="enumerate"):
        S.independent_conditions(SPEC, "sky130A", ("delay",), _datasheet(tmp_path, ranged))


def test_a_figure_no_parameter_measures_is_refused(tmp_path):
    def drop(ds):
        del ds["parameters"]["kickback"]
    with pytest.raises(CheckError, match="no parameter measures kickback"):
        S.independent_conditions(SPEC, "sky130A", ("kickback",), _datasheet(tmp_path, drop))


@pytest.mark.parametrize("edit,why", [
    (lambda ds: ds["parameters"]["delay"]["conditions"]["vcm"].update(unit="furlong"), "condition vcm"),
    (lambda ds: ds["parameters"]["delay"]["conditions"]["vcm"].update(enumerate=[]), "has no value"),
    (lambda ds: ds["parameters"]["delay"]["conditions"]["vcm"].update(enumerate=["high"]), "not a number"),
    (lambda ds: ds["default_conditions"]["t_dR"].pop("typical"), "no default (typical) of condition t_dR"),
])
def test_a_garbled_condition_is_refused(tmp_path, edit, why):
    with pytest.raises(CheckError, match=re.escape(why)):
        S.independent_conditions(SPEC, "sky130A", ("delay",), _datasheet(tmp_path, edit))


def test_the_t_dR_curves_points_come_from_the_datasheet():
    got = S.curve_points("dv_tdr", "t_dR")
    assert [(n, p) for n, p, _ in got] == [("tdr_typ", [("tt", 27.0, 0.85)]), ("tdr_slow", [("ss", -40.0, 0.7)])]
    for _, _, vals in got:
        assert vals == pytest.approx([0, 50e-12, 100e-12, 200e-12, 400e-12])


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


# ----------------------------------------------------------------- offset, noise, tau (issue 7)
@pytest.mark.proves('sky130A/comparator: Milestone 1: Benches: offset by Monte Carlo with input bisection')
@pytest.mark.proves('sky130A/comparator: CI: a short fixed-seed Monte Carlo where matching matters')
@pytest.mark.proves('sky130A/comparator: Row condition: offset: from a 40-sample fixed-seed Monte Carlo')
@pytest.mark.proves('sky130A/comparator: Milestone 1: DRC, LVS, and an extracted re-run of every bench.')
@pytest.mark.proves('sky130A/comparator: CI: each measured figure held against the specification\'s table at typical and at least two extreme corners')
def test_offset_row_at_every_condition_and_each_end_of_the_input_range_both_views(signoff_sky130):
    """The offset row from the 40-sample fixed-seed Monte Carlo at all nine conditions, at each end
    of the input common-mode range, on both views; each row record is one figure of the bench's
    script, made at 40 samples from seed 1, and equals |mean| + 3 sigma of that run."""
    pts = independent_conditions(parse(), "sky130A", ("offset",))["points"]["offset"]
    assert {(c, t) for c, t, _ in pts} == set(itertools.product(parse().corners, parse().temperatures))
    assert sorted({m for _, _, m in pts}) == [0.70, 1.00]
    got = {(r["view"], r["corner"], float(r["temp"]), float(r["vcm"])): r
           for r in signoff_sky130["rows"] if r["row"] == "offset"}
    assert set(got) == {(v, c, t, m) for v in VIEWS_ for c, t, m in pts}
    for (view, c, t, m), r in got.items():
        assert r["n"] == 1 and r["points"][0]["conditions"]["samples"] == 40
        assert r["points"][0]["conditions"]["seed"] == 1
        vals = {v["param"]: v for v in signoff_sky130["values"][view] if v["param"] in ("offset_mean", "offset_sigma")
                and (v["conditions"]["corner"], float(v["conditions"]["temperature"]), float(v["conditions"]["vcm"])) == (c, t, m)}
        fig = abs(vals["offset_mean"]["value"]) + 3 * vals["offset_sigma"]["value"]  # both in mV
        assert r["value"] * 1e3 == pytest.approx(fig, rel=1e-6)
        trips = [v for v in signoff_sky130["values"][view] if v["param"] == "trip"
                 and (v["conditions"]["corner"], float(v["conditions"]["temperature"]), float(v["conditions"]["vcm"])) == (c, t, m)]
        assert sorted(v["conditions"]["seed"] for v in trips) == list(range(1, 41))


def test_offset_independent_check_runs_its_ci_form_on_both_views(signoff_sky130):
    """The offset's independent check (40 samples clocked continuously at each point) in the CI
    form: at the CI pairs only (signoff.CI_FORM_CHECKS), at both ends of the input common-mode
    range, every sample of each point compared, the detail saying so; make characterise runs it at
    every point (form full)."""
    want = set(S.CI_FORM_CHECKS["offset"])
    assert want == {("tt", 27.0), ("ss", -40.0), ("ff", 85.0)}
    for view in VIEWS_:
        c = _check(signoff_sky130, f"offset independent {view}")
        assert c["passed"], c["detail"]
        assert "sign-off form ci: at tt 27 °C, ss -40 °C, ff 85 °C only" in c["detail"]
        pts = {(p["corner"], float(p["temp"]), float(p["vcm"])) for p in c["pairs"]}
        assert {(a, b) for a, b, _ in pts} == want and sorted({m for *_, m in pts}) == [0.70, 1.00]
        for pt in pts:
            seeds = {p["seed"] for p in c["pairs"] if (p["corner"], float(p["temp"]), float(p["vcm"])) == pt
                     and p["quantity"] == "trip"}
            assert seeds == set(range(1, 41)), pt


@pytest.mark.proves('sky130A/comparator: Milestone 1: Benches: noise, by fitting the Q-function to decision probability versus input; trnoise sources are sized from .noise and checked against .noise on a static case')
@pytest.mark.proves('sky130A/comparator: Milestone 1: DRC, LVS, and an extracted re-run of every bench.')
@pytest.mark.proves('sky130A/comparator: CI: each measured figure held against the specification\'s table at typical and at least two extreme corners')
def test_noise_row_at_typical_and_two_extremes_both_views_with_its_checks(signoff_sky130):
    """The noise row (Q-function fit) at tt 27 °C, ss -40 °C and ff 85 °C on both views (the CI
    form), its reset checks passing, and the noise sources' static case against .noise passing."""
    got = {(r["view"], r["corner"], float(r["temp"])) for r in signoff_sky130["rows"] if r["row"] == "noise"}
    assert got == {(v, c, t) for v in VIEWS_ for c, t in (("tt", 27.0), ("ss", -40.0), ("ff", 85.0))}
    assert signoff_sky130["form"] == "ci"
    for view in VIEWS_:
        for name in ("noise_hyst", "noise_memory", "noise_undecided"):
            assert _check(signoff_sky130, f"{name} {view}")["passed"], name
        c = _check(signoff_sky130, f"noise sources static {view}")
        assert c["passed"], c["detail"]


@pytest.mark.proves('sky130A/comparator: Milestone 1: Independent check: τ from the operating point against an exponential fit to the transient.')
def test_tau_two_ways_at_every_condition_both_views(signoff_sky130):
    for view in VIEWS_:
        c = _check(signoff_sky130, f"tau two ways {view}")
        assert c["passed"], c["detail"]
        recs = signoff_sky130["tau"][view]
        assert len(recs) == 27 and all(r["error"] is None and r["tau_op"] > 0 and r["tau_fit"] > 0 for r in recs)


def test_metastability_is_stated_where_its_inputs_were_measured(signoff_sky130):
    m = signoff_sky130["metastability"]
    done = [e for e in m if not e.get("missing")]
    assert {(e["view"], e["corner"], e["temperature"]) for e in done} == \
        {(v, c, t) for v in VIEWS_ for c, t in (("tt", 27.0), ("ss", -40.0), ("ff", 85.0))}
    for e in done:
        assert 0 <= e["p"] <= 1 and e["t_left"] > 0 and e["sigma"] >= e["sigma_offset"]
    assert all(e["missing"] == ["sigma_noise"] for e in m if e.get("missing"))


# ----------------------------------------------------------------- supply droop (issue 9)
DROOP_PARAMS = ("droop_step", "droop_step_1mv", "droop_ripple", "droop_ripple_1mv")


def test_droop_benches_run_their_ci_form_on_both_views(signoff_sky130):
    """The droop benches in the CI form (signoff.CI_FORM): at tt 27 °C, ss -40 °C and ff 85 °C, vdd
    and vlat drooped together, both ends of the input range, inputs fixed and following vdd, every
    t_s (step) or phase (ripple) with both signs of vid; each run's decision count met; the droop
    offset shift at the same three pairs and both ends, 40 samples from seed 1."""
    pairs = set(S.CI_PAIRS)
    assert pairs == {("tt", 27.0), ("ss", -40.0), ("ff", 85.0)}
    for p in DROOP_PARAMS + ("droop_offset",):
        assert S.CI_FORM[p][0] == S.CI_PAIRS
    for view in VIEWS_:
        vals = signoff_sky130["values"][view]
        for kind, n in (("step", 10), ("ripple", 16)):
            for dd in (f"dd_{kind}", f"dd1_{kind}"):
                recs = [v["conditions"] for v in vals if v["param"] == dd]
                assert {(c["corner"], float(c["temperature"])) for c in recs} == pairs, (view, dd)
                assert {(float(c["droop_vdd"]), float(c["droop_vlat"])) for c in recs} == {(15.0, 15.0)}
                assert sorted({float(c["vcm"]) for c in recs}) == [0.70, 1.00]
                assert {float(c["vcm_follow"]) for c in recs} == {0.0, 1.0}
                assert {round(abs(float(c["vid"])) * 1e3, 6) for c in recs} == {5.0 if dd.startswith("dd_") else 1.0}
                assert len(recs) == n * 3 * 2 * 2  # decisions x pairs x vcm x follow
            assert _check(signoff_sky130, f"decisions_{kind} {view}")["passed"]
        shifts = [v["conditions"] for v in vals if v["param"] == "droop_shift"]
        assert {(c["corner"], float(c["temperature"])) for c in shifts} == pairs
        assert sorted({float(c["vcm"]) for c in shifts}) == [0.70, 1.00]
        assert sorted({int(c["seed"]) for c in shifts}) == list(range(1, 41))
        assert _check(signoff_sky130, f"droop_inrange {view}")["passed"]


def test_droop_figures_are_checked_by_another_method_on_both_views(signoff_sky130):
    """Each droop decision against the independent deck (the same pin droop from a current sink on
    the pin behind rsup, its own drivers and reading), and the offset shift of a step before the clk
    edge against the static offset at the drooped supply: both ran on both views with a pair per
    decision and per sample. The schematic's agree (the extracted view's verdicts stand on the unmet
    list when they fail)."""
    for view in VIEWS_:
        c = _check(signoff_sky130, f"droop independent {view}")
        got = {(p["corner"], float(p["temp"]), float(p["vcm"])) for p in c["pairs"]}
        assert {(a, b) for a, b, _ in got} == set(S.CI_PAIRS) and {m for *_, m in got} == {0.70, 1.00}
        assert {p["quantity"] for p in c["pairs"]} >= {"dd", "wrong", "glitch"}
        s = _check(signoff_sky130, f"droop offset static {view}")
        seeds = {p["seed"] for p in s["pairs"] if p["quantity"] == "shift"}
        assert seeds == set(range(1, 41))
        if view == "schematic":
            assert c["passed"], c["detail"][:2000]
            # on the schematic every sample and population figure agrees at tt 27 °C and ff 85 °C; at
            # ss -40 °C the static deck leaves samples without a decision near their trip point (as the
            # bench's droop_undecided check does) and others differ by up to 1.2 mV (measured at
            # ac8741f): the check fails there and stands on the unmet list (on the extracted view too,
            # which also differs at tt 27 °C, 1.00 V)
            for p in s["pairs"]:
                if (p["corner"], float(p["temp"])) != ("ss", -40.0):
                    assert p["passed"], p
