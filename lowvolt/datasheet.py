"""`lowvolt datasheet`: one cell's PDF and PNGs, drawn from the Liberty files found under a
folder (DIR/<corner>/<CELL>_ASAP7_75t_<F>.lib) and, where `lowvolt fit --lib-dir` made them,
the device-fit predictions. Nothing is simulated or re-characterised here: every plotted number
is a Liberty value read back (or the fit's prediction file), picked at a stated index point;
derived quantities (energy per cycle) are sums of such values, with the formula on the plot.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import liberty
from .characterize import CellModel, check_cells
from .compare import CYCLE, LEAKAGE, compare_cells
from .corners import Corner, all_corners, kit_corners, parse_corner
from .kit import FLAVOURS, PROCESSES, Kit, KitError, cell_name
from .reference import TABLES, read_cell

NOMINAL = "TT_700mV_25C"
DELAYS = ("cell_rise", "cell_fall")
# The minimum-energy estimate: a path of DEPTH gates like this one, each output making ACTIVITY
# transitions per clock cycle, clocked at DEPTH times the cell's delay.
ACTIVITY = 0.1
DEPTH = 20
COLOURS = {"R": "tab:blue", "L": "tab:orange", "SL": "tab:green"}
MARKERS = {"TT": "o", "FF": "^", "SS": "v"}


@dataclass
class View:
    corner: Corner
    flavour: str
    path: Path
    lib: liberty.Library

    @property
    def cell(self) -> CellModel:
        return self.lib.cells[0]


@dataclass
class Views:
    cell: str
    ref_load: float                    # library cap unit: the middle of the kit's load grid
    found: dict[tuple[str, str], View] = field(default_factory=dict)   # (corner, flavour)
    missing: list[str] = field(default_factory=list)

    def missing_text(self, process: str) -> str:
        """The corners of one process with no Liberty, as "0.5 V: R L SL; 0.15 V: L"."""
        by_supply: dict[float, list[str]] = {}
        for item in self.missing:
            name, f = item.split()
            corner = parse_corner(name)
            if corner.process == process:
                by_supply.setdefault(corner.vdd, []).append(f)
        return "; ".join(f"{v:g} V: {' '.join(fs)}" for v, fs in sorted(by_supply.items(), reverse=True))

    def of(self, process: str, flavour: str) -> list[View]:
        """The views of one process and flavour, highest supply first."""
        return sorted((v for (c, f), v in self.found.items()
                       if v.corner.process == process and f == flavour), key=lambda v: -v.corner.vdd)


def find_views(kit: Kit, lib_dir: Path, cell: str) -> Views:
    """Every corner x flavour of the cell under lib_dir; the ones not there are listed."""
    check_cells([cell])
    lib_dir = Path(lib_dir)
    if not lib_dir.is_dir():
        raise KitError(f"datasheet: library folder {lib_dir} does not exist")
    paths = {(corner, f): lib_dir / corner.name / f"{cell_name(cell, f)}.lib"
             for corner in all_corners(kit) for f in FLAVOURS}
    if not any(p.exists() for p in paths.values()):
        raise KitError(f"datasheet: no Liberty for {cell} under {lib_dir} "
                       f"(expected {lib_dir}/<corner>/{cell_name(cell, 'R')}.lib and the like)")
    kit_grid = read_cell(kit, cell, "R", "TT").index_2
    views = Views(cell, float(kit_grid[len(kit_grid) // 2]))
    for (corner, f), path in paths.items():
        if not path.exists():
            views.missing.append(f"{corner.name} {f}")
            continue
        lib = liberty.read(path)
        if len(lib.cells) != 1 or lib.cells[0].name != cell_name(cell, f) or lib.corner != corner:
            raise KitError(f"datasheet: {path} does not hold {cell_name(cell, f)} at {corner.name}")
        views.found[(corner.name, f)] = View(corner, f, path, lib)
    return views


# --- the numbers plotted, each read from a view at one index point -----------------------------

def ref_index(view: View, ref_load: float) -> tuple[int, int]:
    """(slew row, load column) every per-corner number is read at: the corner's own fastest
    input slew (index_1[0]: the fastest output transition of its library) and the kit's middle
    load, which every corner's grid keeps."""
    hits = np.flatnonzero(np.isclose(view.cell.index_2, ref_load, rtol=1e-9))
    if len(hits) != 1:
        raise KitError(f"{view.path}: load {ref_load:g} is not on the cell's load grid")
    return 0, int(hits[0])


