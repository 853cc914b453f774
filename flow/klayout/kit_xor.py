"""KLayout XOR of diffusion (diff and tap), poly and met1 between each Lucil cell and every cell
of the kit's standard-cell library: a Lucil cell whose three layers XOR to nothing against a
kit cell is equal to it, and the check fails.

Usage: $PYTHON_EXE flow/klayout/kit_xor.py KIT_GDS REPORT LUCIL_GDS...
Each LUCIL_GDS holds a top cell named as the file. Both sides are compared with their cell
origin at (0, 0), as the cells are drawn (origin at the abutment box's lower-left corner), and
once more with each bounding box moved to the origin, so that a shifted copy is also found.
Exit 0 only when every comparison ran and none was equal.
"""
import os
import sys

import klayout.db as db

LAYERS = {"diffusion": [(65, 20), (65, 44)], "poly": [(66, 20)], "met1": [(68, 20)]}


def regions(layout, cell):
    cell = layout.cell(cell) if isinstance(cell, int) else cell
    out = {}
    for name, specs in LAYERS.items():
        r = db.Region()
        for (l, d) in specs:
            li = layout.find_layer(l, d)
            if li is not None:
                r.insert(db.RecursiveShapeIterator(layout, cell, li))
        out[name] = r.merged()
    return out


def moved_to_origin(regs):
    box = db.Box()
    for r in regs.values():
        box += r.bbox()
    if box.empty():
        return regs
    t = db.Trans(-box.left, -box.bottom)
    return {k: r.transformed(t) for k, r in regs.items()}


def equal(a, b):
    if all(r.is_empty() for r in a.values()):
        return False
    return all((a[k] ^ b[k]).is_empty() for k in LAYERS)


def main(argv):
    if len(argv) < 4:
        print("usage: kit_xor.py KIT_GDS REPORT LUCIL_GDS...", file=sys.stderr)
        return 2
    kit_path, report, lucil_paths = argv[1], argv[2], argv[3:]
    if not os.path.isfile(kit_path):
        print(f"kit_xor: kit GDS {kit_path} is missing", file=sys.stderr)
        return 2
    kit = db.Layout()
    kit.read(kit_path)
    kit_cells = [c for c in kit.each_cell()]
    if len(kit_cells) < 100:
        print(f"kit_xor: only {len(kit_cells)} cells read from {kit_path}", file=sys.stderr)
        return 2
    kit_regs = {}
    for c in kit_cells:
        r = regions(kit, c.cell_index())
        kit_regs[c.name] = (r, moved_to_origin(r))
    lines = []
    equal_pairs = 0
    compared = 0
    for p in lucil_paths:
        name = os.path.splitext(os.path.basename(p))[0]
        if not os.path.isfile(p):
            print(f"kit_xor: Lucil GDS {p} is missing", file=sys.stderr)
            return 2
        ly = db.Layout()
        ly.read(p)
        top = ly.cell(name)
        if top is None:
            print(f"kit_xor: {p} has no cell named {name}", file=sys.stderr)
            return 2
        mine = regions(ly, top.cell_index())
        if all(r.is_empty() for r in mine.values()):
            print(f"kit_xor: {name} has no diffusion, poly or met1", file=sys.stderr)
            return 2
        mine0 = moved_to_origin(mine)
        found = []
        for kname, (kr, kr0) in kit_regs.items():
            compared += 1
            if equal(mine, kr) or equal(mine0, kr0):
                found.append(kname)
        equal_pairs += len(found)
        lines.append(f"{name}: compared with {len(kit_regs)} kit cells; equal to: {', '.join(found) if found else 'none'}")
    lines.append(f"kit_xor: {equal_pairs} equal pair(s) in {compared} comparisons of diffusion, poly and met1")
    with open(report, "w") as f:
        f.write("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 1 if equal_pairs else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
