# Comparator benches

## Delay bench: `comparator/xschem/tb_delay.sch`

The DUT is `comparator.sym` (pins `inp inn clk rstn outp outn vdd vlat vss`). Around it
are only ideal sources and the loads:

- `vdd` and `vlat` both at `CACE{vdd}` (1.2 V); `inp = vcm + vid/2`, `inn = vcm - vid/2`;
- `clk`: pulse 0 to vdd, period 20 ns, 50 ps edges, first rising edge at 1 ns;
  `rstn`: the same pulse delayed by `t_dR` (delayed reset);
- `cload` on `outp` and on `outn`;
- models: `.lib CACE{PDK_ROOT}/CACE{PDK}/libs.tech/combined/sky130.lib.spice CACE{corner}`, `.temp CACE{temperature}`;
- DUT netlist: `.include CACE{DUT_path}` in the netlist header.

`tran 5p 31n` covers two clock cycles. The decision of the **second** rising clock edge
(21 ns) is measured inside `.control` (`meas`, then `echo ... > file`):

- `t_delay` = time of the rising output's vdd/2 crossing minus the time of clk's vdd/2 crossing.
  The rising output is `outp` for vid > 0 and `outn` otherwise. If that output never crosses,
  the bench writes `t_delay = 1` (s) and `sign_ok = 0`.
- `sign_ok` = 1 if that output crossed, is above 0.9·vdd at 30.9 ns, and the other output
  stayed below vdd/2 from 20.5 ns to 30.9 ns. Otherwise it is 0.

Each run measures one sign of `vid`. The run writes one line to `tb_delay_<N>.data`
(`N` = CACE's run index): `vid t_delay sign_ok vwrong vright` (SI units; `vwrong` is the
peak of the other output, `vright` the final value of the rising output).

The datasheet `comparator/cace/comparator.yaml` (cace_format 5.2) runs this bench for `t_delay`
(spec: maximum 3 ns) and for `sign_ok` (spec: minimum 1). Both sweep `vid` over {+5, −5} mV at
tt, 27 °C, 1.2 V, with vcm 0.6 V, t_dR 100 ps and cload 10 fF. `spiceinit_path: bench/spiceinit`
selects `ngbehavior=hsa`, `ng_nomodcheck` and `num_threads=1`.

## CACE path

    cace comparator/cace/comparator.yaml -j 4            # from the repository root

This command exits 0 when every spec passes and 2 when a spec fails. CACE writes into the block folder:
`comparator/netlist/schematic/comparator.spice` (its own export of the DUT) and
`comparator/runs/RUN_<date>_<time>/`. That folder holds:

- `summary.md`: one Markdown table row per spec'd result, with limits, the min/typ/max value CACE computed, and a status:

      |      Parameter       |         Tool         |     Result      | Min Limit  |  Min Value   | Typ Target |  Typ Value   | Max Limit  |  Max Value   |  Status  |
      | :------------------- | :------------------- | :-------------- | ---------: | -----------: | ---------: | -----------: | ---------: | -----------: | :------: |
      | Decision delay at 5 mV input | ngspice              | t_delay              |                 |            |              |            |         3 ns |   1.410 ns |   Pass ✅    |
      | Sign of every decision right | ngspice              | sign_ok              |               1 |        1.0 |              |            |              |            |   Pass ✅    |

- `parameters/<param>/simulation_summary.csv` (and `.md`): one row per run, with the varied conditions and the values (4 digits):

      run,vid,t_delay
      run_0,0.005,1.410e-09
      run_1,-0.005,1.410e-09

- `parameters/<param>/run_<N>/`: `tb_delay.sch` (after substitution), `tb_delay.spice` (the xschem netlist),
  `conditions.yaml` (every substituted value, including `DUT_path`), `tb_delay_<N>.data` (full precision),
  `.spiceinit`, and the `ngspice_*.out` / `xschem_*.out` logs;
- `flow.log`, `warning.log`, `error.log`.

`python -m ufcimlatch.bench cace` (`ufcimlatch.bench.run_cace`) copies the block folder into
`build/bench/cace_*/` and runs CACE there, so that nothing lands in the source tree. It reads
the `simulation_summary.csv` rows, each run's `conditions.yaml` and its data file, and checks that
the CSV value and the data-file value agree. It also reads the status column of `summary.md`.
It raises `BenchError` on a missing file, row or value. Exit codes other than 0 and 2 also raise.

The xschem symbol path includes `comparator/xschem` (the templates folder). So CACE's bench netlist also
contains the schematic's `.subckt comparator` after the header `.include`. ngspice warns
"redefinition of .subckt comparator, ignored" and keeps the first one, the included `DUT_path`.
Run on 2026-12-17 at commit 39b468b: in a copy of the sign-off's CACE bench netlist
`parameters/t_delay/run_0/tb_delay.spice` (vid = +5 mV), the `.include` was pointed at a copy of
`comparator/netlist/comparator.spice` with `inp inn` swapped in its `.subckt` line (with
`bench/spiceinit` as `.spiceinit`), then `ngspice -b tb_delay.spice`. ngspice printed the warning above, and
the data line was `0.005 1 0 1.2 1.49056E-05`: no decision on outp, sign_ok 0, and outn at
1.2 V. The included, swapped DUT was the one simulated.

## Runner path (no CACE)

`python -m ufcimlatch.bench runner` (`ufcimlatch.bench.run_runner`) does the following:

1. It reads the same datasheet and collects the `CACE\{name\}` placeholders of `tb_delay.sch` in order of appearance.
2. It merges the default and parameter conditions as CACE does. It converts the values to SI text as CACE does
   (e.g. `10 fF` gives `1.0000000000000002e-14`). The first condition varies fastest, giving CACE's run index `N`.
