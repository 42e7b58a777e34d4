import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from tankcells import corners, kvco, netlist, sizing, varactor

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "kvco_study.sp"
INCLUDES = ("netlist/xcpair.spice", "netlist/capbank.spice", "netlist/varactor.spice", "netlist/biasdac.spice",
            "netlist/mirror.spice", "benches/tank.spice")
RUNS = ROOT / "build" / "kvco"
CORNERS = ("tt", "ss", "ff")
STEP_V = 0.1
WINDOW_NS = 10.0
# the window opens once the gates have settled this many time constants after the kick
SETTLE_TAUS = 3.0
LEAST_START_NS = 20.0
RAMP_TAUS = 160.0
RAMP_MARGIN_V = 0.05
EDGE_EXTRA_NS = 40.0
RAMP_CORNER, RAMP_CODE = "tt", 0
EDGE_CORNER, EDGE_CODE, EDGE_VCTRL = "tt", 0, 0.6
EDGE_TAILS_MA = (0.6, 0.8, 1.0)
# run a little past the window so that its last sample lies inside the wave
RUN_TAIL_NS = 0.1

# SG13G2 Process Specification, section 2.1
RATING_V = 1.65
RF_MODEL = corners.RF_MODEL

FIGURE = re.compile(r"^\s*([a-z_0-9]+)\s*=\s*([-+0-9.eE]+)", re.MULTILINE)
FIGURES = ("amplitude_v", "core_ma", "tail_node_v", "vgd_max_v", "vgs_max_v", "switch_max_v", "gate_low_v",
           "gate_high_v")
VOLTAGES = ("vgd_max_v", "vgs_max_v", "switch_max_v", "gate_low_v", "gate_high_v")


class StudyError(RuntimeError):
    pass


# GATE TIME CONSTANT
def gate_time_constants_ns(design, params=None):
    """Each group's gate resistor times its coupling cap and its varactor at full inversion, by group name."""
    params = params or varactor.VaractorParams.from_design(design)
    sheet = sizing.number(design, "varactor.rppd_ohm_per_square", above=0)
    ends = sizing.number(design, "varactor.rppd_ends_ohm", minimum=0)
    gate = sizing.number(design, "varactor.gate_ff_per_um2", above=0)
    mim_area = sizing.number(design, "capbank.mim_ff_per_um2", above=0)
    mim_edge = sizing.number(design, "capbank.mim_ff_per_um", minimum=0)
    constants = {}
    for group in params.groups:
        length = group.resistor_segments * params.resistor_segment_um
        resistance = sheet * length / params.resistor_width_um + ends
        coupling = mim_area * group.coupling_um ** 2 + mim_edge * 4 * group.coupling_um
        device = gate * group.fingers * group.finger_um * params.l_um
        constants[group.name] = resistance * (coupling + device) * 1e-15 * 1e9
    return constants


def window_ns(design, params=None):
    tau = max(gate_time_constants_ns(design, params).values())
    start = math.ceil(max(LEAST_START_NS, SETTLE_TAUS * tau))
    return start, start + WINDOW_NS


# POINTS
def boundary_codes(params, bits=8):
    """Codes 0 and the top code, and both sides of every change in the set of following groups."""
    mask = sum(1 << switch.bit for switch in params.switches)
    top = 2 ** bits - 1
    codes = {0, top}
    for code in range(top):
        if code & mask != (code + 1) & mask:
            codes.update((code, code + 1))
    return sorted(codes)


def vctrl_points(design):
    low = sizing.number(design, "varactor.vctrl_min")
    high = sizing.number(design, "varactor.vctrl_max")
    steps = round((high - low) / STEP_V)
    if steps < 1 or not math.isclose(low + steps * STEP_V, high, abs_tol=1e-9):
        raise StudyError(f"VCTRL {low:g} to {high:g} V is not a whole number of {STEP_V:g} V steps")
    return [round(low + index * STEP_V, 6) for index in range(steps + 1)]


# DECK
def stand_in(design):
    """Capacitance in pF and loss in ohm, both differential, of the parts not drawn yet, the same at every corner."""
    capacitance_pf = sizing.number(design, "kvco.stand_in_ff", above=0) * 1e-3
    pad = sizing.number(design, "kvco.pad_loss_ohm", above=0)
    buffer = sizing.number(design, "kvco.buffer_loss_ohm", above=0)
    return capacitance_pf, pad * buffer / (pad + buffer)


