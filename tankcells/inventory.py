from tankcells.netlist import NetlistError, spice_number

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
