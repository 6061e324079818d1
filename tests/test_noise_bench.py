"""The noise bench: the Q-function fit (comparator/cace/scripts/noise_fit.py), the reset check and the
kT/C-type independent estimate (ufcimlatch/noise_check.py).

Inputs: synthetic decisions drawn here with numpy at fixed seeds (a known sigma and mu), and
tests/cases/bench/noise_tt27_schematic.data (a run of tb_noise.sch, tt 27 degC vcm 0.85 V, schematic;
see comparator/bench/README.md, "Noise bench")."""
import importlib.util
import math

import numpy as np
import pytest
from scipy.special import ndtr

from conftest import REPO
from ufcimlatch import CheckError, noise_check
from ufcimlatch.bench import datafile
from ufcimlatch.bench.result import BenchError

SCRIPT = REPO / "comparator/cace/scripts/noise_fit.py"
SVARS = ["noise", "noise_lo", "noise_hi", "noise_mu", "noise_hyst", "noise_memory", "noise_undecided",
         "noise_decisions"]


def _fit_module():
    spec = importlib.util.spec_from_file_location("noise_fit_under_test", SCRIPT)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


NF = _fit_module()


def _draw(sigma=0.5e-3, mu=0.1e-3, step=0.3e-3, levels=9, ndec=60, seeds=(1, 2), memory=0.0, rng_seed=7):
    """Decisions of a Gaussian-noise comparator, the bench's way: per seed, levels visited in turn
    (ascending, repeating), ndec each; `memory` shifts the trip point by -memory after outp won
    (a comparator that repeats its last decision) and +memory after outn won."""
    rng = np.random.default_rng(rng_seed)
    centre = mu
    grid = centre + (np.arange(levels) - (levels - 1) / 2) * step
    cols = {k: [] for k in NF.COLUMNS}
    for _ in seeds:
        prev = 1.0 if rng.random() < 0.5 else 0.0
        for c in range(levels * ndec):
            v = grid[c % levels]
            shift = -memory if prev == 1.0 else memory
            win = 1.0 if rng.random() < ndtr((v - mu - shift) / sigma) else 0.0
            cols["vid"].append(float(v))
            cols["dec_p"].append(win)
            cols["dec_n"].append(1.0 - win)
            cols["prev_p"].append(prev)
            cols["hyst"].append(0.0)
            cols["vres"].append(2e-3)
            prev = win
    cond = {"ndec": str(ndec), "seed": [str(s) for s in seeds], "corner": "tt"}
    return cols, cond


def _post(cols, cond):
    return datafile.run_script(SCRIPT, cols, cond, SVARS, "test")


# ------------------------------------------------------------------------------- the fit
def test_fit_recovers_sigma_and_mu():
    cols, cond = _draw(sigma=0.5e-3, mu=0.1e-3, ndec=200, seeds=(1, 2, 3))
    got = _post(cols, cond)
    assert got["noise_lo"] < 0.5e-3 < got["noise_hi"]
    assert abs(got["noise"] - 0.5e-3) < 0.05 * 0.5e-3
    assert abs(got["noise_mu"] - 0.1e-3) < 0.03e-3
    assert got["noise_decisions"] == 9 * 200 * 3
    assert got["noise_undecided"] == 0
    # the 95 % interval's width matches the count: relative half-width about 1.96 * 1.7 / sqrt(N)
    n = 9 * 200 * 3
    assert 0.5 * (got["noise_hi"] - got["noise_lo"]) / got["noise"] == pytest.approx(1.96 * 1.7 / math.sqrt(n), rel=0.35)


def test_fit_against_a_general_optimiser():
    """The Newton fit equals scipy's general-purpose maximisation of the same likelihood."""
    from scipy.optimize import minimize
    from scipy.special import log_ndtr
    cols, _ = _draw(sigma=0.8e-3, mu=-0.2e-3, step=0.4e-3, ndec=50)
    v, y = np.array(cols["vid"]), np.array(cols["dec_p"])
    fit = NF.probit_fit(v, y)

    def nll(p):
        z = (v - p[0] * 1e-3) / (p[1] * 1e-3)
        return -np.sum(y * log_ndtr(z) + (1 - y) * log_ndtr(-z))
    r = minimize(nll, [0.0, 1.0], method="Nelder-Mead", options={"xatol": 1e-10, "fatol": 1e-12, "maxiter": 5000})
    assert fit["mu"] == pytest.approx(r.x[0] * 1e-3, abs=1e-8)
    assert fit["sigma"] == pytest.approx(r.x[1] * 1e-3, rel=1e-4)


