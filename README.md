# ufcimlatch

A low-voltage StrongARM-type clocked latch comparator (delayed reset, latch on its own low supply)
and, later, the binary-weight compute-in-memory column it reads; one design on two open kits:
SKY130 at 1.2 V and IHP SG13G2 at 0.9 V. The specification is `spec/specification.md`, an
unchanged copy of the user's specification (the shared copy beside the checkout is read first when
it is there); every limit comes from it.

Built so far (see the unmet list for everything else): the comparator on SKY130 in a first-cut
sizing: xschem schematic and symbol; a CACE datasheet driving xschem benches of decision delay,
energy per decision, kickback, the offset by a 40-sample fixed-seed Monte Carlo with input
bisection, the input-referred noise by a Q-function fit to decision probability versus input (with
transient noise sources sized from .noise and checked against .noise on a static case), and the
curves of delay against overdrive and supply and of the output difference against the reset delay
t_dR, each run at every corner and temperature of the specification and across the stated input
common-mode range (0.70 to 1.00 V), through CACE or, where CACE cannot, a plain-ngspice runner; one
judge for every row; a hand-written independent deck for each figure; the regeneration time
constant τ two ways (operating point and transient) and the metastability rate; a Magic layout
drawn from the kit's device generators, DRC on Magic's full deck, LVS with netgen, parasitic
extraction and every bench re-run on the extracted netlist; LEF and area; the written datasheet
`comparator/doc/datasheet.md`; the specification's two schematic faults planted in copies.

## Set-up and the two commands

Each command does all set-up on a fresh machine of this project's kind (Debian 13 with the EDA
tools and process kits in `$PDK_ROOT`, as the `chip` machine has them; root for `apt-get`).

Main job: characterise the comparator on SKY130 (every bench at every condition, schematic and
extracted, with the independent checks), print its datasheet table and write the datasheet
(`make characterise DOC=comparator/doc` rewrites the committed one):

    bash .ci/setup && make characterise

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

From `make characterise DOC=comparator/doc OUT=<dir>` at commit 232bcc2 (clean tree, 8 cores, 8 jobs,
form full), vdd = vlat = 1.2 V, reset delay t_dR 100 ps, 10 fF on each output, 50 MHz clock, clk and
rstn through the benches' buffer of kit devices, models from `libs.tech/combined/sky130.lib.spice`,
at tt, ss, ff × −40, 27, 85 °C. Delay, energy and kickback at ±5 mV and input common mode 0.70,
0.85 and 1.00 V; offset from 40 Monte Carlo samples (seeds 1 to 40, the `_mm` sections) at 0.70 and
1.00 V; noise from 288 counted decisions (noise-source seeds 101 and 102) at 1.00 V. Worst figure
over all of them (every condition, limit, margin and path: `comparator/doc/datasheet.md`):

| row (specification) | schematic (CACE; noise: runner) | extracted, parasitic C (runner) | limit |
|---|---|---|---|
| \|mean offset\| + 3σ, 40-sample Monte Carlo | **34.98 mV (ff, 85 °C, 1.00 V): missed at 4 of 9 conditions** | **37.58 mV (ff, 85 °C, 1.00 V): missed at 8 of 9** | ≤ 30 mV |
| input-referred noise σ | 1.421 mV (ff, 85 °C, 1.00 V) | 1.092 mV (ff, 85 °C, 1.00 V) | ≤ 1.5 mV |
| decision delay at 5 mV input | 1.037 ns (ss, −40 °C, 0.70 V) | 1.384 ns (ss, −40 °C, 0.70 V) | ≤ 3 ns |
| energy per decision at 50 MHz | 163.1 fJ (ff, 85 °C, 1.00 V) | 192.4 fJ (ff, 85 °C, 1.00 V) | ≤ 250 fJ |
| kickback onto a 1 pF input node | 14.73 mV (ff, 85 °C, 1.00 V) | **15.21 mV (ff, 85 °C, 1.00 V): missed** | ≤ 15 mV |
| layout area | 272.12 µm² (LEF SIZE 11.56 × 23.54 µm) | | ≤ 800 µm² |

The offset row is met at the low end of the input range everywhere (14.9 to 17.1 mV) and missed at
the top end where the sample σ grows to 8 to 12 mV: at 1.00 V the input pair's overdrive is larger,
its gm/I_D smaller, and the latch's mismatch counts more at the input. The schematic at tt, 27 °C
(29.99 mV) and the extracted netlist at ss, −40 °C (29.97 mV) meet it by a few hundredths of a mV.
The figures use the combined library's mismatch; `libs.tech/ngspice`'s gives 16.53 / 34.04 mV at
tt, 27 °C, 0.70 / 1.00 V against 16.11 / 29.99 mV here (a run by hand, written in
comparator/bench/README.md): the larger is the conservative figure, and it misses too. These rows
stand on the unmet list with their figures; re-sizing is issue 8's. Kickback as before: missed on
the extracted netlist at ff, 85 °C, 1.00 V only.

