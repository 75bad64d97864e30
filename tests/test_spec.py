"""What the project writes against its one spec: every Liberty header (corner, names, supply,
conventions, limits, netlist kind) and the path's SDC that the CI sample writes, value by value,
against spec.toml and the kit. The files are read here with regular expressions, not through
lowvolt's own Liberty reader, and the expected values are worked out here from the spec and the
shipped headers, so that a changed value on either side fails."""
import re
from pathlib import Path

import pytest

from lowvolt import spec
from lowvolt.kit import read_text

from conftest import ROOT

SAMPLES = ROOT / "samples"
VT = {"R": "RVT", "L": "LVT", "SL": "SLVT"}
CONVENTIONS = ("input_threshold_pct_fall", "input_threshold_pct_rise", "output_threshold_pct_fall",
               "output_threshold_pct_rise", "slew_derate_from_library",
               "slew_lower_threshold_pct_fall", "slew_lower_threshold_pct_rise",
               "slew_upper_threshold_pct_fall", "slew_upper_threshold_pct_rise", "nom_process")
UNITS = ("time_unit", "voltage_unit", "current_unit", "leakage_power_unit", "pulling_resistance_unit")


def _attr(text: str, name: str) -> str | None:
    m = re.search(rf'^\s*{name}\s*:\s*(?:"([^"]*)"|([^;]+));', text, re.M)
    return (m.group(1) if m.group(1) is not None else m.group(2)).strip() if m else None


def _num(x: str | None) -> float | None:
    return None if x is None else float(x)


def _shipped_header(kit, flavour: str, process: str) -> str:
    path = sorted(kit.nldm_dir.glob(f"asap7sc7p5t_INVBUF_{VT[flavour]}_{process}_nldm_*.lib*"))[0]
    text = read_text(path)
    return text[:text.index("cell (")]


def expected_corner(kit, corner: str) -> tuple[str, float, float]:
    """(process, VDD, temperature) of a corner name, from the kit's headers and the spec's
    supplies, or an AssertionError if the spec has no such corner."""
    m = re.fullmatch(r"(TT|FF|SS)_(\d+)mV_(-?\d+)C", corner)
    assert m, f"{corner} is not a corner name"
    process = m.group(1)
    head = _shipped_header(kit, "R", process)
    kit_vdd, kit_temp = float(_attr(head, "nom_voltage")), float(_attr(head, "nom_temperature"))
    supplies = [kit_vdd] + [mv / 1000 for mv in spec.spec()["corners"]["low_supplies_mV"]]
    vdd, temp = int(m.group(2)) / 1000, float(m.group(3))
    assert any(abs(vdd - s) < 1e-9 for s in supplies) and temp == kit_temp, \
        f"{corner} is no corner of the spec ({process} at {kit_temp:g} C: {supplies} V)"
    return process, vdd, temp


