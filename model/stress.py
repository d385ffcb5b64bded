"""Gate stress of every MOS in a netlist, from the node voltages of a transient.

The kit rates an sg13_hv gate by the voltage across its oxide: gate to source and gate to
drain while a channel is there, gate to bulk where there is none.  The stress bench
(benches/stress.py) flattens the regulator's netlist to its MOS devices with this module,
saves their terminal nets in one transient, and asks here for the largest voltage across
each gate, when it held and for how long.
"""

from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

MOS_MODELS = {"sg13_hv_nmos": "n", "sg13_hv_pmos": "p", "sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}
# Rated length of the HV devices for a 3.3 V gate (the kit's process specification)
RATED_LENGTH = {"n": 0.6e-6, "p": 0.5e-6}
# A gate this far below its threshold side (VGS and VGD, sign-corrected) has no channel:
# its oxide then holds the gate-to-bulk voltage
NO_CHANNEL_V = 0.4
GROUND = {"0", "gnd!"}

_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15}
_VALUE = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*$")


@dataclass(frozen=True)
class Mos:
    name: str  # flattened instance path, as ngspice names it (xdut.xgain.xi5p)
    kind: str  # "n" or "p"
    d: str
    g: str
    s: str
    b: str
    w: float
    l: float


def spice_value(text: str) -> float:
    """A SPICE number with its scale suffix ("0.45u", "1.2meg", "3"), else ValueError."""
    m = _VALUE.match(text.strip().lower())
    if not m:
        raise ValueError(f"{text!r} is not a SPICE number")
    return float(m.group(1)) * _SCALE.get(m.group(2) or "", 1.0)


def _logical_lines(text: str) -> list[str]:
    """Lines with '+' continuations joined and comments removed, lower case."""
    out: list[str] = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not out:
                raise ValueError(f"a continuation line with nothing before it: {raw!r}")
            out[-1] += " " + line.lstrip()[1:]
        else:
            out.append(line.strip())
    return [line.lower() for line in out]


def parse_subckts(text: str) -> dict[str, tuple[list[str], list[list[str]]]]:
    """Every .subckt in a netlist: name -> (ports, instance lines split in tokens)."""
    cells: dict[str, tuple[list[str], list[list[str]]]] = {}
    current = None
    for line in _logical_lines(text):
        tokens = line.split()
        if tokens[0] == ".subckt":
            if current is not None:
                raise ValueError(f".subckt {tokens[1]} inside .subckt {current}")
            current = tokens[1]
            ports = [t for t in tokens[2:] if "=" not in t]
            cells[current] = (ports, [])
        elif tokens[0] == ".ends":
            if current is None:
                raise ValueError(".ends without .subckt")
            current = None
        elif current is not None and tokens[0].startswith("x"):
            cells[current][1].append(tokens)
    if current is not None:
        raise ValueError(f".subckt {current} has no .ends")
    return cells


def flatten(cells: dict, cell: str, nets: list[str], path: str) -> list[Mos]:
    """The MOS devices below one instance of a cell whose ports meet the given nets."""
    if cell not in cells:
        raise ValueError(f"no .subckt {cell}")
    ports, body = cells[cell]
    if len(ports) != len(nets):
        raise ValueError(f"{path}: {cell} has {len(ports)} ports, the instance gives {len(nets)}")
    local = dict(zip(ports, nets))

    def net(name: str) -> str:
        if name in local:
            return local[name]
        return name if name in GROUND else f"{path}.{name}"

    devices: list[Mos] = []
    for tokens in body:
        words = [t for t in tokens if "=" not in t]
        params = dict(t.split("=", 1) for t in tokens if "=" in t)
        name, model, pins = words[0], words[-1], words[1:-1]
        if model in MOS_MODELS:
            if len(pins) != 4:
                raise ValueError(f"{path}.{name}: a MOS needs 4 pins, got {len(pins)}")
            d, g, s, b = (net(p) for p in pins)
            devices.append(Mos(f"{path}.{name}", MOS_MODELS[model], d, g, s, b,
                               spice_value(params.get("w", "nan")), spice_value(params.get("l", "nan"))))
        elif model in cells:
            devices.extend(flatten(cells, model, [net(p) for p in pins], f"{path}.{name}"))
    return devices


def read_raw(path: Path) -> tuple[list[str], np.ndarray]:
    """An ngspice binary raw file of one real analysis: vector names and a points x vectors array."""
    data = Path(path).read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise ValueError(f"{path}: no 'Binary:' section (not an ngspice binary raw file)")
    header = data[:marker].decode("ascii", errors="replace").splitlines()
    fields = {}
    for line in header:
        if ":" in line and not line.startswith("\t"):
            key, value = line.split(":", 1)
            fields[key.strip().lower()] = value.strip()
    try:
        nvars, npoints = int(fields["no. variables"]), int(fields["no. points"])
    except (KeyError, ValueError):
        raise ValueError(f"{path}: no variable or point count in its header") from None
    if "complex" in fields.get("flags", "").lower():
        raise ValueError(f"{path}: complex data, not a transient")
    start = header.index("Variables:") + 1
    names = [line.split()[1].lower() for line in header[start:start + nvars]]
    if len(names) != nvars:
        raise ValueError(f"{path}: {len(names)} variable names for {nvars} variables")
    values = np.frombuffer(data[marker + len(b"Binary:\n"):], dtype="<f8")
    if values.size != nvars * npoints or npoints == 0:
        raise ValueError(f"{path}: {values.size} values, not {nvars} x {npoints}")
    table = values.reshape(npoints, nvars)
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: values that are not finite")
    return names, table


def gate_stress(kind: str, vd, vg, vs, vb) -> np.ndarray:
    """Largest voltage across the gate oxide at each time point (V, positive)."""
    vd, vg, vs, vb = (np.asarray(v, dtype=float) for v in (vd, vg, vs, vb))
    if kind not in ("n", "p"):
        raise ValueError(f"kind {kind!r} is neither 'n' nor 'p'")
    sign = 1.0 if kind == "n" else -1.0
    vgs, vgd = sign * (vg - vs), sign * (vg - vd)
    across = np.maximum(np.abs(vgs), np.abs(vgd))
    no_channel = (vgs < NO_CHANNEL_V) & (vgd < NO_CHANNEL_V)
    return np.where(no_channel, np.maximum(across, np.abs(vg - vb)), across)


def time_above(t, v, level: float) -> float:
    """Time (s) that v spends above level, with each sample holding until the next."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise ValueError("time_above needs two equal 1-D arrays of at least 2 points")
    if np.any(np.diff(t) < 0):
        raise ValueError("time_above: time runs backwards")
    dt = np.diff(t)
    over = (v[:-1] > level) | (v[1:] > level)
    return float(np.sum(dt[over]))


def short_devices(devices: list[Mos], worst: dict[str, float], above: float = 2.7) -> list[str]:
    """Devices that hold more than `above` volts across their gate at a length under the rating."""
    short = []
    for dev in devices:
        if worst[dev.name] > above and not dev.l >= RATED_LENGTH[dev.kind] * (1 - 1e-6):
            short.append(dev.name)
    return short
