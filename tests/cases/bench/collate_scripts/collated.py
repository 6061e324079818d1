"""Test script of tests/test_runner_collate.py: called once per condition set over the collated
runs; the mean of the divider's output over all their lines, and how many runs were collated."""


def postprocess(collated_values, condition_set):
    vdiv = collated_values["vdiv"]
    runs = condition_set["rtop"]
    if not isinstance(runs, list):
        raise TypeError(f"rtop is not the list of the collated runs' values: {runs!r}")
    return {"vdiv_mean": [sum(vdiv) / len(vdiv)], "rtop_seen": [float(len(runs))]}
