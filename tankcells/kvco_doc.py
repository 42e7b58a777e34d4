import math
import sys
from pathlib import Path

from tankcells import codes, kvco, kvco_study, sizing

ROOT = Path(__file__).resolve().parent.parent
DOC = ROOT / "doc" / "kvco_study.rst"
TABLE = ROOT / "design" / "varactor_ls.csv"
GENERATOR = "python3 -m tankcells.kvco_doc"
AIM = (110.0, 360.0)
RAMP_TOLERANCE_PCT = 5.0
EDGE_TOLERANCE_PCT = 2.0


class ReportError(RuntimeError):
    pass


def _table(rows):
    widths = [max(len(str(row[i])) for row in rows) for i in range(len(rows[0]))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(rows[0], widths)).rstrip(), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows[1:]]
    return "\n".join(lines + [rule])


def _point(points, corner, code, vctrl):
    found = [point for point in points
             if point["corner"] == corner and point["code"] == code and math.isclose(point["vctrl"], vctrl)]
    if len(found) != 1:
        raise ReportError(f"the study holds {len(found)} points for {corner}, code {code}, {vctrl:g} V")
    return found[0]


def capacitance_ff(frequency_mhz, inductance_nh):
    return 1e3 * sizing.tank_capacitance_pf(frequency_mhz * 1e6, inductance_nh * 1e-9)


# COMPARISONS
def ramp_differences(points, ramp):
    """Stepped and ramped local Kvco of the ramp's code and corner, and their difference in percent."""
    stepped = {(row["v_low"], row["v_high"]): row["kvco"] for row in kvco_study.slopes(points)
               if row["corner"] == ramp["corner"] and row["code"] == ramp["code"]}
    ramped = kvco.local_slopes([tuple(point) for point in ramp["points"]])
    if len(ramped) != len(stepped):
        raise ReportError(f"the ramp gives {len(ramped)} steps, the study {len(stepped)}")
    rows = []
    for low, high, slope in ramped:
        reference = stepped.get((low, high))
        if reference is None:
            raise ReportError(f"the study has no step from {low:g} to {high:g} V")
        if reference == 0:
            raise ReportError(f"the study's slope from {low:g} to {high:g} V is zero, so no difference in percent")
        rows.append((low, high, reference, slope, 100 * (slope / reference - 1)))
    return rows


def varactor_table(points, budget, inductance_nh, corners=None):
    """Large-signal capacitance of the varactor at code 0 and its range at codes 0 and 255, by corner."""
    vctrl = sorted({point["vctrl"] for point in points})
    corners = corners or _corners(points)
    rows = {}
    for corner in corners:
        def tank(code, volts):
            return capacitance_ff(_point(points, corner, code, volts)["frequency_mhz"], inductance_nh)
        rows[corner] = {"code0_range_ff": tank(0, vctrl[0]) - tank(0, vctrl[-1]),
                        "code255_range_ff": tank(255, vctrl[0]) - tank(255, vctrl[-1])}
        without = (budget or {}).get(f"top_{corner}_without_varactor")
        if without is not None:
            rows[corner]["code0_ff"] = tank(0, vctrl[-1]) - capacitance_ff(without["frequency_mhz"], inductance_nh)
    return rows


def _corners(points):
    return [corner for corner in kvco_study.CORNERS if any(point["corner"] == corner for point in points)]


def _not_run(title, what):
    return [title, "-" * len(title), "", f"Not run on this design: {what}.", ""]


