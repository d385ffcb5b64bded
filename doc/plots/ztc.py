"""Generator of doc/plots/ztc.png: the divider's PMOS diodes around their zero-TC point.

Runs benches/design/ztc.sp (through benches/design/run.py) and plots the drain current of
a diode-connected sg13_hv_pmos against VSG at -40, 27 and 125 C (tt), for the sizes of
MP1 (w=2u l=7.5u) and MP2 (w=10u l=6u) in ip/gdr_gain.spice, with each size's ZTC point
(where the -40 C and 125 C curves cross).  MP1 and MP2 are marked at the typical operating
point (tt, 27 C, 3.3 V, 1 mA, code 32), read from benches/nodeset_tt.inc: VSG of MP1 is
VTOP - FB, VSG of MP2 is FB.  Each is diode-connected with its n-well at its source, as
on the bench, so its current is read off its own 27 C curve; the two must agree, as the
divider is one series path.  Prints the bench's figures and the two operating points.
Usage: python3 doc/plots/ztc.py
"""

from __future__ import annotations

import re
import sys

import numpy as np

from plotting import ROOT, plt, run, save

TEMPS = [(-40, "tab:blue"), (27, "tab:green"), (125, "tab:red")]


def typical_op(net: str) -> float:
    """A net's voltage at the typical operating point, from benches/nodeset_tt.inc."""
    text = (ROOT / "benches" / "nodeset_tt.inc").read_text()
    match = re.search(rf"^\.nodeset v\({re.escape(net)}\)=(\S+)$", text, re.M)
    if not match:
        sys.exit(f"doc/plots/ztc.py: no {net} in benches/nodeset_tt.inc")
    return float(match[1])


def main() -> None:
    figures, _, folder = run("ztc")
    # ztc.dat: (VSG, current) column pairs, MP1's size at -40/27/125 C, then MP2's.
    data = np.loadtxt(folder / "ztc.dat")
    vsg = data[:, 0]
    amps = {"MP1": data[:, 1:7:2], "MP2": data[:, 7:13:2]}
    vtop, fb = typical_op("xdut.xgain.vtop"), typical_op("xdut.fb")
    op = {"MP1": vtop - fb, "MP2": fb}
    ztc = {"MP1": (figures["mp1_ztc_vsg_v"], figures["mp1_ztc_id_ua"]),
           "MP2": (figures["ztc_vsg_v"], figures["ztc_id_ua"])}
    op_ua = {dev: float(np.interp(op[dev], vsg, amps[dev][:, 1])) * 1e6 for dev in op}
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    for dev in ("MP1", "MP2"):
        print(f"{dev.lower()}_op_vsg_v = {op[dev]:.6g}")
        print(f"{dev.lower()}_op_id_ua = {op_ua[dev]:.6g}")

    fig, ax = plt.subplots(figsize=(6, 4), dpi=100)
    for dev, style, size in (("MP1", "--", "w=2u l=7.5u"), ("MP2", "-", "w=10u l=6u")):
        for k, (temp, color) in enumerate(TEMPS):
            ax.semilogy(vsg, amps[dev][:, k] * 1e6, style, color=color, lw=1.2,
                        label=f"{size}, {temp} C")
        ax.plot(*ztc[dev], "kx", ms=8, mew=1.5)
        ax.annotate(f"ZTC {ztc[dev][0]:.2f} V", ztc[dev], xytext=(6, -12),
                    textcoords="offset points", fontsize=8)
        ax.plot(op[dev], op_ua[dev], "o", color="black", mfc="gold", ms=7)
        ax.annotate(f"{dev} {op[dev]:.2f} V", (op[dev], op_ua[dev]), xytext=(-20, 8),
                    textcoords="offset points", fontsize=8, ha="right")
    ax.set_xlim(0.6, 1.8)
    ax.set_ylim(0.01, 100)
    ax.set_xlabel("VSG = VSD (V)")
    ax.set_ylabel("drain current (uA)")
    ax.set_title("sg13_hv_pmos diode, tt: MP1 above, MP2 below the ZTC point", fontsize=10)
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=7, loc="lower right", ncol=2)
    save(fig, "ztc", "doc/plots/ztc.py", "benches/design/ztc.sp")

if __name__ == "__main__":
    main()
