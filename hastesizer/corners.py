# ------------------------------------------------------------------------------
# corners.py    Model lines of one corner for own decks
# ------------------------------------------------------------------------------

import re
from pathlib import Path

SECTION   = re.compile(r"^\s*\.lib\s+(\S+)\s*$", re.IGNORECASE)
INCLUDE   = re.compile(r"^(\s*\.include\s+)\"?([^\"\s]+)\"?\s*$", re.IGNORECASE)
PASSIVES  = ("low", "nom", "high")
RESCAP    = {"low": "low", "nom": "typical", "high": "high"}


class CornerError(ValueError):
    pass


def _section(library, process):
    lines, inside, found = [], False, False
    for line in Path(library).read_text().splitlines():
        if not inside:
            match = SECTION.match(line)
            inside = found = bool(match) and match.group(1).lower() == process.lower()
            continue
        if line.strip().lower().startswith(".endl"):
            break
        lines.append(line)
    if not found:
        raise CornerError(f"{library}: no section {process}")
    return lines


def corner_lines(library, corner):
    """The process section of the kit's library with the corner's resistor and capacitor
    parameters in place of the nominal ones, its temperature and its supply as {vdd}."""
    library = Path(library)
    for kind in ("res", "cap"):
        if getattr(corner, kind) not in PASSIVES:
            raise CornerError(f"{corner.name}: {kind} = {getattr(corner, kind)!r}; expected one of {', '.join(PASSIVES)}")
    swaps = {"parameters_res_nom": f"parameters_res_{corner.res}",
             "parameters_cap_nom": f"parameters_cap_{corner.cap}",
             "res_typical__cap_typical": f"res_{RESCAP[corner.res]}__cap_{RESCAP[corner.cap]}"}
    lines, seen = [f"* models at {corner.name}: {corner.process}, {corner.vdd:g} V, {corner.temp:g} C, "
                   f"res {corner.res}, cap {corner.cap}"], set()
    for line in _section(library, corner.process):
        match = INCLUDE.match(line)
        if not match:
            lines.append(line)
            continue
        path = match.group(2)
        for nominal, chosen in swaps.items():
            if nominal in path:
                path = path.replace(nominal, chosen)
                seen.add(nominal)
        full = library.parent / path
        if not full.is_file():
            raise CornerError(f"{library}: section {corner.process} includes {full}, which is missing")
        lines.append(f"{match.group(1)}{full}")
    if missing := [nominal for nominal in swaps if nominal not in seen]:
        raise CornerError(f"{library}: section {corner.process} includes no {', '.join(missing)} file to swap")
    return lines + [f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
