"""The droop benches: comparator/xschem/tb_droop.sch (a supply step at five t_s in one run) and
tb_droop_ripple.sch (a 100 mV peak-to-peak ripple whose phase walks over 16 decisions), the datasheet
parameters droop_step and droop_ripple, their script comparator/cace/scripts/droop_cases.py, and the
project's one judge on their records.

Inputs written for these tests: tests/cases/droop/*.data, data files of the benches (step_good.data
and ripple_good.data as the runner wrote them at ss -40 °C, vcm 0.70 V, schematic; the others each
spoilt in one way: a line left out, a field garbled, a line short of a column, a decision repeated).
The short runs at the end run ngspice (one process at a time)."""
import re
import shutil

import pytest

from conftest import REPO
from ufcimlatch import bench, judge
from ufcimlatch.bench import datafile, datasheet as dsh
from ufcimlatch.spec import parse

DS = REPO / "comparator/cace/comparator.yaml"
TB = {"droop_step": REPO / "comparator/xschem/tb_droop.sch",
      "droop_ripple": REPO / "comparator/xschem/tb_droop_ripple.sch"}
TB.update({f"{k}_1mv": v for k, v in list(TB.items())})  # the |vid| 1 mV parameters run the same benches
SCRIPT = REPO / "comparator/cace/scripts/droop_cases.py"
CASES = REPO / "tests/cases/droop"
SPEC = parse()
# per parameter: the case column, the result suffix, decisions per run. droop_<kind> runs |vid| 5 mV
# (its delay dd_<kind> held to the specification's delay limit), droop_<kind>_1mv |vid| 1 mV (its
# delay dd1_<kind> a figure); both hold wrong_<kind> and glitch_<kind> to their limits.
KIND = {"droop_step": ("t_s", "step", 10), "droop_ripple": ("phase", "ripple", 16)}
KIND.update({f"{k}_1mv": v for k, v in list(KIND.items())})
VID = {p: (0.001 if p.endswith("_1mv") else 0.005) for p in KIND}
# the good files as the runner wrote them: the step bench at 5 mV, the ripple bench at 1 mV
GOOD = {"droop_step": CASES / "step_good.data", "droop_ripple_1mv": CASES / "ripple_good.data"}
# the conditions of the runs that wrote the good data files
RUN = {"vdd": 1.2, "vlat": 1.2, "vcm": 0.7, "t_dR": 1e-10, "cload": 1e-14, "fclk": 5e7, "rsup": 20.0,
       "cdec": 1e-12, "droop_vdd": 15.0, "droop_vlat": 15.0, "corner": "ss", "temperature": -40.0}
RUN_OF = {"droop_step": {**RUN, "vid": 0.005, "vcm_follow": 0.0},
          "droop_ripple_1mv": {**RUN, "vid": 0.001, "vcm_follow": 1.0}}
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def _ds():
    return dsh.load(DS)


def dd(pname):
    """The delay result of a droop parameter: dd_<kind> at 5 mV, dd1_<kind> at 1 mV."""
    return ("dd1_" if pname.endswith("_1mv") else "dd_") + KIND[pname][1]


def variables(pname):
    case, kind, _ = KIND[pname]
    return ["vid", case, dd(pname), f"wrong_{kind}", f"glitch_{kind}", f"pin_vdd_{kind}", f"pin_vlat_{kind}"]


def _spice_number(text):
    m = re.fullmatch(r"(-?[0-9.]+)([fpnum]?)", text)
    assert m, text
    return float(m.group(1)) * SUFFIX[m.group(2)]


def _script(pname, lines):
    return datafile.run_script(SCRIPT, datafile.collated(lines, variables(pname)), {"N": 0},
                               [f"decisions_{KIND[pname][1]}"], "test")


def _records(pname, lines):
    ds, _ = _ds()
    got = _script(pname, lines)
    return (datafile.records(pname, lines, RUN_OF[pname], dsh.result_units(ds, pname))
            + datafile.script_records(pname, got, RUN_OF[pname], dsh.script_units(ds, pname)))


def _checks(records):
    rows, checks = judge.judge_records(SPEC, "sky130A", records, dsh.limits_of(_ds()[0]), "schematic", "runner")
    assert rows == []  # no droop result is a row of the specification
    return {c["check"].split()[0]: c for c in checks}


# ---------------------------------------------------------------------------------------------
# The datasheet entries and the benches' fixed choices
# ---------------------------------------------------------------------------------------------

