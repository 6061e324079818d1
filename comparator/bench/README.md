# Comparator benches

## Delay bench: `comparator/xschem/tb_delay.sch`

The DUT is `comparator.sym` (pins `inp inn clk rstn outp outn vdd vlat vss`). The bench also runs the
datasheet's curves (`overdrive_*`, `supply_*`, `tdr_*`): the same template, other conditions.

### Clock and reset driver: `comparator/xschem/clkbuf.sch` / `clkbuf.sym`

A bench part, not part of the comparator: two inverters in series (non-inverting), pins `a` (input),
`y` (output), `vdrv` (its supply), `vss`, all sky130 kit symbols (`nfet_01v8_lvt` / `pfet_01v8_lvt`,
L 0.35 µm, nf 1): stage 1 MN1 W 2 µm / MP1 W 5 µm, stage 2 MN2 W 5 µm / MP2 W 15 µm. One instance
drives the clk pin (tail switch M0, W 4 µm) and one the rstn pin (the four reset pfets M7–M10, W 1 µm
each). Edges at the pins in this bench (rising edges of decision k = 3, falling edges ending decision 2;
5 mV, 10 fF, t_dR 100 ps; ngspice on the bench netlist with `meas` lines added):

| corner, temp, vcm      | clk 10–90 % rise / fall | rstn 10–90 % rise / fall | rstn − clk at the pins (50 %) | clk input → clk pin (50 %) |
| :--------------------- | ----------------------: | -----------------------: | ----------------------------: | -------------------------: |
| tt, 27 °C, 0.85 V      | 93 / 62 ps              | 82 / 64 ps               | 108.8 ps                      | 180 ps                     |
| ss, −40 °C, 0.70 V     | 79 / 58 ps              | 67 / 57 ps               | 107.0 ps                      | 185 ps                     |
| ff, 85 °C, 1.00 V      | 104 / 73 ps             | 96 / 77 ps               | 108.6 ps                      | 176 ps                     |

### What the bench drives

- `Vdd` = `CACE{vdd}` on `vdd`, `Vlat` = `CACE{vlat}` on `vlat`, `Vdrv` = `CACE{vlat}` on the buffers'
  `vdrv` (so clk and rstn swing from 0 to vlat), `Vss` = 0;
- `Vclk`: ideal pulse at the clk buffer's input `clk_in`, 0 to vlat, period `tper = 1/fclk` (20 ns at
  50 MHz), 50 ps edges, high for tper/2 (50 % to 50 %), first rising edge at `td0` = 1 ns; `Vrst`: the same
  pulse delayed by `t_dR` at the rstn buffer's input `rstn_in`;
- `Vclkm` (`clk_drv` → `clk`) and `Vrstm` (`rstn_drv` → `rstn`): 0 V sources between the buffer outputs
  and the pins, so `i(vclkm)`, `i(vrstm)` are the pin currents (positive into the pin);
- inputs: `inp = vcm ± |vid|/2`, `inn = vcm ∓ |vid|/2` (pulse sources, 100 ps edges). Decision k (the
  k-th rising clk edge) sees +|vid| for odd k and −|vid| for even k; the inputs switch at
  `td0 + 3/4·tper` and every period after, in the middle of the reset phase (clk low);
- `cload` on `outp` and on `outn`;
- models `.lib CACE{PDK_ROOT}/CACE{PDK}/libs.tech/combined/sky130.lib.spice CACE{corner}`,
  `.temp CACE{temperature}`, DUT `.include CACE{DUT_path}` in the netlist header.

### What it measures (inside `.control`: `meas`, `let`, `echo`)

`tran 5p` to `td0 + 2.5·tper + 0.5 ns` (51.5 ns at 50 MHz): decision k = 1 settles; k = 2 (vid < 0)
and k = 3 (vid > 0) are measured. For each:

- `tc`: the clk **pin** crossing vlat/2, k-th rise; `tend = tc + tper/2 − 0.1 ns` (end of evaluation);
- `delay`: first vdd/2 rising crossing after `tc` of the expected output (`outp` for vid > 0, `outn` for
  vid < 0), minus `tc`. No crossing before `tend` (a later one belongs to the next decision): `delay = 1`
  (s) and `sign = 0`;
- `sign` = 1 if that output crossed, is above 0.9·vdd at `tend`, and the other output stayed below
  vdd/2 from `tc` to `tend`; `vwrong` = that other output's peak, `vright` = the expected output at `tend`;
- `dv_out = sign(vid)·(v(x1.latp) − v(x1.latn))` at `tc + 500 ps` (the internal latch nodes).

`CACE{filename}_CACE{N}.data` gets one line per measured decision, k = 2 first:
`vid delay sign dv_out vwrong vright` (signed vid; SI units: V, s, –, V, V, V). If the transient's
last time point is more than 1 ps short of its stop time, the bench writes no line and prints
`tb_delay: the transient stopped at ...`. CACE 2.13 then logs "No such result file" and marks the
parameter an error (read in its `parameter_ngspice.py`, not run); the runner's handling of a missing file
is in the runner section below. Run on 2026-12-17 on copies of the tt, 27 °C, vcm 0.85 V bench netlist: with `tran` cut
to 30 ns, no data file and that message; with `inp inn` swapped in the DUT's `.subckt` line, both lines
`delay 1`, `sign 0`, `dv_out −0.290 V`.

### Why dv_out is taken 500 ps after the clk pin's 50 % crossing

The time must leave the latch difference growing, not saturated, at tt 27 °C, and clear of the
reset transient at the slowest condition. Difference (mV, sign(vid)·(latp − latn)) against the time after
the clk pin's crossing, 5 mV, t_dR 100 ps (waveforms of this bench written with `wrdata`):

| view, condition              | 300 ps | 400 ps | 500 ps | 600 ps | 700 ps |
| :--------------------------- | -----: | -----: | -----: | -----: | -----: |
| schematic tt, 27 °C, 0.85 V  | 61     | 134    | 290    | 593    | 913    |
| schematic ss, −40 °C, 0.70 V | 0.3    | 53     | 99     | 173    | 286    |
| schematic ff, 85 °C, 1.00 V  | 28     | 71     | 178    | 422    | 758    |
| extracted tt, 27 °C, 0.85 V (vid −/+)  | 29/42 | 56/81 | 105/150 | 193/274 | 347/483 |
| extracted ss, −40 °C, 0.70 V (vid −/+) | −6/1  | −6/1  | 28/36   | 66/74   | 102/111 |

At 500 ps the schematic's tt difference (290 mV, a quarter of vlat) still grows ×1.45 per 50 ps, as it
does at 300–400 ps; the growth slows past about 650 ps. It is also still proportional to vid: the
`overdrive_typ` curve gives dv/vid = 59.8 at 0.1 mV and 58.0 at 5 mV (20 mV: 40.8). At 400 ps the
extracted netlist at ss, −40 °C, 0.70 V is still inside the reset transient (−6 / +1 mV); at 500 ps it
is 28 / 36 mV, more than 40 times the thermal voltage √(kT/C) of a 10 fF node at 27 °C (0.64 mV rms;
a calculation, no noise simulation). With t_dR = 400 ps the reset is released only about 410 ps after
the clk crossing, so the `tdr_*` curves' last point shows what a late release costs at 500 ps.

### Input common-mode range 0.70 V to 1.00 V, typical 0.85 V

The datasheet's `vcm` condition states it (minimum, typical, maximum); `delay` and the other rows run at
all three. The NMOS input pair and its tail switch need vcm well above the pair's threshold; at ss, −40 °C
the delay rises steeply below 0.70 V (measured at 2cb85d2 with a separate deck, ±5 mV, 10 fF, t_dR
100 ps: schematic 1.03 ns at 0.70 V and 3.36 ns at 0.60 V, extracted 1.36 ns and 4.75 ns) and is flat from
0.8 to 1.1 V (schematic 0.73 to 0.84 ns). The top end stays 0.2 V under the supply so that a 10 % supply droop (1.08 V) keeps the inputs
under it. This bench at 0.70 V, ss, −40 °C: 1.037 ns schematic, 1.384 ns extracted (below).

### Figures (2026-12-17, commit 2cb85d2 plus uncommitted issue-6 changes; 5 mV, 10 fF, t_dR 100 ps, 50 MHz, vdd = vlat = 1.2 V)

Commands, from the repository root, 8 cores shared with other jobs, 2 ngspice runs at once:
`python -m ufcimlatch.bench runner -j 2 -p delay` (schematic, 27 condition sets: 204.6 s, about 15 s per
ngspice run) and the same with `--dut` a copy of `build/signoff/sky130A/layout/comparator.pex.spice`
(extracted: 228.4 s, about 17 s per run).

| view      | corner, temp, vcm      | delay vid− / vid+       | sign | dv_out vid− / vid+ |
| :-------- | :--------------------- | ----------------------: | ------: | -----------------: |
| schematic | tt, 27 °C, 0.85 V      | 0.67253 / 0.67253 ns    | 1 / 1   | 290.0 / 290.0 mV   |
| schematic | ss, −40 °C, 0.70 V     | 1.03681 / 1.03681 ns    | 1 / 1   | 99.4 / 99.4 mV     |
| schematic | ff, 85 °C, 1.00 V      | 0.65980 / 0.65980 ns    | 1 / 1   | 178.5 / 178.5 mV   |
| extracted | tt, 27 °C, 0.85 V      | 0.85533 / 0.80444 ns    | 1 / 1   | 104.9 / 150.2 mV   |
| extracted | ss, −40 °C, 0.70 V     | 1.38359 / 1.36577 ns    | 1 / 1   | 28.4 / 36.3 mV     |
| extracted | ff, 85 °C, 1.00 V      | 0.84939 / 0.74467 ns    | 1 / 1   | 44.8 / 111.7 mV    |

Over all 27 condition sets (tt ss ff × −40 27 85 °C × 0.70 0.85 1.00 V) and both signs, sign is 1
everywhere; the greatest delay is at ss, −40 °C, 0.70 V, vid− in both views (1.03681 ns schematic,
1.38359 ns extracted). The extracted netlist's two signs differ by up to 0.25 ns (ss, −40 °C, 1.00 V:
0.94114 ns vid+, 1.19372 ns vid−); the schematic's do not.

CACE on a copy of `comparator/` (datasheet reduced to `delay` at tt, 27 °C, 0.85 V and one point each of
`overdrive_slow` (0.1 and 100 mV), `supply_typ` (vdd 1.08, vlat 1.32 V) and `tdr_typ` (0 ps)):
`cace comparator/cace/comparator.yaml -j 2`, exit 0, 51 s for 5 ngspice runs; `delay` 0.6725 ns both
signs, sign 1, dv_out 0.290 V, the same figures as the runner path.

Curves (schematic; `python -m ufcimlatch.bench runner -j 2 -p overdrive_typ -p overdrive_slow -p supply_typ
-p supply_slow -p tdr_typ -p tdr_slow`, 40 runs, 319 s; both signs equal, sign 1 at every point):

| t_dR                              | 0 ps  | 50 ps | 100 ps | 200 ps | 400 ps |
| :-------------------------------- | ----: | ----: | -----: | -----: | -----: |
| tt, 27 °C, 0.85 V: delay (ns)     | 0.665 | 0.665 | 0.673  | 0.698  | 0.839  |
| tt, 27 °C, 0.85 V: dv_out (mV)    | 310.7 | 307.5 | 290.0  | 249.9  | 89.0   |
| ss, −40 °C, 0.70 V: delay (ns)    | 1.044 | 1.041 | 1.037  | 1.090  | 1.273  |
| ss, −40 °C, 0.70 V: dv_out (mV)   | 97.2  | 98.5  | 99.4   | 73.6   | −7.8   |

| \|vid\|                           | 0.1 mV | 0.5 mV | 1 mV  | 5 mV  | 20 mV | 100 mV |
| :-------------------------------- | -----: | -----: | ----: | ----: | ----: | -----: |
| tt, 27 °C, 0.85 V: delay (ns)     | 1.123  | 0.931  | 0.850 | 0.673 | 0.538 | 0.438  |
| ss, −40 °C, 0.70 V: delay (ns)    | 1.968  | 1.516  | 1.345 | 1.037 | 0.876 | 0.650  |

Supply (delay in ns, vdd × vlat at 1.08 / 1.2 / 1.32 V): tt, 27 °C, 0.85 V from 0.586 (1.32, 1.32) to
0.828 (1.08, 1.08); ss, −40 °C, 0.70 V from 0.975 (1.32, 1.32) to 1.179 (1.08, 1.08).

Against the previous bench (ideal clk and rstn sources, vcm 0.6 V, tt, 27 °C: 1.40997 ns, rerun here):
this bench at vcm 0.6 V gives 1.4212 ns (+0.8 %); the same netlist with each clkbuf replaced by an ideal
unity-gain voltage-controlled source gives 1.40997 ns. The difference is the drivers': slower edges at the
pins (clk 10–90 % rise 93 ps against 40 ps of the ideal 50 ps ramp) and rstn reaching its pin 109 ps,
not 100 ps, after clk.

## Energy bench: `comparator/xschem/tb_energy.sch`

Same DUT, sources, drivers and loads as `tb_delay.sch` (above): clk and rstn through one `clkbuf`
each on `Vdrv` (= vlat) from ideal pulses (period 1/fclk, first rising edge at td0 = 1 ns, rstn
delayed by t_dR), 0 V ammeters `Vclkm` / `Vrstm` at the pins, `Vdd`, `Vlat`, `Vss`, `cload` on each
output, decision k with +|vid| for odd k and −|vid| for even k, the inputs switching mid-reset.

`tran 5p`, stop at td0 + 6/fclk + 2 ns (123 ns at 50 MHz): six decisions; k = 1, 2 settle, k = 3..6 are measured.

- Window of decision k: from the clk pin's k-th rising crossing of vlat/2 to its (k+1)-th
  (one clock period; the 7th edge closes the window of the 6th).
- `energy` = ∫ over the window of −v(vdd)·i(Vdd) − v(vlat)·i(Vlat) + v(clk)·i(Vclkm) + v(rstn)·i(Vrstm).
  Sign convention: ngspice's current of a voltage source is positive when it flows through the
  source from its + node to its − node, so a supply that delivers power has i < 0 (hence −v·i);
  the ammeters have + at the buffer output and − at the pin, so i > 0 flows into the pin.
- Included: all that vdd and vlat deliver (the core, the output inverters and, through them, the
  charging of `cload`) and the net energy delivered into the clk and rstn pins. Not included: the
  input sources (`Vinp`, `Vinn`) and the buffers' supply `Vdrv`. Over a full period a pin that is
  mostly gate capacitance gives back most of what it took, so `e_clk` and `e_rstn` are about
  1 fJ; the energy that switching those pins costs is spent in the buffers and is reported as
  `e_driver` (what `Vdrv` delivered over the same window), beside `energy` and not in it.
