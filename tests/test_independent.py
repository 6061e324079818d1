"""The independent checks (ufcimlatch.independent): waveform readers, the figures computed from
waveforms, the runs of the decks (ngspice replaced by a stand-in that writes known waveforms, and
one real run that shows a looped process gives the same waveforms as fresh ones), and the
comparison with the datasheet bench's records."""
import filecmp
import re
from pathlib import Path

import numpy as np
import pytest

from conftest import CASES, REPO
from ufcimlatch import CheckError
from ufcimlatch import independent as I

WAVE = CASES / "wave"
OLD_COLUMNS = ("v(clk)", "v(outp)", "v(outn)")  # the single-edge files of the first delay deck
OLD_TSTOP = 8e-9
COND = {"vdd": 1.2, "vlat": 1.2, "vid": 5e-3, "t_dR": 100e-12, "cload": 10e-15, "fclk": 50e6, "cin": 1e-12}
DUT = REPO / "comparator" / "netlist" / "comparator.spice"


# ================================================================= crossings and integrals
T = np.linspace(0, 10e-9, 1001)


def ramp(t0, up=True):
    v = np.clip((T - t0) / 1e-9, 0, 1) * 1.2
    return v if up else 1.2 - v


def test_rising_crossing_is_interpolated():
    assert I.crossing(T, ramp(2e-9), 0.6, rising=True) == pytest.approx(2.5e-9, rel=1e-6)


def test_falling_signal_has_no_rising_crossing():
    with pytest.raises(CheckError, match="no rising crossing"):
        I.crossing(T, ramp(2e-9, up=False), 0.6, rising=True)


def test_falling_crossing():
    assert I.crossing(T, ramp(3e-9, up=False), 0.6, rising=False) == pytest.approx(3.5e-9, rel=1e-6)


def test_only_crossings_inside_the_window_count():
    v = ramp(1e-9) * (T < 4e-9) + ramp(6e-9) * (T >= 4e-9)
    assert I.crossing(T, v, 0.6, rising=True, after=4e-9) == pytest.approx(6.5e-9, rel=1e-6)
    with pytest.raises(CheckError):
        I.crossing(T, v, 0.6, rising=True, after=4e-9, before=6.4e-9)


def test_integral_of_a_constant_and_of_a_ramp_between_samples():
    p = np.full_like(T, 2e-6)
    assert I.integral(T, p, 1.005e-9, 3.005e-9) == pytest.approx(4e-15, rel=1e-9)
    assert I.integral(T, T, 0.0, 2e-9) == pytest.approx(2e-18, rel=1e-9)
    with pytest.raises(CheckError, match="outside the waveform"):
        I.integral(T, p, 9e-9, 11e-9)


# ================================================================= waveform files
def test_good_waveform_reads_and_gives_the_delay():
    t, clk, outp, outn = I.read_wave(WAVE / "good.txt", OLD_COLUMNS, OLD_TSTOP).T
    t0 = I.crossing(t, clk, 0.6, rising=True)
    assert t[-1] == pytest.approx(OLD_TSTOP)
    # the file is every 10th row of a run of the schematic at +5 mV, tt, 27 °C, vcm 0.6 V
    assert I.crossing(t, outp, 0.6, rising=True, after=t0) - t0 == pytest.approx(1.42e-9, rel=0.01)


@pytest.mark.parametrize("case, reason", [
    ("missing.txt", "is missing"),
    ("empty.txt", "is empty"),
    ("garbled_header.txt", "garbled: header"),
    ("garbled_value.txt", "garbled: line 150"),
    ("garbled_nan.txt", "not finite"),
    ("cut_mid_line.txt", "line 301 has 2 values"),
    ("truncated.txt", "before its stop time"),
])
def test_bad_waveform_raises_with_reason(case, reason):
    with pytest.raises(CheckError, match=reason):
        I.read_wave(WAVE / case, OLD_COLUMNS, OLD_TSTOP)


@pytest.mark.parametrize("figure", I.FIGURES)
@pytest.mark.parametrize("case, reason", [
    ("truncated", "before its stop time"),  # the first 150 rows of a real run of the figure's deck
    ("other_header", "garbled: header"),  # the same rows without the deck's last column
    ("aborted", r"truncated: 1 rows"),  # a transient that stopped at its first time point
])
def test_each_figures_bad_waveform_raises_with_reason(figure, case, reason):
    path = WAVE / f"{figure}_{case}.txt"
    with pytest.raises(CheckError, match=reason):
        I.read_wave(path, I.DECKS[figure].columns, I.tstop(figure, 50e6))


