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

`.ci/run` runs the second. CI runs it on a clean clone with the shared folder beside it and an
empty HOME; to run the same from the checkout (with `../shared` beside it):

    d=$(mktemp -d) && cp -r ../shared $d/ && git clone -q . $d/p && cd $d/p && HOME=$(mktemp -d) bash .ci/run

Other verbs: `make signoff`, `make drc`, `make lvs`, `make pex`, `make lef`, `make layout`,
`make netlist`, `make unmet` (all take `KIT=sky130A`; `OUT=dir` puts the sign-off, the tests'
JUnit report and the unmet list's inputs in one folder, `build` by default). The package is
installed editable by `.ci/setup`, so `python3 -m ufcimlatch --help` (or `ufcimlatch --help`)
works from any folder.

Python packages (requirements.txt) are installed from PyPI under the names the specification's
stack gives; all were served. `pip install -e .` also has pip fetch setuptools and wheel from PyPI
to build the package. The EDA tools (ngspice 45, xschem, Magic 8.3, netgen, KLayout, OpenVAF,
Verilator) and both kits (sky130A, ihp-sg13g2) come with the machine; `.ci/setup` checks for each
of them and fails naming every one that is missing (`bash .ci/setup --check-only` runs only that
check).

## Layout of the repository

- `comparator/`: the central block: `xschem/` (schematic, symbol, benches), `netlist/` (the
  schematic's exported netlist, the LVS reference), `cace/` (datasheet), `layout/` (Magic Tcl
  scripts, LEF), `bench/` (the independent bench, written separately from the datasheet's, and
  the benches' notes).
- `ufcimlatch/`: runners and checks (specification reader, bench runners, layout flow, report
  parsers, gates, provenance of results, unmet list, command line: `python -m ufcimlatch --help`).
- `records/`: the ledger of rows and checks once met (`met.yaml`; CI fails when one is missed, and
  when a run meets one that is not in it) and the record of which specification items are built
  (`coverage.yaml`; each claim holds only while the tests marked as proving it pass).
- `tests/`: tests; `tests/cases/` inputs written here, `tests/fixtures/` files from elsewhere,
  `tests/faults/` planted faults (patches applied to copies).
- `DEVELOPERS.md`: how a block, bench, row, item claim or planted fault is added.

## The unmet list

`make unmet` (and the end of every `make test`) prints one list generated from the specification:
every binding row at each kit, corner, temperature and view not yet met, and every item not yet
built, per kit and per block (the comparator, the 8T cell, the column, the SAR read-out and its
logic; DRC, LVS and extraction for each layout; planted faults; datasheets; the kit rules; the
rows' own conditions; the CI paragraph's demands). Stretch rows are printed apart, measured or
not; they gate nothing. The list fails CI when a row or check once met is missed, when a met row
or passed check is not in the ledger, when a claim is not borne out, when a test was skipped, or
when a results file was made at another commit, tree state or specification.

## Measured so far (SKY130 comparator, first-cut sizing)

From `.ci/run` on a clean clone of commit 6ae4865 with the shared folder beside it (its sign-off
step is `python -m ufcimlatch signoff --kit sky130A` inside `make test`; no Monte Carlo, so no
seed), tt, 27 °C, vdd = vlat = 1.2 V, input common mode 0.6 V, ±5 mV input, reset delay t_dR
100 ps, 10 fF on each output, models from `libs.tech/combined/sky130.lib.spice`:

| row | view | figure (worst sign) | limit (specification) | path |
|---|---|---|---|---|
| decision delay at 5 mV input | schematic | 1.410 ns (both signs) | ≤ 3 ns | CACE |
| decision delay at 5 mV input | extracted (parasitic C) | 1.865 ns (−5 mV; +5 mV 1.853 ns) | ≤ 3 ns | runner |
| layout area | layout (LEF SIZE 11.56 × 23.54 µm) | 272.12 µm² | ≤ 800 µm² | LEF |

Checks in the same run: Magic `drc(full)` (the style Magic reported) total 0 on the flattened cell
and 0 on the GDS read back; netgen "Circuits match uniquely." with no property errors, the
positional wrapper's pins matched and 15 devices compared on each side of the block's own cell;
the extracted netlist holds the schematic's devices (nfet 7, 20 µm; pfet 8, 12 µm) and parasitic
capacitance on every internal net (latn 3.95 fF, latp 3.95 fF, sn 2.53 fF, sp 2.50 fF, outp
1.35 fF, outn 1.51 fF); every LEF pin reachable by a router; every decision's sign right. The
independent bench (written separately from the datasheet's, crossings found with numpy) gave
1.420 ns for each sign on the schematic and 1.865 / 1.877 ns (+ / −) on the extracted netlist,
each sign within the 5 % agreement the sign-off requires. `.ci/run` took 329 s on 8 cores
(364 tests). Nothing else of the specification is measured yet: `make unmet` lists it all.
