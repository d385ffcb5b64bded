"""Generator of the datasheet's transistor plots, doc/plots/{trim,loadstep,loop,startup,noise,sar}.png,
from the benches of signoff/geodrop.toml at tt, 3.3 V, 27 C (extracted reference and gain stage).

Each bench runs through signoff.  A deck bench's own deck (run.sp in its run folder, with the
models, nodeset and cells) is then run again from a copy in build/plots/ with a wrdata line
added before .endc; the command benches (trim, loadstep, startup) leave their data in their run folder."""

from __future__ import annotations

import os
import re
import subprocess
import sys

import numpy as np

from plotting import ROOT, plt, save
from matplotlib.ticker import LogLocator, NullFormatter, ScalarFormatter  # noqa: E402  (after plotting's check)

sys.path.insert(0, str(ROOT / "benches"))
from common import _ERROR  # noqa: E402  (the error lines every Geodrop bench rejects)
from model.trim import MID_CODE  # noqa: E402

GENERATOR = "doc/plots/datasheet.py"
SIM = "signoff sim signoff/geodrop.toml {} --corner tt --samples 0"
RUN_LINE = re.compile(r"\w+=(?!none)[^,\s]+(, \w+=(?!none)[^,\s]+)*")
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$", re.M)


def fail(why: str) -> None:
    sys.exit(f"{GENERATOR}: {why}")


def figures(text: str, names: list[str], where: str) -> dict[str, float]:
    """The 'name = number' lines of a log; each of NAMES must be there and finite."""
    got = {}
    for name, value in FIGURE.findall(text):
        try:
            got[name] = float(value)
        except ValueError:
            fail(f"{where}: {name} = {value!r} is not a number")
    bad = [n for n in names if not np.isfinite(got.get(n, np.nan))]
    if bad:
        fail(f"{where}: no figure {', '.join(bad)}")
    return got


def bench(name: str, *at: str) -> tuple[str, list]:
    """Run a bench at tt (with --at AT each); return its command and its run folders."""
    command = SIM.format(name) + "".join(f" --at {a}" for a in at)
    print(command, file=sys.stderr)
    done = subprocess.run(command.split(), cwd=ROOT, capture_output=True, text=True)
    folders = sorted((ROOT / "build" / "signoff" / f"geodrop.sim.{name}" / "spec" / name).glob("tt*"))
    # signoff exits 1 also where a row misses its limit (pending rows), so each run's line,
    # "BENCH tt ...: name=number, ...", is judged: a failed run prints its fault there instead
    runs = [line.split(": ", 1) for line in done.stdout.splitlines() if line.startswith(f"{name} tt")]
    if not folders or not runs or not all(len(run) == 2 and RUN_LINE.fullmatch(run[1]) for run in runs):
        fail(f"{command} failed (exit {done.returncode})\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return command, folders


def rerun(folder, tag: str, vectors: str, before: str = "", save_too: str = "") -> tuple[np.ndarray, str]:
    """Run a copy of FOLDER/run.sp in build/plots/TAG with 'BEFORE; wrdata FILE VECTORS' just
    before .endc (SAVE_TOO added to the deck's save line); return the data's columns and the log."""
    if not (folder / "run.sp").is_file():
        fail(f"{folder}/run.sp is missing")
    deck = (folder / "run.sp").read_text()
    scratch = ROOT / "build" / "plots" / tag
    scratch.mkdir(parents=True, exist_ok=True)
    data = scratch / "data.txt"
    data.unlink(missing_ok=True)
    if deck.count("\n.endc\n") != 1:
        fail(f"{folder}/run.sp: not one .endc")
    if save_too:
        deck, n = re.subn(r"^(save .*)$", rf"\1 {save_too}", deck, count=1, flags=re.M)
        if n != 1:
            fail(f"{folder}/run.sp: no save line to add {save_too} to")
    deck = deck.replace("\n.endc\n", f"\n{before}\nwrdata {data} {vectors}\n.endc\n")
    (scratch / "run.sp").write_text(deck)
    # ngspice as signoff runs it: its start-up file (the kit's OSDI models), in the run folder
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder.parents[2] / "spice"), PDK="ihp-sg13g2",
               OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", str(scratch / "run.sp")], cwd=folder, env=env,
                          capture_output=True, text=True, timeout=1800)
    log = done.stdout + done.stderr
    (scratch / "run.log").write_text(log)
    bad = [line.strip() for line in log.splitlines() if _ERROR.search(line)]
    if done.returncode != 0 or bad or not data.is_file():
        fail(f"ngspice failed on build/plots/{tag}/run.sp (exit {done.returncode}): {bad[:3]}")
    cols = np.loadtxt(data, ndmin=2)
    if len(cols) < 50 or not np.isfinite(cols).all():
        fail(f"build/plots/{tag}/data.txt: {len(cols)} rows, or NaN in them")
    return cols, log


