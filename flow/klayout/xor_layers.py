"""KLayout XOR, layer by layer, of one top cell in two GDS files (used to show that Magic makes
the same GDS from a Lucil .mag as from the Lucil GDS of the same cell).

Usage: $PYTHON_EXE flow/klayout/xor_layers.py A_GDS A_TOP B_GDS B_TOP
Prints one line per layer/datatype found in either file:
  LAYER l/d area_a_nm2 area_b_nm2 xor_area_nm2
with shapes flattened through the hierarchy and merged, and texts left out; then
  LAYERS n
  XOR-TOTAL area_nm2
and exits 0 when both files were read and both top cells exist (equal or not: the caller judges
the numbers), 2 otherwise.
"""
import sys

import klayout.db as db


def main(argv):
    if len(argv) != 5:
        print("usage: xor_layers.py A_GDS A_TOP B_GDS B_TOP", file=sys.stderr)
        return 2
    sides = []
    for path, top in ((argv[1], argv[2]), (argv[3], argv[4])):
        ly = db.Layout()
        ly.read(path)
        if not ly.has_cell(top):
            print(f"{path} has no cell named {top}", file=sys.stderr)
            return 2
        sides.append((ly, ly.cell(top)))
    keys = set()
    for ly, _ in sides:
        for li in ly.layer_indexes():
            info = ly.get_info(li)
            keys.add((info.layer, info.datatype))
    total = 0
    for (l, d) in sorted(keys):
        regs = []
        for ly, cell in sides:
            r = db.Region()
            li = ly.find_layer(l, d)
            if li is not None:
                r.insert(db.RecursiveShapeIterator(ly, cell, li))
            # Database units may differ between the files: go to nm.
            regs.append(r.merged().transformed(db.ICplxTrans(ly.dbu / 0.001)))
        x = regs[0] ^ regs[1]
        xa = x.area()
        total += xa
        print(f"LAYER {l}/{d} {regs[0].area()} {regs[1].area()} {xa}")
    print(f"LAYERS {len(keys)}")
    print(f"XOR-TOTAL {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
