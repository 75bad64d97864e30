"""The spine (issue 28): tests/cases/adder_cmp.v through ORFS on the CI sample's R libraries at
TT_700mV_25C and TT_150mV_25C, every step checked, then sign-off. Each sign-off check is also
fed copies of the run's own outputs with one thing wrong (a SPEF without one net, a report
without its slack line, one path or pin just past its limit while the rest pass, a garbled
line) and must fail; just inside it must pass. The design itself is never changed."""
import os
import re
import shutil
import time
from pathlib import Path

import pytest

from lowvolt import critpath, flow, signoff, spine
from lowvolt.spec import spec

from conftest import CASES, SPINE, lowvolt

CORNERS = ("TT_700mV_25C", "TT_150mV_25C")
DESIGN, TOP = CASES / "adder_cmp.v", "adder_cmp"


@pytest.fixture(scope="session")
def spine_libs(request):
    """The sample's merged R library at each spine corner. LOWVOLT_SPINE_LIBS (a developer's
    convenience, never set by CI): a comma list of merged libraries to use instead."""
    keep = os.environ.get("LOWVOLT_SPINE_LIBS")
    if keep:
        paths = [Path(p) for p in keep.split(",")]
    else:
        _, merged = request.getfixturevalue("sample")
        paths = [p for p in merged if p.name.startswith("lowvolt_asap7_RVT_")]
    by_corner = {c: [p for p in paths if p.stem.endswith(c)] for c in CORNERS}
    missing = [c for c, ps in by_corner.items() if len(ps) != 1]
    assert not missing, f"the sample has no merged R library at {missing}"
    return {c: ps[0] for c, ps in by_corner.items()}


@pytest.fixture(scope="session")
def spine_run(spine_libs, tmp_path_factory, kit):
    """`lowvolt flow` at both corners (one run folder, one baseline). LOWVOLT_SPINE_DIR: a
    developer's folder to keep it in (ORFS' make then skips what is up to date)."""
    keep = os.environ.get("LOWVOLT_SPINE_DIR")
    out = Path(keep) if keep else tmp_path_factory.mktemp("spine")
    runs = {}
    for corner in CORNERS:
        t0 = time.monotonic()
        runs[corner] = spine.run_corner(kit, DESIGN, TOP, [spine_libs[corner]], out / corner,
                                        out / "baseline", cores=1)
        SPINE.append(f"spine {corner}: {time.monotonic() - t0:.0f} s wall (steps " +
                     ", ".join(f"{s.step} {s.wall:.0f} s" for s in runs[corner].steps) +
                     ("; the baseline run included" if corner == CORNERS[0] else "") + ")")
        print("\n".join(spine.summary(runs[corner])))
    return runs


@pytest.fixture(scope="session")
def run700(spine_run):
    cr = spine_run["TT_700mV_25C"]
    assert not cr.error, cr.error
    return cr


# --- the run itself, per corner and check ------------------------------------------------

@pytest.mark.parametrize("corner", CORNERS)
def test_spine_routes_every_step(spine_run, corner):
    cr = spine_run[corner]
    assert not cr.error, f"{corner}: {cr.error}"
    assert [s.step for s in cr.steps] == [s.name for s in flow.STEPS]


def _check_passes(spine_run, corner: str, name: str) -> None:
    """One sign-off check of one corner's run passes. A run that missed a step, or a check the
    run does not hold, is raised as a crash, which no unmet entry excuses; only the check's own
    verdict is an assertion."""
    cr = spine_run[corner]
    if cr.error:
        raise RuntimeError(f"{corner}: {cr.error}")
    c = cr.result.check(name)
    assert c.ok, f"{corner}: {c.line()} {c.items[:10]}"


@pytest.mark.parametrize("check", ["warnings", "setup", "hold", "worst_slack", "max_slew",
                                   "max_capacitance", "annotation", "sdf"])
@pytest.mark.parametrize("corner", CORNERS)
def test_signoff(spine_run, corner, check):
    _check_passes(spine_run, corner, check)


@pytest.mark.parametrize("corner", CORNERS)
def test_critical_path_against_ngspice(spine_run, corner):
    """The routed block's worst setup path, OpenSTA against one ngspice deck (critpath.py):
    the path gate (spec.toml), an accuracy gate that never stands on the unmet list."""
    _check_passes(spine_run, corner, "critical_path")


