from __future__ import annotations

from common import circuit, check_live, live_nodeset, main_guard, run, settings, values, BenchError
from model.trim import MID_CODE
from trim import trim_and_check

EDGE = 1e-6
HOLD = 39e-6  # each load held 40 us from the start of its edge
SETTLE = 30e-6  # the dip is looked for this long after the release edge
STEP = "20n"


def light_step(start: float, low: float) -> tuple[list[tuple[float, float]], dict]:
    """The 0.1 -> 5 -> 0.1 mA step from START (load LOW mA before it): PWL points and times."""
    up = start + EDGE
    down = up + HOLD
    end = down + EDGE
    points = [(start, low), (up, 5.0), (down, 5.0), (end, low)]
    return points, {"pre": start - 0.1e-6, "up": start, "down": down, "stop": end + SETTLE}


def measures(tag: str, times: dict, dip: bool) -> str:
    """Control lines for one step.  Each name is measured once a run, so a measure that fails
    leaves no vector behind and the echo after it stops the run with an error."""
    t = {k: f"{v * 1e6:.4f}u" for k, v in times.items()}
    lines = [
        f"meas tran {tag}_vpre find v(vout) at={t['pre']}",
        f"meas tran {tag}_rpre find v(xdut.vref) at={t['pre']}",
        f"meas tran {tag}_vlow min v(vout) from={t['up']} to={t['down']}",
        f"meas tran {tag}_vhigh max v(vout) from={t['down']} to={t['stop']}",
    ]
    if dip:
        lines += [
            f"meas tran {tag}_tpeak max_at v(vout) from={t['down']} to={t['stop']}",
            f"meas tran {tag}_vdip min v(vout) from=$&{tag}_tpeak to={t['stop']}",
        ]
    names = ["vpre", "rpre", "vlow", "vhigh"] + (["vdip"] if dip else [])
    lines += [f'echo "ls {tag}.{n} $&{tag}_{n}"' for n in names]
    return "\n".join(lines)


def deck(cfg: dict, code: int, steps: list[tuple[str, list, dict, bool]], wave: str) -> str:
    points = [p for _, pts, _, _ in steps for p in pts]
    pwl = " ".join(f"{t * 1e6:.4f}u {i:g}" for t, i in [(0.0, points[0][1])] + points)
    stop = steps[-1][2]["stop"] + 0.5e-6
    control = "\n".join(measures(tag, times, dip) for tag, _, times, dip in steps)
    # the trim's nodeset is at 27 C and 1 mA: from it the operating point failed at ff, -40 and
    # 125 C, so each deck starts from its own supply ramp at its code, first load and temperature
    nodeset = live_nodeset(cfg, code, f"dc {points[0][1]:g}", cfg["temp"])
    return (
        f"{circuit(code, f'pwl({pwl})')}\n{nodeset}\n.control\n"
        f"option temp={cfg['temp']}\n"
        # where Newton misses from the nodeset, the operating point comes from a supply ramp
        "optran 1 0 0 20n 120u 10u\n"
        "save v(vout) v(xdut.vref) v(il)\n"
        f"tran {STEP} {stop * 1e6:.4f}u 0 {STEP}\n"
        f"{control}\nwrdata {wave} v(vout) v(il)\n.endc\n"
    )


def step_figures(got: dict, tag: str) -> dict:
    """Figures of one step; a dead state before it raises."""
    try:
        vpre, rpre, vlow, vhigh = (got[f"{tag}.{k}"] for k in ("vpre", "rpre", "vlow", "vhigh"))
    except KeyError as missing:
        raise BenchError(f"loadstep: no value {missing}") from None
    check_live(rpre, vpre, f"loadstep before the {tag} step")
    out = {"undershoot_mv": (vpre - vlow) * 1e3, "release_v": vhigh}
    if f"{tag}.vdip" in got:
        # VOUT above its level before the step all through the window is no dip
        out["dip_mv"] = max(vpre - got[f"{tag}.vdip"], 0.0) * 1e3
    return out


def main() -> None:
    cfg = settings()
    _, code, _, _ = trim_and_check(cfg)

    # MID CODE: the 0.5 mA step of the locked row, then the light-load step
    half = [(30e-6, 0.5), (31e-6, 5.0), (70e-6, 5.0), (71e-6, 0.5)]
    half_times = {"pre": 29.9e-6, "up": 30e-6, "down": 70e-6, "stop": 110e-6}
    settle_points = [(110e-6, 0.5), (111e-6, 0.1)]
    light_points, light_times = light_step(150e-6, 0.1)
    mid = [("half", half + settle_points, half_times, False), ("light", light_points, light_times, True)]
    got_mid = values(run("loadstep_mid", deck(cfg, MID_CODE, mid, "loadstep_mid.txt"), cfg), "ls")

    # TRIMMED CODE: the light-load step alone
    trimmed_points, trimmed_times = light_step(30e-6, 0.1)
    trimmed = [("trimmed", trimmed_points, trimmed_times, True)]
    got_trimmed = values(run("loadstep_trimmed", deck(cfg, code, trimmed, "loadstep_trimmed.txt"), cfg), "ls")

    half_fig = step_figures(got_mid, "half")
    light = step_figures(got_mid, "light")
    trim_fig = step_figures(got_trimmed, "trimmed")
    print(f"code = {code}")
    print(f"undershoot_mv = {half_fig['undershoot_mv']:.3f}")
    print(f"release_peak_v = {half_fig['release_v']:.5f}")
    print(f"light_undershoot_mv = {light['undershoot_mv']:.3f}")
    print(f"light_release_v = {light['release_v']:.5f}")
    print(f"light_dip_mv = {light['dip_mv']:.3f}")
    print(f"trimmed_undershoot_mv = {trim_fig['undershoot_mv']:.3f}")
    print(f"trimmed_release_v = {trim_fig['release_v']:.5f}")
    print(f"trimmed_dip_mv = {trim_fig['dip_mv']:.3f}")


if __name__ == "__main__":
    main_guard(main)