def trim() -> None:
    command, folders = bench("trim")
    log, a = folders[0] / "command.log", folders[0] / "trim_a.log"
    if len(folders) != 1 or not log.is_file() or not a.is_file():
        fail(f"{command}: no single run folder with command.log and trim_a.log")
    vout = dict((int(c), float(v)) for c, v in re.findall(r"^op c(\d+)\.vout (\S+)$", a.read_text(), re.M))
    code = re.search(r"^code = (\d+)$", log.read_text(), re.M)
    if sorted(vout) != list(range(64)) or not code or not np.isfinite(list(vout.values())).all():
        fail(f"{a}: {len(vout)} of the 64 codes, or no chosen code in command.log")
    code = int(code[1])
    v = np.array([vout[c] for c in range(64)])
    fig, ax = plt.subplots(figsize=(6, 4), dpi=100)
    ax.plot(range(64), v, "o-", ms=2.5, lw=1)
    ax.plot(MID_CODE, v[MID_CODE], "s", color="tab:gray", label=f"mid code {MID_CODE}: {v[MID_CODE]:.4f} V")
    ax.plot(code, v[code], "o", ms=10, mfc="none", color="tab:red", label=f"chosen code {code}: {v[code]:.4f} V")
    ax.axhline(1.2, color="gray", lw=0.5, ls="--")
    ax.set_xlabel("trim code")
    ax.set_ylabel("VOUT (V)")
    ax.set_title(f"Trim transfer: tt, 3.3 V, 27 C, 1 mA; {1e3 * (v[63] - v[0]) / 63:.2f} mV per code", fontsize=10)
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=8)
    save(fig, "trim", GENERATOR, command)


def wave_bench(name: str, wave_name: str, names: list[str], columns: int, rows: int,
               *at: str) -> tuple[str, dict[str, float], np.ndarray]:
    """Run a command bench at tt; return its command, its figures NAMES and the data file
    WAVE_NAME that it left in its one run folder (COLUMNS wide, at least ROWS long)."""
    command, folders = bench(name, *at)
    wave, log = folders[0] / wave_name, folders[0] / "command.log"
    if len(folders) != 1 or not wave.is_file() or not log.is_file():
        fail(f"{command}: no single run folder with {wave_name} and command.log")
    got = figures(log.read_text(), names, name)
    cols = np.loadtxt(wave, ndmin=2)
    if cols.shape[1] != columns or len(cols) < rows or not np.isfinite(cols).all():
        fail(f"{wave}: {cols.shape} values, or NaN in them")
    return command, got, cols


def loadstep() -> None:
    command, got, cols = wave_bench("loadstep", "loadstep_mid.txt", ["undershoot_mv", "release_peak_v",
                                    "light_undershoot_mv", "light_release_v"], 4, 50, "temp=27")
    t, vout, iload = 1e6 * cols[:, 0], cols[:, 1], cols[:, 3]  # v(il) is the sink's current in mA
    fig, ax = plt.subplots(figsize=(6, 4), dpi=100)
    ax.plot(t, vout, color="tab:blue")
    ax.set_xlabel("time (us)")
    ax.set_ylabel("VOUT (V)", color="tab:blue")
    ax.grid(True, alpha=0.3)
    right = ax.twinx()
    right.plot(t, iload, color="tab:orange", lw=1)
    right.set_ylabel("load current (mA)", color="tab:orange")
    ax.set_title(f"Load steps 0.5 - 5 - 0.5 and 0.1 - 5 - 0.1 mA, 1 us edges, mid code, tt, 3.3 V, 27 C:\n"
                 f"undershoot {got['undershoot_mv']:.1f} and {got['light_undershoot_mv']:.1f} mV, "
                 f"release peak {got['release_peak_v']:.4f} and {got['light_release_v']:.4f} V", fontsize=9)
    save(fig, "loadstep", GENERATOR, command)


def loop() -> None:
    command, folders = bench("loop", "iload=1e-4,5e-3", "temp=27")
    if len(folders) != 2:
        fail(f"{command}: {len(folders)} run folders, not two")
    fig, (mag, ph) = plt.subplots(2, 1, figsize=(6, 4), dpi=100, sharex=True)
    for folder in folders:
        iload = float(re.search(r"^\.param iload=(\S+)$", (folder / "run.sp").read_text(), re.M)[1])
        cols, log = rerun(folder, f"loop_{iload:g}", "t")
        got = figures(log, ["ugf_mhz", "pm_deg"], f"loop at {iload:g} A")
        f, t = cols[:, 0], cols[:, 1] + 1j * cols[:, 2]
        label = f"{1e3 * iload:g} mA: UGF {got['ugf_mhz']:.2f} MHz, PM {got['pm_deg']:.1f} deg"
        line, = mag.semilogx(f, 20 * np.log10(np.abs(t)), label=label)
        ph.semilogx(f, np.degrees(np.unwrap(np.angle(t))), color=line.get_color())
        for ax in (mag, ph):
            ax.axvline(1e6 * got["ugf_mhz"], color=line.get_color(), lw=0.8, ls=":")
    mag.axhline(0, color="gray", lw=0.5)
    ph.axhline(-180, color="gray", lw=0.5)
    mag.set_ylabel("|T| (dB)")
    ph.set_ylabel("phase (deg)")
    ph.set_xlabel("frequency (Hz)")
    for ax in (mag, ph):
        ax.grid(True, alpha=0.3)
    mag.legend(fontsize=7)
    mag.set_title("Regulator loop gain, broken at VSENSE: tt, 3.3 V, 27 C", fontsize=10)
    save(fig, "loop", GENERATOR, command)