def worst_delay(cell: CellModel, i: int, j: int) -> float:
    """The largest cell_rise or cell_fall over the cell's timing groups at (i, j), time unit."""
    return max(float(g.tables[t][i, j]) for g in cell.timing for t in DELAYS)


def transition_energy(view: View, i: int, j: int) -> tuple[float, float]:
    """(internal, switching) energy per output transition at (i, j), library energy unit:
    internal = the mean over the power groups of (rise_power + fall_power) / 2, switching =
    1/2 C V^2 of the load (what STA adds)."""
    cell = view.cell
    internal = float(np.mean([(g.tables["rise_power"][i, j] + g.tables["fall_power"][i, j]) / 2
                              for g in cell.power]))
    h = view.lib.header
    c = float(cell.index_2[j]) * h.cap_scale
    switching = 0.5 * c * view.corner.vdd ** 2 / h.energy_scale
    return internal, switching


@dataclass
class CycleEnergy:
    supply: float          # V
    dynamic: float         # energy unit: ACTIVITY x (internal + switching)
    leakage: float         # energy unit: cell_leakage_power x DEPTH x delay
    delay: float           # time unit, the worst delay at the reference point

    @property
    def total(self) -> float:
        return self.dynamic + self.leakage


def cycle_energy(view: View, ref_load: float) -> CycleEnergy:
    i, j = ref_index(view, ref_load)
    h = view.lib.header
    internal, switching = transition_energy(view, i, j)
    delay = worst_delay(view.cell, i, j)
    leak_j = view.cell.cell_leakage * h.power_scale * DEPTH * delay * h.time_scale
    return CycleEnergy(view.corner.vdd, ACTIVITY * (internal + switching),
                       leak_j / h.energy_scale, delay)


@dataclass
class MinimumEnergy:
    flavour: str
    supply: float          # V: the lowest total among the characterised supplies
    energy: float
    between: tuple[float, float] | None    # V: the characterised supplies around the estimate
    estimate: float | None                 # V: the minimum of the interpolated total
    estimate_energy: float | None
    curve: tuple[list[float], list[float]] = ((), ())   # the interpolated total (V, energy)


STEP = 0.001   # V, the interpolation grid of the minimum-energy estimate


def minimum_energy(flavour: str, points: list[CycleEnergy]) -> MinimumEnergy:
    """The supply of least energy per cycle: among the characterised supplies, and estimated
    between them. Between two neighbouring supplies the dynamic part is taken as a power of V
    (a straight line in log-log) and the leakage part as exponential in V (its delay grows
    exponentially below threshold), each through the two measured values."""
    pts = sorted(points, key=lambda p: p.supply)
    k = int(np.argmin([p.total for p in pts]))
    v = np.arange(pts[0].supply, pts[-1].supply + STEP / 2, STEP)
    sv = [p.supply for p in pts]
    dyn = np.exp(np.interp(np.log(v), np.log(sv), np.log([p.dynamic for p in pts])))
    leak = np.exp(np.interp(v, sv, np.log([p.leakage for p in pts])))
    total = dyn + leak
    m = int(np.argmin(total))
    if 0 < m < len(v) - 1:
        hi = int(np.searchsorted(sv, v[m]))
        return MinimumEnergy(flavour, pts[k].supply, pts[k].total, (sv[hi - 1], sv[hi]),
                             float(v[m]), float(total[m]), (list(v), list(total)))
    return MinimumEnergy(flavour, pts[k].supply, pts[k].total, None, None, None,
                         (list(v), list(total)))


@dataclass
class Series:
    label: str
    x: list[float]
    y: list[float]


def delay_vs_load(views: Views, flavour: str) -> tuple[list[Series], float]:
    """cell_rise / cell_fall against load for every timing group at the nominal corner, at the
    middle slew of its grid."""
    v = views.found[(NOMINAL, flavour)]
    i = len(v.cell.index_1) // 2
    out = []
    for g in v.cell.timing:
        arc = f"{g.related_pin}->{g.pin}" + (f" when {g.when}" if g.when else "")
        for t in DELAYS:
            out.append(Series(f"{flavour} {arc} {t}", list(map(float, v.cell.index_2)),
                              [float(x) for x in g.tables[t][i]]))
    return out, float(v.cell.index_1[i])


