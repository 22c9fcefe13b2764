# ota: gain-boosted folded cascode with the 1 pF MIM beside the input pair

# row baselines (Activ bottom), um
Y_BIAS_N = 0.0
Y_PAIR = 7.5
Y_MIRROR = 21.0
Y_CASCODE_N = 25.0
Y_CASCODE_P = 32.0
Y_TAP_P = 41.2
Y_BIAS_P = 43.5
Y_TAP_N = 19.6

# input pair: ten drain-sharing finger pairs, A (MN1, drain fl) and B (MN2, drain fr)
PAIR_ORDER = "ABBAABBAAB"

HALF_PAD = 0.18


def mid(span):
    return (span[0] + span[1]) / 2


def col(mos, k):
    return mid(mos.column(k))


def gate(mos, j):
    return mid(mos.gate(j))


def strap(block, mos, fingers, side, pads, clear=0.0, bar=False):
    """Poly strap beyond one end of the listed fingers, contacted at each x in pads."""
    edge = mos.top + 0.18 if side > 0 else mos.y - 0.18
    near = edge + side * clear
    far = near + side * 0.36
    low, high = min(near, far), max(near, far)
    centre = (low + high) / 2
    if clear:
        for j in fingers:
            left, right = mos.gate(j)
            block.rect("GatPoly", left, min(edge, near), right, max(edge, near))
    xs = list(pads) + ([gate(mos, j) for j in fingers] if bar else [])
    left = min([mos.gate(fingers[0])[0]] + [x - HALF_PAD for x in xs])
    right = max([mos.gate(fingers[-1])[1]] + [x + HALF_PAD for x in xs])
    block.rect("GatPoly", left, low, right, high)
    for x in xs:
        block.rect("Cont", x - 0.08, centre - 0.08, x + 0.08, centre + 0.08)
        block.rect("Metal1", x - HALF_PAD, centre - 0.15, x + HALF_PAD, centre + 0.15)
    if bar:
        block.rect("Metal1", min(xs) - HALF_PAD, centre - 0.15, max(xs) + HALF_PAD, centre + 0.15)
    return centre


def extend(block, mos, k, y):
    """Column k's Metal1 carried from the Activ edge out to y."""
    left, right = mos.column(k)
    block.rect("Metal1", left, min(y, mos.y), right, max(y, mos.top))


def m1(block, *points):
    block.wire("Metal1", points, 0.2)


def m2(block, *points):
    block.wire("Metal2", points, 0.3)


def m3(block, *points):
    block.wire("Metal3", points, 0.3)


def m4(block, *points):
    block.wire("Metal4", points, 0.3)


def ptap_strip(block, x1, y1, x2, y2):
    block.rect("Activ", x1, y1, x2, y2)
    block.rect("pSD", x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)
    block.rect("Metal1", x1 + 0.1, y1 + 0.1, x2 - 0.1, y2 - 0.1)
    block.contacts(x1 + 0.1, y1 + 0.1, x2 - 0.1, y2 - 0.1)


