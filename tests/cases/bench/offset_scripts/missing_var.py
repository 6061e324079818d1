def postprocess(collated_values, condition_set):
    return {"vdiv_mean": [0.0]}
