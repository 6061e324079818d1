"""The offset bench (comparator/xschem/tb_offset.sch, datasheet parameter `offset`) and the runner
support it needs: a datasheet parameter's post-processing script (CACE 2.13's `script` +
`script_variables`) on both bench paths, and the runner's DUT hook (`dut_filter`).

Inputs written for these tests: tests/cases/bench/offset_*.data (the bench's data files: good,
garbled, truncated, one sample short, one out of range, one undecided decision) and
tests/cases/bench/offset_scripts/ (post-processing scripts for the divider test bench, each broken
in one way but good.py)."""
import math
import re
import shutil
from pathlib import Path

import pytest
import yaml

from conftest import REPO
from ufcimlatch import CheckError, bench, judge
from ufcimlatch.bench import datafile, datasheet as dsh
from ufcimlatch.spec import parse

DS = REPO / "comparator/cace/comparator.yaml"
TB = REPO / "comparator/xschem/tb_offset.sch"
SCRIPT = REPO / "comparator/cace/scripts/offset.py"
CASES = REPO / "tests/cases/bench"
SCRIPTS = CASES / "offset_scripts"
DIVIDER = CASES / "divider"
VARS = ["seed", "trip", "lo", "hi", "inrange", "undecided"]
SVARS = ["offset", "offset_mean", "offset_sigma"]
RUN = {"vdd": 1.2, "vlat": 1.2, "vcm": 0.7, "t_dR": 1e-10, "cload": 1e-14, "fclk": 5e7,
       "corner": "tt", "temperature": 27.0, "samples": 40.0, "seed": 1.0}
COND_TEXT = {"samples": "40", "seed": "1", "vcm": "0.7", "corner": "tt", "N": 0}


def _offset_param():
    ds, _ = dsh.load(DS)
    return ds, ds["parameters"]["offset"]


def _script(collated, conditions=COND_TEXT):
    return datafile.run_script(SCRIPT, collated, conditions, SVARS, "test")


def _records(lines, conditions=COND_TEXT, run=RUN):
    ds, _ = _offset_param()
    units = dsh.result_units(ds, "offset")
    got = _script(datafile.collated(lines, VARS), conditions)
    return (datafile.records("offset", lines, run, units)
            + datafile.script_records("offset", got, run, dsh.script_units(ds, "offset")))


def _judge(records):
    return judge.judge_records(parse(), "sky130A", records, dsh.limits_of(_offset_param()[0]),
                               "schematic", "runner")


def _lines_of(trips):
    return [{"seed": float(i + 1), "trip": t, "lo": t - 5e-5, "hi": t + 5e-5, "inrange": 1.0,
             "undecided": 0.0} for i, t in enumerate(trips)]


# ---------------------------------------------------------------------------------------------
# The datasheet entry and the bench's fixed choices
# ---------------------------------------------------------------------------------------------

def test_datasheet_entry_runs_the_row_at_every_condition():
    ds, p = _offset_param()
    cfg = dsh.tool_config(p)
    assert cfg["template"] == "tb_offset.sch" and cfg["variables"] == VARS
    assert cfg["script"] == "offset.py" and cfg["script_variables"] == SVARS
    assert dsh.script_of(ds, REPO / "comparator", "offset") == (SCRIPT, SVARS)
    conds = {n: v for n, v, _ in dsh.conditions_for(ds, "offset", TB.read_text())}
    assert conds["samples"] == [40] and conds["seed"] == [1]
    assert conds["corner"] == ["tt", "ss", "ff"] and conds["temperature"] == [-40, 27, 85]
    assert conds["vcm"] == [0.70, 1.00]  # each end of the input common-mode range
    assert conds["vdd"] == conds["vlat"] == [1.2] and conds["fclk"] == [50]
    assert dsh.limits_of(ds)["offset"] == {"min": None, "max": 30.0}
    assert dsh.limits_of(ds)["inrange"] == {"min": 1.0, "max": None}
    assert dsh.limits_of(ds)["undecided"] == {"min": None, "max": 0.0}
    # the datasheet's text names the seeds
    assert "the seeds are 1 to 40" in " ".join(p["description"].split())


