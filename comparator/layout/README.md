# comparator layout (SKY130, sky130A)

Magic layout of cell `comparator` (StrongARM-type clocked latch comparator, first-cut
sizing) and its sign-off scripts. The LVS reference is `comparator/netlist/comparator.spice`,
exported from the xschem schematic. `comparator_ref.spice`, named below, was a hand-written
device table without junction areas that stood in before the schematic existed; it has
since been removed.
Pin order of every view: `inp inn clk rstn outp outn vdd vlat vss`.

All scripts read the output folder from `UFC_OUT` and write only there (use a folder
under `build/` or `runs/`, which git ignores). Magic is run as

    M="magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc"

| step | command (from the repo root) | writes in `$UFC_OUT` |
|------|------------------------------|----------------------|
| draw | `UFC_OUT=build/layout $M comparator/layout/comparator.tcl` | `comparator.mag`, device-cell `.mag` files, `comparator.gds` |
| DRC | `UFC_OUT=build/layout $M comparator/layout/drc.tcl` | `comparator.drc.rpt` |
| DRC of the GDS | `UFC_OUT=build/layout $M comparator/layout/drc_gds.tcl` | `comparator.gds.drc.rpt` (same format), `gdsdrc/` |
| extraction | `UFC_OUT=build/layout $M comparator/layout/extract.tcl` | `comparator.lvs.spice`, `comparator.pex.spice`, `ext/comparator.ext` |
| LEF | `UFC_OUT=build/layout $M comparator/layout/lef.tcl` | `comparator.lef` |
| LVS | `ufcimlatch.layout_flow.lvs(layout_spice, schematic_spice, out)` | `lvs_layout_wrap.spice`, `lvs_schematic_wrap.spice`, `comparator.lvs.rpt`, `comparator.lvs.json` |

`ufcimlatch/layout_flow.py` wraps these steps: `draw(out)`, `drc(out)`, `drc_gds(out)`,
`extract(out)`, `lef(out)` (each takes an optional `script_dir`, default this folder) and
`lvs(layout_spice, schematic_spice, out)`. Each saves the tool's stdout/stderr to a
`.log` in `out` and raises `LayoutFlowError` if the tool is missing, exits non-zero,
times out (600 s), reports a Tcl error, or leaves its output file missing. The LVS step
adds to copies of both netlists the positional wrapper
`.subckt comparator_wrap P1 .. P9` / `X1 P1 .. P9 comparator` and runs
`netgen -batch lvs "<lay> comparator_wrap" "<sch> comparator_wrap" $PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl comparator.lvs.rpt -json`.

DRC report format (`drc.tcl`, `drc_gds.tcl`): `ufcimlatch magic drc report`, `cell comparator`,
`style drc(full)`, one `rule <count> <rule text>` line per rule from `drc listall why`
(count = error areas listed for that rule), `total <N>` from `drc list count total` on a
flattened copy, `end`.

## What `comparator.tcl` draws

* The device table `DEVTABLE` at the top holds W (total), L, nf and the gate-contact rows
  of each transistor; every device is made by the kit generator
  (`magic::gencell_makecell sky130::sky130_fd_pr__{n,p}fet_01v8_lvt ... guard 1`), with
  its own tap ring. Terminal positions are measured in each generated cell
  (`select area ndiffc/pdiffc/polycont; select bbox`), the rows are placed from the rings'
  sizes, and the routing follows those positions.
* Rows, bottom to top: N1 `M0`; N2 `M1 M2`; N3 `M3 M4`; P1 `M9 M7 M5 M6 M8 M10` (n-well
  on vlat); P2 `M13 M11` (n-well on vdd, 1.37 um from the vlat well); N4 `M14 M12`.
  N1-N3 rings touch; N4 is tied to the vss rail by a met1 spine on the left.
* Sources on a supply are tied to their tap ring with li1 straps (table `STRAPS`).
* The latch gates run in two met1 columns from pad to pad: latp = gates of M3, M5, M13,
  M14; latn = gates of M4, M6, M11, M12. Two met2 tracks between N3 and P1 cross-couple
  them to the drain lines (latn = M3/M5/M7 drains, latp = M4/M6/M8 drains).
* Ports: labels with `port make 1..9` on parent metal in the pin order; inp, inn, clk
  (met2, bottom edge), outp, outn (met2, top edge), rstn (met2 track on the P1 top ring
  line, to the left edge), vdd (met1 on the left ring side of M13, class inout, use power),
  vlat (met1 rail on the bottom ring of M9, power), vss (met1 rail on the bottom ring of
  M0, ground). Internal nets tail, sn, sp, latn, latp carry plain labels.
* Where two tap rings overlap only one keeps its contact row (table `RINGOPT`): with
  both, the GDS contact cuts of the two cells did not line up and `drc_gds.tcl` reported
  `total 6` (`licon.2`, on the N2/N3 line) while the `.mag`-based `drc.tcl` reported 0.
* Re-sizing is an edit of `DEVTABLE`. The tracks and gaps were checked for this table
  only: rerun drc, drc_gds, extract and LVS after a change.

