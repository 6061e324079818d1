# Test input of tests/test_bench_paths.py: one datasheet parameter entry, merged into a copy of
# comparator/cace/comparator.yaml beside tb_divider.sch (copied into that block's xschem/).
# `vid` is a datasheet condition, so its column gives each line's vid; `vdiv` has no limit
# (display and unit only); `gain` has both limits. temperature comes from default_conditions.
divider:
  display: Divider test bench
  description: Ideal resistor divider (rtop over 1 kOhm) driven at vcm + vid, four lines per run
  spec:
    vdiv:
      display: Divider output
      unit: mV
    gain:
      display: Divider ratio
      minimum:
        value: 0.2
      maximum:
        value: 0.6
  tool:
    ngspice:
      template: tb_divider.sch
      format: ascii
      suffix: .data
      variables: [vid, vdiv, gain]
      spiceinit_path: bench/spiceinit
  conditions:
    vcm:
      unit: V
      enumerate: [0.85]
    vid:
      unit: mV
      enumerate: [5]
    rtop:
      display: Top resistor
      description: Resistor from the input to the divider output
      unit: kΩ
      enumerate: [1, 3]
