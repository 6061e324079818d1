"""The datasheet's bench runs through CACE or, forced or as fallback, through the runner; both
read the same xschem bench, give the same figure, and the report says which path ran."""
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import REPO
from ufcimlatch import bench, signoff
from ufcimlatch.signoff import table


def _delays(res):
    return sorted((v["conditions"]["vid"], v["value"]) for v in res.values if v["param"] == "t_delay")


@pytest.mark.proves('sky130A/comparator: Datasheet: a CACE datasheet that drives its xschem benches')
@pytest.mark.proves('sky130A/comparator: Datasheet: the same benches under plain ngspice from a Python runner where CACE fails, and the report says which path ran')
def test_runner_path_forced_agrees_with_cace(tmp_path, signoff_sky130):
    assert signoff_sky130["bench_path"]["schematic"] == "cace"
    cace_rows = [r for r in signoff_sky130["rows"] if r["row"] == "delay" and r["view"] == "schematic"]
    res = signoff.run_bench(tmp_path, "runner", 2)
    assert res.path == "runner" and res.fallback_reason is None
    rows, _ = signoff.judge_delay(signoff.parse(), "sky130A", res, "schematic")
    assert rows[0]["path"] == "runner"
    assert rows[0]["value"] == pytest.approx(cace_rows[0]["value"], rel=2e-3)


@pytest.mark.proves('sky130A/comparator: Datasheet: the same benches under plain ngspice from a Python runner where CACE fails, and the report says which path ran')
def test_cace_failure_falls_back_to_runner(tmp_path, monkeypatch):
    def broken(*a, **k):
        raise bench.BenchError("cace exited 1 (planted by this test)")
    monkeypatch.setattr(bench, "run_cace", broken)
    res = signoff.run_bench(tmp_path, "cace", 2)
    assert res.path == "runner" and "planted by this test" in res.fallback_reason
    rows, checks = signoff.judge_delay(signoff.parse(), "sky130A", res, "schematic")
    R = {"kit": "sky130A", "block": "comparator", "commit": "-", "spec": "-", "rows": rows, "checks": checks,
         "bench_path": {"schematic": res.path, "fallback_reason": res.fallback_reason}}
    t = table(R)
    assert "bench path: schematic=runner" in t and "fallback because CACE failed" in t


@pytest.mark.proves('sky130A/comparator: Datasheet: the same benches under plain ngspice from a Python runner where CACE fails, and the report says which path ran')
def test_cli_reports_the_path_that_ran(tmp_path):
    p = subprocess.run([sys.executable, "-m", "ufcimlatch", "characterise", "--kit", "sky130A", "--path", "runner",
                        "--jobs", "2", "--out", str(tmp_path)], cwd=REPO, capture_output=True, text=True, timeout=900)
    assert p.returncode == 0, p.stdout + p.stderr
    assert "bench path: schematic=runner" in p.stdout
    assert "delay    schematic  tt" in p.stdout


def test_dut_with_wrong_pins_is_a_clear_error(tmp_path):
    bad = tmp_path / "dut.spice"
    bad.write_text(".subckt comparator inp inn clk outp outn vdd vss\n.ends\n")
    with pytest.raises(bench.BenchError):
        bench.run_runner(REPO / "comparator/cace/comparator.yaml", tmp_path / "run", 1, dut_netlist=bad)


def test_dut_that_crashes_ngspice_is_a_clear_error(tmp_path):
    bad = tmp_path / "dut.spice"
    bad.write_text(".subckt comparator inp inn clk rstn outp outn vdd vlat vss\n"
                   "XM1 outp inp vss vss no_such_model_anywhere L=0.35 W=1\n.ends\n")
    with pytest.raises(bench.BenchError):
        bench.run_runner(REPO / "comparator/cace/comparator.yaml", tmp_path / "run", 1, dut_netlist=bad)


def test_committed_netlist_is_the_schematics_export(tmp_path):
    out = bench.export_netlist(REPO / "comparator/xschem/comparator.sch", tmp_path / "comparator.spice", "sky130A")
    assert out.read_text() == (REPO / "comparator/netlist/comparator.spice").read_text()


VARS = [None, "t_delay", "sign_ok", None, None]


