"""The offset shift under a supply droop (comparator/xschem/tb_droop_offset.sch, datasheet parameter
`droop_offset`, script comparator/cace/scripts/droop_offset.py): the datasheet entry, the bench's
bisection and sample draws against the offset bench's (comparator/xschem/tb_offset.sch), the
script's statistic on data files written here, the records through the one judge, and short runs
with ngspice on both bench paths.

Inputs written for these tests: tests/cases/droop_offset/*.data, lines as the bench writes them
(seed trip_nodroop trip_droop droop_shift droop_inrange droop_undecided droop_tclk, SI):
good.data has 4 samples, trips without droop 5.55, -3.35, 1.95, -5.45 mV and shifts +1, +2, +3, +6
mV (mean 3 mV; deviations -2, -1, 0, +3 mV, so sigma = sqrt(14/3) mV = 2.160247 mV with n - 1 and
the figure 3 + 3 * 2.160247 = 9.480741 mV); swapped.data the same samples with the two trip columns
exchanged (shifts -1, -2, -3, -6 mV); the others good.data damaged in one way each (garbled: a
value 'x0.00495'; missing: seed 3's line left out; shift_column: seed 2's droop_shift of the wrong
sign; out_of_range: seed 2's droop_inrange 0; undecided: seed 4's droop_undecided 1)."""
import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from conftest import CASES, REPO
from ufcimlatch import bench, judge
from ufcimlatch.bench import datafile, datasheet as dsh
from ufcimlatch.spec import parse

DS = REPO / "comparator/cace/comparator.yaml"
TB = REPO / "comparator/xschem/tb_droop_offset.sch"
TB_OFFSET = REPO / "comparator/xschem/tb_offset.sch"
SCRIPT = REPO / "comparator/cace/scripts/droop_offset.py"
FILES = CASES / "droop_offset"
VARS = ["seed", "trip_nodroop", "trip_droop", "droop_shift", "droop_inrange", "droop_undecided", "droop_tclk"]
SVARS = ["droop_offset", "droop_offset_mean", "droop_offset_sigma"]
RUN = {"vdd": 1.2, "vlat": 1.2, "vcm": 1.0, "t_dR": 1e-10, "cload": 1e-14, "fclk": 5e7, "rsup": 20.0,
       "cdec": 1e-12, "corner": "tt", "temperature": 27.0, "droop_vdd": 15.0, "droop_vlat": 15.0,
       "droop_ts": 0.0, "samples": 4.0, "seed": 1.0}
C4 = {"samples": "4", "seed": "1", "vcm": "1.0", "corner": "tt", "N": 0}
# good.data by hand (V)
GOOD_MEAN = 3e-3
GOOD_SIGMA = math.sqrt(14 / 3) * 1e-3
GOOD_FIGURE = GOOD_MEAN + 3 * GOOD_SIGMA


def _lines(name):
    return datafile.read_data_file(FILES / name, VARS)


def _script(lines, conditions=C4):
    return datafile.run_script(SCRIPT, datafile.collated(lines, VARS), conditions, SVARS, "test")


def _records(lines, conditions=C4, run=RUN):
    ds, _ = dsh.load(DS)
    got = _script(lines, conditions)
    return (datafile.records("droop_offset", lines, run, dsh.result_units(ds, "droop_offset"))
            + datafile.script_records("droop_offset", got, run, dsh.script_units(ds, "droop_offset")))


def _judge(records):
    return judge.judge_records(parse(), "sky130A", records, dsh.limits_of(dsh.load(DS)[0]), "schematic", "runner")


# ---------------------------------------------------------------------------------------------
# The datasheet entry and the bench's fixed choices
# ---------------------------------------------------------------------------------------------