@pytest.mark.parametrize("pname", list(KIND))
def test_datasheet_entry(pname):
    ds, root = _ds()
    case, kind, n = KIND[pname]
    cfg = dsh.tool_config(ds["parameters"][pname])
    assert cfg["template"] == TB[pname].name and cfg["variables"] == variables(pname)
    assert dsh.script_of(ds, root, pname) == (SCRIPT, [f"decisions_{kind}"])
    conds = {c: v for c, v, _ in dsh.conditions_for(ds, pname, TB[pname].read_text())}
    assert conds["droop_vdd"] == conds["droop_vlat"] == [0, 15]  # each rail, both, neither
    assert conds["vcm_follow"] == [0, 1] and conds["vid"] == [VID[pname] * 1e3]
    assert conds["vcm"] == [0.70, 1.00]  # both ends of the input common-mode range
    assert conds["corner"] == ["tt", "ss", "ff"] and conds["temperature"] == [-40, 27, 85]
    assert conds["vdd"] == conds["vlat"] == [1.2] and conds["fclk"] == [50]
    assert conds["rsup"] == [20] and conds["cdec"] == [1]
    # the case column is a condition of the records, not a result, and no run condition
    assert case in dsh.condition_names(ds, pname) and case not in dsh.result_units(ds, pname)
    assert case not in conds
    limits = dsh.limits_of(ds)
    delay = SPEC.row("delay")
    assert delay.unit == "ns" and ds["parameters"][pname]["spec"][dd(pname)]["unit"] == "ns"
    if pname.endswith("_1mv"):  # the delay at 1 mV: a figure (the specification's delay row is at 5 mV)
        assert limits.get(dd(pname), {}).get("max") is None and limits.get(dd(pname), {}).get("min") is None
        assert f"dd_{kind}" not in ds["parameters"][pname]["spec"]
    else:
        assert limits[dd(pname)] == {"min": None, "max": delay.value}  # the specification's delay limit
    assert limits[f"wrong_{kind}"] == {"min": None, "max": 0.0}
    assert limits[f"glitch_{kind}"] == {"min": None, "max": 0.5}
    assert limits[f"decisions_{kind}"] == {"min": float(n), "max": float(n)}


def test_supply_network_conditions_say_what_a_user_provides():
    ds, _ = _ds()
    d = ds["default_conditions"]
    assert d["rsup"]["typical"] == 20 and d["rsup"]["unit"] == "Ω"
    assert d["cdec"]["typical"] == 1 and d["cdec"]["unit"] == "pF"
    for name in ("rsup", "cdec"):
        assert "the user must provide" in " ".join(d[name]["description"].split())
    for name in ("droop_vdd", "droop_vlat", "vcm_follow"):
        assert d[name]["typical"] == 0 and d[name]["description"]


def test_step_bench_applies_the_datasheets_t_s_twice_each():
    ds, _ = _ds()
    text = TB["droop_step"].read_text()
    m = re.search(r"^\.param tstep=(\S+) ts1=(\S+) ts2=(\S+) ts3=(\S+) ts4=(\S+) ts5=(\S+)$", text, re.M)
    assert m, "the step bench's .param line of tstep and ts1 .. ts5"
    assert _spice_number(m.group(1)) == pytest.approx(100e-12)  # the step's edge
    ts = [_spice_number(m.group(i)) for i in range(2, 7)]
    want = [v * 1e-9 for v in ds["parameters"]["droop_step"]["conditions"]["t_s"]["enumerate"]]
    assert ts == pytest.approx(want, abs=1e-18) and want == pytest.approx([-0.5e-9, 0, 100e-12, 300e-12, 1e-9])
    # decisions k = 2 .. 11 take ts1, ts1, ts2, ts2, ... (both signs of vid); the data line names its t_s
    for k in range(2, 12):
        assert f"\\{{tck1+{k - 1}*tper+ts{(k - 2) // 2 + 1}\\}} 0 " in text
    assert "let vcase = tsv[floor((k - 2)/2)]" in text and "compose tsv values $&ts1 $&ts2 $&ts3 $&ts4 $&ts5" in text


def test_ripple_bench_walks_the_datasheets_phases():
    ds, _ = _ds()
    text = TB["droop_ripple"].read_text()
    assert ".param fr=\\{fclk*(1 + 1/16)\\} vrip=50m" in text  # 22.5 degrees per decision, 100 mV p-p
    assert "let phd = (k - 2)*22.5" in text and "while k le 17" in text
    assert ds["parameters"]["droop_ripple"]["conditions"]["phase"]["enumerate"] == [22.5 * i for i in range(16)]


# ---------------------------------------------------------------------------------------------
# Data files: the reader refuses a garbled or short line; the script counts the decisions
# ---------------------------------------------------------------------------------------------

