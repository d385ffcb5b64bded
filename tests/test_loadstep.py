import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import loadstep  # noqa: E402
from common import BenchError  # noqa: E402

LIVE = {"light.vpre": 1.200, "light.rpre": 0.81, "light.vlow": 1.110, "light.vhigh": 1.260}


# FIGURES OF ONE STEP

def test_known_step():
    got = loadstep.step_figures(dict(LIVE, **{"light.vdip": 1.185}), "light")
    assert got["undershoot_mv"] == pytest.approx(90.0)
    assert got["release_v"] == pytest.approx(1.260)
    assert got["dip_mv"] == pytest.approx(15.0)


def test_dip_never_below_its_level_is_zero():
    got = loadstep.step_figures(dict(LIVE, **{"light.vdip": 1.2004}), "light")
    assert got["dip_mv"] == 0.0


def test_no_dip_without_its_measure():
    assert "dip_mv" not in loadstep.step_figures(LIVE, "light")


def test_values_of_another_step_are_not_taken():
    with pytest.raises(BenchError):
        loadstep.step_figures(LIVE, "trimmed")


@pytest.mark.parametrize("key, value", [("light.vpre", 0.02), ("light.rpre", 0.0), ("light.vpre", 2.4)])
def test_dead_state_before_the_step_raises(key, value):
    with pytest.raises(BenchError):
        loadstep.step_figures(dict(LIVE, **{key: value}), "light")


def test_missing_value_raises():
    partial = {k: v for k, v in LIVE.items() if k != "light.vlow"}
    with pytest.raises(BenchError):
        loadstep.step_figures(partial, "light")


# LOAD WAVEFORM

def test_light_step_times():
    points, times = loadstep.light_step(150e-6, 0.1)
    assert [i for _, i in points] == [0.1, 5.0, 5.0, 0.1]
    assert [t for t, _ in points] == pytest.approx([150e-6, 151e-6, 190e-6, 191e-6])
    assert times["pre"] < times["up"] < times["down"] < times["stop"]
    assert times["stop"] == pytest.approx(221e-6)


def test_measures_use_each_name_once():
    lines = loadstep.measures("light", {"pre": 1e-6, "up": 2e-6, "down": 3e-6, "stop": 4e-6}, True)
    names = [line.split()[2] for line in lines.splitlines() if line.startswith("meas")]
    assert len(names) == len(set(names)) == 6
    assert "from=$&light_tpeak" in lines
