"""The independent droop check (ufcimlatch.independent, figure "droop"; deck comparator/bench/ind_droop.spice;
the static offset reference comparator/bench/ind_droop_static.spice).

Without ngspice: the droop's shape, the decisions read from waveforms written here (known delays,
glitches and endings), a missing or garbled waveform refused, the runs with ngspice replaced by a
stand-in, and the comparison with the datasheet bench's records (written here): its tolerances on
each side, a factor of 2, a swapped rail, a decision that differs, a missing, doubled or garbled
record. With ngspice: the deck on its own (the late step changes nothing, vdd-only and vlat-only
droop differ clearly), the deck against the datasheet bench comparator/xschem/tb_droop.sch (runner
path) at tt 27 °C, vcm 0.70 V, vid 5 mV, the four rail cases (agreement; the bench's records with a
planted factor of 2 or with the rails swapped fail it), and the static offset deck drawing the
datasheet offset bench's samples and agreeing with comparator/xschem/tb_droop_offset.sch for a step
0.5 ns before the clk edge (compare_droop_static, also on records written here)."""
import re
from pathlib import Path

import numpy as np
import pytest

from conftest import REPO
from ufcimlatch import CheckError
from ufcimlatch import independent as I

DUT = REPO / "comparator" / "netlist" / "comparator.spice"
PT = ("tt", 27.0, 0.7)
BASE = {"vdd": 1.2, "vlat": 1.2, "t_dR": 100e-12, "cload": 10e-15, "fclk": 50e6, "rsup": 20.0, "cdec": 1e-12}
PER = 20e-9
TS2 = (-0.5e-9, 0.3e-9)  # two t_s: decisions k = 2 (-), 3 (+) at -0.5 ns, k = 4 (-), 5 (+) at 0.3 ns


# ================================================================= the droop's shape
def test_the_shape_droops_each_measured_decision_at_its_t_s_after_the_clk_pin():
    s = I.droop_shape(I.DROOP_TS, PER)
    pts = s.split(" ")
    assert pts[:2] == ["0", "0"] and len(pts) == 2 + 2 * 4 * 2 * len(I.DROOP_TS)
    # decision 2 (t_s -0.5 ns): starts at t1 + per - 0.5 ns + tck, full at +100 ps, recovers per/2 + 1 ns after its edge
    assert pts[2:10] == ["{2.15e-08+tck}", "0", "{2.16e-08+tck}", "1", "3.3e-08", "1", "3.31e-08", "0"]
    assert I.droop_decisions(I.DROOP_TS) == {2: (-0.5e-9, "-"), 3: (-0.5e-9, "+"), 4: (0.0, "-"), 5: (0.0, "+"),
                                             6: (1e-10, "-"), 7: (1e-10, "+"), 8: (3e-10, "-"), 9: (3e-10, "+"),
                                             10: (1e-9, "-"), 11: (1e-9, "+")}
    assert I.droop_tstop(I.DROOP_TS, 50e6) == pytest.approx(2e-9 + 10 * PER + PER / 2 + 0.5e-9)


@pytest.mark.parametrize("t_s", [-9.2e-9, 9e-9])
def test_a_t_s_that_does_not_fit_in_the_period_is_refused(t_s):
    with pytest.raises(CheckError, match="does not fit"):
        I.droop_shape((0.0, t_s), PER)


# ================================================================= decisions from known waveforms
def _pwl(t, pts):
    x, y = zip(*pts)
    return np.interp(t, x, y)


def synth(path, ts=TS2, delays=None, glitch=0.05, tck=180e-12, ts_err=0.0, none=(), wrong_end=(), temp=27.0,
          vcm=0.7, vid=5e-3, fdd=0.15, fdl=0.15, follow=0.0, tck_probe=None, stop_at=None, vdd=1.2):
    """A waveform file as the deck writes it (DROOP_COLUMNS), its answers known: decision k's clk pin
    crosses vlat/2 at t1 + (k-1)*per + tck, its droop starts t_s (+ ts_err) after, the expected output
    crosses vdd/2 delays[k] after the clk pin (none: never rises), the other output peaks at
    glitch*vdd 200 ps after the clk pin (wrong_end: and stays at vdd to the end of the evaluation)."""
    n = 1 + 2 * len(ts)
    stop = I.droop_tstop(ts, 1 / PER)
    t = np.arange(0, stop + 5e-12, 5e-12)
    delays = delays or {k: 0.8e-9 + 0.01e-9 * k for k in range(2, n + 1)}
    clk, sh, outp, outn = [(0, 0)], [(0, 0)], [(0, 0)], [(0, 0)]
    dec = I.droop_decisions(ts)
    for k in range(1, n + 1):
        tk = 2e-9 + (k - 1) * PER
        tc = tk + tck
        clk += [(tc - 50e-12, 0), (tc + 50e-12, 1.2), (tc + PER / 2 - 50e-12, 1.2), (tc + PER / 2 + 50e-12, 0)]
        if k == 1:
            continue
        t_s, sgn = dec[k]
        a = tc + t_s + ts_err
        sh += [(a, 0), (a + 100e-12, 1), (tk + PER / 2 + 1e-9, 1), (tk + PER / 2 + 1.1e-9, 0)]
        right, other = (outp, outn) if sgn == "+" else (outn, outp)
        if k not in none:
            d = delays[k]
            right += [(tc + d - 50e-12, 0), (tc + d + 50e-12, vdd), (tk + PER / 2 + 0.5e-9, vdd),
                      (tk + PER / 2 + 0.6e-9, 0)]
        g = glitch * vdd
        if k in wrong_end:
            other += [(tc + 100e-12, 0), (tc + 300e-12, vdd), (tk + PER / 2 + 0.5e-9, vdd), (tk + PER / 2 + 0.6e-9, 0)]
        else:
            other += [(tc + 100e-12, 0), (tc + 200e-12, g), (tc + 300e-12, 0)]
    for w in (clk, sh, outp, outn):
        w.append((stop + 1e-9, w[-1][1]))
    s = _pwl(t, sh)
    cols = {"v(c_temp)": np.full_like(t, temp), "v(c_vcm)": np.full_like(t, vcm), "v(c_vid)": np.full_like(t, vid),
            "v(c_tdr)": np.full_like(t, 0.1), "v(c_dd)": np.full_like(t, fdd), "v(c_dl)": np.full_like(t, fdl),
            "v(c_fw)": np.full_like(t, follow),
            "v(c_tck)": np.full_like(t, (tck if tck_probe is None else tck_probe) * 1e9),
            "v(sh)": s, "v(vdd)": 1.2 * (1 - fdd * s), "v(vlat)": 1.2 * (1 - fdl * s), "v(clk)": _pwl(t, clk),
            "v(inp)": np.full_like(t, vcm + vid / 2), "v(inn)": np.full_like(t, vcm - vid / 2),
            "v(outp)": _pwl(t, outp), "v(outn)": _pwl(t, outn)}
    if stop_at is not None:
        keep = t <= stop_at
        t, cols = t[keep], {c: v[keep] for c, v in cols.items()}
    data = np.column_stack([t] + [cols[c] for c in I.DROOP_COLUMNS])
    Path(path).write_text(" ".join(("time",) + I.DROOP_COLUMNS) + "\n"
                          + "\n".join(" ".join(f"{x:.9e}" for x in row) for row in data) + "\n")
    return delays


