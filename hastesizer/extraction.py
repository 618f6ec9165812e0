# ------------------------------------------------------------------------------
# extraction.py    Wiring capacitance of a net in an extracted netlist
# ------------------------------------------------------------------------------

import re
from pathlib import Path

NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[afpnumkgt])?", re.IGNORECASE)
SCALES = {None: 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
          "meg": 1e6, "g": 1e9, "t": 1e12}


class ExtractionError(ValueError):
    pass


def _value(word, where):
    match = NUMBER.fullmatch(word)
    if not match:
        raise ExtractionError(f"{where}: {word!r} is not a capacitance")
    suffix = match.group(2).lower() if match.group(2) else None
    return float(match.group(1)) * SCALES[suffix]


def wiring(path, net):
    """Sum in F of the extracted capacitors with one terminal on `net`, coupling ones included.

    Device capacitances are not in the sum: the extraction gives them to the devices as
    ad, as, pd and ps, and the schematic carries those too."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise ExtractionError(f"{path}: no extracted netlist") from None
    total, found = 0.0, 0
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0][0] not in "cC":
            continue
        where = f"{path}:{number}"
        if len(words) != 4:
            raise ExtractionError(f"{where}: expected a capacitor with two nets and a value: {line.strip()!r}")
        first, second, value = words[1], words[2], _value(words[3], where)
        if value < 0:
            raise ExtractionError(f"{where}: negative capacitance {words[3]}")
        if net in (first, second) and first != second:
            total += value
            found += 1
    if not found:
        raise ExtractionError(f"{path}: no extracted capacitor on net {net}")
    return total
