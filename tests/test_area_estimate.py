# ---------------------------------------------------------------------------
# test_area_estimate.py  drawn device areas of a netlist
# ---------------------------------------------------------------------------
import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("area_estimate", ROOT / "doc/area_estimate.py")
area_estimate = importlib.util.module_from_spec(spec)
spec.loader.exec_module(area_estimate)

NETLIST = """
.subckt inv A Y VDD VSS wn=1 wp=2
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp}
+ l=0.15
.ends inv
.subckt top A Y VDD VSS
X1 A B VDD VSS inv wn=2
X2 B Y VDD VSS inv
XC Y VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XR A Y VSS sky130_fd_pr__res_high_po w=0.69 l=7.1
.ends top
"""


def test_known_areas():
    subcircuits = area_estimate.parse_subcircuits([NETLIST])
    transistors, passives = area_estimate.drawn_area("top", subcircuits)
    channel = 0.15 + 2 * area_estimate.DIFFUSION_UM
    assert transistors == pytest.approx((2 + 2 + 1 + 2) * channel)
    resistor = (0.69 + area_estimate.RESISTOR_SPACE_UM) * (7.1 + area_estimate.RESISTOR_HEADS_UM)
    assert passives == pytest.approx(5.0 * 5.0 + resistor)


def test_instance_parameters_override_defaults():
    subcircuits = area_estimate.parse_subcircuits([NETLIST])
    wide, _ = area_estimate.drawn_area("inv", subcircuits, {"wn": 4.0})
    narrow, _ = area_estimate.drawn_area("inv", subcircuits)
    channel = 0.15 + 2 * area_estimate.DIFFUSION_UM
    assert wide - narrow == pytest.approx(3 * channel)


def test_missing_size_and_subcircuit_fail():
    broken = NETLIST.replace("w={wn} l=0.15", "l=0.15")
    with pytest.raises(area_estimate.NetlistError):
        area_estimate.drawn_area("top", area_estimate.parse_subcircuits([broken]))
    with pytest.raises(area_estimate.NetlistError):
        area_estimate.drawn_area("absent", area_estimate.parse_subcircuits([NETLIST]))


def test_macro_estimate_runs_on_the_cells():
    factor, array_area, blocks = area_estimate.estimate(area_estimate.COLUMN_SIZE_UM)
    assert factor > 1
    assert array_area == pytest.approx(4 * 22.84 * 97.36)
    assert set(blocks) == set(area_estimate.PERIPHERY)
