"""Planted bench faults: each patch in tests/faults/sky130_comparator_bench_*.patch breaks the
measurement of one datasheet bench (tb_delay.sch, tb_energy.sch, tb_kickback.sch) in a copy of
comparator/; the runner runs only that bench's parameter at tt, 27 °C, vcm 0.85 V (both signs
come from one run), and the independent check of the figure at the same point must fail, for
the reason the fault gives. The unpatched copy goes through the same path and passes.

The independent figures are run once (one ngspice process per figure); the bench copies run two
at a time."""
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest
import yaml

from conftest import REPO, comparator_copy
from ufcimlatch import independent as I
from ufcimlatch.bench import run_runner

FAULTS = REPO / "tests" / "faults"
DUT = REPO / "comparator" / "netlist" / "comparator.spice"
POINT = ("tt", 27.0, 0.85)
PROVES = 'sky130A/comparator: CI: every reported figure compared with an independent simulation'
# datasheet parameter of each bench, and the figures that bench reports
BENCH = {"delay": ("delay", "dv_out"), "energy": ("energy",), "kickback": ("kickback",)}
# fault -> (the datasheet parameter it breaks, the figure checked)
CASES = {
    "twice_delay": ("delay", "delay"),
    "clock_falling_edge": ("delay", "delay"),
    "other_output": ("delay", "delay"),
    "dv_out_twice": ("delay", "dv_out"),
    "dv_out_sign": ("delay", "dv_out"),
    "dv_out_outputs": ("delay", "dv_out"),
    "energy_twice": ("energy", "energy"),
    "energy_half_period": ("energy", "energy"),
    "energy_vlat_sign": ("energy", "energy"),
    "energy_without_vlat": ("energy", "energy"),
    "kickback_twice": ("kickback", "kickback"),
    "kickback_falling_edge_reference": ("kickback", "kickback"),
    "kickback_upward_only": ("kickback", "kickback"),
    "kickback_residual_for_peak": ("kickback", "kickback"),
    "kickback_lesser_input": ("kickback", "kickback"),
}
SCALE = {"V": 1.0, "mV": 1e-3, "ps": 1e-12, "ns": 1e-9, "fF": 1e-15, "pF": 1e-12, "MHz": 1e6, "Hz": 1.0}


def datasheet_conditions() -> dict:
    """The independent decks' conditions: the datasheet's defaults, in SI."""
    d = yaml.safe_load((REPO / "comparator" / "cace" / "comparator.yaml").read_text())["default_conditions"]
    return {n: float(d[n]["typical"]) * SCALE[d[n]["unit"]] for n in I.COND_NAMES}


def bench_copy(root: Path, patch: str | None) -> Path:
    """A copy of comparator/ (patched when `patch` is given); returns the copy's datasheet."""
    return comparator_copy(root, f"sky130_comparator_bench_{patch}" if patch else None)


@pytest.fixture(scope="module")
def independent(tmp_path_factory):
    wd = tmp_path_factory.mktemp("independent")
    cond = datasheet_conditions()
    with ThreadPoolExecutor(max_workers=2) as ex:
        runs = {f: ex.submit(I.run, f, "schematic", DUT, "sky130A", [POINT], cond, wd, 1) for f in I.FIGURES}
        return {f: r.result() for f, r in runs.items()}


@pytest.fixture(scope="module")
def benches(tmp_path_factory):
    """The runner on each copy: the unpatched ones ("clean_<parameter>") and each fault's."""
    wd = tmp_path_factory.mktemp("benches")
    jobs = {f"clean_{p}": (p, None) for p in BENCH} | {name: (p, name) for name, (p, _) in CASES.items()}

    def one(name):
        param, patch = jobs[name]
        try:
            ds = bench_copy(wd / name / "tree", patch)
            return run_runner(ds, wd / name / "runner", 1, corner=POINT[0], temperature=POINT[1],
                              params=[param], conditions={"vcm": [POINT[2]]}).values
        except Exception as e:  # noqa: BLE001 (reported by the test that reads it)
            return e
    with ThreadPoolExecutor(max_workers=2) as ex:
        return dict(zip(jobs, ex.map(one, jobs)))


def check(figure, records, independent):
    if isinstance(records, Exception):
        raise records
    pairs = I.compare(figure, records, independent[figure])
    c = I.agreement_check(figure, "schematic", "sky130A", pairs)
    print(c["detail"])
    return {p["sign"]: p for p in pairs}, c


@pytest.mark.proves(PROVES)
@pytest.mark.parametrize("param", list(BENCH))
def test_unpatched_bench_copy_agrees_with_the_independent_decks(param, benches, independent):
    for figure in BENCH[param]:
        pairs, c = check(figure, benches[f"clean_{param}"], independent)
        assert c["passed"], c["detail"]
        assert set(pairs) == {"+", "-"}
        for p in pairs.values():
            assert (p["corner"], p["temp"], p["vcm"]) == POINT and abs(p["diff"]) < I.TOL[figure] / 2


def faulty(name, benches, independent):
    param, figure = CASES[name]
    pairs, c = check(figure, benches[name], independent)
    assert not c["passed"] and set(pairs) == {"+", "-"}
    return pairs


def ratio(p):
    return p["reported"] / p["independent"]


# ---------------------------------------------------------------- delay
@pytest.mark.proves(PROVES)
def test_twice_the_delay_fails_both_signs(benches, independent):
    for p in faulty("twice_delay", benches, independent).values():
        assert not p["passed"] and ratio(p) == pytest.approx(2.0, rel=0.02) and "off the datasheet" in p["why"]


