import re
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SIGNOFF = ROOT / "signoff" / "hbvco.toml"


class CornerError(ValueError):
    pass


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
    for name, value in {**corner.get("params", {}), **(params or {})}.items():
        text = _replace(text, rf"^\.param {re.escape(name)}=\S+$", f".param {name}={value:g}", name)
    return text
