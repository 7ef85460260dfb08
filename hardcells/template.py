"""Row template of the hc_dh double-height site, in um from the cell's bottom edge."""

# KIT RULES (SG13G2 layout rules, sections 5.1, 5.5, 5.10)
ACT_B = 0.21    # Act.b, Activ space
PSD_C = 0.18    # pSD.c, pSD enclosure of P+Activ in NWell
PSD_C1 = 0.03   # pSD.c1, pSD enclosure of P+Activ in PWell
PSD_D = 0.18    # pSD.d, pSD space to N+Activ in PWell
PSD_D1 = 0.03   # pSD.d1, pSD space to N+Activ in NWell
PSD_I = 0.30    # pSD.i, pSD enclosure of a PFET gate
PSD_J = 0.30    # pSD.j, pSD space to an NFET gate
NW_C = 0.31     # NW.c, NWell enclosure of P+Activ
NW_D = 0.31     # NW.d, NWell space to N+Activ outside the well

GRID = 0.005

# SITE
SITE_NAME = "hc_dh"
SITE_WIDTH = 0.48
ROW_HEIGHT = 3.78
HEIGHT = round(2 * ROW_HEIGHT, 3)

# RAILS (Metal1, full width)
RAIL_WIDTH = 0.44
VSS_RAILS = ((-RAIL_WIDTH / 2, RAIL_WIDTH / 2),
             (round(HEIGHT - RAIL_WIDTH / 2, 3), round(HEIGHT + RAIL_WIDTH / 2, 3)))
VDD_RAIL = (round(ROW_HEIGHT - RAIL_WIDTH / 2, 3), round(ROW_HEIGHT + RAIL_WIDTH / 2, 3))

# TIES under the rails, as the kit's cells draw them
TIE_HALF = 0.15
SUB_TIE_ACT = (-TIE_HALF, TIE_HALF)
SUB_TIE_PSD = (round(-TIE_HALF - PSD_C1, 3), round(TIE_HALF + PSD_C1, 3))
WELL_TIE_ACT = (round(ROW_HEIGHT - TIE_HALF, 3), round(ROW_HEIGHT + TIE_HALF, 3))
TIE_CONT_PITCH = 0.48
TIE_CONT_OFFSET = 0.24

# WELL AND IMPLANT, lower row (the upper row is the mirror image about ROW_HEIGHT)
NWELL_BOTTOM = 1.75             # the kit's cells draw the well edge here
NWELL_SIDE = 0.24               # the well runs past both cell sides by this much
PSD_BOTTOM = 1.76               # the kit's cells start the PMOS pSD here
PSD_TOP = round(WELL_TIE_ACT[0] - PSD_D1, 3)
PSD_SIDE = 0.07                 # pSD runs past both cell sides by this much

# DEVICE BANDS, lower row
NMOS_DIFF = (round(max(SUB_TIE_ACT[1] + ACT_B, SUB_TIE_PSD[1] + PSD_D), 3),
             round(NWELL_BOTTOM - NW_D, 3))
NMOS_CHANNEL = (round(SUB_TIE_PSD[1] + PSD_J, 3), NMOS_DIFF[1])
PMOS_DIFF = (round(NWELL_BOTTOM + NW_C, 3),
             round(min(WELL_TIE_ACT[0] - ACT_B, PSD_TOP - PSD_C), 3))
PMOS_CHANNEL = (round(max(PMOS_DIFF[0], PSD_BOTTOM + PSD_I), 3), round(PSD_TOP - PSD_I, 3))

NMOS_MAX_FINGER = round(NMOS_CHANNEL[1] - NMOS_CHANNEL[0], 3)
PMOS_MAX_FINGER = round(PMOS_CHANNEL[1] - PMOS_CHANNEL[0], 3)

# TRACKS
M1_TRACK_PITCH = 0.48           # Metal1 y pitch of the platform's make_tracks.tcl
M2_TRACK_OFFSET = 0.0           # Metal2 x offset of the platform's make_tracks.tcl
M2_TRACK_PITCH = 0.42           # Metal2 x pitch of the platform's make_tracks.tcl

