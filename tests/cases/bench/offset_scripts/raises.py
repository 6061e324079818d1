def postprocess(collated_values, condition_set):
    return {"vdiv_mean": [collated_values["no_such_column"][0]], "rtop_seen": [0.0]}
