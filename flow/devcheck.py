#!/usr/bin/env python3
"""Device check of an extracted SPICE netlist.
usage: devcheck.py NETLIST [WMIN LMIN]   (defaults 0.36 0.15, um)
Allowed devices: X-instances of sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8_hvt only, with w >= WMIN and
l >= LMIN (values in um as written by the sky130A magicrc, `ext2spice scale off`; a trailing u/n/m scale is
understood). R/C lines are ignored (parasitics); any other element or subcell instance is an error.
Prints one line per problem, then "DEVICES n BAD k"; exit 0 ok, 1 bad devices, 2 unreadable / no devices."""
import re
import sys

ALLOWED = {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"}
SCALE = {"": 1.0, "u": 1.0, "n": 1e-3, "m": 1e3, "p": 1e-6}   # to um; plain numbers are um here


def num(s):
    m = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)([a-z]*)", s.lower())
    if not m:
        raise ValueError(s)
    v = float(m.group(1))
    suf = m.group(2)
    if suf.startswith("meg"):
        raise ValueError(s)
    if suf[:1] not in SCALE:
        raise ValueError(s)
    return v * SCALE[suf[:1]]


def main():
    if len(sys.argv) not in (2, 4):
        print(__doc__)
        return 2
    wmin, lmin = (float(sys.argv[2]), float(sys.argv[3])) if len(sys.argv) == 4 else (0.36, 0.15)
    try:
        raw = open(sys.argv[1]).read().splitlines()
    except OSError as e:
        print(f"ERROR: {e}")
        return 2
    lines = []
    for ln in raw:                      # join continuation lines
        if ln.startswith("+") and lines:
            lines[-1] += " " + ln[1:]
        else:
            lines.append(ln)
    n = 0
    bad = []
    subckts = 0
    for ln in lines:
        s = ln.split("$")[0].strip()
        if not s or s.startswith("*"):
            continue
        low = s.lower()
        if low.startswith(".subckt"):
            subckts += 1
            continue
        if low.startswith("."):
            continue
        k = low[0]
        if k in "rc":
            continue
        if k != "x":
            bad.append(f"unexpected element: {s}")
            continue
        toks = s.split()
        params = dict(t.split("=", 1) for t in toks if "=" in t)
        plain = [t for t in toks if "=" not in t]
        model = plain[-1]
        n += 1
        if model not in ALLOWED:
            bad.append(f"{toks[0]}: model {model} not allowed")
            continue
        try:
            w = num(params["w"])
            l = num(params["l"])
        except (KeyError, ValueError) as e:
            bad.append(f"{toks[0]}: cannot read w/l ({e})")
            continue
        if w < wmin - 1e-9:
            bad.append(f"{toks[0]}: {model} w={w:g} < {wmin:g}")
        if l < lmin - 1e-9:
            bad.append(f"{toks[0]}: {model} l={l:g} < {lmin:g}")
    for b in bad:
        print("  " + b)
    print(f"DEVICES {n} BAD {len(bad)}")
    if subckts == 0 or n == 0:
        print("ERROR: no .subckt or no devices")
        return 2
    return 1 if bad else 0


sys.exit(main())
