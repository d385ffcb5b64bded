from __future__ import annotations

import subprocess

import numpy as np

from common import ROOT, VTRIM, BenchError, check_live, main_guard, run, settings, trim_params
from model import stress
from model.trim import MID_CODE, TARGET_V, trim

# static pins during the test: four steps below mid code, so that TM's edges show
STATIC_CODE = 28
LOAD_MA = 1.0
CLOCK_HZ = 200e3

# TESTER SEQUENCE (us)
TM_RISE = 60.0          # TM raised with RSTN still high: the logic must hold mid code
RESET_1 = 70.0
VMID_WINDOW = (80.0, 88.0)
START_1 = 90.0
RESET_2 = 430.0         # RSTN after DONE
START_2 = 450.0         # three clocks after RSTN's release at the least: the logic leaves reset two clocks late
TM_DROP = 540.0         # TM toggled mid-search
TM_BACK = 570.0
TM_FALL = 600.0
STOP = 610.0
RESET_PULSE = 2.0
START_PULSE = 8.0       # START is synchronised: longer than a clock
SEARCH_US = 340.0       # six trials of 50 us and the synchroniser, with margin

SAVED = (["v(vout)", "v(done)", "v(xdut.cmp)", "v(xdut.tml)", "v(tm)", "v(rstn)", "v(start)"]
         + [f"v(d{k})" for k in range(5, -1, -1)])


def compile_logic(cfg: dict) -> None:
    """The search's RTL as an Icarus image in the run folder, for d_cosim."""
    done = subprocess.run(
        ["iverilog", "-g2012", "-o", str(cfg["dir"] / "gdr_sar.vvp"), str(ROOT / "rtl" / "gdr_sar.sv")],
        capture_output=True, text=True, timeout=120,
    )
    if done.returncode != 0:
        raise BenchError(f"iverilog failed: {(done.stdout + done.stderr).strip()[:400]}")


def pulse_pwl(level: float, at: list[float], width: float, idle_high: bool) -> str:
    """A pin idling high (or low) with pulses to the other level at the given times."""
    idle, active = (level, 0.0) if idle_high else (0.0, level)
    points = [(0.0, idle)]
    for t in at:
        points += [(t, idle), (t + 0.01, active), (t + width, active), (t + width + 0.01, idle)]
    return "pwl(" + " ".join(f"{t:g}u {v:g}" for t, v in points) + ")"


def tester(vdd: float) -> str:
    """The tester's pins: TM at the input's level, the logic's pins at 1.2 V, VTRIM at its target."""
    tm = (f"pwl(0 0 {TM_RISE}u 0 {TM_RISE + 0.1}u {vdd:g} {TM_DROP}u {vdd:g} {TM_DROP + 0.1}u 0 "
          f"{TM_BACK}u 0 {TM_BACK + 0.1}u {vdd:g} {TM_FALL}u {vdd:g} {TM_FALL + 0.1}u 0)")
    half = 0.5 / CLOCK_HZ
    return "\n".join([
        f"vtm tms 0 {tm}",
        "rtm tms tm 1k",
        f"vvtrim vtrim 0 dc {VTRIM}",
        f"vclk clk 0 pulse(0 1.2 20u 10n 10n {half - 10e-9:g} {2 * half:g})",
        f"vrstn rstn 0 {pulse_pwl(1.2, [RESET_1, RESET_2], RESET_PULSE, idle_high=True)}",
        f"vstart start 0 {pulse_pwl(1.2, [START_1, START_2], START_PULSE, idle_high=False)}",
    ])


def circuit(cfg: dict) -> str:
    pins = "\n".join(f"et{k} t{k}s 0 vin 0 {{b{k}}}\nrt{k} t{k}s t{k} 1k" for k in range(5, -1, -1))
    return f""".include {ROOT}/ip/geodrop.spice
.include {ROOT}/benches/sink.inc
.include {ROOT}/benches/sar_cosim.inc
{trim_params(STATIC_CODE)}
vsrc vsrc 0 pwl(0 0 10u {{vdd}})
rsrc vsrc vin 1
cvin vin 0 1n
xdut vin vout vout 0 t5 t4 t3 t2 t1 t0 tm vtrim clk rstn start d5 d4 d3 d2 d1 d0 done geodrop
xcl vout 0 cap_cmim w=258.2u l=258.2u
xload vout 0 il gdr_sink
vil il 0 dc {LOAD_MA:g}
{pins}
{tester(cfg['vdd'])}
"""


def simulate(cfg: dict) -> tuple[np.ndarray, dict[str, np.ndarray]]:
    body = (
        circuit(cfg)
        + f".control\nsave {' '.join(SAVED)} v(xdut.vref)\noption temp={cfg['temp']}\n"
        + f"tran 50n {STOP:g}u 0 200n\nset filetype=binary\nwrite sar.raw\n.endc\n"
    )
    run("sar", body, cfg)
    raw = cfg["dir"] / "sar.raw"
    names, table = stress.read_raw(raw)
    raw.unlink()
    column = {vector: table[:, i] for i, vector in enumerate(names)}
    missing = [s for s in SAVED + ["time", "v(xdut.vref)"] if s not in column]
    if missing:
        raise BenchError(f"sar.raw lacks {missing[:3]}")
    t = column["time"] * 1e6
    if t[-1] < STOP * (1 - 1e-6):
        raise BenchError(f"the transient stopped at {t[-1]:.3g} us")
    return t, column


def codes(column: dict[str, np.ndarray]) -> np.ndarray:
    """The code on D5..D0 at every time point, each pin read against half of VOUT."""
    half = 0.5 * column["v(vout)"]
    return sum((column[f"v(d{k})"] > half).astype(int) << k for k in range(6))


