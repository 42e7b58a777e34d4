import pytest

from spice_runs import run_folder, start
from tankcells import corners, netlist

CELL = """.subckt cell A B VDD VSS
X0 A G VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
X1 A G VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
X2 A G VDD VDD sg13_lv_pmos ad=0.1p w=2u l=0.15u ng=1
X3 G A VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
X4 A G VDD VDD sg13_lv_pmos l=0.15u w=2u ng=1 m=3
X5 A B cap_cmim w=5u l=5u
C0 A VSS 1f
.ends cell
"""


def mos_lines(text):
    return sorted(line for line in text.splitlines() if "sg13_lv_pmos" in line)


def test_identical_fingers_become_one_line():
    assert mos_lines(netlist.merge_parallel(CELL)) == [
        "X0 A G VDD VDD sg13_lv_pmos l=0.15u ng=1 w=2u m=5",
        "X2 A G VDD VDD sg13_lv_pmos ad=0.1p l=0.15u ng=1 w=2u",
        "X3 G A VDD VDD sg13_lv_pmos l=0.15u ng=1 w=2u",
    ]


def test_other_lines_are_kept():
    merged = netlist.merge_parallel(CELL)
    for line in ("X5 A B cap_cmim w=5u l=5u", "C0 A VSS 1f", ".subckt cell A B VDD VSS", ".ends cell"):
        assert line in merged.splitlines()


def test_fingers_of_two_cells_stay_apart():
    twice = CELL + CELL.replace("cell", "other")
    merged = netlist.merge_parallel(twice)
    assert merged.count("m=5") == 2


@pytest.mark.parametrize("text, message", [
    (CELL.replace("X1 A G VDD VDD", "X1 A G VDD"), "four nets and a model"),
    (CELL.replace(" m=3", " m=0"), "m=0 is not a whole number"),
    (CELL.replace(" m=3", " m=2.5"), "m=2.5 is not a whole number"),
    (CELL.replace(" ng=1 m=3", " ng=1 ng=2"), "ng= given twice"),
    (CELL.replace(".ends cell\n", ""), "without .ends"),
    (CELL.replace("X1 A G VDD VDD sg13_lv_pmos w=2u", "X1 A G VDD VDD sg13_lv_pmos\n+ w=2u"), "continuation"),
])
def test_garbled_netlist_is_refused(text, message):
    with pytest.raises(netlist.NetlistError, match=message):
        netlist.merge_parallel(text)


def test_merge_keeps_the_varactor_c_and_q(tmp_path):
    """The committed varactor, one line a finger, against the merged lines, on the RF model at 4.6 GHz."""
    committed = open("netlist/varactor.spice").read()
    merged = netlist.merge_parallel(committed)
    assert len(mos_lines(merged)) < len(mos_lines(committed)) / 10
    deck = open("benches/varactor_q.sp").read()
    assert corners.runs_rf_model(deck)
    runs = {}
    for name, text in (("fingers", committed), ("merged", merged)):
        folder = tmp_path / name
        folder.mkdir()
        run_folder(folder)
        (folder / "run.sp").write_text(deck.replace(".include netlist/varactor.spice\n", text))
        runs[name] = start(folder, "run.sp")
    points = {}
    for name, process in runs.items():
        output, _ = process.communicate(timeout=600)
        assert process.returncode == 0, output[-2000:]
        points[name] = [line.split() for line in output.splitlines() if line.startswith("point ")]
        assert len(points[name]) == 9
    for finger, merged_point in zip(points["fingers"], points["merged"]):
        assert float(merged_point[5]) == pytest.approx(float(finger[5]), rel=1e-6)
        assert float(merged_point[7]) == pytest.approx(float(finger[7]), rel=1e-6)
