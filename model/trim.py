"""Geodrop production trim: the six-bit ratiometric tap and the code search.

The trim string runs from VTOP to GND; VSREF is a tap on it, and the output
follows VSREF.  Bit k (T5 = MSB .. T0) owns a segment of 2**k units above the
tap and one of 2**k units below it.  The bit shorts one and its complement
shorts the other, so the string's total stays constant.  Each switch is sized
so its on-resistance is eps times the segment it shorts.  In units u:

    R_below(code) = RB0 + eps*63 + (1 - eps)*code
    R_total       = RA0 + RB0 + 63*(1 + eps)
    r(code)       = R_below(code) / R_total

RB0 and RA0 are the fixed parts below and above the tap.  Code 32 (100000) is
the mid code.

Production trim (27 C): measure Vmid, the output at code 32, and choose the
code in 0..63 whose predicted output

    V(code) = Vmid * r(code) / r(32)

lies nearest TARGET_V.  The prediction is a ratio of resistances of one string
times a measured voltage; it never divides by a nominal LSB, so a part whose
Vmid is off scales its own step with it.

Ties: when two codes are equally near the target (within TIE_REL of a step),
the lower code is chosen.

Clamping: when the best code is 0 or 63 and the target lies beyond that end's
output by more than half of the end step, the result is clamped; the returned
TrimResult says so (clamped=True and a message), it does not raise.

On-die search (test mode): the tester applies VTRIM = SEARCH_TARGET_V, and a
successive-approximation search keeps each trial bit, MSB first, while the
output is below VTRIM.  It ends on the highest code below VTRIM, so its error
is at most one step less LSB/2, plus the step's spread and the comparator's
offset (search()).

Command line (from the repository root):
    python3 -m model.trim VMID
prints "code = N", "predicted_v = X" and "clamped = 0/1"; a bad VMID exits
with status 2 and a message on stderr.
"""

from __future__ import annotations

import math
import numbers
import sys
from dataclasses import dataclass
from typing import Mapping

import numpy as np

from .measure import finite_float, parse_number

N_BITS = 6
CODE_MIN = 0
CODE_MAX = 2**N_BITS - 1  # 63
MID_CODE = 32  # 100000
TARGET_V = 1.200
TIE_REL = 1e-9  # errors closer than this fraction of a step count as a tie
# The on-die search's target: 1.200 V plus half the typical LSB (trim_lsb 6.33 mV at tt)
SEARCH_TARGET_V = 1.2032


@dataclass(frozen=True)
class Segments:
    """Trim string segment counts, in units u of rhigh."""

    ra0: float  # fixed part above the tap
    rb0: float  # fixed part below the tap
    eps: float  # switch on-resistance / the segment it shorts

    def __post_init__(self):
        for name in ("ra0", "rb0", "eps"):
            v = getattr(self, name)
            if isinstance(v, bool) or not isinstance(v, numbers.Real) or not math.isfinite(v):
                raise ValueError(f"Segments.{name} must be a finite number, got {v!r}")
        if self.ra0 < 0 or self.rb0 < 0:
            raise ValueError(f"Segments: ra0 and rb0 must be >= 0, got ra0={self.ra0!r}, rb0={self.rb0!r}")
        if not 0 <= self.eps < 1:
            raise ValueError(f"Segments.eps must lie in [0, 1), got {self.eps!r}")


# The design's trim string, as drawn in ip/gdr_gain.spice (RA0 = 78 u, RB0 = 156 u,
# switches at 2% of their segments).  Change both together.
DESIGN = Segments(ra0=78.0, rb0=156.0, eps=0.0067)


def as_segments(seg) -> Segments:
    """A Segments from a Segments or a mapping with keys ra0, rb0, eps."""
    if isinstance(seg, Segments):
        return seg
    if isinstance(seg, Mapping):
        keys = {"ra0", "rb0", "eps"}
        if set(seg) != keys:
            raise ValueError(f"segments mapping needs exactly the keys {sorted(keys)}, got {sorted(seg)}")
        return Segments(ra0=seg["ra0"], rb0=seg["rb0"], eps=seg["eps"])
    raise ValueError(f"expected Segments or a mapping, got {seg!r}")


def _codes(code) -> np.ndarray:
    c = np.asarray(code)
    if c.dtype.kind not in "iu" or c.dtype == np.bool_:
        raise ValueError(f"trim code must be an integer in {CODE_MIN}..{CODE_MAX}, got {code!r}")
    if np.any(c < CODE_MIN) or np.any(c > CODE_MAX):
        raise ValueError(f"trim code out of range {CODE_MIN}..{CODE_MAX}: {code!r}")
    return c.astype(float)


def r_below(code, seg=DESIGN):
    """R_below(code) = RB0 + eps*63 + (1 - eps)*code, in units."""
    s = as_segments(seg)
    return s.rb0 + s.eps * CODE_MAX + (1.0 - s.eps) * _codes(code)


def r_total(seg=DESIGN) -> float:
    """R_total = RA0 + RB0 + 63*(1 + eps), in units; the same for every code."""
    s = as_segments(seg)
    return s.ra0 + s.rb0 + CODE_MAX * (1.0 + s.eps)


