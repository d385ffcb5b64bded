from __future__ import annotations

import re

import numpy as np

from common import (ROOT, VOUT_WINDOW, VREF_WINDOW, alter_code, main_guard, run, settings, trim_params,
                    values, BenchError)
from model import measure
from model.geodrop import Divider, ErrorAmp, Geodrop, Reference, Tap, match_mv, noise_rms_uv, output_noise
from model.trim import MID_CODE
from tempco import SWEEPS, sweep

DELTAS = (-0.01, 0.0, 0.01)  # VREF steps of the gain stage runs, V
VSREFS = (1.15, 1.20, 1.25)  # error amplifier inputs, V
NOISE = "dec 20 10 100k"
CMP_OFFSET_V = 1.0e-3  # the comparator's offset bound over mismatch (row cmp_offset)

# BLOCK CIRCUITS
# Each block runs with its real bias (the reference and gdr_bias) and its real next stage, or
# the input device of that stage where the stage is not in the run.
BIAS = """xref VIN GND VREF IREF gdr_ref
xbias VIN GND IREF IBG IBE RDY VG gdr_bias
cvref VREF GND 0.6p   ; the gain stage's input gates
"""
IBG_LOAD = "xibg IBG IBG GND GND sg13_hv_nmos w=4u l=4u   ; the gain stage's input diode\n"
IBE_LOAD = "xibe IBE IBE VIN VIN sg13_hv_pmos w=80u l=1u ng=8 m=1   ; the error amplifier's input diode\n"
BLOCKS = {
    "ref": ("VIN GND", BIAS + IBG_LOAD + IBE_LOAD),
    "gain": ("VIN GND T5 T4 T3 T2 T1 T0 VREFI VSREF",
             BIAS + IBE_LOAD
             + "xgain VIN GND VREFI IBG RDY VG FB FB T5 T4 T3 T2 T1 T0 VSREF gdr_gain\n"),
    "amp": ("VIN GND VOUT VS",
            BIAS + IBG_LOAD
            + "xea VIN GND VOUT VS IBE RDY G CX gdr_ea\nxpass VIN G VOUT CX gdr_pass\n"),
}
SUPPLY = "vsrc vsrc 0 dc {vdd} ac 0\nrsrc vsrc vin 1\ncvin vin 0 1n\n"
# nets of the regulator's own solution that a block run shares, by block
SHARED = {
    "ref": ("xref.", "xbias.", "vref", "iref", "ibg", "ibe", "rdy"),
    "gain": ("xref.", "xbias.", "xgain.", "vref", "iref", "ibg", "ibe", "rdy", "fb", "vg"),
    "amp": ("xref.", "xbias.", "xea.", "xpass.", "vref", "iref", "ibg", "ibe", "rdy", "g", "cx"),
}


def block(name: str, nodeset: list[str]) -> str:
    ports, body = BLOCKS[name]
    shared = SHARED[name]
    keep = []
    for line in nodeset:
        m = re.match(r"^\.nodeset v\(xdut\.([^)]*)\)=", line)
        if m and (m.group(1) in shared or m.group(1).startswith(tuple(s for s in shared if s.endswith(".")))):
            keep.append(line)
        elif line.startswith(".nodeset v(vout)=") and name == "amp":
            keep.append(line)
    return f".subckt gdr_model_{name} {ports}\n{body}.ends\n" + SUPPLY + "\n".join(keep) + "\n"


def temp_sweeps(tag: str, probes: str) -> str:
    return "\n".join(f"dc temp {span}\nwrdata {tag}_{name}.txt {probes}" for name, span, _ in SWEEPS)


def read_sweeps(cfg: dict, tag: str, ncols: int) -> tuple[np.ndarray, np.ndarray]:
    """Both temperature sweeps of one run, in rising temperature, 27 C once."""
    temps, rows = [], []
    for name, _, count in SWEEPS:
        t, y = measure.read_wrdata(cfg["dir"] / f"{tag}_{name}.txt", ncols)
        if len(t) != count or abs(t[0] - 27) > 1e-9:
            raise BenchError(f"model: {tag}_{name} has {len(t)} points from {t[0]} C, not {count} from 27 C")
        temps.extend(t[1:] if name == "cold" else t)
        rows.extend(y[1:] if name == "cold" else y)
    order = np.argsort(temps)
    return np.array(temps)[order], np.array(rows)[order]


def read_noise(cfg: dict, tag: str, columns: int) -> tuple[np.ndarray, np.ndarray]:
    f, y = measure.read_wrdata(cfg["dir"] / f"{tag}_noise.txt", columns)
    if f[0] > 10 * (1 + 1e-9) or f[-1] < 100e3 * (1 - 1e-9):
        raise BenchError(f"model: {tag} noise runs from {f[0]:g} to {f[-1]:g} Hz")
    return f, y