def test_critical_path_spef_without_its_net_fails(run700, kit, tmp_path):
    """A copy of the SPEF without one of the critical path's nets: the deck cannot be built,
    and the check fails naming the net."""
    s = run700.setup
    spef = (s.results / "6_final.spef").read_text()
    worst = min(run700.result.setup_paths, key=lambda p: p.slack)
    net = critpath.build(kit, worst, run700.result.pins, s.lib.flavour).nets[1]
    idx = re.search(rf"^\*(\d+) {re.escape(net)}$", spef, re.M).group(1)
    cut = re.sub(rf"^\*D_NET \*{idx} .*?^\*END\s*$\n", "", spef, flags=re.M | re.S)
    assert cut != spef
    copy = _copy_setup(run700, tmp_path)
    (copy.results / "6_final.spef").write_text(cut)
    cr = spine.CornerRun(run700.corner, copy, [], run700.result)
    c = spine.critical_path(kit, cr, copy.results / "6_final.v")
    assert not c.ok and f"SPEF has no net {net}" in c.detail, c.line()


def test_critical_path_report_without_its_pins_fails(run700, kit):
    worst = min(run700.result.setup_paths, key=lambda p: p.slack)
    stripped = signoff.TimedPath(worst.startpoint, worst.endpoint, worst.arrival, worst.required,
                                 worst.slack, re.sub(r"^.*\((?!in\)|out\))\w+\)\s*$\n", "", worst.text, flags=re.M))
    with pytest.raises(signoff.SignoffError):
        critpath.build(kit, stripped, run700.result.pins, run700.setup.lib.flavour)


@pytest.mark.unmet("spine-grid-extrapolation")
@pytest.mark.parametrize("corner", CORNERS)
def test_signoff_pins_within_our_grids(spine_run, corner):
    _check_passes(spine_run, corner, "grid")


@pytest.mark.unmet("spine-drc-above-baseline")
@pytest.mark.parametrize("corner", CORNERS)
def test_signoff_drc_against_baseline(spine_run, corner):
    _check_passes(spine_run, corner, "drc")


@pytest.mark.unmet("signoff-fanout-no-limit")
@pytest.mark.parametrize("corner", CORNERS)
def test_signoff_fanout_limit(spine_run, corner):
    _check_passes(spine_run, corner, "max_fanout")


# --- the config and SDC against the spec --------------------------------------------------

def _mk(text: str, name: str) -> str | None:
    m = re.search(rf"^(?:override\s+)?export\s+{name}\s*=[ \t]*(.*)$", text, re.M)
    return m.group(1).strip() if m else None


def _sdc(text: str, pattern: str) -> str | None:
    m = re.search(pattern, text, re.M)
    return m.group(1) if m else None


