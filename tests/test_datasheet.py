"""The CACE datasheet against the specification (limits, corners, temperatures, supply, input),
and its bad forms: each gets a clear error."""
import re
import shutil

import pytest
import yaml

from conftest import REPO
from ufcimlatch import bench
from ufcimlatch.spec import UNITS, parse

DS = REPO / "comparator" / "cace" / "comparator.yaml"
SPEC = parse()


def _ds():
    return yaml.safe_load(DS.read_text())


def _limit_si(name):
    ds = _ds()
    for p in ds["parameters"].values():
        if name in (p.get("spec") or {}):
            s = p["spec"][name]
            return {k: float(s[k]["value"]) * UNITS[s.get("unit", "s")] for k in ("minimum", "maximum") if k in s}
    raise AssertionError(f"datasheet has no {name}")


# The binding rows the datasheet measures (by result name), and the parameter that measures each.
ROW_RESULTS = ("offset", "noise", "delay", "energy", "kickback")


def _row_param(key):
    hits = [(n, p) for n, p in _ds()["parameters"].items() if key in (p.get("spec") or {})]
    assert len(hits) == 1, f"{key}: measured by {len(hits)} parameters"
    return hits[0]


def _si(value, unit):
    return float(value) * {"V": 1.0, "mV": 1e-3, "ps": 1e-12, "fF": 1e-15, "pF": 1e-12, "MHz": 1e6, "": 1.0, None: 1.0}[unit]


def _condition_values(param, name):
    """SI values a parameter runs condition `name` at (its enumerate, else the default typical)."""
    ds = _ds()
    d = ds["default_conditions"][name]
    c = (param.get("conditions") or {}).get(name)
    if c is None:
        return [d["typical"] if name == "corner" else _si(d["typical"], d.get("unit", "V"))] \
            if name != "temperature" else [float(d["typical"])]
    if name == "corner":
        return list(c["enumerate"])
    if name == "temperature":
        return [float(t) for t in c["enumerate"]]
    return [_si(v, c.get("unit", d.get("unit"))) for v in c["enumerate"]]


@pytest.mark.proves("sky130A/comparator: CI: the datasheet's limits, corners, temperatures, supplies and loads compared with the specification's")
@pytest.mark.parametrize("key", ROW_RESULTS + ("area",))
def test_each_rows_limit_is_the_specifications(key):
    row = SPEC.row(key)
    want = "maximum" if row.op == "<=" else "minimum"
    assert _limit_si(key) == {want: pytest.approx(row.limit_si, rel=1e-12)}


def test_limits_reader_agrees():
    lim = bench.read_limits(DS)
    for key in ROW_RESULTS:
        row = SPEC.row(key)
        _, p = _row_param(key)
        side = "max" if row.op == "<=" else "min"
        assert lim[key][side] * UNITS[p["spec"][key]["unit"]] == pytest.approx(row.limit_si)
    assert lim["area"]["max"] == SPEC.row("area").value


@pytest.mark.proves("sky130A/comparator: CI: the datasheet's limits, corners, temperatures, supplies and loads compared with the specification's")
@pytest.mark.parametrize("key", ROW_RESULTS)
def test_each_row_runs_at_every_corner_and_temperature_of_the_specification(key):
    _, p = _row_param(key)
    assert sorted(_condition_values(p, "corner")) == sorted(SPEC.corners)
    assert sorted(_condition_values(p, "temperature")) == sorted(SPEC.temperatures)


@pytest.mark.proves("sky130A/comparator: CI: the datasheet's limits, corners, temperatures, supplies and loads compared with the specification's")
@pytest.mark.parametrize("key", ROW_RESULTS)
def test_each_row_runs_at_the_kits_supply_on_vdd_and_vlat(key):
    kit = SPEC.kit(_ds()["PDK"])
    _, p = _row_param(key)
    for s in ("vdd", "vlat"):
        assert _condition_values(p, s) == [pytest.approx(kit.supply)], s


# Where in the stated input common-mode range each row runs: the fast benches at both ends and the
# middle; the offset Monte Carlo at each end (issue 7); the noise bench at the noisier end, the top
# (its datasheet entry gives the measurement that says so).
VCM_POINTS = {"offset": ("minimum", "maximum"), "noise": ("maximum",)}