def code_at(t: np.ndarray, column: dict[str, np.ndarray], at_us: float) -> int:
    return int(codes(column)[min(np.searchsorted(t, at_us), len(t) - 1)])


def level_at(t: np.ndarray, column: dict[str, np.ndarray], name: str, at_us: float) -> bool:
    i = min(np.searchsorted(t, at_us), len(t) - 1)
    return bool(column[name][i] > 0.5 * column["v(vout)"][i])


def mean_between(t: np.ndarray, y: np.ndarray, start: float, end: float) -> float:
    inside = (t >= start) & (t <= end)
    if not np.any(inside):
        raise BenchError(f"no time point between {start} and {end} us")
    return float(np.mean(y[inside]))


def done_rise(t: np.ndarray, column: dict[str, np.ndarray], after: float) -> float:
    """The time DONE first rises after a start, within one search's time."""
    high = column["v(done)"] > 0.5 * column["v(vout)"]
    window = np.nonzero((t > after) & (t < after + SEARCH_US) & high)[0]
    if window.size == 0:
        raise BenchError(f"DONE did not rise within {SEARCH_US:g} us of the start at {after:g} us")
    return float(t[window[0]])


def trials(t: np.ndarray, column: dict[str, np.ndarray], start: float, done: float) -> list[tuple[int, float, bool]]:
    """Each trial of a search: its code, and VOUT and CMP just before the next code or DONE.
    A code held for under 1 us is the buffers' skew between two bits, not a trial."""
    code = codes(column)
    runs: list[list] = []
    for i in np.nonzero((t > start + 1.0) & (t <= done))[0]:
        if runs and runs[-1][0] == code[i]:
            runs[-1][2] = t[i]
        else:
            runs.append([int(code[i]), t[i], t[i]])
    held: list[list] = []
    for run in (r for r in runs if r[2] - r[1] >= 1.0):
        if held and held[-1][0] == run[0]:
            held[-1][2] = run[2]
        else:
            held.append(run)
    found = []
    for trial, _, end in held:
        vout = mean_between(t, column["v(vout)"], end - 1.5, end - 0.5)
        found.append((trial, vout, level_at(t, column, "v(xdut.cmp)", end - 0.5)))
    return found


def write_wave(cfg: dict, t: np.ndarray, column: dict[str, np.ndarray]) -> None:
    """The tester's pins, DONE, the code and VOUT on a 0.5 us grid, for the datasheet's plot."""
    grid = np.arange(0.0, STOP, 0.5)
    held = codes(column)[np.minimum(np.searchsorted(t, grid), len(t) - 1)]
    rows = [grid] + [np.interp(grid, t, column[f"v({n})"]) for n in ("vout", "tm", "rstn", "start", "done")]
    np.savetxt(cfg["dir"] / "sar_wave.txt", np.column_stack(rows + [held]), fmt="%.6g",
               header="time_us vout tm rstn start done code")


def main() -> None:
    cfg = settings()
    compile_logic(cfg)
    t, column = simulate(cfg)
    vout = column["v(vout)"]
    i = np.searchsorted(t, TM_RISE) - 1
    check_live(column["v(xdut.vref)"][i], vout[i], "sar before TM rises")

    # first search, from TM raised before RSTN
    held = code_at(t, column, TM_RISE + 5.0)
    vmid = mean_between(t, vout, *VMID_WINDOW)
    done_1 = done_rise(t, column, START_1)
    code = code_at(t, column, done_1 + 5.0)
    vtrimmed = mean_between(t, vout, done_1 + 15.0, done_1 + 25.0)
    for k, (trial, level, high) in enumerate(trials(t, column, START_1, done_1)):
        print(f"note: trial {k + 1} code {trial:06b} VOUT {level:.5f} V, CMP {'high' if high else 'low'}")
    production = trim(vmid).code

    # RSTN after DONE, then TM toggled mid-search
    after_reset = code_at(t, column, RESET_2 + RESET_PULSE + 3.0)
    running = code_at(t, column, TM_DROP - 1.0)
    tm_low = code_at(t, column, TM_DROP + 5.0)
    vstatic = mean_between(t, vout, TM_BACK - 10.0, TM_BACK - 1.0)
    tm_back = code_at(t, column, TM_BACK + 5.0)

    write_wave(cfg, t, column)
    test_mode = (t >= TM_RISE) & (t <= TM_FALL + 0.1)
    print(f"held_code = {held}")
    print(f"code = {code}")
    for k in range(5, -1, -1):
        print(f"bit{k} = {(code >> k) & 1}")
    print(f"search_us = {done_1 - START_1:.2f}")
    print(f"vmid_v = {vmid:.5f}")
    print(f"vout_v = {vtrimmed:.5f}")
    print(f"error_mv = {abs(vtrimmed - TARGET_V) * 1e3:.3f}")
    print(f"production_code = {production}")
    print(f"code_step = {abs(code - production)}")
    print(f"reset_code = {after_reset}")
    print(f"running_code = {running}")
    print(f"tm_low_code = {tm_low}")
    print(f"static_v = {vstatic:.5f}")
    print(f"tm_back_code = {tm_back}")
    print(f"tm_min_v = {float(np.min(vout[test_mode])):.5f}")
    print(f"tm_max_v = {float(np.max(vout[test_mode])):.5f}")
    wrong = [name for name, value in (("held", held), ("reset", after_reset), ("tm_low", tm_low),
                                      ("tm_back", tm_back)) if value != MID_CODE]
    # the second search must be past its first trial when TM falls, or the case proves nothing
    print(f"mid_code_misses = {len(wrong) + int(running == MID_CODE)}")


if __name__ == "__main__":
    main_guard(main)