def config_mismatches(config: str, sdc: str, lib_text: str, lib_path: Path, corner: str,
                      fo4: float, the_spec: dict) -> list[str]:
    """Every value of the written config.mk and SDC that differs from the spec (and from the
    library's own header): [] when all agree. Read here with regular expressions."""
    bad = []

    def want(what, got, expect):
        ok = (got is not None and abs(float(got) - expect) <= 1e-9 * max(1.0, abs(expect))) \
            if isinstance(expect, float) else got == expect
        if not ok:
            bad.append(f"{what}: {got!r}, expected {expect!r}")

    fs = the_spec["flow"]
    cs = fs["corners"][corner]
    rc = fs["rc"][cs["rc_corner"]]
    vdd = float(re.search(r"^\s*nom_voltage\s*:\s*([\d.]+)", lib_text, re.M).group(1))
    temp = float(re.search(r"^\s*nom_temperature\s*:\s*(-?[\d.]+)", lib_text, re.M).group(1))
    want("CORNER", _mk(config, "CORNER"), "LV")
    want("LV_NLDM_LIB_FILES", _mk(config, "LV_NLDM_LIB_FILES"), str(lib_path))
    want("LV_VOLTAGE", float(_mk(config, "LV_VOLTAGE") or "nan"), vdd)
    want("LV_TEMPERATURE", _mk(config, "LV_TEMPERATURE"), f"{temp:g}C")
    want("SET_RC_TCL", _mk(config, "SET_RC_TCL"), f"$(PLATFORM_DIR)/{rc['set_rc_tcl']}")
    want("RCX_RULES", _mk(config, "RCX_RULES"), f"$(PLATFORM_DIR)/{rc['rcx_rules']}")
    want("CORE_UTILIZATION", float(_mk(config, "CORE_UTILIZATION") or "nan"), float(fs["core_utilization"]))
    want("PLACE_DENSITY", float(_mk(config, "PLACE_DENSITY") or "nan"), float(fs["place_density"]))
    period = float(_sdc(sdc, r"^create_clock -name \S+ -period (\S+)\s*$") or "nan")
    exp_period = flow.round_up(cs["period_fo4"] * fo4)
    want("period", period, exp_period)
    want("clock", _sdc(sdc, r"^create_clock -name (\S+)"), fs["clock"])
    for side in ("input", "output"):
        want(f"{side} delay", float(_sdc(sdc, rf"^set_{side}_delay (\S+) ") or "nan"),
             float(f"{cs['io_delay_share'] * exp_period:.6g}"))
    inv_cap = float(re.search(r"cell \(INVx2_\w+\).*?pin \(A\).*?^\s*capacitance : ([\d.]+);",
                              lib_text, re.M | re.S).group(1))
    want("load", float(_sdc(sdc, r"^set_load (\S+) ") or "nan"), float(f"{cs['load_fanout'] * inv_cap:.6g}"))
    want("ABC_LOAD_IN_FF", float(_mk(config, "ABC_LOAD_IN_FF") or "nan"), float(f"{cs['load_fanout'] * inv_cap:.6g}"))
    driver = _sdc(sdc, r"^set_driving_cell -lib_cell (\S+) ")
    want("driving cell is the flow's buffer", driver, _mk(config, "ABC_DRIVER_CELL"))
    want("derate", "none" if not re.search(r"^set_timing_derate", sdc, re.M) else "some", cs["derate"])
    return bad


def rc_mismatches(set_rc: str, rcx_digest: str, rc: dict) -> list[str]:
    """The platform's setRC.tcl and RCX rules against the spec's RC corner."""
    bad = []
    layers = {m.group(1): (float(m.group(2)), float(m.group(3))) for m in re.finditer(
        r"^set_layer_rc -layer (\w+) -resistance (\S+) -capacitance (\S+)\s*$", set_rc, re.M)}
    vias = {m.group(1): float(m.group(2)) for m in re.finditer(
        r"^set_layer_rc -via (\w+) -resistance (\S+)\s*$", set_rc, re.M)}
    wires = {m.group(1): [float(m.group(2)), float(m.group(3))] for m in re.finditer(
        r"^set_wire_rc -(signal|clock) -resistance (\S+) -capacitance (\S+)\s*$", set_rc, re.M)}
    spec_layers = {k: (float(rc["layer_resistance"][k]), float(rc["layer_capacitance"][k]))
                   for k in rc["layer_resistance"]}
    if layers != spec_layers:
        bad.append(f"layers: setRC {layers}, spec {spec_layers}")
    if vias != {k: float(v) for k, v in rc["via_resistance"].items()}:
        bad.append(f"vias: setRC {vias}, spec {rc['via_resistance']}")
    for kind in ("signal", "clock"):
        if wires.get(kind) != [float(x) for x in rc[f"wire_{kind}"]]:
            bad.append(f"wire {kind}: setRC {wires.get(kind)}, spec {rc[f'wire_{kind}']}")
    if rcx_digest != rc["rcx_rules_sha256"]:
        bad.append(f"RCX rules digest {rcx_digest}, spec {rc['rcx_rules_sha256']}")
    return bad


def _platform(kit) -> Path:
    return kit.flow_home / "platforms" / "asap7"


def test_platform_rc_is_the_spec(kit):
    rc = spec()["flow"]["rc"]["asap7_platform"]
    assert rc_mismatches((_platform(kit) / rc["set_rc_tcl"]).read_text(),
                         flow.digest(_platform(kit) / rc["rcx_rules"]), rc) == []


