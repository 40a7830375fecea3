"""Parameters of the cictherm model, each with its unit and source block."""
from __future__ import annotations

from dataclasses import dataclass, field, fields

import numpy as np
from scipy.interpolate import CubicSpline


def _p(unit, block, **kw):
    return field(metadata={"unit": unit, "block": block}, **kw)


@dataclass
class Params:
    # front end, over temperature
    temps_c: np.ndarray = _p("C", "fe")
    vbh_v: np.ndarray = _p("V", "fe")              # Vbe at 8I
    vbl_v: np.ndarray = _p("V", "fe")              # Vbe at I
    # capacitor DAC
    cj_f_um2: float = _p("F/um^2", "cdac")         # cap_cmim area term at the corner
    cjsw_f_um: float = _p("F/um", "cdac")          # cap_cmim perimeter term
    c_top_par_f: float = _p("F", "cdac")           # top plate to VSS, comparator input included
    tau_s: float = _p("s", "cdac")                 # top-plate settling time constant
    # comparator
    vos_v: float = _p("V", "comp")                 # offset, added to top minus held vcm
    vn_v: float = _p("V rms", "comp")              # input noise per decision
    c_hold_f: float = _p("F", "comp")              # held vcm's capacitor
    # conversion
    temp_k: float = _p("K", "corner")
    t_decide_s: float = _p("s", "sar", default=750e-9)   # bit set to strobe
    t_bit_s: float = _p("s", "sar", default=1e-6)        # CPB = 2 cycles of 2 MHz
    vn_hold_v: float = _p("V rms", "comp", default=0.0)  # vcm, bias, front end: frozen at hold

    def __post_init__(self):
        self.temps_c = np.asarray(self.temps_c, dtype=float)
        self.vbh_v = np.asarray(self.vbh_v, dtype=float)
        self.vbl_v = np.asarray(self.vbl_v, dtype=float)
        if not (self.temps_c.shape == self.vbh_v.shape == self.vbl_v.shape):
            raise ValueError("temps_c, vbh_v and vbl_v differ in length")
        if self.temps_c.size < 2 or np.any(np.diff(self.temps_c) <= 0):
            raise ValueError("temps_c must rise, with two points at least")

    def fe_at(self, temps_c):
        """VBH and VBL at temps_c: cubic spline through the fe points (linear for 2 or 3)."""
        t = np.asarray(temps_c, dtype=float)
        lo, hi = self.temps_c[0], self.temps_c[-1]
        if np.any(t < lo - 1e-9) or np.any(t > hi + 1e-9):
            raise ValueError(f"temperature outside the fe points ({lo:g} to {hi:g} C)")
        if self.temps_c.size < 4:
            return np.interp(t, self.temps_c, self.vbh_v), np.interp(t, self.temps_c, self.vbl_v)
        return CubicSpline(self.temps_c, self.vbh_v)(t), CubicSpline(self.temps_c, self.vbl_v)(t)

    @classmethod
    def table(cls):
        """(name, unit, block) of every parameter."""
        return [(f.name, f.metadata["unit"], f.metadata["block"]) for f in fields(cls)]


def mu_of(vbh, vbl, alpha):
    """mu = alpha dVbe / (VBH + alpha dVbe)."""
    dvbe = np.asarray(vbh) - np.asarray(vbl)
    return alpha * dvbe / (np.asarray(vbh) + alpha * dvbe)