@pytest.mark.parametrize("order", ["ascending", "descending", "shuffled"])
def test_fit_does_not_depend_on_the_order_of_the_input_values(order):
    cols, cond = _draw(sigma=0.6e-3, ndec=40)
    ref = _post(cols, cond)
    idx = np.arange(len(cols["vid"]))
    if order == "descending":
        idx = np.argsort(-np.array(cols["vid"]), kind="stable")
    elif order == "shuffled":
        idx = np.random.default_rng(3).permutation(idx)
    elif order == "ascending":
        idx = np.argsort(np.array(cols["vid"]), kind="stable")
    re = {k: [cols[k][i] for i in idx] for k in cols}
    got = _post(re, cond)
    for k in ("noise", "noise_lo", "noise_hi", "noise_mu", "noise_memory"):
        assert got[k] == pytest.approx(ref[k], rel=1e-7, abs=1e-12)


def test_interval_ends_are_the_lesser_and_the_greater():
    """noise_lo < noise < noise_hi on unequal data in both orders of the grid: a swap of the two
    ends (min for max) fails here."""
    for step in (0.2e-3, -0.2e-3):  # a grid listed rising, and listed falling
        cols, cond = _draw(sigma=0.4e-3, step=step, ndec=30)
        got = _post(cols, cond)
        assert got["noise_lo"] < got["noise"] < got["noise_hi"]
        assert got["noise_hi"] - got["noise_lo"] > 0.1 * got["noise"]


def _counts_data(values, probs, n=40):
    """Exact counts: at each value, round(p * n) of n decisions outp wins."""
    cols = {k: [] for k in NF.COLUMNS}
    for v, p in zip(values, probs):
        k = int(round(p * n))
        for i in range(n):
            w = 1.0 if i < k else 0.0
            cols["vid"].append(v)
            cols["dec_p"].append(w)
            cols["dec_n"].append(1.0 - w)
            cols["prev_p"].append(1.0 if i % 2 else 0.0)
            cols["hyst"].append(0.0)
            cols["vres"].append(1e-3)
    return cols, {"ndec": str(n), "seed": "1"}


def test_seven_values_fit_six_do_not():
    v7 = [(-3 + k) * 0.3e-3 for k in range(7)]
    p7 = [float(ndtr(x / 0.5e-3)) for x in v7]
    cols, cond = _counts_data(v7, p7)
    got = _post(cols, cond)
    assert got["noise"] == pytest.approx(0.5e-3, rel=0.2)
    cols, cond = _counts_data(v7[:6], p7[:6])
    with pytest.raises(BenchError, match="6 input value"):
        _post(cols, cond)


def test_two_values_inside_zero_and_one_fit_one_does_not():
    vals = [(-4 + k) * 0.5e-3 for k in range(9)]
    two = [0, 0, 0, 0, 0.25, 0.75, 1, 1, 1]
    cols, cond = _counts_data(vals, two)
    got = _post(cols, cond)
    assert got["noise"] > 0
    one = [0, 0, 0, 0, 0.5, 1, 1, 1, 1]
    cols, cond = _counts_data(vals, one)
    with pytest.raises(BenchError, match="0 < P < 1"):
        _post(cols, cond)
    allsep = [0, 0, 0, 0, 0, 1, 1, 1, 1]
    cols, cond = _counts_data(vals, allsep)
    with pytest.raises(BenchError, match="0 < P < 1"):
        _post(cols, cond)