def test_a_waveform_of_another_figure_is_refused():
    with pytest.raises(CheckError, match="garbled: header"):
        I.read_wave(WAVE / "energy_truncated.txt", I.DECKS["delay"].columns, I.tstop("delay", 50e6))


def _write(path, columns, rows):
    path.write_text(" ".join(("time",) + tuple(columns)) + "\n"
                    + "".join(" ".join(f"{v:.9e}" for v in r) + "\n" for r in rows))
    return path


def test_run_stopped_just_short_of_its_stop_time_is_truncated(tmp_path):
    rows = [(i * 1e-11, 0, 0, 0) for i in range(200)]
    ok = I.read_wave(_write(tmp_path / "full.txt", OLD_COLUMNS, rows + [(OLD_TSTOP, 0, 0, 0)]), OLD_COLUMNS, OLD_TSTOP)
    assert ok.shape == (201, 4)
    with pytest.raises(CheckError, match="truncated"):
        I.read_wave(_write(tmp_path / "short.txt", OLD_COLUMNS, rows + [(OLD_TSTOP * 0.999, 0, 0, 0)]),
                    OLD_COLUMNS, OLD_TSTOP)


def test_time_going_back_is_garbled(tmp_path):
    rows = [(i * 1e-11, 0, 0, 0) for i in range(200)] + [(1e-11, 0, 0, 0), (OLD_TSTOP, 0, 0, 0)]
    with pytest.raises(CheckError, match="time does not increase"):
        I.read_wave(_write(tmp_path / "back.txt", OLD_COLUMNS, rows), OLD_COLUMNS, OLD_TSTOP)


# ================================================================= known waveforms
STEP = 5e-12
CLK_LAG = 0.15e-9  # the stand-in drivers' delay: the clk pin's 50 % comes this long after the ideal edge


def synth(figure, temp=27.0, vcm=0.85, vid=5e-3, tdr=100e-12, fclk=50e6, vdd=1.2, vlat=1.2, delay=0.7e-9,
          swap=False, dv_slope=0.5e9, kick=(10e-3, 9e-3), kick_end=(9e-3, 8e-3), power=None, wrong_temp=None):
    """Waveforms of the figure's deck with known answers: the delay `delay`; dv_out dv_slope * t_dv;
    the kicks (peak, residual) of inp and inn (the greater on inp unless swapped); power: {column:
    constant current}. `swap`: the wrong output rises."""
    per = 1 / fclk
    tstop = I.tstop(figure, fclk)
    t = np.arange(0, tstop + STEP / 2, STEP)
    t[-1] = tstop
    n_dec = max(I.DECKS[figure].decisions) + 1
    w = {"v(c_temp)": np.full_like(t, temp if wrong_temp is None else wrong_temp), "v(c_vcm)": np.full_like(t, vcm),
         "v(c_vid)": np.full_like(t, vid), "v(c_tdr)": np.full_like(t, tdr * 1e9),
         "v(vdd)": np.full_like(t, vdd), "v(vlat)": np.full_like(t, vlat), "v(vdrv)": np.full_like(t, vlat)}

    def edge(t0, width=60e-12):
        return np.clip((t - t0) / width + 0.5, 0, 1)
    clk = np.zeros_like(t)
    outp, outn, lat = np.zeros_like(t), np.zeros_like(t), np.zeros_like(t)
    inp, inn = np.full_like(t, vcm + vid / 2), np.full_like(t, vcm - vid / 2)
    for k in range(1, n_dec + 1):
        tk = I.T1 + (k - 1) * per
        up, down = tk + CLK_LAG, tk + per / 2 + CLK_LAG
        clk += vlat * (edge(up) - edge(down))
        plus = (k % 2 == 1) != swap
        win = edge(up + delay, 40e-12) - edge(down + 0.1e-9, 40e-12)
        (outp if plus else outn)[:] += vdd * win
        lat += (1 if k % 2 == 1 else -1) * dv_slope * np.clip(t - up, 0, per / 2) * (t < down)
        if figure == "kickback":
            a, b = kick if k % 2 else kick[::-1]
            ra, rb = kick_end if k % 2 else kick_end[::-1]
            for v, pk, res in ((inp, a, ra), (inn, b, rb)):
                # down by the residual over the evaluation, then a dip to the peak just after clk falls
                dip = res * np.clip((t - up) / 0.5e-9, 0, 1) * (t < down + 1e-9)
                dip += (pk - res) * np.clip(1 - abs(t - down - 0.3e-9) / 0.2e-9, 0, 1)
                v -= dip
    w["v(clk)"] = clk
    w["v(rstn)"] = clk
    w["v(outp)"], w["v(outn)"] = outp, outn
    w["v(x1.latp)"], w["v(x1.latn)"] = 0.6 + lat / 2, 0.6 - lat / 2
    w["v(inp)"], w["v(inn)"] = inp, inn
    for col in ("i(vdd_s)", "i(vlat_s)", "i(vdrv_s)", "i(vam_ck)", "i(vam_rs)"):
        w[col] = np.full_like(t, (power or {}).get(col, 0.0))
    return t, w


