"""The runner's `collate: <condition>` (CACE 2.13's tool config key): each condition set runs once
per value of the collated condition, the data files are read as one in the datasheet's order, and
the post-processing script is called once per condition set with that condition as the list of the
runs' values. Bad configurations are refused before any run."""
import shutil

import pytest
import yaml

from conftest import CASES
from test_offset_bench import _divider_block
from ufcimlatch import bench

SCRIPT = CASES / "bench" / "collate_scripts" / "collated.py"


def _collated_block(tmp_path, collate="rtop", values=None):
    ds_path = _divider_block(tmp_path, "good.py")
    shutil.copy(SCRIPT, ds_path.parent / "scripts" / "collated.py")
    ds = yaml.safe_load(ds_path.read_text())
    cfg = ds["parameters"]["divider"]["tool"]["ngspice"]
    cfg["script"] = "collated.py"
    cfg["collate"] = collate
    if values is not None:
        ds["parameters"]["divider"]["conditions"]["rtop"]["enumerate"] = values
    ds_path.write_text(yaml.safe_dump(ds, sort_keys=False, allow_unicode=True))
    return ds_path


def test_collated_runs_are_read_as_one_and_the_script_called_once(tmp_path):
    res = bench.run_runner(_collated_block(tmp_path), tmp_path / "run", 2)
    script = sorted((r["param"], r["value"]) for r in res.values if r["param"] in ("vdiv_mean", "rtop_seen"))
    # one call over both runs: 8 lines, mean of 425 mV (rtop 1k) and 212.5 mV (rtop 3k)
    assert [s[0] for s in script] == ["rtop_seen", "vdiv_mean"]
    assert script[0][1] == 2.0 and script[1][1] == pytest.approx(318.75, rel=1e-5)
    for r in res.values:
        if r["param"] in ("vdiv_mean", "rtop_seen"):
            assert "rtop" not in r["conditions"]  # the collated condition is the runs', not the figure's
        else:
            assert r["conditions"]["rtop"] in (1000.0, 3000.0)
    assert sorted({r["conditions"]["rtop"] for r in res.values if r["param"] == "vdiv"}) == [1000.0, 3000.0]
    assert "2 ngspice runs" in " ".join(res.notes) and "1 post-processing script calls" in " ".join(res.notes)


@pytest.mark.parametrize("collate,values,why", [
    ("nosuch", None, "collate 'nosuch' is not a condition of its template"),
    ("rtop", [1, 1], "repeats a value"),
])
def test_bad_collate_refused_before_any_run(tmp_path, collate, values, why):
    with pytest.raises(bench.BenchError, match=why):
        bench.run_runner(_collated_block(tmp_path, collate, values), tmp_path / "run", 2)
    assert not list((tmp_path / "run").glob("runner_*/sims/*/*.data"))