@pytest.mark.parametrize("pname", list(GOOD))
def test_good_file_gives_every_decision_with_its_conditions(pname):
    case, kind, n = KIND[pname]
    lines = datafile.read_data_file(GOOD[pname], variables(pname))
    recs = _records(pname, lines)
    per = [r for r in recs if r["param"] == dd(pname)]
    assert len(per) == n and len(recs) == 5 * n + 1
    assert len({(r["conditions"]["vid"] > 0, r["conditions"][case]) for r in per}) == n
    assert {abs(r["conditions"]["vid"]) for r in per} == {RUN_OF[pname]["vid"]}
    assert [r["value"] for r in recs if r["param"] == f"decisions_{kind}"] == [n]
    assert all(c["passed"] for c in _checks(recs).values())


@pytest.mark.parametrize("name,why", [("step_garbled.data", "value '0.0024x7888' of glitch_step is not a number"),
                                      ("step_short_line.data", "6 columns, the datasheet names 7")])
def test_reader_refuses_a_garbled_or_short_line(name, why):
    with pytest.raises(bench.BenchError, match=re.escape(why)):
        datafile.read_data_file(CASES / name, variables("droop_step"))


def test_reader_refuses_a_missing_file(tmp_path):
    with pytest.raises(bench.BenchError, match="result file missing"):
        datafile.read_data_file(tmp_path / "tb_droop_0.data", variables("droop_step"))


@pytest.mark.parametrize("pname,name", [("droop_step", "step_missing_line.data"),
                                        ("droop_ripple_1mv", "ripple_missing_line.data")])
def test_a_missing_line_fails_the_judge(pname, name):
    _, kind, n = KIND[pname]
    recs = _records(pname, datafile.read_data_file(CASES / name, variables(pname)))
    assert [r["value"] for r in recs if r["param"] == f"decisions_{kind}"] == [n - 1]
    checks = _checks(recs)
    assert not checks[f"decisions_{kind}"]["passed"]
    assert f" {n - 1:g} at " in checks[f"decisions_{kind}"]["detail"]
    assert all(c["passed"] for k, c in checks.items() if k != f"decisions_{kind}")


def test_script_refuses_a_repeated_decision():
    lines = datafile.read_data_file(CASES / "step_sign_repeated.data", variables("droop_step"))
    with pytest.raises(bench.BenchError, match=r"the decision vid -, t_s 1e-10 appears twice"):
        _script("droop_step", lines)


@pytest.mark.parametrize("collated,why", [
    ({"vid": [0.005]}, "neither t_s nor phase"),
    ({"t_s": [0.0]}, "no vid column"),
    ({"vid": [0.005, -0.005], "t_s": [0.0]}, "2 vid values, 1 t_s values"),
    ({"vid": [0.0], "t_s": [0.0]}, "a line with vid 0"),
])
def test_script_refuses_what_is_not_a_droop_run(collated, why):
    with pytest.raises(bench.BenchError, match=re.escape(why)):
        datafile.run_script(SCRIPT, collated, {"N": 0}, ["decisions_step"], "test")


# ---------------------------------------------------------------------------------------------
# The judge: a record just past a limit fails that result's check, the rest pass
# ---------------------------------------------------------------------------------------------

LIMIT_CASES = [("dd", 3.0, True), ("dd", 3.001, False), ("dd", 1e9, False),  # 1e9 ns: the 1 s of no decision
               ("wrong", 0.0, True), ("wrong", 1.0, False),
               ("glitch", 0.5, True), ("glitch", 0.5005, False)]


@pytest.mark.parametrize("pname", list(GOOD))
@pytest.mark.parametrize("result,value,passes", LIMIT_CASES)
def test_judge_holds_each_limit(pname, result, value, passes):
    _, kind, _ = KIND[pname]
    recs = _records(pname, datafile.read_data_file(GOOD[pname], variables(pname)))
    name = f"{result}_{kind}"
    if result == "dd" and pname.endswith("_1mv"):
        # the 1 mV delay is a figure: no value of it fails a check, and every check stays as it was
        hit = [r for r in recs if r["param"] == dd(pname)][3]
        hit["value"] = value
        checks = _checks(recs)
        assert dd(pname) not in checks and all(c["passed"] for c in checks.values())
        return
    hit = [r for r in recs if r["param"] == name][3]
    hit["value"] = value
    checks = _checks(recs)
    assert checks[name]["passed"] is passes, checks[name]["detail"]
    if not passes:
        assert f"{value:g}" in checks[name]["detail"]
        assert "t_s" in checks[name]["detail"] or "phase" in checks[name]["detail"]  # which decision missed
    assert all(c["passed"] for k, c in checks.items() if k != name)


