"""Geodrop's output as a chain of its blocks, each taken from its own simulation."""

from __future__ import annotations

from dataclasses import dataclass

import numpy as np
from scipy.interpolate import CubicSpline

from .measure import finite_array, finite_float, window_mv
from .trim import CODE_MAX, MID_CODE, TARGET_V, TrimResult, search, trim

T_TRIM = 27.0


def _numbers(values, what: str) -> np.ndarray:
    """A float array of finite real numbers (any shape); strings, None and bools are refused."""
    if values is None:
        raise ValueError(f"{what} is missing (None)")
    if isinstance(values, (str, bytes)) or np.asarray(values).dtype.kind not in "fiu":
        raise ValueError(f"{what}: expected real numbers, got {values!r}")
    x = np.asarray(values, dtype=float)
    if not np.all(np.isfinite(x)):
        raise ValueError(f"{what} must be finite: a value is not")
    return x


def _curve(temp, values, what: str) -> CubicSpline:
    t = finite_array(temp, f"{what} temperatures", min_len=3)
    v = finite_array(values, what, min_len=3)
    if t.size != v.size:
        raise ValueError(f"{what}: {t.size} temperatures but {v.size} values")
    if np.any(np.diff(t) <= 0):
        raise ValueError(f"{what}: temperatures must rise strictly")
    return CubicSpline(t, v)


def _in_range(temp, curve: CubicSpline, what: str) -> np.ndarray:
    lo, hi = curve.x[0], curve.x[-1]
    try:
        t = np.atleast_1d(_numbers(temp, f"{what} temperature"))
    except ValueError as error:
        raise ValueError(f"{what}: temperature {temp!r} outside the simulated {lo:g} to {hi:g} C ({error})") from None
    if t.ndim != 1 or np.any(t < lo - 1e-9) or np.any(t > hi + 1e-9):
        raise ValueError(f"{what}: temperature {temp!r} outside the simulated {lo:g} to {hi:g} C")
    return t


def _voltage(value, t: np.ndarray, what: str) -> np.ndarray:
    """A voltage for each temperature: one value, or one a temperature (along the last axis,
    for rows of parts)."""
    v = np.atleast_1d(_numbers(value, what))
    if v.shape[-1] not in (1, t.size):
        raise ValueError(f"{what}: {v.shape[-1]} values for {t.size} temperatures")
    return v


def _steps(values, what: str, min_len: int) -> np.ndarray:
    x = finite_array(values, what, min_len=min_len)
    if np.unique(x).size != x.size:
        raise ValueError(f"{what}: repeated values {x!r} leave the fit undetermined")
    return x


def _table(values, shape: tuple[int, int], what: str) -> np.ndarray:
    if values is None:
        raise ValueError(f"{what} must be finite, of shape {shape}, got None")
    x = _numbers(values, what)
    if x.shape != shape:
        raise ValueError(f"{what} must be finite, of shape {shape}, got shape {x.shape}")
    return x


@dataclass(frozen=True)
class Reference:
    """VREF(T) of the reference alone."""

    temp: np.ndarray
    vref: np.ndarray

    def __post_init__(self):
        object.__setattr__(self, "_spline", _curve(self.temp, self.vref, "VREF"))

    def __call__(self, temp):
        return self._spline(_in_range(temp, self._spline, "VREF"))


