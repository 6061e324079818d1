"""The regeneration time constant two ways (ufcimlatch.tau): the exponential fit and the delay slope
on synthetic data, the agreement check just past its limits on each side and in both orders, the
operating-point file reader on a real file and on garbled copies, the metastability rate, one real
run of the deck (schematic, the typical and the slowest condition, and a copy of the schematic with
one latch nfet 5 % wider), and the planted errors (tests/faults/sky130_comparator_tau_*.patch,
applied to a copy of the code and run on the same simulation files as the unpatched copy)."""
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from conftest import CASES, REPO
from ufcimlatch import CheckError
from ufcimlatch import tau as T

TAU_CASES = CASES / "tau"
DUT = REPO / "comparator" / "netlist" / "comparator.spice"
FAULTS = REPO / "tests" / "faults"
# the real run: the typical condition and the slowest one (two ngspice processes, two at once)
POINTS = [("tt", 27.0, 0.85), ("ss", -40.0, 0.70)]
VLAT = 1.2


# ================================================================= the exponential fit
def growth(tau, d0=1e-6, t_end=5e-9, dt=2e-12, sign=1.0):
    """Synthetic latch difference: d0 exp(t/tau), clipped at vlat (the rails)."""
    t = np.arange(0, t_end, dt)
    return t, sign * np.minimum(d0 * np.exp(t / tau), VLAT)


@pytest.mark.parametrize("tau", [80e-12, 130e-12, 400e-12])
@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_the_fit_recovers_a_known_tau(tau, sign):
    t, d = growth(tau, sign=sign)
    f = T.fit_growth(t, d, VLAT)
    assert f["tau"] == pytest.approx(tau, rel=1e-6)
    assert f["sign"] == int(sign) and f["residual"] < 1e-6
    # the window is the first passage through 2 % .. 15 % of vlat
    assert abs(d[np.searchsorted(t, f["t_lo"])]) >= 0.02 * VLAT
    assert abs(d[np.searchsorted(t, f["t_hi"])]) >= 0.15 * VLAT


def test_the_fit_ignores_what_comes_before_the_clock_edge():
    t, d = growth(130e-12, d0=1e-3)
    d = d.copy()
    d[t < 0.2e-9] = 0.5  # a reset transient above the window, before the edge
    assert T.fit_growth(t, d, VLAT, after=0.2e-9)["tau"] == pytest.approx(130e-12, rel=1e-6)


def test_a_window_without_growth_is_an_error():
    t = np.arange(0, 5e-9, 2e-12)
    with pytest.raises(CheckError, match="no growth"):  # flat inside the window
        T.fit_growth(t, np.full_like(t, 0.05), VLAT)
    with pytest.raises(CheckError, match="no growth"):  # decays through it
        T.fit_growth(t, 0.1 * np.exp(-t / 1e-9), VLAT)
    with pytest.raises(CheckError, match="no growth"):  # never reaches it
        T.fit_growth(t, np.full_like(t, 1e-3), VLAT)


def test_a_step_or_a_ramp_through_the_window_is_no_exponential():
    t = np.arange(0, 5e-9, 2e-12)
    with pytest.raises(CheckError, match="fewer than"):
        T.fit_growth(t, np.where(t < 1e-9, 0.0, 1.0), VLAT)
    with pytest.raises(CheckError, match="not a straight line"):
        T.fit_growth(t, np.clip(t / 5e-9 * VLAT, 0, VLAT), VLAT)  # linear growth


def test_a_sign_change_inside_the_window_is_an_error():
    t, d = growth(130e-12)
    d = d.copy()
    i = np.nonzero(np.abs(d) >= 0.05 * VLAT)[0][0]
    d[i] = -d[i]
    with pytest.raises(CheckError, match="changes sign"):
        T.fit_growth(t, d, VLAT)


# ================================================================= the delay slope
def test_the_delay_slope_is_tau():
    tau = 120e-12
    delays = {v: 0.3e-9 + tau * math.log(1 / v) for v in (1e-4, 5e-4, 1e-3)}
    assert T.slope_tau(delays) == pytest.approx(tau, rel=1e-9)
    with pytest.raises(CheckError, match="does not grow"):
        T.slope_tau({1e-4: 1e-9, 1e-3: 1.2e-9})
    with pytest.raises(CheckError, match="two or more"):
        T.slope_tau({1e-4: 1e-9})


