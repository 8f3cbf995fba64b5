"""The slice template: every number that rows, wells, rails and pins share."""

# ROWS
PITCH = 3.78
GRID = 0.48
RAIL_WIDTH = 0.44

# WELLS AND IMPLANTS, measured from a row's VSS line
NWELL_FROM_VSS = 1.75
NWELL_PAST_VDD = 0.39
NWELL_PAST_SIDE = 0.24
PSD_BAND = (1.76, 3.60)
PSD_PAST_VSS = 0.18
PSD_PAST_SIDE = 0.07

# TAPS
TAP_HEIGHT = 0.30
TAP_CONTACT_PITCH = 0.48

# PINS
PIN_WIDTH = 0.20
FIRST_TRACK = 0.24
LEFT_MARGIN = 0.48

# DEVICES, the kit's X1 widths
WN = 0.74
WP = 1.12
L = 0.13

# DEVICE BANDS, measured from a row's VSS line
NMOS_ACTIVE_BOTTOM = 0.56
PMOS_ACTIVE_TOP = 3.20

# Layer numbers of the kit (layer, datatype)
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "prBoundary": (189, 4),
}


def track_x(k):
    """Centre of vertical pin track k from the slice's left edge."""
    if k < 1:
        raise ValueError("track 0 lies in the left margin")
    return FIRST_TRACK + GRID * k


def row_middle(row):
    return PITCH * row + PITCH / 2


def row_vss(row):
    """y of the VSS line of a row; odd rows are mirrored, so their VSS is on top."""
    return PITCH * (row + 1) if row % 2 else PITCH * row


def row_vdd(row):
    return PITCH * row if row % 2 else PITCH * (row + 1)


def band(row, offset):
    """y of a point offset above a row's VSS line, in the row's own sense."""
    return row_vss(row) - offset if row % 2 else row_vss(row) + offset


def width_ok(width):
    return abs(width / GRID - round(width / GRID)) < 1e-6