def test_datasheet_entry_runs_the_rails_together_at_every_condition():
    ds, _ = dsh.load(DS)
    p = ds["parameters"]["droop_offset"]
    cfg = dsh.tool_config(p)
    assert cfg["template"] == "tb_droop_offset.sch" and cfg["variables"] == VARS
    assert dsh.script_of(ds, REPO / "comparator", "droop_offset") == (SCRIPT, SVARS)
    conds = {n: v for n, v, _ in dsh.conditions_for(ds, "droop_offset", TB.read_text())}
    assert conds["samples"] == [40] and conds["seed"] == [1]  # the offset bench's samples
    assert conds["corner"] == ["tt", "ss", "ff"] and conds["temperature"] == [-40, 27, 85]
    assert conds["vcm"] == [0.70, 1.00]
    assert conds["droop_vdd"] == conds["droop_vlat"] == [15]  # both rails, 15 %, together
    assert len(conds["droop_ts"]) == 1
    # the supply network is the droop benches' one (default_conditions), not the bench's own
    assert "rsup" not in (p.get("conditions") or {}) and "cdec" not in (p.get("conditions") or {})
    assert conds["rsup"] == [ds["default_conditions"]["rsup"]["typical"]]
    assert conds["cdec"] == [ds["default_conditions"]["cdec"]["typical"]]
    assert conds["vdd"] == conds["vlat"] == [1.2] and conds["fclk"] == [50]
    lim = dsh.limits_of(ds)
    assert lim["droop_inrange"] == {"min": 1.0, "max": None}
    assert lim["droop_undecided"] == {"min": None, "max": 0.0}
    for figure in SVARS + ["droop_shift", "trip_nodroop", "trip_droop"]:
        assert lim[figure] == {"min": None, "max": None}  # a figure; the datasheet claims nothing yet


def _bisection_block(text):
    """The lines of one bisection step, from the input setting to the step count, stripped."""
    lines = [ln.strip() for ln in text.splitlines()]
    a = lines.index("let vp = vcm + vid/2")
    b = lines.index("let k = k + 1", a)
    return [ln for ln in lines[a:b + 1] if ln and not ln.startswith("*")]


def test_bench_bisects_and_draws_as_the_offset_bench():
    text, ref = TB.read_text(), TB_OFFSET.read_text()
    for line in ("let vrange = 409.6m", "let nsteps = 13", "let tstep = 50p", "let tstop = 1n + 0.5*tper",
                 "let sd = seed0 + i", "setseed $&sd", "mc_source", "let trip = (lo + hi)/2"):
        assert re.search(rf"^\s*{re.escape(line)}$", ref, re.M) and re.search(rf"^\s*{re.escape(line)}$", text, re.M), line
    assert "\n.option reltol=1e-5\n" in text and not re.search(r"^\s*\.option seed", text, re.M | re.I)
    assert "libs.tech/combined/sky130.lib.spice CACE\\{corner\\}_mm" in text
    # the bisection step as the offset bench's, besides the droop bench's own lines
    assert _bisection_block(text) == _bisection_block(ref) and len(_bisection_block(ref)) == 25
    # the same instances draw in the same order: the DUT, then the clock and reset buffers
    inst = lambda t: re.findall(r"^C \{(comparator|clkbuf)\.sym\} [-0-9 ]+\{name=(\w+)", t, re.M)
    assert inst(text) == inst(ref) == [("comparator", "x1"), ("clkbuf", "xclk"), ("clkbuf", "xrst")]


def test_bench_droops_both_rails_through_the_network_and_not_the_clock_domain():
    text = TB.read_text()
    assert "let vddl = vdd0*(1 - CACE\\{droop_vdd\\}/100)" in text
    assert "let vlatl = vlat0*(1 - CACE\\{droop_vlat\\}/100)" in text
    assert "alter @vdd[pulse] = [ $&vdd0 $&vddl $&tdroop $&tsedge $&tsedge 1 2 ]" in text
    assert "alter @vlat[pulse] = [ $&vlat0 $&vlatl $&tdroop $&tsedge $&tsedge 1 2 ]" in text
    assert "let tdroop = tclk + ts" in text and "let tsedge = 100p" in text
    assert 'name=Vdrv value="\\{vlat\\}"' in text  # the buffers' supply is the undrooped one
    for r, a, b in (("Rsupdd", "vdd_s", "vdd"), ("Rsuplat", "vlat_s", "vlat")):
        assert f"name=l_{r}_p lab={a}}}" in text and f"name=l_{r}_n lab={b}}}" in text
    for c, a in (("Cdecdd", "vdd"), ("Cdeclat", "vlat")):
        assert f"name=l_{c}_p lab={a}}}" in text and f"name=l_{c}_n lab=0}}" in text


