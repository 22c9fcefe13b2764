# switches: reset T-switch, input switch with its dummy, range switches

PMOS_L = 0.4
NMOS_L = 0.45
PITCH = 1.4
XP4_W = 0.68

# row 2: VDDA PMOS on the left, the range and OUT-side NMOS on the right, tops at y = 0
P_ROW_X = 1.9
N_ROW_X = 8.6

# top row: the SUM side, bottoms at y = 5
SUM_ROW_Y = 5.0
SUM_ROW_X = 2.6
XN1_X = 7.73

# gate tracks (Metal2) between the rows, from row 2 up
GATE_TRACKS = {"rng": 1.0, "rngb": 1.5, "rstb": 2.0, "rst": 2.5, "rstgb": 3.0, "ing": 3.5, "ingb": 4.0}
GATE_TRACK_LEFT = 2.0

# source and drain tracks (Metal2) under row 2
DIFF_TRACKS = {"vref": -2.6, "x": -3.1, "out": -3.6, "mid": -4.1}

# The vref line stays 0.5 um off the strap. At minimum space it added 0.56 fF to SUM.
SUM_STRAP = (6.0, 6.16)
VREF_LINE = (6.66, 6.82)
VREF_DROP_X = -0.42


# Every via here meets a wire on both metals, so its pads can stay at 0.3 um, which
# the tracks are spaced for.
def column_to_track(block, mos, k, y):
    block.extend(mos, k, y)
    block.via(mos.column_centre(k), y, "Metal1", "Metal2", pad=0.3)
    return mos.column_centre(k)


def gate_to_track(block, mos, side, y):
    x, pad_y = block.gate_contact(mos, 0, side)
    block.rect("Metal1", x - 0.08, min(y, pad_y), x + 0.08, max(y, pad_y))
    block.via(x, y, "Metal1", "Metal2", pad=0.3)
    return x


