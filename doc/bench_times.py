"""Prints the time that each bench of a whole signoff run took, as a Markdown table.

    python3 doc/bench_times.py BUILD_SIGNOFF_DIR

BUILD_SIGNOFF_DIR is a run's build/signoff folder.  A run folder's time is from the birth of
its first file to the last change of any file in it: each run is one ngspice process (or one
command bench) on one core, so the sums are core-minutes.  The configurations' own times come
from each report.json."""

from __future__ import annotations

import json
import subprocess
import sys
from pathlib import Path


def run_seconds(folder: Path) -> float:
    files = [str(f) for f in folder.rglob("*") if f.is_file()]
    if not files:
        raise SystemExit(f"bench_times: {folder} holds no file")
    out = subprocess.run(["stat", "-c", "%W %Y", *files], capture_output=True, text=True, check=True).stdout
    births, changes = zip(*(map(float, line.split()) for line in out.splitlines()))
    if min(births) <= 0:
        raise SystemExit(f"bench_times: the file system keeps no birth time under {folder}")
    return max(changes) - min(births)


def main(argv: list[str]) -> int:
    if len(argv) != 1:
        print(__doc__, file=sys.stderr)
        return 2
    top = Path(argv[0])
    configs = sorted(p for p in top.iterdir() if (p / "report.json").is_file())
    if not configs:
        raise SystemExit(f"bench_times: no report.json under {top}")
    print("| configuration | check | wall minutes |")
    print("|---|---|---|")
    for config in configs:
        checks = json.loads((config / "report.json").read_text())["checks"]
        for name, check in checks.items():
            if check.get("seconds", 0) >= 1:
                print(f"| {config.name} | {name} | {check['seconds'] / 60:.1f} |")
    print()
    print("| configuration | bench | runs | core-minutes | longest run, minutes |")
    print("|---|---|---|---|---|")
    for config in configs:
        spec = config / "spec"
        for bench in sorted(p for p in spec.iterdir() if p.is_dir()) if spec.is_dir() else []:
            times = [run_seconds(run) for run in bench.iterdir() if run.is_dir()]
            if times:
                print(f"| {config.name} | {bench.name} | {len(times)} | {sum(times) / 60:.1f} | "
                      f"{max(times) / 60:.1f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
