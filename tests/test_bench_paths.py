"""The datasheet's benches run through CACE or, forced or as fallback, through the runner; both
read the same xschem benches, give the same records, and the report says which path ran. A new
bench is an xschem testbench and a datasheet entry (tests/cases/bench/divider), with no Python."""
import shutil
import subprocess
import sys
from pathlib import Path

import pytest
import yaml

from conftest import REPO
from ufcimlatch import bench, signoff
from ufcimlatch.bench import cace_path, datafile, datasheet as dsh
from ufcimlatch.signoff import table
from ufcimlatch.spec import parse

DS = REPO / "comparator/cace/comparator.yaml"
BENCH_CASES = REPO / "tests/cases/bench"
DIVIDER = BENCH_CASES / "divider"


def _copy_block(tmp_path):
    dst = tmp_path / "comparator"
    shutil.copytree(REPO / "comparator", dst, ignore=shutil.ignore_patterns("runs"))
    return dst


def _divider_block(tmp_path, only=False, edit=None):
    """A copy of the block with the test bench tb_divider.sch in its xschem/ and the entry of
    tests/cases/bench/divider/entry.yaml added to its datasheet (`only`: the datasheet's other
    parameters removed); `edit(ds)` may change the datasheet dict first. Returns the datasheet."""
    blk = _copy_block(tmp_path)
    shutil.copy(DIVIDER / "tb_divider.sch", blk / "xschem" / "tb_divider.sch")
    ds_path = blk / "cace" / "comparator.yaml"
    ds = yaml.safe_load(ds_path.read_text())
    entry = yaml.safe_load((DIVIDER / "entry.yaml").read_text())
    ds["parameters"] = entry if only else {**ds["parameters"], **entry}
    if edit:
        edit(ds)
    ds_path.write_text(yaml.safe_dump(ds, sort_keys=False, allow_unicode=True))
    return ds_path


# ---------------------------------------------------------------------------------------------
# The two paths on the committed datasheet, and the fallback
# ---------------------------------------------------------------------------------------------

@pytest.mark.proves('sky130A/comparator: Datasheet: a CACE datasheet that drives its xschem benches')
@pytest.mark.proves('sky130A/comparator: Datasheet: the same benches under plain ngspice from a Python runner where CACE fails, and the report says which path ran')
def test_runner_path_forced_agrees_with_cace(tmp_path, signoff_sky130):
    # CACE ran the schematic's benches; the noise bench (a dut_filter) ran on the runner path
    assert signoff_sky130["bench_path"]["schematic"] == "cace+runner"
    key = lambda r: (r["corner"], r["temp"], r.get("vcm"))  # noqa: E731
    # the runner on the delay bench at the slowest corner and temperature (its three vcm), against
    # the sign-off's CACE figures at the same points
    cace_rows = {key(r): r for r in signoff_sky130["rows"] if r["row"] == "delay" and r["view"] == "schematic"
                 and (r["corner"], r["temp"]) == ("ss", -40.0)}
    res = signoff.run_bench(tmp_path, "runner", 2, params=["delay"],
                            conditions={"corner": ["ss"], "temperature": [-40]})
    assert res.path == "runner" and res.fallback_reason is None
    rows, _ = signoff.judge_bench(parse(), "sky130A", res, "schematic")
    runner_rows = {key(r): r for r in rows if r["row"] == "delay"}
    assert runner_rows and runner_rows.keys() == cace_rows.keys()
    for k, r in runner_rows.items():
        assert r["path"] == "runner"
        assert r["value"] == pytest.approx(cace_rows[k]["value"], rel=2e-3), k


@pytest.mark.proves('sky130A/comparator: Datasheet: the same benches under plain ngspice from a Python runner where CACE fails, and the report says which path ran')
def test_cace_failure_falls_back_to_runner(tmp_path, monkeypatch):
    def broken(*a, **k):
        raise bench.BenchError("cace exited 1 (planted by this test)")
    monkeypatch.setattr(bench, "run_cace", broken)
    # the fallback itself, on a datasheet whose one bench is the small test bench
    monkeypatch.setattr(signoff, "DATASHEET", _divider_block(tmp_path, only=True))
    res = signoff.run_bench(tmp_path / "run", "cace", 2)
    assert res.path == "runner" and "planted by this test" in res.fallback_reason
    assert {r["parameter"] for r in res.values} == {"divider"}
    rows, checks = signoff.judge_bench(parse(), "sky130A", res, "schematic")
    R = {"kit": "sky130A", "block": "comparator", "commit": "-", "spec": "-", "rows": rows, "checks": checks,
         "bench_path": {"schematic": res.path, "fallback_reason": res.fallback_reason}}
    t = table(R)
    assert "bench path: schematic=runner" in t and "fallback because CACE failed" in t


