"""Known-answer tests of the mismatch yield (model/mismatch.py) on small hand-made blocks and draws."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.geodrop import Divider, ErrorAmp, Geodrop, Reference, Tap  # noqa: E402
from model.mismatch import BlockDraws, trimmed_windows, yield_table  # noqa: E402

NAN = float("nan")
INF = float("inf")
T3 = np.array([-40.0, 27.0, 125.0])
VREF = np.array([0.5985, 0.6, 0.601])  # window 2.5 mV
DELTAS = np.array([-0.01, 0.0, 0.01])
# the design's trim string (model/trim.py DESIGN: rb0 156, eps 0.0067), scaled to r(32) = 0.5
R_BELOW = np.array([156 + 0.0067 * 63 + 0.9933 * c for c in range(64)])  # R_below(32) = 188.2077
TAP = 0.5 * R_BELOW / R_BELOW[32]
ZERO = np.zeros((4, 3))


def blocks(vref=VREF, k=4.0, rmid=(0.5, 0.5, 0.5), vos=(0.0, 0.0, 0.0), gain=(1.0, 1.0, 1.0)):
    """Reference, a divider VTOP = k * VREF, the tap, and an amplifier VOUT = VOS + G * VSREF."""
    vref, vos, gain = (np.asarray(x, dtype=float) for x in (vref, vos, gain))
    ref = Reference(T3, vref)
    div = Divider(T3, vref, DELTAS, np.array([k * (vref + d) for d in DELTAS]), np.asarray(rmid, dtype=float))
    amp = ErrorAmp(T3, [1.15, 1.25], np.array([vos + gain * v for v in (1.15, 1.25)]))
    return ref, div, Tap(TAP), amp


def draws(dvref=ZERO, dvtop=ZERO, dtap=ZERO, dvout=ZERO, **kw):
    """BlockDraws; a single row d stands for four samples that all deviate by d."""
    rows = [np.tile(d, (4, 1)) if np.ndim(d) == 1 else d for d in (dvref, dvtop, dtap, dvout)]
    return BlockDraws(T3, *blocks(**kw), *rows)


class Normals:
    """A stand-in generator whose every normal draw of part p is z[p]: with four equal sample rows d
    a part's deviation is z[p] * 4 d / sqrt(4) = 2 z[p] d."""

    def __init__(self, z):
        self.z = np.asarray(z, dtype=float)

    def standard_normal(self, shape):
        assert shape[0] == self.z.size
        return np.repeat(self.z[:, None], shape[1], axis=1)


# ---- BlockDraws.draw and spreads ------------------------------------------------------


def test_draw_with_fixed_normals():
    d = np.array([[1e-3, 2e-3, 3e-3], [3e-3, 0.0, -1e-3], [0.0, 0.0, 0.0], [0.0, 2e-3, 2e-3]])
    bd = draws(dvref=d)
    # z = 1 for part 0, -0.5 for part 1: the row sum (4, 4, 4) mV over sqrt(4)
    got = bd.draw("dvref", 2, Normals([1.0, -0.5]))
    np.testing.assert_allclose(got, [[2e-3, 2e-3, 2e-3], [-1e-3, -1e-3, -1e-3]], rtol=0, atol=1e-15)


def test_draw_second_moment():
    # second moment per temperature: 1 mV^2, 4 mV^2, 0; the first two columns uncorrelated
    d = np.array([[1e-3, 2e-3, 0.0], [-1e-3, 2e-3, 0.0], [1e-3, -2e-3, 0.0], [-1e-3, -2e-3, 0.0]])
    got = draws(dvout=d).draw("dvout", 200_000, np.random.default_rng(7))
    assert got.shape == (200_000, 3)
    sd = np.sqrt(np.mean(got**2, axis=0))
    assert sd[0] == pytest.approx(1e-3, rel=0.01)
    assert sd[1] == pytest.approx(2e-3, rel=0.01)
    assert sd[2] == 0.0
    assert abs(np.corrcoef(got[:, 0], got[:, 1])[0, 1]) < 0.01