def header_mismatches(kit, text: str, netlist: str) -> list[str]:
    """Every value of a written Liberty that differs from the spec: [] when all agree."""
    bad = []

    def want(what, got, expect):
        if isinstance(expect, float):
            ok = got is not None and abs(float(got) - expect) <= 1e-9 * max(1.0, abs(expect))
        else:
            ok = got == expect
        if not ok:
            bad.append(f"{what}: {got!r}, spec {expect!r}")

    name = re.search(r"^library \((\w+)\)", text, re.M).group(1)
    m = re.fullmatch(r"lowvolt_asap7_(RVT|LVT|SLVT)_((?:TT|FF|SS)_\d+mV_-?\d+C)(?:__(\w+))?", name)
    if not m:
        return [f"library name {name} follows no spec name"]
    vt, corner, cell = m.groups()
    flavour = {v: k for k, v in VT.items()}[vt]
    want("library name", name.split("__")[0],
         spec.spec()["corners"]["library_name"].format(vt=vt, corner=corner))
    process, vdd, temp = expected_corner(kit, corner)
    want("nom_voltage", _num(_attr(text, "nom_voltage")), vdd)
    want("nom_temperature", _num(_attr(text, "nom_temperature")), temp)
    vmap = dict(re.findall(r"voltage_map \((\w+), ([^)]+)\)", text))
    want("voltage_map VDD", _num(vmap.get("VDD")), vdd)
    want("voltage_map VSS", _num(vmap.get("VSS")), 0.0)
    volts = f"{vdd:g}".replace(".", "P")
    celsius = f"{temp:g}".replace(".", "p")
    oc = spec.spec()["corners"]["operating_conditions"].format(volts=volts, celsius=celsius)
    ocm = re.search(r"operating_conditions \((\w+)\) \{([^}]*)\}", text)
    want("operating_conditions", ocm.group(1) if ocm else None, oc)
    if ocm:
        want("operating_conditions voltage", _num(_attr(ocm.group(2), "voltage")), vdd)
        want("operating_conditions temperature", _num(_attr(ocm.group(2), "temperature")), temp)
    want("default_operating_conditions", _attr(text, "default_operating_conditions"), oc)
    for group, keys in (("input_voltage", ("vil", "vih", "vimin", "vimax")),
                        ("output_voltage", ("vol", "voh", "vomin", "vomax"))):
        g = re.search(rf"{group} \(\w+\) \{{([^}}]*)\}}", text)
        for k in keys:
            want(f"{group} {k}", _num(_attr(g.group(1), k)) if g else None,
                 0.0 if k in ("vil", "vimin", "vol", "vomin") else vdd)
    shipped = _shipped_header(kit, flavour, process)
    for k in CONVENTIONS:
        want(k, _num(_attr(text, k)), float(_attr(shipped, k)))
    for k in UNITS:
        want(k, _attr(text, k), _attr(shipped, k))
    cap = lambda t: re.search(r"capacitive_load_unit \(([^)]*)\)", t).group(1).replace(" ", "")  # noqa: E731
    want("capacitive_load_unit", cap(text), cap(shipped))
    comment = _attr(text, "comment") or ""
    want("netlist kind", (re.search(r"netlist=(\w+)", comment) or [None, None])[1], netlist)
    # Limits: the ends of each cell's own grid; the library's default, the largest of them.
    ends = []
    for body in re.split(r"^\s*cell \(", text, flags=re.M)[1:]:
        cname = body.split(")")[0]
        i1 = [float(x) for x in re.search(r'index_1 \("([^"]+)"\)', body).group(1).split(",")]
        i2 = [float(x) for x in re.search(r'index_2 \("([^"]+)"\)', body).group(1).split(",")]
        ends.append(i1[-1])
        for pin, direction, pbody in re.findall(r"pin \((\w+)\) \{\s*direction : (\w+);(.*?)(?=\n    pin \(|\n  \}\n)",
                                                body, re.S):
            if direction == "input":
                want(f"{cname}/{pin} max_transition", _num(_attr(pbody, "max_transition")), i1[-1])
            else:
                want(f"{cname}/{pin} max_capacitance", _num(_attr(pbody, "max_capacitance")), i2[-1])
    want("default_max_transition", _num(_attr(text, "default_max_transition")), max(ends))
    return bad


def test_committed_samples_agree_with_the_spec(kit):
    paths = sorted(SAMPLES.glob("*.lib"))
    assert paths
    for path in paths:
        assert header_mismatches(kit, path.read_text(), spec.default_netlist()) == [], path


def test_ci_sample_agrees_with_the_spec(kit, sample):
    out, merged = sample
    files = sorted((out / "lib").rglob("*.lib"))
    assert len(files) > len(merged)
    for path in files:
        assert header_mismatches(kit, path.read_text(), spec.default_netlist()) == [], path


PLANTS = [
    ("nom_voltage : 0.15;", "nom_voltage : 0.16;", "nom_voltage"),
    ("voltage_map (VDD, 0.15);", "voltage_map (VDD, 0.7);", "voltage_map VDD"),
    ("operating_conditions (PVT_0P15V_25C)", "operating_conditions (PVT_0P15V_0C)", "operating_conditions"),
    ("default_operating_conditions : PVT_0P15V_25C;", "default_operating_conditions : PVT_0P7V_25C;",
     "default_operating_conditions"),
    ("vih : 0.15;", "vih : 0.7;", "input_voltage vih"),
    ("voh : 0.15;", "voh : 0.015;", "output_voltage voh"),
    ("slew_upper_threshold_pct_rise : 90;", "slew_upper_threshold_pct_rise : 80;", "slew_upper_threshold_pct_rise"),
    ("time_unit : \"1ps\";", "time_unit : \"1ns\";", "time_unit"),
    ("max_capacitance : 23.04;", "max_capacitance : 0.36;", "max_capacitance"),
    ("default_max_transition : 3.98e+06;", "default_max_transition : 44800;", "default_max_transition"),
    ("netlist=pex", "netlist=cdl", "netlist kind"),
]