def cell_netlist(path):
    """A cell's netlist as the study simulates it, identical MOS fingers merged into one line."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise StudyError(f"cannot read netlist {path}: {error}") from None
    try:
        merged = netlist.merge_parallel(text)
    except netlist.NetlistError as error:
        raise StudyError(f"netlist {path}: {error}") from None
    return f"* {path}, identical MOS fingers merged\n{merged}"


def gate_lines(params):
    # take extremes with if, since compose reads a negative value as a subtraction
    lines = ["let gate_low_v = 10", "let gate_high_v = -10"]
    for group in params.groups:
        well = params.well_net(group)
        well = "v(supply)" if well == "VDD" else f"v(xvar.{well.lower()})"
        for side, _ in varactor.SIDES:
            gate = params.gate_net(group, side).lower()
            lines += [f"let gate_well = v(xvar.{gate}) - {well}",
                      f"meas tran low_{gate} min gate_well",
                      f"meas tran high_{gate} max gate_well",
                      f"if low_{gate} lt gate_low_v",
                      f"  let gate_low_v = low_{gate}",
                      "end",
                      f"if high_{gate} gt gate_high_v",
                      f"  let gate_high_v = high_{gate}",
                      "end"]
    return lines + ["print gate_low_v gate_high_v"]


def deck(design, corner, code, vctrl, bias=4, window=None, params=None, text=None, gates=True, netlists=None):
    """The study deck at one signoff corner, capbank code, VCTRL and BIAS code, its includes made absolute."""
    params = params or varactor.VaractorParams.from_design(design)
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < 256:
        raise StudyError(f"capbank code {code!r} is outside 0 to 255")
    if isinstance(bias, bool) or not isinstance(bias, int) or not 0 <= bias < 8:
        raise StudyError(f"BIAS code {bias!r} is outside 0 to 7")
    start, stop = window or window_ns(design, params)
    text = text or DECK.read_text()
    netlists = netlists or {}
    for include in INCLUDES:
        if f".include {include}\n" not in text:
            raise StudyError(f"study deck does not include {include}")
        path = netlists.get(include, ROOT / include)
        body = cell_netlist(path) if include.startswith("netlist/") else f".include {path}\n"
        text = text.replace(f".include {include}\n", body)
    if gates:
        if text.count("* GATES\n") != 1:
            raise StudyError("study deck has no single * GATES line for the gate measures")
        text = text.replace("* GATES\n", "\n".join(gate_lines(params)) + "\n")
    capacitance, loss = stand_in(design)
    values = {"code": code, "bias": bias, "vctrl": vctrl, "crest": f"{capacitance:.6g}p", "rrest": round(loss, 3),
              "tstart": f"{start:g}n", "tstop": f"{stop:g}n", "tend": f"{stop + RUN_TAIL_NS:g}n"}
    return corners.corner_deck(text, corners.signoff_corners()[corner], values)


# RUNS
def _spiceinit():
    path = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not path.is_file():
        raise StudyError(f"kit file {path} is missing")
    if shutil.which("ngspice") is None:
        raise StudyError("ngspice is not on PATH")
    return path


def finished(folder, text):
    """Whether a folder holds a finished run of this very deck, its wave written and its output kept."""
    folder = Path(folder)
    try:
        same = (folder / "run.sp").read_text() == text
    except (OSError, UnicodeDecodeError):
        return False
    return same and (folder / "wave.txt").is_file() and (folder / "run.log").is_file()


def _ngspice(folder, text, reuse=False):
    """ngspice on one deck in its own folder, one thread, and its output, kept beside it as run.log.

    With reuse, a folder that already holds a finished run of the same deck gives its output again, so that a
    study stopped part way goes on where it stopped.
    """
    folder = Path(folder)
    if reuse and finished(folder, text):
        return 0, (folder / "run.log").read_text()
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(_spiceinit(), folder / ".spiceinit")
    for stale in ("wave.txt", "run.log"):
        (folder / stale).unlink(missing_ok=True)
    (folder / "run.sp").write_text(text)
    environment = dict(os.environ, PDK="ihp-sg13g2", SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, capture_output=True,
                            text=True)
    output = result.stdout + result.stderr
    (folder / "run.log").write_text(output)
    return result.returncode, output


def run_one(folder, text, window, frequency=True):
    """One run in its own folder: the printed figures and the frequency of the settled window."""
    folder = Path(folder)
    returncode, output = _ngspice(folder, text, reuse=True)
    if returncode != 0:
        raise StudyError(f"ngspice failed in {folder} with code {returncode}\n{output[-1500:]}")
    values = {name: float(value) for name, value in FIGURE.findall(output)}
    missing = [name for name in FIGURES if name not in values]
    if missing:
        raise StudyError(f"run in {folder} printed no {', '.join(missing)}\n{output[-1500:]}")
    if not frequency:
        return {name: values[name] for name in FIGURES}
    time, wave = kvco.read_wave(folder / "wave.txt")
    values["frequency_mhz"] = kvco.frequency_mhz(time, wave, window[0] * 1e-9, window[1] * 1e-9)
    return {name: values[name] for name in (*FIGURES, "frequency_mhz")}


def run_all(jobs, workers=None, folder=RUNS):
    """Run named (text, window) jobs side by side, one thread each, and return figures by name."""
    with ThreadPoolExecutor(max_workers=workers or os.cpu_count() or 1) as pool:
        futures = {name: pool.submit(run_one, folder / name, text, window) for name, (text, window) in jobs.items()}
        return {name: future.result() for name, future in futures.items()}


def _name(corner, code, vctrl, bias=4):
    return f"{corner}_c{code}_v{round(1000 * vctrl)}_b{bias}"


def study(design, corner_list=CORNERS, codes=None, workers=None, netlists=None):
    params = varactor.VaractorParams.from_design(design)
    window = window_ns(design, params)
    codes = codes if codes is not None else boundary_codes(params)
    jobs = {}
    for corner in corner_list:
        for code in codes:
            for vctrl in vctrl_points(design):
                jobs[_name(corner, code, vctrl)] = (deck(design, corner, code, vctrl, window=window, params=params,
                                                         netlists=netlists), window)
    results = run_all(jobs, workers)
    return [{"corner": corner, "code": code, "vctrl": vctrl, **results[_name(corner, code, vctrl)]}
            for corner in corner_list for code in codes for vctrl in vctrl_points(design)]


# RAMP
def ramp_deck(design, corner, code, params=None, netlists=None):
    """The study deck with VCTRL held below its low end until the window opens, then ramped past its high end.

    The ramp starts and ends RAMP_MARGIN_V outside the points, so that the gates lag every point alike, at
    the rate of the points' span over RAMP_TAUS time constants.
    """
    params = params or varactor.VaractorParams.from_design(design)
    points = vctrl_points(design)
    hold, _ = window_ns(design, params)
    start, stop = points[0] - RAMP_MARGIN_V, points[-1] + RAMP_MARGIN_V
    ramp = RAMP_TAUS * max(gate_time_constants_ns(design, params).values()) * (stop - start) / (points[-1] - points[0])
    text = DECK.read_text()
    line = "Vvctrl vctrl 0 {vctrl}\n"
    if text.count(line) != 1:
        raise StudyError("study deck has no single VCTRL source line to ramp")
    text = text.replace(line, f"Vvctrl vctrl 0 PWL(0 {start:g} {hold:g}n {start:g} {hold + ramp:g}n {stop:g})\n")
    return (deck(design, corner, code, start, window=(hold, hold + ramp), params=params, text=text, netlists=netlists),
            hold, ramp)


def ramp_frequencies(time, wave, hold_ns, ramp_ns, points, span_v=0.01, margin_v=None):
    """Frequency at each VCTRL point of a ramp, a straight-line fit to the cycles within span_v of it."""
    margin_v = RAMP_MARGIN_V if margin_v is None else margin_v
    crossings = kvco.rising_crossings(time, wave)
    crossings = crossings[crossings >= hold_ns * 1e-9]
    if len(crossings) < 2:
        raise StudyError("the ramp does not oscillate")
    middle = (crossings[1:] + crossings[:-1]) / 2
    frequency = 1e-6 / np.diff(crossings)
    start, stop = points[0] - margin_v, points[-1] + margin_v
    vctrl = start + (stop - start) * (middle - hold_ns * 1e-9) / (ramp_ns * 1e-9)
    result = []
    for point in points:
        near = np.abs(vctrl - point) <= span_v
        if near.sum() < kvco.MIN_CYCLES:
            raise StudyError(f"{near.sum()} ramp cycles lie within {span_v:g} V of {point:g} V")
        slope, intercept = np.polyfit(vctrl[near] - point, frequency[near], 1)
        result.append((point, float(intercept)))
    return result


def ramp_run(design, corner, code, folder=RUNS / "ramp", netlists=None):
    text, hold, ramp = ramp_deck(design, corner, code, netlists=netlists)
    folder = Path(folder)
    run_one(folder, text, (hold, hold + ramp), frequency=False)
    time, wave = kvco.read_wave(folder / "wave.txt")
    return {"corner": corner, "code": code, "hold_ns": hold, "ramp_ns": ramp, "margin_v": RAMP_MARGIN_V,
            "points": ramp_frequencies(time, wave, hold, ramp, vctrl_points(design))}


# SLOPES
def slopes(points):
    """Local Kvco rows of every corner and code, from the points of a study."""
    rows = []
    for corner, code in sorted({(point["corner"], point["code"]) for point in points}, key=lambda key: key[1]):
        mine = [(point["vctrl"], point["frequency_mhz"]) for point in points
                if point["corner"] == corner and point["code"] == code]
        for low, high, slope in kvco.local_slopes(mine):
            rows.append({"corner": corner, "code": code, "v_low": low, "v_high": high, "kvco": slope})
    return rows


# EDGE OF OSCILLATION
def _tail_from_source(text):
    line = "Xmirror tail nbias en 0 mirror\n"
    if text.count(line) != 1:
        raise StudyError("study deck has no single mirror line to replace by a bench tail")
    return text.replace(line, "Itail tail 0 {itail}\n.param itail=1m\n")


def _ac_control(text, points=4001, low_ghz=3.5, high_ghz=7.0, measures=()):
    """The deck with its control section replaced by an .ac of the differential tank impedance."""
    head = text[:text.index(".control")]
    return head + (f"Iprobe tankn tankp dc 0 ac 1\n.control\nset num_threads=1\n{RF_MODEL}"
                   f"ac lin {points} {low_ghz}g {high_ghz}g\n"
                   "let phase = ph(v(tankp) - v(tankn))\n"
                   "meas ac resonance_hz when phase=0 cross=1\n"
                   + "".join(f"{line}\n" for line in measures) + ".endc\n.end\n")


def edge_decks(design, corner, code, vctrl, tail_ma, netlists=None):
    params = varactor.VaractorParams.from_design(design)
    text = _tail_from_source(DECK.read_text())
    start, stop = window_ns(design, params)
    window = (start + EDGE_EXTRA_NS, stop + EDGE_EXTRA_NS)
    transient = deck(design, corner, code, vctrl, window=window, params=params, text=text, netlists=netlists)
    transient = corners.with_params(transient, {"itail": f"{tail_ma:g}m"})
    small = deck(design, corner, code, vctrl, window=window, params=params, text=_ac_control(text), gates=False,
                 netlists=netlists)
    return corners.with_params(small, {"itail": f"{tail_ma:g}m"}), transient, window


def resonance_mhz(folder, text):
    returncode, output = _ngspice(folder, text)
    values = dict(FIGURE.findall(output))
    if returncode != 0 or "resonance_hz" not in values:
        raise StudyError(f".ac in {folder} found no resonance\n{output[-1500:]}")
    return float(values["resonance_hz"]) / 1e6


def edge_check(design, corner, code, vctrl, tails_ma, folder=RUNS / "edge", netlists=None):
    """Small-amplitude frequency against the .ac resonance, at the smallest bench tail that oscillates."""
    runs = []
    for tail in tails_ma:
        small, transient, window = edge_decks(design, corner, code, vctrl, tail, netlists)
        name = f"tail_{round(1000 * tail)}ua"
        try:
            figures = run_one(folder / name, transient, window)
        except kvco.KvcoError as error:
            runs.append({"tail_ma": tail, "oscillates": False, "reason": str(error)})
            continue
        runs.append({"tail_ma": tail, "oscillates": True, **figures,
                     "resonance_mhz": resonance_mhz(folder / f"{name}_ac", small)})
    oscillating = [run for run in runs if run["oscillates"]]
    if not oscillating:
        raise StudyError(f"no bench tail of {tails_ma} mA oscillates")
    edge = min(oscillating, key=lambda run: run["amplitude_v"])
    return {"corner": corner, "code": code, "vctrl": vctrl, "runs": runs, "edge": edge,
            "difference_pct": 100 * (edge["frequency_mhz"] / edge["resonance_mhz"] - 1)}


def small_signal_kvco(design, corner, code, tail_ma, folder=RUNS / "small_signal", netlists=None):
    """.ac resonance at both VCTRL ends, the mean Kvco and (f/2C) dC/dV from the tank capacitance."""
    points = vctrl_points(design)
    inductance = sizing.size(design).total_nh * 1e-9
    ends = []
    for vctrl in (points[0], points[-1]):
        small, _, _ = edge_decks(design, corner, code, vctrl, tail_ma, netlists)
        ends.append(resonance_mhz(folder / f"v{round(1000 * vctrl)}", small))
    capacitance = [sizing.tank_capacitance_pf(frequency * 1e6, inductance) for frequency in ends]
    span = points[-1] - points[0]
    middle_mhz, middle_pf = sum(ends) / 2, sum(capacitance) / 2
    slope_pf = (capacitance[1] - capacitance[0]) / span
    return {"corner": corner, "code": code, "resonance_mhz": ends, "capacitance_pf": capacitance,
            "kvco_mhz_per_v": (ends[1] - ends[0]) / span,
            "formula_mhz_per_v": -middle_mhz / (2 * middle_pf) * slope_pf}


# BIAS CODES AT THE BAND TOP
def code_table(design, workers=None, corner_list=CORNERS, code=0, netlists=None):
    """Device voltages at every BIAS code, corner and VCTRL end, at the band top."""
    params = varactor.VaractorParams.from_design(design)
    window = window_ns(design, params)
    points = vctrl_points(design)
    jobs = {}
    for corner in corner_list:
        for bias in range(8):
            for vctrl in (points[0], points[-1]):
                jobs[_name(corner, code, vctrl, bias)] = (
                    deck(design, corner, code, vctrl, bias=bias, window=window, params=params, netlists=netlists),
                    window)
    results = run_all(jobs, workers)
    return [{"corner": corner, "code": code, "bias": bias, "vctrl": vctrl,
             **results[_name(corner, code, vctrl, bias)]}
            for corner in corner_list for bias in range(8) for vctrl in (points[0], points[-1])]


def worst_voltage(row):
    """Largest voltage of the pair, the capbank switches and the varactor gates against their wells."""
    for name in VOLTAGES:
        value = row.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            where = ", ".join(f"{key} {row[key]}" for key in ("corner", "code", "bias", "vctrl") if key in row)
            raise StudyError(f"the row of {where or 'no name'} has no finite {name}: {value!r}")
    return max(row["vgd_max_v"], row["vgs_max_v"], row["switch_max_v"], -row["gate_low_v"], row["gate_high_v"])


# BUDGET AT THE BAND ENDS
def _without(text, *prefixes):
    lines = text.splitlines(keepends=True)
    kept = [line for line in lines if not line.startswith(prefixes)]
    if len(lines) - len(kept) != len(prefixes):
        raise StudyError(f"study deck does not hold one line for each of {prefixes}")
    return "".join(kept)


def budget_runs(design, workers=None, netlists=None, corner_list=CORNERS):
    """Band top with the varactor taken out at each corner, and with the capbank too at ss."""
    params = varactor.VaractorParams.from_design(design)
    window = window_ns(design, params)
    points = vctrl_points(design)
    text = DECK.read_text()
    without_varactor = _without(text, "Xvar ")
    without_both = _without(text, "Xvar ", "Xbank ")
    cases = {f"top_{corner}_without_varactor": deck(design, corner, 0, points[-1], window=window, params=params,
                                                    text=without_varactor, netlists=netlists)
             for corner in corner_list}
    cases["top_ss_without_cells"] = deck(design, "ss", 0, points[-1], window=window, params=params, text=without_both,
                                         netlists=netlists)
    return run_all({name: (text, window) for name, text in cases.items()}, workers, folder=RUNS / "budget")


# FM SENSITIVITY OF EACH GROUP
def _nudged(netlist_text, params, target, delta_node="DELTA"):
    """The varactor netlist with one group's gate resistors, or one well's devices, moved behind a source."""
    lines = netlist_text.splitlines()
    group = next((group for group in params.groups if group.name == target), None)
    changed, added = [], []
    for line in lines:
        fields = line.split()
        if group is not None and fields and fields[0] in {f"XRG{group.name}{side}" for side, _ in varactor.SIDES}:
            added.append(fields[2])
            fields[2] = delta_node
        elif group is None and fields and fields[0].startswith("XMV") and target in fields[1:5]:
            added.append(target)
            fields[1:5] = [delta_node if field == target else field for field in fields[1:5]]
        changed.append(" ".join(fields))
    if len(set(added)) != 1:
        raise StudyError(f"no single node to nudge for {target!r}")
    source = f"Vnudge {delta_node} {added[0]} {{nudge}}"
    index = changed.index(".ends varactor")
    return "\n".join(changed[:index] + [source] + changed[index:]) + "\n"


def _frequency(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 < value < math.inf:
        raise StudyError(f"{name} is {value!r}, not a frequency above zero")
    return value


def nearest_code(points, corner, target_mhz, vctrl):
    """Capbank code whose frequency lies nearest the target, from the capacitance at codes 0 and 255."""
    def capacitance(code):
        found = [point["frequency_mhz"] for point in points
                 if point["corner"] == corner and point["code"] == code and point["vctrl"] == vctrl]
        if len(found) != 1:
            raise StudyError(f"the study holds {len(found)} points for {corner}, code {code}, {vctrl:g} V")
        return 1 / _frequency(found[0], f"the frequency of {corner}, code {code}, {vctrl:g} V") ** 2

    low, high = capacitance(0), capacitance(255)
    if high == low:
        raise StudyError(f"codes 0 and 255 at {corner}, {vctrl:g} V give the same frequency, which leaves no "
                         f"range to place the target in")
    target = 1 / _frequency(target_mhz, "the target frequency") ** 2
    return max(0, min(255, round(255 * (target - low) / (high - low))))


def fm_sensitivity(design, points, corner="tt", target_mhz=5000.0, vctrl=0.6, nudge_v=0.05, workers=None,
                   folder=RUNS / "fm"):
    """df/dV of each following group's gate bias and of each divided well, by central differences."""
    params = varactor.VaractorParams.from_design(design)
    window = window_ns(design, params)
    code = nearest_code(points, corner, target_mhz, vctrl)
    following = [group.name for group in params.groups
                 if group.bias == "VCTRL" or code >> params.switch(group.bias).bit & 1]
    targets = following + [well.name for well in params.divided_wells()]
    original = (ROOT / "netlist" / "varactor.spice").read_text()
    text = DECK.read_text().replace("* CODES\n", "* CODES\n.param nudge=0\n")
    folder.mkdir(parents=True, exist_ok=True)
    jobs = {}
    for target in targets:
        netlist = folder / f"varactor_{target}.spice"
        netlist.write_text(_nudged(original, params, target))
        base = deck(design, corner, code, vctrl, window=window, params=params, text=text,
                    netlists={"netlist/varactor.spice": netlist})
        for sign, name in ((1, "up"), (-1, "down")):
            jobs[f"{target}_{name}"] = (corners.with_params(base, {"nudge": sign * nudge_v}), window)
    results = run_all(jobs, workers, folder=folder)
    return {"corner": corner, "code": code, "vctrl": vctrl, "nudge_v": nudge_v,
            "frequency_mhz": results[f"{targets[0]}_up"]["frequency_mhz"],
            "sensitivity_mhz_per_v": {target: (results[f"{target}_up"]["frequency_mhz"]
                                               - results[f"{target}_down"]["frequency_mhz"]) / (2 * nudge_v)
                                      for target in targets}}


