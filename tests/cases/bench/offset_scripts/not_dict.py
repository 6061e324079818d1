def postprocess(collated_values, condition_set):
    return [0.0, 0.0]