@pytest.mark.proves('sky130A/comparator: Datasheet: the same benches under plain ngspice from a Python runner where CACE fails, and the report says which path ran')
def test_cli_reports_the_path_that_ran(tmp_path):
    # one condition of the delay bench through the bench command line's runner path
    p = subprocess.run([sys.executable, "-m", "ufcimlatch.bench", "runner", "-j", "1", "-p", "delay",
                        "--corner", "tt", "--temperature", "27", "--cond", "vcm=0.85",
                        "--workdir", str(tmp_path)], cwd=REPO, capture_output=True, text=True, timeout=900)
    assert p.returncode == 0, p.stdout + p.stderr
    assert p.stdout.startswith("path=runner view=schematic")
    assert len([ln for ln in p.stdout.splitlines() if ln.split()[:2] == ["delay", "delay"]]) == 2


# ---------------------------------------------------------------------------------------------
# A new bench: an xschem testbench and a datasheet entry, no Python
# ---------------------------------------------------------------------------------------------

def _recs(res):
    return sorted((r["parameter"], r["param"], r["conditions"]["rtop"], r["conditions"]["vid"],
                   r["value"], r["unit"]) for r in res.values)


@pytest.mark.proves('sky130A/comparator: Datasheet: a CACE datasheet that drives its xschem benches')
def test_new_bench_is_a_testbench_and_a_datasheet_entry(tmp_path):
    """tb_divider.sch and its entry, never seen by the package: both paths run it (with the
    rtop enumeration overridden) and give the same records, one per line and result."""
    ds_path = _divider_block(tmp_path)
    assert bench.cace_reader_verdict(ds_path) is None
    kw = dict(params=["divider"], conditions={"rtop": [2, 3]})
    run = bench.run_runner(ds_path, tmp_path / "run", 2, **kw)
    cace = bench.run_cace(ds_path, tmp_path / "cace", 2, **kw)
    # four lines per run (vid, -vid, 2 vid, -2 vid), two results per line, two runs (rtop 2, 3 kΩ)
    assert len(run.values) == len(cace.values) == 16
    assert _recs(run) == _recs(cace)
    for r in run.values:
        c = r["conditions"]
        assert r["parameter"] == "divider" and c["rtop"] in (2000.0, 3000.0)
        assert c["vid"] in (0.005, -0.005, 0.01, -0.01)
        ratio = 1000.0 / (1000.0 + c["rtop"])
        if r["param"] == "gain":
            assert r["unit"] == "" and r["value"] == pytest.approx(ratio, rel=1e-5)  # ngspice echo: 6 digits
        else:  # no limit, unit mV: the divider's output in mV
            assert r["param"] == "vdiv" and r["unit"] == "mV"
            assert r["value"] == pytest.approx((c["vcm"] + c["vid"]) * ratio * 1e3, rel=1e-5)
    # CACE ran the reduced datasheet (only divider, rtop 2 and 3) and accepted the result
    # without limits (display and unit only): summary.md has its row
    assert cace.tool_status == {"vdiv": "Pass", "gain": "Pass"}
    assert cace.limits == {"vdiv": {"min": None, "max": None}, "gain": {"min": 0.2, "max": 0.6}}
    csv = (cace.run_dir / "parameters/divider/simulation_summary.csv").read_text()
    assert "\u2026" in csv  # more lines than CACE shows: the data files gave the values
    assert run.notes[-1] == "2 ngspice runs for 2 parameter condition sets"


def test_parameters_sharing_a_bench_share_its_runs(tmp_path):
    def twin(ds):
        p = yaml.safe_load(yaml.safe_dump(ds["parameters"]["divider"]))
        p["spec"] = {"gain": p["spec"]["gain"]}
        p["tool"]["ngspice"]["variables"] = ["vid", None, "gain"]
        ds["parameters"]["divider_gain"] = p
    res = bench.run_runner(_divider_block(tmp_path, only=True, edit=twin), tmp_path / "run", 2)
    assert res.notes[-1] == "2 ngspice runs for 4 parameter condition sets"
    assert sorted({(r["parameter"], r["param"]) for r in res.values}) == [
        ("divider", "gain"), ("divider", "vdiv"), ("divider_gain", "gain")]
    assert len(res.values) == 24


