import struct

import numpy as np
import pytest

from model import stress

NETLIST = """* two levels of hierarchy
.subckt inv a y vdd gnd
xp y a vdd vdd sg13_hv_pmos w=1u
+ l=0.45u ; continuation and a comment
xn y a gnd gnd sg13_hv_nmos w=0.5u l=0.6u
.ends inv
.subckt top in out vdd gnd
x1 in mid vdd gnd inv
x2 mid out vdd gnd inv
xr out gnd gnd rhigh w=1u l=10u
.ends top
"""


# NETLIST

def test_flatten_names_nets_and_sizes():
    cells = stress.parse_subckts(NETLIST)
    devs = stress.flatten(cells, "top", ["a", "y", "vin", "0"], "xdut")
    assert [d.name for d in devs] == ["xdut.x1.xp", "xdut.x1.xn", "xdut.x2.xp", "xdut.x2.xn"]
    p = devs[0]
    assert (p.kind, p.d, p.g, p.s, p.b) == ("p", "xdut.mid", "a", "vin", "vin")
    assert p.w == pytest.approx(1e-6) and p.l == pytest.approx(0.45e-6)
    assert devs[3].d == "y" and devs[3].s == "0"


def test_flatten_refuses_wrong_pin_count_and_unknown_cell():
    cells = stress.parse_subckts(NETLIST)
    with pytest.raises(ValueError):
        stress.flatten(cells, "top", ["a", "y", "vin"], "xdut")
    with pytest.raises(ValueError):
        stress.flatten(cells, "nocell", [], "xdut")


def test_unclosed_subckt_fails():
    with pytest.raises(ValueError):
        stress.parse_subckts(".subckt a x\nxn x x 0 0 sg13_hv_nmos w=1u l=1u\n")


def test_spice_values():
    assert stress.spice_value("0.45u") == pytest.approx(0.45e-6)
    assert stress.spice_value("1.2meg") == pytest.approx(1.2e6)
    assert stress.spice_value("0.4m") == pytest.approx(0.4e-3)
    with pytest.raises(ValueError):
        stress.spice_value("u0.4")


# GATE STRESS

def test_nmos_on_takes_the_larger_of_vgs_and_vgd():
    # gate 3.0, source 0, drain 1.0: VGS 3.0 (VGD 2.0)
    assert stress.gate_stress("n", 1.0, 3.0, 0.0, 0.0) == pytest.approx(3.0)
    # drain and source swapped: the same
    assert stress.gate_stress("n", 0.0, 3.0, 1.0, 0.0) == pytest.approx(3.0)


def test_off_pmos_against_its_drain():
    # source VIN 3.6, gate 3.6 (off), drain 0: VGD 3.6
    assert stress.gate_stress("p", 0.0, 3.6, 3.6, 3.6) == pytest.approx(3.6)


def test_no_channel_reads_gate_to_bulk():
    # PMOS with source and drain at 0.2 V, gate 0, well at 3.6 V: no channel, VGB 3.6
    assert stress.gate_stress("p", 0.2, 0.0, 0.2, 3.6) == pytest.approx(3.6)
    # with a channel (VSG 1.6 V) the oxide holds VGS and VGD, and the well is not read
    assert stress.gate_stress("p", 3.6, 2.0, 3.6, 5.0) == pytest.approx(1.6)


def test_grounded_gate_pull_up_holds_the_input():
    assert stress.gate_stress("p", 3.6, 0.0, 3.6, 3.6) == pytest.approx(3.6)


def test_bad_kind_fails():
    with pytest.raises(ValueError):
        stress.gate_stress("x", 0, 0, 0, 0)


# TIME ABOVE A LEVEL

def test_time_above_known_pulse():
    t = np.linspace(0, 100e-6, 1001)
    v = np.where((t > 20e-6) & (t < 70e-6), 3.6, 3.0)
    assert stress.time_above(t, v, 3.3) == pytest.approx(50e-6, abs=0.21e-6)
    assert stress.time_above(t, v, 3.7) == 0.0


def test_time_above_refuses_bad_input():
    with pytest.raises(ValueError):
        stress.time_above([0.0], [4.0], 3.3)
    with pytest.raises(ValueError):
        stress.time_above([0.0, 2.0, 1.0], [4.0, 4.0, 4.0], 3.3)


def test_short_devices_only_above_and_short():
    cells = stress.parse_subckts(NETLIST)
    devs = stress.flatten(cells, "top", ["a", "y", "vin", "0"], "xdut")
    worst = {"xdut.x1.xp": 3.0, "xdut.x1.xn": 3.0, "xdut.x2.xp": 2.5, "xdut.x2.xn": 1.0}
    # x1.xp: 0.45 um PMOS at 3.0 V (short); x1.xn at 0.6 um is rated; x2.xp below 2.7 V
    assert stress.short_devices(devs, worst) == ["xdut.x1.xp"]


# RAW FILE

def _raw(names, rows):
    head = (f"Title: t\nPlotname: Transient Analysis\nFlags: real\n"
            f"No. Variables: {len(names)}\nNo. Points: {len(rows)}\nVariables:\n")
    head += "".join(f"\t{i}\t{n}\tvoltage\n" for i, n in enumerate(names)) + "Binary:\n"
    return head.encode() + b"".join(struct.pack("<%dd" % len(r), *r) for r in rows)


def test_read_raw_known_values(tmp_path):
    path = tmp_path / "a.raw"
    path.write_bytes(_raw(["time", "v(a)"], [[0.0, 1.0], [1e-6, 2.5]]))
    names, table = stress.read_raw(path)
    assert names == ["time", "v(a)"]
    assert table[1, 1] == 2.5 and table.shape == (2, 2)


def test_read_raw_cut_short_fails(tmp_path):
    path = tmp_path / "a.raw"
    path.write_bytes(_raw(["time", "v(a)"], [[0.0, 1.0], [1e-6, 2.5]])[:-8])
    with pytest.raises(ValueError):
        stress.read_raw(path)


def test_read_raw_ascii_fails(tmp_path):
    path = tmp_path / "a.raw"
    path.write_text("Title: t\nNo. Variables: 1\nNo. Points: 1\nVariables:\n\t0\ttime\ttime\nValues:\n0\t0\n")
    with pytest.raises(ValueError):
        stress.read_raw(path)
