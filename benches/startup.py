from __future__ import annotations

import argparse

import numpy as np

from common import circuit, check_live, main_guard, run, settings, BenchError
from model import measure
from trim import trim_and_check

REACH_V = 1.14
SETTLE = 0.02


def main() -> None:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--ramp-us", type=float, required=True, help="supply ramp time in us")
    args = parser.parse_args()
    if not args.ramp_us > 0:
        raise ValueError("--ramp-us must be positive")
    cfg = settings()
    _, code, _, _ = trim_and_check(cfg)
    ramp = args.ramp_us * 1e-6
    stop = ramp + 150e-6
    # largest time step: 1/500 of a short ramp (20 ns for 10 us; with 50 ns the -40 C ramp
    # stalled at VIN = 0.9 V: design-notes.md), 0.5 us for a slow one (2 us stalled at
    # VIN = 0.86 V as the reference starts)
    step = min(ramp / 500, 0.2e-6) if args.ramp_us <= 100 else 0.5e-6
    body = (
        circuit(code, "dc 0.1", vin=f"pwl(0 0 {ramp:g} {{vdd}})")
        + f".control\nsave v(vout) v(xdut.vref)\noption temp={cfg['temp']}\n"
        + f"tran {step / 4:g} {stop:g} 0 {step:g}\n"
        + "wrdata startup_wave.txt v(vout) v(xdut.vref)\n.endc\n"
    )
    run("startup", body, cfg)
    t, y = measure.read_wrdata(cfg["dir"] / "startup_wave.txt", 4)
    vout, vref = y[:, 0], y[:, 1]
    check_live(vref[-1], vout[-1], "startup at the end of the run")
    peak = float(np.max(vout))
    above = np.nonzero(vout >= REACH_V)[0]
    if above.size == 0:
        raise BenchError(f"VOUT never reached {REACH_V} V (highest {peak:.4f} V)")
    i = above[0]
    # linear interpolation of the crossing between samples i-1 and i
    t_reach = t[i] if i == 0 else t[i - 1] + (REACH_V - vout[i - 1]) * (t[i] - t[i - 1]) / (vout[i] - vout[i - 1])
    outside = np.nonzero(np.abs(vref - vref[-1]) > SETTLE * vref[-1])[0]
    t_ref = 0.0 if outside.size == 0 else t[min(outside[-1] + 1, len(t) - 1)]
    print(f"code = {code}")
    print(f"reach_us = {t_reach * 1e6:.3f}")
    print(f"peak_v = {peak:.5f}")
    print(f"ref_us = {t_ref * 1e6:.3f}")


if __name__ == "__main__":
    main_guard(main)