def delay_vs_supply(views: Views, fit_dir: Path | None) -> list[Series]:
    from .predicted import read_prediction
    out = []
    for p in PROCESSES:
        for f in FLAVOURS:
            vs = views.of(p, f)
            if not vs:
                continue
            pts = [(v.corner.vdd, worst_delay(v.cell, *ref_index(v, views.ref_load))) for v in vs]
            out.append(Series(f"{f} {p} measured", [x for x, _ in pts], [y for _, y in pts]))
            pred = []
            for v in vs:
                pr = read_prediction(fit_dir, v.corner.name, views.cell, f) if fit_dir else None
                if pr is not None and pr.corner != pr.nominal:
                    i, j = ref_index(v, views.ref_load)
                    pred.append((v.corner.vdd, max(g[t][i][j] for g in pr.groups for t in DELAYS)))
            if pred:
                out.append(Series(f"{f} {p} device-fit prediction", [x for x, _ in pred],
                                  [y for _, y in pred]))
    return out


def per_supply(views: Views, process: str, what) -> list[Series]:
    """what(view) at every supply of one process, one series per flavour."""
    return [Series(f, [v.corner.vdd for v in views.of(process, f)],
                   [what(v) for v in views.of(process, f)])
            for f in FLAVOURS if views.of(process, f)]


def error_summary(kit: Kit, views: Views) -> list[tuple[str, str, str, str, str]]:
    """(corner, flavour, timing, leakage, cycle energy): median |error| against the shipped
    library at each kit corner found."""
    kit_names = {c.name for c in kit_corners(kit)}
    rows = []
    for (corner, f), v in sorted(views.found.items()):
        if corner not in kit_names:
            continue
        pts, _ = compare_cells(kit, v.lib, "ours")

        def med(tables):
            e = [abs(p.error) for p in pts if p.table in tables]
            return f"{100 * np.median(e):.1f} % ({len(e)})" if e else "-"
        rows.append((corner, f, med(TABLES), med((LEAKAGE,)), med((CYCLE,))))
    return rows


# --- drawing -------------------------------------------------------------------------------------

def unit(text: str) -> str:
    """A Liberty unit as an axis label: "1ps" -> "ps", "1pW" -> "pW", "10ps" stays."""
    m = re.fullmatch(r"\s*1?(\D.*)", text.strip('"'))
    return m.group(1) if m else text


def units(h) -> dict[str, str]:
    value, cap = h.capacitive_load_unit
    cap = cap[0].lower() + "F" if cap.lower().endswith("f") else cap
    cap = cap if float(value) == 1 else f"{value:g} {cap}"
    energy = "fJ" if abs(h.energy_scale - 1e-15) < 1e-27 else f"{cap} x {unit(h.voltage_unit)}^2"
    return dict(time=unit(h.time_unit), cap=cap, leak=unit(h.leakage_power_unit), energy=energy)


def _plt():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def _page(views: Views, ncols: int, height: float, **kw):
    """A landscape A4-wide page of ncols plots, and the units of the first library found."""
    fig, axes = _plt().subplots(1, ncols, figsize=(11.69, height), **kw)
    return fig, axes, units(next(iter(views.found.values())).lib.header)


def _draw(ax, s: Series, **kw):
    (line,) = ax.plot(s.x, s.y, label=s.label, **kw)
    line.set_gid(s.label)
    return line