@pytest.mark.proves(PROVES)
def test_timing_from_the_clocks_falling_edge_fails_delay_and_dv_out(benches, independent):
    for p in faulty("clock_falling_edge", benches, independent).values():
        # the bench counts a crossing after its window as none: no decision, 1 s
        assert not p["passed"] and "reported no decision (1 s)" in p["why"]
    pairs, c = check("dv_out", benches["clock_falling_edge"], independent)
    assert not c["passed"]
    # vid < 0: read 500 ps after clk falls, while the latch resets; vid > 0: the sample time lies
    # past the run's stop time and the bench writes 0
    assert not pairs["-"]["passed"] and "off the datasheet" in pairs["-"]["why"]
    assert not pairs["+"]["passed"] and pairs["+"]["reported"] == 0 and "is 0" in pairs["+"]["why"]


@pytest.mark.proves(PROVES)
def test_the_other_output_for_negative_vid_fails_that_sign_only(benches, independent):
    pairs = faulty("other_output", benches, independent)
    assert pairs["+"]["passed"]
    assert not pairs["-"]["passed"] and "reported no decision (1 s)" in pairs["-"]["why"]


# ---------------------------------------------------------------- dv_out
@pytest.mark.proves(PROVES)
def test_twice_dv_out_fails_that_sign(benches, independent):
    pairs = faulty("dv_out_twice", benches, independent)
    assert pairs["-"]["passed"]
    assert not pairs["+"]["passed"] and ratio(pairs["+"]) == pytest.approx(2.0, rel=0.02)


@pytest.mark.proves(PROVES)
def test_dv_out_without_the_sign_of_vid_fails_negative_vid(benches, independent):
    pairs = faulty("dv_out_sign", benches, independent)
    assert pairs["+"]["passed"]
    assert not pairs["-"]["passed"] and "opposite signs" in pairs["-"]["why"]


@pytest.mark.proves(PROVES)
def test_dv_out_from_the_output_pins_fails(benches, independent):
    for p in faulty("dv_out_outputs", benches, independent).values():
        assert not p["passed"] and "off the datasheet" in p["why"]


# ---------------------------------------------------------------- energy
@pytest.mark.proves(PROVES)
def test_sum_of_two_cycles_for_their_mean_fails(benches, independent):
    for p in faulty("energy_twice", benches, independent).values():
        assert not p["passed"] and ratio(p) == pytest.approx(2.0, rel=0.02)


@pytest.mark.proves(PROVES)
def test_energy_over_the_evaluation_half_only_fails(benches, independent):
    for p in faulty("energy_half_period", benches, independent).values():
        assert not p["passed"] and ratio(p) < 1 - 2 * I.TOL["energy"]


@pytest.mark.proves(PROVES)
def test_vlat_power_with_the_wrong_sign_fails(benches, independent):
    for p in faulty("energy_vlat_sign", benches, independent).values():
        assert not p["passed"] and "opposite signs" in p["why"]


@pytest.mark.proves(PROVES)
def test_energy_without_vlat_fails(benches, independent):
    for p in faulty("energy_without_vlat", benches, independent).values():
        assert not p["passed"] and ratio(p) < 0.5


# ---------------------------------------------------------------- kickback
@pytest.mark.proves(PROVES)
def test_sum_of_the_two_inputs_for_the_greater_fails(benches, independent):
    for p in faulty("kickback_twice", benches, independent).values():
        assert not p["passed"] and ratio(p) == pytest.approx(2.0, rel=0.02) and "off the datasheet" in p["why"]


@pytest.mark.proves(PROVES)
def test_kickback_referred_to_the_falling_edge_fails(benches, independent):
    for p in faulty("kickback_falling_edge_reference", benches, independent).values():
        assert not p["passed"] and "off the datasheet" in p["why"]


@pytest.mark.proves(PROVES)
def test_kickback_peak_in_one_sense_only_fails(benches, independent):
    for p in faulty("kickback_upward_only", benches, independent).values():
        assert not p["passed"] and ratio(p) < 0.5 and "off the datasheet" in p["why"]


@pytest.mark.proves(PROVES)
def test_residual_written_for_the_peak_fails(benches, independent):
    for p in faulty("kickback_residual_for_peak", benches, independent).values():
        assert not p["passed"] and 1 - 3 * I.TOL["kickback"] < ratio(p) < 1 - I.TOL["kickback"]
        assert "off the datasheet" in p["why"]


@pytest.mark.proves(PROVES)
def test_the_lesser_input_for_the_greater_fails(benches, independent):
    """The two inputs' peaks differ by about 0.1 %: the independent figure agrees with the
    lesser too; the bench's own kb_inp and kb_inn records show it is not the greater."""
    for p in faulty("kickback_lesser_input", benches, independent).values():
        assert not p["passed"] and "is the lesser of its kb_inp" in p["why"]
        assert abs(p["independent"] - p["reported"]) < I.TOL["kickback"] * p["reported"]


# Bench faults of the offset and noise benches are run by their own files (test_offset_faults.py,
# test_noise_bench.py), each with its own check of this kind.
OTHER_FILES = ("offset_", "noise_")


def test_every_fault_patch_is_run_by_this_file():
    on_disk = {p.name[len("sky130_comparator_bench_"):-len(".patch")]
               for p in FAULTS.glob("sky130_comparator_bench_*.patch")}
    assert {n for n in on_disk if not n.startswith(OTHER_FILES)} == set(CASES)

