# ==============================================================================
# model_params.py : stage model parameters from the block benches
# ==============================================================================

import math
import re
from pathlib import Path

import numpy as np

from measure import loop, noise, opamp, thresholds
from measure.decks import DeckError, compose, figures, run
from measure.phase_timing import SIGNALS as PHASES
from measure.phase_timing import crossings
from measure.spice_data import SpiceDataError, read_wrdata

# order of the model testbench's parameter file
ORDER = ["vdd", "vref", "track_level_low", "track_level_mid", "track_level_high",
         "track_delay_low", "track_delay_mid", "track_delay_high",
         "threshold_0", "threshold_1", "threshold_2", "threshold_3", "threshold_4",
         "threshold_5", "strobe_skew", "c1", "c2", "c_vx", "c_cls", "c_ramp",
         "i0_p", "r_out_p", "i0_n", "r_out_n", "zcd_delay", "opamp_gain",
         "tau_closed", "window", "noise_rms", "seed"]

MIM = "sky130_fd_pr__cap_mim_m3_1"
SUPPLIES = "bench/include/supplies.sp"
SEQUENCE_START = 65.675e-9   # s, tick 0 of the sequencer bench's second conversion


class ParameterError(ValueError):
    """A model parameter cannot be read from its bench or the netlist."""


# ------------------------------------------------------------------------------
# Netlist capacitors
# ------------------------------------------------------------------------------

def subcircuit(text, name):
    """Element lines of one .subckt, continuation lines joined."""
    lines = []
    inside = False
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
            continue
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            inside = True
            lines = [line]
            continue
        if inside and words[0].lower() == ".ends":
            return lines[1:]
        if inside:
            lines.append(line)
    raise ParameterError(f"subcircuit {name} not found in the netlist")


def _size(words):
    values = dict(word.split("=", 1) for word in words if "=" in word)
    try:
        return float(values["w"]), float(values["l"])
    except (KeyError, ValueError):
        raise ParameterError(f"MIM capacitor without w and l: {' '.join(words)}") from None


def mim_units(lines, node):
    """(other node, w, l) of every MIM capacitor with one plate on node."""
    units = []
    for line in lines:
        words = line.split()
        if MIM not in words:
            continue
        index = words.index(MIM)
        nodes = words[1:index]
        if len(nodes) != 2 or node not in nodes:
            continue
        other = nodes[1] if nodes[0] == node else nodes[0]
        units.append((other, *_size(words[index + 1:])))
    return units


def sampler_capacitors(text, side="P"):
    """C1 and C2 plates of one side of lysca_sampler, in units of one MIM
    unit. A plate whose switch reaches OUT is C2; one whose switches reach
    the references is C1."""
    lines = subcircuit(text, "lysca_sampler")
    vx, out = f"VX{side}", f"OUT{side}"
    units = mim_units(lines, vx)
    if not units:
        raise ParameterError(f"no MIM unit on {vx}")
    sizes = {(w, l) for _, w, l in units}
    if len(sizes) != 1:
        raise ParameterError(f"units on {vx} differ in size: {sorted(sizes)}")
    c1 = c2 = 0
    for plate, _, _ in units:
        neighbours = set()
        for line in lines:
            words = line.split()
            if words[0][0] in "Xx" and MIM not in words and plate in words[1:5]:
                neighbours.update(words[1:5])
        if out in neighbours:
            c2 += 1
        elif {"VREFP", "VREFN"} & neighbours:
            c1 += 1
        else:
            raise ParameterError(f"plate {plate} of {vx} reaches neither {out} nor a reference")
    if c1 == 0 or c2 == 0:
        raise ParameterError(f"{vx} has {c1} C1 and {c2} C2 units")
    return c1, c2, sizes.pop()