@dataclass(frozen=True)
class Divider:
    """VTOP(VREF, T) of the gain stage, and its mid-code tap VSREF/VTOP, from runs with VREF
    held at V0(T) + delta for a few deltas:

        VTOP = A(T) + B(T)·(VREF - V0(T)) + C(T)·(VREF - V0(T))²
    """

    temp: np.ndarray
    v0: np.ndarray  # VREF of the runs at delta = 0
    delta: np.ndarray  # VREF steps of the runs, V
    vtop: np.ndarray  # shape (len(delta), len(temp))
    r_mid: np.ndarray  # VSREF/VTOP at mid code, delta = 0

    def __post_init__(self):
        t = finite_array(self.temp, "divider temperatures", min_len=3)
        d = _steps(self.delta, "divider deltas", 3)
        vtop = _table(self.vtop, (d.size, t.size), "divider VTOP")
        c, b, a = np.polyfit(d, vtop, 2)
        object.__setattr__(self, "_v0", _curve(self.temp, self.v0, "divider V0"))
        object.__setattr__(self, "_a", _curve(self.temp, a, "divider A"))
        object.__setattr__(self, "_b", _curve(self.temp, b, "divider B"))
        object.__setattr__(self, "_c", _curve(self.temp, c, "divider C"))
        object.__setattr__(self, "_r", _curve(self.temp, self.r_mid, "mid-code tap"))

    def vtop_at(self, vref, temp):
        t = _in_range(temp, self._a, "VTOP")
        x = _voltage(vref, t, "VREF") - self._v0(t)
        return self._a(t) + self._b(t) * x + self._c(t) * x**2

    def slope(self, temp):
        """dVTOP/dVREF at V0(T)."""
        return self._b(_in_range(temp, self._b, "VTOP slope"))

    def tap_drift(self, temp):
        """r_mid(T)/r_mid(27 C): the tap's ratio change with temperature (switch resistance)."""
        t = _in_range(temp, self._r, "tap")
        if not np.any(np.isclose(self._r.x, T_TRIM)):
            raise ValueError(f"tap: the divider runs hold no point at {T_TRIM:g} C")
        return self._r(t) / self._r(T_TRIM)


@dataclass(frozen=True)
class Tap:
    """r(code) = VSREF/VTOP at 27 C for every code."""

    ratio: np.ndarray

    def __post_init__(self):
        r = finite_array(self.ratio, "tap ratios", min_len=CODE_MAX + 1)
        if r.size != CODE_MAX + 1 or np.any(r <= 0) or np.any(r >= 1):
            raise ValueError(f"tap: need {CODE_MAX + 1} ratios between 0 and 1")

    def __call__(self, code):
        c = np.asarray(code)
        if isinstance(code, (bool, np.bool_)) or c.dtype.kind not in "iu" or np.any(c < 0) or np.any(c > CODE_MAX):
            raise ValueError(f"tap: code must be an integer in 0..{CODE_MAX}, got {code!r}")
        return np.asarray(self.ratio, dtype=float)[c]


@dataclass(frozen=True)
class ErrorAmp:
    """The error amplifier and pass device in unity gain, from runs with VSREF held at a few
    values:  VOUT = VOS(T) + G(T)·VSREF."""

    temp: np.ndarray
    vsref: np.ndarray
    vout: np.ndarray  # shape (len(vsref), len(temp))

    def __post_init__(self):
        t = finite_array(self.temp, "error amplifier temperatures", min_len=3)
        v = _steps(self.vsref, "error amplifier inputs", 2)
        out = _table(self.vout, (v.size, t.size), "error amplifier VOUT")
        gain, offset = np.polyfit(v, out, 1)
        object.__setattr__(self, "_g", _curve(self.temp, gain, "error amplifier gain"))
        object.__setattr__(self, "_os", _curve(self.temp, offset, "error amplifier offset"))

    def vout_at(self, vsref, temp):
        t = _in_range(temp, self._g, "VOUT")
        return self._os(t) + self._g(t) * _voltage(vsref, t, "VSREF")

    def gain(self, temp):
        return self._g(_in_range(temp, self._g, "error amplifier gain"))


