from __future__ import annotations

from common import (live_nodeset, alter_code, check_live, circuit, main_guard, op_lines, run,
                    settings, values, BenchError)
from model import measure
from model.trim import MID_CODE, TARGET_V, trim

TEMP = 27.0
ILOAD = "dc 1"  # mA, the sink's control (benches/sink.inc)


def deck(cfg: dict, codes: list[int]) -> str:
    """Operating points at 27 C, one a code, in one run (one mismatch draw)."""
    lines = []
    for i, code in enumerate(codes):
        if i:
            lines.append(alter_code(code))
        lines.append(op_lines(f"c{code}", TEMP))
    control = "\n".join(lines)
    return f"{circuit(codes[0], ILOAD)}\n{cfg['nodeset']}\n.control\n{control}\n.endc\n"


def measure_codes(cfg: dict, name: str, codes: list[int]) -> dict[int, dict[str, float]]:
    got = values(run(name, deck(cfg, codes), cfg), "op")
    out = {}
    for code in codes:
        try:
            vref, vout, vtop = (got[f"c{code}.{k}"] for k in ("vref", "vout", "vtop"))
        except KeyError as missing:
            raise BenchError(f"{name}: no value {missing} at code {code}") from None
        check_live(vref, vout, f"{name} code {code}")
        out[code] = {"vref": vref, "vout": vout, "vtop": vtop}
    return out


def trim_and_check(cfg: dict, all_codes: bool = False) -> tuple[float, int, float, dict]:
    """Shared by trim, tempco and startup: Vmid, the code, its output, run A's points.

    all_codes adds the other 63 codes to run A (the trim bench's nominal runs)."""
    sweep = [MID_CODE] + ([c for c in range(64) if c != MID_CODE] if all_codes else [])
    # every operating point starts from this draw's own solution at mid code (a supply ramp)
    cfg["nodeset"] = live_nodeset(cfg, MID_CODE, ILOAD, TEMP)
    a = measure_codes(cfg, "trim_a", sweep)
    vmid = a[MID_CODE]["vout"]
    result = trim(vmid)
    b = measure_codes(cfg, "trim_b", [MID_CODE, result.code] if result.code != MID_CODE else [MID_CODE])
    if abs(b[MID_CODE]["vout"] - vmid) > 1e-6:
        raise BenchError(f"runs A and B disagree at mid code: {vmid} vs {b[MID_CODE]['vout']} V")
    return vmid, result.code, b[result.code]["vout"], {"a": a, "result": result}


def main() -> None:
    cfg = settings()
    vmid, code, vcode, info = trim_and_check(cfg, all_codes=not cfg["sample"])
    a = info["a"]
    print(f"code = {code}")
    if info["result"].clamped:
        print(f"note: {info['result'].message}")
    print(f"vmid_v = {vmid:.6f}")
    print(f"vtop_v = {a[MID_CODE]['vtop']:.6f}")
    print(f"error_mv = {abs(vcode - TARGET_V) * 1e3:.4f}")
    if not cfg["sample"]:
        curve = [a[c]["vout"] for c in range(64)]
        down, up = measure.spans_mv(curve)
        print(f"span_down_mv = {down:.3f}")
        print(f"span_up_mv = {up:.3f}")
        print(f"step_max_mv = {measure.step_max_mv(curve):.4f}")
        print(f"lsb_mv = {(curve[63] - curve[0]) / 63 * 1e3:.4f}")
        print(f"monotonic = {int(measure.is_monotonic(curve, strict=True))}")


if __name__ == "__main__":
    main_guard(main)
