# ==============================================================================
# test_model_params.py : netlist capacitors, deck composition, parameter file
# ==============================================================================

import pytest

from measure import model_params
from measure.decks import DeckError, compose, corner_params, figures
from measure.model_params import ParameterError

MIM = "sky130_fd_pr__cap_mim_m3_1"


def sampler(c2_plates=(6, 7), units=8, extra=""):
    """A small lysca_sampler netlist: side P only, plates in c2_plates switch
    to OUTP, the others to the references."""
    lines = [".subckt lysca_sampler AVDD AVSS VINP VINN VCM VREFP VREFN VXP VXN OUTP OUTN",
             "+ PHI1 PHI1B PHI1E PHI1EB PHI2 PHI2B D0 D1 D2 D3 D4 D5"]
    for k in range(units):
        lines.append(f"XC{k} VXP BP{k} {MIM} w=10 l=10")
        lines.append(f"XI{k} BP{k} PHI1 VINP AVSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15")
        if k in c2_plates:
            lines.append(f"XF{k} BP{k} PHI2 OUTP AVSS sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15")
        else:
            lines.append(f"XR{k} BP{k} GUP{k} VREFP AVDD sky130_fd_pr__pfet_01v8 w=40 l=0.15")
    lines.append(f"XD AVSS AVSS {MIM} l=10 w=10")
    lines.append(extra)
    lines.append(".ends lysca_sampler")
    return "\n".join(lines) + "\n"


def cls(units=6, size=10):
    lines = [".subckt lysca_cls AVDD AVSS OUTP OUTN AMPP AMPN VCM COARSE COARSEB CLSA CLSAB",
             "+ PRESET PRESETB"]
    lines += [f"XCP{k} OUTP XP {MIM} w={size} l={size}" for k in range(units)]
    lines += [f"XCN{k} OUTN XN {MIM} w={size} l={size}" for k in range(units)]
    lines.append(".ends lysca_cls")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Capacitors
# ------------------------------------------------------------------------------

def test_sampler_counts_c1_and_c2():
    assert model_params.sampler_capacitors(sampler()) == (6, 2, (10.0, 10.0))


def test_sampler_c2_follows_the_switches():
    # three plates on OUT is a gain of 8/3, which the count must show
    assert model_params.sampler_capacitors(sampler(c2_plates=(0, 6, 7)))[:2] == (5, 3)


def test_sampler_refuses_unequal_units():
    text = sampler().replace("XC3 VXP BP3 sky130_fd_pr__cap_mim_m3_1 w=10 l=10",
                             "XC3 VXP BP3 sky130_fd_pr__cap_mim_m3_1 w=11 l=10")
    with pytest.raises(ParameterError):
        model_params.sampler_capacitors(text)


def test_sampler_refuses_a_floating_plate():
    text = sampler().replace("XR2 BP2 GUP2 VREFP", "XR2 BPX GUP2 VREFP")
    with pytest.raises(ParameterError):
        model_params.sampler_capacitors(text)


def test_missing_subcircuit():
    with pytest.raises(ParameterError):
        model_params.sampler_capacitors(cls())


def test_cls_units():
    assert model_params.cls_units(cls()) == (6, (10.0, 10.0))
    with pytest.raises(ParameterError):
        model_params.cls_units(cls(units=0))


def test_coupling_in_either_order():
    text = sampler(extra="Cw1 VXP OUTP 1.5e-16\nCw2 OUTP VXP 0.5e-16\nCw3 VXP OUTN 9e-16")
    assert model_params.coupling(text) == pytest.approx(2e-16)


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def test_compose_inlines_includes(tmp_path):
    (tmp_path / "bench" / "include").mkdir(parents=True)
    (tmp_path / "bench" / "include" / "part.sp").write_text("RPART a b 1\n")
    (tmp_path / "bench" / "top.sp").write_text(
        "* title\n.include include/part.sp\n.param vdd=1.8 tclk=3n\nV1 a 0 {vdd}\n"
        ".model m d_cosim simulation=\"$ROOT/x.so\"\n")
    text = compose("bench/top.sp", "/h.spice", "/n.spice", tmp_path)
    lines = text.splitlines()
    assert lines[1:3] == [".include /h.spice", ".include /n.spice"]
    assert "RPART a b 1" in lines
    assert ".param tclk=3n" in lines
    assert "* title" not in lines
    assert f'simulation="{tmp_path.resolve()}/x.so"' in text


