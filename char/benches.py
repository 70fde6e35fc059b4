"""The benches of one characterisation session (one cell, one corner, one group of measurements), run in
one ngspice session: the deck holds the extracted cell, one PWL source per input, the load and the supply;
every simulation re-writes the PWL sources (`alter`) and the load, then runs a transient.

Stimuli are planned with the cell's reference model (char/func_sim.py): a Timeline walks from the
power-up state to any wanted (inputs, output) state by single-input changes found by breadth-first search,
then applies the measured edge. Every simulated output is checked against the model at the end of each
event window (a wrong value or an unsettled output stops the run with an error).

Groups:
  base   CLK->Q (C-elements: input->Y) delay and transition over slew x load, internal power of the
         output arcs and of every input, pin capacitance, minimum pulse width (flops), leakage per state,
         and the comparison benches (CLK->Q at 50 ps / 5 fF, energy per cycle with D toggling / constant)
  cons   setup and hold, rising and falling, of the listed pins over clock slew x data slew, and of D at
         50 ps / 50 ps for the comparison
"""
import collections

import numpy as np

from spec import is_flop

FAST = 0.02e-9            # 0-100 % ramp of the preparation edges (s)
TSTEP = 25e-12            # transient step (also the largest step ngspice takes); with trtol=3 (deck) within ~0.3 % of 10 ps steps
DEGRADE = 0.10            # setup/hold/pulse width: CLK->Q may grow by 10 % (the kit's violation_delay_degrade_pct)
CONS_LOAD = 5e-15         # load during constraint and pulse-width benches
TOL = 1e-12               # bisection resolution of constraints and pulse widths
LEAK_STEP = [1e-7, 1e-6]
GLITCH = 0.10           # hold-type constraints: largest allowed output excursion (x VDD)
REF_CACHE = {}          # reference CLK->Q per (pin, type, direction, clock slew): no data edge
LEAK_RAMP = 0.2e-9        # 0-100 % ramp of the edges of the leakage walk


def ramp(slew_ns):
    """0-100 % duration (s) of a linear ramp whose 20-80 % slew is slew_ns."""
    return slew_ns * 1e-9 / 0.6


class Timeline:
    """Input waveforms under construction, with the reference model's state after each change."""

    def __init__(self, cell, cfg, load):
        self.cell, self.cfg, self.load = cell, cfg, load
        self.inp = {p: 0 for p in cell.inputs}
        self.q = None
        self.t = 0.1e-9
        self.pts = {p: [(0.0, 0.0)] for p in cell.inputs}
        self.events = []

    def settle(self):
        return self.cfg["s0"] + self.cfg["k"] * self.load

    def _next(self, cur, q):
        o = self.cell.output
        return self.cell.ref(self.inp, cur, {o: q})[o]

    def edge_at(self, pin, val, tstart, rmp):
        """A change of `pin` to `val` starting at tstart with a 0-100 % ramp rmp (state updated)."""
        v = self.cfg["vdd"]
        pts = self.pts[pin]
        if tstart < pts[-1][0] - 1e-16:
            raise ValueError(f"overlapping edges on {pin}")
        old = self.inp[pin]
        if tstart > pts[-1][0] + 1e-16:
            pts.append((tstart, old * v))
        pts.append((tstart + rmp, val * v))
        cur = dict(self.inp, **{pin: val})
        q0 = self.q
        self.q = self._next(cur, self.q)
        self.inp = cur
        return q0

    def edge(self, pin, val, rmp, dwell=None, tag=None):
        """The next change, at the current time; the window lasts rmp + dwell (default: settle if the
        output is expected to change, else the corner's quiet time)."""
        ts = self.t
        q0 = self.edge_at(pin, val, ts, rmp)
        if dwell is None:
            dwell = self.settle() if self.q != q0 else self.cfg["quiet"]
        ev = dict(pin=pin, val=val, ts=ts, ramp=rmp, te=ts + rmp + dwell, q0=q0, q1=self.q, tag=tag)
        self.events.append(ev)
        self.t = ev["te"]
        return ev

    def goto(self, target, q=None, rmp=FAST):
        """Breadth-first search for the shortest sequence of single-input changes (fast ramps) from the
        present state to inputs matching `target` (a partial dict) with output q (None: any)."""
        pins = self.cell.inputs
        start = (tuple(self.inp[p] for p in pins), self.q)

        def ok(node):
            vec, qq = node
            return all(vec[pins.index(p)] == v for p, v in target.items()) and (q is None or qq == q)

        prev = {start: None}
        dq = collections.deque([start])
        end = start if ok(start) else None
        while dq and end is None:
            node = dq.popleft()
            vec, qq = node
            for i, p in enumerate(pins):
                nv = list(vec)
                nv[i] ^= 1
                cur = dict(zip(pins, nv))
                o = self.cell.output
                nq = self.cell.ref(dict(zip(pins, vec)), cur, {o: qq})[o]
                nxt = (tuple(nv), nq)
                if nxt not in prev:
                    prev[nxt] = (node, p)
                    if ok(nxt):
                        end = nxt
                        break
                    dq.append(nxt)
        if end is None:
            raise ValueError(f"{self.cell.name}: state {target} Q={q} unreachable")
        path = []
        while prev[end] is not None:
            node, p = prev[end]
            path.append(p)
            end = node
        for p in reversed(path):
            self.edge(p, 1 - self.inp[p], rmp)


