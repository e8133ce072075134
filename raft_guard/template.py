from .technology import RULES

# SITE AND GRID
SITE_WIDTH = 0.48
ROW_HEIGHT = 3.78
DOUBLE_HEIGHT = 2 * ROW_HEIGHT
SITE = "rg_site"
SITE_DOUBLE = "rg_site_dh"
TRACK_PITCH = 0.42           # horizontal tracks, Metal1 Metal3 Metal5
TRACK_COUNT = 9              # per row, rails on tracks 0 and 9
VERTICAL_PITCH = 0.48        # vertical tracks, Metal2 Metal4
VERTICAL_OFFSET = 0.24

# RAILS
RAIL_WIDTH = 0.44            # VSS and VDDV on Metal1
VDD_RAIL_WIDTH = 0.20        # always-on VDD on Metal3, over the VDDV rail

# WELLS AND IMPLANTS (y in each half, measured from its VSS edge)
NWELL_BOTTOM = 1.75
NWELL_OVERHANG = 0.39        # past the VDDV edge
NWELL_SIDE = 0.24            # past the left and right edges
PSD_BOTTOM = 1.76
PSD_OVERHANG = 0.39
PSD_SIDE = 0.09

# DIFFUSION BANDS
NMOS_BAND = (0.27, 1.44)     # under a gate
PMOS_BAND = (2.06, 3.51)
NMOS_FREE_BOTTOM = 0.11      # away from any gate
PMOS_FREE_TOP = 3.67

# SIDE KEEP-OUTS, half the spacing rule from the left and right edges
KEEPOUT_ACTIV = RULES["Act.b"] / 2
KEEPOUT_POLY = RULES["Gat.b"] / 2
KEEPOUT_METAL1 = RULES["M1.b"] / 2
KEEPOUT_CONT = RULES["Cnt.b"] / 2

# SIGNAL TRACKS
SIGNAL_TRACKS = (2, 3, 4, 5, 6, 7)
CHANNEL_TRACKS = (3, 4, 5)   # between the contact rows of an x1 cell

# X1 DEVICE ROWS
NMOS_X1 = (0.27, 1.01)       # w = 0.74
PMOS_X1 = (2.39, 3.51)       # w = 1.12
NMOS_CONTACTS = (0.50, 0.84)
PMOS_CONTACTS = (2.60, 2.94)

# WIRES
TRUNK_WIDTH = 0.21           # room for a Via1 with side enclosure
BRANCH_WIDTH = 0.16
METAL2_WIDTH = 0.20


def track_y(index):
    return round(index * TRACK_PITCH, 4)


def vertical_x(index):
    return round(VERTICAL_OFFSET + index * VERTICAL_PITCH, 4)


def vertical_tracks(width):
    count = int(round(width / VERTICAL_PITCH))
    return [vertical_x(k) for k in range(count)]


def sites(width):
    count = width / SITE_WIDTH
    if abs(count - round(count)) > 1e-6:
        raise ValueError(f"width {width} is not a whole number of sites")
    return int(round(count))