def write_synth(path, figure, **kw):
    t, w = synth(figure, **kw)
    cols = I.DECKS[figure].columns
    data = np.column_stack([t] + [w[c] for c in cols])
    path.write_text(" ".join(("time",) + cols) + "\n" + "\n".join(" ".join(f"{x:.12e}" for x in r) for r in data) + "\n")
    return path


def measured(figure, c=None, **kw):
    t, w = synth(figure, **kw)
    return I.measure(figure, {"time": t, **w}, {**COND, **(c or {})})


def test_delay_from_known_waveforms():
    m = measured("delay", delay=0.7e-9)
    for s in "+-":
        assert m[s]["error"] is None and m[s]["value"] == pytest.approx(0.7e-9, rel=2e-3)


def test_delay_with_the_wrong_output_rising_is_an_error_not_a_figure():
    m = measured("delay", swap=True)
    for s in "+-":
        assert m[s]["value"] is None and "no decision" in m[s]["error"]


def test_dv_out_from_known_waveforms_carries_the_sign_of_vid():
    m = measured("dv_out", c={"t_dv": 300e-12}, dv_slope=0.5e9)
    for s in "+-":
        assert m[s]["value"] == pytest.approx(0.15, rel=2e-3)
    # the latch settling the wrong way gives a negative figure
    m = measured("dv_out", c={"t_dv": 300e-12}, dv_slope=-0.5e9)
    assert m["+"]["value"] == pytest.approx(-0.15, rel=2e-3) and m["-"]["value"] < 0


def test_energy_from_known_currents_counts_vdd_vlat_and_both_pins_not_the_drivers():
    cur = {"i(vdd_s)": -10e-6, "i(vlat_s)": -30e-6, "i(vdrv_s)": -50e-6, "i(vam_ck)": 0.0, "i(vam_rs)": 0.0}
    m = measured("energy", power=cur)
    per = 1 / COND["fclk"]
    want = (10e-6 + 30e-6) * 1.2 * per
    for s in "+-":
        assert m[s]["value"] == pytest.approx(want, rel=1e-9)
        assert m[s]["parts"]["e_driver"] == pytest.approx(50e-6 * 1.2 * per, rel=1e-9)
        assert m[s]["parts"]["cycles"] == [pytest.approx(want, rel=1e-9)] * 2


def test_energy_into_the_pins_follows_the_pin_voltage():
    # 1 uA into each pin: only while the pin is high (half of each period) does it carry energy
    m = measured("energy", power={"i(vam_ck)": 1e-6, "i(vam_rs)": 1e-6})
    per = 1 / COND["fclk"]
    for s in "+-":
        assert m[s]["parts"]["e_clk"] == pytest.approx(1e-6 * 1.2 * per / 2, rel=0.01)
        assert m[s]["value"] == pytest.approx(2 * 1e-6 * 1.2 * per / 2, rel=0.01)


@pytest.mark.parametrize("kick, want", [((10e-3, 9e-3), 10e-3), ((9e-3, 10e-3), 10e-3)])
def test_kickback_is_the_greater_input_in_both_orders(kick, want):
    """Unequal kicks, the greater on inp and then on inn: the figure is the greater either way
    (min for max would give 9 mV)."""
    m = measured("kickback", kick=kick, kick_end=(8e-3, 8e-3))
    for s in "+-":
        assert m[s]["value"] == pytest.approx(want, rel=1e-3)
        assert min(m[s]["parts"]["kb_inp"], m[s]["parts"]["kb_inn"]) == pytest.approx(9e-3, rel=1e-3)


def test_kickback_is_the_peak_not_the_residual():
    m = measured("kickback", kick=(10e-3, 10e-3), kick_end=(6e-3, 5e-3))
    for s in "+-":
        assert m[s]["value"] == pytest.approx(10e-3, rel=1e-3)
        assert m[s]["parts"]["kb_residual"] == pytest.approx(6e-3, rel=1e-3)


