"""The independent offset check (ufcimlatch.independent, figure "offset"; deck
comparator/bench/ind_offset.spice): the sample files the deck writes, the trip point from one
sample's decisions, the comparison with the datasheet bench's records (per sample and per
population) on records written here, and, with ngspice, that the deck draws the same Monte Carlo
samples as the datasheet bench (comparator/xschem/tb_offset.sch) and agrees with it on one.

Inputs written for these tests: tests/cases/offset_ind/*.txt (good.txt is the file the deck wrote
for seed 1 at tt, 27 °C, vcm 0.70 V on the schematic, 12 decisions of 0.1 mV steps; the others are
it damaged in one way each)."""
import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from conftest import CASES, REPO
from ufcimlatch import CheckError
from ufcimlatch import independent as I

FILES = CASES / "offset_ind"
DUT = REPO / "comparator" / "netlist" / "comparator.spice"
TOL = I.OFFSET_TOL_TRIP
PT = ("tt", 27.0, 0.7)
BASE = {"vdd": 1.2, "vlat": 1.2, "t_dR": 1e-10, "cload": 1e-14, "fclk": 5e7}
# good.txt: seed 1, 12 decisions (1 settle + 11 levels, centre 5.55 mV, +-0.5 mV, 0.1 mV steps)
GOOD_N, GOOD_TSTOP, GOOD_CENTRE = 12, 2e-9 + 11 * 20e-9 + 10e-9 + 0.2e-9, 5.55e-3


def good_run(**kw):
    r = {"vdd": 1.2, "per": 20e-9, "step": 1e-4, "settle": 1, "temp": 27.0, "vcm": 0.7,
         "levels": I.offset_levels(GOOD_CENTRE, 1e-4, 5e-4, 1)}
    r.update(kw)
    return r


# ================================================================= the ramp
def test_levels_cover_the_window_after_the_settling_decisions():
    lv = I.offset_levels(1e-3, 1e-4, 5e-4, 1)
    assert len(lv) == 12
    assert lv[0] == pytest.approx(0.4e-3) and lv[1] == pytest.approx(0.5e-3) and lv[-1] == pytest.approx(1.5e-3)
    assert np.allclose(np.diff(lv), 1e-4)


@pytest.mark.parametrize("step, half", [(1e-4, 0.525e-3), (1e-4, 0.5e-4), (3e-4, 0.5e-3)])
def test_a_window_that_is_not_a_whole_number_of_steps_is_refused(step, half):
    with pytest.raises(CheckError, match="whole number"):
        I.offset_levels(0.0, step, half)


# ================================================================= the bench's samples
def rec(param, value, unit="mV", **cond):
    c = {"corner": "tt", "temperature": 27.0, "vcm": 0.7, **BASE, "samples": 4.0, "seed": 1.0}
    c.update(cond)
    return {"param": param, "parameter": "offset", "value": value, "unit": unit, "conditions": c}


def test_samples_are_read_from_the_trip_records_in_seed_order():
    recs = [rec("trip", -3.35, seed=2.0), rec("trip", 5.55, seed=1.0), rec("offset", 15.3),
            rec("trip", 1.0, vcm=1.0, seed=1.0), rec("lo", 5.5, seed=1.0)]
    got = I.offset_samples(recs)
    assert got[PT] == [(1, pytest.approx(5.55e-3)), (2, pytest.approx(-3.35e-3))]
    assert got[("tt", 27.0, 1.0)] == [(1, pytest.approx(1e-3))]


@pytest.mark.parametrize("bad, reason", [
    ({"conditions": {"corner": "tt", "temperature": 27.0, "vcm": 0.7}}, "without a usable condition"),
    ({"unit": "furlong"}, "without a usable condition"),
    ({"value": "x"}, "without a usable condition"),
    ({"value": float("nan")}, "with seed"),
    ({"conditions": {"corner": "tt", "temperature": 27.0, "vcm": 0.7, "seed": 1.5}}, "with seed"),
])
def test_a_garbled_trip_record_is_refused(bad, reason):
    r = rec("trip", 5.55)
    r.update(bad)
    with pytest.raises(CheckError, match=reason):
        I.offset_samples([r])