def run_of(**kw):
    r = {"temp": 27.0, "vcm": 0.7, "vid": 5e-3, "tdr": 100e-12, "fdd": 0.15, "fdl": 0.15, "follow": 0.0,
         "vdd": 1.2, "vlat": 1.2, "fclk": 1 / PER, "tstop": I.droop_tstop(TS2, 1 / PER)}
    r.update(kw)
    return r


def test_decisions_from_known_waveforms(tmp_path):
    delays = synth(tmp_path / "w.txt")
    got = I.droop_from_file(tmp_path / "w.txt", run_of(), TS2)
    assert set(got) == {(-0.5e-9, "-"), (-0.5e-9, "+"), (0.3e-9, "-"), (0.3e-9, "+")}
    for k, (t_s, sgn) in I.droop_decisions(TS2).items():
        g = got[(t_s, sgn)]
        assert g["error"] is None and g["wrong"] == 0
        assert g["value"] == pytest.approx(delays[k], abs=1e-13)
        assert g["glitch"] == pytest.approx(0.05, abs=1e-6)
        assert g["parts"]["t_s_applied"] == pytest.approx(t_s, abs=1e-13)
        assert g["parts"]["vdd_min"] == pytest.approx(1.2 * 0.85, abs=1e-6)


def test_no_decision_is_an_error_and_a_wrong_decision(tmp_path):
    synth(tmp_path / "w.txt", none={3})
    got = I.droop_from_file(tmp_path / "w.txt", run_of(), TS2)
    g = got[(-0.5e-9, "+")]
    assert g["value"] is None and g["error"].startswith("no decision: outp did not cross") and g["wrong"] == 1
    assert got[(-0.5e-9, "-")]["error"] is None and got[(-0.5e-9, "-")]["wrong"] == 0


@pytest.mark.parametrize("k, key", [(4, (0.3e-9, "-")), (5, (0.3e-9, "+"))])
def test_the_other_output_high_at_the_end_is_wrong_and_its_peak_the_glitch(tmp_path, k, key):
    synth(tmp_path / "w.txt", wrong_end={k})
    got = I.droop_from_file(tmp_path / "w.txt", run_of(), TS2)
    assert got[key]["wrong"] == 1 and got[key]["glitch"] == pytest.approx(1.0)
    others = [v for kk, v in got.items() if kk != key]
    assert all(v["wrong"] == 0 and v["glitch"] == pytest.approx(0.05, abs=1e-6) for v in others)


@pytest.mark.parametrize("err", [3e-12, -3e-12])
def test_a_droop_not_at_its_t_s_is_refused(tmp_path, err):
    synth(tmp_path / "w.txt", ts_err=err)
    got = I.droop_from_file(tmp_path / "w.txt", run_of(), TS2)
    assert all(v["value"] is None and "not t_s" in v["error"] for v in got.values())
    synth(tmp_path / "w.txt", ts_err=err / 3)  # within DROOP_TS_TOL (2 ps)
    assert all(v["error"] is None for v in I.droop_from_file(tmp_path / "w.txt", run_of(), TS2).values())


