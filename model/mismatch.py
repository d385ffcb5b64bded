"""Geodrop's trimmed window over mismatch, from each block's own mismatch samples."""

from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from .geodrop import T_TRIM, Divider, ErrorAmp, Reference, Tap
from .measure import finite_array
from .trim import MID_CODE, TARGET_V, trim

WINDOW_MV = 30.0
STRETCH_MV = 15.0
ACCURACY_MV = 8.0


@dataclass(frozen=True)
class BlockDraws:
    """The nominal blocks and, for each block, its samples' deviations from them on the
    temperature grid (rows are samples):

        dvref  VREF(T) of the reference
        dvtop  VTOP(T) of the gain stage at the nominal VREF(T)
        dtap   the mid-code tap's ratio, relative
        dvout  VOUT(T) of the error amplifier at VSREF = 1.2 V
    """

    temp: np.ndarray
    ref: Reference
    divider: Divider
    tap: Tap
    amp: ErrorAmp
    dvref: np.ndarray
    dvtop: np.ndarray
    dtap: np.ndarray
    dvout: np.ndarray

    def __post_init__(self):
        n = np.size(self.temp)
        for name in ("dvref", "dvtop", "dtap", "dvout"):
            raw = getattr(self, name)
            if raw is None or isinstance(raw, (str, bytes)) or np.asarray(raw).dtype.kind not in "fiu":
                raise ValueError(f"BlockDraws.{name}: need at least 2 finite rows of {n} temperatures, got {raw!r}")
            d = np.asarray(raw, dtype=float)
            if d.ndim != 2 or d.shape[1] != n or d.shape[0] < 2 or not np.all(np.isfinite(d)):
                raise ValueError(f"BlockDraws.{name}: need at least 2 finite rows of {n} temperatures")
        if not np.any(np.isclose(self.temp, T_TRIM)):
            raise ValueError(f"BlockDraws: the temperature grid must hold {T_TRIM} C")

    @classmethod
    def from_samples(cls, ref, divider, tap, amp, samples) -> "BlockDraws":
        """samples: (Reference, Divider, ErrorAmp) of each block sample."""
        if samples is None or isinstance(samples, (str, bytes)) or len(samples) < 2:
            raise ValueError(f"BlockDraws: need a list of at least 2 samples, got {samples!r}")
        for sample in samples:
            if not (isinstance(sample, tuple) and len(sample) == 3 and isinstance(sample[0], Reference)
                    and isinstance(sample[1], Divider) and isinstance(sample[2], ErrorAmp)):
                raise ValueError(f"BlockDraws: a sample must be (Reference, Divider, ErrorAmp), got {sample!r}")
        t = np.asarray(ref.temp, dtype=float)
        vref = ref(t)
        vtop = divider.vtop_at(vref, t)
        r_mid = np.asarray(divider.r_mid, dtype=float)
        vout = amp.vout_at(TARGET_V, t)
        rows = {"dvref": [], "dvtop": [], "dtap": [], "dvout": []}
        for s_ref, s_div, s_amp in samples:
            if any(np.shape(x.temp) != t.shape or not np.allclose(x.temp, t) for x in (s_ref, s_div, s_amp)):
                raise ValueError("BlockDraws: a sample lies on another temperature grid")
            rows["dvref"].append(s_ref(t) - vref)
            rows["dvtop"].append(s_div.vtop_at(vref, t) - vtop)
            rows["dtap"].append(np.asarray(s_div.r_mid, dtype=float) / r_mid - 1)
            rows["dvout"].append(s_amp.vout_at(TARGET_V, t) - vout)
        return cls(t, ref, divider, tap, amp, **{k: np.array(v) for k, v in rows.items()})

    def draw(self, name: str, count: int, rng: np.random.Generator) -> np.ndarray:
        """count Gaussian draws with the samples' second moment about nominal: z·D/sqrt(N)."""
        d = np.asarray(getattr(self, name), dtype=float)
        return rng.standard_normal((count, d.shape[0])) @ d / np.sqrt(d.shape[0])

    def spreads(self) -> dict[str, float]:
        """Standard deviation about nominal at 27 C, and of the change from -40 to 125 C, in mV."""
        i = int(np.argmin(np.abs(self.temp - T_TRIM)))
        out = {}
        for name, scale in (("dvref", 1e3), ("dvtop", 1e3), ("dvout", 1e3), ("dtap", 1e3 * TARGET_V)):
            d = np.asarray(getattr(self, name), dtype=float) * scale
            out[f"{name[1:]}_sd_mv"] = float(np.sqrt(np.mean(d[:, i] ** 2)))
            out[f"{name[1:]}_drift_sd_mv"] = float(np.sqrt(np.mean((d[:, -1] - d[:, 0]) ** 2)))
        return out


def trimmed_windows(draws: BlockDraws, count: int, rng: np.random.Generator):
    """The production trim and the window over temperature of count model parts:
    (window in mV, |VOUT(27 C) - 1.2 V| in mV, code) for each part."""
    if not isinstance(draws, BlockDraws):
        raise ValueError(f"trimmed_windows: draws must be BlockDraws, got {draws!r}")
    if isinstance(count, (bool, np.bool_)) or not isinstance(count, (int, np.integer)) or count < 1:
        raise ValueError(f"trimmed_windows: count must be a positive integer, got {count!r}")
    if not callable(getattr(rng, "standard_normal", None)):
        raise ValueError(f"trimmed_windows: rng must be a numpy random generator, got {rng!r}")
    t = draws.temp
    i = int(np.argmin(np.abs(t - T_TRIM)))
    vref = draws.ref(t) + draws.draw("dvref", count, rng)
    vtop = draws.divider.vtop_at(vref, t) + draws.draw("dvtop", count, rng)
    tapped = draws.divider.tap_drift(t) * (1 + draws.draw("dtap", count, rng)) * vtop
    offset = draws.amp.vout_at(0.0, t) + draws.draw("dvout", count, rng)
    gain = draws.amp.gain(t)
    ratios = np.asarray(draws.tap.ratio, dtype=float)
    vmid = offset[:, i] + gain[i] * ratios[MID_CODE] * tapped[:, i]
    codes = np.array([trim(v).code for v in vmid])
    vout = offset + gain * ratios[codes][:, None] * tapped
    window = (vout.max(axis=1) - vout.min(axis=1)) * 1e3
    error = np.abs(vout[:, i] - TARGET_V) * 1e3
    return window, error, codes


def yield_table(window, error) -> list[str]:
    """Figures of the model parts: the share within the window and accuracy limits, and the
    window's mean, spread and tail."""
    w = finite_array(window, "windows", min_len=2)
    e = finite_array(error, "trim errors", min_len=2)
    if w.size != e.size:
        raise ValueError(f"yield_table: {w.size} windows but {e.size} errors")
    if np.any(w < 0) or np.any(e < 0):
        raise ValueError("yield_table: a window or an error is negative")
    good = (w <= WINDOW_MV) & (e <= ACCURACY_MV)
    return [
        f"yield_pct = {100 * np.mean(good):.3f}",
        f"stretch_yield_pct = {100 * np.mean(good & (w <= STRETCH_MV)):.3f}",
        f"window_mean_mv = {np.mean(w):.4f}",
        f"window_sd_mv = {np.std(w):.4f}",
        f"window_p999_mv = {np.quantile(w, 0.999):.4f}",
        f"window_max_mv = {np.max(w):.4f}",
        f"error_max_mv = {np.max(e):.4f}",
    ]