# DOCUMENT
def _slopes_section(points, design):
    low, high = (sizing.number(design, f"kvco.{key}_mhz_per_v") for key in ("min", "max"))
    rows = kvco_study.slopes(points)
    table = [["Corner", "Code", "f at 0.2 V (MHz)", "f at 1.0 V (MHz)", "Lowest (MHz/V)", "at (V)",
              "Highest (MHz/V)", "at (V)"]]
    for corner in _corners(points):
        for code in sorted({row["code"] for row in rows}):
            mine = [row for row in rows if row["corner"] == corner and row["code"] == code]
            least, most = kvco.extremes(mine)
            vctrl = [point["vctrl"] for point in points if point["corner"] == corner and point["code"] == code]
            table.append([corner, code, f"{_point(points, corner, code, min(vctrl))['frequency_mhz']:.1f}",
                          f"{_point(points, corner, code, max(vctrl))['frequency_mhz']:.1f}",
                          f"{least['kvco']:.0f}", f"{least['v_low']:.1f} to {least['v_high']:.1f}",
                          f"{most['kvco']:.0f}", f"{most['v_low']:.1f} to {most['v_high']:.1f}"])
    lines = ["Local Kvco", "----------", "", _table(table), ""]

    steps = sorted({(row["v_low"], row["v_high"]) for row in rows})
    every = [["Corner", "Code", *(f"{a:.1f}" for a, _ in steps)]]
    for corner in _corners(points):
        for code in sorted({row["code"] for row in rows}):
            slope = {(row["v_low"], row["v_high"]): row["kvco"] for row in rows
                     if row["corner"] == corner and row["code"] == code}
            every.append([corner, code, *(f"{slope[step]:.0f}" for step in steps)])
    lines += ["Each column is the slope of the 0.1 V step that starts at the voltage in its heading, in MHz/V.",
              "", _table(every), ""]

    misses = kvco.outside(rows, low, high)
    near = [row for row in kvco.outside(rows, *AIM) if row not in misses]
    lines += [f"Points outside the specification's {low:g} to {high:g} MHz/V: {len(misses)}. Points inside it but "
              f"outside the aim of {AIM[0]:g} to {AIM[1]:g} MHz/V: {len(near)}.", ""]
    if misses or near:
        listed = [["Corner", "Code", "Step (V)", "Kvco (MHz/V)", "Outside"]]
        listed += [[row["corner"], row["code"], f"{row['v_low']:.1f} to {row['v_high']:.1f}",
                    f"{row['kvco']:.0f}", "specification" if row in misses else "aim"] for row in misses + near]
        lines += [_table(listed), ""]

    rating = kvco_study.RATING_V
    voltages = [["Corner", "Pair gate-drain (V)", "Pair gate-source (V)", "Capbank switch (V)",
                 "Varactor gate-well low (V)", "Varactor gate-well high (V)", "Amplitude (V)"]]
    for corner in _corners(points):
        mine = [point for point in points if point["corner"] == corner]
        voltages.append([corner, f"{max(p['vgd_max_v'] for p in mine):.3f}",
                         f"{max(p['vgs_max_v'] for p in mine):.3f}", f"{max(p['switch_max_v'] for p in mine):.3f}",
                         f"{min(p['gate_low_v'] for p in mine):.3f}", f"{max(p['gate_high_v'] for p in mine):.3f}",
                         f"{min(p['amplitude_v'] for p in mine):.2f} to {max(p['amplitude_v'] for p in mine):.2f}"])
    worst = max(kvco_study.worst_voltage(point) for point in points)
    lines += ["Device voltages at BIAS 4", "-------------------------", "",
              f"The largest of each over every studied code and VCTRL, the whole run included. The rating is "
              f"{rating:g} V. The amplitude is differential, peak.", "", _table(voltages), "",
              f"The largest voltage of any device is {worst:.3f} V, "
              f"{'within' if worst <= rating else 'past'} the rating.", ""]
    return lines


def _codes_section(bias_runs):
    rating = kvco_study.RATING_V
    code_rows = [["Corner", *(f"BIAS {bias}" for bias in range(8)), "Highest code within the rating"]]
    for corner in _corners(bias_runs):
        worst_by_code = [max(kvco_study.worst_voltage(row) for row in bias_runs
                             if row["corner"] == corner and row["bias"] == bias) for bias in range(8)]
        highest = codes.highest_within_rating(worst_by_code, rating)
        code_rows.append([corner, *(f"{value:.2f}" for value in worst_by_code),
                          "none, a miss" if highest is None else str(highest)])
    return ["BIAS codes at the band top", "--------------------------", "",
            "The largest voltage of the pair, the varactor gates and the capbank switches, at code 0 and "
            "VCTRL 0.2 and 1.0 V, for each BIAS code, in V.", "", _table(code_rows), ""]