def test_bench_data_file_read():
    got = bench._read_data_file(REPO / "tests/cases/bench/good.data", VARS)
    assert got == {"t_delay": [1.40997e-09], "sign_ok": [1.0]}


@pytest.mark.parametrize("case", ["empty", "truncated", "nan", "garbled", "extra_column", "missing"])
def test_bench_data_file_bad_raises(case):
    with pytest.raises(bench.BenchError):
        bench._read_data_file(REPO / f"tests/cases/bench/{case}.data", VARS)


# ---------------------------------------------------------------------------------------------
# CACE's own outputs (formats of CACE 2.13, see comparator/bench/README.md): summary.md and
# parameters/<param>/simulation_summary.csv. The good cases are the files of one CACE run of
# this datasheet; the others are those files damaged.
# ---------------------------------------------------------------------------------------------

BENCH_CASES = REPO / "tests/cases/bench"


def test_cace_summary_read():
    got = bench._parse_cace_summary(BENCH_CASES / "cace_summary_good.md", ["t_delay", "sign_ok"])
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
        bench._parse_cace_summary(BENCH_CASES / f"cace_summary_{case}.md", ["t_delay", "sign_ok"])
    assert why in str(e.value)


def test_cace_simulation_summary_read():
    got = bench._read_simulation_summary(BENCH_CASES / "sim_summary_good.csv", VARS_DELAY, 2)
    assert got == [(0, {"t_delay": 1.410e-09}), (1, {"t_delay": 1.410e-09})]


VARS_DELAY = [None, "t_delay", None, None, None]


@pytest.mark.parametrize("case,why", [
    ("missing", "CACE wrote no"),
    ("empty", "sim_summary_empty.csv is empty"),
    ("garbled", "sim_summary_garbled.csv:3: 2 fields, the header has 3"),
    ("row_missing", "runs [0], the datasheet's condition sets give [0, 1] (missing [1]"),
    ("not_a_number", "sim_summary_not_a_number.csv:3: t_delay='1.410e-O9' of run_1 is not a number"),
    ("nan", "t_delay='nan' of run_1 is not finite"),
])
def test_cace_simulation_summary_bad_raises(case, why):
    with pytest.raises(bench.BenchError) as e:
        bench._read_simulation_summary(BENCH_CASES / f"sim_summary_{case}.csv", VARS_DELAY, 2)
    assert why in str(e.value)


# ---------------------------------------------------------------------------------------------
# Tools missing from PATH, and tools that hang
# ---------------------------------------------------------------------------------------------

TOOLS = ("ngspice", "xschem", "cace")
DS = REPO / "comparator/cace/comparator.yaml"


def _path_without(tmp_path, tool):
    """A PATH with the other tools (as links) and the basic commands, but not `tool`."""
    import os
    import shutil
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
            bench.run_cace(DS, tmp_path / "run", 1)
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
    assert getattr(bench, const) >= 120  # the real guards stay generous
    monkeypatch.setattr(bench, const, 1)
    monkeypatch.setenv("PATH", _hanging(tmp_path, tool))
    with pytest.raises(bench.BenchError) as e:
        if tool == "cace":
            bench.run_cace(DS, tmp_path / "run", 1)
        else:
            bench.run_runner(DS, tmp_path / "run", 1)
    what = {"ngspice": "ngspice timed out after 1 s", "xschem": "xschem export timed out after 1 s",
            "cace": "CACE timed out after 1 s"}[tool]
    assert what in str(e.value)
    pids = (tmp_path / f"{tool}.pids").read_text().split()
    assert all(_gone(int(p)) for p in pids), f"{tool} or its child still runs: {pids}"


# ---------------------------------------------------------------------------------------------
# Units, seed, kit
# ---------------------------------------------------------------------------------------------

@pytest.mark.parametrize("unit,factor", [("ns", 1e-9), ("mV", 1e-3), ("fF", 1e-15), ("ps", 1e-12),
                                         ("°C", 1.0), ("V", 1.0), ("", 1.0), (None, 1.0), ("%", 0.01)])
def test_unit_factor_known(unit, factor):
    assert bench._unit_factor(unit) == factor


@pytest.mark.parametrize("unit", ["furlong", "nsec", "mVolt", "%%", "µm²"])
def test_unit_factor_unknown_raises(unit):
    with pytest.raises(bench.BenchError, match="is not one this module converts"):
        bench._unit_factor(unit)