def draw(block):
    reaches = {name: [] for name in list(GATE_TRACKS) + list(DIFF_TRACKS)}

    # row 2, VDDA well
    block.pcell("ntap1", {"w": "1u", "l": "1u"}, 0.0, -1.0)
    p_row = {}
    for index, (name, w) in enumerate((("XP7", 2.0), ("XP6", 2.0), ("XP2", 2.0), ("XP3", 0.5))):
        p_row[name] = block.mos("p", w, PMOS_L, 1, P_ROW_X + index * PITCH, -w)
    block.rect("NWell", -0.7, -2.62, P_ROW_X + 3 * PITCH + 1.08 + 0.62, 0.62)
    block.label("Metal1", "vdda", 0.5, -0.5)

    # row 2, NMOS
    n_row = {}
    for index, (name, w) in enumerate((("XN7", 1.0), ("XN6", 1.0), ("XN2", 1.0), ("XN3", 0.5))):
        n_row[name] = block.mos("n", w, NMOS_L, 1, N_ROW_X + index * PITCH, -w)

    # row 2 sources and drains, paired so that neighbours share a net
    row_nets = {"XP7": ("vref", "x"), "XP6": ("x", "out"), "XP2": ("out", "mid"), "XP3": ("mid", "vref"),
                "XN7": ("vref", "x"), "XN6": ("x", "out"), "XN2": ("out", "mid"), "XN3": ("mid", "vref")}
    devices = {**p_row, **n_row}
    for name, nets in row_nets.items():
        for k, net in enumerate(nets):
            reaches[net].append(column_to_track(block, devices[name], k, DIFF_TRACKS[net]))

    # row 2 gates, pads on top
    row_gates = {"XP7": "rng", "XP6": "rngb", "XP2": "rstb", "XP3": "rst",
                 "XN7": "rngb", "XN6": "rng", "XN2": "rst", "XN3": "rstb"}
    for name, net in row_gates.items():
        reaches[net].append(gate_to_track(block, devices[name], +1, GATE_TRACKS[net]))

    # SUM row: input switch and dummy in one orientation, then XP1, all in the vref well
    block.pcell("ntap1", {"w": "1u", "l": "1u"}, 0.6, SUM_ROW_Y)
    xp4 = block.mos("p", XP4_W, PMOS_L, 1, SUM_ROW_X, SUM_ROW_Y)
    xp5 = block.mos("p", 0.3, PMOS_L, 1, SUM_ROW_X + PITCH, SUM_ROW_Y)
    xp1 = block.mos("p", 0.3, PMOS_L, 1, SUM_ROW_X + 2 * PITCH, SUM_ROW_Y)
    block.rect("NWell", -0.1, SUM_ROW_Y - 0.62, xp1.x + 1.08 + 0.62, 6.7)
    xn1 = block.mos("n", 0.3, NMOS_L, 1, XN1_X, SUM_ROW_Y)

    # SUM row gates
    # The pads face the channel below the row, so that no net that steps by volts comes
    # near the strap above it.
    for mos, net in ((xp4, "ingb"), (xp5, "ing"), (xp1, "rstgb"), (xn1, "rst")):
        reaches[net].append(gate_to_track(block, mos, -1, GATE_TRACKS[net]))

    # SUM strap on Metal1 only
    sum_columns = ((xp4, 1), (xp5, 0), (xp5, 1), (xp1, 0), (xn1, 1))
    for mos, k in sum_columns:
        block.extend(mos, k, SUM_STRAP[1])
    block.rect("Metal1", xp4.column(1)[0], SUM_STRAP[0], xn1.column(1)[1], SUM_STRAP[1])
    block.label("Metal1", "sum", xp5.column_centre(0), SUM_STRAP[0] + 0.08)

    # vref line beside the strap, from the well tap
    block.rect("Metal1", 0.68, 5.9, 1.52, VREF_LINE[1])
    block.rect("Metal1", 0.68, VREF_LINE[0], xn1.column(1)[1], VREF_LINE[1])
    block.label("Metal1", "vref", 1.1, VREF_LINE[0] + 0.08)

    # vref down the left edge to its track
    block.rect("Metal1", VREF_DROP_X - 0.08, 5.4, 0.84, 5.56)
    block.rect("Metal1", VREF_DROP_X - 0.08, DIFF_TRACKS["vref"], VREF_DROP_X + 0.08, 5.56)
    block.via(VREF_DROP_X, DIFF_TRACKS["vref"], "Metal1", "Metal2", pad=0.3)
    reaches["vref"].append(VREF_DROP_X)

    # mid: XP1 to XN1 at device level, then down between the wells to its track
    block.rect("Metal1", xp1.column(1)[0], SUM_ROW_Y + 0.07, xn1.column(0)[1], SUM_ROW_Y + 0.23)
    reaches["mid"].append(column_to_track(block, xn1, 0, DIFF_TRACKS["mid"]))

    block.label("Metal1", "in", xp4.column_centre(0), SUM_ROW_Y + 0.32)

    # tracks
    for net, y in GATE_TRACKS.items():
        block.wire("Metal2", [(GATE_TRACK_LEFT, y), (max(reaches[net]), y)])
        block.label("Metal2", net, GATE_TRACK_LEFT, y)
    for net, y in DIFF_TRACKS.items():
        block.wire("Metal2", [(min(reaches[net]), y), (max(reaches[net]), y)])
    block.label("Metal2", "x", min(reaches["x"]), DIFF_TRACKS["x"])
    block.label("Metal2", "out", min(reaches["out"]), DIFF_TRACKS["out"])

    # rstg drives nothing here, so its port is a bare Metal2 pad
    block.rect("Metal2", 0.2, 2.4, 1.0, 2.6)
    block.label("Metal2", "rstg", 0.6, 2.5)

    # thick oxide over every device, substrate ring
    block.rect("ThickGateOx", -1.0, -4.3, 14.2, 6.95)
    block.substrate_ring(-1.4, -4.7, 14.6, 7.35)