# QUALITY
Q_FREQ_GHZ = 4.6
VARACTOR_Q_DECK = ROOT / "benches" / "varactor_q.sp"
POINT = re.compile(r"^point \d+ vctrl (\S+) c_ff (\S+) q (\S+) loss_ms (\S+)$", re.MULTILINE)


def _model(text, rf):
    if text.count(RF_MODEL) != 1:
        raise StudyError("deck does not select the RF model once")
    return text if rf else text.replace(RF_MODEL, "")


def varactor_quality(design, path, corner, enabled, rf=True, folder=RUNS / "quality"):
    """Differential C and Q of one varactor netlist at Q_FREQ_GHZ over VCTRL, CAP[7] and CAP[6] both enabled or not."""
    text = VARACTOR_Q_DECK.read_text()
    include = ".include netlist/varactor.spice\n"
    if text.count(include) != 1:
        raise StudyError(f"{VARACTOR_Q_DECK} does not include the varactor once")
    text = _model(text.replace(include, cell_netlist(path)), rf)
    text = corners.corner_deck(text, corners.signoff_corners()[corner],
                               {"cap7": int(enabled), "cap6": int(enabled), "freq": f"{Q_FREQ_GHZ:g}g"})
    name = f"varactor_{Path(path).parent.name}_{corner}_{'all' if enabled else 'code0'}_{'rf' if rf else 'qs'}"
    returncode, output = _ngspice(Path(folder) / name, text)
    points = [tuple(float(value) for value in match) for match in POINT.findall(output)]
    if returncode != 0 or len(points) != len(vctrl_points(design)):
        raise StudyError(f"varactor .ac in {Path(folder) / name} gave {len(points)} points\n{output[-1500:]}")
    return [{"vctrl": v, "c_ff": c, "q": q, "loss_ms": g} for v, c, q, g in points]