def test_two_trip_records_of_one_seed_are_refused():
    with pytest.raises(CheckError, match="two datasheet trip records of seed 1"):
        I.offset_samples([rec("trip", 5.55), rec("trip", 5.45)])


# ================================================================= the deck's sample files
def test_the_deck_file_reads():
    d = I.read_offset_rows(FILES / "good.txt", 1, GOOD_N, GOOD_TSTOP)
    assert d.shape == (GOOD_N, len(I.OFFSET_COLUMNS)) and list(d[:, 1]) == list(range(1, GOOD_N + 1))


@pytest.mark.parametrize("case, reason", [
    ("missing.txt", "is missing"),
    ("empty.txt", "is empty"),
    ("garbled_header.txt", "garbled: header"),
    ("garbled_value.txt", "garbled: line 6"),
    ("not_finite.txt", "not finite"),
    ("short_row.txt", "line 6 has 9 values"),
    ("no_end.txt", "truncated: no end line"),
    ("stopped_early.txt", "truncated: the run stopped at 2.1e-07 s"),
    ("other_seed.txt", "is of seed 2"),
    ("missing_decision.txt", "garbled or truncated: decisions"),
    ("after_end.txt", "lines after it"),
])
def test_a_bad_deck_file_is_refused_with_its_reason(case, reason):
    with pytest.raises(CheckError, match=re.escape(reason)):
        I.read_offset_rows(FILES / case, 1, GOOD_N, GOOD_TSTOP)


def test_a_file_of_fewer_decisions_than_the_run_is_refused():
    with pytest.raises(CheckError, match="garbled or truncated: decisions"):
        I.read_offset_rows(FILES / "good.txt", 1, GOOD_N + 1, GOOD_TSTOP)


# ================================================================= the trip point of one sample
def good_rows():
    return I.read_offset_rows(FILES / "good.txt", 1, GOOD_N, GOOD_TSTOP)


def test_the_trip_point_is_the_midpoint_of_the_flip():
    m = I.offset_trip(good_rows(), good_run())
    # outn wins up to 5.4499 mV (decision 6), outp from 5.5499 mV (decision 7)
    assert m["error"] is None and m["value"] == pytest.approx(5.4999e-3, abs=1e-7)
    assert m["parts"]["bracket"] == [pytest.approx(5.44991e-3), pytest.approx(5.5499e-3)]
    assert m["parts"]["decision"] == [-1] * 5 + [1] * 6


def with_decisions(signs, outp_hi=1.19998, lo=8e-6):
    d = good_rows()
    j = I.OFFSET_COLUMNS.index
    for k, s in enumerate(signs):
        d[k, j("outp")], d[k, j("outn")] = (outp_hi, lo) if s > 0 else (lo, outp_hi)
    return d


@pytest.mark.parametrize("signs, reason", [
    ([1] * 12, "outp wins at every vid from 5.0499 to 6.0499 mV, the trip point lies below it"),
    ([-1] * 12, "outn wins at every vid from 5.0499 to 6.0499 mV, the trip point lies above it"),
    ([-1] * 4 + [1] * 3 + [-1] + [1] * 4, "flips 3 times inside the window"),
    ([1] * 6 + [-1] * 6, "goes from outp to outn as vid rises"),
])
def test_no_single_rising_flip_gives_no_trip_point(signs, reason):
    m = I.offset_trip(with_decisions(signs), good_run())
    assert m["value"] is None and reason in m["error"]


def test_the_settling_decision_does_not_count():
    # decision 1 (from the DC operating point) with outp high changes nothing
    m = I.offset_trip(with_decisions([1] + [-1] * 5 + [1] * 6), good_run())
    assert m["value"] == pytest.approx(5.4999e-3, abs=1e-7)