# ---------------------------------------------------------------------------------------------
# The script's statistic: |mean| + 3 sigma (n - 1) of trip_droop - trip_nodroop
# ---------------------------------------------------------------------------------------------

def test_figure_by_hand():
    got = _script(_lines("good.data"))
    assert got["droop_offset_mean"] == pytest.approx(GOOD_MEAN, rel=1e-9)
    assert got["droop_offset_sigma"] == pytest.approx(GOOD_SIGMA, rel=1e-9)
    assert got["droop_offset"] == pytest.approx(GOOD_FIGURE, rel=1e-9)
    assert GOOD_FIGURE == pytest.approx(9.480741e-3, abs=1e-9)


def test_shift_is_with_droop_minus_without_and_the_figure_takes_the_magnitude():
    good, swapped = _script(_lines("good.data")), _script(_lines("swapped.data"))
    assert good["droop_offset_mean"] == pytest.approx(GOOD_MEAN) and swapped["droop_offset_mean"] == pytest.approx(-GOOD_MEAN)
    assert swapped["droop_offset_sigma"] == pytest.approx(good["droop_offset_sigma"])
    assert swapped["droop_offset"] == pytest.approx(good["droop_offset"]) == pytest.approx(GOOD_FIGURE)


def _with_shifts(shifts):
    base = _lines("good.data")[0]
    return [{**base, "seed": float(i + 1), "trip_droop": base["trip_nodroop"] + s, "droop_shift": s}
            for i, s in enumerate(shifts)]


def test_statistic_in_either_order_of_the_samples_and_of_two_spreads():
    narrow, wide = [1e-3, 2e-3, 3e-3, 6e-3], [1e-3, 2e-3, 3e-3, 16e-3]
    a = [_script(_with_shifts(s))["droop_offset"] for s in (narrow, wide)]
    b = [_script(_with_shifts(s[::-1]))["droop_offset"] for s in (wide, narrow)]
    assert a[0] == pytest.approx(GOOD_FIGURE) and a[1] > a[0] and a == pytest.approx(b[::-1])


@pytest.mark.parametrize("case,why", [
    ("garbled.data", "garbled.data:3: value 'x0.00495' of trip_droop is not a number"),
    ("not_there.data", "result file missing"),
])
def test_a_garbled_or_missing_data_file_is_refused(case, why):
    with pytest.raises(bench.BenchError) as e:
        _lines(case)
    assert why in str(e.value)


@pytest.mark.parametrize("case,conditions,why", [
    ("missing.data", C4, "3 sample line(s) with seeds [1.0, 2.0, 4.0]; the bench runs 4 samples, seeds 1 to 4"),
    ("good.data", {**C4, "samples": "5"}, "the bench runs 5 samples, seeds 1 to 5 in order"),
    ("good.data", {**C4, "seed": "2"}, "seeds 2 to 5 in order"),
    ("shift_column.data", C4, "seed 2: droop_shift -0.002 is not trip_droop - trip_nodroop"),
])
def test_a_missing_sample_or_a_wrong_shift_column_is_refused(case, conditions, why):
    with pytest.raises(bench.BenchError) as e:
        _script(_lines(case), conditions)
    assert why in str(e.value)


def test_one_sample_gives_no_sigma():
    with pytest.raises(bench.BenchError, match="the standard deviation needs at least 2"):
        _script(_lines("good.data")[:1], {**C4, "samples": "1"})


