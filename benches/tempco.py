from __future__ import annotations

import numpy as np

from common import circuit, check_live, main_guard, run, settings, BenchError
from model import measure
from model.trim import TARGET_V
from trim import ILOAD, trim_and_check

SWEEPS = [("hot", "27 125 7", 15), ("cold", "27 -40 -6.7", 11)]  # name, start stop step, points
PROBES = "v(vout) v(xdut.vref) v(xdut.xgain.vtop)"


def sweep(cfg: dict) -> tuple[int, float, np.ndarray, np.ndarray]:
    """Trim at 27 C, then VOUT, VREF and VTOP at the trimmed code from -40 to 125 C: the code,
    its output at 27 C, the temperatures in rising order and the rows (vout, vref, vtop)."""
    _, code, vcode, _ = trim_and_check(cfg)
    control = "\n".join(f"dc temp {span}\nwrdata tempco_{name}.txt {PROBES}" for name, span, _ in SWEEPS)
    run("tempco", f"{circuit(code, ILOAD)}\n{cfg['nodeset']}\n.control\n{control}\n.endc\n", cfg)
    temps, rows = [], []
    for name, _, count in SWEEPS:
        t, y = measure.read_wrdata(cfg["dir"] / f"tempco_{name}.txt", 6)
        if len(t) != count:
            raise BenchError(f"tempco: the {name} sweep has {len(t)} points, not {count}")
        if abs(t[0] - 27) > 1e-9 or abs(y[0, 0] - vcode) > 1e-5:
            raise BenchError(f"tempco: the {name} sweep starts at {t[0]} C, {y[0, 0]} V, not 27 C, {vcode} V")
        temps.extend(t[1:] if name == "cold" else t)
        rows.extend(y[1:] if name == "cold" else y)
    order = np.argsort(temps)
    temps, table = np.array(temps)[order], np.array(rows)[order]
    for t, (vout, vref, _) in zip(temps, table):
        check_live(vref, vout, f"tempco at {t:g} C")
    return code, vcode, temps, table


def main() -> None:
    cfg = settings()
    code, vcode, temps, table = sweep(cfg)
    for t, (vout, vref, vtop) in zip(temps, table):
        print(f"point temp={t:g} vout={vout:.6f} vref={vref:.6f} vtop={vtop:.6f}")
    print(f"code = {code}")
    print(f"error_mv = {abs(vcode - TARGET_V) * 1e3:.4f}")
    print(f"window_mv = {measure.window_mv(table[:, 0]):.4f}")
    print(f"vref_drift_mv = {measure.window_mv(table[:, 1]):.4f}")
    print(f"vtop_window_mv = {measure.window_mv(table[:, 2]):.4f}")


if __name__ == "__main__":
    main_guard(main)