def page_summary(kit: Kit, views: Views):
    plt = _plt()
    fig = plt.figure(figsize=(8.27, 11.69))
    any_view = views.found.get((NOMINAL, "R")) or next(iter(views.found.values()))
    cell = any_view.cell
    y = 0.96
    fig.text(0.06, y, f"{views.cell}  (ASAP7, 7.5 track; flavours {', '.join(FLAVOURS)})",
             fontsize=15, weight="bold")
    y -= 0.03
    for o in cell.outputs:
        fig.text(0.06, y, f"{o} = {cell.functions[o]}", fontsize=11, family="monospace")
        y -= 0.022
    fig.text(0.06, y, "Every number below and on the following pages is read from this project's "
             "Liberty (ngspice characterisation).", fontsize=8, style="italic")
    y -= 0.03

    def table(rows, cols, height, title, widths=None):
        nonlocal y
        fig.text(0.06, y, title, fontsize=10, weight="bold")
        ax = fig.add_axes([0.06, y - height - 0.005, 0.88, height])
        ax.axis("off")
        t = ax.table(cellText=rows, colLabels=cols, loc="upper left", cellLoc="left",
                     colWidths=widths)
        t.auto_set_font_size(False)
        t.set_fontsize(7.5)
        t.scale(1, 1.15)
        y -= height + 0.035

    u = units(any_view.lib.header)
    cap_unit = u["cap"]
    pin_rows = []
    for p in cell.inputs:
        caps = [f"{views.found[(NOMINAL, f)].cell.capacitance[p][0]:.3f}"
                if (NOMINAL, f) in views.found else "-" for f in FLAVOURS]
        pin_rows.append([p, "input", *caps])
    for o in cell.outputs:
        pin_rows.append([o, "output", "-", "-", "-"])
    table(pin_rows, ["pin", "direction", *[f"C {f} ({cap_unit}, {NOMINAL})" for f in FLAVOURS]],
          0.022 * (len(pin_rows) + 1), "Pins")
    tu = u["time"]
    arc_rows = []
    nom = {f: views.found.get((NOMINAL, f)) for f in FLAVOURS}
    for k, g in enumerate(cell.timing):
        vals = []
        for f in FLAVOURS:
            v = nom[f]
            if v is None:
                vals.append("-")
                continue
            i, j = ref_index(v, views.ref_load)
            t = v.cell.timing[k]
            vals.append(f"{t.tables['cell_rise'][i, j]:.4g} / {t.tables['cell_fall'][i, j]:.4g}")
        arc_rows.append([f"{g.related_pin} -> {g.pin}", g.when or "-", g.timing_sense, *vals])
    n_arcs = min(len(arc_rows), 18)
    table(arc_rows[:n_arcs], ["arc", "when", "timing_sense",
                              *[f"{f} rise / fall ({tu})" for f in FLAVOURS]],
          0.022 * (n_arcs + 1),
          f"Timing arcs: cell_rise / cell_fall at {NOMINAL}, fastest slew, {views.ref_load:g} {cap_unit}"
          + ("" if n_arcs == len(arc_rows) else f" (first {n_arcs} of {len(arc_rows)})"),
          widths=[0.14, 0.17, 0.15, 0.18, 0.18, 0.18])
    errs = error_summary(kit, views)
    if errs:
        table([list(r) for r in errs], ["corner", "flavour", "timing tables", "leakage_power",
                                        "cycle energy"], 0.022 * (len(errs) + 1),
              "Measured error against the shipped ASAP7 library: median |ours/shipped - 1| (values)")
    fig.text(0.06, y, "Corners not characterised (no Liberty found):", fontsize=10, weight="bold")
    y -= 0.02
    missing = views.missing or ["none"]
    for k in range(0, len(missing), 6):
        fig.text(0.08, y, ",  ".join(missing[k:k + 6]), fontsize=7.5)
        y -= 0.016
    return fig


