# KLayout batch script: XOR of two layouts on the listed layers.  -rd a= b= cell= [cellb=] layers=L/D,...
# Prints one line per layer and "XOR_TOTAL n EQUAL|DIFFERENT"; exit 0 when equal, 1 when not, 2 on missing cell.
import sys
import pya


def load(fn, cn):
    ly = pya.Layout()
    ly.read(fn)
    c = ly.cell(cn)
    if c is None:
        print("ERROR: cell %s not in %s" % (cn, fn))
        sys.exit(2)
    return ly, c


la, A = load(a, cell)
lb, B = load(b, globals().get("cellb") or cell)
total = 0
for spec in layers.split(","):
    l, d = (int(v) for v in spec.split("/"))
    ra = pya.Region(A.begin_shapes_rec(la.layer(l, d))).merged()
    rb = pya.Region(B.begin_shapes_rec(lb.layer(l, d))).merged()
    if la.dbu != lb.dbu:
        rb = rb.transformed(pya.ICplxTrans(lb.dbu / la.dbu))
    x = ra ^ rb
    total += x.count()
    print("layer %d/%d: a %d b %d XOR polygons=%d area=%.4f um2" % (l, d, ra.count(), rb.count(), x.count(), x.area() * la.dbu ** 2))
print("XOR_TOTAL", total, "EQUAL" if total == 0 else "DIFFERENT")
sys.exit(0 if total == 0 else 1)