def test_the_curve_slope_uses_only_the_small_overdrives_and_refuses_no_decision():
    tau = 280e-12
    pts = [(s * v, 0.2e-9 + tau * math.log(1 / v)) for v in (1e-4, 5e-4) for s in (1, -1)]
    pts += [(1e-3, 5e-9), (5e-3, 9e-9), (0.1, 0.1e-9)]  # past CURVE_MAX_VID: not used
    assert T.curve_tau(pts) == pytest.approx(tau, rel=1e-9)
    with pytest.raises(CheckError, match="no decision"):
        T.curve_tau([(1e-4, 1.0), (5e-4, 1e-9)])


def test_curves_from_runner_records():
    recs = [{"param": "delay_od", "value": 1.12277, "unit": "ns",
             "conditions": {"corner": "tt", "temperature": 27, "vcm": 0.85, "vid": 1e-4}},
            {"param": "delay_od", "value": 0.93081, "unit": "ns",
             "conditions": {"corner": "tt", "temperature": 27, "vcm": 0.85, "vid": -5e-4}},
            {"param": "sign_od", "value": 1, "unit": None,
             "conditions": {"corner": "tt", "temperature": 27, "vcm": 0.85, "vid": 1e-4}}]
    got = T.curves_from_records(recs)
    assert list(got) == [("tt", 27.0, 0.85)]
    assert got[("tt", 27.0, 0.85)] == pytest.approx((1.12277 - 0.93081) * 1e-9 / math.log(5), rel=1e-9)
    with pytest.raises(CheckError, match="no delay_od"):
        T.curves_from_records(recs[2:])
    with pytest.raises(CheckError, match="usable"):
        T.curves_from_records([{**recs[0], "unit": "furlong"}])


# ================================================================= the agreement check
def record(rho_fit=1.12, rho_slope=None, tau_op=115e-12, dev_c=0.004, dev_g=0.016, bound=0.03,
           corner="tt", temp=27.0, vcm=0.85, error=None):
    """A record as tau.run gives it (only what agreement reads)."""
    if error:
        return {"view": "schematic", "corner": corner, "temperature": temp, "vcm": vcm, "error": error,
                "tau_op": None, "tau_fit": None, "tau_slope": None, "parts": {}}
    c_ac, g_ac = 15e-15, 130e-6
    return {"view": "schematic", "corner": corner, "temperature": temp, "vcm": vcm, "error": None,
            "tau_op": tau_op, "tau_fit": rho_fit * tau_op,
            "tau_slope": (rho_fit if rho_slope is None else rho_slope) * tau_op,
            "parts": {"series_bound": bound,
                      "c": {n: c_ac * (1 + dev_c) for n in T.NODES}, "c_ac": {n: c_ac for n in T.NODES},
                      "g": {n: g_ac * (1 + dev_g) for n in T.NODES}, "g_ac": {n: g_ac for n in T.NODES}}}


LO, HI = 1 / (1 + T.TOL[0]), 1 + T.TOL[1]
EPS = 1e-3


@pytest.mark.parametrize("rho,ok", [(HI * (1 - EPS), True), (HI * (1 + EPS), False),
                                    (LO * (1 + EPS), True), (LO * (1 - EPS), False)])
@pytest.mark.parametrize("which", ["tau_fit", "tau_slope"])
def test_tau_agreement_just_past_each_side(rho, ok, which):
    r = record(rho_fit=rho, rho_slope=1.1) if which == "tau_fit" else record(rho_fit=1.1, rho_slope=rho)
    c = T.agreement([r])
    assert c["passed"] is ok, c["detail"]
    if not ok:
        assert f"{which} / tau_op = {rho:.3f}, outside" in c["detail"]


