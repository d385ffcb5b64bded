"""Known-answer tests of the production trim (model/trim.py).

The needed Vmid for a code is found here by inverting the tap equation
independently, Vmid = 1.2 * r(32) / r(code), with r() written out below from
the circuit's facts, not taken from model.trim.
"""

import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import trim as T  # noqa: E402

TARGET = 1.200
RA0, RB0, EPS = T.DESIGN.ra0, T.DESIGN.rb0, T.DESIGN.eps


def r_ref(code, ra0=RA0, rb0=RB0, eps=EPS):
    """Tap ratio at a (possibly fractional) code, from the circuit's equations."""
    below = rb0 + eps * 63 + (1 - eps) * code
    total = ra0 + rb0 + 63 * (1 + eps)
    return below / total


def vmid_for(code):
    """The Vmid whose trim lands exactly on TARGET at this (possibly fractional) code."""
    return TARGET * r_ref(32) / r_ref(code)


def step_v(vmid):
    """Output step of one code for this Vmid: Vmid * (1 - eps) / R_below(32)."""
    return vmid * (1 - EPS) / (RB0 + EPS * 63 + (1 - EPS) * 32)


# ---- the tap equation -----------------------------------------------------------------


def test_placeholder_ratio_by_hand():
    # ra0=127, rb0=158, eps=0.03: R_total = 127 + 158 + 63*1.03 = 349.89
    # R_below(32) = 158 + 1.89 + 0.97*32 = 190.93; R_below(0) = 159.89; R_below(63) = 221.00
    seg = T.Segments(ra0=127.0, rb0=158.0, eps=0.03)
    assert T.r_total(seg) == pytest.approx(349.89, abs=1e-12)
    assert T.ratio(32, seg) == pytest.approx(190.93 / 349.89, rel=1e-12)
    assert T.ratio(0, seg) == pytest.approx(159.89 / 349.89, rel=1e-12)
    assert T.ratio(63, seg) == pytest.approx(221.00 / 349.89, rel=1e-12)


def test_ratio_matches_reference_every_code_and_total_constant():
    for c in range(64):
        assert T.ratio(c) == pytest.approx(r_ref(c), rel=1e-12)
    # linear in code: equal steps of (1 - eps) / R_total
    d = [T.ratio(c + 1) - T.ratio(c) for c in range(63)]
    assert max(d) == pytest.approx(min(d), rel=1e-9)
    assert d[0] == pytest.approx((1 - EPS) / (RA0 + RB0 + 63 * (1 + EPS)), rel=1e-9)


def test_segments_from_dict_and_bad_segments():
    d = {"ra0": 127.0, "rb0": 158.0, "eps": 0.03}
    assert T.ratio(40, d) == pytest.approx(T.ratio(40, T.Segments(**d)), rel=1e-15)
    with pytest.raises(ValueError):
        T.Segments(ra0=127.0, rb0=158.0, eps=1.0)
    with pytest.raises(ValueError):
        T.Segments(ra0=float("nan"), rb0=158.0, eps=0.03)
    with pytest.raises(ValueError):
        T.as_segments({"ra0": 127.0, "rb0": 158.0})


def test_bad_codes():
    for c in (-1, 64, 32.0, True):
        with pytest.raises(ValueError):
            T.ratio(c)


def test_code_bits():
    assert T.code_bits(32) == "100000"
    assert T.code_bits(40) == "101000"
    assert T.code_bits(0) == "000000"
    assert T.code_bits(63) == "111111"


# ---- the code search ------------------------------------------------------------------


def test_vmid_exactly_target_gives_mid_code():
    res = T.trim(1.200)
    assert res.code == 32
    assert res.bits == "100000"
    assert res.predicted_v == pytest.approx(1.200, abs=1e-12)
    assert not res.clamped


