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
| `make` | Builds or reuses the gm/ID tables and writes the SPICE, GDS and LEF of the default design under `build/` |
| `make test` | Runs the unit tests, builds every view, prints the table lookups of Section 4, runs `signoff run signoff/chargeamp.toml` whole and prints `signoff/pending` |

The default design is `specs/humidity_frontend.toml`. Until the sizer exists, its OTA
is the hand-sized device list that it names, `specs/ota_start.toml`.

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

## 4 Commands

The package's command line is `hastesizer`, run as `.venv/bin/python -m hastesizer` or
through the `hastesizer` script in the environment. Its commands are listed below.

| Command | What it does |
|---|---|
| `build SPEC` | Reads a specification and writes the SPICE, GDS and LEF of its OTA |
| `draw DESIGN` | Writes the SPICE, GDS and LEF of a device list such as `specs/ota_start.toml` |
| `tables [SPEC]` | Builds the gm/ID tables of both devices at every process of the limits file and at both finger widths, or reuses them |
| `lookup DEVICE CORNER --l L --vgs V --vds V --vsb V` | Prints gm/ID, drain current, gds, vth and cgg of one finger; `--gm-id X` in place of `--vgs` inverts gm/ID |
| `ceiling DEVICE CORNER --l L --vds V --vsb V` | Prints the highest usable gm/ID of one finger |

DEVICE is `nfet` or `pfet`, CORNER is a process of the limits file (`tt`, `ss` or
`ff`), and voltages are magnitudes referred to the source. `--width` picks the
0.42 um tables of the switches in place of the 2 um ones. A request outside a table
exits with status 2 and names the device, corner and quantity.

The tables lie in `build/tables/`. A table is rebuilt only when the kit's model files,
the sweep or the finger width change. Each takes one ngspice process on one thread,
and `make` runs as many at once as the machine has cores. The report "gm/ID tables of
the thick-oxide devices" gives the grid, the quantities and the accuracy of a lookup.