@dataclass(frozen=True)
class Geodrop:
    reference: Reference
    divider: Divider
    tap: Tap
    amp: ErrorAmp

    def vtop(self, temp):
        return self.divider.vtop_at(self.reference(temp), temp)

    def vout(self, code: int, temp):
        """VOUT(code, T) = VOS + G·r(code)·(r_mid(T)/r_mid(27))·VTOP(VREF(T), T)."""
        r = self.tap(code) * self.divider.tap_drift(temp)
        return self.amp.vout_at(r * self.vtop(temp), temp)

    def vmid(self) -> float:
        return float(self.vout(MID_CODE, T_TRIM)[0])

    def trim(self) -> TrimResult:
        return trim(self.vmid())

    def search(self, offset: float = 0.0) -> int:
        """The on-die search's code at 27 C, with the comparator's input offset."""
        return search(lambda code: float(self.vout(code, T_TRIM)[0]), offset=offset)

    def search_error_mv(self, offset: float = 0.0) -> float:
        """|VOUT - 1.200 V| at 27 C at the code the search ends on, in mV."""
        return abs(float(self.vout(self.search(offset), T_TRIM)[0]) - TARGET_V) * 1e3

    def window(self, code: int, temp) -> float:
        return window_mv(self.vout(code, temp))

    def rhigh_window(self, temp) -> float:
        """The trimmed window with an rhigh divider of MP1/MP2's gain at 27 C in their place:
        like resistors hold VTOP/VREF constant, so VTOP = VREF(T)·VTOP(27)/VREF(27)."""
        gain = self.vtop(T_TRIM)[0] / self.reference(T_TRIM)[0]
        t = _in_range(temp, self.divider._a, "rhigh divider")
        vmid = float(self.amp.vout_at(self.tap(MID_CODE) * gain * self.reference(T_TRIM), T_TRIM)[0])
        code = trim(vmid).code
        r = self.tap(code) * self.divider.tap_drift(t)
        return window_mv(self.amp.vout_at(r * gain * self.reference(t), t))


def match_mv(model_v, transistor_v) -> float:
    """Largest |model - transistors| of two curves on the same points, in mV."""
    m = finite_array(model_v, "model output", min_len=1)
    x = finite_array(transistor_v, "transistor output", min_len=1)
    if m.size != x.size:
        raise ValueError(f"match_mv: {m.size} model points against {x.size} transistor points")
    return float(np.max(np.abs(m - x)) * 1e3)


def noise_rms_uv(freq, density, f_lo: float = 10.0, f_hi: float = 100e3) -> float:
    """sqrt of the integral of density² (V/sqrt(Hz)) from f_lo to f_hi, in uV (trapezoids on
    the simulated points, which must cover the band)."""
    f = finite_array(freq, "noise frequencies", min_len=2)
    s = finite_array(density, "noise density", min_len=2)
    lo, hi = finite_float(f_lo, "f_lo"), finite_float(f_hi, "f_hi")
    if f.size != s.size:
        raise ValueError(f"noise: {f.size} frequencies but {s.size} densities")
    if np.any(np.diff(f) <= 0) or np.any(s < 0):
        raise ValueError("noise: frequencies must rise and densities be >= 0")
    if not lo < hi:
        raise ValueError(f"noise: the band's low end {lo:g} Hz is not below its high end {hi:g} Hz")
    if f[0] > lo * (1 + 1e-9) or f[-1] < hi * (1 - 1e-9):
        raise ValueError(f"noise: the points {f[0]:g} to {f[-1]:g} Hz do not cover {lo:g} to {hi:g} Hz")
    # the band's ends, where no point lies on them, from the density linear in log f
    ends = np.interp(np.log([lo, hi]), np.log(f), s)
    inside = (f > lo) & (f < hi)
    band = np.concatenate(([lo], f[inside], [hi]))
    p = np.concatenate(([ends[0]], s[inside], [ends[1]])) ** 2
    return float(np.sqrt(np.sum(0.5 * (p[1:] + p[:-1]) * np.diff(band))) * 1e6)


def output_noise(s_ref, h_gain, s_gain, h_amp, s_amp):
    """VOUT's noise density from the blocks' own: the reference's density at VREF through the
    gain stage (|dVSREF/dVREF|), the gain stage's own at VSREF, both through the amplifier,
    and the amplifier's own at VOUT (all in V/sqrt(Hz) on one frequency grid)."""
    parts = [finite_array(x, name, min_len=2) for x, name in
             ((s_ref, "reference noise"), (h_gain, "gain stage transfer"), (s_gain, "gain stage noise"),
              (h_amp, "amplifier transfer"), (s_amp, "amplifier noise"))]
    if len({p.size for p in parts}) != 1:
        raise ValueError("output_noise: the spectra have different lengths")
    sr, hg, sg, ha, sa = parts
    return np.sqrt(ha**2 * (hg**2 * sr**2 + sg**2) + sa**2)
