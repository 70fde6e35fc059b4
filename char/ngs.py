"""One ngspice session through libngspice (ctypes): the deck (models + netlist + sources) is loaded once,
then every transient of the session is run after `alter`ing sources and loads. One session per process
(libngspice keeps global state), so the driver runs sessions in separate worker processes.

    s = Session(deck_text, workdir)        # writes workdir/deck.spice and sources it
    s.alter_pwl("vclk", [(t, v), ...])      # source waveform
    s.alter("cl", 5e-15)                    # element value
    w = s.tran(tstep, tstop, ["v(q)", "i(vdd)"])   # dict of numpy arrays, "time" included
"""
import ctypes
import os

import numpy as np


class _VecInfo(ctypes.Structure):
    _fields_ = [("vname", ctypes.c_char_p), ("vtype", ctypes.c_int), ("vflags", ctypes.c_short),
                ("vrealdata", ctypes.POINTER(ctypes.c_double)), ("vcompdata", ctypes.c_void_p),
                ("vlength", ctypes.c_int)]


_SendChar = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SendStat = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_Exit = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


class SimError(RuntimeError):
    pass


class Session:
    _lib = None

    def __init__(self, deck, workdir):
        if Session._lib is not None:
            raise SimError("one ngspice session per process")
        os.environ.setdefault("OMP_NUM_THREADS", "1")
        lib = None
        for name in ("libngspice.so.0", "libngspice.so"):
            try:
                lib = ctypes.CDLL(name)
                break
            except OSError:
                continue
        if lib is None:
            raise SimError("libngspice (the ngspice shared library) is not installed")
        Session._lib = lib
        self.lib = lib
        self.out = []
        self.dead = False
        self._cb = (_SendChar(self._char), _SendStat(lambda s, i, p: 0), _Exit(self._exit))
        lib.ngSpice_Init(self._cb[0], self._cb[1], self._cb[2], None, None, None, None)
        lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VecInfo)
        lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        os.makedirs(workdir, exist_ok=True)
        self.deck = os.path.join(workdir, "deck.spice")
        with open(self.deck, "w") as f:
            f.write(deck)
        self.ntran = 0
        self.cmd("set num_threads=1")   # no OpenMP device evaluation: the sessions run in parallel instead
        self.cmd(f"source {self.deck}")
        errs = [l for l in self.out if l.lower().lstrip("stderr ").startswith(("error", "fatal"))
                or "unknown subckt" in l.lower() or "could not find" in l.lower()]
        if errs:
            raise SimError("deck did not load: " + " | ".join(errs[:5]))

    def _char(self, s, i, p):
        self.out.append(s.decode(errors="replace"))
        if len(self.out) > 2000:
            del self.out[:1000]
        return 0

    def _exit(self, status, unload, quit_, i, p):
        self.dead = True
        return 0

    def cmd(self, c):
        if self.dead:
            raise SimError("ngspice exited")
        self.lib.ngSpice_Command(c.encode())

    def alter(self, elem, value):
        self.cmd(f"alter {elem} = {value:.6e}")

    def alter_pwl(self, src, pts):
        """New PWL points of a source. Times are written in ps (0.001 ps resolution); ngspice cuts
        command lines after ~1000 characters, so a longer waveform is an error (split the simulation)."""
        flat = " ".join(f"{round(t * 1e12, 3):.12g}p {v:.4g}" for t, v in pts)
        c = f"alter @{src}[pwl] = [ {flat} ]"
        if len(c) > 1000:
            raise SimError(f"PWL of {src} too long for one command ({len(pts)} points)")
        self.cmd(c)

    def vec(self, name):
        p = self.lib.ngGet_Vec_Info(name.encode())
        if not p:
            raise SimError(f"no vector {name}")
        v = p.contents
        if not v.vrealdata:
            raise SimError(f"vector {name} is not real")
        return np.ctypeslib.as_array(v.vrealdata, shape=(v.vlength,)).copy()

    def tran(self, tstep, tstop, vecs, tmax=None):
        self.out.clear()
        c = f"tran {tstep:.4e} {tstop:.6e}"
        if tmax:
            c += f" 0 {tmax:.4e}"
        self.cmd(c)
        bad = [l for l in self.out if "timestep too small" in l.lower() or "singular" in l.lower()
               or l.lower().lstrip("stderr ").startswith("error")]
        if bad:
            raise SimError("transient failed: " + " | ".join(bad[:3]))
        w = {"time": self.vec("time")}
        for n in vecs:
            w[n] = self.vec(n)
        if w["time"][-1] < tstop * 0.999:
            raise SimError(f"transient stopped at {w['time'][-1]:.3e} s of {tstop:.3e} s")
        self.cmd("destroy all")
        self.ntran += 1
        return w