def live(values: np.ndarray, window: tuple[float, float], what: str) -> None:
    """A block run in a dead state (the reference at zero current, VOUT at GND or VIN) voids
    the model: raise unless every point lies in its window."""
    lo, hi = window
    bad = [v for v in values if not lo <= v <= hi]
    if bad:
        raise BenchError(f"model: {what} {bad[0]:.4f} V outside {window}: not a live operating point")


def noise_lines(tag: str, out: str, source: str, spectra: str) -> str:
    return f"option temp=27\nnoise v({out}) {source} {NOISE}\nsetplot previous\nwrdata {tag}_noise.txt {spectra}"


# REFERENCE
def reference(cfg: dict, nodeset: list[str], noise: bool = True) -> tuple[Reference, tuple | None]:
    body = (block("ref", nodeset) + "xdut vin 0 gdr_model_ref\n.control\n"
            + temp_sweeps("ref", "v(xdut.vref)") + "\n"
            + (noise_lines("ref", "xdut.vref", "vsrc", "onoise_spectrum") if noise else "") + "\n.endc\n")
    run("model_ref", body, cfg)
    temps, y = read_sweeps(cfg, "ref", 2)
    live(y[:, 0], VREF_WINDOW, "the reference's VREF")
    return Reference(temps, y[:, 0]), read_noise(cfg, "ref", 2) if noise else None


# GAIN STAGE AND TAP
def gain_stage(cfg: dict, nodeset: list[str], noise: bool = True, taps: bool = True
               ) -> tuple[Divider, Tap | None, tuple | None]:
    pins = "\n".join(f"vt{k} t{k}s 0 dc {{b{k}*vdd}}\nrt{k} t{k}s t{k} 1k" for k in range(5, -1, -1))
    lines = []
    for i, delta in enumerate(DELTAS):
        lines += [f"alterparam delta={delta}", "reset",
                  temp_sweeps(f"gain{i}", "v(vrefi) v(xdut.xgain.vtop) v(vsref)")]
    # the reference's own noise must not reach the gain stage here: VREF is held by vdelta alone
    if noise:
        lines.append("alterparam delta=0\nreset\noption temp=27\nop\nlet vr27 = v(xdut.vref)\n"
                     "alter evref gain = 0\nalter vdelta dc = $&vr27")
        lines.append(noise_lines("gain", "vsref", "vdelta", "onoise_spectrum inoise_spectrum"))
        lines.append("alter evref gain = 1\nalter vdelta dc = 0")

    # the tap at every code, one operating point a code: each trim bit is a latch, which the
    # nodeset sets by the bit's parameter after each reset (a DC sweep of the pins flipped
    # the latches inside Newton and took about a minute for four codes)
    lines.append("option temp=27")
    for code in range(64) if taps else []:
        lines += [alter_code(code), "op", f'echo "tap c{code}.vsref $&v(vsref)"',
                  f'echo "tap c{code}.vtop $&v(xdut.xgain.vtop)"']
    # the nodeset writes the trim latches by the parameters b5..b0 (common.nodeset_lines):
    # they stand at mid code, where the pins start
    body = (block("gain", nodeset) + ".param delta=0\n" + trim_params(MID_CODE) + "\n"
            + "xdut vin 0 t5 t4 t3 t2 t1 t0 vrefi vsref gdr_model_gain\n"
            + "evref vg 0 xdut.vref 0 1\nvdelta vd vg dc {delta} ac 0\nrdelta vd vrefi 1k\n"
            + "xcs vsref 0 cap_cmim w=25.82u l=25.82u   ; 1 pF, the error amplifier's input\n" + pins
            + "\n.control\n" + "\n".join(lines) + "\n.endc\n")
    log = run("model_gain", body, cfg)
    sweeps = [read_sweeps(cfg, f"gain{i}", 6) for i in range(len(DELTAS))]
    temps = sweeps[0][0]
    for _, y in sweeps:
        live(y[:, 0], VREF_WINDOW, "the gain stage's run: VREF")
    v0, vtop0, vsref0 = sweeps[1][1].T
    divider = Divider(temps, v0, np.array(DELTAS), np.array([y[:, 1] for _, y in sweeps]), vsref0 / vtop0)
    ratios = []
    got = values(log, "tap")
    for code in range(64) if taps else []:
        try:
            ratios.append(got[f"c{code}.vsref"] / got[f"c{code}.vtop"])
        except KeyError as missing:
            raise BenchError(f"model: no tap value {missing} at code {code}") from None
    return divider, Tap(np.array(ratios)) if taps else None, read_noise(cfg, "gain", 4) if noise else None


