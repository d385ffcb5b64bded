from __future__ import annotations

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / "gdr_sar.sv", ROOT / "rtl" / "gdr_sar_tb.sv"]
FIGURE = re.compile(r"^(checks|failures) = (\d+)$")


class BenchError(RuntimeError):
    pass


def work_dir() -> Path:
    folder = os.environ.get("SIGNOFF_DIR")
    path = Path(folder) if folder else ROOT / "build" / "sar_logic"
    path.mkdir(parents=True, exist_ok=True)
    return path


def simulate(folder: Path) -> str:
    image = folder / "gdr_sar_tb.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), *map(str, SOURCES)],
                           capture_output=True, text=True, timeout=120)
    if build.returncode != 0 or not image.is_file():
        raise BenchError(f"iverilog failed (exit {build.returncode}): {build.stderr.strip()[:400]}")

    done = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                          timeout=600, cwd=folder)
    (folder / "sar_logic.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"vvp failed (exit {done.returncode}): {done.stdout.strip()[-400:]}")
    return done.stdout


def main() -> None:
    log = simulate(work_dir())
    figures = {}
    for line in log.splitlines():
        found = FIGURE.match(line.strip())
        if found:
            if found[1] in figures:
                raise BenchError(f"{found[1]} printed twice")
            figures[found[1]] = int(found[2])
        elif line.startswith("FAIL"):
            print(line, file=sys.stderr)

    if set(figures) != {"checks", "failures"}:
        raise BenchError(f"the bench printed {sorted(figures) or 'no figures'}, not checks and failures")
    if figures["checks"] == 0:
        raise BenchError("the bench made no checks")
    failed_lines = sum(line.startswith("FAIL") for line in log.splitlines())
    if failed_lines != figures["failures"]:
        raise BenchError(f"{failed_lines} FAIL lines against failures = {figures['failures']}")

    print(f"checks = {figures['checks']}")
    print(f"failures = {figures['failures']}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, subprocess.TimeoutExpired) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        sys.exit(1)