def _ends_section(points, budget, design, inductance):
    vctrl = sorted({point["vctrl"] for point in points})
    margin = sizing.number(design, "tank.model_margin_pct") / 100
    top_target = sizing.number(design, "tank.f_top_limit_mhz") * (1 + margin)
    bottom_target = sizing.number(design, "tank.f_bottom_limit_mhz") / (1 + margin)
    rows = [["Quantity", "Value"]]
    if any(point["corner"] == "ss" for point in points):
        top = _point(points, "ss", 0, vctrl[-1])["frequency_mhz"]
        full = capacitance_ff(top, inductance)
        rows += [["code 0 at 1.0 V, ss", f"{top:.1f} MHz"],
                 ["aim with the model margin", f"{top_target:.1f} MHz or more"],
                 ["tank capacitance there", f"{full:.1f} fF"],
                 ["capacitance the aim allows", f"{capacitance_ff(top_target, inductance):.1f} fF"]]
        if budget:
            without_varactor = capacitance_ff(budget["top_ss_without_varactor"]["frequency_mhz"], inductance)
            without_cells = capacitance_ff(budget["top_ss_without_cells"]["frequency_mhz"], inductance)
            rows += [["varactor at code 0 and 1.0 V, ss", f"{full - without_varactor:.1f} fF"],
                     ["capbank at code 0, ss", f"{without_varactor - without_cells:.1f} fF"],
                     ["pair, stand-in and leads, ss", f"{without_cells:.1f} fF"]]
    if any(point["corner"] == "ff" for point in points):
        bottom = _point(points, "ff", 255, vctrl[0])["frequency_mhz"]
        rows += [["code 255 at 0.2 V, ff", f"{bottom:.1f} MHz"],
                 ["aim with the model margin", f"{bottom_target:.1f} MHz or less"]]
    return ["Band ends", "---------", "",
            "Capacitances are differential, from the frequency and the tank inductance, with each cell taken "
            "out of the deck in turn.", "", _table(rows), ""]


def _quality_section(quality):
    frequency = quality["frequency_ghz"]
    table = [["Netlist", "Groups", "Model", "Q at 0.2 V", "Q at 1.0 V", "Least Q", "at (V)", "C at 0.2 V (fF)",
              "C at 1.0 V (fF)"]]
    for run in quality["varactor"]:
        points = sorted(run["points"], key=lambda point: point["vctrl"])
        least = min(points, key=lambda point: point["q"])
        table.append([run["netlist"], "all" if run["enabled"] else "code 0", "RF" if run["rf"] else "default",
                      f"{points[0]['q']:.1f}", f"{points[-1]['q']:.1f}", f"{least['q']:.1f}", f"{least['vctrl']:.1f}",
                      f"{points[0]['c_ff']:.1f}", f"{points[-1]['c_ff']:.1f}"])
    tank = [["Code", "VCTRL (V)", "Model", "Resonance (MHz)", "Peak (ohm)", "Loaded Q"]]
    tank += [[run["code"], f"{run['vctrl']:.1f}", "RF" if run["rf"] else "default", f"{run['resonance_mhz']:.1f}",
              f"{run['peak_ohm']:.1f}", f"{run['q']:.1f}"] for run in quality["tank"]]
    return ["Varactor and tank Q", "-------------------", "",
            f"The varactor alone at ss, differential, from one .ac point at {frequency:g} GHz at each VCTRL step, with "
            f"CAP[7] and CAP[6] low (code 0) or high (all groups). The model is the kit's RF model (rfmode=1) or its "
            f"default (rfmode=0).", "", _table(table), "",
            "The tank at ss with the tail at zero, from the half-power width of its differential impedance.", "",
            _table(tank), ""]


def _ramp_section(points, ramp):
    vctrl = sorted({point["vctrl"] for point in points})
    compared = ramp_differences(points, ramp)
    ramp_rows = [["Step (V)", "Stepped (MHz/V)", "Ramped (MHz/V)", "Difference (%)"]]
    ramp_rows += [[f"{a:.1f} to {b:.1f}", f"{s:.1f}", f"{r:.1f}", f"{d:+.1f}"] for a, b, s, r, d in compared]
    largest = max(abs(row[4]) for row in compared)
    return compared, ["Stepped against ramped", "----------------------", "",
                      f"Code {ramp['code']} at {ramp['corner']}, VCTRL ramped from {vctrl[0] - ramp['margin_v']:g} to "
                      f"{vctrl[-1] + ramp['margin_v']:g} V over {ramp['ramp_ns']:.0f} ns after a hold of "
                      f"{ramp['hold_ns']:g} ns, a rate of {vctrl[-1] - vctrl[0]:g} V in {kvco_study.RAMP_TAUS:g} of "
                      f"the longest gate time constant. The ramp's frequency at each point is a straight-line fit to "
                      f"the cycles within 10 mV of it.", "", _table(ramp_rows), "",
                      f"The largest difference is {largest:.1f}%, "
                      f"{'within' if largest <= RAMP_TOLERANCE_PCT else 'past'} the {RAMP_TOLERANCE_PCT:g}% that "
                      f"the comparison allows.", ""]


