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

# SIDE KEEP-OUTS, half the spacing rule from the left and right edges
KEEPOUT_ACTIV = RULES["Act.b"] / 2
KEEPOUT_POLY = RULES["Gat.b"] / 2
KEEPOUT_METAL1 = RULES["M1.b"] / 2

# WELLS AND IMPLANTS (y in each half, measured from its VSS edge)
NWELL_BOTTOM = 1.75
NWELL_OVERHANG = 0.39        # past the VDDV edge
NWELL_SIDE = round(RULES["NW.c"] - KEEPOUT_ACTIV, 4)     # 0.205, past the left and right edges
PSD_BOTTOM = 1.76
PSD_OVERHANG = 0.39
PSD_SIDE = round(RULES["pSD.c"] - KEEPOUT_ACTIV, 4)      # 0.075

# DIFFUSION BANDS, under a gate
NMOS_BAND = (0.27, 1.44)
PMOS_BAND = (2.06, 3.51)

# SIGNAL TRACKS
SIGNAL_TRACKS = (2, 3, 4, 5, 6, 7)
CHANNEL_TRACKS = (3, 4, 5, 6)   # trunks and gate contacts; 6 only over narrow PMOS
OUTER_TRACKS = (2, 3, 4, 5, 6, 7)   # 2 and 7 only where no other net's contact lies below
CONTACT_ROWS = (2, 6)        # track of the contact nearest the channel, NMOS and PMOS

# TAP TIES, x from the tap centre
TAP_NWELL_TIE = (-0.18, 2.25, 0.18, 3.35)
TAP_NWELL_CONTACTS = (2.46, 2.80, 3.14)
TAP_SUBSTRATE_TIE = (-0.18, 0.35, 0.18, 1.10)
TAP_SUBSTRATE_CONTACTS = (0.50, 0.84)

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