def test_bench_bisects_to_a_tenth_of_a_millivolt_over_its_range():
    text = TB.read_text()
    vrange = float(re.search(r"^let vrange = ([0-9.]+)m$", text, re.M).group(1)) * 1e-3
    steps = int(re.search(r"^let nsteps = ([0-9]+)$", text, re.M).group(1))
    assert 2 * vrange / 2 ** steps <= 0.1e-3 * (1 + 1e-9)
    # the quarter-W input device's systematic offset (about 240 mV at ff 85 °C, vcm 1.00 V, measured
    # with this bench) must land inside the range
    assert vrange >= 0.3
    # models with mismatch, one draw per sample, no .option seed (re-applied at each mc_source)
    assert "libs.tech/combined/sky130.lib.spice CACE\\{corner\\}_mm" in text
    assert "setseed $&sd\n  mc_source" in text and ".option seed" not in text
    # the step and tolerance that kept trip points within one bracket of 5 ps steps
    assert "\n.option reltol=1e-5\n" in text and "\nlet tstep = 50p\n" in text


# ---------------------------------------------------------------------------------------------
# The script's statistic: |mean| + 3 sigma (n - 1), mean, sigma
# ---------------------------------------------------------------------------------------------

def test_statistic_by_hand_in_both_orders():
    trips = [1e-3, 2e-3, 3e-3, 4e-3]
    # mean 2.5 mV; sigma with n - 1: sqrt(5/3) mV = 1.29099 mV (with n it would be 1.11803 mV)
    for order in (trips, trips[::-1], [3e-3, 1e-3, 4e-3, 2e-3]):
        got = _script(datafile.collated(_lines_of(order), VARS), {**COND_TEXT, "samples": "4"})
        assert got["offset_mean"] == pytest.approx(2.5e-3, rel=1e-12)
        assert got["offset_sigma"] == pytest.approx(math.sqrt(5 / 3) * 1e-3, rel=1e-12)
        assert got["offset"] == pytest.approx(2.5e-3 + 3 * math.sqrt(5 / 3) * 1e-3, rel=1e-12)


def test_statistic_on_unequal_spreads_orders_them():
    narrow = [1e-3, 2e-3, 3e-3, 4e-3]
    wide = [1e-3, 2e-3, 3e-3, 14e-3]
    c4 = {**COND_TEXT, "samples": "4"}
    f = [_script(datafile.collated(_lines_of(t), VARS), c4)["offset"] for t in (narrow, wide)]
    g = [_script(datafile.collated(_lines_of(t[::-1]), VARS), c4)["offset"] for t in (wide, narrow)]
    assert f[1] > f[0] and g[0] > g[1] and f == g[::-1]


def test_mean_keeps_its_sign_and_the_figure_takes_its_magnitude():
    c4 = {**COND_TEXT, "samples": "4"}
    pos = _script(datafile.collated(_lines_of([1e-3, 2e-3, 3e-3, 6e-3]), VARS), c4)
    neg = _script(datafile.collated(_lines_of([-1e-3, -2e-3, -3e-3, -6e-3]), VARS), c4)
    assert pos["offset_mean"] == pytest.approx(3e-3) and neg["offset_mean"] == pytest.approx(-3e-3)
    assert neg["offset_sigma"] == pytest.approx(pos["offset_sigma"])
    assert neg["offset"] == pytest.approx(pos["offset"]) and neg["offset"] > 3e-3


@pytest.mark.parametrize("conditions,seeds,why", [
    ({**COND_TEXT, "samples": "41"}, None, "the bench runs 41 samples, seeds 1 to 41"),
    ({**COND_TEXT, "seed": "2"}, None, "seeds 2 to 41 in order"),
    (COND_TEXT, [float(i + 1) for i in range(39)] + [39.0], "seeds 1 to 40 in order"),
    ({**COND_TEXT, "samples": "1", }, [1.0], "the standard deviation needs at least 2"),
])
def test_statistic_refuses_other_samples_than_the_bench_ran(conditions, seeds, why):
    lines = datafile.read_data_file(CASES / "offset_good.data", VARS)
    if seeds is not None:
        lines = [{**ln, "seed": s} for ln, s in zip(lines, seeds)]
    with pytest.raises(bench.BenchError, match=re.escape(why)):
        _script(datafile.collated(lines, VARS), conditions)


