import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.area import device_areas, length_um  # noqa: E402

NETLIST = """.subckt leaf a b GND
xr a b GND rhigh w=1.6u l=7.5u b=0 m=1
.ends leaf
.subckt top VIN GND
xm1 d g VIN VIN sg13_hv_pmos w=40u l=4u   ; 160 um^2
xm2 d g GND GND sg13_hv_nmos w=2u l=0.5u ng=2 m=3
xc x GND cap_cmim w=10u l=10u
x1 a m GND leaf
x2 m b GND leaf
.ends top
"""


def test_lengths():
    assert length_um("2u", "w") == pytest.approx(2.0)
    assert length_um("0.45u", "l") == pytest.approx(0.45)
    assert length_um("1e-6", "w") == pytest.approx(1.0)
    assert length_um("500n", "w") == pytest.approx(0.5)


def test_known_areas():
    # top: 160 + 2 x 0.5 x 3 + 100 + 2 x 12 = 287
    areas = device_areas(NETLIST)
    assert areas["leaf"] == pytest.approx(12.0)
    assert areas["top"] == pytest.approx(287.0)


def test_multiplier_counts_once_per_copy():
    one = device_areas(NETLIST.replace("ng=2 m=3", "ng=2 m=1"))["top"]
    assert device_areas(NETLIST)["top"] - one == pytest.approx(2.0)


@pytest.mark.parametrize("bad", ["2x", "", "u", "nan"])
def test_garbled_length(bad):
    with pytest.raises(ValueError, match="not"):
        length_um(bad, "w")


def test_unknown_device_and_missing_size():
    with pytest.raises(ValueError, match="no known device"):
        device_areas(".subckt t a\nx1 a b mystery w=1u l=1u\n.ends t\n")
    with pytest.raises(ValueError, match="without w and l"):
        device_areas(".subckt t a\nx1 a b a a sg13_hv_nmos w=1u\n.ends t\n")
