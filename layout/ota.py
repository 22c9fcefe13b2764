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


def mid(span):
    return (span[0] + span[1]) / 2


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
    block.ptap_strip(-0.5, Y_TAP_N - 0.3, 55.0, Y_TAP_N + 0.3)
    block.rect("Metal1", 54.5, Y_TAP_N - 0.2, 57.0, Y_TAP_N + 0.2)
    block.pcell("ntap1", {"w": "48.9u", "l": "1u"}, -0.3, Y_TAP_P)
    block.substrate_ring(-31.5, -1.8, 56.5, 47.6)
    tap_low, tap_high = Y_TAP_P + 0.1, Y_TAP_P + 0.9

    # bias NMOS: vssa to the ring, nb diode, vcn diode, sn link
    ring = -2.1
    for k in (0, 2, 4):
        block.extend(mn0, k, ring)
    block.extend(mn7, 1, ring)
    block.extend(mn9, 1, ring)
    nb_y = block.strap(mn0, [0, 1, 2, 3], +1, [21.6])
    nb_low = block.strap(mn7, [0], +1, [22.5])
    block.extend(mn7, 0, nb_low + 0.15)
    block.rect("Metal1", 22.5, nb_low - 0.15, mn7.column_centre(0) + 0.08, nb_low + 0.15)
    block.route("Metal1", (21.6, nb_y), (22.5, nb_y), (22.5, nb_low), width=0.2)
    vcn_high = block.strap(mn8, [0], +1, [29.0])
    block.extend(mn8, 0, vcn_high + 0.15)
    block.rect("Metal1", 29.0, vcn_high - 0.15, mn8.column_centre(0) + 0.08, vcn_high + 0.15)
    vcn_low = block.strap(mn9, [0], +1, [32.0])
    block.route("Metal1", (29.0, vcn_high), (29.0, 2.3), (32.0, 2.3), (32.0, vcn_low), width=0.2)
    block.extend(mn8, 1, -0.7)
    block.extend(mn9, 0, -0.7)
    block.route("Metal1", (mn8.column_centre(1), -0.7), (mn9.column_centre(0), -0.7), width=0.2)

    # tail: MN0 drains up to the pair's sources
    for k in (1, 3):
        via(mn0.column_centre(k), 2.25, "Metal1", "Metal2")
    block.route("Metal2", (mn0.column_centre(1), 2.25), (mn0.column_centre(3), 2.25))
    tail_y = Y_PAIR + 1.0
    for k in range(0, 21, 2):
        via(pair.column_centre(k), tail_y, "Metal1", "Metal2")
    block.route("Metal2", (pair.column_centre(0), tail_y), (pair.column_centre(20), tail_y))
    via(12.19, 2.25, "Metal2", "Metal3")
    via(12.19, tail_y, "Metal2", "Metal3")
    block.route("Metal3", (12.19, 2.25), (12.19, tail_y))

    # pair drains: fl and fr tracks over the fingers
    fl_pair, fr_pair = Y_PAIR + 5.0, Y_PAIR + 9.0
    fl_cols = [2 * i + 1 for i, side in enumerate(PAIR_ORDER) if side == "A"]
    fr_cols = [2 * i + 1 for i, side in enumerate(PAIR_ORDER) if side == "B"]
    for k in fl_cols:
        via(pair.column_centre(k), fl_pair, "Metal1", "Metal2")
    for k in fr_cols:
        via(pair.column_centre(k), fr_pair, "Metal1", "Metal2")
    block.route("Metal2", (pair.column_centre(fl_cols[0]), fl_pair), (pair.column_centre(fl_cols[-1]), fl_pair))
    block.route("Metal2", (pair.column_centre(fr_cols[0]), fr_pair), (pair.column_centre(fr_cols[-1]), fr_pair))

    # pair gates: inp above, inn below, each on a full Metal1 bar
    a_fingers = [j for j in range(20) if PAIR_ORDER[j // 2] == "A"]
    b_fingers = [j for j in range(20) if PAIR_ORDER[j // 2] == "B"]
    inp_y = block.strap(pair, a_fingers, +1, [], clear=0.18, bar=True)
    inn_y = block.strap(pair, b_fingers, -1, [], clear=0.18, bar=True)

    # dummies: gate, source and drain on vssa, up to the ptap strip
    for dummy in (dummy_left, dummy_right):
        block.tie_off(dummy, Y_TAP_N)

    # inp: bar to the MIM bottom plate through a Metal5 tab
    inp_x = pair.gate_centre(a_fingers[0])
    via(inp_x, inp_y, "Metal1", "Metal2")
    block.route("Metal2", (inp_x, inp_y), (-2.2, inp_y))
    via(-2.2, inp_y, "Metal2", "Metal5")
    block.rect("Metal5", -3.1, inp_y - 0.19, -2.0, inp_y + 0.19)
    block.label("Metal5", "inp", -16.6, 13.6)

    # inn: bar out under the left dummy, up to TopMetal1 and the top plate
    block.rect("Metal1", -2.4, inn_y - 0.15, pair.gate_centre(b_fingers[0]), inn_y + 0.15)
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
        block.route("Metal3", (x, low), (x, high))

    # MP1/MP2, A B B A: drains on fl/fr, sources up to the n-tap
    for k in (1, 3):
        block.extend(mp12, k, tap_low)
    for k in (0, 4):
        via(mp12.column_centre(k), fl_top, "Metal1", "Metal2")
    via(mp12.column_centre(2), fr_top, "Metal1", "Metal2")
    ibias_x = mp12.x - 0.5
    ibias_low = block.strap(mp12, [0, 1, 2, 3], -1, [ibias_x])

    # MP3/MP4, A B B A around the out column
    for mos, k in ((mp3_left, 1), (mp3_right, 0)):
        via(mos.column_centre(k), fl_top, "Metal1", "Metal2")
    for k in (0, 2):
        via(mp4.column_centre(k), fr_top, "Metal1", "Metal2")

    # The single-finger booster pairs sit side by side on a shared source.
    # Half-width fingers for A B B A cost 1.3 dB of gain in PSP.
    # MPB1/MPB2: A is MPB1 (gate fr, drain g4), B is MPB2 (gate fl, drain g3)
    block.extend(mpb12, 1, tap_low)
    fl_x = mpb12.gate_centre(1)
    fr_x = mpb12.gate_centre(0)
    fl_pad = block.strap(mpb12, [1], +1, [fl_x], clear=0.18)
    fr_pad = block.strap(mpb12, [0], -1, [fr_x], clear=0.18)
    block.route("Metal2", (mp12.column_centre(0), fl_top), (fl_x, fl_top), (fl_x, fl_pad))
    via(fl_x, fl_pad, "Metal1", "Metal2")
    block.route("Metal2", (mp12.column_centre(2), fr_top), (fr_x, fr_top), (fr_x, fr_pad))
    via(fr_x, fr_pad, "Metal1", "Metal2")

    # out and mir straight across the well edge
    for mos_n, mos_p, k in ((mn6, mp4, 1), (mn5_left, mp3_left, 0), (mn5_right, mp3_right, 1)):
        block.rect("Metal1", mos_n.column(k)[0], mos_n.top, mos_n.column(k)[1], mos_p.y)
    block.label("Metal1", "out", mn6.column_centre(1), 30.0)

    # mir: both MN5 halves joined, down to the MN3/MN4 gates
    mir_y = 30.1
    for x in (mn5_left.column_centre(0), mn5_right.column_centre(1)):
        via(x, mir_y, "Metal1", "Metal2")
    block.route("Metal2", (mn5_left.column_centre(0), mir_y), (mn5_right.column_centre(1), mir_y))
    mir_pad = mn5_right.column_centre(1)
    block.extend(mn5_right, 1, 23.2)
    block.strap(mn34, [0, 1, 2, 3], +1, [mir_pad])

    # bl: MN3 drains to the MN5 sources, and on to MPA
    jog = 24.2
    for mos_n, k_mirror, k_cascode in ((mn5_left, 0, 1), (mn5_right, 4, 0)):
        x_mirror, x_cascode = mn34.column_centre(k_mirror), mos_n.column_centre(k_cascode)
        block.route("Metal1", (x_mirror, mn34.top), (x_mirror, jog), (x_cascode, jog), (x_cascode, mos_n.y), width=0.2)
    bl_y = Y_MIRROR + 0.5
    for k in (0, 4):
        via(mn34.column_centre(k), bl_y, "Metal1", "Metal2")
    block.route("Metal2", (35.9, bl_y), (mn34.column_centre(4), bl_y))
    for k in (1, 3):
        block.extend(mn34, k, Y_TAP_N)

    # br: MN4 drain to the MN6 sources, and on to MPB
    br_low = Y_MIRROR + 1.3
    br_y = Y_CASCODE_N + 0.5
    via(mn34.column_centre(2), br_low, "Metal1", "Metal2")
    block.route("Metal2", (mn34.column_centre(2), br_low), (mn34.column_centre(2), br_y))
    for k in (0, 2):
        via(mn6.column_centre(k), br_y, "Metal1", "Metal2")
    block.route("Metal2", (36.6, br_y), (mn6.column_centre(2), br_y))

    # vcn on the MN5 gates
    vcn_y = block.strap(mn5_left, [0], +1, [mn5_left.gate_centre(0)])
    block.strap(mn5_right, [0], +1, [mn5_right.gate_centre(0)])
    for mos in (mn5_left, mn5_right):
        via(mos.gate_centre(0), vcn_y, "Metal1", "Metal2")
    block.route("Metal2", (24.0, vcn_y), (mn5_right.gate_centre(0), vcn_y))

    # g6 on the MN6 gates, from the NMOS booster
    g6_x = mn6.gate_centre(0)
    g6_y = block.strap(mn6, [0, 1], -1, [g6_x])
    via(g6_x, g6_y, "Metal1", "Metal2")

    # g3: MP3 gates, MPB2 drain, MNB2 drain
    g3_y = 30.75
    g3_pads = []
    for mos in (mp3_left, mp3_right):
        x = mos.gate_centre(0)
        pad_y = block.strap(mos, [0], -1, [x])
        via(x, pad_y, "Metal1", "Metal2")
        block.route("Metal2", (x, pad_y), (x, g3_y))
        g3_pads.append(x)
    g3_drain = mpb12.column_centre(2)
    via(g3_drain, Y_CASCODE_P + 0.3, "Metal1", "Metal2")
    block.route("Metal2", (g3_drain, Y_CASCODE_P + 0.3), (g3_drain, g3_y))
    g3_load = mnb12.column_centre(2)
    block.route("Metal2", (g3_pads[0], g3_y), (g3_load, g3_y))
    via(g3_load, g3_y, "Metal2", "Metal3")
    g3_low = Y_CASCODE_N + 0.5
    block.route("Metal3", (g3_load, g3_y), (g3_load, g3_low))
    via(g3_load, g3_low, "Metal1", "Metal3")

    # g4: MP4 gates, MPB1 drain, MNB1 drain
    g4_y = block.strap(mp4, [0, 1], +1, [], bar=True)
    via(mp4.gate_centre(0), g4_y, "Metal1", "Metal2")
    block.extend(mpb12, 0, g4_y)
    via(mpb12.column_centre(0), g4_y, "Metal1", "Metal2")
    block.route("Metal2", (mp4.gate_centre(0), g4_y), (mpb12.column_centre(0), g4_y))
    block.extend(mnb12, 0, mpb12.y)

    # MNB1/MNB2 gates on nb, source down to the ptap strip
    nb_pad = 45.0
    nb_y_load = block.strap(mnb12, [0, 1], -1, [nb_pad])
    block.extend(mnb12, 1, Y_TAP_N)

    # NMOS booster: MNA/MNB under MPA/MPB, da and g6 straight across the well edge
    da_pad = mnab.x - 0.5
    da_y = block.strap(mnab, [0, 1], +1, [da_pad])
    block.rect("Metal1", da_pad, da_y - 0.15, mnab.column_centre(0), da_y + 0.15)
    block.extend(mnab, 1, Y_TAP_N)
    for k in (0, 2):
        block.rect("Metal1", mnab.column(k)[0], mnab.top, mnab.column(k)[1], mpab.y)
    block.extend(mnab, 2, g6_y - 0.15)
    via(mnab.column_centre(2), g6_y, "Metal1", "Metal2")
    block.route("Metal2", (mnab.column_centre(2), g6_y), (g6_x, g6_y))

    # MPA/MPB: tb to MPT, bl above, br below
    tb_y = 38.0
    for mos in (mpab, mpt):
        block.extend(mos, 1, tb_y + 0.15)
        via(mos.column_centre(1), tb_y, "Metal1", "Metal2")
    block.route("Metal2", (mpt.column_centre(1), tb_y), (mpab.column_centre(1), tb_y))
    pad_x = mpab.right + 0.54
    bl_top = block.strap(mpab, [0], +1, [pad_x], clear=0.18)
    br_top = block.strap(mpab, [1], -1, [pad_x], clear=0.18)
    via(35.9, bl_y, "Metal2", "Metal3")
    block.route("Metal3", (35.9, bl_y), (35.9, bl_top))
    via(35.9, bl_top, "Metal2", "Metal3")
    via(pad_x, bl_top, "Metal1", "Metal2")
    block.rect("Metal2", pad_x - 0.19, bl_top - 0.19, 35.9 + 0.19, bl_top + 0.19)
    via(36.6, br_y, "Metal2", "Metal3")
    block.route("Metal3", (36.6, br_y), (36.6, br_top))
    via(36.6, br_top, "Metal2", "Metal3")
    via(pad_x, br_top, "Metal1", "Metal2")
    block.rect("Metal2", pad_x - 0.19, br_top - 0.19, 36.6 + 0.19, br_top + 0.19)

    # PMOS bias: MP0 diode, MP5 and MP6 mirror it, MPT and MP1/MP2 too
    for mos, k in ((mp5, 1), (mp0, 0), (mp6, 0)):
        block.extend(mos, k, tap_high)
    block.extend(mpt, 0, tap_low)
    block.strap(mpt, [0], -1, [ibias_x])
    diode_y = block.strap(mp0, [0], +1, [mp0.gate_centre(0)])
    block.extend(mp0, 1, diode_y)
    block.rect("Metal1", mp0.gate_centre(0), diode_y - 0.15, mp0.column_centre(1) + 0.08, diode_y + 0.15)
    mirror_y = block.strap(mp5, [0], +1, [mp5.gate_centre(0)])
    block.strap(mp6, [0], +1, [mp6.gate_centre(0)])
    block.route("Metal1", (mp5.gate_centre(0), mirror_y), (mp5.gate_centre(0), diode_y),
                (mp6.gate_centre(0), diode_y), (mp6.gate_centre(0), mirror_y), width=0.2)
    block.label("Metal1", "ibias", mp0.gate_centre(0), diode_y)
    via(ibias_x, diode_y, "Metal1", "Metal3")
    via(ibias_x, ibias_low, "Metal1", "Metal3")
    block.route("Metal3", (ibias_x, ibias_low), (ibias_x, diode_y))

    # nb: MN7 up to MP5 and across to the MNB gates
    nb_top = Y_BIAS_P + 0.5
    via(22.5, 3.0, "Metal1", "Metal3")
    via(22.5, nb_top, "Metal2", "Metal3")
    block.route("Metal3", (22.5, 3.0), (22.5, nb_top))
    via(mp5.column_centre(0), nb_top, "Metal1", "Metal2")
    block.route("Metal2", (mp5.column_centre(0), nb_top), (22.5, nb_top))
    via(22.5, nb_y_load, "Metal3", "Metal4")
    block.route("Metal4", (22.5, nb_y_load), (nb_pad, nb_y_load))
    via(nb_pad, nb_y_load, "Metal1", "Metal4")

    # vcn: MN8 up to MP6 and the MN5 gates
    vcn_top = Y_BIAS_P - 0.4
    via(29.0, 2.3, "Metal1", "Metal2")
    block.route("Metal2", (24.0, 2.3), (29.0, 2.3))
    via(24.0, 2.3, "Metal2", "Metal3")
    via(24.0, vcn_y, "Metal2", "Metal3")
    via(24.0, vcn_top, "Metal2", "Metal3")
    block.route("Metal3", (24.0, 2.3), (24.0, vcn_top))
    block.extend(mp6, 1, vcn_top - 0.15)
    via(mp6.column_centre(1), vcn_top, "Metal1", "Metal2")
    block.route("Metal2", (mp6.column_centre(1), vcn_top), (24.0, vcn_top))

    block.label("Metal1", "vdda", 25.0, Y_TAP_P + 0.5)
