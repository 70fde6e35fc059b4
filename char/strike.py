#!/usr/bin/env python3
"""Particle-strike bench: single- and double-node upsets injected into a cell's netlist with ngspice.

    char/strike.py NAME --search [--k 10] [--cdl FILE] [--nodes a,b,..] [--jobs N] [--out FILE.md]
    char/strike.py NAME --qcrit  [--cdl FILE] [--write]          (tuff_1 --write -> char/qcrit.json, reports/qcrit.md)
    char/strike.py NAME --strike N1[,N2] --q FC [--scenario S]    (one strike, prints the verdict per scenario)
    common: [--d both|op|same] [--set PIN=0|1 ...] [--obs NS] [--corner tt] [--jobs N] [--quiet]

Netlist: cdl/NAME.cdl (or --cdl FILE: any netlist with `.subckt NAME <ports>` of X/M/R/C/D lines, e.g. an
extracted one; one level of hierarchy is flattened, nets are renamed internally). Ports: VPWR/VPB -> 1.8 V,
VGND/VNB -> 0, inputs driven (40 ps ramps), the output (Q, else Y) loaded with 5 fF. tt corner, 25 C.

Strike current (paper, Eq. 1, end of section 3.2), one source per struck node:
    I(t) = Qinj / (tau1 - tau2) * (exp(-t / tau1) - exp(-t / tau2)),  tau1 = 3.0 ps, tau2 = 0.1 ps
(integral = Qinj). It is a piece-wise-linear voltage `zsh` (60 points, its integral normalized to exactly
1 fC) times a VCCS gain in fC, so the simulator puts breakpoints on the pulse. Polarity: away from the value
the node holds just before the strike (node at 1: the charge is pulled to ground; node at 0: injected).
A double-node upset (DNU) = two such sources at the same instant with the same charge.
Junctions: the CDL devices have no drain areas, so a struck node would swing many volts beyond the rails
(and the simulator fails); every candidate node gets the two drain junctions of a real layout as ideal diodes
(VGND -> node and node -> VPWR, IS = 1e-15 A, no capacitance; they clamp at about -0.75 / VDD + 0.75 V and
are off, < 1 fA, in normal operation). Every net also has 1 Gohm to ground (.option rshunt, for convergence).

Storage (candidate) nodes, in this order, no duplicates: the four nodes of every `* dice NAME n1 n2 n3 n4`
comment line of the netlist (ring order), out/in1/in2 of every `* celem NAME out in1 in2` line, the `label`
and `sense` nets of cells/NAME.sym (if it exists), then the output pin (Q or Y). --nodes overrides the list.

Scenarios (one transient each, 4 ns + --obs; strike at ts, observed for --obs ns, default 2):
  flops (pins CLK D Q [SCD SCE DE]; SCE=0, SCD=!v, DE=1 unless --set):  v = value captured (Q before the strike)
    H{v}o / H{v}s  CLK rises at 1.0 ns (captures D=v), D -> !v (o) or stays v (s) at 1.4 ns, strike at 2.0 ns,
                   CLK stays 1: master in hold, slave transparent
    L{v}o / L{v}s  CLK rises at 1.0, falls at 2.2 ns, D -> !v (o) or stays (s) at 2.6 ns, strike at 3.2 ns:
                   slave in hold, master transparent
    (a latch with pins CLK D Q that holds while CLK=1 is tested by the same scenarios)
  C-elements (pins A B Y [CLK]): A{v}/B{v}: A=B=v, then A (B) -> !v at 1.4 ns, strike at 2.0 ns;
    with CLK: also G{v}: CLK -> 0 at 1.0, A -> !v at 1.4, B -> !v at 2.6, strike at 3.2 ns.
--d op / same keeps only the o / s flop scenarios (default both).

Verdict of one strike, against the same scenario without strike (the golden run); the strike is a
"flip" if any of:
  dice   a DICE whose nodes include all struck nodes ends (at ts + obs) with a node > VDD/2 away from golden
  state  any candidate node or the output ends > VDD/2 away from golden (the cell does not return)
  Q      the output crosses VDD/2 after the strike (not used when the output itself is struck: a
         transient on the struck output is a SET of that node, and only its end value counts)
Qcrit (--qcrit): per node, per scenario, the smallest charge (bisection to 1 %, up to 200 fC) that gives a
persistent upset (`state`/`dice`); per node and stored value the minimum over scenarios (= the phase in which
its latch holds); the cell's Qcrit = the smallest of all. --write stores it in char/qcrit.json
({"qcrit_fC": x, ...}); --search uses k x that value per struck node (or --qcrit-fc X).

--search: every single node and every pair of candidate nodes, k x Qcrit each, in every scenario. A pair is a
sense pair if it flips in at least one scenario. Prints the pairs and a pairs-file body (pairs that
contain a node that flips alone are marked), writes reports/sense/NAME.md and reports/sense/NAME.json
(--out sets the .md path; the .json goes next to it). Output is deterministic (sorted, no timestamps
except the run time line).

Engine: libngspice (ctypes), one process per core (--jobs), each loads the models once and runs many
transients (`alterparam` + `reset` + `tran`); a progress line on stderr. Exit status 0 if the runs
completed (whatever the verdicts), 1 on a simulation or netlist error.
Python 3 + numpy.
"""
import os
os.environ["OMP_NUM_THREADS"] = "1"      # before numpy and libngspice load libgomp: one thread per session
import argparse
import concurrent.futures
import ctypes
import itertools
import json
import sys
import time

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
VDD = 1.8
HALF = VDD / 2
TAU1, TAU2 = 3.0e-12, 0.1e-12      # collection / track-establishment time constants (paper, Eq. 1)
TR = 0.04                          # ns, input ramps (0-100 %)
LOAD_FF = 5.0
BOUNDS = (1.0, 1.4, 2.2, 2.6)      # ns: segment boundaries of the input waveforms (5 segments)
CLAMP_IS = 1e-15                   # A, saturation current of the junction clamps on every candidate node
QCAP = 200.0                       # fC, largest charge tried by the Qcrit bisection
SUPPLY = {"VPWR": "zvdd", "VPB": "zvdd", "VGND": "0", "VNB": "0"}
QCRIT_JSON = os.path.join(ROOT, "char", "qcrit.json")