`extract.tcl` extracts a flattened copy (renamed `comparator` in memory). Extracting the
hierarchy and flattening in `ext2spice` gave sn 4.06 um2 of drain area against sp
2.32 um2 (a net shared by several device cells counted twice) and flipped the decision of
the delay bench below; the flat extraction gives 2.32 um2 on both. Devices come out as
`X.. d g s b sky130_fd_pr__nfet_01v8_lvt ad=.. pd=.. as=.. ps=.. w=1 l=0.35` (W, L in um,
one instance per finger), as in the reference netlist; the pex netlist adds 73 capacitors
(area, perimeter, coupling; `ext2spice cthresh 0`), substrate node = vss.

## Measured (this table, 2026-12-17)

Run on the working tree that was then committed as 1e12d92. The sign-off's own figures, with
their commit, are in the top-level README.

Commands: the five Magic commands of the table above with `UFC_OUT=build/layout`, then
`lvs(build/layout/comparator.lvs.spice, comparator/netlist/comparator_ref.spice, build/layout)`
(and the same with `comparator/netlist/comparator.spice`). The sign-off
(`python -m ufcimlatch signoff --kit sky130A`) runs these steps against `comparator.spice`.

* Bounding box 11.560 um x 23.540 um = 272.12 um2 (LEF `SIZE 11.560 BY 23.540`).
* DRC (`drc.tcl`): `total 0`. DRC of the GDS read back (`drc_gds.tcl`): `total 0`.
* LVS against `comparator_ref.spice`: `Final result: Circuits match uniquely.`; no
  property-error lines; the wrapper's pins P1..P9 match (`Cell pin lists are equivalent.`).
  Against `comparator/netlist/comparator.spice` (xschem netlist): same final line.
  With netgen 1.5.321 a property error shows as `Netlists match uniquely with property
  errors.` and `The following cells had property errors:` (seen with one W changed from 2
  to 2.2 in a copy of the layout netlist); a copy with inp and inn swapped in the `.subckt` line
  gave `Final result: Top level cell failed pin matching.`
* Run times on this machine: draw 0.95 s, drc 1.22 s, drc_gds 1.38 s, extract 0.56 s,
  lef 0.51 s, lvs (Python wrapper + netgen) 0.23 s.

### Delay check (extracted against schematic)

Deck (ngspice 45, `.spiceinit` beside it: `set ngbehavior=hsa`, `set ng_nomodcheck`,
`set num_threads=1`), run as `ngspice -b tb.spice` with `DUT` replaced by the netlist:

    .lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
    .include DUT
    .temp 27
    VDD vdd 0 1.2
    VLAT vlat 0 1.2
    VSS vss 0 0
    VINP inp 0 0.6025
    VINN inn 0 0.5975
    VCLK clk 0 PULSE(0 1.2 1n 20p 20p 5n 10n)
    VRST rstn 0 PULSE(0 1.2 1.1n 20p 20p 5n 10n)
    XDUT inp inn clk rstn outp outn vdd vlat vss comparator
    C1 outp 0 10f
    C2 outn 0 10f
    .tran 1p 6n
    .control
    run
    meas tran tclk when v(clk)=0.6 rise=1
    meas tran toutp when v(outp)=0.6 rise=1
    let delay = toutp - tclk
    print delay
    .endc
    .end

clk 50 % to outp 50 % (outp ends at 1.2 V, outn at 0 V in every run):

| DUT netlist | delay | vs. reference |
|-------------|-------|---------------|
| `comparator/netlist/comparator_ref.spice` (no ad/as/pd/ps: no junction C) | 1.206 ns | - |
| `comparator/netlist/comparator.spice` (xschem, ad/as/pd/ps from W) | 1.422 ns | +18 % |
| `build/layout/comparator.lvs.spice` (layout junction areas, no wiring C) | 1.461 ns | +21 % |
| `build/layout/comparator.pex.spice` (layout junctions + wiring C) | 1.861 ns | +54 % |

With the inputs swapped (outn measured) the pex netlist gives 1.875 ns and the
reference 1.206 ns. Against the xschem netlist, which carries junction areas, the pex
delay is 31 % longer; against `comparator_ref.spice` 54 %. Per-net totals in the pex
netlist (sum of the capacitor values on the net): latn 3.95 fF, latp 3.94 fF (of which
latn-latp 0.84 fF), sn 2.52 fF, sp 2.50 fF, tail 2.11 fF. Dropping, in a copy of the pex
netlist, every capacitor on latn/latp gave 1.609 ns; on sn/sp/tail, 1.722 ns.

## Planted faults (`tests/faults/`)

Applied with `patch -p1` to a copy of the repository (`cp -r`, then the flow into the
copy's `build/layout`):

* `sky130_comparator_spacing_cut.patch`: latn met2 line moved 0.045 um towards a latp via
  (0.12 um met2 spacing). Result: `rule 8 Metal2 spacing < 0.14um (met2.2)`, `total 2`;
  LVS still `Circuits match uniquely.`
* `sky130_comparator_crosscoupled_gate_open.patch`: the met1 line from the M3 gate pad
  stops 0.175 um short of the latp via. Result: DRC `total 0`; LVS
  `Final result: Netlists do not match.` (15 nets against 14).

## Not done yet

Common-centroid input pair with dummies, a full guard ring, resistance extraction.
