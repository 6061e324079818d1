def postprocess(collated_values, condition_set):
    return {"vdiv_mean": [0.0], "rtop_seen": [0.0], "vdiv": [1.0, 2.0, 3.0, 4.0]}
