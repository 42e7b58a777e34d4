import argparse
import sys
from pathlib import Path

from tankcells import netlist, sizing, xcpair

DESIGN = Path("design/hbvco.toml")


def pair_parameters(path=DESIGN):
    design = sizing.load(path)
    return xcpair.PairParams.from_design(design, sizing.size(design))


def pair_netlist(params):
    return netlist.render("xcpair.spice.j2", cell="xcpair", ports=xcpair.PORTS, devices=params.devices())


def write_pair(params, gds_folder, netlist_folder):
    layout, cell, _ = xcpair.build(params)
    gds_folder.mkdir(parents=True, exist_ok=True)
    netlist_folder.mkdir(parents=True, exist_ok=True)
    layout.write(str(gds_folder / "xcpair.gds"))
    (netlist_folder / "xcpair.spice").write_text(pair_netlist(params))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tankcells.build")
    parser.add_argument("--design", type=Path, default=DESIGN)
    parser.add_argument("--gds", type=Path, default=Path("build/gds"))
    parser.add_argument("--netlists", type=Path, default=Path("build/netlist"))
    arguments = parser.parse_args(argv)
    try:
        params = pair_parameters(arguments.design)
    except sizing.SizingError as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    write_pair(params, arguments.gds, arguments.netlists)
    print(f"wrote {arguments.gds / 'xcpair.gds'} and {arguments.netlists / 'xcpair.spice'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
