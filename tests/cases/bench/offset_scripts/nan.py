def postprocess(collated_values, condition_set):
    return {"vdiv_mean": [float("nan")], "rtop_seen": [0.0]}