# ---------------------------------------------------------------------------------------------
# Data files of the bench, through the records and the one judge
# ---------------------------------------------------------------------------------------------

def test_good_data_file_gives_the_row_and_passing_checks():
    lines = datafile.read_data_file(CASES / "offset_good.data", VARS)
    assert len(lines) == 40 and [ln["seed"] for ln in lines] == [float(i) for i in range(1, 41)]
    recs = _records(lines)
    trips = [ln["trip"] for ln in lines]
    mean = sum(trips) / 40
    sigma = math.sqrt(sum((t - mean) ** 2 for t in trips) / 39)
    fig = [r for r in recs if r["param"] == "offset"]
    assert len(fig) == 1 and fig[0]["value"] == pytest.approx((abs(mean) + 3 * sigma) * 1e3)
    assert fig[0]["unit"] == "mV" and fig[0]["conditions"] == RUN
    # each sample's records carry that sample's seed
    assert [r["conditions"]["seed"] for r in recs if r["param"] == "trip"] == [float(i) for i in range(1, 41)]
    rows, checks = _judge(recs)
    assert [(r["row"], r["passed"]) for r in rows] == [("offset", True)]
    assert rows[0]["value"] == pytest.approx((abs(mean) + 3 * sigma))
    assert {c["check"]: c["passed"] for c in checks} == {"inrange schematic": True,
                                                         "undecided schematic": True}


@pytest.mark.parametrize("case,why", [
    ("offset_garbled", "offset_garbled.data:12: value 'x0.0015' of hi is not a number"),
    ("offset_truncated", "offset_truncated.data:40: 2 columns, the datasheet names 6"),
    ("offset_missing", "result file missing"),
])
def test_bad_data_file_raises(case, why):
    with pytest.raises(bench.BenchError) as e:
        datafile.read_data_file(CASES / f"{case}.data", VARS)
    assert why in str(e.value)


def test_data_file_one_sample_short_raises_in_the_script():
    lines = datafile.read_data_file(CASES / "offset_short.data", VARS)
    assert len(lines) == 39
    with pytest.raises(bench.BenchError, match="39 sample line.*the bench runs 40 samples"):
        _records(lines)


def test_out_of_range_sample_fails_the_check_and_the_row():
    lines = datafile.read_data_file(CASES / "offset_out_of_range.data", VARS)
    rows, checks = _judge(_records(lines))
    c = {c["check"]: c for c in checks}
    assert not c["inrange schematic"]["passed"] and "1 past it, worst 0" in c["inrange schematic"]["detail"]
    assert "'seed': 21.0" in c["inrange schematic"]["detail"]
    assert c["undecided schematic"]["passed"]
    # a sample at the range's end is past the row's limit as well
    assert [(r["row"], r["passed"]) for r in rows] == [("offset", False)]


def test_undecided_decision_fails_its_check():
    lines = datafile.read_data_file(CASES / "offset_undecided.data", VARS)
    _, checks = _judge(_records(lines))
    c = {c["check"]: c for c in checks}
    assert c["inrange schematic"]["passed"] and not c["undecided schematic"]["passed"]
    assert "worst 1 at" in c["undecided schematic"]["detail"]


@pytest.mark.parametrize("figure_mv,passed", [(29.99, True), (30.01, False), (30.0, True)])
def test_row_just_either_side_of_its_limit(figure_mv, passed):
    # 20 samples at +a and 20 at -a: mean 0, sigma = a * sqrt(40/39), figure 3 sigma
    a = figure_mv * 1e-3 / 3 / math.sqrt(40 / 39)
    lines = _lines_of([a if i % 2 else -a for i in range(40)])
    recs = _records(lines)
    assert [r["value"] for r in recs if r["param"] == "offset"] == [pytest.approx(figure_mv, rel=1e-12)]
    rows, _ = _judge(recs)
    assert [(r["row"], r["passed"]) for r in rows] == [("offset", passed)]