# ================================================================= runs, ngspice replaced
def fake_ngspice(**kw):
    """A stand-in for ngspice: for each condition block of the written deck, a waveform of known
    answers at that block's temperature, vcm, vid and t_dR (kw: synth's keywords; kw['skip']:
    block indices that write no file)."""
    def run(workdir):
        deck = (Path(workdir) / "deck.spice").read_text()
        cols = tuple(re.search(r"^wrdata \S+ (.*)$", deck, re.M).group(1).split())
        figure = next(f for f, d in I.DECKS.items() if d.columns == cols)
        blocks = re.findall(r"alterparam vdd=(\S+)\nalterparam vlat=(\S+)\nalterparam vcm=(\S+)\nalterparam vid=(\S+)\n"
                            r"alterparam tdr=(\S+)\n.*?option temp=(\S+)\n.*?wrdata (\S+) ", deck, re.S)
        for i, (vdd, vlat, vcm, vid, tdr, temp, wave) in enumerate(blocks):
            if i in kw.get("skip", ()):
                continue
            write_synth(Path(workdir) / wave, figure, temp=float(temp), vcm=float(vcm), vid=float(vid),
                        tdr=float(tdr), vdd=float(vdd), vlat=float(vlat),
                        **{k: v for k, v in kw.items() if k != "skip"})
        return None, 0.0
    return run


def test_one_process_per_corner_runs_every_point_with_its_conditions(tmp_path, monkeypatch):
    calls = []

    def counting(workdir):
        calls.append(Path(workdir))
        return fake_ngspice()(workdir)
    monkeypatch.setattr(I, "_ngspice", counting)
    pts = [(c, t, v) for c in ("tt", "ss") for t in (-40.0, 27.0) for v in (0.7, 1.0)]
    got = I.run("delay", "schematic", DUT, "sky130A", pts, COND, tmp_path, 2)
    assert len(calls) == 2  # one ngspice process per corner
    assert set(got) == {p + (s,) for p in pts for s in "+-"}
    for key, e in got.items():
        assert e["error"] is None and e["value"] == pytest.approx(0.7e-9, rel=2e-3)
        c = e["conditions"]
        assert (c["corner"], c["temperature"], c["vcm"]) == key[:3]
        assert c["vid"] == (5e-3 if key[3] == "+" else -5e-3) and c["t_dR"] == 100e-12 and c["vdd"] == 1.2
    deck = (calls[0] / "deck.spice").read_text()
    assert "\n* >>> condition\n" not in deck and deck.count("reset\noption temp=") == 4
    assert "@" not in deck


