import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from spice_runs import figures, run_folder, start

DECK = Path("benches/capmono.sp")
POST = Path("benches/capmono.py")
CASES = Path(__file__).resolve().parent / "cases"
IDEAL = CASES / "capbank_ideal.spice"
FIGURE = re.compile(r"^\s*([a-z_0-9]+)\s*=\s*([-+0-9.eE]+)\s*$")
FREQUENCY_HZ = 5e9


def post(*arguments, folder=None):
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, str(POST), *map(str, arguments)],
                          env=environment, capture_output=True, text=True)


def read(result):
    assert result.returncode == 0, result.stderr
    return figures(result.stdout)


def refused(result):
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1
    assert result.stderr.startswith("capmono: ")


# CONSTRUCTED TABLES
def bank(steps, first=100.0):
    capacitance = [first]
    for step in steps:
        capacitance.append(capacitance[-1] + step)
    return capacitance


def unit_steps(changed):
    # keep the total at 255 fF by the step at code 150
    steps = [1.0] * 255
    for code, step in changed.items():
        steps[code] = step
    steps[150] += 255 - sum(steps)
    return steps


def write_table(path, capacitance, header="code c_ff q"):
    lines = [header] + [f"{code} {value!r} 50.0" for code, value in enumerate(capacitance)]
    path.write_text("\n".join(lines) + "\n")
    return path


def edited(path, old, new):
    text = path.read_text()
    if old not in text:
        raise AssertionError(f"table has no {old!r}")
    path.write_text(text.replace(old, new))
    return path


def binary(msb):
    weights = [2 ** bit for bit in range(7)] + [msb]
    return [100.0 + sum(weight for bit, weight in enumerate(weights) if code >> bit & 1) for code in range(256)]


def test_monotonic_bank(tmp_path):
    values = read(post(write_table(tmp_path / "capmono.txt", bank([1.0] * 255))))
    assert values["min_step_lsb"] == pytest.approx(1.0)
    assert values["min_step_ff"] == pytest.approx(1.0)
    assert values["c_code0_ff"] == 100.0
    assert values["c_code255_ff"] == 355.0
    assert values["lsb_ff"] == pytest.approx(1.0)
    assert values["q_code0"] == values["q_code255"] == 50.0


def test_every_figure_is_printed(tmp_path):
    result = post(write_table(tmp_path / "capmono.txt", bank([1.0] * 255)))
    names = [FIGURE.match(line).group(1) for line in result.stdout.splitlines()]
    assert names == ["min_step_lsb", "min_step_ff", "min_step_code", "c_code0_ff", "c_code255_ff",
                     "lsb_ff", "q_code0", "q_code255"]


def test_carry_error_at_the_msb(tmp_path):
    values = read(post(write_table(tmp_path / "capmono.txt", binary(126.5))))
    assert values["min_step_code"] == 127
    assert values["min_step_ff"] == pytest.approx(-0.5)
    assert values["min_step_lsb"] == pytest.approx(-0.5 / (253.5 / 255), rel=1e-5)


@pytest.mark.parametrize("low, high, code", [(0.3, 0.5, 20), (0.5, 0.3, 200)])
def test_least_of_two_small_steps_in_either_order(tmp_path, low, high, code):
    capacitance = bank(unit_steps({20: low, 200: high}))
    values = read(post(write_table(tmp_path / "capmono.txt", capacitance)))
    assert values["min_step_code"] == code
    assert values["min_step_lsb"] == pytest.approx(0.3, rel=1e-5)


def test_step_just_below_zero_reads_negative(tmp_path):
    values = read(post(write_table(tmp_path / "capmono.txt", bank(unit_steps({90: -0.01})))))
    assert values["min_step_code"] == 90
    assert values["min_step_lsb"] < 0
    assert values["min_step_lsb"] == pytest.approx(-0.01, rel=1e-4)


def test_step_at_zero_reads_zero(tmp_path):
    values = read(post(write_table(tmp_path / "capmono.txt", bank(unit_steps({90: 0.0})))))
    assert values["min_step_code"] == 90
    assert values["min_step_lsb"] == 0


def test_table_from_the_run_folder(tmp_path):
    write_table(tmp_path / "capmono.txt", bank([1.0] * 255))
    assert read(post(folder=tmp_path))["c_code255_ff"] == 355.0


# BAD TABLES
def test_missing_table_fails(tmp_path):
    refused(post(tmp_path / "capmono.txt"))


def test_missing_run_folder_and_argument_fails():
    refused(post())


def test_garbled_line_fails(tmp_path):
    path = write_table(tmp_path / "capmono.txt", bank([1.0] * 255))
    refused(post(edited(path, "\n12 112.0 50.0\n", "\n12 112.0x 50.0\n")))


def test_missing_column_fails(tmp_path):
    path = write_table(tmp_path / "capmono.txt", bank([1.0] * 255))
    refused(post(edited(path, "\n12 112.0 50.0\n", "\n12 112.0\n")))


def test_wrong_header_fails(tmp_path):
    refused(post(write_table(tmp_path / "capmono.txt", bank([1.0] * 255), header="code c_ff g_s")))


@pytest.mark.parametrize("rows", [255, 257])
def test_wrong_number_of_codes_fails(tmp_path, rows):
    refused(post(write_table(tmp_path / "capmono.txt", bank([1.0] * (rows - 1)))))


def test_codes_out_of_order_fail(tmp_path):
    path = write_table(tmp_path / "capmono.txt", bank([1.0] * 255))
    refused(post(edited(path, "\n12 112.0 50.0\n13 113.0 50.0\n", "\n13 113.0 50.0\n12 112.0 50.0\n")))