Noise: the bench's σ comes from transient noise currents sized per device from `.noise` (checked
against `.noise` on a static case, within ±10 % on every device) and a Q-function fit; the
independent kT/C-type estimate agrees at ss, −40 °C but the bench's σ is 1.5 to 2.1 times the estimate
at tt and ff (the estimate counts the input pair's noise only; the bench's sources also carry the
latch devices' noise from the clock edge on), so that check fails and is listed as partial in
records/coverage.yaml. τ two ways agrees at every condition in both views (τ_transient/τ_op 0.99 to
1.23); the metastability probability per decision is at most 10^−9.4 (extracted, ss, −40 °C; τ 417 ps,
delay 1.38 ns), 10^−13.5 on the schematic. The offset's independent check (continuous 50 MHz ramp per
sample) agrees at every condition in both views. The specification's fault "latch tail at quarter W"
is planted but not caught (the ss delay rises to 1.65 ns, inside 3 ns): a listed miss.

Supply droop (issue 9; the CI-form sign-off, `python -m ufcimlatch signoff --kit sky130A --form ci`,
8 cores, at the working tree that became the issue's commit: tt 27 °C, ss −40 °C and ff 85 °C, vdd and
vlat stepping down 15 % together through 20 Ω with 1 pF on each pin, both ends of the input range,
inputs fixed and following vdd). make characterise with the droop benches was started at ac8741f and
had not finished when this was written (its CACE run of the whole datasheet passed the 1200 s guard of
`ufcimlatch.bench.tools.CACE_TIMEOUT_S` and the schematic's benches fell back to the runner), so each
rail alone, the undrooped reference and the other six conditions are not yet measured and the written
datasheet (comparator/doc) has no droop section yet. Schematic: no wrong decision in 240 step and
384 ripple decisions; the 5 mV delay under the step reaches 4.02 ns at ss −40 °C, 0.70 V with the inputs
following vdd (past the specification's 3 ns; 1 mV: 4.90 ns), under the ripple at most 1.33 ns; the
losing output's peak at most 0.11 of vdd. Extracted netlist: 32 of 240 step and 48 of 384 ripple decisions
wrong or missing, all at 1.00 V (its own offset of about 2 mV makes −1 mV wrong there even without a
droop, as the delay bench also shows at −1 and −2 mV), the 5 mV delay up to 5.76 ns (ss −40 °C, 0.70 V,
inputs following), the glitch up to 1.04 of vdd (a wrong decision). The offset shift of the 40 samples
when both rails step down before the clock edge (|mean| + 3σ of the shift) is 1.9 to 4.2 mV at 0.70 V and
26 to 37 mV at 1.00 V (the drooped rail, 1.02 V, then sits 20 mV above the inputs): at the top of the
input range a droop about doubles the offset. These checks stand on the unmet list as failing (a droop
figure gates nothing until it is met; the ones met in CI are in the ledger and gate from now on). The
independent droop deck (the same pin droop from a current sink on the pin) agrees on every decision in
both views; the static offset at the drooped supply agrees with the shift on the schematic at tt 27 °C
and ff 85 °C; at ss −40 °C it leaves samples undecided (as the bench's own undecided check does) and
differs by up to 1.2 mV on others, and on the extracted view it also differs at tt 27 °C, 1.00 V (3
samples, up to 0.6 mV; CI-form sign-off at ac8741f): that check fails and is listed; its cause is not
investigated.

What that run cost: 2642 s for the sign-off (44 min in all) on 8 cores: the schematic's benches 757 s
(CACE, and the noise bench on the runner at nine conditions), the extracted benches 1138 s, the
offset's independent check 759 / 685 s. The offset bench is one ngspice run per condition (40 samples
× 13 transients, about 48 s schematic, 57 s extracted); the noise bench two runs per condition (one
per seed, about 0.85 s of one core per counted decision, 3 to 4 core-minutes per run). CI (`make
test`) runs the same sign-off in its CI form (the noise bench and the offset's independent check at
tt 27 °C, ss −40 °C and ff 85 °C only: the other noise conditions stay on the unmet list as not
measured in CI), plus the planted faults. On 2 cores the simulations alone would
take about four times as long, past CI's 60 minutes.