def test_row_record_without_its_supply_is_refused():
    recs = _records(datafile.read_data_file(CASES / "offset_good.data", VARS),
                    run={**RUN, "vdd": 1.08})
    with pytest.raises(CheckError, match="offset measured at vdd = 1.08"):
        _judge(recs)


# ---------------------------------------------------------------------------------------------
# Post-processing scripts: the runner's reading of CACE 2.13's script + script_variables
# ---------------------------------------------------------------------------------------------

DIV_SVARS = ["vdiv_mean", "rtop_seen"]
DIV_COLLATED = {"vid": [0.005, -0.005], "vdiv": [0.4, 0.3], "gain": [0.5, 0.5]}


def test_script_good_returns_one_value_each():
    got = datafile.run_script(SCRIPTS / "good.py", DIV_COLLATED, {"rtop": "2000.0"}, DIV_SVARS, "t")
    assert got == {"vdiv_mean": pytest.approx(0.35), "rtop_seen": 2000.0}


@pytest.mark.parametrize("case,why", [
    ("garbled", "does not load (line 1): SyntaxError"),
    ("no_postprocess", "defines no postprocess(collated_values, condition_set)"),
    ("raises", "postprocess raised (line 2): KeyError: 'no_such_column'"),
    ("not_dict", "postprocess returned list, not a dict of lists"),
    ("missing_var", "script variable rtop_seen not in its results (['vdiv_mean'])"),
    ("extra_key", "returned ['vdiv'], which are not among its script_variables"),
    ("two_values", "vdiv_mean has 2 values; a script gives one value per simulation"),
    ("scalar", "vdiv_mean is 0.0, not a list of one value"),
    ("nan", "vdiv_mean value nan is not finite"),
    ("text", "vdiv_mean value '0.5' is not a number"),
    ("no_such_file", "does not load"),
])
def test_script_bad_raises(case, why):
    with pytest.raises(bench.BenchError) as e:
        datafile.run_script(SCRIPTS / f"{case}.py", DIV_COLLATED, {"rtop": "2000.0"}, DIV_SVARS, "where")
    assert why in str(e.value) and str(e.value).startswith("where: script ")


def _divider_block(tmp_path, script=None, svars=DIV_SVARS, dut_filter=None, include_dut=False):
    """A copy of the block with the divider test bench as its only parameter; `script` (a file of
    tests/cases/bench/offset_scripts) copied into its cace/scripts and named in the tool config."""
    blk = tmp_path / "comparator"
    shutil.copytree(REPO / "comparator", blk, ignore=shutil.ignore_patterns("runs"))
    sch = (DIVIDER / "tb_divider.sch").read_text()
    if include_dut:
        anchor = ".temp CACE\\{temperature\\}"
        assert anchor in sch
        sch = sch.replace(anchor, anchor + "\n.include CACE\\{DUT_path\\}", 1)
    (blk / "xschem/tb_divider.sch").write_text(sch)
    ds_path = blk / "cace/comparator.yaml"
    ds = yaml.safe_load(ds_path.read_text())
    entry = yaml.safe_load((DIVIDER / "entry.yaml").read_text())
    cfg = entry["divider"]["tool"]["ngspice"]
    if script:
        shutil.copy(SCRIPTS / script, blk / "cace/scripts" / script)
        cfg["script"] = script
        entry["divider"]["spec"]["vdiv_mean"] = {"display": "Mean divider output", "unit": "mV"}
        entry["divider"]["spec"]["rtop_seen"] = {"display": "rtop as the script saw it"}
    if svars is not None and script:
        cfg["script_variables"] = svars
    if dut_filter:
        cfg["dut_filter"] = dut_filter
    ds["parameters"] = entry
    ds_path.write_text(yaml.safe_dump(ds, sort_keys=False, allow_unicode=True))
    return ds_path


def _script_recs(res):
    return sorted((r["param"], r["conditions"]["rtop"], r["value"], r["unit"])
                  for r in res.values if r["param"] in DIV_SVARS)


