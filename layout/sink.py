# sink: steering pair and regulated cascode above the 2 pF pin capacitor

# row baselines (Activ bottom), um
Y_PAIR = 0.0
Y_CASCODE = 1.0
Y_PULLDOWN = 3.2
Y_NMOS = 5.0
Y_TAP_N = 10.2
Y_LEVEL = 12.6
Y_CLAMP = 16.0
Y_AMP = 18.0
Y_TAP_P = 23.0

# The steering group sits under the amplifier to keep vcas short. Every fF of wiring
# on vcas costs about 0.7 degrees of loop margin at 200 pA with no pin capacitance.
X_CASCODE = 27.0

# Metal2 verticals
X_VLEVEL = 0.15
X_IBIAS = 21.0
X_VCLAMP = 22.03
X_DRAIN_ON = 28.03
X_MIRROR = 28.65
X_VCAS = 37.41

# Metal2 and Metal3 horizontals
Y_VCAS_ROW = 4.64
Y_VCLAMP = 15.5
Y_VLEVEL = 17.64
Y_TAIL = 18.5

# pin capacitor under the transistors, iref stack beside the cascode
MIM_X, MIM_Y, MIM_SIDE = -1.0, -39.0, 36.5
IREF_X, IREF_Y = X_CASCODE - 0.8, 1.5