# ------------------------------------------------------------------------------------------ measurement
def cross(t, v, level, t0, t1, rising):
    """First crossing of `level` in the given direction within [t0, t1] (linear interpolation)."""
    i0, i1 = np.searchsorted(t, t0), np.searchsorted(t, t1)
    seg = v[max(i0 - 1, 0):i1 + 1]
    ts = t[max(i0 - 1, 0):i1 + 1]
    above = seg > level
    hit = np.nonzero((above[1:] & ~above[:-1]) if rising else (~above[1:] & above[:-1]))[0]
    for k in hit:
        x = ts[k] + (level - seg[k]) * (ts[k + 1] - ts[k]) / (seg[k + 1] - seg[k])
        if t0 <= x <= t1:
            return x
    return None


def value_at(t, v, x):
    return float(np.interp(x, t, v))


def integral(t, y, a, b):
    """Integral of the piecewise-linear y(t) over [a, b]."""
    i0, i1 = np.searchsorted(t, a, "right"), np.searchsorted(t, b, "left")
    ts = np.concatenate(([a], t[i0:i1], [b]))
    ys = np.concatenate(([np.interp(a, t, y)], y[i0:i1], [np.interp(b, t, y)]))
    return float(np.sum((ys[1:] + ys[:-1]) * np.diff(ts)) / 2)


class Runner:
    """Runs Timelines in the session; counts simulations."""

    def __init__(self, sess, cell, cfg, tick=None):
        self.s, self.cell, self.cfg = sess, cell, cfg
        self.tick = tick or (lambda: None)
        self.out = f"v({cell.output.lower()})"
        self.load = None

    def run(self, tl, tend, tstep=None, tmax=None):
        v = self.cfg["vdd"]
        for p in self.cell.inputs:
            pts = tl.pts[p] + [(max(tend, tl.pts[p][-1][0]) + 1e-9, tl.inp[p] * v)]
            self.s.alter_pwl(f"v{p.lower()}", pts)
        if self.load != tl.load:
            self.s.alter("cl", tl.load)
            self.load = tl.load
        vecs = [self.out, "vdd#branch"] + [f"v{p.lower()}#branch" for p in self.cell.inputs]
        w = self.s.tran(tstep or TSTEP, tend, vecs, tmax)
        self.tick()
        return w

    def check(self, w, tl):
        """Every event window must end with the output settled at the model's value."""
        v = self.cfg["vdd"]
        t, y = w["time"], w[self.out]
        for ev in tl.events:
            if ev["q1"] is None:
                continue
            got = value_at(t, y, ev["te"])
            if abs(got - ev["q1"] * v) > 0.05 * v:
                raise RuntimeError(f"{self.cell.name} {self.cfg['lib']}: output {got:.3f} V at {ev['te'] * 1e9:.3f} ns "
                                   f"after {ev['pin']}->{ev['val']} (tag {ev['tag']}), model says {ev['q1']}")

    def event_figures(self, w, ev):
        """delay, output transition (20-80 %), supply energy and pin charge of one event."""
        v = self.cfg["vdd"]
        t, y = w["time"], w[self.out]
        r = dict(energy=v * -integral(t, w["vdd#branch"], ev["ts"], ev["te"]),
                 charge=-integral(t, w[f"v{ev['pin'].lower()}#branch"], ev["ts"], ev["te"]))
        if ev["q1"] is not None and ev["q0"] is not None and ev["q1"] != ev["q0"]:
            rising = ev["q1"] == 1
            t50 = cross(t, y, v / 2, ev["ts"], ev["te"], rising)
            lo, hi = (0.2 * v, 0.8 * v) if rising else (0.8 * v, 0.2 * v)
            ta, tb = cross(t, y, lo, ev["ts"], ev["te"], rising), cross(t, y, hi, ev["ts"], ev["te"], rising)
            if t50 is None or ta is None or tb is None:
                raise RuntimeError(f"{self.cell.name}: no output edge after {ev['pin']} (tag {ev['tag']})")
            r["delay"] = t50 - (ev["ts"] + ev["ramp"] / 2)
            r["trans"] = tb - ta
        return r