def test_rc_one_value_changed_either_side_fails(kit):
    import copy
    rc = spec()["flow"]["rc"]["asap7_platform"]
    text = (_platform(kit) / rc["set_rc_tcl"]).read_text()
    digest = flow.digest(_platform(kit) / rc["rcx_rules"])
    changed_file = text.replace("-layer M3 -resistance 3.63251E-02", "-layer M3 -resistance 3.63252E-02")
    assert changed_file != text
    assert rc_mismatches(changed_file, digest, rc)
    changed_spec = copy.deepcopy(rc)
    changed_spec["layer_capacitance"]["M5"] *= 1.0001
    assert rc_mismatches(text, digest, changed_spec)
    assert rc_mismatches(text, "0" * 64, rc)


@pytest.mark.parametrize("corner", CORNERS)
def test_written_config_and_sdc_are_the_spec(spine_run, spine_libs, corner):
    cr = spine_run[corner]
    s = cr.setup
    lib = spine_libs[corner]
    assert config_mismatches(s.config.read_text(), s.sdc.read_text(), lib.read_text(),
                             lib.resolve(), corner, s.sdc_values.fo4, spec()) == []


def test_config_or_sdc_value_changed_either_side_fails(run700, spine_libs):
    import copy
    s, corner = run700.setup, "TT_700mV_25C"
    lib = spine_libs[corner]
    args = (lib.read_text(), lib.resolve(), corner, s.sdc_values.fo4)
    config, sdc = s.config.read_text(), s.sdc.read_text()
    period = re.search(r"-period (\S+)", sdc).group(1)
    sdc_changed = sdc.replace(f"-period {period}", f"-period {float(period) + 1:g}")
    assert sdc_changed != sdc and config_mismatches(config, sdc_changed, *args, spec())
    config_changed = re.sub(r"^export LV_VOLTAGE = .*$", "export LV_VOLTAGE = 0.35", config, flags=re.M)
    assert config_changed != config and config_mismatches(config_changed, sdc, *args, spec())
    for key, factor in (("period_fo4", 1.02), ("io_delay_share", 1.01), ("load_fanout", 2)):
        sp = copy.deepcopy(spec())
        sp["flow"]["corners"][corner][key] *= factor
        assert config_mismatches(config, sdc, *args, sp), key


# --- the refusal of mixed libraries ----------------------------------------------------------

def _relabel(src: Path, dst: Path, corner_from: str, corner_to: str, header: dict) -> Path:
    text = src.read_text().replace(corner_from, corner_to)
    for k, v in header.items():
        text, n = re.subn(rf"^(\s*{k}\s*:\s*)[-\d.]+;", rf"\g<1>{v};", text, count=1, flags=re.M)
        assert n == 1, k
    dst.write_text(text)
    return dst


def test_flow_refuses_mixed_supply(spine_libs, tmp_path):
    a, b = spine_libs["TT_700mV_25C"], spine_libs["TT_150mV_25C"]
    p = lowvolt("flow", "--liberty", f"{a},{b}", "--out", tmp_path / "run", "--write-only", check=False)
    assert p.returncode == 2, p.stdout + p.stderr
    assert "mixed supply" in p.stderr and str(a) in p.stderr and str(b) in p.stderr
    assert not (tmp_path / "run").exists()


@pytest.mark.parametrize("what,to,header", [
    ("temperature", "TT_700mV_0C", {"nom_temperature": 0}),
    ("process", "SS_700mV_25C", {}),
])
def test_flow_refuses_mixed_temperature_or_process(spine_libs, tmp_path, what, to, header):
    a = spine_libs["TT_700mV_25C"]
    b = _relabel(a, tmp_path / f"{to}.lib", "TT_700mV_25C", to, header)
    p = lowvolt("flow", "--liberty", f"{a},{b}", "--out", tmp_path / "run", "--write-only", check=False)
    assert p.returncode == 2, p.stdout + p.stderr
    assert f"mixed {what}" in p.stderr and str(a) in p.stderr and str(b) in p.stderr
    assert not (tmp_path / "run").exists()


def test_flow_refuses_shipped_library_beside_ours(spine_libs, kit, tmp_path):
    """A shipped 0.7 V library beside our 150 mV one (OpenROAD and OpenSTA read both silently)."""
    ours = spine_libs["TT_150mV_25C"]
    shipped = kit.shipped_libs("R", "TT")[0]
    p = lowvolt("flow", "--liberty", f"{ours},{shipped}", "--out", tmp_path / "run", "--write-only", check=False)
    assert p.returncode == 2 and "mixed supply" in p.stderr and str(shipped) in p.stderr, p.stderr