def draw(block):
    via = block.via

    # bias NMOS row
    mn0 = block.mos("n", 18, 4, 4, 3.28, Y_BIAS_N)
    mn7 = block.mos("n", 1, 4, 1, 23.0, Y_BIAS_N)
    mn8 = block.mos("n", 1.33, 1, 1, 29.5, Y_BIAS_N)
    mn9 = block.mos("n", 0.3, 6, 1, 32.5, Y_BIAS_N)

    # input pair with a dummy finger at each end
    dummy_left = block.mos("n", 10, 2, 1, 0.0, Y_PAIR)
    pair = block.mos("n", 200, 2, 20, 3.28, Y_PAIR)
    dummy_right = block.mos("n", 10, 2, 1, 51.78, Y_PAIR)

    # NMOS mirror, cascodes and booster halves
    mn34 = block.mos("n", 8, 1, 4, 37.4, Y_MIRROR)
    mn5_left = block.mos("n", 4, 1, 1, 36.5, Y_CASCODE_N)
    mn6 = block.mos("n", 8, 1, 2, 38.78, Y_CASCODE_N)
    mn5_right = block.mos("n", 4, 1, 1, 42.44, Y_CASCODE_N)
    mnab = block.mos("n", 2, 2, 2, 30.5, Y_CASCODE_N)
    mnb12 = block.mos("n", 2, 4, 2, 45.5, Y_CASCODE_N)

    # PMOS folding sources, cascodes and boosters
    mpt = block.mos("p", 1, 4, 1, 6.0, Y_CASCODE_P)
    mp12 = block.mos("p", 34, 4, 4, 11.8, Y_CASCODE_P)
    mpab = block.mos("p", 2, 2, 2, 30.5, Y_CASCODE_P)
    mp3_left = block.mos("p", 4, 1, 1, 36.5, Y_CASCODE_P)
    mp4 = block.mos("p", 8, 1, 2, 38.78, Y_CASCODE_P)
    mp3_right = block.mos("p", 4, 1, 1, 42.44, Y_CASCODE_P)
    mpb12 = block.mos("p", 8, 1, 2, 45.5, Y_CASCODE_P)

    # PMOS bias. MP0 stays one 2 um finger: as two 1 um fingers it set the tail
    # current 4 % low (PSP narrow-width effect).
    mp5 = block.mos("p", 1, 4, 1, 0.0, Y_BIAS_P)
    mp0 = block.mos("p", 2, 4, 1, 5.28, Y_BIAS_P)
    mp6 = block.mos("p", 1, 4, 1, 10.56, Y_BIAS_P)

    # 1 pF compensation: bottom plate (Metal5) on inp, top plate on inn
    block.pcell("cmim", {"w": "26u", "l": "26u"}, -29.6, 0.6)

    # implants and oxide over whole groups, so that gaps inside a group do not
    # leave slivers under the minimum pSD and ThickGateOx spacing
    block.rect("ThickGateOx", -0.9, -1.0, 55.6, 46.9)
    block.rect("pSD", mp3_left.x - 0.18, Y_CASCODE_P - 0.4, mp3_right.right + 0.18, mp4.top + 0.4)
    block.rect("pSD", mp5.x - 0.18, Y_BIAS_P - 0.4, mp6.right + 0.18, mp0.top + 0.4)
    block.rect("NWell", -1.0, 30.5, 49.6, 46.6)

    # taps
    ptap_strip(block, -0.5, Y_TAP_N - 0.3, 55.0, Y_TAP_N + 0.3)
    block.rect("Metal1", 54.5, Y_TAP_N - 0.2, 57.0, Y_TAP_N + 0.2)
    block.pcell("ntap1", {"w": "48.9u", "l": "1u"}, -0.3, Y_TAP_P)
    block.substrate_ring(-31.5, -1.8, 56.5, 47.6)
    tap_low, tap_high = Y_TAP_P + 0.1, Y_TAP_P + 0.9

    # bias NMOS: vssa to the ring, nb diode, vcn diode, sn link
    ring = -2.1
    for k in (0, 2, 4):
        extend(block, mn0, k, ring)
    extend(block, mn7, 1, ring)
    extend(block, mn9, 1, ring)
    nb_y = strap(block, mn0, [0, 1, 2, 3], +1, [21.6])
    nb_low = strap(block, mn7, [0], +1, [22.5])
    extend(block, mn7, 0, nb_low + 0.15)
    block.rect("Metal1", 22.5, nb_low - 0.15, col(mn7, 0) + 0.08, nb_low + 0.15)
    m1(block, (21.6, nb_y), (22.5, nb_y), (22.5, nb_low))
    vcn_high = strap(block, mn8, [0], +1, [29.0])
    extend(block, mn8, 0, vcn_high + 0.15)
    block.rect("Metal1", 29.0, vcn_high - 0.15, col(mn8, 0) + 0.08, vcn_high + 0.15)
    vcn_low = strap(block, mn9, [0], +1, [32.0])
    m1(block, (29.0, vcn_high), (29.0, 2.3), (32.0, 2.3), (32.0, vcn_low))
    extend(block, mn8, 1, -0.7)
    extend(block, mn9, 0, -0.7)
    m1(block, (col(mn8, 1), -0.7), (col(mn9, 0), -0.7))

    # tail: MN0 drains up to the pair's sources
    for k in (1, 3):
        via(col(mn0, k), 2.25, "Metal1", "Metal2")
    m2(block, (col(mn0, 1), 2.25), (col(mn0, 3), 2.25))
    tail_y = Y_PAIR + 1.0
    for k in range(0, 21, 2):
        via(col(pair, k), tail_y, "Metal1", "Metal2")
    m2(block, (col(pair, 0), tail_y), (col(pair, 20), tail_y))
    via(12.19, 2.25, "Metal2", "Metal3")
    via(12.19, tail_y, "Metal2", "Metal3")
    m3(block, (12.19, 2.25), (12.19, tail_y))

    # pair drains: fl and fr tracks over the fingers
    fl_pair, fr_pair = Y_PAIR + 5.0, Y_PAIR + 9.0
    fl_cols = [2 * i + 1 for i, side in enumerate(PAIR_ORDER) if side == "A"]
    fr_cols = [2 * i + 1 for i, side in enumerate(PAIR_ORDER) if side == "B"]
    for k in fl_cols:
        via(col(pair, k), fl_pair, "Metal1", "Metal2")
    for k in fr_cols:
        via(col(pair, k), fr_pair, "Metal1", "Metal2")
    m2(block, (col(pair, fl_cols[0]), fl_pair), (col(pair, fl_cols[-1]), fl_pair))
    m2(block, (col(pair, fr_cols[0]), fr_pair), (col(pair, fr_cols[-1]), fr_pair))

    # pair gates: inp above, inn below, each on a full Metal1 bar
    a_fingers = [j for j in range(20) if PAIR_ORDER[j // 2] == "A"]
    b_fingers = [j for j in range(20) if PAIR_ORDER[j // 2] == "B"]
    inp_y = strap(block, pair, a_fingers, +1, [], clear=0.18, bar=True)
    inn_y = strap(block, pair, b_fingers, -1, [], clear=0.18, bar=True)

    # dummies: gate, source and drain on vssa, up to the ptap strip
    for dummy in (dummy_left, dummy_right):
        centre = gate(dummy, 0)
        dummy_y = strap(block, dummy, [0], +1, [centre])
        extend(block, dummy, 0, Y_TAP_N)
        extend(block, dummy, 1, Y_TAP_N)
        block.rect("Metal1", col(dummy, 0) - 0.08, dummy_y - 0.15, centre, dummy_y + 0.15)

    # inp: bar to the MIM bottom plate through a Metal5 tab
    inp_x = gate(pair, a_fingers[0])
    via(inp_x, inp_y, "Metal1", "Metal2")
    m2(block, (inp_x, inp_y), (-2.2, inp_y))
    via(-2.2, inp_y, "Metal2", "Metal5")
    block.rect("Metal5", -3.1, inp_y - 0.19, -2.0, inp_y + 0.19)
    block.label("Metal5", "inp", -16.6, 13.6)

    # inn: bar out under the left dummy, up to TopMetal1 and the top plate
    block.rect("Metal1", -2.4, inn_y - 0.15, gate(pair, b_fingers[0]), inn_y + 0.15)
    via(-2.2, inn_y, "Metal1", "Metal5")
    block.rect("Metal5", -2.51, inn_y - 0.31, -1.89, inn_y + 0.31)
    block.rect("TopVia1", -2.41, inn_y - 0.21, -1.99, inn_y + 0.21)
    block.rect("TopMetal1", -5.0, inn_y - 0.82, -1.47, inn_y + 0.82)
    block.label("TopMetal1", "inn", -16.6, 13.6)

    # fl and fr up to the folding row
    fl_top, fr_top = Y_CASCODE_P + 3.3, Y_CASCODE_P + 2.3
    for x, low, high in ((19.5, fl_pair, fl_top), (27.0, fr_pair, fr_top)):
        via(x, low, "Metal2", "Metal3")
        via(x, high, "Metal2", "Metal3")
        m3(block, (x, low), (x, high))

    # MP1/MP2, A B B A: drains on fl/fr, sources up to the n-tap
    for k in (1, 3):
        extend(block, mp12, k, tap_low)
    for k in (0, 4):
        via(col(mp12, k), fl_top, "Metal1", "Metal2")
    via(col(mp12, 2), fr_top, "Metal1", "Metal2")
    ibias_x = mp12.x - 0.5
    ibias_low = strap(block, mp12, [0, 1, 2, 3], -1, [ibias_x])

    # MP3/MP4, A B B A around the out column
    for mos, k in ((mp3_left, 1), (mp3_right, 0)):
        via(col(mos, k), fl_top, "Metal1", "Metal2")
    for k in (0, 2):
        via(col(mp4, k), fr_top, "Metal1", "Metal2")

    # The single-finger booster pairs sit side by side on a shared source.
    # Half-width fingers for A B B A cost 1.3 dB of gain in PSP.
    # MPB1/MPB2: A is MPB1 (gate fr, drain g4), B is MPB2 (gate fl, drain g3)
    extend(block, mpb12, 1, tap_low)
    fl_x = gate(mpb12, 1)
    fr_x = gate(mpb12, 0)
    fl_pad = strap(block, mpb12, [1], +1, [fl_x], clear=0.18)
    fr_pad = strap(block, mpb12, [0], -1, [fr_x], clear=0.18)
    m2(block, (col(mp12, 0), fl_top), (fl_x, fl_top), (fl_x, fl_pad))
    via(fl_x, fl_pad, "Metal1", "Metal2")
    m2(block, (col(mp12, 2), fr_top), (fr_x, fr_top), (fr_x, fr_pad))
    via(fr_x, fr_pad, "Metal1", "Metal2")

    # out and mir straight across the well edge
    for mos_n, mos_p, k in ((mn6, mp4, 1), (mn5_left, mp3_left, 0), (mn5_right, mp3_right, 1)):
        block.rect("Metal1", mos_n.column(k)[0], mos_n.top, mos_n.column(k)[1], mos_p.y)
    block.label("Metal1", "out", col(mn6, 1), 30.0)

    # mir: both MN5 halves joined, down to the MN3/MN4 gates
    mir_y = 30.1
    for x in (col(mn5_left, 0), col(mn5_right, 1)):
        via(x, mir_y, "Metal1", "Metal2")
    m2(block, (col(mn5_left, 0), mir_y), (col(mn5_right, 1), mir_y))
    mir_pad = col(mn5_right, 1)
    extend(block, mn5_right, 1, 23.2)
    strap(block, mn34, [0, 1, 2, 3], +1, [mir_pad])

    # bl: MN3 drains to the MN5 sources, and on to MPA
    jog = 24.2
    for mos_n, k_mirror, k_cascode in ((mn5_left, 0, 1), (mn5_right, 4, 0)):
        x_mirror, x_cascode = col(mn34, k_mirror), col(mos_n, k_cascode)
        m1(block, (x_mirror, mn34.top), (x_mirror, jog), (x_cascode, jog), (x_cascode, mos_n.y))
    bl_y = Y_MIRROR + 0.5
    for k in (0, 4):
        via(col(mn34, k), bl_y, "Metal1", "Metal2")
    m2(block, (35.9, bl_y), (col(mn34, 4), bl_y))
    for k in (1, 3):
        extend(block, mn34, k, Y_TAP_N)

    # br: MN4 drain to the MN6 sources, and on to MPB
    br_low = Y_MIRROR + 1.3
    br_y = Y_CASCODE_N + 0.5
    via(col(mn34, 2), br_low, "Metal1", "Metal2")
    m2(block, (col(mn34, 2), br_low), (col(mn34, 2), br_y))
    for k in (0, 2):
        via(col(mn6, k), br_y, "Metal1", "Metal2")
    m2(block, (36.6, br_y), (col(mn6, 2), br_y))

    # vcn on the MN5 gates
    vcn_y = strap(block, mn5_left, [0], +1, [gate(mn5_left, 0)])
    strap(block, mn5_right, [0], +1, [gate(mn5_right, 0)])
    for mos in (mn5_left, mn5_right):
        via(gate(mos, 0), vcn_y, "Metal1", "Metal2")
    m2(block, (24.0, vcn_y), (gate(mn5_right, 0), vcn_y))

    # g6 on the MN6 gates, from the NMOS booster
    g6_x = gate(mn6, 0)
    g6_y = strap(block, mn6, [0, 1], -1, [g6_x])
    via(g6_x, g6_y, "Metal1", "Metal2")

    # g3: MP3 gates, MPB2 drain, MNB2 drain
    g3_y = 30.75
    g3_pads = []
    for mos in (mp3_left, mp3_right):
        x = gate(mos, 0)
        pad_y = strap(block, mos, [0], -1, [x])
        via(x, pad_y, "Metal1", "Metal2")
        m2(block, (x, pad_y), (x, g3_y))
        g3_pads.append(x)
    g3_drain = col(mpb12, 2)
    via(g3_drain, Y_CASCODE_P + 0.3, "Metal1", "Metal2")
    m2(block, (g3_drain, Y_CASCODE_P + 0.3), (g3_drain, g3_y))
    g3_load = col(mnb12, 2)
    m2(block, (g3_pads[0], g3_y), (g3_load, g3_y))
    via(g3_load, g3_y, "Metal2", "Metal3")
    g3_low = Y_CASCODE_N + 0.5
    m3(block, (g3_load, g3_y), (g3_load, g3_low))
    via(g3_load, g3_low, "Metal1", "Metal3")

    # g4: MP4 gates, MPB1 drain, MNB1 drain
    g4_y = strap(block, mp4, [0, 1], +1, [], bar=True)
    via(gate(mp4, 0), g4_y, "Metal1", "Metal2")
    extend(block, mpb12, 0, g4_y)
    via(col(mpb12, 0), g4_y, "Metal1", "Metal2")
    m2(block, (gate(mp4, 0), g4_y), (col(mpb12, 0), g4_y))
    extend(block, mnb12, 0, mpb12.y)

    # MNB1/MNB2 gates on nb, source down to the ptap strip
    nb_pad = 45.0
    nb_y_load = strap(block, mnb12, [0, 1], -1, [nb_pad])
    extend(block, mnb12, 1, Y_TAP_N)

    # NMOS booster: MNA/MNB under MPA/MPB, da and g6 straight across the well edge
    da_pad = mnab.x - 0.5
    da_y = strap(block, mnab, [0, 1], +1, [da_pad])
    block.rect("Metal1", da_pad, da_y - 0.15, col(mnab, 0), da_y + 0.15)
    extend(block, mnab, 1, Y_TAP_N)
    for k in (0, 2):
        block.rect("Metal1", mnab.column(k)[0], mnab.top, mnab.column(k)[1], mpab.y)
    extend(block, mnab, 2, g6_y - 0.15)
    via(col(mnab, 2), g6_y, "Metal1", "Metal2")
    m2(block, (col(mnab, 2), g6_y), (g6_x, g6_y))

    # MPA/MPB: tb to MPT, bl above, br below
    tb_y = 38.0
    for mos in (mpab, mpt):
        extend(block, mos, 1, tb_y + 0.15)
        via(col(mos, 1), tb_y, "Metal1", "Metal2")
    m2(block, (col(mpt, 1), tb_y), (col(mpab, 1), tb_y))
    pad_x = mpab.right + 0.54
    bl_top = strap(block, mpab, [0], +1, [pad_x], clear=0.18)
    br_top = strap(block, mpab, [1], -1, [pad_x], clear=0.18)
    via(35.9, bl_y, "Metal2", "Metal3")
    m3(block, (35.9, bl_y), (35.9, bl_top))
    via(35.9, bl_top, "Metal2", "Metal3")
    via(pad_x, bl_top, "Metal1", "Metal2")
    block.rect("Metal2", pad_x - 0.19, bl_top - 0.19, 35.9 + 0.19, bl_top + 0.19)
    via(36.6, br_y, "Metal2", "Metal3")
    m3(block, (36.6, br_y), (36.6, br_top))
    via(36.6, br_top, "Metal2", "Metal3")
    via(pad_x, br_top, "Metal1", "Metal2")
    block.rect("Metal2", pad_x - 0.19, br_top - 0.19, 36.6 + 0.19, br_top + 0.19)

    # PMOS bias: MP0 diode, MP5 and MP6 mirror it, MPT and MP1/MP2 too
    for mos, k in ((mp5, 1), (mp0, 0), (mp6, 0)):
        extend(block, mos, k, tap_high)
    extend(block, mpt, 0, tap_low)
    strap(block, mpt, [0], -1, [ibias_x])
    diode_y = strap(block, mp0, [0], +1, [gate(mp0, 0)])
    extend(block, mp0, 1, diode_y)
    block.rect("Metal1", gate(mp0, 0), diode_y - 0.15, col(mp0, 1) + 0.08, diode_y + 0.15)
    mirror_y = strap(block, mp5, [0], +1, [gate(mp5, 0)])
    strap(block, mp6, [0], +1, [gate(mp6, 0)])
    m1(block, (gate(mp5, 0), mirror_y), (gate(mp5, 0), diode_y), (gate(mp6, 0), diode_y),
       (gate(mp6, 0), mirror_y))
    block.label("Metal1", "ibias", gate(mp0, 0), diode_y)
    via(ibias_x, diode_y, "Metal1", "Metal3")
    via(ibias_x, ibias_low, "Metal1", "Metal3")
    m3(block, (ibias_x, ibias_low), (ibias_x, diode_y))

    # nb: MN7 up to MP5 and across to the MNB gates
    nb_top = Y_BIAS_P + 0.5
    via(22.5, 3.0, "Metal1", "Metal3")
    via(22.5, nb_top, "Metal2", "Metal3")
    m3(block, (22.5, 3.0), (22.5, nb_top))
    via(col(mp5, 0), nb_top, "Metal1", "Metal2")
    m2(block, (col(mp5, 0), nb_top), (22.5, nb_top))
    via(22.5, nb_y_load, "Metal3", "Metal4")
    m4(block, (22.5, nb_y_load), (nb_pad, nb_y_load))
    via(nb_pad, nb_y_load, "Metal1", "Metal4")

    # vcn: MN8 up to MP6 and the MN5 gates
    vcn_top = Y_BIAS_P - 0.4
    via(29.0, 2.3, "Metal1", "Metal2")
    m2(block, (24.0, 2.3), (29.0, 2.3))
    via(24.0, 2.3, "Metal2", "Metal3")
    via(24.0, vcn_y, "Metal2", "Metal3")
    via(24.0, vcn_top, "Metal2", "Metal3")
    m3(block, (24.0, 2.3), (24.0, vcn_top))
    extend(block, mp6, 1, vcn_top - 0.15)
    via(col(mp6, 1), vcn_top, "Metal1", "Metal2")
    m2(block, (col(mp6, 1), vcn_top), (24.0, vcn_top))

    block.label("Metal1", "vdda", 25.0, Y_TAP_P + 0.5)
