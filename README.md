# ufcimlatch

A low-voltage StrongARM-type clocked latch comparator (delayed reset, latch on its own low supply)
and, later, the binary-weight compute-in-memory column it reads; one design on two open kits:
SKY130 at 1.2 V and IHP SG13G2 at 0.9 V. The specification is `spec/specification.md`, an
unchanged copy of the user's specification (the shared copy beside the checkout is read first when
it is there); every limit comes from it.

Built so far (see the unmet list for everything else): the comparator on SKY130 in a first-cut
sizing: xschem schematic and symbol, a CACE datasheet driving an xschem delay bench (with a plain
ngspice runner as fallback), a Magic layout drawn from the kit's device generators, DRC on Magic's
full deck, LVS with netgen, parasitic extraction and the delay bench re-run on the extracted
netlist, LEF and area.

## Set-up and the two commands

Each command does all set-up on a fresh machine of this project's kind (Debian 13 with the EDA
tools and process kits in `$PDK_ROOT`, as the `chip` machine has them; root for `apt-get`).

Main job: characterise the comparator on SKY130 and print its datasheet table:

    bash .ci/setup && make datasheet

Tests (the sign-off flow, every gate and planted fault, then the unmet list):

    bash .ci/setup && make test

`.ci/run` runs the second. Other verbs: `make signoff`, `make drc`, `make lvs`, `make pex`,
`make lef`, `make layout`, `make netlist`, `make unmet` (all take `KIT=sky130A`).

Python packages (requirements.txt) are installed from PyPI under the names the specification's
stack gives; all were served. The EDA tools (ngspice 45, xschem, Magic 8.3, netgen, KLayout,
OpenVAF) and the kits come with the machine; `.ci/setup` checks for them and fails with their
names when one is missing.

## Layout of the repository

- `comparator/`: the central block: `xschem/` (schematic, symbol, benches), `netlist/` (the
  schematic's exported netlist, the LVS reference), `cace/` (datasheet), `layout/` (Magic Tcl
  scripts, LEF), `bench/` (hand-written benches and notes).
- `ufcimlatch/`: runners and checks (specification reader, bench runners, layout flow, report
  parsers, gates, unmet list, command line: `python -m ufcimlatch --help`).
- `records/`: the ledger of rows and checks once met (`met.yaml`; CI fails when one is missed)
  and the record of which specification items are built and by which test (`coverage.yaml`).
- `tests/`: tests; `tests/cases/` inputs written here, `tests/fixtures/` files from elsewhere,
  `tests/faults/` planted faults (patches applied to copies).

## Measured so far (SKY130 comparator, first-cut sizing)

From `make test` at commit 798b388 (its sign-off step is `python -m ufcimlatch signoff --kit
sky130A`; no Monte Carlo, so no seed), tt, 27 °C, vdd = vlat = 1.2 V, input common mode 0.6 V,
±5 mV input, reset delay t_dR 100 ps, 10 fF on each output:

| row | view | figure | limit (specification) | path |
|---|---|---|---|---|
| decision delay at 5 mV input | schematic | 1.410 ns | ≤ 3 ns | CACE |
| decision delay at 5 mV input | extracted (parasitic C) | 1.864 ns | ≤ 3 ns | runner |
| layout area | layout (LEF SIZE 11.56 × 23.54 µm) | 272.12 µm² | ≤ 800 µm² | LEF |

Checks in the same run: Magic `drc(full)` total 0 on the flattened cell and 0 on the GDS read
back; netgen "Circuits match uniquely." with no property errors and the positional wrapper's pins
matched; every decision's sign right; an independent hand-written bench measured with numpy gave
1.420 ns (schematic) and 1.877 ns (extracted), within the 5 % agreement the sign-off requires.
Nothing else of the specification is measured yet: `make unmet` lists it all.
