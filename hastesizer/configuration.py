# ------------------------------------------------------------------------------
# configuration.py    Sign-off configuration of a build
# ------------------------------------------------------------------------------

from pathlib import Path

from .block import BLOCK_CELL, BLOCK_PORTS
from .design import OTA_CELL, OTA_PORTS

ROOT         = Path(__file__).resolve().parents[1]
BENCHES      = ROOT / "benches"
BUILD_PREFIX = "$ROOT/build/"       # where a bench's include names the default build

# Benches as the project's own configuration runs them: command benches take the
# build folder, and plain decks are copied into it with their include pointed there.
COMMANDS = (
    ("ac",       "chargeamp_ota",                 "ac.py"),
    ("loop",     ("chargeamp", "chargeamp_ota"),  "loop_probe.py"),
    ("settle",   ("chargeamp", "chargeamp_ota"),  "settle.py"),
    ("transfer", ("chargeamp", "chargeamp_ota"),  "transfer.py"),
    ("offset",   ("chargeamp", "chargeamp_ota"),  "offset.py"),
    ("noise",    "chargeamp_ota",                 "noise.py"),
)
DECKS = ("op", "psrr", "loop_network", "sample_loop", "startup")


class ConfigurationError(RuntimeError):
    pass


def _project_path(path):
    """A path as signoff reads it, relative to the project's root where it lies inside."""
    path = Path(path).resolve()
    try:
        return path.relative_to(ROOT).as_posix()
    except ValueError:
        return path.as_posix()


def _cells(cells):
    return f'"{cells}"' if isinstance(cells, str) else "[" + ", ".join(f'"{cell}"' for cell in cells) + "]"


def deck_copy(name, out):
    """A plain deck of benches/ with its bench include in the build folder `out`."""
    source = BENCHES / f"{name}.sp"
    try:
        text = source.read_text()
    except FileNotFoundError:
        raise ConfigurationError(f"{source}: no bench deck to copy into the build's configuration") from None
    folder = _project_path(out)
    place = f"$ROOT/{folder}/" if not Path(folder).is_absolute() else f"{folder}/"
    title, rest = text.split("\n", 1)
    note = f"* Copied by hastesizer build from benches/{name}.sp, its bench include taken from {folder}."
    return "\n".join([title, note, rest.replace(BUILD_PREFIX, place)])


def configuration_text(name, spec, out):
    """The signoff configuration of a build in `out` of `spec`, named `name`."""
    if name == "chargeamp":
        raise ConfigurationError(f"{spec.path}: a configuration named chargeamp is signoff/chargeamp.toml; "
                                 f"give the specification another file name")
    folder = _project_path(out)
    rule = "# " + "-" * 78
    lines = [rule, f"# {name}.toml    Sign-off configuration written by hastesizer build", rule,
             f"# Built from {_project_path(spec.path)} into {folder}. Run from the project's root as",
             f"#   signoff run {folder}/{name}.toml", "",
             f'include = "{_project_path(spec.limits.path)}"', "",
             "[library]",
             f'cells     = ["{OTA_CELL}", "{BLOCK_CELL}"]',
             f'layout    = "{folder}/gds/{{cell}}.gds"',
             f'schematic = "{folder}/spice/{{cell}}.spice"',
             f'lef       = ["{folder}/lef/{{cell}}.lef"]', "",
             "[[cell]]", f'name  = "{OTA_CELL}"', f'ports = "{" ".join(OTA_PORTS)}"', "",
             "[[cell]]", f'name   = "{BLOCK_CELL}"', f'ports  = "{" ".join(BLOCK_PORTS)}"', 'layout = ""',
             'lef    = ""', ""]
    for bench, cells, script in COMMANDS:
        lines += ["[[bench]]", f'name    = "{bench}"', f"cell    = {_cells(cells)}",
                  f'command = "python3 benches/{script} --out {folder}"', ""]
    for deck in DECKS:
        lines += ["[[bench]]", f'name = "{deck}"', f'deck = "{folder}/benches/{deck}.sp"', ""]
    return "\n".join(lines)


def configuration_files(name, spec, out):
    """{path: text} of the configuration and the deck copies that it names."""
    out = Path(out)
    files = {out / f"{name}.toml": configuration_text(name, spec, out)}
    files.update({out / "benches" / f"{deck}.sp": deck_copy(deck, out) for deck in DECKS})
    return files
