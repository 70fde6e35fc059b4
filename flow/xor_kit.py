# KLayout batch script (klayout -b -r flow/xor_kit.py -rd cells="A B ..." -rd build=build):
# XOR of diff, poly, li1 and met1 of each of our cells against every sky130_fd_sc_hd cell of the same width
# (kit GDS read where it lies). Prints one line per cell: how many kit cells share its width, the smallest XOR
# area found; exit 1 if any kit cell is equal to one of ours (XOR empty on all four layers), 2 on a missing file.
import os
import sys
import pya

LAYERS = [(65, 20), (66, 20), (67, 20), (68, 20)]
kit = pya.Layout()
kit.read(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"))


def width(cell, ly):
    # the cell's extent: its areaid.standardc (81/4) box, as both our cells and the kit's carry it
    b = cell.bbox_per_layer(ly.layer(81, 4))
    return b.width() if not b.empty() else cell.bbox().width()


def regions(ly, c):
    return [pya.Region(c.begin_shapes_rec(ly.layer(l, d))).merged() for l, d in LAYERS]


kit_by_w = {}
for kc in kit.each_cell():
    if kc.name.startswith("sky130_fd_sc_hd__"):
        kit_by_w.setdefault(round(width(kc, kit) * kit.dbu, 3), []).append(kc)
equal = 0
for name in cells.split():
    fn = os.path.join(build, name + ".gds")
    if not os.path.exists(fn):
        print("ERROR: %s missing" % fn)
        sys.exit(2)
    ly = pya.Layout()
    ly.read(fn)
    c = ly.cell(name)
    w = round(width(c, ly) * ly.dbu, 3)
    ours = regions(ly, c)
    best, same = None, []
    for kc in kit_by_w.get(w, []):
        theirs = regions(kit, kc)
        area = sum((a ^ b).area() for a, b in zip(ours, theirs)) * ly.dbu ** 2
        best = area if best is None else min(best, area)
        if area == 0:
            same.append(kc.name)
    equal += len(same)
    print("%s width %.2f um: %d kit cells of that width, smallest XOR area %s um2%s" % (
        name, w, len(kit_by_w.get(w, [])), "-" if best is None else "%.3f" % best,
        ", EQUAL to " + " ".join(same) if same else ""))
print("XOR_KIT_EQUAL", equal)
sys.exit(1 if equal else 0)