def test_temperature_override_reaches_the_netlist(tmp_path):
    res = bench.run_runner(_divider_block(tmp_path), tmp_path / "run", 2, temperature=85.0,
                           params=["divider"], conditions={"rtop": [1]})
    assert {r["conditions"]["temperature"] for r in res.values} == {85.0}
    nets = list(res.run_dir.glob("sims/*/tb_divider.spice"))
    assert len(nets) == 1 and ".temp 85\n" in nets[0].read_text()


@pytest.mark.parametrize("kw,why", [
    (dict(params=["no_such"]), "parameter(s) ['no_such'] not in the datasheet"),
    (dict(params=["area"]), "parameter(s) ['area'] are not measured by a bench"),
    (dict(params=[]), "no parameter selected"),
    (dict(params=["divider"], corner="tt"), "condition(s) ['corner'] are used by no selected bench"),
    (dict(params=["divider"], temperature=27, conditions={"temperature": [85]}),
     "condition temperature given both as temperature= and in conditions"),
    (dict(params=["divider"], conditions={"rtop": []}), "condition rtop: give a non-empty list"),
    (dict(params=["divider"], conditions={"rtop": 2}), "condition rtop: give a non-empty list"),
])
def test_bad_selection_is_a_clear_error(tmp_path, kw, why):
    ds_path = _divider_block(tmp_path)
    for fn in (bench.run_runner, bench.run_cace):
        with pytest.raises(bench.BenchError) as e:
            fn(ds_path, tmp_path / "run", 1, **kw)
        assert why in str(e.value)


def test_selection_keeps_the_unit_and_the_rest():
    ds = {"paths": {"templates": "."}, "default_conditions": {"vid": {"unit": "mV", "typical": 5}},
          "parameters": {
              "a": {"tool": {"ngspice": {"template": "tb_divider.sch"}},
                    "conditions": {"rtop": {"unit": "kΩ", "enumerate": [1, 3]}}},
              "b": {"tool": {"ngspice": {"template": "tb_divider.sch"}}},
              "area": {"tool": "magic_area"}}}
    out = dsh.select(ds, DIVIDER, ["a"], {"rtop": [7], "vid": [1, 2]})
    assert list(out["parameters"]) == ["a"]
    assert out["parameters"]["a"]["conditions"] == {"rtop": {"unit": "kΩ", "enumerate": [7]},
                                                    "vid": {"enumerate": [1, 2]}}
    text = (DIVIDER / "tb_divider.sch").read_text()
    assert [(n, v, u) for n, v, u in dsh.conditions_for(out, "a", text) if n in ("rtop", "vid")] == [
        ("rtop", [7], "kΩ"), ("vid", [1, 2], "mV")]
    assert ds["parameters"]["a"]["conditions"]["rtop"]["enumerate"] == [1, 3]  # the input is kept
    assert list(dsh.select(ds, DIVIDER)["parameters"]) == ["a", "b", "area"]


# ---------------------------------------------------------------------------------------------
# DUT netlists
# ---------------------------------------------------------------------------------------------

def _first_bench():
    return next(iter(dsh.bench_params(yaml.safe_load(DS.read_text()))))


def test_dut_with_wrong_pins_is_a_clear_error(tmp_path):
    bad = tmp_path / "dut.spice"
    bad.write_text(".subckt comparator inp inn clk outp outn vdd vss\n.ends\n")
    with pytest.raises(bench.BenchError, match="pins .* differ from"):
        bench.run_runner(DS, tmp_path / "run", 1, dut_netlist=bad)


def test_dut_pins_in_another_order_need_reorder_pins(tmp_path):
    src = (REPO / "comparator/netlist/comparator.spice").read_text()
    swapped = src.replace(".subckt comparator inp inn ", ".subckt comparator inn inp ", 1)
    assert swapped != src
    notes = []
    with pytest.raises(bench.BenchError, match="pass reorder_pins=True"):
        bench.netlist.prepare_dut(_write(tmp_path / "d.spice", swapped), tmp_path / "o.spice", notes)
    out = bench.netlist.prepare_dut(tmp_path / "d.spice", tmp_path / "o.spice", notes, reorder_pins=True)
    assert ".subckt comparator " + " ".join(bench.PIN_ORDER) in out.read_text()
    assert notes and "reordered" in notes[0]