# --- each step's miss is named -----------------------------------------------------------------

def _copy_setup(cr, tmp_path) -> flow.Setup:
    s = cr.setup
    work = tmp_path / "work"
    for sub in ("results", "reports"):
        shutil.copytree(s.work / sub, work / sub)
    return flow.Setup(tmp_path, s.config, s.sdc, work, s.top, s.lib, s.roles, s.sdc_values)


@pytest.mark.parametrize("step", flow.STEPS, ids=[s.name for s in flow.STEPS])
def test_step_miss_is_named(run700, tmp_path, step):
    s = _copy_setup(run700, tmp_path)
    flow.check_step(s, step, 0, tmp_path / "log")          # the copy as the run left it passes
    with pytest.raises(flow.FlowError, match=rf"^{step.name} failed: make {step.target} exited 2"):
        flow.check_step(s, step, 2, tmp_path / "log")
    for r in step.results:          # each result file missing in turn, the rest in place
        kept = (s.results / r).read_bytes()
        (s.results / r).unlink()
        with pytest.raises(flow.FlowError, match=rf"^{step.name} failed: no result .*{re.escape(r)}"):
            flow.check_step(s, step, 0, tmp_path / "log")
        (s.results / r).write_bytes(kept)
    report, section = step.reports[0]
    path = s.reports / report
    if section:
        path.write_text(re.sub(section, "", path.read_text()))
        with pytest.raises(flow.FlowError, match=rf"^{step.name} failed: .* has no section"):
            flow.check_step(s, step, 0, tmp_path / "log")
    path.unlink()
    with pytest.raises(flow.FlowError, match=rf"^{step.name} failed: no report"):
        flow.check_step(s, step, 0, tmp_path / "log")


def test_netlist_with_a_cell_not_ours_fails_synthesis(run700, tmp_path):
    s = _copy_setup(run700, tmp_path)
    v = s.results / "1_2_yosys.v"
    text = v.read_text()
    first = next(c for c in flow.netlist_cells(v))
    v.write_text(text.replace(first, "TIEHIx1_ASAP7_75t_R", 1))
    with pytest.raises(flow.FlowError, match=r"^synthesis failed: .* not in our library: TIEHIx1_ASAP7_75t_R"):
        flow.check_netlist_cells(s, v, "synthesis")


# --- sign-off checks on copies of the run's reports -------------------------------------------

def _signoff_copy(cr, tmp_path) -> Path:
    out = tmp_path / "signoff"
    shutil.copytree(cr.setup.run / "signoff", out)
    return out


def _judge(cr, out: Path) -> signoff.Signoff:
    g = spec()["flow"]["gates"]
    return signoff.judge_reports(out, (out / "sta.log").read_text(), cr.setup.lib.cells,
                                 g["setup_slack"], g["hold_slack"])


def _verdicts(so: signoff.Signoff) -> dict[str, bool]:
    return {c.name: c.ok for c in so.checks}


def test_signoff_copy_judges_as_the_run(run700, tmp_path):
    out = _signoff_copy(run700, tmp_path)
    assert _verdicts(_judge(run700, out)) == {c.name: c.ok for c in run700.result.checks
                                              if c.name not in ("sdf", "drc", "critical_path")}


def _move_path(text: str, index: int, kind: str, past: bool) -> str:
    """The report with path `index` moved 1 % of its allowed time past its limit (past) or 1 %
    inside it: the allowed time is |required - launch| (launch: the input external delay), the
    slack becomes -/+ 1 % of it; arrival and slack lines rewritten, the summary's negated copy
    of the arrival too."""
    blocks = re.split(r"(?=^Startpoint: )", text, flags=re.M)
    starts = [i for i, b in enumerate(blocks) if b.startswith("Startpoint: ")]
    b = blocks[starts[index]]
    p = signoff.parse_paths(b, "copy")[0]
    launch = float(re.search(r"^\s*\S+\s+(-?[\d.]+)\s+[v^] input external delay", b, re.M).group(1))
    slack = (-0.01 if past else 0.01) * abs(p.required - launch)
    arrival = p.required - slack if kind == "max" else p.required + slack

    def arr(m):
        return f"{m.group(1)}{'-' if m.group(2).startswith('-') else ''}{arrival:.4f}{m.group(3)}"
    b = re.sub(r"^(\s*)(-?[\d.]+)(\s+data arrival time\s*)$", arr, b, flags=re.M)
    b = re.sub(r"^(\s*)-?[\d.]+ +slack \((?:MET|VIOLATED)\)",
               lambda m: f"{m.group(1)}{slack:.4f}   slack ({'MET' if slack >= 0 else 'VIOLATED'})",
               b, flags=re.M)
    blocks[starts[index]] = b
    return "".join(blocks)


