# ------------------------------------------------------------------------------
# tech.py    SKY130 layers and rules for the layout generator
# ------------------------------------------------------------------------------
# Rule names follow the kit's periphery rules; the KLayout deck is
# sky130A/libs.tech/klayout/drc/sky130A_mr.drc and Magic's is sky130A.tech.
# Every value is in um and on the 5 nm manufacturing grid.

import klayout.db as db

from ..design import DesignError

DBU                 = 0.001     # um per database unit
GRID                = 0.005     # x.1b manufacturing grid

# ------------------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------------------

LAYERS = {
    "nwell":   (64, 20),
    "diff":    (65, 20),
    "tap":     (65, 44),
    "poly":    (66, 20),
    "licon":   (66, 44),
    "li":      (67, 20),
    "mcon":    (67, 44),
    "met1":    (68, 20),
    "via":     (68, 44),
    "met2":    (69, 20),
    "via2":    (69, 44),
    "met3":    (70, 20),
    "via3":    (70, 44),
    "met4":    (71, 20),
    "hvi":     (75, 20),
    "nsdm":    (93, 44),
    "psdm":    (94, 20),
    "npc":     (95, 20),
    "hvntm":   (125, 20),
    "outline": (235, 4),
}

LABELS = {
    "li":   (67, 5),
    "met1": (68, 5),
    "met2": (69, 5),
    "met3": (70, 5),
    "met4": (71, 5),
}

METALS = ["li", "met1", "met2", "met3", "met4"]

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

DEVICES = {
    "sky130_fd_pr__nfet_g5v0d10v5": "n",
    "sky130_fd_pr__pfet_g5v0d10v5": "p",
}

FINGER_WIDTH        = 2.0       # generator's finger width
LENGTH_MIN          = 0.5       # hvpoly.13 thick-oxide gate length
LENGTH_MAX          = 100.0     # longest model bin of both devices
WIDTH_MIN           = 0.42      # difftap.2 channel width

# ------------------------------------------------------------------------------
# Diffusion and tap
# ------------------------------------------------------------------------------

NDIFF_TO_PTAP_HV    = 0.37      # hvdifftap.15b
NWELL_ENCL_PDIFF    = 0.33      # hvdifftap.17
NWELL_ENCL_NTAP     = 0.33      # hvdifftap.19
PTAP_TO_NWELL       = 0.43      # hvdifftap.20
HVI_ENCL_DIFF       = 0.18      # hvdifftap.22

# ------------------------------------------------------------------------------
# Wells, implants and thick-oxide markers
# ------------------------------------------------------------------------------

NWELL_SPACE_HV      = 2.00      # hvnwell.8 between wells on different nets
HVNTM_SPACE         = 0.70      # hvntm.2
HVNTM_ENCL_NDIFF    = 0.185     # hvntm.3
HVNTM_TO_PTAP       = 0.185     # hvntm.6a
IMPLANT_SPACE       = 0.38      # nsd.2, psd.2
IMPLANT_ENCL_DIFF   = 0.125     # nsd.5a, psd.5a
IMPLANT_ENCL_TAP    = 0.125     # nsd.5b, psd.5b
IMPLANT_TO_OTHER    = 0.13      # nsd.7, psd.7 to diff or tap of the other type

# ------------------------------------------------------------------------------
# Poly
# ------------------------------------------------------------------------------

DIFF_EXT_GATE       = 0.25      # poly.7
POLY_EXT_DIFF       = 0.13      # poly.8 endcap

# ------------------------------------------------------------------------------
# Local interconnect contact (licon) and nitride poly cut
# ------------------------------------------------------------------------------

LICON               = 0.17      # licon.1
LICON_SPACE         = 0.17      # licon.2
DIFF_ENCL_LICON_END = 0.06      # licon.5c on one of two adjacent sides
TAP_ENCL_LICON_END  = 0.12      # licon.7 on one of two adjacent sides
POLY_ENCL_LICON_END = 0.08      # licon.8a on one of two adjacent sides
LICON_TO_GATE       = 0.055     # licon.11
LICON_POLY_TO_DIFF  = 0.19      # licon.14
NPC_ENCL_LICON      = 0.10      # licon.15
NPC_TO_GATE         = 0.09      # npc.4