def cls_units(text, side="P"):
    """Level-shifting units on one output of lysca_cls and their size."""
    units = mim_units(subcircuit(text, "lysca_cls"), f"OUT{side}")
    sizes = {(w, l) for _, w, l in units}
    if not units or len(sizes) != 1:
        raise ParameterError(f"lysca_cls: {len(units)} units on OUT{side} of sizes {sorted(sizes)}")
    return len(units), sizes.pop()


def coupling(text, side="P"):
    """Wiring capacitance from VX to OUT of one side inside lysca_sampler, F."""
    total = 0.0
    for line in subcircuit(text, "lysca_sampler"):
        words = line.split()
        if words[0][0] in "Cc" and len(words) >= 4 and {words[1], words[2]} == {f"VX{side}", f"OUT{side}"}:
            total += float(words[3])
    return total


def reference(text):
    """VREFP - VREFN of the stage decks, from their reference sources."""
    found = {}
    for name in ("VVREFP", "VVREFN"):
        match = re.search(rf"^{name}\s+\S+\s+0\s+(?:dc\s+)?([0-9.eE+-]+)\s*$", text, re.MULTILINE | re.IGNORECASE)
        if not match:
            raise ParameterError(f"no DC source {name} in the stage fixture")
        found[name] = float(match.group(1))
    return found["VVREFP"] - found["VVREFN"]


# ------------------------------------------------------------------------------
# Block benches
# ------------------------------------------------------------------------------

class Corner:
    """Runs block decks at the corner that signoff gives the command bench."""

    def __init__(self, header, netlist, folder, root="."):
        self.header = Path(header)
        self.netlist = Path(netlist)
        self.folder = Path(folder)
        self.root = Path(root).resolve()
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise ParameterError(f"{path}: no such file")

    def deck(self, name, deck=None, body=None):
        text = compose(deck, self.header, self.netlist, self.root, body=body)
        return run(name, text, self.folder)


def unit_capacitance(corner, size):
    """Capacitance of one MIM unit of the given size at the corner, from AC."""
    w, l = size
    body = [f"XCU A 0 {MIM} w={w} l={l}",
            "VA A 0 dc 0 ac 1",
            ".control",
            "ac lin 1 1meg 1meg",
            "let unit = -imag(i(VA)) / (2 * pi * 1e6)",
            "print unit",
            ".endc",
            ".end"]
    work, _ = corner.deck("unit", "unit_capacitance", body=body)
    value = figures(work, ["unit"])["unit"]
    if not 1e-15 < value < 1e-12:
        raise ParameterError(f"unit capacitance {value:g} F is not that of a MIM unit")
    return value


def ramp_parameters(corner):
    work, _ = corner.deck("ramp", "bench/ramp.sp")
    found = figures(work, ["ramp_p_first", "ramp_p_rout_chord_kohm",
                           "ramp_n_first", "ramp_n_rout_chord_kohm"])
    return {"i0_p": found["ramp_p_first"], "r_out_p": 1e3 * found["ramp_p_rout_chord_kohm"],
            "i0_n": found["ramp_n_first"], "r_out_n": 1e3 * found["ramp_n_rout_chord_kohm"]}


def steer_delay(overshoot, c_ramp, current_p, current_n):
    """Delay from the crossing to the steered current that gives the measured
    differential overshoot with both ramp currents into c_ramp a side."""
    if overshoot <= 0 or c_ramp <= 0 or current_p + current_n <= 0:
        raise ParameterError("the ZCD bench gave no overshoot, load or ramp current")
    return overshoot * c_ramp / (current_p + current_n)