@pytest.mark.parametrize("quantity", ["c", "g"])
@pytest.mark.parametrize("sign", [1, -1])
def test_bookkeeping_agreement_just_past_each_side(quantity, sign):
    tol = 0.03 + T.BOOK_TOL_FLOOR
    for dev, ok in ((sign * tol * (1 - EPS), True), (sign * tol * (1 + EPS), False)):
        c = T.agreement([record(**{f"dev_{quantity}": dev})])
        assert c["passed"] is ok, c["detail"]
        if not ok:
            what = "capacitance" if quantity == "c" else "gm - 1/r"
            assert f"the operating point's {what} on latn is {dev:+.1%} off the admittance" in c["detail"]


def test_half_the_gm_fails_both_parts_of_the_check():
    # tt, 27 °C: gm 140.5 uS, 1/r 6.15 uS; with half the gm, gm - 1/r falls from 134.4 to 64.1 uS
    # (-52.3 %) and tau_op grows 2.10x: tau_fit / tau_op 1.121 -> 0.535
    c = T.agreement([record(rho_fit=0.535, dev_g=64.1 / 134.4 - 1)])
    assert not c["passed"]
    assert "tau_fit / tau_op = 0.535, outside" in c["detail"] and "gm - 1/r on latn is -52.3% off" in c["detail"]


@pytest.mark.parametrize("order", [1, -1])
def test_least_and_greatest_ratio_in_both_orders(order):
    recs = [record(rho_fit=1.05, corner="ss"), record(rho_fit=1.30, corner="ff")][::order]
    c = T.agreement(recs)
    assert c["passed"]
    assert c["least"][0] == pytest.approx(1.05) and c["least"][2].startswith("ss")
    assert c["greatest"][0] == pytest.approx(1.30) and c["greatest"][2].startswith("ff")
    bad = [record(rho_fit=1.05, corner="ss"), record(rho_fit=1.40, corner="ff")][::order]
    c = T.agreement(bad)
    assert not c["passed"] and "ff 27.0 °C vcm 0.85 V: tau_fit / tau_op = 1.400" in c["detail"]
    verdict = {row["where"][:2]: row["passed"] for row in c["rows"]}
    assert verdict == {"ss": True, "ff": False}
    assert c["greatest"][0] == pytest.approx(1.40) and c["least"][0] == pytest.approx(1.05)


def test_a_record_without_figures_or_no_record_fails():
    c = T.agreement([record(), record(error="ngspice failed", corner="ss")])
    assert not c["passed"] and "ss 27.0 °C vcm 0.85 V: no figure: ngspice failed" in c["detail"]
    assert not T.agreement([])["passed"]
    garbled = record()
    garbled["tau_fit"] = float("nan")
    assert not T.agreement([garbled])["passed"]
    del garbled["parts"]["c_ac"]
    garbled["tau_fit"] = 1.1 * garbled["tau_op"]
    c = T.agreement([garbled])
    assert not c["passed"] and "without usable figures" in c["detail"]


def test_a_curve_is_compared_with_its_conditions_operating_point():
    recs = [record(corner="tt"), record(corner="ss", temp=-40.0, vcm=0.7)]
    ok = T.agreement(recs, curves={("tt", 27, 0.85): 115e-12 * 1.03, ("ss", -40, 0.7): 115e-12 * 0.99})
    assert ok["passed"], ok["detail"]
    bad = T.agreement(recs, curves={("tt", 27, 0.85): 115e-12 * HI * (1 + EPS)})
    assert not bad["passed"] and "tau_curve / tau_op" in bad["detail"]
    lost = T.agreement(recs, curves={("ff", 85, 1.0): 115e-12})
    assert not lost["passed"] and "no operating-point tau" in lost["detail"]


# ================================================================= the operating-point file
OP = TAU_CASES / "op_tt27.txt"  # written by comparator/bench/tau_latch.spice, schematic, tt, 27 °C, vcm 0.85 V


