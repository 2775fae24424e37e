from dataclasses import dataclass

# LAYERS (GDS layer, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD = (7, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
PSD = (14, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
METAL2_TEXT = (10, 25)
NWELL = (31, 0)
NBULAY = (32, 0)
PR_BOUNDARY = (189, 4)

# ROW TEMPLATE (um)
SITE_NAME = "LiftSite"
SITE_WIDTH = 0.48
ROW_HEIGHT = 3.36
RAIL_WIDTH = 0.44
TRACK_PITCH = 0.42
TRACK_OFFSET = 0.21
COLUMN_PITCH = 0.48
COLUMN_OFFSET = 0.24
NWELL_BOTTOM = 1.49
NWELL_SIDE_OVERHANG = 0.07
PSD_MARGIN = 0.155  # half of pSD.b, kept from the top and bottom edges
DBU = 0.001


def tracks(rows=1):
    """Horizontal Metal1 track centres of a cell of ROWS rows, rails included."""
    count = round(rows * ROW_HEIGHT / TRACK_PITCH)
    return [round(TRACK_OFFSET + k * TRACK_PITCH, 3) for k in range(count)]


def rail_heights(rows=1):
    return [round(k * ROW_HEIGHT, 3) for k in range(rows + 1)]


def signal_tracks(rows=1):
    """Tracks that lie clear of every rail."""
    clear = RAIL_WIDTH / 2 + 0.18 + 0.08
    return [y for y in tracks(rows) if all(abs(y - rail) >= clear for rail in rail_heights(rows))]


def columns(width):
    """Vertical Via1 landing columns inside a cell of this width."""
    count = round(width / COLUMN_PITCH)
    return [round(COLUMN_OFFSET + k * COLUMN_PITCH, 3) for k in range(count)]