# ------------------------------------------------------------------------------------------ planning
def arcs(cell):
    """(pin, pin value after, output value after, pre-inputs, pre-output): the first input state (binary
    counting order, output 0 first) in which the edge of `pin` changes the output in that direction."""
    out = []
    for p in cell.inputs:
        for pv in (1, 0):
            for ov in (1, 0):
                for vec in cell.vectors():
                    if vec[p] != 1 - pv:
                        continue
                    if cell.ref(vec, dict(vec, **{p: pv}), {cell.output: 1 - ov})[cell.output] == ov:
                        out.append((p, pv, ov, vec, 1 - ov))
                        break
    return out


def quiet_edges(cell):
    """(pin, value after, pre-inputs, pre-output): for every input and direction, the first state in which
    the edge leaves the output alone (flops: data pins with CLK low, the master transparent)."""
    out = []
    for p in cell.inputs:
        for pv in (1, 0):
            found = None
            for vec in cell.vectors():
                if vec[p] != 1 - pv:
                    continue
                for q in (0, 1):
                    if cell.ref(vec, vec, {cell.output: q})[cell.output] != q:
                        continue   # not a stable state (C-element with equal inputs)
                    if cell.ref(vec, dict(vec, **{p: pv}), {cell.output: q})[cell.output] == q:
                        found = (p, pv, vec, q)
                        break
                if found:
                    break
            if found:
                out.append(found)
    return out


def sensitive(cell, pin, pv_new, expect_with):
    """Constraint plan for data pin `pin` changing to pv_new: other data inputs X and the output before
    the clock, so that the captured value depends on `pin`; preferably the output changes when the value
    with `pin` = expect_with is captured (a push-out is measured), else it holds (a glitch is measured:
    DE falling, a hold value). Returns (X incl. pin at its old value, q_prev, expected)."""
    others = [p for p in cell.inputs if p not in ("CLK", pin)]
    holding = None
    for vec in cell.vectors(others):
        for qprev in (0, 1):
            a = cell.next_state(dict(vec, **{pin: expect_with}), qprev)
            b = cell.next_state(dict(vec, **{pin: 1 - expect_with}), qprev)
            if a is None or b is None or a == b:
                continue
            if qprev != a:
                return dict(vec, **{pin: 1 - pv_new}), qprev, a
            if holding is None:
                holding = (dict(vec, **{pin: 1 - pv_new}), qprev, a)
    if holding:
        return holding
    raise ValueError(f"{cell.name}: the captured value never depends on {pin}")


def data_vector(cell, v):
    """Non-clock inputs for which a clock edge captures v whatever the state; D-sensitive if possible."""
    data = [p for p in cell.inputs if p != "CLK"]
    for vec in cell.vectors(data):
        if vec.get("D") == v and cell.next_state(vec, 1 - v) == v and cell.next_state(vec, v) == v:
            if cell.next_state(dict(vec, D=1 - v), v) == 1 - v:
                return vec
    raise ValueError(f"{cell.name}: no vector captures D")


# ------------------------------------------------------------------------------------------ benches
MAX_PTS = 30   # PWL points per source before a simulation is closed (ngspice command-length limit)


def run_steps(rn, load, steps):
    """Run (target inputs, target output, pin, value, ramp) steps: reach the state, apply the edge.
    Steps are packed into as few transients as the PWL length allows; returns the figures per step."""
    out = [None] * len(steps)
    i = 0
    while i < len(steps):
        tl = Timeline(rn.cell, rn.cfg, load)
        evs = []
        while i < len(steps) and max(len(p) for p in tl.pts.values()) <= MAX_PTS:
            target, q, pin, val, rmp = steps[i]
            tl.goto(dict(target), q)
            evs.append((i, tl.edge(pin, val, rmp, tag=(pin, val))))
            i += 1
        w = rn.run(tl, tl.t)
        rn.check(w, tl)
        for k, ev in evs:
            out[k] = rn.event_figures(w, ev)
    return out