def test_the_operating_point_of_the_schematic():
    values, ac = T.read_op(OP, T.expected_op(DUT))
    bal = T.check_op_point(values, 27.0, 0.85, T.SUPPLY)
    assert bal == 0.0
    o = T.op_values(DUT, values, ac)
    p = o["parts"]
    # the measured figures of this file (notes: /work/notes/readme_tau.md)
    assert o["tau_op"] == pytest.approx(115.0e-12, rel=2e-3)
    assert o["gm"] == pytest.approx(140.5e-6, rel=2e-3) and 1 / o["r"] == pytest.approx(6.15e-6, rel=2e-3)
    assert o["c"] == pytest.approx(15.45e-15, rel=2e-3) and p["c_par"] == {"latn": 0.0, "latp": 0.0}
    assert p["c_ac"]["latn"] == pytest.approx(15.38e-15, rel=2e-3)
    assert p["g_ac"]["latn"] == pytest.approx(132.2e-6, rel=2e-3)
    assert o["tau_pz"] == pytest.approx(125.9e-12, rel=2e-3)
    # the two halves are equal
    assert p["c"]["latn"] == pytest.approx(p["c"]["latp"], rel=1e-9)


def garble(tmp_path, edit):
    lines = OP.read_text().splitlines()
    lines = edit(lines)
    f = tmp_path / "op.txt"
    f.write_text("\n".join(lines) + "\n")
    return f


@pytest.mark.parametrize("name,edit,why", [
    ("empty", lambda ls: [], "empty"),
    ("a value missing", lambda ls: [ln for ln in ls if "xm3" not in ln or "[cgd]" not in ln], "cut short"),
    ("cut short", lambda ls: ls[:40], "cut short"),
    ("no end mark", lambda ls: ls[:-1], "cut short"),
    ("a name twice", lambda ls: ls + [ls[20]], "garbled"),
    ("not a number", lambda ls: [ln.replace("e-05", "x-05", 1) if "[gm]" in ln else ln for ln in ls], "garbled"),
    ("not finite", lambda ls: [ln.split(" = ")[0] + " = nan" if "[cgg]" in ln else ln for ln in ls], "not finite"),
    ("an unknown line", lambda ls: ls[:5] + ["Error: no such parameter cgg."] + ls[5:], "garbled"),
    ("an ac block missing", lambda ls: [ln for ln in ls if ln != "ac_into_latp"], "garbled"),
])
def test_a_garbled_operating_point_file_is_refused(tmp_path, name, edit, why):
    f = garble(tmp_path, edit)
    with pytest.raises(CheckError, match=why):
        T.read_op(f, T.expected_op(DUT))
    with pytest.raises(CheckError):
        T.read_op(tmp_path / "missing.txt", T.expected_op(DUT))


def test_an_operating_point_at_a_decided_state_or_other_conditions_is_refused():
    values, _ = T.read_op(OP, T.expected_op(DUT))
    decided = {**values, "v(x1.latn)": 0.0, "v(x1.latp)": 1.2}
    with pytest.raises(CheckError, match="not the metastable one"):
        T.check_op_point(decided, 27.0, 0.85, T.SUPPLY)
    with pytest.raises(CheckError, match="temperature"):
        T.check_op_point(values, 85.0, 0.85, T.SUPPLY)
    with pytest.raises(CheckError, match="vcm"):
        T.check_op_point(values, 27.0, 0.70, T.SUPPLY)
    with pytest.raises(CheckError, match="inp"):
        T.check_op_point({**values, "v(inp)": 0.86}, 27.0, 0.85, T.SUPPLY)


def test_the_capacitance_comes_from_the_right_terminals():
    """BSIM4's intrinsic capacitances follow the conducting direction, the overlap and junction
    ones the netlist's terminals: a device written the other way round gives the same node charges."""
    values, _ = T.read_op(OP, T.expected_op(DUT))
    p = {k: values[f"@m.x1.xm5.msky130_fd_pr__pfet_01v8_lvt[{k}]"] for k in T.PARAMS}
    fwd = T._cap_matrix(("latn", "latp", "vlat", "vlat"), p)
    # the same device written source first, as ngspice reports it then: vds negative, junction
    # and overlap capacitances swapped with the terminals, the intrinsic ones unchanged
    q = {**p, "vds": -p["vds"], "capbd": p["capbs"], "capbs": p["capbd"], "cgso": p["cgdo"], "cgdo": p["cgso"]}
    rev = T._cap_matrix(("vlat", "latp", "latn", "vlat"), q)
    for k in set(fwd) | set(rev):
        assert fwd.get(k, 0.0) == pytest.approx(rev.get(k, 0.0), rel=1e-12, abs=1e-24)
    # charge is conserved: each column of the matrix sums to 0
    for v in {b for _, b in fwd}:
        assert abs(sum(c for (a, b), c in fwd.items() if b == v)) < 1e-20


