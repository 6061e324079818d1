# Contributing to ufcimlatch

The project's own conventions. Limits come only from the specification (`../shared/spec/specification.md`,
copied unchanged into `spec/specification.md`); nothing in the repository restates one.

## Where a block's files go

One folder per block (`comparator/` today), each with:

- `xschem/`: the schematic, its symbol (pin order kept by every view) and the benches (`tb_*.sch`);
- `netlist/`: the schematic's exported netlist, the LVS reference (`make netlist` regenerates it; a test
  fails when the committed copy differs from a fresh export);
- `cace/`: the block's CACE datasheet, which drives the benches;
- `layout/`: the layout script (Magic Tcl on SKY130, KLayout Python on SG13G2), the DRC, extraction and LEF
  scripts, and the committed LEF;
- `bench/`: the independent benches (written separately from the datasheet's) and the benches' notes.

Shared Python lives in the package `ufcimlatch/`; tests in `tests/`, with inputs written here in
`tests/cases/`, files taken from elsewhere in `tests/fixtures/` and planted faults in `tests/faults/`.

## Adding a bench or a row

A bench is an xschem testbench under the block's `xschem/` and an entry in its datasheet; no Python.
The bench writes one line per measured decision into `CACE{filename}_CACE{N}.data`, its columns named
by the entry's `variables` (a column named as a datasheet condition, such as `vid`, gives that line's
value of the condition; every other named column is a result and needs a `spec` entry with its unit,
with or without limits). Both paths (CACE, and the plain-ngspice runner in `ufcimlatch.bench`) read
every parameter the same way.

A bench may post-process its lines as CACE 2.13 does: the tool config's `script` (a file in the
datasheet's `paths: scripts:` folder, `comparator/cace/scripts/`) defines `postprocess(collated_values,
condition_set)` and returns one value per `script_variables` entry and simulation (the offset bench's
|mean| + 3σ, the noise bench's Q-function fit); `collate: <condition>` runs each condition set once per
value of that condition and hands the script all their lines at once (the noise bench's seeds). A
bench whose DUT must be changed for it (the noise bench's noise sources) names a `dut_filter:
"module:function"`; the runner calls it per simulation and includes the netlist it writes in place of
the DUT. CACE has no such step, so such a parameter runs on the runner path only, and the sign-off says so.

A result named as a binding row of the specification (`delay`, `energy`, `kickback`, ...) is that row's
figure: the one judge (`ufcimlatch.judge`) holds it against the row's limit, sense and unit from the
specification's table, grouped by corner, temperature and input common mode, and refuses a record made
off the row's own conditions (the kit's supply, and what the row's text sets: `spec.ROW_CONDITIONS`).
Any other result with a datasheet limit becomes a check; a result without one is a curve, recorded and
written into the datasheet document (`ufcimlatch.datasheet_doc`). Results record each figure with its
conditions and the commit, tree state and specification they were made at (`ufcimlatch.provenance`);
the unmet list refuses any other.

A figure the sign-off holds against an independent simulation has a hand-written deck in the block's
`bench/` and its measurement in `ufcimlatch.independent`; planted bench faults in `tests/faults/` show
that the comparison catches a factor of 2, the other edge, the other output or sign, and min for max.

When a run first meets a row or passes a check, the unmet list fails and prints the line to add to
`records/met.yaml`; from then on a miss fails CI. Entries are never removed.

## The sign-off's two forms

`make characterise` and `make signoff` run every bench at every condition of the datasheet (form
`full`); the tests' sign-off (`make test`, CI) runs form `ci`, which differs only where
`ufcimlatch.signoff.CI_FORM` says (the noise bench at tt 27 °C, ss −40 °C and ff 85 °C) and where
`CI_FORM_CHECKS` says (the offset's independent check at the same three pairs, both ends of the
input common-mode range; the offset bench itself runs at all nine conditions in both forms). The
droop benches' CI form runs the same three pairs with vdd and vlat drooped together
(`CI_RAILS`); make characterise adds each rail alone and the undrooped reference. A row
condition that the CI form does not measure stays on the unmet list as not measured.

The sign-off holds the simulation processes that run at once to its `--jobs`
(`ufcimlatch.bench.tools.parallel_limit`: an ngspice process takes one slot, a CACE run as many as
its `-j`, first come first served), so its steps start together and no core idles while a long
step runs. A check of a results file that fails and was never met (a droop figure past the
datasheet's limit, an independent check that disagrees) is printed on the unmet list and gates
nothing; once it passes in CI it enters the ledger and gates from then on.

## A failing test case

A test case that fails stays in: list it in `records/misses.yaml` with the text its failure must
contain and why it stays; the unmet list prints it and does not fail CI for it while it fails for
that reason, and fails CI when it fails otherwise, passes or does not run. Every other failed test
fails CI.

## Claiming an item of the specification

The unmet list generates every item per kit and block (`python -m ufcimlatch unmet` prints them as
`<kit>/<block>: <section>: <text>`). To claim one, add it to `records/coverage.yaml` (`built`, or
`partial` with a note saying what is missing) and mark the tests that prove it with
`@pytest.mark.proves("<item>")`. The claim holds only while every such test passes in the run's JUnit
report; a skipped test fails CI.

## Adding a planted fault

A patch in `tests/faults/`, applied by a test to a copy of the tree (never a switch in the product). Its
first lines say that it is a deliberate test bug, and its comments claim nothing that was not measured.
The test asserts why the check fired (the rule, the net, the row past its limit) and runs the unpatched
copy through the same path, which must pass.

## Before pushing

Run the clean-clone command of the README with `../shared` beside the clone and an empty HOME; CI runs
exactly that.