def _write(path, text):
    path.write_text(text)
    return path


def test_dut_that_crashes_ngspice_is_a_clear_error(tmp_path):
    bad = tmp_path / "dut.spice"
    bad.write_text(".subckt comparator inp inn clk rstn outp outn vdd vlat vss\n"
                   "XM1 outp inp vss vss no_such_model_anywhere L=0.35 W=1\n.ends\n")
    with pytest.raises(bench.BenchError, match="ngspice exited"):
        bench.run_runner(DS, tmp_path / "run", 2, dut_netlist=bad, params=[_first_bench()],
                         corner="tt", temperature=27)


def test_committed_netlist_is_the_schematics_export(tmp_path):
    out = bench.export_netlist(REPO / "comparator/xschem/comparator.sch", tmp_path / "comparator.spice", "sky130A")
    assert out.read_text() == (REPO / "comparator/netlist/comparator.spice").read_text()


# ---------------------------------------------------------------------------------------------
# Bench data files and the records made from them
# ---------------------------------------------------------------------------------------------

VARS = [None, "t_delay", "sign_ok", None, None]
VARS6 = ["vid", "delay", "sign_ok", "dv_out", "vwrong", "vright"]


def test_bench_data_file_read():
    got = datafile.read_data_file(BENCH_CASES / "good.data", VARS)
    assert got == [{"t_delay": 1.40997e-09, "sign_ok": 1.0}]


def test_bench_data_file_of_several_lines_read():
    got = datafile.read_data_file(BENCH_CASES / "lines.data", VARS6)
    assert [ln["vid"] for ln in got] == [0.005, -0.005, 0.005]
    assert [ln["delay"] for ln in got] == [7.1234e-10, 7.0011e-10, 7.1301e-10]
    assert got[1] == {"vid": -0.005, "delay": 7.0011e-10, "sign_ok": 1.0, "dv_out": 0.349,
                      "vwrong": 0.0099, "vright": 1.19999}


@pytest.mark.parametrize("case,vars_,why", [
    ("empty", VARS, "empty.data: no data line"),
    ("truncated", VARS, "truncated.data:1: 2 columns, the datasheet names 5"),
    ("nan", VARS, "nan.data:1: value 'nan' of t_delay is not finite"),
    ("garbled", VARS, "garbled.data:1: value 'yes' of sign_ok is not a number"),
    ("extra_column", VARS, "extra_column.data:1: 6 columns, the datasheet names 5"),
    ("missing", VARS, "result file missing"),
    ("short_line", VARS6, "short_line.data:2: 4 columns, the datasheet names 6"),
    ("empty_field", VARS6, "empty_field.data:2: an empty field among the columns"),
])
def test_bench_data_file_bad_raises(case, vars_, why):
    with pytest.raises(bench.BenchError) as e:
        datafile.read_data_file(BENCH_CASES / f"{case}.data", vars_)
    assert why in str(e.value)


UNITS6 = {"delay": "ns", "sign_ok": "", "dv_out": "mV", "vwrong": "V", "vright": "V"}


def test_records_one_per_line_and_result_with_the_lines_condition():
    lines = datafile.read_data_file(BENCH_CASES / "lines.data", VARS6)
    run = {"corner": "tt", "temperature": 27.0, "vid": 0.005, "vcm": 0.85}
    recs = datafile.records("delay", lines, run, UNITS6)
    assert len(recs) == 15 and {r["parameter"] for r in recs} == {"delay"}
    assert [r["param"] for r in recs[:5]] == ["delay", "sign_ok", "dv_out", "vwrong", "vright"]
    second = [r for r in recs if r["param"] == "delay"][1]
    assert second == {"param": "delay", "parameter": "delay", "value": pytest.approx(0.70011),
                      "unit": "ns", "conditions": {"corner": "tt", "temperature": 27.0,
                                                   "vid": -0.005, "vcm": 0.85}}
    assert [r["value"] for r in recs if r["param"] == "dv_out"] == pytest.approx([352, 349, 351])
    assert run["vid"] == 0.005  # the run's conditions are not changed


def test_records_hold_what_the_bench_wrote_for_no_decision():
    # the bench writes delay 1 s and sign_ok 0 when the expected output never crossed; the
    # record holds 1e9 ns (past any limit), no result is read otherwise than its number
    lines = datafile.read_data_file(BENCH_CASES / "no_decision.data", VARS6)
    recs = datafile.records("delay", lines, {}, UNITS6)
    assert [(r["param"], r["value"]) for r in recs if r["conditions"]["vid"] < 0][:2] == [
        ("delay", pytest.approx(1e9)), ("sign_ok", 0.0)]


