"""Generator of doc/plots/window.png: the trimmed output against temperature at each corner,
transistors and model, from the model bench."""

from __future__ import annotations

import re
import subprocess
import sys

import numpy as np

from plotting import ROOT, plt, save

GENERATOR = "doc/plots/window.py"
CORNERS = ("tt", "ss_cold", "ff_hot")
BENCH = "signoff sim signoff/geodrop.toml model --corner {} --samples 0"
POINT = re.compile(r"^point temp=(\S+) model=(\S+) transistors=(\S+)$", re.M)
FIGURE = re.compile(r"^(code|match_mv) = (\S+)$", re.M)


def corner(name: str) -> tuple[np.ndarray, dict]:
    done = subprocess.run(BENCH.format(name).split(), cwd=ROOT, capture_output=True, text=True)
    logs = sorted((ROOT / "build" / "signoff" / "geodrop.sim.model" / "spec" / "model").glob(f"{name}_*/command.log"))
    if done.returncode != 0 or len(logs) != 1:
        sys.exit(f"{GENERATOR}: the model bench failed at {name}\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    text = logs[0].read_text()
    rows = np.array([tuple(map(float, m)) for m in POINT.findall(text)])
    figures = dict(FIGURE.findall(text))
    if rows.shape != (25, 3) or set(figures) != {"code", "match_mv"}:
        sys.exit(f"{GENERATOR}: {name}: expected 25 points, a code and match_mv")
    return rows, figures


def main() -> None:
    fig, ax = plt.subplots(figsize=(6, 4), dpi=100)
    for name, color in zip(CORNERS, ("tab:blue", "tab:red", "tab:green")):
        rows, figures = corner(name)
        temp, model, transistors = rows.T
        window = 1e3 * (transistors.max() - transistors.min())
        ax.plot(temp, transistors, "o-", ms=3, color=color,
                label=f"{name}, code {figures['code']}: {window:.2f} mV p-p")
        ax.plot(temp, model, "--", color=color, lw=1,
                label=f"{name} model, within {float(figures['match_mv']):.3f} mV")
    ax.set_xlabel("temperature (C)")
    ax.set_ylabel("VOUT (V)")
    ax.set_title("Trimmed output, 3.3 V, 1 mA: transistors (extracted core) and model", fontsize=10)
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=7)
    save(fig, "window", GENERATOR, BENCH.format("{tt,ss_cold,ff_hot}"))


if __name__ == "__main__":
    main()