def _edge_section(points, edge):
    vctrl = sorted({point["vctrl"] for point in points})
    check, small = edge["edge"], edge["small_signal"]
    tails = ", ".join(f"{run['tail_ma']:g}" for run in check["runs"])
    large_mean = (_point(points, small["corner"], small["code"], vctrl[-1])["frequency_mhz"]
                  - _point(points, small["corner"], small["code"], vctrl[0])["frequency_mhz"]) / (vctrl[-1] - vctrl[0])
    edge_rows = [["Quantity", "Value"],
                 ["bench tail", f"{check['edge']['tail_ma']:g} mA"],
                 ["differential amplitude", f"{check['edge']['amplitude_v']:.3f} V"],
                 ["zero-crossing frequency", f"{check['edge']['frequency_mhz']:.1f} MHz"],
                 [".ac resonance of the tank impedance", f"{check['edge']['resonance_mhz']:.1f} MHz"],
                 ["difference", f"{check['difference_pct']:+.2f}%"],
                 ["mean Kvco from the .ac resonance", f"{small['kvco_mhz_per_v']:.1f} MHz/V"],
                 ["(f/2C) dC/dV from the .ac capacitance", f"{small['formula_mhz_per_v']:.1f} MHz/V"],
                 ["mean Kvco of the large-signal study", f"{large_mean:.1f} MHz/V"]]
    return check, ["Small-signal check", "------------------", "",
                   f"Code {check['code']} at {check['corner']} and {check['vctrl']:g} V with the tail from a bench "
                   f"current source, at the smallest tail of {tails} mA that oscillates. The mean Kvco compares the "
                   f"two ends of 0.2 to 1.0 V at code {small['code']} with the same tail. The difference of "
                   f"{abs(check['difference_pct']):.2f}% is "
                   f"{'within' if abs(check['difference_pct']) <= EDGE_TOLERANCE_PCT else 'past'} the "
                   f"{EDGE_TOLERANCE_PCT:g}% that the check allows.", "", _table(edge_rows), ""]


def _fm_section(fm):
    fm_rows = [["Node", "Sensitivity (MHz/V)"]]
    fm_rows += [[name, f"{value:.1f}"] for name, value in fm["sensitivity_mhz_per_v"].items()]
    return ["Following groups at 5.0 GHz", "---------------------------", "",
            f"Code {fm['code']} at {fm['corner']} and {fm['vctrl']:g} V, at {fm['frequency_mhz']:.1f} MHz, on the "
            f"committed netlists. A group's sensitivity moves both of its gate resistors' far ends together by "
            f"+-{fm['nudge_v']:g} V. A well's moves the source, drain and well of its devices.", "",
            _table(fm_rows), ""]


