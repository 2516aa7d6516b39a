# Block GDS from the routed DEF

import os
import sys
from pathlib import Path

import klayout.db as db

# every cell with a source in cells/, so that a new cell needs no edit here
CELLS = sorted(path.stem for path in (Path(__file__).resolve().parent.parent / "cells").glob("hc_*.toml"))


def fail(message):
    print(f"def2gds: {message}", file=sys.stderr)
    sys.exit(1)


# routing layers whose pads the detailed router may leave under the least area (Mn.d, 0.144 um2),
# with their GDS layer and the direction that each runs in the technology LEF
PADS = (("Metal2", (10, 0), True), ("Metal3", (30, 0), False), ("Metal4", (50, 0), True),
        ("Metal5", (67, 0), False))
LEAST_AREA = 0.144             # M2.d to M5.d, um2
SPACE = 0.21                   # M2.b to M5.b, um
GRID = 0.005


def grow_pads(layout, top, name, number, vertical):
    """Stretch each piece of one layer under the least area along the layer's direction, keeping the
    layer's space to every other piece, grown ones included: centred on the pad where that fits, else
    shifted towards either end; a piece that cannot grow so fails the merge."""
    dbu = layout.dbu
    index = layout.find_layer(*number)
    if index is None:
        return 0
    metal = db.Region(top.begin_shapes_rec(index)).merged()
    least = LEAST_AREA / dbu / dbu
    step = int(round(GRID / dbu))
    space = int(round(SPACE / dbu)) - 1
    patches = db.Region()
    for polygon in list(metal.each()):
        if polygon.area() >= least:
            continue
        box = polygon.bbox()
        across, along = (box.width(), box.height()) if vertical else (box.height(), box.width())
        length = -(-int(least // across + 1) // step) * step
        extra = -(-max(0, length - along) // step) * step
        middle = extra // 2 // step * step
        others = metal - db.Region(polygon)
        shifts = [middle] + [value for shift in range(step, extra + step, step)
                             for value in (middle + shift, middle - shift) if 0 <= value <= extra]
        for low in shifts:
            if vertical:
                patch = db.Box(box.left, box.bottom - low, box.right, box.top + extra - low)
            else:
                patch = db.Box(box.left - low, box.bottom, box.right + extra - low, box.top)
            if others.interacting(db.Region(patch).sized(space)).is_empty():
                break
        else:
            fail(f"a {name} pad at ({box.center().x * dbu:.3f}, {box.center().y * dbu:.3f}) under its least "
                 "area has no room to grow")
        patches.insert(patch)
        metal = (metal + db.Region(patch)).merged()
    if not patches.is_empty():
        top.shapes(index).insert(patches)
    return patches.count()


def main(argv):
    if len(argv) != 4:
        fail("usage: def2gds.py DEF LEF_FOLDER GDS_FOLDER OUT.gds")
    def_path, lef_folder, gds_folder, out = (Path(argument) for argument in argv)
    root = os.environ.get("PDK_ROOT")
    if not root:
        fail("PDK_ROOT is not set")
    kit = Path(root) / "ihp-sg13g2"
    tech_lef = kit / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef"
    layer_map = kit / "libs.tech" / "klayout" / "tech" / "sg13g2.map"
    for path, what in ((def_path, "routed DEF"), (tech_lef, "technology LEF"), (layer_map, "layer map")):
        if not path.is_file():
            fail(f"{what} {path} is missing")

    # read the cells' own layout first, so that each macro takes its GDS
    cells = db.Layout()
    for name in CELLS:
        path = gds_folder / f"{name}.gds"
        if not path.is_file():
            fail(f"cell GDS {path} is missing")
        cells.read(str(path))

    options = db.LoadLayoutOptions()
    config = options.lefdef_config
    config.map_file = str(layer_map)
    config.lef_files = [str(tech_lef)] + [str(path.resolve()) for path in sorted(lef_folder.glob("hc_*.lef"))]
    config.read_lef_with_def = False
    config.macro_layouts = [cells]
    config.macro_resolution_mode = 2
    config.produce_cell_outlines = False
    config.produce_blockages = False
    config.produce_placement_blockages = False
    config.produce_regions = False
    config.produce_obstructions = False
    config.produce_lef_pins = False
    block = db.Layout()
    block.read(str(def_path), options)
    top = block.top_cells()
    if len(top) != 1:
        fail(f"{def_path} gives {len(top)} top cells, not one")

    # check that every cell came from its GDS, not from the LEF abstract
    for name in CELLS:
        cell = block.cell(name)
        if cell is not None and cell.bbox().empty():
            fail(f"{name} has no geometry in the block")

    # grow the pads of stacked vias that the detailed router leaves under the least area, which the
    # technology LEF does not give it
    for name, number, vertical in PADS:
        grown = grow_pads(block, top[0], name, number, vertical)
        if grown:
            print(f"def2gds: grew {grown} {name} pads to the least area")

    out.parent.mkdir(parents=True, exist_ok=True)
    save = db.SaveLayoutOptions()
    save.gds2_write_timestamps = False
    block.write(str(out), save)
    print(f"def2gds: wrote {out} ({top[0].name})")


if __name__ == "__main__":
    main(sys.argv[1:])
