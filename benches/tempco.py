"""tempco bench (command): trimmed once at 27 C, then the output from -40 to 125 C.

The production trim runs at 27 C, 3.3 V, 1 mA (as in the trim bench: mid code, code from
model/trim.py, same mismatch draw); then, in the same draw, the operating point at that
code at eight temperatures from -40 to 125 C, 3.3 V, 1 mA.

Prints window_mv (peak-to-peak output), and both sides of the cancellation: vref_drift_mv
(peak-to-peak of VREF) and vtop_window_mv (peak-to-peak of VTOP, the divider's sum).
"""

from __future__ import annotations

from common import NODESET_INCLUDE, circuit, check_live, main_guard, op_lines, run, settings, values, BenchError
from model import measure
from trim import ILOAD, trim_and_check

TEMPS = [-40, -20, 0, 27, 50, 75, 100, 125]


def main() -> None:
    cfg = settings()
    vmid, code, vcode, _ = trim_and_check(cfg)
    control = "\n".join(op_lines(f"t{i}", t) for i, t in enumerate(TEMPS))
    got = values(run("tempco", f"{circuit(code, ILOAD)}\n{NODESET_INCLUDE}\n.control\n{control}\n.endc\n", cfg), "op")
    vout, vref, vtop = [], [], []
    for i, t in enumerate(TEMPS):
        try:
            point = [got[f"t{i}.{k}"] for k in ("vref", "vout", "vtop")]
        except KeyError as missing:
            raise BenchError(f"tempco: no value {missing} at {t} C") from None
        check_live(point[0], point[1], f"tempco at {t} C")
        vref.append(point[0])
        vout.append(point[1])
        vtop.append(point[2])
        print(f"point temp={t} vout={point[1]:.6f} vref={point[0]:.6f} vtop={point[2]:.6f}")
    if abs(vout[TEMPS.index(27)] - vcode) > 1e-6:
        raise BenchError(f"the 27 C point {vout[TEMPS.index(27)]} V differs from the trim run's {vcode} V")
    print(f"code = {code}")
    print(f"window_mv = {measure.window_mv(vout):.4f}")
    print(f"vref_drift_mv = {measure.window_mv(vref):.4f}")
    print(f"vtop_window_mv = {measure.window_mv(vtop):.4f}")


if __name__ == "__main__":
    main_guard(main)