def test_netlist_capacitors_and_numbers():
    assert T.spice_number("0.01405f") == pytest.approx(1.405e-17)
    assert T.spice_number("0") == 0.0 and T.spice_number("2meg") == 2e6
    with pytest.raises(CheckError):
        T.spice_number("f0.1")
    terms, caps = T.netlist_parts(TAU_CASES / "latch_with_c.spice")
    assert terms["X3"] == ("latn", "latp", "sn", "vss")
    assert caps == [("C0", "latp", "latn", pytest.approx(0.84021e-15, rel=1e-9)),
                    ("C1", "latn", "vss", pytest.approx(0.95e-15, rel=1e-9))]
    with pytest.raises(CheckError, match="neither a transistor nor a capacitor"):
        T.netlist_parts(TAU_CASES / "latch_with_r.spice")


# ================================================================= the bisection file
def bisection_lines(trip=-0.5e-3):
    lo, hi, out = -T.VBIS, T.VBIS, []
    for k in range(T.NBIS):
        mid = (lo + hi) / 2
        d = 1.19 if mid > trip else -1.19
        out.append(f"{k} {mid:.6g} {d} {T.TCLK + T.TBIS:.6g}")
        hi, lo = (mid, lo) if d > 0 else (hi, mid)
    return out, (lo + hi) / 2


def test_the_bisection_file_is_replayed(tmp_path):
    lines, trip = bisection_lines()
    f = tmp_path / "b.txt"
    f.write_text("\n".join(lines) + "\n")
    got = T.read_bisection(f)
    assert got["trip"] == trip and abs(got["trip"] + 0.5e-3) <= got["resolution"]
    for bad, why in ((lines[:-1], "steps"), (lines[:3] + ["3 0.001 1 6.2e-09"] + lines[4:], "not the bisection"),
                     ([ln.replace(f"{T.TCLK + T.TBIS:.6g}", "3e-09") for ln in lines], "stopped"),
                     (lines[:5] + ["x y"] + lines[6:], "garbled")):
        f.write_text("\n".join(bad) + "\n")
        with pytest.raises(CheckError, match=why):
            T.read_bisection(f)
    edge, _ = bisection_lines(trip=T.VBIS)
    f.write_text("\n".join(edge) + "\n")
    with pytest.raises(CheckError, match="end of the bisection range"):
        T.read_bisection(f)


# ================================================================= metastability
def test_metastability_rate():
    m = T.metastability(128.9e-12, 0.6725e-9, 5e-3, 0.5e-3)
    assert m["t_left"] == pytest.approx(10e-9 - 0.6725e-9)
    assert m["log10_v_m"] == pytest.approx(math.log10(5e-3) - m["t_left"] / 128.9e-12 / math.log(10))
    sigma = math.hypot(5e-3, 0.5e-3)
    # far below sigma: 2 v_m times the density at 0
    assert m["log10_p"] == pytest.approx(m["log10_v_m"] + math.log10(2 / (math.sqrt(2 * math.pi) * sigma)))
    assert m["log10_rate"] == pytest.approx(m["log10_p"] + math.log10(50e6))
    assert m["log10_p_book"] == pytest.approx(-10e-9 / 128.9e-12 / math.log(10))
    # a mean offset lowers the density at the trip point
    assert T.metastability(128.9e-12, 0.6725e-9, 5e-3, 0.5e-3, mean_offset=5e-3)["log10_p"] < m["log10_p"]
    # a slower latch or a later decision: a larger probability (exact Gaussian when v_m is not small)
    slow = T.metastability(2e-9, 9e-9, 1e-3, 0.0)
    assert slow["v_m"] == pytest.approx(5e-3 * math.exp(-1e-9 / 2e-9))
    p = math.erf(slow["v_m"] / (1e-3 * math.sqrt(2)))
    assert slow["p"] == pytest.approx(p, rel=1e-9)
    for bad in ({"tau": 0.0}, {"delay": -1e-9}, {"sigma_offset": -1e-3}, {"sigma_offset": 0.0, "sigma_noise": 0.0},
                {"tau": float("nan")}):
        args = {"tau": 1e-10, "delay": 1e-9, "sigma_offset": 1e-3, "sigma_noise": 1e-4, **bad}
        with pytest.raises(CheckError):
            T.metastability(**args)


