# hastesizer

hastesizer sizes an auto-zeroed charge amplifier from a typed specification and
writes its SPICE netlist, GDS and LEF. Its first design is the integrator stage of a
capacitive humidity-sensor converter, built on SKY130 thick-oxide devices at 3.3 V
around a folded-cascode OTA, `chargeamp_ota`.

## 1 Set-up

Two commands do everything on a fresh machine, from the repository's root. The first
of them makes the Python environment of Section 2 in `.venv/`.

| Command | What it does |
|---|---|
| `make` | Writes the SPICE, GDS and LEF of the default design under `build/` |
| `make test` | Runs the unit tests, builds every view, runs `signoff run signoff/chargeamp.toml` whole and prints `signoff/pending` |

## 2 Tools

The project needs the tools below on PATH, and the SKY130 kit (`sky130A`) under
`$PDK_ROOT`.

| Tool | Used for |
|---|---|
| `signoff` | The project's sign-off: the kit's DRC, LVS, extraction, the benches over corners and mismatch, and the planted faults |
| `ngspice` | Benches and device operating points |
| `magic`, `netgen` | Extraction and LVS, called by `signoff` |
| Python 3.11 | The package, in a virtual environment with numpy, klayout and pytest from PyPI |

`signoff`'s last line is its verdict. Only `SIGNOFF PASS` is signed off. `SIGNOFF
OPEN` means that every failing item is listed in `signoff/pending`, which holds each
row, cell and fault of the specification that is not met or not built yet.

`.ci/run` checks that the tools are on PATH and runs the two commands of Section 1 in
order. It fails when `make` leaves the SPICE, GDS or LEF of `chargeamp_ota` missing.

## 3 Layout of the repository

The repository is laid out as below.

| Path | Contents |
|---|---|
| `hastesizer/` | The Python package |
| `specs/` | Design inputs (TOML) |
| `benches/` | ngspice decks |
| `signoff/` | `chargeamp.toml`, the locked limits file and the pending list |
| `tests/` | pytest tests, with own inputs in `tests/cases/` |
| `doc/` | Hand sizing, design review table and reports |

Generated views go under `build/`, which is not committed.