@pytest.mark.parametrize("value", ["nan", "inf"])
def test_value_not_finite_fails(tmp_path, value):
    path = write_table(tmp_path / "capmono.txt", bank([1.0] * 255))
    refused(post(edited(path, "\n40 140.0 50.0\n", f"\n40 {value} 50.0\n")))


def test_no_span_fails(tmp_path):
    refused(post(write_table(tmp_path / "capmono.txt", bank([1.0] * 254 + [-254.0]))))


def test_falling_bank_fails(tmp_path):
    refused(post(write_table(tmp_path / "capmono.txt", bank([-1.0] * 255))))


def test_least_span_passes(tmp_path):
    values = read(post(write_table(tmp_path / "capmono.txt", bank([1.0] * 254 + [-253.999]))))
    assert values["lsb_ff"] > 0
    assert values["min_step_code"] == 254


# END TO END ON IDEAL STAND-INS
def stand_in():
    line = next(line for line in IDEAL.read_text().splitlines() if line.startswith(".param"))
    return {name: float(value) for name, value in re.findall(r"(\w+)=(\S+)", line)}


def hand_admittance(code, msb):
    values = stand_in()
    omega = 2 * math.pi * FREQUENCY_HZ
    admittance = 1j * omega * values["cf"]
    for bit in range(8):
        capacitance = (msb if bit == 7 else 2 ** bit) * values["cu"]
        switch = values["ron"] if code >> bit & 1 else values["roff"]
        admittance += 1 / (switch + 1 / (1j * omega * capacitance))
    return admittance


def hand_capacitance_ff(code, msb=128):
    return 1e15 * hand_admittance(code, msb).imag / (2 * math.pi * FREQUENCY_HZ)


def hand_q(code, msb=128):
    admittance = hand_admittance(code, msb)
    return admittance.imag / admittance.real


def prepare(folder, netlist):
    folder.mkdir()
    run_folder(folder)
    text = DECK.read_text()
    if "netlist/capbank.spice" not in text:
        raise AssertionError("deck does not include netlist/capbank.spice")
    (folder / "capmono.sp").write_text(text.replace("netlist/capbank.spice", str(netlist.resolve())))


def with_msb(path, msb):
    text = IDEAL.read_text()
    if " msb=128 " not in text:
        raise AssertionError("stand-in has no msb=128")
    path.write_text(text.replace(" msb=128 ", f" msb={msb} "))
    return path


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    root = tmp_path_factory.mktemp("capmono")
    netlists = {
        "ideal": IDEAL,
        "carry_down": with_msb(root / "capbank_msb_down.spice", 126.5),
        "carry_up": with_msb(root / "capbank_msb_up.spice", 127.5),
        "switches": CASES / "capbank_sw.spice",
        "no_netlist": root / "missing.spice",
    }
    started = {}
    for name, netlist in netlists.items():
        prepare(root / name, netlist)
        started[name] = start(root / name, "capmono.sp")
    results = {}
    for name, process in started.items():
        output, _ = process.communicate()
        results[name] = (process.returncode, output, post(folder=root / name))
    return results


def test_deck_runs_and_prints_no_figures(runs):
    code, output, result = runs["ideal"]
    assert code == 0, output[-2000:]
    assert figures(output) == {}
    read(result)


def test_end_capacitances_against_hand_sums(runs):
    values = read(runs["ideal"][2])
    parameters = stand_in()
    assert values["c_code0_ff"] == pytest.approx(1e15 * parameters["cf"], rel=0.01)
    assert values["c_code255_ff"] == pytest.approx(1e15 * (parameters["cf"] + 255 * parameters["cu"]), rel=0.01)
    assert values["lsb_ff"] == pytest.approx(1e15 * parameters["cu"], rel=0.01)


def test_q_against_hand_values(runs):
    values = read(runs["ideal"][2])
    assert values["q_code0"] == pytest.approx(hand_q(0), rel=0.01)
    assert values["q_code255"] == pytest.approx(hand_q(255), rel=0.01)


def test_least_step_of_the_ideal_bank_at_the_msb(runs):
    values = read(runs["ideal"][2])
    steps = [hand_capacitance_ff(code + 1) - hand_capacitance_ff(code) for code in range(255)]
    assert values["min_step_code"] == 127
    assert values["min_step_ff"] == pytest.approx(min(steps), rel=0.01)


def test_carry_error_reads_negative(runs):
    values = read(runs["carry_down"][2])
    assert values["min_step_code"] == 127
    assert values["min_step_lsb"] < 0
    hand = hand_capacitance_ff(128, 126.5) - hand_capacitance_ff(127, 126.5)
    assert values["min_step_ff"] == pytest.approx(hand, rel=0.01)


def test_msb_above_its_weight_reads_positive(runs):
    values = read(runs["carry_up"][2])
    assert values["min_step_code"] == 127
    assert values["min_step_lsb"] > 0
    hand = hand_capacitance_ff(128, 127.5) - hand_capacitance_ff(127, 127.5)
    assert values["min_step_ff"] == pytest.approx(hand, rel=0.01)


@pytest.mark.xfail(strict=False, reason="ngspice-45 gives an S switch its off resistance in .ac, at 1.2 V "
                                        "and at 5 V on its control, so C(255) reads CF")
def test_stand_in_with_s_switches(runs):
    values = read(runs["switches"][2])
    parameters = stand_in()
    assert values["c_code255_ff"] == pytest.approx(1e15 * (parameters["cf"] + 255 * parameters["cu"]), rel=0.01)


def test_missing_netlist_fails(runs):
    refused(runs["no_netlist"][2])
