import argparse
import sys
from pathlib import Path

from tankcells import bias, biasdac, capbank, mirror, netlist, sizing, varactor, xcpair

DESIGN = Path("design/hbvco.toml")
CELLS = ("xcpair", "capbank", "varactor", "biasdac", "mirror")


def pair_parameters(path=DESIGN):
    design = sizing.load(path)
    return xcpair.PairParams.from_design(design, sizing.size(design))


def capbank_parameters(path=DESIGN):
    design = sizing.load(path)
    return capbank.CapbankParams.from_design(design, sizing.size(design))


def varactor_parameters(path=DESIGN):
    return varactor.VaractorParams.from_design(sizing.load(path))


def biasdac_parameters(path=DESIGN):
    return bias.BiasdacParams.from_design(sizing.load(path))


def mirror_parameters(path=DESIGN):
    return bias.MirrorParams.from_design(sizing.load(path))


def mirror_layout_parameters(path=DESIGN):
    design = sizing.load(path)
    return mirror.MirrorLayout.from_design(design, sizing.size(design))


def pair_netlist(params):
    return netlist.render("xcpair.spice.j2", cell="xcpair", ports=xcpair.PORTS, devices=params.devices())


def capbank_netlist(params):
    return netlist.render("capbank.spice.j2", cell="capbank", ports=capbank.ports(params.bits),
                          mims=params.mims(), devices=params.transistors(), resistors=params.resistors())


def varactor_netlist(params):
    return netlist.render("capbank.spice.j2", cell="varactor", ports=params.ports(), mims=params.mims(),
                          devices=params.transistors(), resistors=params.resistors())


def biasdac_netlist(params):
    return netlist.render("bias.spice.j2", cell="biasdac", ports=params.ports(),
                          devices=params.transistors(), resistors=params.resistors())


def mirror_netlist(params):
    return netlist.render("bias.spice.j2", cell="mirror", ports=bias.MIRROR_PORTS,
                          devices=params.transistors(), resistors=params.resistors())


def _write(name, layout, text, gds_folder, netlist_folder):
    gds_folder.mkdir(parents=True, exist_ok=True)
    netlist_folder.mkdir(parents=True, exist_ok=True)
    layout.write(str(gds_folder / f"{name}.gds"))
    (netlist_folder / f"{name}.spice").write_text(text)


def write_pair(params, gds_folder, netlist_folder):
    layout, _, _ = xcpair.build(params)
    _write("xcpair", layout, pair_netlist(params), gds_folder, netlist_folder)


def write_capbank(params, gds_folder, netlist_folder):
    layout, _, _ = capbank.build(params)
    _write("capbank", layout, capbank_netlist(params), gds_folder, netlist_folder)


def write_varactor(params, gds_folder, netlist_folder):
    layout, _, _ = varactor.build(params)
    _write("varactor", layout, varactor_netlist(params), gds_folder, netlist_folder)


def write_biasdac(params, gds_folder, netlist_folder):
    layout, _, _ = biasdac.build(params)
    _write("biasdac", layout, biasdac_netlist(params), gds_folder, netlist_folder)


def write_mirror(params, gds_folder, netlist_folder):
    layout, _, _ = mirror.build(params)
    _write("mirror", layout, mirror_netlist(params.devices), gds_folder, netlist_folder)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tankcells.build")
    parser.add_argument("--design", type=Path, default=DESIGN)
    parser.add_argument("--gds", type=Path, default=Path("build/gds"))
    parser.add_argument("--netlists", type=Path, default=Path("build/netlist"))
    arguments = parser.parse_args(argv)
    try:
        pair = pair_parameters(arguments.design)
        bank = capbank_parameters(arguments.design)
        tuning = varactor_parameters(arguments.design)
        reference = biasdac_parameters(arguments.design)
        tail = mirror_layout_parameters(arguments.design)
    except sizing.SizingError as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    write_pair(pair, arguments.gds, arguments.netlists)
    write_capbank(bank, arguments.gds, arguments.netlists)
    write_varactor(tuning, arguments.gds, arguments.netlists)
    write_biasdac(reference, arguments.gds, arguments.netlists)
    write_mirror(tail, arguments.gds, arguments.netlists)
    for name in CELLS:
        print(f"wrote {arguments.gds / (name + '.gds')} and {arguments.netlists / (name + '.spice')}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