@pytest.mark.parametrize("outp, outn", [(0.7, 8e-6), (8e-6, 0.7), (1.19998, 0.3), (0.3, 1.19998)])
def test_an_undecided_decision_in_either_output_order_gives_no_trip_point(outp, outn):
    d = good_rows()
    j = I.OFFSET_COLUMNS.index
    d[8, j("outp")], d[8, j("outn")] = outp, outn
    m = I.offset_trip(d, good_run())
    assert m["value"] is None and "undecided decision 9" in m["error"]


@pytest.mark.parametrize("outp, outn, sign", [(1.19998, 8e-6, 1), (8e-6, 1.19998, -1)])
def test_a_full_decision_in_either_output_order_reads_its_sign(outp, outn, sign):
    d = good_rows()
    j = I.OFFSET_COLUMNS.index
    d[11, j("outp")], d[11, j("outn")] = outp, outn
    m = I.offset_trip(d, good_run())
    if sign > 0:
        assert m["value"] == pytest.approx(5.4999e-3, abs=1e-7)
    else:
        assert m["value"] is None and "flips 2 times" in m["error"]


@pytest.mark.parametrize("column, row, value, reason", [
    ("vid", 3, 1e30, "could not measure vid"),
    ("tclk", 3, -1, "could not measure tclk"),
    ("tclk", 3, 5e-8, "did not rise near each clock edge"),
    ("temp", 3, 85.0, "applied temperature"),
    ("vcm", 3, 0.71, "applied vcm"),
    ("vid", 3, 6e-3, "the ramp applied vid"),
])
def test_a_value_not_measured_or_not_applied_gives_no_trip_point(column, row, value, reason):
    d = good_rows()
    d[row, I.OFFSET_COLUMNS.index(column)] = value
    m = I.offset_trip(d, good_run())
    assert m["value"] is None and reason in m["error"]


# ================================================================= comparison with the bench
TRIPS = [5.55e-3, -3.35e-3, 1.95e-3, -5.45e-3]  # the bench at tt, 27 °C, 0.70 V, seeds 1-4 (schematic)


def records(trips=TRIPS, pop=None, point=PT, **cond):
    pop = pop or I.offset_population(trips)
    c = {"corner": point[0], "temperature": point[1], "vcm": point[2], **cond}
    out = [rec("trip", t * 1e3, **c, seed=float(i + 1)) for i, t in enumerate(trips)]
    out += [rec(q, pop[q] * 1e3, **c) for q in I.OFFSET_POP]
    return out


def independent(values, centres=TRIPS, point=PT, errors=None, **cond):
    out = {}
    for i, (v, c) in enumerate(zip(values, centres)):
        err = (errors or {}).get(i + 1)
        out[point + (i + 1,)] = {"value": None if err else v, "error": err, "parts": {}, "sweep": None,
                                 "conditions": {"corner": point[0], "temperature": point[1], "vcm": point[2],
                                                **BASE, **cond, "seed": i + 1, "centre": c}}
    return out


def by(pairs):
    return {(p["quantity"], p["seed"]): p for p in pairs}


def test_agreeing_samples_and_population_pass():
    ind = [t + d for t, d in zip(TRIPS, (0.05e-3, -0.05e-3, 0.05e-3, -0.05e-3))]
    pairs = I.compare("offset", records(), independent(ind))
    assert len(pairs) == 4 + 3 and all(p["passed"] for p in pairs), [p["why"] for p in pairs]
    c = I.agreement_check("offset", "schematic", "sky130A", pairs)
    assert c["passed"] and c["check"] == "offset independent schematic"
    assert "4 samples agree" in c["detail"]


@pytest.mark.parametrize("sign", [1, -1])
def test_a_sample_just_past_the_tolerance_on_either_side_fails(sign):
    ind = list(TRIPS)
    ind[1] += sign * TOL * 1.001
    p = by(I.compare("offset", records(), independent(ind)))[("trip", 2)]
    assert not p["passed"] and "past" in p["why"]
    ind[1] = TRIPS[1] + sign * TOL * 0.999
    assert by(I.compare("offset", records(), independent(ind)))[("trip", 2)]["passed"]