# ERROR AMPLIFIER AND PASS DEVICE
def amplifier(cfg: dict, nodeset: list[str], noise: bool = True) -> tuple[ErrorAmp, tuple | None]:
    lines = []
    for i, vs in enumerate(VSREFS):
        lines += [f"alter vvs dc = {vs}", temp_sweeps(f"amp{i}", "v(vout)")]
    if noise:
        lines.append(f"alter vvs dc = {VSREFS[1]}")
        lines.append(noise_lines("amp", "vout", "vvs", "onoise_spectrum inoise_spectrum"))
    body = (block("amp", nodeset) + ".include " + str(ROOT / "benches" / "sink.inc") + "\n"
            + "xdut vin 0 vout vs gdr_model_amp\nvvs vss 0 dc 1.2 ac 0\nrvs vss vs 1k\n"
            + "xcl vout 0 cap_cmim w=258.2u l=258.2u\nxload vout 0 il gdr_sink\nvil il 0 dc 1\n"
            + ".control\n" + "\n".join(lines) + "\n.endc\n")
    run("model_amp", body, cfg)
    sweeps = [read_sweeps(cfg, f"amp{i}", 2) for i in range(len(VSREFS))]
    for _, y in sweeps:
        live(y[:, 0], VOUT_WINDOW, "the amplifier's run: VOUT")
    amp = ErrorAmp(sweeps[0][0], np.array(VSREFS), np.array([y[:, 0] for _, y in sweeps]))
    return amp, read_noise(cfg, "amp", 4) if noise else None


def live_lines(cfg: dict) -> list[str]:
    """The .nodeset lines of the regulator's own solution (common.live_nodeset)."""
    path = cfg["nodeset"].split(maxsplit=1)[1]
    return [line for line in open(path).read().splitlines() if line.startswith(".nodeset")]


def main() -> None:
    cfg = settings()

    # TRANSISTORS
    code, _, temps, table = sweep(cfg)
    vout_tr = table[:, 0]
    nodeset = live_lines(cfg)

    # BLOCKS
    ref, (f_ref, ref_noise) = reference(cfg, nodeset)
    divider, tap, (f_gain, gain_noise) = gain_stage(cfg, nodeset)
    amp, (f_amp, amp_noise) = amplifier(cfg, nodeset)
    if not (np.allclose(ref.temp, temps) and np.allclose(divider.temp, temps) and np.allclose(amp.temp, temps)):
        raise BenchError("model: the block sweeps and the transistor sweep differ in temperature")
    if not (np.allclose(f_ref, f_gain) and np.allclose(f_ref, f_amp)):
        raise BenchError("model: the block noise runs differ in frequency")
    geodrop = Geodrop(ref, divider, tap, amp)

    # MODEL AGAINST TRANSISTORS
    vout_model = geodrop.vout(code, temps)
    own = geodrop.trim()
    for t, m, x in zip(temps, vout_model, vout_tr):
        print(f"point temp={t:g} model={m:.6f} transistors={x:.6f}")
    print(f"code = {code}")
    print(f"code_model = {own.code}")
    print(f"vmid_v = {geodrop.vmid():.6f}")
    print(f"match_mv = {match_mv(vout_model, vout_tr):.4f}")
    print(f"own_trim_match_mv = {match_mv(geodrop.vout(own.code, temps), vout_tr):.4f}")
    print(f"window_mv = {geodrop.window(own.code, temps):.4f}")
    print(f"rhigh_window_mv = {geodrop.rhigh_window(temps):.4f}")
    print(f"vref_drift_mv = {measure.window_mv(ref(temps)):.4f}")

    # THE ON-DIE SEARCH, WITH THE COMPARATOR'S OFFSET AT ITS BOUND EITHER WAY
    print(f"search_code = {geodrop.search()}")
    print(f"search_error_mv = {geodrop.search_error_mv():.4f}")
    worst = max(geodrop.search_error_mv(sign * CMP_OFFSET_V) for sign in (-1, 0, 1))
    print(f"search_worst_mv = {worst:.4f}")

    # THE TWO SIDES OF THE CANCELLATION, AT VSREF, FROM -40 TO 125 C
    r = tap(code)
    vref_t = ref(temps)
    vsg1 = geodrop.vtop(temps) - vref_t
    print(f"vref_side_mv = {r * (vref_t[-1] - vref_t[0]) * 1e3:.3f}")
    print(f"mp1_side_mv = {r * (vsg1[-1] - vsg1[0]) * 1e3:.3f}")

    # NOISE
    h_gain = gain_noise[:, 0] / gain_noise[:, 1]
    h_amp = amp_noise[:, 0] / amp_noise[:, 1]
    density = output_noise(ref_noise[:, 0], h_gain, gain_noise[:, 0], h_amp, amp_noise[:, 0])
    print(f"noise_uv = {noise_rms_uv(f_ref, density):.3f}")


if __name__ == "__main__":
    main_guard(main)