def test_spreads_by_hand():
    bd = BlockDraws(
        T3,
        *blocks(),
        dvref=[[1e-3, 2e-3, 4e-3], [-1e-3, -2e-3, 0.0]],
        dvtop=[[0.0, 3e-3, 0.0], [0.0, -1e-3, 0.0]],
        dtap=[[0.0, 1e-3, 1e-3], [0.0, -1e-3, 0.0]],
        dvout=[[-2e-3, -1e-3, 2e-3], [0.0, 0.0, 0.0]],
    )
    s = bd.spreads()
    assert s["vref_sd_mv"] == pytest.approx(2.0, abs=1e-12)  # sqrt((2^2 + 2^2) / 2)
    assert s["vref_drift_sd_mv"] == pytest.approx(math.sqrt(5), abs=1e-12)  # changes 3 and 1 mV
    assert s["vtop_sd_mv"] == pytest.approx(math.sqrt(5), abs=1e-12)  # 3 and -1 mV
    assert s["vtop_drift_sd_mv"] == 0.0
    assert s["vout_sd_mv"] == pytest.approx(math.sqrt(0.5), abs=1e-12)  # -1 and 0 mV
    assert s["vout_drift_sd_mv"] == pytest.approx(math.sqrt(8), abs=1e-12)  # changes 4 and 0 mV
    assert s["tap_sd_mv"] == pytest.approx(1.2, abs=1e-12)  # 1e-3 of 1.2 V either way
    assert s["tap_drift_sd_mv"] == pytest.approx(math.sqrt(0.72), abs=1e-12)  # changes 1.2 and 0 mV


# ---- BlockDraws checks ----------------------------------------------------------------


@pytest.mark.parametrize(
    "name, table, match",
    [
        ("dvref", None, "BlockDraws.dvref: need at least 2 finite rows of 3"),
        ("dvtop", np.zeros((1, 3)), "BlockDraws.dvtop: need at least 2"),
        ("dtap", np.zeros((4, 2)), "BlockDraws.dtap: need at least 2 finite rows of 3"),
        ("dvout", np.zeros((3, 4)), "BlockDraws.dvout"),
        ("dvout", np.zeros(3), "BlockDraws.dvout"),
        ("dvref", np.where(np.eye(4, 3) > 0, NAN, 0.0), "BlockDraws.dvref"),
        ("dvtop", np.where(np.eye(4, 3) > 0, INF, 0.0), "BlockDraws.dvtop"),
    ],
)
def test_blockdraws_bad_tables(name, table, match):
    tables = {"dvref": ZERO, "dvtop": ZERO, "dtap": ZERO, "dvout": ZERO, name: table}
    with pytest.raises(ValueError, match=match):
        BlockDraws(T3, *blocks(), **tables)


def test_blockdraws_grid_must_hold_27_c():
    with pytest.raises(ValueError, match="must hold 27.0 C"):
        BlockDraws(np.array([-40.0, 25.0, 125.0]), *blocks(), ZERO, ZERO, ZERO, ZERO)


# ---- BlockDraws.from_samples ----------------------------------------------------------


def test_from_samples_known_deviations():
    ref, div, tap, amp = blocks()
    s1 = (
        Reference(T3, VREF + [1e-3, 2e-3, 3e-3]),
        Divider(T3, VREF, DELTAS, np.array([4 * (VREF + d) + [0.0, 5e-3, 0.0] for d in DELTAS]), [0.51] * 3),
        ErrorAmp(T3, [1.15, 1.25], np.array([[-2e-3 + 1.001 * v] * 3 for v in (1.15, 1.25)])),
    )
    s2 = (
        Reference(T3, VREF - 1e-3),
        Divider(T3, VREF, DELTAS, np.array([4 * (VREF + d) - 1e-3 for d in DELTAS]), [0.495] * 3),
        ErrorAmp(T3, [1.15, 1.25], np.array([[0.5e-3 + 0.999 * v] * 3 for v in (1.15, 1.25)])),
    )
    bd = BlockDraws.from_samples(ref, div, tap, amp, [s1, s2])
    np.testing.assert_allclose(bd.temp, T3, rtol=0, atol=0)
    np.testing.assert_allclose(bd.dvref, [[1e-3, 2e-3, 3e-3], [-1e-3] * 3], rtol=0, atol=1e-12)
    np.testing.assert_allclose(bd.dvtop, [[0.0, 5e-3, 0.0], [-1e-3] * 3], rtol=0, atol=1e-12)
    np.testing.assert_allclose(bd.dtap, [[0.02] * 3, [-0.01] * 3], rtol=0, atol=1e-12)
    # at VSREF = 1.2 V: -2 mV + 1.2 mV of gain; +0.5 mV - 1.2 mV of gain
    np.testing.assert_allclose(bd.dvout, [[-0.8e-3] * 3, [-0.7e-3] * 3], rtol=0, atol=1e-12)


