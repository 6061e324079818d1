# Synthetic CACE datasheet (cace_format 5.2) for tests/test_datasheet_doc.py, written after the
# issue 6 contract: a row parameter (delay), one curve of each kind (overdrive, supply, t_dR), the
# area row. Not a bench: no template named here is run. Results made against it: results.json.
name: comparator
description: synthetic test datasheet
PDK: sky130A
cace_format: 5.2

default_conditions:
  vdd:
    display: Vdd
    description: Supply of the output inverters
    unit: V
    typical: 1.2
  vlat:
    display: Vlat
    description: Supply of the comparator core
    unit: V
    typical: 1.2
  vcm:
    display: Vcm
    description: Input common-mode range (synthetic reason for the test)
    unit: V
    minimum: 0.70
    typical: 0.85
    maximum: 1.00
  vid:
    display: Vid
    description: Differential input |inp - inn|; the sign alternates between decisions
    unit: mV
    typical: 5
  t_dR:
    display: t_dR
    description: Delay of rstn after clk
    unit: ps
    typical: 100
  cload:
    display: Cload
    description: Load on each output
    unit: fF
    typical: 10
  fclk:
    display: fclk
    description: Clock frequency
    unit: MHz
    typical: 50
  corner:
    display: Corner
    description: Process corner
    typical: tt
  temperature:
    display: Temperature
    description: Ambient temperature
    unit: °C
    typical: 27

parameters:
  delay:
    display: Decision delay
    description: clk 50 % to the rising output's 50 %
    spec:
      delay:
        display: Decision delay at 5 mV input
        unit: ns
        maximum:
          value: 3
      sign_ok:
        display: Sign right
        minimum:
          value: 1
    tool:
      ngspice:
        template: tb_delay.sch
        format: ascii
        suffix: .data
        variables: [vid, delay, sign_ok, dv_out, vwrong, vright]
    conditions:
      corner:
        enumerate: [tt, ss, ff]
      temperature:
        unit: °C
        enumerate: [-40, 27, 85]
      vcm:
        unit: V
        enumerate: [0.70, 0.85, 1.00]

  overdrive_typ:
    display: Delay versus overdrive, typical
    description: Decision delay and output difference against |vid|
    spec:
      delay_od:
        display: Delay
        unit: ns
      dv_od:
        display: Output difference
        unit: mV
    tool:
      ngspice:
        template: tb_delay.sch
        format: ascii
        suffix: .data
        variables: [vid, delay_od, sign_od, dv_od, null, null]
    conditions:
      vid:
        unit: mV
        enumerate: [0.1, 0.5, 1, 5, 20, 100]
      corner:
        enumerate: [tt]
      temperature:
        unit: °C
        enumerate: [27]
      vcm:
        unit: V
        enumerate: [0.85]

  supply_typ:
    display: Delay versus supply, typical
    description: Decision delay against vdd and vlat
    spec:
      delay_sup:
        display: Delay
        unit: ns
      dv_sup:
        display: Output difference
        unit: mV
    tool:
      ngspice:
        template: tb_delay.sch
        format: ascii
        suffix: .data
        variables: [vid, delay_sup, sign_sup, dv_sup, null, null]
    conditions:
      vdd:
        unit: V
        enumerate: [1.08, 1.2, 1.32]
      vlat:
        unit: V
        enumerate: [1.08, 1.2, 1.32]
      corner:
        enumerate: [tt]
      temperature:
        unit: °C
        enumerate: [27]
      vcm:
        unit: V
        enumerate: [0.85]

  tdr_typ:
    display: Output difference versus reset delay, typical
    description: Internal output difference and delay against t_dR
    spec:
      delay_tdr:
        display: Delay
        unit: ns
      dv_tdr:
        display: Output difference
        unit: mV
    tool:
      ngspice:
        template: tb_delay.sch
        format: ascii
        suffix: .data
        variables: [vid, delay_tdr, sign_tdr, dv_tdr, null, null]
    conditions:
      t_dR:
        unit: ps
        enumerate: [0, 50, 100, 200, 400]
      corner:
        enumerate: [tt]
      temperature:
        unit: °C
        enumerate: [27]
      vcm:
        unit: V
        enumerate: [0.85]

  area:
    display: Layout area
    description: Bounding box of the layout
    spec:
      area:
        display: Layout area
        unit: µm²
        maximum:
          value: 800
    tool: magic_area