def test_script_values_on_both_paths(tmp_path):
    ds_path = _divider_block(tmp_path, "good.py")
    assert bench.cace_reader_verdict(ds_path) is None
    run = bench.run_runner(ds_path, tmp_path / "run", 2)
    cace = bench.run_cace(ds_path, tmp_path / "cace", 2)
    # one record per script variable and simulation, with that simulation's conditions; the
    # divider's mean output over the lines (vid, -vid, 2 vid, -2 vid) is vcm * 1k / (1k + rtop)
    got = _script_recs(run)
    assert got == _script_recs(cace)
    assert [g[:2] + g[3:] for g in got] == [("rtop_seen", 1000.0, ""), ("rtop_seen", 3000.0, ""),
                                             ("vdiv_mean", 1000.0, "mV"), ("vdiv_mean", 3000.0, "mV")]
    assert [g[2] for g in got] == [1000.0, 3000.0, pytest.approx(425.0, rel=1e-5),
                                   pytest.approx(212.5, rel=1e-5)]
    for r in run.values:
        if r["param"] in DIV_SVARS:
            assert "vid" in r["conditions"] and r["conditions"]["vid"] == 0.005  # the run's vid
    assert cace.tool_status["vdiv_mean"] == "Pass"
    assert run.notes[-1] == "2 post-processing script calls"
    # the data-file columns' records are there as before
    assert len([r for r in run.values if r["param"] in ("vdiv", "gain")]) == 16


def test_garbled_script_stops_both_paths(tmp_path):
    ds_path = _divider_block(tmp_path, "garbled.py")
    with pytest.raises(bench.BenchError, match="script .*garbled.py: does not load"):
        bench.run_runner(ds_path, tmp_path / "run", 2)
    with pytest.raises(bench.BenchError, match="CACE exited 1"):
        bench.run_cace(ds_path, tmp_path / "cace", 2)


@pytest.mark.parametrize("script,svars,why", [
    ("good.py", None, "script good.py without script_variables"),
    ("good.py", ["vdiv_mean", "vdiv"], "script variable(s) ['vdiv'] also name a data-file column"),
    ("good.py", ["vdiv_mean", "rtop"], "script variable(s) ['rtop'] also name a data-file column or a condition"),
    ("good.py", ["vdiv_mean", "no_spec"], "script variable no_spec has no entry under spec"),
])
def test_script_config_refused_before_any_run(tmp_path, script, svars, why):
    ds_path = _divider_block(tmp_path, script, svars)
    for run in (bench.run_runner, bench.run_cace):
        with pytest.raises(bench.BenchError) as e:
            run(ds_path, tmp_path / run.__name__, 1)
        assert why in str(e.value)
        assert not list((tmp_path / run.__name__).glob("*/sims")) and not list(
            (tmp_path / run.__name__).glob("*/comparator/runs"))


def test_missing_script_file_refused(tmp_path):
    ds_path = _divider_block(tmp_path, "good.py")
    (ds_path.parent / "scripts/good.py").unlink()
    for run in (bench.run_runner, bench.run_cace):
        with pytest.raises(bench.BenchError, match="parameter divider: script not found: .*cace/scripts/good.py"):
            run(ds_path, tmp_path / run.__name__, 1)


def test_script_variables_without_a_script_refused(tmp_path):
    ds_path = _divider_block(tmp_path)
    ds = yaml.safe_load(ds_path.read_text())
    ds["parameters"]["divider"]["tool"]["ngspice"]["script_variables"] = ["vdiv_mean"]
    ds_path.write_text(yaml.safe_dump(ds, sort_keys=False, allow_unicode=True))
    with pytest.raises(bench.BenchError, match=re.escape("script_variables ['vdiv_mean'] without a script")):
        bench.run_runner(ds_path, tmp_path / "run", 1)


# ---------------------------------------------------------------------------------------------
# The DUT hook (runner path only)
# ---------------------------------------------------------------------------------------------

HOOK_CALLS = []


