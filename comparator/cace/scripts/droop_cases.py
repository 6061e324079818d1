"""CACE post-processing script of the droop benches (datasheet parameters droop_step and droop_ripple).

CACE 2.13 calls postprocess(collated_values, condition_set) once per simulation with the data file's
columns, each a list over its lines. A run of tb_droop.sch has one line per decision with the columns
vid and t_s (the step's time after the clk edge); a run of tb_droop_ripple.sch has vid and phase (the
ripple's phase at the clk edge). The script returns the number of distinct decisions, (sign of vid,
t_s) or (sign of vid, phase), as decisions_step or decisions_ripple, which the datasheet holds to
exactly the bench's count (10 and 16): a data file that lost a line, or whose signs or cases are not
the bench's, fails there. A repeated decision, a vid of 0, a missing column or columns of unequal
length raise (the run gives no value)."""


def postprocess(collated_values, condition_set):
    if "t_s" in collated_values:
        case, result = "t_s", "decisions_step"
    elif "phase" in collated_values:
        case, result = "phase", "decisions_ripple"
    else:
        raise ValueError(f"droop_cases.py: neither t_s nor phase among the columns {sorted(collated_values)}")
    if "vid" not in collated_values:
        raise ValueError("droop_cases.py: no vid column")
    vids = [float(v) for v in collated_values["vid"]]
    cases = [float(c) for c in collated_values[case]]
    if len(vids) != len(cases):
        raise ValueError(f"droop_cases.py: {len(vids)} vid values, {len(cases)} {case} values")
    seen = set()
    for vid, c in zip(vids, cases):
        if vid == 0:
            raise ValueError(f"droop_cases.py: a line with vid 0 at {case} {c:g}")
        # t_s in s (about 1e-10) and phase in degrees: rounded to 1e-15 s / 1e-15 degree
        key = (vid > 0, round(c * 1e15) if case == "t_s" else round(c, 15))
        if key in seen:
            raise ValueError(f"droop_cases.py: the decision vid {'+' if vid > 0 else '-'}, {case} {c:g} "
                             f"appears twice")
        seen.add(key)
    return {result: [len(seen)]}
