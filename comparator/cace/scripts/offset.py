"""Post-processing of the offset bench (comparator/xschem/tb_offset.sch), called by CACE 2.13 and
by the project's runner as `postprocess(collated_values, condition_set)` once per simulation.

collated_values: the data file's named columns, one entry per Monte Carlo sample: `seed` (the
sample's seed), `trip` (its trip point, V), `inrange` (1 when the bisection's decision flipped
within the bench's range), `undecided` (count of undecided decisions).
condition_set: the simulation's conditions as the bench got them (text), here `samples` (the
count of samples) and `seed` (the first seed).

Returns one value per result for the simulation (V):
  offset       = |mean| + 3 * sigma of the trip points (the specification's row figure),
  offset_mean  = the mean trip point (signed),
  offset_sigma = their sample standard deviation (n - 1 in the denominator).
A data file without one line per sample (seeds seed .. seed+samples-1 in order) raises, so a
missing, doubled or stray sample never reaches the figure.
"""
import math


def offset_stats(trips):
    """(|mean| + 3 sigma, mean, sigma) of a list of trip points; sigma with n - 1 (n >= 2)."""
    n = len(trips)
    if n < 2:
        raise ValueError(f"{n} trip point(s): the standard deviation needs at least 2")
    mean = math.fsum(trips) / n
    sigma = math.sqrt(math.fsum((t - mean) ** 2 for t in trips) / (n - 1))
    return abs(mean) + 3.0 * sigma, mean, sigma


def _count(text, name):
    value = float(text)
    if not value.is_integer():
        raise ValueError(f"condition {name} = {text!r} is not an integer")
    return int(value)


def check_samples(collated_values, condition_set, columns):
    """Raise unless the data file has each of `columns` and one line per sample of the bench's run:
    its seed column is seed .. seed + samples - 1 in order (the conditions `seed` and `samples`).
    Shared with droop_offset.py (the offset shift under droop draws the same samples)."""
    for column in ("seed",) + tuple(columns):
        if column not in collated_values:
            raise ValueError(f"the data file has no column {column}")
    samples = _count(condition_set["samples"], "samples")
    first = _count(condition_set["seed"], "seed")
    seeds = [float(s) for s in collated_values["seed"]]
    want = [float(first + i) for i in range(samples)]
    if seeds != want:
        raise ValueError(f"the data file has {len(seeds)} sample line(s) with seeds "
                         f"{seeds[:5]}{' ...' if len(seeds) > 5 else ''}; the bench runs "
                         f"{samples} samples, seeds {first} to {first + samples - 1} in order")


def postprocess(collated_values, condition_set):
    check_samples(collated_values, condition_set, ("trip",))
    trips = [float(t) for t in collated_values["trip"]]
    offset, mean, sigma = offset_stats(trips)
    return {"offset": [offset], "offset_mean": [mean], "offset_sigma": [sigma]}
