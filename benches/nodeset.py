from __future__ import annotations

import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from common import RAMP_TRAN, RAMP_VIN, VREF_WINDOW, BenchError, circuit, last_point, nodeset_lines  # noqa: E402

# corner: (MOS and diode section, resistor/capacitor/HBT section, supply, .if condition)
CORNERS = {
    "tt": ("tt", "typ", 3.3, ".else"),
    "ss": ("ss", "wcs", 2.7, ".if (vdd < 3.0)"),
    "ff": ("ff", "bcs", 3.6, ".elseif (vdd > 3.45)"),
    "ff27": ("ff", "bcs", 2.7, None),
}
# Fast MOS at the lowest supply and -40 C (a crossing outside CI) is far from the slow
# corner's solution that the supply alone would pick: Newton and the decks' fallback
# transient both failed from it.  The kit's corner libraries set the oxide factor
# sg13g2_hv_nmos_toxo (0.96 at ff, 1.04 at ss), so the nodeset tells the two apart.
FAST_LOW = ("ff27", -40)
FAST_TEST = ".if (sg13g2_hv_nmos_toxo < 0.97)"


# Drawn blocks are simulated from their extracted netlists (`make extract`), whose inner nets
# carry Magic's names, so the nodeset must name the same nets.
DRAWN = ("gdr_ref", "gdr_gain")
TEMPS = (-40, 27, 125)
STDCELL = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def cell_netlist(cell: str) -> Path:
    if cell not in DRAWN:
        return ROOT / "ip" / f"{cell}.spice"
    path = ROOT / "build" / "extracted" / f"{cell}.spice"
    if not path.is_file():
        sys.exit(f"nodeset: {path} is missing: run `make extract` first")
    return path


def header(models: Path, mos: str, rc: str) -> str:
    return "\n".join([
        f".lib {models / 'cornerMOSlv.lib'} mos_{mos}",
        f".lib {models / 'cornerMOShv.lib'} mos_{mos}",
        f".lib {models / 'cornerRES.lib'} res_{rc}",
        f".lib {models / 'cornerCAP.lib'} cap_{rc}",
        f".lib {models / 'cornerHBT.lib'} hbt_{rc}",
        f".lib {models / 'cornerDIO.lib'} dio_{mos}",
        f".include {models / 'sg13g2_bondpad.lib'}",
        f".include {STDCELL}",
    ])


def solve(kit: Path, corner: str, temp: float = 27) -> list[str]:
    mos, rc, vdd, _ = CORNERS[corner]
    cells = "\n".join(f".include {cell_netlist(c)}" for c in
                      ["gdr_ref", "gdr_bias", "gdr_gain", "gdr_ea", "gdr_pass", "gdr_cmp", "gdr_shift"])
    with tempfile.TemporaryDirectory() as tmp:
        run = Path(tmp)
        (run / ".spiceinit").write_text((kit / ".spiceinit").read_text() + "set num_threads=1\n")
        deck = run / "nodeset.sp"
        deck.write_text(
            f"* Geodrop nodeset generator, {corner}\n{header(kit / 'models', mos, rc)}\n"
            f".option method=gear reltol=1e-4 abstol=1e-12 vntol=1e-5 trtol=1 itl4=100 rshunt=1e12\n.temp {temp:g}\n.param vdd={vdd}\n"
            f"{cells}\n{circuit(32, 'dc 1', vin=RAMP_VIN)}"
            f".control\n{RAMP_TRAN}\nset filetype=ascii\nwrite last.raw\n.endc\n.end\n"
        )
        env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=run, env=env,
                              capture_output=True, text=True, timeout=900)
        raw = run / "last.raw"
        if done.returncode != 0 or not raw.exists() or "aborted" in done.stdout:
            sys.exit(f"nodeset: ngspice failed at {corner}, {temp:g} C (exit {done.returncode})\n{done.stdout[-2000:]}")
        try:
            point = last_point(raw)
        except BenchError as error:
            sys.exit(f"nodeset: {error}")
    vout, vref = point.get("v(vout)"), point.get("v(xdut.vref)")
    if vout is None or vref is None or not (1.08 < vout < 1.32 and VREF_WINDOW[0] < vref < VREF_WINDOW[1]):
        sys.exit(f"nodeset: the {corner}, {temp:g} C solution is not live: VOUT {vout}, VREF {vref}")
    # the rhigh units' thermal nodes (.dt) sit at 0 V with self-heating off: a third of the
    # nets, and nothing for Newton to find
    lines = [line for line in nodeset_lines(point) if not re.match(r"^\.nodeset v\(.*\.dt\)=", line)]
    print(f"nodeset: {corner}, {temp:g} C: {len(lines)} nets, VOUT {vout:.5f} V, VREF {vref:.5f} V")
    return lines