- Data file: two lines, `vid energy e_driver e_vdd e_vlat e_clk e_rstn` (J): +|vid| = mean of
  k = 3, 5; −|vid| = mean of k = 4, 6. The log (ngspice's stdout) has one `tb_energy: k ...` line
  per decision. No line is written if the transient stopped more than 1 ps before its stop time or
  one of the eight clk crossings was not found (the log says which). Run on copies of the tt,
  27 °C, 0.85 V netlist: `tran` stopped at 110 ns (3 of 4 windows) and at 122.5 ns (4 windows,
  short of 123 ns) each wrote no data file and said why in the log.
- Sign check: at every condition run below, e_vdd, e_vlat, e_clk, e_rstn and e_driver all came out positive.

Datasheet parameter `energy`: result `energy` (max 250 fJ); `e_driver e_vdd e_vlat e_clk e_rstn` in fJ
without limits. CACE 2.13 does not scale `fJ` (its unit table has no joule:
`spice_unit_convert(('fJ', '250'))` returns `'250'`), so CACE's own summary compares 250 with values
near 1e-13 and prints them as 0.000 fJ: its status for `energy` is not a verdict.

## Kickback bench: `comparator/xschem/tb_kickback.sch`

The model of the column's charge-sharing line: each input is `cin` (1 pF) from the pin to vss
(`Cinp`, `Cinn`), charged from its source (`Vsrcp` / `Vsrcn`: the alternating vcm ± |vid|/2 pulses of
`tb_delay.sch`) through a bench switch (`Sp`, `Sn`: ngspice `sw`, ron 10 Ω, roff 1e12 Ω, threshold
0.5 V on the control `swc`). Drivers, supplies and loads as in `tb_delay.sch`.

- Switch timing, with t_k = td0 + (k−1)/fclk the start of the k-th ideal clk edge: the switches
  open at t_k − tper/20 (1 ns before, at 50 MHz) and close at t_k + tper/2 + tper/10 (2 ns after
  the ideal clk fall). The sources change at t_k − tper/4, while the switches are closed (10 Ω · 1 pF = 10 ps).
- Reference: v(input) at t_k (the clk pin has not moved yet: the buffer's delay). Between the
  switch opening and t_k the floating inputs moved by about 29 µV (tt, 27 °C, 0.85 V; not investigated further).
- `kb_inp` / `kb_inn` = peak |v − reference| from t_k until the switches close (the evaluation phase,
  the clk fall and the first 2 ns of reset); `kickback` = the greater of the two;
  `kb_residual` = the greater of the two inputs' |v(t_k + tper/2) − reference| (end of the evaluation phase).
- `tran 5p`, stop at td0 + 2.6·tper + 1 ns (54 ns); decisions k = 2 (vid < 0) and k = 3 (vid > 0),
  one data line each: `vid kickback kb_inp kb_inn kb_residual` (V). No line if the transient
  stopped short or a measurement failed (copies stopped at 45 ns, 1 of 2 decisions, and at 53.5 ns
  each wrote no data file and said why in the log). The log line `tb_kickback: k ...` also gives the
  peaks within the evaluation phase alone (t_k to t_k + tper/2), which are not in the data file.
- Where the peak comes from: both inputs fall by about 9.5 mV (tt, 27 °C, 0.85 V) within 1.5 ns of
  the clk edge and stay there through the evaluation phase; the largest excursion comes about
  0.3 ns after the ideal clk fall (while the clk pin falls, before the reset brings them back up).
  At ff, 85 °C, 1.00 V extracted the peak is 15.21 mV, the end-of-evaluation value 13.92 mV, and the
  largest within the evaluation phase alone also 13.92 mV: a window ending at the clk fall would give 1.3 mV less.

Datasheet parameter `kickback`: result `kickback` (max 15 mV); `kb_inp kb_inn kb_residual` in mV without limits.

## Energy and kickback figures

2026-12-17, commit 2cb85d2 plus the uncommitted changes of issue 6; vdd = vlat = 1.2 V, |vid| 5 mV,
t_dR 100 ps, cload 10 fF, fclk 50 MHz, cin 1 pF. Schematic, all 27 condition sets:

    cace comparator/cace/comparator.yaml -j 2 --parallel-parameters 1 -s schematic -p energy kickback

in a copy of `comparator/` (exit 0; 54 ngspice runs in 10 min 42 s, 2 at a time). Extracted, all 27
(a copy of `build/signoff/sky130A/layout/comparator.pex.spice`; 54 runs in 9 min 0 s, 2 at a time):

    python -m ufcimlatch.bench runner -j 2 -p energy -p kickback --dut <copy of comparator.pex.spice>

The four conditions of the table were also run one by one (xschem netlist + ngspice, placeholders
substituted by a throw-away script); the figures agree to every printed digit with the CACE and runner ones.
One ngspice run took 12–19 s (kickback) and 13–24 s (energy), two at a time on a shared 8-core machine.

| view | corner | °C | vcm V | energy vid+ / vid− fJ | e_driver fJ | e_vdd fJ | e_vlat fJ | e_clk fJ | e_rstn fJ | kickback mV | kb_residual mV |
| :--- | :-- | --: | --: | --: | --: | --: | --: | --: | --: | --: | --: |
| schematic | tt | 27 | 0.85 | 97.73 / 97.75 | 220.5 / 220.6 | 20.50 | 75.16 / 75.17 | 1.23 / 1.24 | 0.83 | 10.69 | 9.51 |
| schematic | ss | −40 | 0.70 | 74.96 / 74.95 | 190.8 / 190.7 | 18.35 | 55.07 | 0.85 / 0.84 | 0.69 | 6.62 | 5.57 |
| schematic | ff | 85 | 1.00 | 163.1 / 163.1 | 324.9 / 324.8 | 45.89 | 114.6 | 1.64 / 1.63 | 0.97 | 14.73 | 13.47 |
| schematic | ff | −40 | 1.00 | 106.1 / 106.1 | 213.9 / 213.8 | 19.86 | 84.50 | 1.39 / 1.37 | 0.38 | 13.26 | 12.02 |
| extracted | tt | 27 | 0.85 | 116.4 / 118.4 | 226.5 | 22.89 / 23.79 | 91.07 / 92.14 | 1.29 | 1.11 / 1.16 | 11.11 | 9.88 |
| extracted | ss | −40 | 0.70 | 92.77 / 93.24 | 196.7 | 20.30 / 20.53 | 70.60 / 70.81 | 0.89 / 0.87 | 0.99 / 1.03 | 6.95 | 5.87 |
| extracted | ff | 85 | 1.00 | 183.2 / 192.4 | 330.0 / 330.1 | 49.45 / 54.12 | 130.8 / 135.3 | 1.71 / 1.72 | 1.23 / 1.27 | **15.21** | 13.92 |
| extracted | ff | −40 | 1.00 | 123.9 / 127.5 | 219.7 | 22.20 / 23.81 | 99.62 / 101.6 | 1.44 / 1.43 | 0.67 / 0.71 | 13.72 | 12.43 |

One value where both signs agree to the digits shown; kickback and kb_residual: the greater over the two decisions.
Schematic, all 27: energy 74.95 fJ (ss, −40 °C, 0.70 V) to 163.1 fJ (ff, 85 °C, 1.00 V); kickback 6.62 mV
(ss, −40 °C, 0.70 V) to 14.73 mV (ff, 85 °C, 1.00 V), rising with vcm at every corner and temperature.
Extracted, all 27: energy 92.77 fJ (ss, −40 °C, 0.70 V, vid+) to 192.4 fJ (ff, 85 °C, 1.00 V, vid−);
kickback 6.95 mV (ss, −40 °C, 0.70 V) to 15.21 mV (ff, 85 °C, 1.00 V), next 14.64 mV (tt, 85 °C, 1.00 V).
The kickback row misses on the extracted netlist at ff, 85 °C, 1.00 V only (15.21 mV against 15 mV);
the schematic meets it everywhere, by 0.27 mV at that condition.

## CACE path

    cace comparator/cace/comparator.yaml -j 4            # from the repository root

This command exits 0 when every spec passes and 2 when a spec fails. CACE writes into the block folder:
`comparator/netlist/schematic/comparator.spice` (its own export of the DUT) and
`comparator/runs/RUN_<date>_<time>/`. That folder holds:

- `summary.md`: one Markdown table row per spec'd result, with limits, the min/typ/max value CACE computed, and a status
  (the format is in `tests/cases/bench/cace_summary_good.md`). A result with no limit (a spec entry with only
  `display` and `unit`) gets a row with empty values and status `Pass`: CACE 2.13 runs such a datasheet
  (`tests/test_bench_paths.py::test_new_bench_is_a_testbench_and_a_datasheet_entry`).
- `parameters/<param>/simulation_summary.csv` (and `.md`): one row per run, the varied conditions, then the named
  variables (a variable also a varied condition, e.g. `vid` of a curve over vid, appears twice). A run with one
  value shows it, with several `"[a, b]"`, with more than 3 the first 3 and `…`; each printed with 4 digits:

      run,rtop,vid,vdiv,gain
      run_0,1000.0,"[5.000e-03, -5.000e-03, 1.000e-02, …]","[0.302, 0.297, 0.305, …]","[0.500, 0.500, 0.500, …]"

- `parameters/<param>/run_<N>/`: `<template>.sch` (after substitution), `<template>.spice` (the xschem netlist),
  `conditions.yaml` (every substituted value, including `DUT_path`), `<template>_<N>.data` (full precision),
  `.spiceinit`, and the `ngspice_*.out` / `xschem_*.out` logs;
- `flow.log`, `warning.log`, `error.log`.

`python -m ufcimlatch.bench cace` (`ufcimlatch.bench.run_cace`, in `ufcimlatch/bench/cace_path.py`) copies the
block folder into `build/bench/cace_*/` and runs `cace <datasheet> -j N -s schematic -p <bench parameters>`
there, so that nothing lands in the source tree. `-p NAME` (repeatable; `params=[...]`), `--cond NAME=V1,V2`
(`conditions={NAME: [V1, V2]}`, values in the datasheet's unit), `--corner` and `--temperature` run a subset
of the parameters or other condition values: the copy's datasheet is then rewritten reduced to those
parameters, each overridden condition as `enumerate: [...]` in every selected parameter whose bench uses it
(its unit kept), and CACE's reader must accept it. It reads:

- the status column of `summary.md` (a row for every result variable of the selected parameters);
- each parameter's `simulation_summary.csv` (runs 0 to N−1, N the number of condition sets);
- each run's `conditions.yaml` and data file. The values come from the data file; every value the CSV shows
  must be the data file's value as CACE prints it, and the count must match (3 and `…` when the file has more
  lines).

It raises `BenchError` on a missing file, row or value, on a shown value that differs, and on exit codes other
than 0 and 2. CACE 2.13's unit conversion (`spice_unit_convert`) knows no joule: a limit in `fJ` is compared
unscaled with a figure in J, so its summary.md status of an energy result is no verdict; the records are
scaled by this package and `run_cace` adds a note naming the unit
(`tests/test_bench_paths.py::test_unit_cace_does_not_scale_is_noted`).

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

`python -m ufcimlatch.bench runner` (`ufcimlatch.bench.run_runner`, in `ufcimlatch/bench/runner.py`) does the
following, with the same `-p`, `--cond`, `--corner`, `--temperature` as the CACE path (applied to the
datasheet in memory, by the same code):

1. For each selected bench parameter it collects the `CACE\{name\}` placeholders of its template in order of
   appearance.
2. It merges the default and parameter conditions as CACE does. It converts the values to SI text as CACE does
   (e.g. `10 fF` gives `1.0000000000000002e-14`). The first condition varies fastest, giving CACE's run index `N`.
3. For each condition set, it substitutes the placeholders in the `.sch`, copies `comparator.sym` as `type=primitive`,
   and netlists with the same xschem arguments as CACE (plus `set undo_type memory`).
   It then writes `.spiceinit` from the parameter's `spiceinit_path` and runs `ngspice --batch` in
   `build/bench/runner_*/sims/<template>_<k>/`. The simulations of all selected parameters share one pool of
   `jobs` workers, each one ngspice process on one thread in its own folder. Parameters with the same template
   and condition set share one simulation.
4. It reads `<template>_<N>.data` with CACE's column rules.

A data file holds one line per measured decision; each non-blank line has exactly one column per entry of the
parameter's `variables` (`null` for a column not read). A column whose variable is a datasheet condition
(e.g. `vid`) gives that line's value of the condition; every other named variable gives one record per line.
Each such variable needs an entry under the parameter's `spec`, with limits or without (then `display` and
`unit` only). A missing, empty or garbled file, a short or long line, or a value that is not a finite number
raises `BenchError` naming the file and line.

Both paths return a `BenchResult`. Its `values` are records
`{"param": result, "parameter": datasheet parameter, "conditions": {...}, "value": ..., "unit": ...}`:
values in the spec's unit, conditions in SI as substituted, with the line's own condition columns
(its signed `vid`). A record holds what the bench wrote: a bench that writes 1 s for "no decision" gives
a record of 1e9 ns, past any limit. No result or parameter is named in the package.
`limits` are `{result: {min, max}}` from the datasheet (None where none). On the CACE path, `tool_status`
holds CACE's status words from `summary.md`.

For example, `python -m ufcimlatch.bench runner -p delay --corner tt --temperature 27 -j 2`, run on
2026-12-17 at commit 2cb85d2 plus uncommitted changes of issue 6 (the datasheet and `tb_delay.sch` as they
stood at 12:35 that day), made 3 ngspice runs (one per vcm, two lines each) in 30.3 s wall on this 8-core
machine shared with other runs, and gave delay 0.80127, 0.67253 and 0.68616 ns at vcm 0.70, 0.85 and
1.00 V, the same for both signs, with sign 1 and dv_out 141.671, 290.048 and 236.757 mV.
`python -m ufcimlatch.bench cace` with the same arguments gave the same records in 36.8 s wall.

Adding a bench is adding an xschem testbench to the templates folder and a parameter entry to the datasheet
(template, `variables`, a `spec` entry per result, its conditions); both paths then run it.
`tests/cases/bench/divider/` is one (an ideal resistor divider, a test input):
`tests/test_bench_paths.py::test_new_bench_is_a_testbench_and_a_datasheet_entry` runs it through both paths
and gets the same records.

The DUT is a fresh export of `comparator.sch` (view `schematic`). The alternative is `dut_netlist=` / `--dut FILE`,
a `.subckt comparator` with the same pins (view `extracted`). A pin order other than the one above raises, unless
`reorder_pins=True` / `--reorder-pins` is given. The two paths' figures are held together by
`tests/test_bench_paths.py::test_runner_path_forced_agrees_with_cace` (within 0.2 %).

A bench that needs a random seed takes it from an ordinary datasheet condition `seed` (`typical: N`):
the runner fills CACE's `random` placeholder from it and refuses a template that uses `random`
without one; the CACE path refuses any template that uses `random`, because CACE 2.13 fills it
from the wall clock. No bench uses a seed yet.
## Committed netlist

`comparator/netlist/comparator.spice` is the xschem export of `comparator.sch` (`.subckt` form, as CACE
exports it). It has `** sch_path: xschem/comparator.sch` in place of the absolute path. Regenerate it with:

    python -m ufcimlatch.bench export --kit sky130A

(`--kit` names the kit's xschemrc; `PDK` in the environment is not read.)

## Earlier delay bench (ideal clk and rstn, tt, 27 °C, vdd = vlat = 1.2 V, vcm 0.6 V, t_dR 100 ps, cload 10 fF)

The bench before issue 6 (ideal clock and reset sources, one sign per run, result named `t_delay`),
kept for the comparison in the delay bench's section. Run on the working tree that was then committed as a4d0e72 (no Monte Carlo, no seed). The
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

## Independent checks: `comparator/bench/ind_*.spice`

Each figure of the datasheet benches has a second measurement, `ufcimlatch.independent`: a
hand-written deck per figure (`ind_delay.spice`, `ind_dv_out.spice`, `ind_energy.spice`,
`ind_kickback.spice`), not netlisted by xschem and sharing nothing with `tb_*.sch` but the DUT
netlist and the model library. Each deck has its own clock/reset drivers (two inverters each of
`nfet/pfet_01v8_lvt`, L 0.35 µm, W 1.5/4 then 4/12 µm, on their own supply at vlat), its own timing
(first rising edge at 2 ns at the drivers' inputs, inputs switched at 3/4 of each period, the
same alternation of vid as the datasheet states), its own input switches for kickback (open per/8
before each rising edge, closed per/8 after the falling one), and its own measurement: the deck
only writes waveforms with `wrdata`; crossings, integrals of v·i and peaks are computed in Python
with numpy. The quantities are the datasheet's (decisions k = 2 and 3; energy k = 3..6, one period
per decision, vdd + vlat + clk pin + rstn pin; kickback the greater input's peak |Δv| over the
floating time, which includes the start of the following reset; dv_out 500 ps after the clk pin's
50 % crossing).

One ngspice process per corner runs every (temperature, vcm[, swept value]) of that corner
(`alterparam ...; reset; option temp=...` per condition). Measured: two conditions (tt 27 °C vcm
0.85 V, then −40 °C 0.70 V) in one process wrote waveform files byte-identical to two fresh
processes, for each of the four decks
(`tests/test_independent.py::test_a_looped_process_writes_the_same_waveforms_as_fresh_ones` keeps
this for the delay deck). Each waveform file also carries the temperature, vcm, vid and t_dR the
simulator applied; a file that is missing, empty, garbled, truncated (a run that did not reach its
stop time) or of another condition gives an error for that point, never a figure.

API (for `ufcimlatch.signoff`): `run(figure, view, dut_netlist, kit, points, cond, workdir, jobs)`,
`compare(figure, records, independent, tol=None, param=None)`, `agreement_check(figure, view, kit,
pairs)` (check "<figure> independent <view>"). `cond` may hold one list among vdd, vlat, vid, t_dR
(e.g. the t_dR curve): it is looped in the same process and the keys carry its value. The sign-off
also holds two curves against the decks this way (`ufcimlatch.signoff.CURVE_CHECKS`): the output
difference against t_dR (check "dv_tdr independent <view>") and the delay against overdrive
("delay_od independent <view>"); the delay against supply sweeps vdd and vlat together, which a deck
does not, and has no such check.

Two rules beside the tolerance, added after `make test` on 2026-12-17 (commit 2cb85d2 plus the issue-6
changes) failed them on the extracted netlist: (1) where both benches report no decision for a delay
(the datasheet bench's 1 s and the deck's "no decision"), the pair agrees; a point where only one of
them decides still fails. That run found the extracted comparator without a decision at vid −0.1 mV
(tt, 27 °C and ss, −40 °C) and −0.5 mV (tt, 27 °C), in both benches, and deciding at −1 mV: a
systematic offset of the extracted layout favouring outp, between 0.5 and 1 mV at tt, 27 °C and
between 0.1 and 0.5 mV at ss, −40 °C (the schematic decides at every overdrive). (2) dv_out agrees also within an absolute floor of
0.5 mV (`ABS_FLOOR`): at t_dR 400 ps, ss, −40 °C, the latch difference at 500 ps is about 1 mV, and
the two decks read 1.033 and 1.219 mV there (+18 %).

Tolerances, |reported − independent| ≤ tol·|reported| (the bench's figure is the reference), and
what they rest on (runner path against `run()`, both views, at tt 27 °C vcm 0.70/0.85/1.00, ss
−40 °C and ff 85 °C vcm 0.70/1.00, both signs: 14 pairs per figure and view; the drivers' widths
×0.5 and ×2 in a copy of the decks, tt 27 °C 0.85 V, schematic):

| figure | tol | largest difference, schematic / extracted | drivers ×0.5 / ×2 | planted faults (measured) |
| :-- | --: | --: | --: | :-- |
| delay | 5 % | 0.45 % / 0.33 % | +1.1 % / −0.7 % | 2×; no decision (clk falling edge; outp for vid < 0) |
| energy | 5 % | 0.54 % / 0.36 % | −0.6 % / +0.4 % | 2×; −60 % (evaluation half); −77 % (vlat left out); negative (vlat's sign) |
| kickback | 5 % | 0.76 % / 0.74 % | −0.7 % / +0.7 % | 2×; −11 % (residual for peak); −7 % (reference at the falling edge); −96 % (upward peak only) |
| dv_out | 10 % | 1.72 % / 1.81 % | −5.6 % / +3.6 % | 2×; negative (sign of vid dropped); −70 % (output pins); −18 % and 0 (clk falling edge) |

The two inputs' kickback peaks differ by about 0.1 % on this comparator (10.674 against 10.687 mV
at tt 27 °C 0.85 V), under any simulation-to-simulation tolerance, so `compare` also requires the
bench's `kickback` record to equal the greater of its own `kb_inp` and `kb_inn` records at the same
point: the fault "the lesser input" fails that. For energy the two cycles of a sign agreed to eight
digits (tt 27 °C 0.85 V), so a bench taking the least cycle for the mean cannot be told apart (nor does it change the
figure); delay and dv_out take no minimum or maximum.

Planted faults: `tests/faults/sky130_comparator_bench_*.patch` (15 patches on copies of
`tb_delay.sch`, `tb_energy.sch`, `tb_kickback.sch`); `tests/test_bench_faults.py` runs each patched
copy through the runner (`params=[<parameter>]`, tt, 27 °C, vcm 0.85 V) and asserts that the check
fails for the reason the patch gives; the unpatched copies pass (19 tests, 209 s wall on 8 shared
cores, two processes at a time).

Figures of `run()` (datasheet defaults: vdd = vlat = 1.2 V, |vid| 5 mV, t_dR 100 ps, 10 fF, 50 MHz,
1 pF; extracted = the sign-off's `comparator.pex.spice`; + / − where the signs differ):

| figure | schematic tt 27 °C 0.85 V | schematic ss −40 °C 0.70 V | extracted tt 27 °C 0.85 V | extracted ss −40 °C 0.70 V |
| :-- | --: | --: | --: | --: |
| delay | 0.6725 ns | 1.0364 ns | 0.8043 / 0.8552 ns | 1.3649 / 1.3827 ns |
| energy | 98.10 fJ | 75.12 fJ | 116.66 / 118.67 fJ | 92.89 / 93.38 fJ |
| kickback | 10.72 mV | 6.667 mV | 11.14 mV | 7.006 / 7.004 mV |
| dv_out | 290.3 mV | 99.6 mV | 150.4 / 105.0 mV | 36.8 / 28.9 mV |

Run on the working tree of commit 2cb85d2 plus uncommitted changes of issue 6, with
`independent.run(figure, view, dut, "sky130A", points, cond, workdir, 2)`. One ngspice process took
13–18 s for one condition (about 10 s of it loading the model library) and 17–42 s for two or
three conditions (energy the longest, 120 ns per condition), with other runs sharing the 8 cores.

## Offset bench: `comparator/xschem/tb_offset.sch` (datasheet parameter `offset`)

All figures below are from runs on 2026-12-17 on this machine, one ngspice thread per process, at most
2 ngspice processes at once, tree = commit b03d668 plus the issue-7 working changes (the bench as committed
here: 13 steps, ±409.6 mV, `tran 50p`, `.option reltol=1e-5`).

### What the bench drives

- The same drivers as `tb_delay.sch`: `Vdd` = vdd, `Vlat` = vlat, `Vdrv` = vlat on the two `clkbuf`
  instances (no 0 V ammeters here: the buffer outputs go straight to the `clk` and `rstn` pins),
  `Vclk`: ideal pulse 0 → vlat at the clk buffer's input, period 1/fclk (20 ns), 50 ps edges, first rising
  edge at td0 = 1 ns; `Vrst`: the same delayed by t_dR (100 ps); `cload` (10 fF) on each output.
- Inputs: DC sources `Vinp` = vcm + vid/2, `Vinn` = vcm − vid/2, set per step with `alter vinp dc = ...`.
- Models: `.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice CACE{corner}_mm` (mismatch on,
  MC_MM_SWITCH = 1), `.temp CACE{temperature}`, DUT by `.include CACE{DUT_path}`, `.option reltol=1e-5`.

### What it measures (inside `.control`)

Per sample i = 0 .. samples−1: `setseed seed+i`, `mc_source` (no `.option seed` in the deck). Then a
bisection of vid: start at vid = 0, bracket [−409.6, +409.6] mV, 13 steps. Each step is one
`tran 50p (td0 + tper/2)` = 11 ns from the DC reset operating point (clk low at t = 0) through the first
rising clk edge to the end of that evaluation half-period (clk at the buffer input starts falling there;
the pin is still high). Decision: sign of v(outp) − v(outn) at the last time point; outp high → the trip
point is below vid (hi = vid, vid −= step), else lo = vid, vid += step; step halves. After 13 steps the
bracket is 819.2 mV / 2^13 = 0.1 mV; trip = (lo + hi)/2.

- `inrange` = 1 when both outputs won at least once in the sample's 13 decisions, else 0 (the trip point
  lies outside ±409.6 mV; its trip is then ±409.55 mV, the last bracket at the range's end).
- `undecided` = count of the sample's decisions with |v(outp) − v(outn)| < vdd/2 at the read-out (its
  sign is still used for the bisection).
- A transient whose last time point is more than 1 ps short of its stop time spoils the sample: no data
  line, a message `tb_offset: seed N: a transient stopped ...`; the script then refuses the file (a
  missing sample), or, with no line at all, the data file is missing. Tested with a copy whose transients
  stop at half time.
- All control-loop vectors are made before the first analysis (plot const); `let` then updates them in
  place, and every transient's plot is destroyed after its decision is read (measured: a vector first made
  after a `tran` lives in that tran plot and disappears with it).

Data file `tb_offset_N.data`: one line per sample, `seed trip lo hi inrange undecided` (SI). `seed` is a
datasheet condition, so each sample's records carry their own seed (1..40); the independent offset check matches samples by it.

Script `comparator/cace/scripts/offset.py`: `postprocess(collated, conditions)` → `offset` = |mean| +
3·std (ddof = 1) of the trip points, `offset_mean` (signed), `offset_sigma`, one value each per
simulation, records with the simulation's conditions (samples = 40, seed = 1, corner, temperature, vcm,
vdd, vlat, fclk, ...). It refuses a file whose seeds are not seed .. seed+samples−1 in order (missing,
doubled or stray sample) and fewer than 2 samples.

Sign: the trip point is the vid at which the decision changes from outn to outp, so a positive offset
needs inp above inn to balance. The quarter-W XM1 (the inp device) gives a positive offset (below).

Datasheet: conditions `samples` (default_conditions: typical 40; the parameter: enumerate [40]) and `seed`
(parameter only: enumerate [1]; the datasheet text says the seeds are 1 to 40), vcm [0.70, 1.00],
corner [tt, ss, ff] × temperature [−40, 27, 85], vdd = vlat = 1.2, fclk 50 MHz. Limits: `offset` ≤ 30 mV
(the row), checks `inrange` ≥ 1 and `undecided` ≤ 0.

### Range and step: why ±409.6 mV and 13 steps (not ±204.8 mV, 12 steps)

The quarter-W input device (XM1 W 6 → 1.5 µm, `a copy of the schematic netlist with XM1 at W 1.5 µm`) through this bench, 8 samples
(seeds 1–8) at every corner × temperature: mean trip point 77–118 mV at vcm 0.70 V and 169–232 mV at
vcm 1.00 V; the largest |trip| 244 mV (ff, 85 °C, vcm 1.00 V); `inrange` 1 everywhere, row figure 95–255
mV (fails the 30 mV row at all 18 points). With ±204.8 mV, at vcm 1.00 V, 6 of the 9 corner ×
temperature points have a sample past 204.8 mV among these 8 (tt 27/85, ss 85, ff −40/27/85 °C); a first
4-sample run at ±204.8 mV, tt 27 °C, flagged seed 3 out of range. ±409.6 mV
with 13 steps keeps the 0.1 mV bracket for one more transient per sample (+8 %). At vid = ±409.6 mV the
inputs reach vcm ± 204.8 mV (1.2048 V at vcm 1.00 V: 5 mV above the supply, from ideal bench sources).
Command: `python3 -m ufcimlatch.bench runner -p offset --cond samples=8 --cond corner=tt,ss,ff
--cond temperature=-40,27,85 --dut <scratch folder> --workdir <scratch folder> -j 2` (129 s wall).

### Transient accuracy: 50 ps steps with reltol 1e-5 (not `tran 20p` at the default tolerance)

The decision hangs on a differential signal of a fraction of a mV on nodes near 1 V; reltol 1e-3 lets
the truncation error eat it. Trip points (mV) of the same samples:

| condition, seeds | 20 ps, reltol 1e-3 | 10 ps | 5 ps | 2 ps | 5 ps, reltol 1e-5 | 50 ps, reltol 1e-5 | 100 ps, reltol 1e-5 |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt 27 °C, vcm 1.00, seeds 25–27 | 26.85 14.65 22.55 | 25.85 13.15 22.35 | 25.75 12.95 22.35 | 25.75 12.95 22.35 | 25.75 12.95 22.35 | 25.65 12.85 22.25 | 25.65 12.85 22.25 |

8 samples (seeds 1–8), vcm 1.00 V, 50 ps at reltol 1e-5 against 5 ps at reltol 1e-5: ff 85 °C one sample
0.1 mV apart, ss −40 °C one sample 0.1 mV apart, tt 27 °C all equal; the default tolerance at 20 ps was up
to 0.4 mV off at ss −40 °C. At ss −40 °C, vcm 0.70 V (8 samples) 20 ps and 5 ps gave equal trip points.
Other variants tried and dropped (tt 27 °C, vcm 1.00 V, seeds 25–27): `trtol=1` (20 ps: up to 0.7 mV off), `method=gear` (20 ps: up to 1.6 mV
off), reltol 1e-4 at 20 ps (0.5 mV off). Cost, 3 samples at tt 27 °C incl. ~6 s start-up: 20 ps 8.6 s,
5 ps 19.4 s, 5 ps reltol 1e-5 15.4 s, 50 ps reltol 1e-5 about 8 s. (The first full run, made at 20 ps and
the default tolerance, gave the row figure 31.2 mV at tt 27 °C vcm 1.00 V where the final bench gives
30.0 mV.)

### Cost (measured, runner path)

One ngspice process per condition set: ~6 s to load, then 40 samples × 13 transients. Wall clock of one
`runner -p offset --corner C --temperature T -j 2` (its two vcm simulations side by side on 2 cores):

| view | tt 27 °C | ss −40 °C | ff 85 °C |
| --- | --- | --- | --- |
| schematic | 46.0 s | 48.9 s | 51.5 s |
| extracted (`make pex OUT=<OUT>`, comparator.pex.spice) | 56.7 s | 59.6 s | 55.5 s |

So about 48 s (schematic) and 57 s (extracted) per simulation, i.e. ~1.05 / 1.3 s per sample after
start-up. Full row: 18 simulations per view, 36 ngspice runs, 18 × 40 × 13 = 9360 transients per view;
about 864 + 1026 core-seconds ≈ 32 core-minutes, ≈ 4 min wall on 8 cores if the runs fill them. A CI short
form at 8 samples costs ~14 s per simulation (measured: 18 simulations × 8 samples, 129 s wall at -j 2).

Measured alternative (hand decks in a scratch folder): a successive-approximation source inside one
transient (a bench-side integrating source updating vid from the previous decision, one transient for all
steps) cost about 5 s per sample at a 5 ps step and stalled at a 20 ps step, against ~1 s per sample here;
the bisection with one short `tran` per step from the reset state was kept. (Our step/tolerance study
above says a fixed 5 ps step at the default tolerance is accurate too, at ~4.5 s per sample.)

### Results (runner path, samples 40, seeds 1–40, combined library)

Command per corner: `python3 -m ufcimlatch.bench runner -p offset --corner C --temperature T [--dut
<OUT>/steps/sky130A/layout/comparator.pex.spice] --workdir <scratch folder> -j 2`.
offset / mean / sigma in mV; inrange 1 and undecided 0 on all 40 samples everywhere.

| view | condition | vcm 0.70 V | vcm 1.00 V |
| --- | --- | --- | --- |
| schematic | tt 27 °C | 16.11 / +1.23 / 4.96 | 29.99 / +3.50 / 8.83 |
| schematic | ss −40 °C | 15.53 / +1.06 / 4.82 | 27.69 / +3.29 / 8.13 |
| schematic | ff 85 °C | 17.11 / +1.49 / 5.21 | **34.98** / +3.96 / 10.34 |
| extracted | tt 27 °C | 15.75 / +0.76 / 5.00 | **32.88** / +0.09 / 10.93 |
| extracted | ss −40 °C | 14.94 / +0.75 / 4.73 | 29.97 / −0.04 / 9.98 |
| extracted | ff 85 °C | 16.92 / +0.89 / 5.34 | **37.58** / +0.55 / 12.34 |

The row (≤ 30 mV) is met at vcm 0.70 V everywhere and missed at vcm 1.00 V (ff 85 °C on both views,
tt 27 °C extracted; tt 27 °C schematic at 29.99 mV is on the limit). σ nearly doubles from vcm 0.70 to
1.00 V on the same seeds. Offset of this comparator type depending strongly on the input common mode is
reported in Comparators in Nanometer CMOS Technology, Chapter 3 (State of the Art: a latch-type sense
amplifier with σ_OS 8.5 mV at 1.05 V and 19 mV at 1.5 V common mode); offset as the input difference at
the switching point is the book's definition, Section 2.4.1. A likely cause here (not measured): at the
higher common mode the input pair discharges sn/sp faster, so less input-pair gain accumulates before the
latch fires and the latch devices' mismatch weighs more. Not run: the other six corner × temperature
points (the full sign-off runs them).

