"""Known-answer tests of the block model (model/geodrop.py) on small hand-made blocks."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.geodrop import Divider, ErrorAmp, Geodrop, Reference, Tap, match_mv, noise_rms_uv, output_noise  # noqa: E402

NAN = float("nan")
INF = float("inf")
T3 = np.array([-40.0, 27.0, 125.0])
T5 = np.array([-40.0, 0.0, 27.0, 60.0, 125.0])
DELTAS = np.array([-0.01, 0.0, 0.01])
# R_below(code) of the design's trim string (model/trim.py DESIGN: rb0 156, eps 0.0067), written out here
R_BELOW = [156 + 0.0067 * 63 + 0.9933 * c for c in range(64)]  # R_below(32) = 188.2077, R_below(40) = 196.1541
LINEAR_TAP = 0.4 + 0.003 * np.arange(64)  # r(32) = 0.496, r(40) = 0.52


# The hand-made blocks: VREF(T); the divider's V0(T), A(T), B(T), C(T) and mid-code tap r_mid(T);
# the amplifier's VOS(T) and G(T).  Polynomials of degree 2 at most, so the splines give them back.


def vref_f(t):
    return 0.6 + 2e-5 * (t - 27) - 1e-7 * (t - 27) ** 2


def v0_f(t):
    return 0.6 - 1e-5 * (t - 27)


def a_f(t):
    return 2.4 + 3e-5 * (t - 27)


def b_f(t):
    return 4.0 - 2e-3 * (t - 27)


def c_f(t):
    return 5.0 + 0.01 * (t - 27)


def rmid_f(t):
    return 0.5 * (1 + 2e-4 * (t - 27))


def vos_f(t):
    return -4e-3 + 1e-5 * (t - 27)


def g_f(t):
    return 0.999 - 2e-6 * (t - 27)


def const(value):
    return lambda t: value + 0 * np.asarray(t, dtype=float)


def divider(a=a_f, b=b_f, c=c_f, v0=v0_f, rmid=rmid_f, temps=T5, deltas=DELTAS):
    vtop = np.array([a(temps) + b(temps) * d + c(temps) * d**2 for d in deltas])
    return Divider(temps, v0(temps), deltas, vtop, rmid(temps))


def amp(vos=vos_f, g=g_f, temps=T5, vsref=(1.15, 1.20, 1.25)):
    return ErrorAmp(temps, np.array(vsref), np.array([vos(temps) + g(temps) * v for v in vsref]))


def geodrop(**kw):
    return Geodrop(Reference(T5, vref_f(T5)), kw.get("div") or divider(), Tap(kw.get("tap", LINEAR_TAP)),
                   kw.get("amp") or amp())


def vout_by_hand(code, t, tap=LINEAR_TAP):
    x = vref_f(t) - v0_f(t)
    vtop = a_f(t) + b_f(t) * x + c_f(t) * x**2
    return vos_f(t) + g_f(t) * tap[code] * rmid_f(t) / rmid_f(27.0) * vtop


# ---- Reference ------------------------------------------------------------------------


def test_reference_parabola_through_three_points():
    ref = Reference(T3, 0.6 + 1e-7 * (T3 - 27) ** 2)  # 0.6004489, 0.6, 0.6009604
    assert ref(27.0)[0] == pytest.approx(0.6, abs=1e-12)
    assert ref(125.0)[0] == pytest.approx(0.6009604, abs=1e-12)
    assert ref(77.0)[0] == pytest.approx(0.60025, abs=1e-12)  # between the points: 0.6 + 1e-7 * 50**2


def test_reference_cubic_on_five_points():
    def curve(t):
        return 0.6 + 2e-5 * (t - 27) - 1e-7 * (t - 27) ** 2 + 1e-9 * (t - 27) ** 3

    ref = Reference(T5, curve(T5))
    t = np.array([-40.0, -12.5, 27.0, 44.0, 100.0, 125.0])
    np.testing.assert_allclose(ref(t), curve(t), rtol=0, atol=1e-12)
    # 27 C: 0.6; 125 C: 0.6 + 0.00196 - 0.00096040 + 0.000941192 = 0.601940792
    assert ref(125.0)[0] == pytest.approx(0.601940792, abs=1e-12)


def test_reference_shifted_down_reads_down():
    ref = Reference(T5, vref_f(T5) - 1e-3)
    assert ref(27.0)[0] == pytest.approx(0.599, abs=1e-12)
    assert ref(-40.0)[0] == pytest.approx(0.5972111, abs=1e-12)  # 0.6 - 0.00134 - 0.0004489 - 0.001


def test_reference_ends_inclusive():
    ref = Reference(T5, vref_f(T5))
    np.testing.assert_allclose(ref([-40.0, 125.0]), [0.5982111, 0.6009996], rtol=0, atol=1e-12)


@pytest.mark.parametrize("temp", [-40.5, 125.5, [27.0, 126.0], [-41.0, 27.0], NAN, INF, -INF, None])
def test_reference_outside_range_raises(temp):
    ref = Reference(T5, vref_f(T5))
    with pytest.raises(ValueError, match="outside the simulated -40 to 125 C"):
        ref(temp)


@pytest.mark.parametrize(
    "temps, values, match",
    [
        (T3, None, "VREF is missing"),
        (None, [0.6, 0.6, 0.6], "VREF temperatures is missing"),
        (T3, [0.6, NAN, 0.6], r"VREF\[1\] is not finite"),
        (T3, [0.6, 0.6, INF], r"VREF\[2\] is not finite"),
        (T3, "0.6 0.6 0.6", "VREF: .*string"),
        (T3, [0.6, "x", 0.6], r"VREF\[1\]"),
        (T3, [0.6, 0.6], "VREF: need at least 3"),
        (T5, [0.6, 0.6, 0.6], "VREF: 5 temperatures but 3 values"),
        (T3, np.full((3, 1), 0.6), "VREF: expected a 1-D"),
        ([125.0, 27.0, -40.0], [0.6, 0.6, 0.6], "rise strictly"),
        ([-40.0, 27.0, 27.0], [0.6, 0.6, 0.6], "rise strictly"),
    ],
)
def test_reference_bad_tables(temps, values, match):
    with pytest.raises(ValueError, match=match):
        Reference(temps, values)


@pytest.mark.parametrize(
    "call, match",
    [
        (lambda: Reference(T5, vref_f(T5))("27"), "temperature"),
        (lambda: Reference(T5, vref_f(T5))("abc"), "temperature"),
        (lambda: divider().slope("abc"), "temperature"),
        (lambda: Divider(T3, [0.6] * 3, DELTAS, "abc", [0.5] * 3), "VTOP"),
        (lambda: ErrorAmp(T3, [1.15, 1.25], "abc"), "VOUT"),
    ],
    ids=["reference-27", "reference-abc", "slope-abc", "divider-vtop-abc", "amp-vout-abc"],
)
def test_string_temperatures_and_tables_raise_clearly(call, match):
    with pytest.raises(ValueError, match=match):
        call()


# ---- Divider --------------------------------------------------------------------------


def test_divider_gives_back_a_b_c_with_negative_b():
    def b_neg(t):
        return -2.0 + 1e-3 * (t - 27)

    div = divider(b=b_neg)
    for t in (-40.0, 27.0, 60.0, 90.0):
        for x in (-0.02, 0.0, 0.005, 0.013):
            want = a_f(t) + b_neg(t) * x + c_f(t) * x**2
            assert div.vtop_at(v0_f(t) + x, t)[0] == pytest.approx(want, abs=1e-12)
        assert div.slope(t)[0] == pytest.approx(b_neg(t), abs=1e-9)
    # 27 C by hand: A 2.4, B -2, C 5; VREF 10 mV above V0 = 0.6 -> 2.4 - 0.02 + 0.0005 = 2.3805
    assert div.vtop_at(0.61, 27.0)[0] == pytest.approx(2.3805, abs=1e-12)
    assert div.vtop_at(0.59, 27.0)[0] == pytest.approx(2.4205, abs=1e-12)
    assert div.slope(27.0)[0] == pytest.approx(-2.0, abs=1e-9)


def test_divider_x_is_vref_less_v0():
    # V0(125) = 0.59902; VREF 0.60902 is 10 mV above it: 2.40294 + 3.804 * 0.01 + 5.98 * 1e-4 = 2.441578
    assert divider().vtop_at(0.60902, 125.0)[0] == pytest.approx(2.441578, abs=1e-9)


def test_divider_vectors_of_vref_and_temperature():
    div = divider()
    t = np.array([-40.0, 27.0, 125.0])
    x = np.array([0.004, -0.003, 0.0])
    want = a_f(t) + b_f(t) * x + c_f(t) * x**2
    np.testing.assert_allclose(div.vtop_at(v0_f(t) + x, t), want, rtol=0, atol=1e-12)


def test_divider_tap_drift():
    div = divider()
    assert div.tap_drift(27.0)[0] == pytest.approx(1.0, abs=1e-12)
    assert div.tap_drift(125.0)[0] == pytest.approx(1.0196, abs=1e-12)
    assert div.tap_drift(-40.0)[0] == pytest.approx(0.9866, abs=1e-12)


def test_divider_more_deltas_least_squares():
    deltas = np.array([-0.02, -0.01, 0.0, 0.01, 0.02])
    div = divider(deltas=deltas)
    assert div.slope(60.0)[0] == pytest.approx(b_f(60.0), abs=1e-9)
    assert div.vtop_at(v0_f(60.0) - 0.015, 60.0)[0] == pytest.approx(
        a_f(60.0) - 0.015 * b_f(60.0) + 0.015**2 * c_f(60.0), abs=1e-12
    )


@pytest.mark.parametrize("temp", [-40.5, 125.5, [27.0, 126.0], NAN, None])
def test_divider_outside_range_raises(temp):
    div = divider()
    with pytest.raises(ValueError, match="outside the simulated -40 to 125 C"):
        div.vtop_at(0.6, temp)
    with pytest.raises(ValueError, match="outside the simulated"):
        div.slope(temp)
    with pytest.raises(ValueError, match="outside the simulated"):
        div.tap_drift(temp)


def good_vtop():
    return np.array([a_f(T5) + b_f(T5) * d + c_f(T5) * d**2 for d in DELTAS])


@pytest.mark.parametrize(
    "change, match",
    [
        ({"vtop": good_vtop().T}, r"shape \(3, 5\)"),
        ({"vtop": good_vtop()[:2]}, r"shape \(3, 5\)"),
        ({"vtop": None}, "VTOP must be finite"),
        ({"vtop": np.where(np.eye(3, 5) > 0, NAN, good_vtop())}, "VTOP must be finite"),
        ({"vtop": np.where(np.eye(3, 5) > 0, INF, good_vtop())}, "VTOP must be finite"),
        ({"delta": None}, "divider deltas is missing"),
        ({"delta": [-0.01, 0.01]}, "divider deltas: need at least 3"),
        ({"delta": [-0.01, NAN, 0.01]}, r"divider deltas\[1\] is not finite"),
        ({"delta": "-0.01 0 0.01"}, "divider deltas: .*string"),
        ({"v0": v0_f(T5)[:4]}, "divider V0: 5 temperatures but 4 values"),
        ({"v0": None}, "divider V0 is missing"),
        ({"r_mid": np.append(rmid_f(T5)[:4], NAN)}, "mid-code tap: value at index 4"),
        ({"r_mid": rmid_f(T5)[:3]}, "mid-code tap: 5 temperatures but 3 values"),
        ({"temp": T5[::-1]}, "rise strictly"),
    ],
)
def test_divider_bad_tables(change, match):
    args = {"temp": T5, "v0": v0_f(T5), "delta": DELTAS, "vtop": good_vtop(), "r_mid": rmid_f(T5)}
    args.update(change)
    with pytest.raises(ValueError, match=match):
        Divider(**args)


@pytest.mark.parametrize(
    "call",
    [
        lambda: Divider(None, v0_f(T5), DELTAS, good_vtop(), rmid_f(T5)),
        lambda: ErrorAmp(None, [1.15, 1.25], [[1.1] * 5, [1.2] * 5]),
    ],
    ids=["divider", "amp"],
)
def test_missing_temperature_grid_is_named(call):
    with pytest.raises(ValueError, match="temperatures is missing"):
        call()


@pytest.mark.parametrize(
    "call",
    [
        lambda: divider(deltas=np.array([-0.01, 0.0, 0.0])),
        lambda: amp(vsref=(1.2, 1.2)),
    ],
    ids=["divider-deltas", "amp-vsref"],
)
@pytest.mark.filterwarnings("ignore:Polyfit may be poorly conditioned")
def test_repeated_input_steps_raise(call):
    with pytest.raises(ValueError):
        call()


@pytest.mark.parametrize(
    "call",
    [
        lambda: divider().vtop_at(None, 27.0),
        lambda: divider().vtop_at(NAN, 27.0),
        lambda: divider().vtop_at(INF, 27.0),
        lambda: divider().vtop_at([0.6, 0.6, 0.6], [27.0, 60.0]),
        lambda: amp().vout_at(None, 27.0),
        lambda: amp().vout_at(NAN, 27.0),
        lambda: amp().vout_at(-INF, 27.0),
    ],
    ids=["vtop-none", "vtop-nan", "vtop-inf", "vtop-length", "vout-none", "vout-nan", "vout-inf"],
)
def test_block_voltage_inputs_checked(call):
    with pytest.raises(ValueError, match="VREF|VSREF"):
        call()


def test_tap_drift_needs_27_c_in_the_grid():
    t = np.array([30.0, 60.0, 90.0])
    div = divider(temps=t)
    with pytest.raises(ValueError, match="27"):
        div.tap_drift(60.0)


# ---- Tap ------------------------------------------------------------------------------


def test_tap_ratio_by_code():
    tap = Tap(LINEAR_TAP)
    assert tap(0) == pytest.approx(0.4, abs=1e-15)
    assert tap(32) == pytest.approx(0.496, abs=1e-15)
    assert tap(63) == pytest.approx(0.589, abs=1e-15)
    np.testing.assert_allclose(tap(np.array([40, 1])), [0.52, 0.403], rtol=0, atol=1e-15)


@pytest.mark.parametrize(
    "ratios, match",
    [
        (None, "tap ratios is missing"),
        (LINEAR_TAP[:63], "need at least 64"),
        (np.append(LINEAR_TAP, 0.6), "need 64 ratios"),
        (np.where(np.arange(64) == 5, 0.0, LINEAR_TAP), "between 0 and 1"),
        (np.where(np.arange(64) == 60, 1.0, LINEAR_TAP), "between 0 and 1"),
        (np.where(np.arange(64) == 7, NAN, LINEAR_TAP), "tap ratios: value at index 7"),
        ("0.5", "tap ratios: .*string"),
        (np.tile(LINEAR_TAP, (2, 1)), "1-D"),
    ],
)
def test_tap_bad_ratios(ratios, match):
    with pytest.raises(ValueError, match=match):
        Tap(ratios)


@pytest.mark.parametrize("code", [-1, 64, 32.0, None, True, "32"])
def test_bad_code_raises(code):
    g = geodrop()
    with pytest.raises(ValueError, match="code"):
        g.vout(code, 27.0)


# ---- ErrorAmp -------------------------------------------------------------------------


def test_amp_gives_back_negative_offset_and_gain():
    a = amp()
    for t in (-40.0, 27.0, 60.0, 101.0):
        assert a.vout_at(0.0, t)[0] == pytest.approx(vos_f(t), abs=1e-12)
        assert a.gain(t)[0] == pytest.approx(g_f(t), abs=1e-12)
    # 27 C by hand: -0.004 + 0.999 * 1.2 = 1.1948
    assert a.vout_at(1.2, 27.0)[0] == pytest.approx(1.1948, abs=1e-12)
    assert a.vout_at(0.0, 125.0)[0] == pytest.approx(-0.00302, abs=1e-12)


def test_amp_positive_offset_two_inputs():
    a = amp(vos=const(2.5e-3), g=const(0.98), vsref=(1.1, 1.3))
    assert a.vout_at(0.0, 60.0)[0] == pytest.approx(2.5e-3, abs=1e-12)
    assert a.gain(60.0)[0] == pytest.approx(0.98, abs=1e-12)
    assert a.vout_at(1.2, 60.0)[0] == pytest.approx(1.1785, abs=1e-12)  # 0.0025 + 0.98 * 1.2


@pytest.mark.parametrize("temp", [-40.5, 125.5, [27.0, 200.0], NAN, None])
def test_amp_outside_range_raises(temp):
    a = amp()
    with pytest.raises(ValueError, match="outside the simulated -40 to 125 C"):
        a.vout_at(1.2, temp)
    with pytest.raises(ValueError, match="outside the simulated"):
        a.gain(temp)


def good_vout():
    return np.array([vos_f(T5) + g_f(T5) * v for v in (1.15, 1.20, 1.25)])


@pytest.mark.parametrize(
    "vsref, vout, match",
    [
        ((1.15, 1.20, 1.25), good_vout().T, r"shape \(3, 5\)"),
        ((1.15, 1.20), good_vout(), r"shape \(2, 5\)"),
        ((1.15, 1.20, 1.25), None, "VOUT must be finite"),
        ((1.15, 1.20, 1.25), np.where(np.eye(3, 5) > 0, NAN, good_vout()), "VOUT must be finite"),
        ((1.15, 1.20, 1.25), np.where(np.eye(3, 5) > 0, -INF, good_vout()), "VOUT must be finite"),
        (None, good_vout(), "error amplifier inputs is missing"),
        ((1.2,), good_vout()[:1], "error amplifier inputs: need at least 2"),
        ((1.15, NAN, 1.25), good_vout(), r"error amplifier inputs\[1\] is not finite"),
        ("1.15 1.2 1.25", good_vout(), "error amplifier inputs: .*string"),
    ],
)
def test_amp_bad_tables(vsref, vout, match):
    with pytest.raises(ValueError, match=match):
        ErrorAmp(T5, vsref, vout)


# ---- Geodrop --------------------------------------------------------------------------


def test_geodrop_vout_by_hand():
    g = geodrop()
    # 27 C: VREF = V0 = 0.6, so VTOP = A = 2.4; drift 1; -0.004 + 0.999 * 0.496 * 2.4 = 1.1852096
    assert g.vout(32, 27.0)[0] == pytest.approx(1.1852096, abs=1e-12)
    # 125 C: VREF 0.6009996, V0 0.59902, x 0.0019796; A 2.40294, B 3.804, C 5.98
    # VTOP = 2.40294 + 3.804 * 0.0019796 + 5.98 * 0.0019796**2 = 2.410493833
    # drift 1.0196, VOS -0.00302, G 0.998804: VOUT = -0.00302 + 0.998804 * 0.496 * 1.0196 * VTOP
    assert g.vtop(125.0)[0] == pytest.approx(2.410493833, abs=1e-9)
    assert g.vout(32, 125.0)[0] == pytest.approx(1.214560828, abs=1e-9)
    # code 40: r = 0.52 instead of 0.496 at 27 C
    assert g.vout(40, 27.0)[0] == pytest.approx(-0.004 + 0.999 * 0.52 * 2.4, abs=1e-12)


@pytest.mark.parametrize("code", [0, 17, 32, 63])
def test_geodrop_vout_every_temperature(code):
    g = geodrop()
    t = np.array([-40.0, -33.0, 0.0, 27.0, 51.5, 125.0])
    np.testing.assert_allclose(g.vout(code, t), vout_by_hand(code, t), rtol=0, atol=1e-11)


def test_geodrop_vmid_and_trim():
    g = geodrop()
    assert g.vmid() == pytest.approx(1.1852096, abs=1e-12)
    # design string: R_below needed = 188.2077 * 1.2 / 1.1852096 = 190.5564; (190.5564 - 156.4221) / 0.9933 = 34.36
    res = g.trim()
    assert res.code == 34
    assert res.predicted_v == pytest.approx(1.1852096 * R_BELOW[34] / R_BELOW[32], abs=1e-12)


def test_geodrop_window():
    g = geodrop()
    want = np.ptp(vout_by_hand(34, T5)) * 1e3
    assert g.window(34, T5) == pytest.approx(want, abs=1e-8)
    assert g.window(34, T5[::-1]) == pytest.approx(want, abs=1e-8)


def ratio_divider(k, v0=vref_f, rmid=const(0.5)):
    """VTOP = k * VREF: A = k * V0(T), B = k, C = 0, with V0 = the reference."""
    return divider(a=lambda t: k * v0(t), b=const(k), c=const(0.0), v0=v0, rmid=rmid)


# VREF on T5: 0.5982111, 0.5993871, 0.6, 0.6005511, 0.6009996: window 2.7885 mV
VREF_WINDOW_MV = 2.7885


def test_rhigh_window_constant_ratio_is_scaled_vref_window():
    tap = np.where(np.arange(64) == 32, 0.5, LINEAR_TAP)
    g = geodrop(div=ratio_divider(4.0), tap=tap, amp=amp(vos=const(0.0), g=const(1.0)))
    # vmid = 0.5 * 4 * 0.6 = 1.2: code 32; VOUT = 0.5 * 4 * VREF(T)
    assert g.trim().code == 32
    assert g.rhigh_window(T5) == pytest.approx(2 * VREF_WINDOW_MV, abs=1e-9)
    assert g.window(32, T5) == pytest.approx(2 * VREF_WINDOW_MV, abs=1e-9)


def test_rhigh_window_ignores_the_divider_own_drift():
    # VTOP flat at 2.4 whatever VREF does (A = 2.4, B = 0): the window is 0; an rhigh divider
    # of gain 2.4 / 0.6 = 4 passes VREF's drift: 0.5 * 4 * 2.7885 mV
    tap = np.where(np.arange(64) == 32, 0.5, LINEAR_TAP)
    flat = divider(a=const(2.4), b=const(0.0), c=const(0.0), v0=vref_f, rmid=const(0.5))
    g = geodrop(div=flat, tap=tap, amp=amp(vos=const(0.0), g=const(1.0)))
    assert g.window(32, T5) == pytest.approx(0.0, abs=1e-9)
    assert g.rhigh_window(T5) == pytest.approx(2 * VREF_WINDOW_MV, abs=1e-9)


def test_rhigh_window_trims_to_its_own_code():
    # vmid = VOS + G * r(32) * k * 0.6 set to the design's Vmid for code 40: 1.2 * 188.2077 / 196.1541
    vmid40 = 1.2 * R_BELOW[32] / R_BELOW[40]
    vos, gain = 3e-3, 0.99
    k = (vmid40 - vos) / (gain * 0.496 * 0.6)
    g = geodrop(div=ratio_divider(k, rmid=rmid_f), amp=amp(vos=const(vos), g=const(gain)))
    assert g.vmid() == pytest.approx(vmid40, abs=1e-12)
    assert g.trim().code == 40
    want = vos + gain * 0.52 * (1 + 2e-4 * (T5 - 27)) * k * vref_f(T5)
    assert g.rhigh_window(T5) == pytest.approx(np.ptp(want) * 1e3, abs=1e-9)


@pytest.mark.parametrize("temp", [126.0, [27.0, -41.0], NAN, None])
def test_geodrop_outside_range_raises(temp):
    g = geodrop()
    with pytest.raises(ValueError, match="temperature .* outside the simulated"):
        g.vout(32, temp)
    with pytest.raises(ValueError, match="outside the simulated"):
        g.vtop(temp)
    with pytest.raises(ValueError, match="outside the simulated"):
        g.rhigh_window(temp)


def test_geodrop_window_outside_range_and_one_point():
    g = geodrop()
    with pytest.raises(ValueError, match="outside the simulated"):
        g.window(32, [-40.0, 27.0, 130.0])
    with pytest.raises(ValueError, match="at least 2"):
        g.window(32, 27.0)


def test_geodrop_vmid_needs_27_c():
    t = np.array([30.0, 60.0, 90.0])
    g = Geodrop(Reference(t, vref_f(t)), divider(temps=t), Tap(LINEAR_TAP), amp(temps=t))
    with pytest.raises(ValueError, match="outside the simulated 30 to 90 C"):
        g.vmid()


# ---- match_mv -------------------------------------------------------------------------


def test_match_largest_first():
    assert match_mv([1.203, 1.2, 1.201], [1.2, 1.2005, 1.2]) == pytest.approx(3.0, abs=1e-9)


def test_match_largest_last_negative():
    assert match_mv([1.2, 1.2005, 1.196], [1.201, 1.2, 1.2]) == pytest.approx(4.0, abs=1e-9)


def test_match_equal_and_one_point():
    assert match_mv(np.array([1.2, 1.21]), np.array([1.2, 1.21])) == 0.0
    assert match_mv([1.2], [1.2025]) == pytest.approx(2.5, abs=1e-9)


@pytest.mark.parametrize(
    "model, tr, match",
    [
        (None, [1.2], "model output is missing"),
        ([1.2], None, "transistor output is missing"),
        ([1.2, NAN], [1.2, 1.2], r"model output\[1\] is not finite"),
        ([1.2, 1.2], [INF, 1.2], r"transistor output\[0\] is not finite"),
        ("1.2", [1.2], "model output: .*string"),
        ([1.2, 1.2, 1.2], [1.2, 1.2], "3 model points against 2"),
        ([], [], "need at least 1"),
        (np.ones((2, 2)), np.ones((2, 2)), "1-D"),
    ],
)
def test_match_bad(model, tr, match):
    with pytest.raises(ValueError, match=match):
        match_mv(model, tr)


# ---- noise_rms_uv ---------------------------------------------------------------------

DECADES = np.array([10.0, 100.0, 1e3, 1e4, 1e5])


def test_noise_flat_density():
    # 20 nV/sqrt(Hz) from 10 Hz to 100 kHz: 20e-9 * sqrt(99990) = 6.32424 uV
    assert noise_rms_uv(DECADES, np.full(5, 20e-9)) == pytest.approx(0.02 * math.sqrt(99990), rel=1e-12)
    assert noise_rms_uv(DECADES, np.full(5, 20e-9)) == pytest.approx(6.32424, abs=1e-5)


def test_noise_density_rising_as_sqrt_f():
    # density**2 = a**2 f: integral a**2 (1e10 - 100) / 2; a = 1 nV: 1e-3 * sqrt(4.99999995e9) uV = 70.71068 uV
    got = noise_rms_uv(DECADES, 1e-9 * np.sqrt(DECADES))
    assert got == pytest.approx(1e-3 * math.sqrt((1e10 - 100) / 2), rel=1e-12)
    assert got == pytest.approx(70.71068, abs=1e-4)


def test_noise_points_outside_the_band_ignored():
    f = np.array([1.0, 10.0, 1e3, 1e5, 1e6])
    s = np.array([1e-3, 20e-9, 20e-9, 20e-9, 1e-3])
    assert noise_rms_uv(f, s) == pytest.approx(0.02 * math.sqrt(99990), rel=1e-12)


def test_noise_other_band():
    # 100 nV/sqrt(Hz) from 10 Hz to 1 kHz: 0.1 * sqrt(990) uV
    assert noise_rms_uv(DECADES, np.full(5, 100e-9), f_hi=1e3) == pytest.approx(0.1 * math.sqrt(990), rel=1e-12)


def test_noise_step_in_density():
    # density**2 at 10, 100, 1k, 10k, 100k Hz: 4e-16, 4e-16, 1e-16, 1e-16, 1e-16; trapezoids:
    # 4e-16 * 90 from 10 to 100 Hz, 2.5e-16 * 900 from 100 Hz to 1 kHz, 1e-16 * 99000 above
    s = np.array([20e-9, 20e-9, 10e-9, 10e-9, 10e-9])
    power = 4e-16 * 90 + 0.5 * (4e-16 + 1e-16) * 900 + 1e-16 * 99000
    assert noise_rms_uv(DECADES, s) == pytest.approx(math.sqrt(power) * 1e6, rel=1e-12)


@pytest.mark.parametrize(
    "freq, density, kw, match",
    [
        (None, np.ones(5), {}, "noise frequencies is missing"),
        (DECADES, None, {}, "noise density is missing"),
        (DECADES, [1e-9, NAN, 1e-9, 1e-9, 1e-9], {}, r"noise density\[1\] is not finite"),
        ([10.0, 100.0, INF], np.ones(3), {}, r"noise frequencies\[2\] is not finite"),
        ("10 100000", np.ones(2), {}, "noise frequencies: .*string"),
        (DECADES, np.ones(4), {}, "5 frequencies but 4 densities"),
        (DECADES, np.ones((5, 1)), {}, "1-D"),
        ([20.0, 100.0, 1e3, 1e4, 1e5], np.ones(5), {}, "do not cover 10 to 100000 Hz"),
        ([10.0, 100.0, 1e3, 1e4, 5e4], np.ones(5), {}, "do not cover"),
        (DECADES[::-1], np.ones(5), {}, "frequencies must rise"),
        (DECADES, [1e-9, 1e-9, -1e-9, 1e-9, 1e-9], {}, "densities be >= 0"),
        (DECADES, np.ones(5), {"f_lo": None}, "f_lo is missing"),
        (DECADES, np.ones(5), {"f_hi": NAN}, "f_hi is not finite"),
        (DECADES, np.ones(5), {"f_lo": "10"}, "f_lo: expected a real number"),
        (DECADES, np.ones(5), {"f_lo": 1e3, "f_hi": 100.0}, "low end 1000 Hz is not below its high end 100 Hz"),
    ],
)
def test_noise_bad(freq, density, kw, match):
    with pytest.raises(ValueError, match=match):
        noise_rms_uv(freq, density, **kw)


@pytest.mark.parametrize(
    "freq",
    [[1.0, 1e6], [1.0, 1e4, 1e6], [1.0, 100.0, 1e3, 1e4, 1e5], [5.0, 1e3, 2e5]],
)
def test_noise_band_ends_between_points(freq):
    f = np.array(freq)
    assert noise_rms_uv(f, np.full(f.size, 20e-9)) == pytest.approx(0.02 * math.sqrt(99990), rel=1e-9)


# ---- output_noise ---------------------------------------------------------------------


def test_output_noise_known_parts():
    # point 0: sqrt(3**2 * (0.5**2 * 4**2 + 0) + 8**2) = sqrt(36 + 64) = 10
    # point 1: sqrt(1 * (2**2 * 1 + 2**2) + 1) = sqrt(9) = 3
    got = output_noise([4e-9, 1e-9], [0.5, 2.0], [0.0, 2e-9], [3.0, 1.0], [8e-9, 1e-9])
    np.testing.assert_allclose(got, [10e-9, 3e-9], rtol=1e-12, atol=0)


def test_output_noise_each_path():
    z = [0.0, 0.0]
    # the reference through both stages, the gain stage's own through the amplifier, the amplifier's own alone
    np.testing.assert_allclose(output_noise([1e-9, 2e-9], [2.0, 3.0], z, [5.0, 7.0], z), [10e-9, 42e-9], rtol=1e-12)
    np.testing.assert_allclose(output_noise(z, [2.0, 3.0], [1e-9, 2e-9], [5.0, 7.0], z), [5e-9, 14e-9], rtol=1e-12)
    np.testing.assert_allclose(output_noise(z, [2.0, 3.0], z, [5.0, 7.0], [1e-9, 2e-9]), [1e-9, 2e-9], rtol=1e-12)


def test_output_noise_transfer_sign_does_not_matter():
    a = output_noise([4e-9, 1e-9], [0.5, 2.0], [1e-9, 2e-9], [3.0, 1.0], [8e-9, 1e-9])
    b = output_noise([4e-9, 1e-9], [-0.5, -2.0], [1e-9, 2e-9], [-3.0, 1.0], [8e-9, 1e-9])
    np.testing.assert_allclose(a, b, rtol=1e-15)


@pytest.mark.parametrize(
    "k, bad, match",
    [
        (0, None, "reference noise is missing"),
        (1, [1.0, NAN], r"gain stage transfer\[1\] is not finite"),
        (2, [INF, 1e-9], r"gain stage noise\[0\] is not finite"),
        (3, "1 1", "amplifier transfer: .*string"),
        (4, [1e-9, 1e-9, 1e-9], "different lengths"),
        (0, [1e-9], "reference noise: need at least 2"),
        (4, np.ones((2, 2)), "amplifier noise: expected a 1-D"),
    ],
)
def test_output_noise_bad(k, bad, match):
    args = [[1e-9, 1e-9], [1.0, 1.0], [1e-9, 1e-9], [1.0, 1.0], [1e-9, 1e-9]]
    args[k] = bad
    with pytest.raises(ValueError, match=match):
        output_noise(*args)