def startup() -> None:
    command, got, cols = wave_bench("startup", "startup_wave.txt", ["code", "reach_us", "peak_v", "ref_us"],
                                    4, 50, "temp=27")
    fig, ax = plt.subplots(figsize=(6, 4), dpi=100)
    ax.plot(1e6 * cols[:, 0], cols[:, 1], label=f"VOUT (1.14 V at {got['reach_us']:.1f} us, peak {got['peak_v']:.3f} V)")
    ax.plot(1e6 * cols[:, 0], cols[:, 3], label=f"VREF (within 2% at {got['ref_us']:.1f} us)")
    ax.set_xlabel("time (us)")
    ax.set_ylabel("V")
    ax.set_title(f"Start-up, supply 0 to 3.3 V in 10 us, 0.1 mA, tt, 27 C, trimmed code {got['code']:.0f}",
                 fontsize=10)
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=8)
    save(fig, "startup", GENERATOR, command)


def noise() -> None:
    command, folders = bench("noise")
    if len(folders) != 1:
        fail(f"{command}: {len(folders)} run folders, not one")
    cols, log = rerun(folders[0], "noise", "onoise_spectrum", before="setplot noise1")
    got = figures(log, ["vn_uv"], "noise")
    fig, ax = plt.subplots(figsize=(6, 4), dpi=100)
    ax.loglog(cols[:, 0], 1e9 * cols[:, 1])
    ax.yaxis.set_major_locator(LogLocator(subs=(1, 2, 5)))
    ax.yaxis.set_major_formatter(ScalarFormatter())
    ax.yaxis.set_minor_formatter(NullFormatter())
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("output noise (nV/sqrt(Hz))")
    ax.set_title(f"Output noise, 1 mA, mid code, tt, 3.3 V, 27 C:\n{got['vn_uv']:.1f} uV rms from 10 Hz to 100 kHz",
                 fontsize=10)
    ax.grid(True, which="both", alpha=0.3)
    save(fig, "noise", GENERATOR, command)


def sar() -> None:
    command, got, cols = wave_bench("sar", "sar_wave.txt", ["code", "error_mv", "tm_min_v", "tm_max_v"], 7, 100)
    time = cols[:, 0]
    fig, (pins, out) = plt.subplots(2, 1, figsize=(7, 5.5), dpi=100, sharex=True,
                                    gridspec_kw={"height_ratios": [1.2, 1]})
    for i, (name, column) in enumerate((("TM", 2), ("RSTN", 3), ("START", 4), ("DONE", 5))):
        level = cols[:, column] / max(np.max(cols[:, column]), 1e-3)
        pins.plot(time, 1.5 * (3 - i) + level, lw=1)
        pins.text(-5, 1.5 * (3 - i) + 0.3, name, ha="right", fontsize=8)
    pins.step(time, 6.5 + cols[:, 6] / 63, where="post", lw=1)
    pins.text(-5, 6.8, "code", ha="right", fontsize=8)
    pins.set_yticks([])
    pins.set_title(f"Trim search in test mode, tt, 3.3 V, 27 C, 1 mA: code {got['code']:.0f}, "
                   f"{got['error_mv']:.2f} mV from 1.200 V", fontsize=10)
    out.plot(time, cols[:, 1])
    out.axhline(1.2032, color="gray", lw=0.8, ls="--")
    out.set_ylabel("VOUT (V)")
    out.set_xlabel("time (us)")
    out.text(0.01, 0.05, f"VOUT from TM's rise to its fall: {got['tm_min_v']:.3f} to {got['tm_max_v']:.3f} V; "
             "dashed: VTRIM", transform=out.transAxes, fontsize=8)
    for ax in (pins, out):
        ax.grid(True, alpha=0.3)
    save(fig, "sar", GENERATOR, command)


PLOTS = {"trim": trim, "loadstep": loadstep, "loop": loop, "startup": startup, "noise": noise, "sar": sar}


def main() -> None:
    chosen = sys.argv[1:] or list(PLOTS)
    unknown = [name for name in chosen if name not in PLOTS]
    if unknown:
        fail(f"no plot {', '.join(unknown)}; the plots are {', '.join(PLOTS)}")
    for name in chosen:
        PLOTS[name]()


if __name__ == "__main__":
    main()