# ============================================================================ netlist
def read_lines(path):
    """Logical lines ('+' continuations joined), with the comment lines kept."""
    out = []
    for raw in open(path):
        s = raw.rstrip("\n")
        if s.lstrip().startswith("+") and out:
            out[-1] += " " + s.lstrip()[1:]
        else:
            out.append(s)
    return out


class Netlist:
    """The .subckt NAME of a CDL/SPICE file: ports, body element lines, DICE/C-element comments."""

    def __init__(self, path, name):
        self.path, self.name = path, name
        self.ports, self.body, self.dices, self.celems = None, [], [], []
        self.other_subckts = set()
        inside = False
        for line in read_lines(path):
            t = line.split()
            if not t:
                continue
            low = t[0].lower()
            if t[0].startswith("*"):
                c = line.lstrip("* \t").split()
                if len(c) == 6 and c[0].lower() == "dice":
                    self.dices.append((c[1], c[2:6]))
                elif len(c) == 5 and c[0].lower() == "celem":
                    self.celems.append((c[1], c[2:5]))
                continue
            if low == ".subckt":
                inside = t[1] == name
                if inside:
                    self.ports = [p for p in t[2:] if "=" not in p]
                else:
                    self.other_subckts.add(t[1].lower())
                continue
            if low == ".ends":
                inside = False
                continue
            if inside:
                self.body.append(line.split("$")[0].strip() if not low.startswith(".") else line.strip())
        if self.ports is None:
            raise SystemExit(f"FAIL {name}: no .subckt {name} in {path}")
        self.elements = []          # (line tokens, node token indices)
        self.nets = []
        for line in self.body:
            t = line.split()
            if not t or t[0].startswith("."):
                self.elements.append((t, []))
                continue
            kind = t[0][0].upper()
            k = next((i for i, x in enumerate(t) if "=" in x), len(t))
            if kind == "X":
                idx = list(range(1, k - 1))
            elif kind == "M":
                idx = [1, 2, 3, 4]
            elif kind in "RCLD":
                idx = [1, 2]
            else:
                raise SystemExit(f"FAIL {name}: element kind {kind} not supported: {line}")
            self.elements.append((t, idx))
            for i in idx:
                if t[i] not in self.nets:
                    self.nets.append(t[i])
        self.uses_other = any(t and t[0][0].upper() == "X" and t[idx[-1] + 1].lower() in self.other_subckts
                              for t, idx in self.elements if idx)

    def find(self, net):
        """The netlist's spelling of `net` (exact, else case-insensitive), or None."""
        if net in self.nets or net in self.ports:
            return net
        for n in self.nets + self.ports:
            if n.lower() == net.lower():
                return n
        return None


def sym_nodes(name):
    """label and sense nets of cells/NAME.sym, in file order."""
    path = os.path.join(ROOT, "cells", f"{name}.sym")
    out = []
    if not os.path.isfile(path):
        return out
    for line in open(path):
        t = line.split("#")[0].split()
        if t and t[0] in ("label", "sense"):
            out += t[1:]
    return out