def test_falling_probability_is_an_error():
    """P(outp wins) falling with vid (the other output read, or vid's sign reversed) is no sigma."""
    vals = [(-4 + k) * 0.3e-3 for k in range(9)]
    rising = [float(ndtr(x / 0.6e-3)) for x in vals]
    cols, cond = _counts_data(vals, rising)
    assert _post(cols, cond)["noise"] > 0
    cols, cond = _counts_data(vals, rising[::-1])
    with pytest.raises(BenchError, match="falls as vid rises"):
        _post(cols, cond)


def test_unresolved_sigma_is_an_error():
    """Decisions that hardly depend on vid over the grid: the interval has no upper end."""
    vals = [(-4 + k) * 0.01e-3 for k in range(9)]
    cols, cond = _counts_data(vals, [0.45, 0.55, 0.5, 0.45, 0.5, 0.55, 0.5, 0.45, 0.55], n=20)
    with pytest.raises(BenchError, match="no upper end|falls"):
        _post(cols, cond)


@pytest.mark.parametrize("garble", ["missing_column", "text", "nan", "two", "short_column", "count",
                                    "bad_ndec"])
def test_garbled_data_fails(garble):
    cols, cond = _draw(ndec=20)
    if garble == "missing_column":
        del cols["prev_p"]
    elif garble == "text":
        cols["vid"][5] = "0.1m"
    elif garble == "nan":
        cols["dec_p"][3] = float("nan")
    elif garble == "two":
        cols["dec_p"][3] = 2.0
    elif garble == "short_column":
        cols["hyst"] = cols["hyst"][:-1]
    elif garble == "count":
        for k in cols:
            cols[k] = cols[k][:-1]
    elif garble == "bad_ndec":
        cond = dict(cond, ndec="2.5")
    with pytest.raises(BenchError):
        _post(cols, cond)


def test_memory_of_the_previous_decision_is_found():
    """A comparator that repeats its last decision (trip point moved by 0.3 sigma toward it) has a
    memory z-score past the datasheet's 4; the same draw without memory stays inside."""
    cols, cond = _draw(sigma=0.5e-3, ndec=60, seeds=(1, 2, 3, 4), memory=0.15e-3)
    assert _post(cols, cond)["noise_memory"] > 4
    cols, cond = _draw(sigma=0.5e-3, ndec=60, seeds=(1, 2, 3, 4), memory=0.0)
    assert abs(_post(cols, cond)["noise_memory"]) < 4
    cols, cond = _draw(sigma=0.5e-3, ndec=60, seeds=(1, 2, 3, 4), memory=-0.15e-3)
    assert _post(cols, cond)["noise_memory"] < -4


def test_undecided_decisions_are_counted_and_left_out():
    cols, cond = _draw(sigma=0.5e-3, ndec=40)
    ref = _post(cols, cond)
    for i in range(0, 30, 3):
        cols["dec_p"][i] = 0.0
        cols["dec_n"][i] = 0.0
    got = _post(cols, cond)
    assert got["noise_undecided"] == pytest.approx(10 / len(cols["vid"]))
    assert got["noise_decisions"] == ref["noise_decisions"] - 10


def test_hysteresis_is_relative_to_sigma():
    cols, cond = _draw(sigma=0.5e-3, ndec=40)
    cols["hyst"] = [-0.1e-3] * len(cols["hyst"])
    got = _post(cols, cond)
    assert got["noise_hyst"] == pytest.approx(0.1e-3 / got["noise"], rel=1e-9)


# ------------------------------------------------------------------------------- the independent check
def _rec(value_mv, corner="tt", temp=27.0, vcm=0.85, param="noise"):
    return {"param": param, "value": value_mv, "unit": "mV",
            "conditions": {"corner": corner, "temperature": temp, "vcm": vcm}}


def _est(value_v, key=("tt", 27.0, 0.85)):
    return {key: {"value": value_v, "error": None}}


def test_band_catches_a_factor_of_two():
    lo, hi = noise_check.BAND
    assert hi / lo < 2
    # any sigma that passes fails when doubled or halved
    for r in np.linspace(lo, hi, 41):
        assert not (lo <= 2 * r <= hi) and not (lo <= r / 2 <= hi)


