from pathlib import Path

import jinja2

TEMPLATES = Path(__file__).parent / "templates"


def render(template, **values):
    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader(str(TEMPLATES)),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )
    return environment.get_template(template).render(**values)


class NetlistError(ValueError):
    pass


SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    value = text.strip().lower()
    for suffix in sorted(SUFFIX, key=len, reverse=True):
        if value.endswith(suffix):
            try:
                return float(value[: -len(suffix)]) * SUFFIX[suffix]
            except ValueError:
                break
    try:
        return float(value)
    except ValueError:
        raise NetlistError(f"not a number: {text!r}") from None


def read_devices(text, cell, models):
    """Devices of one subcircuit as (name, model, w_um, l_um, fingers), models given by name."""
    devices = []
    inside = False
    found = False
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            found = found or inside
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside:
            continue
        if keyword.startswith("+"):
            raise NetlistError(f"line {number}: continuation lines are not read")
        if not keyword.startswith("x"):
            raise NetlistError(f"line {number}: not a subcircuit instance: {line.strip()}")
        positional = [word for word in words[1:] if "=" not in word]
        values = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
        model = positional[-1] if positional else ""
        if model not in models:
            raise NetlistError(f"line {number}: unknown model {model!r}")
        if len(positional) != models[model] + 1:
            raise NetlistError(f"line {number}: {model} needs {models[model]} nets")
        if "m" in values and spice_number(values["m"]) != 1:
            raise NetlistError(f"line {number}: m= is not used on our devices")
        for key in ("w", "l"):
            if key not in values:
                raise NetlistError(f"line {number}: {key}= missing")
        fingers = int(spice_number(values.get("ng", "1")))
        devices.append((words[0][1:], model, round(spice_number(values["w"]) * 1e6, 4),
                        round(spice_number(values["l"]) * 1e6, 4), fingers))
    if not found:
        raise NetlistError(f"no subcircuit {cell}")
    if not devices:
        raise NetlistError(f"subcircuit {cell} has no devices")
    return devices


# PARALLEL MERGE
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")


def _instance_key(words, number):
    positional = [word for word in words[1:] if "=" not in word]
    if len(positional) != 5:
        raise NetlistError(f"line {number}: a MOS line needs four nets and a model: {' '.join(words)}")
    values = {}
    for word in words[1:]:
        if "=" in word:
            key, value = word.lower().split("=", 1)
            if key in values:
                raise NetlistError(f"line {number}: {key}= given twice")
            values[key] = value
    count = spice_number(values.pop("m", "1"))
    if count < 1 or count != int(count):
        raise NetlistError(f"line {number}: m={count:g} is not a whole number of at least 1")
    return (tuple(positional), tuple(sorted(values.items()))), int(count)


def merge_parallel(text):
    """The netlist with each subcircuit's identical MOS lines, same nets and parameters, as one line with m=.

    Identical instances in parallel are exactly one instance of m of them on the kit's models, the RF model's
    gate resistance included, while ngspice evaluates them once.
    """
    lines = text.splitlines()
    merged = []
    group = None
    for number, line in enumerate(lines, 1):
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword.startswith("+"):
            raise NetlistError(f"line {number}: continuation lines are not read")
        if keyword == ".subckt":
            if group is not None:
                raise NetlistError(f"line {number}: .subckt inside .subckt")
            group = {}
            merged.append(line)
            continue
        if keyword == ".ends":
            if group is None:
                raise NetlistError(f"line {number}: .ends without .subckt")
            for (nets, values), (name, count) in group.items():
                extra = "".join(f" {key}={value}" for key, value in values)
                multiplier = f" m={count}" if count > 1 else ""
                merged.append(f"{name} {' '.join(nets)}{extra}{multiplier}")
            group = None
            merged.append(line)
            continue
        if group is not None and keyword.startswith("x") and any(word.lower() in MOS for word in words[1:]):
            key, count = _instance_key(words, number)
            name, before = group.get(key, (words[0], 0))
            group[key] = (name, before + count)
            continue
        merged.append(line)
    if group is not None:
        raise NetlistError("subcircuit without .ends")
    return "\n".join(merged) + "\n"