def bench_tables(rn, slews, loads):
    """Delay/transition/energy per arc over slew x load; quiet-edge energy and charge per slew."""
    cell, cfg = rn.cell, rn.cfg
    A, Q = arcs(cell), quiet_edges(cell)
    res = {"arcs": [], "quiet": []}
    for a in A:
        res["arcs"].append(dict(pin=a[0], pv=a[1], ov=a[2], pre=a[3], q=a[4],
                                delay=[[None] * len(loads) for _ in slews], trans=[[None] * len(loads) for _ in slews],
                                energy=[[None] * len(loads) for _ in slews]))
    for q in Q:
        res["quiet"].append(dict(pin=q[0], pv=q[1], pre=q[2], q=q[3], energy=[None] * len(slews),
                                 charge=[None] * len(slews)))
    for si, s in enumerate(slews):
        for ci, c in enumerate(loads):
            steps = [(a[3], a[4], a[0], a[1], ramp(s)) for a in A]
            if ci == 0:
                steps += [(q[2], q[3], q[0], q[1], ramp(s)) for q in Q]
            figs = run_steps(rn, c * 1e-12, steps)
            for k, r in enumerate(res["arcs"]):
                f = figs[k]
                r["delay"][si][ci], r["trans"][si][ci], r["energy"][si][ci] = f["delay"], f["trans"], f["energy"]
            if ci == 0:
                for k, r in enumerate(res["quiet"]):
                    f = figs[len(A) + k]
                    r["energy"][si], r["charge"][si] = f["energy"], f["charge"]
    return res


def clk_to_q_point(rn, slew, load):
    """Arc delays/transitions at one (slew, load) point."""
    A = arcs(rn.cell)
    figs = run_steps(rn, load, [(a[3], a[4], a[0], a[1], ramp(slew)) for a in A])
    return [dict(pin=a[0], pv=a[1], ov=a[2], delay=f["delay"], trans=f["trans"]) for a, f in zip(A, figs)]


def bench_leakage(rn):
    """Leakage power (W) of every reachable (inputs, output) state: one transient per state, which
    reaches it from power-up (200 ps edges) and holds it for HOLD with Gear integration (no trapezoidal
    ringing) and long steps, so that the slow sub-threshold settling finishes; the supply current is
    averaged from 60 % to 90 % of the hold."""
    cell, cfg = rn.cell, rn.cfg
    hold = 20e-6
    out = []
    rn.s.cmd("option method=gear")
    rn.s.cmd("option abstol=1e-15")
    try:
        for vec in cell.vectors():
            for q in (0, 1):
                if not is_flop(cell.kind) and cell.ref(vec, vec, {cell.output: q})[cell.output] != q:
                    continue
                tl = Timeline(cell, cfg, 5e-15)
                try:
                    tl.goto(vec, q, LEAK_RAMP)
                except ValueError:
                    continue
                t0 = tl.t
                tl.t += hold
                w = rn.run(tl, tl.t, tstep=LEAK_STEP[0], tmax=LEAK_STEP[1])
                rn.check(w, tl)
                a, b = t0 + 0.6 * hold, t0 + 0.9 * hold
                p = cfg["vdd"] * -integral(w["time"], w["vdd#branch"], a, b) / (b - a)
                out.append(dict(inputs=vec, q=q, power=p))
    finally:
        rn.s.cmd("option method=trap")
        rn.s.cmd("option abstol=1e-12")
    return out