@pytest.mark.parametrize("key", ROW_RESULTS)
def test_each_row_runs_at_the_ends_and_middle_of_the_stated_input_range(key):
    d = _ds()["default_conditions"]["vcm"]
    want = {k: _si(d[k], d["unit"]) for k in ("minimum", "typical", "maximum")}
    assert want["minimum"] < want["typical"] < want["maximum"]
    _, p = _row_param(key)
    points = VCM_POINTS.get(key, ("minimum", "typical", "maximum"))
    assert sorted(_condition_values(p, "vcm")) == pytest.approx(sorted(want[k] for k in points))


@pytest.mark.proves("sky130A/comparator: CI: the datasheet's limits, corners, temperatures, supplies and loads compared with the specification's")
@pytest.mark.proves('sky130A/comparator: Row condition: delay: at 5 mV input')
@pytest.mark.proves('sky130A/comparator: Row condition: energy: at 50 MHz')
@pytest.mark.proves('sky130A/comparator: Row condition: kickback: onto a 1 pF input node')
@pytest.mark.proves('sky130A/comparator: Row condition: offset: from a 40-sample fixed-seed Monte Carlo')
@pytest.mark.parametrize("key", ROW_RESULTS)
def test_each_rows_own_conditions_are_the_specifications(key):
    """Each row's own conditions, read from its text (|vid| of "at 5 mV input", fclk of "at 50 MHz",
    cin of "onto a 1 pF input node", the sample count of "from a 40-sample ... Monte Carlo"), are
    what the datasheet runs that row's parameter at (both signs of vid come from each run: the
    benches alternate the sign from one decision to the next)."""
    assert {n for r in SPEC.rows for n, _ in r.conditions} == {"vid", "fclk", "cin", "samples"}
    _, p = _row_param(key)
    for name, want in SPEC.row(key).conditions:
        assert _condition_values(p, name) == [pytest.approx(want)], (key, name)


def test_supply_curves_are_the_kits_supply_and_ten_percent_either_side():
    kit = SPEC.kit(_ds()["PDK"])
    for name in ("supply_typ", "supply_slow"):
        p = _ds()["parameters"][name]
        for s in ("vdd", "vlat"):
            assert sorted(_condition_values(p, s)) == pytest.approx([kit.supply * 0.9, kit.supply, kit.supply * 1.1])


def test_the_curves_of_the_issue_are_there():
    ps = _ds()["parameters"]
    od = sorted(_condition_values(ps["overdrive_typ"], "vid"))
    assert od == pytest.approx(sorted(set(od) | {1e-4, 5e-4, 1e-3, 5e-3, 20e-3, 100e-3}))
    assert sorted(_condition_values(ps["tdr_typ"], "t_dR")) == pytest.approx(
        sorted(set(_condition_values(ps["tdr_typ"], "t_dR")) | {0, 50e-12, 100e-12, 200e-12, 400e-12}))
    for base in ("overdrive", "supply", "tdr"):
        assert _condition_values(ps[f"{base}_typ"], "corner") == ["tt"]
        assert _condition_values(ps[f"{base}_typ"], "temperature") == [27.0]
        assert _condition_values(ps[f"{base}_slow"], "corner") == ["ss"]
        assert _condition_values(ps[f"{base}_slow"], "temperature") == [-40.0]


def _copy_block(tmp_path):
    dst = tmp_path / "comparator"
    shutil.copytree(REPO / "comparator", dst, ignore=shutil.ignore_patterns("runs"))
    return dst


@pytest.mark.parametrize("damage", ["yaml", "no_parameters", "pin_missing", "pin_unknown", "limit_text",
                                    "symbol_pin_missing", "template_missing"])
def test_bad_datasheet_is_a_clear_error(tmp_path, damage):
    blk = _copy_block(tmp_path)
    ds_path = blk / "cace" / "comparator.yaml"
    text = ds_path.read_text()
    ds = yaml.safe_load(text)
    if damage == "yaml":
        ds_path.write_text(text.replace("parameters:", "parameters: [", 1))
    else:
        if damage == "no_parameters":
            del ds["parameters"]
        elif damage == "pin_missing":
            del ds["pins"]["vlat"]
        elif damage == "pin_unknown":
            ds["pins"]["vbias"] = dict(ds["pins"]["vlat"])
        elif damage == "limit_text":
            ds["parameters"]["delay"]["spec"]["delay"]["maximum"]["value"] = "three"
        elif damage == "symbol_pin_missing":
            sym = blk / "xschem" / "comparator.sym"
            sym.write_text("\n".join(l for l in sym.read_text().splitlines() if "{name=vlat " not in l) + "\n")
        elif damage == "template_missing":
            (blk / "xschem" / "tb_delay.sch").unlink()
        ds_path.write_text(yaml.safe_dump(ds, allow_unicode=True))
    with pytest.raises(bench.BenchError) as e:
        bench.read_limits(ds_path)
        bench.run_runner(ds_path, tmp_path / "run", 1)
    assert str(e.value)


