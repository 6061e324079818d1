"""Post-processing of the offset-shift-under-droop bench (comparator/xschem/tb_droop_offset.sch),
called by CACE 2.13 and by the project's runner as `postprocess(collated_values, condition_set)`
once per simulation.

collated_values: the data file's named columns, one entry per Monte Carlo sample: `seed` (the
sample's seed), `trip_nodroop` and `trip_droop` (its trip point without and with the supply droop,
V), `droop_shift` (the bench's trip_droop - trip_nodroop, V), `droop_inrange`, `droop_undecided`,
`droop_tclk`.
condition_set: the simulation's conditions as the bench got them (text), here `samples` (the
count of samples) and `seed` (the first seed).

Returns one value per result for the simulation (V):
  droop_offset       = |mean| + 3 * sigma of the shifts trip_droop - trip_nodroop,
  droop_offset_mean  = the mean shift (signed),
  droop_offset_sigma = their sample standard deviation (n - 1 in the denominator).
The shifts are taken from the two trip columns; a line whose droop_shift column differs from
them by more than 1 nV raises (a garbled or shifted column). A data file without one line per
sample (seeds seed .. seed+samples-1 in order) raises, as offset.py's does: the sample check and
the statistic are offset.py's own functions (check_samples, offset_stats), loaded from beside
this file.
"""
import importlib.util
import math
from pathlib import Path

_spec = importlib.util.spec_from_file_location("ufcimlatch_offset_script",
                                               Path(__file__).resolve().with_name("offset.py"))
_offset = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(_offset)
check_samples = _offset.check_samples
offset_stats = _offset.offset_stats

SHIFT_TOL = 1e-9  # V: the bench prints the shift it took from the same two trip points


def postprocess(collated_values, condition_set):
    check_samples(collated_values, condition_set, ("trip_nodroop", "trip_droop", "droop_shift"))
    without = [float(t) for t in collated_values["trip_nodroop"]]
    with_droop = [float(t) for t in collated_values["trip_droop"]]
    printed = [float(s) for s in collated_values["droop_shift"]]
    shifts = [b - a for a, b in zip(without, with_droop)]
    for seed, got, want in zip(collated_values["seed"], printed, shifts):
        if not (math.isfinite(got) and abs(got - want) <= SHIFT_TOL):
            raise ValueError(f"seed {float(seed):g}: droop_shift {got!r} is not trip_droop - trip_nodroop "
                             f"= {want!r}")
    figure, mean, sigma = offset_stats(shifts)
    return {"droop_offset": [figure], "droop_offset_mean": [mean], "droop_offset_sigma": [sigma]}
