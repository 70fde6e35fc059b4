#!/usr/bin/env python3
"""Make a damaged copy of a compacted cell (build/NAME.layout), for the checks to catch.

usage: flow/damage.py MODE NAME SRC_DIR DST_DIR [PAIRS]
  spacing  widen the li1 shape nearest to a shape of another net so that their gap is 0.10 um (li.3 is 0.17)
  contact  remove the only licon of a node (a net with exactly one licon)
  pair     squeeze out the columns between the closest contacts of a listed pair, so that their
           diffusions stand closer than the keep-apart distance
Writes DST_DIR/NAME.layout and prints what it changed; exit 3 when the cell offers no place for the damage.
"""
import sys


def load(path):
    head, rects, rest = [], [], []
    for line in open(path):
        t = line.split()
        if t and t[0] == "rect":
            rects.append([t[1], t[2]] + [int(v) for v in t[3:7]])
        elif t and t[0] == "label":
            rest.append(["label", t[1], t[2], int(t[3]), int(t[4]), t[5]])
        else:
            head.append(line.rstrip("\n"))
    return head, rects, rest


def save(path, head, rects, rest):
    with open(path, "w") as f:
        for h in head:
            if not h.startswith("device"):
                f.write(h + "\n")
        for r in rects:
            f.write("rect %s %s %d %d %d %d\n" % tuple(r))
        for l in rest:
            f.write("label %s %s %d %d %s\n" % tuple(l[1:]))
        for h in head:
            if h.startswith("device"):
                f.write(h + "\n")


def spacing(rects):
    li = [r for r in rects if r[0] == "li1" and r[1] not in ("VPWR", "VGND", "-")]
    best = None
    for a in li:
        for b in li:
            if a[1] == b[1] or not (a[3] < b[5] and b[3] < a[5]):
                continue
            gap = b[2] - a[4]
            if gap > 0 and (best is None or gap < best[0]):
                best = (gap, a, b)
    if best is None:
        return None
    gap, a, b = best
    a[4] = b[2] - 100
    return "li1 of net %s widened: gap to net %s %.3f -> 0.100 um" % (a[1], b[1], gap / 1e3)


def contact(rects):
    lic = [r for r in rects if r[0] in ("dlicon", "plicon") and r[1] not in ("VPWR", "VGND")]
    for r in lic:
        if sum(1 for o in lic if o[1] == r[1]) == 1:
            rects.remove(r)
            return "removed the only licon of net %s at (%.3f, %.3f)" % (r[1], r[2] / 1e3, r[3] / 1e3)
    # otherwise: the only licon of one N diffusion (an N contact column holds one licon)
    for r in lic:
        if r[0] == "dlicon" and r[3] < 1000:
            rects.remove(r)
            return "removed the only licon of an N diffusion of net %s at (%.3f, %.3f)" % (r[1], r[2] / 1e3, r[3] / 1e3)
    return None


def pair(rects, rest, pairs_file):
    pairs = [l.split("#")[0].split() for l in open(pairs_file)]
    pairs = [p for p in pairs if len(p) == 2]
    for a, b in pairs:
        xa = [(r[2] + r[4]) // 2 for r in rects if r[0] == "dlicon" and r[1] == a]
        xb = [(r[2] + r[4]) // 2 for r in rects if r[0] == "dlicon" and r[1] == b]
        if not xa or not xb:
            continue
        x0, x1 = min(((p, q) for p in xa for q in xb), key=lambda pq: abs(pq[0] - pq[1]))
        lo, hi = min(x0, x1), max(x0, x1)
        delta = hi - lo - 600
        if delta <= 0:
            continue
        cut = lo + 300
        for r in rects:
            for i in (2, 4):
                if r[i] >= cut + delta:
                    r[i] -= delta
                elif r[i] > cut:
                    r[i] = cut
        for l in rest:
            if l[3] >= cut + delta:
                l[3] -= delta
        return "pair %s %s: contacts moved from %.3f to 0.600 um apart" % (a, b, (hi - lo) / 1e3)
    return None


def main():
    if len(sys.argv) < 5:
        print(__doc__)
        sys.exit(2)
    mode, name, src, dst = sys.argv[1:5]
    head, rects, rest = load("%s/%s.layout" % (src, name))
    if mode == "spacing":
        what = spacing(rects)
    elif mode == "contact":
        what = contact(rects)
    elif mode == "pair":
        what = pair(rects, rest, sys.argv[5])
    else:
        print("unknown mode", mode)
        sys.exit(2)
    if what is None:
        print("%s %s: no place for this damage" % (name, mode))
        sys.exit(3)
    save("%s/%s.layout" % (dst, name), head, rects, rest)
    print("%s %s: %s" % (name, mode, what))


main()