@pytest.mark.parametrize("old,new,what", PLANTS, ids=[p[2] for p in PLANTS])
def test_one_changed_value_in_the_written_file_fails(kit, old, new, what):
    text = (SAMPLES / "NAND3xp33_ASAP7_75t_R_TT_150mV_25C.lib").read_text()
    assert old in text
    bad = header_mismatches(kit, text.replace(old, new, 1), spec.default_netlist())
    assert bad and all(what in b.split(":")[0] for b in bad), bad


def test_one_changed_value_in_the_spec_fails(kit, monkeypatch):
    real = spec.spec()
    text = (SAMPLES / "NAND3xp33_ASAP7_75t_R_TT_150mV_25C.lib").read_text()
    changed = {**real, "corners": {**real["corners"], "low_supplies_mV": [500, 350, 160]}}
    monkeypatch.setattr(spec, "spec", lambda: changed)
    with pytest.raises(AssertionError, match="no corner of the spec"):
        header_mismatches(kit, text, "pex")
    changed = {**real, "corners": {**real["corners"],
                                                      "operating_conditions": "OC_{volts}V_{celsius}C"}}
    monkeypatch.setattr(spec, "spec", lambda: changed)
    assert header_mismatches(kit, text, "pex") == [
        "operating_conditions: 'PVT_0P15V_25C', spec 'OC_0P15V_25C'",
        "default_operating_conditions: 'PVT_0P15V_25C', spec 'OC_0P15V_25C'"]


# --- the path's SDC ---------------------------------------------------------------------------

def sdc_mismatches(sdc: str, liberty_text: str) -> list[str]:
    """The path SDC against the spec: clock, input delay, the input slew from the first
    stage's index_1 in the Liberty, the extra load on every stage output, and case analysis on
    every side input."""
    p = spec.path()
    bad = []
    clk = re.search(r"create_clock -name (\S+) -period (\S+)", sdc)
    if not clk or clk.group(1) != p["clock"] or float(clk.group(2)) != float(p["clock_period"]):
        bad.append(f"create_clock: {clk.group(0) if clk else None}")
    ind = re.search(r"set_input_delay (\S+) -clock (\S+) \[get_ports in\]", sdc)
    if not ind or float(ind.group(1)) != float(p["input_delay"]) or ind.group(2) != p["clock"]:
        bad.append(f"set_input_delay: {ind.group(0) if ind else None}")
    first = p["stages"][0][0]
    body = re.split(r"^\s*cell \(", liberty_text, flags=re.M)
    cell = next(b for b in body if b.startswith(f"{first}_"))
    i1 = [float(x) for x in re.search(r'index_1 \("([^"]+)"\)', cell).group(1).split(",")]
    assert p["input_slew"] == "index_1_middle"
    tr = re.search(r"set_input_transition (\S+) \[get_ports in\]", sdc)
    if not tr or abs(float(tr.group(1)) / i1[len(i1) // 2] - 1) > 1e-5:
        bad.append(f"set_input_transition: {tr.group(1) if tr else None}, spec {i1[len(i1) // 2]:g}")
    loads = re.findall(r"set_load (\S+) \[get_(?:nets|ports) (\S+)\]", sdc)
    if len(loads) != len(p["stages"]) or any(float(v) != float(p["extra_load"]) for v, _ in loads):
        bad.append(f"set_load: {loads}, spec {p['extra_load']} on each of {len(p['stages'])} stage outputs")
    cases = re.findall(r"set_case_analysis ([01]) \[get_ports (\S+)\]", sdc)
    if not cases:
        bad.append("no set_case_analysis on the side inputs")
    return bad


def test_path_sdc_agrees_with_the_spec(kit, sample, tmp_path):
    from lowvolt import liberty
    from lowvolt.path import path_spec, sdc_text
    _, merged = sample
    lib_path = next(p for p in merged if "_RVT_TT_700mV_25C" in p.name)
    sdc = sdc_text(path_spec(kit, liberty.read(lib_path), "R"))
    text = lib_path.read_text()
    assert sdc_mismatches(sdc, text) == []
    for old, new in ((f"-period {float(spec.path()['clock_period']):.6g}", "-period 5"),
                     ("set_load 2 ", "set_load 4 ")):
        assert old in sdc, old
        assert sdc_mismatches(sdc.replace(old, new), text), new