def zcd_parameters(corner):
    """Steering delay and the capacitance that OUT of one side presents to
    its ramp, from the mid-scale case of the ZCD bench: C from the current
    and slope at the crossing, td from the overshoot that the bench measures
    to the end of the coarse phase (review F3)."""
    work, _ = corner.deck("zcd", "bench/zcd.sp")
    found = figures(work, ["i_ramp_p_nominal_mid", "i_ramp_n_nominal_mid",
                           "zcd_slope_v_ns_nominal_mid", "zcd_overshoot_mv_nominal_mid"])
    slope = 1e9 * found["zcd_slope_v_ns_nominal_mid"]
    if slope <= 0 or found["i_ramp_p_nominal_mid"] <= 0:
        raise ParameterError("the ramp does not charge OUT in the ZCD bench")
    c_ramp = found["i_ramp_p_nominal_mid"] / slope
    overshoot = 1e-3 * found["zcd_overshoot_mv_nominal_mid"]
    return {"zcd_delay": steer_delay(overshoot, c_ramp, found["i_ramp_p_nominal_mid"],
                                     found["i_ramp_n_nominal_mid"]),
            "c_ramp": c_ramp, "overshoot": overshoot}


def opamp_parameters(corner):
    """The open-loop DC sweep; the gain is read from it once the excursion
    is known."""
    work, _ = corner.deck("opamp", "bench/opamp_open.sp")
    dc = read_wrdata(work / "opamp_dc.txt", ["vod", "verr", "vcmo"])
    return {"opamp_dc": (dc["vod"], dc["verr"])}


def excursion_gain(vod, verr, overshoot, gamma):
    """Chord gain of the op-amp from zero output to where the fine phase
    ends: its differential output moves by -overshoot / gamma, because a
    rise of VXP pulls AMPP and, through the CLS plates, OUTP down."""
    if gamma <= 0:
        raise ParameterError(f"level-shifting ratio {gamma:g}")
    return opamp.chord_to(vod, verr, -overshoot / gamma)


def loop_parameters(corner):
    """Closed-loop tau of the fine phase and its feedback factor, the median
    of |VX / AMP| in the band that loop.py reads it from."""
    work, _ = corner.deck("loop", "bench/loop.sp")
    frequency, middle, feedback, _ = loop.differential(work, "")
    upper = frequency >= loop.MARGIN_FROM
    inside = (frequency >= loop.BAND[0]) & (frequency <= loop.BAND[1])
    return {"tau_closed": loop.closed_loop_tau(frequency[upper], middle[upper]),
            "feedback": float(np.median(np.abs(feedback[inside])))}


def sampler_parameters(corner):
    """Tracking delay at three levels and the sub-ADC's matched delay, from
    the sampler bench's tracking part; the strobe lag comes from the
    sequencer bench."""
    circuit = corner.root / "bench/include/sampler_tracking.sp"
    match = re.search(r"^\.param\s+low=(\S+)\s+mid=(\S+)\s+high=(\S+)", circuit.read_text(), re.MULTILINE)
    if not match:
        raise ParameterError(f"{circuit}: no .param line with the low, mid and high levels")
    work, _ = corner.deck("sampler", corner.root / "bench/sampler_tracking.sp")
    found = figures(work, ["tracking_delay_low_ps", "tracking_delay_mid_ps", "tracking_delay_high_ps",
                           "matched_delay_mid_ps"])
    levels = [float(value) for value in match.groups()]
    return {"track_level_low": levels[0], "track_level_mid": levels[1], "track_level_high": levels[2],
            "track_delay_low": 1e-12 * found["tracking_delay_low_ps"],
            "track_delay_mid": 1e-12 * found["tracking_delay_mid_ps"],
            "track_delay_high": 1e-12 * found["tracking_delay_high_ps"],
            "matched_delay": 1e-12 * found["matched_delay_mid_ps"]}


def comparator_view(lag, matched_delay):
    """Time after the sampling instant of the input that the comparators
    decide on: the strobe comes lag later, and they see the input through
    the sub-ADC's delay."""
    return lag - matched_delay


def subadc_parameters(corner, vdd):
    work, _ = corner.deck("subadc", "bench/subadc.sp")
    outputs = [f"d{index}" for index in range(6)]
    data = thresholds.read_run(work / "subadc_decisions.txt", outputs)
    levels, decisions = thresholds.strobed_decisions(data, outputs, vdd, 5e-9)
    found = {}
    for index, name in enumerate(outputs):
        found[f"threshold_{index}"], _, _ = thresholds.find_threshold(levels, decisions[name])
    return found