@pytest.mark.parametrize("which", ["most critical", "least critical"])
@pytest.mark.parametrize("kind,report", [("max", "setup"), ("min", "hold")])
def test_one_path_just_past_its_limit_fails_the_rest_pass(run700, tmp_path, kind, report, which):
    """One path of the run's own report moved 1 % past its limit (the report's first path, the
    most critical, or its last): that path alone fails; moved 1 % inside, all pass."""
    out = _signoff_copy(run700, tmp_path)
    text = (out / f"{report}.rpt").read_text()
    n = len(signoff.parse_paths(text, report))
    assert n > 1
    k = 0 if which == "most critical" else n - 1
    bound = spec()["flow"]["gates"][f"{report}_slack"]
    c, paths = signoff.judge_paths(_move_path(text, k, kind, past=True), kind, bound, report)
    assert not c.ok and len(c.items) == 1, c.line()
    assert c.items[0].startswith(f"{paths[k].startpoint} -> {paths[k].endpoint}:")
    assert sum(p.slack < bound for p in paths) == 1
    c, _ = signoff.judge_paths(_move_path(text, k, kind, past=False), kind, bound, report)
    assert c.ok, c.line()


@pytest.mark.parametrize("report", ["setup", "hold"])
def test_path_report_without_slack_line_or_garbled_fails(run700, tmp_path, report):
    out = _signoff_copy(run700, tmp_path)
    text = (out / f"{report}.rpt").read_text()
    kind = "max" if report == "setup" else "min"
    no_slack = re.sub(r"^.*slack \((MET|VIOLATED)\)\s*\n", "", text, count=1, flags=re.M)
    c, _ = signoff.judge_paths(no_slack, kind, 0.0, report)
    assert not c.ok and "slack lines" in c.detail
    # a printed slack that is not required minus arrival
    m = re.search(r"^(\s*)(-?[\d.]+)( +slack \(MET\))", text, re.M)
    garbled = text[:m.start(2)] + f"{float(m.group(2)) + 5:.4f}" + text[m.end(2):]
    c, _ = signoff.judge_paths(garbled, kind, 0.0, report)
    assert not c.ok and "not its required minus arrival" in c.detail
    c, _ = signoff.judge_paths("", kind, 0.0, report)
    assert not c.ok


def _judge_edited(cr, tmp_path, report: str, pattern: str, repl) -> signoff.Signoff:
    """The sign-off judged on a copy of the run's reports with one report edited (re.sub)."""
    out = _signoff_copy(cr, tmp_path)
    path = out / report
    edited = re.sub(pattern, repl, path.read_text(), flags=re.M)
    assert edited != path.read_text(), f"{report}: {pattern!r} changed nothing"
    path.write_text(edited)
    return _judge(cr, out)


def test_worst_slack_report_without_its_line_fails(run700, tmp_path):
    c = _judge_edited(run700, tmp_path, "worst.rpt", r"^worst slack max .*\n", "").check("worst_slack")
    assert not c.ok and "no 'worst slack max' line" in c.detail


def test_worst_slack_disagreeing_with_the_paths_fails(run700, tmp_path):
    so = _judge_edited(run700, tmp_path, "worst.rpt", r"^worst slack max (\S+)",
                       lambda m: f"worst slack max {float(m.group(1)) + 1:.4f}")
    assert not so.check("worst_slack").ok


def _limits_at(text: str, head: str, share: float) -> str:
    """The limits report with the `head` section's value set to `share` of its limit."""
    def fix(m):
        body = m.group(0)
        lim = float(re.search(rf"^{head}[ \t]+(\S+)", body, re.M).group(1))
        val = share * lim
        body = re.sub(r"^((?:slew|capacitance)\s+)\S+", lambda x: f"{x.group(1)}{val:.4f}", body, flags=re.M)
        sl = lim - val
        return re.sub(r"^Slack\s+\S+ \((?:MET|VIOLATED)\)",
                      f"Slack     {sl:.4f} ({'MET' if sl >= 0 else 'VIOLATED'})", body, flags=re.M)
    return re.sub(rf"^{head}\s*\n.*?(?=^max (?:slew|capacitance|fanout)[ \t]*$|\Z)", fix, text, flags=re.M | re.S)


