def postprocess(collated_values, condition_set):
    return {"vdiv_mean": [0.0, 1.0], "rtop_seen": [0.0]}
