# sink: amplifier well on top, mirror and level diode below it, and along the bottom
# the 2 pF pin capacitor, the two resistors and the steering group

# rows (Activ bottom), um
Y_GROUP = 0.6
Y_CLAMP = 31.5
Y_TAP_LOW = 40.6
Y_LEVEL = 41.8
Y_MIRROR = 63.3
Y_TAP_MID = 72.0
Y_WELL = 73.3
Y_NTAP_LOW = 74.0
Y_BIAS = 76.0
Y_PAIR = 78.5
Y_NTAP_HIGH = 99.9
Y_WELL_TOP = 101.6

# XP3 (A: gate vlevel, drain mirror) and XP4 (B: gate sense, drain vcas) in pairs of
# fingers around shared drains, common-centroid
PAIR_ORDER = "ABBAABBAABBAABBA"

# Metal2 tracks over the pair
Y_TAIL = Y_PAIR + 1.5
Y_PAIR_MIRROR = Y_PAIR + 5.5
Y_PAIR_VCAS = Y_PAIR + 9.5

# each resistor one serpentine of upright segments, heads at the top
RES_Y = 0.6
XR1_X, XR1_SEGMENTS, XR1_LENGTH = 39.0, 4, 33.25
XR2_X, XR2_SEGMENTS, XR2_LENGTH = 43.2, 26, 38.46

# right-hand column: steering group, clamp pair, and the vcas and vclamp runs
X_GROUP = 67.5
X_CLAMP = 80.5
X_VCAS = 86.0
Y_VCAS = 40.1
Y_VCLAMP = 34.6

MIM_X, MIM_Y, MIM_SIDE = 0.6, 0.6, 36.5
RING = (-1.4, -1.4, 90.2, 102.3)


def mid(box):
    return (box.left + box.right) / 2, (box.bottom + box.top) / 2


