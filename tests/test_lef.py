# ------------------------------------------------------------------------------
# test_lef.py    LEF abstract writer
# ------------------------------------------------------------------------------

import klayout.db as db
import pytest

from hastesizer.lef import LefError, lef_text

# A cell is only valid while its layout lives.
KEPT = []


def block(label_layer=(69, 5), label_at=(1000, 1000), boundary=True):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("small")
    met2, met1 = layout.layer(69, 20), layout.layer(68, 20)
    cell.shapes(met2).insert(db.Box(500, 500, 1500, 4000))
    cell.shapes(met1).insert(db.Box(2000, 500, 3000, 1500))
    cell.shapes(met1).insert(db.Box(2000, 1000, 2500, 3000))
    cell.shapes(layout.layer(*label_layer)).insert(db.Text("out", db.Trans(db.Point(*label_at))))
    if boundary:
        cell.shapes(layout.layer(235, 4)).insert(db.Box(0, 0, 5000, 5000))
    KEPT.append(layout)
    return cell


def test_pin_and_obstruction():
    text = lef_text(block(), ["out"], {"out": "OUTPUT"})
    assert "SIZE 5.000 BY 5.000 ;" in text
    pin = text.split("PIN out")[1].split("END out")[0]
    assert "DIRECTION OUTPUT" in pin and "LAYER met2" in pin
    assert "RECT 0.500 0.500 1.500 4.000 ;" in pin
    obstruction = text.split("  OBS")[1]
    assert "LAYER met1" in obstruction and "LAYER met2" not in obstruction
    assert obstruction.count("RECT") == 2


def test_label_off_metal():
    with pytest.raises(LefError, match="lies on no met2"):
        lef_text(block(label_at=(4500, 4500)), ["out"], {})


def test_port_without_label():
    with pytest.raises(LefError, match="no label on metal for vdd"):
        lef_text(block(), ["out", "vdd"], {})


def test_outline_off_origin():
    cell = block(boundary=False)
    with pytest.raises(LefError, match="not at the origin"):
        lef_text(cell, ["out"], {})