def ratio(code, seg=DESIGN):
    """Tap ratio r(code) = R_below(code) / R_total (a float, or an array for an array of codes)."""
    r = r_below(code, seg) / r_total(seg)
    return float(r) if np.ndim(r) == 0 else r


def check_vmid(vmid) -> float:
    """Vmid as a positive finite float, else a ValueError saying what is wrong.

    A numeric string ("1.23", as from the command line) is read; any other
    string, None, bool, NaN, infinity, zero or a negative value raises.
    """
    if vmid is None:
        raise ValueError("Vmid is missing (None): measure the output at code 32 first")
    if isinstance(vmid, str):
        v = parse_number(vmid, "Vmid")
    else:
        v = finite_float(vmid, "Vmid")
    if v <= 0:
        raise ValueError(f"Vmid must be a positive voltage, got {v!r} V")
    return v


def predicted_outputs(vmid, seg=DESIGN) -> np.ndarray:
    """V(code) = Vmid * r(code) / r(32) for every code 0..63 (index = code)."""
    v = check_vmid(vmid)
    codes = np.arange(CODE_MIN, CODE_MAX + 1)
    return v * ratio(codes, seg) / ratio(MID_CODE, seg)


def code_bits(code: int) -> str:
    """The code as T5..T0, e.g. 32 -> '100000'."""
    _codes(code)
    return format(int(code), f"0{N_BITS}b")


@dataclass(frozen=True)
class TrimResult:
    code: int  # chosen code, 0..63
    predicted_v: float  # Vmid * r(code) / r(32)
    clamped: bool  # target beyond the reachable range by more than half a step
    message: str
    vmid_v: float
    target_v: float

    @property
    def bits(self) -> str:
        return code_bits(self.code)

    @property
    def error_mv(self) -> float:
        """Predicted output less the target, in mV."""
        return (self.predicted_v - self.target_v) * 1e3


def trim(vmid, target_v: float = TARGET_V, seg=DESIGN) -> TrimResult:
    """Choose the code whose Vmid * r(code) / r(32) lies nearest target_v.

    Ties go to the lower code.  Out-of-range targets clamp to code 0 or 63 with
    clamped=True and a message.  Bad Vmid raises ValueError (see check_vmid).
    """
    v = check_vmid(vmid)
    t = finite_float(target_v, "target_v")
    if t <= 0:
        raise ValueError(f"target_v must be positive, got {t!r} V")
    out = predicted_outputs(v, seg)
    err = np.abs(out - t)
    step_lo = out[CODE_MIN + 1] - out[CODE_MIN]
    step_hi = out[CODE_MAX] - out[CODE_MAX - 1]
    tol = TIE_REL * min(step_lo, step_hi)
    # First index within tol of the least error: the lower code wins a tie.
    code = int(np.flatnonzero(err <= err.min() + tol)[0])
    pred = float(out[code])

    clamped = False
    if code == CODE_MIN and t < out[CODE_MIN] - step_lo / 2:
        clamped = True
        message = (
            f"clamped to code {CODE_MIN}: target {t:.6f} V is {(out[CODE_MIN] - t) * 1e3:.3f} mV below "
            f"the lowest reachable output {out[CODE_MIN]:.6f} V (Vmid {v:.6f} V is too high to trim)"
        )
    elif code == CODE_MAX and t > out[CODE_MAX] + step_hi / 2:
        clamped = True
        message = (
            f"clamped to code {CODE_MAX}: target {t:.6f} V is {(t - out[CODE_MAX]) * 1e3:.3f} mV above "
            f"the highest reachable output {out[CODE_MAX]:.6f} V (Vmid {v:.6f} V is too low to trim)"
        )
    else:
        message = (
            f"code {code} ({code_bits(code)}): predicted {pred:.6f} V, "
            f"{(pred - t) * 1e3:+.3f} mV from the target {t:.6f} V"
        )
    return TrimResult(code=code, predicted_v=pred, clamped=clamped, message=message, vmid_v=v, target_v=t)


def search(vout_of_code, vtrim: float = SEARCH_TARGET_V, offset: float = 0.0) -> int:
    """The on-die successive-approximation search: MSB first, each trial bit kept when the
    output at the trial code is below VTRIM plus the comparator's input offset.  On a
    monotonic output it ends on the highest code below VTRIM + offset (0 if there is none)."""
    target = finite_float(vtrim, "vtrim") + finite_float(offset, "offset")
    code = 0
    for k in range(N_BITS - 1, -1, -1):
        trial = code | (1 << k)
        if finite_float(vout_of_code(trial), f"output at code {trial}") < target:
            code = trial
    return code


def main(argv=None) -> int:
    args = sys.argv[1:] if argv is None else list(argv)
    if len(args) != 1:
        print("usage: python3 -m model.trim VMID   (Vmid: output at code 32, in V)", file=sys.stderr)
        return 2
    try:
        res = trim(args[0])
    except ValueError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    print(f"code = {res.code}")
    print(f"predicted_v = {res.predicted_v:.6f}")
    print(f"clamped = {int(res.clamped)}")
    if res.clamped:
        print(f"warning: {res.message}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())

