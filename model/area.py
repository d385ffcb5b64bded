"""Device area of Geodrop's blocks from their netlists, for the estimate of the undrawn ones."""

from __future__ import annotations

import re
import sys
from pathlib import Path

from .measure import parse_number

DEVICES = ("sg13_hv_pmos", "sg13_hv_nmos", "rhigh", "rppd", "cap_cmim")
_SUFFIX = {"u": 1e-6, "n": 1e-9, "p": 1e-12, "m": 1e-3}
_PARAM = re.compile(r"\b(w|l|m)=(\S+)")


def length_um(text: str, what: str) -> float:
    """A SPICE length such as '2u', '0.45u' or '1e-6', in um."""
    m = re.fullmatch(r"([0-9.eE+-]+)([unpm]?)", text.strip())
    if not m:
        raise ValueError(f"{what}: {text!r} is not a length")
    value = parse_number(m.group(1), what)
    return value * _SUFFIX.get(m.group(2), 1.0) * 1e6


def device_areas(text: str) -> dict[str, float]:
    """Drawn device area (W·L·m, um²) of each subcircuit in a netlist, with the area of the
    subcircuits it instantiates."""
    own: dict[str, float] = {}
    calls: dict[str, list[str]] = {}
    name = None
    for lineno, raw in enumerate(text.splitlines(), 1):
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0].lower() == ".subckt":
            name = words[1]
            own[name], calls[name] = 0.0, []
            continue
        if words[0].lower() == ".ends":
            name = None
            continue
        if name is None or not words[0].lower().startswith("x"):
            continue
        cell = next((w for w in words[1:] if "=" not in w and (w in DEVICES or w in own)), None)
        if cell is None:
            raise ValueError(f"line {lineno}: {raw.strip()!r} instantiates no known device or subcircuit")
        if cell in own:
            calls[name].append(cell)
            continue
        params = {k: v for k, v in _PARAM.findall(line)}
        if "w" not in params or "l" not in params:
            raise ValueError(f"line {lineno}: {cell} without w and l")
        mult = parse_number(params.get("m", "1"), f"line {lineno} m")
        own[name] += length_um(params["w"], f"line {lineno} w") * length_um(params["l"], f"line {lineno} l") * mult

    def total(cell: str) -> float:
        return own[cell] + sum(total(c) for c in calls[cell])

    return {cell: total(cell) for cell in own}


def main(argv: list[str]) -> int:
    for path in argv:
        for cell, area in device_areas(Path(path).read_text()).items():
            if not cell.startswith(Path(path).stem + "_"):
                print(f"{cell} device_area_um2 = {area:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