@pytest.mark.parametrize("code", [40, 0, 63, 1, 62, 17])
def test_vmid_that_needs_code(code):
    vmid = vmid_for(code)
    res = T.trim(vmid)
    assert res.code == code
    assert res.predicted_v == pytest.approx(TARGET, abs=1e-9)
    assert not res.clamped


def test_known_numbers_hand_worked_segments():
    # Segment counts other than the design's (ra0 127, rb0 158, eps 0.03), worked by hand.
    # Vmid = 1.25 V: ideal R_below = 190.93 * 1.2 / 1.25 = 183.2928,
    # code = (183.2928 - 159.89) / 0.97 = 24.13 -> 24; V(24) = 1.25 * 183.17 / 190.93
    seg = T.Segments(ra0=127.0, rb0=158.0, eps=0.03)
    res = T.trim(1.25, seg=seg)
    assert res.code == 24
    assert res.predicted_v == pytest.approx(1.25 * 183.17 / 190.93, rel=1e-12)
    assert res.predicted_v == pytest.approx(1.199196, abs=1e-6)
    assert res.error_mv == pytest.approx(-0.804, abs=1e-3)
    # lower Vmid needs a higher code (the output rises with the code)
    assert T.trim(1.15, seg=seg).code > 32


@pytest.mark.parametrize("frac, want", [(0.3, 40), (0.7, 41), (0.45, 40), (0.55, 41)])
def test_vmid_between_two_codes(frac, want):
    res = T.trim(vmid_for(40 + frac))
    assert res.code == want
    assert not res.clamped
    # the chosen code is within half a step of the target
    assert abs(res.predicted_v - TARGET) <= 0.5 * step_v(res.vmid_v) + 1e-12


def test_exact_tie_goes_to_lower_code():
    vmid = vmid_for(40.5)
    res = T.trim(vmid)
    assert res.code == 40
    out = [vmid * r_ref(c) / r_ref(32) for c in (40, 41)]
    assert abs(out[0] - TARGET) == pytest.approx(abs(out[1] - TARGET), rel=1e-9)


def test_every_half_code_tie_goes_to_lower_code():
    # rounding can make either error the smaller by an ulp; the rule must hold at every tie
    picked = [T.trim(vmid_for(c + 0.5)).code for c in range(63)]
    assert picked == list(range(63))


def test_beyond_range_high_vmid_clamps_to_0():
    vmid = vmid_for(0) * 1.05  # even code 0 is 5 % above the target
    res = T.trim(vmid)
    assert res.code == 0
    assert res.clamped
    assert "clamped" in res.message and "code 0" in res.message
    assert res.predicted_v == pytest.approx(TARGET * 1.05, rel=1e-9)


def test_beyond_range_low_vmid_clamps_to_63():
    vmid = vmid_for(63) * 0.95
    res = T.trim(vmid)
    assert res.code == 63
    assert res.clamped
    assert "clamped" in res.message and "code 63" in res.message
    assert res.predicted_v == pytest.approx(TARGET * 0.95, rel=1e-9)


def test_clamp_only_beyond_half_a_step():
    # code 0 output 0.4 step above the target: still nearest, not clamped;
    # 0.6 step above: clamped.  The same below code 63.
    for frac, clamped in ((0.4, False), (0.6, True)):
        res = T.trim(vmid_for(-frac))
        assert (res.code, res.clamped) == (0, clamped)
        res = T.trim(vmid_for(63 + frac))
        assert (res.code, res.clamped) == (63, clamped)


@pytest.mark.parametrize(
    "bad", [float("nan"), None, -1.2, 0.0, 0, "abc", float("inf"), -float("inf"), "", "1.2 V", True, [1.2]]
)
def test_bad_vmid_raises(bad):
    with pytest.raises(ValueError):
        T.trim(bad)


def test_numeric_string_vmid_is_read():
    assert T.trim("1.2").code == 32


# ---- ratiometric, not nominal LSB -----------------------------------------------------