# ---------------------------------------------------------------------------------------------
# Records through the one judge: checks on each sample, the figure only recorded
# ---------------------------------------------------------------------------------------------

def test_good_file_passes_its_checks_and_the_figure_is_a_record_only():
    recs = _records(_lines("good.data"))
    fig = [r for r in recs if r["param"] == "droop_offset"]
    assert len(fig) == 1 and fig[0]["value"] == pytest.approx(GOOD_FIGURE * 1e3) and fig[0]["unit"] == "mV"
    assert [r["conditions"]["seed"] for r in recs if r["param"] == "droop_shift"] == [1.0, 2.0, 3.0, 4.0]
    assert [r["value"] for r in recs if r["param"] == "droop_shift"] == pytest.approx([1, 2, 3, 6])
    rows, checks = _judge(recs)
    assert rows == []
    assert {c["check"]: c["passed"] for c in checks} == {"droop_inrange schematic": True,
                                                         "droop_undecided schematic": True}


@pytest.mark.parametrize("case,check,detail", [
    ("out_of_range.data", "droop_inrange schematic", "1 past it"),
    ("undecided.data", "droop_undecided schematic", "1 past it"),
])
def test_a_sample_just_past_a_check_fails_it(case, check, detail):
    rows, checks = _judge(_records(_lines(case)))
    c = {c["check"]: c for c in checks}
    assert not c[check]["passed"] and detail in c[check]["detail"]
    assert "'seed': %s" % ("2.0" if case == "out_of_range.data" else "4.0") in c[check]["detail"]
    other = ({"droop_inrange schematic", "droop_undecided schematic"} - {check}).pop()
    assert c[other]["passed"]


# ---------------------------------------------------------------------------------------------
# Short runs with ngspice: 3 samples (seeds 1-3) at tt 27 °C, vcm 1.00 V, the step at t_s = 0
# ---------------------------------------------------------------------------------------------

SHORT = {"vcm": [1.0], "samples": [3], "seed": [1], "droop_ts": [0]}


@pytest.fixture(scope="module")
def runner_short(tmp_path_factory):
    """Runner path: the offset bench and the droop bench with the rails drooped by (vdd, vlat) in
    {0, 15}^2 %, 3 samples each."""
    wd = tmp_path_factory.mktemp("runner")
    res = bench.run_runner(DS, wd, 2, corner="tt", temperature=27, params=["offset", "droop_offset"],
                           conditions={**SHORT, "droop_vdd": [0, 15], "droop_vlat": [0, 15]})
    return res, wd


def _by(res, param, **cond):
    out = {}
    for r in res.values:
        if r["param"] == param and all(r["conditions"].get(k) == v for k, v in cond.items()):
            out.setdefault(r["conditions"]["seed"], []).append(r["value"])
    return out


def test_short_run_draws_the_offset_benchs_samples(runner_short):
    res, _ = runner_short
    trip = _by(res, "trip")
    assert sorted(trip) == [1.0, 2.0, 3.0]
    for dv, dl in ((0.0, 0.0), (0.0, 15.0), (15.0, 0.0), (15.0, 15.0)):
        nod = _by(res, "trip_nodroop", droop_vdd=dv, droop_vlat=dl)
        assert sorted(nod) == [1.0, 2.0, 3.0]
        # without the step the trip point is the offset bench's (one 0.1 mV bracket for the network)
        for s in nod:
            assert nod[s] == [pytest.approx(trip[s][0], abs=0.1 + 1e-9)]


