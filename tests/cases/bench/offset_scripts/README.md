Post-processing scripts written for tests/test_offset_bench.py: each defines (or fails to define)
CACE 2.13's `postprocess(collated_values, condition_set)` for the divider test bench
(tests/cases/bench/divider, columns vid vdiv gain). `good.py` is the working one; every other file
breaks one thing the runner and the CACE path must refuse.
