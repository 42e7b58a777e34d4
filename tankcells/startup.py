import math
import os
import re
import shutil
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

from tankcells import corners, sizing

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "pair_startup.sp"
INCLUDES = ("netlist/xcpair.spice", "netlist/biasdac.spice", "netlist/mirror.spice", "benches/tank.spice")
ENDS = ("top", "bottom")

# the pair's own differential capacitance, from the frequency of the tt run at the band top
PAIR_PF = 0.098

FIGURE = re.compile(r"^\s*([a-z_0-9]+)\s*=\s*([-+0-9.eE]+)", re.MULTILINE)


class StartupError(RuntimeError):
    pass


@dataclass(frozen=True)
class Tank:
    """Stand-in tank of one run: the capacitor and the loss across the tank nodes."""

    freq_mhz: float
    loss_ohm: float
    ctank_pf: float
    rload_ohm: float


def stand_in(design, sized, corner, end):
    """Band top: code 0 at the corner with its loaded Q. Band bottom: the bottom limit with the window's loss."""
    inductance = sized.total_nh * 1e-9
    if end == "top":
        freq = getattr(sized, f"{corner}_code0_mhz") * 1e6
        loss = design["tank"]["loaded_q"][corner] * 2 * math.pi * freq * inductance
    elif end == "bottom":
        freq = design["tank"]["f_bottom_limit_mhz"] * 1e6
        loss = sized.window_loss_ohm
    else:
        raise StartupError(f"no band end {end!r}, the ends are {', '.join(ENDS)}")
    bondwire = (2 * math.pi * freq * inductance) ** 2 / sized.bondwire_series_ohm
    if not loss < bondwire:
        raise StartupError(f"a loss of {loss:.0f} ohm needs less loss than the bondwire's {bondwire:.0f} ohm")
    ctank = sizing.tank_capacitance_pf(freq, inductance) - PAIR_PF
    return Tank(freq / 1e6, loss, ctank, 1 / (1 / loss - 1 / bondwire))


def deck(corner, end, code=4, params=None, design=None, sized=None):
    """The start-up deck at one signoff corner and band end, its includes made absolute."""
    design = design or sizing.load(sizing.PARAMETERS)
    sized = sized or sizing.size(design)
    bits = sizing.integer(design, "bias.bits", minimum=1)
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < 2 ** bits:
        raise StartupError(f"BIAS code {code!r} is outside 0 to {2 ** bits - 1}")
    tank = stand_in(design, sized, corner, end)
    text = DECK.read_text()
    for include in INCLUDES:
        if f".include {include}\n" not in text:
            raise StartupError(f"start-up deck does not include {include}")
        text = text.replace(f".include {include}\n", f".include {ROOT / include}\n")
    values = {"ctank": f"{tank.ctank_pf:.6g}p", "rload": round(tank.rload_ohm, 3), "code": code, **(params or {})}
    return corners.corner_deck(text, corners.signoff_corners()[corner], values)


def start(text, folder, name):
    """Start ngspice on a deck in a folder that holds the kit's .spiceinit, one thread."""
    if shutil.which("ngspice") is None:
        raise StartupError("ngspice is not on PATH")
    spiceinit = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        raise StartupError(f"kit file {spiceinit} is missing")
    folder = Path(folder)
    # copy once, since a run that starts while another copies reads a cut file
    if not (folder / ".spiceinit").is_file():
        shutil.copy(spiceinit, folder / ".spiceinit")
    (folder / f"{name}.sp").write_text(text)
    environment = dict(os.environ, PDK="ihp-sg13g2", SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    return subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)


def figures(process):
    """Figures of a finished run, the last value of each name, or an error with the run's tail."""
    output, _ = process.communicate()
    if process.returncode != 0:
        raise StartupError(f"ngspice failed with code {process.returncode}\n{output[-2000:]}")
    values = {name: float(value) for name, value in FIGURE.findall(output)}
    for name in ("amplitude_v", "t90_ns", "swing_se_v", "vgd_max_v", "vgs_max_v", "core_ma", "tail_node_v"):
        if name not in values:
            raise StartupError(f"start-up run printed no {name}\n{output[-2000:]}")
    return values


def run_all(decks, jobs=None):
    """Run named decks side by side, one thread each, and return their figures by name."""
    jobs = jobs or os.cpu_count() or 1
    results = {}
    with tempfile.TemporaryDirectory(prefix="tankcells_startup_") as folder:
        pending = list(decks.items())
        running = {}
        while pending or running:
            while pending and len(running) < jobs:
                name, text = pending.pop(0)
                running[name] = start(text, folder, name)
            name = next(iter(running))
            results[name] = figures(running.pop(name))
    return results
