# tankcells

`tankcells` is our Python library of klayout.db layout primitives for RF tanks on IHP SG13G2 with the 1.2 V devices (sg13_lv_nmos, sg13_lv_pmos, cap_cmim, rppd). Each primitive draws its layout and renders its SPICE netlist from one parameter object. We prove it on `hbvco`, the high-band LC VCO and divide-by-2 of a wideband LO chain.

## Fresh machine

```
make        # install the Python packages, build every layout and netlist, check the sizing report
make test   # pytest, then signoff run signoff/hbvco.toml
```

Where pip refuses to install into the system's `python3` (PEP 668, as with Debian's own Python), `make` sets up a virtual environment in `.venv/` once and installs the packages there. Debian needs `python3-venv` for it. Every target then runs the Python of `.venv/`, and `make signoff` puts `.venv/bin` first on PATH for the benches' post scripts. `make PYTHON=...` takes another interpreter.

`make netlists` and `make sizing` rewrite the committed netlists and `doc/sizing.rst` after a change to `design/hbvco.toml`.

## Tools

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction, the specification over corners, committed views, planted faults |
| KLayout with the Python module `klayout` | layout generation through the kit's PCells (library SG13_dev) |
| ngspice | sizing table and benches |
| Magic and Netgen | used by `signoff` for extraction and LVS |
| Python 3.11 or later with numpy, jinja2, pytest | library, sizing and tests |

The kit is `ihp-sg13g2` under `$PDK_ROOT`. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on `signoff/pending`, the list of open items, which CI prints on every run.

## Layout

| Path | Contents |
|---|---|
| `tankcells/` | the library: tech, devices, drawing helpers, cells, netlist templates, sizing |
| `design/hbvco.toml` | the block's parameters, read by sizing, layout and netlist generators |
| `benches/` | ngspice decks |
| `signoff/` | `hbvco.toml`, the locked limits copy, `pending` |
| `netlist/` | committed netlists, each equal to its rebuilt copy |
| `doc/` | sizing, design review table, CI budget, notes |
| `tests/` | pytest tests, `cases/` written here, `fixtures/` taken from elsewhere, `faults/` patches |

GDS, waveforms and extraction output stay in `build/`.
