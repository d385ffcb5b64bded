"""Runner of the design benches: python3 benches/design/run.py NAME runs benches/design/NAME.sp.

The deck runs in its own folder build/design/NAME (git-ignored), which gets a copy of the
kit's .spiceinit (it loads the OSDI models and puts the kit's model folder on the source
path), with PDK=ihp-sg13g2 and one thread.  The whole log is kept there as NAME.log, and
the deck's figures, its "name = number" lines, are printed.  A non-zero exit code of
ngspice (a deck's "quit 1" on a dead state), an ngspice error or warning, or a figure with
no number exits 1 and prints no figure.  The plot generators in doc/plots import run().
"""

from __future__ import annotations

import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))

from common import _ERROR  # noqa: E402  (the error lines every Geodrop bench rejects)

# On top of those: a control script that read a vector that was not there.
_WARNING = re.compile(r"warning from checkvalid", re.I)
_FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S*)$")


def run(name: str) -> tuple[dict[str, float], str, Path]:
    """Run benches/design/NAME.sp; return its figures, its log and its run folder."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        sys.exit(f"{name}: PDK_ROOT is unset")
    folder = ROOT / "build" / "design" / name
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(Path(pdk) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit", folder)
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    deck = ROOT / "benches" / "design" / f"{name}.sp"
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, env=env,
                          capture_output=True, text=True, timeout=1800)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [l.strip() for l in log.splitlines() if _ERROR.search(l) or _WARNING.search(l)]
    dead = [l.strip() for l in log.splitlines() if l.startswith("dead state")]
    if done.returncode != 0 or bad or dead:
        sys.exit(f"{name}: ngspice failed (exit {done.returncode}): {(dead + bad)[:3]}; "
                 f"log in {folder.relative_to(ROOT)}/{name}.log")
    figures = {}
    for line in log.splitlines():
        match = _FIGURE.match(line.strip())
        if match:
            try:
                figures[match[1]] = float(match[2])
            except ValueError:
                sys.exit(f"{name}: figure {match[1]} has no number: {line.strip()!r}")
    if not figures:
        sys.exit(f"{name}: the deck printed no figure")
    return figures, log, folder


def main() -> None:
    if len(sys.argv) != 2:
        sys.exit("usage: python3 benches/design/run.py NAME  (runs benches/design/NAME.sp)")
    start = time.monotonic()
    figures, _, _ = run(sys.argv[1])
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    print(f"# {sys.argv[1]}: {time.monotonic() - start:.1f} s", file=sys.stderr)


if __name__ == "__main__":
    main()