def test_every_result_variable_needs_a_spec_entry():
    ds = {"default_conditions": {"vid": {"unit": "mV", "typical": 5}},
          "parameters": {"delay": {"spec": {"delay": {"unit": "ns", "maximum": {"value": 3}},
                                            "sign_ok": {"display": "Sign"}},
                                   "tool": {"ngspice": {"variables": ["vid", "delay", "sign_ok", None]}}}}}
    assert dsh.result_units(ds, "delay") == {"delay": "ns", "sign_ok": ""}
    ds["parameters"]["delay"]["tool"]["ngspice"]["variables"][3] = "vwrong"
    with pytest.raises(bench.BenchError, match="variable vwrong has no entry under spec"):
        dsh.result_units(ds, "delay")
    ds["parameters"]["delay"]["spec"]["vwrong"] = {"display": "Wrong output", "unit": "furlong"}
    with pytest.raises(bench.BenchError, match="'furlong' is not one this module converts"):
        dsh.result_units(ds, "delay")


# ---------------------------------------------------------------------------------------------
# CACE's own outputs (formats of CACE 2.13, see comparator/bench/README.md): summary.md and
# parameters/<param>/simulation_summary.csv. The good cases are the files of one CACE run of
# this datasheet; the others are those files damaged.
# ---------------------------------------------------------------------------------------------

def test_cace_summary_one_result_of_two_parameters():
    """A curve measured at two conditions is one result of two parameters: two rows are expected,
    and a third, or only one, is refused."""
    case = BENCH_CASES / "cace_summary_one_result_of_two_parameters.md"
    got = datafile.parse_cace_summary(case, ["t_delay", "t_delay", "sign_ok"])
    assert got == {"t_delay": "Pass", "sign_ok": "Pass", "area": "Skip"}
    with pytest.raises(bench.BenchError, match="a second row for result t_delay"):
        datafile.parse_cace_summary(case, ["t_delay", "sign_ok"])
    with pytest.raises(bench.BenchError, match=r"no row for t_delay \(2 of 3 rows\)"):
        datafile.parse_cace_summary(case, ["t_delay"] * 3)


def test_cace_summary_read():
    got = datafile.parse_cace_summary(BENCH_CASES / "cace_summary_good.md", ["t_delay", "sign_ok"])
    assert got == {"t_delay": "Pass", "sign_ok": "Pass", "area": "Skip"}


@pytest.mark.parametrize("case,why", [
    ("missing", "CACE summary missing"),
    ("empty", "no CACE summary table"),
    ("garbled", "cace_summary_garbled.md:8: summary row has no table form"),
    ("row_missing", "no row for sign_ok"),
    ("bad_status", "cace_summary_bad_status.md:8: summary row with result 't_delay' and status 'Maybe'"),
])
def test_cace_summary_bad_raises(case, why):
    with pytest.raises(bench.BenchError) as e:
        datafile.parse_cace_summary(BENCH_CASES / f"cace_summary_{case}.md", ["t_delay", "sign_ok"])
    assert why in str(e.value)


VARS_DELAY = [None, "t_delay", None, None, None]


def test_cace_simulation_summary_read():
    got = datafile.read_simulation_summary(BENCH_CASES / "sim_summary_good.csv", VARS_DELAY, 2)
    assert got == [(0, {"t_delay": (["1.410e-09"], False)}), (1, {"t_delay": (["1.410e-09"], False)})]


def test_cace_simulation_summary_lists_read():
    got = datafile.read_simulation_summary(BENCH_CASES / "sim_summary_lists.csv",
                                           ["vid", "delay", "sign_ok", None], 1)
    assert got == [(0, {"vid": (["5.000e-03", "-5.000e-03", "5.000e-03"], False),
                        "delay": (["7.123e-10", "7.001e-10", "7.130e-10"], False),
                        "sign_ok": (["1.000", "1.000", "1.000"], False)})]
    # vid both a varied condition and a variable (a curve over vid): the last columns are the variables
    got = datafile.read_simulation_summary(BENCH_CASES / "sim_summary_vid_twice.csv", ["vid", "delay_od"], 2)
    assert got[0] == (0, {"vid": (["5.000e-03", "-5.000e-03", "5.000e-03"], True),
                          "delay_od": (["7.123e-10", "7.001e-10", "7.130e-10"], True)})
    assert got[1][1]["delay_od"] == (["5.100e-10", "5.000e-10"], False)