3. For each condition set, it substitutes the placeholders in the `.sch`, copies `comparator.sym` as `type=primitive`,
   and netlists with the same xschem arguments as CACE (plus `set undo_type memory`).
   It then writes `.spiceinit` from `bench/spiceinit` and runs `ngspice --batch` in
   `build/bench/runner_*/sims/tb_delay_<k>/`. At most `jobs` runs go at once, each on one thread.
   Parameters with the same template and condition set share one simulation (2 runs instead of CACE's 4).
4. It reads `tb_delay_<N>.data` with CACE's column rules.

`corner=` / `temperature=` (`--corner`, `--temperature`) replace the datasheet's values of those conditions.
For example, `python -m ufcimlatch.bench runner -j 2 --corner ss --temperature 85 --workdir /tmp/ss85`, run on
2026-12-17 at commit 39b468b (with uncommitted changes of `ufcimlatch/bench.py`; the schematic, bench and
datasheet as committed), gave 1.60559 ns for both signs, with sign_ok 1.

Both paths return a `BenchResult`. Its `values` are records `{param, conditions, value, unit}`:
values are in the spec's unit (t_delay in ns), conditions in SI as substituted.
`value` is `None` for a t_delay where the bench reported no decision.
`limits` are `{param: {min, max}}` from the datasheet. On the CACE path, `tool_status` holds CACE's status words from `summary.md`.

The DUT is a fresh export of `comparator.sch` (view `schematic`). The alternative is `dut_netlist=` / `--dut FILE`,
a `.subckt comparator` with the same pins (view `extracted`). A pin order other than the one above raises, unless
`reorder_pins=True` / `--reorder-pins` is given. The two paths' figures are held together by
`tests/test_bench_paths.py::test_runner_path_forced_agrees_with_cace` (within 0.2 %, on every CI run).

A bench that needs a random seed takes it from an ordinary datasheet condition `seed` (`typical: N`):
the runner fills CACE's `random` placeholder from it and refuses a template that uses `random`
without one; the CACE path refuses any template that uses `random`, because CACE 2.13 fills it
from the wall clock. No bench uses a seed yet.

## Committed netlist

`comparator/netlist/comparator.spice` is the xschem export of `comparator.sch` (`.subckt` form, as CACE
exports it). It has `** sch_path: xschem/comparator.sch` in place of the absolute path. Regenerate it with:

    python -m ufcimlatch.bench export --kit sky130A

(`--kit` names the kit's xschemrc; `PDK` in the environment is not read.)

## Figures measured (tt, 27 °C, vdd = vlat = 1.2 V, vcm 0.6 V, t_dR 100 ps, cload 10 fF)

Run on the working tree that was then committed as a4d0e72 (no Monte Carlo, no seed). The
sign-off's own figures, with their commit, are in the top-level README.

| path   | command                                            | vid    | t_delay    | sign_ok | wall time |
| :----- | :------------------------------------------------- | -----: | ---------: | ------: | --------: |
| CACE   | `python -m ufcimlatch.bench cace -j 4`              | +5 mV  | 1.40997 ns | 1       | 10.1 s (4 sims) |
| CACE   | (same run)                                         | −5 mV  | 1.40997 ns | 1       |           |
| runner | `python -m ufcimlatch.bench runner -j 4`            | +5 mV  | 1.40997 ns | 1       | 6.6 s (2 sims)  |
| runner | (same run)                                         | −5 mV  | 1.40997 ns | 1       |           |
| runner | `python -m ufcimlatch.bench runner -j 4 --dut comparator/netlist/comparator_ref.spice` | ±5 mV | 1.19441 ns | 1 | 9.4 s |

`cace comparator/cace/comparator.yaml -j 4` run directly took 10.8 s and exited 0. One ngspice run of this bench takes about 7 s on one thread.

The schematic comes out 18 % slower than `comparator_ref.spice` (a device table written separately from the schematic, without junction areas, since removed) (1.40997 ns against 1.19441 ns),
although the device list is the same: same names, nets, L, W, nf and m.
The difference comes from the source/drain parameters that the kit symbols write
(`ad as pd ps` from `0.29 µm × W/nf`, and `nrd nrs = 0.29/W`); `comparator_ref.spice` has none.
Three runs of the same deck (tran 2p) show this:

- the reference with the kit's expressions added gives 1.41002 ns, the same as the schematic;
- the reference with `ad=as=pd=ps=0` gives 1.19441 ns, the same as the reference;
- the schematic with `ad=as=pd=ps=0` but the kit's `nrd/nrs` gives 1.21277 ns (+1.5 %).

## Independent delay bench: `comparator/bench/tb_delay_wave.spice`

An independent bench, written separately from the datasheet's (`comparator/xschem/tb_delay.sch`):
one clock edge at 2 ns, `tran 2p 8n`, waveforms of clk, outp and outn written with `wrdata`, and
the 50 % crossings found in Python (`ufcimlatch.delaycheck`). A waveform file that is missing,
empty, garbled or stops before 8 ns raises `CheckError`; it never gives a figure.

The sign-off (`ufcimlatch.signoff`, check "delay independent <view>") runs it for each view
(schematic, extracted), each corner and temperature at which the datasheet runs `t_delay`, and
each sign of vid, with vdd from the specification's kit line, |vid| from the delay row ("at 5 mV
input"), and vcm, t_dR and cload from the datasheet's default conditions; each of these points is
compared with the datasheet bench's figure at the same point (tolerance 5 %). The planted bench
faults in `tests/faults/sky130_comparator_bench_*.patch` (twice the delay, the clock's falling
edge, the other output for vid < 0) must each fail that comparison (`tests/test_signoff.py`).