def test_short_run_without_a_step_shifts_nothing_and_the_step_shifts_each_sample(runner_short):
    res, _ = runner_short
    zero = _by(res, "droop_shift", droop_vdd=0.0, droop_vlat=0.0)
    assert zero == {1.0: [0.0], 2.0: [0.0], 3.0: [0.0]}
    both = _by(res, "droop_shift", droop_vdd=15.0, droop_vlat=15.0)
    # measured (2026-12-17, this bench): +0.6, +0.9, +1.7 mV; each sample more than 3 brackets
    assert sorted(both) == [1.0, 2.0, 3.0] and all(v[0] > 0.3 for v in both.values()), both
    for r in res.values:
        if r["param"] in ("droop_inrange",):
            assert r["value"] == 1.0
        if r["param"] == "droop_undecided":
            assert r["value"] == 0.0
        if r["param"] == "droop_tclk":  # buffer input 50 % at 1.025 ns plus the buffer's delay
            assert 1.1 < r["value"] < 1.4
    fig = _by(res, "droop_offset", droop_vdd=15.0, droop_vlat=15.0)
    shifts = [both[s][0] for s in (1.0, 2.0, 3.0)]
    m = sum(shifts) / 3
    sig = math.sqrt(sum((x - m) ** 2 for x in shifts) / 2)
    assert fig == {1.0: [pytest.approx(abs(m) + 3 * sig, rel=1e-6)]}


def test_short_run_on_the_cace_path_gives_the_runners_records(runner_short, tmp_path):
    res, _ = runner_short
    cace = bench.run_cace(DS, tmp_path, 1, corner="tt", temperature=27, params=["droop_offset"],
                          conditions=SHORT)
    assert cace.tool_status.get("droop_offset") == "Pass"

    def key(r):
        return (r["param"], r["conditions"]["seed"], r["value"], r["unit"])
    ours = sorted(key(r) for r in cace.values)
    theirs = sorted(key(r) for r in res.values if r["parameter"] == "droop_offset"
                    and r["conditions"]["droop_vdd"] == 15.0 and r["conditions"]["droop_vlat"] == 15.0)
    assert len(ours) == 3 * 6 + 3 and ours == theirs


def _delvto(deck: Path, seed: int, paths: list[str], out: Path) -> dict[str, float]:
    """delvto of each device path after `setseed seed; mc_source`, from a copy of `deck` whose
    control block prints them."""
    block = ".control\nsetseed %d\nmc_source\nop\n%squit\n.endc\n" % (
        seed, "".join(f"print {p}[delvto]\n" for p in paths))
    text = re.sub(r"^\.control\n.*?^\.endc\n", lambda m: block, deck.read_text(), flags=re.S | re.M)
    assert "mc_source" in text
    out.mkdir(parents=True, exist_ok=True)
    shutil.copy(REPO / "comparator/bench/spiceinit", out / ".spiceinit")
    (out / "delvto.spice").write_text(text)
    p = subprocess.run(["ngspice", "-b", "delvto.spice"], cwd=out, capture_output=True, text=True, timeout=600)
    got = dict(re.findall(r"^(@\S+)\[delvto\] = (\S+)$", p.stdout, re.M))
    assert len(got) == len(paths), p.stdout[-2000:] + p.stderr[-2000:]
    return {k: float(v) for k, v in got.items()}


def test_every_device_draws_the_offset_benchs_mismatch(runner_short, tmp_path):
    from ufcimlatch.devices import devices, spice_path
    res, wd = runner_short
    dut = next(wd.glob("runner_*/netlist/schematic/comparator.spice"))
    paths = [spice_path(d) for d in devices(dut)]
    paths += [f"@m.{b}.{m}.msky130_fd_pr__{k}_01v8_lvt" for b in ("xclk", "xrst")
              for m, k in (("xmp1", "pfet"), ("xmn1", "nfet"), ("xmp2", "pfet"), ("xmn2", "nfet"))]
    off = next(wd.glob("runner_*/sims/*/tb_offset.spice"))
    drp = next(wd.glob("runner_*/sims/*/tb_droop_offset.spice"))
    a = _delvto(off, 2, paths, tmp_path / "offset")
    b = _delvto(drp, 2, paths, tmp_path / "droop")
    assert a == b and len({round(v, 12) for v in a.values()}) == len(a)