@pytest.mark.parametrize("case,why", [
    ("missing", "CACE wrote no"),
    ("empty", "sim_summary_empty.csv is empty"),
    ("garbled", "sim_summary_garbled.csv:3: 2 fields, the header has 3"),
    ("row_missing", "runs [0], the datasheet's condition sets give [0, 1] (missing [1]"),
    ("not_a_number", "sim_summary_not_a_number.csv:3: t_delay='1.410e-O9' is not a number"),
    ("nan", "t_delay='nan' is not finite"),
])
def test_cace_simulation_summary_bad_raises(case, why):
    with pytest.raises(bench.BenchError) as e:
        datafile.read_simulation_summary(BENCH_CASES / f"sim_summary_{case}.csv", VARS_DELAY, 2)
    assert why in str(e.value)


def test_cace_simulation_summary_garbled_list_raises():
    with pytest.raises(bench.BenchError, match="sim_summary_list_garbled.csv:2: delay='' is not a number"):
        datafile.read_simulation_summary(BENCH_CASES / "sim_summary_list_garbled.csv",
                                         ["vid", "delay", "sign_ok", None], 1)


def _lines(delays):
    return [{"vid": 0.005 * (-1) ** k, "delay": d} for k, d in enumerate(delays)]


def test_cace_shown_values_held_against_the_data_file():
    datafile.hold_shown("run_0", {"delay": (["7.123e-10", "7.001e-10"], False)}, _lines([7.1234e-10, 7.0011e-10]))
    datafile.hold_shown("run_0", {"delay": (["7.123e-10", "7.001e-10", "7.130e-10"], True)},
                        _lines([7.1234e-10, 7.0011e-10, 7.1301e-10, 9.9e-10]))
    datafile.hold_shown("run_0", {"vid": (["5.000e-03", "-5.000e-03"], False)}, _lines([1, 2]))


@pytest.mark.parametrize("shown,delays,why", [
    # one shown value differs while the others agree
    ((["7.123e-10", "7.002e-10", "7.130e-10"], False), [7.1234e-10, 7.0011e-10, 7.1301e-10],
     "delay value 2: the summary shows 7.002e-10, the data file has 7.0011e-10"),
    # the first value past CACE's rounding
    ((["7.124e-10"], False), [7.1234e-10], "delay value 1: the summary shows 7.124e-10"),
    ((["7.123e-10", "7.001e-10"], False), [7.1234e-10, 7.0011e-10, 7.1301e-10],
     "the summary shows 2 value(s), the data file has 3 line(s)"),
    ((["7.123e-10", "7.001e-10", "7.130e-10"], True), [7.1234e-10, 7.0011e-10, 7.1301e-10],
     "the summary shows 3 value(s) and …, the data file has 3 line(s)"),
    ((["7.123e-10", "7.001e-10"], True), [7.1234e-10, 7.0011e-10, 7.1301e-10, 1e-9],
     "the summary shows 2 value(s) and …, the data file has 4 line(s)"),
])
def test_cace_shown_values_that_differ_raise(shown, delays, why):
    with pytest.raises(bench.BenchError) as e:
        datafile.hold_shown("run_0", {"delay": shown}, _lines(delays))
    assert why in str(e.value)


# ---------------------------------------------------------------------------------------------
# Tools missing from PATH, and tools that hang
# ---------------------------------------------------------------------------------------------

TOOLS = ("ngspice", "xschem", "cace")


def _path_without(tmp_path, tool):
    """A PATH with the other tools (as links) and the basic commands, but not `tool`."""
    import os
    bindir = tmp_path / "bin"
    bindir.mkdir()
    for t in TOOLS:
        if t != tool:
            (bindir / t).symlink_to(shutil.which(t))
    path = os.pathsep.join([str(bindir), "/usr/bin", "/bin"])
    for d in path.split(os.pathsep):
        assert not (Path(d) / tool).exists(), f"{tool} is in {d}: choose another PATH for this test"
    return path