# ================================================================= the real run and the planted errors
@pytest.fixture(scope="module")
def real_run(tmp_path_factory):
    """The deck on the schematic at the typical and the slowest condition (one ngspice process
    each, two at once), and on a copy with the nfet XM3 (drain latn) 5 % wider."""
    wd = tmp_path_factory.mktemp("tau")
    recs = T.run("schematic", DUT, POINTS, wd / "sch", jobs=2)
    asym = T.run("schematic", TAU_CASES / "comparator_xm3_wider.spice", [POINTS[0]], wd / "asym", jobs=1)
    return wd, recs, asym


def test_real_run_agrees_and_states_how_balanced(real_run):
    _, recs, _ = real_run
    c = T.agreement(recs)
    print(c["detail"])
    assert c["passed"], c["detail"]
    for r in recs:
        p = r["parts"]
        assert r["error"] is None
        assert p["balance"] == 0.0  # the halves are equal: the point is exactly balanced
        assert abs(p["trip"]) <= p["trip_resolution"]
        # the whole circuit's unstable pole sits between the operating-point model and the transient
        # (measured: tau_pz / tau_op 1.037 .. 1.219, tau_fit / tau_pz 0.969 .. 1.031)
        assert 1.0 < p["tau_pz"] / r["tau_op"] < 1 + T.TOL[1]
        assert abs(r["tau_fit"] / p["tau_pz"] - 1) < 0.05
    tt, ss = recs
    assert tt["tau_op"] == pytest.approx(115.0e-12, rel=5e-3) and tt["tau_fit"] == pytest.approx(128.9e-12, rel=5e-3)
    assert ss["tau_op"] == pytest.approx(283.3e-12, rel=5e-3) and ss["tau_fit"] == pytest.approx(294.6e-12, rel=5e-3)


def test_a_latch_with_unequal_halves(real_run):
    _, recs, asym = real_run
    (r,) = asym
    assert r["error"] is None, r["error"]
    # the metastable point of the unequal latch: not balanced at vid = 0, yet far from decided
    assert 1e-3 < abs(r["parts"]["balance"]) < 10e-3
    assert r["parts"]["trip"] < -0.3e-3  # the wider nfet pulls latn down: vid must favour inn
    assert T.agreement(asym)["passed"]


def test_evaluating_a_folder_without_the_run_fails(tmp_path):
    recs = T.run("schematic", DUT, POINTS, tmp_path, jobs=1, simulate=False)
    assert all(r["error"] and "holds no run" in r["error"] for r in recs)
    assert not T.agreement(recs)["passed"]