def hook_marked_copy(dut, rdir, conditions, env):
    """Test hook: the DUT netlist copied into the simulation's folder with a marker line."""
    HOOK_CALLS.append((Path(dut), Path(rdir), dict(conditions), "PDK_ROOT" in env))
    out = Path(rdir) / "dut_marked.spice"
    out.write_text(f"* marked by the test hook at rtop {conditions['rtop']}\n" + Path(dut).read_text())
    return out


def hook_missing_file(dut, rdir, conditions, env):
    return Path(rdir) / "not_written.spice"


def hook_raises(dut, rdir, conditions, env):
    raise RuntimeError("noise sizing failed (planted by this test)")


def hook_wrong_pins(dut, rdir, conditions, env):
    out = Path(rdir) / "swapped.spice"
    out.write_text(Path(dut).read_text().replace(".subckt comparator inp inn ", ".subckt comparator inn inp ", 1))
    return out


def hook_returns_none(dut, rdir, conditions, env):
    return None


def test_dut_filter_netlist_is_what_the_bench_includes(tmp_path):
    HOOK_CALLS.clear()
    ds_path = _divider_block(tmp_path, dut_filter="test_offset_bench:hook_marked_copy", include_dut=True)
    res = bench.run_runner(ds_path, tmp_path / "run", 2)
    assert len(HOOK_CALLS) == 2
    nets = sorted(res.run_dir.glob("sims/*/tb_divider.spice"))
    assert len(nets) == 2
    for net in nets:
        marked = net.parent / "dut_marked.spice"
        assert f".include {marked}\n" in net.read_text()
        assert marked.read_text().startswith("* marked by the test hook at rtop ")
    dut, rdir, conds, has_env = HOOK_CALLS[0]
    assert dut.name == "comparator.spice" and rdir.parent.name == "sims" and has_env
    # conditions in the datasheet's unit (rtop in kΩ, vcm in V), reserved names as the template gets them
    assert conds["rtop"] in (1, 3) and conds["vcm"] == 0.85 and conds["DUT_path"] == str(dut)
    assert len(res.values) == 16


@pytest.mark.parametrize("hook,why", [
    ("hook_missing_file", "returned {rdir}/not_written.spice, which is not a file"),
    ("hook_raises", "failed in {rdir}: RuntimeError: noise sizing failed (planted by this test)"),
    ("hook_wrong_pins", "pins ['inn', 'inp', 'clk', 'rstn', 'outp', 'outn', 'vdd', 'vlat', 'vss'] are not the symbol's"),
    ("hook_returns_none", "returned None in {rdir}, not a netlist path"),
])
def test_dut_filter_bad_result_is_a_clear_error(tmp_path, hook, why):
    ds_path = _divider_block(tmp_path, dut_filter=f"test_offset_bench:{hook}", include_dut=True)
    with pytest.raises(bench.BenchError) as e:
        bench.run_runner(ds_path, tmp_path / "run", 1)
    rdir = next((tmp_path / "run").glob("runner_*/sims/tb_divider_000"))
    assert f"dut_filter test_offset_bench:{hook} " in str(e.value)
    assert why.format(rdir=rdir) in str(e.value)


@pytest.mark.parametrize("spec,why", [
    ("test_offset_bench.hook_marked_copy", "is not 'module:function'"),
    ("no_such_module_here:f", "module no_such_module_here does not import: ModuleNotFoundError"),
    ("test_offset_bench:no_such_hook", "test_offset_bench has no function no_such_hook"),
])
def test_dut_filter_that_cannot_run_is_refused_before_any_simulation(tmp_path, spec, why):
    ds_path = _divider_block(tmp_path, dut_filter=spec, include_dut=True)
    with pytest.raises(bench.BenchError, match=re.escape(why)):
        bench.run_runner(ds_path, tmp_path / "run", 1)
    assert not list((tmp_path / "run").glob("*/sims"))


def test_cace_path_refuses_a_dut_filter(tmp_path):
    ds_path = _divider_block(tmp_path, dut_filter="test_offset_bench:hook_marked_copy", include_dut=True)
    with pytest.raises(bench.BenchError, match="parameter divider runs on the runner path only: .*dut_filter"):
        bench.run_cace(ds_path, tmp_path / "cace", 1)
    assert not list((tmp_path / "cace").glob("*/comparator/runs"))


