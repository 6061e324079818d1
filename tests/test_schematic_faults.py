"""The specification's two schematic faults, each a patch applied to a copy of the comparator's
schematic (tests/faults/sky130_comparator_schematic_*.patch), run through the same benches (the
runner path, the schematic exported from the copy) and the one judge as the sign-off:

- one input device at quarter W: the offset row must fail (40-sample Monte Carlo at tt, 27 °C,
  vcm 0.70 V: the low end of the input common-mode range, where the unpatched design meets the
  row with margin; at the high end, 1.00 V, the unpatched schematic's 29.99 mV sits 0.01 mV inside
  the limit and the extracted netlist misses it, see the unmet list);
- latch tail at quarter W: the delay row at ss must fail (ss at every temperature and input common
  mode of the datasheet).

Each test asserts the row, the corner and the figure past the limit, and runs the unpatched copy
through the same path, which must pass. A fault that this design does not catch stays in as a
listed miss (records/misses.yaml) with the figure it reached; the design is never made weaker."""
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from conftest import REPO, comparator_copy
from ufcimlatch.bench import run_runner
from ufcimlatch.judge import judge_records
from ufcimlatch.signoff import jobs_default
from ufcimlatch.spec import UNITS, parse

SPEC = parse()
KIT = "sky130A"
# fault -> (datasheet parameter, row, runner selection)
CASES = {
    "input_quarter_w": ("offset", "offset", {"corner": "tt", "temperature": 27.0, "conditions": {"vcm": [0.70]}}),
    "tail_quarter_w": ("delay", "delay", {"corner": "ss", "temperature": None, "conditions": None}),
}




def tree_copy(root: Path, fault: str | None) -> Path:
    """A copy of comparator/ (with the fault's patch applied when given); returns its datasheet."""
    return comparator_copy(root, f"sky130_comparator_schematic_{fault}" if fault else None)


def _run(wd, name, patch):
    param, _, sel = CASES[name]
    ds = tree_copy(wd / f"{name}_{'fault' if patch else 'clean'}" / "tree", name if patch else None)
    res = run_runner(ds, wd / f"{name}_{'fault' if patch else 'clean'}" / "runner",
                     max(1, jobs_default() // 2), corner=sel["corner"], temperature=sel["temperature"],
                     params=[param], conditions=sel["conditions"])
    rows, _ = judge_records(SPEC, KIT, res.values, res.limits, "schematic", "runner")
    return [r for r in rows if r["row"] == CASES[name][1]]


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """runs(case) -> (patched copy's row records, unpatched copy's), the two run side by side."""
    wd = tmp_path_factory.mktemp("schematic_faults")
    done = {}

    def get(name):
        if name not in done:
            with ThreadPoolExecutor(max_workers=2) as ex:
                f, c = ex.submit(_run, wd, name, True), ex.submit(_run, wd, name, False)
                done[name] = (f.result(), c.result())
        return done[name]
    return get


def _fig(r):
    row = SPEC.row(r["row"])
    return (f"{r['row']} at {r['corner']}, {r['temp']:g} °C, vcm {r['vcm']:g} V: "
            f"{r['value'] / UNITS[row.unit]:.4g} {row.unit} against {r['limit']}")


@pytest.mark.proves("sky130A/comparator: Faults: one input device at quarter W: the offset row")
@pytest.mark.proves("sky130A/comparator: CI planted fault: a key device mis-sized")
def test_one_input_device_at_quarter_w_fails_the_offset_row(runs):
    fault, clean = runs("input_quarter_w")
    assert fault and clean and len(fault) == len(clean)
    assert all(r["passed"] for r in clean), "unpatched copy: " + "; ".join(map(_fig, clean))
    missed = [r for r in fault if not r["passed"]]
    assert missed, "offset row not missed: " + "; ".join(map(_fig, fault))
    for r in missed:
        assert r["value"] > SPEC.row("offset").limit_si, _fig(r)
    print("caught:", "; ".join(map(_fig, missed)))


# A listed miss (records/misses.yaml) while this sizing does not catch the fault, so it declares no item.
def test_latch_tail_at_quarter_w_fails_the_delay_row_at_ss(runs):
    fault, clean = runs("tail_quarter_w")
    assert fault and clean and len(fault) == len(clean) == 9  # 3 temperatures x 3 input common modes
    assert {r["corner"] for r in fault + clean} == {"ss"}
    assert all(r["passed"] for r in clean), "unpatched copy: " + "; ".join(map(_fig, clean))
    missed = [r for r in fault if not r["passed"]]
    worst = max(fault, key=lambda r: r["value"])
    assert missed, f"delay row at ss not missed: worst {_fig(worst)}"
    for r in missed:
        assert r["value"] > SPEC.row("delay").limit_si, _fig(r)