@pytest.mark.parametrize("damage,why", [
    ("op_0.txt", "operating-point file .* is garbled"),
    ("w_0_1.txt", "garbled"),
    ("bis_0.txt", "bisection file .* garbled"),
])
def test_a_garbled_output_of_the_real_run_fails_the_check(real_run, tmp_path, damage, why):
    wd, _, _ = real_run
    shutil.copytree(wd / "sch", tmp_path / "sch")
    f = tmp_path / "sch" / "tau_schematic_tt_0" / damage
    lines = f.read_text().splitlines()
    lines[len(lines) // 2] = "Error: something else than a value"
    f.write_text("\n".join(lines) + "\n")
    recs = T.run("schematic", DUT, POINTS, tmp_path / "sch", jobs=1, simulate=False)
    tt, ss = recs
    assert tt["error"] and re.search(why, tt["error"]) and tt["tau_op"] is None
    assert ss["error"] is None  # the other corner's files are intact
    c = T.agreement(recs)
    assert not c["passed"] and "tt 27.0 °C vcm 0.85 V: no figure" in c["detail"]


def code_copy(root: Path, patch: str | None) -> Path:
    """A copy of the package and the deck (patched when `patch` is given)."""
    shutil.copytree(REPO / "ufcimlatch", root / "ufcimlatch", ignore=shutil.ignore_patterns("__pycache__"))
    (root / "comparator" / "bench").mkdir(parents=True)
    shutil.copy(REPO / "comparator" / "bench" / "tau_latch.spice", root / "comparator" / "bench")
    if patch:
        text = (FAULTS / f"sky130_comparator_tau_{patch}.patch").read_text()
        assert "deliberate test bug" in "\n".join(text.splitlines()[:3]).lower()
        p = subprocess.run(["patch", "-p1", "--no-backup-if-mismatch"], input=text, cwd=root,
                           capture_output=True, text=True, timeout=60)
        assert p.returncode == 0, f"patch {patch} does not apply: {p.stdout}{p.stderr}"
    return root


CHECK = """
import json, sys
from pathlib import Path
from ufcimlatch import tau
pts = [tuple(p) for p in json.loads(sys.argv[2])]
recs = tau.run("schematic", Path(sys.argv[1]), pts, Path(sys.argv[3]), jobs=1, simulate=False)
c = tau.agreement(recs)
print(json.dumps({"passed": c["passed"], "detail": c["detail"], "file": tau.__file__,
                  "rows": [{k: r[k] for k in ("where", "passed", "why", "ratios")} for r in c["rows"]]}))
"""


def through_copy(tmp_path, wd, patch):
    root = code_copy(tmp_path / (patch or "clean"), patch)
    env = {**os.environ, "PYTHONPATH": str(root)}
    p = subprocess.run([sys.executable, "-c", CHECK, str(DUT), json.dumps(POINTS), str(wd / "sch")], cwd=root,
                       env=env, capture_output=True, text=True, timeout=600)
    assert p.returncode == 0, p.stderr
    out = json.loads(p.stdout.strip().splitlines()[-1])
    assert Path(out["file"]).resolve().is_relative_to(root.resolve())
    print(out["detail"])
    return {row["where"].split(" °C")[0]: row for row in out["rows"]}, out


def test_unpatched_copy_passes_on_the_same_files(real_run, tmp_path):
    wd, _, _ = real_run
    rows, out = through_copy(tmp_path, wd, None)
    assert out["passed"] and len(rows) == 2


def test_planted_error_half_gm_breaks_the_agreement(real_run, tmp_path):
    wd, _, _ = real_run
    rows, out = through_copy(tmp_path, wd, "half_gm")
    assert not out["passed"]
    for where in ("tt 27.0", "ss -40.0"):
        row = rows[where]
        assert not row["passed"]
        # tau_op more than doubles: the transient is about half of it, below the band
        assert row["ratios"]["tau_fit"] < 0.6 and "tau_fit / tau_op" in row["why"]
        # and the operating point's gm - 1/r is half the admittance's
        assert row["ratios"]["gm - 1/r latn"] == pytest.approx(-0.52, abs=0.03)
        assert "gm - 1/r on latn" in row["why"]


def test_planted_error_capacitance_of_sn_breaks_the_agreement(real_run, tmp_path):
    wd, _, _ = real_run
    rows, out = through_copy(tmp_path, wd, "c_of_sn")
    assert not out["passed"]
    tt, ss = rows["tt 27.0"], rows["ss -40.0"]
    # C(sn) is 17.19 fF against 15.38 fF on latn at tt (+11.8 %), 16.69 against 11.30 fF at ss
    # (+47.7 %): the bookkeeping check fails at both
    assert tt["ratios"]["C latn"] == pytest.approx(0.118, abs=0.01) and "capacitance on latn" in tt["why"]
    assert ss["ratios"]["C latn"] == pytest.approx(0.477, abs=0.02) and "capacitance on latn" in ss["why"]
    # at ss the tau band fails as well (tau_fit / tau_op 1.04 -> 0.705); at tt it alone would not
    assert "tau_fit / tau_op" in ss["why"] and ss["ratios"]["tau_fit"] < LO
    assert LO < tt["ratios"]["tau_fit"] < HI
