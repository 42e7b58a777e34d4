import argparse
import csv
import math
import os
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
PARAMETERS = ROOT / "design" / "hbvco.toml"
DOC = ROOT / "doc" / "sizing.rst"
TANK = ROOT / "benches" / "tank.spice"

KIT = "ihp-sg13g2"
CORNERS = ("tt", "ss", "ff")
NOISE_CORNERS = ("tt", "ss")
BOLTZMANN = 1.380649e-23
ZERO_CELSIUS_K = 273.15
GMID_COLUMNS = ("vgs", "id_per_um", "gm_per_um", "gm_over_id")
GMID_GENERATOR = "python3 -m tankcells.gmid"
TAIL_GENERATOR = "python3 -m tankcells.tail"
TAIL_COLUMNS = ("corner", "code", "tail_ma")
VARACTOR_GENERATOR = "python3 -m tankcells.kvco_doc"
VARACTOR_COLUMNS = ("corner", "code0_ff", "code0_range_ff", "code255_range_ff")


class SizingError(Exception):
    pass


@dataclass(frozen=True)
class Sizing:
    # TANK
    bondwire_nh: float
    lead_nh: float
    total_nh: float
    bondwire_series_ohm: float
    bondwire_q_reference: float
    bondwire_q: float
    bondwire_parallel_ohm: float
    top_solved_pf: float
    bottom_solved_pf: float
    top_tt_pf: float
    bottom_tt_pf: float
    top_tt_mhz: float
    bottom_tt_mhz: float
    tuning_range_pf: float
    tt_cmim_factor: float
    ss_cmim_factor: float
    ff_cmim_factor: float
    tt_code0_mhz: float
    ss_code0_mhz: float
    ff_code0_mhz: float
    tt_code255_mhz: float
    ss_code255_mhz: float
    ff_code255_mhz: float

    # CAPBANK
    capbank_range_pf: float
    lsb_ff: float
    capbank_off_ff: float
    padding_low_parasitic_ff: float
    padding_high_parasitic_ff: float
    unit_on_ff: float
    unit_off_ff: float
    unit_ratio: float
    unit_mim_ff: float
    unit_mim_um: float
    padding_units: int
    top_step_mhz: float
    bottom_step_mhz: float
    top_varactor_mhz: float
    bottom_varactor_mhz: float
    top_overlap_mhz: float
    bottom_overlap_mhz: float

    # BIAS AND AMPLITUDE
    nominal_code: int
    tt_tail_ma: float
    ss_tail_ma: float
    ff_tail_ma: float
    tail_top_ma: float
    window_loss_ohm: float
    window_tail_ma: float
    tt_loss_ohm: float
    ss_loss_ohm: float
    ff_loss_ohm: float
    tt_amplitude_v: float
    ss_amplitude_v: float
    ff_amplitude_v: float
    tt_side_amplitude_v: float
    ss_side_amplitude_v: float
    ff_side_amplitude_v: float
    tt_efficiency: float
    ss_efficiency: float
    ff_efficiency: float

    # PAIR
    gm_ms: float
    drain_ma: float
    gm_over_id: float
    current_density_ua_per_um: float
    pair_width_needed_um: float
    pair_width_um: float
    pair_fingers: int
    pair_fingers_per_unit: int

    # KVCO
    band_factor: float
    tt_band_factor: float
    varactor_spread: float
    varactor_slope_ff_per_v: float
    varactor_code0_slope_ff_per_v: float
    varactor_slope_min_ff_per_v: float
    varactor_slope_max_ff_per_v: float
    tt_code0_kvco_mhz_per_v: float
    ss_code0_kvco_mhz_per_v: float
    ff_code0_kvco_mhz_per_v: float
    tt_code255_kvco_mhz_per_v: float
    ss_code255_kvco_mhz_per_v: float
    ff_code255_kvco_mhz_per_v: float

    # PHASE NOISE
    tt_signal_mw: float
    ss_signal_mw: float
    tt_dc_mw: float
    ss_dc_mw: float
    tt_leeson_dbc: float
    ss_leeson_dbc: float
    tt_fom_dbc: float
    ss_fom_dbc: float


# PARAMETER ACCESS
def _value(params, key):
    node = params
    for part in key.split("."):
        if not isinstance(node, dict) or part not in node:
            raise SizingError(f"missing parameter {key}")
        node = node[part]
    return node