# ---------------------------------------------------------------------------------------------
# The bench itself (short runs: 2 or 3 samples at tt, 27 °C)
# ---------------------------------------------------------------------------------------------

SHORT = dict(params=["offset"], conditions={"samples": [3], "vcm": [0.70]}, corner="tt", temperature=27)


def test_bench_short_run_gives_its_samples_and_figure(tmp_path):
    res = bench.run_runner(DS, tmp_path / "run", 1, **SHORT)
    by = {}
    for r in res.values:
        by.setdefault(r["param"], []).append(r)
    assert [r["conditions"]["seed"] for r in by["trip"]] == [1.0, 2.0, 3.0]
    assert all(r["value"] == 1 for r in by["inrange"]) and all(r["value"] == 0 for r in by["undecided"])
    for t, lo, hi in zip(by["trip"], by["lo"], by["hi"]):
        assert hi["value"] - lo["value"] == pytest.approx(0.1, abs=1e-9)  # mV: the bracket
        assert t["value"] == pytest.approx((lo["value"] + hi["value"]) / 2, abs=1e-9)
        assert abs(t["value"]) < 50  # mV: a mismatch offset, far inside the range
    trips = [r["value"] for r in by["trip"]]
    assert len(set(trips)) == 3  # each seed draws its own mismatch
    mean = sum(trips) / 3
    sigma = math.sqrt(sum((t - mean) ** 2 for t in trips) / 2)
    assert [r["value"] for r in by["offset"]] == [pytest.approx(abs(mean) + 3 * sigma, rel=1e-5)]
    assert by["offset"][0]["conditions"]["samples"] == 3.0 and by["offset"][0]["conditions"]["seed"] == 1.0
    assert res.notes[-2:] == ["1 ngspice runs for 1 parameter condition sets", "1 post-processing script calls"]


def test_bench_flags_a_sample_whose_decision_never_flips(tmp_path):
    # a DUT whose two input devices have their gates on vlat: vid reaches neither, the decision
    # is the mismatch's alone and stays the same over the whole range
    text = (REPO / "comparator/netlist/comparator.spice").read_text()
    assert text.count("XM1 sn inp tail ") == text.count("XM2 sp inn tail ") == 1
    dut = tmp_path / "comparator_no_input.spice"
    dut.write_text(text.replace("XM1 sn inp tail ", "XM1 sn vlat tail ").replace("XM2 sp inn tail ", "XM2 sp vlat tail "))
    res = bench.run_runner(DS, tmp_path / "run", 1, dut_netlist=dut,
                           **{**SHORT, "conditions": {"samples": [2], "vcm": [0.70]}})
    inr = [r["value"] for r in res.values if r["param"] == "inrange"]
    trips = [r["value"] for r in res.values if r["param"] == "trip"]
    assert inr == [0, 0]
    assert all(abs(t) == pytest.approx(409.55) for t in trips)  # mV: the last bracket at the range's end


def test_bench_writes_no_line_for_a_transient_that_stopped_short(tmp_path):
    # a copy of the bench whose transients stop at half their stop time: every sample is spoilt,
    # the bench writes no data line and the run is an error, not a figure
    blk = tmp_path / "comparator"
    shutil.copytree(REPO / "comparator", blk, ignore=shutil.ignore_patterns("runs"))
    tb = blk / "xschem/tb_offset.sch"
    text = tb.read_text()
    assert text.count("tran $&tstep $&tstop\n") == 1
    tb.write_text(text.replace("tran $&tstep $&tstop\n", "let thalf = tstop/2\n    tran $&tstep $&thalf\n"))
    with pytest.raises(bench.BenchError, match="result file missing"):
        bench.run_runner(blk / "cace/comparator.yaml", tmp_path / "run", 1,
                         **{**SHORT, "conditions": {"samples": [2], "vcm": [0.70]}})
    log = next((tmp_path / "run").glob("runner_*/sims/tb_offset_000/ngspice_stdout.out")).read_text()
    assert log.count("a transient stopped before its stop time") == 2
