"""Where each DRC marker of a routed block comes from: the shapes on the rule's layers that touch
the marker, by the cell that holds them -- a standard cell of the kit's GDS (cell layout) or the
router's wires and vias (routing: the top cell and the VIA_* cells the flow writes); a marker
the rule deck reports inside a cell (its <cell> not the top) is that cell's own.

Run with the flow's Python, which has KLayout's module:
  $PYTHON_EXE bench/drc_sources.py <6_final.gds> <6_drc.lyrdb>
Prints, per rule: markers, and how many touch cell-layout shapes only, routing shapes only, both."""
import re
import sys
import xml.etree.ElementTree as ET
from collections import defaultdict

import klayout.db as db

# the rule deck's layers (platforms/asap7/drc/asap7.lydrc, input(...))
LAYERS = {"GATE": (7, 0), "LIG": (16, 0), "LISD": (17, 0), "V0": (18, 0), "M1": (19, 0),
          "M2": (20, 0), "V1": (21, 0), "V2": (25, 0), "M3": (30, 0), "V3": (35, 0), "M4": (40, 0),
          "V4": (45, 0), "M5": (50, 0), "V5": (55, 0), "M6": (60, 0), "V6": (65, 0), "M7": (70, 0),
          "V7": (75, 0)}
STD_CELL = re.compile(r"_ASAP7_75t_")


def marker_box(value: str) -> db.DBox:
    nums = [float(x) for x in re.findall(r"-?\d+(?:\.\d+)?", value.split(":", 1)[1])]
    xs, ys = nums[0::2], nums[1::2]
    return db.DBox(min(xs), min(ys), max(xs), max(ys)).enlarged(0.002)


def main(gds: str, lyrdb: str) -> None:
    ly = db.Layout()
    ly.read(gds)
    top = ly.top_cell()
    root = ET.parse(lyrdb).getroot()
    table = defaultdict(lambda: defaultdict(int))
    for item in root.find("items").findall("item"):
        rule = (item.findtext("category") or "").strip().strip("'\"") or "(unnamed)"
        layers = [LAYERS[t] for t in re.split(r"[.]", rule) if t in LAYERS] or list(LAYERS.values())
        where = item.findtext("cell") or top.name
        if where != top.name:       # a marker inside a cell's own layout: that cell is the source
            table[rule]["cell" if STD_CELL.search(where) else f"routing ({where})"] += 1
            continue
        box = marker_box(item.find("values").find("value").text)
        kinds = set()
        for ln, dt in layers:
            li = ly.find_layer(ln, dt)
            if li is None:
                continue
            it = top.begin_shapes_rec_touching(li, box)
            while not it.at_end():
                kinds.add("cell" if STD_CELL.search(ly.cell(it.cell_index()).name) else "routing")
                it.next()
        key = "both" if len(kinds) == 2 else (kinds.pop() if kinds else "none")
        table[rule][key] += 1
    for rule in sorted(table):
        row = table[rule]
        print(f"{rule}: {sum(row.values())} markers: " + ", ".join(f"{k} {n}" for k, n in sorted(row.items())))


if __name__ == "__main__":
    main(*sys.argv[1:3])
