"""The datasheet's bench runs through CACE or, forced or as fallback, through the runner; both
read the same xschem bench, give the same figure, and the report says which path ran."""
import subprocess
import sys

import pytest

from conftest import REPO
from ufcimlatch import bench, signoff
from ufcimlatch.signoff import table


def _delays(res):
    return sorted((v["conditions"]["vid"], v["value"]) for v in res.values if v["param"] == "t_delay")


def test_runner_path_forced_agrees_with_cace(tmp_path, signoff_sky130):
    assert signoff_sky130["bench_path"]["schematic"] == "cace"
    cace_rows = [r for r in signoff_sky130["rows"] if r["row"] == "delay" and r["view"] == "schematic"]
    res = signoff.run_bench(tmp_path, "runner", 2)
    assert res.path == "runner" and res.fallback_reason is None
    rows, _ = signoff.judge_delay(signoff.parse(), "sky130A", res, "schematic")
    assert rows[0]["path"] == "runner"
    assert rows[0]["value"] == pytest.approx(cace_rows[0]["value"], rel=2e-3)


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
    out = bench.export_netlist(REPO / "comparator/xschem/comparator.sch", tmp_path / "comparator.spice")
    assert out.read_text() == (REPO / "comparator/netlist/comparator.spice").read_text()


VARS = [None, "t_delay", "sign_ok", None, None]


def test_bench_data_file_read():
    got = bench._read_data_file(REPO / "tests/cases/bench/good.data", VARS)
    assert got == {"t_delay": [1.40997e-09], "sign_ok": [1.0]}


@pytest.mark.parametrize("case", ["empty", "truncated", "nan", "garbled", "extra_column", "missing"])
def test_bench_data_file_bad_raises(case):
    with pytest.raises(bench.BenchError):
        bench._read_data_file(REPO / f"tests/cases/bench/{case}.data", VARS)
