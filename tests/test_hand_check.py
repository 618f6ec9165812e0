# ------------------------------------------------------------------------------
# test_hand_check.py    Finger sums of the hand-check deck against the design
# ------------------------------------------------------------------------------

import collections
import dataclasses
import re
from pathlib import Path

import pytest

from hastesizer.design import load_design

ROOT  = Path(__file__).resolve().parents[1]
START = ROOT / "specs" / "ota_start.toml"
DECK  = ROOT / "doc" / "ota_report" / "hand_check.sp"

SUM       = re.compile(r"^let (\w+) = \1 \+ (.*)$")
REFERENCE = re.compile(r"@m\.xota\.xm(\w+)_(\d+)\.m\w+\[(\w+)\]")


def finger_sums(text):
    """{sum: {(device, quantity): Counter of finger numbers}} from the deck's running sums."""
    sums = collections.defaultdict(lambda: collections.defaultdict(collections.Counter))
    for line in text.splitlines():
        match = SUM.match(line.strip())
        if not match:
            continue
        references = REFERENCE.findall(match.group(2))
        if not references or len(references) != match.group(2).count("@"):
            raise ValueError(f"a running sum with an unread device reference: {line!r}")
        for device, finger, quantity in references:
            sums[match.group(1)][device, quantity][int(finger)] += 1
    if not sums:
        raise ValueError("the deck holds no running sum over fingers")
    return sums


def misses(design, sums):
    found = []
    for name, devices in sorted(sums.items()):
        for (device, quantity), fingers in sorted(devices.items()):
            try:
                count = design.device(device).fingers
            except KeyError:
                found.append(f"{name}: {device} is not a device of the design")
                continue
            if fingers != collections.Counter(range(1, count + 1)):
                found.append(f"{name}: {device}[{quantity}] sums fingers {sorted(fingers.elements())}, "
                             f"the design has {count}")
    return found


def with_fingers(design, device, count):
    devices = tuple(dataclasses.replace(entry, fingers=count) if entry.name == device else entry
                    for entry in design.devices)
    return dataclasses.replace(design, devices=devices)


# ------------------------------------------------------------------------------
# Deck against the design
# ------------------------------------------------------------------------------

def test_deck_matches_design():
    sums = finger_sums(DECK.read_text())
    assert misses(load_design(START), sums) == []
    assert {"gm_in", "gds_in", "gds_sink", "gm_nc", "gds_nc", "gm_pc", "gds_pc", "gds_top", "c_out"} <= set(sums)


@pytest.mark.parametrize("device, change", [("in_b", +2), ("in_b", -2), ("ncas_b", +1), ("top_b", -1)])
def test_changed_count_fails(device, change):
    design = load_design(START)
    changed = with_fingers(design, device, design.device(device).fingers + change)
    found = misses(changed, finger_sums(DECK.read_text()))
    assert found and all(device in line for line in found)


def test_finger_summed_twice_fails():
    text = DECK.read_text().replace("xmin_b_8.", "xmin_b_7.", 1)
    found = misses(load_design(START), finger_sums(text))
    assert found == ["gm_in: in_b[gm] sums fingers [1, 2, 3, 4, 5, 6, 7, 7], the design has 8"]


def test_unknown_device_fails():
    text = DECK.read_text().replace("xmtop_b_", "xmtop_c_")
    assert misses(load_design(START), finger_sums(text)) == ["gds_top: top_c is not a device of the design"]


def test_garbled_deck_fails():
    with pytest.raises(ValueError, match="no running sum"):
        finger_sums("* empty deck\n.end\n")
    with pytest.raises(ValueError, match="unread device reference"):
        finger_sums("let gm_in = gm_in + @m.xota.in_b_1[gm]\n")
    with pytest.raises(ValueError, match="unread device reference"):
        finger_sums("let gm_in = gm_in + @m.xota.xmin_b_1.mnfet[gm] + @m.xota.in_b_2[gm]\n")
