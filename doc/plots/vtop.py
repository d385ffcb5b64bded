"""Generator of doc/plots/vtop.png and doc/plots/tempco.png: the regulator over temperature.

Runs benches/design/vtop.sp (through benches/design/run.py): the whole regulator at tt,
3.3 V, 1 mA, mid code 32, from -40 to 125 C in 15 C steps and at 27 C.  At typical the
production trim gives code 32, so these are the outputs at the trimmed code.
vtop.png: each node's change from its 27 C value, VREF falling, the divider's VSG of MP1
(VTOP - FB) rising to cancel it, VTOP the sum and VOUT its fixed ratio.
tempco.png: VOUT against temperature, its peak-to-peak in the title.
Prints the bench's figures (VTOP, VREF, FB, VOUT at -40, 27, 125 C, vout_pp_mv).
Usage: python3 doc/plots/vtop.py
"""

from __future__ import annotations

import sys

import numpy as np

from plotting import plt, run, save

GENERATOR, BENCH = "doc/plots/vtop.py", "benches/design/vtop.sp"


def main() -> None:
    figures, log, _ = run("vtop")
    # "point TEMP VTOP VREF FB VOUT" lines, one a temperature, sorted by temperature.
    rows = sorted(tuple(float(x) for x in line.split()[1:]) for line in log.splitlines()
                  if line.startswith("point "))
    temp, vtop, vref, fb, vout = np.array(rows).T
    if len(temp) != 13 or 27 not in temp:
        sys.exit(f"doc/plots/vtop.py: expected 13 points with 27 C, got {list(temp)}")
    pp_mv = 1e3 * (vout.max() - vout.min())
    if abs(pp_mv - figures["vout_pp_mv"]) > 0.01:
        sys.exit(f"doc/plots/vtop.py: p-p {pp_mv:.3f} mV differs from the bench's")
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    at27 = temp == 27

    # vtop.png: change from 27 C, in mV, of each node and of MP1's VSG.
    fig, ax = plt.subplots(figsize=(6, 4), dpi=100)
    # FB follows VREF to within 0.1 mV: drawn thin and dotted over it, without markers.
    for wave, name, style in ((vref, "VREF", dict(marker="o", ms=3)),
                              (fb, "FB", dict(ls=":", color="black", lw=1)),
                              (vtop - fb, "VSG of MP1 = VTOP - FB", dict(marker="o", ms=3)),
                              (vtop, "VTOP", dict(marker="o", ms=3)),
                              (vout, "VOUT", dict(ls="--", marker="o", ms=3))):
        ax.plot(temp, 1e3 * (wave - wave[at27]), label=f"{name} ({wave[at27][0]:.3f} V at 27 C)",
                **style)
    ax.axhline(0, color="gray", lw=0.5)
    ax.set_xlabel("temperature (C)")
    ax.set_ylabel("change from 27 C (mV)")
    ax.set_title("Divider cancels VREF's drift: tt, 3.3 V, 1 mA, code 32", fontsize=10)
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=7)
    save(fig, "vtop", GENERATOR, BENCH)

    # tempco.png: VOUT at the trimmed code (32 at typical) over temperature.
    fig, ax = plt.subplots(figsize=(6, 4), dpi=100)
    ax.plot(temp, vout, "o-", ms=3, color="tab:purple")
    ax.set_xlabel("temperature (C)")
    ax.set_ylabel("VOUT (V)")
    ax.set_title(f"VOUT at the trimmed code 32, tt, 3.3 V, 1 mA: {pp_mv:.1f} mV peak-to-peak",
                 fontsize=10)
    ax.grid(True, alpha=0.3)
    save(fig, "tempco", GENERATOR, BENCH)


if __name__ == "__main__":
    main()