# A malformed datasheet says what is wrong and where (file, line), with the reason of CACE's own
# reader (cace_read_yaml, called in-process).

def _damaged(tmp_path, text):
    blk = _copy_block(tmp_path)
    ds_path = blk / "cace" / "comparator.yaml"
    ds_path.write_text(text)
    return ds_path


def _line_of(text, needle, start=0):
    return text[:text.index(needle, start)].count("\n") + 1


def test_cut_short_list_names_file_and_line(tmp_path):
    text = DS.read_text()
    full = "variables: [vid, delay, sign, dv_out, vwrong, vright]"
    ds_path = _damaged(tmp_path, text.replace(full, "variables: [vid, delay,", 1))
    opened = _line_of(text, full)
    with pytest.raises(bench.BenchError) as e:
        bench.read_limits(ds_path)
    msg = str(e.value)
    # PyYAML notices the list is unclosed at the next key, two lines down; the message names both.
    assert f"{ds_path}:{opened + 2}:" in msg
    assert f"flow sequence begun at line {opened}" in msg
    assert "CACE's reader (cace_read_yaml) stops there too: ParserError" in msg


def test_file_cut_inside_a_list_names_file_and_line(tmp_path):
    text = DS.read_text()
    at = text.index("enumerate: [-40, 27, 85]", text.index("      sign:"))
    ds_path = _damaged(tmp_path, text[:at] + "enumerate: [-40,")
    with pytest.raises(bench.BenchError) as e:
        bench.read_limits(ds_path)
    msg = str(e.value)
    assert f"{ds_path}:{_line_of(text, 'enumerate: [-40, 27, 85]', at)}:" in msg
    assert "found '<stream end>'" in msg and "CACE's reader (cace_read_yaml) stops there too" in msg


@pytest.mark.parametrize("damage,reason", [
    ("no_description", 'Field "description" is missing in datasheet.'),
    ("no_tool", "No tool listed in delay."),
    ("variables_text", "Refusing to automatically convert string at 'delay.Ngspice.Simulation.variables' to list"),
])
def test_datasheet_cace_refuses_gives_caces_reason(tmp_path, damage, reason):
    ds = _ds()
    if damage == "no_description":
        del ds["description"]
    elif damage == "no_tool":
        del ds["parameters"]["delay"]["tool"]
    else:
        ds["parameters"]["delay"]["tool"]["ngspice"]["variables"] = "delay"
    ds_path = _damaged(tmp_path, yaml.safe_dump(ds, allow_unicode=True))
    with pytest.raises(bench.BenchError) as e:
        bench.read_limits(ds_path)
    assert f"{ds_path}: CACE's datasheet reader refuses it: " in str(e.value)
    assert reason in str(e.value)


def test_datasheet_not_utf8_names_file_and_line(tmp_path):
    raw = DS.read_bytes()
    at = raw.index("°C".encode())
    ds_path = _damaged(tmp_path, "")
    ds_path.write_bytes(raw[:at] + "°C".encode("latin-1") + raw[at + len("°C".encode()):])
    with pytest.raises(bench.BenchError) as e:
        bench.read_limits(ds_path)
    line = raw[:at].count(b"\n") + 1
    assert f"{ds_path}:{line}: datasheet is not UTF-8 text" in str(e.value)


@pytest.mark.proves('sky130A/comparator: Datasheet: a CACE datasheet that drives its xschem benches')
def test_committed_datasheet_is_read_by_cace():
    assert bench.cace_reader_verdict(DS) is None


def test_bench_cli_malformed_datasheet_no_traceback(tmp_path):
    import subprocess
    import sys
    text = DS.read_text()
    full = "variables: [vid, delay, sign, dv_out, vwrong, vright]"
    assert full in text
    ds_path = _damaged(tmp_path, text.replace(full, "variables: [vid, delay,", 1))
    p = subprocess.run([sys.executable, "-m", "ufcimlatch.bench", "runner", "--datasheet", str(ds_path),
                        "--workdir", str(tmp_path / "run")], capture_output=True, text=True, timeout=300)
    assert p.returncode == 1
    assert "Traceback" not in p.stderr + p.stdout
    assert f"BenchError: {ds_path}:" in p.stderr and "datasheet is not valid YAML" in p.stderr