# ============================================================================ cell profile + scenarios
class Profile:
    def __init__(self, nl, dmode="both", fixed=None):
        ports = set(nl.ports)
        fixed = fixed or {}
        self.kind = None
        if {"CLK", "D", "Q"} <= ports:
            self.kind, self.out = "flop", "Q"
        elif {"A", "B", "Y"} <= ports:
            self.kind, self.out = "celem", "Y"
        else:
            raise SystemExit(f"FAIL {nl.name}: ports {nl.ports}: neither a flop (CLK D Q) nor a C-element (A B Y)")
        self.inputs = [p for p in nl.ports if p not in SUPPLY and p != self.out]
        known = {"CLK", "D", "SCD", "SCE", "DE", "A", "B"}
        bad = [p for p in self.inputs if p not in known]
        if bad:
            raise SystemExit(f"FAIL {nl.name}: ports {bad} are not supplies, inputs or the output")
        self.scenarios = []       # (name, description, {pin: [5 values]}, ts)
        if self.kind == "flop":
            for v in (0, 1):
                nv = 1 - v
                for dm in (["o", "s"] if dmode == "both" else [dmode[0]]):
                    dh = nv if dm == "o" else v
                    base = {"SCE": [0] * 5, "SCD": [nv] * 5, "DE": [1] * 5}
                    self.scenarios.append((f"H{v}{dm}", f"CLK=1 (master hold) Q={v} D={'!' if dm == 'o' else ''}Q",
                                           {**base, "CLK": [0, 1, 1, 1, 1], "D": [v, v, dh, dh, dh]}, 2.0))
                    self.scenarios.append((f"L{v}{dm}", f"CLK=0 (slave hold) Q={v} D={'!' if dm == 'o' else ''}Q",
                                           {**base, "CLK": [0, 1, 1, 0, 0], "D": [v, v, v, v, dh]}, 3.2))
        else:
            for v in (0, 1):
                nv = 1 - v
                self.scenarios.append((f"A{v}", f"Y={v} A=!Y B=Y", {"CLK": [1] * 5, "A": [v, v, nv, nv, nv],
                                                                     "B": [v] * 5}, 2.0))
                self.scenarios.append((f"B{v}", f"Y={v} A=Y B=!Y", {"CLK": [1] * 5, "A": [v] * 5,
                                                                     "B": [v, v, nv, nv, nv]}, 2.0))
                if "CLK" in ports:
                    self.scenarios.append((f"G{v}", f"Y={v} CLK=0 A=B=!Y", {"CLK": [1, 0, 0, 0, 0],
                                                                            "A": [v, v, nv, nv, nv],
                                                                            "B": [v, v, v, v, nv]}, 3.2))
        for name, desc, wav, ts in self.scenarios:
            for p, val in fixed.items():
                if p not in self.inputs:
                    raise SystemExit(f"FAIL: --set {p}: not an input of {nl.name}")
                wav[p] = [val] * 5
            for p in list(wav):
                if p not in self.inputs:
                    del wav[p]


def shape_points():
    """Unit strike current (1 fC total) as PWL (t_offset s, I A), normalized so its PWL integral = 1 fC."""
    tt = np.concatenate([np.linspace(0, 0.6e-12, 13), np.geomspace(0.7e-12, 40e-12, 47)])
    i = (np.exp(-tt / TAU1) - np.exp(-tt / TAU2)) / (TAU1 - TAU2) * 1e-15
    i[-1] = 0.0
    i *= 1e-15 / float(np.sum((i[1:] + i[:-1]) / 2 * np.diff(tt)))
    return list(zip(tt, i))