def number(params, key, above=None, minimum=None, maximum=None):
    value = _value(params, key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SizingError(f"parameter {key} must be a number, got {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise SizingError(f"parameter {key} must be finite, got {value!r}")
    if above is not None and not value > above:
        raise SizingError(f"parameter {key} must be above {above:g}, got {value:g}")
    if minimum is not None and value < minimum:
        raise SizingError(f"parameter {key} must be at least {minimum:g}, got {value:g}")
    if maximum is not None and value > maximum:
        raise SizingError(f"parameter {key} must be at most {maximum:g}, got {value:g}")
    return value


def integer(params, key, minimum):
    value = _value(params, key)
    if isinstance(value, bool) or not isinstance(value, int):
        raise SizingError(f"parameter {key} must be an integer, got {value!r}")
    if value < minimum:
        raise SizingError(f"parameter {key} must be at least {minimum}, got {value}")
    return value


def text_value(params, key):
    value = _value(params, key)
    if not isinstance(value, str) or not value:
        raise SizingError(f"parameter {key} must be a non-empty string, got {value!r}")
    return value


def _per_corner(params, key, **limits):
    if not isinstance(_value(params, key), dict):
        raise SizingError(f"parameter {key} must be a table with one value for each of {', '.join(CORNERS)}")
    return {corner: number(params, f"{key}.{corner}", **limits) for corner in CORNERS}


def corner_name(params, key):
    name = text_value(params, key)
    if name not in _value(params, "corners"):
        raise SizingError(f"parameter {key} names corner {name!r}, which is not in [corners]")
    if name not in CORNERS:
        raise SizingError(f"parameter {key} names corner {name!r}, the sizing covers {', '.join(CORNERS)} only")
    return name


def file_path(params, key):
    text = os.path.expandvars(text_value(params, key))
    if "$" in text:
        raise SizingError(f"parameter {key} names an unset environment variable in {text}")
    return Path(text)


def load(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SizingError(f"cannot read parameter file {path}: {error.strerror}") from error
    try:
        params = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"parameter file {path} is not valid TOML: {error}") from error

    # resolve relative file names against the parameter file
    for section, key in (("kit", "cap_corner_lib"), ("pair", "gmid_table"), ("bias", "tail_table"),
                         ("varactor", "table")):
        value = params.get(section, {}).get(key)
        if isinstance(value, str) and value and not value.startswith("$") and not Path(value).is_absolute():
            params[section][key] = str(path.resolve().parent / value)
    return params


# KIT AND TABLE FILES
_SECTION = re.compile(r"^\s*\.lib\s+(\S+)\s*$", re.IGNORECASE)
_SECTION_END = re.compile(r"^\s*\.endl\b", re.IGNORECASE)
_CPARA = re.compile(r"^\s*\.param\s+cap_cpara\s*=\s*(\S+)\s*$", re.IGNORECASE)


def read_cap_factors(path, names):
    """cap_cmim factor of each cap corner name, relative to the kit's typ section."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SizingError(f"cannot read kit corner file {path}: {error.strerror}") from error

    values = {}
    section = None
    for number, line in enumerate(text.splitlines(), 1):
        if match := _SECTION.match(line):
            section = match.group(1).lower()
        elif _SECTION_END.match(line):
            section = None
        elif section and (match := _CPARA.match(line)):
            try:
                values[section] = float(match.group(1))
            except ValueError:
                raise SizingError(f"kit corner file {path} line {number} has an unparsable cap_cpara "
                                  f"{match.group(1)!r} in section {section}") from None

    factors = {}
    for name in ("typ", *names):
        section = f"cap_{name}".lower()
        if section not in values:
            raise SizingError(f"kit corner file {path} has no section {section} with cap_cpara")
        if not values[section] > 0:
            raise SizingError(f"kit corner file {path} has a cap_cpara of {values[section]:g} in section {section}")
        factors[name] = values[section] / values["cap_typ"]
    return factors


def read_gmid_table(path):
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise SizingError(f"cannot read gm/Id table {path}: {error.strerror}, run {GMID_GENERATOR}") from error
    if len(lines) < 2 or not lines[0].startswith("#") or GMID_GENERATOR not in lines[0]:
        raise SizingError(f"gm/Id table {path} does not start with the line naming {GMID_GENERATOR}")

    conditions = {}
    for word in lines[0].split():
        if "=" in word:
            name, _, value = word.partition("=")
            conditions[name] = value

    rows = list(csv.reader(lines[1:]))
    if tuple(rows[0]) != GMID_COLUMNS:
        raise SizingError(f"gm/Id table {path} must have the columns {', '.join(GMID_COLUMNS)}")
    try:
        table = np.array([[float(cell) for cell in row] for row in rows[1:]])
    except ValueError as error:
        raise SizingError(f"gm/Id table {path} has an unparsable value: {error}") from None
    if table.ndim != 2 or table.shape[0] < 3 or table.shape[1] != len(GMID_COLUMNS):
        raise SizingError(f"gm/Id table {path} needs at least three full rows")
    if not np.all(np.isfinite(table)) or not np.all(np.diff(table[:, 0]) > 0):
        raise SizingError(f"gm/Id table {path} needs finite values and a rising vgs column")
    for column, name in enumerate(GMID_COLUMNS[1:], 1):
        rows_at_or_below_zero = np.flatnonzero(table[:, column] <= 0)
        if rows_at_or_below_zero.size:
            row = rows_at_or_below_zero[0]
            raise SizingError(f"gm/Id table {path} line {row + 3} has a {name} of {table[row, column]:g}, "
                              f"not above 0, run {GMID_GENERATOR}")
    return conditions, table


def _generated_rows(path, what, generator, columns):
    """Data rows of a generated table, after its generator line and its header, each with its line number."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise SizingError(f"cannot read {what} {path}: {error.strerror}, run {generator}") from error
    if len(lines) < 2 or not lines[0].startswith("#") or generator not in lines[0]:
        raise SizingError(f"{what} {path} does not start with the line naming {generator}")
    rows = list(csv.reader(lines[1:]))
    if tuple(rows[0]) != columns:
        raise SizingError(f"{what} {path} must have the columns {', '.join(columns)}")
    for number, row in enumerate(rows[1:], 3):
        if len(row) != len(columns):
            raise SizingError(f"{what} {path} line {number} has {len(row)} values")
    return list(enumerate(rows[1:], 3))


# plausible tail of this block
TAIL_WINDOW_MA = (0.1, 100.0)


def _check_corner(path, what, number, corner):
    if corner not in CORNERS:
        raise SizingError(f"{what} {path} line {number} names corner {corner!r}, the sizing covers "
                          f"{', '.join(CORNERS)} only")


def read_tail_table(path, codes):
    """Tail current in A for each corner and code, from the table that the bias bench generates."""
    floor, ceiling = TAIL_WINDOW_MA
    table = {}
    for number, row in _generated_rows(path, "tail table", TAIL_GENERATOR, TAIL_COLUMNS):
        corner, code, value = row
        try:
            code, value = int(code), float(value)
        except ValueError:
            raise SizingError(f"tail table {path} line {number} is unparsable: {','.join(row)}") from None
        _check_corner(path, "tail table", number, corner)
        if code not in range(codes):
            raise SizingError(f"tail table {path} line {number} has code {code}, the bias has codes 0 to "
                              f"{codes - 1}, run {TAIL_GENERATOR}")
        if not floor <= value <= ceiling:
            raise SizingError(f"tail table {path} line {number} has a tail of {value:g} mA, outside the "
                              f"{floor:g} to {ceiling:g} mA that this block's tail can be")
        if (corner, code) in table:
            raise SizingError(f"tail table {path} line {number} repeats {corner} code {code}")
        table[(corner, code)] = value / 1e3
    for corner in CORNERS:
        for code in range(codes):
            if (corner, code) not in table:
                raise SizingError(f"tail table {path} has no {corner} code {code}, run {TAIL_GENERATOR}")

    # rising tail at each corner
    for corner in CORNERS:
        for code in range(1, codes):
            below, above = table[(corner, code - 1)], table[(corner, code)]
            if not above > below:
                raise SizingError(f"tail table {path} has {1e3 * above:g} mA at {corner} code {code}, not above "
                                  f"the {1e3 * below:g} mA at code {code - 1}, the tail must rise with the code")
    return table


def read_varactor_table(path):
    """Large-signal capacitance at code 0 and range at codes 0 and 255 of the varactor, in F, by corner."""
    table = {}
    for number, row in _generated_rows(path, "varactor table", VARACTOR_GENERATOR, VARACTOR_COLUMNS):
        corner, *cells = row
        try:
            values = [float(cell) for cell in cells]
        except ValueError:
            raise SizingError(f"varactor table {path} line {number} is unparsable: {','.join(row)}") from None
        _check_corner(path, "varactor table", number, corner)
        if not all(math.isfinite(value) and value > 0 for value in values):
            raise SizingError(f"varactor table {path} line {number} holds a value that is not above 0")
        if corner in table:
            raise SizingError(f"varactor table {path} line {number} repeats {corner}")
        table[corner] = {name: value / 1e15 for name, value in zip(VARACTOR_COLUMNS[1:], values)}
    for corner in CORNERS:
        if corner not in table:
            raise SizingError(f"varactor table {path} has no {corner}, run {VARACTOR_GENERATOR}")
    return table


def _check_gmid_conditions(path, conditions, expected):
    for name, value in expected.items():
        if name not in conditions:
            raise SizingError(f"gm/Id table {path} does not state its {name}, run {GMID_GENERATOR}")
        try:
            same = math.isclose(float(conditions[name]), float(value), rel_tol=1e-9)
        except ValueError:
            same = conditions[name] == str(value)
        if not same:
            raise SizingError(f"gm/Id table {path} was made for {name}={conditions[name]}, "
                              f"the parameters give {value}, run {GMID_GENERATOR}")


def current_density_at(table, gm_over_id):
    """Drain current per um of width at a gm/Id, taken on the strong-inversion side of the peak."""
    peak = int(np.argmax(table[:, 3]))
    side = table[peak:]
    if not np.all(np.diff(side[:, 3]) < 0):
        raise SizingError("gm/Id table does not fall monotonically above its peak")
    if gm_over_id > side[0, 3]:
        raise SizingError(f"the pair needs a gm/Id of {gm_over_id:.2f}, above the table's largest {side[0, 3]:.2f}")
    if gm_over_id < side[-1, 3]:
        raise SizingError(f"the pair needs a gm/Id of {gm_over_id:.2f}, below the table's smallest {side[-1, 3]:.2f}")

    # interpolate in log current, which is near linear in moderate inversion
    log_density = np.interp(gm_over_id, side[::-1, 3], np.log(side[::-1, 1]))
    return float(np.exp(log_density))


# HAND FORMULAS
def bondwire_series_ohm(l_h, q, f_hz):
    return 2 * math.pi * f_hz * l_h / q


def inductor_q(l_h, r_ohm, f_hz):
    return 2 * math.pi * f_hz * l_h / r_ohm


def parallel_loss_ohm(q, f_hz, l_h):
    return q * 2 * math.pi * f_hz * l_h


def tank_capacitance_pf(f_hz, l_h):
    return 1e12 / ((2 * math.pi * f_hz) ** 2 * l_h)


def tank_frequency_hz(c_pf, l_h):
    return 1 / (2 * math.pi * math.sqrt(l_h * c_pf * 1e-12))


def capacitance_factor(mim_share, cmim_factor, other_factor):
    return mim_share * cmim_factor + (1 - mim_share) * other_factor


# one unit is a cap_cmim on each side with the switch between them. On, the switch nodes sit at the
# differential ground, so the unit gives half of one MIM. Off, each MIM is in series with its switch
# node's capacitance x, to ground and across the switch. The fringe of the top plate over the bottom
# plate's margin stands in parallel in both states.
def unit_on_pf(mim_pf, fringe_pf):
    return (mim_pf + fringe_pf) / 2


def unit_off_pf(mim_pf, node_pf, fringe_pf):
    return (mim_pf * node_pf / (mim_pf + node_pf) + fringe_pf) / 2


def unit_mim_for_step(step_pf, node_pf):
    """MIM of one side whose on state less its off state is one step, the fringe cancelling."""
    return step_pf + math.sqrt(step_pf ** 2 + 2 * step_pf * node_pf)


def mim_side_um(c_pf, area_pf_per_um2, edge_pf_per_um):
    """Side of a square cap_cmim of capacitance c, area and edge terms as the kit's model."""
    root = (-4 * edge_pf_per_um + math.sqrt((4 * edge_pf_per_um) ** 2 + 4 * area_pf_per_um2 * c_pf)) / (2 * area_pf_per_um2)
    # on a 10 nm grid, so that the unit's centre lies on the 5 nm drawing grid
    return snap_grid(root, 0.01)


def snap_grid(value_um, step_um):
    return round(round(value_um / step_um) * step_um, 6)


def step_mhz(f_mhz, delta_pf, c_pf):
    return f_mhz / 2 * delta_pf / c_pf


def differential_amplitude_v(tail_a, r_ohm):
    return 2 / math.pi * tail_a * r_ohm


def tank_efficiency(amplitude_v, r_ohm, tail_a, vdd_v):
    return amplitude_v ** 2 / (2 * r_ohm) / (tail_a * vdd_v)


def check_efficiency(corner, amplitude_v, r_ohm, tail_a, vdd_v):
    efficiency = tank_efficiency(amplitude_v, r_ohm, tail_a, vdd_v)
    if efficiency > 1:
        raise SizingError(f"at {corner} a differential amplitude of {amplitude_v:.3f} V into {r_ohm:.1f} ohm "
                          f"needs {100 * efficiency:.1f}% of the DC power, more than the supply gives")
    return efficiency


def kvco_hz_per_v(f_hz, l_h, slope_f_per_v):
    return 2 * math.pi ** 2 * l_h * f_hz ** 3 * slope_f_per_v


def leeson_dbc(q, amplitude_v, r_ohm, noise_factor, temp_k, f0_hz, offset_hz):
    signal_w = amplitude_v ** 2 / (2 * r_ohm)
    floor = 2 * noise_factor * BOLTZMANN * temp_k / signal_w
    return 10 * math.log10(floor * (1 + (f0_hz / (2 * q * offset_hz)) ** 2))


def fom_dbc(phase_noise_dbc, f0_hz, offset_hz, dc_w):
    return phase_noise_dbc - 20 * math.log10(f0_hz / offset_hz) + 10 * math.log10(dc_w / 1e-3)


def fingers_for(width_um, finger_um, units_per_device):
    step = 2 * units_per_device
    fingers = math.ceil(width_um / finger_um - 1e-9)
    return step * math.ceil(fingers / step)


# SIZING
def _corners(params):
    if not isinstance(_value(params, "corners"), dict):
        raise SizingError("parameter corners must be a table of corners")
    corners = {}
    for name in CORNERS:
        key = f"corners.{name}"
        corners[name] = {
            "process": text_value(params, f"{key}.process"),
            "vdd": number(params, f"{key}.vdd", above=0),
            "temp": number(params, f"{key}.temp", above=-ZERO_CELSIUS_K),
            "cap": text_value(params, f"{key}.cap"),
        }
    return corners


def size(params):
    kit = text_value(params, "kit.name")
    if kit != KIT:
        raise SizingError(f"parameter kit.name is {kit!r}, the sizing knows only {KIT}")
    corners = _corners(params)
    caps = read_cap_factors(file_path(params, "kit.cap_corner_lib"), sorted({c["cap"] for c in corners.values()}))
    cmim = {name: caps[corner["cap"]] for name, corner in corners.items()}

    # INDUCTANCE AND BONDWIRE LOSS
    bondwire_h = number(params, "tank.bondwire_nh", above=0) * 1e-9
    bondwire_q_ref = number(params, "tank.bondwire_q", above=0)
    bondwire_f_ref = number(params, "tank.bondwire_q_freq_ghz", above=0) * 1e9
    lead_h = 2 * number(params, "tank.lead_length_um", minimum=0) * number(params, "tank.lead_ph_per_um", minimum=0) * 1e-12
    total_h = bondwire_h + lead_h
    q_freq = number(params, "tank.q_freq_ghz", above=0) * 1e9

    series_ohm = bondwire_series_ohm(bondwire_h, bondwire_q_ref, bondwire_f_ref)
    bondwire_q = inductor_q(bondwire_h, series_ohm, q_freq)
    bondwire_parallel = parallel_loss_ohm(bondwire_q, q_freq, bondwire_h)

    # BAND ENDS FROM THE CORNER ENDS
    f_top_limit = number(params, "tank.f_top_limit_mhz", above=0)
    f_bottom_limit = number(params, "tank.f_bottom_limit_mhz", above=0)
    if not f_top_limit > f_bottom_limit:
        raise SizingError("parameter tank.f_top_limit_mhz must be above tank.f_bottom_limit_mhz")
    margin = number(params, "tank.model_margin_pct", minimum=0, maximum=50) / 100
    top_corner = corner_name(params, "tank.top_corner")
    bottom_corner = corner_name(params, "tank.bottom_corner")
    mim_top = number(params, "tank.mim_share_top", minimum=0, maximum=1)
    mim_bottom = number(params, "tank.mim_share_bottom", minimum=0, maximum=1)
    other = _per_corner(params, "tank.other_cap_factor", above=0)

    top_factor = {c: capacitance_factor(mim_top, cmim[c], other[c]) for c in CORNERS}
    bottom_factor = {c: capacitance_factor(mim_bottom, cmim[c], other[c]) for c in CORNERS}
    top_target = f_top_limit * (1 + margin)
    bottom_target = f_bottom_limit * (1 - margin)
    top_solved = tank_capacitance_pf(top_target * 1e6, total_h)
    bottom_solved = tank_capacitance_pf(bottom_target * 1e6, total_h)
    top_tt = top_solved / top_factor[top_corner]
    bottom_tt = bottom_solved / bottom_factor[bottom_corner]

    code0 = {c: tank_frequency_hz(top_tt * top_factor[c], total_h) / 1e6 for c in CORNERS}
    code255 = {c: tank_frequency_hz(bottom_tt * bottom_factor[c], total_h) / 1e6 for c in CORNERS}
    slowest = min(CORNERS, key=code0.get)
    fastest = max(CORNERS, key=code255.get)
    if code0[slowest] < top_target * (1 - 1e-9):
        raise SizingError(f"code 0 at {slowest} reaches {code0[slowest]:.1f} MHz, below the {top_target:.1f} MHz "
                          f"solved at {top_corner}, so tank.top_corner must be the slowest corner")
    if code255[fastest] > bottom_target * (1 + 1e-9):
        raise SizingError(f"code 255 at {fastest} reaches {code255[fastest]:.1f} MHz, above the "
                          f"{bottom_target:.1f} MHz solved at {bottom_corner}, so tank.bottom_corner must be "
                          f"the fastest corner")
    tuning_range = bottom_tt - top_tt

    # CAPBANK
    bits = integer(params, "capbank.bits", minimum=1)
    switch_node = number(params, "capbank.switch_node_ff", minimum=0) / 1e3
    fringe = number(params, "capbank.unit_fringe_ff", minimum=0) / 1e3
    fixed = number(params, "capbank.fixed_ff", minimum=0) / 1e3
    parasitic_low = number(params, "capbank.parasitic_ff.low", minimum=0) / 1e3
    parasitic_high = number(params, "capbank.parasitic_ff.high", minimum=0) / 1e3
    if parasitic_low > parasitic_high:
        raise SizingError("parameter capbank.parasitic_ff.low must not exceed capbank.parasitic_ff.high")
    varactor = read_varactor_table(file_path(params, "varactor.table"))
    varactor_range = varactor["tt"]["code255_range_ff"] * 1e12
    top_range = varactor["tt"]["code0_range_ff"] * 1e12
    varactor_min = number(params, "varactor.min_ff", minimum=0) / 1e3
    vctrl_min = number(params, "varactor.vctrl_min")
    vctrl_max = number(params, "varactor.vctrl_max")
    if not vctrl_max > vctrl_min:
        raise SizingError("parameter varactor.vctrl_max must be above varactor.vctrl_min")

    capbank_range = tuning_range - varactor_range
    if not capbank_range > 0:
        raise SizingError(f"the varactor range of {1e3 * varactor_range:.1f} fF covers the whole tuning range "
                          f"of {1e3 * tuning_range:.1f} fF, so the capbank has nothing to switch")
    lsb = capbank_range / (2 ** bits - 1)

    # UNIT CELL
    unit_mim = unit_mim_for_step(lsb, switch_node)
    unit_on = unit_on_pf(unit_mim, fringe)
    unit_off = unit_off_pf(unit_mim, switch_node, fringe)
    capbank_off = (2 ** bits - 1) * unit_off + fixed
    padding = {}
    for end, parasitic in (("low", parasitic_low), ("high", parasitic_high)):
        padding[end] = top_tt - parasitic - capbank_off - varactor_min
        if padding[end] < 0:
            raise SizingError(f"the tank cannot reach the top of the band with the {end} parasitic estimate, "
                              f"code 0 needs {1e3 * top_tt:.1f} fF and the parasitics, capbank off state and "
                              f"varactor minimum already give {1e3 * (top_tt - padding[end]):.1f} fF")

    mim_area = number(params, "capbank.mim_ff_per_um2", above=0) / 1e3
    mim_edge = number(params, "capbank.mim_ff_per_um", minimum=0) / 1e3
    unit_side = mim_side_um(unit_mim, mim_area, mim_edge)
    # keep a unit in each padding row, so that the block's trim can go either way
    padding_units = max(2, 2 * round(padding["high"] / unit_on / 2))

    steps = {end: step_mhz(f, lsb, c) for end, f, c in (("top", code0["tt"], top_tt), ("bottom", code255["tt"], bottom_tt))}
    varactor_mhz = {end: step_mhz(f, span, c) for end, f, span, c in
                    (("top", code0["tt"], top_range, top_tt), ("bottom", code255["tt"], varactor_range, bottom_tt))}
    overlap = {end: varactor_mhz[end] - steps[end] for end in steps}
    for end, value in overlap.items():
        if value < 0:
            raise SizingError(f"one LSB at the {end} of the band moves {steps[end]:.2f} MHz, more than the "
                              f"varactor's {varactor_mhz[end]:.2f} MHz, so adjacent codes leave a gap")

    # BIAS, LOSS AND AMPLITUDE
    bias_bits = integer(params, "bias.bits", minimum=1)
    nominal = integer(params, "bias.nominal_code", minimum=0)
    if nominal > 2 ** bias_bits - 1:
        raise SizingError(f"parameter bias.nominal_code is {nominal}, {bias_bits} bits reach {2 ** bias_bits - 1}")
    tail_table = read_tail_table(file_path(params, "bias.tail_table"), 2 ** bias_bits)
    loaded_q = _per_corner(params, "tank.loaded_q", above=0)
    tail = {c: tail_table[(c, nominal)] for c in CORNERS}
    tail_top = max(tail_table[(c, 2 ** bias_bits - 1)] for c in CORNERS)
    loss = {c: parallel_loss_ohm(loaded_q[c], q_freq, total_h) for c in CORNERS}
    amplitude = {c: differential_amplitude_v(tail[c], loss[c]) for c in CORNERS}
    efficiency = {c: check_efficiency(c, amplitude[c], loss[c], tail[c], corners[c]["vdd"]) for c in CORNERS}

    # PAIR
    startup_margin = number(params, "pair.startup_margin", above=0)
    pair_corner = corner_name(params, "pair.sizing_corner")
    l_um = number(params, "pair.l_um", above=0)
    finger_um = number(params, "pair.finger_um", above=0)
    units = integer(params, "pair.units_per_device", minimum=1)
    gmid_path = file_path(params, "pair.gmid_table")

    # start-up margin at the band bottom, where the loss is lowest, and at the least tail that gives the
    # divider its drive there: (2/pi) I R differential is twice div_drive_v
    div_drive = number(params, "divider.div_drive_v", above=0)
    window_loss = parallel_loss_ohm(loaded_q[pair_corner], f_bottom_limit * 1e6, total_h)
    window_tail = math.pi * div_drive / window_loss
    gm = startup_margin * 2 / window_loss
    drain = window_tail / 2
    gm_over_id = gm / drain
    conditions, table = read_gmid_table(gmid_path)
    _check_gmid_conditions(gmid_path, conditions, {
        "l_um": l_um,
        "finger_um": finger_um,
        "process": corners[pair_corner]["process"],
        "temp": corners[pair_corner]["temp"],
    })
    density = current_density_at(table, gm_over_id)
    width_needed = drain / density
    fingers = fingers_for(width_needed, finger_um, units)

    # KVCO
    kvco_min = number(params, "kvco.min_mhz_per_v", above=0)
    kvco_max = number(params, "kvco.max_mhz_per_v", above=kvco_min)
    slope = {c: {code: varactor[c][f"code{code}_range_ff"] / (vctrl_max - vctrl_min) for code in (0, 255)}
             for c in CORNERS}
    code0_max = max(code0.values()) * 1e6
    code255_min = min(code255.values()) * 1e6
    band = (code0_max / code255_min) ** 3
    slope_max = kvco_max * 1e6 / kvco_hz_per_v(code0_max, total_h, 1.0)
    slope_min = kvco_min * 1e6 / kvco_hz_per_v(code255_min, total_h, 1.0)

    # PHASE NOISE
    noise_factor = number(params, "phase_noise.noise_factor", minimum=1)
    offset = number(params, "phase_noise.offset_hz", above=0)
    f0 = number(params, "phase_noise.f0_ghz", above=0) * 1e9
    leeson = {c: leeson_dbc(loaded_q[c], amplitude[c], loss[c], noise_factor,
                            corners[c]["temp"] + ZERO_CELSIUS_K, f0, offset) for c in NOISE_CORNERS}
    dc = {c: tail[c] * corners[c]["vdd"] for c in NOISE_CORNERS}

    values = {
        "bondwire_nh": bondwire_h * 1e9,
        "lead_nh": lead_h * 1e9,
        "total_nh": total_h * 1e9,
        "bondwire_series_ohm": series_ohm,
        "bondwire_q_reference": inductor_q(bondwire_h, series_ohm, bondwire_f_ref),
        "bondwire_q": bondwire_q,
        "bondwire_parallel_ohm": bondwire_parallel,
        "top_solved_pf": top_solved,
        "bottom_solved_pf": bottom_solved,
        "top_tt_pf": top_tt,
        "bottom_tt_pf": bottom_tt,
        "top_tt_mhz": code0["tt"],
        "bottom_tt_mhz": code255["tt"],
        "tuning_range_pf": tuning_range,
        "capbank_range_pf": capbank_range,
        "lsb_ff": lsb * 1e3,
        "capbank_off_ff": capbank_off * 1e3,
        "padding_low_parasitic_ff": padding["low"] * 1e3,
        "padding_high_parasitic_ff": padding["high"] * 1e3,
        "unit_on_ff": unit_on * 1e3,
        "unit_off_ff": unit_off * 1e3,
        "unit_ratio": unit_on / unit_off,
        "unit_mim_ff": unit_mim * 1e3,
        "unit_mim_um": unit_side,
        "padding_units": padding_units,
        "top_step_mhz": steps["top"],
        "bottom_step_mhz": steps["bottom"],
        "top_varactor_mhz": varactor_mhz["top"],
        "bottom_varactor_mhz": varactor_mhz["bottom"],
        "top_overlap_mhz": overlap["top"],
        "bottom_overlap_mhz": overlap["bottom"],
        "nominal_code": nominal,
        "tail_top_ma": tail_top * 1e3,
        "window_loss_ohm": window_loss,
        "window_tail_ma": window_tail * 1e3,
        "gm_ms": gm * 1e3,
        "drain_ma": drain * 1e3,
        "gm_over_id": gm_over_id,
        "current_density_ua_per_um": density * 1e6,
        "pair_width_needed_um": width_needed,
        "pair_width_um": fingers * finger_um,
        "pair_fingers": fingers,
        "pair_fingers_per_unit": fingers // units,
        "band_factor": band,
        "tt_band_factor": (code0["tt"] / code255["tt"]) ** 3,
        "varactor_spread": (kvco_max / kvco_min) / band,
        "varactor_slope_ff_per_v": slope["tt"][255] * 1e15,
        "varactor_code0_slope_ff_per_v": slope["tt"][0] * 1e15,
        "varactor_slope_min_ff_per_v": slope_min * 1e15,
        "varactor_slope_max_ff_per_v": slope_max * 1e15,
    }
    for c in CORNERS:
        values[f"{c}_cmim_factor"] = cmim[c]
        values[f"{c}_code0_mhz"] = code0[c]
        values[f"{c}_code255_mhz"] = code255[c]
        values[f"{c}_tail_ma"] = tail[c] * 1e3
        values[f"{c}_loss_ohm"] = loss[c]
        values[f"{c}_amplitude_v"] = amplitude[c]
        values[f"{c}_side_amplitude_v"] = amplitude[c] / 2
        values[f"{c}_efficiency"] = efficiency[c]
        values[f"{c}_code0_kvco_mhz_per_v"] = kvco_hz_per_v(code0[c] * 1e6, total_h, slope[c][0]) / 1e6
        values[f"{c}_code255_kvco_mhz_per_v"] = kvco_hz_per_v(code255[c] * 1e6, total_h, slope[c][255]) / 1e6
    for c in NOISE_CORNERS:
        values[f"{c}_signal_mw"] = amplitude[c] ** 2 / (2 * loss[c]) * 1e3
        values[f"{c}_dc_mw"] = dc[c] * 1e3
        values[f"{c}_leeson_dbc"] = leeson[c]
        values[f"{c}_fom_dbc"] = fom_dbc(leeson[c], f0, offset, dc[c])
    return Sizing(**values)


# DOCUMENT
def _table(header, rows):
    cells = [header] + [[str(cell) for cell in row] for row in rows]
    widths = [max(len(row[i]) for row in cells) for i in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in cells[1:]]
    lines.append(rule)
    return "\n".join(lines)


def _section(title, paragraphs, *tables, after=()):
    parts = [f"{title}\n{'-' * len(title)}"] + list(paragraphs) + list(tables) + list(after)
    return "\n\n".join(parts)


def render(params, sizing):
    s = sizing
    top_corner = params["tank"]["top_corner"]
    bottom_corner = params["tank"]["bottom_corner"]
    pair_corner = params["pair"]["sizing_corner"]
    margin = params["tank"]["model_margin_pct"]
    parasitic = params["capbank"]["parasitic_ff"]
    vctrl = f"{params['varactor']['vctrl_min']:.1f} to {params['varactor']['vctrl_max']:.1f} V"
    q_freq = params["tank"]["q_freq_ghz"]
    pn = params["phase_noise"]

    head = [
        ".. Generated by python3 -m tankcells.sizing from design/hbvco.toml. Do not edit.",
        "Hand sizing\n===========",
        "We size the tank, the capbank, the bias and the pair from the block parameters. The tank is solved "
        "from the corner ends, not from tt alone, and every figure in the tables below is checked against a hand "
        "calculation by the sizing tests.",
    ]

    tank = _section(
        "Tank",
        [f"The bondwire and the two pad-to-bank leads are in series, and the tank uses their sum. Code 0 at "
         f"{params['varactor']['vctrl_max']:.1f} V is solved at {top_corner} to reach the top limit, and code "
         f"255 at {params['varactor']['vctrl_min']:.1f} V at {bottom_corner} to reach the bottom limit, each "
         f"with {margin:g}% kept for model error. The cap_cmim factor of each corner is read from the kit's "
         f"capacitor corner file."],
        _table(["Quantity (differential)", "Value"], [
            ["bondwire inductance", f"{s.bondwire_nh:.3f} nH"],
            ["lead inductance, both leads", f"{s.lead_nh:.3f} nH"],
            ["tank inductance", f"{s.total_nh:.3f} nH"],
            ["bondwire series resistance", f"{s.bondwire_series_ohm:.4f} ohm"],
            [f"bondwire Q at {params['tank']['bondwire_q_freq_ghz']:g} GHz", f"{s.bondwire_q_reference:.1f}"],
            [f"bondwire Q at {q_freq:g} GHz", f"{s.bondwire_q:.1f}"],
            [f"bondwire parallel loss at {q_freq:g} GHz", f"{s.bondwire_parallel_ohm:.0f} ohm"],
            [f"C at code 0, {top_corner}", f"{s.top_solved_pf:.4f} pF"],
            ["C at code 0, tt", f"{s.top_tt_pf:.4f} pF"],
            [f"C at code 255, {bottom_corner}", f"{s.bottom_solved_pf:.4f} pF"],
            ["C at code 255, tt", f"{s.bottom_tt_pf:.4f} pF"],
            ["tuning range at tt", f"{s.tuning_range_pf:.4f} pF"],
        ]),
        _table(["Corner", "cap_cmim factor", "Code 0 (MHz)", "Code 255 (MHz)"], [
            [c, f"{getattr(s, f'{c}_cmim_factor'):.3f}", f"{getattr(s, f'{c}_code0_mhz'):.1f}",
             f"{getattr(s, f'{c}_code255_mhz'):.1f}"] for c in CORNERS
        ]),
        after=[f"These ends assume {parasitic['low']:g} to {parasitic['high']:g} fF of fixed capacitance outside "
               f"the capbank and varactor. The extracted cells with the Kvco note's stand-in sit at 6929.2 MHz "
               f"(code 0 at 1.0 V, ss) and 5036.2 MHz (code 255 at 0.2 V, ff), so coverage_bottom fails."],
    )

    capbank = _section(
        "Capbank",
        ["The capbank covers the tuning range less the varactor's large-signal range at code 255, in binary "
         "steps of one LSB. The always-on padding section fills what the parasitics, the capbank's off state "
         "and the varactor's capacitance at code 0 leave of code 0 at tt.",
         "A unit is a square cap_cmim on each side with a switch between them. On, the unit gives half of "
         "one MIM. Off, each MIM is in series with its switch node, whose capacitance to ground and across "
         "the switch, the fringe of the top plate over the bottom plate's margin and the bank's fixed "
         "capacitance to VSS are taken from the extracted bank (capbank note). The MIM is solved so that "
         "the on state less the off state is one LSB. The padding is drawn as whole unit pairs tied to VSS, "
         "the even count nearest the padding at the high parasitic estimate and at least two, until the "
         "block's extraction gives the real parasitics.",
         f"One LSB step and the varactor range of each end's code are converted to frequency at the tt band "
         f"ends, over {vctrl}. The overlap is the varactor range less one step."],
        _table(["Quantity (differential)", "Value"], [
            ["capbank range", f"{s.capbank_range_pf:.4f} pF"],
            ["LSB", f"{s.lsb_ff:.3f} fF"],
            ["capbank off capacitance", f"{s.capbank_off_ff:.1f} fF"],
            [f"padding with {parasitic['low']:g} fF of parasitics", f"{s.padding_low_parasitic_ff:.1f} fF"],
            [f"padding with {parasitic['high']:g} fF of parasitics", f"{s.padding_high_parasitic_ff:.1f} fF"],
            ["unit on state", f"{s.unit_on_ff:.3f} fF"],
            ["unit off state", f"{s.unit_off_ff:.3f} fF"],
            ["unit on/off ratio", f"{s.unit_ratio:.2f}"],
            ["unit cap_cmim, each side", f"{s.unit_mim_ff:.3f} fF"],
            ["unit cap_cmim side", f"{s.unit_mim_um:.3f} um"],
            [f"padding units at {parasitic['high']:g} fF", f"{s.padding_units}"],
        ]),
        _table(["Band end at tt", "LSB step (MHz)", "Varactor range (MHz)", "Overlap (MHz)"], [
            ["top, code 0", f"{s.top_step_mhz:.2f}", f"{s.top_varactor_mhz:.1f}", f"{s.top_overlap_mhz:.1f}"],
            ["bottom, code 255", f"{s.bottom_step_mhz:.2f}", f"{s.bottom_varactor_mhz:.1f}",
             f"{s.bottom_overlap_mhz:.1f}"],
        ]),
    )

    bias = _section(
        "Bias and amplitude",
        [f"The tail at BIAS {s.nominal_code} comes from the bias bench at each corner, in the table that "
         f"{TAIL_GENERATOR} writes. The NMOS-only pair switches the whole tail current, so the differential "
         f"amplitude is (2/pi) I R. R is the loaded parallel loss Q 2 pi f L at {q_freq:g} GHz. The efficiency "
         f"is the tank power V0^2/(2R) over the DC power I VDD, and the sizing refuses any corner above 100%."],
        _table(["Corner", "Tail (mA)", "Loaded Q", "Parallel loss (ohm)", "Differential (V)", "Per side (V)",
                "Efficiency (%)"], [
            [c, f"{getattr(s, f'{c}_tail_ma'):.2f}", f"{params['tank']['loaded_q'][c]:g}",
             f"{getattr(s, f'{c}_loss_ohm'):.0f}", f"{getattr(s, f'{c}_amplitude_v'):.3f}",
             f"{getattr(s, f'{c}_side_amplitude_v'):.3f}", f"{100 * getattr(s, f'{c}_efficiency'):.1f}"]
            for c in CORNERS
        ]),
        _table(["Quantity", "Value"], [
            ["largest tail, top code at any corner", f"{s.tail_top_ma:.2f} mA"],
            [f"loss at {pair_corner} and {params['tank']['f_bottom_limit_mhz']:g} MHz", f"{s.window_loss_ohm:.0f} ohm"],
            [f"least tail for {params['divider']['div_drive_v']:g} V per side there", f"{s.window_tail_ma:.2f} mA"],
        ]),
    )

    pair = _section(
        "Pair",
        [f"Each pair transistor carries half the least tail that gives the divider its drive at "
         f"{pair_corner} at the bottom limit of the band, and needs gm = {params['pair']['startup_margin']:g} x 2/R "
         f"there, with R the loss at that frequency. The current density at that gm/Id comes from "
         f"the kit's sg13_lv_nmos at {pair_corner}, swept by {GMID_GENERATOR}. The width is rounded up to "
         f"whole fingers, with an even count in each of the {params['pair']['units_per_device']} units "
         f"of a device. The swept device has its source at VSS, while the pair's source sits at the tail node, "
         f"so the finger width leaves room for the body effect, and the sizing tests hold the drawn width's gm "
         f"at that point."],
        _table(["Quantity (per device)", "Value"], [
            ["gm", f"{s.gm_ms:.2f} mS"],
            ["drain current", f"{s.drain_ma:.3f} mA"],
            ["gm/Id", f"{s.gm_over_id:.2f} 1/V"],
            ["current density", f"{s.current_density_ua_per_um:.2f} uA/um"],
            ["width needed", f"{s.pair_width_needed_um:.2f} um"],
            ["width drawn", f"{s.pair_width_um:g} um"],
            ["fingers", f"{s.pair_fingers}"],
            ["fingers per unit", f"{s.pair_fingers_per_unit}"],
        ]),
    )

    kvco = _section(
        "Kvco",
        [f"Kvco = (f/2C) dC/dV grows as f cubed. The band factor is the cube of the highest code 0 frequency "
         f"over the lowest code 255 frequency of all corners. The ratio of the {params['kvco']['min_mhz_per_v']:g} to "
         f"{params['kvco']['max_mhz_per_v']:g} MHz/V window, divided by the band factor, is the spread left for "
         f"the varactor's large-signal slope, and the slope window is the dC/dV that keeps both band ends "
         f"inside the Kvco window. The slopes below use the varactor's large-signal range over {vctrl} at codes "
         f"0 and 255 at each corner, from the Kvco study's table that {VARACTOR_GENERATOR} writes. The varactor "
         f"groups that the capbank MSBs switch give the two codes their own slopes."],
        _table(["Quantity", "Value"], [
            ["band factor over the corners", f"{s.band_factor:.3f}"],
            ["band factor at tt", f"{s.tt_band_factor:.3f}"],
            ["slope spread left for the varactor", f"{s.varactor_spread:.3f}"],
            ["varactor slope window", f"{s.varactor_slope_min_ff_per_v:.1f} to {s.varactor_slope_max_ff_per_v:.1f} fF/V"],
            ["varactor mean slope at code 0, tt", f"{s.varactor_code0_slope_ff_per_v:.1f} fF/V"],
            ["varactor mean slope at code 255, tt", f"{s.varactor_slope_ff_per_v:.1f} fF/V"],
        ]),
        _table(["Corner", "Code 0 (MHz/V)", "Code 255 (MHz/V)"], [
            [c, f"{getattr(s, f'{c}_code0_kvco_mhz_per_v'):.0f}", f"{getattr(s, f'{c}_code255_kvco_mhz_per_v'):.0f}"]
            for c in CORNERS
        ]),
        after=["These slopes use the earlier 1 um varactor on the default model at the band ends above. The Kvco "
               "note gives the built cells' slopes, which fall under 100 MHz/V at ss, code 255, near 1.0 V."],
    )

    noise = _section(
        "Phase noise",
        [f"The Leeson estimate is L = 10 log10[(2FkT/Ps)(1 + (f0/(2 Q df))^2)] with Ps = V0^2/(2R), at "
         f"{pn['offset_hz'] / 1e6:g} MHz from {pn['f0_ghz']:g} GHz with F = {pn['noise_factor']:g}. The FOM "
         f"is L - 20 log10(f0/df) + 10 log10(Pdc/1 mW) with Pdc = I VDD. We expect silicon to lie 10 dB or "
         f"more above these figures."],
        _table(["Corner", "Ps (mW)", "Pdc (mW)", "L (dBc/Hz)", "FOM (dBc/Hz)"], [
            [c, f"{getattr(s, f'{c}_signal_mw'):.3f}", f"{getattr(s, f'{c}_dc_mw'):.2f}",
             f"{getattr(s, f'{c}_leeson_dbc'):.1f}", f"{getattr(s, f'{c}_fom_dbc'):.1f}"]
            for c in NOISE_CORNERS
        ]),
    )

    return "\n\n".join(head + [tank, capbank, bias, pair, kvco, noise]) + "\n"


def render_tank(sizing):
    """Bondwire and lead of each side as bench parameters, the leads in series between bondwire and pad."""
    s = sizing
    return "\n".join([
        "* Generated by python3 -m tankcells.sizing from design/hbvco.toml, do not edit",
        f".param lbond={s.bondwire_nh / 2:.6g}n",
        f".param rbond={s.bondwire_series_ohm / 2:.6g}",
        f".param llead={s.lead_nh / 2:.6g}n",
        "",
    ])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tankcells.sizing")
    parser.add_argument("--check", action="store_true",
                        help="fail if doc/sizing.rst or benches/tank.spice differs from a fresh render")
    args = parser.parse_args(argv)

    try:
        params = load(PARAMETERS)
        sized = size(params)
        outputs = {DOC: render(params, sized), TANK: render_tank(sized)}
    except SizingError as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1

    if args.check:
        for path, text in outputs.items():
            if not path.is_file():
                print(f"sizing: {path} is missing, run python3 -m tankcells.sizing", file=sys.stderr)
                return 1
            if path.read_text() != text:
                print(f"sizing: {path} differs from a fresh render, run python3 -m tankcells.sizing", file=sys.stderr)
                return 1
        return 0

    for path, text in outputs.items():
        path.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
