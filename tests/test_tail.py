from pathlib import Path

import pytest

from tankcells import corners, gmid, sizing, tail
from tankcells.gmid import SimulationError


def committed_tails(corner):
    lines = Path("design/tail_ma.csv").read_text().splitlines()[2:]
    return [float(line.split(",")[2]) for line in lines if line.startswith(f"{corner},")]


def code_line(code, value):
    return f"code_{code}_ma = {value:.5e}"


def bench_output(tails):
    return "\n".join(f"code_{code}_ma = {value:.5e}" for code, value in enumerate(tails)) + "\n"


def with_tail(tails, code, value):
    return tails[:code] + [value] + tails[code + 1:]


def swapped(tails, first, second):
    return with_tail(with_tail(tails, first, tails[second]), second, tails[first])


@pytest.fixture
def fake_ngspice(monkeypatch):
    """Replace ngspice by a run that prints the given text to codes.log."""
    def install(output):
        monkeypatch.setattr(gmid, "run_ngspice", lambda deck, outputs: {"codes.log": output})
    return install


@pytest.fixture
def bench(fake_ngspice):
    def run(output, corner="tt"):
        fake_ngspice(output)
        return tail.corner_tail(corners.signoff_corners()[corner], 0.59)
    return run


def refused(bench, output, *words):
    with pytest.raises(SimulationError) as error:
        bench(output)
    for word in words:
        assert word in str(error.value)


# WINDOW AND ORDER
@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_committed_tails_pass(bench, corner):
    assert bench(bench_output(committed_tails(corner)), corner) == pytest.approx(committed_tails(corner))


@pytest.mark.parametrize("code, value, accepted", [
    (0, 0.1, True), (0, 0.0999, False), (7, 100.0, True), (7, 100.1, False),
])
def test_tail_window_edges(bench, code, value, accepted):
    output = bench_output(with_tail(committed_tails("tt"), code, value))
    if accepted:
        assert bench(output)[code] == pytest.approx(value)
    else:
        refused(bench, output, f"tail of {value:g} mA at tt code {code}", "outside the 0.1 to 100 mA")


@pytest.mark.parametrize("value", [float("nan"), -committed_tails("tt")[3]])
def test_tail_not_a_current_refused(bench, value):
    tails = committed_tails("tt")
    output = bench_output(tails).replace(code_line(3, tails[3]), code_line(3, value))
    refused(bench, output, f"tail of {float(f'{value:.5e}'):g} mA at tt code 3")


def test_tail_in_amperes_refused(bench):
    in_amperes = [value / 1e3 for value in committed_tails("tt")]
    refused(bench, bench_output(in_amperes), f"tail of {float(f'{in_amperes[0]:.5e}'):g} mA")


@pytest.mark.parametrize("edit, code", [
    (lambda tails: swapped(tails, 0, 1), 1),
    (lambda tails: swapped(tails, 6, 7), 7),
    (lambda tails: with_tail(tails, 7, tails[6]), 7),
    (lambda tails: with_tail(tails, 7, 1.5), 7),
], ids=["first pair swapped", "last pair swapped", "last pair equal", "code 7 below code 0"])
def test_falling_tail_refused(bench, edit, code):
    refused(bench, bench_output(edit(committed_tails("tt"))), f"tt code {code}", f"code {code - 1}",
            "must rise with the code")


# GARBLED OUTPUT
@pytest.mark.parametrize("repeat", ["9.00000e+00", "1.00000e+00"])
@pytest.mark.parametrize("first", [True, False])
def test_code_printed_twice_refused(bench, repeat, first):
    output = bench_output(committed_tails("tt"))
    line = f"code_3_ma = {repeat}\n"
    refused(bench, line + output if first else output + line, "printed code 3 twice at tt")


@pytest.mark.parametrize("output, words", [
    ("code_3_ma = 3.2q751e+00", "unparsable tail '3.2q751e+00' for code 3 at tt"),
    ("", "printed codes [] at tt"),
])
def test_garbled_output_refused(bench, output, words):
    if output:
        tails = committed_tails("tt")
        output = bench_output(tails).replace(code_line(3, tails[3]), output)
    refused(bench, output, words)


def test_missing_code_refused(bench):
    tails = committed_tails("tt")
    output = bench_output(tails).replace(code_line(5, tails[5]) + "\n", "")
    refused(bench, output, "printed codes [0, 1, 2, 3, 4, 6, 7] at tt")


# TABLE
def test_table_from_a_falling_bench_not_written(fake_ngspice, monkeypatch, tmp_path, capsys):
    table = tmp_path / "tail_ma.csv"
    monkeypatch.setattr(tail, "TABLE", table)
    fake_ngspice(bench_output(swapped(committed_tails("tt"), 3, 4)))
    assert tail.main([]) == 1
    assert not table.exists()
    assert "tail: bias bench gives" in capsys.readouterr().err


def test_written_table_reads_back(fake_ngspice, monkeypatch, tmp_path):
    table = tmp_path / "tail_ma.csv"
    monkeypatch.setattr(tail, "TABLE", table)
    fake_ngspice(bench_output(committed_tails("ss")))
    assert tail.main([]) == 0
    read = sizing.read_tail_table(table, tail.CODES)
    for corner in sizing.CORNERS:
        assert [read[(corner, code)] * 1e3 for code in range(tail.CODES)] == pytest.approx(committed_tails("ss"))