CACE path: `python3 -m ufcimlatch.bench cace -p offset --corner tt --temperature 27 --workdir
<scratch folder> -j 2` works (CACE 2.13 runs the script itself; 46.6 s wall, exit 0, summary Pass); its 406
records equal the runner's at tt 27 °C bit for bit (same data files, the script re-run on CACE's data and
held against CACE's simulation_summary.csv).

### Library: combined against libs.tech/ngspice (tt 27 °C, seeds 1–40, schematic, by hand)

The runner's two tt 27 °C netlists with `libs.tech/combined/sky130.lib.spice` replaced by
`libs.tech/ngspice/sky130.lib.spice` (section tt_mm), run with ngspice in <scratch folder> (66 s and 60 s):

| vcm | combined: offset / mean / σ | ngspice lib: offset / mean / σ | σ ratio |
| --- | --- | --- | --- |
| 0.70 V | 16.11 / +1.23 / 4.96 mV | 16.53 / −0.75 / 5.26 mV | 1.06 |
| 1.00 V | 29.99 / +3.50 / 8.83 mV | 34.04 / −2.38 / 10.55 mV | 1.19 |

(Per-sample correlation 0.06 and −0.51: the libraries draw other device parameters from the same seeds.)
The conservative figure is the larger: at vcm 1.00 V tt 27 °C the ngspice library's 34.0 mV is past the row.

### Runner support added (ufcimlatch/bench)

- Tool config `script` + `script_variables` (CACE 2.13): the script from the datasheet's `paths: scripts:`
  (added `scripts: cace/scripts` to the datasheet) is loaded afresh and `postprocess(collated, conditions)`
  called once per simulation after all simulations ran; `collated` = the named columns (condition columns
  too), `conditions` = the condition set as the template got it (CACE's text of the SI values, reserved
  names filled), as CACE passes it. Each script variable must come back as a list of exactly one finite
  number; the records get the simulation's conditions. Refused (BenchError naming parameter, data file and
  script): load error (with line), no postprocess, exception (with line), not a dict, missing variable,
  extra key, list length ≠ 1, non-number, NaN/inf; before any run: script without script_variables,
  script_variables without script, script variable also a column or condition, no spec entry, missing
  script file. CACE path: same config checks, script variables required in summary.md and read from the
  simulation_summary.csv header after the columns, the script re-run on CACE's data file + its
  conditions.yaml and held against CACE's shown values; records from that.
- Tool config `dut_filter: "module:function"` (runner only): imported before any simulation; called per
  simulation as `f(dut, rdir, conditions, env)` with the conditions **in the datasheet's units as the
  datasheet writes them** (vcm 0.7, fclk 50, t_dR 100, corner 'tt', temperature 27, seed 1) and the
  reserved names (PDK, PDK_ROOT, DUT_path, N, random, ...) as the template gets them; `env` a copy of the
  tools' environment. The returned path (relative → to rdir) must be a file with `.subckt comparator`
  and the symbol's pins in order; it replaces CACE{DUT_path}/CACE{include_DUT}. Simulations with
  different dut_filter are not shared. The CACE path refuses: "parameter P runs on the runner path only:
  ... dut_filter ...".

## Independent offset check: `comparator/bench/ind_offset.spice` (figure "offset" in `ufcimlatch/independent.py`)

For comparator/bench/README.md, section "Independent checks" (a subsection "Independent offset check"; the
constants' comments in `ufcimlatch/independent.py` point there). All figures: runs on 2026-12-17 on this
machine, one ngspice thread per process, at most 2 ngspice processes at once (8 cores shared with other
jobs), tree = commit b03d668 plus the issue-7 working changes (`tb_offset.sch` at 13 steps, ±409.6 mV,
`tran 50p`, `.option reltol=1e-5`), models `libs.tech/combined/sky130.lib.spice <corner>_mm`, extracted
netlist from `make pex OUT=<OUT>`.

### Method (another one than the datasheet bench's)

The datasheet bench bisects vid per Monte Carlo sample, each step one transient from the reset operating
point (DC, clk low). The independent deck clocks the comparator continuously at fclk (50 MHz) and moves vid
along a slow linear ramp, one decision per clock period; the trip point is the midpoint of the two vids
between which the decision flips from outn to outp. Per sample the ramp is centred on the bench's trip
point of that sample: 1 settling decision (the first starts from the DC operating point and is not
counted), then 11 decisions at centre − 1.5 mV … centre + 1.5 mV in 0.3 mV steps (12 periods, 240 ns).
A trip point off by more than the window (a factor of 2, a sign error, a run-away bisection) shows as no
flip inside it ("no flip inside the window: outp wins at every vid from … to … mV, the trip point lies
below it").

Deck: clk and rstn through two hand-written copies of `clkbuf.sch` (the same four devices, sizes and order)
from ideal pulses (period 1/fclk, 50 ps edges, first rising edge at t1 = 2 ns, rstn t_dR later), cload on
each output, vdd = vlat = vdrv. Inputs: two pulse sources whose rising edge is the ramp (altered per sample
after `mc_source`, vcm ± vid/2). `.option reltol=1e-5`, `tran 50p`. Per decision the deck writes one row
(`echo` to a file per sample): the clk pin's vlat/2 crossing, vid and the common mode there, the applied
temperature, outp and outn at the end of the evaluation half period (t1 + (k−1)/fclk + 1/(2 fclk)), and at
the end of the reset before it latp − latn, sp − sn and the tail voltage; then `end <seed> <last time>`.
Python (`read_offset_rows`, `offset_trip`) refuses a missing, empty, garbled, truncated or stopped-early
file, a value the deck could not measure (each is set to 1e30 before its `meas`), a temperature, vcm or vid
not applied, an undecided decision (outputs not one ≥ 0.9 vdd and one ≤ 0.1 vdd), a decision falling as vid
rises (inputs or outputs swapped), more than one flip, and no flip.

### The same samples

ngspice draws each instance's mismatch (`AGAUSS` in the kit's `delvto`) in the order it instantiates the
devices: the deck instantiates the DUT x1, then the clk buffer, then the rstn buffer, as the xschem netlist
of `tb_offset.sch` does, and redraws per sample with `setseed <seed>; mc_source` (no `.option seed`); the
temperature is set after `mc_source` (`option temp=`, which `mc_source` forgets; measured: device vth and
id at ss −40 °C equal to a deck with `.temp -40`). Seeds come from the bench's records (each trip record
carries its seed). `tests/test_independent_offset.py` runs the bench (runner path, seeds 3–4) and prints
`delvto` of all 14 DUT devices and the 8 buffer devices at seed 4 in the bench's netlist and in this deck:
equal; with the DUT moved after the buffers, the first devices' draws differ. The extracted netlist
(X0..X17, nf=2 devices as two instances) draws other samples than the schematic on the same seeds (seed 2,
tt 27 °C, 0.70 V: −3.35 mV schematic, +9.15 mV extracted); both decks include the same DUT, so each view
compares its own samples.

### Numerics