def test_from_samples_checks():
    ref, div, tap, amp = blocks()
    with pytest.raises(ValueError, match="at least 2 samples"):
        BlockDraws.from_samples(ref, div, tap, amp, [(ref, div, amp)])
    t = np.array([-40.0, 30.0, 125.0])
    other = Reference(t, VREF)
    with pytest.raises(ValueError, match="another temperature grid"):
        BlockDraws.from_samples(ref, div, tap, amp, [(ref, div, amp), (other, div, amp)])


def four_point_sample():
    t = np.array([-40.0, 0.0, 27.0, 125.0])
    v = np.array([0.5985, 0.599, 0.6, 0.601])
    return (Reference(t, v), Divider(t, v, DELTAS, np.array([4 * (v + d) for d in DELTAS]), [0.5] * 4),
            ErrorAmp(t, [1.15, 1.25], np.array([[1.15] * 4, [1.25] * 4])))


@pytest.mark.parametrize(
    "call",
    [
        lambda: BlockDraws.from_samples(*blocks(), None),
        lambda: BlockDraws.from_samples(*blocks(), "ab"),
        lambda: BlockDraws.from_samples(*blocks(), [four_point_sample(), four_point_sample()]),
        lambda: BlockDraws(T3, *blocks(), "abc", ZERO, ZERO, ZERO),
    ],
    ids=["samples-none", "samples-string", "samples-other-length", "table-string"],
)
def test_blockdraws_bad_input_named(call):
    with pytest.raises(ValueError, match="BlockDraws"):
        call()


# ---- trimmed_windows ------------------------------------------------------------------


def test_zero_deviations_nominal_ideal():
    # VMID = 0.5 * 4 * 0.6 = 1.2: code 32, no error; VOUT = 2 * VREF: window 5 mV
    window, error, codes = trimmed_windows(draws(), 5, np.random.default_rng(1))
    np.testing.assert_array_equal(codes, [32] * 5)
    np.testing.assert_allclose(window, [5.0] * 5, rtol=0, atol=1e-9)
    np.testing.assert_allclose(error, [0.0] * 5, rtol=0, atol=1e-9)


def test_zero_deviations_nominal_like_geodrop():
    # VOS 10 mV at 27 C, so VMID = 1.21 V: R_below needed 188.2077 * 1.2 / 1.21 = 186.6523, code
    # (186.6523 - 156.4221) / 0.9933 = 30.4 -> 30; VOUT(27) = 0.01 + 1.2 * 186.2211 / 188.2077
    vos = 0.01 + 2e-5 * (T3 - 27)
    gain = 1 - 1e-4 * (T3 - 27)
    rmid = 0.5 * (1 + 2e-4 * (T3 - 27))
    kw = {"vos": vos, "gain": gain, "rmid": rmid}
    window, error, codes = trimmed_windows(draws(**kw), 3, np.random.default_rng(2))
    vout30 = vos + gain * TAP[30] * (1 + 2e-4 * (T3 - 27)) * 4 * VREF
    np.testing.assert_array_equal(codes, [30] * 3)
    np.testing.assert_allclose(window, [np.ptp(vout30) * 1e3] * 3, rtol=0, atol=1e-9)
    np.testing.assert_allclose(error, [2.6664318] * 3, rtol=0, atol=1e-6)
    g = Geodrop(*blocks(**kw))
    assert g.trim().code == 30
    assert g.window(30, T3) == pytest.approx(window[0], abs=1e-9)
    assert abs(g.vout(30, 27.0)[0] - 1.2) * 1e3 == pytest.approx(error[0], abs=1e-9)


# window of VOUT = TAP[code] * 4 * VREF(T), VREF's window 2.5 mV
W30 = 10 * TAP[30]  # 4.947223 mV
W34 = 10 * TAP[34]  # 5.052777 mV