def draw(block):
    via = block.via

    # steering pair and cascode share node c in one diffusion column
    cascode = block.mos("n", 1, 4, 1, X_CASCODE, Y_CASCODE)
    steering = block.mos("n", 0.6, 0.45, 2, X_CASCODE + 3.55, Y_PAIR)
    detector = block.mos("n", 1, 1, 1, X_CASCODE + 6.5, Y_CASCODE)
    pulldown = block.mos("n", 0.3, 10, 1, X_CASCODE, Y_PULLDOWN)

    # NMOS row: level diode, clamp pair, mirror
    level_diode = block.mos("n", 4, 16, 1, 0.0, Y_NMOS)
    clamp = block.mos("n", 2, 4, 2, 17.5, Y_NMOS)
    mirror = block.mos("n", 8, 1.5, 2, 28.5, Y_NMOS)

    # PMOS: level and clamp bias, detector load, tail, input pair
    level_bias = block.mos("p", 2, 40, 1, 0.0, Y_LEVEL)
    detector_load = block.mos("p", 0.3, 20, 1, 7.5, Y_CLAMP)
    clamp_bias = block.mos("p", 0.5, 10, 1, 29.5, Y_CLAMP)
    tail = block.mos("p", 1, 6, 1, 20.0, Y_AMP)
    input_pair = block.mos("p", 8, 4, 2, 28.5, Y_AMP)

    block.pcell("cmim", {"w": f"{MIM_SIDE}u", "l": f"{MIM_SIDE}u"}, MIM_X, MIM_Y)

    # wells, implants and oxide
    block.rect("ThickGateOx", -0.9, -1.0, 42.0, 25.0)
    block.rect("NWell", -0.7, 11.6, 41.8, 24.7)
    block.rect("pSD", -0.18, Y_LEVEL - 0.4, 40.86, 22.4)

    # taps
    block.ptap_strip(-0.5, Y_TAP_N, 41.5, Y_TAP_N + 0.6)
    block.rect("Metal1", 41.0, Y_TAP_N + 0.1, 43.3, Y_TAP_N + 0.5)
    block.pcell("ntap1", {"w": "41u", "l": "1u"}, 0.0, Y_TAP_P)
    block.rect("Metal1", 0.1, Y_TAP_P + 0.1, 40.9, Y_TAP_P + 0.9)
    block.label("Metal1", "vdda", 20.0, Y_TAP_P + 0.5)
    block.substrate_ring(-2.6, MIM_Y - 1.6, 43.0, 26.0)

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
    block.extend(steering, 0, 0.62)
    block.extend(steering, 2, 0.62)
    block.label("Metal1", "sum", steering.column_centre(0), Y_PAIR + 0.15)
    block.label("Metal1", "dump", steering.column_centre(2), Y_PAIR + 0.15)

    # iref: cascode source and pull-down drain, up to the top plate
    block.extend(cascode, 0, pulldown.y)
    block.rect("Metal1", IREF_X - 0.19, IREF_Y - 0.2, cascode.column(0)[1], IREF_Y + 0.2)
    via(IREF_X, IREF_Y, "Metal1", "Metal5")
    block.rect("Metal5", IREF_X - 0.31, IREF_Y - 0.31, IREF_X + 0.31, IREF_Y + 0.31)
    block.rect("TopVia1", IREF_X - 0.21, IREF_Y - 0.21, IREF_X + 0.21, IREF_Y + 0.21)
    block.rect("TopMetal1", IREF_X - 0.82, MIM_Y + MIM_SIDE - 1.0, IREF_X + 0.82, IREF_Y + 0.82)
    block.label("TopMetal1", "iref", IREF_X, IREF_Y - 1.5)

    # pin capacitor bottom plate to the ring
    plate_x = 10.0
    ring_y = MIM_Y - 2.0
    block.rect("Metal5", plate_x - 0.5, ring_y - 0.19, plate_x + 0.5, MIM_Y)
    via(plate_x, ring_y, "Metal1", "Metal5")

    # vcas: cascode and detector gates, up to the NMOS row and the amplifier
    vcas_x = detector.gate_centre(0)
    vcas_y = block.strap(cascode, [0], +1, [X_CASCODE + 3.5])
    block.strap(detector, [0], +1, [vcas_x])
    block.route("Metal1", (X_CASCODE + 3.5, vcas_y), (vcas_x, vcas_y))
    via(vcas_x, vcas_y, "Metal1", "Metal2")
    block.route("Metal2", (vcas_x, vcas_y), (vcas_x, Y_VCAS_ROW), (X_VCAS, Y_VCAS_ROW), (X_VCAS, input_pair.y + 0.3))

    # drain_on: detector drain and pull-down gate, both pads on one poly bar
    detector_drain = detector.column_centre(0)
    drain_on_y = block.strap(pulldown, [0], +1, [X_DRAIN_ON, detector_drain])
    via(detector_drain, 1.5, "Metal1", "Metal2")
    via(detector_drain, drain_on_y, "Metal1", "Metal2")
    block.route("Metal2", (detector_drain, 1.5), (detector_drain, drain_on_y))

    # sources up to the ptap strip, XN9's to the right of the vcas riser
    block.extend(detector, 1, Y_TAP_N + 0.3)
    right = pulldown.column(1)[1]
    block.rect("Metal1", pulldown.column(1)[0], pulldown.y, right + 1.8, pulldown.top)
    block.rect("Metal1", right + 1.5, pulldown.y, right + 1.8, Y_TAP_N + 0.3)

    # level diode
    level_y = block.strap(level_diode, [0], +1, [X_VLEVEL])
    block.extend(level_diode, 0, level_y)
    block.extend(level_diode, 1, Y_TAP_N + 0.3)

    # clamp pair: XN8 diode above, XN7 diode below on the vcas line
    vclamp_y = block.strap(clamp, [0], +1, [21.6])
    block.extend(clamp, 1, vclamp_y)
    block.rect("Metal1", 21.6, vclamp_y - 0.15, clamp.column(1)[1], vclamp_y + 0.15)
    block.strap(clamp, [1], -1, [clamp.column_centre(2)])
    block.extend(clamp, 2, Y_VCAS_ROW)
    block.extend(clamp, 0, Y_TAP_N + 0.3)

    # mirror: both gates on one bar, XN5 diode at column 0
    mirror_y = block.strap(mirror, [0, 1], +1, [X_MIRROR])
    block.extend(mirror, 0, mirror_y)
    block.extend(mirror, 1, Y_TAP_N + 0.3)
    block.extend(mirror, 2, Y_VCAS_ROW)
    block.route("Metal1", (clamp.column_centre(2), Y_VCAS_ROW), (mirror.column_centre(2), Y_VCAS_ROW))
    via(mirror.column_centre(2), Y_VCAS_ROW, "Metal1", "Metal2")
    block.route("Metal2", (mirror.column_centre(2), Y_VCAS_ROW), (vcas_x, Y_VCAS_ROW))

    # vlevel: diode up to XP1 and across to XP3's gate
    via(X_VLEVEL, level_y, "Metal1", "Metal2")
    via(X_VLEVEL, level_bias.y + 1.0, "Metal1", "Metal2")
    via(X_VLEVEL, Y_VLEVEL, "Metal2", "Metal3")
    block.route("Metal2", (X_VLEVEL, level_y), (X_VLEVEL, Y_VLEVEL))
    vlevel_pad = 30.8
    block.strap(input_pair, [0], -1, [vlevel_pad])
    via(vlevel_pad, Y_VLEVEL, "Metal1", "Metal3")
    block.route("Metal3", (X_VLEVEL, Y_VLEVEL), (vlevel_pad, Y_VLEVEL))

    # vclamp: XN8 up to XP5
    via(X_VCLAMP, vclamp_y, "Metal1", "Metal2")
    via(X_VCLAMP, Y_VCLAMP, "Metal2", "Metal3")
    block.route("Metal2", (X_VCLAMP, vclamp_y), (X_VCLAMP, Y_VCLAMP))
    clamp_bias_drain = clamp_bias.column_centre(0)
    via(clamp_bias_drain, clamp_bias.y + 0.25, "Metal1", "Metal3")
    block.route("Metal3", (X_VCLAMP, Y_VCLAMP), (clamp_bias_drain, Y_VCLAMP), (clamp_bias_drain, clamp_bias.y + 0.25))

    # drain_on down from the detector load
    via(X_DRAIN_ON, drain_on_y, "Metal1", "Metal2")
    via(X_DRAIN_ON, detector_load.y + 0.15, "Metal1", "Metal2")
    block.route("Metal2", (X_DRAIN_ON, drain_on_y), (X_DRAIN_ON, detector_load.y + 0.15))

    # mirror and vcas down from the input pair
    via(X_MIRROR, mirror_y, "Metal1", "Metal2")
    via(X_MIRROR, input_pair.y + 0.3, "Metal1", "Metal2")
    block.route("Metal2", (X_MIRROR, mirror_y), (X_MIRROR, input_pair.y + 0.3))
    via(X_VCAS, input_pair.y + 0.3, "Metal1", "Metal2")

    # tail
    for x in (tail.column_centre(1), input_pair.column_centre(1)):
        via(x, Y_TAIL, "Metal1", "Metal3")
    block.route("Metal3", (tail.column_centre(1), Y_TAIL), (input_pair.column_centre(1), Y_TAIL))

    # sense
    sense_x = 35.2
    sense_y = block.strap(input_pair, [1], +1, [sense_x])
    block.label("Metal1", "sense", sense_x, sense_y)

    # ibias: XP1 above, XP6 and XP5 below, joined in Metal1; XP2 by Metal2
    ibias_y = block.strap(level_bias, [0], +1, [12.0, 31.0])
    bias_low = block.strap(detector_load, [0], -1, [12.0, X_IBIAS])
    block.strap(clamp_bias, [0], -1, [31.0])
    for x in (12.0, 31.0):
        block.route("Metal1", (x, ibias_y), (x, bias_low))
    tail_bias = block.strap(tail, [0], +1, [X_IBIAS])
    via(X_IBIAS, bias_low, "Metal1", "Metal2")
    via(X_IBIAS, tail_bias, "Metal1", "Metal2")
    block.route("Metal2", (X_IBIAS, bias_low), (X_IBIAS, tail_bias))
    block.label("Metal1", "ibias", 12.0, ibias_y)

    # vdda sources up to the n-tap
    tap_mid = Y_TAP_P + 0.5
    for mos, k in ((level_bias, 1), (detector_load, 0), (clamp_bias, 1), (tail, 0)):
        block.extend(mos, k, tap_mid)