@pytest.mark.parametrize("q", I.OFFSET_POP)
@pytest.mark.parametrize("sign", [1, -1])
def test_a_population_figure_just_past_its_tolerance_on_either_side_fails(q, sign):
    tol = I.offset_tolerances(4)[q]
    pop = I.offset_population(TRIPS)
    bad = dict(pop, **{q: pop[q] + sign * tol * 1.001})
    p = by(I.compare("offset", records(pop=bad), independent(TRIPS)))[(q, None)]
    assert not p["passed"] and "past" in p["why"]
    near = dict(pop, **{q: pop[q] + sign * tol * 0.999})
    assert by(I.compare("offset", records(pop=near), independent(TRIPS)))[(q, None)]["passed"]


def test_the_per_sample_tolerance_bounds_the_population():
    t = I.offset_bounds(40, 0.25e-3)
    assert t["offset_mean"] == 0.25e-3
    assert t["offset_sigma"] == pytest.approx(0.25e-3 * math.sqrt(40 / 39))
    assert t["offset"] == pytest.approx(t["offset_mean"] + 3 * t["offset_sigma"])
    # no perturbation within the per-sample tolerance moves a population figure past these bounds
    rng = np.random.default_rng(7)
    for _ in range(2000):
        x = rng.normal(0, 4e-3, 40)
        e = rng.choice([-1.0, 1.0], 40) * 0.25e-3 * rng.uniform(0.9, 1.0, 40)
        a, b = I.offset_population(list(x)), I.offset_population(list(x + e))
        assert all(abs(a[q] - b[q]) <= t[q] for q in I.OFFSET_POP)
    with pytest.raises(CheckError):
        I.offset_bounds(1)


@pytest.mark.parametrize("tol_trip", [0.1e-3, I.OFFSET_TOL_TRIP])
def test_the_population_tolerances_are_the_measured_ones_within_the_bounds(tol_trip):
    t, b = I.offset_tolerances(40, tol_trip), I.offset_bounds(40, tol_trip)
    assert t["offset_mean"] == min(I.OFFSET_TOL_MEAN, b["offset_mean"])
    assert t["offset_sigma"] == min(I.OFFSET_TOL_SIGMA, b["offset_sigma"])
    assert t["offset"] == pytest.approx(t["offset_mean"] + 3 * t["offset_sigma"])
    assert all(t[q] <= b[q] for q in I.OFFSET_POP)


def test_the_population_tolerances_catch_a_factor_of_2_and_a_lost_factor_3():
    # the smallest figure of the datasheet bench: 12.0 mV (10 samples, schematic, ff 85 °C, 0.70 V)
    t = I.offset_tolerances(40)
    assert t["offset"] < 0.5 * 12e-3 and 3 * t["offset_sigma"] < 2 * 3.8e-3


def test_twice_the_figure_and_sigma_without_its_factor_3_fail():
    pop = I.offset_population(TRIPS)
    for bad in (dict(pop, offset=2 * pop["offset"]),
                dict(pop, offset=abs(pop["offset_mean"]) + pop["offset_sigma"])):
        p = by(I.compare("offset", records(pop=bad), independent(TRIPS)))[("offset", None)]
        assert not p["passed"] and "past" in p["why"]


def test_the_mean_without_its_sign_fails_as_opposite_signs():
    pop = I.offset_population(TRIPS)
    assert pop["offset_mean"] < -I.offset_tolerances(4)["offset_mean"] / 2
    bad = dict(pop, offset_mean=abs(pop["offset_mean"]))
    p = by(I.compare("offset", records(pop=bad), independent(TRIPS)))[("offset_mean", None)]
    assert not p["passed"] and "opposite signs" in p["why"]


def test_a_sample_without_an_independent_trip_point_fails_it_and_the_population():
    err = "no flip inside the window: outp wins at every vid from 10.6 to 11.6 mV, the trip point lies below it"
    pairs = by(I.compare("offset", records(), independent(TRIPS, errors={3: err})))
    assert not pairs[("trip", 3)]["passed"] and "no flip inside the window" in pairs[("trip", 3)]["why"]
    assert pairs[("trip", 1)]["passed"]
    for q in I.OFFSET_POP:
        assert not pairs[(q, None)]["passed"] and "1 of 4 samples without an independent trip point" in pairs[(q, None)]["why"]


