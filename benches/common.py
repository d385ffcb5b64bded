from __future__ import annotations

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model import measure  # noqa: E402
from model.trim import SEARCH_TARGET_V as VTRIM, code_bits  # noqa: E402

# Windows of a live operating point.  A DC figure is printed only inside them.  The VOUT
# window holds every trim code of an untrimmed part that trim_reach allows (1.08 to 1.32 V
# at mid code, +-0.2 V over the codes) and excludes the dead states (VOUT near 0 V, or G
# pulled low so that VOUT follows VIN above 2.4 V).  The VREF window holds the reference
# over the corners and temperatures (0.70 V at ff, 125 C; 0.90 V at ss, -40 C) and excludes
# its zero-current state near 0 V.
VREF_WINDOW = (0.55, 1.10)
VOUT_WINDOW = (0.85, 1.55)


# Nodes of a live operating point, to start the Newton iteration there.  The windows above,
# not these, decide whether a run counts; the startup bench shows that the circuit gets
# there from a supply ramp.  NODESET is a five-net seed; the benches start from every net
# of a solution at their own process (benches/nodeset.py): with the seed alone, about half
# of the mismatch samples failed to converge, and from the typical solution the slow corner
# failed (design-notes.md).
NODESET = ".nodeset v(xdut.vref)=0.9 v(xdut.fb)=0.9 v(xdut.xgain.vtop)=2.2 v(vout)=1.2 v(xdut.vsref)=1.2"


def nodeset_include(cfg: dict) -> str:
    """The .include of the nodeset of this run's process (tt, ss or ff)."""
    path = ROOT / "benches" / f"nodeset_{cfg['process']}.inc"
    if not path.is_file():
        raise BenchError(f"no nodeset for process {cfg['process']!r}: {path} is missing")
    return f".include {path}"


# Nets that sources hold: no .nodeset for them.
HELD = re.compile(r"^(vin|vsrc|il|t[0-5]s?)$")
# The supply ramp that a nodeset is taken from: 0 to the supply in 10 us, 120 us in all,
# only the last 0.1 us kept.
RAMP_VIN = "pwl(0 0 10u {vdd})"
RAMP_TRAN = "tran 20n 120u 119.9u 20n"


def last_point(raw: Path) -> dict[str, float]:
    """The last time point of an ngspice ASCII raw file, as {vector name: value}."""
    lines = raw.read_text().splitlines()
    try:
        first, values_at = lines.index("Variables:"), lines.index("Values:")
    except ValueError:
        raise BenchError(f"{raw.name}: not an ngspice ASCII raw file") from None
    names = [line.split()[1] for line in lines[first + 1:values_at]]
    points, current = [], []
    for line in lines[values_at + 1:]:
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
    if len(points[-1]) != len(names):
        raise BenchError(f"{raw.name} is cut short ({len(points[-1])} of {len(names)} values)")
    return dict(zip(names, points[-1]))


# Each trim bit's latches: its clamped pin and inverter output in gdr_shift (it, tb), the
# selector's output S and pull-up node (s, pu), and the clamped input and inverter output in
# gdr_gain (i, b).  Those named in FOLLOWS sit at VG when the bit is 1.
TRIM_LATCH = re.compile(r"^xdut\.(?:xgain\.(i|b)|xshift\.(it|tb|pu)|(s))([0-5])$")
FOLLOWS = {"i", "it", "pu", "s"}


def nodeset_lines(point: dict[str, float], by_code: bool = False) -> list[str]:
    """.nodeset lines for every net of a solved point but those that sources hold.

    by_code writes each trim bit's latch nodes as expressions of the bit's parameter and the
    solved gate rail, so that a run that moves to another code by alterparam and reset
    starts Newton with every latch already on its new side: from the old side, the
    operating point at a new code fell back to a transient and landed at a dead state."""
    rail = point.get("v(xdut.vg)")
    lines = []
    for name, value in point.items():
        m = re.match(r"^v\((.*)\)$", name)
        if not m:
            continue
        net = m.group(1)
        if "#" in net or net.startswith("n.") or HELD.match(net):
            continue
        latch = TRIM_LATCH.match(net)
        if by_code and latch:
            if rail is None:
                raise BenchError("no v(xdut.vg) in the solved point: the trim latches cannot be set")
            side = next(g for g in latch.groups()[:3] if g)
            bit = latch.group(4)
            level = f"b{bit}" if side in FOLLOWS else f"(1-b{bit})"
            lines.append(f".nodeset v({net})={{{level}*{rail:.6e}}}")
        else:
            lines.append(f".nodeset v({net})={value:.6e}")
    return lines


def live_nodeset(cfg: dict, code: int, iload_ma: str, temp: float) -> str:
    """Solve this run's own circuit (same corner, same mismatch draw) by a supply-ramp
    transient at the given code, load and temperature, and return the .include of a nodeset
    of its last point.  A transient reaches the live state where an operating point from a
    nominal nodeset may not: in mismatch samples at ss the output lies 55 mV from the
    nominal one, and Newton, gmin and source stepping all failed (design-notes.md)."""
    body = (
        circuit(code, iload_ma, vin=RAMP_VIN)
        + f".control\noption temp={temp}\n{RAMP_TRAN}\nset filetype=ascii\nwrite live.raw\n.endc\n"
    )
    run("live", body, cfg)
    point = last_point(cfg["dir"] / "live.raw")
    (cfg["dir"] / "live.raw").unlink()
    check_live(point.get("v(xdut.vref)", float("nan")), point.get("v(vout)", float("nan")),
               "the supply ramp that gives the nodeset")
    path = cfg["dir"] / "live_nodeset.inc"
    path.write_text(f"* Last point of live.sp (code {code}, {iload_ma} mA, {temp} C)\n"
                    + "\n".join(nodeset_lines(point, by_code=True)) + "\n")
    return f".include {path}"


