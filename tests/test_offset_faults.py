"""Planted offset bench faults: each patch in tests/faults/sky130_comparator_bench_offset_*.patch
breaks the datasheet offset bench (comparator/xschem/tb_offset.sch) or its post-processing script
(comparator/cace/scripts/offset.py) in a copy of comparator/; the runner runs the `offset`
parameter of the copy at tt, 27 °C, vcm 0.70 V with 4 samples (seeds 1 to 4: the short form; the
mean of their trip points, -0.325 mV on the schematic, is farther from zero than half the
per-sample tolerance, so a lost sign shows), and the independent check (ufcimlatch.independent,
figure "offset"), centred on the copy's own trip points, must fail for the reason the fault gives.
The unpatched copy goes through the same path and passes.

Faults that leave the trip points as they are (the script's) share the unpatched copy's
independent run: the run depends only on the samples and their centres, which are the same."""
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from conftest import REPO, comparator_copy
from ufcimlatch import independent as I
from ufcimlatch.bench import run_runner

FAULTS = REPO / "tests" / "faults"
DUT = REPO / "comparator" / "netlist" / "comparator.spice"
POINT = ("tt", 27.0, 0.7)
SAMPLES = 4
PROVES = 'sky130A/comparator: CI: every reported figure compared with an independent simulation'
COND = {"vdd": 1.2, "vlat": 1.2, "t_dR": 100e-12, "cload": 10e-15, "fclk": 50e6}
CASES = ("step_direction", "step_not_halved", "inputs_swapped", "trip_sign", "sigma_without_3",
         "mean_sign_dropped")


def bench_copy(root: Path, patch: str | None) -> Path:
    """A copy of comparator/ (patched when `patch` is given); returns the copy's datasheet."""
    return comparator_copy(root, f"sky130_comparator_bench_offset_{patch}" if patch else None)


@pytest.fixture(scope="module")
def checks(tmp_path_factory):
    """{name: (bench records, independent results, pairs, check)} for the unpatched copy ("clean")
    and each fault; the benches two at a time, then the independent runs two at a time (one per
    distinct set of trip points)."""
    wd = tmp_path_factory.mktemp("offset_faults")
    names = ("clean",) + CASES

    def bench(name):
        try:
            ds = bench_copy(wd / name / "tree", None if name == "clean" else name)
            return run_runner(ds, wd / name / "runner", 1, corner=POINT[0], temperature=POINT[1], params=["offset"],
                              conditions={"vcm": [POINT[2]], "samples": [SAMPLES]}).values
        except Exception as e:  # noqa: BLE001 (reported by the test that reads it)
            return e
    with ThreadPoolExecutor(max_workers=2) as ex:
        recs = dict(zip(names, ex.map(bench, names)))
    runs: dict[tuple, str] = {}
    for name in names:
        if not isinstance(recs[name], Exception):
            runs.setdefault(tuple(I.offset_samples(recs[name]).get(POINT, [])), name)

    def independent(key):
        samples = {POINT: list(key)}
        return key, I.run("offset", "schematic", DUT, "sky130A", [POINT], dict(COND, samples=samples),
                          wd / "independent" / runs[key], 1)
    with ThreadPoolExecutor(max_workers=2) as ex:
        ind = dict(ex.map(independent, list(runs)))
    out = {}
    for name in names:
        if isinstance(recs[name], Exception):
            out[name] = recs[name]
            continue
        res = ind[tuple(I.offset_samples(recs[name]).get(POINT, []))]
        pairs = I.compare("offset", recs[name], res)
        c = I.agreement_check("offset", "schematic", "sky130A", pairs)
        print(name, c["detail"])
        out[name] = (recs[name], res, {(p["quantity"], p["seed"]): p for p in pairs}, c)
    return out


def get(checks, name):
    if isinstance(checks[name], Exception):
        raise checks[name]
    return checks[name]


def trips(recs):
    return {int(r["conditions"]["seed"]): r["value"] for r in recs if r["param"] == "trip"}