@pytest.mark.parametrize("change, key, reason", [
    (lambda r, i: r.pop(1), ("trip", 2), "the datasheet bench has no trip point of this sample"),
    (lambda r, i: i.pop(PT + (2,)), ("trip", 2), "no independent run of this sample"),
    (lambda r, i: r.append(dict(r[1])), ("trip", 2), "two datasheet trip records"),
    (lambda r, i: r[1].update(value=None), ("trip", 2), "reported no trip point"),
    (lambda r, i: r.pop(4), ("offset", None), "the datasheet bench has no offset at this point"),
    (lambda r, i: r.append(dict(r[5])), ("offset_mean", None), "two datasheet offset_mean records"),
    (lambda r, i: r[6].update(value=None), ("offset_sigma", None), "reported no offset_sigma"),
    (lambda r, i: i[PT + (2,)]["conditions"].update(fclk=1e8), ("trip", 2), "fclk"),
    (lambda r, i: i[PT + (2,)]["conditions"].update(centre=0.0), ("trip", 2), "was centred on 0.0000 mV"),
    (lambda r, i: r[1]["conditions"].pop("seed"), ("trip", None), "without a usable condition"),
])
def test_a_missing_doubled_or_mismatched_input_fails_with_its_reason(change, key, reason):
    r, i = records(), independent(TRIPS)
    change(r, i)
    pairs = I.compare("offset", r, i)
    hits = [p for p in pairs if (p["quantity"], p["seed"]) == key and reason in p["why"]]
    assert hits and not any(p["passed"] for p in hits), [p["why"] for p in pairs]
    assert not I.agreement_check("offset", "schematic", "sky130A", pairs)["passed"]


def test_a_point_the_independent_run_had_no_sample_for_fails():
    ind = {PT + (None,): {"value": None, "error": "the datasheet bench gave no sample to centre the ramp on",
                          "conditions": {}, "parts": {}, "sweep": None}}
    pairs = I.compare("offset", [], ind)
    assert len(pairs) == 1 + 3 and not any(p["passed"] for p in pairs)


def test_nothing_to_compare_raises():
    with pytest.raises(CheckError, match="no offset figure"):
        I.compare("offset", [rec("delay", 1.0)], {})


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_the_summary_names_the_largest_difference_in_either_order(order):
    d = {1: 0.1e-3, 2: -0.2e-3}
    ind = list(TRIPS)
    ind[order[0] - 1] += d[order[0]]
    ind[order[1] - 1] += d[order[1]]
    c = I.agreement_check("offset", "schematic", "sky130A", I.compare("offset", records(), independent(ind)))
    assert "largest difference -0.2000 mV, seed 2" in c["detail"]


def test_run_refuses_missing_conditions_and_gives_an_error_for_a_point_without_samples(tmp_path):
    with pytest.raises(CheckError, match="samples"):
        I.run("offset", "schematic", DUT, "sky130A", [PT], dict(BASE), tmp_path)
    r = I.run("offset", "schematic", DUT, "sky130A", [PT], dict(BASE, samples={}), tmp_path)
    assert list(r) == [PT + (None,)] and "no sample" in r[PT + (None,)]["error"]


# ================================================================= the same samples as the bench (ngspice)
def _delvto_block(seed: int, paths: list[str]) -> str:
    return (".control\nsetseed %d\nmc_source\nop\n" % seed
            + "".join(f"print {p}[delvto]\n" for p in paths) + "quit\n.endc\n")


def _delvto(deck: Path, seed: int, paths: list[str]) -> dict[str, float]:
    text = deck.read_text()
    text = re.sub(r"^\.control\n.*?^\.endc\n", lambda m: _delvto_block(seed, paths), text, flags=re.S | re.M)
    assert "mc_source" in text
    out = deck.parent / f"delvto_{deck.stem}.spice"
    out.write_text(text)
    p = subprocess.run(["ngspice", "-b", out.name], cwd=deck.parent, capture_output=True, text=True, timeout=600)
    got = dict(re.findall(r"^(@\S+)\[delvto\] = (\S+)$", p.stdout, re.M))
    assert len(got) == len(paths), p.stdout[-2000:] + p.stderr[-2000:]
    return {k: float(v) for k, v in got.items()}