def build_deck(nl, prof, nodes, corner):
    """Flat deck: the subckt body at top level, nets renamed n0.. (ports -> pin/supply nets)."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SystemExit("FAIL: PDK_ROOT is not set")
    lib = os.path.join(pdk, "sky130A/libs.tech/combined/sky130.lib.spice")
    ren = {}
    for p in nl.ports:
        ren[p] = SUPPLY.get(p, "p_" + p.lower())
    for i, n in enumerate(nl.nets):
        if n not in ren:
            ren[n] = "0" if n == "0" else f"n{i}"
    params = ["zts=2n"] + [f"zq{i}=0" for i in range(len(nodes))]
    for p in prof.inputs:
        params += [f"zi_{p.lower()}_{k}=0" for k in range(5)]
    lines = [f"* strike bench deck for {nl.name} (generated by char/strike.py)",
             f".lib {lib} {corner}"]
    if nl.uses_other:
        lines.append(f".include {os.path.abspath(nl.path)}")
    lines += [".temp 25", ".option klu rshunt=1e9",
              ".param " + " ".join(params),
              f"Vzdd zvdd 0 {VDD}"]
    for p in prof.inputs:
        pts = [f"0 {{zi_{p.lower()}_0*{VDD}}}"]
        for k, b in enumerate(BOUNDS):
            pts += [f"{b}n {{zi_{p.lower()}_{k}*{VDD}}}", f"{b + TR:.3f}n {{zi_{p.lower()}_{k + 1}*{VDD}}}"]
        lines.append(f"Vz_{p.lower()} p_{p.lower()} 0 PWL({' '.join(pts)})")
    lines.append(f"Czload p_{prof.out.lower()} 0 {LOAD_FF}f")
    sh = " ".join(f"{{zts+{t:.5e}}} {i:.6e}" for t, i in shape_points())
    lines.append(f"Vzsh zsh 0 PWL(0 0 {sh})")
    lines.append(f".model zjunction D(is={CLAMP_IS:g} n=1)")
    for i, n in enumerate(nodes):
        lines.append(f"Gz{i} {ren[n]} 0 zsh 0 {{zq{i}}}")
        lines.append(f"Dzn{i} 0 {ren[n]} zjunction")        # N+ drain / p-well junction
        lines.append(f"Dzp{i} {ren[n]} zvdd zjunction")     # P+ drain / n-well junction
    lines.append("* cell body")
    for t, idx in nl.elements:
        t = list(t)
        for i in idx:
            t[i] = ren[t[i]]
        lines.append(" ".join(t))
    lines.append(".end")
    return "\n".join(lines) + "\n", ren


# ============================================================================ ngspice worker (one per process)
class _VecInfo(ctypes.Structure):
    _fields_ = [("vname", ctypes.c_char_p), ("vtype", ctypes.c_int), ("vflags", ctypes.c_short),
                ("vrealdata", ctypes.POINTER(ctypes.c_double)), ("vcompdata", ctypes.c_void_p),
                ("vlength", ctypes.c_int)]


_W = {}      # per-process state


def _init_worker(cfg):
    os.environ["OMP_NUM_THREADS"] = "1"
    os.chdir(cfg["workdir"])
    lib = ctypes.CDLL("libngspice.so.0")
    log = []
    PF = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
    EF = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
    BF = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)

    def pf(s, i, u):
        log.append(s.decode(errors="replace"))
        del log[:-200]
        return 0

    def ef(st, unl, quit_, i, u):
        log.append(f"ngspice exit {st}")
        return 0

    def bf(r, i, u):
        return 0
    cbs = (PF(pf), PF(pf), EF(ef), BF(bf))
    lib.ngSpice_Init(cbs[0], cbs[1], cbs[2], None, None, cbs[3], None)
    lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VecInfo)
    lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
    _W.update(lib=lib, cbs=cbs, log=log, cfg=cfg, cur={})
    lib.ngSpice_Command(b"source deck.spice")
    errs = [l for l in log if "error" in l.lower() and "no error" not in l.lower()]
    _W["load_error"] = errs[:5] if errs else None


def _cmd(c):
    _W["lib"].ngSpice_Command(c.encode())


def _vec(name):
    p = _W["lib"].ngGet_Vec_Info(name.encode())
    if not p:
        return None
    v = p.contents
    if not v.vrealdata or v.vlength <= 0:
        return None
    return np.ctypeslib.as_array(v.vrealdata, (v.vlength,)).copy()


def _simulate(scen, charges):
    """Run scenario `scen` (index) with {node index: signed charge fC}; returns {'t', 'out', node: wave}."""
    cfg = _W["cfg"]
    if _W["load_error"]:
        raise RuntimeError("ngspice could not load the deck: " + " | ".join(_W["load_error"]))
    name, desc, wav, ts = cfg["scenarios"][scen]
    want = {"zts": f"{ts}n"}
    for i in range(len(cfg["nodes"])):
        want[f"zq{i}"] = f"{charges.get(i, 0.0):.6g}"
    for p, vals in wav.items():
        for k, x in enumerate(vals):
            want[f"zi_{p.lower()}_{k}"] = str(x)
    for k, x in want.items():
        if _W["cur"].get(k) != x:
            _cmd(f"alterparam {k}={x}")
            _W["cur"][k] = x
    tstop = (ts + cfg["obs"]) * 1e-9
    # a strike can drive a node far outside the rails: on "timestep too small", retry with gear
    # integration, then also with a smaller maximum step (the result is the same within the tolerances)
    for k, (method, tmax) in enumerate((("trap", "20p"), ("gear", "20p"), ("gear", "5p"))):
        if k:
            _cmd(f"option method={method}")
        _cmd("reset")
        _W["log"].clear()
        _cmd(f"tran 2p {ts + cfg['obs']:.4f}n 0 {tmax}")
        t = _vec("time")
        ok = t is not None and t[-1] >= tstop * 0.999
        if k:
            _cmd("option method=trap")
        if ok:
            break
        tail = " | ".join(_W["log"][-5:])
        _cmd("destroy all")
    else:
        raise RuntimeError(f"transient failed in scenario {name} charges {charges}: {tail}")
    res = {}
    res["t"] = t
    for key, net in cfg["probe"].items():
        res[key] = _vec(f"v({net})")
    _cmd("destroy all")
    return res


def _summary(res, ts):
    """Values before the strike (at ts) and at the end, output wave after ts."""
    t = res["t"]
    i0 = max(int(np.searchsorted(t, ts * 1e-9)) - 1, 0)
    pre = {k: float(v[i0]) for k, v in res.items() if k != "t"}
    end = {k: float(v[-1]) for k, v in res.items() if k != "t"}
    return pre, end, t, i0


def task_golden(scen):
    cfg = _W["cfg"]
    res = _simulate(scen, {})
    ts = cfg["scenarios"][scen][3]
    pre, end, t, i0 = _summary(res, ts)
    out_after = res["__out"][i0:]
    return scen, {"pre": pre, "end": end, "out_min": float(out_after.min()), "out_max": float(out_after.max())}


def judge(res, scen, struck):
    """Verdict of one strike run against the golden run of the scenario. struck: node names."""
    cfg = _W["cfg"]
    g = cfg["golden"][scen]
    ts = cfg["scenarios"][scen][3]
    pre, end, t, i0 = _summary(res, ts)
    reasons = []
    names = cfg["nodes"] + ([] if cfg["out"] in cfg["nodes"] else ["__out"])
    bad = sorted(n for n in names if abs(end[n] - g["end"][n]) > HALF)
    for dname, dn in cfg["dices"]:
        if all(s in dn for s in struck) and any(abs(end[n] - g["end"][n]) > HALF for n in dn):
            reasons.append(f"dice:{dname}")
    if bad:
        reasons.append("state:" + ",".join(cfg["out"] if n == "__out" else n for n in bad))
    if cfg["out"] not in struck:
        w = res["__out"][i0 + 1:]
        gq = g["end"]["__out"]
        if (gq > HALF and w.min() < HALF) or (gq <= HALF and w.max() > HALF):
            reasons.append("Q")
    return reasons


def task_strike(args):
    """args: (scenario index, [node names], charge fC per node) -> (args, reasons)."""
    scen, struck, q = args
    cfg = _W["cfg"]
    g = cfg["golden"][scen]
    charges = {}
    for n in struck:
        i = cfg["nodes"].index(n)
        charges[i] = q if g["pre"][n] > HALF else -q       # away from the held value
    res = _simulate(scen, charges)
    return args, judge(res, scen, struck)


def task_bisect(args):
    """args: (scenario, node, criterion) -> (args, threshold fC or None). criterion 'upset' (the cell does
    not return: `state`/`dice`) or 'glitch' (the output crosses VDD/2)."""
    scen, node, crit = args

    def flips(q):
        _, r = task_strike((scen, [node], q))
        if crit == "upset":
            return any(x.startswith(("state", "dice")) for x in r)
        return "Q" in r
    lo, hi = 0.0, 2.0
    while not flips(hi):
        lo, hi = hi, hi * 2
        if hi > QCAP:
            return args, None
    while hi - lo > 0.01 * hi:
        mid = (lo + hi) / 2
        if flips(mid):
            hi = mid
        else:
            lo = mid
    return args, hi


# ============================================================================ driver
class Bench:
    def __init__(self, name, cdl, nodes, dmode, fixed, obs, corner, jobs, quiet):
        self.name, self.quiet = name, quiet
        self.nl = Netlist(cdl, name)
        self.prof = Profile(self.nl, dmode, fixed)
        if nodes:
            want = nodes
        else:
            want = [n for _, d in self.nl.dices for n in d] + [n for _, c in self.nl.celems for n in c] \
                + sym_nodes(name) + [self.prof.out]
        self.nodes, missing = [], []
        for n in want:
            m = self.nl.find(n)
            if m is None:
                missing.append(n)
            elif m not in self.nodes:
                self.nodes.append(m)
        if missing:
            print(f"WARN {name}: nodes not in the netlist, skipped: {' '.join(missing)}", file=sys.stderr)
        self.dices = [(d, [self.nl.find(n) for n in dn]) for d, dn in self.nl.dices
                      if all(self.nl.find(n) for n in dn)]
        self.work = os.path.join(ROOT, "build", "strike", name)
        os.makedirs(self.work, exist_ok=True)
        deck, ren = build_deck(self.nl, self.prof, self.nodes, corner)
        with open(os.path.join(self.work, "deck.spice"), "w") as f:
            f.write(deck)
        with open(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/combined/spinit")) as f:
            init = f.read()
        with open(os.path.join(self.work, ".spiceinit"), "w") as f:   # kit spinit + one OpenMP thread
            f.write(init + "\nset num_threads=1\n")
        probe = {n: ren[n] for n in self.nodes}
        probe["__out"] = ren[self.prof.out]
        self.cfg = dict(workdir=self.work, nodes=self.nodes, dices=self.dices, out=self.prof.out,
                        scenarios=self.prof.scenarios, obs=obs, probe=probe, golden={})
        self.jobs = jobs
        self.pool = None

    def run(self, fn, tasks, label):
        """Map fn over tasks in the pool, with a progress line; results in task order."""
        out = [None] * len(tasks)
        t0 = time.time()
        if self.pool is None:
            self.pool = concurrent.futures.ProcessPoolExecutor(self.jobs, initializer=_init_worker,
                                                               initargs=(self.cfg,))
        bs = max(1, min(8, len(tasks) // (self.jobs * 4)))
        gold = self.cfg["golden"]
        futs = {self.pool.submit(_batch, fn, tasks[i:i + bs], gold): i for i in range(0, len(tasks), bs)}
        done = 0
        for f in concurrent.futures.as_completed(futs):
            i = futs[f]
            for j, r in enumerate(f.result()):
                out[i + j] = r
            done += len(f.result())
            if not self.quiet:
                el = time.time() - t0
                eta = el / done * (len(tasks) - done)
                print(f"\r[{self.name} {label}] {done}/{len(tasks)}  {el:6.1f} s  eta {eta:5.0f} s ",
                      end="", file=sys.stderr, flush=True)
        if not self.quiet:
            print(file=sys.stderr)
        return out

    def golden(self):
        res = self.run(task_golden, list(range(len(self.prof.scenarios))), "golden")
        self.cfg["golden"] = {s: g for s, g in res}
        # sanity: the output holds the expected value in every scenario
        for i, (sname, desc, wav, ts) in enumerate(self.prof.scenarios):
            g = self.cfg["golden"][i]
            exp = int(sname[1])
            got = g["end"]["__out"]
            pre = g["pre"]["__out"]
            if min(abs(x - HALF) for x in (pre, got)) < 0.3 * VDD:
                raise SystemExit(f"FAIL {self.name}: golden run {sname} ({desc}): output {pre:.2f} V before the "
                                 f"strike, {got:.2f} V at the end: not a logic level; check the stimulus/netlist")
            if abs(pre - exp * VDD) > HALF or abs(got - exp * VDD) > HALF:
                print(f"WARN {self.name}: golden run {sname} ({desc}): output {pre:.2f} V before the strike, "
                      f"{got:.2f} V at the end, expected {exp} (a transparent latch?)", file=sys.stderr)

    def close(self):
        if self.pool:
            self.pool.shutdown()


def _batch(fn, tasks, golden):
    _W["cfg"]["golden"] = golden
    return [fn(t) for t in tasks]


def scen_label(bench, i):
    return bench.prof.scenarios[i][0]


# ---------------------------------------------------------------------------- qcrit
def do_qcrit(b, a):
    t0 = time.time()
    b.golden()
    nsc = len(b.prof.scenarios)
    tasks = [(s, n, "upset") for n in b.nodes for s in range(nsc)]
    res = dict(b.run(task_bisect, tasks, "qcrit"))
    rows = []          # (node, stored value, threshold or None, scenario)
    for n in b.nodes:
        for v in (0, 1):
            cand = [(res[(s, n, "upset")], scen_label(b, s)) for s in range(nsc)
                    if res[(s, n, "upset")] is not None and (b.cfg["golden"][s]["pre"][n] > HALF) == bool(v)]
            best = min(cand) if cand else (None, "-")
            rows.append((n, v, best[0], best[1]))
    ups = [(q, n, v, s) for n, v, q, s in rows if q is not None]
    if not ups:
        raise SystemExit(f"FAIL {b.name}: no node upsets up to {QCAP:g} fC")
    qc = min(ups)
    el = time.time() - t0
    fmt = lambda x: f"{x:.2f}" if x is not None else f"> {QCAP:g}"
    print(f"{'node':8s} {'value':5s} {'Qupset fC':>10s}  scenario")
    for n, v, q, s in rows:
        print(f"{n:8s} {v:5d} {fmt(q):>10s}  {s}")
    print(f"Qcrit {b.name} = {qc[0]:.2f} fC (node {qc[1]} holding {qc[2]}, scenario {qc[3]}); "
          f"{len(tasks)} bisections, {el:.0f} s")
    if a.write:
        cmd = f"python3 char/strike.py {b.name} --qcrit --write" + (f" --cdl {a.cdl}" if a.cdl else "")
        data = {"cell": b.name, "qcrit_fC": round(qc[0], 3), "node": qc[1], "value": qc[2], "scenario": qc[3],
                "criterion": "smallest single-node charge after which the cell does not return to its state "
                             "(bisection to 1 %, min over nodes, stored values and scenarios)",
                "current": {"form": "Q/(tau1-tau2)*(exp(-t/tau1)-exp(-t/tau2))", "tau1_ps": 3.0, "tau2_ps": 0.1},
                "corner": a.corner, "vdd": VDD, "load_fF": LOAD_FF, "command": cmd,
                "per_node": [{"node": n, "value": v, "upset_fC": None if q is None else round(q, 3),
                              "scenario": s} for n, v, q, s in rows]}
        with open(QCRIT_JSON, "w") as f:
            json.dump(data, f, indent=1)
            f.write("\n")
        os.makedirs(os.path.join(ROOT, "reports"), exist_ok=True)
        md = [f"# Qcrit of {b.name} (schematic, {a.corner}, {VDD} V, 25 C, {LOAD_FF:g} fF on the output)", "",
              f"**Qcrit = {qc[0]:.2f} fC** (node `{qc[1]}` holding {qc[2]}, scenario {qc[3]}). Machine-readable: "
              f"`char/qcrit.json` (`qcrit_fC`), read by `char/strike.py NAME --search` (k x Qcrit per struck node).", "",
              "Strike current: paper Eq. 1, I(t) = Qinj/(tau1 - tau2) (exp(-t/tau1) - exp(-t/tau2)), tau1 = 3.0 ps, "
              "tau2 = 0.1 ps, pushing the node away from its value. Upset = the cell does not return to its state "
              "(a storage node or the output ends > VDD/2 away from the run without strike, 2 ns later). "
              "Bisection to 1 % for each node in each scenario; per node and stored value the minimum over the "
              "scenarios, which is reached in the hold phase of the node's latch (H = CLK 1: master holds; "
              "L = CLK 0: slave holds; o/s = D opposite to / same as the stored value).", "",
              "| node | stored value | Qupset (fC) | scenario |", "|---|---|---|---|"]
        md += [f"| {n} | {v} | {fmt(q)} | {s} |" for n, v, q, s in rows]
        md += ["", f"`> {QCAP:g}`: no upset up to {QCAP:g} fC (the node is restored by a strong driver; the "
               "output Q only shows a transient).", "",
               f"Command: `{cmd}` ({el:.0f} s on {b.jobs} processes)", ""]
        with open(os.path.join(ROOT, "reports", "qcrit.md"), "w") as f:
            f.write("\n".join(md))
        print("wrote char/qcrit.json, reports/qcrit.md")


# ---------------------------------------------------------------------------- search
def do_search(b, a):
    t0 = time.time()
    if a.qcrit_fc:
        qc, qsrc = a.qcrit_fc, "--qcrit-fc"
    else:
        if not os.path.isfile(QCRIT_JSON):
            raise SystemExit("FAIL: no char/qcrit.json: run `python3 char/strike.py tuff_1 --qcrit --write` first "
                             "or give --qcrit-fc")
        qj = json.load(open(QCRIT_JSON))
        qc, qsrc = qj["qcrit_fC"], f"char/qcrit.json ({qj['cell']})"
    q = a.k * qc
    nsc = len(b.prof.scenarios)
    singles = [(n,) for n in b.nodes]
    pairs = list(itertools.combinations(b.nodes, 2))
    tasks = [(s, list(g), q) for g in singles + pairs for s in range(nsc)]
    b.jobs = max(1, min(b.jobs, len(tasks) // 16))     # a session costs a model load (~5 s)
    b.golden()
    res = b.run(task_strike, tasks, f"search k={a.k:g} q={q:.1f} fC")
    hits = {}
    for (s, g, _), r in res:
        if r:
            hits.setdefault(tuple(g), []).append((scen_label(b, s), r))
    el = time.time() - t0
    snu = [g[0] for g in singles if g in hits]
    dnu = [g for g in pairs if g in hits]
    pure = [g for g in dnu if not (set(g) & set(snu))]

    def why(g):
        out = []
        for s, r in hits[g]:
            out.append(f"{s}[{' '.join(r)}]")
        return out
    def vals(g):
        return ",".join(sorted({s[1] for s, _ in hits[g]}))
    cmd = f"python3 char/strike.py {b.name} --search --k {a.k:g}" + (f" --cdl {a.cdl}" if a.cdl else "") \
        + (f" --nodes {a.nodes}" if a.nodes else "") + (f" --d {a.d}" if a.d != "both" else "") \
        + "".join(f" --set {x}" for x in a.set)
    print(f"{b.name}: {len(b.nodes)} nodes ({' '.join(b.nodes)}), {len(b.dices)} DICE, {nsc} scenarios, "
          f"k = {a.k:g}, Qcrit = {qc:.2f} fC -> {q:.2f} fC per node")
    print(f"single-node upsets: {' '.join(snu) if snu else 'none'}")
    for n in snu:
        print(f"  {n}: {' '.join(why((n,)))}")
    print(f"sense pairs: {len(dnu)} of {len(pairs)} ({len(pure)} without a single-sensitive node)")
    for g in dnu:
        print(f"  {g[0]} {g[1]} (Q={vals(g)}): {' '.join(why(g))}")
    body = pairs_body(b, a, dnu, snu, qc, q)
    print("---- pairs file body ----")
    print(body, end="")
    print("-------------------------")
    print(f"{len(tasks)} strikes + {nsc} golden runs in {el:.0f} s on {b.jobs} processes")
    out = a.out or os.path.join(ROOT, "reports", "sense", f"{b.name}.md")
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    scen_rows = [f"| {s} | {d} |" for s, d, _, _ in b.prof.scenarios]
    md = [f"# Sense pairs of {b.name} ({'--cdl ' + a.cdl if a.cdl else 'cdl/' + b.name + '.cdl'}, schematic strike search)",
          "",
          f"k = {a.k:g}, Qcrit = {qc:.2f} fC ({qsrc}), {q:.2f} fC per struck node, paper Eq. 1 "
          f"(tau1 = 3.0 ps, tau2 = 0.1 ps), {a.corner}, {VDD} V, 25 C, {LOAD_FF:g} fF on {b.prof.out}, "
          f"observed {a.obs:g} ns after the strike.", "",
          f"Nodes ({len(b.nodes)}): {' '.join(b.nodes)}. DICEs: "
          + (", ".join(f"{d} ({' '.join(n)})" for d, n in b.dices) or "none") + ".", "",
          f"Tried: {len(singles)} single nodes and {len(pairs)} pairs x {nsc} scenarios = {len(tasks)} strikes.", "",
          f"**Single-node upsets ({len(snu)}):** " + (", ".join(snu) if snu else "none"), ""]
    for n in snu:
        md.append(f"- `{n}`: {' '.join(why((n,)))}")
    md += ["", f"**Sense pairs ({len(dnu)}, {len(pure)} of them without a single-upset node):**", ""]
    if dnu:
        md += ["| pair | stored Q | flips in (scenario[reasons]) |", "|---|---|---|"]
        md += [f"| {g[0]} {g[1]} | {vals(g)} | {' '.join(why(g))} |" for g in dnu]
    else:
        md.append("none")
    md += ["", "Reasons: `dice:NAME` the DICE holding the struck nodes ends flipped; `state:n,..` nodes that do not "
           "return; `Q` the output crosses VDD/2.", "", "Scenarios:", "", "| scenario | state |", "|---|---|"] \
        + scen_rows + ["", "Pairs-file body:", "", "```", body.rstrip("\n"), "```", "",
                       f"Command: `{cmd}`; run time {el:.0f} s on {b.jobs} processes.", ""]
    with open(out, "w") as f:
        f.write("\n".join(md))
    js = os.path.splitext(out)[0] + ".json"
    with open(js, "w") as f:
        json.dump({"cell": b.name, "netlist": a.cdl or f"cdl/{b.name}.cdl", "k": a.k, "qcrit_fC": qc,
                   "q_fC": q, "nodes": b.nodes, "scenarios": [s for s, _, _, _ in b.prof.scenarios],
                   "single_upsets": {n: hits[(n,)] for n in snu},
                   "sense_pairs": [{"pair": list(g), "flips": hits[g]} for g in dnu],
                   "tried": {"singles": len(singles), "pairs": len(pairs), "strikes": len(tasks)}},
                  f, indent=1)
        f.write("\n")
    print(f"wrote {os.path.relpath(out, ROOT)}, {os.path.relpath(js, ROOT)}")


def pairs_body(b, a, dnu, snu, qc, q):
    lines = [f"# keep-apart list of {b.name}: node pairs whose double upset ({a.k:g} x Qcrit = {q:.1f} fC each)",
             f"# flips the cell in the schematic strike search (char/strike.py {b.name} --search)"]
    if snu:
        lines.append(f"# nodes that flip alone (not hardened): {' '.join(snu)}")
    if not dnu:
        lines.append("# no sense pair found")
    for g in dnu:
        alone = [n for n in g if n in snu]
        lines.append(f"{g[0]} {g[1]}" + (f"   # flips alone: {' '.join(alone)}" if alone else ""))
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------- single strike
def do_strike(b, a):
    b.golden()
    struck = [b.nl.find(n) for n in a.strike.split(",")]
    if None in struck or any(n not in b.nodes for n in struck):
        raise SystemExit(f"FAIL: struck nodes must be among the candidate nodes {b.nodes} (use --nodes)")
    sc = [i for i, s in enumerate(b.prof.scenarios) if not a.scenario or s[0] in a.scenario.split(",")]
    res = b.run(task_strike, [(s, struck, a.q) for s in sc], "strike")
    for (s, g, q), r in res:
        print(f"{scen_label(b, s):4s} {b.prof.scenarios[s][1]:40s} {'+'.join(g)} {q:g} fC: "
              f"{'FLIP ' + ' '.join(r) if r else 'ok'}")


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("name")
    mode = ap.add_mutually_exclusive_group(required=True)
    mode.add_argument("--search", action="store_true")
    mode.add_argument("--qcrit", action="store_true")
    mode.add_argument("--strike", metavar="N1[,N2]")
    ap.add_argument("--cdl", help="netlist (default cdl/NAME.cdl)")
    ap.add_argument("--k", type=float, default=10.0, help="charge per struck node in units of Qcrit (search)")
    ap.add_argument("--qcrit-fc", type=float, help="Qcrit in fC instead of char/qcrit.json")
    ap.add_argument("--q", type=float, default=10.0, help="charge per node in fC (--strike)")
    ap.add_argument("--scenario", help="comma list of scenario names (--strike)")
    ap.add_argument("--nodes", help="comma list of candidate nodes instead of the default set")
    ap.add_argument("--d", choices=["both", "op", "same"], default="both",
                    help="flop scenarios: D opposite to / same as the stored value during the hold (default both)")
    ap.add_argument("--set", action="append", default=[], metavar="PIN=0|1", help="hold an input at a value")
    ap.add_argument("--obs", type=float, default=2.0, help="ns observed after the strike")
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    ap.add_argument("--out", help="report path (--search; default reports/sense/NAME.md)")
    ap.add_argument("--write", action="store_true", help="--qcrit: write char/qcrit.json and reports/qcrit.md")
    ap.add_argument("--quiet", action="store_true", help="no progress line")
    a = ap.parse_args()
    cdl = a.cdl or os.path.join(ROOT, "cdl", f"{a.name}.cdl")
    if not os.path.isfile(cdl):
        raise SystemExit(f"FAIL {a.name}: no netlist {cdl}")
    fixed = {}
    for s in a.set:
        p, _, v = s.partition("=")
        fixed[p] = int(v)
    b = Bench(a.name, cdl, a.nodes.split(",") if a.nodes else None, a.d, fixed, a.obs, a.corner, a.jobs, a.quiet)
    try:
        if a.qcrit:
            do_qcrit(b, a)
        elif a.search:
            do_search(b, a)
        else:
            do_strike(b, a)
    except RuntimeError as e:
        print(f"\nFAIL {a.name}: {e}")
        sys.exit(1)
    finally:
        b.close()


if __name__ == "__main__":
    main()