# ------------------------------------------------------------------------------
# Local interconnect (li) and mcon
# ------------------------------------------------------------------------------

LI_WIDTH            = 0.17      # li.1
LI_ENCL_LICON_END   = 0.08      # li.5 on one of two adjacent sides
LI_AREA             = 0.0561    # li.6
MCON                = 0.17      # ct.1
MCON_SPACE          = 0.19      # ct.2
LI_ENCL_MCON        = 0.0       # ct.4

# ------------------------------------------------------------------------------
# Metals and vias
# ------------------------------------------------------------------------------

M1_WIDTH            = 0.14      # m1.1
M1_SPACE            = 0.14      # m1.2
M1_ENCL_MCON_END    = 0.06      # m1.5 on two adjacent sides
M1_AREA             = 0.083     # m1.6

VIA                 = 0.15      # via.1a
VIA_SPACE           = 0.17      # via.2
M1_ENCL_VIA         = 0.055     # via.4a
M1_ENCL_VIA_END     = 0.085     # via.5a on two adjacent sides

M2_WIDTH            = 0.14      # m2.1
M2_SPACE            = 0.14      # m2.2
M2_ENCL_VIA_END     = 0.085     # m2.5 on two adjacent sides
M2_AREA             = 0.0676    # m2.6

VIA2                = 0.20      # via2.1a
VIA2_SPACE          = 0.20      # via2.2
M2_ENCL_VIA2        = 0.04      # via2.4
M2_ENCL_VIA2_END    = 0.085     # via2.5 on two adjacent sides
M3_ENCL_VIA2        = 0.065     # m3.4

M3_WIDTH            = 0.30      # m3.1
M3_SPACE            = 0.30      # m3.2
M3_AREA             = 0.24      # m3.6

VIA3                = 0.20      # via3.1
VIA3_SPACE          = 0.20      # via3.2
M3_ENCL_VIA3_END    = 0.09      # via3.5 on two adjacent sides
M4_ENCL_VIA3        = 0.065     # m4.3

M4_WIDTH            = 0.30      # m4.1
M4_AREA             = 0.24      # m4.4a

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------
# Two devices side by side in one ring keep these diffusion gaps, so that their
# own hvntm and implant shapes meet the spacing rules without being merged.

NMOS_SIDE_GAP       = round(HVNTM_SPACE + 2 * HVNTM_ENCL_NDIFF, 3)
PMOS_SIDE_GAP       = round(IMPLANT_SPACE + 2 * IMPLANT_ENCL_DIFF, 3)
WELL_RING_SPACE     = NWELL_SPACE_HV    # between n-well ring outlines on different nets

# ------------------------------------------------------------------------------
# Errors
# ------------------------------------------------------------------------------
# A layout error is a design error, so that the command line reports a design
# that cannot be drawn as it reports one that cannot be read.


class LayoutError(DesignError):
    pass


# ------------------------------------------------------------------------------
# Grid and layout helpers
# ------------------------------------------------------------------------------


def nm(value):
    """A length in um as an integer number of database units."""
    return int(round(value / DBU))


def box_nm(box):
    """A box in um as one in database units."""
    return db.Box(nm(box.left), nm(box.bottom), nm(box.right), nm(box.top))


def box_um(box):
    return box.to_dtype(DBU)


def on_grid(value):
    return abs(value / GRID - round(value / GRID)) < 1e-6


def new_layout():
    layout = db.Layout()
    layout.dbu = DBU
    return layout


def layer(layout, name):
    return layout.layer(*LAYERS[name])


def check_layout(layout):
    if abs(layout.dbu - DBU) > 1e-12:
        raise LayoutError(f"the layout's dbu is {layout.dbu} um; the generator draws at {DBU} um")


def label(cell, metal, text, box):
    """A net label at the centre of box (um) on a metal's label purpose."""
    at = box.center()
    cell.shapes(cell.layout().layer(*LABELS[metal])).insert(db.DText(text, at.x, at.y))
