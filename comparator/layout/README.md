# comparator layout (SKY130, sky130A)

Magic layout of cell `comparator` (StrongARM-type clocked latch comparator, first-cut
sizing) and its sign-off scripts. The LVS reference is `comparator/netlist/comparator.spice`,
exported from the xschem schematic. (Before the schematic existed, a netlist typed up from
the device table, without junction areas, stood in as `comparator_ref.spice`; it has been
removed.)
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

DRC report format (`drc.tcl`, `drc_gds.tcl`, both through `drc_report.tcl`):
`ufcimlatch magic drc report`; `cell <name>` (`cellname list window`: the cell checked, a
flattened copy that takes the name `comparator` while the hierarchical cell is renamed
`comparator_hier` in memory); `subcells <N>` (`cellname list children`: 0 for the flat copy);
`style <style>` (`drc list style`: the style Magic has loaded after `drc style drc(full)`; a
style name Magic does not know leaves `drc(fast)` loaded); one `rule <count> <rule text>`
line per rule from `drc listall why` (count = error areas listed for that rule);
`total <N>` from `drc list count total`; `end`. `reports.parse_drc(path, "comparator")`
fails on any cell but `comparator`, any subcell count but 0 and any style but `drc(full)`.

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
  line, out to the cell's left edge over the vss spine), vdd (a 0.56 x 2.98 um met2 pad
  over the met1 rail on the left ring side of M13, three via1s down; class inout, use
  power), vlat (a 0.26 um met2 strip from the cell's left edge to a via1 on the met1 rail
  of the bottom ring of M9, power), vss (met1 rail on the bottom ring of M0, ground).
  Internal nets tail, sn, sp, latn, latp carry plain labels.
* Pin access: `lef write -hide` turns all metal but the pins into obstructions, each
  layer's obstruction spanning that layer's extent, so a pin on met1 under the met2
  extent cannot be reached. `reports.lef_pin_access` judges each pin of the LEF: reachable
  when a shape on a routing layer reaches the macro boundary over at least the layer's
  minimum width, or holds the footprint of the kit's default via up to the layer above
  (met1: 0.32 x 0.26 um, met2: 0.33 x 0.37 um) clear of that layer's obstructions and other
  pins grown by its minimum spacing (met2 0.14 um, met3 0.30 um); the numbers are in
  `LEF_ROUTING` in `ufcimlatch/reports.py`. In the LEF of commit 39b468b vdd and vlat (met1
  rails under the met2 obstruction) and rstn (met2, 0.53 um short of the left edge, 0.23 um
  tall) failed it; now inp, inn, clk, outp, outn, rstn and vlat reach the boundary on met2,
  vdd is open to met3 (which the layout does not use) and vss is open to met2 beside the
  clk pin, below the met2 obstruction.
* Where two tap rings overlap only one keeps its contact row (table `RINGOPT`): with
  both, the GDS contact cuts of the two cells did not line up and `drc_gds.tcl` reported
  `total 6` (`licon.2`, on the N2/N3 line) while the `.mag`-based `drc.tcl` reported 0.
* Re-sizing is an edit of `DEVTABLE`. The tracks and gaps were checked for this table
  only: rerun drc, drc_gds, extract and LVS after a change.

`extract.tcl` extracts a flattened copy (renamed `comparator` in memory). Extracting the
hierarchy and flattening in `ext2spice` was seen (in the run at 1e12d92) to count the drain
area of a net shared by several device cells twice, on sn and not on sp. Devices come out
as `X.. d g s b sky130_fd_pr__nfet_01v8_lvt ad=.. pd=.. as=.. ps=.. w=1 l=0.35` (W, L in um,
one instance per finger), as in the reference netlist; the pex netlist holds capacitors
for area, perimeter and coupling (`ext2spice cthresh 0`), substrate node = vss.

## Measured (2026-12-17)

Run on the working tree of commit 39b468b with the issue-5 changes to `comparator/layout`
(pin shapes, DRC report), from the repository root, with `O` an empty folder:

    python3 -c 'import sys; from ufcimlatch import layout_flow as L, reports as R; o = sys.argv[1]
    L.draw(o); print([R.parse_drc(f(o), "comparator") for f in (L.drc, L.drc_gds)])
    s, p = L.extract(o); r = L.lvs(s, "comparator/netlist/comparator.spice", o + "/lvs")
    print(R.parse_netgen(r, r.with_suffix(".json"), "comparator_wrap", cell="comparator"))
    f = L.lef(o); print(R.parse_lef_size(f, "comparator"), R.lef_pin_access(f, "comparator"))' $O

* Bounding box 11.560 um x 23.540 um = 272.12 um2 (LEF `SIZE 11.560 BY 23.540`), the same
  as before the pin change (rstn and vlat end at the vss spine's outer edge).
* DRC (`drc.tcl`) and DRC of the GDS read back (`drc_gds.tcl`): `cell comparator`,
  `subcells 0`, `style drc(full)`, `total 0` each.
* LVS against `comparator/netlist/comparator.spice`: `Final result: Circuits match
  uniquely.`, 15 devices and 14 nets on each side, no reasons from `parse_netgen`.
* `lef_pin_access`: no unreachable pin. The committed `comparator.lef` is the one this run
  wrote.
* The pex netlist holds 73 capacitors.
* KLayout's sky130A deck on the GDS, `klayout -b -r $PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A_mr.drc
  -rd input=$O/comparator.gds -rd top_cell=comparator -rd report=r.xml -rd feol=1 -rd beol=1
  -rd offgrid=1 -rd thr=1`: no markers in `r.xml` (nor for the layout of 39b468b).

The sign-off's own figures (delay of the extracted netlist among them), with their commit,
are in the top-level README.

## Planted faults (`tests/faults/`)

Each is applied by `tests/test_faults.py` with `patch -p1` to a copy of `comparator/` and
run through `layout_flow` and `reports`; an unpatched copy goes the same way and passes.
Results of `python3 -m pytest tests/test_faults.py` on the tree named above:

* `sky130_comparator_spacing_cut.patch`: latn met2 line moved 0.045 um towards a latp via,
  leaving 0.12 um of met2 spacing (KLayout space check on the GDS of a patched copy).
  DRC: `rule 8 Metal2 spacing < 0.14um (met2.2)`, `total 2`.
* `sky130_comparator_crosscoupled_gate_open.patch`: the met1 line from the M3 gate pad ends
  0.335 um below track B, 0.175 um short of the latp via's met1 pad. LVS
  `Final result: Netlists do not match.` (15 nets against 14): latp has one nfet gate in
  the layout against two in the schematic, and M3's gate is a net of its own.
* `sky130_comparator_no_devices.patch`: no device cell placed; the extracted netlist is
  `.subckt comparator` with the 9 ports and no devices. netgen logs `Circuit comparator
  contains no devices.` and reports `Final result: Circuits match uniquely.`;
  `parse_netgen(..., cell="comparator")` fails it as a black box.
* `sky130_comparator_drc_style_mistyped.patch`: `drc style drc(ful)` in `drc_report.tcl`.
  Magic prints that it knows no such style and keeps `drc(fast)`; the report says
  `style drc(fast)` and `parse_drc` fails on it.

## Not done yet

Common-centroid input pair with dummies, a full guard ring, resistance extraction.
