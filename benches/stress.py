from __future__ import annotations

from pathlib import Path

import numpy as np

from common import ROOT, check_live, circuit, main_guard, run, settings, BenchError
from model import stress

RAMP = 10e-6
STOP = 220e-6
# steady windows: 0.1 mA after the ramp, 5 mA, 0.1 mA again (start-up is done by 50 us)
WINDOWS = [(100e-6, 120e-6, "0.1 mA"), (150e-6, 170e-6, "5 mA"), (200e-6, 220e-6, "0.1 mA after 5 mA")]
LOAD = "pwl(0 0.1 120u 0.1 121u 5 170u 5 171u 0.1)"
# mid code and its complement on the pins, then test mode (TM at VIN, the selectors on the
# logic's reset code 100000) with the pins at the complement: every trim bit and selector
# is seen in both states
RUNS = [(32, False), (31, False), (31, True)]
RATING_V = 3.3
PINS = ["vin", "vout", "vout", "0", "t5", "t4", "t3", "t2", "t1", "t0", "tm", "vtrim", "clk", "rstn", "start",
        "d5", "d4", "d3", "d2", "d1", "d0", "done"]


def devices(cfg: dict) -> list[stress.Mos]:
    """Every MOS of the regulator as the deck instantiates it (xdut), with its nets."""
    text = Path(cfg["netlist"]).read_text() + (ROOT / "ip" / "geodrop.spice").read_text()
    found = stress.flatten(stress.parse_subckts(text), "geodrop", PINS, "xdut")
    if not found:
        raise BenchError("no MOS device in the netlist")
    return found


def simulate(cfg: dict, code: int, test_mode: bool, mos: list[stress.Mos]) -> tuple[np.ndarray, dict[str, np.ndarray]]:
    nets = sorted({n for dev in mos for n in (dev.d, dev.g, dev.s, dev.b)} - stress.GROUND)
    saves = [f"v({n})" for n in nets] + ["v(xdut.vref)"]
    save_lines = "\n".join("save " + " ".join(saves[i:i + 16]) for i in range(0, len(saves), 16))
    name = f"stress_{code}" + ("_test" if test_mode else "")
    body = (
        circuit(code, LOAD, vin=f"pwl(0 0 {RAMP:g} {{vdd}})", test_mode=test_mode)
        + f".control\n{save_lines}\noption temp={cfg['temp']}\n"
        + f"tran 5n {STOP:g} 0 20n\nset filetype=binary\nwrite {name}.raw\n.endc\n"
    )
    run(name, body, cfg)
    raw = cfg["dir"] / f"{name}.raw"
    names, table = stress.read_raw(raw)
    raw.unlink()
    if names[0] != "time":
        raise BenchError(f"{name}.raw: first vector {names[0]!r}, not time")
    column = {vector: table[:, i] for i, vector in enumerate(names)}
    missing = [s for s in saves if s not in column]
    if missing:
        raise BenchError(f"{name}.raw lacks {missing[:3]}")
    t = column["time"]
    if t[-1] < STOP * (1 - 1e-6):
        raise BenchError(f"{name}: the transient stopped at {t[-1]:.3g} s")
    volts = {n: column[f"v({n})"] for n in nets}
    for g in stress.GROUND:
        volts[g] = np.zeros_like(t)
    for start, end, label in WINDOWS:
        i = np.searchsorted(t, end) - 1
        check_live(column["v(xdut.vref)"][i], column["v(vout)"][i], f"{name} at {label}")
    return t, volts


def describe(dev: stress.Mos) -> str:
    return (f"{dev.name} ({dev.kind}MOS W {dev.w * 1e6:g} um L {dev.l * 1e6:g} um, "
            f"d {dev.d} g {dev.g} s {dev.s} b {dev.b})")


def main() -> None:
    cfg = settings()
    mos = devices(cfg)
    worst_steady = (0.0, None, "")
    worst_transient = (0.0, None, "")
    longest = (0.0, "")
    peak_by_device = {dev.name: 0.0 for dev in mos}
    for code, test_mode in RUNS:
        t, volts = simulate(cfg, code, test_mode, mos)
        where = f"code {code}" + (" in test mode" if test_mode else "")
        steady = np.zeros_like(t, dtype=bool)
        for start, end, _ in WINDOWS:
            steady |= (t >= start) & (t <= end)
        for dev in mos:
            v = stress.gate_stress(dev.kind, volts[dev.d], volts[dev.g], volts[dev.s], volts[dev.b])
            peak = float(np.max(v))
            peak_by_device[dev.name] = max(peak_by_device[dev.name], peak)
            held = float(np.max(v[steady]))
            if held > worst_steady[0]:
                worst_steady = (held, dev, where)
            if peak > worst_transient[0]:
                worst_transient = (peak, dev, f"{where} at {t[int(np.argmax(v))] * 1e6:.2f} us")
            over = stress.time_above(t, v, RATING_V)
            if over > longest[0]:
                longest = (over, dev.name)
    short = stress.short_devices(mos, peak_by_device)
    print(f"note: {len(mos)} MOS devices, runs {RUNS} (code, test mode), supply {cfg['vdd']:g} V, {cfg['temp']:g} C")
    for label, (_, dev, where) in (("steady", worst_steady), ("transient", worst_transient)):
        if dev is not None:
            print(f"note: {label} worst {describe(dev)}, {where}")
    if longest[1]:
        print(f"note: longest above {RATING_V} V {longest[1]}")
    for name in short:
        print(f"note: under the rated length and above 2.7 V: {name} ({peak_by_device[name]:.3f} V)")
    print(f"steady_v = {worst_steady[0]:.4f}")
    print(f"transient_v = {worst_transient[0]:.4f}")
    print(f"over_us = {longest[0] * 1e6:.3f}")
    print(f"short_count = {len(short)}")


if __name__ == "__main__":
    main_guard(main)
