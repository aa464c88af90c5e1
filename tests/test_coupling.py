# ==============================================================================
# test_coupling.py : wiring capacitance between nets of an extracted netlist
# ==============================================================================

import pytest

from measure.coupling import coupling, main, parse_value, read_capacitors
from measure.spice_data import SpiceDataError

NETLIST = """* extracted
.subckt other VXP OUTP
C1 VXP OUTP 9p
.ends other
.subckt lysca_sampler VXP VXN OUTP OUTN
X0 a b c d sky130_fd_pr__nfet_01v8 w=1 l=0.15
C0 VXP OUTP 0.12f
C1 OUTN vxp 3e-17
C2 VXN OUTP 0.05f
C3 VXP
+ AVSS 2e-14
C4 VXP VXN 40f
.ends lysca_sampler
"""


def write(tmp_path, text):
    path = tmp_path / "cell.spice"
    path.write_text(text)
    return path


@pytest.mark.parametrize("text, value", [
    ("1.5e-16", 1.5e-16), ("0.2f", 0.2e-15), ("2p", 2e-12), ("3fF", 3e-15), ("4", 4.0),
])
def test_values(text, value):
    assert parse_value(text) == pytest.approx(value)


def test_only_the_cell(tmp_path):
    capacitors = read_capacitors(write(tmp_path, NETLIST), "lysca_sampler")
    assert len(capacitors) == 5
    assert ("VXP", "AVSS", 2e-14) in capacitors


def test_coupling_both_orders(tmp_path):
    capacitors = read_capacitors(write(tmp_path, NETLIST), "lysca_sampler")
    assert coupling(capacitors, "VXP", ["OUTP", "OUTN"]) == pytest.approx(0.15e-15)
    assert coupling(capacitors, "vxn", ["outp", "outn"]) == pytest.approx(0.05e-15)
    assert coupling(capacitors, "VXN", ["AVSS"]) == 0


def test_unknown_net_fails(tmp_path, capsys):
    path = write(tmp_path, NETLIST)
    capacitors = read_capacitors(path, "lysca_sampler")
    with pytest.raises(SpiceDataError):
        coupling(capacitors, "VXP", ["VCM"])
    with pytest.raises(SpiceDataError):
        coupling(capacitors, "VXQ", ["OUTP"])
    assert main([str(path), "--cell", "lysca_sampler", "--net", "x=VXP:OUTP,VCM"]) == 1
    assert "VCM" in capsys.readouterr().err


@pytest.mark.parametrize("order", [("VXP", "VXN"), ("VXN", "VXP")])
def test_worst_side(tmp_path, capsys, order):
    path = write(tmp_path, NETLIST)
    nets = [f"{net.lower()}={net}:OUTP,OUTN" for net in order]
    assert main([str(path), "--cell", "lysca_sampler", "--net", nets[0], "--net", nets[1],
                 "--worst", "vx_out"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "vxp_ff = 0.15" in lines
    assert "vxn_ff = 0.05" in lines
    assert lines[-1] == "vx_out_ff = 0.15"


@pytest.mark.parametrize("text", [
    NETLIST.replace("0.12f", "abc"),
    NETLIST.replace("C0 VXP OUTP 0.12f", "C0 VXP OUTP"),
    NETLIST.replace("lysca_sampler", "lysca_cls"),
    "",
])
def test_garbled(tmp_path, text):
    with pytest.raises(SpiceDataError):
        read_capacitors(write(tmp_path, text), "lysca_sampler")


def test_missing_file(tmp_path, capsys):
    assert main([str(tmp_path / "none.spice"), "--cell", "lysca_sampler",
                 "--net", "vxp=VXP:OUTP"]) == 1