def page_delay_vs_load(views: Views):
    flavours = [f for f in FLAVOURS if (NOMINAL, f) in views.found]
    fig, axes, u = _page(views, 2, 6.2, sharey=True)
    if not flavours:
        fig.text(0.5, 0.5, f"no {NOMINAL} Liberty found", ha="center")
        return fig
    styles = {"R": "-", "L": "--", "SL": ":"}
    slew = None
    for f in flavours:
        series, slew = delay_vs_load(views, f)
        for k, s in enumerate(series):
            # two series (cell_rise, cell_fall) per timing group; one colour per group
            _draw(axes[k % 2], s, ls=styles[f], marker=".", color=f"C{(k // 2) % 10}")
    for ax, t in zip(axes, DELAYS):
        ax.set_xscale("log")
        ax.set_xlabel(f"output load ({u['cap']})")
        ax.set_title(f"{t}, input slew {slew:g} {u['time']}", fontsize=10)
        ax.grid(True, which="both", alpha=0.3)
    axes[0].set_ylabel(f"delay ({u['time']})")
    handles, labels = axes[0].get_legend_handles_labels()
    labels = [lab.rsplit(" ", 1)[0] for lab in labels]
    fig.legend(handles, labels, loc="lower center", ncol=3, fontsize=7, frameon=False)
    fig.suptitle(f"{views.cell}: delay against load per arc at {NOMINAL} "
                 "(line style: flavour R solid, L dashed, SL dotted)", fontsize=11)
    fig.tight_layout(rect=(0, 0.05 + 0.025 * ((len(labels) + 2) // 3), 1, 0.95))
    return fig


def page_delay_vs_supply(views: Views, fit_dir: Path | None):
    fig, axes, u = _page(views, 3, 5.6, sharey=True)
    series = delay_vs_supply(views, fit_dir)
    for ax, p in zip(axes, PROCESSES):
        for s in series:
            f, proc, kind = s.label.split(" ", 2)
            if proc != p:
                continue
            if kind == "measured":
                _draw(ax, s, color=COLOURS[f], marker=MARKERS[p], ls="-")
            else:
                _draw(ax, s, color=COLOURS[f], marker="x", ls=":", ms=8)
        ax.set_yscale("log")
        ax.set_xlim(0.8, 0.1)
        ax.set_xlabel("supply VDD (V)")
        ax.set_title(f"process {p}", fontsize=10)
        ax.grid(True, which="both", alpha=0.3)
        if views.missing_text(p):
            ax.text(0.97, 0.03, "not characterised:\n" + views.missing_text(p).replace("; ", "\n"),
                    transform=ax.transAxes, fontsize=7, va="bottom", ha="right", color="0.3")
        if ax.lines:
            ax.legend(fontsize=7, loc="upper left")
        else:
            ax.text(0.5, 0.5, "no Liberty found", transform=ax.transAxes, ha="center")
    axes[0].set_ylabel(f"worst cell_rise/cell_fall ({u['time']})")
    fig.suptitle(f"{views.cell}: delay against supply, at each corner's fastest input slew and "
                 f"{views.ref_load:g} {u['cap']} load; x: device-fit prediction "
                 "(lowvolt fit)", fontsize=10)
    fig.tight_layout(rect=(0, 0, 1, 0.94))
    return fig


def page_flavours(views: Views):
    fig, axes, u = _page(views, 2, 5.2)
    panels = (
        ("worst delay", f"worst cell_rise/cell_fall ({u['time']})",
         lambda v: worst_delay(v.cell, *ref_index(v, views.ref_load))),
        ("cell_leakage_power", f"cell_leakage_power ({u['leak']})",
         lambda v: v.cell.cell_leakage),
    )
    for ax, (name, ylabel, what) in zip(axes, panels):
        series = per_supply(views, "TT", what)
        supplies = sorted({x for s in series for x in s.x}, reverse=True)
        width = 0.8 / max(len(series), 1)
        for k, s in enumerate(series):
            xs = [supplies.index(x) + (k - (len(series) - 1) / 2) * width for x in s.x]
            bars = ax.bar(xs, s.y, width, color=COLOURS[s.label], label=s.label)
            for b in bars.patches:
                b.set_gid(f"{name} {s.label}")
        ax.set_xticks(range(len(supplies)), [f"{x:g}" for x in supplies])
        ax.set_xlim(-0.6, len(supplies) - 0.4)
        for k, f in enumerate(FLAVOURS):
            for x in supplies:
                if not any(v.corner.vdd == x for v in views.of("TT", f)):
                    ax.text(supplies.index(x) + (k - 1) * 0.27, 0.01, f"no {f}", rotation=90,
                            fontsize=6.5, ha="center", va="bottom", color="0.4",
                            transform=ax.get_xaxis_transform())
        ax.set_yscale("log")
        ax.set_xlabel("supply VDD (V), process TT")
        ax.set_ylabel(ylabel)
        ax.grid(True, axis="y", which="both", alpha=0.3)
        if series:    # no TT library at all: the "no F" marks say so, a legend would be empty
            ax.legend(fontsize=8, title="flavour", title_fontsize=8)
    fig.suptitle(f"{views.cell}: flavours R / L / SL at each TT supply (delay at the fastest "
                 f"slew and {views.ref_load:g} {u['cap']})", fontsize=10)
    fig.tight_layout(rect=(0, 0, 1, 0.94))
    return fig


def page_energy(views: Views):
    fig, axes, u = _page(views, 3, 5.6)
    eu = u["energy"]
    minima = []
    for f in FLAVOURS:
        vs = views.of("TT", f)
        vs = [v for v in vs if v.cell.power and v.cell.cell_leakage is not None]
        if not vs:
            continue
        e = [transition_energy(v, *ref_index(v, views.ref_load)) for v in vs]
        x = [v.corner.vdd for v in vs]
        _draw(axes[0], Series(f"{f} internal + switching", x, [a + b for a, b in e]),
              color=COLOURS[f], marker="o")
        _draw(axes[0], Series(f"{f} internal", x, [a for a, _ in e]), color=COLOURS[f],
              marker=".", ls=":")
        _draw(axes[1], Series(f"{f} cell_leakage_power", x, [v.cell.cell_leakage for v in vs]),
              color=COLOURS[f], marker="o")
        cyc = [cycle_energy(v, views.ref_load) for v in vs]
        _draw(axes[2], Series(f"{f} total", x, [c.total for c in cyc]), color=COLOURS[f], marker="o")
        _draw(axes[2], Series(f"{f} leakage share", x, [c.leakage for c in cyc]), color=COLOURS[f],
              ls=":", marker=".")
        if len(cyc) >= 2:
            m = minimum_energy(f, cyc)
            minima.append(m)
            axes[2].plot(*m.curve, color=COLOURS[f], lw=0.8, alpha=0.6,
                         label=f"{f} total, interpolated", gid=f"{f} total interpolated")
            if m.estimate is not None:
                axes[2].plot([m.estimate], [m.estimate_energy], "*", ms=14, color=COLOURS[f], mec="k")
    for ax in axes:
        ax.set_xlim(0.8, 0.1)
        ax.set_yscale("log")
        ax.set_xlabel("supply VDD (V), process TT")
        ax.grid(True, which="both", alpha=0.3)
        if ax.lines:
            ax.legend(fontsize=6.5, loc="lower left" if ax is axes[2] else "best")
    axes[0].set_ylabel(f"energy per output transition ({eu})")
    axes[0].set_title("internal (Liberty) + 1/2 C V^2 of the load", fontsize=9)
    axes[1].set_ylabel(f"leakage ({u['leak']})")
    axes[1].set_title("cell_leakage_power (mean over input states)", fontsize=9)
    axes[2].set_ylabel(f"energy per clock cycle ({eu})")
    axes[2].set_title(f"E = a E_tr + P_leak x {DEPTH} t_d  (a = {ACTIVITY:g})", fontsize=9)
    text = "; ".join(f"{m.flavour} {m.estimate * 1e3:.0f} mV" if m.estimate is not None
                     else f"{m.flavour} {m.supply * 1e3:.0f} mV (an end of the range)" for m in minima)
    fig.suptitle(f"{views.cell} at {views.ref_load:g} {u['cap']}, fastest slew. Energy per clock "
                 f"cycle of a path of depth {DEPTH} clocked at {DEPTH} x the worst delay t_d, "
                 f"{ACTIVITY:g} output transitions per cycle.\nMinimum-energy supply (*, "
                 f"interpolated between characterised supplies): {text or 'needs two TT supplies'}",
                 fontsize=9)
    fig.tight_layout(rect=(0, 0, 1, 0.92))
    return fig, minima


@dataclass
class Datasheet:
    pdf: Path
    pngs: list[Path]
    views: Views
    minima: list[MinimumEnergy]


def write_datasheet(kit: Kit, cell: str, lib_dir: Path, out: Path,
                    fit_dir: Path | None = None, dpi: int = 80) -> Datasheet:
    from matplotlib.backends.backend_pdf import PdfPages
    plt = _plt()
    views = find_views(kit, lib_dir, cell)
    energy_fig, minima = page_energy(views)
    pages = [("summary", page_summary(kit, views)), ("delay_vs_load", page_delay_vs_load(views)),
             ("delay_vs_supply", page_delay_vs_supply(views, fit_dir)),
             ("flavours", page_flavours(views)), ("energy", energy_fig)]
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    pdf = out / f"{cell}.pdf"
    tmp = out / f".{cell}.pdf.tmp"
    pngs = []
    with PdfPages(tmp, metadata={"Title": f"{cell} datasheet", "Creator": "lowvolt datasheet"}) as doc:
        for name, fig in pages:
            doc.savefig(fig)
            png = out / f"{cell}_{name}.png"
            fig.savefig(out / f".{cell}_{name}.png.tmp.png", dpi=dpi)
            (out / f".{cell}_{name}.png.tmp.png").replace(png)
            pngs.append(png)
            plt.close(fig)
    tmp.replace(pdf)
    return Datasheet(pdf, pngs, views, minima)