@pytest.mark.parametrize("pname", list(GOOD))
@pytest.mark.parametrize("delta,passes", [(-1, False), (0, True), (1, False)])
def test_judge_holds_the_decision_count_on_both_sides(pname, delta, passes):
    _, kind, n = KIND[pname]
    recs = _records(pname, datafile.read_data_file(GOOD[pname], variables(pname)))
    name = f"decisions_{kind}"
    [hit] = [r for r in recs if r["param"] == name]
    hit["value"] = float(n + delta)
    checks = _checks(recs)
    assert checks[name]["passed"] is passes
    assert all(c["passed"] for k, c in checks.items() if k != name)


# ---------------------------------------------------------------------------------------------
# Short runs through the runner (ngspice; tt 27 °C, vcm 0.70 V, both rails drooped, one |vid|)
# ---------------------------------------------------------------------------------------------

SHORT = dict(corner="tt", temperature=27,
             conditions={"vcm": [0.70], "droop_vdd": [15], "droop_vlat": [15], "vcm_follow": [1], "vid": [5]})


@pytest.fixture(scope="module")
def short_run(tmp_path_factory):
    return bench.run_runner(DS, tmp_path_factory.mktemp("droop_short"), 1,
                            params=["droop_step", "droop_ripple"], **SHORT)


@pytest.mark.parametrize("pname", ["droop_step", "droop_ripple"])
def test_short_run_gives_one_record_per_decision_with_its_conditions(short_run, pname):
    ds, _ = _ds()
    case, kind, n = KIND[pname]
    recs = [r for r in short_run.values if r["parameter"] == pname]
    for v in variables(pname)[2:]:
        mine = [r for r in recs if r["param"] == v]
        assert len(mine) == n, v
        for r in mine:
            c = r["conditions"]
            assert c["corner"] == "tt" and c["temperature"] == 27.0 and c["vcm"] == 0.7
            assert c["droop_vdd"] == c["droop_vlat"] == 15.0 and c["vcm_follow"] == 1.0
            assert c["rsup"] == 20.0 and c["cdec"] == pytest.approx(1e-12)
            assert abs(c["vid"]) == pytest.approx(0.005) and case in c
    dd = [r for r in recs if r["param"] == f"dd_{kind}"]
    # odd k (+) and even k (-) alternate; every case with its sign once
    assert [r["conditions"]["vid"] > 0 for r in dd] == [k % 2 == 1 for k in range(2, n + 2)]
    got = sorted((r["conditions"]["vid"] > 0, r["conditions"][case]) for r in dd)
    if pname == "droop_step":
        want = sorted((s, t * 1e-9) for s in (False, True)
                      for t in ds["parameters"]["droop_step"]["conditions"]["t_s"]["enumerate"])
        assert [g[0] for g in got] == [w[0] for w in want]
        assert [g[1] for g in got] == pytest.approx([w[1] for w in want], abs=1e-15)
        # the step reached the pins: 15 % under 1.2 V, the comparator's own current on top
        for rail in ("vdd", "vlat"):
            assert all(1.2 * 0.85 - 0.01 < r["value"] < 1.2 * 0.85 + 0.001
                       for r in recs if r["param"] == f"pin_{rail}_{kind}")
    else:
        assert sorted(g[1] for g in got) == [22.5 * i for i in range(16)]
        # each sign on 8 phases spread over the cycle: + at odd k, phase (k - 2)*22.5
        assert [g[1] for g in got if g[0]] == [22.5 * i for i in range(1, 16, 2)]
        for rail in ("vdd", "vlat"):  # 50 mV under nominal at the ripple's trough
            assert min(r["value"] for r in recs if r["param"] == f"pin_{rail}_{kind}") == pytest.approx(1.15, abs=0.005)
    assert [r["value"] for r in recs if r["param"] == f"decisions_{kind}"] == [n]
    checks = _checks([r for r in short_run.values if r["parameter"] == pname])
    assert all(c["passed"] for c in checks.values()), checks