@pytest.mark.parametrize(
    "table, d, z, code, error_mv, window_mv",
    [
        # VOS +10 mV: VMID 1.21 -> code 30; VOUT(27) = 0.01 + 1.2 * 186.2211 / 188.2077
        ("dvout", 10e-3, 0.5, 30, 2.6664318, W30),
        # VOS -10 mV: VMID 1.19 -> code 34; VOUT(27) = -0.01 + 1.2 * 190.1943 / 188.2077
        ("dvout", 10e-3, -0.5, 34, 2.6664318, W34),
        # VREF +5 mV: VMID 1.21 -> code 30; VOUT(27) = 1.21 * 186.2211 / 188.2077 = 1.1972280
        ("dvref", 5e-3, 0.5, 30, 2.7719854, W30),
        # VREF -5 mV: VMID 1.19 -> code 34; VOUT(27) = 1.19 * 190.1943 / 188.2077 = 1.2025609
        ("dvref", 5e-3, -0.5, 34, 2.5608782, W34),
        # VTOP +20 mV: VMID 0.5 * 2.42 = 1.21 -> code 30, as VREF +5 mV
        ("dvtop", 20e-3, 0.5, 30, 2.7719854, W30),
        # tap +1 %: VMID 1.212 -> (186.3443 - 156.4221) / 0.9933 = 30.1 -> 30; 1.212 * 186.2211 / 188.2077
        ("dtap", 0.01, 0.5, 30, 0.7930961, 1.01 * W30),
    ],
)
def test_one_deviation_known_code(table, d, z, code, error_mv, window_mv):
    bd = draws(**{table: np.full(3, d)})
    window, error, codes = trimmed_windows(bd, 1, Normals([z]))
    assert codes[0] == code
    assert error[0] == pytest.approx(error_mv, abs=1e-6)
    assert window[0] == pytest.approx(window_mv, abs=1e-6)


def test_two_parts_opposite_offsets_in_both_orders():
    bd = draws(dvout=np.full(3, 10e-3))
    for z, want in (([0.5, -0.5], [30, 34]), ([-0.5, 0.5], [34, 30])):
        window, error, codes = trimmed_windows(bd, 2, Normals(z))
        np.testing.assert_array_equal(codes, want)
        np.testing.assert_allclose(window, 10 * TAP[want], rtol=0, atol=1e-9)
        np.testing.assert_allclose(error, [2.6664318] * 2, rtol=0, atol=1e-6)


def test_drift_deviation_changes_the_window():
    # VREF 1 mV lower at -40 C and 1 mV higher at 125 C: 0.5975, 0.6, 0.602 (window 4.5 mV);
    # the other way 0.5995, 0.6, 0.600 (0.5 mV); VOUT = 2 * VREF, no trim change
    bd = draws(dvref=np.array([-1e-3, 0.0, 1e-3]))
    window, error, codes = trimmed_windows(bd, 2, Normals([0.5, -0.5]))
    np.testing.assert_array_equal(codes, [32, 32])
    np.testing.assert_allclose(window, [9.0, 1.0], rtol=0, atol=1e-9)
    np.testing.assert_allclose(error, [0.0, 0.0], rtol=0, atol=1e-9)


def test_random_offsets_each_part_consistent():
    # offsets only, constant over T: each part's window is its code's TAP * 10 mV, its error within
    # half a step of the design string (1.2 V * 0.9933 / 188.2077 / 2 = 3.17 mV) plus the offset's share
    d = np.array([[4e-3] * 3, [-4e-3] * 3, [6e-3] * 3, [-6e-3] * 3])
    window, error, codes = trimmed_windows(draws(dvout=d), 400, np.random.default_rng(3))
    assert len(set(codes)) >= 3
    np.testing.assert_allclose(window, 10 * TAP[codes], rtol=0, atol=1e-9)
    assert np.all(error < 3.3)


@pytest.mark.parametrize(
    "count, rng, bd, match",
    [
        (None, "rng", "bd", "count"),
        (0, "rng", "bd", "count"),
        (2.5, "rng", "bd", "count"),
        ("3", "rng", "bd", "count"),
        (3, None, "bd", "rng|generator"),
        (3, "rng", None, "draws|BlockDraws"),
    ],
    ids=["count-none", "count-0", "count-2.5", "count-string", "rng-none", "draws-none"],
)
def test_trimmed_windows_bad_arguments(count, rng, bd, match):
    rng = np.random.default_rng(4) if rng == "rng" else rng
    bd = draws() if bd == "bd" else bd
    with pytest.raises(ValueError, match=match):
        trimmed_windows(bd, count, rng)