# half-power points of the tank impedance
HALF_POWER = ("let impedance = mag(v(tankp) - v(tankn))", "meas ac peak_ohm max impedance",
              "let half = peak_ohm / sqrt(2)", "meas ac lower_hz when impedance=half rise=1",
              "meas ac upper_hz when impedance=half fall=last")


def tank_quality(design, corner, code, vctrl, rf=True, netlists=None, folder=RUNS / "quality"):
    """Loaded Q of the tank from the half-power width of its differential impedance, with the tail at zero."""
    text = _tail_from_source(DECK.read_text())
    text = deck(design, corner, code, vctrl, window=(1, 2), text=_ac_control(text, 6001, 3.0, 9.0, HALF_POWER),
                gates=False, netlists=netlists)
    text = _model(corners.with_params(text, {"itail": 0}), rf)
    name = f"tank_{corner}_c{code}_v{round(1000 * vctrl)}_{'rf' if rf else 'qs'}"
    returncode, output = _ngspice(Path(folder) / name, text)
    values = {key: float(value) for key, value in FIGURE.findall(output)}
    missing = [key for key in ("peak_ohm", "resonance_hz", "lower_hz", "upper_hz") if key not in values]
    if returncode != 0 or missing:
        raise StudyError(f"tank .ac in {Path(folder) / name} gave no {', '.join(missing) or 'result'}\n"
                         f"{output[-1500:]}")
    if not values["lower_hz"] < values["resonance_hz"] < values["upper_hz"]:
        raise StudyError(f"tank .ac in {Path(folder) / name} has its half-power points out of order")
    return {"corner": corner, "code": code, "vctrl": vctrl, "rf": rf, "resonance_mhz": values["resonance_hz"] / 1e6,
            "peak_ohm": values["peak_ohm"],
            "q": values["resonance_hz"] / (values["upper_hz"] - values["lower_hz"])}


