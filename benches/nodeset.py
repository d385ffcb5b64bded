"""Generator of benches/nodeset*.inc: the starting point of every operating point of the benches.

The whole regulator holds some 400 kit resistors (the trim tap's unit strings), each with
its own internal nodes.  From the benches' few .nodeset lines alone, ngspice's Newton
iteration, gmin stepping and source stepping all failed on about half of the fixed-seed
mismatch samples at tt, and from the typical solution they failed at ss (design-notes.md).
Started from every net of a solution at its own corner, they converge.

For each corner's process, resistor and capacitor models and supply (tt 3.3 V, ss 2.7 V,
ff 3.6 V), at 27 C, 1 mA and mid code 32, without mismatch, this script runs the supply ramp
that the start-up bench runs (0 to the supply in 10 us through 1 Ohm, 120 us in all; a
transient converges where an operating point may not) and keeps the last time point.  Every
net's voltage there, except the nets that sources hold (VIN, the source node, the load
control and the trim drivers), becomes a .nodeset line of benches/nodeset_CORNER.inc, and
benches/nodeset.inc holds all three, chosen by the supply parameter vdd of the run (decks
cannot read the process; the corners differ in supply).  The command benches include the
file of their process.  A nodeset is only where the iteration starts: each bench still
checks VREF and VOUT against their windows.  Run it again after a change of any block's
nets: `make nodeset`.
"""

from __future__ import annotations

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from common import NODESET, circuit  # noqa: E402

HELD = re.compile(r"^(vin|vsrc|il|t[0-5]s?)$")
# corner: (MOS and diode section, resistor/capacitor/HBT section, supply, .if condition)
CORNERS = {
    "tt": ("tt", "typ", 3.3, ".else"),
    "ss": ("ss", "wcs", 2.7, ".if (vdd < 3.0)"),
    "ff": ("ff", "bcs", 3.6, ".elseif (vdd > 3.45)"),
}


def header(models: Path, mos: str, rc: str) -> str:
    rc_tt = "typ" if rc == "typ" else rc
    return "\n".join([
        f".lib {models / 'cornerMOSlv.lib'} mos_{mos}",
        f".lib {models / 'cornerMOShv.lib'} mos_{mos}",
        f".lib {models / 'cornerRES.lib'} res_{rc_tt}",
        f".lib {models / 'cornerCAP.lib'} cap_{rc_tt}",
        f".lib {models / 'cornerHBT.lib'} hbt_{rc_tt}",
        f".lib {models / 'cornerDIO.lib'} dio_{mos}",
        f".include {models / 'sg13g2_bondpad.lib'}",
    ])


def last_point(raw: Path) -> dict[str, float]:
    """The last time point of an ngspice ASCII raw file, as {vector name: value}."""
    lines = raw.read_text().splitlines()
    first, values = lines.index("Variables:"), lines.index("Values:")
    names = [line.split()[1] for line in lines[first + 1:values]]
    points, current = [], []
    for line in lines[values + 1:]:
        parts = line.split()
        if not parts:
            continue
        if len(parts) == 2:  # "index<tab>time": a new time point
            if current:
                points.append(current)
            current = [float(parts[1])]
        else:
            current.append(float(parts[0]))
    points.append(current)
    if not points or len(points[-1]) != len(names):
        sys.exit(f"nodeset: {raw.name} is cut short ({len(points[-1])} of {len(names)} values)")
    return dict(zip(names, points[-1]))


def solve(kit: Path, corner: str) -> list[str]:
    mos, rc, vdd, _ = CORNERS[corner]
    cells = "\n".join(f".include {ROOT / 'ip' / f'{c}.spice'}" for c in
                      ["gdr_ref", "gdr_bias", "gdr_gain", "gdr_ea", "gdr_pass"])
    with tempfile.TemporaryDirectory() as tmp:
        run = Path(tmp)
        (run / ".spiceinit").write_text((kit / ".spiceinit").read_text() + "set num_threads=1\n")
        deck = run / "nodeset.sp"
        deck.write_text(
            f"* Geodrop nodeset generator, {corner}\n{header(kit / 'models', mos, rc)}\n"
            f".option method=gear reltol=1e-4 rshunt=1e12\n.temp 27\n.param vdd={vdd}\n"
            f"{cells}\n{circuit(32, 'dc 1', vin='pwl(0 0 10u {vdd})')}"
            ".control\ntran 20n 120u 119.9u 20n\nset filetype=ascii\nwrite last.raw\n.endc\n.end\n"
        )
        env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=run, env=env,
                              capture_output=True, text=True, timeout=900)
        raw = run / "last.raw"
        if done.returncode != 0 or not raw.exists() or "aborted" in done.stdout:
            sys.exit(f"nodeset: ngspice failed at {corner} (exit {done.returncode})\n{done.stdout[-2000:]}")
        point = last_point(raw)
    vout, vref = point.get("v(vout)"), point.get("v(xdut.vref)")
    if vout is None or vref is None or not (1.08 < vout < 1.32 and 0.8 < vref < 1.0):
        sys.exit(f"nodeset: the {corner} solution is not live: VOUT {vout}, VREF {vref}")
    lines = []
    for name, value in point.items():
        m = re.match(r"^v\((.*)\)$", name)
        if not m:
            continue
        net = m.group(1)
        if "#" in net or net.startswith("n.") or HELD.match(net):
            continue
        lines.append(f".nodeset v({net})={value:.6e}")
    print(f"nodeset: {corner}: {len(lines)} nets, VOUT {vout:.5f} V, VREF {vref:.5f} V")
    return lines


def main() -> None:
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        sys.exit("nodeset: PDK_ROOT is unset")
    kit = Path(pdk) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    note = "* Generated by benches/nodeset.py (make nodeset); do not edit.\n"
    blocks = {c: solve(kit, c) for c in ("ss", "ff", "tt")}
    for corner, lines in blocks.items():
        mos, rc, vdd, _ = CORNERS[corner]
        (ROOT / "benches" / f"nodeset_{corner}.inc").write_text(
            note + f"* Every net of the solution at {corner} (models mos_{mos}, res/cap {rc}), "
            f"27 C, {vdd} V, 1 mA, code 32.\n" + "\n".join(lines) + "\n")
    body = [note, "* The solution of the corner whose supply this run has (benches/nodeset_CORNER.inc).\n"]
    for corner in ("ss", "ff", "tt"):
        body.append(CORNERS[corner][3] + "\n" + "\n".join(blocks[corner]) + "\n")
    body.append(".endif\n")
    (ROOT / "benches" / "nodeset.inc").write_text("".join(body))
    print("nodeset: benches/nodeset.inc, nodeset_tt.inc, nodeset_ss.inc, nodeset_ff.inc written")


if __name__ == "__main__":
    main()
