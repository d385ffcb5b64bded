"""Generator of doc/plots/vtop.png and doc/plots/tempco.png from the tempco bench at tt."""

from __future__ import annotations

import re
import subprocess
import sys

import numpy as np

from plotting import ROOT, plt, save

GENERATOR, BENCH = "doc/plots/vtop.py", "signoff sim signoff/geodrop.toml tempco --corner tt --samples 0"
POINT = re.compile(r"^point temp=(\S+) vout=(\S+) vref=(\S+) vtop=(\S+)$", re.M)


def main() -> None:
    done = subprocess.run(BENCH.split(), cwd=ROOT, capture_output=True, text=True)
    logs = sorted((ROOT / "build" / "signoff" / "geodrop.sim.tempco" / "spec" / "tempco").glob("tt*/command.log"))
    if done.returncode != 0 or len(logs) != 1:
        sys.exit(f"doc/plots/vtop.py: the tempco bench failed\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    text = logs[0].read_text()
    rows = sorted({float(m[0]): tuple(map(float, m)) for m in POINT.findall(text)}.values())
    code = re.search(r"^code = (\d+)$", text, re.M)
    if len(rows) != 25 or not code:
        sys.exit(f"doc/plots/vtop.py: expected 25 temperatures and a code, got {len(rows)}")
    temp, vout, vref, vtop = np.array(rows).T
    at27 = temp == 27
    pp_mv = 1e3 * (vout.max() - vout.min())
    print(f"code = {code.group(1)}\nwindow_mv = {pp_mv:.4f}")

    # EACH NODE'S CHANGE FROM 27 C
    fig, ax = plt.subplots(figsize=(6, 4), dpi=100)
    for wave, name, style in ((vref, "VREF", dict(marker="o", ms=3)),
                              (vtop - vref, "VSG of MP1 = VTOP - VREF", dict(marker="o", ms=3)),
                              (vtop, "VTOP", dict(marker="o", ms=3)),
                              (vout, "VOUT", dict(ls="--", marker="o", ms=3))):
        ax.plot(temp, 1e3 * (wave - wave[at27]), label=f"{name} ({wave[at27][0]:.3f} V at 27 C)", **style)
    ax.axhline(0, color="gray", lw=0.5)
    ax.set_xlabel("temperature (C)")
    ax.set_ylabel("change from 27 C (mV)")
    ax.set_title(f"Divider cancels VREF's drift: tt, 3.3 V, 1 mA, code {code.group(1)}", fontsize=10)
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=7)
    save(fig, "vtop", GENERATOR, BENCH)

    # VOUT AT THE TRIMMED CODE
    fig, ax = plt.subplots(figsize=(6, 4), dpi=100)
    ax.plot(temp, vout, "o-", ms=3, color="tab:purple")
    ax.set_xlabel("temperature (C)")
    ax.set_ylabel("VOUT (V)")
    ax.set_title(f"VOUT at the trimmed code {code.group(1)}, tt, 3.3 V, 1 mA: {pp_mv:.2f} mV peak-to-peak",
                 fontsize=10)
    ax.grid(True, alpha=0.3)
    save(fig, "tempco", GENERATOR, BENCH)


if __name__ == "__main__":
    main()
