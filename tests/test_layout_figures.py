# ==============================================================================
# test_layout_figures.py : the drawn core's figures from its extraction
# ==============================================================================

import pytest

from measure.spice_data import SpiceDataError
from scripts import layout_figures

SCHEMATIC = """* core
.subckt core AVSS IN OUT
XA AVSS IN VX leaf_a
XB AVSS VX
+ OUT leaf_b
.ends core
"""

LEAF_A = """* leaf_a, extracted
.subckt leaf_a AVSS P Q
X0 P G Q AVSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
C0 Q AVSS 10f
C1 P Q 2e-15
.ends leaf_a
"""

LEAF_B = """* leaf_b, extracted
.subckt leaf_b AVSS R S
X0 R S sky130_fd_pr__cap_mim_m3_1 w=10 l=10
C0 R AVSS 5f
.ends leaf_b
"""

# VX: 10 + 2 inside leaf_a, 5 inside leaf_b, 4 + 1 drawn between them
CORE = """* core, extracted
.subckt core AVSS IN OUT
X0 IN xa_g vx AVSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 vx OUT sky130_fd_pr__cap_mim_m3_1 w=10 l=10
X2 vx OUT AVSS sky130_fd_pr__res_high_po_0p35 l=20
C0 vx AVSS 19f
C1 IN vx 3e-15
C2 IN OUT 0.5f
.ends core
"""


def write(tmp_path, core=CORE, leaf_a=LEAF_A):
    (tmp_path / "extracted").mkdir()
    (tmp_path / "schematic.spice").write_text(SCHEMATIC)
    (tmp_path / "extracted/core.spice").write_text(core)
    (tmp_path / "extracted/leaf_a.spice").write_text(leaf_a)
    (tmp_path / "extracted/leaf_b.spice").write_text(LEAF_B)
    return tmp_path


def test_net_capacitance_splits_into_leaves_and_wiring_between(tmp_path):
    root = write(tmp_path)
    leaves = {cell: {"ports": layout_figures.subcircuit(root / f"extracted/{cell}.spice", cell)[0],
                     "caps": layout_figures.read_capacitors(root / f"extracted/{cell}.spice", cell)}
              for cell in ("leaf_a", "leaf_b")}
    joined = layout_figures.leaf_ports(root / "schematic.spice", "core", leaves)
    assert joined["VX"] == [("leaf_a", "Q"), ("leaf_b", "R")]
    core = layout_figures.read_capacitors(root / "extracted/core.spice", "core")
    total = layout_figures.net_capacitance(core, "VX")
    inside = sum(layout_figures.net_capacitance(leaves[cell]["caps"], port) for cell, port in joined["VX"])
    assert total == pytest.approx(22e-15)
    assert inside == pytest.approx(17e-15)


def test_devices_are_counted_by_kind(tmp_path):
    root = write(tmp_path)
    counts = layout_figures.device_counts(root / "extracted/core.spice", "core")
    assert counts == {"transistors": 1, "mim": 1, "resistors": 1}


def test_coupling_counts_both_orders():
    capacitors = [("VXP", "OUTN", 1e-16), ("OUTP", "VXN", 2e-16), ("VXP", "AVSS", 5e-15)]
    assert layout_figures.coupling(capacitors, ["VXP", "VXN"], ["OUTP", "OUTN"]) == pytest.approx(3e-16)


def test_instance_with_too_few_nets_fails(tmp_path):
    root = write(tmp_path, leaf_a=LEAF_A.replace(".subckt leaf_a AVSS P Q", ".subckt leaf_a AVSS P Q T"))
    leaves = {cell: {"ports": layout_figures.subcircuit(root / f"extracted/{cell}.spice", cell)[0]}
              for cell in ("leaf_a", "leaf_b")}
    with pytest.raises(SpiceDataError):
        layout_figures.leaf_ports(root / "schematic.spice", "core", leaves)


def test_garbled_capacitor_fails(tmp_path):
    root = write(tmp_path, core=CORE.replace("C0 vx AVSS 19f", "C0 vx AVSS lots"))
    with pytest.raises(SpiceDataError):
        layout_figures.read_capacitors(root / "extracted/core.spice", "core")


def test_missing_leaf_extraction_fails(tmp_path):
    root = write(tmp_path)
    (root / "extracted/leaf_b.spice").unlink()
    with pytest.raises(SpiceDataError):
        layout_figures.subcircuit(root / "extracted/leaf_b.spice", "leaf_b")


def test_unknown_device_fails(tmp_path):
    root = write(tmp_path, core=CORE.replace("sky130_fd_pr__res_high_po_0p35", "sky130_fd_pr__diode_pw2nd_05v5"))
    with pytest.raises(SpiceDataError):
        layout_figures.device_counts(root / "extracted/core.spice", "core")