def _search(f, guess, step, lo_limit, hi_limit):
    """Smallest x with f(x) <= 0, where f is the relative CLK->Q push-out minus the allowed 10 % (None:
    capture failed, counted as +inf); f decreases with x. The bracket is found by steps doubling from
    `guess`, then narrowed by regula falsi (Illinois) mixed with bisection to TOL."""
    cache = {}

    def F(x):
        if x not in cache:
            cache[x] = f(x)
        return cache[x]

    x = min(max(guess, lo_limit), hi_limit)
    fx = F(x)
    d = step
    if fx is not None and fx <= 0:
        hi, fhi, lo, flo = x, fx, None, None
        while lo is None:
            y = hi - d
            if y < lo_limit:
                fy = F(lo_limit)
                if fy is not None and fy <= 0:
                    return lo_limit          # clamp (pulse width: never below the ramp)
                lo, flo = lo_limit, fy
                break
            fy = F(y)
            if fy is not None and fy <= 0:
                hi, fhi = y, fy
                d *= 2
            else:
                lo, flo = y, fy
    else:
        lo, flo, hi, fhi = x, fx, None, None
        while hi is None:
            y = lo + d
            if y > hi_limit:
                raise RuntimeError("constraint search found no passing point")
            fy = F(y)
            if fy is not None and fy <= 0:
                hi, fhi = y, fy
            else:
                lo, flo = y, fy
                d *= 2
    side = 0
    while hi - lo > TOL:
        if flo is None or flo == fhi:
            m = (lo + hi) / 2
        else:
            fl = flo / 2 if side == 1 else flo      # Illinois: halve the end that stays
            fh = fhi / 2 if side == -1 else fhi
            m = hi - fh * (hi - lo) / (fh - fl)
            m = min(max(m, lo + 0.1 * (hi - lo)), hi - 0.1 * (hi - lo))
        fm = F(m)
        if fm is not None and fm <= 0:
            hi, fhi = m, fm
            side = 1
        else:
            lo, flo = m, fm
            side = -1
        if fm is not None and abs(fm) < 1e-3:      # push-out within 0.1 % of the 10 % limit
            if fm <= 0:
                break
    return hi


def push(d, dref):
    """Relative CLK->Q push-out beyond the allowed degradation (<= 0: pass), None if the capture failed."""
    return None if d is None else d / dref - 1 - DEGRADE


def constraint(rn, pin, typ, pv, sc, sd, guess):
    """Setup (typ 'setup') or hold time (s) of `pin` changing to pv, clock slew sc, data slew sd (ns)."""
    cell, cfg = rn.cell, rn.cfg
    v = cfg["vdd"]
    xpre, qprev, exp = sensitive(cell, pin, pv, pv if typ == "setup" else 1 - pv)
    rc, rd = ramp(sc), ramp(sd)

    def sim(x):
        tl = Timeline(cell, cfg, CONS_LOAD)
        start = dict(xpre, CLK=0)
        if x is None and typ == "setup":
            start[pin] = pv
        tl.goto(start, qprev)
        t0 = tl.t + cfg["quiet"]
        if x is None:
            tc50 = t0 + rc / 2
        elif typ == "setup":
            tc50 = t0 + max(rc / 2, rd / 2 + x)
        else:
            tc50 = t0 + max(rc / 2, rd / 2 - x)
        edges = [(tc50 - rc / 2, "CLK", 1, rc)]
        if x is not None:
            tp50 = tc50 - x if typ == "setup" else tc50 + x
            edges.append((tp50 - rd / 2, pin, pv, rd))
        for ts, p, val, r in sorted(edges):
            tl.edge_at(p, val, ts, r)
        tend = max(ts + r for ts, p, val, r in edges) + tl.settle()
        w = rn.run(tl, tend)
        t, y = w["time"], w[rn.out]
        if exp == qprev:        # the output must hold: largest excursion from the rail
            i0 = np.searchsorted(t, tc50 - rc / 2)
            return float(np.max(np.abs(y[i0:] - exp * v))) / v
        tq = cross(t, y, v / 2, tc50 - rc / 2, tend, exp == 1)
        if tq is None or abs(value_at(t, y, tend) - exp * v) > 0.1 * v:
            return None
        return tq - tc50

    if exp == qprev:
        # pass: the output stays within GLITCH x VDD of its rail (no reference delay needed)
        lim = rc + rd + 2e-9
        step = 30e-12 + 0.1 * (rc + rd)
        return _search(lambda x: sim(x) - GLITCH, guess, step, -lim, lim)
    key = (cell.name, cfg["lib"], pin, typ, pv, sc)
    if key not in REF_CACHE:
        REF_CACHE[key] = sim(None)
    dref = REF_CACHE[key]
    if dref is None:
        raise RuntimeError(f"{cell.name}: {typ} {pin}: reference capture failed")
    lim = 1.0 * (dref + rc + rd + 2e-9)
    step = 30e-12 + 0.1 * (rc + rd)
    return _search(lambda x: push(sim(x), dref), guess, step, -lim, lim)


