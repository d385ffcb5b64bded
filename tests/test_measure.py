"""Known-answer tests of the bench measurement code (model/measure.py).

tests/cases/ holds ngspice text: wrdata_two_vectors.txt and wrdata_vecnames.txt
are ngspice batch wrdata output of a 1k/1k divider (dc v1 0 1 0.5; v(out) and
i(v1), then v(out) with wr_vecnames set); ngspice_figures.log is that run's
batch output with two figure lines added; the garbled, short-row, NaN, empty
and dead files are made from those to be refused.
"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
CASES = Path(__file__).resolve().parent / "cases"

from model import measure as M  # noqa: E402

NAN = float("nan")


# ---- window_mv ------------------------------------------------------------------------


def test_window_max_first():
    assert M.window_mv([1.212, 1.200, 1.205, 1.197]) == pytest.approx(15.0, abs=1e-9)


def test_window_min_first():
    assert M.window_mv([1.197, 1.205, 1.200, 1.212]) == pytest.approx(15.0, abs=1e-9)


def test_window_numpy_and_flat():
    assert M.window_mv(np.array([1.2, 1.2])) == 0.0
    assert M.window_mv(np.array([1.0, 1.0025])) == pytest.approx(2.5, abs=1e-9)


@pytest.mark.parametrize(
    "bad", [None, [], [1.2], [1.2, NAN], [NAN, NAN], [1.2, math.inf], "1.2 1.3", [1.2, "abc"], [1.2, None], 1.2]
)
def test_window_bad(bad):
    with pytest.raises(ValueError):
        M.window_mv(bad)


# ---- step_max_mv ----------------------------------------------------------------------


def test_step_max_largest_first_positive():
    assert M.step_max_mv([1.000, 1.007, 1.010, 1.012, 1.013]) == pytest.approx(7.0, abs=1e-9)


def test_step_max_largest_last_negative():
    assert M.step_max_mv([1.013, 1.012, 1.010, 1.007, 1.000]) == pytest.approx(7.0, abs=1e-9)


def test_step_max_largest_first_negative():
    assert M.step_max_mv([1.020, 1.012, 1.015, 1.017]) == pytest.approx(8.0, abs=1e-9)


def test_step_max_largest_last_positive():
    assert M.step_max_mv([1.020, 1.017, 1.015, 1.024]) == pytest.approx(9.0, abs=1e-9)


def test_step_max_unequal_mixed_signs():
    # steps +3, -5, +4, -2 mV: the worst is the negative 5 mV step
    assert M.step_max_mv([1.000, 1.003, 0.998, 1.002, 1.000]) == pytest.approx(5.0, abs=1e-9)


@pytest.mark.parametrize("bad", [None, [1.2], [1.2, NAN, 1.3], "abc", [1.2, "x"]])
def test_step_max_bad(bad):
    with pytest.raises(ValueError):
        M.step_max_mv(bad)


# ---- spans_mv and is_monotonic --------------------------------------------------------


def linear_curve(v0=1.005, step=0.006):
    return [v0 + step * c for c in range(64)]


def test_spans_linear_known_numbers():
    v = linear_curve()  # v[32] - v[0] = 192 mV, v[63] - v[32] = 186 mV
    down, up = M.spans_mv(v)
    assert down == pytest.approx(192.0, abs=1e-9)
    assert up == pytest.approx(186.0, abs=1e-9)
    assert M.is_monotonic(v) and M.is_monotonic(v, strict=True)
    assert M.step_max_mv(v) == pytest.approx(6.0, abs=1e-9)


def test_spans_decreasing_curve_uses_min_and_max():
    v = linear_curve()[::-1]  # v[32] = 1.191: down to 1.005, up to 1.383
    down, up = M.spans_mv(v)
    assert down == pytest.approx(186.0, abs=1e-9)
    assert up == pytest.approx(192.0, abs=1e-9)


def test_spans_non_monotonic_uses_min_and_max():
    v = linear_curve()
    v[5] = 0.990  # below v[0] = 1.005
    v[50] = 1.400  # above v[63] = 1.383; v[32] = 1.197
    down, up = M.spans_mv(v)
    assert down == pytest.approx(207.0, abs=1e-9)
    assert up == pytest.approx(203.0, abs=1e-9)
    assert not M.is_monotonic(v)


def test_spans_other_mid():
    down, up = M.spans_mv(linear_curve(), mid=0)
    assert (down, up) == (pytest.approx(0.0, abs=1e-9), pytest.approx(378.0, abs=1e-9))


def test_is_monotonic_flat_step():
    v = [1.0, 1.0, 1.1]
    assert M.is_monotonic(v)
    assert not M.is_monotonic(v, strict=True)
    assert not M.is_monotonic([1.0, 1.1, 1.05])


@pytest.mark.parametrize("bad", [linear_curve()[:63], linear_curve() + [1.4], None])
def test_spans_need_64_codes(bad):
    with pytest.raises(ValueError):
        M.spans_mv(bad)


def test_spans_nan_and_bad_mid():
    v = linear_curve()
    v[10] = NAN
    with pytest.raises(ValueError):
        M.spans_mv(v)
    for mid in (-1, 64, 32.0):
        with pytest.raises(ValueError):
            M.spans_mv(linear_curve(), mid=mid)


# ---- in_window ------------------------------------------------------------------------


def test_in_window():
    assert M.in_window(1.2, 1.17, 1.23)
    assert M.in_window(1.17, 1.17, 1.23)  # inclusive
    assert M.in_window(1.23, 1.17, 1.23)
    assert not M.in_window(1.65, 1.17, 1.23)
    assert not M.in_window(-1.2, 1.17, 1.23)


@pytest.mark.parametrize(
    "args", [(NAN, 1.0, 2.0), (None, 1.0, 2.0), (1.5, NAN, 2.0), (1.5, 1.0, None), ("1.5", 1.0, 2.0), (1.5, 2.0, 1.0)]
)
def test_in_window_bad(args):
    with pytest.raises(ValueError):
        M.in_window(*args)


# ---- parse_figures --------------------------------------------------------------------


def test_parse_figures_ngspice_log():
    f = M.parse_figures((CASES / "ngspice_figures.log").read_text())
    assert f == {"vmid_v": 1.65, "span_down_mv": 195.0, "trim.step_max_mv": 6.0965}


def test_parse_figures_named():
    text = (CASES / "ngspice_figures.log").read_text()
    assert M.parse_figures(text, names=["vmid_v"]) == {"vmid_v": 1.65}
    with pytest.raises(ValueError, match="missing"):
        M.parse_figures(text, names=["vmid_v", "error_mv"])


def test_parse_figures_good_lines():
    text = "x_v = 1.2\n  span_up_mv=  -1.5e+02  \r\nNote: done\nv(out) = 1.0\nfoo bar = 3\n"
    assert M.parse_figures(text) == {"x_v": 1.2, "span_up_mv": -150.0}


@pytest.mark.parametrize(
    "line", ["vmid_v = abc", "vmid_v = ", "vmid_v = 1.2 V", "vmid_v = nan", "vmid_v = 1_200", '"vmid_v = 1.2 1.3"']
)
def test_parse_figures_garbled_number_raises(line):
    with pytest.raises(ValueError, match="vmid_v"):
        M.parse_figures(f"Circuit: probe\n{line}\nother = 1\n")


def test_parse_figures_garbled_known_name_only():
    text = "vmid_v = 1.2\nnoise = on\n"
    assert M.parse_figures(text, names=["vmid_v"]) == {"vmid_v": 1.2}
    with pytest.raises(ValueError, match="noise"):
        M.parse_figures(text)


def test_parse_figures_dead_ngspice_output_raises():
    text = (CASES / "ngspice_dead.log").read_text()
    with pytest.raises(ValueError):
        M.parse_figures(text)
    with pytest.raises(ValueError, match="bad_v"):
        M.parse_figures(text, names=["bad_v"])


def test_parse_figures_twice_raises():
    with pytest.raises(ValueError, match="twice"):
        M.parse_figures("a = 1\na = 2\n")


def test_parse_figures_empty():
    assert M.parse_figures("") == {}
    with pytest.raises(ValueError, match="missing"):
        M.parse_figures("", names=["vmid_v"])
    with pytest.raises(ValueError):
        M.parse_figures(None)


# ---- read_wrdata ----------------------------------------------------------------------


def test_read_wrdata_two_vectors():
    x, y = M.read_wrdata(CASES / "wrdata_two_vectors.txt", 4)
    np.testing.assert_allclose(x, [0.0, 0.5, 1.0], atol=0)
    assert y.shape == (3, 2)
    np.testing.assert_allclose(y[:, 0], [0.0, 0.25, 0.5], atol=0)  # v(out)
    np.testing.assert_allclose(y[:, 1], [0.0, -2.5e-4, -5.0e-4], atol=0)  # i(v1)


def test_read_wrdata_vecnames_header():
    x, y = M.read_wrdata(CASES / "wrdata_vecnames.txt", 2, header=True)
    np.testing.assert_allclose(x, [0.0, 0.5, 1.0], atol=0)
    np.testing.assert_allclose(y[:, 0], [0.0, 0.25, 0.5], atol=0)
    with pytest.raises(ValueError):
        M.read_wrdata(CASES / "wrdata_vecnames.txt", 2)  # the names line is not data


@pytest.mark.parametrize("name", ["wrdata_garbled.txt", "wrdata_short_row.txt", "wrdata_nan.txt", "wrdata_empty.txt"])
def test_read_wrdata_bad_files(name):
    ncols = 2 if name == "wrdata_nan.txt" else 4
    with pytest.raises(ValueError):
        M.read_wrdata(CASES / name, ncols)


def test_read_wrdata_garbled_names_the_row():
    with pytest.raises(ValueError, match=r"wrdata_garbled.txt:2"):
        M.read_wrdata(CASES / "wrdata_garbled.txt", 4)


def test_read_wrdata_wrong_ncols_and_missing():
    with pytest.raises(ValueError):
        M.read_wrdata(CASES / "wrdata_two_vectors.txt", 2)
    for bad in (3, 0, None, 4.0):
        with pytest.raises(ValueError):
            M.read_wrdata(CASES / "wrdata_two_vectors.txt", bad)
    with pytest.raises(FileNotFoundError):
        M.read_wrdata(CASES / "no_such_file.txt", 4)


def test_read_wrdata_x_columns_must_agree(tmp_path):
    p = tmp_path / "split.txt"
    p.write_text(" 0.0 1.0 0.0 2.0\n 0.5 1.1 0.6 2.1\n")
    with pytest.raises(ValueError, match="x column"):
        M.read_wrdata(p, 4)