@pytest.mark.parametrize("tool", TOOLS)
def test_missing_tool_is_a_clear_error(tmp_path, monkeypatch, tool):
    monkeypatch.setenv("PATH", _path_without(tmp_path, tool))
    with pytest.raises(bench.BenchError) as e:
        if tool == "cace":
            # the noise bench runs on the runner path only (a dut_filter): CACE gets the others
            bench.run_cace(DS, tmp_path / "run", 1, params=["delay"])
        else:
            bench.run_runner(DS, tmp_path / "run", 1)
    assert f"{tool} not found on PATH" in str(e.value)


def test_export_without_xschem_is_a_clear_error(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", _path_without(tmp_path, "xschem"))
    with pytest.raises(bench.BenchError, match="xschem not found on PATH"):
        bench.export_netlist(REPO / "comparator/xschem/comparator.sch", tmp_path / "c.spice", "sky130A")


def _hanging(tmp_path, tool):
    """A fake `tool` first on PATH: it starts a child that sleeps, writes both pids, and waits."""
    import os
    bindir = tmp_path / "hang"
    bindir.mkdir()
    exe = bindir / tool
    exe.write_text("#!/bin/sh\n"
                   f"sleep 300 &\necho $$ $! > {tmp_path / (tool + '.pids')}\nwait\n")
    exe.chmod(0o755)
    return os.pathsep.join([str(bindir), os.environ["PATH"]])


def _gone(pid):
    import time
    for _ in range(50):
        try:
            state = Path(f"/proc/{pid}/stat").read_text().split(")")[-1].split()[0]
        except FileNotFoundError:
            return True
        if state == "Z":
            return True
        time.sleep(0.1)
    return False


@pytest.mark.parametrize("tool,const", [("ngspice", "NGSPICE_TIMEOUT_S"), ("xschem", "XSCHEM_TIMEOUT_S"),
                                        ("cace", "CACE_TIMEOUT_S")])
def test_hanging_tool_times_out_with_its_name(tmp_path, monkeypatch, tool, const):
    assert getattr(bench.tools, const) >= 120  # the real guards stay generous
    monkeypatch.setattr(bench.tools, const, 1)
    ds_path = _divider_block(tmp_path, only=True, edit=lambda ds: ds["parameters"]["divider"].update(
        conditions={"rtop": {"unit": "kΩ", "enumerate": [1]}}))
    monkeypatch.setenv("PATH", _hanging(tmp_path, tool))
    with pytest.raises(bench.BenchError) as e:
        if tool == "cace":
            bench.run_cace(ds_path, tmp_path / "run", 1)
        else:
            bench.run_runner(ds_path, tmp_path / "run", 1)
    what = {"ngspice": "ngspice timed out after 1 s", "xschem": "xschem export timed out after 1 s",
            "cace": "CACE timed out after 1 s"}[tool]
    assert what in str(e.value)
    pids = (tmp_path / f"{tool}.pids").read_text().split()
    assert all(_gone(int(p)) for p in pids), f"{tool} or its child still runs: {pids}"


# ---------------------------------------------------------------------------------------------
# Units, seed, kit
# ---------------------------------------------------------------------------------------------

@pytest.mark.parametrize("unit,factor", [("ns", 1e-9), ("mV", 1e-3), ("fF", 1e-15), ("ps", 1e-12),
                                         ("fJ", 1e-15), ("kΩ", 1e3), ("MHz", 1e6),
                                         ("°C", 1.0), ("V", 1.0), ("", 1.0), (None, 1.0), ("%", 0.01)])
def test_unit_factor_known(unit, factor):
    assert dsh.unit_factor(unit) == factor


@pytest.mark.parametrize("unit", ["furlong", "nsec", "mVolt", "%%", "µm²"])
def test_unit_factor_unknown_raises(unit):
    with pytest.raises(bench.BenchError, match="is not one this module converts"):
        dsh.unit_factor(unit)


def test_unit_cace_does_not_scale_is_noted():
    # CACE 2.13's spice_unit_convert knows no joule: it returns a value in fJ unscaled, so its
    # own status of an energy limit compares 250 with a figure in J; the CACE path says so
    ds = {"default_conditions": {}, "parameters": {"e": {
        "spec": {"energy": {"unit": "fJ", "maximum": {"value": 250}}, "delay": {"unit": "ns", "maximum": {"value": 3}},
                 "e_vdd": {"unit": "fJ"}},
        "tool": {"ngspice": {"variables": ["energy", "delay", "e_vdd"]}}}}}
    notes = cace_path._cace_unit_notes(ds)
    assert len(notes) == 1 and "unit 'fJ' of energy by 1, not 1e-15" in notes[0]


def test_unknown_condition_unit_stops_the_runner(tmp_path):
    def bad(ds):
        ds["parameters"]["divider"]["conditions"]["rtop"]["unit"] = "kiloohm"
    with pytest.raises(bench.BenchError, match="'kiloohm' is not one this module converts"):
        bench.run_runner(_divider_block(tmp_path, edit=bad), tmp_path / "run", 1, params=["divider"])


def _with_random(tmp_path, seed=None):
    """The divider bench prints CACE{random} into its netlist; the datasheet gets `seed`."""
    def add_seed(ds):
        if seed is not None:
            ds["default_conditions"]["seed"] = {"display": "Seed", "description": "Fixed seed", "typical": seed}
    ds_path = _divider_block(tmp_path, edit=add_seed)
    sch = ds_path.parent.parent / "xschem/tb_divider.sch"
    text = sch.read_text()
    anchor = ".temp CACE\\{temperature\\}"
    assert anchor in text
    sch.write_text(text.replace(anchor, anchor + "\n* random: CACE\\{random\\}", 1))
    return ds_path


def test_datasheet_seed_read():
    ds = {"parameters": {"p": {"conditions": {}}}, "default_conditions": {"seed": {"typical": 1234}}}
    assert dsh.datasheet_seed(ds, "p") == 1234
    ds["parameters"]["p"]["conditions"]["seed"] = {"enumerate": [7]}
    assert dsh.datasheet_seed(ds, "p") == 7
    for bad in ({"enumerate": [1, 2]}, {"typical": "12"}, {"typical": 1.5}, {}):
        ds["parameters"]["p"]["conditions"]["seed"] = bad
        with pytest.raises(bench.BenchError, match="must hold one integer"):
            dsh.datasheet_seed(ds, "p")
    with pytest.raises(bench.BenchError, match="no 'seed' condition"):
        dsh.datasheet_seed({"parameters": {"p": {}}, "default_conditions": {}}, "p")


def test_runner_fills_random_from_the_datasheet_seed(tmp_path):
    ds_path = _with_random(tmp_path, seed=424242)
    assert bench.cace_reader_verdict(ds_path) is None  # the datasheet stays valid for CACE
    res = bench.run_runner(ds_path, tmp_path / "run", 2, params=["divider"])
    nets = sorted(res.run_dir.glob("sims/*/tb_divider.spice"))
    assert len(nets) == 2
    assert [n.read_text().count("* random: 424242") for n in nets] == [1, 1]


def test_runner_without_a_seed_refuses_random(tmp_path):
    ds_path = _with_random(tmp_path)
    with pytest.raises(bench.BenchError, match="uses CACE\\{random\\} but the datasheet has no 'seed'"):
        bench.run_runner(ds_path, tmp_path / "run", 1, params=["divider"])


def test_cace_path_refuses_random(tmp_path):
    ds_path = _with_random(tmp_path, seed=1)
    with pytest.raises(bench.BenchError, match="fills from the wall clock"):
        bench.run_cace(ds_path, tmp_path / "run", 1, params=["divider"])


def test_export_takes_the_kit_from_its_caller(tmp_path, monkeypatch):
    sch = REPO / "comparator/xschem/comparator.sch"
    monkeypatch.setenv("PDK", "ihp-sg13g2")
    out = bench.export_netlist(sch, tmp_path / "comparator.spice", "sky130A")
    assert out.read_text() == (REPO / "comparator/netlist/comparator.spice").read_text()
    monkeypatch.setenv("PDK", "sky130A")
    with pytest.raises(bench.BenchError, match="xschemrc of nokit not found"):
        bench.export_netlist(sch, tmp_path / "other.spice", "nokit")


# ---------------------------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------------------------

def test_bench_cli_runs_a_subset_with_other_conditions(tmp_path):
    ds_path = _divider_block(tmp_path)
    p = subprocess.run([sys.executable, "-m", "ufcimlatch.bench", "runner", "--datasheet", str(ds_path),
                        "--workdir", str(tmp_path / "run"), "-j", "2", "-p", "divider",
                        "--cond", "rtop=1,3", "--temperature", "85"],
                       cwd=REPO, capture_output=True, text=True, timeout=300)
    assert p.returncode == 0, p.stdout + p.stderr
    rows = [ln.split() for ln in p.stdout.splitlines() if ln.startswith("  divider ")]
    assert len(rows) == 16 and all("temperature=85" in r for r in rows)
    assert sum("rtop=3000" in r for r in rows) == 8