def render(parts, design):
    """The report of the parts that ran, the study always among them."""
    sized = sizing.size(design)
    if "study" not in parts:
        raise ReportError("the study part has not run")
    points = parts["study"]
    studied = ", ".join(_corners(points))
    lines = [f".. Generated by {GENERATOR} from the runs of python3 -m tankcells.kvco_study. Do not edit.", "",
             "Large-signal Kvco study", "=======================", "",
             f"Every point is one transient of the tank at {studied} with the extracted pair, capbank, varactor and "
             "bias cells of signoff's last pex run, on the kit's RF model, with the bondwire, its leads and BIAS 4, "
             "started from the operating point at its VCTRL. The frequency comes from the rising zero crossings of a "
             "10 ns window that opens three gate time constants after the kick. The pads, routes and buffers are "
             "not drawn yet, so an ideal capacitor and resistor, the same at every corner, stand in for them.", ""]
    lines += _slopes_section(points, design)
    lines += _codes_section(parts["codes"]) if "codes" in parts else _not_run(
        "BIAS codes at the band top", "every BIAS code at code 0 and both VCTRL ends")
    lines += _ends_section(points, parts.get("budget"), design, sized.total_nh)
    measured = varactor_table(points, parts.get("budget"), sized.total_nh)
    varactor_rows = [["Corner", "Code 0 at 1.0 V (fF)", "Range at code 0 (fF)", "Range at code 255 (fF)"]]
    for corner, row in measured.items():
        varactor_rows.append([corner, f"{row['code0_ff']:.1f}" if "code0_ff" in row else "not run",
                              f"{row['code0_range_ff']:.1f}", f"{row['code255_range_ff']:.1f}"])
    lines += ["Varactor", "--------", "",
              "The varactor's large-signal capacitance at code 0 and 1.0 V, and its range from 0.2 to 1.0 V, from "
              "the tank capacitance.", "", _table(varactor_rows), ""]
    lines += _quality_section(parts["quality"]) if "quality" in parts else _not_run(
        "Varactor and tank Q", "the .ac of the varactor and the tank")
    compared = check = None
    if "ramp" in parts:
        compared, section = _ramp_section(points, parts["ramp"])
        lines += section
    else:
        lines += _not_run("Stepped against ramped", "the VCTRL ramp")
    if "edge" in parts:
        check, section = _edge_section(points, parts["edge"])
        lines += section
    else:
        lines += _not_run("Small-signal check", "the edge of oscillation and the small-signal Kvco")
    lines += _fm_section(parts["fm"]) if "fm" in parts else _not_run(
        "Following groups at 5.0 GHz", "the FM sensitivity of each following group")
    return "\n".join(lines), compared, check, measured


def write_table(measured, path=TABLE):
    lines = [f"# Generated by {GENERATOR} from the runs of python3 -m tankcells.kvco_study. Do not edit.",
             "corner,code0_ff,code0_range_ff,code255_range_ff"]
    for corner, row in measured.items():
        if "code0_ff" not in row:
            raise ReportError(f"no varactor capacitance at code 0 for {corner}")
        lines.append(f"{corner},{row['code0_ff']:.2f},{row['code0_range_ff']:.2f},{row['code255_range_ff']:.2f}")
    path.write_text("\n".join(lines) + "\n")


def _percent(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ReportError(f"{name} is {value!r}, not a number")
    return value


def failures(compared, check):
    """Comparisons past their tolerance or not finite, as messages, of the ramp and edge checks that ran."""
    found = []
    if compared is not None:
        if not compared:
            raise ReportError("no step of the ramp to compare")
        ramp = [(row[0], row[1], _percent(row[4], f"the ramp difference from {row[0]:g} to {row[1]:g} V"))
                for row in compared]
        found += [f"the ramp difference from {low:g} to {high:g} V is not a finite number"
                  for low, high, value in ramp if not math.isfinite(value)]
        finite = [abs(value) for _, _, value in ramp if math.isfinite(value)]
        if finite and max(finite) > RAMP_TOLERANCE_PCT:
            found.append("the ramp differs from the steps by more than the tolerance")
    if check is not None:
        edge = _percent(check.get("difference_pct"), "the edge difference")
        if not math.isfinite(edge):
            found.append("the edge difference is not a finite number")
        elif abs(edge) > EDGE_TOLERANCE_PCT:
            found.append("the edge frequency differs from the .ac resonance by more than the tolerance")
    return found


def main():
    design = sizing.load(sizing.PARAMETERS)
    try:
        parts = {part: kvco_study.read_part(part) for part in kvco_study.PARTS
                 if (kvco_study.RUNS / f"{part}.json").is_file()}
        text, compared, check, measured = render(parts, design)
        failed = failures(compared, check)
    except (ReportError, kvco_study.StudyError, kvco.KvcoError, codes.CodeError, KeyError) as error:
        sys.exit(f"kvco report: {error}")
    DOC.write_text(text)
    print(f"wrote {DOC}")
    # Keep the sizing's table until every corner has run, since the sizing reads each of them
    if set(measured) == set(kvco_study.CORNERS) and all("code0_ff" in row for row in measured.values()):
        write_table(measured)
        print(f"wrote {TABLE}")
    else:
        print(f"kept {TABLE}, the study ran at {', '.join(measured)} only")
    if failed:
        sys.exit("kvco report: " + ", ".join(failed))


if __name__ == "__main__":
    main()