def quality(design, cells, corner="ss"):
    """Varactor and loaded tank Q with both models, and the committed against the extracted varactor."""
    points = vctrl_points(design)
    result = {"frequency_ghz": Q_FREQ_GHZ, "varactor": [], "tank": []}
    sources = (("extracted", cells["netlist/varactor.spice"]), ("committed", ROOT / "netlist" / "varactor.spice"))
    for source, path in sources:
        for enabled in (False, True):
            for rf in (True, False):
                result["varactor"].append({"netlist": source, "corner": corner, "enabled": enabled, "rf": rf,
                                           "points": varactor_quality(design, path, corner, enabled, rf)})
    for code, vctrl in ((0, points[-1]), (0, points[0]), (255, points[0]), (255, points[-1])):
        for rf in (True, False):
            result["tank"].append(tank_quality(design, corner, code, vctrl, rf, cells))
    return result


# EXTRACTED CELLS
EXTRACTED = ROOT / "build" / "signoff" / "hbvco" / "netlists"
EXTRACTED_CELLS = ("xcpair", "capbank", "varactor", "biasdac", "mirror")


def snapshot(source=EXTRACTED, folder=RUNS / "cells"):
    """Copies of the netlists of signoff's last pex run, which the next signoff run empties, by include."""
    paths = {f"netlist/{cell}.spice": Path(source) / f"{cell}.spice" for cell in EXTRACTED_CELLS}
    missing = [str(path) for path in paths.values() if not path.is_file()]
    if missing:
        raise StudyError(f"no extracted netlist {', '.join(missing)}, run signoff run signoff/hbvco.toml "
                         f"--only drc,lvs,pex first")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    copies = {}
    for include, path in paths.items():
        copies[include] = folder / path.name
        shutil.copy(path, copies[include])
    return copies