def sequencer_parameters(corner, vdd):
    """Strobe lag after the sampling instant, and the fine-phase window from
    CLSA rising to PHI2E falling at the switch gates, second conversion."""
    work, _ = corner.deck("sequencer", "bench/sequencer.sp")
    lag = figures(work, ["strobe_lag_ns"])["strobe_lag_ns"]
    data = read_wrdata(work / "phases.txt", PHASES)
    time = data["time"]
    later = time >= SEQUENCE_START
    clsa = crossings(time[later], data["CLSA"][later], vdd / 2, True)
    phi2e = crossings(time[later], data["PHI2E"][later], vdd / 2, False)
    if not len(clsa) or not len(phi2e) or phi2e[phi2e > clsa[0]].size == 0:
        raise ParameterError("no CLSA rise followed by a PHI2E fall in the sequencer bench")
    return {"strobe_skew": 1e-9 * lag, "window": float(phi2e[phi2e > clsa[0]][0] - clsa[0])}


def noise_parameters(corner):
    work, _ = corner.deck("noise", "bench/noise.sp")
    sampling, fine, _ = noise.read_runs(work)
    return {"noise_rms": noise.input_referred(sampling, fine)}


# ------------------------------------------------------------------------------
# All parameters
# ------------------------------------------------------------------------------

def collect(corner, vdd, seed, log=print):
    """Every parameter of the model at one corner, each from its bench."""
    text = corner.netlist.read_text()
    c1_units, c2_units, size = sampler_capacitors(text)
    cls_count, cls_size = cls_units(text)
    if cls_size != size:
        raise ParameterError(f"CLS units {cls_size} differ from the sampler's {size}")
    unit = unit_capacitance(corner, size)

    params = {"vdd": vdd, "vref": reference((corner.root / SUPPLIES).read_text()), "seed": seed,
              "c1": c1_units * unit, "c2": c2_units * unit + coupling(text),
              "c_cls": cls_count * unit}
    steps = [("ramp", ramp_parameters, ()), ("zcd", zcd_parameters, ()),
             ("opamp", opamp_parameters, ()), ("loop", loop_parameters, ()),
             ("sampler", sampler_parameters, ()), ("subadc", subadc_parameters, (vdd,)),
             ("sequencer", sequencer_parameters, (vdd,)), ("noise", noise_parameters, ())]
    for name, step, extra in steps:
        try:
            params.update(step(corner, *extra))
        except (DeckError, SpiceDataError, ValueError) as error:
            raise ParameterError(f"{name} bench: {error}") from None
        log(f"# {name} bench done")

    params["strobe_skew"] = comparator_view(params["strobe_skew"], params.pop("matched_delay"))

    # op-amp gain over the excursion of the fine phase
    gamma = params["c_cls"] / params["c_ramp"]
    vod, verr = params.pop("opamp_dc")
    try:
        params["opamp_gain"] = excursion_gain(vod, verr, params.pop("overshoot"), gamma)
    except ValueError as error:
        raise ParameterError(f"opamp bench: {error}") from None

    # the parasitic at VX that makes beta gamma the loop's measured feedback
    params["c_vx"] = params["c2"] * gamma / params.pop("feedback") - params["c1"] - params["c2"]
    if params["c_vx"] < 0:
        raise ParameterError(f"the loop's feedback factor asks for {params['c_vx']:g} F at VX")

    missing = [name for name in ORDER if name not in params]
    bad = [name for name in ORDER if name in params and not math.isfinite(params[name])]
    if missing or bad:
        raise ParameterError(f"missing {missing}, not finite {bad}")
    return params


def write(params, path):
    with open(path, "w") as file:
        for name in ORDER:
            value = params[name]
            file.write(f"{name} {int(value)}\n" if name == "seed" else f"{name} {value:.12e}\n")
