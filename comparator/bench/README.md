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