@pytest.mark.parametrize("pname", ["droop_step", "droop_ripple"])
def test_short_run_netlist_feeds_each_rail_through_the_network(short_run, pname):
    """The netlist the runner simulated: each rail's source, rsup to the pin, cdec on the pin; the
    clock and reset buffers on the undrooped Vdrv; the inputs scaled by the vdd source's voltage."""
    [net] = list(short_run.run_dir.glob(f"sims/{TB[pname].stem}_*/{TB[pname].stem}.spice"))
    lines = set(net.read_text().splitlines())
    shape = "{vdd}*(1 - {droop_vdd}/100*v(dw))" if pname == "droop_step" else "{vdd} - {vrip}*{rip_vdd}*v(dw)"
    assert f"Bdd vdd_src 0 V = {shape} m=1" in lines
    shape = "{vlat}*(1 - {droop_vlat}/100*v(dw))" if pname == "droop_step" else "{vlat} - {vrip}*{rip_vlat}*v(dw)"
    assert f"Blat vlat_src 0 V = {shape} m=1" in lines
    assert {"Rsdd vdd_src vdd {rsup} m=1", "Cddd vdd 0 {cdec} m=1", "Rslat vlat_src vlat {rsup} m=1",
            "Cdlat vlat 0 {cdec} m=1", "Vdrv vdrv 0 {vlat}", "xclk clk_in clk_drv vdrv vss clkbuf",
            "xrst rstn_in rstn_drv vdrv vss clkbuf", "x1 inp inn clk rstn outp outn vdd vlat vss comparator",
            "Binp inp 0 V = ({vcm} + v(sg)*{va}/2)*(1 + {vcm_follow}*(v(vdd_src)/{vdd} - 1)) m=1",
            "Binn inn 0 V = ({vcm} - v(sg)*{va}/2)*(1 + {vcm_follow}*(v(vdd_src)/{vdd} - 1)) m=1"} <= lines


def test_undrooped_network_agrees_with_the_delay_bench(tmp_path):
    """With both droop conditions 0 the step bench is the delay bench behind rsup and cdec: the pins
    lose under 10 mV and the delay moves by under 1 %."""
    cond = {"vcm": [0.70], "vid": [5]}
    res = bench.run_runner(DS, tmp_path, 2, corner="tt", temperature=27, params=["droop_step", "delay"],
                           conditions={**cond, "droop_vdd": [0], "droop_vlat": [0], "vcm_follow": [0]})
    ref = {r["conditions"]["vid"] > 0: r["value"] for r in res.values if r["param"] == "delay"}
    wrong_peak = {r["conditions"]["vid"] > 0: r["value"] for r in res.values if r["param"] == "vwrong"}
    assert len(ref) == len(wrong_peak) == 2
    dd = [r for r in res.values if r["param"] == "dd_step"]
    assert len(dd) == 10
    for r in dd:
        assert r["value"] == pytest.approx(ref[r["conditions"]["vid"] > 0], rel=0.01)
    # the glitch is the delay bench's vwrong (the losing output's peak) over vdd: the peak, not the least
    glitch = [r for r in res.values if r["param"] == "glitch_step"]
    assert len(glitch) == 10 and all(r["value"] > 0.005 for r in glitch)
    for r in glitch:
        assert r["value"] * 1.2 == pytest.approx(wrong_peak[r["conditions"]["vid"] > 0], rel=0.02)
    assert all(r["value"] == 0 for r in res.values if r["param"] == "wrong_step")
    for rail in ("vdd", "vlat"):
        assert all(1.19 < r["value"] <= 1.2 for r in res.values if r["param"] == f"pin_{rail}_step")


def test_a_transient_that_stopped_short_writes_no_line(tmp_path):
    blk = tmp_path / "comparator"
    shutil.copytree(REPO / "comparator", blk, ignore=shutil.ignore_patterns("runs"))
    tb = blk / "xschem/tb_droop.sch"
    text = tb.read_text()
    assert text.count("tran 5p $&tstopv\n") == 1
    tb.write_text(text.replace("tran 5p $&tstopv\n", "let thalf = tstopv/2\ntran 5p $&thalf\n"))
    with pytest.raises(bench.BenchError, match="result file missing"):
        bench.run_runner(blk / "cace/comparator.yaml", tmp_path / "run", 1, params=["droop_step"], **SHORT)
    log = next((tmp_path / "run").glob("runner_*/sims/tb_droop_000/ngspice_stdout.out")).read_text()
    assert "tb_droop: the transient stopped at" in log


def test_cace_path_gives_the_runners_records(short_run, tmp_path):
    """CACE 2.13 on a copy of the block, the same parameters and conditions as the runner's short run:
    the same records (result, conditions with each line's vid and t_s or phase, value)."""
    res = bench.run_cace(DS, tmp_path, 1, params=["droop_step", "droop_ripple"], **SHORT)
    assert res.path == "cace" and "CACE exit code 0" in res.notes

    def key(recs):
        return sorted((r["parameter"], r["param"], tuple(sorted((k, str(v)) for k, v in r["conditions"].items())),
                       r["value"]) for r in recs)
    assert len(res.values) == len(short_run.values) == 5 * 10 + 1 + 5 * 16 + 1
    assert key(res.values) == key(short_run.values)
