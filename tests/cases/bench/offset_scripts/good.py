"""Mean of the divider's output over the run's lines, and the run's rtop back from its condition."""


def postprocess(collated_values, condition_set):
    vdiv = collated_values["vdiv"]
    return {"vdiv_mean": [sum(vdiv) / len(vdiv)], "rtop_seen": [float(condition_set["rtop"])]}