def _garble(path, how):
    lines = path.read_text().splitlines()
    if how == "missing":
        path.unlink()
    elif how == "empty":
        path.write_text("")
    elif how == "header":
        path.write_text("\n".join([lines[0].replace("v(outn)", "v(outx)")] + lines[1:]) + "\n")
    elif how == "value":
        lines[500] = lines[500].replace("e", "x", 1)
        path.write_text("\n".join(lines) + "\n")
    elif how == "short_row":
        lines[500] = " ".join(lines[500].split()[:-1])
        path.write_text("\n".join(lines) + "\n")
    elif how == "cut":
        path.write_text("\n".join(lines[: len(lines) // 2]) + "\n")


@pytest.mark.parametrize("how, reason", [
    ("missing", "is missing"), ("empty", "is empty"), ("header", "garbled: header"),
    ("value", "garbled: line 501"), ("short_row", "line 501 has 16 values"), ("cut", "truncated: the run stopped"),
])
def test_a_missing_or_garbled_waveform_gives_no_decision(tmp_path, how, reason):
    synth(tmp_path / "w.txt")
    _garble(tmp_path / "w.txt", how)
    got = I.droop_from_file(tmp_path / "w.txt", run_of(), TS2)
    assert len(got) == 4 and all(v["value"] is None and v["wrong"] is None and v["glitch"] is None
                                 and reason in v["error"] for v in got.values()), got


@pytest.mark.parametrize("kw, reason", [
    ({"temp": 85.0}, "applied temperature 85"), ({"vcm": 1.0}, "applied vcm 1"), ({"vid": 1e-3}, "applied vid 0.001"),
    ({"fdd": 0.0}, "vdd droop (fraction) 0,"), ({"fdl": 0.0}, "vlat droop (fraction) 0,"),
    ({"follow": 1.0}, "vcm_follow 1,"), ({"tck_probe": -2.000000001e-9}, "tck"),
])
def test_a_waveform_of_another_condition_is_refused(tmp_path, kw, reason):
    synth(tmp_path / "w.txt", **kw)
    got = I.droop_from_file(tmp_path / "w.txt", run_of(), TS2)
    assert all(v["value"] is None and reason in v["error"] for v in got.values()), next(iter(got.values()))["error"]


def test_a_failed_run_fails_every_decision(tmp_path):
    synth(tmp_path / "w.txt")
    got = I.droop_from_file(tmp_path / "w.txt", run_of(), TS2, err="ngspice failed (exit 1)")
    assert all(v["error"] == "ngspice failed (exit 1)" for v in got.values())


# ================================================================= runs, ngspice replaced
def fake_ngspice(**kw):
    """For each condition block of the written deck, a waveform of known answers at that block's
    conditions (kw: synth's keywords; kw['skip']: blocks that write no file)."""
    def run(workdir):
        deck = (Path(workdir) / "deck.spice").read_text()
        blocks = deck.split("alterparam vdd=")[1:]
        for i, b in enumerate(blocks):
            if i in kw.get("skip", ()):
                continue
            a = dict(re.findall(r"alterparam (\w+)=(\S+)", "alterparam vdd=" + b))
            temp = re.search(r"option temp=(\S+)", b).group(1)
            wave = re.search(r"^wrdata (\S+) ", b, re.M).group(1)
            synth(Path(workdir) / wave, ts=I.DROOP_TS, temp=float(temp), vcm=float(a["vcm"]), vid=float(a["vid"]),
                  fdd=float(a["fdd"]), fdl=float(a["fdl"]), follow=float(a["follow"]),
                  **{k: v for k, v in kw.items() if k != "skip"})
        return None, 0.0
    return run


CASES = {"vcm_follow": [0, 1], "droop_vdd": [0, 15], "droop_vlat": [15], "vid": [5e-3]}


def test_one_process_per_point_runs_every_case(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(I, "_ngspice", lambda wd: (calls.append(Path(wd)), fake_ngspice()(wd))[1])
    pts = [PT, ("ss", -40.0, 1.0)]
    got = I.run("droop", "schematic", DUT, "sky130A", pts, {**BASE, **CASES}, tmp_path, 2)
    assert len(calls) == 2
    want = {p + (fw, dd, 15.0, 5e-3, s, t) for p in pts for fw in (0.0, 1.0) for dd in (0.0, 15.0)
            for s in "+-" for t in I.DROOP_TS}
    assert set(got) == want
    for k, e in got.items():
        c = e["conditions"]
        assert e["error"] is None and e["wrong"] == 0 and e["value"] == pytest.approx(0.8e-9, abs=0.12e-9)
        assert (c["corner"], c["temperature"], c["vcm"], c["vcm_follow"], c["droop_vdd"], c["droop_vlat"]) == k[:6]
        assert c["vid"] == (5e-3 if k[7] == "+" else -5e-3) and c["t_s"] == k[8] and c["rsup"] == 20.0
    deck = (calls[0] / "deck.spice").read_text()
    assert deck.count("alterparam tck=$&tckv") == 4 and "@" not in deck
    assert "g_dd vdd 0 sh 0 {fdd*vdd/rsup}" in deck and "vdd_s vdd_n 0 {vdd}" in deck
    assert "alterparam fdd=0.15\n" in deck and "alterparam rsup=20\n" in deck


def test_one_missing_waveform_fails_only_its_case(tmp_path, monkeypatch):
    monkeypatch.setattr(I, "_ngspice", fake_ngspice(skip={1}))
    got = I.run("droop", "schematic", DUT, "sky130A", [PT], {**BASE, **CASES}, tmp_path, 1)
    bad = {k for k, e in got.items() if e["error"]}
    assert bad == {PT + (0.0, 15.0, 15.0, 5e-3, s, t) for s in "+-" for t in I.DROOP_TS}
    assert all("is missing" in got[k]["error"] for k in bad)


def test_a_failed_ngspice_fails_every_decision(tmp_path, monkeypatch):
    monkeypatch.setattr(I, "_ngspice", lambda wd: ("ngspice failed (exit 1); see log", 1.0))
    got = I.run("droop", "schematic", DUT, "sky130A", [PT], {**BASE, **CASES}, tmp_path, 1)
    assert len(got) == 40 and all("ngspice failed" in e["error"] and e["value"] is None for e in got.values())


@pytest.mark.parametrize("bad, reason", [
    ({"rsup": None}, "conditions missing: rsup"), ({"droop_vlat": None}, "conditions missing: droop_vlat"),
    ({"vcm_follow": [0.5]}, "is not one"), ({"droop_vdd": [100]}, "is not one"), ({"vid": [0.0]}, "is not one"),
    ({"t_s": [0.0, 0.0]}, "distinct"), ({"droop_vdd": []}, "has no value"),
])
def test_bad_arguments_raise(tmp_path, monkeypatch, bad, reason):
    monkeypatch.setattr(I, "_ngspice", fake_ngspice())
    cond = {**BASE, **CASES}
    for k, v in bad.items():
        if v is None:
            cond.pop(k)
        else:
            cond[k] = v
    with pytest.raises(CheckError, match=reason):
        I.run("droop", "schematic", DUT, "sky130A", [PT], cond, tmp_path, 1)


# ================================================================= comparison with the bench's records
def pins(case):
    return {"pin_vdd": 1.2 * (1 - case[1] / 100) - 0.5e-3, "pin_vlat": 1.2 * (1 - case[2] / 100) - 1e-3}


def ind_entry(dd, wrong=0, glitch=0.02, error=None, case=(0.0, 15.0, 15.0, 5e-3), sign="+", t_s=0.0, **cond):
    fw, dv, dl, vid = case
    c = {"corner": PT[0], "temperature": PT[1], "vcm": PT[2], **BASE, "vcm_follow": fw, "droop_vdd": dv,
         "droop_vlat": dl, "vid": vid if sign == "+" else -vid, "t_s": t_s, **cond}
    return {"value": dd, "wrong": wrong, "glitch": glitch, **pins(case), "error": error, "conditions": c,
            "parts": {}, "sweep": None}


DECS = [(t, s) for t in I.DROOP_TS for s in "+-"]


def independent_of(dd=0.9e-9, glitch=0.02, case=(0.0, 15.0, 15.0, 5e-3), **kw):
    return {PT + case + (s, t): ind_entry(dd, glitch=glitch, case=case, sign=s, t_s=t, **kw) for t, s in DECS}


def rec(q, value, unit=None, case=(0.0, 15.0, 15.0, 5e-3), sign="+", t_s=0.0, **cond):
    fw, dv, dl, vid = case
    c = {**BASE, "cload": 1.0000000000000002e-14, "vcm": PT[2], "vid": vid if sign == "+" else -vid,
         "droop_vdd": dv, "droop_vlat": dl, "vcm_follow": fw, "corner": PT[0], "temperature": PT[1], "t_s": t_s}
    c.update(cond)
    return {"param": f"{q}_step", "parameter": "droop_step", "conditions": c, "value": value, "unit": unit}


def records_of(dd_ns=0.9, glitch=0.02, wrong=0.0, case=(0.0, 15.0, 15.0, 5e-3)):
    out = []
    for t, s in DECS:
        out += [rec("dd", dd_ns, "ns", case, s, t), rec("wrong", wrong, None, case, s, t),
                rec("glitch", glitch, None, case, s, t)]
        out += [rec(q, v, "V", case, s, t) for q, v in pins(case).items()]
    out.append({"param": "decisions_step", "parameter": "droop_step", "conditions": out[0]["conditions"],
                "value": 10.0, "unit": None})
    return out


def by(pairs):
    return {(p["quantity"], p["sign"], p["t_s"]): p for p in pairs}


def test_agreeing_decisions_pass():
    pairs = I.compare("droop", records_of(), independent_of(dd=0.9e-9 * 1.01, glitch=0.021))
    assert len(pairs) == 50 and all(p["passed"] for p in pairs), [p["why"] for p in pairs if not p["passed"]]
    c = I.agreement_check("droop", "schematic", "sky130A", pairs)
    assert c["passed"] and c["check"] == "droop independent schematic" and "50 of 50 pairs agree" in c["detail"]


@pytest.mark.parametrize("side", [1, -1])
def test_a_delay_just_past_the_tolerance_on_either_side_fails(side):
    tol = I.DROOP_TOL_DD
    p = by(I.compare("droop", records_of(), independent_of(dd=0.9e-9 * (1 + side * tol * 1.001))))
    assert not p[("dd", "+", 0.0)]["passed"] and "past" in p[("dd", "+", 0.0)]["why"]
    p = by(I.compare("droop", records_of(), independent_of(dd=0.9e-9 * (1 + side * tol * 0.999))))
    assert p[("dd", "+", 0.0)]["passed"]


@pytest.mark.parametrize("side", [1, -1])
@pytest.mark.parametrize("glitch", [0.3, 0.02])  # the relative tolerance, then the absolute floor
def test_a_glitch_just_past_its_tolerance_on_either_side_fails(side, glitch):
    lim = max(I.DROOP_TOL_GLITCH * glitch, I.DROOP_FLOOR_GLITCH)
    p = by(I.compare("droop", records_of(glitch=glitch), independent_of(glitch=glitch + side * lim * 1.001)))
    assert not p[("glitch", "-", 1e-9)]["passed"] and "past" in p[("glitch", "-", 1e-9)]["why"]
    p = by(I.compare("droop", records_of(glitch=glitch), independent_of(glitch=glitch + side * lim * 0.999)))
    assert p[("glitch", "-", 1e-9)]["passed"]


@pytest.mark.parametrize("side", [1, -1])
@pytest.mark.parametrize("q", ["pin_vdd", "pin_vlat"])
def test_a_pin_voltage_just_past_its_tolerance_on_either_side_fails(side, q):
    key = PT + (0.0, 15.0, 15.0, 5e-3, "+", 1e-10)
    for f, ok in ((1.001, False), (0.999, True)):
        i = independent_of()
        i[key][q] += side * I.DROOP_TOL_PIN * f
        p = by(I.compare("droop", records_of(), i))[(q, "+", 1e-10)]
        assert p["passed"] is ok and ("within" if ok else "past") in p["why"]


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_a_factor_of_two_on_the_delay_fails_every_decision(factor):
    pairs = I.compare("droop", records_of(dd_ns=0.9 * factor), independent_of(dd=0.9e-9))
    dd = [p for p in pairs if p["quantity"] == "dd"]
    assert len(dd) == 10 and not any(p["passed"] for p in dd)
    assert all(p["passed"] for p in pairs if p["quantity"] != "dd")
    assert not I.agreement_check("droop", "schematic", "sky130A", pairs)["passed"]


def test_the_tolerances_catch_a_factor_of_two():
    assert I.DROOP_TOL_DD < 0.5 and I.DROOP_TOL_GLITCH < 0.5
    # a glitch doubled from the smallest vlat-droop glitch measured at tt 27 °C (0.021 of vdd)
    assert 0.021 > I.DROOP_FLOOR_GLITCH


def test_the_records_of_the_other_rail_fail():
    # measured at tt 27 °C, vcm 0.70 V, 5 mV, t_s 0 (comparator/bench/README.md): vdd alone 0.894 ns,
    # glitch 0.005; vlat alone 0.822 ns, glitch 0.026. The bench's vdd-only records put where the deck
    # ran vlat alone:
    vdd_only = records_of(dd_ns=0.894, glitch=0.005, case=(0.0, 15.0, 0.0, 5e-3))
    for r in vdd_only:
        r["conditions"] = {**r["conditions"], "droop_vdd": 0.0, "droop_vlat": 15.0}
    pairs = I.compare("droop", vdd_only, independent_of(dd=0.822e-9, glitch=0.026, case=(0.0, 0.0, 15.0, 5e-3)))
    bad = {p["quantity"] for p in pairs if not p["passed"]}
    assert bad == {"dd", "glitch", "pin_vdd", "pin_vlat"}


@pytest.mark.parametrize("rep, ind", [(1.0, 0), (0.0, 1)])
def test_a_decision_that_differs_fails(rep, ind):
    i = independent_of()
    i[PT + (0.0, 15.0, 15.0, 5e-3, "+", 0.0)]["wrong"] = ind
    r = records_of(wrong=0.0)
    for x in r:
        if x["param"] == "wrong_step" and x["conditions"]["vid"] > 0 and x["conditions"]["t_s"] == 0.0:
            x["value"] = rep
    p = by(I.compare("droop", r, i))[("wrong", "+", 0.0)]
    assert not p["passed"] and "the decisions differ" in p["why"]


def test_both_without_a_decision_agree_one_alone_fails():
    key = PT + (0.0, 15.0, 15.0, 5e-3, "+", 0.0)
    none = "no decision: outp did not cross vdd/2 after the clk pin in decision 5 (t_s 0 ps, vid +)"

    def recs(dd):
        r = records_of()
        for x in r:
            if x["conditions"]["vid"] > 0 and x["conditions"]["t_s"] == 0.0:
                x["value"] = {"dd_step": dd, "wrong_step": 1.0, "glitch_step": 0.02}.get(x["param"], x["value"])
        return r
    i = independent_of()
    i[key].update(value=None, wrong=1, error=none)
    p = by(I.compare("droop", recs(1e9), i))
    assert p[("dd", "+", 0.0)]["passed"] and p[("wrong", "+", 0.0)]["passed"] and p[("glitch", "+", 0.0)]["passed"]
    assert not by(I.compare("droop", recs(0.9), i))[("dd", "+", 0.0)]["passed"]  # the deck alone
    p = by(I.compare("droop", recs(1e9), independent_of()))[("dd", "+", 0.0)]  # the bench alone
    assert not p["passed"] and "datasheet bench only" in p["why"]


@pytest.mark.parametrize("change, key, reason", [
    (lambda r, i: r.pop(0), ("dd", "+", -0.5e-9), "the datasheet bench has no dd_step"),
    (lambda r, i: r.append(dict(r[1])), ("wrong", "+", -0.5e-9), "two datasheet wrong_step records"),
    (lambda r, i: r[2].update(value=None), ("glitch", "+", -0.5e-9), "reported no glitch_step"),
    (lambda r, i: r[0].update(unit="furlong"), ("dd", None, None), "without a usable condition, unit or value"),
    (lambda r, i: r[0].update(value="x"), ("dd", None, None), "without a usable condition, unit or value"),
    (lambda r, i: r[0].update(value=float("nan")), ("dd", None, None), "without a usable condition, unit or value"),
    (lambda r, i: r[0]["conditions"].pop("t_s"), ("dd", None, None), "without a usable condition"),
    (lambda r, i: i.pop(PT + (0.0, 15.0, 15.0, 5e-3, "+", -0.5e-9)), ("dd", "+", -0.5e-9),
     "no independent run of this decision"),
    (lambda r, i: i[PT + (0.0, 15.0, 15.0, 5e-3, "+", -0.5e-9)].update(value=None, error="the droop of decision 3 "
                                                                        "started 5.00 ps after"),
     ("dd", "+", -0.5e-9), "independent droop: the droop of decision 3"),
    (lambda r, i: i[PT + (0.0, 15.0, 15.0, 5e-3, "+", -0.5e-9)]["conditions"].update(rsup=1.0), ("glitch", "+", -0.5e-9),
     "the datasheet bench ran at rsup 20, the independent deck at 1"),
])
def test_a_missing_doubled_or_mismatched_input_fails_with_its_reason(change, key, reason):
    r, i = records_of(), independent_of()
    change(r, i)
    pairs = I.compare("droop", r, i)
    hits = [p for p in pairs if (p["quantity"], p["sign"], p["t_s"]) == key and reason in p["why"]]
    assert hits and not any(p["passed"] for p in hits), [p["why"] for p in pairs if not p["passed"]]
    assert not I.agreement_check("droop", "schematic", "sky130A", pairs)["passed"]


def test_nothing_to_compare_raises_and_an_empty_check_fails():
    with pytest.raises(CheckError, match="no droop figure"):
        I.compare("droop", [rec("delay", 1.0)], {})
    assert not I.agreement_check("droop", "schematic", "sky130A", [])["passed"]


def test_records_of_another_case_name_are_taken_when_asked():
    r = records_of()
    for x in r:
        x["param"] = x["param"].replace("_step", "_ramp")
    with pytest.raises(CheckError, match="no droop figure"):
        I.compare("droop", r, {})
    assert all(p["passed"] for p in I.compare("droop", r, independent_of(), param="ramp"))


@pytest.mark.parametrize("order", [(0.0, 1e-9), (1e-9, 0.0)])
def test_the_summary_names_the_largest_difference_in_either_order(order):
    i = independent_of()
    i[PT + (0.0, 15.0, 15.0, 5e-3, "+", order[0])]["value"] = 0.9e-9 * 1.01
    i[PT + (0.0, 15.0, 15.0, 5e-3, "+", order[1])]["value"] = 0.9e-9 * 0.97
    i[PT + (0.0, 15.0, 15.0, 5e-3, "-", order[0])]["glitch"] = 0.021
    i[PT + (0.0, 15.0, 15.0, 5e-3, "-", order[1])]["glitch"] = 0.017
    c = I.agreement_check("droop", "schematic", "sky130A", I.compare("droop", records_of(), i))
    assert c["passed"]
    assert f"largest dd difference -3.00% (follow 0 vdd -15 vlat -15 vid +5 mV t_s {order[1] * 1e12:g} ps)" in c["detail"]
    assert f"largest glitch difference -0.0030 of vdd (follow 0 vdd -15 vlat -15 vid -5 mV t_s {order[1] * 1e12:g} ps)" \
        in c["detail"]


def test_a_tolerance_passed_in_replaces_the_modules():
    t = I.droop_tolerances({"dd": 0.5})
    assert t["dd"] == 0.5 and t["glitch"] == I.DROOP_TOL_GLITCH
    assert I.droop_tolerances(0.2)["dd"] == 0.2
    with pytest.raises(CheckError, match="unknown"):
        I.droop_tolerances({"delay": 0.1})


# ================================================================= with ngspice
CASE_CONDS = {"vcm_follow": [0], "droop_vdd": [0, 15], "droop_vlat": [0, 15], "vid": [5e-3]}


def datasheet_network() -> dict:
    """rsup and cdec (SI) as the datasheet states them (default_conditions), which the bench runs at."""
    import yaml
    from ufcimlatch.bench.datasheet import unit_factor
    d = yaml.safe_load((REPO / "comparator" / "cace" / "comparator.yaml").read_text())["default_conditions"]
    return {n: float(d[n]["typical"]) * unit_factor(d[n].get("unit")) for n in ("rsup", "cdec")}


@pytest.fixture(scope="module")
def deck_run(tmp_path_factory):
    """The deck at tt 27 °C, vcm 0.70 V, vid 5 mV, inputs fixed, the four rail cases (one ngspice process),
    in the datasheet's supply network."""
    wd = tmp_path_factory.mktemp("droop_deck")
    return I.run("droop", "schematic", DUT, "sky130A", [PT], {**BASE, **datasheet_network(), **CASE_CONDS}, wd, 1)


@pytest.fixture(scope="module")
def bench_run(tmp_path_factory):
    """The datasheet bench tb_droop.sch (runner path) at the same point and cases: 4 ngspice runs."""
    from ufcimlatch.bench import run_runner
    wd = tmp_path_factory.mktemp("droop_bench")
    res = run_runner(REPO / "comparator" / "cace" / "comparator.yaml", wd, 2, corner="tt", temperature=27,
                     params=["droop_step"], conditions={"vcm": [0.7], "vcm_follow": [0], "vid": [5],
                                                        "droop_vdd": [0, 15], "droop_vlat": [0, 15]})
    return res.values


def _at(run, dv, dl, sign, t_s):
    return run[PT + (0.0, float(dv), float(dl), 5e-3, sign, t_s)]


def test_the_deck_alone_decides_and_applies_each_t_s(deck_run):
    assert len(deck_run) == 4 * 10
    for k, e in deck_run.items():
        assert e["error"] is None and e["wrong"] == 0, (k, e["error"])
        assert abs(e["parts"]["t_s_applied"] - k[8]) <= I.DROOP_TS_TOL
    # the droop at the pin: 15 % of 1.2 V less the comparator's own drop through 20 ohm (< 10 mV)
    e = _at(deck_run, 15, 15, "+", 0.0)
    assert 1.02 - 0.01 < e["parts"]["vdd_min"] <= 1.02 and 1.02 - 0.01 < e["parts"]["vlat_min"] <= 1.02
    e = _at(deck_run, 0, 0, "+", 0.0)
    assert e["parts"]["vdd_min"] > 1.19 and e["parts"]["vlat_min"] > 1.19


def test_the_deck_alone_a_late_step_changes_nothing_and_the_rails_differ(deck_run):
    ref = _at(deck_run, 0, 0, "+", 0.0)["value"]
    for dv, dl in ((15, 0), (0, 15), (15, 15)):
        for s in "+-":
            late = _at(deck_run, dv, dl, s, 1e-9)
            assert late["value"] == pytest.approx(ref, rel=0.005)
    # a swapped rail (vdd alone against vlat alone) shows, at each t_s before the decision, in the delay
    # by more than its tolerance and in the glitch by more than 3 times and past its floor
    for t_s in (-0.5e-9, 0.0, 1e-10, 3e-10):
        a, b = _at(deck_run, 15, 0, "+", t_s), _at(deck_run, 0, 15, "+", t_s)
        assert abs(a["value"] - b["value"]) > I.DROOP_TOL_DD * b["value"]
        assert b["glitch"] > 3 * a["glitch"] and b["glitch"] - a["glitch"] > I.DROOP_FLOOR_GLITCH


def test_the_deck_agrees_with_the_datasheet_bench(deck_run, bench_run):
    pairs = I.compare("droop", bench_run, deck_run)
    c = I.agreement_check("droop", "schematic", "sky130A", pairs)
    assert len(pairs) == 4 * 10 * 5 and c["passed"], c["detail"]


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_the_bench_records_with_a_factor_of_2_fail(deck_run, bench_run, factor):
    recs = [dict(r, value=r["value"] * factor) if r["param"] == "dd_step" else r for r in bench_run]
    pairs = I.compare("droop", recs, deck_run)
    dd = [p for p in pairs if p["quantity"] == "dd"]
    assert len(dd) == 40 and not any(p["passed"] for p in dd)
    assert all(p["passed"] for p in pairs if p["quantity"] != "dd")


def test_the_bench_records_with_the_rails_swapped_fail(deck_run, bench_run):
    swap = {(15.0, 0.0): (0.0, 15.0), (0.0, 15.0): (15.0, 0.0)}
    recs = []
    for r in bench_run:
        c = r["conditions"]
        dv, dl = swap.get((float(c["droop_vdd"]), float(c["droop_vlat"])), (c["droop_vdd"], c["droop_vlat"]))
        recs.append(dict(r, conditions={**c, "droop_vdd": dv, "droop_vlat": dl}))
    pairs = I.compare("droop", recs, deck_run)
    bad = [p for p in pairs if not p["passed"]]
    # every decision of the two swapped cases fails in its pins' droop, and before the late step also in
    # its delay and its glitch
    want = {(dv, dl, s, t, q) for dv, dl in ((15.0, 0.0), (0.0, 15.0)) for s in "+-"
            for t in (-0.5e-9, 0.0, 1e-10, 3e-10) for q in ("dd", "glitch")}
    want |= {(dv, dl, s, t, q) for dv, dl in ((15.0, 0.0), (0.0, 15.0)) for s in "+-"
             for t in I.DROOP_TS for q in ("pin_vdd", "pin_vlat")}
    assert {(p["droop_vdd"], p["droop_vlat"], p["sign"], p["t_s"], p["quantity"]) for p in bad} == want


# ================================================================= the static offset at the drooped supply
def test_the_static_deck_draws_the_offset_benchs_samples_and_reads_its_lines(tmp_path):
    # the datasheet offset bench's trip points of seeds 1 and 2 at tt 27 °C, vcm 0.70 V (schematic):
    # 5.55 and -3.35 mV (tests/test_independent_offset.py, TRIPS)
    cond = {**{k: BASE[k] for k in ("vdd", "vlat", "t_dR", "cload", "fclk")}, "droop": 15, "seeds": [1, 2]}
    got = I.run_droop_static("schematic", DUT, "sky130A", [PT], cond, tmp_path, 1)
    assert got[PT + (1,)]["parts"]["trip_nom"] == pytest.approx(5.55e-3, abs=1e-9)
    assert got[PT + (2,)]["parts"]["trip_nom"] == pytest.approx(-3.35e-3, abs=1e-9)
    for s in (1, 2):
        e = got[PT + (s,)]
        assert e["error"] is None and e["value"] == pytest.approx(e["parts"]["trip_droop"] - e["parts"]["trip_nom"])
        assert abs(e["value"]) < 3e-3  # tt 27 °C, 0.70 V: 40 samples shifted by -1.3 .. +2.6 mV
    pop = got[PT + (None,)]["value"]
    sh = [got[PT + (s,)]["value"] for s in (1, 2)]
    assert pop["shift_mean"] == pytest.approx(np.mean(sh)) and pop["shift_sigma"] == pytest.approx(np.std(sh, ddof=1))
    assert pop["shift"] == pytest.approx(abs(np.mean(sh)) + 3 * np.std(sh, ddof=1))
    # its sample file garbled or cut: refused
    f = next(tmp_path.glob("droop_static_*/s_0.txt"))
    stop = 1e-9 + PER / 2
    lines = f.read_text().splitlines()
    assert I.read_droop_static(f, 1, stop)["trip_nom"] == pytest.approx(5.55e-3, abs=1e-9)
    f.write_text(lines[0] + "\n")
    with pytest.raises(CheckError, match="0 sample lines"):
        I.read_droop_static(f, 1, stop)
    f.write_text(lines[0] + "\n" + " ".join(lines[1].split()[:-1] + ["5e-9"]) + "\n")
    with pytest.raises(CheckError, match="a transient stopped"):
        I.read_droop_static(f, 1, stop)
    f.write_text(lines[0] + "\n" + " ".join(lines[1].split()[:3] + ["0"] + lines[1].split()[4:]) + "\n")
    with pytest.raises(CheckError, match="outside"):
        I.read_droop_static(f, 1, stop)
    with pytest.raises(CheckError, match="of seed 1, not 2"):
        I.read_droop_static(f, 2, stop)
    f.unlink()
    with pytest.raises(CheckError, match="is missing"):
        I.read_droop_static(f, 1, stop)


# ================================================================= the datasheet's droop offset against the static shift
def d2_records(shifts, ts=-5e-10, droops=(15.0, 15.0), pop=None):
    c = {**{k: BASE[k] for k in ("vdd", "vlat", "t_dR", "fclk", "rsup", "cdec")}, "cload": 1.0000000000000002e-14,
         "corner": PT[0], "temperature": PT[1], "vcm": PT[2], "droop_vdd": droops[0], "droop_vlat": droops[1],
         "droop_ts": ts, "samples": float(len(shifts)), "seed": 1.0}
    out = [{"param": "droop_shift", "parameter": "droop_offset", "conditions": {**c, "seed": float(i + 1)},
            "value": v * 1e3, "unit": "mV"} for i, v in enumerate(shifts)]
    pop = pop or I.offset_population(list(shifts))
    out += [{"param": q, "parameter": "droop_offset", "conditions": c, "value": pop[k] * 1e3, "unit": "mV"}
            for q, k in (("droop_offset", "offset"), ("droop_offset_mean", "offset_mean"),
                         ("droop_offset_sigma", "offset_sigma"))]
    out.append({"param": "trip_droop", "parameter": "droop_offset", "conditions": c, "value": 1.0, "unit": "mV"})
    return out


SHIFTS = [0.2e-3, 0.1e-3, -0.4e-3, 1.1e-3]


def static_of(shifts=SHIFTS, errors=None, droop=15.0):
    out = {}
    for i, v in enumerate(shifts):
        err = (errors or {}).get(i + 1)
        out[PT + (i + 1,)] = {"value": None if err else v, "error": err, "parts": {},
                              "conditions": {"corner": PT[0], "temperature": PT[1], "vcm": PT[2], "seed": i + 1,
                                             "droop": droop}}
    pop = I.offset_population(list(shifts))
    out[PT + (None,)] = {"value": {"shift": pop["offset"], "shift_mean": pop["offset_mean"],
                                   "shift_sigma": pop["offset_sigma"]}, "error": None}
    return out


def test_the_static_shift_agrees_with_a_step_before_the_edge():
    pairs = I.compare_droop_static(d2_records([s + 0.1e-3 for s in SHIFTS]), static_of())
    assert len(pairs) == 4 + 3 and all(p["passed"] for p in pairs), [p["why"] for p in pairs]


@pytest.mark.parametrize("side", [1, -1])
def test_a_sample_just_past_the_static_tolerance_on_either_side_fails(side):
    for f, ok in ((1.001, False), (0.999, True)):
        recs = list(SHIFTS)
        recs[2] += side * I.DROOP_STATIC_TOL * f
        p = {(q["quantity"], q["seed"]): q for q in I.compare_droop_static(d2_records(recs), static_of())}
        assert p[("shift", 3)]["passed"] is ok


@pytest.mark.parametrize("q", ["droop_offset", "droop_offset_mean", "droop_offset_sigma"])
def test_a_population_figure_past_its_bound_fails(q):
    pop = I.offset_population(SHIFTS)
    k = {"droop_offset": "offset", "droop_offset_mean": "offset_mean", "droop_offset_sigma": "offset_sigma"}[q]
    bad = dict(pop, **{k: pop[k] + 1.001 * I.offset_bounds(4, I.DROOP_STATIC_TOL)[k]})
    p = {(x["quantity"], x["seed"]): x for x in I.compare_droop_static(d2_records(SHIFTS, pop=bad), static_of())}
    assert not p[(q, None)]["passed"] and "past" in p[(q, None)]["why"]


@pytest.mark.parametrize("recs, static, reason", [
    (d2_records(SHIFTS, ts=1e-9), static_of(), "the static shift is the reference of a step before it only"),
    (d2_records(SHIFTS, ts=0.0), static_of(), "starts 0 ps after the clk edge"),
    (d2_records(SHIFTS, droops=(15.0, 0.0)), static_of(), "drooped vdd 15 % and vlat 0 %"),
    (d2_records(SHIFTS), static_of(errors={2: "seed 2: 1 undecided decisions"}), "static droop offset: seed 2"),
    (d2_records(SHIFTS)[1:], static_of(), "the datasheet bench has no droop_shift of this sample"),
    (d2_records(SHIFTS)[:-2], static_of(), "the datasheet bench has no droop_offset_sigma record"),
    (d2_records(SHIFTS) + d2_records(SHIFTS)[:1], static_of(), "two datasheet droop_shift records"),
    (d2_records(SHIFTS + [0.0]), static_of(), "no static run of this sample"),
])
def test_a_step_not_before_the_edge_or_a_missing_sample_fails(recs, static, reason):
    pairs = I.compare_droop_static(recs, static)
    hits = [p for p in pairs if reason in p["why"]]
    assert hits and not any(p["passed"] for p in hits), [p["why"] for p in pairs]


def test_the_static_run_refuses_bad_arguments(tmp_path):
    cond = {**{k: BASE[k] for k in ("vdd", "vlat", "t_dR", "cload", "fclk")}, "droop": 15, "seeds": [1]}
    for bad, reason in (({"droop": None}, "conditions missing: droop"), ({"droop": 0}, "is not one"),
                        ({"seeds": []}, "no seed")):
        c = dict(cond)
        for k, v in bad.items():
            if v is None:
                c.pop(k)
            else:
                c[k] = v
        with pytest.raises(CheckError, match=reason):
            I.run_droop_static("schematic", DUT, "sky130A", [PT], c, tmp_path, 1)


def test_the_static_shift_agrees_with_the_datasheet_bench_for_a_step_before_the_edge(tmp_path):
    """tb_droop_offset.sch (runner path) with the step 0.5 ns before the clk edge, seeds 1 and 2, against
    the static deck's shifts of the same samples at tt 27 °C, vcm 0.70 V."""
    from ufcimlatch.bench import run_runner
    res = run_runner(REPO / "comparator" / "cace" / "comparator.yaml", tmp_path / "bench", 1, corner="tt",
                     temperature=27, params=["droop_offset"],
                     conditions={"vcm": [0.7], "samples": [2], "seed": [1], "droop_ts": [-500]})
    cond = {**{k: BASE[k] for k in ("vdd", "vlat", "t_dR", "cload", "fclk")}, "droop": 15, "seeds": [1, 2]}
    st = I.run_droop_static("schematic", DUT, "sky130A", [PT], cond, tmp_path / "static", 1)
    pairs = I.compare_droop_static(res.values, st)
    assert len(pairs) == 2 + 3 and all(p["passed"] for p in pairs), [p["why"] for p in pairs]