def test_unknown_condition_unit_stops_the_runner(tmp_path):
    import yaml
    blk = _copy_block(tmp_path)
    ds_path = blk / "cace/comparator.yaml"
    ds = yaml.safe_load(ds_path.read_text())
    ds["parameters"]["t_delay"]["conditions"]["vid"]["unit"] = "millivolt"
    ds_path.write_text(yaml.safe_dump(ds, allow_unicode=True))
    with pytest.raises(bench.BenchError, match="'millivolt' is not one this module converts"):
        bench.run_runner(ds_path, tmp_path / "run", 1)


def _copy_block(tmp_path):
    import shutil
    dst = tmp_path / "comparator"
    shutil.copytree(REPO / "comparator", dst, ignore=shutil.ignore_patterns("runs"))
    return dst


def _with_random(blk, seed=None):
    """The block copy's bench prints CACE{random} into its netlist; the datasheet gets `seed`."""
    import yaml
    sch = blk / "xschem/tb_delay.sch"
    text = sch.read_text()
    anchor = ".temp CACE\\{temperature\\}"
    assert anchor in text
    sch.write_text(text.replace(anchor, anchor + "\n* random: CACE\\{random\\}", 1))
    ds_path = blk / "cace/comparator.yaml"
    ds = yaml.safe_load(ds_path.read_text())
    if seed is not None:
        ds["default_conditions"]["seed"] = {"display": "Seed", "description": "Fixed seed", "typical": seed}
    ds_path.write_text(yaml.safe_dump(ds, allow_unicode=True))
    return ds_path


def test_datasheet_seed_read():
    ds = {"parameters": {"p": {"conditions": {}}}, "default_conditions": {"seed": {"typical": 1234}}}
    assert bench._datasheet_seed(ds, "p") == 1234
    ds["parameters"]["p"]["conditions"]["seed"] = {"enumerate": [7]}
    assert bench._datasheet_seed(ds, "p") == 7
    for bad in ({"enumerate": [1, 2]}, {"typical": "12"}, {"typical": 1.5}, {}):
        ds["parameters"]["p"]["conditions"]["seed"] = bad
        with pytest.raises(bench.BenchError, match="must hold one integer"):
            bench._datasheet_seed(ds, "p")
    with pytest.raises(bench.BenchError, match="no 'seed' condition"):
        bench._datasheet_seed({"parameters": {"p": {}}, "default_conditions": {}}, "p")


def test_runner_fills_random_from_the_datasheet_seed(tmp_path):
    ds_path = _with_random(_copy_block(tmp_path), seed=424242)
    assert bench.cace_reader_verdict(ds_path) is None  # the datasheet stays valid for CACE
    res = bench.run_runner(ds_path, tmp_path / "run", 2)
    nets = sorted(res.run_dir.glob("sims/*/tb_delay.spice"))
    assert len(nets) == 2
    assert [n.read_text().count("* random: 424242") for n in nets] == [1, 1]


def test_runner_without_a_seed_refuses_random(tmp_path):
    ds_path = _with_random(_copy_block(tmp_path))
    with pytest.raises(bench.BenchError, match="uses CACE\\{random\\} but the datasheet has no 'seed'"):
        bench.run_runner(ds_path, tmp_path / "run", 1)


def test_cace_path_refuses_random(tmp_path):
    ds_path = _with_random(_copy_block(tmp_path), seed=1)
    with pytest.raises(bench.BenchError, match="fills from the wall clock"):
        bench.run_cace(ds_path, tmp_path / "run", 1)


def test_export_takes_the_kit_from_its_caller(tmp_path, monkeypatch):
    sch = REPO / "comparator/xschem/comparator.sch"
    monkeypatch.setenv("PDK", "ihp-sg13g2")
    out = bench.export_netlist(sch, tmp_path / "comparator.spice", "sky130A")
    assert out.read_text() == (REPO / "comparator/netlist/comparator.spice").read_text()
    monkeypatch.setenv("PDK", "sky130A")
    with pytest.raises(bench.BenchError, match="xschemrc of nokit not found"):
        bench.export_netlist(sch, tmp_path / "other.spice", "nokit")
