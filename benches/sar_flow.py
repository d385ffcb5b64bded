from __future__ import annotations

import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
STA = ROOT / "flow" / "signoff_sta.tcl"
WORK = ROOT / "build" / "sar_flow"
THREADS = 3
KIT_LIB = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
SLOW_LIB = KIT_LIB / "sg13g2_stdcell_slow_1p08V_125C.lib"
FAST_LIB = KIT_LIB / "sg13g2_stdcell_fast_1p32V_m40C.lib"
TYP_LIB = KIT_LIB / "sg13g2_stdcell_typ_1p20V_25C.lib"
TYP_VOLTS = 1.2
POWER_UNITS = {"1pW": 1e-12, "1nW": 1e-9, "1uW": 1e-6, "1mW": 1e-3}


class BenchError(RuntimeError):
    pass


def log_dir() -> Path:
    folder = os.environ.get("SIGNOFF_DIR")
    path = Path(folder) if folder else WORK
    path.mkdir(parents=True, exist_ok=True)
    return path


def run_flow(logs: Path) -> float:
    """The whole ORFS flow from a clean work folder; returns its run time in seconds."""
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise BenchError("FLOW_HOME does not name an OpenROAD flow")
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)

    env = dict(os.environ, NUM_CORES=str(THREADS))
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}"]
    began = time.monotonic()
    with open(logs / "sar_flow_make.log", "w") as out:
        done = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, env=env, timeout=1500)
    if done.returncode != 0:
        raise BenchError(f"the flow failed (exit {done.returncode}); see {logs / 'sar_flow_make.log'}")
    return time.monotonic() - began


def stage_paths() -> dict[str, Path]:
    results = WORK / "results/ihp-sg13g2/gdr_sar/base"
    paths = {
        "odb": results / "6_final.odb",
        "sdc": results / "6_final.sdc",
        "spef": results / "6_final.spef",
        "route": WORK / "logs/ihp-sg13g2/gdr_sar/base/5_2_route.json",
    }
    for name, path in paths.items():
        if not path.is_file():
            raise BenchError(f"the flow left no {name}: {path}")
    return paths


def openroad(paths: dict[str, Path], lib: Path, mode: str, logs: Path) -> str:
    if not lib.is_file():
        raise BenchError(f"no library {lib}")
    env = dict(os.environ, STA_LIB=str(lib), STA_ODB=str(paths["odb"]), STA_SDC=str(paths["sdc"]),
               STA_SPEF=str(paths["spef"]), STA_MODE=mode)
    done = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(STA)],
                          capture_output=True, text=True, env=env, timeout=300)
    (logs / f"sar_flow_{mode}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"openroad ({mode}) failed (exit {done.returncode}): {done.stderr.strip()[-300:]}")
    return done.stdout


def slack(paths: dict[str, Path], lib: Path, mode: str, logs: Path) -> float:
    found = re.findall(r"^slack (\S+)$", openroad(paths, lib, mode, logs), re.M)
    if len(found) != 1:
        raise BenchError(f"{mode}: no slack line in the timing report")
    value = float(found[0])
    if not math.isfinite(value) or abs(value) > 1e6:
        raise BenchError(f"{mode}: slack {found[0]} ns: no constrained path")
    return value


def leakage_watts(lib: Path) -> dict[str, float]:
    """cell_leakage_power of every cell of a Liberty file, in watts."""
    text = lib.read_text()
    unit = re.search(r'leakage_power_unit\s*:\s*"?(\w+)"?\s*;', text)
    if not unit or unit[1] not in POWER_UNITS:
        raise BenchError(f"{lib.name}: no leakage_power_unit that is understood")
    scale = POWER_UNITS[unit[1]]
    leakage = {}
    starts = [(m.start(), m[1]) for m in re.finditer(r"^\s*cell\s*\(\s*\"?(\w+)\"?\s*\)", text, re.M)]
    for (start, name), (end, _) in zip(starts, starts[1:] + [(len(text), "")]):
        value = re.search(r"cell_leakage_power\s*:\s*\"?([-+0-9.eE]+)\"?\s*;", text[start:end])
        if value:
            leakage[name] = float(value[1]) * scale
    if not leakage:
        raise BenchError(f"{lib.name}: no cell_leakage_power read")
    return leakage


def cells(paths: dict[str, Path], logs: Path) -> tuple[float, float]:
    """Standard-cell area (um^2, filler left out) and static current (uA) at typical."""
    leakage = leakage_watts(TYP_LIB)
    area = watts = 0.0
    count = 0
    for line in openroad(paths, TYP_LIB, "cells", logs).splitlines():
        if not line.startswith("instance "):
            continue
        _, master, kind, size = line.split()
        count += 1
        if kind == "CORE_SPACER":
            continue
        if master not in leakage:
            raise BenchError(f"{master} has no leakage in {TYP_LIB.name}")
        area += float(size)
        watts += leakage[master]
    if count == 0:
        raise BenchError("the final design lists no instance")
    return area, watts / TYP_VOLTS * 1e6


def violations(paths: dict[str, Path]) -> int:
    metrics = json.loads(paths["route"].read_text())
    key = "detailedroute__route__drc_errors"
    if key not in metrics:
        raise BenchError(f"{paths['route'].name} has no {key}")
    return int(metrics[key])


def main() -> None:
    logs = log_dir()
    seconds = run_flow(logs)
    paths = stage_paths()
    setup = slack(paths, SLOW_LIB, "setup", logs)
    hold = slack(paths, FAST_LIB, "hold", logs)
    area, current = cells(paths, logs)

    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"drc_violations = {violations(paths)}")
    print(f"area_um2 = {area:.1f}")
    print(f"leakage_ua = {current:.4f}")
    print(f"flow run time {seconds:.0f} s", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        sys.exit(1)