def test_a_single_corner_is_split_by_temperature_to_use_two_jobs(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(I, "_ngspice", lambda wd: (calls.append(wd), fake_ngspice()(wd))[1])
    I.run("delay", "schematic", DUT, "sky130A", [("tt", -40.0, 0.7), ("tt", 27.0, 0.85)], COND, tmp_path, 2)
    assert len(calls) == 2


def test_a_swept_condition_runs_in_the_same_process_and_keys_carry_it(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(I, "_ngspice", lambda wd: (calls.append(wd), fake_ngspice()(wd))[1])
    got = I.run("dv_out", "schematic", DUT, "sky130A", [("tt", 27.0, 0.85)],
                {**COND, "t_dR": [0.0, 50e-12, 400e-12], "t_dv": 300e-12}, tmp_path, 1)
    assert len(calls) == 1
    assert set(got) == {("tt", 27.0, 0.85, s, v) for s in "+-" for v in (0.0, 50e-12, 400e-12)}
    assert all(e["sweep"] == "t_dR" and e["conditions"]["t_dR"] == k[4] for k, e in got.items())


def test_a_waveform_that_ran_at_another_temperature_is_refused(tmp_path, monkeypatch):
    monkeypatch.setattr(I, "_ngspice", fake_ngspice(wrong_temp=27.0))
    got = I.run("energy", "schematic", DUT, "sky130A", [("ss", -40.0, 0.7)], COND, tmp_path, 1)
    for e in got.values():
        assert e["value"] is None and "applied temperature 27, not -40" in e["error"]


def test_one_missing_waveform_fails_only_its_point(tmp_path, monkeypatch):
    monkeypatch.setattr(I, "_ngspice", fake_ngspice(skip={1}))
    got = I.run("kickback", "schematic", DUT, "sky130A", [("tt", 27.0, 0.7), ("tt", 27.0, 1.0)], COND, tmp_path, 1)
    for s in "+-":
        assert got[("tt", 27.0, 0.7, s)]["error"] is None
        assert got[("tt", 27.0, 0.7, s)]["value"] == pytest.approx(10e-3, rel=1e-3)
        assert "is missing" in got[("tt", 27.0, 1.0, s)]["error"]


@pytest.mark.parametrize("case", ["delay_truncated.txt", "delay_other_header.txt", "empty.txt"])
def test_run_turns_a_bad_waveform_into_an_error(tmp_path, monkeypatch, case):
    def bad(workdir):
        (Path(workdir) / "w_0.txt").write_bytes((WAVE / case).read_bytes())
        return None, 0.0
    monkeypatch.setattr(I, "_ngspice", bad)
    got = I.run("delay", "schematic", DUT, "sky130A", [("tt", 27.0, 0.85)], COND, tmp_path, 1)
    for e in got.values():
        assert e["value"] is None and "waveform file" in e["error"]


def test_a_failed_ngspice_fails_every_point_of_its_process(tmp_path, monkeypatch):
    monkeypatch.setattr(I, "_ngspice", lambda wd: ("ngspice failed (exit 1); see log", 1.0))
    got = I.run("delay", "schematic", DUT, "sky130A", [("tt", 27.0, 0.85), ("tt", 85.0, 0.85)], COND, tmp_path, 1)
    assert len(got) == 4 and all("ngspice failed" in e["error"] and e["value"] is None for e in got.values())


@pytest.mark.parametrize("bad, reason", [
    ({"figure": "bogus"}, "unknown figure"),
    ({"drop": "fclk"}, "conditions missing: fclk"),
    ({"cond": {"vdd": [1.1, 1.2], "vid": [1e-3, 5e-3]}}, "at most one swept condition"),
    ({"cond": {"cload": [1e-15, 2e-15]}}, "at most one swept condition"),
    ({"kit": "nokit"}, "unknown kit"),
])
def test_bad_arguments_raise(tmp_path, monkeypatch, bad, reason):
    monkeypatch.setattr(I, "_ngspice", fake_ngspice())
    cond = {k: v for k, v in COND.items() if k != bad.get("drop")}
    cond.update(bad.get("cond", {}))
    with pytest.raises(CheckError, match=reason):
        I.run(bad.get("figure", "delay"), "schematic", DUT, bad.get("kit", "sky130A"), [("tt", 27.0, 0.85)],
              cond, tmp_path, 1)


def test_decks_fill_every_placeholder_and_name_the_kit_library(tmp_path):
    for fig in I.FIGURES:
        runs = [{"temp": t, "vcm": 0.85, "vid": 5e-3, "vdd": 1.2, "vlat": 1.2, "tdr": 1e-10, "cload": 1e-14,
                 "per": 2e-8, "cin": 1e-12, "wave": f"w_{i}.txt", "tstop": I.tstop(fig, 50e6)}
                for i, t in enumerate((-40.0, 85.0))]
        text = I.write_deck(fig, "sky130A", "ss", DUT, runs, tmp_path / fig).read_text()
        assert not re.findall(r"@\w+@", text)  # no placeholder left
        assert "libs.tech/combined/sky130.lib.spice ss" in text
        assert text.count("option temp=") == 2 and "option temp=-40\n" in text and "option temp=85\n" in text
        assert "tb_" not in text.split(".lib", 1)[1]  # nothing of the datasheet benches


# ================================================================= one real run: a loop is a fresh process
def test_a_looped_process_writes_the_same_waveforms_as_fresh_ones(tmp_path):
    """Two conditions (other temperature and vcm) in one ngspice process, then each alone: the
    waveform files are the same bytes, so `alterparam; reset; option temp` leaves nothing behind."""
    pts = [("tt", 27.0, 0.85), ("tt", -40.0, 0.70)]
    looped = I.run("delay", "schematic", DUT, "sky130A", pts, COND, tmp_path / "looped", 1)
    fresh = {**I.run("delay", "schematic", DUT, "sky130A", pts[:1], COND, tmp_path / "f0", 1),
             **I.run("delay", "schematic", DUT, "sky130A", pts[1:], COND, tmp_path / "f1", 1)}
    assert all(e["error"] is None for e in looped.values()), looped
    assert {k: e["value"] for k, e in looped.items()} == {k: e["value"] for k, e in fresh.items()}
    lw = tmp_path / "looped" / "delay_schematic_tt_0"
    assert filecmp.cmp(lw / "w_0.txt", tmp_path / "f0" / "delay_schematic_tt_0" / "w_0.txt", shallow=False)
    assert filecmp.cmp(lw / "w_1.txt", tmp_path / "f1" / "delay_schematic_tt_0" / "w_0.txt", shallow=False)
    # and the temperature and vcm did change between the two
    assert looped[("tt", -40.0, 0.70, "+")]["value"] != looped[("tt", 27.0, 0.85, "+")]["value"]


# ================================================================= comparison with the datasheet records
UNIT = {"delay": "ns", "energy": "fJ", "kickback": "mV", "dv_out": "mV"}
SI = {"ns": 1e-9, "fJ": 1e-15, "mV": 1e-3}
BASE = {"delay": 0.7e-9, "energy": 98e-15, "kickback": 10.7e-3, "dv_out": 0.29}
KEYS = [(c, t, v, s) for c in ("tt", "ss") for t in (27.0, -40.0) for v in (0.7, 0.85) for s in "+-"]


def rec(figure, key, value, **cond):
    c = {"corner": key[0], "temperature": key[1], "vcm": key[2], "vid": 5e-3 if key[3] == "+" else -5e-3,
         "vdd": 1.2, "vlat": 1.2, "t_dR": 1e-10, "cload": 1.0000000000000002e-14, "fclk": 5e7, "cin": 1e-12}
    c.update(cond)
    return {"param": figure, "parameter": figure, "conditions": c,
            "value": None if value is None else value / SI[UNIT[figure]], "unit": UNIT[figure]}


def ind(figure, key, value, error=None):
    c = {"corner": key[0], "temperature": key[1], "vcm": key[2], **COND,
         "vid": 5e-3 if key[3] == "+" else -5e-3}
    return {"value": value, "error": error, "conditions": c, "sweep": None, "parts": {}}


def sides(figure, rep_values, ind_values):
    recs = [rec(figure, k, v) for k, v in rep_values.items()]
    if figure == "kickback":  # the bench's two inputs, kickback the greater (on inp)
        recs += [{**rec(figure, k, v), "param": "kb_inp"} for k, v in rep_values.items()]
        recs += [{**rec(figure, k, None if v is None else v - abs(v) * 0.001), "param": "kb_inn"}
                 for k, v in rep_values.items()]
    return recs, {k: ind(figure, k, v) for k, v in ind_values.items()}


@pytest.mark.parametrize("figure", I.FIGURES)
def test_a_single_pair_disagreeing_fails_while_the_rest_agree(figure):
    base = {k: BASE[figure] * (1 + 0.01 * i) for i, k in enumerate(KEYS)}
    other = dict(base)
    bad = ("ss", -40.0, 0.7, "-")
    other[bad] *= 1 + 1.01 * I.TOL[figure]
    pairs = I.compare(figure, *sides(figure, base, other))
    assert [(p["corner"], p["temp"], p["vcm"], p["sign"]) for p in pairs if not p["passed"]] == [bad]
    p = next(p for p in pairs if not p["passed"])
    assert "off the datasheet bench's" in p["why"] and p["diff"] == pytest.approx(1.01 * I.TOL[figure])
    c = I.agreement_check(figure, "schematic", "sky130A", pairs)
    assert c["check"] == f"{figure} independent schematic" and not c["passed"]
    assert "ss -40 °C vcm 0.7 V vid-" in c["detail"] and len(c["pairs"]) == len(KEYS)
    assert I.agreement_check(figure, "schematic", "sky130A", I.compare(figure, *sides(figure, base, base)))["passed"]


@pytest.mark.parametrize("figure", I.FIGURES)
@pytest.mark.parametrize("side", [+1, -1])
def test_just_past_the_tolerance_on_each_side_fails(figure, side):
    k = KEYS[0]
    tol = I.TOL[figure]
    at = I.compare(figure, *sides(figure, {k: BASE[figure]}, {k: BASE[figure] * (1 + side * tol)}))
    past = I.compare(figure, *sides(figure, {k: BASE[figure]}, {k: BASE[figure] * (1 + side * tol * 1.002)}))
    assert [p["passed"] for p in at] == [True] and [p["passed"] for p in past] == [False]


@pytest.mark.parametrize("figure", I.FIGURES)
def test_min_and_max_in_both_orders(figure):
    """Unequal figures in both orders: the reported figure is the reference of the tolerance, so
    reported lo against independent hi = lo * (1 + 1.02 tol) fails (1.02 tol of lo), while
    reported hi against independent lo passes (1.02 tol / (1 + 1.02 tol) of hi, under tol)."""
    k = KEYS[0]
    tol = I.TOL[figure]
    lo, hi = BASE[figure], BASE[figure] * (1 + tol * 1.02)
    assert not I.compare(figure, *sides(figure, {k: lo}, {k: hi}))[0]["passed"]
    assert I.compare(figure, *sides(figure, {k: hi}, {k: lo}))[0]["passed"]


@pytest.mark.parametrize("figure", I.FIGURES)
@pytest.mark.parametrize("factor", [2.0, 0.5, -1.0])
def test_a_factor_of_two_either_way_and_a_sign_flip_fail(figure, factor):
    k = KEYS[0]
    p = I.compare(figure, *sides(figure, {k: BASE[figure] * factor}, {k: BASE[figure]}))[0]
    assert not p["passed"]
    if factor < 0:
        assert "opposite signs" in p["why"]


def test_signs_are_not_swapped_nor_only_the_worst_compared():
    """+ 1.0 / - 1.3 ns against + 1.3 / - 1.0 ns: the worst (1.3 ns) is the same, but each sign
    differs by 30 %: both pairs fail."""
    a, b = ("tt", 27.0, 0.85, "+"), ("tt", 27.0, 0.85, "-")
    pairs = I.compare("delay", *sides("delay", {a: 1.0e-9, b: 1.3e-9}, {a: 1.3e-9, b: 1.0e-9}))
    assert [p["passed"] for p in pairs] == [False, False]


@pytest.mark.parametrize("what, reason", [
    ("no_record", "has no figure at this point"),
    ("no_independent", "no independent run at this point"),
    ("record_none", "reported no figure"),
    ("no_decision", "reported no decision (1 s)"),
    ("independent_error", "independent delay: it broke"),
    ("other_vid", "ran at vid 0.01, the independent deck at 0.005"),
    ("other_tdr", "ran at t_dR 2e-10"),
    ("twice", "two datasheet records at this point"),
    ("no_condition", "without a usable condition"),
    ("unknown_unit", "unknown unit 'furlong'"),
])
def test_a_point_without_two_comparable_figures_fails_with_its_reason(what, reason):
    a, b = ("tt", 27.0, 0.85, "+"), ("tt", 27.0, 0.85, "-")
    recs, inds = sides("delay", {a: 1e-9, b: 1e-9}, {a: 1e-9, b: 1e-9})
    if what == "no_record":
        recs = recs[:1]
    elif what == "no_independent":
        del inds[b]
    elif what == "record_none":
        recs[1]["value"] = None
    elif what == "no_decision":
        recs[1]["value"] = 1e9  # 1 s in ns
    elif what == "independent_error":
        inds[b] = ind("delay", b, None, "it broke")
    elif what == "other_vid":
        recs[1]["conditions"]["vid"] = -1e-2
    elif what == "other_tdr":
        recs[1]["conditions"]["t_dR"] = 2e-10
    elif what == "twice":
        recs.append(dict(recs[1]))
    elif what == "no_condition":
        del recs[1]["conditions"]["vcm"]
    else:
        recs[1]["unit"] = "furlong"
    pairs = I.compare("delay", recs, inds)
    ok = [p for p in pairs if p["passed"]]
    bad = [p for p in pairs if not p["passed"]]
    assert len(ok) == 1 and ok[0]["sign"] == "+" and len(bad) >= 1
    assert any(reason in p["why"] for p in bad), [p["why"] for p in bad]


def test_no_pair_at_all_raises_and_an_empty_check_fails():
    with pytest.raises(CheckError):
        I.compare("energy", [], {})
    assert not I.agreement_check("energy", "extracted", "sky130A", [])["passed"]


def test_records_of_a_swept_curve_pair_with_their_swept_value():
    ks = [("tt", 27.0, 0.85, s, v) for s in "+-" for v in (0.0, 5e-11, 4e-10)]
    inds = {k: {**ind("dv_out", k[:4], 0.3 - k[4] * 1e8), "sweep": "t_dR"} for k in ks}
    for k, e in inds.items():
        e["conditions"]["t_dR"] = k[4]
    recs = [rec("dv_out", k[:4], 0.3 - k[4] * 1e8, t_dR=k[4]) for k in ks]
    pairs = I.compare("dv_out", recs, inds)
    assert len(pairs) == 6 and all(p["passed"] for p in pairs) and {p["t_dR"] for p in pairs} == {0.0, 5e-11, 4e-10}
    recs[0]["value"] *= 2  # one t_dR point doubled
    pairs = I.compare("dv_out", recs, inds)
    assert [p["t_dR"] for p in pairs if not p["passed"]] == [ks[0][4]]


def test_every_tolerance_catches_a_factor_of_two():
    assert all(0 < t < 0.5 for t in I.TOL.values())


@pytest.mark.parametrize("greater_on", ["kb_inp", "kb_inn"])
def test_kickback_that_is_the_lesser_input_fails_in_both_orders(greater_on):
    """The bench's kb_inp and kb_inn differ by 0.1 %, the independent figure agrees with either:
    only the records tell that kickback must be the greater, whichever input holds it."""
    k = KEYS[0]
    big, small = 10.7e-3, 10.69e-3
    vals = {"kb_inp": big if greater_on == "kb_inp" else small, "kb_inn": small if greater_on == "kb_inp" else big}
    sib = [{**rec("kickback", k, v), "param": n} for n, v in vals.items()]
    right = I.compare("kickback", [rec("kickback", k, big)] + sib, {k: ind("kickback", k, 10.7e-3)})
    wrong = I.compare("kickback", [rec("kickback", k, small)] + sib, {k: ind("kickback", k, 10.7e-3)})
    assert [p["passed"] for p in right] == [True]
    assert [p["passed"] for p in wrong] == [False] and "is the lesser of its kb_inp" in wrong[0]["why"]


def test_kickback_without_its_inputs_records_fails():
    k = KEYS[0]
    p = I.compare("kickback", [rec("kickback", k, 10e-3)], {k: ind("kickback", k, 10e-3)})[0]
    assert not p["passed"] and "cannot tell that kickback is the greater" in p["why"]


def test_records_of_other_results_are_not_taken_for_the_figure():
    k = KEYS[0]
    recs = [rec("delay", k, 0.7e-9), {**rec("delay", k, 5e-9), "param": "delay_od"},
            {**rec("delay", k, 1.0), "param": "sign_ok", "unit": ""}]
    pairs = I.compare("delay", recs, {k: ind("delay", k, 0.7e-9)})
    assert [p["passed"] for p in pairs] == [True]
    od = I.compare("delay", recs, {k: ind("delay", k, 5e-9)}, param="delay_od")
    assert [p["passed"] for p in od] == [True]


def _vid_sweep(values):
    """Independent delays keyed as run() keys a swept vid: its magnitude, the sign apart."""
    out = {}
    for (sign, mag), v in values.items():
        c = {"corner": "tt", "temperature": 27.0, "vcm": 0.85, **COND, "vid": mag if sign == "+" else -mag}
        out[("tt", 27.0, 0.85, sign, mag)] = {"value": v, "error": None, "conditions": c, "sweep": "vid",
                                              "parts": {}}
    return out


def test_a_swept_vid_pairs_each_sign_with_its_magnitude():
    """The delay-against-overdrive curve: the bench's records carry a signed vid, the independent
    keys its magnitude; each sign pairs with its own, and a sign's figures swapped with the
    other's at one overdrive fail there only."""
    vals = {("+", 1e-4): 1.1e-9, ("-", 1e-4): 1.6e-9, ("+", 5e-3): 0.7e-9, ("-", 5e-3): 0.9e-9}
    recs = [{**rec("delay", ("tt", 27.0, 0.85, s), v, vid=m if s == "+" else -m), "param": "delay_od"}
            for (s, m), v in vals.items()]
    pairs = I.compare("delay", recs, _vid_sweep(vals), param="delay_od")
    assert len(pairs) == 4 and all(p["passed"] for p in pairs)
    swapped = dict(vals)
    swapped[("+", 1e-4)], swapped[("-", 1e-4)] = vals[("-", 1e-4)], vals[("+", 1e-4)]
    pairs = I.compare("delay", recs, _vid_sweep(swapped), param="delay_od")
    assert sorted((p["sign"], p["vid"]) for p in pairs if not p["passed"]) == [("+", 1e-4), ("-", 1e-4)]


def test_both_benches_without_a_decision_agree_one_alone_fails():
    k = ("tt", 27.0, 0.85, "-")
    recs = [rec("delay", k, 1.0)]  # the datasheet bench's 1 s: no decision
    nodec = {k: {**ind("delay", k, None, error="no decision: outn did not cross vdd/2"), "value": None}}
    p, = I.compare("delay", recs, nodec)
    assert p["passed"] and "both benches: no decision" in p["why"]
    p, = I.compare("delay", recs, {k: ind("delay", k, 0.9e-9)})
    assert not p["passed"] and "reported no decision" in p["why"]
    p, = I.compare("delay", [rec("delay", k, 0.9e-9)], nodec)
    assert not p["passed"] and "no decision" in p["why"]


@pytest.mark.parametrize("rep,indv,ok", [(1.033e-3, 1.219e-3, True), (1.0e-3, 1.0e-3 + 0.5001e-3, False),
                                         (1.0e-3, 1.0e-3 - 0.4999e-3, True), (290e-3, 580e-3, False),
                                         (290e-3, 290e-3 * 1.1001, False)])
def test_dv_out_floor_near_zero_and_the_relative_tolerance_elsewhere(rep, indv, ok):
    k = ("ss", -40.0, 0.70, "+")
    p, = I.compare("dv_out", [rec("dv_out", k, rep)], {k: ind("dv_out", k, indv)})
    assert p["passed"] is ok, p["why"]