# PIN LANDING: a pin bar as high as a Via1 with its side enclosure (V1.c) reaches a
# Metal2 track at any placement when it spans one Metal2 pitch plus a Via1 and its
# endcap enclosure (V1.c1) at both ends.
VIA1 = 0.19
V1_C = 0.01     # V1.c
V1_C1 = 0.05    # V1.c1
PIN_MIN_HEIGHT = round(VIA1 + 2 * V1_C, 3)
PIN_MIN_SPAN = round(M2_TRACK_PITCH + VIA1 + 2 * V1_C1, 3)

# RAIL KEEP-OUT: the platform's pdngen drops a Via1 to TopVia1 stack on every rail under
# each TopMetal1 stripe, before placement and at any x. Its Metal2 is one row of Via1
# cuts with the endcap enclosure below and above, centred on the rail.
M2_C1 = 0.05    # M2.c1, Metal2 endcap enclosure of Via1
M2_E = 0.24     # M2.e, Metal2 space beside a line wider than 0.39 with a parallel run over 1.0
STACK_M2_HALF = round(VIA1 / 2 + M2_C1, 3)
KEEPOUT_HALF = round(STACK_M2_HALF + M2_E, 3)


# P+ BRIDGES: a net's PMOS diffusion may run from one row's band to the other's through an
# opening of the well tie. The opening between two bridges' pSD, closed by the pSD of both
# bands, must hold pSD.l's enclosed area, and a bridge of the neighbouring cell closes the
# same hole across the side, so each bridge keeps half of it from each side.
PSD_L = 0.25    # pSD.l, least pSD enclosed area
ACT_A = 0.15    # Act.a
ACT_D = 0.122   # Act.d, least Activ area
TIE_GAP = round(2 * (ROW_HEIGHT - PSD_TOP), 3)
BRIDGE_PSD_APART = round(-(-PSD_L / TIE_GAP // GRID) * GRID, 3)
BRIDGE_SIDE = round(-(-(BRIDGE_PSD_APART / 2) // GRID) * GRID + PSD_C, 3)
BRIDGE_APART = round(BRIDGE_PSD_APART + 2 * PSD_C, 3)
# A piece of well tie between two openings holds Act.d. A piece at a side may meet a
# neighbour whose tie is open there, so it holds Act.d alone or runs out to the side.
TIE_PIECE = round(-(-ACT_D / (WELL_TIE_ACT[1] - WELL_TIE_ACT[0]) // GRID) * GRID, 3)


def mirror(y):
    """The upper-row position of a lower-row y."""
    return round(HEIGHT - y, 3)


def band(kind, row, part="channel"):
    """The (bottom, top) of a device band; kind 'n' or 'p', row 0 (lower) or 1 (upper)."""
    table = {("n", "channel"): NMOS_CHANNEL, ("n", "diff"): NMOS_DIFF,
             ("p", "channel"): PMOS_CHANNEL, ("p", "diff"): PMOS_DIFF}
    low, high = table[(kind, part)]
    if row == 0:
        return low, high
    return mirror(high), mirror(low)


def m1_tracks(row):
    """Horizontal Metal1 track positions inside a row, clear of the rails."""
    tracks = []
    k = 1
    while True:
        y = round(k * M1_TRACK_PITCH, 3)
        if y > ROW_HEIGHT - RAIL_WIDTH / 2 - 0.22:
            break
        tracks.append(y if row == 0 else mirror(y))
        k += 1
    return tracks


def nwell(width):
    return (-NWELL_SIDE, NWELL_BOTTOM, width + NWELL_SIDE, mirror(NWELL_BOTTOM))


def psd_boxes(width):
    """pSD boxes: both substrate ties and both PMOS bands."""
    x0, x1 = -PSD_SIDE, width + PSD_SIDE
    return [
        (x0, SUB_TIE_PSD[0], x1, SUB_TIE_PSD[1]),
        (x0, PSD_BOTTOM, x1, PSD_TOP),
        (x0, mirror(PSD_TOP), x1, mirror(PSD_BOTTOM)),
        (x0, mirror(SUB_TIE_PSD[1]), x1, mirror(SUB_TIE_PSD[0])),
    ]


def keepout_bands():
    """(bottom, top) of each rail's band that a cell keeps clear on Metal2 and above."""
    centres = (0.0, ROW_HEIGHT, HEIGHT)
    return [(round(c - KEEPOUT_HALF, 3), round(c + KEEPOUT_HALF, 3)) for c in centres]
