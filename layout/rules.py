#!/usr/bin/env python3

import argparse
import json
import math
import os
import sys
import xml.etree.ElementTree as ElementTree

import klayout.db as db

TECH_FOLDER = ("libs.tech", "klayout", "tech")
LAYER_TABLE = "sg13g2.lyp"
RULE_TABLE = ("drc", "rule_decks", "sg13g2_tech_default.json")

LAYERS = {
    "Activ": "Activ.drawing",
    "pSD": "pSD.drawing",
    "nSD block": "nSD.block",
    "NWell": "NWell.drawing",
    "PWell block": "PWell.block",
    "IND": "IND.drawing",
    "Metal1": "Metal1.drawing",
    "Metal2": "Metal2.drawing",
    "Metal3": "Metal3.drawing",
    "Metal4": "Metal4.drawing",
    "Metal5": "Metal5.drawing",
    "TopMetal2": "TopMetal2.drawing",
}

# figure, rule key in the kit's table, layers
WIDE_RULES = [
    ("m1_e", "M1_e", ["Metal1"]),
    ("m1_f", "M1_f", ["Metal1"]),
    ("mn_e", "Mn_e", ["Metal2", "Metal3", "Metal4", "Metal5"]),
    ("mn_f", "Mn_f", ["Metal2", "Metal3", "Metal4", "Metal5"]),
    ("tm2_br", "TM2_bR", ["TopMetal2"]),
]

GDS_HEADER = 0x00
GDS_ENDLIB = 0x04


class RuleError(Exception):
    pass


# kit tables

def read_kit(pdk_root, pdk):
    if not pdk_root:
        raise RuleError("PDK_ROOT is not set")
    tech = os.path.join(pdk_root, pdk, *TECH_FOLDER)

    try:
        tree = ElementTree.parse(os.path.join(tech, LAYER_TABLE))
        with open(os.path.join(tech, *RULE_TABLE)) as handle:
            values = json.load(handle)["drc_rules"]
    except (OSError, ElementTree.ParseError, ValueError, KeyError) as error:
        raise RuleError(f"cannot read the tables of kit {pdk}: {error}") from error

    sources = {}
    for entry in tree.getroot().iter("properties"):
        name = entry.findtext("name")
        source = entry.findtext("source") or ""
        layer, _, datatype = source.partition("/")
        if name and layer.isdigit() and datatype.isdigit():
            sources[name] = (int(layer), int(datatype))

    layers = {}
    for key, name in LAYERS.items():
        if name not in sources:
            raise RuleError(f"kit {pdk} has no layer {name}")
        layers[key] = sources[name]

    rules = {}
    for key in ["LU_b"] + [f"{rule}{suffix}" for _, rule, _ in WIDE_RULES
                           for suffix in ("", "_w", "_cr")]:
        try:
            rules[key] = float(values[key])
        except (KeyError, TypeError, ValueError) as error:
            raise RuleError(f"kit {pdk} has no usable rule value {key}") from error
    return layers, rules


# layout

def check_stream(path):
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except OSError as error:
        raise RuleError(f"cannot read {path}: {error}") from error

    position = 0
    while True:
        if position + 4 > len(data):
            raise RuleError(f"{path}: stream ends before ENDLIB at byte {position}")
        length = int.from_bytes(data[position:position + 2], "big")
        record = data[position + 2]
        if position == 0 and record != GDS_HEADER:
            raise RuleError(f"{path} is not a GDS stream")
        if length < 4 or length % 2:
            raise RuleError(f"{path}: record of length {length} at byte {position}")
        position += length
        if record == GDS_ENDLIB:
            break
    if position > len(data):
        raise RuleError(f"{path}: ENDLIB runs past the end of the file")
    # only zero padding may follow ENDLIB
    if any(data[position:]):
        raise RuleError(f"{path}: data after ENDLIB at byte {position}")


def read_top(path, top_name):
    if not os.path.isfile(path):
        raise RuleError(f"no layout at {path}")
    check_stream(path)

    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:  # the reader raises RuntimeError, and more on bad names
        raise RuleError(f"cannot read {path}: {error}") from error
    top = layout.cell(top_name)
    if top is None:
        raise RuleError(f"{path} has no cell {top_name}")
    return layout, top


class Drawn:
    def __init__(self, layout, top, layers):
        self.layout = layout
        self.top = top
        self.layers = layers

    def __getitem__(self, key):
        index = self.layout.find_layer(*self.layers[key])
        if index is None:
            return db.Region()
        return db.Region(self.top.begin_shapes_rec(index)).merged()

    def grid(self, value_um, what):
        steps = value_um / self.layout.dbu
        if abs(steps - round(steps)) > 1e-6:
            raise RuleError(f"database unit {self.layout.dbu} um does not resolve {what} of {value_um} um")
        return int(round(steps))


