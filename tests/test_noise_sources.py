"""Transient noise sources (ufcimlatch.noise): the held Gaussian stream's PSD, the sizing from
.noise (read from committed ngspice outputs and run live), the noisy DUT, the runner hook, and the
static-case check with its planted fault (a source of twice the PSD) on a copy of the tree.

ngspice runs: the sizing/static check of the unpatched and the patched copy (2 processes at once,
about 2 min), one sizing of an unbalanced DUT, one bench_dut sizing, one deck comparing the CCVS
reading with a noiseless-resistor reading. Cases in tests/cases/noise/: size_tt27/ (the sizing
deck's outputs at tt, 27 °C, vcm 0.85 V, vlat 1.2 V for comparator.spice beside it)."""
import json
import math
import os
import shutil
import struct
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from conftest import REPO
from ufcimlatch import CheckError
from ufcimlatch import noise as N
from ufcimlatch.bench import runner as R
from ufcimlatch.devices import devices

CASES = REPO / "tests" / "cases" / "noise"
CASE_DUT = CASES / "comparator.spice"
CASE_SIZE = CASES / "size_tt27"
DUT = REPO / "comparator" / "netlist" / "comparator.spice"
FAULT = REPO / "tests" / "faults" / "sky130_comparator_noise_source_twice.patch"
TT27 = {"corner": "tt", "temperature": 27, "vcm": 0.85, "vlat": 1.2, "vdd": 1.2}
PINS = ["inp", "inn", "clk", "rstn", "outp", "outn", "vdd", "vlat", "vss"]


