import math
import os
import sys
from pathlib import Path

CODES = 256
COLUMNS = ["code", "c_ff", "q"]


def table_path(arguments):
    if arguments:
        return Path(arguments[0])
    if "SIGNOFF_DIR" in os.environ:
        return Path(os.environ["SIGNOFF_DIR"]) / "capmono.txt"
    raise ValueError("no table, give its path or set SIGNOFF_DIR")


def read_table(path):
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    rows = [(number, line.split()) for number, line in enumerate(path.read_text().splitlines(), start=1)]
    rows = [(number, fields) for number, fields in rows if fields]
    if not rows or rows[0][1] != COLUMNS:
        raise ValueError(f"{path} does not begin with the header {' '.join(COLUMNS)}")

    capacitance, quality = [], []
    for number, fields in rows[1:]:
        line = " ".join(fields)
        try:
            code, c_ff, q = (float(field) for field in fields)
        except ValueError:
            raise ValueError(f"{path} line {number} is not three numbers: {line!r}") from None
        if not all(math.isfinite(value) for value in (code, c_ff, q)):
            raise ValueError(f"{path} line {number} holds a value that is not finite: {line!r}")
        if code != len(capacitance):
            raise ValueError(f"{path} line {number} has code {code:g} where {len(capacitance)} is due")
        capacitance.append(c_ff)
        quality.append(q)

    if len(capacitance) != CODES:
        raise ValueError(f"{path} has {len(capacitance)} codes, not {CODES}")
    return capacitance, quality


def figures(capacitance, quality):
    lsb_ff = (capacitance[-1] - capacitance[0]) / (CODES - 1)
    if not lsb_ff > 0:
        raise ValueError(f"C(255) = {capacitance[-1]:g} fF is not above C(0) = {capacitance[0]:g} fF")

    steps = [upper - lower for lower, upper in zip(capacitance, capacitance[1:])]
    least = min(range(len(steps)), key=steps.__getitem__)
    return {
        "min_step_lsb": steps[least] / lsb_ff,
        "min_step_ff": steps[least],
        "min_step_code": least,
        "c_code0_ff": capacitance[0],
        "c_code255_ff": capacitance[-1],
        "lsb_ff": lsb_ff,
        "q_code0": quality[0],
        "q_code255": quality[-1],
    }


def main(arguments):
    try:
        values = figures(*read_table(table_path(arguments)))
    except (OSError, ValueError) as error:
        sys.exit(f"capmono: {error}")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv[1:])