# LU.b

def disk(radius):
    # vertices on the circle keep the polygon inside it, so no reach is overstated
    vertices = max(8, math.ceil(math.pi / math.acos(1 - 0.5 / radius)))
    return db.Polygon([
        db.Point(round(radius * math.cos(2 * math.pi * k / vertices)),
                 round(radius * math.sin(2 * math.pi * k / vertices)))
        for k in range(vertices)
    ])


def fill_small_holes(region, reach):
    # a hole whose bounding box has a side of at most twice the reach lies wholly within
    # reach of its own edge, so such holes are filled before the Minkowski sum, which is
    # slow on the hundreds of hole edges of an npn array's tie mesh
    filled = db.Region()
    for polygon in region.each():
        kept = db.Polygon(list(polygon.each_point_hull()))
        for hole in range(polygon.holes()):
            points = list(polygon.each_point_hole(hole))
            box = db.Polygon(points).bbox()
            if min(box.width(), box.height()) > 2 * reach:
                kept.insert_hole(points)
        filled.insert(kept)
    return filled


def tie_distance(drawn, rules):
    dbu = drawn.layout.dbu
    reach_um = rules["LU_b"]
    reach = drawn.grid(reach_um, "the tie reach")

    # the kit's own derivations: pwell lies outside NWell and PWell:block, N+ is Activ
    # without pSD or nSD:block, and a tie is Activ with pSD in pwell
    active = drawn["Activ"]
    psd = drawn["pSD"]
    outside_pwell = (drawn["NWell"] + drawn["PWell block"]).merged()
    nplus = active - psd - drawn["nSD block"] - outside_pwell
    ties = (active & psd) - outside_pwell

    far = nplus
    if not ties.is_empty():
        far = nplus - fill_small_holes(ties, reach).minkowski_sum(disk(reach))

    found = []
    for part in far.merged().each():
        box = part.bbox()
        found.append((
            "lu_b", "Activ", box.center().x * dbu, box.center().y * dbu,
            f"N+ of {box.width() * dbu:.3f} x {box.height() * dbu:.3f} um "
            f"farther than {reach_um:g} um from a substrate tie",
        ))
    return found


# wide-line spacing

def wide_spacing(drawn, rules):
    dbu = drawn.layout.dbu
    inductor = drawn["IND"]
    found = []
    for figure, key, layers in WIDE_RULES:
        space_um, width_um, run_um = rules[key], rules[key + "_w"], rules[key + "_cr"]
        space = drawn.grid(space_um, f"the {key} space")
        half = drawn.grid(width_um / 2, f"half the {key} width")
        run = drawn.grid(run_um, f"the {key} run")

        for name in layers:
            metal = drawn[name]

            # an opening by half the width keeps what is strictly wider
            # inductor turns are no wide lines on TopMetal2, as in the kit's deck
            core = metal - inductor if name == "TopMetal2" else metal
            wide = core.sized(-half).sized(half) & core
            rest = metal - wide

            # wide against wide in one check, wide against the rest in a second, because
            # a separation of the metal against its own wide part is shielded by the
            # coincident edges and misses two wide lines side by side
            pairs = list(wide.space_check(space, min_projection=run + 1).each())
            pairs += list(wide.separation_check(
                rest, space, min_projection=run + 1, shielded=False,
                zero_distance_mode=db.ZeroDistanceMode.NeverIncludeZeroDistance).each())
            for pair in pairs:
                box = pair.bbox()
                found.append((
                    figure, name, box.center().x * dbu, box.center().y * dbu,
                    f"space {pair.distance() * dbu:.3f} um beside a line wider than "
                    f"{width_um:g} um, run above {run_um:g} um, least {space_um:g} um",
                ))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b and wide-line spacing of a drawn cell")
    parser.add_argument("gds")
    parser.add_argument("--top", default="bandgap_core")
    parser.add_argument("--pdk", default="ihp-sg13g2")
    args = parser.parse_args(argv)

    try:
        layers, rules = read_kit(os.environ.get("PDK_ROOT"), args.pdk)
        layout, top = read_top(args.gds, args.top)
        drawn = Drawn(layout, top, layers)
        found = tie_distance(drawn, rules) + wide_spacing(drawn, rules)
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2

    # places go to stderr, so stdout holds the figures alone
    for figure, layer, x, y, what in sorted(found):
        print(f"{figure} {layer} at ({x:.3f}, {y:.3f}) um: {what}", file=sys.stderr)
    figures = ["lu_b"] + [figure for figure, _, _ in WIDE_RULES]
    for figure in figures:
        print(f"{figure} = {sum(1 for entry in found if entry[0] == figure)}")
    print(f"violations = {len(found)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