# ------------------------------------------------------------------------------- the held stream
def test_held_gaussian_sequence_has_one_sided_psd_two_sigma2_ts_and_sinc2_shape():
    """A Gaussian sequence of variance s^2 held for ts: one-sided PSD 2 s^2 ts sinc^2(pi f ts).
    numpy draws (fixed seed), 32 samples per hold, Welch with 400 segments; the band averages
    below carry about 1 % statistical error, the tolerance is 5 %; the factor 2 (or a PSD
    s^2 ts) is 100 % (50 %) away."""
    rng = np.random.default_rng(7)
    ts, k, s = 10e-12, 32, 0.7
    a = rng.normal(0.0, s, 400 * 256)
    x = np.repeat(a, k)
    dt = ts / k
    seg = 256 * k
    win = np.hanning(seg)
    segs = x[: (len(x) // seg) * seg].reshape(-1, seg)
    spec = np.abs(np.fft.rfft(segs * win, axis=1)) ** 2
    psd = 2 * dt * spec.mean(axis=0) / np.sum(win ** 2)  # one-sided
    f = np.fft.rfftfreq(seg, dt)
    low = (f > 0) & (f < 0.05 / ts)
    got = psd[low].mean() / (2 * s * s * ts * np.mean(np.sinc(f[low] * ts) ** 2))
    assert abs(got - 1) < 0.05, got
    mid = (f > 0.2 / ts) & (f < 0.3 / ts)
    shape = psd[mid].mean() / (2 * s * s * ts * np.mean(np.sinc(f[mid] * ts) ** 2))
    assert abs(shape - 1) < 0.05, shape
    # and the amplitude the module writes for a PSD: sigma = sqrt(PSD / (2 ts))
    assert N.source_amplitude(2 * s * s * ts, ts) == pytest.approx(s, rel=1e-12)


@pytest.mark.parametrize("psd,ts", [(0.0, 1e-11), (-1e-24, 1e-11), (1e-24, 0.0), (float("nan"), 1e-11)])
def test_source_amplitude_refuses_a_psd_or_ts_that_is_not_positive(psd, ts):
    with pytest.raises(CheckError, match="must be positive"):
        N.source_amplitude(psd, ts)


def test_flicker_share_of_a_pure_one_over_f_matches_the_integral():
    """1/f PSD K/f over a box integration of T from 1/t_obs: reference by scipy quad."""
    from scipy.integrate import quad
    f = np.geomspace(1e3, 1e11, 161)
    K, T, tobs, w = 1e-17, 1e-9, 1e-5, 1e-24
    got = N.flicker_share(f, w, K / f, T, tobs)

    def g(lnf):
        ff = math.exp(lnf)
        return K * np.sinc(ff * T) ** 2
    ref = sum(quad(g, math.log(a), math.log(b), limit=400)[0]
              for a, b in [(1 / tobs, 1e7), (1e7, 1e9), (1e9, 1e10), (1e10, 1e11)])
    assert got == pytest.approx(ref / (w / (2 * T)), rel=0.01)
    # below the sweep's start (t_obs 0.1 s, from 10 Hz): extended with the first decade's slope
    got2 = N.flicker_share(f, w, K / f, T, 1e-1)
    ref2 = ref + K * math.log(1e5 / 1e1)
    assert got2 == pytest.approx(ref2 / (w / (2 * T)), rel=0.01)


# ------------------------------------------------------------------------------- conditions
def test_conditions_si_reads_datasheet_units_and_refuses_missing_or_garbled():
    c = N.conditions_si({"corner": "ss", "temperature": -40, "vcm": 0.7, "vlat": 1.2})
    assert c == {"corner": "ss", "temperature": -40.0, "vcm": 0.7, "vlat": 1.2, "vdd": 1.2}
    with pytest.raises(CheckError, match="vcm is missing"):
        N.conditions_si({"corner": "tt", "temperature": 27, "vlat": 1.2})
    with pytest.raises(CheckError, match="not a number"):
        N.conditions_si({"corner": "tt", "temperature": "warm", "vcm": 0.85, "vlat": 1.2})
    with pytest.raises(CheckError, match="corner"):
        N.conditions_si({"corner": "tt; .include x", "temperature": 27, "vcm": 0.85, "vlat": 1.2})


# ------------------------------------------------------------------------------- sizing from outputs
def _indexed(dut=CASE_DUT):
    return list(enumerate(N.sized_devices(dut), start=1))


def _case_copy(tmp_path: Path) -> Path:
    d = tmp_path / "size"
    shutil.copytree(CASE_SIZE, d)
    return d


def test_sizing_from_the_committed_outputs_tt27():
    sz = N.read_sizing(CASE_SIZE, CASE_DUT, N.conditions_si(TT27), _indexed())
    names = [d.name for d in sz.devices]
    assert names == [f"XM{i}" for i in range(11)]  # the output inverters XM11-XM14 get none
    assert abs(sz.balance["latp_minus_latn"]) <= N.BAL_TOL and abs(sz.balance["sp_minus_sn"]) <= N.BAL_TOL
    by = {d.name: d for d in sz.devices}
    assert by["XM1"].psd == by["XM2"].psd and by["XM7"].psd == by["XM8"].psd
    for d in sz.devices:
        assert d.psd > 0 and d.psd_total_ref >= d.psd
        assert 0 <= d.band_spread < 0.02  # white over 0.1..3 GHz
        assert d.phase == ("reset" if d.role == "reset" else "evaluation")
    # the reset pfets at Vds = 0: drain noise of the order of 4kT gds (0.70 x here, the model's)
    r = by["XM7"]
    assert 0.5 < r.psd / (4 * N.K_B * 300.15 * r.gds) < 1.0
    # the 1/f part is negligible over a 1 ns decision: largest share (latch pfets) about 2 %
    assert max(d.flicker_share for d in sz.devices) < 0.05


def test_sizing_refuses_an_operating_point_that_is_not_balanced(tmp_path):
    d = _case_copy(tmp_path)
    p = d / "op_eval.txt"
    head, row = p.read_text().splitlines()
    names = head.split()
    vals = row.split()
    vals[names.index("v(x1.latp)")] = f"{float(vals[names.index('v(x1.latp)')]) + 0.005:.8e}"
    p.write_text(head + "\n" + " ".join(vals) + "\n")
    with pytest.raises(CheckError, match="not the balanced one: latp - latn = 5 mV"):
        N.read_sizing(d, CASE_DUT, N.conditions_si(TT27), _indexed())


def test_sizing_refuses_a_copy_that_does_not_carry_the_devices_current(tmp_path):
    d = _case_copy(tmp_path)
    p = d / "op_copies.txt"
    head, row = p.read_text().splitlines()
    names = head.split()
    vals = row.split()
    i = names.index("ic_2")
    vals[i] = f"{float(vals[i]) * 1.02:.8e}"  # 2 % off: past ID_RTOL = 1 %
    p.write_text(head + "\n" + " ".join(vals) + "\n")
    with pytest.raises(CheckError, match="copy of XM1 does not find the device's operating point"):
        N.read_sizing(d, CASE_DUT, N.conditions_si(TT27), _indexed())


def test_sizing_fails_on_a_missing_or_garbled_output(tmp_path):
    d = _case_copy(tmp_path)
    (d / "noise_4.txt").unlink()
    with pytest.raises(CheckError, match="noise_4.txt is missing"):
        N.read_sizing(d, CASE_DUT, N.conditions_si(TT27), _indexed())
    d = _case_copy(tmp_path / "b")
    p = d / "op_reset.txt"
    p.write_text(p.read_text().replace("v(x1.sn)", "v(x1.sx)"))
    with pytest.raises(CheckError, match="has no vector v\\(x1.sn\\)"):
        N.read_sizing(d, CASE_DUT, N.conditions_si(TT27), _indexed())
    d = _case_copy(tmp_path / "c")
    p = d / "op_eval.txt"
    p.write_text(p.read_text().replace("6.89909725e-01", "6.8990x725e-01", 1))
    with pytest.raises(CheckError, match="garbled"):
        N.read_sizing(d, CASE_DUT, N.conditions_si(TT27), _indexed())


def _noise_case(tmp_path: Path, edit) -> Path:
    src = (CASE_SIZE / "noise_2.txt").read_text().splitlines()
    rows = [ln.split() for ln in src]
    rows = edit(rows)
    p = tmp_path / "noise_2.txt"
    p.write_text("\n".join(" ".join(r) for r in rows) + "\n")
    return p


PATH2 = "@m.xc2.msky130_fd_pr__nfet_01v8_lvt"


def test_psd_from_noise_reads_the_white_part_and_its_spread_is_not_negative(tmp_path):
    f, white, fl = N.psd_from_noise(CASE_SIZE / "noise_2.txt", PATH2, "XM1")
    assert len(f) == 161 and np.all(white > 0) and np.all(fl >= 0)
    # spread = (max - min) / floor over BAND: on a white part that rises with f, max is the top
    # of the band and min the bottom; min and max swapped would give a negative spread
    sz = N.read_sizing(CASE_SIZE, CASE_DUT, N.conditions_si(TT27), _indexed())
    xm1 = sz.device("XM1")
    band = (f >= N.BAND[0]) & (f <= N.BAND[1])
    assert xm1.band_spread == pytest.approx((white[band].max() - white[band].min()) / xm1.psd)
    assert white[band][-1] > white[band][0] and xm1.band_spread > 0


@pytest.mark.parametrize("case,match", [
    ("missing_vector", "has no vector onoise.m.xc2.msky130_fd_pr__nfet_01v8_lvt.1overf"),
    ("flicker_above_total", "not positive at"),
    ("zero_total", "not positive at"),
    ("cut_short", "rows, expected 161"),
    ("other_output", "not the device's own"),
    ("other_sweep", "not the sweep"),
])
def test_psd_from_noise_refuses_a_garbled_noise_output(tmp_path, case, match):
    def edit(rows):
        if case == "missing_vector":
            return [r[:3] for r in rows]
        if case == "flicker_above_total":
            rows[40][3] = f"{float(rows[40][2]) * 1.001:.8e}"
        if case == "zero_total":
            rows[100][1] = rows[100][2] = "0.00000000e+00"
        if case == "cut_short":
            return rows[:120]
        if case == "other_output":
            rows[90][1] = f"{float(rows[90][1]) * 1.5:.8e}"
        if case == "other_sweep":
            rows[1][0] = "2.00000000e+03"
        return rows
    p = _noise_case(tmp_path, edit)
    with pytest.raises(CheckError, match=match):
        N.psd_from_noise(p, PATH2, "XM1")


# ------------------------------------------------------------------------------- noisy netlist
def test_noisy_netlist_keeps_the_pins_and_adds_one_gated_source_per_sized_device(tmp_path):
    from ufcimlatch.bench.netlist import read_subckt_header
    sz = N.read_sizing(CASE_SIZE, CASE_DUT, N.conditions_si(TT27), _indexed())
    out = N.noisy_netlist(CASE_DUT, sz, tmp_path / "noisy.spice", ts=10e-12, seed=17)
    text = out.read_text()
    assert read_subckt_header(text, "comparator")[2] == PINS
    lines = text.splitlines()
    end = next(i for i, ln in enumerate(lines) if ln.strip().lower() == ".ends")
    inside = lines[:end]
    assert lines[end + 1:] and ".option seed=17" in [ln.strip() for ln in lines[end + 1:]]
    for d in sz.devices:
        n = d.name.lower()
        v = [ln for ln in inside if ln.startswith(f"vnz_{n} ")]
        b = [ln for ln in inside if ln.startswith(f"bnz_{n} ")]
        assert len(v) == 1 and len(b) == 1
        assert v[0].split()[1:4] == [f"nz_{n}", "vss", "dc"]
        assert f"trrandom(2 1e-11 {N._num(10e-12 * N.TD_FRAC)} 1 0)" in v[0] and N._num(10e-12 * N.TD_FRAC).startswith("3.819660")
        tok = b[0].split()
        assert tok[1:3] == [d.d, d.s]
        amp = float(tok[5])
        assert amp == pytest.approx(math.sqrt(d.psd / (2 * 10e-12)), rel=1e-8)
        assert b[0].endswith(N.GATE[d.phase])
    for d in devices(CASE_DUT):  # the output inverters: no source
        if d.role == "out":
            assert not any(ln.startswith(f"vnz_{d.name.lower()} ") for ln in lines)
    # the device lines themselves are untouched
    dut_lines = [ln for ln in CASE_DUT.read_text().splitlines() if ln.startswith(("XM", "+"))]
    assert all(ln in lines for ln in dut_lines)


def test_noisy_netlist_refuses_no_seed_and_another_netlists_sizing(tmp_path):
    sz = N.read_sizing(CASE_SIZE, CASE_DUT, N.conditions_si(TT27), _indexed())
    with pytest.raises(CheckError, match="fixed seed"):
        N.noisy_netlist(CASE_DUT, sz, tmp_path / "a.spice", seed=None)
    other = tmp_path / "other.spice"
    other.write_text(CASE_DUT.read_text().replace("XM3 latn latp sn vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=1",
                                                  "XM3 latn latp sn vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2"))
    with pytest.raises(CheckError, match="XM3 .* is not the one sized"):
        N.noisy_netlist(other, sz, tmp_path / "b.spice", seed=3)


# ------------------------------------------------------------------------------- raw files
def _raw(path: Path, names: list[str], data: np.ndarray, points: int | None = None, cut: int = 0):
    head = ["Title: test", "Date: now", "Plotname: Transient Analysis", "Flags: real",
            f"No. Variables: {len(names)}", f"No. Points: {points or data.shape[0]}", "Variables:"]
    head += [f"\t{i}\t{n}\tvoltage" for i, n in enumerate(names)]
    blob = ("\n".join(head) + "\nBinary:\n").encode() + data.astype("<f8").tobytes()
    path.write_bytes(blob[:len(blob) - cut] if cut else blob)
    return path


def test_read_raw_reads_and_refuses_missing_cut_or_garbled_files(tmp_path):
    data = np.column_stack([np.linspace(0, 1e-9, 11), np.arange(11.0)])
    r = N.read_raw(_raw(tmp_path / "ok.raw", ["time", "v(s1_sn)"], data), ["v(s1_sn)"])
    assert np.array_equal(r["v(s1_sn)"], np.arange(11.0))
    with pytest.raises(CheckError, match="is missing"):
        N.read_raw(tmp_path / "none.raw", ["v(s1_sn)"])
    with pytest.raises(CheckError, match="cut short"):
        N.read_raw(_raw(tmp_path / "cut.raw", ["time", "v(s1_sn)"], data, cut=8), ["v(s1_sn)"])
    with pytest.raises(CheckError, match="has no vector v\\(s2_sp\\)"):
        N.read_raw(_raw(tmp_path / "other.raw", ["time", "v(s1_sn)"], data), ["v(s2_sp)"])
    bad = data.copy()
    bad[4, 1] = np.nan
    with pytest.raises(CheckError, match="not finite"):
        N.read_raw(_raw(tmp_path / "nan.raw", ["time", "v(s1_sn)"], bad), ["v(s1_sn)"])
    (tmp_path / "text.raw").write_text("Title: x\nValues:\n0 0\n")
    with pytest.raises(CheckError, match="no 'Binary:' section"):
        N.read_raw(tmp_path / "text.raw", ["v(s1_sn)"])


# ------------------------------------------------------------------------------- live ngspice
def _copy_tree(root: Path, patch: bool) -> Path:
    root.mkdir(parents=True)
    shutil.copytree(REPO / "ufcimlatch", root / "ufcimlatch",
                    ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(REPO / "comparator", root / "comparator", ignore=shutil.ignore_patterns("runs"))
    if patch:
        text = FAULT.read_text()
        assert "deliberate test bug" in "\n".join(text.splitlines()[:3]).lower()
        p = subprocess.run(["patch", "-p1", "--no-backup-if-mismatch"], input=text, cwd=root,
                           capture_output=True, text=True, timeout=60)
        assert p.returncode == 0, f"patch does not apply: {p.stdout}{p.stderr}"
    return root


SCRIPT = """
import json, sys
from ufcimlatch import noise as N
cond = json.loads(sys.argv[1])
r = N.static_check("comparator/netlist/comparator.spice", cond, sys.argv[2], view="schematic", seed=1)
print("RESULT " + json.dumps({k: r[k] for k in ("passed", "detail", "devices", "runs", "seconds")}))
"""


@pytest.fixture(scope="module")
def static_runs(tmp_path_factory):
    """static_check at tt, 27 °C, vcm 0.85 V in a copy of the tree and in a copy with the planted
    fault, each through the copy's own code (a subprocess in the copy), two at once."""
    wd = tmp_path_factory.mktemp("noise_static")

    def one(name):
        root = _copy_tree(wd / name / "tree", patch=(name == "twice"))
        env = {**os.environ, "PYTHONPATH": str(root)}
        p = subprocess.run([sys.executable, "-c", SCRIPT, json.dumps(TT27), str(wd / name / "run")],
                           cwd=root, env=env, capture_output=True, text=True, timeout=3600)
        lines = [ln for ln in p.stdout.splitlines() if ln.startswith("RESULT ")]
        if p.returncode != 0 or not lines:
            return RuntimeError(f"{name}: exit {p.returncode}\n{p.stdout[-2000:]}\n{p.stderr[-3000:]}")
        return json.loads(lines[-1][7:])
    with ThreadPoolExecutor(max_workers=2) as ex:
        return dict(zip(["clean", "twice"], ex.map(one, ["clean", "twice"])))


def _got(runs, name):
    r = runs[name]
    if isinstance(r, Exception):
        raise r
    print(r["detail"])
    return r


def test_static_check_passes_on_the_unpatched_copy_tt27(static_runs):
    r = _got(static_runs, "clean")
    assert r["passed"], r["detail"]
    assert r["runs"] == 2 and len(r["devices"]) == 11
    for d in r["devices"]:
        assert abs(d["ratio"] - 1) <= N.STATIC_TOL and d["stat_error"] <= N.STATIC_STAT_MAX
        assert 0 <= d["above_band"] < 0.03  # the .noise rise above the band, inside the budget
        assert d["var_noise_flicker"] < 0.02 * d["var_noise"]  # 1/f is not what is compared


def test_static_check_fails_on_the_copy_whose_source_carries_twice_the_psd(static_runs):
    r = _got(static_runs, "twice")
    assert not r["passed"]
    for d in r["devices"]:
        assert not d["passed"] and 1.8 < d["ratio"] < 2.2, d
        assert "outside 1 ± 0.1" in d["why"]


def test_sizing_of_an_unbalanced_dut_fails_with_the_reason(tmp_path):
    """A DUT whose latch nfets differ (XM3 at twice the W of XM4) has no balanced point at
    inp = inn: the sizing must refuse it, not size the devices at a decided state."""
    dut = tmp_path / "comparator.spice"
    dut.write_text(DUT.read_text().replace("XM3 latn latp sn vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=1",
                                           "XM3 latn latp sn vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2"))
    assert dut.read_text() != DUT.read_text()
    with pytest.raises(CheckError, match="not the balanced one"):
        N.size(dut, TT27, tmp_path / "size")


def test_bench_dut_writes_the_noisy_netlist_the_runner_accepts_and_reuses_the_sizing(tmp_path):
    rdir = tmp_path / "sims" / "tb_noise_000"
    rdir.mkdir(parents=True)
    cond = {"corner": "tt", "temperature": 27, "vcm": 0.85, "vlat": 1.2, "vdd": 1.2, "seed": 11,
            "PDK": "sky130A", "DUT_path": str(DUT)}
    got = R.call_dut_filter(N.bench_dut, "ufcimlatch.noise:bench_dut", DUT, rdir, cond, {}, PINS)
    assert got == (rdir / "comparator_noisy.spice").resolve()
    assert ".option seed=11" in got.read_text() and (rdir / "noise_sizing" / "deck.spice").is_file()
    sz = N.Sizing.from_json((rdir / "noise_sizing.json").read_text())
    ref = N.read_sizing(CASE_SIZE, CASE_DUT, N.conditions_si(TT27), _indexed())
    for a, b in zip(sz.devices, ref.devices):
        assert a.name == b.name and a.psd == pytest.approx(b.psd, rel=1e-6)
    # a second simulation of the same run at the same condition reuses the sizing (no ngspice)
    rdir2 = tmp_path / "sims" / "tb_noise_001"
    rdir2.mkdir()
    got2 = N.bench_dut(DUT, rdir2, {**cond, "seed": 12}, {})
    assert not (rdir2 / "noise_sizing").exists() and ".option seed=12" in got2.read_text()
    # no seed: the runner reports the hook's failure
    with pytest.raises(Exception, match="no usable seed"):
        R.call_dut_filter(N.bench_dut, "ufcimlatch.noise:bench_dut", DUT, rdir2,
                          {k: v for k, v in cond.items() if k != "seed"}, {}, PINS)


CCVS_DECK = """* CCVS reading against a noiseless-resistor reading of one device's drain-current noise
.lib {lib} tt
.temp 27
vg g 0 {vg}
vs s 0 {vs}
vb b 0 0
vnin nin 0 dc 0 ac 1
rnin nin 0 1 noisy=0
* (1) drain held by an ideal source through a 0 V ammeter, a 1-ohm CCVS reads the current
vd1 d1s 0 {vd}
vam d1s d1 0
h1 o1 0 vam 1
x1 d1 g s b sky130_fd_pr__nfet_01v8_lvt {params}
* (2) drain on a 1-ohm noiseless resistor (source compensated for the drop) and an AC probe
vd2 d2s 0 {vd2}
rl d2s d2 1 noisy=0
iac 0 d2 dc 0 ac 1
x2 d2 g s b sky130_fd_pr__nfet_01v8_lvt {params}
.control
set wr_singlescale
set wr_vecnames
ac dec 10 1e8 1e10
wrdata z.txt v(d2)
noise v(o1) vnin dec 10 1e8 1e10 1
setplot previous
wrdata n1.txt onoise_spectrum
noise v(d2) vnin dec 10 1e8 1e10 1
setplot previous
wrdata n2.txt onoise_spectrum
echo "ccvs: done"
.endc
.end
"""


def test_ccvs_reading_equals_the_noiseless_resistor_reading(tmp_path):
    """The sizing reads the short-circuit drain-current noise through a 0 V ammeter and a 1-ohm
    CCVS; a noiseless 1-ohm load corrected by the drain impedance |Z| (Norton) gives the same:
    input device XM1 at the balanced point, tt 27 °C, 1 GHz, within 0.1 %."""
    from ufcimlatch.kits import get
    sz = N.read_sizing(CASE_SIZE, CASE_DUT, N.conditions_si(TT27), _indexed())
    d = sz.device("XM1")
    params = N.instance_lines(CASE_DUT)["XM1"][2]
    lib = get("sky130A").root / "libs.tech" / "combined" / "sky130.lib.spice"
    v = d.volts
    (tmp_path / "deck.spice").write_text(CCVS_DECK.format(
        lib=lib, vg=v["inp"], vs=v["tail"], vd=v["sn"], vd2=v["sn"] + d.i_drain * 1.0, params=params))
    N._ngspice(tmp_path, what="ccvs")
    n1 = N.read_table(tmp_path / "n1.txt", ["frequency", "onoise_spectrum"], rows=21)
    n2 = N.read_table(tmp_path / "n2.txt", ["frequency", "onoise_spectrum"], rows=21)
    assert n1["frequency"][10] == pytest.approx(1e9) and n2["frequency"][10] == pytest.approx(1e9)
    s1, s2 = n1["onoise_spectrum"][10] ** 2, n2["onoise_spectrum"][10] ** 2
    rows = [ln.split() for ln in (tmp_path / "z.txt").read_text().splitlines()[1:] if ln.strip()]
    # wrdata of complex vectors (wr_singlescale): frequency re, im, then v(d2) re, im
    assert len(rows) == 21 and float(rows[10][0]) == pytest.approx(1e9)
    zr, zi = float(rows[10][-2]), float(rows[10][-1])
    assert s1 == pytest.approx(s2 / (zr * zr + zi * zi), rel=1e-3)
    assert s1 == pytest.approx(d.psd_total_ref, rel=1e-3)


# ------------------------------------------------------------------------------- sizing point
def test_peak_sizing_takes_the_larger_psd_per_evaluation_device_and_keeps_the_reset_pfets():
    sz = N.read_sizing(CASE_SIZE, CASE_DUT, N.conditions_si(TT27), _indexed())
    ev = [d.name for d in sz.devices if d.phase == "evaluation"]
    # unequal inputs in both orders: the trajectory above the DC value for one device, below for another
    traj = {"devices": {n: {"psd": [sz.device(n).psd * (0.5 if n == "XM0" else 1.8), sz.device(n).psd * 0.9]}
                        for n in ev}}
    pk = N.peak_sizing(sz, traj)
    assert pk.point == "trajectory_max" and sz.point == "balanced"
    assert pk.device("XM0").psd == sz.device("XM0").psd  # the DC value is the larger
    assert pk.device("XM3").psd == pytest.approx(1.8 * sz.device("XM3").psd)  # the trajectory's
    assert pk.device("XM3").psd_balanced == sz.device("XM3").psd
    assert pk.device("XM7").psd == sz.device("XM7").psd  # reset pfet untouched
    traj["devices"].pop("XM5")
    with pytest.raises(CheckError, match="no PSD for XM5"):
        N.peak_sizing(sz, traj)


def test_bench_dut_refuses_an_unknown_sizing_point(tmp_path):
    cond = {**TT27, "seed": 3, "noise_point": "average"}
    with pytest.raises(CheckError, match="noise_point 'average' is not one of balanced, trajectory_max"):
        N.bench_dut(DUT, tmp_path, cond, {})


def test_trajectory_reaches_the_dc_point_and_shows_where_the_dc_sizing_is_off(tmp_path):
    """Diagnostic of the DC sizing at tt, 27 °C, vcm 0.85 V: 1 ns after the clk edge the balanced
    evaluation sits at the DC balanced point (the PSDs equal the sizing's within 2 %); 150 ps
    after it, the latch nfets carry more (1.8x measured) and the latch pfets almost none."""
    sz = N.read_sizing(CASE_SIZE, CASE_DUT, N.conditions_si(TT27), _indexed())
    r = N.trajectory(CASE_DUT, TT27, tmp_path, times=(150e-12, 1000e-12), sizing=sz)
    d = r["devices"]
    assert set(d) == {f"XM{i}" for i in range(7)}
    for name, x in d.items():
        assert x["psd"][1] == pytest.approx(x["psd_sized"], rel=0.02), name
    assert d["XM3"]["psd"][0] > 1.5 * d["XM3"]["psd_sized"]
    assert d["XM5"]["psd"][0] < 0.1 * d["XM5"]["psd_sized"]
    assert abs(r["nodes"]["latn"][1] - sz.balance["latn"]) < 5e-3