def lsb_code(vmid):
    """What a trim that divides by the nominal LSB (the step at Vmid = 1.200 V) would pick."""
    return min(63, max(0, 32 + round((TARGET - vmid) / step_v(TARGET))))


@pytest.mark.parametrize("vmid", [vmid_for(4), vmid_for(60)])
def test_trim_is_ratiometric(vmid):
    res = T.trim(vmid)
    other = lsb_code(vmid)
    assert res.code != other
    err_ratio = abs(vmid * r_ref(res.code) / r_ref(32) - TARGET)
    err_lsb = abs(vmid * r_ref(other) / r_ref(32) - TARGET)
    assert err_ratio < err_lsb
    assert err_ratio == pytest.approx(0.0, abs=1e-9)


# ---- command line ---------------------------------------------------------------------


def run_cli(*args):
    return subprocess.run(
        [sys.executable, "-m", "model.trim", *args], cwd=ROOT, capture_output=True, text=True, timeout=60
    )


def figures(stdout):
    out = {}
    for line in stdout.splitlines():
        name, _, value = line.partition(" = ")
        out[name] = float(value)
    return out


def test_cli_mid_code():
    p = run_cli("1.2")
    assert p.returncode == 0, p.stderr
    f = figures(p.stdout)
    assert f["code"] == 32
    assert f["predicted_v"] == pytest.approx(1.2, abs=1e-6)
    assert f["clamped"] == 0


def test_cli_code_40_and_clamped():
    p = run_cli(repr(vmid_for(40)))
    assert p.returncode == 0, p.stderr
    assert figures(p.stdout)["code"] == 40
    p = run_cli(repr(vmid_for(0) * 1.05))
    assert p.returncode == 0, p.stderr
    f = figures(p.stdout)
    assert (f["code"], f["clamped"]) == (0, 1)
    assert "clamped" in p.stderr


@pytest.mark.parametrize("args", [("abc",), ("nan",), ("-1",), ("0",), (), ("1.2", "1.3")])
def test_cli_bad_input(args):
    p = run_cli(*args)
    assert p.returncode != 0
    assert p.stderr.strip()
    assert "code =" not in p.stdout


# ---- the on-die search ------------------------------------------------------------------


def line(v0, step):
    return lambda code: v0 + step * code


@pytest.mark.parametrize("target", list(range(64)))
def test_search_ends_on_highest_code_below_vtrim(target):
    # VTRIM half a step above code `target`'s output
    out = line(1.0, 0.0063)
    assert T.search(out, vtrim=out(target) + 0.00315) == target


def test_search_beyond_both_ends():
    out = line(1.0, 0.0063)
    assert T.search(out, vtrim=0.9) == 0
    assert T.search(out, vtrim=2.0) == 63


def test_search_trials_msb_first():
    seen = []

    def out(code):
        seen.append(code)
        return 1.0 + 0.0063 * code

    T.search(out, vtrim=1.0 + 0.0063 * 21.5)  # 21 = 010101
    assert seen == [0b100000, 0b010000, 0b011000, 0b010100, 0b010110, 0b010101]


def test_search_offset_moves_the_threshold():
    # an offset of +1 mV lets a trial 0.5 mV above VTRIM through
    out = line(1.0, 0.0063)
    vtrim = out(30) - 0.0005
    assert T.search(out, vtrim=vtrim) == 29
    assert T.search(out, vtrim=vtrim, offset=0.001) == 30


def test_search_error_within_a_step_of_target():
    # the typical design: VTRIM = 1.2 V + LSB/2 leaves at most LSB/2 either side
    out = line(1.2 - 32 * 0.00633, 0.00633)
    code = T.search(out)
    assert abs(out(code) - 1.2) <= 0.00633 / 2 + 1e-9


@pytest.mark.parametrize("bad", [float("nan"), None, "x"])
def test_search_bad_output_raises(bad):
    with pytest.raises(ValueError):
        T.search(lambda code: bad)