def test_compose_leaves_out_cells_that_the_netlist_holds(tmp_path):
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / "lysca_mdac.spice").write_text(".subckt lysca_mdac a\n.ends\n")
    (tmp_path / "spice" / "lysca_bias.spice").write_text(".subckt lysca_bias a\n.ends\n")
    (tmp_path / "top.sp").write_text("* title\n.include spice/lysca_mdac.spice\n"
                                     ".include spice/lysca_bias.spice\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n.subckt LYSCA_MDAC a b\nR1 a b 1\n.ends LYSCA_MDAC\n")
    text = compose("top.sp", "/h.spice", str(netlist), tmp_path)
    assert text.count(".subckt lysca_mdac") == 0
    assert ".subckt lysca_bias a" in text


def test_compose_refuses_a_missing_include(tmp_path):
    (tmp_path / "top.sp").write_text("* title\n.include nowhere.sp\n")
    with pytest.raises(DeckError):
        compose("top.sp", "/h", "/n", tmp_path)


def test_corner_params_drops_only_supplies():
    assert corner_params([".param vdd=1.8 dvdd=1.8", ".param side=10", "V1 a 0 {vdd}"]) == \
        [".param side=10", "V1 a 0 {vdd}"]


def test_figures_missing_or_repeated(tmp_path):
    (tmp_path / "run.log").write_text("tau = 1e-9\nloop = 3\nloop = 4\n")
    assert figures(tmp_path, ["tau"]) == {"tau": 1e-9}
    with pytest.raises(DeckError):
        figures(tmp_path, ["loop"])
    with pytest.raises(DeckError):
        figures(tmp_path, ["gain"])


# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------

def test_write_in_order(tmp_path):
    params = {name: float(index) for index, name in enumerate(model_params.ORDER)}
    model_params.write(params, tmp_path / "p.txt")
    lines = (tmp_path / "p.txt").read_text().splitlines()
    assert [line.split()[0] for line in lines] == model_params.ORDER
    assert lines[-1] == f"seed {len(model_params.ORDER) - 1}"


def test_write_refuses_a_missing_parameter(tmp_path):
    params = {name: 1.0 for name in model_params.ORDER if name != "tau_closed"}
    with pytest.raises(KeyError):
        model_params.write(params, tmp_path / "p.txt")


# ------------------------------------------------------------------------------
# References
# ------------------------------------------------------------------------------

def test_reference_from_the_sources():
    text = "VVREFN VREFN_SRC 0 0.65\nVVREFP VREFP_SRC 0 1.2\nVVCM VCM_SRC 0 0.9\n"
    assert model_params.reference(text) == pytest.approx(0.55)


def test_reference_needs_both_sources():
    with pytest.raises(ParameterError):
        model_params.reference("VVREFP VREFP_SRC 0 1.15\nVVREFN VREFN_SRC 0 PWL(0 0.65)\n")


# ------------------------------------------------------------------------------
# ngspice runs
# ------------------------------------------------------------------------------

def test_run_reads_a_figure(tmp_path):
    from measure.decks import run
    text = "* divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 3k\n.control\nop\nlet half = v(b)\nprint half\n.endc\n.end\n"
    work, _ = run("good", text, tmp_path)
    assert figures(work, ["half"])["half"] == pytest.approx(0.75)


def test_run_fails_on_an_error(tmp_path):
    from measure.decks import run
    text = "* broken\nV1 a 0 1\nX1 a 0 nothing_here\n.control\nop\n.endc\n.end\n"
    with pytest.raises(DeckError):
        run("broken", text, tmp_path)


def test_run_fails_on_a_failed_measure(tmp_path):
    from measure.decks import run
    text = ("* measure\nV1 a 0 pwl(0 0 1n 1)\nR1 a 0 1k\n.control\ntran 10p 1n\n"
            "meas tran late when v(a)=2 rise=1\n.endc\n.end\n")
    with pytest.raises(DeckError):
        run("measure", text, tmp_path)