@pytest.mark.parametrize("ratio,passes", [(noise_check.BAND[1] * 0.999, True), (noise_check.BAND[1] * 1.001, False),
                                          (noise_check.BAND[0] * 1.001, True), (noise_check.BAND[0] * 0.999, False)])
def test_band_just_inside_and_just_past_each_side(ratio, passes):
    pairs = noise_check.compare([_rec(ratio * 0.5)], _est(0.5e-3))
    assert [p["passed"] for p in pairs] == [passes]
    chk = noise_check.agreement_check("schematic", "sky130A", pairs)
    assert chk["passed"] is passes


def test_compare_one_point_failing_among_passing():
    recs = [_rec(0.5, "tt"), _rec(0.5 * noise_check.BAND[1] * 1.01, "ss", -40.0, 0.7), _rec(0.5, "ff", 85.0, 1.0)]
    est = {("tt", 27.0, 0.85): {"value": 0.5e-3}, ("ss", -40.0, 0.7): {"value": 0.5e-3},
           ("ff", 85.0, 1.0): {"value": 0.5e-3}}
    pairs = noise_check.compare(recs, est)
    assert [p["passed"] for p in pairs] == [True, False, True]
    assert "past the band above" in pairs[1]["why"]
    assert not noise_check.agreement_check("extracted", "sky130A", pairs)["passed"]


def test_compare_missing_or_doubled_or_failed_points_fail():
    assert not noise_check.compare([], _est(0.5e-3))[0]["passed"]
    assert not noise_check.compare([_rec(0.5)], {})[0]["passed"]
    assert not noise_check.compare([_rec(0.5), _rec(0.5)], _est(0.5e-3))[0]["passed"]
    bad = {("tt", 27.0, 0.85): {"value": None, "error": "ngspice failed"}}
    p = noise_check.compare([_rec(0.5)], bad)[0]
    assert not p["passed"] and "ngspice failed" in p["why"]
    with pytest.raises(CheckError):
        noise_check.compare([_rec(0.5)], _est(0.5e-3), band=(0.6, 1.3))  # hi/lo > 2: a factor 2 could pass


def test_reset_check_limits_each_side():
    lim = {"noise_hyst": {"min": None, "max": 0.1}, "noise_memory": {"min": -4, "max": 4},
           "noise_undecided": {"min": None, "max": 0.01}}

    def recs(h, m, u):
        c = {"corner": "tt", "temperature": 27.0, "vcm": 0.85}
        return [{"param": "noise_hyst", "value": h, "conditions": c},
                {"param": "noise_memory", "value": m, "conditions": c},
                {"param": "noise_undecided", "value": u, "conditions": c}]
    assert noise_check.reset_check("schematic", "sky130A", recs(0.099, 3.9, 0.0099), lim)["passed"]
    assert noise_check.reset_check("schematic", "sky130A", recs(0.0, -3.9, 0.0), lim)["passed"]
    assert not noise_check.reset_check("schematic", "sky130A", recs(0.101, 0, 0), lim)["passed"]
    assert not noise_check.reset_check("schematic", "sky130A", recs(0, 4.1, 0), lim)["passed"]
    assert not noise_check.reset_check("schematic", "sky130A", recs(0, -4.1, 0), lim)["passed"]
    assert not noise_check.reset_check("schematic", "sky130A", recs(0, 0, 0.0101), lim)["passed"]
    assert not noise_check.reset_check("schematic", "sky130A", recs(0, 0, 0)[:2], lim)["passed"]
    with pytest.raises(CheckError):
        noise_check.reset_check("schematic", "sky130A", [], lim)
    with pytest.raises(CheckError):
        noise_check.reset_check("schematic", "sky130A", recs(0, 0, 0), {**lim, "noise_hyst": {}})


