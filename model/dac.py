"""The A and B arrays of cictherm_cdac, unit by unit, from its netlist."""
from __future__ import annotations

import re
from dataclasses import dataclass, field

import numpy as np

N_BITS = 10
DUMMY = N_BITS                 # bit index of the dummy unit
SIGMA_AREA = 0.01              # cap_cmim: agauss(1, 0.01) per instance
ARRAYS = ("A", "B")

_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15}


class NetlistError(ValueError):
    pass


@dataclass
class Units:
    """What the netlist holds: one entry a cap_cmim unit."""
    array: np.ndarray          # 0 for A, 1 for B
    bit: np.ndarray            # 0 .. 9, DUMMY for the dummy
    w_um: np.ndarray
    l_um: np.ndarray
    problems: list = field(default_factory=list)

    def count(self, array, bit):
        return int(np.sum((self.array == ARRAYS.index(array)) & (self.bit == bit)))


@dataclass
class Arrays:
    """Capacitance of each bit (index = bit) and of each dummy, in F."""
    a: np.ndarray
    a_d: float
    b: np.ndarray
    b_d: float

    @property
    def c_total(self):
        return self.a.sum() + self.a_d + self.b.sum() + self.b_d

    @property
    def alpha(self):
        """C_B / C_A over the bit units."""
        return self.b.sum() / self.a.sum()


def _um(token):
    """A SPICE length (1.14u, 1.14e-6) in um."""
    m = re.fullmatch(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*",
                     token.lower())
    if not m:
        raise NetlistError(f"cannot read the length {token!r}")
    return float(m.group(1)) * _SCALE.get(m.group(2), 1.0) * 1e6


def _place(bottom):
    """(array, bit) of a unit from its bottom net."""
    b = bottom.lower()
    if b == "vss":
        return 0, DUMMY
    if b == "bbd":
        return 1, DUMMY
    m = re.fullmatch(r"(a|bb)(\d+)", b)
    if not m:
        raise NetlistError(f"bottom net {bottom} belongs to neither array")
    if int(m.group(2)) >= N_BITS:
        raise NetlistError(f"bottom net {bottom}: beyond the {N_BITS} bits")
    return (0 if m.group(1) == "a" else 1), int(m.group(2))


def parse_cdac(text, strict=True):
    """Units of the cictherm_cdac subcircuit. strict: refuse a netlist that is not binary;
    otherwise return what it holds, its problems listed."""
    m = re.search(r"^\.subckt\s+cictherm_cdac\s(.*?)^\.ends", text, re.M | re.I | re.S)
    if not m:
        raise NetlistError("no subcircuit cictherm_cdac in the netlist")
    body = re.sub(r"\n\+", " ", m.group(1))
    rows, off_top = [], []
    for ln in body.splitlines():
        ln = ln.split("$")[0].strip()
        if not ln.lower().startswith("xc"):
            continue
        parts = ln.split()
        if len(parts) < 4 or parts[3].lower() != "cap_cmim":
            raise NetlistError(f"{parts[0]}: not a cap_cmim unit")
        kv = dict(p.lower().split("=", 1) for p in parts[4:] if "=" in p)
        if "w" not in kv or "l" not in kv:
            raise NetlistError(f"{parts[0]}: no w or l")
        if "m" in kv and float(kv["m"]) != 1:
            raise NetlistError(f"{parts[0]}: m copies share one draw; one instance a unit")
        arr, bit = _place(parts[2])
        if not re.fullmatch(r"top(_\w+)?", parts[1], re.I):
            off_top.append(f"{parts[0]}: top plate on {parts[1]}, left out")
            continue
        rows.append((arr, bit, _um(kv["w"]), _um(kv["l"])))
    if not rows:
        raise NetlistError("cictherm_cdac holds no XC units")
    a = np.array(rows)
    units = Units(a[:, 0].astype(int), a[:, 1].astype(int), a[:, 2], a[:, 3])
    for k, name in enumerate(ARRAYS):
        if not np.any(units.array == k):
            raise NetlistError(f"array {name} missing: no unit on its bottom nets")
    units.problems = off_top + binary_problems(units)
    if strict and units.problems:
        raise NetlistError("cictherm_cdac is not a binary DAC: " + "; ".join(units.problems))
    return units


def binary_problems(units):
    """Bits that are missing or not 2^i units, dummies not one unit, units of several sizes."""
    out = []
    for k, name in enumerate(ARRAYS):
        for i in range(N_BITS):
            n = units.count(name, i)
            if n == 0:
                out.append(f"{name} bit {i} missing")
            elif n != 2 ** i:
                out.append(f"{name} bit {i}: {n} units, binary needs {2 ** i}")
        if units.count(name, DUMMY) != 1:
            out.append(f"{name} dummy: {units.count(name, DUMMY)} units, needs 1")
        sel = units.array == k
        sizes = sorted(set(zip(units.w_um[sel], units.l_um[sel])))
        if len(sizes) > 1:
            out.append(f"{name} units of {len(sizes)} sizes: "
                       + ", ".join(f"{w:g} x {l:g} um" for w, l in sizes))
    return out


def unit_c(w_um, l_um, cj_f_um2, cjsw_f_um, g=1.0):
    """cap_cmim: C = scale (cj w l + cjsw 2 (w + l)), scale = 1 + (g - 1)/sqrt(w l)."""
    scale = 1.0 + (g - 1.0) / np.sqrt(w_um * l_um)
    return scale * (cj_f_um2 * w_um * l_um + cjsw_f_um * 2.0 * (w_um + l_um))


def mismatch_rng(seed):
    """Generator of the mismatch draws; None for seed None or 0 (nominal units)."""
    return np.random.default_rng([int(seed), 0]) if seed else None


def noise_rng(seed):
    """Generator of the noise draws, derived from the same seed."""
    return np.random.default_rng([int(seed or 0), 1])


def draw_arrays(units, cj_f_um2, cjsw_f_um, seed=None):
    """Bit capacitances: one area draw a unit, in netlist order."""
    rng = mismatch_rng(seed)
    g = 1.0 if rng is None else rng.normal(1.0, SIGMA_AREA, units.bit.size)
    c = unit_c(units.w_um, units.l_um, cj_f_um2, cjsw_f_um, g) * np.ones(units.bit.size)
    per = [np.bincount(units.bit[units.array == k], c[units.array == k], N_BITS + 1)
           for k in range(2)]
    return Arrays(per[0][:N_BITS], per[0][DUMMY], per[1][:N_BITS], per[1][DUMMY])
