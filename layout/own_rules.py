import argparse
import math
import os
import sys

import klayout.db as db
import klayout.rdb as rdb

# kit layers
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
INDUCTOR = (27, 0)

# name, layer, space, width above, run above (um)
SPACING_RULES = [
    ("metal1", (8, 0), 0.22, 0.3, 1.0),
    ("metal1_10um", (8, 0), 0.6, 10.0, 10.0),
    ("metal2", (10, 0), 0.24, 0.39, 1.0),
    ("metal2_10um", (10, 0), 0.6, 10.0, 10.0),
    ("metal3", (30, 0), 0.24, 0.39, 1.0),
    ("metal3_10um", (30, 0), 0.6, 10.0, 10.0),
    ("metal4", (50, 0), 0.24, 0.39, 1.0),
    ("metal4_10um", (50, 0), 0.6, 10.0, 10.0),
    ("metal5", (67, 0), 0.24, 0.39, 1.0),
    ("metal5_10um", (67, 0), 0.6, 10.0, 10.0),
    ("topmetal2", (134, 0), 5.0, 5.0, 50.0),
]

TIE_REACH = 20.0
DISC_SIDES = 256


def fail(message):
    sys.exit(f"own_rules: {message}")


def in_dbu(layout, length):
    steps = length / layout.dbu
    if abs(steps - round(steps)) > 1e-6:
        fail(f"{length} um is not on the {layout.dbu} um grid")
    return round(steps)


def flat_region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def latch_up(layout, top):
    activ = flat_region(layout, top, ACTIV)
    psd = flat_region(layout, top, PSD)
    outside = flat_region(layout, top, NWELL) + flat_region(layout, top, PWELL_BLOCK)
    nplus = (activ - psd - flat_region(layout, top, NSD_BLOCK) - outside).merged()
    tie = ((activ & psd) - outside).merged()

    # the disc's vertices are rounded toward the centre, so the reach is never
    # overstated (it falls short by 2 nm at most)
    radius = in_dbu(layout, TIE_REACH)
    points = []
    for index in range(DISC_SIDES):
        angle = 2 * math.pi * index / DISC_SIDES
        points.append(db.Point(math.trunc(radius * math.cos(angle)), math.trunc(radius * math.sin(angle))))
    reach = tie.minkowski_sum(db.Polygon(points))
    return (nplus - reach).merged()


def wide_space(layout, top, layer, space, width, run, exempt):
    metal = flat_region(layout, top, layer).merged()
    half = in_dbu(layout, width / 2)
    wide = (metal - exempt).sized(-half).sized(half)
    run = in_dbu(layout, run)

    # gaps come from a plain space check and count where their side on a wide
    # line is longer than the run, because a shielded two-layer check of metal
    # against its own wide part misses a wide line beside another wide line
    # (run + 1 makes the inclusive lower limits strict, and with_length takes
    # three arguments because its two-argument form selects one exact length)
    pairs = metal.space_check(in_dbu(layout, space), False, db.Metrics.Projection, None, run + 1, None)
    gaps = pairs.polygons()
    sides = (gaps.edges() & wide.edges()).with_length(run + 1, None, False)
    return gaps.interacting(sides).merged()


def main():
    parser = argparse.ArgumentParser(description="LU.b and wide-line spacing on IHP SG13G2")
    parser.add_argument("gds")
    parser.add_argument("report")
    parser.add_argument("--topcell")
    arguments = parser.parse_args()

    if not os.path.isfile(arguments.gds):
        fail(f"GDS {arguments.gds} is missing")
    layout = db.Layout()
    try:
        layout.read(arguments.gds)
    except RuntimeError as error:
        fail(f"cannot read {arguments.gds}: {error}")

    tops = {cell.name: cell for cell in layout.top_cells()}
    if arguments.topcell:
        if arguments.topcell not in tops:
            fail(f"top cell {arguments.topcell} is not in {arguments.gds}")
        top = tops[arguments.topcell]
    elif len(tops) == 1:
        top = next(iter(tops.values()))
    else:
        fail(f"{arguments.gds} has {len(tops)} top cells, name one with --topcell")

    report = rdb.ReportDatabase("Own rule checks")
    report.top_cell_name = top.name
    report.original_file = arguments.gds
    cell = report.create_cell(top.name)
    to_um = db.CplxTrans(layout.dbu)

    def record(name, description, markers):
        category = report.create_category(name)
        category.description = description
        report.create_items(cell.rdb_id(), category.rdb_id(), to_um, markers)
        print(f"{name} {markers.count()}")

    record("lu_b", f"N+ Activ outside NWell farther than {TIE_REACH} um from a substrate tie",
           latch_up(layout, top))

    # topmetal2 under the inductor marker is no wide line, as in the kit's deck
    inductor = flat_region(layout, top, INDUCTOR)
    for name, layer, space, width, run in SPACING_RULES:
        exempt = inductor if name == "topmetal2" else db.Region()
        record(f"wide_space_{name}",
               f"space below {space} um beside a line wider than {width} um over a run above {run} um",
               wide_space(layout, top, layer, space, width, run, exempt))

    report.save(arguments.report)


if __name__ == "__main__":
    main()