def test_psd_file_garbled_fails(tmp_path):
    f = tmp_path / "psd.txt"
    f.write_text("point 0 copy 1 gm 1e-4 id 1e-5\npoint 0 copy 1 psd 1e-23\n")
    psd, gm = noise_check.read_psd(f, 1, 1)
    assert psd[0] == pytest.approx(1e-23) and gm[0] == pytest.approx(1e-4)
    for text in ("point 0 copy 1 gm 1e-4 id 1e-5\n",  # a point without its PSD
                 "point 0 copy 1 gm 1e-4 id 1e-5\npoint 0 copy 1 psd -1e-23\n",
                 "point 0 copy 1 gm 1e-4 id 1e-5\npoint 0 copy 1 psd abc\n",
                 "point 0 copy 1 gm 1e-4 id 1e-5\npoint 0 copy 1 psd 1e-23\ngarbage\n"):
        f.write_text(text)
        with pytest.raises(CheckError):
            noise_check.read_psd(f, 1, 1)
    with pytest.raises(CheckError):
        noise_check.read_psd(tmp_path / "none.txt", 1, 1)


def test_wave_file_garbled_or_truncated_fails(tmp_path):
    cols = ["v(a)"]
    t = np.linspace(0, 1e-9, 300)
    f = tmp_path / "w.txt"
    f.write_text("time v(a)\n" + "\n".join(f"{x:.6e} {x * 1e9:.6e}" for x in t))
    assert noise_check.read_wave(f, cols, 1e-9)["v(a)"][-1] == pytest.approx(1.0)
    with pytest.raises(CheckError, match="stopped"):
        noise_check.read_wave(f, cols, 2e-9)
    f.write_text("time v(b)\n" + "\n".join(f"{x:.6e} 0" for x in t))
    with pytest.raises(CheckError, match="garbled"):
        noise_check.read_wave(f, cols, 1e-9)
    f.write_text("time v(a)\n" + "\n".join(f"{x:.6e} 0" for x in t[:50]))
    with pytest.raises(CheckError, match="truncated"):
        noise_check.read_wave(f, cols, 1e-9 * 49 / 299)


# ------------------------------------------------------------------------------- planted bench faults
# Each patch in tests/faults/sky130_comparator_bench_noise_*.patch breaks the noise bench in a copy of
# comparator/; the unpatched copy goes through the same path and passes.
import shutil  # noqa: E402
import subprocess  # noqa: E402
from concurrent.futures import ThreadPoolExecutor  # noqa: E402
from pathlib import Path  # noqa: E402

from ufcimlatch.bench import run_runner  # noqa: E402

FAULTS = REPO / "tests" / "faults"
DUT = REPO / "comparator" / "netlist" / "comparator.spice"
# the datasheet that carries the `noise` parameter
DATASHEET = "comparator.yaml"
VARS = ["vid", "dec_p", "dec_n", "prev_p", "hyst", "vres"]
CASE_SS = REPO / "tests" / "cases" / "bench" / "noise_ss-40_0.70_schematic.data"
COND_SS = {"ndec": "16", "seed": ["101", "102"], "corner": "ss", "temperature": "-40", "vcm": "0.7"}
POINT_SS = ("ss", -40.0, 0.70)
EST_COND = {"vdd": 1.2, "vlat": 1.2, "t_dR": 100e-12, "cload": 10e-15, "t_period": 7e-9, "t_eval": 4.5e-9}
# the bench faults' runs: tt, 27 degC, vcm 0.85 V, one seed, 10 decisions per value
RUN_COND = {"vcm": [0.85], "seed": [101], "ndec": [10]}


def bench_copy(root: Path, patch: str | None) -> Path:
    """A copy of comparator/ (patched when `patch` is given); returns the copy's noise datasheet."""
    shutil.copytree(REPO / "comparator", root / "comparator", ignore=shutil.ignore_patterns("runs"))
    if patch:
        text = (FAULTS / f"sky130_comparator_bench_noise_{patch}.patch").read_text()
        assert "deliberate test bug" in "\n".join(text.splitlines()[:3]).lower()
        p = subprocess.run(["patch", "-p1", "--no-backup-if-mismatch"], input=text, cwd=root,
                           capture_output=True, text=True, timeout=60)
        assert p.returncode == 0, f"patch {patch} does not apply: {p.stdout}{p.stderr}"
    return root / "comparator" / "cace" / DATASHEET