@pytest.mark.parametrize("head,name", [("max slew", "max_slew"), ("max capacitance", "max_capacitance")])
def test_limit_just_past_fails_just_inside_passes(run700, tmp_path, head, name):
    out = _signoff_copy(run700, tmp_path)
    text = (out / "limits.rpt").read_text()
    viol = (out / "violators.rpt").read_text()
    other = "max_capacitance" if name == "max_slew" else "max_slew"
    got = {c.name: c for c in signoff.judge_limits(_limits_at(text, head, 1.01), viol, "copy")}
    assert not got[name].ok and got[other].ok
    got = {c.name: c for c in signoff.judge_limits(_limits_at(text, head, 0.99), viol, "copy")}
    assert got[name].ok and got[other].ok


def test_limits_report_without_a_section_or_garbled_fails(run700, tmp_path):
    out = _signoff_copy(run700, tmp_path)
    text = (out / "limits.rpt").read_text()
    viol = (out / "violators.rpt").read_text()
    no_cap = re.sub(r"^max capacitance\s*\n.*?(?=^max (?:slew|capacitance|fanout)[ \t]*$|\Z)", "", text, flags=re.M | re.S)
    got = {c.name: c for c in signoff.judge_limits(no_cap, viol, "copy")}
    assert not got["max_capacitance"].ok and got["max_slew"].ok
    garbled = re.sub(r"^(Slack\s+)(\S+)", lambda m: f"{m.group(1)}{float(m.group(2)) + 3:.4f}", text,
                     count=1, flags=re.M)
    got = {c.name: c for c in signoff.judge_limits(garbled, viol, "copy")}
    assert not got["max_slew"].ok and not got["max_capacitance"].ok


def test_violator_listed_fails(run700, tmp_path):
    out = _signoff_copy(run700, tmp_path)
    text = (out / "limits.rpt").read_text()
    viol = "max slew\n\nPin u1/A\nmax slew  1.0\nslew  2.0\n---\nSlack  -1.0 (VIOLATED)\n"
    got = {c.name: c for c in signoff.judge_limits(text, viol, "copy")}
    assert not got["max_slew"].ok


def test_warning_line_fails(run700, tmp_path):
    out = _signoff_copy(run700, tmp_path)
    log = (out / "sta.log").read_text()
    assert signoff.judge_warnings(log, "run").ok
    assert not signoff.judge_warnings(log + "Warning 1234: something.\n", "copy").ok
    assert not signoff.judge_warnings("", "copy").ok


