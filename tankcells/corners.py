import math
import re
import tomllib
from pathlib import Path

from tankcells.netlist import NetlistError, spice_number

ROOT = Path(__file__).resolve().parent.parent
SIGNOFF = ROOT / "signoff" / "hbvco.toml"


class CornerError(ValueError):
    pass


# the kit's NQS model, whose default rfmode=0 has no gate or channel resistance
RF_MODEL = "alterparam sg13_lv_nmos rfmode=1\nalterparam sg13_lv_pmos rfmode=1\nreset\n"


def runs_rf_model(text):
    """Whether every control section of a deck selects the RF model before its first analysis."""
    sections = re.findall(r"^\.control$(.*?)^\.endc$", text, flags=re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not sections:
        return False
    for section in sections:
        commands = [line.strip() for line in section.splitlines() if line.strip() and not line.strip().startswith("*")]
        analyses = [index for index, command in enumerate(commands)
                    if command.split()[0].lower() in ("op", "ac", "dc", "tran", "noise", "pz", "sp", "run")]
        if not analyses:
            continue
        before = "\n".join(commands[:analyses[0]]) + "\n"
        if RF_MODEL not in before:
            return False
    return True


def _read(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CornerError(f"cannot read corners from {path}: {error}") from None


def signoff_corners(path=SIGNOFF):
    """The [[corner]] tables of the signoff configuration and the file it includes, by name."""
    config = _read(path)
    tables = list(config.get("corner", []))
    if "include" in config:
        tables += _read(ROOT / config["include"]).get("corner", [])
    corners = {}
    for corner in tables:
        name = corner.get("name")
        for key in ("name", "process", "vdd", "temp"):
            if key not in corner:
                raise CornerError(f"corner {name or '?'} in {path} has no {key}")
        corners[name] = corner
    if not corners:
        raise CornerError(f"{path} defines no corners")
    return corners


def _replace(text, pattern, new, what):
    result, count = re.subn(pattern, new, text, flags=re.MULTILINE)
    if count != 1:
        raise CornerError(f"deck has {count} lines for {what}, expected one")
    return result


def _checked(name, value):
    if isinstance(value, str):
        try:
            spice_number(value)
        except NetlistError as error:
            raise CornerError(f"parameter {name}: {error}") from None
        return value
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CornerError(f"parameter {name} must be a finite number, got {value!r}")
    return f"{value:g}"


def with_params(text, params):
    """A deck with the values of its .param lines replaced, each value checked before ngspice reads it."""
    for name, value in params.items():
        text = _replace(text, rf"^\.param {re.escape(name)}=\S+$", f".param {name}={_checked(name, value)}", name)
    return text


def corner_deck(text, corner, params=None):
    """A deck that holds tt values, moved to one signoff corner as signoff would, with more parameters."""
    text = _replace(text, r"^\.param vdd=\S+$", f".param vdd={corner['vdd']:g}", "vdd")
    text = _replace(text, r"^\.options temp=\S+$", f".options temp={corner['temp']:g}", "temp")
    text = _replace(text, r"^(\.lib cornerMOSlv\.lib) mos_tt$", rf"\1 mos_{corner['process']}", "the MOS corner")
    for kind in ("res", "cap"):
        # a deck with no passives of a kind has no library line for them
        if kind in corner and f"corner{kind.upper()}.lib" in text:
            text = _replace(text, rf"^(\.lib corner{kind.upper()}\.lib) {kind}_typ$",
                            rf"\1 {kind}_{corner[kind]}", f"the {kind} corner")
    return with_params(text, {**corner.get("params", {}), **(params or {})})


# TANK INDUCTANCE
TANK_INCLUDE = "benches/tank.spice"
_ELEMENT = re.compile(r"^([LR]\w*)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.IGNORECASE | re.MULTILINE)


def circuit_lines(text):
    """The deck without its title line and control sections."""
    return re.sub(r"^\.control$.*?^\.endc$", "", text, flags=re.MULTILINE | re.DOTALL | re.IGNORECASE).split("\n", 1)[-1]


def has_inductors(text):
    return any(line[:1] in ("L", "l") for line in circuit_lines(text).splitlines())


def tank_params(text):
    values = dict(re.findall(r"^\.param (\w+)=(\S+)$", text, re.MULTILINE))
    for name in ("lbond", "rbond", "llead"):
        if name not in values:
            raise CornerError(f"tank parameters have no {name}")
    return {name: spice_number(value) for name, value in values.items()}


def deck_inductance_nh(text, params, centre="ct", nodes=("tankp", "tankn")):
    """Inductance from the centre tap to each tank node, every inductor taken from the tank parameters."""
    if f".include {TANK_INCLUDE}" not in text:
        raise CornerError(f"deck has inductors but does not include {TANK_INCLUDE}")
    edges = []
    for name, plus, minus, value in _ELEMENT.findall(circuit_lines(text)):
        henry = 0.0
        if name[0] in "Ll":
            match = re.fullmatch(r"\{(\w+)\}", value)
            if not match or match.group(1) not in ("lbond", "llead"):
                raise CornerError(f"inductor {name} is {value}, not a tank parameter")
            henry = params[match.group(1)]
        edges.append((plus, minus, henry))

    def walk(node, target, seen):
        if node == target:
            return 0.0
        for plus, minus, henry in edges:
            for here, there in ((plus, minus), (minus, plus)):
                if here == node and there not in seen:
                    rest = walk(there, target, seen | {there})
                    if rest is not None:
                        return henry + rest
        return None

    result = {}
    for node in nodes:
        henry = walk(centre, node, {centre})
        if henry is None:
            raise CornerError(f"no path of inductors and resistors from {centre} to {node}")
        result[node] = henry * 1e9
    return result