# ------------------------------------------------------------------------------
# Steering delay and the op-amp's gain over the excursion
# ------------------------------------------------------------------------------

def test_steer_delay_from_overshoot():
    # 0.3 V differential from 0.33 mA a side into 1 pF a side takes 0.4545 ns
    delay = model_params.steer_delay(0.3, 1e-12, 0.33e-3, 0.33e-3)
    assert delay == pytest.approx(0.4545e-9, rel=1e-3)
    assert model_params.steer_delay(0.15, 1e-12, 0.33e-3, 0.33e-3) == pytest.approx(delay / 2)


@pytest.mark.parametrize("args", [(0.0, 1e-12, 1e-3, 1e-3), (0.3, 0.0, 1e-3, 1e-3),
                                  (0.3, 1e-12, 0.0, 0.0), (-0.3, 1e-12, 1e-3, 1e-3)])
def test_steer_delay_refuses_a_dead_bench(args):
    with pytest.raises(ParameterError):
        model_params.steer_delay(*args)


def asymmetric_sweep(low_gain, high_gain):
    """Output against input error, gain low_gain below zero output and
    high_gain above it."""
    import numpy as np
    verr = np.linspace(-2e-3, 2e-3, 401)
    vod = np.where(verr < 0, low_gain * verr, high_gain * verr)
    return vod, verr


def test_excursion_gain_reads_the_side_the_fine_phase_moves_to():
    # the excursion is -0.3 / 0.5 = -0.6 V, on the low-gain side
    vod, verr = asymmetric_sweep(500.0, 2000.0)
    assert model_params.excursion_gain(vod, verr, 0.3, 0.5) == pytest.approx(500.0, rel=1e-3)
    vod, verr = asymmetric_sweep(2000.0, 500.0)
    assert model_params.excursion_gain(vod, verr, 0.3, 0.5) == pytest.approx(2000.0, rel=1e-3)


def test_excursion_gain_refuses_a_bad_ratio_or_a_short_sweep():
    vod, verr = asymmetric_sweep(500.0, 500.0)
    with pytest.raises(ParameterError):
        model_params.excursion_gain(vod, verr, 0.3, 0.0)
    with pytest.raises(ValueError):
        model_params.excursion_gain(vod, verr, 0.3, 0.1)


# ------------------------------------------------------------------------------
# Sampler and comparators' view
# ------------------------------------------------------------------------------

class FakeCorner:
    """Answers corner.deck with a folder whose run.log holds the given text."""

    def __init__(self, root, log):
        self.root = root
        self.log = log

    def deck(self, name, deck=None, body=None):
        work = self.root / name
        work.mkdir(exist_ok=True)
        (work / "run.log").write_text(self.log)
        return work, self.log


def sampler_corner(tmp_path, log):
    (tmp_path / "bench/include").mkdir(parents=True)
    (tmp_path / "bench/include/sampler_tracking.sp").write_text("* tracking\n.param low=0.65 mid=0.9 high=1.15\n")
    return FakeCorner(tmp_path, log)


def test_sampler_parameters_read_the_matched_delay(tmp_path):
    log = ("tracking_delay_low_ps = 461\ntracking_delay_mid_ps = 551\ntracking_delay_high_ps = 580\n"
           "matched_delay_mid_ps = 957\n")
    found = model_params.sampler_parameters(sampler_corner(tmp_path, log))
    assert found["track_delay_mid"] == pytest.approx(551e-12)
    assert found["track_level_high"] == pytest.approx(1.15)
    assert found["matched_delay"] == pytest.approx(957e-12)


def test_sampler_parameters_need_the_matched_delay(tmp_path):
    log = "tracking_delay_low_ps = 461\ntracking_delay_mid_ps = 551\ntracking_delay_high_ps = 580\n"
    with pytest.raises(DeckError):
        model_params.sampler_parameters(sampler_corner(tmp_path, log))


def test_comparator_view_leads_the_strobe_by_the_delay():
    assert model_params.comparator_view(0.6e-9, 0.96e-9) == pytest.approx(-0.36e-9)
    assert model_params.comparator_view(0.96e-9, 0.6e-9) == pytest.approx(0.36e-9)