@pytest.mark.proves(PROVES)
def test_unpatched_offset_bench_agrees_with_the_independent_deck(checks):
    recs, ind, pairs, c = get(checks, "clean")
    assert c["passed"], c["detail"]
    assert sorted(trips(recs)) == [1, 2, 3, 4]
    assert set(pairs) == {("trip", s) for s in range(1, 5)} | {(q, None) for q in I.OFFSET_POP}
    mean = pairs[("offset_mean", None)]
    assert mean["reported"] < -I.offset_tolerances(SAMPLES)["offset_mean"] / 2 and mean["independent"] < 0


@pytest.mark.proves(PROVES)
def test_bisection_stepping_the_wrong_way_fails_every_sample(checks):
    recs, _, pairs, c = get(checks, "step_direction")
    assert not c["passed"]
    assert all(abs(t) <= 0.1 for t in trips(recs).values())  # mV: every trip point near 0
    for s in range(1, 5):
        assert not pairs[("trip", s)]["passed"] and "no flip inside the window" in pairs[("trip", s)]["why"]
    for q in I.OFFSET_POP:
        assert not pairs[(q, None)]["passed"] and "without an independent trip point" in pairs[(q, None)]["why"]


@pytest.mark.proves(PROVES)
def test_bisection_without_halving_its_step_fails_every_sample(checks):
    recs, _, pairs, c = get(checks, "step_not_halved")
    assert not c["passed"]
    assert all(abs(t) > 50 for t in trips(recs).values())  # mV
    for s in range(1, 5):
        assert not pairs[("trip", s)]["passed"] and "no flip inside the window" in pairs[("trip", s)]["why"]


@pytest.mark.proves(PROVES)
def test_swapped_inputs_fail_every_sample(checks):
    """The decision falls as vid rises: the bisection runs to an end of its range."""
    clean = trips(get(checks, "clean")[0])
    recs, _, pairs, c = get(checks, "inputs_swapped")
    assert not c["passed"]
    for s, t in trips(recs).items():
        assert t == pytest.approx(409.55 if clean[s] > 0 else -409.55)  # mV
        assert not pairs[("trip", s)]["passed"] and "no flip inside the window" in pairs[("trip", s)]["why"]
    for q in I.OFFSET_POP:
        assert not pairs[(q, None)]["passed"] and "without an independent trip point" in pairs[(q, None)]["why"]


@pytest.mark.proves(PROVES)
def test_trip_points_with_the_wrong_sign_fail_the_samples_and_the_mean(checks):
    clean = trips(get(checks, "clean")[0])
    recs, _, pairs, c = get(checks, "trip_sign")
    assert not c["passed"]
    got = trips(recs)
    assert got == pytest.approx({s: -t for s, t in clean.items()})
    for s in got:
        # each |trip| of seeds 1-4 is more than the window: the flip lies outside it
        assert not pairs[("trip", s)]["passed"] and "no flip inside the window" in pairs[("trip", s)]["why"]
    assert not pairs[("offset_mean", None)]["passed"]


@pytest.mark.proves(PROVES)
def test_sigma_without_its_factor_3_fails_the_figure_only(checks):
    _, _, pairs, c = get(checks, "sigma_without_3")
    assert not c["passed"]
    f = pairs[("offset", None)]
    assert not f["passed"] and "past" in f["why"]
    assert f["reported"] == pytest.approx(abs(pairs[("offset_mean", None)]["reported"])
                                          + pairs[("offset_sigma", None)]["reported"], rel=1e-6)
    assert f["reported"] < 0.5 * f["independent"]
    assert all(p["passed"] for k, p in pairs.items() if k != ("offset", None))


@pytest.mark.proves(PROVES)
def test_the_mean_without_its_sign_fails_as_opposite_signs(checks):
    _, _, pairs, c = get(checks, "mean_sign_dropped")
    assert not c["passed"]
    m = pairs[("offset_mean", None)]
    assert not m["passed"] and "opposite signs" in m["why"] and m["reported"] > 0 > m["independent"]
    assert all(p["passed"] for k, p in pairs.items() if k != ("offset_mean", None))


def test_every_offset_fault_patch_is_run_by_this_file():
    on_disk = {p.name[len("sky130_comparator_bench_offset_"):-len(".patch")]
               for p in FAULTS.glob("sky130_comparator_bench_offset_*.patch")}
    assert on_disk == set(CASES)