_ERROR = re.compile(
    r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|interrupted due to error|"
    r"no such (vector|command)|unable to open|undefined parameter|too (few|many) parameters",
    re.I,
)


class BenchError(RuntimeError):
    """A simulation that failed or gave no usable figure."""


def settings() -> dict:
    """The corner this run is at, from signoff's environment (missing ones raise)."""
    need = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_VDD"]
    missing = [k for k in need if not os.environ.get(k)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} unset")
    return {
        "dir": Path(os.environ["SIGNOFF_DIR"]),
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "temp": measure.parse_number(os.environ["SIGNOFF_TEMP"], "SIGNOFF_TEMP"),
        "vdd": measure.parse_number(os.environ["SIGNOFF_VDD"], "SIGNOFF_VDD"),
        "sample": os.environ.get("SIGNOFF_SEED", "") != "",
        "process": os.environ.get("SIGNOFF_PROCESS", ""),
    }


def trim_params(code: int) -> str:
    """.param lines b5..b0 for a trim code (1 ties the pin to VIN, 0 to GND)."""
    bits = code_bits(code)
    return ".param " + " ".join(f"b{5 - i}={bit}" for i, bit in enumerate(bits))


def alter_code(code: int) -> str:
    """Control lines that move the circuit to another code (same mismatch draw)."""
    bits = code_bits(code)
    return "\n".join(f"alterparam b{5 - i}={bit}" for i, bit in enumerate(bits)) + "\nreset"


def circuit(code: int, iload_ma: str, vin: str = "dc {vdd}", test_mode: bool = False) -> str:
    """The regulator with its load and source: iload_ma is the sink's control source in mA
    (benches/sink.inc), vin the input source's value or waveform.  In test mode TM follows VIN
    and VTRIM is at its target, with the search's logic held at its reset code."""
    pins = "\n".join(
        f"et{k} t{k}s 0 vin 0 {{b{k}}}\nrt{k} t{k}s t{k} 1k" for k in range(5, -1, -1)
    )
    tests = f".include {ROOT}/benches/testoff.inc"
    if test_mode:
        tests = (f".include {ROOT}/benches/sar_idle.inc\netm tms 0 vin 0 1\nrtm tms tm 1k\n"
                 f"vvtrim vtrim 0 dc {VTRIM}\nrclk clk 0 1k\nrrstn rstn 0 1k\nrstart start 0 1k")
    return f""".include {ROOT}/ip/geodrop.spice
.include {ROOT}/benches/sink.inc
{tests}
{trim_params(code)}
vsrc vsrc 0 {vin}
rsrc vsrc vin 1
cvin vin 0 1n
xdut vin vout vout 0 t5 t4 t3 t2 t1 t0 tm vtrim clk rstn start d5 d4 d3 d2 d1 d0 done geodrop
xcl vout 0 cap_cmim w=258.2u l=258.2u
xload vout 0 il gdr_sink
vil il 0 {iload_ma}
{pins}
"""


def run(name: str, body: str, cfg: dict) -> str:
    """Write DIR/name.sp (header, cells, body), run ngspice there, return its output."""
    deck = cfg["dir"] / f"{name}.sp"
    deck.write_text(
        f"* Geodrop {name}\n.include {cfg['header']}\n.include {cfg['netlist']}\n{body}\n.end\n"
    )
    done = subprocess.run(
        ["ngspice", "-b", str(deck)], cwd=cfg["dir"], capture_output=True, text=True, timeout=1800
    )
    log = done.stdout + done.stderr
    (cfg["dir"] / f"{name}.log").write_text(log)
    bad = [line.strip() for line in log.splitlines() if _ERROR.search(line)]
    if done.returncode != 0 or bad:
        raise BenchError(f"ngspice failed in {name}.sp (exit {done.returncode}): {bad[:3]}")
    return log


def values(log: str, prefix: str) -> dict[str, float]:
    """The 'prefix NAME value' lines a deck echoed, as a dict; a garbled value raises."""
    out = {}
    for line in log.splitlines():
        parts = line.split()
        if len(parts) == 3 and parts[0] == prefix:
            if parts[1] in out:
                raise BenchError(f"{prefix} {parts[1]} printed twice")
            out[parts[1]] = measure.parse_number(parts[2], f"{prefix} {parts[1]}")
    return out


def check_live(vref: float, vout: float, where: str) -> None:
    """Raise unless VREF and VOUT lie in their windows (a dead state voids the run)."""
    if not measure.in_window(vref, *VREF_WINDOW):
        raise BenchError(f"{where}: VREF = {vref:.4f} V outside {VREF_WINDOW}: not a live operating point")
    if not measure.in_window(vout, *VOUT_WINDOW):
        raise BenchError(f"{where}: VOUT = {vout:.4f} V outside {VOUT_WINDOW}: not a live operating point")


def op_lines(tag: str, temp: float | None = None) -> str:
    """Control lines: an operating point (at temp if given), echoing VREF, VOUT, VTOP."""
    t = f"option temp={temp}\n" if temp is not None else ""
    return (
        f"{t}op\n"
        f'echo "op {tag}.vref $&v(xdut.vref)"\n'
        f'echo "op {tag}.vout $&v(vout)"\n'
        f'echo "op {tag}.vtop $&v(xdut.xgain.vtop)"'
    )


def main_guard(fn) -> None:
    """Run a bench's main; a BenchError or ValueError prints its reason and exits 1."""
    try:
        fn()
    except (BenchError, ValueError, FileNotFoundError, subprocess.TimeoutExpired) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        sys.exit(1)
