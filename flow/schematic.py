#!/usr/bin/env python3
"""A schematic picture drawn from a hand-written CDL: every transistor a box (P red, N blue) with its
drain/source edges to its nets and a dashed gate edge; pins as double circles, DICE and C-element groups
(from `* dice` / `* celem` comment lines) as clusters. Graphviz `dot` lays it out.
usage: flow/schematic.py cdl/NAME.cdl NAME OUT.svg"""
import subprocess
import sys


def parse(path, name):
    devs, groups, pins, inside = [], [], [], False
    for raw in open(path):
        line = raw.strip()
        low = line.lower()
        if low.startswith(".subckt") and line.split()[1] == name:
            inside, pins = True, line.split()[2:]
        elif low.startswith(".ends"):
            inside = False
        elif inside and line.startswith("*"):
            t = line[1:].split()
            if t and t[0] in ("dice", "celem"):
                groups.append((t[0], t[1], t[2:]))
        elif inside and line[:1] in "XxMm":
            t = line.split()
            model = next((x for x in t if "fet" in x), "")
            devs.append((t[0], t[1], t[2], t[3], "pfet" in model,
                         " ".join(x for x in t if x.startswith(("w=", "l=")))))
    return devs, groups, pins


def main():
    cdl, name, out = sys.argv[1:4]
    devs, groups, pins = parse(cdl, name)
    sup = {"VPWR", "VGND", "VPB", "VNB"}
    g = ["digraph %s {" % name, '  graph [rankdir=LR, fontsize=10, label="%s (from %s)", labelloc=t];' % (name, cdl),
         '  node [fontsize=9]; edge [arrowhead=none, fontsize=7];']
    nets = sorted({n for d in devs for n in d[1:4]} - sup)
    for n in nets:
        shape = "doublecircle" if n in pins else "circle"
        g.append('  "n_%s" [label="%s", shape=%s, width=0.3, fixedsize=false];' % (n, n, shape))
    for i, (kind, gname, nodes) in enumerate(groups):
        g.append('  subgraph cluster_%d { label="%s %s"; style=dashed; %s }' % (
            i, kind, gname, " ".join('"n_%s";' % n for n in nodes if n in nets)))
    for name_, d, gt, s, p, wl in devs:
        col = "#f4cccc" if p else "#cfe2f3"
        g.append('  "%s" [label="%s\\n%s", shape=box, style=filled, fillcolor="%s"];' % (name_, name_, wl, col))
        for term, lab in ((d, "d"), (s, "s")):
            if term in sup:
                g.append('  "%s" -> "%s_%s" [label="%s"]; "%s_%s" [label="%s", shape=plaintext];' % (
                    name_, name_, term, lab, name_, term, term))
            else:
                g.append('  "%s" -> "n_%s" [label="%s"];' % (name_, term, lab))
        g.append('  "n_%s" -> "%s" [style=dashed, label="g"];' % (gt, name_))
    g.append("}")
    fmt = "png" if out.endswith(".png") else "svg"
    svg = subprocess.run(["dot", "-T" + fmt], input="\n".join(g).encode(), capture_output=True, check=True).stdout
    with open(out + ".tmp", "wb") as f:
        f.write(svg)
    import os
    os.replace(out + ".tmp", out)


main()
