"""tempco bench (command): trimmed once at 27 C, then the output from -40 to 125 C.

The production trim runs at 27 C, 3.3 V, 1 mA (as in the trim bench: mid code, code from
model/trim.py, same mismatch draw); then, in the same draw and at that code, 3.3 V, 1 mA,
two DC sweeps of temperature, each starting at 27 C: up to 125 C in 7 C steps, down to
-40 C in 6.7 C steps (26 points).  Each point starts from the last one's solution: separate
operating points far from 27 C failed to converge in a third of the mismatch samples
(design-notes.md).

Prints window_mv (peak-to-peak output), and both sides of the cancellation: vref_drift_mv
(peak-to-peak of VREF) and vtop_window_mv (peak-to-peak of VTOP, the divider's sum).
"""

from __future__ import annotations

import numpy as np

from common import circuit, check_live, main_guard, run, settings, BenchError
from model import measure
from trim import ILOAD, trim_and_check

SWEEPS = [("hot", "27 125 7", 15), ("cold", "27 -40 -6.7", 11)]  # name, start stop step, points
PROBES = "v(vout) v(xdut.vref) v(xdut.xgain.vtop)"


def main() -> None:
    cfg = settings()
    vmid, code, vcode, _ = trim_and_check(cfg)
    control = "\n".join(f"dc temp {span}\nwrdata tempco_{name}.txt {PROBES}" for name, span, _ in SWEEPS)
    run("tempco", f"{circuit(code, ILOAD)}\n{cfg['nodeset']}\n.control\n{control}\n.endc\n", cfg)
    temps, rows = [], []
    for name, _, count in SWEEPS:
        t, y = measure.read_wrdata(cfg["dir"] / f"tempco_{name}.txt", 6)
        if len(t) != count:
            raise BenchError(f"tempco: the {name} sweep has {len(t)} points, not {count}")
        if abs(t[0] - 27) > 1e-9 or abs(y[0, 0] - vcode) > 1e-5:
            raise BenchError(f"tempco: the {name} sweep starts at {t[0]} C, {y[0, 0]} V, not 27 C, {vcode} V")
        temps.extend(t)
        rows.extend(y)
    for t, (vout, vref, vtop) in sorted(zip(temps, rows), key=lambda p: p[0]):
        check_live(vref, vout, f"tempco at {t:g} C")
        print(f"point temp={t:g} vout={vout:.6f} vref={vref:.6f} vtop={vtop:.6f}")
    table = np.array(rows)
    print(f"code = {code}")
    print(f"window_mv = {measure.window_mv(table[:, 0]):.4f}")
    print(f"vref_drift_mv = {measure.window_mv(table[:, 1]):.4f}")
    print(f"vtop_window_mv = {measure.window_mv(table[:, 2]):.4f}")


if __name__ == "__main__":
    main_guard(main)