- `reltol=1e-5` as in the bench (the offset bench's notes measured the default 1e-3 moving trip points by up to 1.7 mV). With
  it, this deck's trip points (0.025 mV ramp step, seeds 25–27, tt 27 °C, 1.00 V, schematic) at 50 ps /
  20 ps / 5 ps steps: 25.3125 / 25.3125 / 25.3625, 12.7375 / 12.6875 / 12.7125, 21.8875 / 21.8875 /
  21.9125 mV (≤ 0.05 mV apart; 22 s, 37 s, 97 s for the 3 samples of 42 decisions).
- ngspice stopped with "Timestep too small … trouble with node vin_n#branch" at the last clock falling edge
  (831.975 ns) in 118 of 120 samples of a 42-decision run (10 ps steps, default reltol) when the ramp's edge
  ended at the last decision; shifting t1 by 1.3 ps or ending the ramp after the stop time both ran. The deck ends the
  ramp one period after the stop time (the input sources have one breakpoint in the run). A run that still
  stops early is refused (its end line's time is short), never read as a figure. None of the 1200 samples run since (below) stopped.

### What continuous clocking adds (measured)

- Memory of the previous decision: up and down ramps (0.01 mV steps) on the same samples flip at the same vid
  within one step: tt 27 °C 0.70 V schematic seeds 1, 2, 7 and tt 27 °C 1.00 V extracted seeds 5, 8, 10:
  differences 0, 0, 0, 0, 0, 0.01 mV. At the end of the 10 ns reset, latp − latn stays within 12 µV and
  sp − sn within 0.2 mV, both the same (within ~2 µV) before and after the flip: a static mismatch residue,
  not the previous decision.
- Memory of the previous cycle: the tail node has no reset device; in continuous clocking it is at
  0.32 V (tt 27 °C, 0.70 V) / 0.58 V (1.00 V) at the clock edge, against 0.60 / 0.85 V at the DC operating
  point the bench starts every step from (0.24 / 0.50 V against 0.47–0.48 / 0.72–0.73 V at ss −40 °C). The first
  decision after reset and a decision in continuous clocking therefore trip at different vids. With a
  0.025 mV ramp (10 seeds × 12 points below, 120 samples): continuous − bench at vcm 0.70 V −0.06 to +0.11 mV
  (incl. the bench's ±0.05 mV bracket), at 1.00 V −0.31 to +0.49 mV (mean +0.07, standard deviation 0.17 mV;
  correlation with the trip point −0.5, about −1 % of it, the rest scattered).
  For the datasheet: the bench's trip points are those of a first decision from reset; in continuous
  operation a sample trips up to ~0.75 mV elsewhere at vcm 1.00 V, and the population figure moves by at
  most 0.44 mV (1.5 %, table below).

### Window, step, tolerances (derived)

- Per sample: |independent − reported| ≤ 1.4 mV = 0.05 mV (half the bench's 0.1 mV bracket) + 0.15 mV (half
  this deck's 0.3 mV step; the ramp moves 0.015 mV during the ~1 ns between the clk edge and the decision,
  counted in it) + 1.2 mV for the cycle memory above (largest measured 0.70 mV at 0.2 mV steps / 0.75 mV at
  0.3 mV steps over 480 samples; standard deviation ≤ 0.29 mV at vcm 1.00 V: 1.2 mV ≈ 4 of them). The
  window ±1.5 mV holds every correct flip (≤ 1.25 mV from the centre); a flip inside it but past 1.4 mV
  fails as "differ by … past ±1.4 mV".
- Population (n samples; e_i = independent − reported): mean moves by mean(e), σ (n − 1) by at most std(e),
  |mean| + 3σ by at most |mean(e)| + 3 std(e). Measured over 40 samples at each of 12 points: |mean(e)| ≤
  0.11 mV, |Δσ| ≤ 0.15 mV; tolerances 0.3 mV on the signed mean, 0.5 mV on σ, 1.8 mV on the figure, each
  capped by what the per-sample tolerance bounds (1.4 mV, 1.42 mV, 5.65 mV for n = 40;
  `offset_bounds`, tested on 2000 random cases).
- What they catch: a factor 2 on the figure (smallest figure 12 mV: 6 mV ≫ 1.8 mV), σ without its factor 3
  (2σ ≥ 8 mV), a sign flip of the mean when |mean| > 0.15 mV (the measured 40-sample means: +0.74 to +3.96 mV
  except extracted tt 27 / ss −40 / ff 85 °C at 1.00 V: +0.09, −0.04, +0.55 mV; below 0.15 mV a flipped sign
  moves the figure by less than 0.3 mV). Per sample a factor of 2 fails when |trip| > 1.4 mV and a sign error
  when |trip| > 0.7 mV. The σ tolerance was measured with n = 40; with n < 8 the sample std(e) is noisier.

### Validation (runner path for the bench, `independent.run` + `compare` + `agreement_check`)

40 samples (seeds 1–40) at the CI conditions, both views: `run_runner(comparator.yaml, …, corner, temperature,
params=["offset"], conditions={"samples": [40]})` per corner (and `--dut` the extracted netlist), then
`independent.run("offset", view, dut, "sky130A", points, {vdd, vlat, t_dR, cload, fclk, samples:
offset_samples(records)}, wd, 2)`, `compare`, `agreement_check` (scripts <scratch folder>, full_ind.py):
all 480 samples and all 36 population figures pass.

| view | point | max \|e\| | figure bench / independent | mean bench / ind. | σ bench / ind. (mV) |
| --- | --- | --- | --- | --- | --- |
| schematic | tt 27 °C 0.70 V | 0.15 | 16.11 / 16.14 | +1.23 / +1.27 | 4.96 / 4.96 |
| schematic | tt 27 °C 1.00 V | 0.75 | 29.99 / 29.55 | +3.50 / +3.47 | 8.83 / 8.69 |
| schematic | ss −40 °C 0.70 V | 0.15 | 15.53 / 15.54 | +1.06 / +1.08 | 4.82 / 4.82 |
| schematic | ss −40 °C 1.00 V | 0.75 | 27.69 / 27.38 | +3.29 / +3.30 | 8.13 / 8.03 |
| schematic | ff 85 °C 0.70 V | 0.15 | 17.11 / 17.11 | +1.49 / +1.50 | 5.21 / 5.20 |
| schematic | ff 85 °C 1.00 V | 0.45 | 34.98 / 34.62 | +3.96 / +3.93 | 10.34 / 10.23 |
| extracted | tt 27 °C 0.70 V | 0.15 | 15.75 / 15.78 | +0.76 / +0.76 | 5.00 / 5.01 |
| extracted | tt 27 °C 1.00 V | 0.45 | 32.88 / 32.54 | +0.09 / +0.20 | 10.93 / 10.78 |
| extracted | ss −40 °C 0.70 V | 0.15 | 14.94 / 14.88 | +0.75 / +0.75 | 4.73 / 4.71 |
| extracted | ss −40 °C 1.00 V | 0.45 | 29.97 / 29.74 | −0.04 / +0.04 | 9.98 / 9.90 |
| extracted | ff 85 °C 0.70 V | 0.15 | 16.92 / 16.89 | +0.89 / +0.89 | 5.34 / 5.33 |
| extracted | ff 85 °C 1.00 V | 0.45 | 37.58 / 37.41 | +0.55 / +0.63 | 12.34 / 12.26 |

(The independent figure is 0.2–0.4 mV lower at 1.00 V: the ~1 % smaller trip points of continuous clocking.)

### Cost

Per point one ngspice process (library load ~3 s, then per sample `mc_source` ~0.6 s and one 242 ns
transient). Measured at the 12 points above, 40 samples each: 52–62 s per process schematic, 63–74 s
extracted, i.e. 1.3–1.5 / 1.6–1.8 s per sample; 12 processes, 166 s + 209 s wall at 2 at once (≈ 730
core-seconds). The bench itself on the same points: 117 s + 141 s wall at -j 2. Full characterisation (18
points × 2 views × 40 samples): 36 processes, about 2200 core-seconds (estimate from the per-sample cost).
All 40 samples in CI; not run here: the six other corner × temperature points.

### Planted bench faults (tests/test_offset_faults.py; tt 27 °C, 0.70 V, seeds 1–4, 64 s wall)

Each patch to a copy of comparator/, the bench through the runner, the check centred on the copy's trip
points; the unpatched copy passes (4 samples, figure 15.34 / 15.30 mV, mean −0.325 / −0.325 mV).

| patch | bench writes | caught by |
| --- | --- | --- |
| offset_step_direction (vid stepped the wrong way) | trips ±0.05 mV | every sample: no flip inside the window |
| offset_step_not_halved | trips ±102.4 mV | every sample: no flip |
| offset_inputs_swapped (Vinp on inn, Vinn on inp) | ±409.55 mV (the bisection runs to its range end) | every sample: no flip |
| offset_trip_sign (trip = −(lo + hi)/2) | −trip | every sample: no flip; the mean |
| offset_sigma_without_3 (script: \|mean\| + σ) | figure 5.33 mV | figure only: differs by +9.97 mV past ±1.8 mV |
| offset_mean_sign_dropped (script: \|mean\|) | mean +0.325 mV | mean only: opposite signs, past ±0.3 mV |

### Tests

`tests/test_independent_offset.py`: levels; reading the bench's records; the deck's files (good.txt the
deck's own output, 11 damaged copies in tests/cases/offset_ind/); the trip point (flip, no flip either side,
two flips, falling flip, undecided and full decisions with outp/outn in both orders, values not measured or
not applied); compare on written records: each per-sample and population tolerance just past on each side
fails and just inside passes, factor 2, lost factor 3, lost sign, missing/doubled/None/garbled records,
condition and centre mismatch, a sample without independent trip point fails it and the population; the
summary's largest difference with unequal inputs in both orders; with ngspice: the same draws as the bench
and agreement on 2 samples (~30 s).

## τ, the regeneration time constant, two ways (issue 7)

Files: `ufcimlatch/tau.py`, `comparator/bench/tau_latch.spice`, `tests/test_tau.py`, `tests/cases/tau/*`,
`tests/faults/sky130_comparator_tau_{half_gm,c_of_sn}.patch`. No CACE parameter and no draft datasheet: the figure comes
from a hand-written deck run by `ufcimlatch.tau.run` (like the independent decks), for the sign-off to call.

Reference: Comparators in Nanometer CMOS Technology, Section 2.1 (eq. 2.1–2.3: dΔu/dt = Δu (gm − 1/r)/C,
t_d = τ ln(ΔV_end/ΔV_0)), Section 2.2 (eq. 2.16, the latch below/above an input pair regenerates as in 2.2),
Section 2.4.2.1 (eq. 2.28–2.29, metastability).

### The deck `comparator/bench/tau_latch.spice` (one ngspice process per corner, every (temperature, vcm) in it)

Ideal clk and rstn at the pins (0 → vlat, 100 ps edges, clk at 0.2 ns, rstn t_dR = 100 ps later), vdd = vlat = 1.2 V,
10 fF on each output, models `libs.tech/combined/sky130.lib.spice <corner>` (no mismatch; nothing random, no seed).
Per condition:
1. **Trip point**: 14 transients (to 6 ns after the clk edge) bisect vid in ±8 mV (resolution 0.98 µV); each
   step's vid, latp − latn at the end and the run's end time go to a file that Python replays (the steps must be
   the rule's, each run must reach its stop time, the trip must not sit at the range end).
2. **Growth**: transients at vid = trip ± 0.1 mV and trip ± 1 mV (2 ps steps, 8 ns), latp − latn written with
   `wrdata` with probes of temperature, vcm, inp, inn, vlat (checked against the condition asked for).
3. **Metastable operating point**: `op` with clk = rstn = vlat (the sources' DC values), inp = inn = vcm and
   `.nodeset v(x1.latn)=v(x1.latp)=vlat/2`, which starts Newton on the unstable equilibrium (ngspice found the same
   point without it at tt, 27 °C on the schematic and on the wider-XM3 copy; the nodeset keeps it there, and a
   decided state is refused below). Balance stated per record (`parts.balance` = latp − latn): **exactly 0**
   in both views at all 27 conditions (the halves are equal at DC; the extracted netlist's asymmetry is in its wiring
   capacitance only). A copy with XM3 5 % wider (tests/cases/tau/comparator_xm3_wider.spice) sits at −3.1 mV, still
   the saddle (trip −0.58 mV, agreement passes). A point with |latp − latn| > 5 % of vlat is refused as a decided
   state. The input is not moved to force latn = latp on an unequal latch: at DC the input pair is in triode
   (sn ≈ 16 mV) and a secant search needed 0.16 V of vid to cancel 3.1 mV, which moves the point itself.
4. **Admittance** (the bookkeeping check): `ac` at 100 MHz with sn, sp, outp, outn at ac ground (1 F, altered
   from 1e-24 F), a unit current into latn, then into latp → the 2×2 Z matrix → Y = Z⁻¹; per node
   C_ac = Im(Y_nn − Y_no)/ω and (gm − 1/r)_ac = −Re(Y_nn − Y_no). With every other node grounded this is exactly
   the op model's G + jωC, assembled by ngspice itself.
5. **Poles**: `pz` (poles only) of the whole circuit linearised there; its single right-half-plane pole is 1/τ_pz
   (sn, sp, outputs free). Recorded, no part of the check; it splits the op-vs-transient difference (below).

### View 1: τ_op = C/(gm − 1/r) from the operating point (`op_values`)

- gm (node latn) = gm of the two devices with gate latp and channel on latn (XM3 nfet + XM5 pfet, or their
  extracted fingers), as BSIM4 reports it; 1/r = gds of every device with its channel on latn (XM3, XM5 and the
  reset pfet XM7). Record: mean of the latn and latp values.
- C (node latn) = dQ(latn)/dV(latn) − dQ(latn)/dV(latp) over all 18/15 devices and all netlist capacitors (a capacitor
  latn–latp counts twice, one to any other node once): the drains of XM3/XM5/XM7, the gates of XM4/XM6 and of the
  output inverter XM11/XM12, the extracted wiring C (4.79 fF per node in the extracted netlist, of which
  latn–latp 0.84 fF ×2, latn–vlat 1.09, latn–vss 0.95, latn–vdd 0.45, latn–sn 0.25). outp, sn held still.
- BSIM4 in ngspice 45 (measured on one device written both ways round, same bias): the intrinsic cXY
  (cgg, cgd, …, 16 of them) are given in the direction the device conducts (reported vds < 0 = conducts from the
  netlist's source: then d and s swap); cgso/cgdo/cgbo and capbd/capbs follow the netlist's terminals.
  `tests/test_tau.py::test_the_capacitance_comes_from_the_right_terminals` keeps this (and charge conservation).
- The reported gm is the intrinsic one: with the combined library's source/drain resistance (nrs, nrd × rsh) a single
  nfet's terminal gm (finite difference of id, and ac) was 87.60 µS against 89.05 µS reported (−1.6 %; 89.97 = 89.97
  with nrd = nrs = 0). The bookkeeping check therefore allows each point (gm + gmbs + gds)(Rs + Rd) of its worst
  latch device, Rs + Rd from the drop between the terminal vds and the reported one (0.5–4.8 % over the 54 points)
  + 0.5 %. Measured deviations: gm − 1/r at most 0.51 of that bound, C at most 0.16 of it.

### View 2: τ from the transient

- **Fit** (`fit_growth`): least-squares line of ln|latp − latn| against t between the first passage (after the clk
  pin's 50 % crossing) through 2 % and then 15 % of vlat (24 → 180 mV), at vid = trip ± 0.1 mV; τ_fit = mean of the
  two signs. Refused: no passage through the window (no growth, or decay), < 10 samples in it (a step), a sign change,
  a slope ≤ 0, a residual > 0.05 in ln (not an exponential). Window chosen from the local growth rate
  d ln|Δ|/dt (Δ = latp − latn) at vid = trip + 0.1 mV, all 54 points, as local τ / τ_fit:

  | \|Δ\| / vlat | 0.5 % | 1 % | 2 % | 5 % | 10 % | 15 % | 25 % | 40 % |
  | :-- | --: | --: | --: | --: | --: | --: | --: | --: |
  | least | 0.557 | 0.748 | 0.912 | 0.997 | 0.972 | 0.917 | 0.794 | 0.658 |
  | greatest | 1.032 | 1.009 | 1.009 | 1.015 | 1.009 | 1.028 | 1.097 | 1.352 |

  Below 2 % the common mode of latn/latp is still falling to the metastable point (slowest at ss, −40 °C: 0.696 V at
  1.2 %, 0.654 V at 4.8 %, the op 0.644 V); above 15 % the inverters leave their linear range (at ss, −40 °C, near
  threshold, the growth even speeds up). Largest fit residual in the window: 0.019 (ss, −40 °C); ≥ 105 samples.
  At ±1 mV the cold conditions regenerate during the common-mode fall and the fit fails (recorded, not used).
- **Delay slope** (`slope_tau`): delay = first time |Δ| reaches vlat/2 after the clk crossing; τ_slope = (t(0.1 mV) −
  t(1 mV))/ln 10 per sign, mean of the signs.
- **Datasheet curves** (`curve_tau`, `curves_from_records`): least squares of delay_od against ln(1/|vid|) over
  |vid| ≤ 0.5 mV. Run: `python3 -m ufcimlatch.bench runner -p overdrive_typ -p overdrive_slow --workdir <scratch folder> -j 2`
  (b03d668, schematic, 12 ngspice runs, 42 s wall). Delay per interval 0.1–0.5 / 0.5–1 / 1–5 mV: 119.3 / 115.7 /
  110.0 ps (tt, 27 °C, 0.85 V), 281.2 / 246.0 / 191.3 ps (ss, −40 °C, 0.70 V): the law holds to 0.5 mV; at 1 mV the
  slow curve is already 12 % off. τ_curve = 119.3 ps (τ_op 115.0, ρ 1.037) and 281.2 ps (τ_op 283.3, ρ 0.993).

### Measured

2026-12-17, b03d668 plus this work: `python3 -m ufcimlatch.tau --workdir W <27 × --cond c,T,vcm> -j 2 --json J`;
schematic = comparator/netlist/comparator.spice; extracted = `make pex OUT=<OUT>` → comparator.pex.spice, with
`--view extracted --dut`; 8 shared cores, 2 ngspice processes at once. Every point passes the check.

| view | corner | T (°C) | vcm (V) | tau_op (ps) | tau_fit (ps) | tau_slope (ps) | tau_pz (ps) | fit/op | slope/op | pz/op | gm (µS) | 1/r (µS) | C (fF) | of it netlist C (fF) | C_ac (fF) | trip (mV) |
| :-- | :-- | --: | --: | --: | --: | --: | --: | --: | --: | --: | --: | --: | --: | --: | --: | --: |
| schematic | tt | -40 | 0.70 | 139.9 | 158.5 | 156.3 | 154.0 | 1.133 | 1.117 | 1.101 | 97.6 | 3.72 | 13.14 | 0.00 | 13.11 | +0.000 |
| schematic | tt | -40 | 0.85 | 137.6 | 150.3 | 149.3 | 146.7 | 1.092 | 1.085 | 1.066 | 99.7 | 3.79 | 13.19 | 0.00 | 13.16 | -0.000 |
| schematic | tt | -40 | 1.00 | 137.0 | 148.2 | 148.1 | 144.6 | 1.082 | 1.082 | 1.056 | 100.2 | 3.82 | 13.21 | 0.00 | 13.17 | -0.000 |
| schematic | tt | 27 | 0.70 | 117.3 | 137.5 | 137.3 | 134.0 | 1.173 | 1.171 | 1.143 | 137.3 | 6.00 | 15.39 | 0.00 | 15.32 | +0.000 |
| schematic | tt | 27 | 0.85 | 115.0 | 128.9 | 129.2 | 125.9 | 1.121 | 1.123 | 1.095 | 140.5 | 6.15 | 15.45 | 0.00 | 15.38 | -0.000 |
| schematic | tt | 27 | 1.00 | 114.3 | 125.9 | 126.3 | 123.2 | 1.102 | 1.105 | 1.078 | 141.6 | 6.20 | 15.47 | 0.00 | 15.40 | +0.000 |
| schematic | tt | 85 | 0.70 | 113.7 | 135.9 | 135.5 | 134.3 | 1.195 | 1.192 | 1.182 | 153.5 | 8.24 | 16.51 | 0.00 | 16.42 | -0.000 |
| schematic | tt | 85 | 0.85 | 110.8 | 126.4 | 126.5 | 124.0 | 1.141 | 1.141 | 1.118 | 157.3 | 8.46 | 16.50 | 0.00 | 16.40 | -0.000 |
| schematic | tt | 85 | 1.00 | 109.9 | 122.9 | 123.1 | 120.5 | 1.118 | 1.119 | 1.096 | 158.7 | 8.54 | 16.50 | 0.00 | 16.41 | -0.000 |
| schematic | ss | -40 | 0.70 | 283.3 | 294.6 | 284.7 | 301.1 | 1.040 | 1.005 | 1.063 | 41.4 | 1.52 | 11.31 | 0.00 | 11.30 | +0.000 |
| schematic | ss | -40 | 0.85 | 279.7 | 285.8 | 279.4 | 291.5 | 1.022 | 0.999 | 1.042 | 42.0 | 1.54 | 11.32 | 0.00 | 11.31 | -0.000 |
| schematic | ss | -40 | 1.00 | 278.8 | 288.2 | 287.9 | 289.1 | 1.034 | 1.033 | 1.037 | 42.2 | 1.54 | 11.32 | 0.00 | 11.32 | -0.000 |
| schematic | ss | 27 | 0.70 | 164.0 | 186.8 | 185.3 | 181.2 | 1.139 | 1.130 | 1.105 | 86.4 | 3.33 | 13.62 | 0.00 | 13.59 | -0.000 |
| schematic | ss | 27 | 0.85 | 161.1 | 176.9 | 176.6 | 172.4 | 1.098 | 1.096 | 1.070 | 88.3 | 3.40 | 13.67 | 0.00 | 13.64 | -0.000 |
| schematic | ss | 27 | 1.00 | 160.3 | 173.9 | 174.3 | 169.6 | 1.085 | 1.088 | 1.058 | 88.8 | 3.42 | 13.69 | 0.00 | 13.66 | +0.000 |
| schematic | ss | 85 | 0.70 | 141.4 | 165.2 | 164.6 | 160.9 | 1.169 | 1.164 | 1.138 | 112.3 | 4.87 | 15.19 | 0.00 | 15.14 | -0.000 |
| schematic | ss | 85 | 0.85 | 138.4 | 155.0 | 155.1 | 151.1 | 1.120 | 1.121 | 1.092 | 115.1 | 4.99 | 15.23 | 0.00 | 15.17 | -0.000 |
| schematic | ss | 85 | 1.00 | 137.4 | 151.4 | 151.8 | 147.8 | 1.102 | 1.104 | 1.075 | 116.0 | 5.04 | 15.25 | 0.00 | 15.19 | +0.000 |
| schematic | ff | -40 | 0.70 | 97.3 | 114.1 | 114.0 | 111.3 | 1.172 | 1.172 | 1.143 | 165.8 | 7.04 | 15.44 | 0.00 | 15.36 | -0.000 |
| schematic | ff | -40 | 0.85 | 95.6 | 106.7 | 107.1 | 104.5 | 1.117 | 1.120 | 1.094 | 169.6 | 7.21 | 15.52 | 0.00 | 15.43 | +0.000 |
| schematic | ff | -40 | 1.00 | 95.1 | 104.5 | 105.0 | 102.4 | 1.099 | 1.104 | 1.077 | 170.8 | 7.26 | 15.55 | 0.00 | 15.46 | +0.000 |
| schematic | ff | 27 | 0.70 | 95.0 | 114.2 | 114.1 | 112.7 | 1.202 | 1.201 | 1.186 | 187.2 | 9.99 | 16.84 | 0.00 | 16.72 | +0.000 |
| schematic | ff | 27 | 0.85 | 92.8 | 106.0 | 106.2 | 104.0 | 1.142 | 1.145 | 1.121 | 191.7 | 10.24 | 16.84 | 0.00 | 16.72 | -0.000 |
| schematic | ff | 27 | 1.00 | 92.1 | 103.1 | 103.3 | 101.2 | 1.119 | 1.122 | 1.098 | 193.2 | 10.34 | 16.85 | 0.00 | 16.73 | +0.000 |
| schematic | ff | 85 | 0.70 | 98.2 | 120.4 | 120.0 | 119.7 | 1.226 | 1.222 | 1.219 | 191.4 | 13.74 | 17.45 | 0.00 | 17.33 | -0.000 |
| schematic | ff | 85 | 0.85 | 95.6 | 111.0 | 110.9 | 109.7 | 1.162 | 1.161 | 1.148 | 196.3 | 14.06 | 17.41 | 0.00 | 17.29 | -0.000 |
| schematic | ff | 85 | 1.00 | 94.6 | 107.5 | 106.8 | 105.9 | 1.136 | 1.129 | 1.119 | 198.1 | 14.19 | 17.40 | 0.00 | 17.27 | -0.000 |
| extracted | tt | -40 | 0.70 | 190.0 | 213.8 | 211.8 | 210.6 | 1.125 | 1.115 | 1.108 | 98.2 | 3.74 | 17.95 | 4.79 | 17.93 | -0.214 |
| extracted | tt | -40 | 0.85 | 186.6 | 202.4 | 201.9 | 199.7 | 1.085 | 1.082 | 1.070 | 100.3 | 3.82 | 18.00 | 4.79 | 17.99 | -0.807 |
| extracted | tt | -40 | 1.00 | 185.7 | 199.5 | 200.0 | 196.5 | 1.074 | 1.077 | 1.059 | 100.9 | 3.84 | 18.02 | 4.79 | 18.00 | -2.271 |
| extracted | tt | 27 | 0.70 | 152.9 | 178.6 | 178.4 | 175.8 | 1.168 | 1.167 | 1.150 | 138.2 | 6.04 | 20.21 | 4.79 | 20.18 | -0.283 |
| extracted | tt | 27 | 0.85 | 149.8 | 167.1 | 167.4 | 164.6 | 1.115 | 1.118 | 1.099 | 141.5 | 6.19 | 20.27 | 4.79 | 20.23 | -0.960 |
| extracted | tt | 27 | 1.00 | 148.8 | 163.2 | 163.5 | 160.8 | 1.097 | 1.099 | 1.081 | 142.6 | 6.24 | 20.29 | 4.79 | 20.26 | -2.467 |
| extracted | tt | 85 | 0.70 | 145.7 | 173.7 | 173.3 | 172.6 | 1.192 | 1.189 | 1.185 | 154.6 | 8.29 | 21.32 | 4.79 | 21.27 | -0.320 |
| extracted | tt | 85 | 0.85 | 142.1 | 161.4 | 161.4 | 159.3 | 1.136 | 1.136 | 1.121 | 158.5 | 8.51 | 21.31 | 4.79 | 21.26 | -1.029 |
| extracted | tt | 85 | 1.00 | 140.9 | 156.9 | 156.9 | 154.8 | 1.113 | 1.113 | 1.098 | 159.9 | 8.59 | 21.32 | 4.79 | 21.27 | -2.506 |
| extracted | ss | -40 | 0.70 | 402.4 | 417.3 | 405.7 | 430.4 | 1.037 | 1.008 | 1.070 | 41.5 | 1.52 | 16.10 | 4.79 | 16.10 | -0.190 |
| extracted | ss | -40 | 0.85 | 396.9 | 405.5 | 400.7 | 415.8 | 1.022 | 1.009 | 1.047 | 42.1 | 1.54 | 16.12 | 4.79 | 16.11 | -0.748 |
| extracted | ss | -40 | 1.00 | 395.6 | 406.7 | 411.1 | 412.0 | 1.028 | 1.039 | 1.041 | 42.3 | 1.55 | 16.12 | 4.79 | 16.12 | -2.291 |
| extracted | ss | 27 | 0.70 | 220.8 | 250.2 | 248.9 | 245.8 | 1.133 | 1.127 | 1.113 | 86.8 | 3.35 | 18.43 | 4.79 | 18.41 | -0.258 |
| extracted | ss | 27 | 0.85 | 216.6 | 236.4 | 236.6 | 232.9 | 1.091 | 1.092 | 1.075 | 88.7 | 3.42 | 18.48 | 4.79 | 18.46 | -0.912 |
| extracted | ss | 27 | 1.00 | 215.4 | 232.3 | 233.2 | 228.8 | 1.079 | 1.083 | 1.062 | 89.3 | 3.44 | 18.49 | 4.79 | 18.48 | -2.484 |
| extracted | ss | 85 | 0.70 | 185.1 | 215.6 | 215.0 | 212.1 | 1.165 | 1.162 | 1.146 | 112.9 | 4.89 | 20.00 | 4.79 | 19.97 | -0.308 |
| extracted | ss | 85 | 0.85 | 181.0 | 201.8 | 202.0 | 198.6 | 1.115 | 1.116 | 1.097 | 115.8 | 5.02 | 20.04 | 4.79 | 20.01 | -1.003 |
| extracted | ss | 85 | 1.00 | 179.7 | 197.1 | 196.9 | 194.0 | 1.097 | 1.096 | 1.079 | 116.7 | 5.06 | 20.06 | 4.79 | 20.03 | -2.563 |
| extracted | ff | -40 | 0.70 | 126.6 | 147.7 | 147.7 | 145.5 | 1.167 | 1.166 | 1.149 | 167.2 | 7.09 | 20.27 | 4.79 | 20.23 | -0.240 |
| extracted | ff | -40 | 0.85 | 124.2 | 138.0 | 138.4 | 136.1 | 1.111 | 1.114 | 1.096 | 171.1 | 7.27 | 20.35 | 4.79 | 20.31 | -0.845 |
| extracted | ff | -40 | 1.00 | 123.5 | 135.0 | 135.4 | 133.2 | 1.093 | 1.096 | 1.078 | 172.3 | 7.32 | 20.38 | 4.79 | 20.33 | -2.176 |
| extracted | ff | 27 | 0.70 | 121.1 | 144.9 | 144.9 | 143.9 | 1.197 | 1.196 | 1.188 | 188.9 | 10.06 | 21.65 | 4.79 | 21.59 | -0.298 |
| extracted | ff | 27 | 0.85 | 118.3 | 134.5 | 134.7 | 132.8 | 1.137 | 1.138 | 1.123 | 193.4 | 10.32 | 21.66 | 4.79 | 21.60 | -0.982 |
| extracted | ff | 27 | 1.00 | 117.4 | 130.7 | 130.8 | 129.1 | 1.113 | 1.114 | 1.099 | 195.0 | 10.41 | 21.67 | 4.79 | 21.61 | -2.387 |
| extracted | ff | 85 | 0.70 | 124.1 | 151.6 | 151.1 | 151.0 | 1.222 | 1.218 | 1.217 | 193.2 | 13.79 | 22.25 | 4.79 | 22.20 | -0.308 |
| extracted | ff | 85 | 0.85 | 120.8 | 139.7 | 140.1 | 138.5 | 1.156 | 1.160 | 1.147 | 198.0 | 14.12 | 22.22 | 4.79 | 22.16 | -1.017 |
| extracted | ff | 85 | 1.00 | 119.6 | 135.2 | 134.9 | 133.8 | 1.130 | 1.128 | 1.118 | 199.9 | 14.24 | 22.21 | 4.79 | 22.14 | -2.412 |

trip = the transient trip point (vid at which the decision flips, ideal clk/rstn): 0 within the 0.98 µV resolution in the
schematic; −0.19 to −2.56 mV in the extracted netlist, growing with vcm (about −0.25, −0.9, −2.4 mV at 0.70, 0.85,
1.00 V) — the layout's systematic (capacitive) offset, seen by this deck without any mismatch model.

### The agreement and its tolerance (`agreement(records, tol=TOL)`)

ρ = τ_transient / τ_op (τ_fit, τ_slope, and τ_curve where a curve is given) must lie in 1/(1 + 0.11) … 1 + 0.35
(0.901 … 1.350); and per node the op's C and gm − 1/r must match the admittance within the point's series bound + 0.5 %.
Derivation: ρ = (τ_pz/τ_op) · (τ_fit/τ_pz).
- τ_pz/τ_op = 1.037 … 1.219: what the op model of the book holds still. sn/sp are not ac ground (XM3/XM4 are
  degenerated by the triode input pair: worst at vcm 0.70 V, hot and fast, where the pair carries least current);
  the output inverter's Miller capacitance (its output moves, with 10 fF load); the series resistance above. All of
  these slow the real latch: τ_pz > τ_op at every point.
- τ_fit/τ_pz = 0.969 … 1.031: the large signal (the common mode still settling, the inverters' curvature;
  faster than linear near threshold at ss, −40 °C, hence ρ slightly below the small-signal value there).
- τ_slope/τ_fit = 0.966 … 1.011; τ_curve/τ_op 0.993 and 1.037.
Over all 54 points and the two curves, ρ runs from 0.993 (τ_curve, ss, −40 °C, 0.70 V) to 1.226 (τ_fit, ff, 85 °C,
0.70 V, schematic). Band = that spread with 10 % margin each side, rounded outwards (0.903 → 1/1.11, 1.349 → 1.35).
Asymmetric because every effect left out slows the latch except the near-threshold curvature (≤ 3 %).
What it catches, both views: half gm → τ_op ×2.1–2.2, ρ 0.50–0.57; a planted C from the wrong node (below).

### Planted errors (patches to a copy of ufcimlatch/tau.py, run on the same simulation files as the unpatched copy)

- `sky130_comparator_tau_half_gm`: gm of the cross-coupled pair halved. tt, 27 °C: τ_op 115.0 → 241 ps, ρ_fit 0.535,
  ρ_slope 0.536, gm − 1/r −51.5 % off the admittance (allowed ±3.8 %); ss, −40 °C, 0.70 V: ρ 0.500 / 0.483, −51.7 %
  (±1.5 %). Both parts of the check fail, the test asserts both reasons.
- `sky130_comparator_tau_c_of_sn`: C summed on sn/sp instead of latn/latp. C(sn) 17.19 fF against C_ac(latn) 15.38 fF
  at tt, 27 °C (+11.8 %, past ±3.8 %); 16.69 against 11.30 fF at ss, −40 °C, 0.70 V (+47.7 %, and ρ_fit 1.040 →
  0.704, past 0.901). Limit: on this design C(sn) is close to C(latn) at some conditions (input pair W 6 µm in
  triode on sn; latch devices W 1–2 µm on latn): C(sn)/C(latn) runs from 0.89 (ff, 85 °C, 0.70 V, extracted) to 1.56
  (ss, −40 °C, 1.00 V, schematic). At 12 of the 54 points (ff at 27/85 °C and at −40 °C 0.70 V, tt at 85 °C, tt 27 °C
  0.70 V extracted) the wrong C is within both the bookkeeping tolerance and the τ band; the τ band alone catches it at 12
  points (ss −40 °C in both views, tt −40 °C and ss 27 °C in the schematic, ff 85 °C 0.70 V extracted), the bookkeeping
  check at 42. Over the 9 or 27 conditions of a view, and at the test's two conditions, the check fails as it must.
- Test: `tests/test_tau.py` runs the deck once (schematic, tt 27 °C 0.85 V and ss −40 °C 0.70 V), then
  `tau.run(..., simulate=False)` from a patched and an unpatched copy of the package (subprocess, PYTHONPATH = the copy).

### Metastability (`metastability(tau, delay, sigma_offset, sigma_noise, fclk=50e6, v_delay=5e-3, mean_offset=0)`)

Law: t_d(v) = t_d(5 mV) + τ ln(5 mV/|v|) (eq. 2.3, the slope measured above). Time left t_left = 1/(2 fclk) − t_d(5 mV);
a decision is not complete in the evaluation half-period when |v| < v_m = 5 mV · exp(−t_left/τ).
Input model: v (input relative to the trip point) Gaussian, mean −mean_offset, σ = √(σ_offset² + σ_noise²) (offset row's
sample σ, not its |mean| + 3σ figure; noise row's σ); P = Φ((v_m − μ)/σ) − Φ((−v_m − μ)/σ) ≈ 2 v_m φ(μ/σ)/σ. Rate =
fclk · P. Also returned: the uniform-input form of eq. 2.29, P_u = 2 v_m / v_range (v_range default 1.2 V), and the
book's own exp(−T/(2τ)) (no delay term). Everything is also given as log10 (v_m underflows at tt).
Illustration only (σ_offset 5 mV, σ_noise 0.5 mV are placeholders until the offset and noise rows exist; τ = the
larger of τ_fit, τ_slope, τ_op; delay from the datasheet's delay row at b03d668):

| view | condition | τ (ps) | t_d(5 mV) (ns) | t_left (ns) | v_m (V) | P per decision | rate (1/s) | P uniform 1.2 V | book exp(−T/2τ) |
| :-- | :-- | --: | --: | --: | --: | --: | --: | --: | --: |
| schematic | tt, 27 °C, 0.85 V | 129.2 | 0.673 | 9.327 | 1e−33.7 | 1e−31.5 | 1e−23.8 | 1e−33.4 | 1e−33.6 |
| schematic | ss, −40 °C, 0.70 V | 294.6 | 1.037 | 8.963 | 1e−15.5 | 1e−13.3 | 1e−5.6 | 1e−15.3 | 1e−14.7 |
| extracted | tt, 27 °C, 0.85 V | 167.4 | 0.855 | 9.145 | 1e−26.0 | 1e−23.8 | 1e−16.1 | 1e−25.8 | 1e−25.9 |
| extracted | ss, −40 °C, 0.70 V | 417.3 | 1.384 | 8.616 | 1e−11.3 | 1e−9.1 | 1e−1.4 | 1e−11.0 | 1e−10.4 |

At the slowest extracted condition that is one unfinished decision in ~1.2e9 (about one every 23 s at 50 MHz) for
σ = 5 mV; P scales as 1/σ. The delay row's figure at each condition (the sign-off has it) is the one to plug in.

### Cost (measured on this machine, 8 shared cores, one thread per ngspice, 2 processes at once)

- Per process: ~6 s library load; per condition 14 + 4 transients, 1 op, 2 ac, 1 pz: 3.3 s (schematic), 4–5 s (extracted).
- All 27 conditions, schematic: 3 processes (tt, ss, ff; 35.6 / 41.3 / 34.6 s), 72.3 s wall. Extracted: 41.6 / 46.4 /
  55.5 s, 99.2 s wall. 9 conditions at one vcm: about a third of that per process, same process count.
- `tests/test_tau.py`: 54 tests, 3 ngspice processes (schematic tt and ss, the wider-XM3 copy at tt), 19–25 s wall.


### Not done / open

- No CACE parameter for τ: a hand-written deck that the sign-off runs (like the independent decks).
- The metastability numbers above use placeholder σ values; the sign-off computes the rate from the measured rows (the datasheet's Metastability section).
- `pz` is recorded but not gated; if a future netlist makes `pz` fail, τ_pz is None and nothing else changes.
- Supply variation (vdd/vlat 1.08–1.32 V) and mismatch samples were not run through the τ deck; the band's lower
  margin (the near-threshold side) is the one such runs would test first.

### Noise sources: `ufcimlatch/noise.py`, `comparator/bench/noise_*.spice`

(Runs of 2026-12-17 on the working tree over commit b03d668,
8 cores shared, at most 2 ngspice processes at once, one thread each; `.spiceinit` as comparator/bench/spiceinit.)

ngspice adds no device noise in a transient, so the noise bench runs a copy of the DUT with one added noise
current per device, sized from `.noise` (the approach of Comparators in Nanometer CMOS Technology,
Section 2.4.1: thermal and 1/f noise of each MOS device, combined to an input-referred Gaussian).

#### Sizing (`noise.size`, deck `noise_size.spice`, one ngspice process per condition, 6 to 7 s)

- Operating points, DUT at DC, vdd = vlat = 1.2 V, inp = inn = vcm:
  - evaluation devices (tail, input pair, latch nfets and pfets): clk = rstn = vlat, at the balanced point:
    a `.nodeset` starts latn and latp at vlat/2 and the DC solution found is the symmetric one. |latp − latn| and
    |sp − sn| were 0 to the 9 digits `wrdata` prints at all 54 sizings (27 conditions × 2 views); the limit is
    1 mV (`BAL_TOL`), and a DUT with XM3 at twice the W of XM4 is refused (test);
  - reset pfets: clk = rstn = 0 (Vds = 0, about 1 pA).
- Each sized device is copied (its own instance line: model, W, L, nf, m and every other parameter) and held at
  its terminal voltages by ideal sources; the copy's current must equal the device's in the DUT within 1 %
  (+1 nA), else the sizing fails. The drain goes through a 0 V ammeter into a noiseless 1 Ω CCVS: `.noise` of its
  output is the short-circuit drain-current PSD (A²/Hz). A noiseless 1 Ω resistor load (`noisy=0`) read through
  its AC impedance gives the same within 0.1 % (test `test_ccvs_reading_equals_the_noiseless_resistor_reading`).
- ngspice's per-device vectors separate the 1/f part (`...1overf`); the source carries the white part (total − 1/f)
  at 1 GHz. A ~1 ns decision sees 0.1 to 3 GHz: the white part varies by at most 1.0 % over that band (schematic,
  ss; extracted 0.5 %). It rises above 10 GHz (reset pfets ×1.09 at 10 GHz, ×1.9 at 30 GHz), outside the band.
- 1/f: share of a decision's variance = ∫ S_1/f sinc²(π f T) df from 1/T_obs over S_white/(2T), T = 1 ns,
  T_obs = 10 µs (500 decisions at 50 MHz). Largest 3.1 % (latch pfets, ff −40 °C, both views), latch nfets
  ≤ 0.3 %, tail and input pair ≤ 0.02 %. Corners (1/f = white): latch pfets about 0.9 MHz, latch nfets 0.16 MHz,
  tail 22 kHz, input pair 9 kHz (tt 27 °C). Not modelled in the transient.
- The four output inverters get no source: they switch after latn/latp have regenerated and their drains feed
  nothing back into the latch.

PSD per device (A²/Hz, white at 1 GHz; extracted: the two fingers of a device summed; reset: each device):

| view, corner, temp, vcm | latn = latp, sn | I per side | tail | input | latch n | latch p | reset |
| :-- | :-- | --: | --: | --: | --: | --: | --: |
| schematic tt 27 °C 0.85 V | 0.6899 V, 15.7 mV | 6.92 µA | 2.42e-23 | 1.41e-23 | 2.62e-24 | 6.56e-25 | 1.66e-24 |
| schematic ss −40 °C 0.70 V | 0.6443 V, 3.7 mV | 1.09 µA | 2.17e-23 | 4.72e-24 | 4.49e-25 | 1.13e-25 | 1.15e-24 |
| schematic ff 85 °C 1.00 V | 0.7281 V, 33.4 mV | 15.4 µA | 2.65e-23 | 2.18e-23 | 4.66e-24 | 1.10e-24 | 2.15e-24 |
| extracted tt 27 °C 0.85 V | 0.6896 V, 15.2 mV | 7.00 µA | 2.59e-23 | 1.45e-23 | 2.68e-24 | 6.72e-25 | 1.79e-24 |
| extracted ss −40 °C 0.70 V | 0.6442 V, 3.6 mV | 1.10 µA | 2.35e-23 | 4.75e-24 | 4.53e-25 | 1.14e-25 | 1.22e-24 |
| extracted ff 85 °C 1.00 V | 0.7273 V, 32.3 mV | 15.7 µA | 2.84e-23 | 2.27e-23 | 4.81e-24 | 1.13e-24 | 2.33e-24 |

At the balanced point the input pair and the tail are in triode (sn 2 to 50 mV): their PSD is about the channel's
4kT·g_ds. The reset pfets at Vds = 0: 0.70 × 4kT·g_ds (tt 27 °C, the model's value). All 54 sizings:
`N.size(dut, {"corner": c, "temperature": t, "vcm": v, "vlat": 1.2}, workdir)` for c in tt ss ff, t in −40 27 85,
v in 0.70 0.85 1.00, schematic (comparator/netlist/comparator.spice) and extracted (`make pex OUT=<OUT>`,
comparator.pex.spice): 194 s wall, 2 at once.

#### Noisy DUT (`noise.noisy_netlist`, `noise.bench_dut`)

Per sized device, inside a copy of `.subckt comparator` (same pins):
`vnz_<dev> nz_<dev> vss dc 0 trrandom(2 ts 0.382·ts 1 0)` and
`bnz_<dev> <d> <s> I = sqrt(PSD/(2 ts)) · v(nz_<dev>,vss) · gate`, gate `v(clk)/v(vlat)` (evaluation devices) or
`1 − v(rstn)/v(vlat)` (reset pfets); `.option seed=<seed>` after `.ends`. ts = 10 ps (sinc² 0.97 at 10 GHz).
A Gaussian sequence of variance σ² held for ts has the one-sided PSD 2σ²ts·sinc²(π f ts) (test with numpy draws,
within 5 %), hence σ = sqrt(PSD/(2 ts)). Measured on trrandom: 4 × 10⁵ draws per stream at seeds 1, 2, 3, 7:
variance 0.998 to 1.002, lag-1 correlation and cross-correlation under 0.003; bit-identical reruns.
Found while building it: a stream step on the same instant as a pulse corner stopped a transient ("timestep too
small" at a clk edge at 1 ns with steps at multiples of 10 ps), hence the 0.382·ts offset; a clipped gate
(max/min) made the transient 18 % slower (40 s against 34 s on the probe below), hence the linear gate.
Cost (probe, tt 27 °C, inp = inn, ideal clk/rstn pulses, 50 MHz, 20 decisions, `tran 5p 401n`): noiseless 19.3 s
(80.7k points), noisy 33.9 s (201k points). The bench hook: first call at a condition 7.5 s, cached 0.5 s.

#### Static-case check (`noise.static_check`, deck `noise_static.spice`)

Every sized device alone at its operating point with the source lines `noisy_netlist` writes (the same function),
its drain on a noiseless R_L = 2 kΩ to a source at V_d + I_d·R_L and C_L = 150 ps·(1/R_L + g_ds) (band about
1.06 GHz). Transient 2 µs (held streams, seed 1, no device noise) against `.noise` of the same node: variance
ratio var_tran / ∫ S_out,white(f)·sinc²(π f ts) df. The samples (linearize) fall every 1.618·ts, no multiple of
ts: samples at one phase of the holds read 4 to 6 % low on the fast nodes. Tolerance ±10 % = 4 statistical
errors (each 1.0 to 1.5 %, from 40 batch variances; above 2 % the device is undecided and fails) + 3.5 % for the
rise of `.noise`'s PSD above 10 GHz that the white source does not carry (at most 3.3 %, reported per device as
`above_band`) + 0.5 %. A source of twice the PSD (tests/faults/sky130_comparator_noise_source_twice.patch:
sqrt(PSD/ts)) gives ratios 1.934 to 2.027 and fails; the unpatched copy 0.967 to 1.014 (tt 27 °C, schematic).

| view, condition | devices | ratio min..max | stat. error max | above_band max | hold sinc² factor | wall |
| :-- | --: | :-- | --: | --: | :-- | --: |
| schematic tt 27 °C 0.85 V | 11 | 0.967..1.014 | 1.5 % | 2.4 % | 0.96..0.98 | 105 s |
| schematic ss −40 °C 0.70 V | 11 | 0.963..1.014 | 1.5 % | 3.3 % | 0.945..0.985 | 102 s |
| schematic ff 85 °C 1.00 V | 11 | 0.969..1.013 | 1.5 % | 2.2 % | 0.964..0.984 | 80 s |
| extracted tt 27 °C 0.85 V | 14 | 0.976..1.024 | 1.5 % | 1.2 % | 0.971..0.985 | 123 s |
| extracted ss −40 °C 0.70 V | 14 | 0.962..1.024 | 1.5 % | 1.8 % | 0.963..0.985 | 110 s |
| extracted ff 85 °C 1.00 V | 14 | 0.977..1.024 | 1.5 % | 1.1 % | 0.972..0.985 | 190 s |

Command per row: `N.static_check(dut, {"corner": c, "temperature": t, "vcm": v, "vlat": 1.2}, workdir,
view=view, seed=1)` (sizing + static deck: 2 ngspice processes; the wall times include other jobs on the machine).

#### Where the DC sizing is off (`noise.trajectory`, decks `noise_traj.spice`, `noise_points.spice`)

A balanced noiseless evaluation (inp = inn, ideal 50 ps clk edge, rstn 100 ps later) and copies of the
evaluation devices at its node voltages: PSD / DC-sized PSD at times after the clk edge (schematic):

| condition | device | 100 ps | 150 | 200 | 300 | 400 | 600 | 1000 ps |
| :-- | :-- | --: | --: | --: | --: | --: | --: | --: |
| tt 27 °C 0.85 V | input pair | 1.30 | 1.14 | 0.89 | 0.92 | 0.97 | 1.00 | 1.00 |
| | tail | 1.07 | 1.06 | 1.05 | 1.02 | 1.01 | 1.00 | 1.00 |
| | latch nfets | 0 | 1.82 | 1.87 | 1.49 | 1.24 | 1.06 | 1.01 |
| | latch pfets | 0 | 0 | 0.01 | 0.36 | 0.73 | 0.95 | 0.99 |
| ss −40 °C 0.70 V | input pair | 1.51 | 1.53 | 1.52 | 1.47 | 1.40 | 1.03 | 1.00 |
| | tail | 1.02 | 1.02 | 1.02 | 1.02 | 1.02 | 1.01 | 1.00 |
| | latch nfets | 0 | 0 | 0 | 4.83 | 6.63 | 4.92 | 1.66 |
| | latch pfets | 0 | 0 | 0 | 0 | 0.00 | 0.03 | 0.61 |
| ff 85 °C 1.00 V | input pair | 1.10 | 0.80 | 0.86 | 0.95 | 0.98 | 1.00 | 1.00 |
| | latch nfets | 0.17 | 1.30 | 1.25 | 1.13 | 1.06 | 1.01 | 1.00 |

Command: `N.trajectory(dut, cond, workdir, sizing=sz)` (2 ngspice processes, 16 to 19 s). The phase gate keeps
every evaluation source on from the clk edge, so the latch sources run while those devices are still off, and at
ss −40 °C the input pair carries 1.5× the DC value for its whole integration (400 ps). `bench_dut` with the
condition `noise_point: trajectory_max` (`noise.peak_sizing`) sizes each evaluation device at the largest of
these (an upper bound along that evaluation; ss −40 °C 0.70 V: input pair ×1.53, latch nfets ×6.6, 16.8 s).
The two sizings bracket what a state-dependent source would give; no PSS/pnoise analysis was run.

#### Not run
the static check at the other 48 of 54 condition sets; the trajectory
on the extracted netlist; 1/f noise in the transient.

#### Tests (`tests/test_noise_sources.py`, 29 tests, 2 min 15 s, 2 ngspice at once)
Held-sequence PSD (numpy), amplitude, 1/f share against a quad integral; the sizing read from committed outputs
(tests/cases/noise/size_tt27/, the deck's outputs at tt 27 °C 0.85 V for tests/cases/noise/comparator.spice) and
their garbled forms (unbalanced point, copy current 2 % off, missing file, missing vector, garbled number, a 1/f part
above the total, a zero PSD, a cut file, another output's spectrum, another sweep); the noisy netlist (pins, one
gated source per device, none for the inverters, amplitude, seed; refused without a seed or for another netlist's
sizing); binary raw reading (missing, cut, NaN, no vector, text); live: static check on a copy and on the patched
copy, an unbalanced DUT refused, bench_dut through the runner's `call_dut_filter` (and its cache, and no seed
refused), the CCVS against the resistor reading, the trajectory at tt 27 °C, peak sizing both orders.

### Noise bench: `comparator/xschem/tb_noise.sch` + `comparator/cace/scripts/noise_fit.py`

(Runs of 2026-12-17 on the working tree over commit b03d668
with the runner (script, dut_filter, collate) and `ufcimlatch/noise.py` as they stood that afternoon;
8 cores shared with other runs, at most 2 of these ngspice processes at once, one
thread each. Datasheet parameter `noise` in the draft comparator/cace/noise_draft.yaml.)

The row: input-referred noise σ (Comparators in Nanometer CMOS Technology, Section 2.4.2.2, eq. 2.30–2.32:
with Gaussian input-referred noise of standard deviation σ, P(outp wins) at input vid is
1 − Q((vid − μ)/σ) = Φ((vid − μ)/σ)).

#### What the bench drives

The same DUT symbol, `clkbuf` drivers on `Vdrv` = vlat, ammeters, supplies and `cload` as tb_delay.sch. Differences:
- DUT: the netlist the runner's DUT hook writes, `dut_filter: "ufcimlatch.noise_check:bench_dut"`: ufcimlatch.noise's
  `ufcimlatch.noise.bench_dut` (one trrandom noise current per device, sized from .noise, `.option seed` = the
  `seed` condition), with every source scaled by a global `.param noise_en` (1 = on) by
  `noise_check.with_noise_switch` (a netlist that already has the switch on every source is left as it is). The
  CACE path refuses a parameter with a dut_filter (runner path only).
- Clock: period `t_period` = 7 ns, clk high (evaluation) for `t_eval` = 4.5 ns, reset 2.5 ns; rstn the same pulse
  t_dR later. Edges 50 ps at the buffer inputs, first rising edge at td0 = 1.0037 ns: every bench time is an odd
  offset, because a noise stream's step on the same instant as a pulse corner or the tran stop time stops ngspice
  ("Timestep too small"; seen here with ts = 10 ps, td0 = 1 ns and with tstop = 16 ns).
- Inputs: inp = vcm + v(s3)/2, inn = vcm − v(s3)/2 (ideal VCVS), v(s3) = Vmu (DC, the noiseless trip point, set by
  `alter` from .control) + Epre (1 during decision 1 only, gain ±10 mV in stage 1, 0 after) + Egrid (a repeating
  PWL of 9 levels −4..4, stepping in the middle of each reset phase; gain = the grid step). Decision c (the c-th
  rising clk edge) sees level ((c − 1) mod 9) − 4.

#### What it measures (.control; one ngspice process per seed)

- Stage 1, noise off (`alterparam noise_en=0`, `reset`): bisection of vid (12 steps over ±4 mV: 1.95 µV) for
  decision 2, each step one transient from the reset operating point to the end of decision 2's evaluation, twice:
  after decision 1 forced to outp (+10 mV) and to outn (−10 mV). mu0 = the mean of the two trip points (rounded to
  10 nV), `hyst` = trip(after outp) − trip(after outn) (the reset's memory: an incomplete reset gives hysteresis,
  Comparators in Nanometer CMOS Technology, Section 2.4.1.3), `vres` = the largest |v − vlat| of latn, latp, sn,
  sp 0.2 ns before decision 2's clk edge (both directions).
- Stage 2, noise on (`alterparam noise_en=1`, `reset`). Pilot: `setseed 7919` (the same random sequence in every
  seed's run, so every run gets the same grid), 27 decisions at 9 values 0.4 mV apart; the count of decisions
  against the sign of their offset gives σ_p (bisection of n·Σ 2Q(k·0.4 mV/σ) = count, Q(z) ≈ 1/(1+e^{1.702z}));
  grid step = 0.6·σ_p within 0.08..1.2 mV. Counted: `setseed <seed>`, 1 + 9·ndec decisions continuously clocked;
  decision 1 (from the operating point) is only the previous decision of decision 2.
- Read-out 0.15 ns before clk falls: outp > vdd/2 and outn < vdd/2 → dec_p = 1; the reverse → dec_n = 1; else both 0
  (undecided). Data file: one line per counted decision, `vid dec_p dec_n prev_p hyst vres` (SI). A transient short
  of its stop time, or a measurement that failed, writes no data file (message `tb_noise: ...`).

#### Fit (`noise_fit.py`, `postprocess` as CACE 2.13 calls it; the runner collates the seeds' runs, `collate: seed`)

- Probit regression P = Φ(a + b·vid) by maximum likelihood over the counts (Newton with step halving; the
  log-likelihood is concave), σ = 1/b, μ = −a/b. Checked against scipy's Nelder–Mead on the same likelihood (test).
- σ's interval: profile likelihood at 95 % (2·(ℓ_max − ℓ_p(b)) = χ²₁(0.95) = 3.841), ends `noise_lo`, `noise_hi`.
- Errors, never a figure: a missing/garbled column, a value neither 0 nor 1, an input value without exactly ndec
  decisions per seed, fewer than 7 values, fewer than 2 values with 0 < P < 1, P falling with vid (the other
  output, or vid's sign), no convergence, an interval without an upper end.
- Fisher information of this design (9 levels, step r·σ): relative standard error of σ = k/√N with k = 1.62–2.0
  for r = 0.35–1.0 (the pilot keeps r in that range); N = 288 decisions → about ±11 % (1 s.e.), N = 576 → ±7.5 %.

#### Reset check (the clock period is 7 ns, not 20 ns, only because of it)

Datasheet checks (limits in the draft): `noise_hyst` = |hyst|/σ ≤ 0.1 (a memory of a tenth of σ moves the
conditional trip points by ±0.05σ); `noise_memory` = z-score of the trip point's shift with the previous noisy
decision (P = Φ(a + b·vid + c·s), s = ±1, h = c/b, z = h/se(h), Fisher) within ±4 (±1e6 when the shift is too large
to resolve); `noise_undecided` ≤ 1 %. `vres` is recorded (no limit: at the chosen period its ~2.4 mV is the sn/sp
common-mode sag from the input pair's leakage into the floating tail, 0.35 mV at a 20 ns period, and carries no
memory). `ufcimlatch.noise_check.reset_check` holds the three against the datasheet's limits per point.
How the reset length was chosen (stage 1 of the bench, noiseless; the sources with the noise_en switch of ufcimlatch.noise_check):

| view, condition | reset | trip after outp / after outn | hyst | vres |
| :-- | --: | :-- | --: | --: |
| schematic tt 27 °C 0.85 V | 2.4 ns (5 ns period) | +3.9 / +3.9 µV | 0 | 2.45 mV |
| schematic tt 27 °C 0.85 V | 2.0 ns | −3.9 / +3.9 µV | −7.8 µV (1 step) | 3.39 mV |
| schematic tt 27 °C 0.85 V | 1.5 ns | −3.9 / +3.9 µV | −7.8 µV (1 step) | 5.49 mV |
| schematic tt 27 °C 0.85 V | 1.0 ns | −441 / +441 µV | −0.88 mV | 25.7 mV |
| extracted ss −40 °C 0.70 V | 2.25 ns | −175.8 / −175.8 µV | 0 | 2.30 mV |
| extracted ss −40 °C 0.70 V | 1.5 ns | −214.8 / −136.7 µV | −78 µV | 4.25 mV |

(7.8 µV bisection steps at the time; now 1.95 µV.) The evaluation time: at a 5 ns period with 50 % duty (2.35 ns to
the read-out) 50 of 225 decisions were undecided at ss −40 °C 0.70 V extracted; 4 ns evaluation 2 of 225; 4.5 ns
(the bench) 1 of 288 (0.35 %).

#### Figures (runner, `-p noise`, seeds 101 and 102, ndec 16: 288 decisions per point, 2 ngspice runs, -j 2)

`python3 -m ufcimlatch.bench runner --datasheet comparator/cace/noise_draft.yaml -p noise --corner C
--temperature T --cond vcm=V --cond seed=101,102 --cond ndec=16 [--dut <pex>] --workdir W -j 2`
(extracted: `make pex OUT=<OUT>`). Estimate: `ufcimlatch.noise_check.run` (below).

| view | corner, temp, vcm | σ (95 % interval) | μ | hyst/σ | memory z | undecided | estimate | σ/estimate | wall |
| :-- | :-- | :-- | --: | --: | --: | --: | --: | --: | --: |
| schematic | tt 27 °C 0.85 V | 0.794 (0.638–0.995) mV | −0.087 mV | 0.0025 | −0.19 | 0 | 0.540 mV | 1.47 FAIL | 147 s |
| schematic | tt 27 °C 1.00 V | 1.168 (0.973–1.421) mV | | | −0.11 | 0 | 0.586 mV | 1.99 FAIL | 166 s |
| schematic | ss −40 °C 0.70 V | 0.338 (0.279–0.413) mV | +0.031 mV | 0 | −2.75 | 0 | 0.342 mV | 0.99 pass | 159 s |
| schematic | ff 85 °C 1.00 V | 1.421 (1.183–1.729) mV | −0.058 mV | 0.0014 | −0.32 | 0 | 0.679 mV | 2.09 FAIL | 164 s |
| extracted | tt 27 °C 1.00 V | 0.885 (0.684–1.157) mV | | | −0.24 | 0 | 0.523 mV | 1.69 FAIL | 188 s |
| extracted | ss −40 °C 0.70 V | 0.279 (0.233–0.340) mV | −0.168 mV | 0 | −1.56 | 0.35 % | 0.290 mV | 0.96 pass | 185 s |
| extracted | ff 85 °C 1.00 V | 1.092 (0.868–1.386) mV | −2.002 mV | | −1.26 | 0 | 0.610 mV | 1.79 FAIL | 201 s |

The extracted netlist's noiseless trip point at ff 85 °C 1.00 V is −2.11 mV (the grid is centred on it).
σ at ff 85 °C 1.00 V schematic (1.42 mV, interval up to 1.73 mV) is near the specification's 1.5 mV.

#### Independent check: the kT/C-type estimate (`ufcimlatch/noise_check.py`, decks `comparator/bench/ind_noise.spice`, `ind_noise_psd.spice`)

Written apart from the bench: the DUT netlist without noise sources, its own drivers (two kit inverters each),
DC inputs (vid = 50 µV), one noiseless transient per point (2 ns + period + evaluation), then one .noise deck.
Derivation (Comparators in Nanometer CMOS Technology, Section 2.4.1.1, eq. 2.20: the thermal noise of a MOS
channel; Section 2.4.2.2 for the Gaussian input-referred noise):
- At the clk edge (t = 0, the clk pin's 50 % crossing of decision 2) sn and sp start at vlat; each input device
  discharges its node (capacitance C_s) until the latch nfets turn on (v(latp) − v(sn) reaches the latch nfet's
  threshold, time t_A). An input vid moves the differential charge by vid·G, G = ∫₀^{t_A} gm dt (one side).
- White drain-current noise of one-sided PSD S(t) per device adds a charge of variance ½∫S dt per side, ∫S dt for
  the pair. Referred to the input: σ_int² = ∫S dt / G² = 4kTγ/G for S = 4kTγ·gm; with G = gm·t_A and
  t_A = C_s·ΔV/I_D this is σ_int² = (kT/C_s)·4γ/A_v, A_v = G/C_s = (gm/I_D)·ΔV: the kT/C-type form.
- The reset leaves kT/C_s on each of sn, sp: 2kT/C_s differential, over the gain: σ_rst² = 2kT·C_s/G².
- Phase-1 form (the decision taken at t_A): σ_A² = (∫₀^{t_A}S dt + 2kT·C_s)/G². After t_A the input pair keeps
  adding charge while the latch regenerates; a charge after t_A counts with weight w = e^{−(t−t_A)/τ}, τ the
  regeneration time constant (fit of ln|latp − latn| from 10 to 200 mV in the same transient). The estimate:
  σ_est² = (∫₀^{t_A}S dt + 4kTγ∫_{t_A} gm w² dt + 2kT·C_s) / (G + ∫_{t_A} gm w dt)², gm(t) from the transient.
- S: .noise of a copy of each input device (its own instance line) at the bias (v(sn), v(tail), vcm) of the
  midpoints of 10 equal parts of [0, t_A], at 1 GHz (the input devices' 1/f corner is near 10 kHz); γ = ∫S dt/(4kT·G)
  is 1.54–1.77 here (the model's channel noise, against the book's 2/3 of eq. 2.20 with R ≈ 3/(2gm)).
  C_s = ∫₀^{t_A} I_D dt / (vlat − v_sn(t_A)).

| view, point | t_A | τ | C_s | γ | σ_A (phase 1) | σ_est | 2 ngspice runs |
| :-- | --: | --: | --: | --: | --: | --: | --: |
| schematic tt 27 °C 0.85 V | 132 ps | 129 ps | 8.6 fF | 1.71 | 0.774 mV | 0.540 mV | 11 s |
| schematic ss −40 °C 0.70 V | 270 ps | 298 ps | 6.4 fF | 1.54 | 0.526 mV | 0.342 mV | 13 s |
| schematic ff 85 °C 1.00 V | 107 ps | 107 ps | 10.0 fF | 1.76 | 0.952 mV | 0.679 mV | 12 s |
| schematic tt 27 °C 1.00 V | | 126 ps | | 1.67 | 0.798 mV | 0.586 mV | 10 s |
| extracted tt 27 °C 0.85 V | 158 ps | 164 ps | 12.1 fF | 1.73 | 0.667 mV | 0.471 mV | 10 s |
| extracted tt 27 °C 1.00 V | | 156 ps | | 1.69 | 0.709 mV | 0.523 mV | 10 s |
| extracted ss −40 °C 0.70 V | 382 ps | 358 ps | 10.0 fF | 1.57 | 0.424 mV | 0.290 mV | 10 s |
| extracted ff 85 °C 1.00 V | 123 ps | 135 ps | 13.8 fF | 1.77 | 0.840 mV | 0.610 mV | 9 s |

Agreement band: BAND = (0.73, 1.45) for σ_fit/σ_est, hi/lo = 1.99 < 2, so a σ reported ×2 or ×½ cannot pass
wherever the true one passes (test). Lower end: the estimate's error for the input pair, measured with the bench
run with the input pair's sources only (the sources' sizing, other sources multiplied by 0, seed 11, 225 decisions,
schematic): σ 0.586 / 0.274 / 0.77 mV at tt 27 °C 0.85 V / ss −40 °C 0.70 V / ff 85 °C 1.00 V (the last at a 5 ns
period), σ/σ_est = 1.085 / 0.80 / 1.13, i.e. −20 % … +13 %; with the fit's 95 % error ±15 %: 1/(1.2·1.15) = 0.73.
Upper end: 2× the lower end, minus a margin: it admits +13 % model error, +15 % statistics and other devices' noise
up to (1.45/1.13/1.15)² − 1 = 24 % of the input pair's variance.

**What the check finds (not a bench fault):** with the sources as ufcimlatch.noise sizes them the bench's σ is 1.5–2.1× the
estimate at tt and ff (table above). The decomposition at tt 27 °C 0.85 V schematic (7 ns bench, 225 decisions,
seed 11): input pair only 0.586 mV, latch devices (M3–M6) only 0.448 mV, all 0.79 mV; at ff 85 °C 1.00 V: input
pair only 0.77 mV, all but the tail 1.33 mV, all 1.42–1.44 mV. The sources are sized at the static balanced DC
point (input pair and tail in triode; sn 2–50 mV) and the evaluation devices' sources follow v(clk) from the clk
edge, while the latch devices are off until t_A (107–382 ps above); at vcm 1.00 V the input pair's PSD at that
point is 2.02e-23 A²/Hz against 1.41e-23 at 0.85 V (tt), which takes σ from 0.79 to 1.17 mV, where the estimate
moves from 0.540 to 0.586 mV. An experiment (not a product change: a copy of the ff 85 °C 1.00 V
noisy netlist with each latch device's source also multiplied by a smooth step of its own |Vgs| − |Vth|, i.e.
off until the device conducts; 225 decisions, seed 11) gave σ 1.24 mV against 1.42–1.44 mV: the latch devices'
noise during regeneration stays large in this model (their PSD sized at the balanced point). So the kT/C-type
estimate, which by its definition counts the input pair (and the reset's kT/C), cannot agree within a band that
catches a factor 2 at tt 1.00 V and ff 1.00 V with these sources; it agrees at ss −40 °C 0.70 V (both views),
where the input pair dominates (input pair only 0.274 mV of 0.307 mV).

#### Cost

Per counted decision about 0.85 s of one core at 7 ns (a time point every ~2 ps: the noise streams step every
10 ps and ngspice cuts its step after each); per run ≈ 6 s model load + 17 s stage 1 (24 short transients) + 24 s
pilot + 0.85 s × 9·ndec; the sizing 7.5 s once per condition (cached). Measured: 2 seeds × ndec 16 = 288 decisions
per point, 2 ngspice runs at once: 147–201 s wall per point (load on the machine from other jobs). 4 seeds × 16
(576 decisions, the draft's default) ≈ 4 × 170 s = 11 CPU-min per point, ~3 min wall with 4 at once.
CI short form (suggested): tt 27 °C, ss −40 °C 0.70 V, ff 85 °C 1.00 V × 2 views, seeds 101 102, ndec 16:
12 ngspice runs, ≈ 34 CPU-min, ≈ 9 min wall on 4 cores. make characterise (draft: 9 corner/temp at vcm 1.00 V,
4 seeds): 18 points × 4 runs = 72 ngspice runs ≈ 200 CPU-min ≈ 25 min on 8 cores — too much next to the other
benches; 2 seeds: ≈ 100 CPU-min. Estimate: 2 ngspice runs, 9–13 s per point.

#### Tests and planted faults (`tests/test_noise_bench.py`, 35 tests, 212–232 s with 2 ngspice at once)

Fit on synthetic decisions (numpy, fixed seeds): recovers σ and μ (within 5 % / 0.03 mV at 5400 decisions, the
interval containing the truth, its width as the count predicts); equals scipy's general optimiser; the same result
for ascending, descending and shuffled line order; noise_lo < noise < noise_hi for grids listed both ways; 7 values
fit, 6 fail; 2 values with 0 < P < 1 fit, 1 fails, all at 0/1 fails; falling P fails; unresolved σ fails; garbled
data (missing column, text, NaN, a 2, short column, a missing line, ndec 2.5) fail; memory ±0.3σ gives |z| > 4 and
none |z| < 4; undecided decisions counted and left out; hyst relative to σ. Check: band hi/lo < 2 and ×2/×½ never
pass; just inside/past each end; one failing point among passing ones; missing/doubled/failed points fail; the
reset check just inside/past each limit, a missing record fails; garbled .noise and waveform files fail.
Planted faults (patches applied to a copy of comparator/, the unpatched copy through the same path passes):
- `sky130_comparator_bench_noise_sigma_twice.patch` (the fit reports 2σ): on tests/cases/bench/noise_ss-40_0.70_schematic.data
  (the ss schematic run above) 0.675 mV against the live estimate 0.342 mV: ratio 1.97, "past the band above";
  unpatched 0.99.
- `sky130_comparator_bench_noise_reset_short.patch` (reset ≈ 1 ns): runner, tt 27 °C 0.85 V, seed 101, ndec 10:
  noise_hyst 1.61, noise_memory 1e6 (the decisions repeat), σ 0.547 mV (falsely small); the reset check fails;
  unpatched passes.
- `sky130_comparator_bench_noise_other_output.patch` (dec_p counts outn): "P(outp wins) falls as vid rises", no σ.

Not run: CACE's own path (the parameter has a dut_filter: the runner path only); the 4-seed form at any point;
make characterise's 9 conditions; vcm 0.70 V except ss; the tail's own contribution apart; sky130 `_mm` sections
(no mismatch in this bench).

## Droop benches: `comparator/xschem/tb_droop.sch` (`droop_step`) and `tb_droop_ripple.sch` (`droop_ripple`)

The comparator under a drooping supply (issue 9): the decision, its delay and the losing output's glitch
while the vdd and/or vlat rail steps down by 15 % (`tb_droop.sch`) or carries a 100 mV peak-to-peak ripple
(`tb_droop_ripple.sch`). Both run under CACE and under the runner, like every bench above; the offset shift
under droop is a separate bench (`droop_offset`).

The datasheet runs each bench as two parameters: `droop_step` / `droop_ripple` at |vid| 5 mV, whose delay
`dd_<kind>` is held to the specification's delay limit (the delay row is at 5 mV), and `droop_step_1mv` /
`droop_ripple_1mv` at |vid| 1 mV, whose delay `dd1_<kind>` is a figure; both hold the decision (`wrong_<kind>`)
and the glitch to their limits. The measurements below were made before that split, when one parameter ran
both |vid| (the same simulations; the 1 mV delays are now named dd1_<kind>). The CI form
(`ufcimlatch.signoff.CI_FORM`) runs both at tt 27 °C, ss −40 °C and ff 85 °C with vdd and vlat drooped
together; make characterise runs all nine conditions, each rail alone, both and the undrooped reference.

### The supply network a user must provide (datasheet conditions `rsup`, `cdec`)

Each drooped rail (the vdd pin, the vlat pin) is fed from its own source through a series resistance `rsup`
= 20 Ω, with `cdec` = 1 pF from the pin to vss. The droop and ripple conditions describe that source's
voltage; what the pin sees is the source filtered by rsup·cdec = 20 ps plus the comparator's own current
through rsup. A user provides per rail at most 20 Ω from the drooping source to the pin and at least 1 pF
on the pin; the figures below hold for exactly this network (a lower resistance loses less; not simulated).
The clock and reset buffers (`clkbuf`) stay on their own undrooped source `Vdrv` = vlat: the user's clock
domain, so clk and rstn keep swinging from 0 to the undrooped vlat.

Why 20 Ω and 1 pF: the comparator's peak supply current (schematic, `tb_delay.sch`'s stimulus with ideal
supplies, 5 mV, 10 fF, 50 MHz, decision k = 3, `tran 5p`, a hand deck kept out of the repository; tt 27, ss −40, ff 85 and ff
−40 °C at vcm 0.70 and 1.00 V) is 0.140–0.225 mA from vlat (at the reset's precharge; the most at ff
−40 °C) and 0.045–0.076 mA from vdd (the output inverters during evaluation). The charge per clock period
is at most 95 fC from vlat and 38 fC from vdd (ff 85 °C, 1.00 V). 20 Ω × 0.225 mA = 4.5 mV. Measured in the
network (same deck, undrooped, ff −40 °C, vcm 1.00 V, the lowest pin voltage over one clock period):

| rsup, cdec    | 10 Ω, 1 pF | 10 Ω, 10 pF | 20 Ω, 0.5 pF | 20 Ω, 1 pF | 40 Ω, 1 pF | 50 Ω, 1 pF | 1 Ω, 1 pF |
| :------------ | ---------: | ----------: | -----------: | ---------: | ---------: | ---------: | --------: |
| vlat loss, mV | 2.1        | 1.6         | 4.2          | 3.9        | 7.1        | 8.7        | 0.2       |
| vdd loss, mV  | 0.8        | 0.6         | 1.5          | 1.5        | 2.7        | 3.3        | 0.1       |

20 Ω / 1 pF keeps the comparator's own loss at about half of the 10 mV allowed for it (the design rule of these benches),
leaving room for the extracted netlist's extra capacitance; its 20 ps time constant is a fifth of the step's
100 ps edge, so the pin sees the source's step almost unchanged (more decoupling only softens the step: a
milder case). In the benches' undrooped runs (droop 0/0) the pins' lowest voltage during the evaluation half
was 1.1988–1.1996 V (schematic and extracted, tt 27, ss −40 and ff 85 °C, 1248 records each): a loss of at most
1.2 mV while the comparator decides.

### What the benches drive

Same DUT, `clkbuf` drivers, pulses (period 1/fclk, td0 = 1 ns, 50 ps edges, rstn t_dR later), `Vclkm` /
`Vrstm` ammeters and `cload` as `tb_delay.sch`. Differences:
- Rails: `Bdd` (node `vdd_src`) → `Rsdd` (rsup) → pin `vdd`, `Cddd` (cdec) on the pin; `Blat` (`vlat_src`) →
  `Rslat` → `vlat`, `Cdlat`. Behavioural sources (ideal, bench side), driven by one shape node `dw`:
  step bench `vdd_src = vdd·(1 − droop_vdd/100·v(dw))` (likewise vlat), ripple bench
  `vdd_src = vdd − 50 mV·rip_vdd·v(dw)` with `rip_vdd` = 1 when droop_vdd ≠ 0, else 0.
- Time origin: the clk pin's rising 50 % crossing of decision k is taken as `tck1 + (k−1)·tper`, the buffer
  input's 50 % time (td0 + 25 ps) plus `tbuf` = 180 ps. Measured (`meas` on the bench's own netlist): the
  buffer delay is 185.1 ps at ss −40 °C; README table above: 176–185 ps. So a step lands within −5..+4 ps of
  its nominal t_s.
- Step (`Vdw`, a PWL): in every measured decision k = 2 .. 11, v(dw) goes 0 → 1 from `tck + t_s` over 100 ps
  and back 1 → 0 from `tck + tper/2` (the clk pin's ideal fall) over 100 ps, so the rail recovers in the reset
  half before the next decision. t_s of decision k = `ts(floor((k−2)/2)+1)`, the `.param ts1..ts5` = −0.5 ns,
  0, 100 ps, 300 ps, 1 ns (passed to `.control` with `.csparam`): both signs of vid at each t_s.
- Ripple (`Bdw`): v(dw) = sin(2π·fr·(t − tck2)), fr = fclk·(1 + 1/16) = 53.125 MHz at 50 MHz; tck2 = the clk pin's
  ideal edge of decision 2, so the source is nominal − 50 mV·sin(phase) and the phase at decision k's clk edge is
  (k − 2)·22.5° (mod 360°): 16 measured decisions k = 2 .. 17 walk the whole cycle, + signs (odd k) on the odd
  multiples of 22.5°, − signs on the even ones.
- Inputs: `Vsg` (node `sg`) is +1 for odd k and −1 for even k, switching mid-reset as tb_delay.sch's inputs;
  `Binp`, `Binn` = (vcm ± v(sg)·|vid|/2)·(1 + vcm_follow·(v(vdd_src)/vdd − 1)): with `vcm_follow` = 1 the inputs
  scale with the vdd source (a column precharged from vdd), with 0 they are fixed. Without a vdd droop both
  are the same (seen: identical figures in every such pair of runs).

### What they measure (inside `.control`)

`tran 5p` to `td0 + (K − 0.5)·tper + 0.5 ns` (K = 11: 211.5 ns; K = 17: 331.5 ns at 50 MHz). Per decision k:
`tc` = the clk pin's k-th rising crossing of vlat/2 (the undrooped clock domain), `tend = tc + tper/2 − 0.1 ns`;
- `dd` = the first rising crossing of the nominal vdd/2 by the expected output (outp for vid > 0) after `tc`,
  minus `tc`; none before `tend`: 1 s;
- `wrong` = 0 when the expected output crossed and at `tend` is above 0.9·v(vdd pin) while the other is below
  0.1·v(vdd pin), else 1 (a wrong or missing decision);
- `glitch` = the other (losing) output's peak from `tc` to `tend` over the nominal vdd;
- `pin_vdd`, `pin_vlat` = the lowest pin voltages from `tc` to `tend` (no limit: they show what the pin got).
The values go into vectors; only when the transient reached its stop time and every clk crossing was found
does the bench write `CACE{filename}_CACE{N}.data`, one line per decision in k order:
`vid t_s dd wrong glitch pin_vdd pin_vlat` (step; SI) or `vid phase dd wrong glitch pin_vdd pin_vlat` (ripple;
phase in degrees). Otherwise it writes nothing and prints `tb_droop: the transient stopped at ...` or
`tb_droop: N of 10 clk pin crossings found ...` (the runner and CACE then have no result file: an error).

### Records, checks and the decision count

`t_s` and `phase` are conditions of their parameter in the datasheet (not run conditions: no template
placeholder uses them), so the runner and the CACE path (`ufcimlatch.bench.datafile.records`: a column named
as a condition is the line's condition) put each line's signed vid and its t_s or phase into every record of
that line: a record past a limit names the decision that missed. `t_s`'s `enumerate` lists the bench's five
values (a test holds the bench's `.param` line to it). The judge (`ufcimlatch.judge.judge_records`) checks
every record against the datasheet limits: `dd_*` ≤ 3 ns (the specification's delay limit, on every record:
both |vid| of 1 and 5 mV), `wrong_*` ≤ 0, `glitch_*` ≤ 0.5. The reader refuses a garbled or short line
(BenchError); a *missing* line would pass the reader, so `comparator/cace/scripts/droop_cases.py` (CACE's
`postprocess`, run on both paths) returns the count of distinct (sign of vid, t_s) or (sign, phase)
decisions of each run as `decisions_step` / `decisions_ripple`, held to exactly 10 / 16; a repeated decision,
a vid of 0 or a missing column raise.

### Figures (2026-12-17, working tree over commit 59f7e7e; 50 MHz, t_dR 100 ps, cload 10 fF, vdd = vlat = 1.2 V, rsup 20 Ω, cdec 1 pF)

Commands (from the repository root; one process per condition set): for each of `-p droop_step` and
`-p droop_ripple` and each of `--corner tt --temperature 27`, `--corner ss --temperature -40`,
`--corner ff --temperature 85`: `python3 -m ufcimlatch.bench runner -p PARAM --corner C --temperature T -j J`
(schematic, -j 1) and the same with `--dut` a copy of `build/signoff/sky130A/layout/comparator.pex.spice`
(written 18:27 that day by the sign-off's layout step from comparator/layout/comparator.tcl of this commit;
extracted, -j 2). 32 condition sets each (droop_vdd × droop_vlat × vcm_follow × vid × vcm), 384 ngspice runs
in all. Each row: wrong decisions of all the row's decisions (both |vid|, both signs, every t_s or phase), the
greatest delay at |vid| 1 mV and 5 mV with the t_s (ns) or phase that gave it ("none": no decision, 1 s),
the greatest glitch. Without a vdd droop, vcm_follow 0 and 1 gave identical figures: one row.

Schematic:

| corner | vdd/vlat droop % | vcm V | follow | step: wrong | dd 1 mV ns (t_s ns) | dd 5 mV ns (t_s ns) | glitch (t_s ns) | ripple: wrong | dd 1 mV ns (phase) | dd 5 mV ns (phase) | glitch (phase) |
| :-- | :-- | --: | :-- | --: | --: | --: | --: | --: | --: | --: | --: |
| tt 27 °C | 0/0 | 0.70 | 0, 1 | 0/20 | 0.987 (0.1) | 0.802 (0) | 0.033 (0.3) | 0/32 | 0.987 (90°) | 0.802 (90°) | 0.033 (0°) |
| tt 27 °C | 0/0 | 1.00 | 0, 1 | 0/20 | 0.864 (0) | 0.686 (0) | 0.052 (0) | 0/32 | 0.864 (0°) | 0.686 (0°) | 0.052 (0°) |
| tt 27 °C | 0/15 | 0.70 | 0, 1 | 0/20 | 1.038 (-0.5) | 0.834 (-0.5) | 0.140 (-0.5) | 0/32 | 1.004 (45°) | 0.805 (45°) | 0.046 (45°) |
| tt 27 °C | 0/15 | 1.00 | 0, 1 | 0/20 | 1.003 (-0.5) | 0.845 (-0.5) | 0.327 (-0.5) | 0/32 | 0.916 (45°) | 0.726 (45°) | 0.077 (45°) |
| tt 27 °C | 15/0 | 0.70 | 0 | 0/20 | 1.079 (0.3) | 0.896 (0.3) | 0.033 (1) | 0/32 | 1.010 (22.5°) | 0.824 (22.5°) | 0.052 (225°) |
| tt 27 °C | 15/0 | 0.70 | 1 | 0/20 | 1.909 (-0.5) | 1.710 (-0.5) | 0.033 (1) | 0/32 | 1.107 (45°) | 0.917 (45°) | 0.053 (225°) |
| tt 27 °C | 15/0 | 1.00 | 0 | 0/20 | 0.958 (0.3) | 0.776 (0.3) | 0.052 (1) | 0/32 | 0.886 (22.5°) | 0.706 (22.5°) | 0.080 (225°) |
| tt 27 °C | 15/0 | 1.00 | 1 | 0/20 | 0.957 (0.3) | 0.774 (-0.5) | 0.052 (1) | 0/32 | 0.884 (22.5°) | 0.703 (22.5°) | 0.083 (225°) |
| tt 27 °C | 15/15 | 0.70 | 0 | 0/20 | 1.264 (-0.5) | 0.967 (-0.5) | 0.033 (1) | 0/32 | 1.034 (22.5°) | 0.829 (22.5°) | 0.038 (202.5°) |
| tt 27 °C | 15/15 | 0.70 | 1 | 0/20 | 1.915 (0) | 1.599 (0) | 0.033 (1) | 0/32 | 1.123 (45°) | 0.915 (45°) | 0.039 (202.5°) |
| tt 27 °C | 15/15 | 1.00 | 0 | 0/20 | 1.353 (-0.5) | 1.040 (-0.5) | 0.052 (1) | 0/32 | 0.950 (45°) | 0.750 (45°) | 0.056 (202.5°) |
| tt 27 °C | 15/15 | 1.00 | 1 | 0/20 | 1.288 (-0.5) | 0.980 (-0.5) | 0.052 (1) | 0/32 | 0.945 (45°) | 0.745 (45°) | 0.058 (225°) |
| ss -40 °C | 0/0 | 0.70 | 0, 1 | 0/20 | 1.346 (0.1) | 1.037 (0.1) | 0.006 (0.3) | 0/32 | 1.345 (90°) | 1.037 (90°) | 0.006 (0°) |
| ss -40 °C | 0/0 | 1.00 | 0, 1 | 0/20 | 1.127 (1) | 0.775 (0) | 0.007 (-0.5) | 0/32 | 1.127 (90°) | 0.775 (90°) | 0.007 (0°) |
| ss -40 °C | 0/15 | 0.70 | 0, 1 | 0/20 | 1.687 (-0.5) | 1.093 (-0.5) | 0.011 (-0.5) | 0/32 | 1.410 (22.5°) | 1.047 (225°) | 0.006 (202.5°) |
| ss -40 °C | 0/15 | 1.00 | 0, 1 | 0/20 | 2.316 (-0.5) | 1.426 (-0.5) | 0.136 (-0.5) | 0/32 | 1.351 (45°) | 0.876 (45°) | 0.011 (45°) |
| ss -40 °C | 15/0 | 0.70 | 0 | 0/20 | 1.510 (0.1) | 1.198 (-0.5) | 0.006 (1) | 0/32 | 1.382 (22.5°) | 1.073 (22.5°) | 0.006 (202.5°) |
| ss -40 °C | 15/0 | 0.70 | 1 | 0/20 | 4.797 (-0.5) | 4.408 (-0.5) | 0.006 (1) | 0/32 | 1.662 (22.5°) | 1.346 (22.5°) | 0.006 (202.5°) |
| ss -40 °C | 15/0 | 1.00 | 0 | 0/20 | 1.295 (0.3) | 0.926 (0) | 0.007 (0.3) | 0/32 | 1.154 (22.5°) | 0.803 (22.5°) | 0.013 (202.5°) |
| ss -40 °C | 15/0 | 1.00 | 1 | 0/20 | 1.298 (0.1) | 0.933 (0.1) | 0.007 (0.3) | 0/32 | 1.138 (0°) | 0.793 (22.5°) | 0.014 (225°) |
| ss -40 °C | 15/15 | 0.70 | 0 | 0/20 | 2.000 (-0.5) | 1.273 (-0.5) | 0.004 (-0.5) | 0/32 | 1.450 (22.5°) | 1.072 (22.5°) | 0.006 (202.5°) |
| ss -40 °C | 15/15 | 0.70 | 1 | 0/20 | 4.897 (0) | 4.017 (0) | 0.004 (1) | 0/32 | 1.718 (22.5°) | 1.325 (22.5°) | 0.007 (202.5°) |
| ss -40 °C | 15/15 | 1.00 | 0 | 0/20 | 3.204 (-0.5) | 1.731 (-0.5) | 0.006 (1) | 0/32 | 1.381 (22.5°) | 0.905 (45°) | 0.008 (202.5°) |
| ss -40 °C | 15/15 | 1.00 | 1 | 0/20 | 2.629 (0.3) | 1.366 (-0.5) | 0.006 (1) | 0/32 | 1.349 (22.5°) | 0.884 (45°) | 0.008 (202.5°) |
| ff 85 °C | 0/0 | 0.70 | 0, 1 | 0/20 | 0.893 (1) | 0.729 (0) | 0.079 (0) | 0/32 | 0.893 (90°) | 0.729 (0°) | 0.079 (0°) |
| ff 85 °C | 0/0 | 1.00 | 0, 1 | 0/20 | 0.809 (0) | 0.660 (0) | 0.106 (0) | 0/32 | 0.809 (0°) | 0.660 (0°) | 0.106 (0°) |
| ff 85 °C | 0/15 | 0.70 | 0, 1 | 0/20 | 0.893 (1) | 0.729 (1) | 0.249 (-0.5) | 0/32 | 0.898 (202.5°) | 0.736 (225°) | 0.102 (45°) |
| ff 85 °C | 0/15 | 1.00 | 0, 1 | 0/20 | 0.809 (1) | 0.692 (-0.5) | 0.410 (-0.5) | 0/32 | 0.823 (67.5°) | 0.675 (45°) | 0.142 (45°) |
| ff 85 °C | 15/0 | 0.70 | 0 | 0/20 | 0.987 (0.3) | 0.814 (0.3) | 0.079 (1) | 0/32 | 0.920 (22.5°) | 0.751 (22.5°) | 0.104 (225°) |
| ff 85 °C | 15/0 | 0.70 | 1 | 0/20 | 1.413 (-0.5) | 1.208 (-0.5) | 0.079 (1) | 0/32 | 0.979 (45°) | 0.804 (45°) | 0.107 (225°) |
| ff 85 °C | 15/0 | 1.00 | 0 | 0/20 | 0.910 (0.3) | 0.747 (0.3) | 0.106 (1) | 0/32 | 0.838 (22.5°) | 0.683 (22.5°) | 0.142 (225°) |
| ff 85 °C | 15/0 | 1.00 | 1 | 0/20 | 0.912 (0.3) | 0.745 (0.1) | 0.106 (1) | 0/32 | 0.837 (22.5°) | 0.681 (22.5°) | 0.146 (225°) |
| ff 85 °C | 15/15 | 0.70 | 0 | 0/20 | 1.053 (-0.5) | 0.845 (-0.5) | 0.079 (1) | 0/32 | 0.921 (22.5°) | 0.748 (45°) | 0.081 (202.5°) |
| ff 85 °C | 15/15 | 0.70 | 1 | 0/20 | 1.362 (0) | 1.126 (0) | 0.079 (1) | 0/32 | 0.975 (45°) | 0.797 (45°) | 0.084 (225°) |
| ff 85 °C | 15/15 | 1.00 | 0 | 0/20 | 1.075 (-0.5) | 0.874 (-0.5) | 0.106 (1) | 0/32 | 0.863 (45°) | 0.703 (45°) | 0.108 (202.5°) |
| ff 85 °C | 15/15 | 1.00 | 1 | 0/20 | 1.050 (-0.5) | 0.847 (-0.5) | 0.106 (1) | 0/32 | 0.859 (45°) | 0.699 (45°) | 0.110 (225°) |

Extracted (the parasitic netlist):

| corner | vdd/vlat droop % | vcm V | follow | step: wrong | dd 1 mV ns (t_s ns) | dd 5 mV ns (t_s ns) | glitch (t_s ns) | ripple: wrong | dd 1 mV ns (phase) | dd 5 mV ns (phase) | glitch (phase) |
| :-- | :-- | --: | :-- | --: | --: | --: | --: | --: | --: | --: | --: |
| tt 27 °C | 0/0 | 0.70 | 0, 1 | 0/20 | 1.294 (0) | 1.015 (0) | 0.041 (0) | 0/32 | 1.294 (0°) | 1.015 (0°) | 0.041 (0°) |
| tt 27 °C | 0/0 | 1.00 | 0, 1 | 5/20 | none (-0.5) | 0.930 (0) | 1.000 (-0.5) | 8/32 | none (0°) | 0.930 (90°) | 1.000 (0°) |
| tt 27 °C | 0/15 | 0.70 | 0, 1 | 0/20 | 1.371 (-0.5) | 1.056 (-0.5) | 0.279 (-0.5) | 0/32 | 1.324 (45°) | 1.020 (45°) | 0.060 (45°) |
| tt 27 °C | 0/15 | 1.00 | 0, 1 | 6/20 | none (-0.5) | 1.318 (-0.5) | 1.000 (-0.5) | 8/32 | none (0°) | 1.015 (45°) | 1.000 (0°) |
| tt 27 °C | 15/0 | 0.70 | 0 | 0/20 | 1.421 (0) | 1.134 (-0.5) | 0.041 (1) | 0/32 | 1.328 (0°) | 1.043 (45°) | 0.063 (225°) |
| tt 27 °C | 15/0 | 0.70 | 1 | 0/20 | 2.542 (-0.5) | 2.247 (-0.5) | 0.041 (1) | 0/32 | 1.453 (45°) | 1.171 (45°) | 0.068 (225°) |
| tt 27 °C | 15/0 | 1.00 | 0 | 5/20 | none (-0.5) | 1.057 (0) | 0.850 (-0.5) | 8/32 | none (0°) | 0.960 (45°) | 1.042 (45°) |
| tt 27 °C | 15/0 | 1.00 | 1 | 5/20 | none (-0.5) | 1.053 (0.3) | 0.850 (-0.5) | 8/32 | none (0°) | 0.940 (0°) | 1.042 (45°) |
| tt 27 °C | 15/15 | 0.70 | 0 | 0/20 | 1.828 (-0.5) | 1.254 (-0.5) | 0.041 (1) | 0/32 | 1.372 (45°) | 1.052 (45°) | 0.044 (180°) |
| tt 27 °C | 15/15 | 0.70 | 1 | 0/20 | 2.605 (0) | 2.133 (0) | 0.041 (1) | 0/32 | 1.483 (45°) | 1.170 (45°) | 0.047 (225°) |
| tt 27 °C | 15/15 | 1.00 | 0 | 6/20 | none (-0.5) | none (-0.5) | 0.850 (-0.5) | 8/32 | none (0°) | 1.061 (45°) | 1.042 (45°) |
| tt 27 °C | 15/15 | 1.00 | 1 | 5/20 | none (-0.5) | 1.401 (-0.5) | 0.850 (-0.5) | 8/32 | none (0°) | 1.022 (45°) | 1.042 (45°) |
| ss -40 °C | 0/0 | 0.70 | 0, 1 | 0/20 | 1.883 (0.1) | 1.384 (0) | 0.006 (0.1) | 0/32 | 1.883 (0°) | 1.384 (0°) | 0.006 (0°) |
| ss -40 °C | 0/0 | 1.00 | 0, 1 | 5/20 | none (-0.5) | 1.193 (0.1) | 1.000 (-0.5) | 8/32 | none (0°) | 1.193 (90°) | 1.000 (0°) |
| ss -40 °C | 0/15 | 0.70 | 0, 1 | 0/20 | 2.550 (-0.5) | 1.482 (-0.5) | 0.029 (-0.5) | 0/32 | 2.002 (0°) | 1.392 (225°) | 0.006 (180°) |
| ss -40 °C | 0/15 | 1.00 | 0, 1 | 6/20 | none (-0.5) | none (-0.5) | 1.000 (-0.5) | 8/32 | none (0°) | 1.497 (45°) | 1.000 (0°) |
| ss -40 °C | 15/0 | 0.70 | 0 | 0/20 | 2.129 (1) | 1.581 (-0.5) | 0.005 (1) | 0/32 | 1.934 (0°) | 1.426 (0°) | 0.008 (180°) |
| ss -40 °C | 15/0 | 0.70 | 1 | 0/20 | 6.793 (-0.5) | 6.174 (-0.5) | 0.004 (1) | 0/32 | 2.299 (45°) | 1.806 (22.5°) | 0.008 (225°) |
| ss -40 °C | 15/0 | 1.00 | 0 | 5/20 | none (-0.5) | 1.417 (0) | 0.850 (-0.5) | 8/32 | none (0°) | 1.230 (0°) | 1.042 (45°) |
| ss -40 °C | 15/0 | 1.00 | 1 | 3/20 | none (0.1) | 1.422 (0.3) | 0.850 (0.1) | 8/32 | none (0°) | 1.241 (225°) | 1.042 (45°) |
| ss -40 °C | 15/15 | 0.70 | 0 | 0/20 | 3.299 (1) | 1.745 (-0.5) | 0.004 (1) | 0/32 | 2.066 (0°) | 1.432 (0°) | 0.006 (180°) |
| ss -40 °C | 15/15 | 0.70 | 1 | 0/20 | 7.246 (0) | 5.763 (0) | 0.003 (1) | 0/32 | 2.394 (45°) | 1.783 (45°) | 0.006 (180°) |
| ss -40 °C | 15/15 | 1.00 | 0 | 6/20 | none (-0.5) | none (-0.5) | 0.850 (-0.5) | 8/32 | none (0°) | 1.545 (45°) | 1.042 (45°) |
| ss -40 °C | 15/15 | 1.00 | 1 | 5/20 | none (-0.5) | 2.519 (0.3) | 0.850 (-0.5) | 8/32 | none (0°) | 1.402 (45°) | 1.042 (45°) |
| ff 85 °C | 0/0 | 0.70 | 0, 1 | 0/20 | 1.131 (-0.5) | 0.888 (0) | 0.088 (0) | 0/32 | 1.131 (0°) | 0.888 (0°) | 0.088 (0°) |
| ff 85 °C | 0/0 | 1.00 | 0, 1 | 5/20 | none (-0.5) | 0.850 (1) | 1.000 (-0.5) | 8/32 | none (0°) | 0.850 (90°) | 1.000 (0°) |
| ff 85 °C | 0/15 | 0.70 | 0, 1 | 0/20 | 1.123 (1) | 0.888 (1) | 0.391 (-0.5) | 0/32 | 1.135 (90°) | 0.897 (225°) | 0.118 (45°) |
| ff 85 °C | 0/15 | 1.00 | 0, 1 | 5/20 | none (-0.5) | 0.921 (-0.5) | 1.000 (-0.5) | 8/32 | none (0°) | 0.883 (45°) | 1.000 (0°) |
| ff 85 °C | 15/0 | 0.70 | 0 | 0/20 | 1.253 (0.1) | 0.991 (0) | 0.088 (1) | 0/32 | 1.167 (45°) | 0.916 (45°) | 0.117 (225°) |
| ff 85 °C | 15/0 | 0.70 | 1 | 0/20 | 1.792 (-0.5) | 1.510 (-0.5) | 0.088 (1) | 0/32 | 1.236 (45°) | 0.986 (45°) | 0.125 (225°) |
| ff 85 °C | 15/0 | 1.00 | 0 | 5/20 | none (-0.5) | 0.972 (0) | 0.850 (-0.5) | 8/32 | none (0°) | 0.883 (45°) | 1.042 (45°) |
| ff 85 °C | 15/0 | 1.00 | 1 | 5/20 | none (-0.5) | 0.974 (0.3) | 0.850 (-0.5) | 8/32 | none (0°) | 0.868 (45°) | 1.042 (45°) |
| ff 85 °C | 15/15 | 0.70 | 0 | 0/20 | 1.448 (-0.5) | 1.045 (-0.5) | 0.091 (-0.5) | 0/32 | 1.180 (45°) | 0.914 (45°) | 0.089 (135°) |
| ff 85 °C | 15/15 | 0.70 | 1 | 0/20 | 1.742 (0) | 1.416 (0) | 0.088 (1) | 0/32 | 1.239 (45°) | 0.977 (45°) | 0.093 (225°) |
| ff 85 °C | 15/15 | 1.00 | 0 | 5/20 | none (-0.5) | 1.451 (-0.5) | 0.850 (-0.5) | 8/32 | none (0°) | 0.930 (45°) | 1.042 (45°) |
| ff 85 °C | 15/15 | 1.00 | 1 | 5/20 | none (-0.5) | 1.118 (-0.5) | 0.850 (-0.5) | 8/32 | none (0°) | 0.906 (45°) | 1.042 (45°) |

What the judge makes of them (limits dd ≤ 3 ns, wrong ≤ 0, glitch ≤ 0.5 on every record):
- Schematic: no wrong decision and no glitch past 0.5 in any of the 2496 decisions (960 step, 1536 ripple).
  32 step records past 3 ns, all at ss −40 °C: vcm 0.70 V with vcm_follow 1 and a vdd droop (15/0 and 15/15:
  up to 4.80 / 4.90 ns at 1 mV and 4.41 / 4.02 ns at 5 mV; the inputs fall to 0.595 V with vdd, below the
  range where the input pair is quick), and two 1 mV records at vcm 1.00 V, 15/15, fixed inputs (3.20 ns, both
  signs at t_s −0.5 ns; the 5 mV delay there 1.73 ns). The ripple's delays are at most 1.72 ns.
  The greatest glitch is 0.41 (ff 85 °C, vcm 1.00 V, vlat alone drooped, t_s −0.5 ns; 0.33 at tt).
- Extracted: wrong decisions already without droop. At vcm 1.00 V the extracted comparator decides outp for
  vid = −1 mV in every decision at all three conditions (droop 0/0 included; the delay bench agrees:
  `runner -p delay --corner tt --temperature 27 --cond vcm=1.00 --cond vid=1` (and `vid=2`) with the same
  `--dut`: sign 0 for −1 and −2 mV, 1 for +1 and +2 mV), so its systematic offset there exceeds +2 mV; the
  datasheet's delay bench runs only at 5 mV and did not show it. On top of that, droop-made misses at 5 mV:
  vlat alone or both rails 15 % down, t_s −0.5 ns, vcm 1.00 V, vid −5 mV, wrong at tt 27 and ss −40 °C:
  with vlat at 1.02 V and vdd at 1.2 V the latch nodes hang near 0.62 V for about 2 ns (the latch pfets' gate
  drive 0.4 V, under their threshold), both outputs rise past vdd/2 together (glitch 1.0) and the latch
  resolves to outp (waveform of `tt`, 0/15, vid −5 mV, decision k = 2, read with `meas` on the run's netlist).
  Delays past 3 ns at ss −40 °C with vcm_follow 1 and a vdd droop at vcm 0.70 V: up to 7.25 ns at 1 mV and
  6.17 ns at 5 mV, and 3.30 ns at 1 mV (t_s 1 ns) with both rails drooped and fixed inputs.

The issue's independent figures (commit 39b468b: the sign held, a 5 mV delay past 3 ns at ss −40 °C at one
input common mode, no decision within 10 ns with an input common mode following vdd/2) are close to the
schematic's: here, with the inputs following vdd (vcm 0.70 V), every decision came, in at most 4.9 ns
(schematic) / 7.3 ns (extracted).

### The worst t_s (for `droop_offset`)

Over the drooped step runs (droop ≠ 0/0; per row and |vid| the t_s of the greatest delay, rows with a
missing decision left out): t_s = −0.5 ns gives the greatest delay in 43 of 72 schematic groups and 28 of 50
extracted groups (0: 7 and 11; 100 ps: 4 and 1; 300 ps: 12 and 4; 1 ns: 6 and 6); where another t_s is
worse, −0.5 ns is within 6.4 % (schematic) and 16 % (extracted, ss −40 °C, 15/0, vcm 1.00 V, follow 1, 5 mV:
t_s 300 ps) of it. The single greatest delay is at t_s = 0 (ss −40 °C, 15/15, vcm 0.70 V, follow 1, 1 mV:
4.90 ns schematic, 7.25 ns extracted; t_s −0.5 ns there: 4.80 ns schematic). The droop-made wrong
decisions of the extracted netlist are all at t_s −0.5 ns. So the worst t_s of this bench is −0.5 ns: the
step is complete at the source 0.4 ns before the clk pin's edge, i.e. the decision is made on a drooped
supply whose precharge has followed it; t_s = 0 (the step during the integration) is the worst in the
case with the largest delay.

### Cost (measured, this machine, 8 cores shared with other sessions' runs)

Wall time of the runner per batch of 32 condition sets, divided per ngspice run: schematic with one process,
step 9.1–14.6 s (ff 85 to ss −40 °C), ripple 10.6–11.9 s; extracted with two processes, step 9.2–10.8 s,
ripple 12.0–12.4 s per run (2.5–3.3 min per batch). One datasheet condition (corner, temperature) is 32 runs
per parameter; the CI's short form (tt 27, ss −40, ff 85) is 192 runs per view (about 37 core-minutes), the
full nine conditions 576 per view. 8 of the 32 runs of each batch repeat another (vcm_follow 1 without a vdd
droop), and the step's and the ripple's droop 0/0 runs are the same undrooped circuit; CACE enumerates the full
product, so the datasheet cannot leave them out.

CACE path: `python3 -m ufcimlatch.bench cace -p droop_step --corner tt --temperature 27 --cond vcm=1.00
--cond droop_vdd=15 --cond droop_vlat=0 --cond vcm_follow=1 --cond vid=1 -j 1` (exit 0, 12.6 s, CACE's
status Pass for every result) gave the runner's figures of that condition set digit for digit;
`-p droop_ripple` at tt 27, vcm 0.70, 0/15, fixed inputs, 5 mV alike. A test holds the two paths equal.

### Tests (`tests/test_droop_bench.py`, 44 tests, 65 s with at most 2 ngspice at once)

The datasheet entries (template, columns, conditions, limits: dd's from the specification's delay row),
the supply network's descriptions, the step bench's `.param ts1..ts5` against the datasheet's t_s and the PWL's
use of them, the ripple's frequency and phases. Data files (tests/cases/droop/, the good ones written by the
runner at ss −40 °C): a garbled field and a short line are refused by the reader, a missing file too; a
missing line gives decisions 9 (or 15), which the judge fails while every other check passes; a repeated
decision, vid 0, a missing column raise in the script. The judge on the good records with one record moved:
dd 3 ns passes, 3.001 ns and 1 s fail; wrong 0 passes, 1 fails; glitch 0.5 passes, 0.5005 fails; decisions
n ± 1 fail, n passes; each time every other check passes and the failing detail names the decision's t_s or
phase. Runner (tt 27 °C, vcm 0.70 V, 15/15, vcm_follow 1, 5 mV): 10 and 16 records per result with
every case and sign once, in k order, the pins at 1.02 V (step) and down to 1.15 V (ripple), the netlist's
rail network and Vdrv, every check passing; the CACE path gives the same records; with droop 0/0 the step
bench's delay and glitch equal the delay bench's delay and vwrong/vdd (within 1 % and 2 %; seen: 0.8016
against 0.8013 ns, 0.01264 against 0.01269 V) and the pins lose under 10 mV; a transient cut to half its
stop time writes no data file (result file missing) and says why in the log.

### Not done

- ff −40 °C and the other six datasheet conditions were not run (the CI's three only); the schematic's
  vlat-alone glitch grows towards ff (0.41 at ff 85 °C) and the peak supply current was greatest at ff −40 °C.
- Other rsup / cdec than 20 Ω / 1 pF in the benches (only the network-loss probe above).
- The step's time origin is the clk buffer's input plus 180 ps, not the measured clk pin crossing (the
  offset bench `tb_droop_offset.sch` measures it per sample): the step lands within −5..+4 ps of t_s.

## Droop offset shift: `comparator/xschem/tb_droop_offset.sch` (datasheet parameter `droop_offset`)

How far each Monte Carlo sample's trip point moves when vdd and vlat step down together during its
decision. Figures below: runs of 2026-12-17 on this machine (8 shared cores, one ngspice thread per
process), tree = commit 59f7e7e plus the issue-9 working changes, schematic netlist, combined library.

### What the bench drives

- The offset bench's drive (`tb_offset.sch`): `Vclk` / `Vrst` ideal pulses at the inputs of the two
  `clkbuf` instances, 50 ps edges, first rising edge at td0 = 1 ns, t_dR 100 ps, period 1/fclk; `cload`
  on each output; inputs DC at vcm ± vid/2 set by `alter`; `.lib ... combined/sky130.lib.spice
  CACE{corner}_mm`; `tran 50p` with `.option reltol=1e-5`.
- Supply network of the droop benches (default conditions `rsup`, `cdec`): `Vdd` and `Vlat` are ideal
  sources on nodes `vdd_s` / `vlat_s`, each feeding its pin through `rsup` (20 Ω) with `cdec` (1 pF)
  from the pin to ground. `Vdrv` (the buffers' supply, the user's clock domain) is an ideal source at
  vlat that is never drooped.
- The step: `Vdd` and `Vlat` are `pulse` sources that the control loop sets with `alter @vdd[pulse] =
  [ ... ]`. Without droop both levels are the nominal value. With droop they go to (1 − droop_vdd/100)
  vdd and (1 − droop_vlat/100) vlat (15 % and 15 %: both rails together), with a 100 ps edge that
  starts at t_clk + droop_ts, and stay there until the read-out (one decision per transient, so there is
  no recovery to simulate).
- t_clk is the clk **pin's** rising vlat/2 crossing, measured (`meas`) per sample in one short
  undrooped transient (vid = 0, to 2 ns) before its bisections: 1.206 ns at tt 27 °C, 1.211 ns at ss −40 °C and 1.201 ns at ff 85 °C (the buffer input's
  50 % time, 1.025 ns, plus the buffer's delay). `droop_step` (tb_droop.sch) uses the buffer input's
  50 % time plus a fixed 180 ps, so the same t_s in the two benches is within 10 ps.

### What it measures (inside `.control`)

Per sample i: `setseed seed+i` and `mc_source`, as the offset bench does (no `.option seed`; the
instances x1, xclk, xrst come first in the same order, and the bench's R, C and sources draw
nothing), so sample i has the offset bench's mismatch. Then two bisections with the offset bench's
step text (both with the same pulse times, so the pass without droop differs from the other only in
the step's level): 13 steps over ±409.6 mV down to a 0.1 mV bracket, each step one transient from the reset
state to the end of the first evaluation half-period, trip point = midpoint of the last bracket.
First without the step (trip_nodroop), then with it (trip_droop). droop_shift = trip_droop −
trip_nodroop.

- `droop_inrange` = 1 when both bisections flipped inside the range, else 0.
- `droop_undecided` = the decisions of both bisections with |v(outp) − v(outn)| < vdd/2 at the
  read-out (the sign is still used). The stdout line per sample gives how many of them came without the
  droop.
- A transient that stops more than 1 ps short, or a clk pin that never crosses vlat/2 (no time reference
  for the step), gives the sample no data line; the script then refuses the file (a missing sample).

Data file `tb_droop_offset_N.data`: one line per sample, `seed trip_nodroop trip_droop droop_shift
droop_inrange droop_undecided droop_tclk` (SI).

Script `comparator/cace/scripts/droop_offset.py`: shifts = trip_droop − trip_nodroop (taken from the
two trip columns; a droop_shift column more than 1 nV off them is refused), `droop_offset` = |mean| +
3·std (ddof = 1), `droop_offset_mean` (signed), `droop_offset_sigma`. The sample check (seeds seed ..
seed+samples−1 in order) and the statistic are offset.py's own functions `check_samples` and
`offset_stats`, loaded from beside the script: `check_samples` was factored out of offset.py's
`postprocess` for this, with the same messages and behaviour.

Datasheet: conditions samples [40], seed [1] (seeds 1–40), droop_vdd [15], droop_vlat [15], droop_ts
[100 ps], corner [tt, ss, ff] × temperature [−40, 27, 85], vcm [0.70, 1.00]; rsup and cdec from the
default conditions. No limit on the figure (no claim yet); checks `droop_inrange` ≥ 1 and
`droop_undecided` ≤ 0, as the offset bench has.

### Results (runner path, 40 samples, seeds 1–40, rsup 20 Ω, cdec 1 pF, 15 % on vdd and vlat together)

Command: `python3 -m ufcimlatch.bench runner -p droop_offset --cond droop_ts=-500,0,100,300[,1000]
--cond vcm=0.70,1.00 --corner C --temperature T --workdir <scratch folder> -j 1` (23:07–23:22 UTC). Shift figure = |mean| + 3σ of
the shifts / the largest |shift| of the 40 samples, in mV; "offset" = |mean| + 3σ of the trip points
without → with the step (the offset row's statistic).

| condition | vcm | t_s −0.5 ns | t_s 0 | t_s 100 ps | t_s 300 ps | t_s 1 ns |
| --- | --- | --- | --- | --- | --- | --- |
| tt 27 °C | 0.70 V | 2.84 / 2.6 | 1.29 / 1.2 | 0.97 / 0.9 | 0.38 / 0.3 | 0.00 / 0.0 |
| tt 27 °C | 1.00 V | **27.71 / 26.1** | 11.86 / 11.4 | 1.67 / 1.3 | 0.30 / 0.3 | 0.00 / 0.0 |
| ss −40 °C | 0.70 V | 2.01 / 1.9 | 0.86 / 0.8 | 0.72 / 0.7 | 0.62 / 0.6 | not run |
| ss −40 °C | 1.00 V | **34.41 / 32.4** | 13.41 / 12.8 | 1.76 / 1.7 | 0.13 / 0.1 | not run |
| ff 85 °C | 0.70 V | 3.92 / 3.6 | 2.20 / 1.9 | 1.53 / 1.3 | 0.26 / 0.2 | not run |
| ff 85 °C | 1.00 V | **26.37 / 24.9** | 12.88 / 12.4 | 1.97 / 1.6 | 0.25 / 0.3 | not run |

Mean shift (signed) at t_s −0.5 ns: +0.30, +2.82 (tt), +0.20, +3.49 (ss), +0.34, +2.59 mV (ff) for vcm
0.70, 1.00 V; at t_s 100 ps +0.07 to +0.18 mV. The offset (|mean| + 3σ of the trip points) without → with
the step at vcm 1.00 V: tt 27 °C 29.95 → 55.24 (t_s −0.5 ns), 29.94 → 40.39 (0), 29.94 → 30.92 mV (100 ps);
ss −40 °C 27.69 → 59.37, 27.72 → 39.67, 27.72 → 29.16 mV; ff 85 °C 34.87 → 59.44, 34.93 → 46.59, 34.93 →
36.03 mV. At vcm 0.70 V: 16.11 → 17.05 (tt), 15.53 → 16.02 (ss), 17.11 → 18.97 mV (ff) at t_s −0.5 ns.
(The undrooped figure moves by a few hundredths of a mV with t_s: the pulse times, and so the
transient's time points, depend on t_s, and a sample's trip point can move by one 0.1 mV bracket.) 26 runs, 1040 data lines, no sample without a line.

- The worst t_s for the shift is −0.5 ns (the rails already drooped when clk rises) at all six points,
  then 0. From 300 ps on the shift is within about two 0.1 mV brackets, and at 1 ns (tt 27 °C) it is zero:
  the decision is made by then.
- At vcm 1.00 V the shift follows the sample's own offset: the regression slope of the shift on
  trip_nodroop is 0.77 (tt 27 °C), 1.02 (ss −40 °C) and 0.67 (ff 85 °C) at t_s −0.5 ns, 0.33 to 0.41 at
  t_s 0, so the offset under the droop is up to about twice the undrooped one (above). At vcm 0.70 V the
  slope is below 0.08 everywhere. Likely cause (not measured): with vlat at 1.02 V an input common mode of
  1.00 V leaves the input pair little headroom, so less input gain builds up before the latch fires
  and the latch's own mismatch weighs more (the same mechanism the offset bench's text gives for vcm 1.00
  against 0.70 V).
- `droop_inrange` was 1 for every sample. `droop_undecided` was 0 at tt 27 °C and ff 85 °C; at ss −40 °C it
  was 1 in 1 to 10 of the 40 samples in 7 of the 8 runs (none at vcm 0.70 V, t_s 0; 10 at vcm 1.00 V,
  t_s −0.5 ns; 24 decisions in all), every one in the drooped bisection (the stdout line per sample
  counts them apart): near the trip point the drooped latch at
  ss −40 °C resolves slowly. Seed 4, vcm 1.00 V, t_s 300 ps, rails drooped: decision at 6.1, 7.5 and
  8.8 ns after the clk edge for vid = −7.70, −7.75, −7.725 mV and none within the 9.8 ns evaluation for
  −7.80 mV (hand deck from the runner's netlist). So the check fails at ss −40 °C; the trip points are
  still bracketed (the sign at the read-out is used), but it is the datasheet's call whether an
  undecided decision in the bisection is a failure here (the offset bench had none).
- Without the step the trip points are the offset bench's own samples in the 20 Ω / 1 pF network:
  `runner -p offset --cond vcm=0.70,1.00 --corner tt --temperature 27` against the droop bench's
  trip_nodroop at tt 27 °C (the five t_s runs above): equal for all 40 samples at vcm 0.70 V; at
  1.00 V one 0.1 mV bracket apart for 4 to 6 of the 40 (the network and the time points; offset 29.93
  to 29.95 mV here against 29.99 mV there).

### Cost

One ngspice process per condition set: about 6 s to load, then 40 samples × 2 × 13 = 1040 transients.
Measured (the 26 runs above, one or two of these processes at once while other jobs shared the
machine): 52 to 108 s per run, mean 69 s (about 1.6 s per sample: 26 transients of 11 ns and one of
2 ns). Wall clock of the runner calls: tt 27 °C, 10 condition sets, 720 s; ss −40 °C, 8 sets, 553 s;
ff 85 °C, 4 + 4 sets, 241 and 305 s (two calls side by side). A full row (18 condition sets, one t_s) is
18 runs, about 18 core-minutes, twice the offset bench's transients.

### Tests (`tests/test_droop_offset.py`)

20 tests, 44 s with 2 ngspice processes at once (measured 23:07 UTC, machine shared).

- Datasheet entry: template, columns, script, conditions (samples 40, seed 1, droop_vdd = droop_vlat =
  15, corner × temperature, vcm 0.70 and 1.00 V; rsup and cdec from the default conditions), the two
  checks' limits and no limit on the figures.
- Bench text: the bisection step's lines equal the offset bench's (25 lines, comments aside), the same
  range, steps, `tran` step, `reltol`, seed loop and `_mm` section, no `.option seed`, the instances
  x1, xclk, xrst first in the same order; both rails stepped through `rsup`/`cdec`, `Vdrv` not.
- Script on tests/cases/droop_offset/*.data (written for these tests; the figure by hand: shifts +1, +2,
  +3, +6 mV give 9.480741 mV): the swapped trip columns give the opposite mean and the same figure (a
  shift taken the other way round fails); two spreads in both orders; a garbled value, a missing file, a
  missing sample (seed 3), other samples/seed than the run's, a droop_shift column that is not
  trip_droop − trip_nodroop, and one sample alone are refused with their reasons.
- Records through the one judge: the figure is a record only (no row, no check); a sample with
  droop_inrange 0 or droop_undecided 1 fails that check, naming its seed, and the other check passes.
- ngspice, runner path (tt 27 °C, vcm 1.00 V, t_s 0, seeds 1–3, the offset bench beside it, the rails
  at (0, 0), (0, 15), (15, 0) and (15, 15) %): trip_nodroop within one 0.1 mV bracket of the offset
  bench's trip for each seed; no step → every shift exactly 0; both rails → each sample shifts by more
  than 0.3 mV (measured +0.6, +0.9, +1.7 mV); droop_tclk between 1.1 and 1.4 ns; the figure is the
  statistic of the three shifts. CACE path (one run, both rails): the same 21 records as the runner's.
  Every DUT and buffer device draws the same delvto at seed 2 in the two benches' decks (`mc_source`,
  `op`, `print @m...[delvto]`).

### Not done

- The extracted netlist was not run through this bench.
- droop_ts stays at 100 ps in the datasheet until the step bench's worst t_s is chosen; for the shift,
  −0.5 ns is the worst of the measured ones.
- Single rails (vdd alone, vlat alone) were run only in the tests' 3-sample runs (tt 27 °C, vcm 1.00 V,
  t_s 0): shifts of seeds 1, 2, 3: vdd alone +1.1, +0.1, −0.1 mV; vlat alone −1.3, +0.6, +1.9 mV; both
  +0.6, +0.9, +1.7 mV (not additive).

## Independent droop check: `comparator/bench/ind_droop.spice` (figure "droop" in `ufcimlatch/independent.py`)

All figures below: runs on 2026-12-17 between 22:15 and 23:20 UTC on this machine, one ngspice thread per
process, one ngspice process at a time until 23:05 and two after, tree = commit 59f7e7e plus the issue-9
working changes (the datasheet bench `tb_droop.sch` as saved at 22:21 and its `comparator.yaml` entries: rsup 20 Ω,
cdec 1 pF, t_s referred to the buffer input's 50 % time + 180 ps), models `libs.tech/combined`, 5 mV and
1 mV, t_dR 100 ps, 10 fF, 50 MHz, vdd = vlat = 1.2 V.

### Method (another source model, its own drivers, timing and reading)

- The droop by a Norton equivalent of the datasheet's network: each rail's ideal source stays at its nominal
  value behind the same `rsup`, `cdec` on the pin, and a voltage-controlled current sink from the pin to
  ground, i = f·V0/rsup·s(t) (f = droop_vdd or droop_vlat / 100), pulls the pin down. A source V0·(1 − f·s)
  behind rsup and a source V0 behind rsup beside a sink f·V0·s/rsup are the same two-terminal network, so
  the pin sees the same droop (the comparator's own current through rsup included) from other elements.
  s(t) is one PWL (0 → 1 with a 100 ps edge, held, 1 → 0 with a 100 ps edge 1 ns after the drivers' input
  starts to fall, in the reset half), shared by both rails, each sink scaled by its own f.
- t_s from its own clk pin: each condition first runs a 3 ns transient (decision 1, no droop), measures the
  clk pin's vlat/2 crossing after the drivers' input edge (tck), sets it (`alterparam tck=...; reset`) and
  runs the whole transient; decision k's droop starts at t1 + (k−1)·per + tck + t_s. The datasheet bench
  takes the buffer input's 50 % time + 180 ps instead. Python reads the applied t_s back from the waveforms
  (s(t)'s 50 % crossing less half its edge, minus the clk pin's crossing) and refuses a decision whose
  applied t_s is more than 2 ps off.
- Drivers: not clkbuf; the two-inverter drivers of `ind_delay.spice` (W 1.5/4 then 4/12 µm, L 0.35 µm) on
  their own undrooped source vdrv = vlat. Decisions: k = 1 settles, k = 2j (vid −) and 2j + 1 (vid +) at the
  j-th t_s of (−0.5 ns, 0, 100 ps, 300 ps, 1 ns), the inputs switched mid-reset; with vcm_follow = 1 the
  inputs are (vcm ± vid/2)·(1 − f_vdd·s(t)) (behavioural sources), the datasheet's v(vdd source)/vdd.
- Reading: the deck only writes waveforms (`wrdata`: the probes of the conditions applied, s(t), the pins,
  clk, inputs and outputs); `measure_droop` computes per decision: dd = the expected output's first rising
  vdd/2 (nominal) crossing after the clk pin's crossing, before the drivers' input falls, minus the clk
  pin's crossing ("no decision" when none); wrong = 0 when at that end the expected output is above vdd/2
  and the other below, else 1 (the bench: above 0.9 and below 0.1 of the vdd pin, 0.1 ns before the clk pin
  falls); glitch = the other output's peak over the same window / nominal vdd; pin_vdd, pin_vlat = the
  lowest pin voltages over the window. A missing, empty, garbled or truncated file, a condition the
  simulator did not apply (probes: temperature, vcm, vid, t_dR, both droop fractions, vcm_follow), a clk pin
  delay not measured, or a t_s not applied gives an error for the decision, never a figure.
- One ngspice process per (corner, temperature, vcm) runs every case (vcm_follow × droop_vdd × droop_vlat ×
  vid: 16 transients of 11 decisions).

API: `independent.run("droop", view, dut, kit, points, cond, workdir, jobs)` (cond: vdd, vlat, t_dR, cload,
fclk, rsup, cdec in SI, and vcm_follow, droop_vdd, droop_vlat (percent), vid, each a value or a list;
optional t_s), `compare("droop", records, independent)` (the bench's `dd_step`, `wrong_step`,
`glitch_step`, `pin_vdd_step`, `pin_vlat_step` records, one pair per decision and quantity, keyed by
corner, temperature, vcm, vcm_follow, droop_vdd, droop_vlat, |vid|, sign, t_s) and
`agreement_check("droop", view, kit, pairs)` (check "droop independent <view>"). "droop" is not in
`FIGURES` or `MC_FIGURES`: the sign-off does not run it yet.

### Agreement with the datasheet bench (measured)

Bench: `python -m ufcimlatch.bench runner`-equivalent calls (`run_runner(..., params=["droop_step"],
conditions={"vcm": [V], "vcm_follow": [0, 1], "vid": [1, 5], "droop_vdd": [0, 15], "droop_vlat": [0, 15]},
corner=C, temperature=T, jobs=1)`, 16 runs per point); deck: `independent.run("droop", ...)` with the same
conditions (rsup 20 Ω, cdec 1 pF), one process per point; `compare` + `agreement_check`. Each point: 16
cases × 10 decisions × 5 quantities = 800 pairs.

| view | point | pairs failing | largest delay difference (case: follow, vdd %, vlat %, vid, t_s) | largest glitch difference | largest pin difference | longest delay |
| :-- | :-- | --: | --: | --: | --: | --: |
| schematic | tt 27 °C 0.70 V | 0 | −0.13 % (0, 15, 15, 1 mV, 100 ps) | +0.0005 | 0.010 mV | 1.914 ns |
| schematic | tt 27 °C 1.00 V | 0 | −0.34 % (1, 15, 15, 5 mV, 300 ps) | −0.0023 (of 0.186) | 0.009 mV | 1.353 ns |
| schematic | ss −40 °C 0.70 V | 0 | −0.86 % (1, 15, 15, 5 mV, 300 ps) | +0.0003 | 0.024 mV | 4.897 ns |
| schematic | ss −40 °C 1.00 V | 0 | −1.78 % (1, 15, 15, 5 mV, 300 ps) | −0.0036 (of 0.136) | 0.030 mV | 3.204 ns |
| schematic | ff 85 °C 0.70 V | 0 | +0.47 % (1, 15, 0, 5 mV, 100 ps) | +0.0012 (of 0.216) | 0.009 mV | 1.413 ns |
| schematic | ff 85 °C 1.00 V | 0 | −0.35 % (0, 15, 0, 1 mV, 0) | +0.0030 (of 0.345) | 0.006 mV | 1.075 ns |
| extracted | tt 27 °C 0.70 V | 0 | −0.22 % (1, 15, 15, 5 mV, 300 ps) | +0.0018 (of 0.172) | 0.010 mV | 2.605 ns |
| extracted | ss −40 °C 0.70 V | 0 | −0.98 % (1, 15, 0, 5 mV, 1 ns) | +0.0002 | 0.021 mV | 7.247 ns |

(extracted = a copy of `build/signoff/sky130A/layout/comparator.pex.spice` as it stood at 22:36.) Every one of
the 1280 decisions was right in both (wrong 0 on both sides: the exact comparison of the decision has not
yet met a wrong one) and every expected output crossed within the evaluation half (no "no decision"). Wall
clock per point: bench 132–276 s for its 16 runs one at a time (8.2–17 s per run), deck 77–136 s for the
16 cases in one process (about 6 s of it loading the library), both views.

The largest delay differences sit where the step lands while an output is rising (vcm_follow 1, t_s 100 to
300 ps): there the delay moves by 2 to 2.5 ps per ps of t_s, and the two benches place the step from
different references (this deck: its own clk pin's measured crossing; the bench: the buffer input + 180 ps,
while clkbuf's delay is 176–185 ps) behind different drivers (clk edge). Moving this deck's t_s by −5 ps at
ss −40 °C 1.00 V (follow 1, both rails, 5 mV) moved that decision from 1.1771 to 1.1865 ns (bench 1.1985)
and the 100 ps one from 1.1699 to 1.1575 ns (bench 1.1641): no single shift explains both, so part of the
difference is the drivers' edge.

### Tolerance (derived) and what it catches

Per decision: delay within ±5 % of the bench's (2.8 times the largest difference measured, 1.78 %); glitch
within ±10 % or ±0.01 of vdd, whichever is larger (2.8 times the largest absolute difference, 0.0036 at a
glitch of 0.136); lowest vdd and vlat pin voltages within ±1 mV (33 times 0.030 mV); the decision (wrong)
exactly; "no decision" on both sides agrees, on one side fails (`DROOP_TOL_DD`, `DROOP_TOL_GLITCH`,
`DROOP_FLOOR_GLITCH`, `DROOP_TOL_PIN`).

- A factor of 2 on the delay (either way) is 20 tolerances: with the bench's records ×2 or ×0.5, every
  delay pair fails (160 of 160 at each of the 8 points above).
- A factor of 2 on the glitch fails where the glitch is above 0.01 of vdd (doubled) or 0.02 (halved):
  the vlat-droop cases before the late step at tt and ff (0.021 to 0.41) and most at ss −40 °C 1.00 V (up
  to 0.133); the smallest glitches (0.002 to 0.007: ss −40 °C 0.70 V, and vdd droop at tt 27 °C 0.70 V)
  stay under the floor.
- A swapped rail: the bench's vdd-only records put where the deck drooped vlat alone and the other way
  round. Each swapped decision fails in both pin voltages (180 mV apart); before the late step the delay or
  the glitch fails too in 64 of 64 decisions at tt 27 °C (both vcm; 0.70 V extracted too), ff 85 °C (both vcm), 58 of 64
  at ss −40 °C 0.70 V extracted, 52 at ss −40 °C 0.70 V and 50 at ss −40 °C 1.00 V (schematic). vdd alone
  against vlat alone, deck, vid +5 mV, delay (ns) / glitch (fraction of vdd) at t_s −0.5 ns, 0, 100 ps,
  300 ps, 1 ns:

| point | no droop | vdd alone −15 % | vlat alone −15 % |
| :-- | :-- | :-- | :-- |
| tt 27 °C 0.70 V, follow 0 | 0.802/0.011 | 0.895/0.005 0.894/0.005 0.894/0.005 0.896/0.005 0.802/0.011 | 0.834/0.037 0.823/0.025 0.824/0.021 0.825/0.023 0.802/0.011 |
| tt 27 °C 0.70 V, follow 1 | 0.802/0.011 | 1.710/0.004 1.682/0.004 1.540/0.004 1.170/0.004 0.802/0.011 | as follow 0 |
| ss −40 °C 0.70 V, follow 0 | 1.037/0.004 | 1.198/0.004 1.194/0.004 1.192/0.004 1.191/0.004 1.039/0.004 | 1.092/0.003 1.058/0.002 1.060/0.003 1.058/0.003 1.037/0.004 |
| ss −40 °C 0.70 V, follow 1 | 1.037/0.004 | 4.408/0.003 4.312/0.002 3.974/0.003 3.093/0.003 1.038/0.004 | as follow 0 |
| ss −40 °C 1.00 V, follow 0 | 0.772/0.006 | 0.898/0.006 0.922/0.006 0.916/0.006 0.918/0.006 0.772/0.006 | 1.414/0.014 1.039/0.005 0.917/0.004 0.940/0.005 0.772/0.006 |
| ff 85 °C 1.00 V, follow 0 | 0.659/0.068 | 0.737/0.020 0.741/0.020 0.741/0.021 0.746/0.037 0.660/0.068 | 0.692/0.226 0.671/0.175 0.650/0.146 0.635/0.120 0.660/0.068 |

  A vdd droop slows the output inverters (delay up, glitch down); a vlat droop lowers the latch nodes'
  precharge, which opens the output pull-ups (glitch up to 0.41 of vdd at ff 85 °C 1.00 V, 1 mV) and, at
  vcm 1.00 V, leaves the input pair close to the drooped rail (ss −40 °C: 1.414 ns at t_s −0.5 ns). Where
  the two rails give nearly the same delay and glitch (ss −40 °C 1.00 V, t_s 100 ps: 0.916 against 0.917 ns)
  only the pins tell them apart. The late step (1 ns) leaves the delay within 0.02 % of the undrooped one
  wherever the undrooped decision takes under 0.9 ns; at ss −40 °C (1.04 to 1.35 ns) it lands before the
  decision and slows it.

### The offset shift against the static offset at the drooped supply (`run_droop_static`, `compare_droop_static`)

`comparator/bench/ind_droop_static.spice`: per Monte Carlo sample, the trip point by bisection with vdd
and vlat at their nominal value and at 85 % (ideal sources on the pins, static; the clock drivers on their
own nominal supply), shift = drooped − nominal. Written anew after `tb_offset.sch`'s method (±409.6 mV, 13
steps, 0.1 mV bracket, one `tran 50p` per step from the reset state, reltol 1e-5) with the same samples
(`setseed <seed>; mc_source`, the DUT then clkbuf's devices written by hand in `tb_offset.sch`'s order, as
`ind_offset.spice`): its nominal trip points equal the offset bench's (seeds 1, 2 at tt 27 °C 0.70 V: 5.55,
−3.35 mV; D2's trip_nodroop within 0.1 mV on all 40). ±51.2 mV was tried first and dropped: at vcm 1.00 V
one sample of 40 (seed 25) lay past it at the drooped supply.

Against `tb_droop_offset.sch` (droop_offset; runner, samples 40, seed 1, both rails −15 %), tt 27 °C, mV:

| vcm | static: mean / σ / \|mean\| + 3σ | step at t_s −0.5 ns: mean / σ / figure | per-sample \|difference\| | t_s 1 ns | t_s 100 ps |
| :-- | :-- | :-- | :-- | :-- | :-- |
| 0.70 V | +0.298 / 0.858 / 2.871 | +0.295 / 0.847 / 2.836 | ≤ 0.10 | 0 / 0 / 0 (every sample 0) | +0.098 / 0.290 / 0.966 |
| 1.00 V | +2.865 / 8.408 / 28.09 | +2.820 / 8.296 / 27.71 | ≤ 0.30 | 0 / 0 / 0 (every sample 0) | not run |

So a step that lasts through the evaluation shifts each sample by its static shift (within the two
bisections' brackets and 0.3 mV), and a step after the decision by nothing. At vcm 1.00 V the drooped
supply (1.02 V) leaves the inputs 20 mV under it: single samples move by −12.9 to +17.8 mV.
`compare_droop_static(records, static)` holds the two per sample within ±0.5 mV (`DROOP_STATIC_TOL`: two
brackets, 0.2 mV, + 0.3 mV measured) and the population within `offset_bounds`; it refuses a record whose
step does not start before the clk edge (t_s ≥ 0) or whose rails are not the static run's. Wall clock: the
static deck 40 samples × 26 transients in 66 s (1.00 V) and 104 s (0.70 V, beside another process), one
process each; the bench 54–57 s per run of 40 samples.

### Tests (`tests/test_independent_droop.py`, 89 tests, 87–132 s wall, at most 2 ngspice processes)

Without ngspice: the shape and its refusal of a t_s that does not fit; decisions from waveforms written in
the test (known delays, glitch, wrong ending, no decision); a droop 3 ps off its t_s refused; a missing,
empty, garbled (header, value, short row) or cut waveform and a waveform of another condition (each probe)
refused for every decision; runs with ngspice replaced (one process per point, a missing file fails its
case only, a failed ngspice every decision, bad arguments); `compare` on records written in the test:
each tolerance just past / just within on each side, ×2 and ×0.5 on the delay, the other rail's records,
a decision that differs either way, no decision on both / one side, a missing, doubled, garbled or
mismatched record or independent result, the summary's largest difference in both orders; the same for
`compare_droop_static`. With ngspice (tt 27 °C, 0.70 V, 5 mV, inputs fixed, the four rail cases): the deck
alone (every decision right, t_s applied within 2 ps, pins at 1.02 V less under 10 mV, the late step
within 0.5 % of the undrooped delay, vdd alone against vlat alone past the tolerances), the deck against
`tb_droop.sch` (200 pairs agree), the bench's records ×2 / ×0.5 (every delay pair fails, nothing else) and
with the rails swapped (exactly the swapped cases' pins, and their delay and glitch before the late step,
fail), the static deck's samples and files, and the static shift against `tb_droop_offset.sch` at t_s
−0.5 ns (seeds 1, 2).

### Not done

- The sign-off does not run the check: "droop" is not in `FIGURES`/`MC_FIGURES` (the lead's
  `signoff.py` / `independent_conditions` would need the droop conditions and points).
- The ripple bench (`tb_droop_ripple.sch`, droop_ripple) has no independent check here.
- No wrong decision occurred in any case run, so the exact comparison of `wrong` is shown on written
  records only.
- Points run: the six schematic points above and two extracted ones; not ss/ff at the other temperatures.