# COMMAND
def _refuse_constant(name):
    raise ValueError(f"{name} in place of a number")


def read_part(part, folder=RUNS):
    path = Path(folder) / f"{part}.json"
    try:
        return json.loads(path.read_text(encoding="utf-8"), parse_constant=_refuse_constant)
    except OSError as error:
        raise StudyError(f"cannot read the {part} results {path}: {error.strerror}") from None
    except UnicodeDecodeError as error:
        raise StudyError(f"cannot read the {part} results {path}: not UTF-8 text at byte {error.start}") from None
    except ValueError as error:
        raise StudyError(f"cannot read the {part} results {path}: {error}") from None


PARTS = ("study", "budget", "quality", "codes", "edge", "ramp", "fm")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tankcells.kvco_study")
    parser.add_argument("parts", nargs="*", help=f"any of {', '.join(PARTS)}, all when none is given")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--corners", default=",".join(CORNERS), help="corners of the study part")
    arguments = parser.parse_args(argv)
    unknown = [part for part in arguments.parts if part not in PARTS]
    if unknown:
        parser.error(f"no part {', '.join(unknown)}, the parts are {', '.join(PARTS)}")
    corner_list = tuple(arguments.corners.split(","))
    if not corner_list or not set(corner_list) <= set(CORNERS):
        parser.error(f"--corners takes some of {', '.join(CORNERS)}")
    design = sizing.load(sizing.PARAMETERS)
    RUNS.mkdir(parents=True, exist_ok=True)
    try:
        cells = snapshot()
        for part in arguments.parts or PARTS:
            if part == "study":
                result = study(design, corner_list, workers=arguments.jobs, netlists=cells)
            elif part == "ramp":
                result = ramp_run(design, RAMP_CORNER, RAMP_CODE, netlists=cells)
            elif part == "edge":
                result = {"edge": edge_check(design, EDGE_CORNER, EDGE_CODE, EDGE_VCTRL, EDGE_TAILS_MA,
                                             netlists=cells),
                          "small_signal": small_signal_kvco(design, EDGE_CORNER, EDGE_CODE, EDGE_TAILS_MA[-1],
                                                            netlists=cells)}
            elif part == "codes":
                result = code_table(design, arguments.jobs, netlists=cells)
            elif part == "quality":
                result = quality(design, cells)
            elif part == "fm":
                result = fm_sensitivity(design, read_part("study"), workers=arguments.jobs)
            else:
                result = budget_runs(design, arguments.jobs, netlists=cells)
            (RUNS / f"{part}.json").write_text(json.dumps(result, indent=1, default=float))
            print(f"wrote {RUNS / part}.json")
    except (StudyError, kvco.KvcoError, corners.CornerError, sizing.SizingError) as error:
        sys.exit(f"kvco study: {error}")


if __name__ == "__main__":
    main()