@pytest.fixture(scope="module")
def bench_one_sample(tmp_path_factory):
    """The datasheet bench (runner path), one sample (seed 3) at tt, 27 °C, vcm 0.70 V."""
    from ufcimlatch.bench import run_runner
    wd = tmp_path_factory.mktemp("bench")
    res = run_runner(REPO / "comparator" / "cace" / "comparator.yaml", wd, 1, corner="tt", temperature=27,
                     params=["offset"], conditions={"vcm": [0.7], "samples": [2], "seed": [3]})
    decks = sorted(wd.glob("runner_*/sims/*/tb_offset.spice"))
    assert len(decks) == 1
    return res.values, decks[0]


def test_the_deck_draws_the_same_samples_as_the_datasheet_bench(bench_one_sample, tmp_path):
    from ufcimlatch.devices import devices, spice_path
    _, bench_deck = bench_one_sample
    paths = [spice_path(d) for d in devices(DUT)]
    paths += [f"@m.{b}.{m}.msky130_fd_pr__{k}_01v8_lvt" for b in ("xclk", "xrst")
              for m, k in (("xmp1", "pfet"), ("xmn1", "nfet"), ("xmp2", "pfet"), ("xmn2", "nfet"))]
    bench_copy = tmp_path / "bench" / "tb_offset.spice"
    bench_copy.parent.mkdir()
    shutil.copy(bench_deck, bench_copy)
    (bench_copy.parent / ".spiceinit").write_text(I.SPICEINIT)
    run = {"seed": 4, "temp": 27.0, "vcm": 0.7, "vp1": 0.7, "vp2": 0.7, "vn1": 0.7, "vn2": 0.7,
           "tramp0": 2.2e-9, "tramp": 2.4e-7, "ndec": 12, "tstep": 1e-11, "tstop": 2.322e-7, "wave": "s_0.txt",
           "vdd": 1.2, "vlat": 1.2, "tdr": 1e-10, "cload": 1e-14, "per": 2e-8}
    ours = I.write_deck("offset", "sky130A", "tt_mm", DUT, [run], tmp_path / "ours")
    a, b = _delvto(bench_copy, 4, paths), _delvto(ours, 4, paths)
    assert a == b and len({round(v, 12) for v in a.values()}) == len(a)
    # the draws follow the order of instantiation: the buffers first draw other samples
    swapped = ours.read_text()
    dut_line = next(ln for ln in swapped.splitlines() if ln.startswith("x1 "))
    swapped = swapped.replace(dut_line + "\n", "").replace("vdd_s vdd", dut_line + "\nvdd_s vdd", 1)
    (tmp_path / "swapped").mkdir()
    (tmp_path / "swapped" / ".spiceinit").write_text(I.SPICEINIT)
    (tmp_path / "swapped" / "deck.spice").write_text(swapped)
    c = _delvto(tmp_path / "swapped" / "deck.spice", 4, paths)
    assert all(c[p] != a[p] for p in paths[:3])


def test_the_deck_agrees_with_the_datasheet_bench_on_its_samples(bench_one_sample, tmp_path):
    recs, _ = bench_one_sample
    samples = I.offset_samples(recs)
    assert list(samples) == [PT] and [s for s, _ in samples[PT]] == [3, 4]
    ind = I.run("offset", "schematic", DUT, "sky130A", [PT], dict(BASE, samples=samples), tmp_path, 1)
    pairs = I.compare("offset", recs, ind)
    c = I.agreement_check("offset", "schematic", "sky130A", pairs)
    print(c["detail"])
    assert c["passed"], c["detail"]
    for s in (3, 4):
        v = ind[PT + (s,)]
        assert v["parts"]["decision"].count(1) >= 1 and v["parts"]["decision"].count(-1) >= 1