def test_spef_with_one_net_removed_fails_annotation(run700, tmp_path):
    """A copy of the flow's SPEF without one loaded net, timed by OpenSTA: the net's driver is
    unannotated and the check names it."""
    s = run700.setup
    spef = (s.results / "6_final.spef").read_text()
    loaded = {r.net: r.pin for r in run700.result.pins if r.kind == "load" and r.loads > 0}
    names = dict(re.findall(r"^\*(\d+) (\S+)$", spef, re.M))
    nets = [m for m in re.finditer(r"^\*D_NET \*(\d+) .*?^\*END\s*$", spef, re.M | re.S)
            if names.get(m.group(1)) in loaded]
    assert nets, "no loaded net in the SPEF"
    m = nets[len(nets) // 2]
    removed = names[m.group(1)]
    copy = tmp_path / "one_net_removed.spef"
    copy.write_text(spef[:m.start()] + spef[m.end():])
    out = tmp_path / "signoff"
    log = signoff.run_sta(s.lib.paths, s.results / "6_final.v", s.top, s.results / "6_final.sdc", copy, out)
    so = _judge(run700, out)
    c = so.check("annotation")
    assert not c.ok and loaded[removed] in c.items, (removed, c.line(), c.items)
    assert log is not None


def test_annotation_report_garbled_fails(run700, tmp_path):
    so = _judge_edited(run700, tmp_path, "annotation.rpt", r"^Found (\d+) unannotated",
                       lambda m: f"Found {int(m.group(1)) + 1} unannotated")
    assert not so.check("annotation").ok
    so = _judge_edited(run700, tmp_path / "empty", "annotation.rpt", r"(?s).+", "")
    assert not so.check("annotation").ok


@pytest.mark.parametrize("kind,where", [("slew", "below"), ("slew", "above"), ("load", "below"),
                                        ("load", "above")])
def test_one_pin_off_our_grid_is_reported(run700, tmp_path, kind, where):
    """One pin's slew or load moved 1 % past its cell's grid end (the rest as the run left
    them, moved inside where the run had them outside): that pin alone is reported."""
    cells = run700.setup.lib.cells
    pins = [signoff.PinRecord(r.kind, r.pin, r.cell, r.values, r.net, r.loads) for r in run700.result.pins]
    for r in pins:                       # every pin inside its grid first
        c = cells[r.cell]
        axis = c.index_1 if r.kind == "slew" else c.index_2
        mid = float(axis[len(axis) // 2])
        r.values = tuple(mid for _ in r.values)
    assert signoff.judge_grid(pins, cells).ok
    target = next(r for r in pins if r.kind == kind)
    c = cells[target.cell]
    axis = c.index_1 if kind == "slew" else c.index_2
    v = float(axis[0]) * 0.99 if where == "below" else float(axis[-1]) * 1.01
    target.values = (v,) + target.values[1:]
    got = signoff.judge_grid(pins, cells)
    assert not got.ok and len(got.items) == 1 and got.items[0].startswith(target.pin)
    inside = float(axis[0]) * 1.01 if where == "below" else float(axis[-1]) * 0.99
    target.values = (inside,) + target.values[1:]
    assert signoff.judge_grid(pins, cells).ok


def test_pin_list_garbled_fails(run700, tmp_path):
    out = _signoff_copy(run700, tmp_path)
    p = out / "pins.txt"
    p.write_text(p.read_text() + "slew u9/A SOMECELL notanumber 1.0\n")
    so = _judge(run700, out)
    assert not so.check("grid").ok and not so.check("annotation").ok


def test_drc_rule_above_baseline_fails(run700, tmp_path):
    from collections import Counter
    base = Counter(run700.drc) + Counter({"M4.S.5": 2})
    ours = Counter(base)
    assert signoff.judge_drc(ours, base).ok
    for rule in list(base)[:3]:
        worse = Counter(ours)
        worse[rule] += 1
        c = signoff.judge_drc(worse, base)
        assert not c.ok and c.items == [f"{rule}: {worse[rule]} > baseline {base[rule]}"]
    fewer = Counter(ours)
    fewer["M4.S.5"] -= 1
    assert signoff.judge_drc(fewer, base).ok
    new_rule = Counter(ours)
    new_rule["V1.S.1"] += 1
    assert not signoff.judge_drc(new_rule, base).ok


def test_drc_report_garbled_fails(run700, tmp_path):
    src = run700.setup.reports / "6_drc.lyrdb"
    cut = tmp_path / "cut.lyrdb"
    cut.write_text(src.read_text()[: len(src.read_text()) // 2])
    with pytest.raises(signoff.SignoffError):
        signoff.drc_counts(cut)
    no_items = tmp_path / "no_items.lyrdb"
    no_items.write_text(re.sub(r"<items>.*</items>", "", src.read_text(), flags=re.S))
    with pytest.raises(signoff.SignoffError):
        signoff.drc_counts(no_items)


def test_drc_counts_by_rule_on_a_copy_with_one_marker_added(run700, tmp_path):
    src = run700.setup.reports / "6_drc.lyrdb"
    text = src.read_text()
    before = signoff.drc_counts(src)
    item = ("<item><tags/><category>'M2.S.1'</category><cell>adder_cmp</cell><visited>false</visited>"
            "<multiplicity>1</multiplicity><values><value>edge-pair: (0,0;1,0)/(0,1;1,1)</value></values></item>")
    added = tmp_path / "added.lyrdb"
    added.write_text(re.sub(r"<items>", "<items>" + item, text, count=1) if "<items>" in text
                     else text.replace("<items/>", f"<items>{item}</items>"))
    after = signoff.drc_counts(added)
    assert after["M2.S.1"] == before["M2.S.1"] + 1
    assert sum(after.values()) == sum(before.values()) + 1
