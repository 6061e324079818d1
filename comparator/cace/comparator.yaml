#--------------------------------------------------------------
# CACE datasheet for the ufcimlatch comparator
# (StrongARM-type clocked latch comparator, SKY130 sky130A)
#--------------------------------------------------------------

name: comparator
description: StrongARM-type clocked latch comparator, low-voltage (1.2 V), SKY130 lvt devices
PDK: sky130A
cace_format: 5.2

authorship:
  company: ufcimlatch project
  license: Apache-2.0

# Paths relative to the block folder (comparator/)
paths:
  root: ..
  schematic: xschem
  netlist: netlist
  templates: xschem
  runs: runs

# Pin order kept by every view: inp inn clk rstn outp outn vdd vlat vss
pins:
  inp:
    display: INP
    description: Positive input
    type: signal
    direction: input
    Vmin: vss
    Vmax: vlat
  inn:
    display: INN
    description: Negative input
    type: signal
    direction: input
    Vmin: vss
    Vmax: vlat
  clk:
    display: CLK
    description: Clock; tail switch, evaluate while high
    type: digital
    direction: input
    Vmin: vss
    Vmax: vlat
  rstn:
    display: RSTN
    description: Reset (precharge) while low; driven as clk delayed by t_dR
    type: digital
    direction: input
    Vmin: vss
    Vmax: vlat
  outp:
    display: OUTP
    description: Output, rises when inp > inn
    type: digital
    direction: output
    Vmin: vss
    Vmax: vdd
  outn:
    display: OUTN
    description: Output, rises when inn > inp
    type: digital
    direction: output
    Vmin: vss
    Vmax: vdd
  vdd:
    display: VDD
    description: Power supply of the output inverters
    type: power
    direction: inout
    Vmin: 1.1
    Vmax: 1.3
  vlat:
    display: VLAT
    description: Power supply of the comparator core
    type: power
    direction: inout
    Vmin: 1.1
    Vmax: 1.3
  vss:
    display: VSS
    description: Ground
    type: ground
    direction: inout

default_conditions:
  vdd:
    display: Vdd = Vlat
    description: Supply voltage of the core (vlat) and the output inverters (vdd)
    unit: V
    typical: 1.2
  vcm:
    display: Vcm
    description: Input common-mode voltage
    unit: V
    typical: 0.6
  vid:
    display: Vid
    description: Differential input voltage inp - inn
    unit: mV
    typical: 5
  t_dR:
    display: t_dR
    description: Delay of rstn after clk (delayed reset)
    unit: ps
    typical: 100
  cload:
    display: Cload
    description: Load capacitance on each output
    unit: fF
    typical: 10
  corner:
    display: Corner
    description: Process corner (section of sky130.lib.spice)
    typical: tt
  temperature:
    display: Temperature
    description: Ambient temperature
    unit: °C
    typical: 27

parameters:
  t_delay:
    display: Decision delay
    description: clk rising edge (50 %) to the rising output (50 %), outp for +vid, outn for -vid
    spec:
      t_delay:
        display: Decision delay at 5 mV input
        unit: ns
        maximum:
          value: 3
    tool:
      ngspice:
        template: tb_delay.sch
        format: ascii
        suffix: .data
        variables: [null, t_delay, null, null, null]
        spiceinit_path: bench/spiceinit
    conditions:
      vid:
        unit: mV
        enumerate: [5, -5]
      corner:
        enumerate: [tt]
      temperature:
        unit: °C
        enumerate: [27]
      vdd:
        unit: V
        enumerate: [1.2]

  sign_ok:
    display: Decision sign
    description: 1 when the expected output rose past 0.9 vdd and the other output stayed below vdd/2 in the evaluation phase, else 0
    spec:
      sign_ok:
        display: Sign of every decision right
        minimum:
          value: 1
    tool:
      ngspice:
        template: tb_delay.sch
        format: ascii
        suffix: .data
        variables: [null, null, sign_ok, null, null]
        spiceinit_path: bench/spiceinit
    conditions:
      vid:
        unit: mV
        enumerate: [5, -5]
      corner:
        enumerate: [tt]
      temperature:
        unit: °C
        enumerate: [27]
      vdd:
        unit: V
        enumerate: [1.2]

  area:
    display: Layout area
    description: Bounding-box area of the layout. The sign-off reads it from the LEF that Magic writes (ufcimlatch.signoff); CACE's magic_area is not run on a schematic characterisation.
    spec:
      area:
        display: Layout area
        unit: µm²
        maximum:
          value: 800
    tool: magic_area