def draw(block):
    via = block.via

    # amplifier pair with a dummy finger at each end, tail at the right
    dummy_left = block.mos("p", 20, 2, 1, 0.0, Y_PAIR)
    pair = block.mos("p", 640, 2, 32, 3.28, Y_PAIR)
    dummy_right = block.mos("p", 20, 2, 1, 80.34, Y_PAIR)
    tail = block.mos("p", 12, 4, 1, 84.0, Y_PAIR)

    # pull-down and clamp bias
    drain_on_bias = block.mos("p", 0.3, 20, 1, 44.0, Y_BIAS)
    clamp_bias = block.mos("p", 0.5, 10, 1, 66.0, Y_BIAS)

    # mirror, both the same way round, and the level diode
    mirror_in = block.mos("n", 8, 40, 1, 0.0, Y_MIRROR)
    mirror_out = block.mos("n", 8, 40, 1, 41.28, Y_MIRROR)
    level = block.mos("n", 160, 8, 8, 0.0, Y_LEVEL)

    # steering pair on the bottom edge, cascode and pull-down above it
    cascode = block.mos("n", 1, 4, 1, X_GROUP, Y_GROUP + 1.0)
    steering = block.mos("n", 0.6, 0.45, 2, X_GROUP + 3.55, Y_GROUP)
    detector = block.mos("n", 1, 1, 1, X_GROUP + 6.5, Y_GROUP + 1.0)
    pulldown = block.mos("n", 0.3, 10, 1, X_GROUP, Y_GROUP + 3.2)

    # gate clamp: XN8 diode below, XN7 above
    clamp_diode = block.mos("n", 2, 3, 1, X_CLAMP, Y_CLAMP)
    replica = block.mos("n", 1, 4, 1, X_CLAMP, Y_CLAMP + 4.0)

    block.pcell("cmim", {"w": f"{MIM_SIDE}u", "l": f"{MIM_SIDE}u"}, MIM_X, MIM_Y)

    # XR1 from dump to vlevel and XR2 from vcas to mirror, tops level
    top = RES_Y + XR2_LENGTH
    vlevel_head, dump_head = block.serpentine("rhigh", 0.5, XR1_LENGTH, XR1_SEGMENTS - 1,
                                              XR1_X, top - XR1_LENGTH)
    mirror_head, vcas_head = block.serpentine("rhigh", 0.5, XR2_LENGTH, XR2_SEGMENTS - 1,
                                              XR2_X, RES_Y)

    # well, implants and oxide
    block.rect("NWell", -0.8, Y_WELL, 89.5, Y_WELL_TOP)
    block.rect("pSD", -0.18, Y_BIAS - 0.4, tail.right + 0.18, Y_PAIR + 20.4)
    block.rect("ThickGateOx", -1.0, Y_TAP_LOW - 0.4, 89.6, Y_WELL_TOP + 0.3)
    block.rect("ThickGateOx", X_GROUP - 1.3, Y_GROUP - 1.0, 89.6, Y_TAP_LOW)

    # taps
    for y in (Y_TAP_LOW, Y_TAP_MID):
        block.ptap_strip(RING[0], y, RING[2], y + 0.6)
        for x in (RING[0], RING[2]):
            block.rect("Metal1", x - 0.3, y + 0.1, x + 0.3, y + 0.5)
    block.pcell("ntap1", {"w": "88.7u", "l": "1u"}, 0.0, Y_NTAP_LOW)
    block.pcell("ntap1", {"w": "88.7u", "l": "1u"}, 0.0, Y_NTAP_HIGH)
    block.label("Metal1", "vdda", 20.0, Y_NTAP_HIGH + 0.5)
    block.substrate_ring(*RING)
    tap_low, tap_mid = Y_TAP_LOW + 0.3, Y_TAP_MID + 0.3
    ring_y = RING[1] - 0.4
    ntap_low, ntap_high = Y_NTAP_LOW + 0.5, Y_NTAP_HIGH + 0.5

    # pair: tail, mirror and vcas tracks in Metal2
    a_columns = [2 * i + 1 for i, side in enumerate(PAIR_ORDER) if side == "A"]
    b_columns = [2 * i + 1 for i, side in enumerate(PAIR_ORDER) if side == "B"]
    for k in range(0, 33, 2):
        via(pair.column_centre(k), Y_TAIL, "Metal1", "Metal2")
    via(tail.column_centre(0), Y_TAIL, "Metal1", "Metal2")
    block.route("Metal2", (pair.column_centre(0), Y_TAIL), (tail.column_centre(0), Y_TAIL), width=0.38)
    for k in a_columns:
        via(pair.column_centre(k), Y_PAIR_MIRROR, "Metal1", "Metal2")
    block.route("Metal2", (pair.column_centre(a_columns[0]), Y_PAIR_MIRROR),
                (pair.column_centre(a_columns[-1]), Y_PAIR_MIRROR), width=0.38)
    for k in b_columns:
        via(pair.column_centre(k), Y_PAIR_VCAS, "Metal1", "Metal2")
    block.route("Metal2", (pair.column_centre(b_columns[0]), Y_PAIR_VCAS), (X_VCAS, Y_PAIR_VCAS), width=0.38)

    # pair gates: vlevel below, sense above, each on a full Metal1 bar
    a_fingers = [j for j in range(32) if PAIR_ORDER[j // 2] == "A"]
    b_fingers = [j for j in range(32) if PAIR_ORDER[j // 2] == "B"]
    vlevel_y = block.strap(pair, a_fingers, -1, [], clear=0.18, bar=True)
    sense_y = block.strap(pair, b_fingers, +1, [], clear=0.18, bar=True)
    block.label("Metal1", "sense", pair.gate_centre(b_fingers[0]), sense_y)

    # dummies off: gate, source and drain on vdda; the left one also joins the two n-taps
    for dummy in (dummy_left, dummy_right):
        block.tie_off(dummy, ntap_high)
    block.extend(dummy_left, 0, ntap_low)
    block.extend(dummy_left, 1, ntap_low)

    # tail source to vdda
    block.extend(tail, 1, ntap_high)

    # ibias: XP6 and XP5 below, XP2 beside the pair, joined in Metal2
    ibias_y = block.strap(drain_on_bias, [0], -1, [drain_on_bias.gate_centre(0)], clear=0.2)
    block.strap(clamp_bias, [0], -1, [clamp_bias.gate_centre(0)], clear=0.2)
    ibias_x = 85.2
    tail_gate_y = block.strap(tail, [0], -1, [ibias_x])
    for x in (drain_on_bias.gate_centre(0), clamp_bias.gate_centre(0)):
        via(x, ibias_y, "Metal1", "Metal2")
    via(ibias_x, tail_gate_y, "Metal1", "Metal2")
    block.route("Metal2", (drain_on_bias.gate_centre(0), ibias_y), (ibias_x, ibias_y), (ibias_x, tail_gate_y))
    block.label("Metal1", "ibias", clamp_bias.gate_centre(0), ibias_y)
    block.extend(drain_on_bias, 0, ntap_low)
    block.extend(clamp_bias, 0, ntap_low)

    # level diode: drains up to the gate bar, sources down to the ptap strip
    level_x, level_y = mid(vlevel_head)
    level_bar = block.strap(level, list(range(8)), +1, [level_x], bar=True)
    for k in range(1, 9, 2):
        block.extend(level, k, level_bar)
    for k in range(0, 9, 2):
        block.extend(level, k, tap_low)

    # vlevel: XR1's head, the level diode and the pair's bar on one Metal3 column
    via(level_x, level_y, "Metal1", "Metal3")
    via(level_x, level_bar, "Metal1", "Metal3")
    via(level_x, vlevel_y, "Metal1", "Metal3")
    block.route("Metal3", (level_x, level_y), (level_x, vlevel_y))

    # mirror: both gates on one Metal1 bar, XN5's drain down to it, sources up to the ptap strip
    mirror_x, mirror_y = mid(mirror_head)
    mirror_bar = block.strap(mirror_in, [0], -1, [40.0])
    block.strap(mirror_out, [0], -1, [mirror_x])
    block.rect("Metal1", 40.0 - 0.18, mirror_bar - 0.15, mirror_x + 0.18, mirror_bar + 0.15)
    block.extend(mirror_in, 1, mirror_bar)
    block.extend(mirror_in, 0, tap_mid)
    block.extend(mirror_out, 0, tap_mid)

    # mirror: XR2's head, the mirror bar and the pair's A drains on one Metal3 column
    via(mirror_x, mirror_y, "Metal1", "Metal3")
    via(mirror_x, mirror_bar, "Metal1", "Metal3")
    via(mirror_x, Y_PAIR_MIRROR, "Metal2", "Metal3")
    block.route("Metal3", (mirror_x, mirror_y), (mirror_x, Y_PAIR_MIRROR))

    # vcas: pair B drains and XN6 down the right edge, then along the resistor tops
    # to XR2's head, with XN7, the cascode and XN10 tapped on the way
    out_x = mirror_out.column_centre(1)
    out_y = Y_MIRROR + 4.0
    via(out_x, out_y, "Metal1", "Metal2")
    block.route("Metal2", (out_x, out_y), (X_VCAS, out_y))
    for y in (Y_PAIR_VCAS, out_y, Y_VCAS):
        via(X_VCAS, y, "Metal2", "Metal3")
    block.route("Metal3", (X_VCAS, Y_PAIR_VCAS), (X_VCAS, Y_VCAS))
    vcas_x, vcas_y = mid(vcas_head)
    via(vcas_x, vcas_y, "Metal1", "Metal2")
    block.route("Metal2", (vcas_x, vcas_y), (vcas_x, Y_VCAS), (X_VCAS, Y_VCAS))

    # c: one short Metal1 column from the pair's shared diffusion to the cascode drain
    left, right = steering.column(1)
    block.rect("Metal1", left, steering.top, right, cascode.y)

    # steering ports
    steer_x, steerb_x = steering.gate_centre(0) + 0.085, steering.gate_centre(1) - 0.045
    steer_y = block.strap(steering, [0], -1, [steer_x])
    block.strap(steering, [1], -1, [steerb_x])
    block.label("Metal1", "steer", steer_x, steer_y)
    block.label("Metal1", "steerb", steerb_x, steer_y)
    # up, away from the gate pads, to meet the Metal1 area rule
    block.extend(steering, 0, Y_GROUP + 0.62)
    block.extend(steering, 2, Y_GROUP + 0.62)
    block.label("Metal1", "sum", steering.column_centre(0), Y_GROUP + 0.15)
    block.label("Metal1", "dump", steering.column_centre(2), Y_GROUP + 0.15)

    # dump: over the resistors in Metal4 to XR1's far head
    dump_x = steering.column_centre(2)
    dump_y = Y_GROUP + 0.45
    head_x, head_y = mid(dump_head)
    via(dump_x, dump_y, "Metal1", "Metal4")
    via(head_x, head_y, "Metal1", "Metal4")
    block.route("Metal4", (dump_x, dump_y), (dump_x, head_y), (head_x, head_y))

    # iref: cascode source and pull-down drain, up to Metal5 and over to the bottom plate
    # The bottom plate takes the pin and the top plate the ring: the kit's model puts a
    # 55 mohm resistor in series with the top plate, and on the pin its round-off in a
    # transient ran as a current of several fA (doc/design_notes.md).
    iref_x, iref_y = X_GROUP - 0.8, Y_GROUP + 1.5
    block.extend(cascode, 0, pulldown.y)
    block.rect("Metal1", iref_x - 0.19, iref_y - 0.2, cascode.column(0)[1], iref_y + 0.2)
    via(iref_x, iref_y, "Metal1", "Metal5")
    block.rect("Metal5", MIM_X + MIM_SIDE, iref_y - 0.31, iref_x + 0.31, iref_y + 0.31)
    block.label("Metal5", "iref", iref_x - 2.0, iref_y)

    # pin capacitor top plate to the ring: Metal5 up from the ring, clear of the bottom
    # plate, and TopMetal1 from there onto the top plate
    plate_x = 10.0
    top_via_y = -0.9
    block.rect("Metal5", plate_x - 0.5, ring_y - 0.19, plate_x + 0.5, top_via_y + 0.31)
    via(plate_x, ring_y, "Metal1", "Metal5")
    block.rect("TopVia1", plate_x - 0.21, top_via_y - 0.21, plate_x + 0.21, top_via_y + 0.21)
    block.rect("TopMetal1", plate_x - 0.82, top_via_y - 0.63, plate_x + 0.82, MIM_Y + 1.0)

    # vcas on the cascode and detector gates
    cascode_pad = X_GROUP + 3.5
    detector_gate = detector.gate_centre(0)
    gate_y = block.strap(cascode, [0], +1, [cascode_pad])
    block.strap(detector, [0], +1, [detector_gate])
    block.route("Metal1", (cascode_pad, gate_y), (detector_gate, gate_y))
    via(detector_gate, gate_y, "Metal1", "Metal2")
    block.route("Metal2", (detector_gate, gate_y), (detector_gate, Y_VCAS))

    # drain_on: XP6 down in Metal3 to the pull-down bar, the detector drain up to its other pad
    bias_drain = drain_on_bias.column_centre(1)
    detector_drain = detector.column_centre(0)
    drain_on_pad = X_GROUP + 1.03
    drain_on_y = block.strap(pulldown, [0], +1, [drain_on_pad, detector_drain])
    via(bias_drain, Y_BIAS + 0.15, "Metal1", "Metal3")
    via(drain_on_pad, drain_on_y, "Metal1", "Metal3")
    block.route("Metal3", (bias_drain, Y_BIAS + 0.15), (bias_drain, drain_on_y), (drain_on_pad, drain_on_y))
    via(detector_drain, Y_GROUP + 1.5, "Metal1", "Metal2")
    via(detector_drain, drain_on_y, "Metal1", "Metal2")
    block.route("Metal2", (detector_drain, Y_GROUP + 1.5), (detector_drain, drain_on_y))

    # sources down to the ring
    block.extend(detector, 1, ring_y)
    block.extend(pulldown, 1, ring_y)

    # vclamp: XP5 down in Metal3 to XN8's gate and XN7's source
    clamp_drain = clamp_bias.column_centre(1)
    vclamp_x = clamp_diode.column_centre(0)
    via(clamp_drain, Y_BIAS + 0.25, "Metal1", "Metal3")
    via(vclamp_x, Y_VCLAMP, "Metal1", "Metal3")
    block.route("Metal3", (clamp_drain, Y_BIAS + 0.25), (clamp_drain, Y_VCLAMP), (vclamp_x, Y_VCLAMP))
    block.strap(clamp_diode, [0], +1, [vclamp_x])
    block.rect("Metal1", clamp_diode.column(0)[0], clamp_diode.y, clamp_diode.column(0)[1], replica.y)
    block.extend(clamp_diode, 1, ring_y)

    # XN7: gate and drain on vcas
    replica_pad = replica.gate(0)[1] - 0.24
    replica_y = block.strap(replica, [0], +1, [replica_pad])
    block.extend(replica, 1, replica_y)
    block.rect("Metal1", replica_pad, replica_y - 0.19, replica.column(1)[1], replica_y + 0.19)
    via(replica_pad, replica_y, "Metal1", "Metal2")
    block.route("Metal2", (replica_pad, replica_y), (replica_pad, Y_VCAS))