def pulse_width(rn, high, sc, v):
    """Minimum CLK pulse width (s, 50 % to 50 %), high or low pulse, capturing v; never below the ramp."""
    cell, cfg = rn.cell, rn.cfg
    vdd = cfg["vdd"]
    r = ramp(sc)
    x = data_vector(cell, v)

    def sim(wd):
        tl = Timeline(cell, cfg, CONS_LOAD)
        if high:
            tl.goto(dict(x, CLK=0), 1 - v)
            t0 = tl.t + cfg["quiet"]
            tl.edge_at("CLK", 1, t0, r)
            tl.edge_at("CLK", 0, t0 + wd, r)
            tc50 = t0 + r / 2
        else:
            xo = data_vector(cell, 1 - v)
            tl.goto(dict(xo, CLK=0), 1 - v)
            tl.goto(dict(x, CLK=1), 1 - v)
            t0 = tl.t + cfg["quiet"]
            tl.edge_at("CLK", 0, t0, r)
            tl.edge_at("CLK", 1, t0 + wd, r)
            tc50 = t0 + wd + r / 2
        tend = t0 + wd + r + tl.settle()
        w = rn.run(tl, tend)
        t, y = w["time"], w[rn.out]
        tq = cross(t, y, vdd / 2, tc50 - r / 2, tend, v == 1)
        if tq is None or abs(value_at(t, y, tend) - v * vdd) > 0.1 * vdd:
            return None
        return tq - tc50

    dref = sim(r + 3e-9)
    if dref is None:
        raise RuntimeError(f"{cell.name}: pulse-width reference failed")
    return _search(lambda wd: push(sim(wd), dref), r + 0.2e-9, 50e-12, r, r + 10e-9)


def energy_per_cycle(rn, toggle, period=4e-9, cycles=4, slew=0.05, load=5e-15):
    """Supply energy per clock cycle (J), CLK period `period`, D toggling every cycle or constant."""
    cell, cfg = rn.cell, rn.cfg
    r = ramp(slew)
    tl = Timeline(cell, cfg, load)
    x0 = data_vector(cell, 0)
    tl.goto(dict(x0, CLK=0), 0)
    t = tl.t + cfg["quiet"]
    marks = []
    d = 0
    for k in range(cycles + 2):
        marks.append(t)
        if toggle:
            d ^= 1
            tl.edge_at("D", d, t + 0.1e-9, r)
        tl.edge_at("CLK", 1, t + period / 2 - r, r)
        tl.edge_at("CLK", 0, t + period - r, r)
        t += period
    marks.append(t)
    w = rn.run(tl, t)
    a, b = marks[2], marks[2 + cycles]
    return cfg["vdd"] * -integral(w["time"], w["vdd#branch"], a, b) / cycles


# ------------------------------------------------------------------------------------------ groups
def run_group(rn, job):
    cfg = rn.cfg
    cell = rn.cell
    res = {}
    if job["group"] == "base":
        res["tables"] = bench_tables(rn, cfg["slews"], cfg["loads"])
        if is_flop(cell.kind):
            res["mpw"] = {}
            for key, high in (("high", True), ("low", False)):
                res["mpw"][key] = [max(pulse_width(rn, high, sc, 0), pulse_width(rn, high, sc, 1))
                                   for sc in cfg["cslews"]]
            res["cmp"] = dict(clkq=clk_to_q_point(rn, 0.05, 5e-15),
                              e_toggle=energy_per_cycle(rn, True), e_const=energy_per_cycle(rn, False))
        res["leakage"] = bench_leakage(rn)
    else:
        cs = cfg["cslews"]
        res["cons"] = []
        for pin in job["pins"]:
            for typ in ("setup", "hold"):
                for pv in (1, 0):
                    tab = [[None] * len(cs) for _ in cs]
                    guess = 0.05e-9 if typ == "setup" else 0.0
                    for i, sc in enumerate(cs):
                        g = guess
                        for j, sd in enumerate(cs):
                            tab[i][j] = constraint(rn, pin, typ, pv, sc, sd, g)
                            g = tab[i][j]
                        guess = tab[i][0]
                    at50 = constraint(rn, pin, typ, pv, 0.05, 0.05, tab[0][0]) if pin == "D" else None
                    res["cons"].append(dict(pin=pin, typ=typ, pv=pv, table=tab, at50=at50))
    return res
