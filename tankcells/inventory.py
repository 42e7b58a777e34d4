from pathlib import Path

import klayout.db as db

from tankcells import tech
from tankcells.netlist import NetlistError, read_devices, spice_number

MOS_MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}


def placed_pcells(cell):
    """Kit PCells placed in a cell and its subcells, once for each placement, as (name, parameters)."""
    placed = []
    for instance in cell.each_inst():
        child = instance.cell
        if not child.is_pcell_variant():
            placed.extend(placed_pcells(child) * instance.size())
            continue
        placed.extend([(child.pcell_declaration().name(), child.pcell_parameters_by_name())] * instance.size())
    return placed


def placed_devices(cell):
    """Kit transistors placed in a cell as (model, w_um, l_um, fingers), read from the PCell parameters."""
    devices = []
    for name, parameters in placed_pcells(cell):
        if name not in MOS_MODELS:
            continue
        model = parameters.get("model", MOS_MODELS[name])
        if model != MOS_MODELS[name]:
            raise NetlistError(f"{name} placed with model {model}")
        devices.append((model, round(spice_number(parameters["w"]) * 1e6, 4),
                        round(spice_number(parameters["l"]) * 1e6, 4), int(parameters["ng"])))
    return devices


def netlisted_devices(devices):
    return [device[1:] for device in devices]


def placed_resistors(cell):
    """rppd PCells placed in a cell as (l_um of all segments, w_um)."""
    return [(round(spice_number(p["l"]) * 1e6 * p["NumberOfSegments"], 4), round(spice_number(p["w"]) * 1e6, 4))
            for name, p in placed_pcells(cell) if name == "rppd"]


def by_finger(devices):
    """Transistors as (model, w_um, l_um, fingers) split into one entry a finger."""
    return [(model, round(w_um / fingers, 4), l_um, 1)
            for model, w_um, l_um, fingers in devices for _ in range(fingers)]


def netlisted_transistors(devices):
    return netlisted_devices([device for device in devices if device[1] in MOS_MODELS.values()])


def read_built(folder, name, models):
    """A cell read back from its GDS and the devices of its netlist, the layout returned to keep the cell alive."""
    tech.load_pcells()
    layout = db.Layout()
    layout.read(str(Path(folder) / f"{name}.gds"))
    listed = read_devices((Path(folder) / f"{name}.spice").read_text(), name, models)
    return layout, layout.cell(name), listed