def chooser(note: str, solved: dict, rename) -> str:
    """Nested .if blocks: the solution of the corner whose supply the run has, at the
    temperature nearest the deck's tdeck (which the deck sets from its .temp by alterparam
    and reset)."""
    body = [note]
    for corner in ("ss", "ff", "tt"):
        pick = {t: "\n".join(filter(None, map(rename, solved[corner, t]))) for t in TEMPS}
        if corner == "ss":
            fast = "\n".join(filter(None, map(rename, solved[FAST_LOW])))
            pick[-40] = f"{FAST_TEST}\n{fast}\n.else\n{pick[-40]}\n.endif"
        body.append(CORNERS[corner][3] + "\n")
        body.append(f".if (tdeck < -6)\n{pick[-40]}\n.elseif (tdeck > 76)\n{pick[125]}\n.else\n{pick[27]}\n.endif\n")
    body.append(".endif\n")
    return "".join(body)


GAINLOOP_NETS = re.compile(r"^(vref|iref|ibg|ibe|rdy|vsref|g|cx|vout|(xref|xbias|xgain|xea|xpass|xcl)\..*)$")


def unwrapped(line: str) -> str | None:
    """A nodeset line of the regulator as the gainloop deck names its nets: the blocks sit at
    the top level, and the joined net FB is split into FBO and FBI."""
    net, value = line[len(".nodeset v("):].split(")=", 1)
    net = net.removeprefix("xdut.")
    if net == "fb":
        return f".nodeset v(fbo)={value}\n.nodeset v(fbi)={value}"
    return f".nodeset v({net})={value}" if GAINLOOP_NETS.match(net) else None


def main() -> None:
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        sys.exit("nodeset: PDK_ROOT is unset")
    kit = Path(pdk) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    note = "* Generated by benches/nodeset.py (make nodeset); do not edit.\n"
    cases = [(c, t) for c in ("ss", "ff", "tt") for t in TEMPS] + [FAST_LOW]
    with ThreadPoolExecutor(max_workers=3) as pool:
        solved = dict(zip(cases, pool.map(lambda case: solve(kit, *case), cases)))
    for corner in ("ss", "ff", "tt"):
        mos, rc, vdd, _ = CORNERS[corner]
        (ROOT / "benches" / f"nodeset_{corner}.inc").write_text(
            note + f"* Every net of the solution at {corner} (models mos_{mos}, res/cap {rc}), "
            f"27 C, {vdd} V, 1 mA, code 32.\n" + "\n".join(solved[corner, 27]) + "\n")
    (ROOT / "benches" / "nodeset.inc").write_text(chooser(note, solved, lambda line: line))
    (ROOT / "benches" / "nodeset_gainloop.inc").write_text(chooser(note, solved, unwrapped))
    print("nodeset: benches/nodeset.inc, nodeset_gainloop.inc, nodeset_tt.inc, nodeset_ss.inc, nodeset_ff.inc written")


if __name__ == "__main__":
    main()