# ---- yield_table ----------------------------------------------------------------------


def figures(lines):
    out = {}
    for line in lines:
        name, _, value = line.partition(" = ")
        out[name] = float(value)
    return out


def test_yield_limits_inclusive():
    # 30 mV and 8 mV pass; 30.001 mV or 8.001 mV fail; 15 mV passes the stretch limit
    f = figures(yield_table([30.0, 30.0, 30.001, 15.0], [8.0, 8.001, 0.0, 8.0]))
    assert f["yield_pct"] == 50.0
    assert f["stretch_yield_pct"] == 25.0
    assert f["window_max_mv"] == pytest.approx(30.001, abs=1e-4)
    assert f["error_max_mv"] == pytest.approx(8.001, abs=1e-4)


@pytest.mark.parametrize(
    "window, error",
    [
        ([40.0, 10.0, 10.0, 10.0], [1.0, 1.0, 1.0, 1.0]),
        ([10.0, 10.0, 10.0, 40.0], [1.0, 1.0, 1.0, 1.0]),
        ([10.0, 10.0, 10.0, 10.0], [9.0, 1.0, 1.0, 1.0]),
        ([10.0, 10.0, 10.0, 10.0], [1.0, 1.0, 1.0, 9.0]),
    ],
)
def test_yield_failing_part_first_or_last(window, error):
    f = figures(yield_table(window, error))
    assert f["yield_pct"] == 75.0
    assert f["stretch_yield_pct"] == 75.0
    assert f["window_max_mv"] == max(window)
    assert f["error_max_mv"] == max(error)


def test_yield_stretch_needs_accuracy_too():
    f = figures(yield_table([5.0, 5.0, 20.0], [1.0, 9.0, 1.0]))
    assert f["yield_pct"] == pytest.approx(66.667, abs=1e-3)
    assert f["stretch_yield_pct"] == pytest.approx(33.333, abs=1e-3)


def test_yield_window_statistics():
    # windows 12, 20, 4, 28: mean 16, deviations -4, 4, -12, 12: sd sqrt(320 / 4) = 8.9443;
    # sorted 4, 12, 20, 28: the 0.999 quantile at index 2.997 = 20 + 0.997 * 8 = 27.976
    lines = yield_table([12.0, 20.0, 4.0, 28.0], [3.0, 0.5, 7.0, 1.0])
    f = figures(lines)
    assert f["window_mean_mv"] == 16.0
    assert f["window_sd_mv"] == pytest.approx(math.sqrt(80), abs=1e-4)
    assert f["window_p999_mv"] == pytest.approx(27.976, abs=1e-4)
    assert f["window_max_mv"] == 28.0
    assert f["error_max_mv"] == 7.0
    assert f["yield_pct"] == 100.0
    assert f["stretch_yield_pct"] == 50.0
    assert [line.split(" = ")[0] for line in lines] == [
        "yield_pct", "stretch_yield_pct", "window_mean_mv", "window_sd_mv", "window_p999_mv",
        "window_max_mv", "error_max_mv",
    ]


@pytest.mark.parametrize(
    "window, error, match",
    [
        (None, [1.0, 1.0], "windows is missing"),
        ([1.0, 1.0], None, "trim errors is missing"),
        ([1.0, NAN], [1.0, 1.0], r"windows\[1\] is not finite"),
        ([1.0, 1.0], [INF, 1.0], r"trim errors\[0\] is not finite"),
        (np.array([1.0, NAN]), np.ones(2), "windows: value at index 1 is not finite"),
        ("10 20", [1.0, 1.0], "windows: .*string"),
        ([1.0, "x"], [1.0, 1.0], r"windows\[1\]"),
        ([1.0, 1.0, 1.0], [1.0, 1.0], "3 windows but 2 errors"),
        ([1.0], [1.0], "need at least 2"),
        (np.ones((2, 2)), np.ones((2, 2)), "1-D"),
    ],
)
def test_yield_bad(window, error, match):
    with pytest.raises(ValueError, match=match):
        yield_table(window, error)