@pytest.fixture(scope="module")
def estimate_ss(tmp_path_factory):
    wd = tmp_path_factory.mktemp("noise_estimate")
    est = noise_check.run("schematic", DUT, "sky130A", [POINT_SS], EST_COND, wd, 1)
    assert est[POINT_SS]["error"] is None, est[POINT_SS]["error"]
    return est


@pytest.mark.parametrize("patch", [None, "sigma_twice"])
def test_fault_sigma_twice(tmp_path, estimate_ss, patch):
    """The fit reporting 2 sigma: the kT/C-type check fails past the band above; the unpatched fit of
    the same decisions agrees with the estimate."""
    ds = bench_copy(tmp_path, patch)
    script = ds.parent / "scripts" / "noise_fit.py"
    lines = datafile.read_data_file(CASE_SS, VARS)
    got = datafile.run_script(script, datafile.collated(lines, VARS), COND_SS, SVARS, "test")
    rec = [{"param": "noise", "value": got["noise"] * 1e3, "unit": "mV",
            "conditions": {"corner": "ss", "temperature": -40.0, "vcm": 0.70}}]
    chk = noise_check.agreement_check("schematic", "sky130A", noise_check.compare(rec, estimate_ss))
    if patch:
        assert not chk["passed"]
        assert "past the band above" in chk["pairs"][0]["why"]
        assert chk["pairs"][0]["ratio"] == pytest.approx(got["noise"] / estimate_ss[POINT_SS]["value"], rel=1e-9)
    else:
        assert chk["passed"], chk["detail"]


@pytest.fixture(scope="module")
def bench_runs(tmp_path_factory):
    """The runner (noise only, tt 27 degC) on the unpatched copy and on each bench fault's copy, two at once."""
    root = tmp_path_factory.mktemp("noise_benches")

    def one(name, patch):
        ds = bench_copy(root / name, patch)
        try:
            return run_runner(ds, root / name / "w", 1, corner="tt", temperature=27.0, params=["noise"],
                              conditions=RUN_COND)
        except BenchError as e:
            return e
    jobs = {"clean": None, "reset_short": "reset_short", "other_output": "other_output"}
    with ThreadPoolExecutor(max_workers=2) as ex:
        futs = {n: ex.submit(one, n, p) for n, p in jobs.items()}
        return {n: f.result() for n, f in futs.items()}


def _values(res):
    return {r["param"]: r["value"] for r in res.values if r["param"].startswith("noise")}


def test_fault_reset_short(bench_runs):
    """A reset of about 1 ns leaves the trip point depending on the last decision: the reset check
    fails on noise_hyst and noise_memory; the unpatched copy passes it."""
    clean, bad = bench_runs["clean"], bench_runs["reset_short"]
    assert not isinstance(clean, Exception), clean
    assert not isinstance(bad, Exception), bad
    chk_clean = noise_check.reset_check("schematic", "sky130A", clean.values, clean.limits)
    assert chk_clean["passed"], chk_clean["detail"]
    chk = noise_check.reset_check("schematic", "sky130A", bad.values, bad.limits)
    assert not chk["passed"]
    v = _values(bad)
    assert v["noise_hyst"] > bad.limits["noise_hyst"]["max"]
    assert v["noise_memory"] > bad.limits["noise_memory"]["max"]
    assert "noise_hyst" in chk["detail"] and "FAIL" in chk["detail"]


def test_fault_other_output(bench_runs):
    """P counted on outn: the fit finds P falling with vid and gives no sigma; the unpatched copy gives one."""
    clean, bad = bench_runs["clean"], bench_runs["other_output"]
    assert not isinstance(clean, Exception), clean
    assert _values(clean)["noise"] > 0
    assert isinstance(bad, BenchError)
    assert "falls as vid rises" in str(bad)


def test_every_noise_fault_patch_is_run_by_this_file():
    on_disk = {p.name[len("sky130_comparator_bench_noise_"):-len(".patch")]
               for p in FAULTS.glob("sky130_comparator_bench_noise_*.patch")}
    assert on_disk == {"sigma_twice", "reset_short", "other_output"}
